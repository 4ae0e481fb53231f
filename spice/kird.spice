* KIRD, CAN bus idle detector: top level

.include ../build/flow/kird_ctrl.spice

.subckt kird CANH CANL VREF PD GAP[2] GAP[1] GAP[0] IDLE BUSIDLE VDD VSS

* analog chain
xatt CANH CANL vref_sw vhys taph tapl VSS kird_att
xpre vdda VSS vbp taph tapl outp outn kird_pre
xdec vdda VSS vref_sw vbp en en_n outp outn vhys idle_raw kird_dec

* bus-idle timer
xgap vdda VSS vref_sw vbp run sel[4] sel[3] sel[2] sel[1] sel[0] en en_n expired kird_gap

* bias and power
xbias vdda VSS vbp en_n kird_bias
xpwr VDD vdda VSS VREF vref_sw vbp en en_n done kird_pwr

* power-down gating and the GAP decode
xctrl BUSIDLE done en en_n expired GAP[0] GAP[1] GAP[2] IDLE idle_raw PD run sel[0] sel[1] sel[2] sel[3] sel[4]
+ VSS VDD kird_ctrl

.ends kird
