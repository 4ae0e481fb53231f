* run at tt, 1.8 V, 27 C
.temp 27
.param vdd=1.8
.param vref=1.2
.include cells.spice
.param vdd=1.8 vref=1.2 vcm=2.5
vdrive drive 0 pwl(0 0.4 300u 1.0 600u 0.4)
vvdd vdd 0 {vdd}
.param vcm=3.0
.end
