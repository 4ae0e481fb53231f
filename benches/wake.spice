KIRD wake-up: PD releases onto a recessive bus, from the operating point and from the awake state, then onto a dominant bus
.include ../spice/kird.spice
.include rig.spice
.include bus_drive.spice
.param vdd=1.8 vref=1.2 vcm=2.5 gap=1

vvdd vdd 0 {vdd}

* PD releases onto a recessive bus at 5 us (from the operating point's power-down), 12, 21 and
* 37 us (after pulses of 1, 3 and 10 us from the awake state), each followed by 6 us awake.
* Then down again from 43 to 48 us while the bus turns dominant at 45 us.
vpd pd_drive 0 pwl(0 {vdd} 5u {vdd} 5.005u 0
+ 11u 0 11.005u {vdd} 12u {vdd} 12.005u 0
+ 18u 0 18.005u {vdd} 21u {vdd} 21.005u 0
+ 27u 0 27.005u {vdd} 37u {vdd} 37.005u 0
+ 43u 0 43.005u {vdd} 48u {vdd} 48.005u 0)
vdrive drive 0 pwl(0 0 45u 0 45.02u 2)

.control
save v(idle) v(busidle) v(pd) v(vdd) v(drive)
tran 1n 58u 0 5n
let half = v(vdd)[0]/2

* Each release onto the recessive bus, to IDLE's last rise before the next power-down. IDLE must
* still be high just before that, so an IDLE that glitches high at release and drops again, or
* drops later, gives no figure.
meas tran release_op when v(pd)=$&half fall=1 td=4u
meas tran release_1us when v(pd)=$&half fall=1 td=11.5u
meas tran release_3us when v(pd)=$&half fall=1 td=20.5u
meas tran release_10us when v(pd)=$&half fall=1 td=36.5u
meas tran valid_op when v(idle)=$&half rise=last from=4u to=10.95u
meas tran valid_1us when v(idle)=$&half rise=last from=11.5u to=17.95u
meas tran valid_3us when v(idle)=$&half rise=last from=20.5u to=26.95u
meas tran valid_10us when v(idle)=$&half rise=last from=36.5u to=42.95u
meas tran held_op find v(idle) at=10.95u
meas tran held_1us find v(idle) at=17.95u
meas tran held_3us find v(idle) at=26.95u
meas tran held_10us find v(idle) at=42.95u
let wake_op_ns = (valid_op - release_op)*1e9
let wake_1us_ns = (valid_1us - release_1us)*1e9
let wake_3us_ns = (valid_3us - release_3us)*1e9
let wake_10us_ns = (valid_10us - release_10us)*1e9
print wake_op_ns wake_1us_ns wake_3us_ns wake_10us_ns
if held_op > half & held_1us > half & held_3us > half & held_10us > half
  compose releases values $&wake_op_ns $&wake_1us_ns $&wake_3us_ns $&wake_10us_ns
  let wake_ns = vecmax(releases)
  print wake_ns
else
  echo "no wake-up figure: IDLE was low at the end of a release"
end

* IDLE while powered down, and through the wake-up onto the dominant bus. BUSIDLE over the whole
* run: no awake stretch on the recessive bus lasts 6 us, the shortest timeout.
meas tran asleep max v(idle) from=0 to=5u
meas tran dominant max v(idle) from=43.1u to=58u
meas tran busidle_max max v(busidle) from=0 to=58u
if time[length(time) - 1] > 57.99e-6
  let idle_low_pct = asleep/v(vdd)[0]*100
  print idle_low_pct
  let idle_low_pct = dominant/v(vdd)[0]*100
  print idle_low_pct
  let busidle_low_pct = busidle_max/v(vdd)[0]*100
  print busidle_low_pct

  * PD, IDLE and the bus drive on a 50 ns grid for the datasheet plots
  set wr_singlescale
  set wr_vecnames
  set tranplot = $curplot
  setplot new
  compose time start=0 stop=58u step=50n
  setscale time
  let pd = interpolate({$tranplot}.v(pd))
  let idle = interpolate({$tranplot}.v(idle))
  let drive = interpolate({$tranplot}.v(drive))
  wrdata wake.dat pd idle drive
end
.endc
.end
