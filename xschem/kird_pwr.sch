v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KIRD power switching: header, VREF switch and wake timer} -400 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=vdda sim_pinnumber=2}
C {devices/iopin.sym} -400 -420 0 0 {name=p3 lab=vss sim_pinnumber=3}
C {devices/iopin.sym} -400 -390 0 0 {name=p4 lab=vref sim_pinnumber=4}
C {devices/iopin.sym} -400 -360 0 0 {name=p5 lab=vref_sw sim_pinnumber=5}
C {devices/iopin.sym} -400 -330 0 0 {name=p6 lab=vbp sim_pinnumber=6}
C {devices/iopin.sym} -400 -300 0 0 {name=p7 lab=en sim_pinnumber=7}
C {devices/iopin.sym} -400 -270 0 0 {name=p8 lab=en_n sim_pinnumber=8}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=done sim_pinnumber=9}
T {Header and VREF switch} -100 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -440 0 0 {name=MHD L=0.15 W=40 nf=8 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l2 lab=en_n}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l4 lab=vdd}
T {hvt for low leakage (3 nA at ff_hot); 8 x 5 um keeps the drop under 10 mV at 40 uA} 40 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MPD L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l5 lab=vdda}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l6 lab=en_n}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l8 lab=vss}
T {empties vdda in power-down, so every wake-up starts from zero} 40 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=MSW L=0.35 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l9 lab=vref}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l10 lab=en_n}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l11 lab=vref_sw}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l12 lab=vref}
T {lvt with its well on vref: about 0.5 kOhm at every corner, where a standard pfet would sit below threshold at ss_cold} 40 -130 0 0 0.2 0.2 {}
T {Wake timer} 600 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -440 0 0 {name=MTC L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 720 -410 0 0 {name=l15 lab=vt}
C {devices/lab_pin.sym} 720 -440 0 0 {name=l16 lab=vdda}
T {half a bias unit (Iu/2) charges CT} 740 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -280 0 0 {name=CT model=cap_mim_m3_1 W=17.0 L=17.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -310 0 0 {name=l17 lab=vt}
C {devices/lab_pin.sym} 700 -250 0 0 {name=l18 lab=vss}
T {17.0 x 17.0 um: done inside 1.5 to 3.6 us after PD release at every corner on the extracted block, with kird_gap's tails on vbp} 740 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -120 0 0 {name=MTR L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l19 lab=vt}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l20 lab=en_n}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l22 lab=vss}
T {holds CT empty while powered down} 740 -130 0 0 0.2 0.2 {}
T {Schmitt trigger and output} 1200 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -440 0 0 {name=MSPA L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -470 0 0 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 1280 -440 0 0 {name=l24 lab=vt}
C {devices/lab_pin.sym} 1320 -410 0 0 {name=l25 lab=sp}
C {devices/lab_pin.sym} 1320 -440 0 0 {name=l26 lab=vdda}
T {Schmitt pull-up stack} 1340 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -280 0 0 {name=MSPB L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -310 0 0 {name=l27 lab=sp}
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l28 lab=vt}
C {devices/lab_pin.sym} 1320 -250 0 0 {name=l29 lab=trig}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l30 lab=vdda}
T {Schmitt pull-up stack} 1340 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -120 0 0 {name=MSPF L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -150 0 0 {name=l31 lab=sp}
C {devices/lab_pin.sym} 1280 -120 0 0 {name=l32 lab=trig}
C {devices/lab_pin.sym} 1320 -90 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1320 -120 0 0 {name=l34 lab=vdda}
T {feedback: sets the falling threshold} 1340 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -440 0 0 {name=MSNA L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -470 0 0 {name=l35 lab=sn}
C {devices/lab_pin.sym} 1780 -440 0 0 {name=l36 lab=vt}
C {devices/lab_pin.sym} 1820 -410 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1820 -440 0 0 {name=l38 lab=vss}
T {Schmitt pull-down stack; L = 2 against MSNF puts the rising threshold near 0.68 vdda} 1840 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -280 0 0 {name=MSNB L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -310 0 0 {name=l39 lab=trig}
C {devices/lab_pin.sym} 1780 -280 0 0 {name=l40 lab=vt}
C {devices/lab_pin.sym} 1820 -250 0 0 {name=l41 lab=sn}
C {devices/lab_pin.sym} 1820 -280 0 0 {name=l42 lab=vss}
T {Schmitt pull-down stack} 1840 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -120 0 0 {name=MSNF L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 1780 -120 0 0 {name=l44 lab=trig}
C {devices/lab_pin.sym} 1820 -90 0 0 {name=l45 lab=sn}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l46 lab=vss}
T {feedback: sets the rising threshold} 1840 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -440 0 0 {name=MOP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -470 0 0 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 2280 -440 0 0 {name=l48 lab=trig}
C {devices/lab_pin.sym} 2320 -410 0 0 {name=l49 lab=done}
C {devices/lab_pin.sym} 2320 -440 0 0 {name=l50 lab=vdda}
T {output inverter drives one kit-cell input; kept weak against MDH} 2340 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -280 0 0 {name=MON L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -310 0 0 {name=l51 lab=done}
C {devices/lab_pin.sym} 2280 -280 0 0 {name=l52 lab=trig}
C {devices/lab_pin.sym} 2320 -250 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 2320 -280 0 0 {name=l54 lab=vss}
T {output inverter} 2340 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -120 0 0 {name=MDH L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -150 0 0 {name=l55 lab=done}
C {devices/lab_pin.sym} 2280 -120 0 0 {name=l56 lab=en_n}
C {devices/lab_pin.sym} 2320 -90 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2320 -120 0 0 {name=l58 lab=vss}
T {holds done low from the always-on side while vdda is off} 2340 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -440 0 0 {name=MCT L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -470 0 0 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 2780 -440 0 0 {name=l60 lab=trig}
C {devices/lab_pin.sym} 2820 -410 0 0 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 2820 -440 0 0 {name=l62 lab=vdda}
T {gate capacitor to vdda: trig rises with vdda at wake-up, so done cannot glitch high} 2840 -450 0 0 0.2 0.2 {}
T {en is not used inside: every switch here takes en_n.} -400 -180 0 0 0.25 0.25 {}
