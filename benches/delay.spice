KIRD delay: 0 to 2 V and 2 to 0 V differential steps to IDLE
.include ../spice/kird.spice
.include rig.spice
.include bus_drive.spice
.param vdd=1.8 vref=1.2 vcm=2.5 gap=1

vdrive drive 0 pwl(0 0 2u 0 2.02u 2 5u 2 5.02u 0)
vvdd vdd 0 {vdd}
vpd pd_drive 0 0

.control
save v(idle) v(vdd) v(drive)
tran 1n 8u 0 2n
let half = v(vdd)[0]/2
meas tran dominant trig v(drive) val=1 rise=1 targ v(idle) val=$&half fall=1 td=2u
meas tran recessive trig v(drive) val=1 fall=1 targ v(idle) val=$&half rise=1 td=5u
let dom_ns = dominant*1e9
let rec_ns = recessive*1e9
print dom_ns rec_ns

* the slower of the two, for the macro's own row
let delay_ns = dom_ns
if rec_ns > dom_ns
  let delay_ns = rec_ns
end
print delay_ns

* 400 ns around each step on a 1 ns grid for the datasheet plots
set wr_singlescale
set wr_vecnames
set tranplot = $curplot
setplot new
compose time start=1.9u stop=2.3u step=1n
setscale time
let drive = interpolate({$tranplot}.v(drive))
let idle = interpolate({$tranplot}.v(idle))
wrdata delay_dominant.dat drive idle
setplot new
compose time start=4.9u stop=5.3u step=1n
setscale time
let drive = interpolate({$tranplot}.v(drive))
let idle = interpolate({$tranplot}.v(idle))
wrdata delay_recessive.dat drive idle
.endc
.end
