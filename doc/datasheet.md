# KIRD: CAN bus idle detector for SKY130

KIRD is a hard macro for the SKY130 process that raises IDLE while a CAN bus is recessive. A bus-powered sensor node can use IDLE to harvest energy from the bus only while the bus is idle. IDLE asserts when the bus differential falls below about 0.65 V and releases when it rises above about 0.76 V. Both trips are ratios of identical res_high_po resistors times the 1.2 V reference on VREF, so the window needs no trim and holds inside the receiver limits of ISO 11898 (0.5 to 0.9 V) over process, supply, temperature and mismatch. The macro draws 12 uA at the typical corner and at most about 22 nA when powered down.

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

The attenuator (kird_att) scales both lines by α = 0.178 and subtracts the trip offset as a current from vref_sw through Ri1 on the CANL side. The preamplifier (kird_pre) is a pfet_01v8_lvt pair with resistor loads and a gain of about 7, and the decision stage (kird_dec) is a latch with its own small hysteresis. The decision stage switches Ri2 between vref_sw and ground, which sets the 100 mV hysteresis by a resistor ratio as well. kird_pwr holds the header, the VREF switch and the wake timer, and kird_ctrl gates IDLE with PD and with the timer's done.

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
| Data rate | 83.33 | | 1000 | kbit/s |
| IDLE load | | one sky130_fd_sc_hd__inv_4 and 50 fF | | |

PD should come from standard cells on VDD. The benches drive it through 1 kOhm with 5 ns edges.

## Electrical characteristics

The figures come from the sign-off run `signoff run signoff/kird.toml`, which passed. Each row is judged at three corners: tt (1.8 V, 27 C), ss_cold (ss, resistors and capacitors high, 1.62 V, -40 C) and ff_hot (ff, resistors and capacitors low, 1.98 V, 125 C). Min and max are the extremes over those corners and the conditions in the second column, and typ is the tt figure. The trip rows are mean ± 3σ of 30 fixed-seed mismatch samples at 2.0 and 3.0 V of common mode, and their typ is the tt mean at 2.0 V (`signoff sim signoff/kird.toml trip --corner tt`). The view "extracted core" means that kird_att, kird_pre and kird_dec are simulated on their extracted layouts (Magic, capacitance only), while kird_bias, kird_pwr, the kit cells of kird_ctrl and the wiring between the blocks stay schematic. signoff labels these rows "on the schematic" because two blocks stay schematic.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | View |
|---|---|---|---|---|---|---|---|
| Rising trip, IDLE releases | mean ± 3σ, Vcm 2.0 and 3.0 V | 0.726 | 0.758 | 0.790 | 0.6 to 0.9 | V | extracted core |
| Falling trip, IDLE asserts | mean ± 3σ, Vcm 2.0 and 3.0 V | 0.616 | 0.651 | 0.685 | 0.5 to 0.8 | V | extracted core |
| Hysteresis | mean ± 3σ, Vcm 2.0 and 3.0 V | 98.1 | 107 | 116.2 | 50 to 200 | mV | extracted core |
| Bus-referred noise, 10 Hz to 1 MHz | at -40 and 125 C | 191.6 | 272.5 (125 C) | 287.2 | 500 (stretch 300) | uV rms | extracted core |
| Delay, 0 to 2 V step to IDLE release | 60 Ohm, 20 ns edges, Vcm 2.0 and 3.0 V | 38.0 | 50.0 | 66.0 | 150 | ns | extracted core |
| Delay, 2 to 0 V step to IDLE assertion | as above | 52.1 | 68.1 | 86.1 | 150 | ns | extracted core |
| Active supply current | highest of recessive, dominant and the 1 Mbit/s pattern | 8.29 | 12.00 | 18.57 | 40 at tt | uA | extracted core |
| Power-down supply current | bus recessive or dominant | 0.08 | 0.12 | 21.5 | 1000 at ff_hot (stretch 200) | nA | extracted core |
| Wake-up, PD release to a valid IDLE | recessive bus, VDD 1.62 and 1.98 V | 1521 | 2436 | 3545 | 5000 | ns | extracted core |
| IDLE while powered down or waking | share of VDD, VDD 1.62 and 1.98 V | 0 | 0.005 | 0.010 | 10 | % | extracted core |
| Reference start-up from PD release | after a 100 us VDD ramp | 118 | 306 | 854 | 2000 | ns | extracted core |
| Input resistance of each line | powered or down, -40 and 125 C | 153.2 | 177.7 | 224.5 | at least 100 | kOhm | extracted core |
| Tap voltage, both lines at 5 V | | 0.888 | 1.022 | 1.022 | 1.62 | V | extracted core |
| Bit errors over the 20-bit CAN pattern | 83.33 kbit/s and 1 Mbit/s, Vcm 2.0, 2.5, 3.0 V | 0 | 0 | 0 | 0 | | extracted core |
| Model against transistors, rising trip | Vcm 2.5 V | 0.00001 | 0.0001 | 0.0005 | 20 | mV | model |
| False IDLE releases on an idle bus | 50 mV rms in 1 MHz | 9.5e-45 | 1.0e-44 | 1.2e-44 | printed | 1/s | model |
| Model falling trip | Vcm 3.0 V | 0.6508 | 0.6510 | 0.6514 | 0.5 to 0.8 | V | model |
| Logic testbench failures and unknown outputs after reset | RTL and routed netlist | 0 | 0 | 0 | 0 | | RTL, routed netlist |
| Setup slack of the routed logic | slow and fast, 5% derate | | | 3.849 (worst) | at least 0 | ns | routed layout |
| Hold slack of the routed logic | slow and fast, 5% derate | | | 5.115 (worst) | at least 0 | ns | routed layout |
| Routing DRC and antenna violations of the logic | | 0 | 0 | 0 | 0 | | routed layout |

The supply and power-down rows are judged at one corner each, tt and ff_hot, as the specification states them. Their other corners come from `signoff sim signoff/kird.toml supply powerdown --corner tt,ss_cold,ff_hot`:

| Corner | Recessive / dominant / 1 Mbit/s pattern | Power-down |
|---|---|---|
| tt | 12.00 / 10.00 / 11.13 uA | 0.12 nA |
| ss_cold | 8.29 / 6.94 / 7.71 uA | 0.08 nA |
| ff_hot | 18.57 / 15.34 / 17.22 uA | 21.5 nA |

Mismatch was run for the trip rows only. The delay, noise and supply figures are for the nominal devices of each corner. Every bench also ran at the two crossings of the corners (slow transistors with low resistors at -40 C and 1.98 V, fast transistors with high resistors at 125 C and 1.62 V) and met every row there, with the noise at 294 uV as the closest figure (doc/crossings.md, `make crossings`).

## Typical curves

The plots are written by scripts/datasheet_plots.py (`make datasheet`) from its own `signoff sim` runs on the extracted core, and each names its run in its caption.

![IDLE against the bus differential](datasheet_trip.png)

IDLE against a slow ramp of the bus differential at tt and 2.5 V of common mode. The ramp runs at 2 mV/us, so each trip reads a fraction of a millivolt late in the ramp's direction.

![Both delay edges](datasheet_delay.png)

The small ringing after each IDLE edge comes from ngspice's trapezoidal integration. The same tt run at 3.0 V of common mode with Gear integration (`.option method=gear`) shows none, and its delays move by less than 0.5 ns (50.3 and 67.6 ns).

![Bus-referred noise density](datasheet_noise.png)

The noise is flicker-dominated below about 10 kHz, mostly from the decision stage's NMOS loads, and flattens at about 0.27 uV/√Hz. The model puts most of the flat part in the attenuator's resistors and the preamplifier's input pair.

![Wake-up from PD release](datasheet_wake.png)

![Trips over mismatch](datasheet_mismatch.png)

At tt the trips have a σ of 10 to 11 mV at the bus, and the hysteresis a σ of under 3 mV.

## Python model

model/kird_model.py predicts the trips, the hysteresis, both delays and the noise from block parameters, and model/characterise.py measures those parameters at each sign-off corner on the same extracted blocks. The blocks are biased by the real kird_bias and kird_pwr, with the routed kird_ctrl giving the enables and driving the IDLE load. The attenuator's ratios come from operating points of kird_att, vref_sw and the vhys levels from the biased macro, the preamplifier's gain, offset, bandwidth and input capacitance from its own runs loaded by kird_dec, and the decision stage's thresholds and delays from its own runs. Each block's noise comes from .noise. The model's rising trip is checked against one whole-chain ramp in the same command.

| Model figure (Vcm 2.5 V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rising trip | 0.7568 V | 0.7571 V | 0.7562 V |
| Falling trip | 0.6510 V | 0.6508 V | 0.6514 V |
| Hysteresis | 105.9 mV | 106.3 mV | 104.8 mV |
| Delay to IDLE release / assertion | 49.9 / 66.0 ns | 66.3 / 84.8 ns | 40.1 / 53.9 ns |
| Bus-referred noise at the corner's temperature | 233 uV | 216 uV | 255 uV |
| Preamplifier gain | 6.90 | 6.33 | 7.29 |

The model meets its rising trip to within a millivolt because its decision-stage thresholds are taken on ramps at the rate that the chain's own ramp gives them. On an idle bus with 50 mV rms of Gaussian noise in 1 MHz the rising trip lies 15 σ away, and Rice's formula gives about 1e-44 false releases per second.

## Layout

kird_att, kird_pre and kird_dec are drawn by the Magic scripts in layout/. kird_bias, kird_pwr and kird_ctrl have no layout in the macro yet. kird_ctrl goes through the stock OpenROAD flow on its own (a 50 x 50 um die), and the macro simulates its routed netlist.

| Block | Size | Own row, worst (extracted) |
|---|---|---|
| kird_att | 287 x 89 um | falling trip of the attenuator alone, 0.6398 V (0.635 to 0.675) |
| kird_pre | 121 x 22 um | gain 5.58 (at least 5) |
| kird_dec | 34 x 19 um | hysteresis 1.39 mV (1 to 6) |

![kird_att](kird_att_layout.png)

![kird_pre](kird_pre_layout.png)

![kird_dec](kird_dec_layout.png)
