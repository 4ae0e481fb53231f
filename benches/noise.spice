KIRD noise: bus-referred differential noise of the chain up to the decision, at its balance point
.include ../spice/kird.spice
.include rig.spice
.include bus_drive.spice
.param vdd=1.8 vref=1.2 vcm=2.5 gap=1

vvdd vdd 0 {vdd}
vdrive drive 0 dc 0.65 ac 1
vpd pd_drive 0 0

* The macro's operating point at a trip is bistable (vhys at ground or at vref_sw), and its latched
* decision stage hides the noise at its input. The noise is therefore taken on a copy of the analog
* chain on the same bus, biased from the macro's vdda, vbp and vref_sw. The copy's decision stage is
* disabled, so its vhys driver holds vhys at ground as at the falling trip, and a noiseless resistor
* across its latch holds the cross-coupled pair at its balance bias without moving it. The noise
* output is the latch's differential node, so the decision stage's own input noise is included,
* divided by the gain ahead of it.
xatt_copy canh canl xkird.vref_sw vhys_copy taph_copy tapl_copy 0 kird_att
xpre_copy xkird.vdda 0 xkird.vbp taph_copy tapl_copy outp_copy outn_copy kird_pre
xdec_copy xkird.vdda 0 xkird.vref_sw xkird.vbp 0 xkird.vdda outp_copy outn_copy vhys_copy out_copy kird_dec
rhold xdec_copy.xa xdec_copy.xb 20k noisy=0

* KLU gives wrong .noise results
.options sparse

.control
* balance: the drive at which the copy's latch sits at zero differential
save v(drive) v(xdec_copy.xa) v(xdec_copy.xb)
dc vdrive 0.5 0.85 5m
meas dc balance find v(drive) when v(xdec_copy.xa)=v(xdec_copy.xb)

if balance > 0
  alter vdrive dc=$&balance
  delete all
  noise v(xdec_copy.xa, xdec_copy.xb) vdrive dec 20 10 1meg
  setplot noise2
  let noise_uv = inoise_total*1e6
  print noise_uv

  * the density that inoise_total integrates, for the datasheet plots
  set wr_singlescale
  set wr_vecnames
  setplot noise1
  wrdata noise.dat inoise_spectrum
end
.endc
.end
