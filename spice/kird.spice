* KIRD, CAN bus idle detector: top level

.include ../build/flow/kird_ctrl.spice

.subckt kird CANH CANL VREF PD IDLE VDD VSS

* analog chain
xatt CANH CANL vref_sw vhys taph tapl VSS kird_att
xpre vdda VSS vbp taph tapl outp outn kird_pre
xdec vdda VSS vref_sw vbp en en_n outp outn vhys idle_raw kird_dec

* bias and power
xbias vdda VSS vbp kird_bias
xpwr VDD vdda VSS VREF vref_sw vbp en en_n done kird_pwr

* power-down gating
xctrl done en en_n IDLE idle_raw PD VSS VDD kird_ctrl

* Wire loads between blocks, estimated at 0.1 fF/um of metal 1 or 2 over field
* on a floorplan of about 300 um x 200 um. They are plain capacitors because the
* kit has no wire device. Nets that run only between drawn blocks (taph, tapl,
* outp, outn, vhys) carry none: each block's extraction holds its own wiring on
* them, and the short runs between the drawn blocks are not extracted.
cw_vref_sw vref_sw VSS 20f
cw_vbp vbp VSS 30f
cw_idle_raw idle_raw VSS 10f
cw_done done VSS 10f
cw_en en VSS 20f
cw_en_n en_n VSS 20f
cw_vdda vdda VSS 40f

.ends kird
