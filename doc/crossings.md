# Runs at the crossings

The sign-off corners pair slow transistors with high resistors and the cold end, and fast transistors with low resistors and the hot end. The specification's ranges also allow the crossings, where the passives sit at the other extreme from the transistors:

| Crossing | Transistors | Resistors and capacitors | Temperature | Supply |
|---|---|---|---|---|
| ss_reslow | ss | low | -40 C | 1.98 V |
| ff_reshigh | ff | high | 125 C | 1.62 V |

ss_reslow is where the VREF switch is weakest against the attenuator, and ff_reshigh is where the preamplifier's drains have the least headroom. The corners are defined in benches/crossings/corners.toml, which small configurations in the same folder add to the macro's and to each drawn block's own. `make crossings` runs every bench there once, outside CI. The figures below come from one such run, with kird_att, kird_pre and kird_dec on their extracted netlists, kird_bias and kird_pwr on their schematics, and kird_ctrl as the routed netlist of the OpenROAD flow. The trip bench ran over the 30 fixed-seed mismatch samples of the trip rows at both ends of the common-mode range, and every other bench without mismatch.

## Trips over mismatch

Mean and σ of the 30 samples, and mean ± 3σ, which is what the trip rows judge:

| Crossing, Vcm | Rising trip: mean, σ, ± 3σ | Falling trip: mean, σ, ± 3σ | Hysteresis: mean, σ, ± 3σ |
|---|---|---|---|
| ss_reslow, 2.0 V | 0.7572 V, 10.0 mV, 0.7271 to 0.7873 V | 0.6507 V, 10.9 mV, 0.6182 to 0.6833 V | 106.4 mV, 2.5 mV, 98.9 to 114.0 mV |
| ss_reslow, 3.0 V | 0.7576 V, 10.5 mV, 0.7260 to 0.7893 V | 0.6509 V, 11.5 mV, 0.6165 to 0.6853 V | 106.7 mV, 2.6 mV, 99.0 to 114.3 mV |
| ff_reshigh, 2.0 V | 0.7575 V, 9.8 mV, 0.7281 to 0.7870 V | 0.6508 V, 10.7 mV, 0.6186 to 0.6830 V | 106.7 mV, 2.9 mV, 98.0 to 115.5 mV |
| ff_reshigh, 3.0 V | 0.7575 V, 10.4 mV, 0.7264 to 0.7887 V | 0.6514 V, 11.2 mV, 0.6179 to 0.6850 V | 106.1 mV, 2.4 mV, 98.8 to 113.4 mV |
| Limit | 0.6 to 0.9 V | 0.5 to 0.8 V | 50 to 200 mV |

At 3σ both trips stay more than 110 mV inside their limits, and the hysteresis stays 48 mV above its lower limit. The σ of about 11 mV is inside the 13 mV of the trip budget, and the sign-off corners give the same (10.5 mV for the rising trip at ss_cold and 3.0 V).

## Other benches

| Bench | Figure | ss_reslow | ff_reshigh | Limit |
|---|---|---|---|---|
| delay, Vcm 2.0 / 3.0 V | dom_ns | 48.0 / 48.0 ns | 50.1 / 52.1 ns | 150 ns |
| | rec_ns | 60.1 / 61.9 ns | 70.1 / 72.1 ns | 150 ns |
| noise, -40 / 125 C | noise_uv | 188 / 252 uV | 222 / 294 uV | 500 uV (stretch 300) |
| wake, 1.62 / 1.98 V | wake_ns | 2287 / 2251 ns | 2346 / 2508 ns | 5000 ns |
| | idle_low_pct (highest) | 0.0009 % | 0.0024 % | 10 % |
| startup | start_ns | 531 ns | 681 ns | 2000 ns |
| pattern, both rates, every common mode | errors | 0 | 0 | 0 |
| bus, -40 / 125 C | rin_kohm (lowest) | 149.9 / 163.6 kOhm | 204.6 / 223.3 kOhm | at least 100 kOhm |
| | tap_max_v | 1.022 V | 1.022 V | 1.62 V |
| powerdown | ipd_na | 0.17 nA | 13.9 nA | 1000 nA |
| supply | idd_ua (highest) | 11.8 uA | 13.1 uA | 40 uA |
| att (kird_att alone, over mismatch) | fall_v, mean ± 3σ | 0.6396 to 0.6621 V | 0.6454 to 0.6621 V | 0.635 to 0.675 V |
| pre (kird_pre alone) | gain | 6.82 | 6.87 | at least 5 |
| dec (kird_dec alone) | hyst_mv | 3.68 mV | 1.02 mV | 1 to 6 mV |

Nothing failed at the crossings, so no block was changed for them and no row was added. Two figures sit close to their bars at ff_reshigh. The noise reads 294 uV at 125 C against the stretch row's 300 uV, at high resistors and high temperature, where the attenuator's thermal noise is highest. The decision stage's own hysteresis falls to 1.02 mV against the block row's 1 mV. It comes from a cross-coupled pair only 5% wider than the diode loads, and it is lowest with fast transistors at 125 C. The macro's 100 mV of hysteresis is the resistor ratio's and does not depend on it. The lowest input resistance, 150 kOhm, sits at low resistors and -40 C, as the architecture expects.

## The drawn reference and power blocks, and the CAN FD rates

Once kird_bias and kird_pwr were drawn, their own benches and the macro's start-up, wake and pattern benches ran once more at both crossings, with all five blocks on their extracted netlists (`signoff sim benches/crossings/kird_bias.toml bias`, `benches/crossings/kird_pwr.toml pwr` and `benches/crossings/kird.toml startup wake pattern`, each with `--corner ss_reslow,ff_reshigh`). The bias bench ran over its row's 30 samples, and the others without mismatch.

| Bench | Figure | ss_reslow | ff_reshigh | Limit |
|---|---|---|---|---|
| bias (kird_bias alone, over mismatch) | iu_ua, mean ± 3σ | 0.419 to 0.562 uA | 0.479 to 0.592 uA | 0.25 to 0.9 uA |
| pwr (kird_pwr alone), 1.62 / 1.98 V | done_ns | 2294 / 2276 ns | 2327 / 2470 ns | 1500 to 3600 ns |
| startup | start_ns | 276 ns | 559 ns | 2000 ns |
| wake, 1.62 / 1.98 V | wake_ns | 2403 / 2314 ns | 2334 / 2495 ns | 5000 ns |
| pattern, 83.33 kbit/s to 5 Mbit/s, every common mode | errors | 0 | 0 | 0 |
| pattern, 2 Mbit/s | recessive widths less bit times | -13.4 to -12.1 ns | -21.6 to -17.8 ns | -65 to 40 ns |
| pattern, 5 Mbit/s | recessive widths less bit times | -14.2 to -10.7 ns | -22.7 to -15.6 ns | -45 to 15 ns |

Nothing failed here either. The timer's delay varies less at the crossings than at the sign-off corners, because there the resistor corner and the temperature move its charging current, which follows UT/R, in opposite directions. The start-up is slowest at ss_cold (1864 ns, a sign-off corner), not at a crossing.

## Wake-up and start-up after every release

kird_bias now resets ng and sense while PD is high, and the wake and start-up benches release PD after pulses of 1, 3 and 10 us from the awake state as well as from the operating point (the wake bench only). Each figure below is the worst of those releases. The crossings come from `signoff sim benches/crossings/kird.toml startup wake powerdown`, `benches/crossings/kird_bias.toml bias` and `benches/crossings/kird_pwr.toml pwr`, each with `--corner ss_reslow,ff_reshigh`, with all five blocks extracted. The bias bench ran over its row's 30 samples, the others without mismatch.

| Bench | Figure | ss_reslow | ff_reshigh | Limit |
|---|---|---|---|---|
| startup | start_ns | 475 ns | 561 ns | 2000 ns |
| wake, 1.62 / 1.98 V | wake_ns | 2374 / 2299 ns | 2313 / 2485 ns | 5000 ns |
| | idle_low_pct (highest) | 0.0012 % | 0.0069 % | 10 % |
| powerdown | ipd_na | 0.18 nA | 14.4 nA | 1000 nA |
| bias (kird_bias alone, over mismatch) | iu_ua, mean ± 3σ | 0.436 to 0.548 uA | 0.493 to 0.582 uA | 0.25 to 0.9 uA |
| pwr (kird_pwr alone), 1.62 / 1.98 V | done_ns | 2291 / 2274 ns | 2304 / 2461 ns | 1500 to 3600 ns |

The same two benches then ran over 30 fixed-seed mismatch samples at the sign-off corners where they are slowest and fastest, each at its own supply (`signoff sim signoff/kird.toml startup wake --corner ss_cold,ff_hot --samples 30`):

| Figure | ss_cold (1.62 V): range, mean, σ, mean + 3σ | ff_hot (1.98 V): range, mean, σ, mean + 3σ | Limit |
|---|---|---|---|
| wake_ns | 3287 to 3798 ns, 3541 ns, 117 ns, 3891 ns | 1502 to 1664 ns, 1578 ns, 36 ns, 1685 ns | 5000 ns |
| start_ns | 595 to 775 ns, 708 ns, 43 ns, 837 ns | 416 to 532 ns, 465 ns, 27 ns, 544 ns | 2000 ns |

Nothing failed. The release from the operating point was the slowest wake-up in all 30 samples at ss_cold and in 28 at ff_hot, where the release after 10 us was slower by at most 4 ns in the other two. IDLE rose exactly once after each release in every run, read on the 50 ns grid of wake.dat. The start-up's margin to its limit at ss_cold went from about 4% before the reset to more than 60% at mean + 3σ.

## The drawn macro

The macro's own row, the slower of the two delays of the delay bench, ran on the extracted macro at both crossings (`signoff sim benches/crossings/kird_macro.toml delay --corner ss_reslow,ff_reshigh`):

| Bench | Figure | ss_reslow | ff_reshigh | Limit |
|---|---|---|---|---|
| delay, Vcm 2.0 / 3.0 V | dom_ns | 50.0 / 50.0 ns | 51.8 / 53.8 ns | 150 ns |
| | rec_ns | 62.1 / 63.9 ns | 72.1 / 74.1 ns | 150 ns |
| | delay_ns, the row's figure | 63.9 ns | 74.1 ns | 150 ns |

Both corners met the row. The other benches above ran on the extracted blocks, before the macro was drawn, and were not run again on the extracted macro at the crossings.

## Bus idle

kird_gap's own bench ran at both crossings on the extracted block, without mismatch (`signoff sim benches/crossings/kird_gap.toml gap --corner ss_reslow,ff_reshigh --samples 0`), and the macro's gap and stability benches on the extracted macro at GAP = 1, at -40 and 125 C (`signoff sim benches/crossings/kird.toml gap stability --corner ss_reslow,ff_reshigh --at gap=1`). The first run found a miss:

| Bench | Figure | ss_reslow | ff_reshigh | Limit |
|---|---|---|---|---|
| gap (kird_gap alone, GAP = 1), first divider | timeout_us | 6.87 us | 12.96 us | 6 to 13 us |
| gap (macro, GAP = 1), first divider, -40 / 125 C | timeout_bits, both runs of each | 6.90 to 6.94 / 7.38 to 7.41 | 12.13 / 13.03 to 13.05 | 6 to 13 |
| gap (macro, GAP = 1), divider of 39 units, -40 / 125 C | timeout_bits, both runs of each | 6.64 to 6.67 / 7.08 to 7.11 | 11.68 / 12.53 to 12.55 | 6 to 13 |
| | release_ns | 45.3 / 45.4 ns | 68.7 / 58.0 ns | 150 ns |
| stability (macro, GAP = 1), first divider, -40 / 125 C | pm_deg | 69.8 / 72.6 | 69.0 / 69.8 | at least 60 |

At ff_reshigh and 125 C the resistors and the capacitor sit at their high ends with the hot end, the worst pair of the R·C spread, and the fast devices at 1.62 V add about a tenth of nominal in the loop and the comparator. The 1 Mbit/s timeout read 13.05 bit times there. Two more units at the bottom of kird_gap's divider raise vset from 14/37 to 16/39 of vref_sw and vth from 20/37 to 22/39, which takes every timeout down by about 4%, and the crossing then reads 12.55. The low end moved with it, to 6.62 bit times at ff_hot and -40 C on GAP = 5 (`signoff sim signoff/kird.toml gap --corner ff_hot --at gap=1,3,5 --at temp=-40`). The stability bench ran with the first divider only, and the other settings and the frame and wake benches did not run at the crossings.
