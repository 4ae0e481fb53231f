v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kird symbol: the instance line must list these nets in the order of the .subckt} -120 -160 0 0 0.3 0.3 {}
C {kird.sym} 0 0 0 0 {name=xdet}
C {devices/ipin.sym} -120 -30 0 0 {name=p1 lab=bus_h}
C {devices/ipin.sym} -120 -10 0 0 {name=p2 lab=bus_l}
C {devices/ipin.sym} -120 10 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -120 30 0 0 {name=p4 lab=pwr_down}
C {devices/ipin.sym} -120 50 0 0 {name=p8 lab=rate_2}
C {devices/ipin.sym} -120 70 0 0 {name=p9 lab=rate_1}
C {devices/ipin.sym} -120 90 0 0 {name=p10 lab=rate_0}
C {devices/opin.sym} 120 0 0 0 {name=p5 lab=idle_out}
C {devices/opin.sym} 120 20 0 0 {name=p11 lab=gap_out}
C {devices/iopin.sym} 0 -80 3 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 120 1 0 {name=p7 lab=vss}
