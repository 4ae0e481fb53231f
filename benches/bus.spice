KIRD bus interface: input resistance of each line, powered and powered down, and the taps at 5 V
.include ../spice/kird.spice
.include rig.spice
.param vdd=1.8 vref=1.2 vcm=2.5 gap=1

vvdd vdd 0 {vdd}
vpd pd_drive 0 0
vcanh canh_drive 0 {vcm}
vcanl canl_drive 0 {vcm}
rcanh canh_drive canh 60
rcanl canl_drive canl 60

.control
save v(canh) v(canl) i(vcanh) i(vcanl) v(xkird.taph) v(xkird.tapl) v(vdd)
op
let level = v(vdd)
set supply = "$&level"

* input resistance, line by line, 1 V steps about the common mode
dc vcanh 2 3 1
let rin_kohm = (v(canh)[1] - v(canh)[0])/(i(vcanh)[0] - i(vcanh)[1])/1e3
print rin_kohm
dc vcanl 2 3 1
let rin_kohm = (v(canl)[1] - v(canl)[0])/(i(vcanl)[0] - i(vcanl)[1])/1e3
print rin_kohm

* both lines at 5 V; a let that fails leaves the old vector, so clear it first
alter vcanh dc=5
alter vcanl dc=5
op
unlet tap_max_v
let tap_max_v = v(xkird.taph)
print tap_max_v
unlet tap_max_v
let tap_max_v = v(xkird.tapl)
print tap_max_v

* the same, powered down
alter vpd dc=$supply
alter vcanh dc=2.5
alter vcanl dc=2.5
dc vcanh 2 3 1
let rin_kohm = (v(canh)[1] - v(canh)[0])/(i(vcanh)[0] - i(vcanh)[1])/1e3
print rin_kohm
dc vcanl 2 3 1
let rin_kohm = (v(canl)[1] - v(canl)[0])/(i(vcanl)[0] - i(vcanl)[1])/1e3
print rin_kohm
alter vcanh dc=5
alter vcanl dc=5
op
unlet tap_max_v
let tap_max_v = v(xkird.taph)
print tap_max_v
unlet tap_max_v
let tap_max_v = v(xkird.tapl)
print tap_max_v
.endc
.end
