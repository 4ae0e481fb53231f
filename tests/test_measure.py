import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

PATTERN = [int(bit) for bit in measure.CAN_PATTERN]
VDD = 1.8


def can_waveforms(rate, delay, bits=PATTERN, lead=2, tail=2, edge=20e-9, step=5e-9):
    """Drive (2 V dominant) and an ideal IDLE that follows it after delay."""
    period = 1 / rate
    time = np.arange(0, (lead + len(bits) + tail) * period, step)
    levels = [1] * lead + list(bits) + [1] * tail
    index = np.minimum((time / period).astype(int), len(levels) - 1)
    dominant = np.array([1 - levels[i] for i in index], float)
    drive = 2.0 * dominant
    later = np.minimum(((time - delay).clip(0) / period).astype(int), len(levels) - 1)
    idle = VDD * np.array([levels[i] for i in later], float)
    return time, drive, idle, np.full_like(time, VDD)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


# pattern

def test_pattern_clean_run_has_no_errors():
    assert measure.pattern_errors(*can_waveforms(1e6, 100e-9), rate=1e6, bits=measure.CAN_PATTERN) == (0, 0)


def test_pattern_counts_a_glitch_as_two_edges():
    time, drive, idle, supply = can_waveforms(1e6, 100e-9)
    idle[(time > 5.3e-6) & (time < 5.35e-6)] = 0.0  # inside a recessive run, away from the sample points
    assert measure.pattern_errors(time, drive, idle, supply, 1e6, measure.CAN_PATTERN) == (0, 2)


def test_pattern_inverted_idle_fails_every_bit():
    time, drive, idle, supply = can_waveforms(1e6, 100e-9)
    wrong, _ = measure.pattern_errors(time, drive, VDD - idle, supply, 1e6, measure.CAN_PATTERN)
    assert wrong == 20


def test_pattern_late_idle_misses_bits():
    # 0.8 us of delay at 1 Mbit/s puts every change after the 75% sample point
    wrong, _ = measure.pattern_errors(*can_waveforms(1e6, 800e-9), rate=1e6, bits=measure.CAN_PATTERN)
    changes = sum(a != b for a, b in zip([1] + PATTERN, PATTERN))
    assert wrong == changes


def test_pattern_wrong_rate_is_caught():
    # a rate twice the real one samples the wrong bits of the drive
    with pytest.raises(measure.MeasureError, match="does not carry"):
        measure.pattern_errors(*can_waveforms(83.33e3, 100e-9), rate=2 * 83.33e3, bits=measure.CAN_PATTERN)


def test_pattern_other_bits_than_driven_fail():
    with pytest.raises(measure.MeasureError, match="does not carry"):
        measure.pattern_errors(*can_waveforms(1e6, 100e-9), rate=1e6, bits="1" + measure.CAN_PATTERN[1:])


def test_pattern_cli_prints_figures(tmp_path, capsys):
    time, drive, idle, supply = can_waveforms(1e6, 100e-9)
    idle[(time > 5.3e-6) & (time < 5.35e-6)] = 0.0
    data = write(tmp_path / "pattern.txt", {"time": time, "v(drive)": drive, "v(idle)": idle, "v(supply)": supply})
    assert measure.main(["pattern", str(data), "--rate", "1e6"]) == 0
    out = capsys.readouterr().out
    assert "wrong_bits = 0" in out and "extra_edges = 2" in out and "errors = 2" in out


def test_pattern_run_too_short_fails():
    time, drive, idle, supply = can_waveforms(1e6, 100e-9, tail=0)
    keep = time < 20e-6
    with pytest.raises(measure.MeasureError):
        measure.pattern_errors(time[keep], drive[keep], idle[keep], supply[keep], 1e6, measure.CAN_PATTERN)


# start-up

def startup_waveforms(tau=200e-9, final=1e-6, ramp_final=None, overshoot=0.0, step=2e-9):
    """Reference current: on after the ramp, off while PD is high from 20 to 30 us, then settling."""
    time = np.arange(0, 40e-6, step)
    pd = np.where((time >= 20e-6) & (time < 30e-6), VDD, 0.0)
    current = np.full_like(time, final if ramp_final is None else ramp_final)
    current[(time >= 20e-6) & (time < 30e-6)] = 0.0
    after = time >= 30e-6
    t = time[after] - 30e-6
    current[after] = final * (1 - np.exp(-t / tau)) + overshoot * final * np.exp(-t / (3 * tau)) * np.sin(t / tau)
    return time, current, pd, np.full_like(time, VDD)


def test_settling_known_time_constant():
    delay, _ = measure.settling(*startup_waveforms(tau=200e-9), typical=1e-6)
    assert delay == pytest.approx(200e-9 * math.log(20), rel=0.02)


def test_settling_scales_with_time_constant():
    fast, _ = measure.settling(*startup_waveforms(tau=100e-9), typical=1e-6)
    slow, _ = measure.settling(*startup_waveforms(tau=200e-9), typical=1e-6)
    assert slow / fast == pytest.approx(2, rel=0.03)


def test_settling_takes_the_later_band_edge_in_both_orders():
    # overshoot leaves the band on the high side last; a slow tail leaves it on the low side last
    ring, _ = measure.settling(*startup_waveforms(tau=100e-9, overshoot=0.5), typical=1e-6)
    plain, _ = measure.settling(*startup_waveforms(tau=100e-9), typical=1e-6)
    assert ring > plain
    time, current, pd, supply = startup_waveforms(tau=100e-9, overshoot=0.5)
    late = (time > 31.5e-6) & (time < 31.6e-6)
    current[late] = 0.9e-6
    low_last, _ = measure.settling(time, current, pd, supply, typical=1e-6)
    assert low_last == pytest.approx(1.6e-6, abs=10e-9)


def test_settling_no_figure_when_ramp_left_reference_dead():
    delay, why = measure.settling(*startup_waveforms(ramp_final=0.0), typical=1e-6)
    assert delay is None and "ramp" in why


def test_settling_no_figure_when_final_current_is_low():
    delay, why = measure.settling(*startup_waveforms(final=0.4e-6), typical=1e-6)
    assert delay is None and "half" in why


def test_settling_cli(tmp_path, capsys):
    time, current, pd, supply = startup_waveforms(tau=200e-9)
    data = write(tmp_path / "startup.txt", {"time": time, "iref": current, "v(pd)": pd, "v(supply)": supply})
    assert measure.main(["startup", str(data), "--typical", "1e-6"]) == 0
    value = float(capsys.readouterr().out.split("start_ns =")[1])
    assert value == pytest.approx(599.1, abs=10)


def test_settling_cli_dead_reference_prints_no_figure(tmp_path, capsys):
    time, current, pd, supply = startup_waveforms(ramp_final=0.0)
    data = write(tmp_path / "startup.txt", {"time": time, "iref": current, "v(pd)": pd, "v(supply)": supply})
    assert measure.main(["startup", str(data), "--typical", "1e-6"]) == 0
    assert "start_ns" not in capsys.readouterr().out


# inputs that must fail

def test_missing_file_fails(tmp_path):
    assert measure.main(["pattern", str(tmp_path / "none.txt"), "--rate", "1e6"]) == 1


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(drive) v(idle) v(supply)\n0 0 1.8 1.8\n1e-9 zero 1.8 1.8\n2e-9 0 1.8 1.8\n")
    assert measure.main(["pattern", str(bad), "--rate", "1e6"]) == 1


def test_short_row_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(drive) v(idle) v(supply)\n0 0 1.8 1.8\n1e-9 0 1.8\n2e-9 0 1.8 1.8\n")
    with pytest.raises(measure.MeasureError, match="row 3 has 3 fields for the 4 named columns"):
        measure.read_table(bad, ["time", "drive"])


def test_missing_column_fails(tmp_path):
    time, drive, idle, supply = can_waveforms(1e6, 100e-9)
    data = write(tmp_path / "pattern.txt", {"time": time, "v(drive)": drive, "v(supply)": supply})
    assert measure.main(["pattern", str(data), "--rate", "1e6"]) == 1


def test_startup_without_power_down_fails(tmp_path):
    time, current, pd, supply = startup_waveforms()
    data = write(tmp_path / "startup.txt", {"time": time, "iref": current, "v(pd)": 0 * pd, "v(supply)": supply})
    assert measure.main(["startup", str(data), "--typical", "1e-6"]) == 1
