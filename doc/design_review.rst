Design review of the KIRD plan
==============================

The plan was read by reviewers who had no part in it and who had only the
requirements and the plan. Each finding below comes with a case that fails,
worked by hand from the kit's model files. The plan was fixed for every one of
them before design work began, and no limit of the specification was eased. A
second reading of the plan added case 10, and a reading of the first whole
circuit added cases 11 to 14. A reading of the drawn core, the model and the
logic, and of the plan's sections beyond the specification (the whole macro
drawn, and a low-power mode), added cases 15 to 19. A reading of the drawn
reference and power blocks, driven by stimuli that the benches did not use,
added case 20, and the same reading of the plan's bus-idle timer added cases 21
to 24. From case 15 on, the numbers run one ahead of the review's own, so case
16 is its finding 15 and case 24 its finding 23.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With standard pfet_01v8 devices as the VREF switch and the vhys pull-up,
       1.2 V of gate drive leaves them below threshold at ss and -40 C. vref_sw
       sags to about 0.7 V, the falling trip drops to about 0.37 V and the
       hysteresis shrinks to about 40 mV.
     - blocks trip and hysteresis rows
     - Both switches are pfet_01v8_lvt with the n-well on the source, and the
       VREF switch stays under 1 kOhm (under 2 mV of drop). The model reads
       vref_sw from simulation.
     - rise_trip, fall_trip and hysteresis at ss_cold; one trip run at ss,
       -40 C, 1.98 V, res low outside CI
   * - 2
     - A standard PMOS input pair needs its source at 0.60 + 1.17 V at ss and
       -40 C, above vdda. The lvt pair that replaces it matches worse, so
       1.5 mV of offset sigma at the taps would need 105 um^2 a device and a
       tap time constant of 20 to 25 ns.
     - erodes the delay margin
     - An lvt pair of about 60 um^2 a device (2 mV sigma at the taps, 11 mV at
       the bus), with a 15 ns tap time constant in the delay budget.
     - trip rows over mismatch; delay rows at ss_cold
   * - 3
     - With an attenuation of 0.131 and Rb a single unit, Rb holds 79% of the
       tap conductance, so 3.4 V of common mode turns into 9 to 10 mV sigma at
       the bus, and the preamplifier's drains must sit below 0.36 V at ff, 125 C.
     - erodes margin
     - Attenuation 0.178 with Rb as two parallel strings of three units. The
       resistor term falls to 5.5 mV sigma and the total to 13 mV sigma.
     - trip rows at 3.0 V common mode over mismatch; noise rows
   * - 4
     - kird_ctrl has no register, so the flow finds no timed path and its clock
       tree step stops. The flow rows print nothing and fail.
     - blocks the flow rows
     - A virtual clock with input and output delays that leave the logic its
       5 ns, and no clock tree synthesis.
     - flow_setup, flow_hold and flow_violations (flow/, flow/flow_check.tcl)
   * - 5
     - The wake timer's extremes sit at supply crossings. With a
       strong-inversion reference the charging current spreads 3.4 : 1 and the
       wake-up reaches 5.5 us or more at ss and -40 C.
     - blocks wakeup
     - The reference runs its source device in weak inversion, so the timer
       current follows UT/R. The wake rows run at both supply ends at every
       corner.
     - wakeup and idle_low at vdd = 1.62 and 1.98 V
   * - 6
     - The planted fault "one unit short in Ri1" moves the trips to 0.720 and
       0.820 V, still inside every limit, so the fault is never caught.
     - blocks sign-off
     - The circuit fault that moves the model is one extra Rt unit on the CANL
       side, which moves both trips by about 0.4 V at 3 V of common mode.
     - the faults extra_rt_canl (kird_att's falling trip) and
       extra_rt_canl_model (the model's falling trip at 3.0 V of common mode)
   * - 7
     - A working reference settles before VDD reaches 95% of its ramp, so a
       time measured from 95% is negative, and a dead reference reads 0 ns.
     - blocks bias_start and its fault
     - The figure runs from power-down release, after the ramp. No figure is
       printed when the ramp did not start the reference or the final current
       is below half its typical value.
     - bias_start; the fault startup_tied_off; tests/test_measure.py
   * - 8
     - The rows imply about 224 runs, nine of them long patterns, plus a fault
       that repeats the trip runs: about 150 minutes on two cores against the
       120 minute limit of CI.
     - blocks CI on two cores
     - Trip runs are dc sweeps, pattern runs bound their time step by the bus
       edges, and CI is held to 20 minutes on eight cores and prints its time.
     - the time printed by .ci/run
   * - 9
     - ff_hot pairs 125 C with res low, but the attenuator's noise is highest at
       res high and 125 C, so the noise rows would be judged where they are
       easiest.
     - minor
     - The noise rows run at both ends of the temperature range at every corner.
     - noise and noise_stretch
   * - 10
     - A start-up bench that holds PD high during the 100 us VDD ramp powers
       the reference first by the fast step at PD release, which can start a
       beta-multiplier through its gate capacitances. A weak or missing start-up
       device then passes, although in use VDD ramps with PD low and the
       reference can stay at zero current, with IDLE low for good.
     - blocks bias_start and its fault
     - The bench ramps VDD over 100 us with PD low and requires the reference
       current to reach its final value first. It then asserts PD, releases it
       and measures the start-up time from the release. With the start-up
       device tied off, the plan's order (PD high through the ramp, then
       released) did not start this design's loop at tt either: the current
       peaked at 23 nA and decayed, so the keeper holds the zero state against
       the fast step.
     - bias_start (benches/startup.spice) and the fault startup_tied_off
   * - 11
     - The noise bench takes its output at the preamplifier, so the decision
       stage's noise, divided only by a preamplifier gain of about 7 and by
       the attenuation, is outside the noise rows.
     - threatens the noise rows
     - The bench takes the noise at the decision stage's latch, on a copy of
       the chain biased from the macro with the latch held at balance by a
       noiseless resistor (doc/design_notes.md). The stretch row then held by
       0.6 uV, so the preamplifier's tail went to 12 units and its loads to 6.
     - noise and noise_stretch (benches/noise.spice); tests/test_benches.py
   * - 12
     - The crossings (ss with low resistors at -40 C and 1.98 V, ff with high
       resistors at 125 C and 1.62 V) were run without mismatch, so the trip
       rows' 3 sigma there was unknown.
     - open
     - The trip bench runs at both crossings over 30 samples at both ends of
       the common-mode range, recorded in doc/crossings.md.
     - ``make crossings`` (doc/crossings.md)
   * - 13
     - kird_dec had a vbn port that it did not use, and kird_bias spent about
       0.5 uA on a branch to make it.
     - power, clarity
     - The port, the branch (MP3, MN3) and its wire load are removed. The
       start-up bench reads the unit current in MP2A instead.
     - supply_current; bias_start
   * - 14
     - scripts/ctrl_spice.py took 310 lines to write three kit cells as SPICE,
       and the macro simulated Yosys's netlist rather than the gates that the
       flow places and sizes.
     - clarity
     - The macro simulates the routed netlist that OpenROAD's write_cdl writes
       with the kit's port order, and the script and its tests are removed.
     - every row of signoff/kird.toml (spice/kird.spice); the ctrl bench runs
       the routed netlist too
   * - 15
     - A low-power pin that runs the preamplifier and the decision stage on a
       third of their current leaves about 20 ns of the 86 ns delay unscaled
       and triples the rest: about 218 ns at ss_cold and 3.0 V of common mode,
       against 150 ns. Half the current still gives about 152 ns, and a
       quarter brings the noise to about 456 uV.
     - blocks the delay rows
     - The mode is dropped, since the macro draws 12 uA against 40 uA. The
       CAN FD data phase, which the circuit follows as it is, takes its place:
       the pattern runs at 2 and 5 Mbit/s too, with rows on bit errors and on
       the width of each recessive run.
     - function_fd, bit_symmetry_2m_short and _long, bit_symmetry_5m_short
       and _long (benches/pattern.spice, benches/measure.py)
   * - 16
     - spice/kird.spice held seven plain capacitors, the estimated wire loads,
       inside the kird subcircuit. LVS refuses ideal elements, so the drawn
       macro could not match it.
     - blocks the macro's LVS
     - The loads moved, with the same values and nets, to a subcircuit of
       their own that only the bench fixture instantiated. Once the macro was
       drawn (layout/kird.tcl) they went, with their subcircuit, and every
       port of kird got a pin on metal at the edge. Every row of
       signoff/kird.toml now simulates the extracted macro.
     - LVS of the whole macro against spice/kird.spice, the leaves' netlists
       and the routed kird_ctrl, in ``signoff run signoff/kird_macro.toml``
       (matched), and its planted open net open_vbp
   * - 17
     - A clean clone took 1557 s in CI on 8 cores. The 180 trip runs took 57%
       of the simulated time and the 18 pattern runs 24%, and every row that
       the macro's extraction and the CAN FD rates add would push CI past 30
       minutes.
     - blocks CI
     - The trip ramps are slow only across the windows that the rows judge,
       and the pattern runs let their step grow between bus edges, with
       trtol = 1 to place IDLE's edges. No row, corner, common mode or sample
       count was dropped (doc/design_notes.md, CI time).
     - .ci/run's printed time
   * - 18
     - With the distribution's python3 first on PATH, ``make test`` stopped at
       once with externally-managed-environment, because the Makefile
       installed requirements.txt into the system interpreter.
     - blocks a fresh machine
     - The Makefile makes a virtual environment in build/venv, installs
       requirements.txt there and puts its bin first on PATH for every Python
       step, signoff's post and command benches included. .ci/run installs
       python3-venv where venv or ensurepip is missing.
     - .ci/run with an empty HOME and the distribution's python3 first on PATH
   * - 19
     - The plan asked a preamplifier gain of 10 to 20. A resistor-loaded lvt
       pair whose drains must stay below about 0.59 V at ff and 125 C reaches
       5.6 to 8.7, three recorded attempts found no more, and every row holds
       with that gain.
     - plan error
     - The plan budgets 5.5 to 9, and the block's own row (at least 5) stands.
       The open item for the old range is closed.
     - pre_gain (signoff/kird_pre.toml)
   * - 20
     - Wake-up after a PD pulse from the awake state, idle bus, ss_cold and
       1.62 V, extracted blocks: 4.64 us after a 1 us pulse, 5.38 us after
       3 us and 4.14 us after 10 us, against the specification's 5 us. The
       wake bench released PD only from its operating point's power-down,
       where every node of kird_bias sits at 0 V, and read 3.57 us. After a
       real pulse ng and the start-up's sense node still hold about 0.47 and
       0.61 V, the start-up does not kick, and vbp creeps to its value over
       about 3 us, so the timer starts late. bias_start's 1864 ns at ss_cold
       was the same effect.
     - a binding row missed in a real case
     - MRG and MRS in kird_bias pull ng and sense to vss while en_n is high,
       from the always-on side, so every release starts as a cold start does.
       The wake bench releases PD from the operating point and after pulses
       of 1, 3 and 10 us from the awake state, the start-up bench after the
       same three pulses, and each figure is the worst release. Wake-up at
       ss_cold now reads 3.24 to 3.54 us and the start-up at most 697 ns
       (doc/design_notes.md).
     - wakeup and bias_start (benches/wake.spice, benches/startup.spice);
       the crossings and 30 mismatch samples at ss_cold and ff_hot in
       doc/crossings.md
   * - 21
     - The timeout's spread was worked with res_high_po at ±10%. The kit's res
       corners move it ±12.5%, and its temperature term gives -2.9% at -40 C
       and +6.1% at 125 C, so R C alone spans 0.756 to 1.332 of nominal. With
       a window of 6 to 12 bit times and 5% of mismatch, the 1 Mbit/s setting
       passes 12 bits once IDLE's delay and the comparator's are added, and a
       fixed delay cannot be folded into a nominal that every setting shares.
     - blocks the timeout rows
     - The window is 6 to 13 bit times around a nominal of 8.6. Every
       mismatch term together stays within 3% at 3σ, and the fixed delays
       within 0.5 us.
     - gap_timeout_1m to gap_timeout_83k (benches/gap.spice), and gap_timeout
       over 30 mismatch samples on kird_gap alone (signoff/kird_gap.toml)
   * - 22
     - The timer's V-to-I amplifier closes a loop through the gates of the
       mirror bank, whose capacitance changes twelvefold with GAP, and no row
       judged its stability.
     - a required row missing
     - A phase-margin row of the loop at the fastest and the slowest setting,
       at every corner and both temperature ends, taken from the closed loop
       between the amplifier's two inputs on the extracted macro.
     - gap_stability (benches/gap_stability.spice)
   * - 23
     - An 80 x 80 um block holds only about 250 kOhm of res_high_po next to
       its capacitor and comparator, which forces at most 0.22 V and makes a
       6 mV amplifier offset 2.7% of the timeout. On the slowest setting the
       charging current is about 30 nA at ss, res high and 125 C, where
       0.3 nA of reset-switch leakage moves the timeout by 1%.
     - budget error
     - The capacitor sits on metal 3 over the resistor row and part of the
       mirror row, R is 16 units of about 60 kOhm (about 1 MOhm) with about
       0.49 V forced, so the amplifier's offset counts half as much, the reset
       switch has l 2 um and leaks 24.5 pA at ff and 125 C (0.07% of the
       slowest charging current), and the mirror units are switched at their
       gates. The block came out 80 x 142 um, and the 80 x 80 um of the plan
       stays open in signoff/pending.
     - gap_timeout_83k at 125 C, gap_timeout on kird_gap alone over 30
       mismatch samples, and the block's figures in doc/design_notes.md
   * - 24
     - With BUSIDLE high, setting GAP to 0 cuts kird_gap's bias and leaves
       expired undriven, so BUSIDLE = idle · expired stays high. In
       power-down expired comes from the collapsed vdda side into always-on
       gates and floats, and the decode's cells add their leakage to the
       power-down current.
     - blocks the feature; risks the power-down row
     - kird_gap holds expired low while en is low or sel[4] is low, and an
       NMOS gated by en_n holds it low from the always-on side in power-down.
       BUSIDLE = idle · expired · on, and the power-down current is measured
       with the decode in place and GAP at its fastest setting.
     - logic_bench (every GAP value, GAP changed while BUSIDLE is high, the
       fault busidle_ignores_on), busidle_low, powerdown_current
