KIRD bus-idle timeout after a wake-up: from IDLE rising after PD release onto an idle bus to BUSIDLE rising
.include ../spice/kird.spice
.include rig.spice
.include bus_drive.spice
.param vdd=1.8 vref=1.2 vcm=2.5 gap=1
.param tbit={gap < 4.5 ? pwr(2, gap - 1)*1u : 12u}

vvdd vdd 0 {vdd}

* Powered down from the operating point, released at 1 us onto a recessive bus, which stays
* recessive for 100 bits and then turns dominant
vpd pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
vdrive drive 0 pwl(0 0 {1u + 100*tbit} 0 {1u + 100*tbit + 20n} 2)

.tran {tbit/200} {1u + 102*tbit} 0 {tbit/10}

.control
save v(busidle) v(idle) v(vdd) v(drive)
run
let half = v(vdd)[0]/2
meas tran awake when v(idle)=$&half rise=1
meas tran asserted when v(busidle)=$&half rise=1
meas tran dominant when v(drive)=1 rise=1
if asserted > awake & asserted < dominant
  let wake_timeout_bits = (asserted - awake)/(dominant - 1e-6 - 10e-9)*100
  print wake_timeout_bits
else
  echo "no figure: BUSIDLE did not rise after IDLE within the recessive stretch"
end
.endc
.end
