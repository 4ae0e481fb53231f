# KIRD, a CAN bus idle detector for SKY130

KIRD is a SKY130 hard macro that raises IDLE while a CAN bus is recessive, so that a bus-powered sensor node can harvest energy from the bus only while the bus is idle. IDLE asserts when the bus differential falls below the falling trip and releases when it rises above the rising trip. Both trips are ratios of identical res_high_po units times a 1.2 V reference, so the window needs no trim and does not move with device currents, temperature or the absolute resistor value. The macro draws about 12 uA from a 1.62 to 1.98 V supply, runs from -40 to 125 C, and follows classical CAN from 83.33 kbit/s to 1 Mbit/s and the CAN FD data phase at 2 and 5 Mbit/s.

IDLE is high in every recessive bit, so a harvester switched by IDLE would load the bus inside every frame. A second output, BUSIDLE, rises only once IDLE has stayed high for longer than any recessive run inside a frame, and falls with IDLE at the next dominant edge, so the harvester takes its energy between frames. Bit stuffing limits a recessive run inside a frame to 5 bits, while the end of frame and the intermission are 11, so the timeout lies between 6 and 13 bit times, with a nominal of 8.6. Three static pins, GAP[2:0], select the bit rate of the timeout: 1 to 5 select 1 Mbit/s, 500, 250, 125 and 83.33 kbit/s, and 0, 6 and 7 turn the timer off and hold BUSIDLE low.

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

The attenuator brings both lines down by 0.178 and adds the trip offset as a current from vref_sw through Ri1. The decision stage moves Ri2 between vref_sw and ground, so the hysteresis is a resistor ratio too. With Rt = 6, Ri1 = 11 and Ri2 = 72 units of about 25 kOhm, the falling trip is Vref Rt/Ri1 = 0.655 V and the rising trip adds Vref Rt/Ri2 = 0.100 V.

## Layout

The macro is 408 x 218 um. layout/kird.tcl assembles it in Magic from the six drawn blocks and the routed kird_ctrl, and draws every net between them itself, in straight runs on metal 2 and 3, with VDD, vdda and VSS as straps on metal 4. The attenuator lies along the bottom edge, and CANH and CANL leave its pads on metal 3, straight down over its array to the bottom edge. The preamplifier sits above the attenuator's taps, which rise as a pair between two vss shields into its right edge, and the decision stage lies to its right. kird_pwr and kird_bias (turned by 180 degrees, so that vbp, en_n and vdda face the channel) sit on the far side, with VDD and VREF on the left edge, and kird_ctrl sits at the top, away from the taps, with PD and GAP[2:0] on the top edge and IDLE and BUSIDLE on the right. kird_gap stands to the right of kird_ctrl, its signal pins on its top edge facing kird_ctrl's right edge, and takes vref_sw, vbp, en and en_n from the ends of their channel tracks and vdda and VSS from the metal 4 straps. vref_sw leaves the attenuator's bottom edge and reaches kird_pwr along the left edge and the decision stage over the array, past the end of the tap tracks, so that neither branch crosses taph or tapl. doc/kird_layout.png shows the whole macro.

Each block is drawn by its own Magic Tcl script in layout/, which places the PDK's generated devices and draws every wire, with the shared drawing procedures in layout/draw.tcl. `make layout` writes the blocks' GDS and the macro's to build/layout. Each block has its own sign-off configuration (signoff/kird_att.toml, kird_bias.toml, kird_pre.toml, kird_dec.toml, kird_pwr.toml, kird_gap.toml) with DRC, LVS and one row of its own on its extracted netlist. signoff/kird_macro.toml holds the macro's DRC, its LVS against spice/kird.spice with the leaves' netlists and the routed kird_ctrl, the check of its LEF and a row of its own, and signoff/kird.toml simulates the extracted macro in every row. The macro's planted fault open_vbp leaves the vbp run into the decision stage out of layout/kird.tcl, and the macro's LVS catches it. The attenuator's pads and tap tracks move with its unit count, so the script takes their positions from the attenuator's labels, and it takes kird_gap's pins and size from that block's GDS in the same way. kird_ctrl's pins are fixed in the flow (flow/kird_ctrl_pins.tcl), where the script's wires meet them.

| Block | Size | Matching and placement | Own row | Worst (extracted) |
|---|---|---|---|---|
| kird_att | 287 x 89 um | 190 units and two dummies in one row of one orientation. The CANH and CANL units of each group alternate and every group is mirrored about the centre. The tap tracks run between vss shields, clear of the other side's moving nets. | falling trip of the attenuator alone, 0.635 to 0.675 V, mean ± 3σ of 30 samples | 0.6398 V (ss_cold, Vcm 3.0 V) |
| kird_bias | 43 x 41 um | MN1 and MN2 (2 and 16 two-finger units) in three rows of six with end dummies, MN1 in the middle of the middle row, so both share one centroid; the mirror row ABBA with dummies; Rs as six series units of 1 um width; the start-up devices and the power-down reset in rows of their own | unit current, 0.25 to 0.9 uA, mean ± 3σ of 30 samples | 0.300 uA (ss_cold) and 0.800 uA (ff_hot) |
| kird_pre | 121 x 22 um | input pair as ABBA ABBA fingers with end dummies, tail units in two rows on either side, load strings interleaved with end dummies | differential gain at least 5 | 5.58 (ff_hot) |
| kird_dec | 34 x 19 um | input pair ABBA with end dummies; diode, cross-coupled and output loads common-centroid in two mirrored rows | hysteresis at its input, 1 to 6 mV | 1.39 mV (ff_hot) |
| kird_pwr | 36 x 30 um | header in its own vdd well at the vdd and vdda edge with a 4 um vdda strap, the VREF switch in its own vref well below it, the timer's MIM capacitor (17 um square) with no device under it | done after PD release, 1500 to 3600 ns at both supply ends | 1521 ns (ff_hot, 1.62 V) and 3576 ns (ss_cold, 1.98 V) |
| kird_gap | 80 x 142 um | the 16 timing and 39 divider units of res_high_po in one row of 57, the timing units spread evenly through the divider units, with a dummy at each end; the mirror row alternates the 24 reference units with the units of the five groups, each group spread along the row, with end dummies; the four plates of the MIM capacitor on metal 3 over the resistor row and the lower part of the mirror row; amplifier, comparator and the enable logic in rows above, clear of the capacitor | 1 Mbit/s timeout of the block alone, 6.0 to 13.0 us, mean ± 3σ of 30 samples | 7.345 us (ff_hot) and 11.143 us (ss_cold) |
| kird (macro) | 408 x 218 um | the blocks placed as above, with the routed kird_ctrl read from the flow's GDS | slower of the two delays of the delay bench, at most 150 ns, Vcm 2.0 and 3.0 V | 88.09 ns (ss_cold, Vcm 2.0 V) |

The block rows come from `signoff run signoff/kird_BLOCK.toml`, which passes for all six, and the macro's from `signoff run signoff/kird_macro.toml`, which passes too. Pictures of the layouts are in doc/ (kird_layout.png, kird_att_layout.png and so on), written by scripts/layout_png.py through `make layout-pictures`.

### The macro for an integrator

| Pin | Layer | Side | Position (um, from the lower left corner) |
|---|---|---|---|
| CANH | met3 | bottom | x 186.36 to 186.66 |
| CANL | met3 | bottom | x 187.84 to 188.14 |
| VREF | met3 | left | y 180.8 to 181.2 |
| PD | met3 | top | x 259.35 to 259.65 |
| GAP[2], GAP[1], GAP[0] | met3 | top | x 300.72 to 301.02, 298.88 to 299.18, 297.04 to 297.34 |
| IDLE | met3 | right | y 183.31 to 183.61 |
| BUSIDLE | met3 | right | y 187.39 to 187.69 |
| VDD | met4 | left | y 198.6 to 217.5, the end of the VDD strap along the top edge |
| VSS | met4 | bottom | x 0 to 167.63, y 0 to 8.9, the left part of the VSS strap along the bottom edge |

| View | File | Made by |
|---|---|---|
| GDS | build/layout/kird.gds | `make layout` (layout/kird.tcl) |
| LEF abstract, pins and obstructions | build/layout/kird.lef | `make views` (layout/kird_lef.tcl, Magic's `lef write -hide -pinonly`) |
| Extracted netlist | build/extracted/kird.spice | `signoff extract signoff/kird_macro.toml kird` (Magic, capacitance only) |
| SPICE subcircuit | spice/kird.spice, with the netlists in build/xschem and build/flow | `make netlists ctrl` |
| Verilog black box | views/kird.v | written by hand |
| xschem symbol | xschem/kird.sym | written by hand |

GDS, LEF and the extracted netlist are built, never committed. The LEF blocks the cell on every layer up to metal 4, and metal 5 over kird_ctrl's supply straps (x 267.1 to 306.6, y 178.2 to 193.4), so a router can cross the macro on metal 5 elsewhere.

views/kird.v declares every pin with its direction, and VDD and VSS only under USE_POWER_PINS, for a digital flow that places the macro as a black box (it elaborates in Icarus). It is not a model: it has no behaviour and no timing, IDLE and BUSIDLE stay undriven in a logic simulation, and there is no Liberty view. xschem/kird.sym is a primitive symbol that netlists as a call of the subcircuit kird with its ports in the order of spice/kird.spice (tests/cases/kird_sym_test.sch shows it), so the level above must include spice/kird.spice or the extracted netlist. xschem finds it when the project's xschem/ is on XSCHEM_USER_LIBRARY_PATH.

## Results

The table comes from the run `signoff run signoff/kird.toml` (its spec/table.md) that `make test` makes, which ended SIGNOFF PASS. Every transistor row simulates the extracted macro: Magic's extraction of the whole layout of kird (capacitance only), with the six blocks, the routed kird_ctrl and the wiring between them as drawn. The loads of IDLE and BUSIDLE in the benches, the kit's inv_4, are simulated on the kit's layout of the cell too. The column View reads "extracted macro" for those rows. Each row is judged at tt, ss_cold (ss, res high, 1.62 V, -40 C) and ff_hot (ff, res low, 1.98 V, 125 C) unless it names fewer corners, and the trip rows over 30 fixed-seed mismatch samples at both ends of the common-mode range. The noise rows take the bus-referred noise of the whole chain up to the decision stage's latch (benches/noise.spice), on copies of the three blocks of the chain, each on its own extraction, biased from the extracted macro. doc/datasheet.md gives the same figures as min, typical and max, with the plots.

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| Rising trip (IDLE releases), mean ± 3σ of 30 samples | ≥ 0.6 and ≤ 0.9 V | 0.7926 V | ss_cold vcm=3.0 | extracted macro | met |
| Falling trip (IDLE asserts), mean ± 3σ of 30 samples | ≥ 0.5 and ≤ 0.8 V | 0.6870 V | ss_cold vcm=3.0 | extracted macro | met |
| Hysteresis, mean ± 3σ of 30 samples | ≥ 50 and ≤ 200 mV | 97.07 mV | ss_cold vcm=2.0 | extracted macro | met |
| Bus-referred noise, 10 Hz to 1 MHz | ≤ 500 uV | 287.2 uV | ss_cold temp=125 | extracted macro | met |
| Bus-referred noise (stretch) | ≤ 300 uV | 287.2 uV | ss_cold temp=125 | extracted macro | met, stretch |
| Delay, 0 to 2 V step to IDLE release | ≤ 150 ns | 68.0 ns | ss_cold vcm=2.0 | extracted macro | met |
| Delay, 2 to 0 V step to IDLE assertion | ≤ 150 ns | 88.1 ns | ss_cold vcm=2.0 | extracted macro | met |
| Active supply current, with the bus-idle timer charging at GAP = 1 | ≤ 40 uA | 13.30 uA | tt | extracted macro | met |
| Power-down supply current, GAP = 1 | ≤ 1000 nA | 56.9 nA | ff_hot | extracted macro | met |
| Power-down supply current (stretch) | ≤ 200 nA | 56.9 nA | ff_hot | extracted macro | met, stretch |
| Wake-up to a valid IDLE, slowest of four releases | ≤ 5000 ns | 3665 ns | ss_cold vdd=1.62 | extracted macro | met |
| IDLE while powered down and waking, share of VDD | ≤ 10 % | 0.0129 % | ff_hot vdd=1.98 | extracted macro | met |
| Reference start-up from PD release, slowest of three releases | ≤ 2000 ns | 1235 ns | ss_cold | extracted macro | met |
| Input resistance of each line | ≥ 100 kOhm | 153.2 kOhm | ff_hot temp=-40 | extracted macro | met |
| Tap voltage with both lines at 5 V | ≤ 1.62 V | 1.022 V | ss_cold | extracted macro | met |
| CAN pattern errors, typical corner | ≤ 0 | 0 | tt, both rates, every common mode | extracted macro | met |
| CAN pattern errors, every corner | ≤ 0 | 0 | every corner, rate and common mode | extracted macro | met |
| CAN FD pattern errors, 2 and 5 Mbit/s (project row) | ≤ 0 | 0 | every corner, rate and common mode | extracted macro | met |
| Recessive width less its bit times, 2 Mbit/s, shortest and longest run (project rows) | ≥ -65 and ≤ 40 ns | -20.41 to -12.56 ns | ss_cold and ff_hot | extracted macro | met |
| The same, 5 Mbit/s (project rows) | ≥ -45 and ≤ 15 ns | -21.33 to -10.81 ns | ss_cold and ff_hot | extracted macro | met |
| BUSIDLE timeout, GAP = 1 (1 Mbit/s), in bit times, from an empty timer and after a one-bit dominant pulse (project row) | ≥ 6 and ≤ 13 | 7.03 to 11.72 | every corner, -40 and 125 C | extracted macro | met |
| The same, GAP = 2 (500 kbit/s) | ≥ 6 and ≤ 13 | 6.87 to 11.52 | as above | extracted macro | met |
| The same, GAP = 3 (250 kbit/s) | ≥ 6 and ≤ 13 | 6.72 to 11.37 | as above | extracted macro | met |
| The same, GAP = 4 (125 kbit/s) | ≥ 6 and ≤ 13 | 6.63 to 11.27 | as above | extracted macro | met |
| The same, GAP = 5 (83.33 kbit/s) | ≥ 6 and ≤ 13 | 6.62 to 11.20 | as above | extracted macro | met |
| BUSIDLE release after a dominant edge, every setting (project row) | ≤ 150 ns | 75.6 ns | ss_cold gap=1 temp=-40 | extracted macro | met |
| BUSIDLE assertions inside a stuffed frame with 5-bit recessive runs (project row) | ≤ 0 | 0 | every corner, 1 Mbit/s and 83.33 kbit/s | extracted macro | met |
| BUSIDLE assertions in the 20-bit gap after it (project row) | 1 | 1 | as above | extracted macro | met |
| BUSIDLE while powered down and waking, share of VDD (project row) | ≤ 10 % | 0.074 % | ff_hot vdd=1.98 | extracted macro | met |
| Phase margin of the timer's V-to-I loop, GAP = 1 and 5 | ≥ 60° | 63.5° | ff_hot gap=5 temp=-40 | extracted macro | met |
| First BUSIDLE after a wake-up, from IDLE rising, GAP = 1, in bit times (stretch, open) | ≤ 13 | 65.3 | ss_cold | extracted macro | missed, in signoff/pending |
| Model against transistors, rising trip | ≤ 20 mV | 0.0002 mV | tt | model | met |
| False-toggle rate (stretch) | printed only | 1.3e-44 per s | ff_hot | model | printed |
| Model's falling trip at Vcm 3.0 V (project row) | ≥ 0.5 and ≤ 0.8 V | 0.6507 to 0.6513 V | every corner | model | met |
| Logic bench failures | ≤ 0 | 0 | RTL and routed netlist | Icarus | met |
| Unknown outputs after reset | ≤ 0 | 0 | RTL and routed netlist | Icarus | met |
| Flow setup slack | ≥ 0 ns | 3.383 ns | slow corner, 5% derate | routed layout | met |
| Flow hold slack | ≥ 0 ns | 5.121 ns | fast corner, 5% derate | routed layout | met |
| Flow violations | ≤ 0 | 0 | routing DRC and antennas | routed layout | met |

The wake bench releases PD onto a recessive bus from the power-down of its operating point and after pulses of 1, 3 and 10 us from the awake state, and the start-up bench after the same three pulses. Each figure is the slowest of its releases, because kird_bias must start from whatever state a power-down leaves it in. While PD is high, en_n empties its diode node and the start-up's sense node, so every release starts the reference as a cold start does.

The supply and power-down rows are judged at one corner each, as the specification states them. Both benches were also run at all three corners with `signoff sim signoff/kird.toml supply powerdown --corner tt,ss_cold,ff_hot` (extracted macro):

| Corner | Active supply current, recessive (timer charging) / dominant / 1 Mbit/s pattern, GAP = 1 | Power-down supply current |
|---|---|---|
| tt | 13.30 / 11.32 / 12.54 uA | 0.36 nA |
| ss_cold | 9.38 / 8.05 / 8.86 uA | 0.26 nA |
| ff_hot | 20.34 / 17.10 / 19.40 uA | 56.9 nA |

The benches at the crossings of the corners (slow transistors with low resistors, fast transistors with high resistors), with the trips over mismatch, are in doc/crossings.md. They ran on the extracted blocks before the macro was drawn. On the extracted macro the delay bench and the gap and stability benches ran there, and the 1 Mbit/s timeout at the crossing with resistors and capacitor high led to the divider of 39 units.

gap_stability is the phase margin of kird_gap's V-to-I loop. An AC signal on VREF reaches vset, the amplifier's non-inverting input, and vr, the top of the timing resistor, is its inverting input, so the closed loop H = v(vr)/v(vset) equals T/(1 + T) and the loop gain T = H/(1 - H) is read without opening the loop. The figure is 180 degrees plus T's phase where |T| = 1, on the extracted macro with the bus dominant (benches/gap_stability.spice), at GAP = 1 and 5, where the mirror's gates load the loop most and least.

The first BUSIDLE after a wake-up comes late, because kird_gap's V-to-I loop starts from the mirror's gates at vdda and takes tens of microseconds to settle. The stretch row busidle_after_wake prints it (28.7 to 65.3 bit times at 1 Mbit/s) and signoff/pending holds it open. It is never early. The mismatch of GAP = 5 on kird_gap alone, 5.2% at 3σ against the plan's 3%, the block's size (80 x 142 um against 80 x 80 um) and CI's time are open there too.

## Model and logic

model/kird_model.py computes the trips, hysteresis, delays and noise from block parameters, and the command bench `model` (model/characterise.py) measures those parameters at each corner on each block alone, on the block's own extraction. It reads vref_sw and the vhys levels from the extracted macro, runs one whole-chain ramp of its own on the extracted macro and prints the model's rising trip against it. The planted fault extra_rt_canl_model (one extra Rt unit on CANL) moves the model's falling trip at 3.0 V of common mode to about 0.33 V, outside the specification's window. For the bus-idle timer the command measures the ramp of kird_gap's capacitor on the fastest setting, on the block's own extraction, and gives R·C = vset/ramp rate. The model's timeout is then R·C (vth/vset) (24/N) for a setting whose mirror groups add up to N units, in bit times of the selected rate, printed per setting (gap1_timeout_model_bits to gap5_timeout_model_bits) beside the block's own timeout on the fastest setting.

kird_ctrl (rtl/kird_ctrl.sv) goes through the kit's stock OpenROAD flow (flow/config.mk, sky130hd, a virtual clock with 5 ns left for the logic, no clock tree, slow and fast corners with a 5% derate), and spice/kird.spice simulates the routed netlist that write_cdl writes. Its pins are fixed by flow/kird_ctrl_pins.tcl where layout/kird.tcl wires them. Besides the power-down gating it decodes GAP into sel[4:0], a thermometer code that switches kird_gap's mirror groups (GAP = 1 sets all five, GAP = 5 only sel[4]), drives run = IDLE, and gives BUSIDLE = IDLE · expired · on, where on means GAP is 1 to 5. tests/ctrl_tb.sv checks every input combination, every GAP value with GAP changed while BUSIDLE is high, power-down while timing and a reset with unknown inputs, on the RTL and on the routed netlist. The planted fault busidle_ignores_on drops on from BUSIDLE, and the logic bench catches it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CANH, CANL | input | CAN bus lines, 1.0 to 4.0 V, 5 V tolerant, at least 100 kOhm each, powered or not |
| VREF | input | 1.2 V reference, about 3 uA while active |
| PD | input | power-down, active high, on VDD |
| GAP[2:0] | input | static, on VDD: 1 to 5 select the bus-idle timeout for 1 Mbit/s, 500, 250, 125 and 83.33 kbit/s; 0, 6 and 7 turn the timer off |
| IDLE | output | high while the bus is recessive; low while powered down and during wake-up |
| BUSIDLE | output | high once IDLE has been high for the selected timeout, 6 to 13 bit times; falls with IDLE; low while GAP is off, while powered down and during wake-up |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Getting started

Two commands set up a fresh machine. The first builds the leaf netlists, the control logic through the OpenROAD flow, the layouts of the blocks and of the macro and the macro's LEF, and runs the 20-bit CAN pattern at the typical corner at every data rate (83.33 kbit/s to 5 Mbit/s) and common mode, printing its bit errors and recessive widths:

    make demo

The second runs the unit tests and then the whole sign-off on every configuration in signoff/:

    make test

Both make a Python virtual environment in build/venv and install requirements.txt into it, so any python3 from 3.11 on with its venv module will do, a distribution's own included, and nothing is installed into it. Every Python step of the build, the tests and signoff's scripts runs from build/venv/bin, which the Makefile puts first on PATH.

CI runs `.ci/run`, which installs what the project uses (python3-venv too, where venv or ensurepip is missing), runs `make test` and prints signoff/pending and its own time. `make test` starts every configuration's `signoff run` at once beside the unit tests and prints their outputs in turn once all have ended. Two longer jobs stay outside CI: `make crossings` runs the benches at the crossings of the corners (doc/crossings.md), and `make datasheet` redraws the datasheet's plots from their own `signoff sim` runs in about 13 minutes.

## Tools

The project needs ngspice, xschem, Yosys, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts in FLOW_HOME, and the SKY130 PDK under PDK_ROOT, Python 3.11 or later with its venv module (the Makefile installs requirements.txt into build/venv), and `signoff`, the sign-off command installed on the machine. The layout pictures need a Python with the klayout module (PYTHON_EXE). `signoff run signoff/kird.toml` builds nothing itself: it runs the project's benches at the typical, slow-cold and fast-hot corners, with a fixed-seed mismatch run for the trip rows, and holds each figure to the specification's limits in signoff/kird.limits.toml. For a drawn block (signoff/kird_att.toml, kird_bias.toml, kird_pre.toml, kird_dec.toml, kird_pwr.toml, kird_gap.toml) and for the whole macro (signoff/kird_macro.toml) it also runs DRC and LVS and extracts the netlist that the benches simulate, and for the macro it checks the LEF against the layout. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: kird_att, kird_bias, kird_pre, kird_dec, kird_pwr, kird_gap; kird.sym, the macro's symbol |
| layout/ | Magic scripts that draw the six analog blocks and assemble the macro (kird.tcl), draw.tcl, the drawing procedures that they share, and kird_lef.tcl, which writes the macro's LEF |
| spice/ | kird.spice, the top level |
| views/ | kird.v, the macro's Verilog black box |
| rtl/ | kird_ctrl, the power-down gating and the GAP decode, in SystemVerilog |
| flow/ | kird_ctrl's configuration, constraints and fixed pins for the stock OpenROAD flow, the script that writes its routed netlist as SPICE, and its timing check with the script that reads it |
| model/ | the Python model and its characterisation command |
| scripts/ | the datasheet plots and the layout pictures |
| benches/ | ngspice testbenches, benches/measure.py for the pattern's bit errors and recessive widths, BUSIDLE's assertions over a frame and the start-up figure, and benches/crossings/ for `make crossings` |
| signoff/ | sign-off configurations of the macro and of each drawn block, the locked limits and the list of open items |
| doc/ | datasheet with its plots, design review table, design notes, runs at the crossings and the layout pictures |
| tests/ | known-answer tests of the benches' measurements on a stand-in macro, of the model, of the flow's figures, of the plot readers and of the macro's views; tests/ctrl_tb.sv, the logic's testbench, with ctrl_bench.sh, which runs it; tests/faults/ holds the planted faults |

## Design documents

doc/design_review.rst holds the findings of the plan's review and the row or run that covers each one. doc/design_notes.md records each design failure met on the way, with its cause and fix.
