* Stand-in for kird in the bench tests, built from ideal elements so that every figure has an exact value

.subckt kird CANH CANL VREF PD IDLE VDD VSS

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
