KIRD preamplifier alone: differential gain about the balance point
.param vdd=1.8 vref=1.2 vin=0

vvdd vdda 0 {vdd}

* bias: a diode-connected tail unit at the bias reference's typical unit current
ibias vbp 0 0.5u
xbias vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* taps at 0.5 V behind the attenuator's 27 kOhm
vcm tap_cm 0 0.5
vdiff diff 0 {vin}
einp inp_source tap_cm diff 0 0.5
einn inn_source tap_cm diff 0 -0.5
rinp inp_source inp 27k
rinn inn_source inn 27k

xpre vdda 0 vbp inp inn outp outn kird_pre

* The outputs drive only the decision stage's gates, which draw nothing at DC.
.control
save v(diff) v(outp) v(outn)
dc vdiff -10m 10m 1m
let out = v(outp) - v(outn)
meas dc out_low find out at=-5m
meas dc out_high find out at=5m
let gain = (out_high - out_low)/10m
print gain
.endc
.end
