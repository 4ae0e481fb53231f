# Runs at the crossings

The sign-off corners pair slow transistors with high resistors and the cold end, and fast transistors with low resistors and the hot end. The specification's ranges also allow the crossings, where the passives sit at the other extreme from the transistors. Each bench was run once at two of them, outside CI, on the schematic netlists:

| Crossing | Transistors | Resistors and capacitors | Temperature | Supply |
|---|---|---|---|---|
| ss_reslow | ss | low | -40 C | 1.98 V |
| ff_reshigh | ff | high | 125 C | 1.62 V |

ss_reslow is where the VREF switch is weakest against the attenuator, and ff_reshigh is where the preamplifier's drains have the least headroom. The runs reused the decks that `signoff sim signoff/kird.toml BENCH --corner tt` wrote, with the kit's model sections swapped for the crossing's and the temperature and supply set as above, with no mismatch. Pattern runs used 1 Mbit/s at 2.5 V of common mode, and the start-up and pattern figures came from benches/measure.py.

| Bench | Figure | ss_reslow | ff_reshigh | Limit |
|---|---|---|---|---|
| trip, Vcm 2.0 / 3.0 V | rise_v | 0.7556 / 0.7559 V | 0.7561 / 0.7561 V | 0.6 to 0.9 V |
| | fall_v | 0.6516 / 0.6518 V | 0.6517 / 0.6520 V | 0.5 to 0.8 V |
| | hyst_mv | 104.0 / 104.1 mV | 104.4 / 104.1 mV | 50 to 200 mV |
| delay, Vcm 2.0 / 3.0 V | dom_ns | 36.0 / 36.0 ns | 39.9 / 42.1 ns | 150 ns |
| | rec_ns | 48.2 / 48.2 ns | 54.2 / 58.2 ns | 150 ns |
| noise | noise_uv | 201 uV | 290 uV | 500 uV |
| wake | wake_ns | 2097 ns | 2131 ns | 5000 ns |
| | idle_low_pct | 0.0009 % | 0.002 % | 10 % |
| startup | start_ns | 385 ns | 240 ns | 2000 ns |
| pattern | errors | 0 | 0 | 0 |
| bus | rin_kohm (lowest) | 149.9 kOhm | 223.3 kOhm | at least 100 kOhm |
| | tap_max_v | 1.022 V | 1.022 V | 1.62 V |
| powerdown | ipd_na | 0.07 nA | 5.4 nA | 1000 nA |
| supply | idd_ua (highest) | 9.19 uA | 10.49 uA | 40 uA |

Nothing failed at the crossings, so no block was changed and no row was added. The lowest input resistance, 150 kOhm, sits at res low and -40 C, as the architecture expects. Mismatch was not run at the crossings.
