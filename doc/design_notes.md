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

The plan asked for a gain of 10 to 20. The lvt pair runs in moderate inversion (gm/Id about 18 per volt), so the gain is roughly gm/Id times the load drop, and the drains run out of headroom at ff and 125 C, where the lvt threshold is lowest. Ten load units gave 7.8 at tt but 4.9 at ff, 125 C, 1.62 V with res high. With the pair's n-well on its sources the gain at ff, 125 C fell to 2.7, so the well is on vdda, where the body effect keeps the drains in saturation. The cell keeps 9 load units and a gain of 7.2. The decision stage's offset (4.1 mV sigma at its input) then adds about 3.2 mV sigma at the bus, and the chain's total stays near 12 mV sigma.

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

The timer's charging current follows UT/R and varies 2.1 : 1 over corners, the MIM capacitor adds 1.25 : 1 and the supply-proportional threshold adds more. With the capacitor sized to keep 1.5 us at ff, 125 C, ss at -40 C and 1.62 V reaches 3.96 us, above the plan's 3.6 us. The wake-up row (5 us) still holds with about 1 us to spare. A comparator against a mirrored current in a res_high_po resistor would track C R and narrow the spread to about 1.5 : 1, at the cost of area and current.

## Control logic: en_n left as a wire

ABC turned en_n = pd into an assign, which would leave en_n undriven by any cell and put two ports on one SPICE node. The synthesis script inserts a sky130_fd_sc_hd__buf_4 on en_n (it drives the header gate), and the SPICE generator refuses an assign between two ports.

## Start-up fault: the hot corner starts by itself

With the start-up device's gate tied to vss (the planted fault startup_tied_off), the whole macro still started its reference on the slow supply ramp at ff and 125 C, where junction leakage into the loop is large enough to lift it out of the zero state. At tt and at ss, -40 C the reference stayed dead and bias_start printed no figure, so the fault is caught there (run `signoff run signoff/kird.toml`, check faults). The self-start at the hot corner does no harm to the design, but it means the start-up circuit is only exercised at the cooler corners.
