#!/usr/bin/env python3
"""Characterise KIRD's blocks at one sign-off corner, run the model, and check it against the whole chain."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kird_model as model  # noqa: E402
import waveform  # noqa: E402
import ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# the routed logic, as spice/kird.spice includes it
CTRL_NETLIST = ROOT / "build/flow/kird_ctrl.spice"

# Trips are given at the recessive level of a CAN bus, and also at the top of the common-mode
# range, where unequal attenuation on the two sides turns the most common mode into differential.
BUS_COMMON_MODE = 2.5
HIGH_COMMON_MODE = 3.0

# nominal ratios, only to place sweeps and linearisation points
RT, RI1, RI2 = 6, 11, 72

# GAP as in the macro's benches: the bus-idle timer runs at its fastest setting
GAP_SETTING = 1

PERTURBATION = 0.01
RAMP_RATE = 2e3          # V/s at the bus, as in the trip bench
CHAIN_SPAN = 0.1         # V each side of the model's rising trip


class Corner:
    def __init__(self, environment):
        try:
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vref = float(environment["SIGNOFF_VREF"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            pdk_root = Path(environment["PDK_ROOT"])
        except (KeyError, ValueError) as error:
            raise SystemExit(f"model: the sign-off environment is incomplete ({error})")
        # the kit's standard cells, with the decap and fill cells that a routed netlist may hold
        library = pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/spice"
        self.cells = sorted(library.glob("*.spice"))
        for path in (self.header, self.netlist, library / "sky130_fd_sc_hd.spice", CTRL_NETLIST):
            if not path.is_file():
                raise SystemExit(f"model: {path} is missing")
        # The runs of the whole chain take the extracted macro, the blocks alone their own extractions
        if not re.search(r"^\.subckt\s+kird\s", self.netlist.read_text(), re.IGNORECASE | re.MULTILINE):
            raise SystemExit(f"model: {self.netlist} holds no extracted kird; list kird in the bench's cells")

    def includes(self):
        return "".join(f".include {path}\n" for path in [self.header, self.netlist] + self.cells)


def preamble(corner, title):
    """Models, cells and the extracted macro on its bus, driven by the deck's vdrive."""
    return f"""{title}
{corner.includes()}.include {ROOT / 'benches/rig.spice'}
.include {ROOT / 'benches/bus_drive.spice'}
.param vcm={BUS_COMMON_MODE} gap={GAP_SETTING}
vvdd vdd 0 {{vdd}}
vpd pd_drive 0 0
"""


def write_deck(corner, name, text):
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    return path


def simulate(corner, name, text):
    return ngspice.run(write_deck(corner, name, text))


# Attenuator and reference

def linearisation_points(vref):
    """(label, vcm, bus differential, vhys) of each trip that the attenuator is linearised about."""
    fall, rise, _ = model.ideal_trips(vref, RT, RI1, RI2)
    points = []
    for label, vcm in (("bus", BUS_COMMON_MODE), ("high", HIGH_COMMON_MODE)):
        points.append((f"{label}_rise", vcm, rise, vref))
        points.append((f"{label}_fall", vcm, fall, 0.0))
    return points


def source_levels(vcm, differential, vref, vhys):
    return {"vah": vcm + differential / 2, "val": vcm - differential / 2, "varef": vref, "vahys": vhys}


def characterise_static(corner):
    """vref_sw and the vhys levels from .op of the biased macro, and the attenuator's coefficients
    from .op of the extracted kird_att alone, one source moved at a time about each trip."""
    points = linearisation_points(corner.vref)
    lines = [preamble(corner, "KIRD model: reference levels and attenuator ratios"),
             "vdrive drive 0 dc 0",
             "",
             "* attenuator alone, its lines through the bus's 60 ohm, its far ends on sources",
             "vah alone_h_drive 0 dc 0",
             "val alone_l_drive 0 dc 0",
             "rah alone_h_drive alone_canh 60",
             "ral alone_l_drive alone_canl 60",
             "varef alone_vref 0 dc 0",
             "vahys alone_vhys 0 dc 0",
             "itaph 0 alone_taph dc 0",
             "itapl 0 alone_tapl dc 0",
             "xatt_alone alone_canh alone_canl alone_vref alone_vhys alone_taph alone_tapl 0 kird_att",
             "",
             ".control",
             "set numdgt=10",
             "",
             "* macro recessive, then dominant",
             "op",
             "let vref_sw = v(xkird.vref_sw)",
             "let vhys_high = v(xkird.vhys)",
             "let idle_recessive = v(idle)",
             "let vdda = v(xkird.vdda)",
             "let vbp = v(xkird.vbp)",
             "print vref_sw", "print vhys_high", "print idle_recessive", "print vdda", "print vbp",
             "alter vdrive dc=2",
             "op",
             "let vhys_low = v(xkird.vhys)",
             "let idle_dominant = v(idle)",
             "print vhys_low", "print idle_dominant"]
    names = ["vref_sw", "vhys_high", "idle_recessive", "vdda", "vbp", "vhys_low", "idle_dominant"]

    # attenuator about each trip
    for label, vcm, vd, vhys in points:
        base = source_levels(vcm, vd, corner.vref, vhys)
        for source in [None] + list(base):
            values = dict(base)
            if source:
                values[source] += PERTURBATION
            case = f"{label}_{source or 'base'}"
            lines += [f"alter {name} dc={value:.6f}" for name, value in values.items()]
            lines += ["op", f"let {case} = v(alone_taph) - v(alone_tapl)", f"print {case}"]
            names.append(case)

    # tap resistance: 1 uA into each tap at the first point
    label, vcm, vd, vhys = points[0]
    base = source_levels(vcm, vd, corner.vref, vhys)
    lines += [f"alter {name} dc={value:.6f}" for name, value in base.items()]
    lines += ["op", "let taph_zero = v(alone_taph)", "let tapl_zero = v(alone_tapl)",
              "print taph_zero", "print tapl_zero"]
    names += ["taph_zero", "tapl_zero"]
    for tap in ("taph", "tapl"):
        lines += [f"alter i{tap} dc=1e-6", "op", f"let {tap}_fed = v(alone_{tap})", f"print {tap}_fed",
                  f"alter i{tap} dc=0"]
        names.append(f"{tap}_fed")
    lines += [".endc", ".end"]

    values = ngspice.scalars(simulate(corner, "static", "\n".join(lines) + "\n"), names)
    check_macro(values, corner)

    tap_resistance = (values["taph_fed"] - values["taph_zero"] + values["tapl_fed"] - values["tapl_zero"]) / 2e-6
    attenuators = {}
    for label, vcm, vd, vhys in points:
        def diff(source):
            return values[f"{label}_{source}"]
        base = diff("base")
        alpha_h = (diff("vah") - base) / PERTURBATION
        alpha_l = -(diff("val") - base) / PERTURBATION
        k_ref = -(diff("varef") - base) / PERTURBATION
        k_hys = -(diff("vahys") - base) / PERTURBATION
        residual = base - (alpha_h * (vcm + vd / 2) - alpha_l * (vcm - vd / 2) - k_ref * corner.vref - k_hys * vhys)
        attenuators[label] = model.Attenuator(alpha_h, alpha_l, k_ref, k_hys, residual, tap_resistance)
    return values, attenuators


def check_macro(values, corner):
    """The macro must be awake and biased, with IDLE following the bus."""
    problems = []
    if values["vdda"] < 0.95 * corner.vdd:
        problems.append(f"vdda {values['vdda']:.3f} V")
    if not 0.2 < values["vdda"] - values["vbp"] < values["vdda"] - 0.1:
        problems.append(f"vbp {values['vbp']:.3f} V")
    if values["idle_recessive"] < 0.9 * corner.vdd or values["idle_dominant"] > 0.1 * corner.vdd:
        problems.append("IDLE does not follow the bus")
    if not 0.9 * corner.vref < values["vref_sw"] <= corner.vref:
        problems.append(f"vref_sw {values['vref_sw']:.4f} V")
    if problems:
        raise ngspice.SimulationError("the macro's operating point is wrong: " + ", ".join(problems))


# Preamplifier and decision stage

ISLAND = """
* bias: the macro's reference, power switch and bias blocks, with the routed logic giving en and en_n
* and gating the decision copy's output onto the IDLE load; its GAP pins and expired are tied low
vvdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 100
vpd pd_drive 0 0
rpd pd_drive pd 1k
xbias vdda 0 vbp en_n kird_bias
xpwr vdd vdda 0 vref vref_sw vbp en en_n done kird_pwr
xctrl busidle_out done en en_n 0 0 0 0 logic_out dec_out pd run_out sel0 sel1 sel2 sel3 sel4 0 vdd kird_ctrl
xlogic_load logic_out 0 0 vdd vdd logic_out_n sky130_fd_sc_hd__inv_4
clogic_load logic_out 0 50f
"""

COPY_CHAIN = """
* copies of the attenuator and preamplifier on a bus of their own, loaded by a copy of the decision
* stage; the attenuator's vhys end sits at vref_sw, as at the rising trip
vcm cm 0 {vcm}
vtest test 0 {test} ac 1
etesth test_h_drive cm test 0 0.5
etestl test_l_drive cm test 0 -0.5
rtesth test_h_drive test_canh 60
rtestl test_l_drive test_canl 60
xatt_copy test_canh test_canl vref_sw vref_sw taph tapl 0 kird_att
xpre_copy vdda 0 vbp taph tapl outp outn kird_pre
xdec_copy vdda 0 vref_sw vbp en en_n outp outn vhys_copy dec_out kird_dec
"""

DECISION_COPY = """
* a copy of the decision stage fed through the preamplifier's load resistance (6 units); its vhys
* output drives no attenuator here
vcommon dec_cm 0 {common}
einp dec_inp_drive dec_cm diff 0 0.5
einn dec_inn_drive dec_cm diff 0 -0.5
xrinp dec_inp_drive dec_inp 0 sky130_fd_pr__res_high_po w=1 l=456
xrinn dec_inn_drive dec_inn 0 sky130_fd_pr__res_high_po w=1 l=456
xdec_copy vdda 0 vref_sw vbp en en_n dec_inp dec_inn vhys_copy dec_out kird_dec
"""


def island_deck(corner, title, circuit, control):
    return f"{title}\n{corner.includes()}.include {CTRL_NETLIST}\n" + ISLAND + circuit + control


def characterise_preamplifier(corner, centre):
    """Offset, gain and output swing from the copy's bus ramped slowly through the rising trip.

    Ramps stand in for a .dc sweep, where ngspice solves nearly every point of this circuit from
    scratch with gmin stepping and takes ten times longer. The outputs lag the taps a little on each
    ramp, so the offset is the mean of an upward and a downward ramp. Holds at 0 and 2 V then give
    the saturated outputs.
    """
    span, ramp = 0.04, 10e-6
    low, high = centre - span, centre + span
    turn, back = 1e-6 + ramp, 1e-6 + 2 * ramp
    stimulus = (f"pwl(0 {low:.6f} 1u {low:.6f} {turn} {high:.6f} {back} {low:.6f} {back + 1e-6} 0 "
                f"{back + 3e-6} 0 {back + 4e-6} 2 {back + 6e-6} 2)")
    control = f"""
.control
set wr_singlescale
set wr_vecnames
tran 20n {back + 6e-6} 0 50n
let bus = v(test)
let taps = v(taph) - v(tapl)
let output = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2
let bias = v(vdda) - v(vbp)
wrdata pre_ramp.txt bus taps output common bias
.endc
.end
"""
    circuit = COPY_CHAIN.format(vcm=BUS_COMMON_MODE, test=stimulus)
    simulate(corner, "pre_ramp", island_deck(corner, "KIRD model: preamplifier transfer", circuit, control))
    sweep = ngspice.table(corner.folder / "pre_ramp.txt", ["time", "bus", "taps", "output", "common", "bias"])
    if np.any(sweep["bias"] < 0.2) or np.any(sweep["bias"] > corner.vdd - 0.1):
        raise ngspice.SimulationError("the bias island lost its bias during the preamplifier ramp")

    time = sweep["time"]
    up = (time >= 1e-6) & (time <= turn)
    down = (time >= turn) & (time <= back)
    crossings = []
    for part, rising in ((up, True), (down, False)):
        crossings.append(waveform.crossing(time[part], sweep["output"][part], 0.0, rising=rising))
    offset = float(np.mean([np.interp(t, time, sweep["taps"]) for t in crossings]))
    balance = float(np.mean([np.interp(t, time, sweep["bus"]) for t in crossings]))
    gain = waveform.slope_at(sweep["taps"][up], sweep["output"][up], offset, 0.0025)
    common = float(np.mean([np.interp(t, time, sweep["common"]) for t in crossings]))
    swing_low = float(np.interp(back + 3e-6, time, sweep["output"]))
    swing_high = float(np.interp(back + 6e-6, time, sweep["output"]))
    return {"offset": offset, "gain": gain, "balance": balance, "output_common": common,
            "swing_high": swing_high, "swing_low": swing_low}


def characterise_preamplifier_ac(corner, balance):
    """Tap pole, preamplifier bandwidth and the block noise densities at the rising-trip balance."""
    control = """
* KLU gives wrong .noise results
.options sparse
.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 10g
let taps = mag(v(taph) - v(tapl))
let output = mag(v(outp) - v(outn))
wrdata pre_ac.txt taps output
noise v(outp, outn) vtest dec 20 10 1meg 1
setplot noise1
set filetype=ascii
write pre_noise.raw
.endc
.end
"""
    circuit = COPY_CHAIN.format(vcm=BUS_COMMON_MODE, test=f"dc {balance:.6f}")
    simulate(corner, "pre_ac", island_deck(corner, "KIRD model: preamplifier response and noise", circuit, control))
    response = ngspice.table(corner.folder / "pre_ac.txt", ["frequency", "taps", "output"])
    noise = ngspice.raw_ascii(corner.folder / "pre_noise.raw")
    return response, noise


def characterise_decision(corner, common, swing_high, swing_low, ramp_rate):
    """Thresholds on ramps at its inputs, then its step delay and the logic's, in one transient.

    The ramps run at ramp_rate, the rate that the decision stage sees in the trip bench, because the
    stage resolves a slow crossing late and the trips are read on that bench's ramps.
    """
    span, edge = 0.01, 1e-9
    ramp = 2 * span / ramp_rate
    turn, back = 1e-6 + ramp, 1e-6 + 2 * ramp
    low_hold, rise_step, fall_step, end = back + 0.1e-6, back + 1e-6, back + 2e-6, back + 3e-6
    stimulus = (f"pwl(0 {-span} 1u {-span} {turn:.9f} {span} {back:.9f} {-span} "
                f"{low_hold:.9f} {swing_low:.6f} {rise_step:.9f} {swing_low:.6f} {rise_step + edge:.9f} "
                f"{swing_high:.6f} {fall_step:.9f} {swing_high:.6f} {fall_step + edge:.9f} {swing_low:.6f})")
    control = f"""
.control
set wr_singlescale
set wr_vecnames
tran 0.1n {end:.9f} 0 1n
let pins = v(dec_inp) - v(dec_inn)
let out = v(dec_out)
let logic = v(logic_out)
let supply = v(vdd)
let analog = v(vdda)
wrdata dec.txt pins out logic supply analog
.endc
.end
"""
    circuit = f"vdiff diff 0 {stimulus}\n" + DECISION_COPY.format(common=f"{common:.6f}")
    simulate(corner, "dec", island_deck(corner, "KIRD model: decision stage and logic", circuit, control))
    run = ngspice.table(corner.folder / "dec.txt", ["time", "pins", "out", "logic", "supply", "analog"])
    t = run["time"]
    half_dec = float(np.median(run["analog"])) / 2
    half_logic = float(np.median(run["supply"])) / 2

    up_time = waveform.crossing(t, run["out"], half_dec, rising=False, after=1e-6)
    down_time = waveform.crossing(t, run["out"], half_dec, rising=True, after=turn)
    if up_time > turn or down_time > back:
        raise waveform.MeasurementError("the decision stage did not switch on its ramps")
    threshold_up = float(np.interp(up_time, t, run["pins"]))
    threshold_down = float(np.interp(down_time, t, run["pins"]))

    pins_up = waveform.crossing(t, run["pins"], 0.0, rising=True, after=rise_step - 0.1e-6)
    out_fall = waveform.crossing(t, run["out"], half_dec, rising=False, after=pins_up)
    logic_fall = waveform.crossing(t, run["logic"], half_logic, rising=False, after=pins_up)
    pins_down = waveform.crossing(t, run["pins"], 0.0, rising=False, after=fall_step - 0.1e-6)
    out_rise = waveform.crossing(t, run["out"], half_dec, rising=True, after=pins_down)
    logic_rise = waveform.crossing(t, run["logic"], half_logic, rising=True, after=pins_down)

    decision = model.DecisionStage(threshold_up, threshold_down, out_fall - pins_up, out_rise - pins_down)
    logic = model.Logic(logic_fall - out_fall, logic_rise - out_rise)
    return decision, logic


def characterise_decision_noise(corner, common):
    """The decision stage's input-referred density at its balance, as in the noise bench.

    A noiseless resistor across the latch holds it at its balance bias without moving it.
    """
    control = """
rhold xdec_copy.xa xdec_copy.xb 20k noisy=0
* KLU gives wrong .noise results
.options sparse
.control
set numdgt=10
dc vdiff -0.01 0.01 0.001
meas dc balance find v(diff) when v(xdec_copy.xa)=v(xdec_copy.xb)
print balance
alter vdiff dc=$&balance
noise v(xdec_copy.xa, xdec_copy.xb) vdiff dec 20 10 1meg 1
setplot noise1
set filetype=ascii
write dec_noise.raw
.endc
.end
"""
    circuit = "vdiff diff 0 dc 0 ac 1\n" + DECISION_COPY.format(common=f"{common:.6f}")
    output = simulate(corner, "dec_noise", island_deck(corner, "KIRD model: decision-stage noise", circuit, control))
    balance = ngspice.scalars(output, ["balance"])["balance"]
    return balance, ngspice.raw_ascii(corner.folder / "dec_noise.raw")


# Whole chain

TIMER_COPY = """
* a copy of the bus-idle timer on the island, its selects and run from kit inverters: run low
* for 100 us, while the V-to-I loop settles from its start with the mirror's gates at vdda, then
* high until the end
vsel_on sel_drive_on 0 0
vsel_off sel_drive_off 0 {{vdd}}
xinv_sel4 sel_drive_on 0 0 vdd vdd sel_b4 sky130_fd_sc_hd__inv_2
xinv_sel3 sel_drive_{three} 0 0 vdd vdd sel_b3 sky130_fd_sc_hd__inv_2
xinv_sel2 sel_drive_{two} 0 0 vdd vdd sel_b2 sky130_fd_sc_hd__inv_2
xinv_sel1 sel_drive_{one} 0 0 vdd vdd sel_b1 sky130_fd_sc_hd__inv_2
xinv_sel0 sel_drive_{zero} 0 0 vdd vdd sel_b0 sky130_fd_sc_hd__inv_2
vrun run_drive 0 pwl(0 {{vdd}} 100u {{vdd}} 100.005u 0)
xinv_run run_drive 0 0 vdd vdd run sky130_fd_sc_hd__inv_2
xgap_copy vdda 0 vref_sw vbp run sel_b4 sel_b3 sel_b2 sel_b1 sel_b0 en en_n expired_copy kird_gap
xexpired_load expired_copy 0 0 vdd vdd expired_n sky130_fd_sc_hd__inv_1
"""

# the design's timeout, 8.6 bit times of the selected rate, to size the runs
NOMINAL_BITS = 8.6


def characterise_timer(corner, gap):
    """The timer copy's ramp rate, its taps and its own timeout on one GAP setting.

    sel is the thermometer code of kird_ctrl: GAP = 1 sets all five, GAP = 5 only sel[4]. The
    ramp rate is read between 10 and 60% of vth, clear of the reset's release and of the
    comparator's input stage.
    """
    nominal = NOMINAL_BITS * model.GAP_BIT_TIME[gap]
    end = 100e-6 + 1.8 * nominal
    selected = {bit: "on" if bit >= gap - 1 else "off" for bit in range(4)}
    circuit = TIMER_COPY.format(zero=selected[0], one=selected[1], two=selected[2], three=selected[3])
    control = f"""
.control
tran {nominal / 2000:.4g} {end:.4g} 0 {nominal / 200:.4g}
let half = v(vdd)[0]/2
meas tran vset find v(xgap_copy.vset) at=99.9u
meas tran vth find v(xgap_copy.vth) at=99.9u
meas tran vr find v(xgap_copy.vr) at=99.9u
meas tran started when v(run)=$&half rise=1
meas tran expired when v(expired_copy)=$&half rise=1
let low = 0.1*vth
let high = 0.6*vth
meas tran ramp_low when v(xgap_copy.vc)=$&low rise=1 td=100u
meas tran ramp_high when v(xgap_copy.vc)=$&high rise=1 td=100u
let slope = (high - low)/(ramp_high - ramp_low)
print slope
let block_timeout = expired - started
print block_timeout
.endc
.end
"""
    log = simulate(corner, f"timer_gap{gap}",
                   island_deck(corner, f"KIRD model: bus-idle timer, GAP = {gap}", circuit, control))
    values = ngspice.scalars(log, ["vset", "vth", "vr", "slope", "block_timeout"])
    if abs(values["vr"] - values["vset"]) > 0.01 * values["vset"]:
        raise ngspice.SimulationError(f"timer_gap{gap}: the V-to-I loop had not settled when run rose "
                                      f"(vr {values['vr']:.4f} V against vset {values['vset']:.4f} V)")
    return values


def chain_rise_trip(corner, centre):
    """Rising trip of the whole macro on a slow ramp through the model's prediction.

    IDLE falls within one time step, so the step bound of 50 ns (0.1 mV of ramp) sets the resolution.
    """
    start, stop = centre - CHAIN_SPAN, centre + CHAIN_SPAN
    settle = 5e-6
    end = settle + (stop - start) / RAMP_RATE
    deck = preamble(corner, "KIRD model: whole-chain rising trip") + f"""
* The bus starts recessive, so IDLE is high before the ramp starts below the rising trip.
vdrive drive 0 pwl(0 0 {settle} {start:.6f} {end:.9f} {stop:.6f})
.control
set wr_singlescale
set wr_vecnames
tran 10n {end:.9f} 0 50n
let bus = v(drive)
let out = v(idle)
wrdata chain.txt bus out vdd
.endc
.end
"""
    simulate(corner, "chain", deck)
    chain = ngspice.table(corner.folder / "chain.txt", ["time", "bus", "out", "vdd"])
    half = float(np.median(chain["vdd"])) / 2
    at_start = float(np.interp(settle, chain["time"], chain["out"]))
    if at_start < half:
        raise ngspice.SimulationError("IDLE was already low when the ramp started")
    released = waveform.crossing(chain["time"], chain["out"], half, rising=False, after=settle)
    return float(np.interp(released, chain["time"], chain["bus"]))


# Figures

def main():
    corner = Corner(os.environ)
    figures = {}

    static, attenuators = characterise_static(corner)
    vref_sw, vhys_high, vhys_low = static["vref_sw"], static["vhys_high"], static["vhys_low"]
    bus_rise = attenuators["bus_rise"]

    # preamplifier about the copy's rising-trip balance, found with the attenuator alone first
    centre = model.trip(bus_rise, vref_sw, vhys_high, BUS_COMMON_MODE, 0.0)
    pre = characterise_preamplifier(corner, centre)
    response, pre_noise = characterise_preamplifier_ac(corner, pre["balance"])
    frequency = response["frequency"]
    taps_response = response["taps"]
    pre_response = response["output"] / response["taps"]
    tap_pole = waveform.corner_frequency(frequency, taps_response)
    pre_bandwidth = waveform.corner_frequency(frequency, pre_response)
    input_capacitance = 1 / (2 * math.pi * tap_pole * bus_rise.tap_resistance)
    preamplifier = model.Preamplifier(pre["gain"], pre["offset"], pre_bandwidth, input_capacitance,
                                      pre["swing_high"], pre["swing_low"])

    dec_rate = RAMP_RATE * bus_rise.alpha * preamplifier.gain
    decision, logic = characterise_decision(corner, pre["output_common"], pre["swing_high"], pre["swing_low"],
                                            dec_rate)
    _, dec_noise = characterise_decision_noise(corner, pre["output_common"])

    # trips
    rise = model.rise_trip(bus_rise, preamplifier, decision, vref_sw, vhys_high, BUS_COMMON_MODE)
    fall = model.fall_trip(attenuators["bus_fall"], preamplifier, decision, vref_sw, vhys_low, BUS_COMMON_MODE)
    fall_high = model.fall_trip(attenuators["high_fall"], preamplifier, decision, vref_sw, vhys_low,
                                HIGH_COMMON_MODE)
    rise_high = model.rise_trip(attenuators["high_rise"], preamplifier, decision, vref_sw, vhys_high,
                                HIGH_COMMON_MODE)

    # delays at the bus common mode
    dominant, recessive = model.delays(bus_rise, preamplifier, decision, logic, rise, fall)

    # noise: block densities referred to the taps, then to the bus
    noise_frequency = pre_noise["frequency"]
    pre_blocks = waveform.noise_by_block(pre_noise, {
        "attenuator": ["xatt_copy", "rtesth", "rtestl"],
        "preamplifier": ["xpre_copy"]})
    taps_at_noise = np.interp(np.log(noise_frequency), np.log(frequency), taps_response)
    output_gain = pre_noise["onoise_spectrum"] / pre_noise["inoise_spectrum"]
    to_taps = (taps_at_noise / output_gain) ** 2
    attenuator_density = pre_blocks["attenuator"] * to_taps
    preamplifier_density = pre_blocks["preamplifier"] * to_taps
    bias_density = pre_blocks["other"] * to_taps  # bias island, reference and loads

    dec_blocks = waveform.noise_by_block(dec_noise, {"decision": ["xdec_copy"]})
    dec_gain = dec_noise["onoise_spectrum"] / dec_noise["inoise_spectrum"]
    decision_density = np.interp(np.log(noise_frequency), np.log(dec_noise["frequency"]),
                                 dec_blocks["decision"] / dec_gain ** 2)

    terms = model.bus_noise_terms(noise_frequency, bus_rise, preamplifier, attenuator_density,
                                  preamplifier_density, decision_density, bias_density)
    noise = model.integrated_noise(noise_frequency, sum(terms.values()))

    toggles = model.false_toggle_rate(rise, noise)

    # the whole chain at the bus common mode
    chain = chain_rise_trip(corner, rise)

    # bus-idle timer: R C from the ramp on the fastest setting, then every setting from the mirror's
    # unit ratios; the macro's gap bench gives the transistors' figure for each
    fastest = characterise_timer(corner, 1)
    timer = model.Timer.from_ramp(fastest["slope"], fastest["vset"], fastest["vth"])
    figures.update({"gap_rc_us": timer.rc * 1e6, "gap_vset_v": timer.vset, "gap_vth_v": timer.vth,
                    "gap1_block_timeout_us": fastest["block_timeout"] * 1e6})
    for gap in model.GAP_UNITS:
        figures[f"gap{gap}_timeout_model_bits"] = model.timeout_bits(timer, gap)

    figures.update({
        "rise_error_mv": model.rise_error(rise, chain) * 1e3,
        "chain_rise_trip_v": chain,
        "rise_trip_v": rise,
        "fall_trip_v": fall,
        "hysteresis_mv": (rise - fall) * 1e3,
        "rise_trip_vcm3_v": rise_high,
        "fall_trip_vcm3_v": fall_high,
        "delay_dominant_ns": dominant * 1e9,
        "delay_recessive_ns": recessive * 1e9,
        "noise_uv": noise * 1e6,
        "noise_attenuator_uv": model.integrated_noise(noise_frequency, terms["attenuator"]) * 1e6,
        "noise_preamplifier_uv": model.integrated_noise(noise_frequency, terms["preamplifier"]) * 1e6,
        "noise_decision_uv": model.integrated_noise(noise_frequency, terms["decision"]) * 1e6,
        "noise_bias_uv": model.integrated_noise(noise_frequency, terms["bias"]) * 1e6,
        "false_toggles_per_s": toggles,
        "alpha_h": bus_rise.alpha_h,
        "alpha_l": bus_rise.alpha_l,
        "alpha_h_vcm3": attenuators["high_fall"].alpha_h,
        "alpha_l_vcm3": attenuators["high_fall"].alpha_l,
        "k_ref": bus_rise.k_ref,
        "k_hys": bus_rise.k_hys,
        "tap_residual_mv": bus_rise.residual * 1e3,
        "tap_resistance_kohm": bus_rise.tap_resistance * 1e-3,
        "vref_sw_v": vref_sw,
        "vhys_high_v": vhys_high,
        "vhys_low_mv": vhys_low * 1e3,
        "pre_gain": preamplifier.gain,
        "pre_offset_mv": preamplifier.offset * 1e3,
        "pre_bandwidth_mhz": pre_bandwidth * 1e-6,
        "pre_input_capacitance_ff": input_capacitance * 1e15,
        "tap_time_constant_ns": bus_rise.tap_resistance * input_capacitance * 1e9,
        "pre_swing_high_v": preamplifier.swing_high,
        "pre_swing_low_v": preamplifier.swing_low,
        "dec_threshold_up_mv": decision.threshold_up * 1e3,
        "dec_threshold_down_mv": decision.threshold_down * 1e3,
        "dec_delay_fall_ns": decision.delay_fall * 1e9,
        "dec_delay_rise_ns": decision.delay_rise * 1e9,
        "logic_delay_fall_ns": logic.delay_fall * 1e9,
        "logic_delay_rise_ns": logic.delay_rise * 1e9,
    })
    emit(figures)


def emit(figures, stream=None):
    """Print every figure as 'name = number'; any that is not a finite number stops the bench."""
    bad = [name for name, value in figures.items()
           if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value)]
    if bad:
        raise SystemExit(f"model: no valid figure for {', '.join(bad)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream or sys.stdout)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, waveform.MeasurementError, ValueError) as error:
        raise SystemExit(f"model: {error}")
