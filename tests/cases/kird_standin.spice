* Stand-in for kird in the bench tests, built from ideal elements so that every figure has an exact value

.subckt kird CANH CANL VREF PD GAP[2] GAP[1] GAP[0] IDLE BUSIDLE VDD VSS

* attenuator, 200 kOhm on each line, taps at 1/4 and 1/5
rth CANH taph 150k
rbh taph VSS 50k
rtl CANL tapl 160k
rbl tapl VSS 40k

* power-down state, and extra line loads while powered down
bsleep sleep VSS V = min(max(V(PD)/V(VDD), 0), 1)
bpdh CANH VSS I = V(sleep)*V(CANH)/300k
bpdl CANL VSS I = V(sleep)*V(CANL)/600k

* decision, 1 while recessive
* The output is linear over a 1 V window of the pin differential, so it crosses 0.5 exactly at
* the trip, and a bus edge gives a straight ramp that the line below delays without error.
* The trip follows the state 100 ns later, which gives hysteresis without a regenerative loop.
bthreshold threshold VSS V = V(VREF)*(V(decision_far) > 0.5 ? 0.625 : 0.5)
bdecision decision VSS V = min(max(0.5 - (V(CANH) - V(CANL) - V(threshold)), 0), 1)
tdecision decision VSS decision_far VSS z0=50 td=100n
rdecision decision_far VSS 50

* preamplifier, gain 10 about the falling trip, 100 kOhm outputs
bpre pre VSS V = tanh(10*(4*V(taph) - 5*V(tapl) - 0.6))
boutp outp_source VSS V = 0.9 + V(pre)/2
boutn outn_source VSS V = 0.9 - V(pre)/2
routp outp_source outp 100k
routn outn_source outn 100k

* wake-up 2.5 us after PD release, power-down at once
* The line sets a breakpoint at the delayed corners of the PD edge only with a tight rel.
bawake awake VSS V = 1 - V(sleep)
twake awake VSS awake_far VSS z0=50 td=2.5u rel=1e-3 abs=1
rwake awake_far VSS 50

* IDLE, never below 2% of VDD on a recessive bus and 6% on a dominant one
bidle IDLE VSS V = V(VDD)*max(V(decision_far)*V(awake)*V(awake_far), 0.02 + 0.04*(1 - V(decision_far)))

* bus-idle timer: a ramp that rises 1 V in exactly 9 bit times of the GAP setting while IDLE is
* above half the supply, and empties within a few ns once it is below. It stops at 1.5 V, where
* the operating point of an idle bus leaves it. BUSIDLE follows the ramp from 1.00 to 1.01 V, as
* IDLE's copy, while GAP is 1 to 5.
bgap_code code VSS V = floor(V(GAP[2])/V(VDD) + 0.5)*4 + floor(V(GAP[1])/V(VDD) + 0.5)*2 + floor(V(GAP[0])/V(VDD) + 0.5)
bgap_bit bit VSS V = V(code) > 0.5 && V(code) < 1.5 ? 1u : V(code) > 1.5 && V(code) < 2.5 ? 2u : V(code) > 2.5 && V(code) < 3.5 ? 4u : V(code) > 3.5 && V(code) < 4.5 ? 8u : V(code) > 4.5 && V(code) < 5.5 ? 12u : 0
bgap_run run VSS V = V(IDLE) > V(VDD)/2 ? 1 : 0
bgap_charge VSS ramp I = V(bit) > 0 ? V(run)*1p/(9*V(bit))*min(max((1.5 - V(ramp))*100, 0), 1) : 0
cgap_ramp ramp VSS 1p
rgap_ramp ramp VSS 1e12
bgap_reset ramp VSS I = (1 - V(run))*V(ramp)*1m
bbusidle BUSIDLE VSS V = V(IDLE)*(V(bit) > 0 ? min(max((V(ramp) - 1)*100, 0), 1) : 0)

* the timer's V-to-I loop: vr follows vset, a tap of VREF, through a gain of 1000 and poles at
* 1 kHz and 2 MHz, so that the closed loop between the amplifier's inputs has a known loop gain
xgap VREF VSS kird_gap_loop

* inner supply, bias and switched reference, for benches that bias copies of the blocks from them
bvdda vdda VSS V = V(VDD)
bvbp vbp VSS V = V(VDD) - 0.7
bvref_sw vref_sw VSS V = 1.2

* inner nets that the benches' wire loads reach
ridle_raw idle_raw VSS 1meg
rdone done VSS 1meg
ren en VSS 1meg
ren_n en_n VSS 1meg

* supply, 10 uA plus 5 uA per volt of bus differential awake, 100 nA plus 200 nA on a dominant bus asleep
bsupply VDD VSS I = V(awake)*(10u + 5u*(V(CANH) - V(CANL))) + V(sleep)*(100n + 200n*(1 - V(decision_far)))

.ends kird

.subckt kird_gap_loop vref vss
bvset vset vss V = 0.375*V(vref)
eamplifier error vss vset vr 1000
rpole1 error pole1 1k
cpole1 pole1 vss 159.1549n
ebuffer buffer vss pole1 vss 1
rpole2 buffer pole2 1k
cpole2 pole2 vss 79.57747p
efollower vr vss pole2 vss 1
.ends kird_gap_loop

* Stand-ins for the analog blocks, for benches that build a copy of the chain

* attenuator, 200 kOhm on each line and taps at 1/4, balanced at 0.6 V of pin differential
.subckt kird_att canh canl vref_sw vhys taph tapl vss
rtop_high canh taph 150k
rbottom_high taph vss 50k
rtop_low canl tapl 150k
rbottom_low tapl vss 60k
rreference_low tapl vref_sw 300k
.ends kird_att

* preamplifier, gain 10 with 500 kOhm outputs
.subckt kird_pre vdda vss vbp inp inn outp outn
bgain gain vss V = 10*(V(inp) - V(inn))
boutp outp_source vss V = V(vdda)/4 + V(gain)/2
boutn outn_source vss V = V(vdda)/4 - V(gain)/2
routp outp_source outp 500k
routn outn_source outn 500k
.ends kird_pre

* decision stage, 10 uS into the latch nodes xa and xb, each 10 kOhm to ground
.subckt kird_dec vdda vss vref_sw vbp en en_n inp inn vhys out
bxa vss xa I = 50u + 5u*(V(inp) - V(inn))
bxb vss xb I = 50u - 5u*(V(inp) - V(inn))
rxa xa vss 10k
rxb xb vss 10k
rvhys vhys vss 1meg
rout out vss 1meg
.ends kird_dec
