KIRD trip points: forward and reverse dc sweeps of the bus differential
.include ../spice/kird.spice
.include rig.spice
.include bus_drive.spice
.param vdd=1.8 vref=1.2 vcm=2.5

vdrive drive 0 0
vvdd vdd 0 {vdd}
vpd pd_drive 0 0

.control
save v(idle) v(vdd)

* rising trip: IDLE releases on the way up
dc vdrive 0 1.2 0.5m
let level = v(idle)/v(vdd)
meas dc rise_v when level=0.5 fall=1
set rise = "$&rise_v"

* falling trip: IDLE asserts on the way down
dc vdrive 1.2 0 -0.5m
let level = v(idle)/v(vdd)
meas dc fall_v when level=0.5 rise=1
let hyst_mv = ($rise - fall_v)*1000
print hyst_mv
.endc
.end
