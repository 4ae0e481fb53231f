v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KIRD decision stage: lvt PMOS pair on a latching NMOS load, output stage, vhys driver} -800 -1100 0 0 0.4 0.4 {}
C {devices/iopin.sym} -800 -1000 0 0 {name=p1 lab=vdda sim_pinnumber=1}
C {devices/iopin.sym} -800 -970 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -800 -940 0 0 {name=p3 lab=vref_sw sim_pinnumber=3}
C {devices/iopin.sym} -800 -910 0 0 {name=p4 lab=vbp sim_pinnumber=4}
C {devices/iopin.sym} -800 -850 0 0 {name=p5 lab=en sim_pinnumber=5}
C {devices/iopin.sym} -800 -820 0 0 {name=p6 lab=en_n sim_pinnumber=6}
C {devices/iopin.sym} -800 -790 0 0 {name=p7 lab=inp sim_pinnumber=7}
C {devices/iopin.sym} -800 -760 0 0 {name=p8 lab=inn sim_pinnumber=8}
C {devices/iopin.sym} -800 -730 0 0 {name=p9 lab=vhys sim_pinnumber=9}
C {devices/iopin.sym} -800 -700 0 0 {name=p10 lab=out sim_pinnumber=10}
T {out is high while inp is below inn (bus recessive).} -800 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MTAIL[3:0] L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -770 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -800 0 0 {name=l4 lab=vdda}
T {4 bias units, so the tail carries
4 Iu} 50 -845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -500 0 0 {name=M1 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -530 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} -180 -470 0 0 {name=l7 lab=xa}
C {devices/lab_pin.sym} -180 -500 0 0 {name=l8 lab=vdda}
T {lvt for the 0.3 to 0.7 V input
common mode, 16 um2 for about 4 mV
sigma} -150 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -500 0 0 {name=M2 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l11 lab=xb}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l12 lab=vdda}
T {Matched to M1} 250 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -200 0 0 {name=M3 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -230 0 0 {name=l13 lab=xa}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l14 lab=xa}
C {devices/lab_pin.sym} -580 -170 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -580 -200 0 0 {name=l16 lab=vss}
T {Diode load, small for speed} -550 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M4 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l17 lab=xb}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 lab=xb}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l20 lab=vss}
T {Matched to M3} 650 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=M5 L=2 W=2.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 0 {name=l21 lab=xa}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l22 lab=xb}
C {devices/lab_pin.sym} -180 -170 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l24 lab=vss}
T {Cross-coupled at 2.1/2 of the
diode for about 3 mV of hysteresis} -150 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M6 L=2 W=2.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l25 lab=xb}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l26 lab=xa}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l28 lab=vss}
T {Matched to M5} 250 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M7 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l29 lab=ym}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l30 lab=xa}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l32 lab=vss}
T {Equal to M3: the branch current
slews the wiring on ym and y fast
enough at ss, -40 C} 1050 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M8 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l33 lab=y}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l34 lab=xb}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l36 lab=vss}
T {Equal to M4, matched to M7} 1450 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l38 lab=ym}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l39 lab=ym}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l40 lab=vdda}
T {Mirror diode, scaled with M7} 1050 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l42 lab=ym}
C {devices/lab_pin.sym} 1420 -470 0 0 {name=l43 lab=y}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=l44 lab=vdda}
T {y compares the two sides, so the
latch alone sets the trip} 1450 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=MNANDP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -530 0 0 {name=l45 lab=vdda}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l46 lab=y}
C {devices/lab_pin.sym} 1820 -470 0 0 {name=l47 lab=ybn}
C {devices/lab_pin.sym} 1820 -500 0 0 {name=l48 lab=vdda}
T {NAND of y and en, minimum size} 1850 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -800 0 0 {name=MNANDP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -830 0 0 {name=l49 lab=vdda}
C {devices/lab_pin.sym} 2180 -800 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 2220 -770 0 0 {name=l51 lab=ybn}
C {devices/lab_pin.sym} 2220 -800 0 0 {name=l52 lab=vdda}
T {en low forces ybn high and out low} 2250 -845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MNANDN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l53 lab=ybn}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l54 lab=y}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l55 lab=nand}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l56 lab=vss}
T {NAND pull-down, minimum size} 1850 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNANDN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l57 lab=nand}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l58 lab=en}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l60 lab=vss}
T {NAND pull-down, minimum size} 1850 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -500 0 0 {name=MOUTP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -530 0 0 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 2580 -500 0 0 {name=l62 lab=ybn}
C {devices/lab_pin.sym} 2620 -470 0 0 {name=l63 lab=out}
C {devices/lab_pin.sym} 2620 -500 0 0 {name=l64 lab=vdda}
T {Drives about 12 fF of gate and
wire} 2650 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=MOUTN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l65 lab=out}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l66 lab=ybn}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l68 lab=vss}
T {Output inverter pull-down} 2650 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -200 0 0 {name=MCLAMP L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -230 0 0 {name=l69 lab=out}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l70 lab=en_n}
C {devices/lab_pin.sym} 3020 -170 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 3020 -200 0 0 {name=l72 lab=vss}
T {Holds out low in power-down (en_n
from the always-on side)} 3050 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 200 0 0 {name=MHYSP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l73 lab=vref_sw}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l74 lab=ybn}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l75 lab=vhys}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l76 lab=vref_sw}
T {lvt with its n-well on vref_sw, so
1.2 V of drive is enough at ss,
-40 C. Under 1 mV drop into Ri2} 2650 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 500 0 0 {name=MHYSN L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 470 0 0 {name=l77 lab=vhys}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l78 lab=ybn}
C {devices/lab_pin.sym} 2620 530 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2620 500 0 0 {name=l80 lab=vss}
T {Takes vhys to vss while out is low} 2650 455 0 0 0.2 0.2 {}
