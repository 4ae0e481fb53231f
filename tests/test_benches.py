"""Known-answer tests of the measurements in benches/*.spice, run on the stand-in in tests/cases."""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK / "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
STANDIN = (ROOT / "tests/cases/kird_standin.spice").read_text()
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


# stand-in variants

def replace_line(text, start, new):
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(start)]
    assert len(found) == 1, f"no single line starting with {start!r} in the stand-in"
    lines[found[0]:found[0] + 1] = [] if new is None else [new]
    return "\n".join(lines) + "\n"


def drop_lines(text, *starts):
    for start in starts:
        text = replace_line(text, start, None)
    return text


def insert_before_ends(text, line):
    assert ".ends kird" in text
    return text.replace(".ends kird", f"{line}\n.ends kird")


# IDLE held at ground, so the decision never reaches the pin
STUCK = replace_line(STANDIN, "bidle ", "bidle IDLE VSS V = 0")

# the CANL half of the attenuator left out: the line is open while powered and its tap is gone
CANL_OPEN = drop_lines(STANDIN, "rtl ", "rbl ").replace("5*V(tapl)", "0")

# the copy's latch 0.3 V off balance whatever its input, so the noise bench finds no balance point
UNBALANCED = replace_line(STANDIN, "bxa ", "bxa vss xa I = 80u + 5u*(V(inp) - V(inn))")

# both trips twice as high, so that the dominant delay becomes the longer one
HIGH_TRIPS = replace_line(STANDIN, "bthreshold ",
                          "bthreshold threshold VSS V = V(VREF)*(V(decision_far) > 0.5 ? 1.25 : 1.0)")

# An expression that overflows at 25 us makes ngspice give up the transient there.
CUT = insert_before_ends(STANDIN, "babort abort VSS V = time > 25u ? 1e300*1e300 : 0")


def wake_delays(op, after_1us, after_3us, after_10us):
    """IDLE enabled a different time after each of the wake bench's four releases onto a recessive bus.

    Each release has a delayed copy of the awake state of its own, and the copy in use changes while
    the macro is awake long after the last release or asleep, so IDLE never steps at a change.
    """
    lines = []
    for name, delay in (("op", op), ("1us", after_1us), ("3us", after_3us), ("10us", after_10us)):
        lines += [f"twake_{name} awake VSS awake_{name} VSS z0=50 td={delay}u rel=1e-3 abs=1",
                  f"rwake_{name} awake_{name} VSS 50"]
    lines.append("bawake_far awake_far VSS V = time < 10u ? V(awake_op) : time < 20u ? V(awake_1us) : "
                 "time < 30u ? V(awake_3us) : V(awake_10us)")
    return replace_line(drop_lines(STANDIN, "rwake "), "twake ", "\n".join(lines))


# the slowest wake-up after the last release onto a recessive bus, and after the first
WAKE_SLOW_LAST = wake_delays(2.0, 2.5, 3.0, 3.5)
WAKE_SLOW_FIRST = wake_delays(3.5, 3.0, 2.5, 2.0)


# BUSIDLE held at a quarter of the supply, whatever the timer
BUSIDLE_STUCK = replace_line(STANDIN, "bbusidle ", "bbusidle BUSIDLE VSS V = 0.25*V(VDD)")

# the loop's second pole at 500 kHz in place of 2 MHz, for a smaller phase margin
assert "cpole2 pole2 vss 79.57747p" in STANDIN
LOOP_SLOW = STANDIN.replace("cpole2 pole2 vss 79.57747p", "cpole2 pole2 vss 318.3099p")


def idle_dropped(start, stop):
    """IDLE pulled to its floor between start and stop (us), whatever the bus and PD."""
    line = [line for line in STANDIN.splitlines() if line.startswith("bidle ")][0]
    gate = f"*(time > {start}u && time < {stop}u ? 0 : 1)"
    return replace_line(STANDIN, "bidle ", line.replace("V(awake)*V(awake_far)", "V(awake)*V(awake_far)" + gate))


# after the release at 12 us, IDLE drops from 16 to 17 us and is back before the next power-down,
# and from 17.5 us, where it is still low when PD rises at 18 us
WAKE_DROPS_AND_RETURNS = idle_dropped(16, 17)
WAKE_DROPS = idle_dropped(17.5, 18.5)

CASES = {
    "trip": ("trip", STANDIN),
    "trip_stuck": ("trip", STUCK),
    "delay": ("delay", STANDIN),
    "delay_stuck": ("delay", STUCK),
    "delay_high_trips": ("delay", HIGH_TRIPS),
    "noise": ("noise", STANDIN),
    "noise_unbalanced": ("noise", UNBALANCED),
    "supply": ("supply", STANDIN),
    "supply_cut": ("supply", CUT),
    "powerdown": ("powerdown", STANDIN),
    "powerdown_cut": ("powerdown", CUT),
    "wake": ("wake", STANDIN),
    "wake_stuck": ("wake", STUCK),
    "wake_slow_last": ("wake", WAKE_SLOW_LAST),
    "wake_slow_first": ("wake", WAKE_SLOW_FIRST),
    "wake_drops_and_returns": ("wake", WAKE_DROPS_AND_RETURNS),
    "wake_drops": ("wake", WAKE_DROPS),
    "bus": ("bus", STANDIN),
    "bus_canl_open": ("bus", CANL_OPEN),
    "wake_busidle_stuck": ("wake", BUSIDLE_STUCK),
    "gap": ("gap", STANDIN),
    "gap_slowest": ("gap", STANDIN, {"gap=1": "gap=5"}),
    "gap_off": ("gap", STANDIN, {"gap=1": "gap=0"}),
    "gap_stability": ("gap_stability", STANDIN),
    "gap_stability_slow_pole": ("gap_stability", LOOP_SLOW),
    "frame": ("frame", STANDIN),
    "gap_wake": ("gap_wake", STANDIN),
    "gap_wake_slowest": ("gap_wake", STANDIN, {"gap=1": "gap=5"}),
}


# running a bench

class Run(NamedTuple):
    figures: dict
    failed: set
    log: str
    folder: Path


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FAILED = re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!")


def deck(bench, standin, edits=None):
    """The bench with the kit's models, the standard cells and the stand-in in place of the macro.

    edits replaces text in the deck's .param lines, to run it at another parameter value.
    """
    lines = []
    for line in (BENCHES / f"{bench}.spice").read_text().splitlines():
        if line.startswith(".param") and edits:
            for old, new in edits.items():
                line = line.replace(old, new)
        if line.strip() == ".include ../spice/kird.spice":
            lines += [f".lib {MODELS} tt", f".include {CELLS}", f".include {standin}", ".temp 27"]
        elif line.startswith(".include "):
            lines.append(f".include {BENCHES / line.split()[1]}")
        else:
            lines.append(line)
    assert f".include {standin}" in lines, f"{bench}.spice does not include ../spice/kird.spice"
    return "\n".join(lines) + "\n"


def simulate(folder, bench, standin_text, edits=None):
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    standin = folder / "kird_standin.spice"
    standin.write_text(standin_text)
    text = deck(bench, standin, edits)
    for old in edits or {}:
        assert old not in text, f"{old} is still in the deck after the edit"
    (folder / f"{bench}.spice").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{bench}.spice"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = result.stdout + result.stderr
    (folder / f"{bench}.log").write_text(log)
    figures, failed = {}, set()
    for line in result.stdout.splitlines():
        if match := FIGURE.match(line):
            figures.setdefault(match[1], []).append(float(match[2]))
        elif match := FAILED.match(line):
            failed.add(match[1])
    return Run(figures, failed, log, folder)


class Runs:
    """ngspice runs, two at a time, started as soon as the selected tests are known."""

    def __init__(self, folder, keys):
        self.folder = folder
        self.pool = ThreadPoolExecutor(max_workers=2)
        self.futures = {}
        for key in keys:
            self.start(key)

    def start(self, key):
        if key not in self.futures:
            self.futures[key] = self.pool.submit(simulate, self.folder / key, *CASES[key])
        return self.futures[key]

    def result(self, key):
        return self.start(key).result()

    def close(self):
        self.pool.shutdown(cancel_futures=True)


@pytest.fixture(scope="module")
def runs(request, tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert MODELS.is_file() and CELLS.is_file(), f"kit files not found under {PDK}"
    tests = [item for item in request.session.items if getattr(item, "module", None) is request.module]
    wanted = [key for key in CASES if any(key in item.fixturenames for item in tests)]
    started = Runs(tmp_path_factory.mktemp("benches"), wanted)
    yield started
    started.close()


def bench_run(key):
    return pytest.fixture(lambda runs: runs.result(key), scope="module", name=key)


trip = bench_run("trip")
trip_stuck = bench_run("trip_stuck")
delay = bench_run("delay")
delay_stuck = bench_run("delay_stuck")
delay_high_trips = bench_run("delay_high_trips")
noise = bench_run("noise")
noise_unbalanced = bench_run("noise_unbalanced")
supply = bench_run("supply")
supply_cut = bench_run("supply_cut")
powerdown = bench_run("powerdown")
powerdown_cut = bench_run("powerdown_cut")
wake = bench_run("wake")
wake_stuck = bench_run("wake_stuck")
wake_slow_last = bench_run("wake_slow_last")
wake_slow_first = bench_run("wake_slow_first")
wake_drops_and_returns = bench_run("wake_drops_and_returns")
wake_drops = bench_run("wake_drops")
bus = bench_run("bus")
bus_canl_open = bench_run("bus_canl_open")
wake_busidle_stuck = bench_run("wake_busidle_stuck")
gap = bench_run("gap")
gap_slowest = bench_run("gap_slowest")
gap_off = bench_run("gap_off")
gap_stability = bench_run("gap_stability")
gap_stability_slow_pole = bench_run("gap_stability_slow_pole")
frame = bench_run("frame")
gap_wake = bench_run("gap_wake")
gap_wake_slowest = bench_run("gap_wake_slowest")


def assert_clean(run):
    assert not run.failed, f"failed measures: {run.failed}"
    assert "Error" not in run.log, run.log[-2000:]


def aborted(run):
    return "simulation(s) aborted" in run.log


# known answers

VREF = 1.2
RISE_TRIP = 0.625 * VREF
FALL_TRIP = 0.5 * VREF

# Each line sees 200 kOhm through the bench's 60 ohm, so the pins carry this share of the drive.
AT_PINS = 200e3 / (200e3 + 60)


# trip

def test_trip(trip):
    assert_clean(trip)
    # IDLE moves 100 ns after the decision, by which time the 2 mV/us ramp has gone 0.2 mV further
    rise = RISE_TRIP / AT_PINS + 0.2e-3  # 0.750425 V
    fall = FALL_TRIP / AT_PINS - 0.2e-3  # 0.599980 V
    assert trip.figures["rise_v"] == pytest.approx([rise], rel=1e-4)
    assert trip.figures["fall_v"] == pytest.approx([fall], rel=1e-4)
    assert trip.figures["hyst_mv"] == pytest.approx([(rise - fall) * 1e3], rel=1e-4)  # 150.445 mV


def test_trip_without_switching(trip_stuck):
    assert {"rise_v", "fall_v"} <= trip_stuck.failed
    assert not {"rise_v", "fall_v", "hyst_mv"} & set(trip_stuck.figures)


# delay

def test_delay(delay):
    assert_clean(delay)
    # The drive's 20 ns edge moves 0.1 V/ns and the trigger is at 1 V, 10 ns into it. The decision
    # crosses when the pins reach the trip, and the line adds 100 ns.
    dominant = 100 + RISE_TRIP / AT_PINS / 0.1 - 10  # 97.50225 ns
    recessive = 100 + (2 - FALL_TRIP / AT_PINS) / 0.1 - 10  # 103.9982 ns
    assert delay.figures["dom_ns"] == pytest.approx([dominant], rel=1e-4)
    assert delay.figures["rec_ns"] == pytest.approx([recessive], rel=1e-4)
    assert delay.figures["delay_ns"] == pytest.approx([recessive], rel=1e-4)


def test_delay_takes_the_slower_step(delay_high_trips):
    assert_clean(delay_high_trips)
    dominant = 100 + 2 * RISE_TRIP / AT_PINS / 0.1 - 10  # 105.0045 ns
    recessive = 100 + (2 - 2 * FALL_TRIP / AT_PINS) / 0.1 - 10  # 97.9964 ns
    assert delay_high_trips.figures["dom_ns"] == pytest.approx([dominant], rel=1e-4)
    assert delay_high_trips.figures["rec_ns"] == pytest.approx([recessive], rel=1e-4)
    assert delay_high_trips.figures["delay_ns"] == pytest.approx([dominant], rel=1e-4)


def test_delay_without_switching(delay_stuck):
    assert {"dominant", "recessive"} <= delay_stuck.failed
    assert not {"dom_ns", "rec_ns", "delay_ns"} & set(delay_stuck.figures)


# noise

def test_noise(noise):
    assert_clean(noise)

    # The copy's attenuator and the stand-in macro each load a line with 200 kOhm, and the copy's
    # CANL side returns to 0.2 V (1.2 V through 300 kOhm against 60 kOhm), which shifts that pin.
    # The taps balance at 0.6 V of pin differential.
    at_pins = 100e3 / (100e3 + 60)
    canl_shift = 0.2 / 200e3 / (1 / 60 + 2 / 200e3)
    balance = (0.6 + canl_shift) / at_pins  # 0.6004202 V
    assert noise.figures["balance"] == pytest.approx([balance], rel=1e-5)

    # Each tap's noise is that of the resistance it sees (a line sees 60 ohm against 200 kOhm).
    # The preamplifier adds two 500 kOhm outputs after a gain of 10, and the decision stage two
    # 10 kOhm latch loads on 10 uS, which is 2 MOhm at its input. The hold resistor adds nothing.
    line = 1 / (1 / 60 + 1 / 200e3)
    high = 1 / (1 / (150e3 + line) + 1 / 50e3)
    low = 1 / (1 / (150e3 + line) + 1 / 60e3 + 1 / 300e3)
    taps = at_pins / 4
    resistance = (high + low) / taps**2 + (1e6 + 2e6) / (10 * taps)**2
    four_k_t = 4 * 1.380649e-23 * (27 + 273.15)
    expected = math.sqrt(four_k_t * resistance * (1e6 - 10)) * 1e6  # 166.98 uV
    assert noise.figures["noise_uv"] == pytest.approx([expected], rel=1e-4)


def test_noise_without_balance(noise_unbalanced):
    # with no balance point the bench must not take the noise anywhere else
    assert "balance" in noise_unbalanced.failed
    assert not {"balance", "noise_uv"} & set(noise_unbalanced.figures)


# supply

def test_supply(supply):
    assert_clean(supply)
    dominant = 10 + 5 * 2 * AT_PINS  # 19.997 uA
    # 10 of the 22 bit times from 22 to 44 us are dominant. Each edge is a straight 20 ns ramp and
    # every rising edge has its falling one, so the ramps add up to whole bits.
    pattern = 10 + (dominant - 10) * 10 / 22  # 14.54409 uA
    assert supply.figures["idd_ua"] == pytest.approx([10, dominant, pattern], rel=1e-4)


def test_supply_run_cut_short_prints_no_figure(supply_cut):
    assert aborted(supply_cut)
    assert "idd_ua" not in supply_cut.figures


# power-down

def test_powerdown(powerdown):
    assert_clean(powerdown)
    # 100 nA plus 200 nA once the decision is dominant, which the 2 V drive takes well past the trip
    assert powerdown.figures["ipd_na"] == pytest.approx([100, 300], rel=1e-4)


def test_powerdown_run_cut_short_prints_no_figure(powerdown_cut):
    assert aborted(powerdown_cut)
    assert "ipd_na" not in powerdown_cut.figures


# wake-up

RELEASES = ("wake_op_ns", "wake_1us_ns", "wake_3us_ns", "wake_10us_ns")


def test_wake(wake):
    assert_clean(wake)
    # IDLE is VDD times a 2.5 us late copy of the PD release, so it crosses VDD/2 exactly that much later
    for name in RELEASES:
        assert wake.figures[name] == pytest.approx([2500], rel=1e-4), name
    assert wake.figures["wake_ns"] == pytest.approx([2500], rel=1e-4)
    # the floor of IDLE while asleep, 2% on the recessive bus and 6% once it is dominant
    assert wake.figures["idle_low_pct"] == pytest.approx([2, 6], rel=1e-4)
    # no awake stretch lasts the stand-in's 9 bits, so BUSIDLE stays at 0
    assert wake.figures["busidle_low_pct"] == pytest.approx([0], abs=1e-6)


def test_wake_busidle_high(wake_busidle_stuck):
    assert wake_busidle_stuck.figures["busidle_low_pct"] == pytest.approx([25], rel=1e-4)


@pytest.mark.parametrize("case, delays", [("wake_slow_last", (2000, 2500, 3000, 3500)),
                                          ("wake_slow_first", (3500, 3000, 2500, 2000))])
def test_wake_takes_the_slowest_release(case, delays, request):
    run = request.getfixturevalue(case)
    assert_clean(run)
    for name, delay in zip(RELEASES, delays):
        assert run.figures[name] == pytest.approx([delay], rel=1e-4), name
    assert run.figures["wake_ns"] == pytest.approx([3500], rel=1e-4)


def test_wake_counts_to_the_last_rise(wake_drops_and_returns):
    assert_clean(wake_drops_and_returns)
    # PD crosses half the supply 2.5 ns into its 5 ns edge at 12 us, and IDLE returns at 17 us. The
    # step has no breakpoint, so its crossing lies within a 5 ns time step of it.
    assert wake_drops_and_returns.figures["wake_1us_ns"] == pytest.approx([4997.5], abs=5)
    assert wake_drops_and_returns.figures["wake_ns"] == pytest.approx([4997.5], abs=5)


def test_wake_low_at_the_end_of_a_release_gives_no_figure(wake_drops):
    assert wake_drops.figures["wake_op_ns"] == pytest.approx([2500], rel=1e-4)
    assert "wake_ns" not in wake_drops.figures
    assert "no wake-up figure" in wake_drops.log


def test_wake_without_switching(wake_stuck):
    assert {"valid_op", "valid_1us", "valid_3us", "valid_10us"} <= wake_stuck.failed
    assert "wake_ns" not in wake_stuck.figures


# bus interface

def tap(line_kohm, share):
    return 5 * line_kohm / (line_kohm + 0.06) * share


def test_bus(bus):
    assert_clean(bus)
    # powered down, 300 kOhm and 600 kOhm join the lines' 200 kOhm
    assert bus.figures["rin_kohm"] == pytest.approx([200, 200, 120, 150], rel=1e-4)
    # the bench's 60 ohm ahead of each line, then the taps at 1/4 and 1/5
    taps = [tap(200, 1 / 4), tap(200, 1 / 5), tap(120, 1 / 4), tap(150, 1 / 5)]  # 1.249625 V, 0.999700 V, ...
    assert bus.figures["tap_max_v"] == pytest.approx(taps, rel=1e-4)


def test_bus_open_line_prints_no_resistance(bus_canl_open):
    # CANL is open while powered, and has only the 600 kOhm load while powered down
    assert bus_canl_open.figures["rin_kohm"] == pytest.approx([200, 120, 600], rel=1e-4)


def test_bus_missing_tap_prints_no_figure(bus_canl_open):
    assert bus_canl_open.figures["tap_max_v"] == pytest.approx([tap(200, 1 / 4), tap(120, 1 / 4)], rel=1e-4)


# bus-idle timer

# IDLE's recessive delay in the stand-in, as test_delay works it out
RECESSIVE_DELAY = 100e-9 + (2 - FALL_TRIP / AT_PINS) / 0.1 * 1e-9 - 10e-9  # 103.9982 ns
DOMINANT_DELAY = 100e-9 + RISE_TRIP / AT_PINS / 0.1 * 1e-9 - 10e-9  # 97.50225 ns


@pytest.mark.parametrize("case, bit", [("gap", 1e-6), ("gap_slowest", 12e-6)])
def test_gap_timeout_in_bits(case, bit, request):
    run = request.getfixturevalue(case)
    assert_clean(run)
    # The ramp starts when IDLE crosses half the supply and takes 9 bits to 1 V, and BUSIDLE crosses
    # half the supply at 1.005 V, 0.045 bits later. Both recessive stretches give the same figure.
    expected = 9.045 + RECESSIVE_DELAY / bit  # 9.149 bits at 1 Mbit/s, 9.054 at 83.33 kbit/s
    assert run.figures["timeout_bits"] == pytest.approx([expected, expected], abs=0.02)
    # BUSIDLE drops as soon as IDLE does. The stand-in's delay line sets no breakpoints, and with
    # the bench's time steps of up to a twentieth of a bit IDLE falls up to 15 ns late.
    assert run.figures["release_ns"] == pytest.approx([DOMINANT_DELAY * 1e9 + 7.5] * 2, abs=7.5)


def test_gap_off_gives_no_timeout(gap_off):
    assert {"asserted_1", "asserted_2"} <= gap_off.failed
    assert not {"timeout_bits", "release_ns"} & set(gap_off.figures)


def loop_phase_margin(second_pole):
    """Phase margin of 1000/((1 + jf/1 kHz)(1 + jf/second_pole)), by bisection on |T| = 1."""
    def gain(frequency):
        return 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / second_pole))
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return 180 + math.degrees(math.atan2(gain(low).imag, gain(low).real))


@pytest.mark.parametrize("case, second_pole", [("gap_stability", 2e6), ("gap_stability_slow_pole", 500e3)])
def test_gap_stability_phase_margin(case, second_pole, request):
    run = request.getfixturevalue(case)
    assert_clean(run)
    # 65.6 degrees with the pole at 2 MHz, 38.7 degrees at 500 kHz; 40 points a decade
    assert run.figures["pm_deg"] == pytest.approx([loop_phase_margin(second_pole)], abs=0.3)


def test_frame_deck_with_the_stand_in(frame):
    assert_clean(frame)
    table = measure.read_table(frame.folder / "frame.txt", ["time", "drive", "busidle", "supply"])
    # 9 bits of timeout: nothing inside the frame's runs of 5, one assertion in its 20-bit gap
    assert measure.frame_assertions(table["time"], table["drive"], table["busidle"], table["supply"], 1e6) == (0, 1)


@pytest.mark.parametrize("case", ["gap_wake", "gap_wake_slowest"])
def test_gap_wake_counts_from_idle(case, request):
    run = request.getfixturevalue(case)
    assert_clean(run)
    # the stand-in's ramp starts as IDLE crosses half the supply, 2.5 us after the release, and
    # BUSIDLE follows 9.045 bits later, whatever the rate
    assert run.figures["wake_timeout_bits"] == pytest.approx([9.045], abs=0.02)
