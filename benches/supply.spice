KIRD supply current: dominant bus, recessive bus with the bus-idle timer charging, and the CAN pattern at 1 Mbit/s
.include ../spice/kird.spice
.include rig.spice
.include bus_drive.spice
.include can_pattern.spice
.param vdd=1.8 vref=1.2 vcm=2.5 gap=1 rate=1e6 tstart=20u

vvdd vdd 0 {vdd}
vpd pd_drive 0 0

* GAP at its fastest setting, so its charging current flows in every window. Dominant to 10 us,
* with the timer held empty; recessive from 10 to
* 20 us, where the timer charges for at least 6 us; then the pattern from 20 us (its bits from 22
* us to 42 us).
vdominant drive pattern pwl(0 2 10u 2 10.02u 0 20u 0 20.02u 0)

.control
save v(idle) i(vvdd)
tran 2n 44u 0 10n
meas tran dominant avg i(vvdd) from=4u to=9.9u
meas tran recessive avg i(vvdd) from=10.5u to=15.9u
meas tran pattern avg i(vvdd) from=22u to=44u

* avg reads whatever part of its window a cut-short run has, so print only after a whole run
if time[length(time) - 1] > 43.99e-6
  let idd_ua = -recessive*1e6
  print idd_ua
  let idd_ua = -dominant*1e6
  print idd_ua
  let idd_ua = -pattern*1e6
  print idd_ua
end
.endc
.end
