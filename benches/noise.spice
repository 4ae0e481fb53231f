KIRD noise: bus-referred differential noise at the balance point
.include ../spice/kird.spice
.include rig.spice
.include bus_drive.spice
.param vdd=1.8 vref=1.2 vcm=2.5

vvdd vdd 0 {vdd}
vdrive drive 0 dc 0 ac 1
vpd pd_drive 0 0

* KLU gives wrong .noise results
.options sparse

.control
* The falling trip, where IDLE is low and vhys at ground, is the balance point of the preamplifier.
dc vdrive 1.2 0 -0.5m
let level = v(idle)/v(vdd)
meas dc balance when level=0.5 rise=1
alter vdrive dc=$&balance

noise v(xkird.outp, xkird.outn) vdrive dec 20 10 1meg
setplot noise2
let noise_uv = inoise_total*1e6
print noise_uv
.endc
.end
