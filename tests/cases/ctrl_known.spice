.subckt gate_mix a b c y y_n hi vdd vss
X_1_ a pair_1 c vss vss vdd vdd y sky130_fd_sc_hd__and3_1
X_2_ y vss vss vdd vdd y_n sky130_fd_sc_hd__inv_1
X_3_ b vss vss vdd vdd pair_1 sky130_fd_sc_hd__inv_1
Xtie0 vss vss vdd vdd hi tie0_spare sky130_fd_sc_hd__conb_1
.ends
