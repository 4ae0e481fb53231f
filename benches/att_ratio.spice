KIRD attenuator alone: the falling trip, where the taps balance with vhys at ground
.include bus_drive.spice
.param vdd=1.8 vref=1.2 vcm=2.5

vdrive drive 0 0.65

* The reference arrives through the bench's 100 ohm and a VREF switch of about 500 ohm, and vhys
* sits at ground through the decision stage's pull-down. The taps feed only the preamplifier's
* gates, so they carry no load at DC.
vvref vref_source 0 {vref}
rvref vref_source vref_sw 600
vvhys vhys_source 0 0
rvhys vhys_source vhys 2k

xatt canh canl vref_sw vhys taph tapl 0 kird_att

.control
save v(drive) v(taph) v(tapl)
dc vdrive 0.55 0.75 1m
meas dc fall_v find v(drive) when v(taph)=v(tapl)
.endc
.end
