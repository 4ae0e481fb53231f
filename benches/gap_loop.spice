KIRD bus-idle timer alone: phase margin of the V-to-I loop, from an AC drive on the reference
.include ../build/xschem/kird_bias.spice
.param vdd=1.8 vref=1.2 gap=1

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* reference through 100 ohm, with Ri1 of the attenuator (11 units) to a tap at 0.5 V
vvref vref_source 0 {vref} ac 1
rvref vref_source vref_sw 100
vtap tap 0 0.5
xri1 vref_sw tap 0 sky130_fd_pr__res_high_po w=1 l=836

* bias from kird_bias, with the macro's tail units on vbp
vbias_pd bias_en_n 0 0
xbias vdda 0 vbp bias_en_n kird_bias
.include vbp_mirrors.spice
xmirrors vdda vbp vbp_mirrors

* Awake with GAP's selects set and run low, every input from a kit inverter on VDD
.param on={gap>=1 && gap<=5}
.param s4={on} s3={on && gap<=4} s2={on && gap<=3} s1={on && gap<=2} s0={on && gap<=1}
vrun_drive run_in 0 {vdd}
ven_drive en_in 0 0
ven_n_drive en_n_in 0 {vdd}
vsel4_drive sel4_in 0 {vdd*(1-s4)}
vsel3_drive sel3_in 0 {vdd*(1-s3)}
vsel2_drive sel2_in 0 {vdd*(1-s2)}
vsel1_drive sel1_in 0 {vdd*(1-s1)}
vsel0_drive sel0_in 0 {vdd*(1-s0)}
xdrive_run run_in 0 0 vdd vdd run sky130_fd_sc_hd__inv_2
xdrive_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
xdrive_en_n en_n_in 0 0 vdd vdd en_n sky130_fd_sc_hd__inv_2
xdrive_sel4 sel4_in 0 0 vdd vdd sel4 sky130_fd_sc_hd__inv_2
xdrive_sel3 sel3_in 0 0 vdd vdd sel3 sky130_fd_sc_hd__inv_2
xdrive_sel2 sel2_in 0 0 vdd vdd sel2 sky130_fd_sc_hd__inv_2
xdrive_sel1 sel1_in 0 0 vdd vdd sel1 sky130_fd_sc_hd__inv_2
xdrive_sel0 sel0_in 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_2

xgap vdda 0 vref_sw vbp run sel4 sel3 sel2 sel1 sel0 en en_n expired kird_gap
xload expired vdd vdd 0 0 vdd vdd expired_n sky130_fd_sc_hd__nand3_1
cload expired 0 20f

* The closed loop H = v(vr)/v(vset) gives the loop gain T = H/(1 - H)
.control
save v(xgap.vset) v(xgap.vr)
op
ac dec 40 10 100meg
let h = v(xgap.vr)/v(xgap.vset)
let t = h/(1 - h)
let t_mag = mag(t)
let t_phase = 180/pi*cph(t)
meas ac ugf_hz when t_mag=1 fall=1
meas ac phase_deg find t_phase at=ugf_hz
let pm_deg = 180 + phase_deg
let ugf_khz = ugf_hz/1000
print pm_deg ugf_khz
.endc
.end
