# KIRD design notes

Each entry is a failure met while designing KIRD, with its cause and the fix that was kept. Figures come from schematic simulations with the kit's models unless an entry says otherwise.

## Trip bench: a .dc sweep loses the hysteresis

A forward and a reverse .dc sweep of the bus differential over the whole chain gave the same rising and falling trip (0.653 V), so the hysteresis read zero. With ngspice 45 and the kit's models the Newton step from the previous sweep point fails at nearly every point (370 of 402). ngspice then solves that point again from scratch with gmin stepping, and the decision stage's latch state is lost. A small case shows it: a current-fed pfet_01v8 diode, one pfet_01v8 mirror and a pfet_01v8_lvt with its drain into 200 kOhm. Tighter or looser tolerances, more iterations, KLU or Sparse, rshunt, gmin, pivtol and the compatibility mode all failed to fix it. The trip bench therefore drives the bus with slow ramps (2 mV/us up, then down), which keep the state. At tt each trip read within 1 mV of a ramp four times slower (rise 0.7561 against 0.7552 V, fall 0.6518 against 0.6526 V), always late in the ramp's direction, so the hysteresis reads about 2 mV wide. The noise bench finds its balance point on the same kind of ramp.

## Noise bench: the operating point at the trip is bistable

At the falling trip the chain has two operating points, with vhys at ground or at vref_sw, and .nodeset does not steer ngspice between them. In the wrong one the taps sit 18 mV apart, and the noise read 235 uV against 229 uV at the true balance (tt, 27 C, preamplifier outputs as the noise output). The bench takes the balance from the falling ramp and accepts this few-percent uncertainty.

## Current mirrors: W = k x unit W is not a k-times mirror

The kit's models are binned by width, so one wide device does not carry k times the current of a unit. A pfet_01v8 of W = 16, L = 4 carried 2.53 uA where eight W = 2 units carried 4.0 uA, and an nfet_01v8 of W = 4, L = 4 carried 2.52 uA instead of 2.0 uA. Every bias mirror is now built from separate unit instances of the bias contract's device (pfet_01v8 W = 2, L = 4 and nfet_01v8 W = 1, L = 4).

## Decision stage: one-sided hysteresis

The first output stage pulled its node up with a vbp-biased PMOS against a copy of one latch side. Its internal hysteresis lay on one side only and added 2.8 mV of systematic offset. A PMOS mirror that compares copies of both latch sides replaced it, which centres the stage's own hysteresis (about 2.7 mV at its input, 2.1 mV at the bus).

## Preamplifier: gain below the planned 10

The plan asked for a gain of 10 to 20. The lvt pair runs in moderate inversion (gm/Id about 18 per volt), so the gain is roughly gm/Id times the load drop, and the drains run out of headroom at ff and 125 C, where the lvt threshold is lowest. Ten load units gave 7.8 at tt but 4.9 at ff, 125 C, 1.62 V with res high. With the pair's n-well on its sources the gain at ff, 125 C fell to 2.7, so the well is on vdda, where the body effect keeps the drains in saturation. The cell kept 9 load units and a gain of 7.2. It now has 12 tail units and 6 load units for the noise budget (below), with the same output level and a gain of 5.6 to 8.7 over the corners (`signoff run signoff/kird_pre.toml`, extracted). The decision stage's offset (4.1 mV sigma at its input) then adds about 3.2 mV sigma at the bus, and the chain's total stays near 12 mV sigma.

## Bias: devices that return NaN

An nfet_01v8 of W = 0.42 and L = 20 returns NaN at zero bias at ss and -40 C, and the transient operating point fails. Long devices in the start-up path use W = 1.

## Bias: the reference starts without its start-up device

The weak-inversion loop (K = 8) amplifies leakage enough at ff and 125 C to start by itself, so the start-up device could be missing without any bench noticing. A keeper (MSA1, MSA2) ties the diode node to the start-up sense node while the core is off, which gives the loop a stable zero state when the start device is disabled.

## Bias: a stale node fooled the start-up sense

After vdda collapses the NMOS diode node ng holds about 0.5 V for microseconds. A start-up sense based on ng, or on vbp against ng, read the core as running, and the reference stayed dead after a 0.3 us power-down at ss and -40 C. The sense now compares a PMOS copy of the core current with a long vbp-gated NMOS stack, which reads the current itself.

## Bias: the kick ended too early on a slow ramp

A start-up that also pulled vbp low ended its kick before the core could hold itself up on the 100 us supply ramp, because the sense then read current that the kick itself made. The start device now injects into ng only. Bypassing Rs during the kick sped the restart up but overshot the current five to seven times, so it was dropped.

## Bias: lvt leakage in the kick inverter

A pfet_01v8_lvt of W = 1 and L = 0.35 leaks about 1 uA at ff, 125 C and 1.98 V with no gate drive. The kick inverter's lvt device uses L = 1, which leaks 25 nA.

## Wake timer: done glitched at wake-up

vdda rises in about 2 ns at wake-up, and the Schmitt trigger's output followed it briefly, so done reached 1.7 V for 1 ns before the timer ran. A PMOS gate capacitor from the trigger node to vdda makes that node rise with vdda, and done stays low.

## Wake timer: spread over corners

The timer's charging current follows UT/R and varies about 2.1 : 1 over corners, the MIM capacitor adds 1.25 : 1 and the supply-proportional threshold adds more. The first capacitor, 17 x 17 um, gave 3.96 us at ss, -40 C and 1.62 V against the plan's 1.5 to 3.6 us. Measured again on the present design, the same capacitor gave done 1.43 us after PD release at ff_hot and 1.62 V, now below the range, and 3.29 us at ss_cold and 1.98 V (a copy of the wake bench that also times done). The earlier figure came from a timer bench that is no longer kept, and the shift between the two was not traced. The spread of 2.3 : 1 fits inside the range's 2.4 : 1, so the capacitor went to 17.7 x 17.7 um. The wake bench then gave 1521 to 3545 ns at the three corners and 2251 to 2508 ns at the crossings, with done within a nanosecond of IDLE (`signoff sim signoff/kird.toml wake --corner ss_cold,ff_hot` and `signoff sim benches/crossings/kird.toml wake --corner ss_reslow,ff_reshigh`, schematic of kird_pwr). A comparator against a mirrored current in a res_high_po resistor would track C R and narrow the spread to about 1.5 : 1, at the cost of area and current.

## Control logic: what the stock flow did to three gates

kird_ctrl went through the kit's stock OpenROAD flow, and its routed netlist is what the macro simulates, so every change that the flow makes to the gates reaches the analog rows.

- The flow's port buffering put a clkdlybuf4s15_1 delay cell on each of the six ports. DONT_BUFFER_PORTS = 1 stops it.
- Timing-driven placement first removes buffers, and it removed the buffer on en_n, which would have left the header gate (about 0.2 pF) hanging on the PD pin. GPL_TIMING_DRIVEN = 0 keeps it.
- The resizer does not act on a transition limit set on an output port. With the library's 1.5 ns limit it kept inv_1 and and3b_1, and idle's edge was 1.2 ns at the slow corner. The SDC now sets a 0.5 ns limit on the whole design, and the flow chose inv_2 for en, and3b_4 for idle and buf_12 into buf_16 for en_n. Input transitions in the SDC are 0.4 ns, because an input at exactly the limit counted as a violation and drew a buffer on pd. The larger drivers raised the power-down current at ff_hot from 8.6 to 21.5 nA.
- The buf_16 that the resizer added after the power grid had no supply pins connected in the routed database, so write_cdl left them open. The CDL script runs global_connect first.

## Start-up fault: the hot corner starts by itself

With the start-up device's gate tied off (the planted fault startup_tied_off, first to vss and now to its own source), the whole macro still started its reference on the slow supply ramp at ff and 125 C, where junction leakage into the loop is large enough to lift it out of the zero state. At tt and at ss, -40 C the reference stayed dead and bias_start printed no figure, so the fault is caught there (run `signoff run signoff/kird.toml`, check faults). The self-start at the hot corner does no harm to the design, but it means the start-up circuit is only exercised at the cooler corners.

## Noise bench: the decision stage was left out

The noise row took its output at the preamplifier, so the decision stage's own noise was not in it. A .noise run to the decision stage's latch inside the macro does not help, because at a trip the macro's operating point is bistable (vhys at ground or at vref_sw) and its latch sits tipped to one side, where its input pair has little gain. The bench now builds a copy of the chain (kird_att, kird_pre, kird_dec) on the same bus, biased from the macro's vdda, vbp and vref_sw. The copy's decision stage is disabled, so its own pull-down holds vhys at ground as at the falling trip, and the balance is found with a .dc sweep where the copy's latch nodes xa and xb are equal. Even with symmetric devices and a .nodeset, ngspice settled the latch into one of its tipped states (xa 0.35 V, xb 0.60 V at tt, 125 C). A noiseless resistor (noisy=0) of 20 kOhm across xa and xb holds the cross-coupled pair at its balance bias. It carries no current at balance and changes the gain to the latch, but not the input-referred noise.

With the decision stage counted, the worst figure was 299.4 uV at ss_cold and 125 C, 0.6 uV inside the stretch row (schematic, `signoff sim signoff/kird.toml noise --corner tt,ss_cold,ff_hot`). The decision stage added 91 uV at the bus (mostly flicker noise of its NMOS loads) and the preamplifier's input pair 178 uV, almost all of it thermal. The preamplifier's tail went from 8 to 12 bias units, with its loads cut from 9 to 6 units so that the outputs stay at the same level and the gain stays near 7. The pair's thermal noise fell by the square root of 1.5 and the worst figure to 285.5 uV, for 2 uA more supply current (10.9 uA at tt).

## Start-up bench: a bus instance cannot be probed

The start-up bench read the bias unit current in MP3, the vbn branch of kird_bias. With vbn removed, the nearest unit was one of MP2[1:0], but ngspice takes the brackets in m.xkird.xbias.xmp2[0] for a vector index and finds no such device. MP2 is now two instances, MP2A and MP2B, and the bench reads MP2A.

## Preamplifier layout: the tail row sat off its origin

The kit's transistor generator centres a device on its bounding box. The tail units have gate contacts on one side only, so their diffusion sits 0.18 um off the cell's origin, and the first tap ring placed from the origin came too close to it (DRC). layout/kird_pre.tcl now computes that shift from the kit's rules (contact size, poly surround and gate extension) and places the taps from the diffusion.

## Decision stage layout: vias and labels

Two via columns 0.29 um apart, one on a tail unit's drain and one on an input source, broke the via spacing rule. The tail units now take their drains from the strip that shares a via column with an input source. A port label placed on a rail's contact area was read by Magic as a label on the contact layer rather than on metal 1, so every label now sits off the contacts.

## Trip bench: three times slower on the extracted blocks

With kird_att, kird_pre and kird_dec extracted, one trip run took about 45 s instead of 15 s, and the 180 trip runs of a sign-off took 13.5 minutes on 8 cores. The ramps now span 0.4 to 1.0 V instead of 0.3 to 1.2 V, still well past both trip windows, at the same 2 mV/us, and the time step is bounded at 200 ns instead of 100 ns. On the schematic at tt the trips moved by less than 0.4 mV (rise 0.7558 against 0.7561 V, fall 0.6516 against 0.6518 V), and a run took 7 s instead of 15 s.

## Attenuator layout: vhys kicked the wrong tap

On the first extracted attenuator the detector's hysteresis vanished in about half of the trip runs, because IDLE chattered at the rising trip (rise and fall trips both near 0.76 V). The CANL Ri2 string carries vhys, which steps by 1.2 V within a few ns, and its long links across the array ran beside the taph track: 17.6 fF from that string to taph against 3.3 fF to tapl. Each vhys step kicked taph by about 25 mV against the new decision, while the string's own feedback to tapl arrives only after microseconds through its distributed RC, so the decision stage flipped back. The schematic has no such coupling. The Ri2 strings now take their taps at the inner edge of their group, so every tap unit lies near the centre, the long links run in the far part of the channel, and the tap tracks lie between vss shields. The coupling from the CANL Ri2 string to taph fell to zero in the extraction, and the worst cross-coupling left is 0.33 fF, from one Rt unit beside taph. Thirty trip samples at tt and 2.0 V of common mode then gave a hysteresis of 101 to 110 mV, with no chattering.

## Decision stage: the output branch was slow on the extracted layout

At ss, -40 C and 1.62 V the detector's delay rose from 46 and 60 ns (schematic) to 88 and 114 ns (extracted). Probing each stage showed that most of it came after the latch. M7 and M8 carried a fraction of a microamp into y and ym, which the layout loads with 12 and 10 fF of wiring, and the latch nodes xa and xb carry 15.5 fF each. M7 to M10 now have twice the width, which cost 1 uA of supply current at tt (12.0 uA recessive). The mirror and the NAND input now sit beside M7 and M8, which cut the wiring on y from 12.0 to 6.1 fF and on ym from 10.4 to 5.4 fF, and narrower latch tracks took xa and xb from 15.5 to 13.5 fF. The delays at ss_cold came down to 66 and 86 ns (extracted, `signoff run signoff/kird.toml`).

## Model: block sweeps too slow for a command bench

The model's first preamplifier characterisation was a .dc sweep, which took 42 s at one corner because nearly every point needed gmin stepping, and its decision-stage decks built on the whole macro took 72 s. The preamplifier's offset and gain now come from a slow transient ramp up and down, with the offset taken as the mean of the two crossings. The preamplifier and decision decks are biased by an island of the real kird_bias and kird_pwr, with the routed kird_ctrl giving the enables. The whole model bench then takes about 55 s a corner on one thread.

ngspice keeps the per-device noise contributions only when .noise has pts_per_summary = 1, and names them with both '.' and '_' separators. The model groups them by block under both forms, and the grouped sum must equal the total output noise.

## CI time: the trip and pattern benches

A clean clone took 26 minutes in CI, and the trip and pattern runs held most of it. Both benches now spend their time only where a figure is read. The times below come from the run folders of one `signoff sim` of the old and the new decks side by side on 8 cores, at tt, ss_cold and ff_hot without mismatch (run.log's time less run.sp's).

| Bench, one run | Before | After | Figures |
|---|---|---|---|
| trip | 8.5 to 10.2 s | 4.1 to 6.0 s | rising and falling trips within 0.4 mV of the old bench |
| pattern, 83.33 kbit/s | 80 to 85 s | 5.0 to 7.8 s | no bit error in either |
| pattern, 1 Mbit/s | 7.4 to 8.8 s | 4.7 to 6.4 s | no bit error in either |

The trip bench ramped from 0.4 to 1.0 V and back at 2 mV/us. It now moves at that rate only across the windows that the rows judge, from 20 mV short of each window's near end (0.58 to 0.9 V up, 0.82 to 0.5 V down), and at 20 mV/us elsewhere, which halves the simulated time. A faster ramp was tried first and dropped. At 4 mV/us the rising trip read 1.0 mV higher and the falling trip 1.2 mV lower than at 2 mV/us, so the lag at 2 mV/us is itself about 1 mV and cannot grow. The 200 ns step bound stays, because a 400 ns bound put the readings on a 0.8 mV grid and a 1 us bound on a 2 mV grid.

The pattern bench bounded its step at 10 ns for the whole run, which at 83.33 kbit/s meant 29,000 steps over 288 us of mostly flat bus. Its bound is now a twentieth of a bit. The drive's corners are breakpoints, so ngspice still cuts the step at every 20 ns edge. The first width measurements showed that IDLE's edges were placed only to within about a step, for example -30.1 to -9.2 ns at ss_cold and 2 Mbit/s with the 10 ns bound against -20.2 to -17.6 ns with a 0.5 ns step. With trtol = 1 the widths came within 0.4 ns of the 0.5 ns runs at a tenth of their time, so the bench sets it.

In the sign-off run after these changes (`signoff run signoff/kird.toml`, 8 cores) the 180 trip runs took 5.9 s each on average and the 36 pattern runs 5.5 s. The other benches did not change: delay 9.3 s, noise 23.2 s, wake 13.5 s, start-up 16.0 s, supply 12.6 s, bus 1.9 s and power-down 2.1 s a run.

## Start-up bench: an extracted block has no device names

The start-up bench read the unit current in MP2A inside kird_bias. Once kird_bias is simulated from its extraction its devices are renumbered, so the bench now reads a bias unit of its own on vbp. The drain current of that unit rang from step to step by 40% under the trapezoidal rule, because it carries the charge of its junctions, so the bench reads its channel current instead. On the schematic of kird_bias the figure went from 306, 854 and 118 ns to 356, 926 and 139 ns at tt, ss_cold and ff_hot. The unit hangs on vbp as one more mirror, and vbp settles a little after the loop's own current.

## Bias layout: wiring slows the start-up

With kird_bias extracted, bias_start rose from 926 to 1864 ns at ss_cold and from 356 to 670 ns at tt (`signoff run signoff/kird.toml`), against a limit of 2000 ns. The run's own deck without the block's wiring capacitance gave 824 ns. Taking out single couplings showed that no one of them dominates: the 22 fF from ng to vbp (gate to drain of the MN2 units) alone gave 1467 ns, the couplings of sense and kick to each other and to vbp 1575 ns, and those of ns 1751 ns. The row holds at every corner and at the crossings (276 and 559 ns), and the wake-up row, which includes the start-up, stays at 3568 ns against 5000 ns, so the layout was kept. A later layout could split the ng and vbp tracks of the NMOS rows and move the kick and sense tracks apart.

## Bias: Rs as series units

Rs was one res_high_po of 214 um. It is now six units of w 1 um in series, drawn as six devices. Each unit's contact heads add about 300 Ohm, so the units are 34.8 um long (208.8 um in all) for the same 0.500 uA at tt.

## Bias layout: local interconnect and metal notches

The vss rails first started at the centre of the tap spine that joins them, which left 0.125 x 0.08 um notches in local interconnect (li.1 and li.3 in both decks). They now start at the spine's outer edge. Two joins of 0.23 um between neighbouring strips carried a via, whose 0.26 um metal 1 pad left 10 nm gaps to the strips (met1.2). Those joins are now 0.4 um wide.

## Power layout: the timer on the extracted block

The extracted kird_pwr ran about 6% slower than its schematic, and done came at 3726 ns at ss_cold and 1.98 V against the plan's 3.6 us. Magic extracts about 33 fF from vt to vss beside the MIM device itself, where the metal 4 of the top plate lies over the bottom plate. The capacitor went from 17.7 to 17.2 um square in the schematic and the script alike. The extracted block then gives 1521 to 3546 ns over the corners at both supply ends (`signoff run signoff/kird_pwr.toml`), and the schematic 1439 to 3355 ns, below the plan's 1.5 us at ff_hot and 1.62 V. Every run of the macro now simulates the extracted block. If the extra 33 fF is an artefact of the extraction, the timer is about 5% faster than these figures.

## Power layout: the capacitor's top-plate contact and an L = 1 gate pad

vt first came down on metal 3 to a via 0.54 um from the MIM's bottom plate, which breaks capm.2b_a (KLayout) and capm.11 (Magic): other metal 3 must keep 1.2 um from the bottom plate. vt now lands on metal 4 from 1.45 um above the plate. The gate contact pad of the L = 1 fingers is about 0.96 um wide and came within 0.05 um of a metal 1 column dropped straight from a strip, so those strips step 0.2 um outward on their way to the channel.

## Power bench: vbp carries the macro's mirrors

The first timer bench biased kird_pwr from a kird_bias with a resistor load on vdda, and done came about 190 ns earlier than in the whole macro at ff_hot. In the macro vbp also carries the gates of the 16 tail units of kird_pre and kird_dec, which slow its settling after release. The bench now hangs those 16 units on vbp, with their 8 uA to ground, and a resistor takes the other 2 uA of the macro's load, so the block's done delay stays within about 10 ns of the macro's.

## Bias: a release from the awake state did not kick

The wake and start-up benches released PD only from the power-down of their operating point, where every node of kird_bias starts at 0 V. Released from the awake state, onto an idle bus at ss_cold and 1.62 V with all blocks extracted, IDLE came 4645, 5378 and 4138 ns after pulses of 1, 3 and 10 us, against 3568 ns from the operating point and a limit of 5000 ns (`signoff sim signoff/kird.toml wake --corner ss_cold` on the new bench). The start-up bench gave 2799, 3699 and 1547 ns after the same pulses, against 2000 ns.

The node voltages of that run show why. At the end of a 3 us pulse vdda and vbp are at 0 V, but ng still holds 0.47 V and sense 0.61 V, because the diode-connected MN1 barely conducts below its threshold at -40 C. At release sense couples up to about 0.89 V, so kick stays below 0.07 V and the start device does nothing. The loop then pulls itself up on its own gain, and vbp creeps from 0.71 to 0.40 V over about 3 us. The timer, which a vbp unit charges, starts late by the same amount. From the operating point, kick reaches 1.57 V within 0.2 us of release. The 1864 ns of bias_start at ss_cold in the previous sign-off run was the same effect, since its bench released a 10 us pulse. With the reset below and the same wiring, the release after 10 us reads 695 ns there.

Two NMOS of w 1 um and l 0.5 um, MRG and MRS, now pull ng and sense to vss while en_n is high. en_n comes from kird_ctrl on the always-on supply, so every power-down leaves the reference in the state of a cold start and kick fires at every release. They leak about 25 pA at ff_hot when off, against the 1.5 uA of the core. In the layout they sit in the lower start-up row beside MSA1, and en_n leaves on metal 3 at the top edge. The block's size is unchanged.

With the reset, wake-up at ss_cold reads 3243, 3273 and 3302 ns after the three pulses and 3543 ns from the operating point, so the operating point's release is now the slowest. The start-up reads 683 to 697 ns at ss_cold and at most 697 ns over the three corners and both supply ends. The wake bench now simulates 58 us instead of 30 us, and the start-up bench 149 us instead of 136 us.

## Start-up bench: the current falls before PD reaches half the supply

The first version of the multi-release measurement ended each release's window at the next crossing of PD through half the supply. The reference current collapses a few nanoseconds before that, while PD is still rising, so the last sample of the window fell outside the settling band and tt at 1.98 V printed no figure. Each window now ends where PD rises through a tenth of the supply, and a test feeds a current that collapses inside a 10 ns PD edge.

## Power timer: the fast end after the reset

With the reset devices in kird_bias, vbp reaches its value sooner after release, and done at ff_hot and 1.62 V moved from 1521 to 1504 ns (`signoff run signoff/kird_pwr.toml`), inside the plan's 1.5 to 3.6 us by 4 ns. The slow end stays at 3546 ns. The corners spread the delay 2.36 : 1 against the window's 2.4 : 1, so a larger capacitor would push ss_cold past 3.6 us, and CT stays at 17.2 um square. The timer's row has no mismatch run, so a mismatch sample at ff_hot may fall below 1500 ns.

## Macro layout: the flow's own copy of buf_16

The first DRC of the whole macro (`signoff run signoff/kird_macro.toml --only drc`) found two licon.8a errors in Magic's rules, both inside the buf_16 that drives en_n in the routed kird_ctrl. The stock flow merges its platform's own copy of the sky130_fd_sc_hd layouts into 6_final.gds, and that copy is older than the kit's: its buf_16 fails licon.8a on its own in Magic, while the kit's buf_16 passes. flow/config.mk now sets GDS_FILES to the kit's GDS, with override because the platform's configuration is read after it, so the routed block carries the kit's cells. The placement, the routing and the write_cdl netlist came out the same, and the flow's figures did not move.

## Macro layout: wire corners and via stacks

The same first run also found metal 3 narrower than 0.3 um where PD's column turns into kird_ctrl, and 27 (KLayout) or 81 (Magic) pieces of metal 3 under the 0.24 um² minimum area. The wires ended on their centre lines, so two wires meeting at an L left a notch in the corner, and each stack from metal 1 to metal 4 had only the 0.125 um² pad of its via2 on metal 3. Wires now run half their width past each end, and every stack carries a 0.6 um square of metal 3. LVS of the macro matched on the first run.

## Macro LEF: one label under the VSS pin

Magic's `port make` wants exactly one label under the box, and the first VSS label covered the whole bottom strap, with the CANH, CANL and vref_sw labels under it, so VSS did not become a port and the LEF was not written. VSS's pin is now the strap's left part, up to 10 um short of vref_sw's column, and vref_sw is labelled on its column at the left edge.

## Macro: figures on the extracted macro

With the macro drawn, signoff/kird.toml simulates the extraction of the whole macro, with the wiring between the blocks as drawn instead of the estimated loads, and the routed kird_ctrl from its layout instead of its write_cdl netlist. IDLE's load, the kit's inv_4, is simulated on the kit's layout too. The run `signoff run signoff/kird.toml` that CI made on a clean clone passed on the extracted macro, and against the previous sign-off run on the extracted blocks:

| Row | Extracted blocks | Extracted macro |
|---|---|---|
| Rising trip, mean ± 3σ | 0.7262 to 0.7897 V | 0.7303 to 0.7932 V |
| Falling trip, mean ± 3σ | 0.6163 to 0.6852 V | 0.6242 to 0.6856 V |
| Hysteresis, mean ± 3σ | at least 98.36 mV | at least 97.85 mV |
| Noise | 287.2 uV | 287.2 uV |
| Delays, ss_cold, Vcm 3.0 V | 66.0 and 86.1 ns | 68.0 and 88.2 ns |
| Supply current, tt | 11.95 uA | 11.96 uA |
| Power-down current, ff_hot | 22.10 nA | 22.24 nA |
| Wake-up, slowest | 3543 ns | 3532 ns |
| Reference start-up, slowest | 697 ns | 691 ns |
| Recessive width less its bit times, 2 Mbit/s | -20.26 to -12.81 ns | -20.70 to -13.01 ns |
| The same, 5 Mbit/s | -20.87 to -11.35 ns | -21.50 to -11.67 ns |

The delays grew by about 2 ns, as the drawn wiring of outp, outn, idle_raw, en and en_n is longer than the estimate on some nets, and the shortest recessive run at 5 Mbit/s moved by 0.6 ns. The trips' means moved up by about 3 mV, within their 3σ of about 10 mV, and the input resistance, tap voltage and bit-error rows did not change. The model's command still characterises each block on its own extraction and takes vref_sw, the vhys levels and its whole-chain ramp from the extracted macro.

## Macro layout: the attenuator's pads follow its labels

The first macro script placed every via onto the blocks' pins at fixed coordinates. The planted fault extra_rt_canl_model adds one Rt unit on the CANL side of kird_att, which widens the array by one column and moves canl's pad from the top edge of the attenuator to its bottom edge, so the macro built from the patched attenuator shorted CANH to CANL and its extraction failed. Left unbuilt, the macro kept the old attenuator while the model's block runs took the new one, and the model's whole-chain ramp, placed about the model's own trip, found no crossing. Neither was a catch. layout/kird.tcl now reads the attenuator's canh, canl, vhys, vref_sw, taph and tapl labels from its GDS and places its vias there, and the fault's build remakes the macro. With it the model's falling trip at 3.0 V of common mode reads 0.326 V at tt (`signoff sim signoff/kird.toml model --corner tt` on a patched copy), outside 0.5 to 0.8 V.

## Control logic: write_cdl wraps the new port list

With GAP[2:0], expired, run, sel[4:0] and BUSIDLE, kird_ctrl has 19 ports, and write_cdl breaks its .SUBCKT line over three lines with `+` continuations. The Makefile's check, which compares that line with the port order that spice/kird.spice wires, read only the first line, so `make ctrl` stopped and deleted the netlist. The check now joins the continuation lines before it compares.

## Control logic: the pins had to stay put

The flow's pin placer moved every pin of kird_ctrl once the new ports came in, and the macro script draws its wires to fixed points on the routed block. flow/kird_ctrl_pins.tcl, read through the flow's IO_CONSTRAINTS, now fixes all of them: the six old pins where the placer had put them, GAP on the top edge under the macro's GAP pins, BUSIDLE beside IDLE, and run, sel and expired on the right edge, facing kird_gap.

## Supply bench: the timer charges only after a dominant bit

At the operating point of a recessive bus the timer's capacitor already sits at the top of its swing, so no charging current flows and a supply figure taken there leaves the timer out. The supply bench now starts on a dominant bus, turns recessive at 10 us and averages from 10.5 to 15.9 us, inside the shortest timeout, while the capacitor charges at the fastest setting.

## Bench tests: a ramp with no path to ground

The stand-in macro in the bench tests first modelled the timer as a current into an ideal capacitor, which left the node without a DC path at the operating point of a recessive bus, and ngspice's gmin stepping failed on the bus bench. The stand-in's ramp now stops at 1.5 V and has 1 TOhm to ground.

## Bus-idle timer: the comparator flipped late

The first comparator of kird_gap had a latching load of about 8 um² per side at 60 nA, and it took about 1 us to flip, 90 mV of ramp past its threshold at the fastest setting. It is now a five-transistor stage with a common-source second stage, and its few millivolts of hysteresis come from a small current that the second stage switches into the first (8.8 mV at tt on the schematic).

## Bus-idle timer: the V-to-I loop rang

The amplifier's first loads were stacked mirrors of l 40 um, whose poles near 250 kHz sat close to a loop unity-gain frequency of 350 to 500 kHz, and the phase margin read 14 degrees on GAP = 1 and -6 on GAP = 5. The loads became single devices of l 20 um, the tail went down to Iu/8, and eight PMOS gate capacitors (about 7 pF) on the mirror's gate set the dominant pole. The loop bench (benches/gap_loop.spice, on the schematic) then reads 69.4 to 75.3 degrees over the corners at -40 and 125 C, and the same figure on a loop broken with a large L and C differed by about 1.4 degrees at tt.

## Bus-idle timer: no operating point at ss

nfet_01v8 at w 0.42 um and l 20 um gave a singular matrix at the operating point in the kit's ss models. The amplifier's loads are w 0.5 um.

## Bus-idle timer: regulation lost at ff and 125 C

At ff, 125 C and 1.62 V vr sat at 0.40 V against 0.454 V on vset, and the 1 Mbit/s timeout at that crossing read 13.5 us. An lvt input pair over the long NMOS loads left it 0.1 V, and the off gate pull-ups of l 0.15 um leaked more into the mirror's gate than the 30 nA that the amplifier can sink. A standard-Vt pair and l 1 um for every switch on the mirror's gate or the comparator's output brought that crossing to 12.0 us.

## Bus-idle timer: current with GAP = 0

The second stage's load had its source on the switched tail node, so the stage fed the tail that was meant to be off, and the block drew about 60 nA with GAP = 0. The load's source is now on vdda, and an NMOS holds the stage's input low while off. With GAP = 0 or en low the block draws about 0.2 nA.

## Bus-idle timer: mismatch

The first sized designs gave 3.4 to 3.6% at 3σ on GAP = 1, mostly from the amplifier's offset (about 3.5 mV σ). After the changes above GAP = 1 reads 2.5 to 2.7% over the three corners (30 samples, schematic). GAP = 5 reads 5.2% at tt, because each of its two mirror units of w 0.42 um, l 20 um at about 19 nA has about 1.9% σ, and it stays open in signoff/pending.

## Bus-idle timer: the first timeout after a wake-up

While the block is off, the mirror's gate ng is held at vdda, and power-down also leaves it there once vdda comes back. After a PD release the amplifier, with Iu/8 of tail into about 10 pF, takes 30 to 60 us to bring ng down to its operating point, and until then the timer's capacitor charges far more slowly than its design. The first BUSIDLE after a wake-up onto an idle bus comes 27 to 60 bit times after IDLE at 1 Mbit/s (benches/gap_wake.spice, schematic), never early. A larger tail settles faster but costs the loop its phase margin. The fix, a preset of ng during the wake timer, is not built, and the figure is a stretch row and an open item in signoff/pending.

## Model: the timer copy starts unsettled

The model's deck for kird_gap's ramp first raised run 2 us after the start, and ngspice's operating point of the island left ng near vdda, so the ramp never reached its 10% point. The deck now waits 100 us and refuses a run where vr is more than 1% from vset when run rises.

## Bus-idle timer layout: devices in the wrong cell

The first layout script measured each finger's bounds while it placed them, and Magic's `load` in that measurement switched the edit cell, so devices landed in the finger cells instead of the top cell. Every finger's bounds are now read once, before the top cell is made. A second slip read "sel[4]" as a glob pattern in `lsearch`, which put every sel pin at one point; the script uses `lsearch -exact`.

## Bus-idle timer layout: columns that ran into each other

Where a channel's tracks came in the wrong order, the metal 1 columns from the rows above and below it met (vdda against ng, and vdda against the tails' switch nodes). The script now checks every pair of columns in a channel and stops on a clash. The compensation row's gates go up, vdda and vss take the track band that clashes least in each channel, and two rows are shifted.

## Bus-idle timer layout: the first DRC

Metal 3 notches between via pads on 0.3 um risers, via 1 spacing where two columns of one net met a track a few tenths apart, and metal 2 notches between side-by-side via pads were mended with 0.38 um risers and tracks and a shared via. The middle compensation units lay more than 15 um from an n-tap (LU.3), and an n-tap now stands between them.

## Bus-idle timer layout: the planted fault went uncaught

With only the schematic's RT units at half length, LVS of the unpatched layout failed instead of the row, and with the layout left alone the extraction kept l 60 um units. The script now has rt_length and a cell of its own for RT, and the planted fault sets both. With the first divider of 37 units the row then read 3.94 us at ff_hot, under its 6 us floor.

## Bus-idle timer layout: larger than planned

The block is 80.0 x 142.2 um against the plan's 80 x 80 um. The two rows of l 20 um devices (the mirror units, and the compensation, amplifier and hysteresis devices) and the 57-unit resistor row take 93 um of height before any wiring, and the capacitor covers the resistor row and only the lower part of the mirror row. The macro grew from 320 to 408 um in width to take it beside kird_ctrl.

## Power timer: kird_gap's tails on vbp

With kird_gap's four tails added to the vbp loads of the kird_pwr bench, vbp settles later after a release and done came at 3646 ns at ss_cold and 1.98 V, over the plan's 3.6 us (`signoff sim signoff/kird_pwr.toml pwr`). CT went from 17.2 to 17.0 um square in the schematic and the script alike, and the block then gives 1521 to 3576 ns.

## CI time: the macro doubled in size

kird_gap and the larger kird_ctrl took the extracted macro from 464 devices and 1100 capacitors to 858 and 2799, and a trip run on it took about 2.5 times as long under CI's load. The trip bench's step bound went from 200 to 500 ns, which halves its runs and moved the trips of a tt run by 0.2 mV at most. KLU in place of SPARSE was no faster on this netlist and needed source stepping at the operating point.

## Bus-idle timer: the crossing with resistors and capacitor high

At the crossing ff_reshigh (ff, resistors and capacitors high, 1.62 V) and 125 C the 1 Mbit/s timeout on the extracted macro read 13.05 bit times, over the 13 of its row, while the sign-off corners met it. The resistor and capacitor spread alone gives 1.332 of nominal there, and the fast devices at the low supply added about a tenth more. kird_gap's divider gained two units below vset, 39 in place of 37, which moves vset from 14/37 to 16/39 of vref_sw and vth from 20/37 to 22/39 and shortens every timeout by about 4%. The odd junctions of the resistor row sit on its right, where the taps are wired, so the count had to change by two. The crossing then reads 12.55 bit times and the shortest timeout at the sign-off corners 6.62 (doc/crossings.md).
