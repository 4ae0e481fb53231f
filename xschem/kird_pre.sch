v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KIRD preamplifier: lvt PMOS pair, PMOS tail from vbp, res_high_po loads} -800 -1100 0 0 0.4 0.4 {}
C {devices/iopin.sym} -800 -1000 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {devices/iopin.sym} -800 -970 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -800 -940 0 0 {name=p3 lab=vbp sim_pinnumber=3}
C {devices/iopin.sym} -800 -910 0 0 {name=p4 lab=inp sim_pinnumber=4}
C {devices/iopin.sym} -800 -880 0 0 {name=p5 lab=inn sim_pinnumber=5}
C {devices/iopin.sym} -800 -850 0 0 {name=p6 lab=outp sim_pinnumber=6}
C {devices/iopin.sym} -800 -820 0 0 {name=p7 lab=outn sim_pinnumber=7}
T {outp rises with inp.} -800 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MTAIL[11:0] L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -770 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -800 0 0 {name=l4 lab=vdda}
T {12 bias units (W 2, L 4), so the
tail carries 12 Iu. The pair's thermal
noise leads the noise budget} 50 -845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -500 0 0 {name=M1 L=1.5 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -530 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} -180 -470 0 0 {name=l7 lab=outn}
C {devices/lab_pin.sym} -180 -500 0 0 {name=l8 lab=vdda}
T {60 um2 for about 2 mV sigma at the
taps. lvt keeps the source below
vdda at ss, -40 C} -150 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -500 0 0 {name=M2 L=1.5 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l11 lab=outp}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l12 lab=vdda}
T {Matched to M1. The n-well on vdda
adds body effect, which keeps the
drains in saturation at ff, 125 C} 250 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -200 0 0 {name=RLN[5:0] W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -230 0 0 {name=l13 lab=outn,rln[4:0]}
C {devices/lab_pin.sym} -200 -170 0 0 {name=l14 lab=rln[4:0],vss}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l15 lab=vss}
T {6 units of 25 kOhm put the outputs
at 0.44 V at 27 C. They rise with
temperature because the tail is
PTAT} -150 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=RLP[5:0] W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l16 lab=outp,rlp[4:0]}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l17 lab=rlp[4:0],vss}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l18 lab=vss}
T {Matched to RLN. Resistor loads
keep NMOS flicker noise out} 250 -245 0 0 0.2 0.2 {}
