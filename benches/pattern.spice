KIRD function: the 20-bit CAN pattern, with bit errors and extra IDLE edges counted by measure.py
.include ../spice/kird.spice
.include rig.spice
.include bus_drive.spice
.include can_pattern.spice
.param vdd=1.8 vref=1.2 vcm=2.5 rate=1e6 tstart=0

vvdd vdd 0 {vdd}
vpd pd_drive 0 0
vdrive drive pattern 0

* Two recessive bits, the pattern and two more; the step is bounded by half a bus edge.
.tran 1n {24/rate} 0 10n

.control
save v(idle) v(vdd) v(drive)
run
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata pattern.txt v(drive) v(idle) supply
.endc
.end
