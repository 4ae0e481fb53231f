KIRD function: the 20-bit CAN pattern, with bit errors, extra IDLE edges and recessive widths from measure.py
.include ../spice/kird.spice
.include rig.spice
.include bus_drive.spice
.include can_pattern.spice
.param vdd=1.8 vref=1.2 vcm=2.5 rate=1e6 tstart=0
.param gap={rate > 5e5 ? 1 : 5}

vvdd vdd 0 {vdd}
vpd pd_drive 0 0
vdrive drive pattern 0

* Two recessive bits, the pattern and two more. The drive's corners are breakpoints, which cut the
* step at every bus edge, so between edges it may grow to a twentieth of a bit. trtol = 1 keeps
* IDLE's own edges within about 0.5 ns of a run with a 0.5 ns step, as the bit symmetry rows need.
.options trtol=1
.tran {0.01/rate} {24/rate} 0 {0.05/rate}

.control
save v(idle) v(vdd) v(drive)
run
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata pattern.txt v(drive) v(idle) supply
.endc
.end
