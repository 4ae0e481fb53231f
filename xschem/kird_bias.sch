v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KIRD bias: beta-multiplier with its NMOS pair in weak inversion, I = UT ln(8) / Rs} -400 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -400 -420 0 0 {name=p3 lab=vbp sim_pinnumber=3}
C {devices/iopin.sym} -400 -390 0 0 {name=p4 lab=en_n sim_pinnumber=4}
T {Core} -100 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=MP1[1:0] L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l4 lab=vdda}
T {vbp diode, two contract units (2 Iu = core current)} 40 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=MP2A L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l5 lab=vdda}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l7 lab=ng}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l8 lab=vdda}
T {mirror into the NMOS diode, same units as MP1} 40 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -280 0 0 {name=MP2B L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l20 lab=vdda}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l22 lab=ng}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l23 lab=vdda}
T {second mirror unit} 440 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=MN1[1:0] L=2 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l9 lab=ng}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l10 lab=ng}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l12 lab=vss}
T {W/L = 10 in all: IC about 0.1 at 1 uA, weak inversion} 40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MN2[15:0] L=2 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} -20 40 0 0 {name=l14 lab=ng}
C {devices/lab_pin.sym} 20 70 0 0 {name=l15 lab=ns}
C {devices/lab_pin.sym} 20 40 0 0 {name=l16 lab=vss}
T {K = 8 times MN1; L = 2 keeps DIBL, and so the supply dependence, low} 40 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RS1 W=1 L=34.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l17 lab=ns}
C {devices/lab_pin.sym} 0 230 0 0 {name=l18 lab=rs1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 80 200 0 0 {name=RS2 W=1 L=34.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 170 0 0 {name=l64 lab=rs1}
C {devices/lab_pin.sym} 80 230 0 0 {name=l65 lab=rs2}
C {devices/lab_pin.sym} 60 200 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 160 200 0 0 {name=RS3 W=1 L=34.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 170 0 0 {name=l67 lab=rs2}
C {devices/lab_pin.sym} 160 230 0 0 {name=l68 lab=rs3}
C {devices/lab_pin.sym} 140 200 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 200 0 0 {name=RS4 W=1 L=34.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 170 0 0 {name=l70 lab=rs3}
C {devices/lab_pin.sym} 240 230 0 0 {name=l71 lab=rs4}
C {devices/lab_pin.sym} 220 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 200 0 0 {name=RS5 W=1 L=34.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l73 lab=rs4}
C {devices/lab_pin.sym} 320 230 0 0 {name=l74 lab=rs5}
C {devices/lab_pin.sym} 300 200 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RS6 W=1 L=34.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l76 lab=rs5}
C {devices/lab_pin.sym} 400 230 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l78 lab=vss}
T {Rs: six series units at the attenuator's width (w 1 um), each its own instance, as drawn} 460 180 0 0 0.2 0.2 {}
T {l trimmed for 1 uA in each core branch at tt (Iu = 0.5 uA); the contact heads add about 300 ohm per unit} 460 200 0 0 0.2 0.2 {}
T {Start-up} 1100 -560 0 0 0.4 0.4 {}
T {sense is pulled up by a PMOS copy of the core current and down from vbp while the core is off.} 1100 -530 0 0 0.25 0.25 {}
T {While sense is low, kick injects into ng.} 1100 -505 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -440 0 0 {name=MSP L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -470 0 0 {name=l28 lab=vdda}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 1220 -410 0 0 {name=l30 lab=sense}
C {devices/lab_pin.sym} 1220 -440 0 0 {name=l31 lab=vdda}
T {one unit: raises sense once the core carries current} 1240 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -440 0 0 {name=MSD1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -470 0 0 {name=l32 lab=sense}
C {devices/lab_pin.sym} 1680 -440 0 0 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 1720 -410 0 0 {name=l34 lab=sd1}
C {devices/lab_pin.sym} 1720 -440 0 0 {name=l35 lab=vss}
T {long pull-down on sense, on while vbp sits near vdda; the stack of 3 keeps it under MSP at ff_hot} 1740 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -280 0 0 {name=MSD2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -310 0 0 {name=l36 lab=sd1}
C {devices/lab_pin.sym} 1680 -280 0 0 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 1720 -250 0 0 {name=l38 lab=sd2}
C {devices/lab_pin.sym} 1720 -280 0 0 {name=l39 lab=vss}
T {pull-down stack} 1740 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -120 0 0 {name=MSD3 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -150 0 0 {name=l40 lab=sd2}
C {devices/lab_pin.sym} 1680 -120 0 0 {name=l41 lab=vbp}
C {devices/lab_pin.sym} 1720 -90 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1720 -120 0 0 {name=l43 lab=vss}
T {pull-down stack} 1740 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -280 0 0 {name=MSA1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -310 0 0 {name=l44 lab=sense}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l45 lab=vbp}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l46 lab=sa}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l47 lab=vss}
T {ties ng to the low sense while the core is off: holds the zero state when the start device is disabled} 1240 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -120 0 0 {name=MSA2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l48 lab=sa}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l49 lab=vbp}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l50 lab=ng}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l51 lab=vss}
T {off at the operating point (vbp near ng)} 1240 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -440 0 0 {name=MKP L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -470 0 0 {name=l52 lab=vdda}
C {devices/lab_pin.sym} 2180 -440 0 0 {name=l53 lab=sense}
C {devices/lab_pin.sym} 2220 -410 0 0 {name=l54 lab=kick}
C {devices/lab_pin.sym} 2220 -440 0 0 {name=l55 lab=vdda}
T {lvt against a long NMOS keeps the threshold high at ss_cold, so kick rises while sense still sits at a stale ng; L = 1 holds its leakage at ff_hot near 25 nA} 2240 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -280 0 0 {name=MKN L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -310 0 0 {name=l56 lab=kick}
C {devices/lab_pin.sym} 2180 -280 0 0 {name=l57 lab=sense}
C {devices/lab_pin.sym} 2220 -250 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2220 -280 0 0 {name=l59 lab=vss}
T {weak half of the kick inverter} 2240 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -120 0 0 {name=MSU L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -150 0 0 {name=l60 lab=vdda}
C {devices/lab_pin.sym} 2180 -120 0 0 {name=l61 lab=kick}
C {devices/lab_pin.sym} 2220 -90 0 0 {name=l62 lab=ng}
C {devices/lab_pin.sym} 2220 -120 0 0 {name=l63 lab=vss}
T {start device: source follower injecting into ng (gate on vss kills the start)} 2240 -130 0 0 0.2 0.2 {}
T {Power-down reset} 2700 -560 0 0 0.4 0.4 {}
T {en_n comes from the always-on side and is high all through power-down.} 2700 -530 0 0 0.25 0.25 {}
T {Every release then starts from ng and sense at vss, as from a cold start, so kick fires each time.} 2700 -505 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -440 0 0 {name=MRG L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -470 0 0 {name=l79 lab=ng}
C {devices/lab_pin.sym} 2780 -440 0 0 {name=l80 lab=en_n}
C {devices/lab_pin.sym} 2820 -410 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 2820 -440 0 0 {name=l82 lab=vss}
T {empties ng in power-down, where MN1 alone leaves 0.4 to 0.5 V for 10 us at ss_cold; 25 pA off at ff_hot against the 1.5 uA of the core} 2840 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -280 0 0 {name=MRS L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -310 0 0 {name=l83 lab=sense}
C {devices/lab_pin.sym} 2780 -280 0 0 {name=l84 lab=en_n}
C {devices/lab_pin.sym} 2820 -250 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2820 -280 0 0 {name=l86 lab=vss}
T {empties sense in power-down, so kick rises with vdda at release; same size and reason as MRG} 2840 -290 0 0 0.2 0.2 {}
