v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KIRD decision stage: lvt PMOS pair on a latching NMOS load, output stage, vhys driver} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -640 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {devices/iopin.sym} -400 -610 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -400 -580 0 0 {name=p3 lab=vref_sw sim_pinnumber=3}
C {devices/iopin.sym} -400 -550 0 0 {name=p4 lab=vbp sim_pinnumber=4}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=vbn sim_pinnumber=5}
C {devices/iopin.sym} -400 -490 0 0 {name=p6 lab=en sim_pinnumber=6}
C {devices/iopin.sym} -400 -460 0 0 {name=p7 lab=en_n sim_pinnumber=7}
C {devices/iopin.sym} -400 -430 0 0 {name=p8 lab=inp sim_pinnumber=8}
C {devices/iopin.sym} -400 -400 0 0 {name=p9 lab=inn sim_pinnumber=9}
C {devices/iopin.sym} -400 -370 0 0 {name=p10 lab=vhys sim_pinnumber=10}
C {devices/iopin.sym} -400 -340 0 0 {name=p11 lab=out sim_pinnumber=11}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MTAIL[3:0] L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdda}
T {4 bias units: tail of 4 Iu} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -250 0 0 {name=M1 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -280 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} -120 -250 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} -80 -220 0 0 {name=l7 lab=xa}
C {devices/lab_pin.sym} -80 -250 0 0 {name=l8 lab=vdda}
T {lvt for the 0.3 to 0.7 V input common mode; area for about 4 mV sigma} -40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -250 0 0 {name=M2 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l11 lab=xb}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l12 lab=vdda}
T {matched to M1} 160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=M3 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l13 lab=xa}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l14 lab=xa}
C {devices/lab_pin.sym} -280 -70 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l16 lab=vss}
T {diode load} -240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M4 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l17 lab=xb}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l18 lab=xb}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l20 lab=vss}
T {diode load, matched to M3} 360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=M5 L=2 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l21 lab=xa}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l22 lab=xb}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l24 lab=vss}
T {cross-coupled, W 2.2/2 of the diode: a few mV of hysteresis} -40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M6 L=2 W=2.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l25 lab=xb}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l26 lab=xa}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l28 lab=vss}
T {matched to M5} 160 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -250 0 0 {name=MPULL[1:0] L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 0 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l31 lab=y}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l32 lab=vdda}
T {2 bias units: pull-up of y, below the M7 pull-down} 560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M7 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l33 lab=y}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l34 lab=xb}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l36 lab=vss}
T {copy of M4: sinks the whole tail when xb is on} 560 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=MNANDP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l38 lab=y}
C {devices/lab_pin.sym} 720 -220 0 0 {name=l39 lab=ybn}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l40 lab=vdda}
T {NAND of y and en} 760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=MNANDP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l42 lab=en}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l43 lab=ybn}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l44 lab=vdda}
T {en low forces ybn high} 960 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MNANDN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l45 lab=ybn}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l46 lab=y}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l47 lab=nand}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l48 lab=vss}
T {NAND pull-down} 760 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNANDN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l49 lab=nand}
C {devices/lab_pin.sym} 680 0 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 720 30 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 720 0 0 0 {name=l52 lab=vss}
T {NAND pull-down} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -250 0 0 {name=MOUTP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -280 0 0 {name=l53 lab=vdda}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l54 lab=ybn}
C {devices/lab_pin.sym} 1120 -220 0 0 {name=l55 lab=out}
C {devices/lab_pin.sym} 1120 -250 0 0 {name=l56 lab=vdda}
T {output inverter for about 12 fF} 1160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MOUTN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l57 lab=out}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l58 lab=ybn}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l60 lab=vss}
T {output inverter} 1160 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MCLAMP L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=l61 lab=out}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l62 lab=en_n}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l64 lab=vss}
T {holds out low in power-down, gate on the always-on side} 1360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 100 0 0 {name=MHYSP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l65 lab=vref_sw}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l66 lab=ybn}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l67 lab=vhys}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l68 lab=vref_sw}
T {lvt with n-well on vref_sw: on with 1.2 V of drive at ss, -40 C, under 2 mV drop at Ri2} 1160 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=MHYSN L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l69 lab=vhys}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l70 lab=ybn}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1120 250 0 0 {name=l72 lab=vss}
T {takes vhys to vss while out is low} 1160 240 0 0 0.2 0.2 {}
