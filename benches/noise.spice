KIRD noise: bus-referred differential noise at the balance point
.include ../spice/kird.spice
.include rig.spice
.include bus_drive.spice
.param vdd=1.8 vref=1.2 vcm=2.5

vvdd vdd 0 {vdd}
vdrive drive 0 dc 1.2 ac 1 pwl(0 1.2 450u 0.3)
vpd pd_drive 0 0

* KLU gives wrong .noise results
.options sparse

.control
* The falling trip, where IDLE is low and vhys is at ground, is the balance point of the
* preamplifier. It is found on a slow ramp, since a .dc sweep loses the latch state.
save v(idle) v(vdd) v(drive)
tran 20n 450u 0 100n
let half = v(vdd)[0]/2
let balance = -1
meas tran balance find v(drive) when v(idle)=$&half rise=1

* with no balance point the noise would be taken at the ramp's start
if balance > 0
  alter vdrive dc=$&balance
  delete all
  noise v(xkird.outp, xkird.outn) vdrive dec 20 10 1meg
  setplot noise2
  let noise_uv = inoise_total*1e6
  print noise_uv
end
.endc
.end
