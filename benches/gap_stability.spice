KIRD bus-idle timer: phase margin of its V-to-I loop, from the closed loop between the amplifier's two inputs
.include ../spice/kird.spice
.include rig.spice
.include bus_drive.spice
.param vdd=1.8 vref=1.2 vcm=2.5 gap=1

vvdd vdd 0 {vdd}
vpd pd_drive 0 0

* dominant bus: awake, the timer's capacitor held empty, the loop biased as while timing
vdrive drive 0 2

* The amplifier forces vr, the top of the timing resistor, to vset, a tap of vref_sw, and sees
* only their difference. A signal on VREF reaches vset through the tap, and the closed loop
* H = v(vr)/v(vset) = T/(1+T) gives the loop gain T = H/(1-H) without breaking the loop.
.control
alter @vvref[acmag] = 1
ac dec 40 10 1g
let closed = v(xkird.xgap.vr)/v(xkird.xgap.vset)
let loop_gain = closed/(1 - closed)
let loop_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_phase at=unity_hz
let pm_deg = 180 + phase_deg
print pm_deg
.endc
.end
