KIRD wake-up: PD release onto a recessive bus, then onto a dominant bus
.include ../spice/kird.spice
.include rig.spice
.include bus_drive.spice
.param vdd=1.8 vref=1.2 vcm=2.5

vvdd vdd 0 {vdd}

* powered down to 5 us, awake to 15 us, down again to 20 us while the bus turns dominant at 17 us
vpd pd_drive 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 15u 0 15.005u {vdd} 20u {vdd} 20.005u 0)
vdrive drive 0 pwl(0 0 17u 0 17.02u 2)

.control
save v(idle) v(pd) v(vdd) v(drive)
tran 1n 30u 0 5n
let half = v(vdd)[0]/2
meas tran wake trig v(pd) val=$&half fall=1 targ v(idle) val=$&half rise=1 td=5u
let wake_ns = wake*1e9
print wake_ns

* IDLE while powered down, and through the wake-up onto the dominant bus
meas tran asleep max v(idle) from=0 to=5u
meas tran dominant max v(idle) from=15.1u to=30u
if time[length(time) - 1] > 29.99e-6
  let idle_low_pct = asleep/v(vdd)[0]*100
  print idle_low_pct
  let idle_low_pct = dominant/v(vdd)[0]*100
  print idle_low_pct

  * PD, IDLE and the bus drive on a 50 ns grid for the datasheet plots
  set wr_singlescale
  set wr_vecnames
  set tranplot = $curplot
  setplot new
  compose time start=0 stop=30u step=50n
  setscale time
  let pd = interpolate({$tranplot}.v(pd))
  let idle = interpolate({$tranplot}.v(idle))
  let drive = interpolate({$tranplot}.v(drive))
  wrdata wake.dat pd idle drive
end
.endc
.end
