* KIRD, CAN bus idle detector: top level

.include ../build/flow/kird_ctrl.spice

.subckt kird CANH CANL VREF PD IDLE VDD VSS

* analog chain
xatt CANH CANL vref_sw vhys taph tapl VSS kird_att
xpre vdda VSS vbp taph tapl outp outn kird_pre
xdec vdda VSS vref_sw vbp en en_n outp outn vhys idle_raw kird_dec

* bias and power
xbias vdda VSS vbp en_n kird_bias
xpwr VDD vdda VSS VREF vref_sw vbp en en_n done kird_pwr

* power-down gating
xctrl done en en_n IDLE idle_raw PD VSS VDD kird_ctrl

.ends kird
