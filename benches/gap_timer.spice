KIRD bus-idle timer alone: timeout from run rising to expired rising
.include ../build/xschem/kird_bias.spice
.param vdd=1.8 vref=1.2 gap=1

* Bit time of the selected rate (us) and the recessive run: 1.6 nominal timeouts and 2 us. The
* reset's recovery after a long idle bus is in the macro's gap bench.
.param bit_us={gap==1 ? 1 : gap==2 ? 2 : gap==3 ? 4 : gap==4 ? 8 : gap==5 ? 12 : 1}
.param settle=8u
.param recessive={(1.6*8.6*bit_us + 2)*1u}
.param rise1={settle}
.param fall1={settle + recessive}
.param stop={fall1 + 1u}

vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* the timer has its own supply source, so that its current can be read alone
vgap_supply vdda_gap 0 {vdd}

* reference through 100 ohm, with Ri1 of the attenuator (11 units) to a tap at 0.5 V
vvref vref_source 0 {vref}
rvref vref_source vref_sw 100
vtap tap 0 0.5
xri1 vref_sw tap 0 sky130_fd_pr__res_high_po w=1 l=836

* bias from kird_bias, with the macro's tail units on vbp
vbias_pd bias_en_n 0 0
xbias vdda 0 vbp bias_en_n kird_bias
.include vbp_mirrors.spice
xmirrors vdda vbp vbp_mirrors

* Select thermometer: sel[b] is set for GAP 1 to 5 when b >= GAP - 1
.param on={gap>=1 && gap<=5}
.param s4={on} s3={on && gap<=4} s2={on && gap<=3} s1={on && gap<=2} s0={on && gap<=1}

* Kit inverters on VDD drive every input; their sources carry the inverse level, with 2 ns edges
vrun_drive run_in 0 pwl(0 {vdd} {rise1} {vdd} {rise1+2n} 0 {fall1} 0 {fall1+2n} {vdd})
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

xgap vdda_gap 0 vref_sw vbp run sel4 sel3 sel2 sel1 sel0 en en_n expired kird_gap

* expired into one input of a kit NAND3, the others high, and 20 fF of wire
xload expired vdd vdd 0 0 vdd vdd expired_n sky130_fd_sc_hd__nand3_1
cload expired 0 20f

.save v(run) v(expired) i(vgap_supply)
.tran 10n {stop} 0 50n
.meas tran first trig v(run) val={vdd/2} rise=1 targ v(expired) val={vdd/2} rise=1
.meas tran idd avg i(vgap_supply) from={rise1 + 1u} to={rise1 + 4u}
.meas tran timeout_us param='first*1e6'
.meas tran bits param='timeout_us/bit_us'
.meas tran idd_ua param='-idd*1e6'
.end
