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


def glitched_pattern(path):
    """A 1 Mbit/s pattern file whose IDLE drops for 50 ns inside a recessive run."""
    time, drive, idle, supply = can_waveforms(1e6, 100e-9)
    idle[(time > 5.3e-6) & (time < 5.35e-6)] = 0.0
    return write(path, {"time": time, "v(drive)": drive, "v(idle)": idle, "v(supply)": supply})


def test_pattern_cli_prints_figures(tmp_path, capsys):
    data = glitched_pattern(tmp_path / "pattern.txt")
    assert measure.main(["pattern", str(data), "--rate", "1e6"]) == 0
    out = capsys.readouterr().out
    assert "wrong_bits = 0" in out and "extra_edges = 2" in out and "errors = 2" in out


def test_pattern_run_too_short_fails():
    time, drive, idle, supply = can_waveforms(1e6, 100e-9, tail=0)
    keep = time < 20e-6
    with pytest.raises(measure.MeasureError):
        measure.pattern_errors(time[keep], drive[keep], idle[keep], supply[keep], 1e6, measure.CAN_PATTERN)


# bit symmetry

def fd_waveforms(rate, assert_delay, release_delays, bits=PATTERN, lead=2, tail=2, edge=20e-9, step=1e-9):
    """Drive with 20 ns edges, and an IDLE that rises assert_delay after each recessive run starts
    and falls release_delays[k] after the k-th run ends (the mid points of the drive's edges)."""
    period = 1 / rate
    levels = [1] * lead + list(bits) + [1] * tail
    time = np.arange(0, len(levels) * period, step)
    corners_t, corners_v = [0.0], [2.0 * (1 - levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            corners_t += [index * period, index * period + edge]
            corners_v += [corners_v[-1], 2.0 * (1 - levels[index])]
    corners_t.append(time[-1])
    corners_v.append(corners_v[-1])
    drive = np.interp(time, corners_t, corners_v)

    # the leading recessive bits release after the smallest delay, and the trailing run never ends
    idle = np.zeros_like(time)
    runs, start = [], -assert_delay
    for index in range(1, len(levels)):
        if levels[index] and not levels[index - 1]:
            start = index * period + edge / 2
        elif not levels[index] and levels[index - 1]:
            runs.append((start, index * period + edge / 2))
    runs.append((start, 2 * time[-1]))
    for (start, end), release in zip(runs, [min(release_delays)] + list(release_delays) + [0]):
        idle[(time >= start + assert_delay) & (time < end + release)] = VDD
    return time, drive, idle, np.full_like(time, VDD)


def test_symmetry_known_answer_at_5_mbit():
    # a recessive run reads short by the assertion delay less the release delay
    widths = measure.recessive_widths(*fd_waveforms(5e6, 86e-9, [66e-9] * 4), rate=5e6, bits=measure.CAN_PATTERN)
    assert len(widths) == 4
    assert widths == pytest.approx([-20e-9] * 4, abs=1.5e-9)


def test_symmetry_sign_follows_the_delays():
    widths = measure.recessive_widths(*fd_waveforms(2e6, 40e-9, [70e-9] * 4), rate=2e6, bits=measure.CAN_PATTERN)
    assert widths == pytest.approx([30e-9] * 4, abs=1.5e-9)


def test_symmetry_unequal_widths_in_both_orders():
    releases = [60e-9, 95e-9, 70e-9, 80e-9]
    for order in (releases, releases[::-1]):
        widths = measure.recessive_widths(*fd_waveforms(5e6, 80e-9, order), rate=5e6, bits=measure.CAN_PATTERN)
        expected = [release - 80e-9 for release in order]
        assert widths == pytest.approx(expected, abs=1.5e-9)
        assert min(widths) == pytest.approx(-20e-9, abs=1.5e-9)
        assert max(widths) == pytest.approx(15e-9, abs=1.5e-9)


def test_symmetry_counts_run_lengths_in_bits():
    # the five-bit run must not be taken for a one-bit run of five times the width
    time, drive, idle, supply = fd_waveforms(5e6, 86e-9, [66e-9] * 4)
    widths = measure.recessive_widths(time, drive, idle, supply, 5e6, measure.CAN_PATTERN)
    assert max(abs(width) for width in widths) < 25e-9


def test_symmetry_inverted_idle_fails():
    time, drive, idle, supply = fd_waveforms(5e6, 86e-9, [66e-9] * 4)
    with pytest.raises(measure.MeasureError, match="IDLE rises"):
        measure.recessive_widths(time, drive, VDD - idle, supply, 5e6, measure.CAN_PATTERN)


def test_symmetry_missed_run_fails():
    time, drive, idle, supply = fd_waveforms(5e6, 86e-9, [66e-9] * 4)
    idle[(time > 0.6e-6) & (time < 0.95e-6)] = 0.0  # the first one-bit run, 0.6 to 0.8 us, and its release
    with pytest.raises(measure.MeasureError, match="IDLE rises 0"):
        measure.recessive_widths(time, drive, idle, supply, 5e6, measure.CAN_PATTERN)


def test_symmetry_other_pattern_fails():
    with pytest.raises(measure.MeasureError, match="recessive runs"):
        measure.recessive_widths(*fd_waveforms(5e6, 86e-9, [66e-9] * 4), rate=5e6, bits="1" + measure.CAN_PATTERN[1:])


def test_symmetry_bad_rate_bits_or_flat_drive_fail():
    time, drive, idle, supply = fd_waveforms(5e6, 86e-9, [66e-9] * 4)
    for rate, bits in ((0, measure.CAN_PATTERN), (5e6, "01x1"), (5e6, "")):
        with pytest.raises(measure.MeasureError, match="rate must be positive"):
            measure.recessive_widths(time, drive, idle, supply, rate, bits)
    with pytest.raises(measure.MeasureError, match="never changes level"):
        measure.recessive_widths(time, 0 * drive, idle, supply, 5e6, measure.CAN_PATTERN)


def test_symmetry_cli_prints_shortest_and_longest(tmp_path, capsys):
    time, drive, idle, supply = fd_waveforms(5e6, 80e-9, [60e-9, 95e-9, 70e-9, 80e-9])
    data = write(tmp_path / "pattern.txt", {"time": time, "v(drive)": drive, "v(idle)": idle, "v(supply)": supply})
    assert measure.main(["pattern", str(data), "--rate", "5e6"]) == 0
    out = capsys.readouterr().out
    assert "errors = 0" in out
    assert float(out.split("symmetry_short_ns =")[1].split()[0]) == pytest.approx(-20, abs=1.5)
    assert float(out.split("symmetry_long_ns =")[1].split()[0]) == pytest.approx(15, abs=1.5)


def test_symmetry_cli_glitch_gives_no_figure(tmp_path, capsys):
    data = glitched_pattern(tmp_path / "pattern.txt")
    assert measure.main(["pattern", str(data), "--rate", "1e6"]) == 0
    out = capsys.readouterr().out
    assert "no symmetry figure" in out and "symmetry_short_ns" not in out


# start-up

PULSES = ((20e-6, 21e-6), (26e-6, 29e-6), (34e-6, 44e-6))


def startup_waveforms(taus=(200e-9, 200e-9, 200e-9), final=1e-6, ramp_final=None, overshoot=0.0, step=2e-9,
                      pulses=PULSES, stop=49e-6):
    """Reference current: on after the ramp, off during each PD pulse, then settling with that release's tau."""
    time = np.arange(0, stop, step)
    pd = np.zeros_like(time)
    current = np.full_like(time, final if ramp_final is None else ramp_final)
    for number, ((asserted, release), tau) in enumerate(zip(pulses, taus)):
        pd[(time >= asserted) & (time < release)] = VDD
        current[(time >= asserted) & (time < release)] = 0.0
        end = pulses[number + 1][0] if number + 1 < len(pulses) else stop
        after = (time >= release) & (time < end)
        t = time[after] - release
        current[after] = final * (1 - np.exp(-t / tau)) + overshoot * final * np.exp(-t / (3 * tau)) * np.sin(t / tau)
    return time, current, pd, np.full_like(time, VDD)


def delays(releases):
    return [delay for _, delay in releases]


def test_settling_known_time_constant():
    releases, _ = measure.settling(*startup_waveforms(), typical=1e-6)
    assert delays(releases) == pytest.approx([200e-9 * math.log(20)] * 3, rel=0.02)


def test_settling_gives_each_pulse_length():
    releases, _ = measure.settling(*startup_waveforms(), typical=1e-6)
    assert [pulse for pulse, _ in releases] == pytest.approx([1e-6, 3e-6, 10e-6], abs=5e-9)


def test_settling_scales_with_time_constant():
    releases, _ = measure.settling(*startup_waveforms(taus=(100e-9, 200e-9, 400e-9)), typical=1e-6)
    first, second, third = delays(releases)
    assert second / first == pytest.approx(2, rel=0.03)
    assert third / first == pytest.approx(4, rel=0.03)


@pytest.mark.parametrize("taus", [(100e-9, 300e-9, 150e-9), (300e-9, 100e-9, 150e-9), (150e-9, 100e-9, 300e-9)])
def test_settling_worst_release_in_every_order(taus, tmp_path, capsys):
    time, current, pd, supply = startup_waveforms(taus=taus)
    data = write(tmp_path / "startup.txt", {"time": time, "iref": current, "v(pd)": pd, "v(supply)": supply})
    assert measure.main(["startup", str(data), "--typical", "1e-6"]) == 0
    out = capsys.readouterr().out
    assert float(out.split("start_ns =")[1]) == pytest.approx(300e9 * 1e-9 * math.log(20), rel=0.02)
    for pulse, tau in zip((1, 3, 10), taus):
        assert float(out.split(f"start_after_{pulse}us_ns =")[1].split()[0]) == pytest.approx(tau * 1e9 * math.log(20), rel=0.02)


def test_settling_takes_the_later_band_edge_in_both_orders():
    # overshoot leaves the band on the high side last; a slow tail leaves it on the low side last
    ring, _ = measure.settling(*startup_waveforms(taus=(100e-9,) * 3, overshoot=0.5), typical=1e-6)
    plain, _ = measure.settling(*startup_waveforms(taus=(100e-9,) * 3), typical=1e-6)
    assert all(r > p for r, p in zip(delays(ring), delays(plain)))
    time, current, pd, supply = startup_waveforms(taus=(100e-9,) * 3, overshoot=0.5)
    late = (time > 30.5e-6) & (time < 30.6e-6)
    current[late] = 0.9e-6
    low_last, _ = measure.settling(time, current, pd, supply, typical=1e-6)
    assert delays(low_last)[1] == pytest.approx(1.6e-6, abs=10e-9)
    assert delays(low_last)[0] == pytest.approx(delays(ring)[0], abs=1e-12)


def test_settling_no_figure_when_ramp_left_reference_dead():
    releases, why = measure.settling(*startup_waveforms(ramp_final=0.0), typical=1e-6)
    assert releases is None and "ramp" in why


def test_settling_no_figure_when_final_current_is_low():
    releases, why = measure.settling(*startup_waveforms(final=0.4e-6), typical=1e-6)
    assert releases is None and "half" in why


def test_settling_no_figure_when_a_release_runs_into_the_next_pulse():
    # 1.6 us of time constant needs 4.8 us to reach the band, and the next pulse comes 5 us after release
    releases, why = measure.settling(*startup_waveforms(taus=(200e-9, 1.6e-6, 200e-9)), typical=1e-6)
    assert releases is None and "release at 28.99" in why and "had not settled" in why


def test_settling_window_ends_where_pd_starts_to_rise():
    # PD rises over 10 ns, and the current collapses 4 ns into the edge, before PD reaches half the supply
    time, current, pd, supply = startup_waveforms()
    for asserted, _ in PULSES[1:]:
        edge = (time >= asserted - 10e-9) & (time < asserted)
        pd[edge] = VDD * (time[edge] - (asserted - 10e-9)) / 10e-9
        current[(time >= asserted - 6e-9) & (time < asserted)] = 0.0
    releases, why = measure.settling(time, current, pd, supply, typical=1e-6)
    assert releases is not None, why
    assert delays(releases) == pytest.approx([200e-9 * math.log(20)] * 3, rel=0.02)


def test_settling_cli(tmp_path, capsys):
    time, current, pd, supply = startup_waveforms()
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


def test_startup_with_a_pulse_that_left_the_reference_on_fails(tmp_path):
    time, current, pd, supply = startup_waveforms()
    current[(time >= 26e-6) & (time < 29e-6)] = 1e-6
    data = write(tmp_path / "startup.txt", {"time": time, "iref": current, "v(pd)": pd, "v(supply)": supply})
    assert measure.main(["startup", str(data), "--typical", "1e-6"]) == 1
