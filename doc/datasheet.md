# KIRD: CAN bus idle detector for SKY130

KIRD is a hard macro for the SKY130 process that raises IDLE while a CAN bus is recessive. A bus-powered sensor node can use IDLE to harvest energy from the bus only while the bus is idle. IDLE asserts when the bus differential falls below about 0.65 V and releases when it rises above about 0.76 V. Both trips are ratios of identical res_high_po resistors times the 1.2 V reference on VREF, so the window needs no trim and holds inside the receiver limits of ISO 11898 (0.5 to 0.9 V) over process, supply, temperature and mismatch. The macro draws about 13 uA at the typical corner. Powered down with GAP = 1 it draws at most about 57 nA, and more with the timer off (GAP = 0). It follows a CAN FD data phase at 2 and 5 Mbit/s with the same circuit. A second output, BUSIDLE, rises only once the bus has been recessive for longer than any recessive run inside a CAN frame, so a harvester switched by it loads the bus only between frames. Three static pins, GAP[2:0], set its timeout for the bit rate in use.

## Block diagram

```
             Rt      taph
 CANH ──────/\/\──┬─────────────► inp ┐
                  ├── Rb ── vss        │
                  ├── Ri1 ─ vss      kird_pre ──► kird_dec ── idle_raw ──► kird_ctrl ──► IDLE
                  └── Ri2 ─ vss        │              │                     ▲     ▲
             Rt      tapl              │              │ vhys                │     └── PD
 CANL ──────/\/\──┬─────────────► inn ┘              │                     │
                  ├── Rb ── vss                       │                    done
                  ├── Ri1 ─ vref_sw                   │                     │
                  └── Ri2 ─ vhys ◄────────────────────┘                     │
 VREF ──► kird_pwr: VREF switch (vref_sw), header vdd → vdda, wake timer ───┘
          kird_bias: beta-multiplier → vbp for kird_pre, kird_dec and the timers

 GAP[2:0] ──► kird_ctrl ── sel[4:0], run = IDLE ──► kird_gap: V-to-I (vref_sw, R), switched mirror,
                 ▲                                           MIM capacitor, comparator
                 └──────────────── expired ◄─────────────────┘
              kird_ctrl ──► BUSIDLE = IDLE · expired · (GAP is 1 to 5)
```

The attenuator (kird_att) scales both lines by α = 0.178 and subtracts the trip offset as a current from vref_sw through Ri1 on the CANL side. The preamplifier (kird_pre) is a pfet_01v8_lvt pair with resistor loads and a gain of about 7, and the decision stage (kird_dec) is a latch with its own small hysteresis. The decision stage switches Ri2 between vref_sw and ground, which sets the 100 mV hysteresis by a resistor ratio as well. kird_pwr holds the header, the VREF switch and the wake timer, and kird_ctrl gates IDLE with PD and with the timer's done. While PD is high, en_n from the always-on side also holds kird_bias in its zero state, so the reference starts the same way at every wake-up, however long the power-down was. kird_gap times each recessive run for BUSIDLE, and kird_ctrl decodes GAP for it (the section Bus idle below).

| Quantity | Equation | Value |
|---|---|---|
| Falling trip (IDLE asserts) | Vref_sw · Rt/Ri1 | 0.655 V |
| Rising trip (IDLE releases) | Vref_sw · Rt · (1/Ri1 + 1/Ri2) | 0.755 V |
| Hysteresis | Vref_sw · Rt/Ri2 | 100 mV |
| Attenuation α | Gt/(Gt + Gb + Gi1 + Gi2) | 0.178 |

Rt, Ri1 and Ri2 are 6, 11 and 72 units of about 25 kOhm, and Rb is two parallel strings of three units.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CANH, CANL | input | CAN bus lines, 1.0 to 4.0 V, 5 V tolerant, at least 100 kOhm each, powered or not |
| VREF | input | 1.2 V reference, about 3 uA while active |
| PD | input | power-down, active high, on VDD |
| GAP[2:0] | input | static, on VDD: 1 to 5 select the bus-idle timeout for 1 Mbit/s, 500, 250, 125 and 83.33 kbit/s; 0, 6 and 7 turn the timer off |
| IDLE | output | high while the bus is recessive; low while powered down and during wake-up |
| BUSIDLE | output | high once IDLE has been high for the selected timeout; falls with IDLE; low while GAP is off, while powered down and during wake-up |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference VREF, source resistance up to 100 Ohm | | 1.2 | | V |
| Bus line voltage | 1.0 | | 4.0 | V |
| Bus common mode | 2.0 | 2.5 | 3.0 | V |
| Data rate, arbitration and classical CAN | 83.33 | | 1000 | kbit/s |
| Data rate, CAN FD data phase | | | 5000 | kbit/s |
| IDLE and BUSIDLE load, each | | one sky130_fd_sc_hd__inv_4 and 50 fF | | |

PD and GAP[2:0] should come from standard cells on VDD. The benches drive them through 1 kOhm each, PD with 5 ns edges. GAP is meant to be static; changing it while BUSIDLE is high drops BUSIDLE at once if the new value is off.

## Electrical characteristics

The figures come from the sign-off run `signoff run signoff/kird.toml` that `make test` makes, which passed. Each row is judged at three corners: tt (1.8 V, 27 C), ss_cold (ss, resistors and capacitors high, 1.62 V, -40 C) and ff_hot (ff, resistors and capacitors low, 1.98 V, 125 C). Min and max are the extremes over those corners and the conditions in the second column, and typ is the tt figure. The trip rows are mean ± 3σ of 30 fixed-seed mismatch samples at 2.0 and 3.0 V of common mode, and their typ is the tt mean at 2.0 V. The view "extracted macro" means that the row simulates Magic's extraction of the whole layout of kird (capacitance only): the six analog blocks, the routed kird_ctrl and the wiring between them, as drawn. The loads of IDLE and BUSIDLE in the benches, the kit's inv_4, are simulated on the kit's layout of the cell too.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | View |
|---|---|---|---|---|---|---|---|
| Rising trip, IDLE releases | mean ± 3σ, Vcm 2.0 and 3.0 V | 0.721 | 0.756 | 0.793 | 0.6 to 0.9 | V | extracted macro |
| Falling trip, IDLE asserts | mean ± 3σ, Vcm 2.0 and 3.0 V | 0.614 | 0.650 | 0.687 | 0.5 to 0.8 | V | extracted macro |
| Hysteresis | mean ± 3σ, Vcm 2.0 and 3.0 V | 97.1 | 105.6 | 115.0 | 50 to 200 | mV | extracted macro |
| Bus-referred noise, 10 Hz to 1 MHz | at -40 and 125 C | 191.9 | 272.6 (125 C) | 287.2 | 500 (stretch 300) | uV rms | extracted macro |
| Delay, 0 to 2 V step to IDLE release | 60 Ohm, 20 ns edges, Vcm 2.0 and 3.0 V | 39.9 | 51.9 | 68.0 | 150 | ns | extracted macro |
| Delay, 2 to 0 V step to IDLE assertion | as above | 54.0 | 70.1 | 88.1 | 150 | ns | extracted macro |
| Active supply current | highest of recessive (timer charging), dominant and the 1 Mbit/s pattern, GAP = 1 | 8.05 | 13.30 | 20.34 | 40 at tt | uA | extracted macro |
| Power-down supply current | bus recessive or dominant, GAP = 1 | 0.26 | 0.36 | 56.9 | 1000 at ff_hot (stretch 200) | nA | extracted macro |
| Wake-up, PD release to a valid IDLE | recessive bus, VDD 1.62 and 1.98 V, slowest of four releases | 1598 | 2481 to 2503 | 3665 | 5000 | ns | extracted macro |
| IDLE while powered down or waking | share of VDD, VDD 1.62 and 1.98 V | 0 | 0.008 | 0.013 | 10 | % | extracted macro |
| Reference start-up from PD release | after a 100 us VDD ramp, slowest of three releases | 418 | 1033 | 1235 | 2000 | ns | extracted macro |
| Input resistance of each line | powered or down, -40 and 125 C | 153.2 | 177.7 | 224.5 | at least 100 | kOhm | extracted macro |
| Tap voltage, both lines at 5 V | | 0.888 | 1.022 | 1.022 | 1.62 | V | extracted macro |
| Bit errors over the 20-bit CAN pattern | 83.33 kbit/s and 1 Mbit/s, Vcm 2.0, 2.5, 3.0 V | 0 | 0 | 0 | 0 | | extracted macro |
| Bit errors over the pattern, CAN FD data phase | 2 and 5 Mbit/s, Vcm 2.0, 2.5, 3.0 V | 0 | 0 | 0 | 0 | | extracted macro |
| IDLE width of a recessive run minus its bit times, 2 Mbit/s | shortest and longest run of the pattern, Vcm 2.0, 2.5, 3.0 V | -20.4 | -18.0 to -15.6 | -12.6 | -65 to 40 | ns | extracted macro |
| The same, 5 Mbit/s | as above | -21.3 | -18.9 to -13.5 | -10.8 | -45 to 15 | ns | extracted macro |
| BUSIDLE timeout, GAP 1 to 5 | bit times of the selected rate, -40 and 125 C (section Bus idle) | 6.62 | 8.40 to 9.60 | 11.72 | 6 to 13 | bits | extracted macro |
| BUSIDLE release after a dominant edge | every GAP, -40 and 125 C | 40.7 | 42.5 to 65.1 | 75.6 | 150 | ns | extracted macro |
| BUSIDLE assertions inside a stuffed frame / in its gap | 1 Mbit/s and 83.33 kbit/s | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | | extracted macro |
| BUSIDLE while powered down or waking | share of VDD, VDD 1.62 and 1.98 V | 0.056 | 0.061 to 0.064 | 0.074 | 10 | % | extracted macro |
| Phase margin of the timer's V-to-I loop | GAP 1 and 5, -40 and 125 C | 63.5 | 64.0 to 70.4 | 72.8 | at least 60 | degrees | extracted macro |
| First BUSIDLE after a wake-up, from IDLE rising | GAP = 1, idle bus (stretch row, open) | 28.7 | 43.5 | 65.3 | 13 | bits | extracted macro |
| Model against transistors, rising trip | Vcm 2.5 V | 0.00004 | 0.0002 | 0.0002 | 20 | mV | model |
| False IDLE releases on an idle bus | 50 mV rms in 1 MHz | 9.8e-45 | 1.1e-44 | 1.3e-44 | printed | 1/s | model |
| Model falling trip | Vcm 3.0 V | 0.6507 | 0.6509 | 0.6513 | 0.5 to 0.8 | V | model |
| Logic testbench failures and unknown outputs after reset | RTL and routed netlist | 0 | 0 | 0 | 0 | | RTL, routed netlist |
| Setup slack of the routed logic | slow and fast, 5% derate | | | 3.383 (worst) | at least 0 | ns | routed layout |
| Hold slack of the routed logic | slow and fast, 5% derate | | | 5.121 (worst) | at least 0 | ns | routed layout |
| Routing DRC and antenna violations of the logic | | 0 | 0 | 0 | 0 | | routed layout |

The supply and power-down rows are judged at one corner each, tt and ff_hot, as the specification states them. Their other corners come from `signoff sim signoff/kird.toml supply powerdown --corner tt,ss_cold,ff_hot`:

| Corner | Recessive / dominant / 1 Mbit/s pattern, GAP = 1 | Power-down, GAP = 1 |
|---|---|---|
| tt | 13.30 / 11.32 / 12.54 uA | 0.36 nA |
| ss_cold | 9.38 / 8.05 / 8.86 uA | 0.26 nA |
| ff_hot | 20.34 / 17.10 / 19.40 uA | 56.9 nA |

Mismatch was run for the trip rows and for the own rows of kird_bias, kird_att and kird_gap only. The delay, noise, supply, CAN FD and BUSIDLE figures are for the nominal devices of each corner. Every bench also ran at the two crossings of the corners (slow transistors with low resistors at -40 C and 1.98 V, fast transistors with high resistors at 125 C and 1.62 V) and met every row there (doc/crossings.md, `make crossings`). Those runs were made on the extracted blocks, before the macro was drawn. On the extracted macro the delay bench ran at the crossings, with at most 74.1 ns, and the gap and stability benches at GAP = 1, which led to kird_gap's divider of 39 units.

In a CAN FD data phase, IDLE's pulse for a recessive run is its length in bit times, less the assertion delay and plus the release delay. The release is the faster edge, so every run reads short, by 12 to 22 ns over the corners, whatever the rate. That lies inside the receiver bit symmetry that CAN FD transceivers give for 2 and 5 Mbit/s (-65 to +40 ns and -45 to +15 ns).

## Bus idle

IDLE is high in every recessive bit, so a harvester switched by IDLE would load the bus inside every frame. BUSIDLE rises once IDLE has stayed high for longer than any recessive run inside a frame, and falls with IDLE at the next dominant edge. Bit stuffing limits a recessive run to 5 bits from the start of frame to the end of the CRC, and the CRC delimiter does not lengthen it, while the ACK delimiter, the end of frame and the intermission make 11 recessive bits before the next start of frame can come. A timeout between 6 and 13 bit times therefore never fires inside a frame and fires in every gap longer than 13 bits. Between back-to-back frames it may fire for the last few bits of the intermission, which are recessive, so the harvester sees nothing there that IDLE would not give it.

kird_gap charges a MIM capacitor (about 6 pF) with a constant current while IDLE is high and holds it empty while IDLE is low. The current is vset, a tap of vref_sw at 16/39 of it (about 0.49 V), forced across a res_high_po resistor of about 1 MOhm by a small amplifier and mirrored by switched groups of units, and a comparator with about 9 mV of hysteresis fires at vth, another tap at 22/39 (about 0.68 V). The timeout is R·C (vth/vset) times the ratio of matched units, so only the absolute resistor and capacitor values spread it over the corners, 0.756 to 1.332 of its typical value at the worst pairs of res and cap corners and temperature ends. Its typical value sits near 9 bit times of the selected rate, so that both ends fit between 6 and 13.

| GAP[2:0] | Bit rate | Mirror units (of 24) | Timeout, min | typ | max | Limit |
|---|---|---|---|---|---|---|
| 1 | 1 Mbit/s | 24 | 7.03 | 8.97 to 9.60 | 11.72 | 6 to 13 |
| 2 | 500 kbit/s | 12 | 6.87 | 8.71 to 9.40 | 11.52 | 6 to 13 |
| 3 | 250 kbit/s | 6 | 6.72 | 8.54 to 9.29 | 11.37 | 6 to 13 |
| 4 | 125 kbit/s | 3 | 6.63 | 8.46 to 9.18 | 11.27 | 6 to 13 |
| 5 | 83.33 kbit/s | 2 | 6.62 | 8.40 to 9.12 | 11.20 | 6 to 13 |
| 0, 6, 7 | off | none | BUSIDLE held low | | | |

The figures are in bit times of the selected rate, from the bus's recessive edge to BUSIDLE rising, on the extracted macro (`signoff run signoff/kird.toml`, rows gap_timeout_1m to gap_timeout_83k), at every corner at -40 and 125 C, starting from an empty timer and again after a one-bit dominant pulse that follows a long idle bus. Min and max are over those, and typ is the tt figure at -40 and 125 C. BUSIDLE falls 40.7 to 75.6 ns after a dominant edge (busidle_release, at most 150 ns). Over a stuffed frame with six recessive runs of 5 bits and the 20-bit gap after it, BUSIDLE asserts 0 times inside the frame and exactly once in the gap, at 1 Mbit/s and at 83.33 kbit/s at every corner (busidle_frame, busidle_frame_gap). While powered down and waking BUSIDLE stays below 0.08 % of VDD (busidle_low). The amplifier's loop keeps 63.5 degrees of phase margin or more on the fastest and the slowest setting at every corner at -40 and 125 C (gap_stability, from the closed loop between the amplifier's two inputs).

A frame that no node acknowledges has up to 6 recessive bits before its sender's error flag: up to four recessive bits at the end of the CRC, the CRC delimiter and the ACK slot that nobody drives dominant. A timeout at the bottom of its window may let BUSIDLE pulse there. The shortest timeout on the extracted macro, 6.62 bit times, lies above those 6 bits at every corner. In a CAN FD frame the data phase runs faster than the arbitration rate, and its recessive runs are shorter in time still, so the setting of the arbitration rate serves the whole frame.

The first BUSIDLE after a PD release, or after GAP is turned on from an off value, comes late. The mirror's gate starts at vdda and the amplifier takes tens of microseconds to bring it to its operating point, so the first timeout after a wake-up onto an idle bus reads 28.7 to 65.3 bit times at 1 Mbit/s (busidle_after_wake, a stretch row, and an open item in signoff/pending). BUSIDLE is never early there. From the second recessive run on, the timeout is as in the table.

With GAP at 1 the timer adds about 1.35 uA to the supply current while it charges at tt (kird_gap's own bench; the supply row includes it), and with GAP at 0 it draws under a nanoampere. The dividers on vref_sw total about 2.36 MOhm and take about 0.5 uA from VREF.

![IDLE and BUSIDLE over a frame and its gap](datasheet_frame.png)

A stuffed standard frame (identifier 0x1D2, two data bytes 0xFF) at 1 Mbit/s with GAP = 1: IDLE follows every bit, and BUSIDLE rises only in the gap after the frame and falls at the next start of frame.

## Typical curves

The plots are written by scripts/datasheet_plots.py (`make datasheet`) from its own `signoff sim` runs on the extracted macro, and each names its run in its caption. The plots below were drawn on the macro before kird_gap was added and were not drawn again; the table above gives the figures of the present macro. The frame plot in the section Bus idle is from the present macro.

![IDLE against the bus differential](datasheet_trip.png)

IDLE against a slow ramp of the bus differential at tt and 2.5 V of common mode. The ramp runs at 2 mV/us across both trip windows, so each trip reads about a millivolt late in the ramp's direction.

![Both delay edges](datasheet_delay.png)

The small ringing after each IDLE edge comes from ngspice's trapezoidal integration. The same tt run at 3.0 V of common mode with Gear integration (`.option method=gear`) shows none, and its delays move by less than 0.5 ns (52.4 and 70.1 ns, against 52.0 and 70.1 ns).

![Bus-referred noise density](datasheet_noise.png)

The noise is flicker-dominated below about 10 kHz, mostly from the decision stage's NMOS loads, and flattens at about 0.27 uV/√Hz. The model puts most of the flat part in the attenuator's resistors and the preamplifier's input pair.

![Wake-up from PD release](datasheet_wake.png)

The wake bench releases PD onto a recessive bus four times: from the power-down of its operating point, and after pulses of 1, 3 and 10 us from the awake state. IDLE stays low until the wake timer's done, then follows the bus. Because power-down empties the reference's inner nodes, every release wakes within about 0.2 us of the others, and the release from the operating point is the slowest at tt. The bus then turns dominant during a fifth power-down, and IDLE stays low through that wake-up.

![Trips over mismatch](datasheet_mismatch.png)

At tt the trips have a σ of 9.4 to 10.3 mV at the bus, and the hysteresis a σ of under 3 mV.

![IDLE over the pattern at 5 Mbit/s](datasheet_fd.png)

The first twelve bits of the 20-bit pattern at 5 Mbit/s and 2.5 V of common mode, with the widths of the recessive runs over the whole pattern.

## Python model

model/kird_model.py predicts the trips, the hysteresis, both delays and the noise from block parameters, and model/characterise.py measures those parameters at each sign-off corner on each block alone, on the block's own extraction. The blocks are biased by the real kird_bias and kird_pwr, with the routed kird_ctrl giving the enables and driving the IDLE load. The attenuator's ratios come from operating points of kird_att, vref_sw and the vhys levels from the biased extracted macro, the preamplifier's gain, offset, bandwidth and input capacitance from its own runs loaded by kird_dec, and the decision stage's thresholds and delays from its own runs. Each block's noise comes from .noise. The model's rising trip is checked against one whole-chain ramp of the extracted macro in the same command. For the bus-idle timer the command measures the ramp of kird_gap's capacitor on GAP = 1 on the block's own extraction, which gives R·C = vset/(ramp rate), and the model's timeout is R·C (vth/vset)(24/N) for a setting of N mirror units, in bit times of its rate. The unit counts follow the bit times exactly, so the model gives one figure for every setting, and the macro's rows give the transistors' figure next to it.

| Model figure (Vcm 2.5 V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rising trip | 0.7567 V | 0.7570 V | 0.7561 V |
| Falling trip | 0.6509 V | 0.6506 V | 0.6513 V |
| Hysteresis | 105.9 mV | 106.3 mV | 104.7 mV |
| Delay to IDLE release / assertion | 49.9 / 66.5 ns | 66.3 / 84.2 ns | 40.1 / 53.5 ns |
| kird_gap's R·C, from its ramp on GAP = 1 | 6.19 us | 7.39 us | 5.19 us |
| Timeout from R·C, every setting | 8.51 bit times | 10.16 bit times | 7.13 bit times |
| kird_gap's own timeout on GAP = 1 (transistors, block alone) | 9.07 us | 10.90 us | 7.53 us |
| Macro's timeout on GAP = 1 (transistors; tt at -40 and 125 C, the others at their own temperature) | 8.97 to 9.60 bit times | 10.98 to 10.99 bit times | 7.58 to 7.60 bit times |
| Bus-referred noise at the corner's temperature | 233 uV | 216 uV | 255 uV |
| Preamplifier gain | 6.87 | 6.31 | 7.28 |

The R·C model sits 0.5 to 0.8 bit times under the macro's timeout, which adds IDLE's delay, the comparator's delay and the ramp's start after the reset lets go. The model meets its rising trip to within a millivolt because its decision-stage thresholds are taken on ramps at the rate that the chain's own ramp gives them. On an idle bus with 50 mV rms of Gaussian noise in 1 MHz the rising trip lies 15 σ away, and Rice's formula gives about 1e-44 false releases per second.

## Layout

The macro is 408 x 218 um, with its pins on metal 3 and 4 at the edges (README.md gives their positions and the views for an integrator). layout/kird.tcl places the six analog blocks and the routed kird_ctrl (the flow's GDS, a 50 x 50 um die) and draws the nets between them. `signoff run signoff/kird_macro.toml` passes DRC, LVS of the whole macro, the check of its LEF, and the macro's own row, the slower of the two delays of the delay bench on the extracted macro, at most 88.1 ns at ss_cold and 2.0 V of common mode (150). Each block is also signed off on its own, with DRC, LVS and one row of its own on its extracted netlist.

| Block | Size | Own row, worst (extracted) |
|---|---|---|
| kird_att | 287 x 89 um | falling trip of the attenuator alone, 0.6398 V (0.635 to 0.675) |
| kird_bias | 43 x 41 um | unit current, mean ± 3σ of 30 samples, 0.300 to 0.800 uA (0.25 to 0.9) |
| kird_pre | 121 x 22 um | gain 5.58 (at least 5) |
| kird_dec | 34 x 19 um | hysteresis 1.39 mV (1 to 6) |
| kird_pwr | 36 x 30 um | done after PD release, 1521 to 3576 ns at both supply ends (1500 to 3600) |
| kird_gap | 80 x 142 um | 1 Mbit/s timeout alone, mean ± 3σ of 30 samples, 7.345 to 11.143 us (6.0 to 13.0) |

![kird, the whole macro](kird_layout.png)

![kird_att](kird_att_layout.png)

![kird_bias](kird_bias_layout.png)

![kird_pre](kird_pre_layout.png)

![kird_dec](kird_dec_layout.png)

![kird_pwr](kird_pwr_layout.png)

![kird_gap](kird_gap_layout.png)
