v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KIRD attenuator: one res_high_po unit (w 1 um, l 76 um, about 25 kOhm) everywhere} -160 -360 0 0 0.4 0.4 {}
T {Every unit is its own instance, so each gets its own mismatch draw.} -160 -320 0 0 0.3 0.3 {}
T {CANH side} 0 -260 0 0 0.4 0.4 {}
T {CANL side} 0 240 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -240 0 0 {name=p1 lab=canh sim_pinnumber=1}
C {devices/iopin.sym} -300 -210 0 0 {name=p2 lab=canl sim_pinnumber=2}
C {devices/iopin.sym} -300 -180 0 0 {name=p3 lab=vref_sw sim_pinnumber=3}
C {devices/iopin.sym} -300 -150 0 0 {name=p4 lab=vhys sim_pinnumber=4}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=taph sim_pinnumber=5}
C {devices/iopin.sym} -300 -90 0 0 {name=p6 lab=tapl sim_pinnumber=6}
C {devices/iopin.sym} -300 -60 0 0 {name=p7 lab=vss sim_pinnumber=7}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=RTH[5:0] W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l1 lab=canh,th[4:0]}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l2 lab=th[4:0],taph}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l3 lab=vss}
T {Rt = 6 Ru: sets alpha = 0.178 and the trips Rt/Ri1, Rt/Ri2} 30 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -160 0 0 {name=RBHA[2:0] W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -190 0 0 {name=l4 lab=taph,bha[1:0]}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l5 lab=bha[1:0],vss}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -160 0 0 {name=RBHB[2:0] W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -190 0 0 {name=l7 lab=taph,bhb[1:0]}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l8 lab=bhb[1:0],vss}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l9 lab=vss}
T {Rb = two strings of 3 Ru: keeps Rb's share of the tap conductance, and so the common-mode error, low} 230 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 -160 0 0 {name=RI1H[10:0] W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 -190 0 0 {name=l10 lab=taph,i1h[9:0]}
C {devices/lab_pin.sym} 450 -130 0 0 {name=l11 lab=i1h[9:0],vss}
C {devices/lab_pin.sym} 430 -160 0 0 {name=l12 lab=vss}
T {Ri1 = 11 Ru to ground: the same conductance as the CANL side} 480 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -160 0 0 {name=RI2H[71:0] W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -190 0 0 {name=l13 lab=taph,i2h[70:0]}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l14 lab=i2h[70:0],vss}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l15 lab=vss}
T {Ri2 = 72 Ru to ground: the same conductance as the CANL side} 730 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=RTL[5:0] W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 130 0 0 {name=l16 lab=canl,tl[4:0]}
C {devices/lab_pin.sym} 0 190 0 0 {name=l17 lab=tl[4:0],tapl}
C {devices/lab_pin.sym} -20 160 0 0 {name=l18 lab=vss}
T {Rt = 6 Ru, matched to the CANH side} 30 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 160 0 0 {name=RBLA[2:0] W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 130 0 0 {name=l19 lab=tapl,bla[1:0]}
C {devices/lab_pin.sym} 200 190 0 0 {name=l20 lab=bla[1:0],vss}
C {devices/lab_pin.sym} 180 160 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 160 0 0 {name=RBLB[2:0] W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 130 0 0 {name=l22 lab=tapl,blb[1:0]}
C {devices/lab_pin.sym} 300 190 0 0 {name=l23 lab=blb[1:0],vss}
C {devices/lab_pin.sym} 280 160 0 0 {name=l24 lab=vss}
T {Rb = two strings of 3 Ru} 230 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 160 0 0 {name=RI1L[10:0] W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 130 0 0 {name=l25 lab=tapl,i1l[9:0]}
C {devices/lab_pin.sym} 450 190 0 0 {name=l26 lab=i1l[9:0],vref_sw}
C {devices/lab_pin.sym} 430 160 0 0 {name=l27 lab=vss}
T {Ri1 = 11 Ru to vref_sw: falling trip = Vref Rt/Ri1 = 0.655 V} 480 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 160 0 0 {name=RI2L[71:0] W=1 L=76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 130 0 0 {name=l28 lab=tapl,i2l[70:0]}
C {devices/lab_pin.sym} 700 190 0 0 {name=l29 lab=i2l[70:0],vhys}
C {devices/lab_pin.sym} 680 160 0 0 {name=l30 lab=vss}
T {Ri2 = 72 Ru to vhys: hysteresis = Vref Rt/Ri2 = 100 mV} 730 150 0 0 0.2 0.2 {}
