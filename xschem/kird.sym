v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@CANH @@CANL @@VREF @@PD @@GAP[2] @@GAP[1] @@GAP[0] @@IDLE @@BUSIDLE @@VDD @@VSS kird"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -60 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=CANH dir=in sim_pinnumber=1}
L 4 -120 -30 -100 -30 {}
T {CANH} -95 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=CANL dir=in sim_pinnumber=2}
L 4 -120 -10 -100 -10 {}
T {CANL} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VREF dir=in sim_pinnumber=3}
L 4 -120 10 -100 10 {}
T {VREF} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=PD dir=in sim_pinnumber=4}
L 4 -120 30 -100 30 {}
T {PD} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=GAP[2] dir=in sim_pinnumber=5}
L 4 -120 50 -100 50 {}
T {GAP[2]} -95 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=GAP[1] dir=in sim_pinnumber=6}
L 4 -120 70 -100 70 {}
T {GAP[1]} -95 64 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=GAP[0] dir=in sim_pinnumber=7}
L 4 -120 90 -100 90 {}
T {GAP[0]} -95 84 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=IDLE dir=out sim_pinnumber=8}
L 4 100 0 120 0 {}
T {IDLE} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=BUSIDLE dir=out sim_pinnumber=9}
L 4 100 20 120 20 {}
T {BUSIDLE} 95 14 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=10}
L 4 0 -80 0 -60 {}
T {VDD} -10 -55 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=11}
L 4 0 100 0 120 {}
T {VSS} -10 83 0 0 0.2 0.2 {}
T {@symname} -20 -20 0 0 0.3 0.3 {}
T {@name} 105 -80 0 0 0.2 0.2 {}
