KIRD trip points: slow forward and reverse ramps of the bus differential
.include ../spice/kird.spice
.include rig.spice
.include bus_drive.spice
.param vdd=1.8 vref=1.2 vcm=2.5 gap=1

* Slow ramps stand in for a .dc sweep, which ngspice restarts from scratch at each point, so that
* the latch state is lost. At 2 mV/us each trip reads within 1 mV of a ramp four times slower,
* late in the direction of the ramp. The drive moves at that rate only across the windows that the
* rows judge, from 20 mV short of each window's near end (0.58 to 0.9 V up for the rising trip,
* 0.82 to 0.5 V down for the falling one), and at 20 mV/us elsewhere. A trip that fell in a fast
* part would read at most 10 mV late, still outside its window. The 500 ns step bound (1 mV of
* ramp) keeps the extracted runs short; against a 200 ns bound it moved the trips of a tt run by
* 0.2 mV at most.
vdrive drive 0 pwl(0 0.5 4u 0.58 164u 0.9 168u 0.82 328u 0.5)
vvdd vdd 0 {vdd}
vpd pd_drive 0 0

.control
save v(idle) v(vdd) v(drive)
tran 20n 328u 0 500n
let half = v(vdd)[0]/2

* rising trip: IDLE releases on the way up; falling trip: IDLE asserts on the way down
meas tran rise_v find v(drive) when v(idle)=$&half fall=1
meas tran fall_v find v(drive) when v(idle)=$&half rise=1
let hyst_mv = (rise_v - fall_v)*1000
print hyst_mv

* ramp and IDLE on a 1 us grid for the datasheet plots
set wr_singlescale
set wr_vecnames
set tranplot = $curplot
setplot new
compose time start=0 stop=328u step=1u
setscale time
let drive = interpolate({$tranplot}.v(drive))
let idle = interpolate({$tranplot}.v(idle))
wrdata trip.dat drive idle
.endc
.end
