# KIRD: CAN bus idle detector for SKY130

KIRD is a hard macro for the SKY130 process that raises IDLE while a CAN bus is recessive. A bus-powered sensor node can use IDLE to harvest energy from the bus only while the bus is idle. IDLE asserts when the bus differential falls below about 0.65 V and releases when it rises above about 0.76 V. Both trips are ratios of identical res_high_po resistors times the 1.2 V reference on VREF, so the window needs no trim and holds inside the receiver limits of ISO 11898 (0.5 to 0.9 V) over process, supply, temperature and mismatch. The macro draws 12 uA at the typical corner and at most about 22 nA when powered down. It follows a CAN FD data phase at 2 and 5 Mbit/s with the same circuit.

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
          kird_bias: beta-multiplier → vbp for kird_pre, kird_dec and the timer
```

The attenuator (kird_att) scales both lines by α = 0.178 and subtracts the trip offset as a current from vref_sw through Ri1 on the CANL side. The preamplifier (kird_pre) is a pfet_01v8_lvt pair with resistor loads and a gain of about 7, and the decision stage (kird_dec) is a latch with its own small hysteresis. The decision stage switches Ri2 between vref_sw and ground, which sets the 100 mV hysteresis by a resistor ratio as well. kird_pwr holds the header, the VREF switch and the wake timer, and kird_ctrl gates IDLE with PD and with the timer's done. While PD is high, en_n from the always-on side also holds kird_bias in its zero state, so the reference starts the same way at every wake-up, however long the power-down was.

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
| IDLE | output | high while the bus is recessive; low while powered down and during wake-up |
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
| IDLE load | | one sky130_fd_sc_hd__inv_4 and 50 fF | | |

PD should come from standard cells on VDD. The benches drive it through 1 kOhm with 5 ns edges.

## Electrical characteristics

The figures come from the sign-off run `signoff run signoff/kird.toml` that `make test` makes, which passed. Each row is judged at three corners: tt (1.8 V, 27 C), ss_cold (ss, resistors and capacitors high, 1.62 V, -40 C) and ff_hot (ff, resistors and capacitors low, 1.98 V, 125 C). Min and max are the extremes over those corners and the conditions in the second column, and typ is the tt figure. The trip rows are mean ± 3σ of 30 fixed-seed mismatch samples at 2.0 and 3.0 V of common mode, and their typ is the tt mean at 2.0 V. The view "extracted macro" means that the row simulates Magic's extraction of the whole layout of kird (capacitance only): the five analog blocks, the routed kird_ctrl and the wiring between them, as drawn. IDLE's load in the benches, the kit's inv_4, is simulated on the kit's layout of the cell too.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | View |
|---|---|---|---|---|---|---|---|
| Rising trip, IDLE releases | mean ± 3σ, Vcm 2.0 and 3.0 V | 0.730 | 0.761 | 0.793 | 0.6 to 0.9 | V | extracted macro |
| Falling trip, IDLE asserts | mean ± 3σ, Vcm 2.0 and 3.0 V | 0.624 | 0.655 | 0.686 | 0.5 to 0.8 | V | extracted macro |
| Hysteresis | mean ± 3σ, Vcm 2.0 and 3.0 V | 97.9 | 106.3 | 115.5 | 50 to 200 | mV | extracted macro |
| Bus-referred noise, 10 Hz to 1 MHz | at -40 and 125 C | 191.9 | 272.6 (125 C) | 287.2 | 500 (stretch 300) | uV rms | extracted macro |
| Delay, 0 to 2 V step to IDLE release | 60 Ohm, 20 ns edges, Vcm 2.0 and 3.0 V | 39.9 | 51.9 | 68.0 | 150 | ns | extracted macro |
| Delay, 2 to 0 V step to IDLE assertion | as above | 52.1 | 70.1 | 88.2 | 150 | ns | extracted macro |
| Active supply current | highest of recessive, dominant and the 1 Mbit/s pattern | 8.25 | 11.96 | 18.54 | 40 at tt | uA | extracted macro |
| Power-down supply current | bus recessive or dominant | 0.09 | 0.13 | 22.2 | 1000 at ff_hot (stretch 200) | nA | extracted macro |
| Wake-up, PD release to a valid IDLE | recessive bus, VDD 1.62 and 1.98 V, slowest of four releases | 1512 | 2424 to 2465 | 3532 | 5000 | ns | extracted macro |
| IDLE while powered down or waking | share of VDD, VDD 1.62 and 1.98 V | 0 | 0.008 | 0.008 | 10 | % | extracted macro |
| Reference start-up from PD release | after a 100 us VDD ramp, slowest of three releases | 221 | 221 | 691 | 2000 | ns | extracted macro |
| Input resistance of each line | powered or down, -40 and 125 C | 153.2 | 177.7 | 224.5 | at least 100 | kOhm | extracted macro |
| Tap voltage, both lines at 5 V | | 0.888 | 1.022 | 1.022 | 1.62 | V | extracted macro |
| Bit errors over the 20-bit CAN pattern | 83.33 kbit/s and 1 Mbit/s, Vcm 2.0, 2.5, 3.0 V | 0 | 0 | 0 | 0 | | extracted macro |
| Bit errors over the pattern, CAN FD data phase | 2 and 5 Mbit/s, Vcm 2.0, 2.5, 3.0 V | 0 | 0 | 0 | 0 | | extracted macro |
| IDLE width of a recessive run minus its bit times, 2 Mbit/s | shortest and longest run of the pattern, Vcm 2.0, 2.5, 3.0 V | -20.7 | -18.2 to -16.2 | -13.0 | -65 to 40 | ns | extracted macro |
| The same, 5 Mbit/s | as above | -21.5 | -19.0 to -14.4 | -11.7 | -45 to 15 | ns | extracted macro |
| Model against transistors, rising trip | Vcm 2.5 V | 0.0001 | 0.0004 | 0.0004 | 20 | mV | model |
| False IDLE releases on an idle bus | 50 mV rms in 1 MHz | 9.3e-45 | 1.0e-44 | 1.2e-44 | printed | 1/s | model |
| Model falling trip | Vcm 3.0 V | 0.6508 | 0.6510 | 0.6515 | 0.5 to 0.8 | V | model |
| Logic testbench failures and unknown outputs after reset | RTL and routed netlist | 0 | 0 | 0 | 0 | | RTL, routed netlist |
| Setup slack of the routed logic | slow and fast, 5% derate | | | 3.849 (worst) | at least 0 | ns | routed layout |
| Hold slack of the routed logic | slow and fast, 5% derate | | | 5.115 (worst) | at least 0 | ns | routed layout |
| Routing DRC and antenna violations of the logic | | 0 | 0 | 0 | 0 | | routed layout |

The supply and power-down rows are judged at one corner each, tt and ff_hot, as the specification states them. Their other corners come from `signoff sim signoff/kird.toml supply powerdown --corner tt,ss_cold,ff_hot`:

| Corner | Recessive / dominant / 1 Mbit/s pattern | Power-down |
|---|---|---|
| tt | 11.96 / 9.96 / 11.10 uA | 0.13 nA |
| ss_cold | 8.25 / 6.91 / 7.69 uA | 0.09 nA |
| ff_hot | 18.54 / 15.31 / 17.32 uA | 22.2 nA |

Mismatch was run for the trip rows and for kird_bias's own row only. The delay, noise, supply and CAN FD figures are for the nominal devices of each corner. Every bench also ran at the two crossings of the corners (slow transistors with low resistors at -40 C and 1.98 V, fast transistors with high resistors at 125 C and 1.62 V) and met every row there (doc/crossings.md, `make crossings`). Those runs were made on the extracted blocks, before the macro was drawn. On the extracted macro only the delay bench ran at the crossings, with at most 74.1 ns.

In a CAN FD data phase, IDLE's pulse for a recessive run is its length in bit times, less the assertion delay and plus the release delay. The release is the faster edge, so every run reads short, by 12 to 22 ns over the corners, whatever the rate. That lies inside the receiver bit symmetry that CAN FD transceivers give for 2 and 5 Mbit/s (-65 to +40 ns and -45 to +15 ns).

## Typical curves

The plots are written by scripts/datasheet_plots.py (`make datasheet`) from its own `signoff sim` runs on the extracted macro, and each names its run in its caption.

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

model/kird_model.py predicts the trips, the hysteresis, both delays and the noise from block parameters, and model/characterise.py measures those parameters at each sign-off corner on each block alone, on the block's own extraction. The blocks are biased by the real kird_bias and kird_pwr, with the routed kird_ctrl giving the enables and driving the IDLE load. The attenuator's ratios come from operating points of kird_att, vref_sw and the vhys levels from the biased extracted macro, the preamplifier's gain, offset, bandwidth and input capacitance from its own runs loaded by kird_dec, and the decision stage's thresholds and delays from its own runs. Each block's noise comes from .noise. The model's rising trip is checked against one whole-chain ramp of the extracted macro in the same command.

| Model figure (Vcm 2.5 V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rising trip | 0.7569 V | 0.7571 V | 0.7563 V |
| Falling trip | 0.6510 V | 0.6508 V | 0.6515 V |
| Hysteresis | 105.9 mV | 106.4 mV | 104.8 mV |
| Delay to IDLE release / assertion | 49.9 / 66.0 ns | 66.3 / 84.9 ns | 40.1 / 54.2 ns |
| Bus-referred noise at the corner's temperature | 233 uV | 216 uV | 255 uV |
| Preamplifier gain | 6.87 | 6.31 | 7.28 |

The model meets its rising trip to within a millivolt because its decision-stage thresholds are taken on ramps at the rate that the chain's own ramp gives them. On an idle bus with 50 mV rms of Gaussian noise in 1 MHz the rising trip lies 15 σ away, and Rice's formula gives about 1e-44 false releases per second.

## Layout

The macro is 320 x 218 um, with its pins on metal 3 and 4 at the edges (README.md gives their positions and the views for an integrator). layout/kird.tcl places the five analog blocks and the routed kird_ctrl (the flow's GDS, a 50 x 50 um die) and draws the nets between them. `signoff run signoff/kird_macro.toml` passes DRC, LVS of the whole macro, the check of its LEF, and the macro's own row, the slower of the two delays of the delay bench on the extracted macro, at most 88.2 ns at ss_cold and 3.0 V of common mode (150). Each block is also signed off on its own, with DRC, LVS and one row of its own on its extracted netlist.

| Block | Size | Own row, worst (extracted) |
|---|---|---|
| kird_att | 287 x 89 um | falling trip of the attenuator alone, 0.6398 V (0.635 to 0.675) |
| kird_bias | 43 x 41 um | unit current, mean ± 3σ of 30 samples, 0.303 to 0.796 uA (0.25 to 0.9) |
| kird_pre | 121 x 22 um | gain 5.58 (at least 5) |
| kird_dec | 34 x 19 um | hysteresis 1.39 mV (1 to 6) |
| kird_pwr | 36 x 30 um | done after PD release, 1504 to 3546 ns at both supply ends (1500 to 3600) |

![kird, the whole macro](kird_layout.png)

![kird_att](kird_att_layout.png)

![kird_bias](kird_bias_layout.png)

![kird_pre](kird_pre_layout.png)

![kird_dec](kird_dec_layout.png)

![kird_pwr](kird_pwr_layout.png)
