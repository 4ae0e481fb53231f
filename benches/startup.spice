KIRD reference start-up: a 100 us supply ramp with PD low, then PD pulses of 1, 3 and 10 us, each released
.include ../spice/kird.spice
.include rig.spice
.include bus_drive.spice
.param vdd=1.8 vref=1.2 vcm=2.5 gap=1

* The ramp has no fast edge, so only the start-up circuit can bring the reference up. PD is
* released at 121, 129 and 144 us, each release followed by 5 us awake.
vvdd vdd 0 pwl(0 0 100u {vdd})
vpd pd_drive 0 pwl(0 0 120u 0 120.005u {vdd} 121u {vdd} 121.005u 0
+ 126u 0 126.005u {vdd} 129u {vdd} 129.005u 0
+ 134u 0 134.005u {vdd} 144u {vdd} 144.005u 0)
vdrive drive 0 0

* The reference's unit current, read in a bias unit of the bench's own on vbp, since the devices
* of an extracted kird_bias have no stable names. Its channel current is read rather than the
* current of its drain, which carries the junctions' charge and rings from step to step under the
* trapezoidal rule. The mirrors in the macro see one unit more on vbp.
xprobe 0 xkird.vbp xkird.vdda xkird.vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

.control
save v(pd) v(vdd) @m.xprobe.msky130_fd_pr__pfet_01v8[id]
tran 5n 149u 0 20n
let iref = @m.xprobe.msky130_fd_pr__pfet_01v8[id]
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.txt iref v(pd) supply
.endc
.end
