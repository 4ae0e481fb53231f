KIRD power switching alone: wake timer's done delay after PD release
.include ../build/xschem/kird_bias.spice
.include ../build/flow/kird_ctrl.spice
.param vdd=1.8 vref=1.2

vvdd vdd 0 {vdd}

* reference through 100 ohm
vvref vref_source 0 {vref}
rvref vref_source vref 100

* PD through 1 kOhm with 5 ns edges, released at 2 us; idle_raw, GAP and expired held low
vpd pd_drive 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rpd pd_drive pd 1k
vidle idle_raw 0 0

* the macro's bias, control logic and power block
xbias vdda 0 vbp en_n kird_bias
xctrl busidle done en en_n 0 0 0 0 idle idle_raw pd run sel0 sel1 sel2 sel3 sel4 0 vdd kird_ctrl
xpwr vdd vdda 0 vref vref_sw vbp en en_n done kird_pwr

* Loads: Ri1 of the attenuator (11 units of 76 um) from vref_sw to a tap at 0.5 V, and the
* rest of the macro on vdda. The tail units of kird_pre and kird_dec and the tails of kird_gap
* hang on vbp, and their gates set how fast vbp settles after release; the first draw their
* 8 uA to ground. A resistor
* takes the other 2 uA, to make about 10 uA at tt.
vtap tap 0 0.5
xri1 vref_sw tap 0 sky130_fd_pr__res_high_po w=1 l=836
xload vdda 0 0 sky130_fd_pr__res_high_po w=1 l=2770
.include vbp_mirrors.spice
xmirrors vdda vbp vbp_mirrors
xgap_loads vdda vbp vbp_gap_loads

.control
save v(pd) v(done) v(vdd)
tran 2n 8u 0 10n
let half = v(vdd)[0]/2
meas tran done_delay trig v(pd) val=$&half fall=1 targ v(done) val=$&half rise=1
let done_ns = done_delay*1e9
print done_ns
.endc
.end
