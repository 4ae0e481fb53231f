KIRD power-down current: PD high, recessive then dominant bus
.include ../spice/kird.spice
.include rig.spice
.include bus_drive.spice
.param vdd=1.8 vref=1.2 vcm=2.5 gap=1

vvdd vdd 0 {vdd}
vpd pd_drive 0 {vdd}
vdrive drive 0 pwl(0 0 20u 0 20.02u 2)

.control
save i(vvdd)
tran 5n 40u 0 50n
meas tran recessive avg i(vvdd) from=10u to=19.9u
meas tran dominant avg i(vvdd) from=30u to=40u

* avg reads whatever part of its window a cut-short run has, so print only after a whole run
if time[length(time) - 1] > 39.99e-6
  let ipd_na = -recessive*1e9
  print ipd_na
  let ipd_na = -dominant*1e9
  print ipd_na
end
.endc
.end
