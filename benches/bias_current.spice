KIRD bias reference alone: unit current on vbp after a slow supply ramp
.param vdd=1.8

* The ramp has no fast edge, so only the start-up circuit can bring the core up.
vvdd vdda 0 pwl(0 0 100u {vdd})

* en_n low: awake all through the ramp, as after a power-up with PD low
xbias vdda 0 vbp 0 kird_bias

* vbp loads: the tail units of kird_pre and kird_dec, the tails of kird_gap, the timer source of kird_pwr (w 1)
* and the estimated wire between the blocks
.include vbp_mirrors.spice
xmirrors vdda vbp vbp_mirrors
xgap_loads vdda vbp vbp_gap_loads
xpwr 0 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
cw_vbp vbp 0 30f

* The unit current is read in a mirror unit of the bench's own: the block's devices are renumbered
* once extracted.
xunit unit vbp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
vunit unit 0 0

.control
save i(vunit)
tran 20n 140u 0 200n
meas tran iu avg i(vunit) from=120u to=140u
let iu_ua = iu*1e6
print iu_ua
.endc
.end
