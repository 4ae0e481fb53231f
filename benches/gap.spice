KIRD bus-idle timeout: BUSIDLE after a recessive edge, its release at the next dominant edge, and again after a one-bit dominant pulse
.include ../spice/kird.spice
.include rig.spice
.include bus_drive.spice
.param vdd=1.8 vref=1.2 vcm=2.5 gap=1
.param tbit={gap < 4.5 ? pwr(2, gap - 1)*1u : 12u} tedge=20n

vvdd vdd 0 {vdd}
vpd pd_drive 0 0

* Dominant from the operating point, so the timer starts empty. Recessive at 5 us for 16 bits,
* then one dominant bit, as a start of frame after a long idle bus, which leaves the timer's
* capacitor at the top of its swing; recessive again for 16 bits, then dominant to the end.
.param t0=5u t1={t0 + 16*tbit} t2={t1 + tbit} t3={t2 + 16*tbit}
vdrive drive 0 pwl(0 2 {t0} 2 {t0+tedge} 0 {t1} 0 {t1+tedge} 2 {t2} 2 {t2+tedge} 0 {t3} 0 {t3+tedge} 2)

.tran {tbit/200} {t3 + 2u} 0 {tbit/20}

.control
save v(busidle) v(vdd) v(drive)
run
let half = v(vdd)[0]/2

* bus edges at the drive's mid level, BUSIDLE's at half the supply
meas tran recessive_1 when v(drive)=1 fall=1
meas tran dominant_1 when v(drive)=1 rise=1 td=6u
meas tran recessive_2 when v(drive)=1 fall=2
meas tran dominant_2 when v(drive)=1 rise=2 td=6u
meas tran asserted_1 when v(busidle)=$&half rise=1
meas tran released_1 when v(busidle)=$&half fall=1
meas tran asserted_2 when v(busidle)=$&half rise=2
meas tran released_2 when v(busidle)=$&half fall=2

* BUSIDLE must rise once in each recessive stretch and fall after the dominant edge that ends it
let bit = (dominant_1 - recessive_1)/16
if asserted_1 > recessive_1 & asserted_1 < dominant_1 & released_1 > dominant_1 & asserted_2 > recessive_2 & asserted_2 < dominant_2 & released_2 > dominant_2
  let timeout_bits = (asserted_1 - recessive_1)/bit
  print timeout_bits
  let timeout_bits = (asserted_2 - recessive_2)/bit
  print timeout_bits
  let release_ns = (released_1 - dominant_1)*1e9
  print release_ns
  let release_ns = (released_2 - dominant_2)*1e9
  print release_ns
else
  echo "no timeout figure: BUSIDLE did not rise once in each recessive stretch"
end
.endc
.end
