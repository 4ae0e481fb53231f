KIRD decision stage alone: input-referred hysteresis on slow differential ramps
.param vdd=1.8 vref=1.2

vvdd vdda 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref_sw 600

* bias: a diode-connected tail unit at the bias reference's typical unit current
ibias vbp 0 0.5u
xbias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* inputs: the preamplifier's outputs at 0.45 V behind its 150 kOhm loads, ramped 0.05 mV/us up and down
vcm in_cm 0 0.45
vdiff diff 0 pwl(0 -10m 400u 10m 800u -10m)
einp inp_source in_cm diff 0 0.5
einn inn_source in_cm diff 0 -0.5
rinp inp_source inp 150k
rinn inn_source inn 150k

xdec vdda 0 vref_sw vbp vdda 0 inp inn vhys out kird_dec

* loads: Ri2 towards the taps, and the control logic's and3b input with pd low and done high
vtap tap 0 0.5
rri2 vhys tap 1.8meg
xload 0 out vdda 0 0 vdda vdda idle sky130_fd_sc_hd__and3b_2

.control
save v(diff) v(out) v(vdda)
tran 50n 800u 0 200n
let half = v(vdda)[0]/2
meas tran up find v(diff) when v(out)=$&half fall=1
meas tran down find v(diff) when v(out)=$&half rise=1
let hyst_mv = (up - down)*1000
print hyst_mv
.endc
.end
