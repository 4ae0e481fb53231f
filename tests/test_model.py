import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import kird_model as model  # noqa: E402
import waveform  # noqa: E402
import ngspice  # noqa: E402

# attenuator in units of Ru: Rb is two parallel strings of 3 units
RT, RB, RI1, RI2 = 6, 1.5, 11, 72


def ideal_blocks(offset=0.0, threshold_up=0.0, threshold_down=0.0, gain=7.0):
    preamplifier = model.Preamplifier(gain=gain, offset=offset, bandwidth=10e6, input_capacitance=0.5e-12)
    decision = model.DecisionStage(threshold_up, threshold_down, delay_fall=0.0, delay_rise=0.0)
    return preamplifier, decision


def nodal_trip(rt_canh, rt_canl, vref_sw, vhys, vcm):
    """Bus differential where the two taps of an ideal network meet, solved node by node."""
    def tap_difference(vd):
        sigma_h = 1 / rt_canh + 1 / RB + 1 / RI1 + 1 / RI2
        sigma_l = 1 / rt_canl + 1 / RB + 1 / RI1 + 1 / RI2
        taph = ((vcm + vd / 2) / rt_canh) / sigma_h
        tapl = ((vcm - vd / 2) / rt_canl + vref_sw / RI1 + vhys / RI2) / sigma_l
        return taph - tapl
    return brentq(tap_difference, -5, 5, xtol=1e-12)


# Trips and hysteresis

def test_trips_from_known_ratios():
    attenuator = model.Attenuator.from_units(RT, RB, RI1, RI2)
    preamplifier, decision = ideal_blocks()
    rise = model.rise_trip(attenuator, preamplifier, decision, 1.2, 1.2, 2.5)
    fall = model.fall_trip(attenuator, preamplifier, decision, 1.2, 0.0, 2.5)
    assert attenuator.alpha == pytest.approx(0.178, abs=5e-4)
    assert fall == pytest.approx(0.654545, abs=1e-6)
    assert rise == pytest.approx(0.754545, abs=1e-6)
    assert rise - fall == pytest.approx(0.100000, abs=1e-6)
    assert model.ideal_trips(1.2, RT, RI1, RI2) == pytest.approx((0.654545, 0.754545, 0.1), abs=1e-6)


def test_offsets_move_the_trips_by_their_sign():
    attenuator = model.Attenuator.from_units(RT, RB, RI1, RI2)
    base = model.rise_trip(attenuator, *ideal_blocks(), 1.2, 1.2, 2.5)

    # 1 mV at the taps, once from the preamplifier and once from the decision stage through a gain of 7
    from_preamplifier = model.rise_trip(attenuator, *ideal_blocks(offset=1e-3), 1.2, 1.2, 2.5)
    from_decision = model.rise_trip(attenuator, *ideal_blocks(threshold_up=7e-3), 1.2, 1.2, 2.5)
    assert from_preamplifier - base == pytest.approx(1e-3 / attenuator.alpha, rel=1e-9)
    assert from_decision - base == pytest.approx(1e-3 / attenuator.alpha, rel=1e-9)

    lower = model.fall_trip(attenuator, *ideal_blocks(threshold_down=-7e-3), 1.2, 0.0, 2.5)
    assert lower - model.fall_trip(attenuator, *ideal_blocks(), 1.2, 0.0, 2.5) == pytest.approx(
        -1e-3 / attenuator.alpha, rel=1e-9)


@pytest.mark.parametrize("rt_canh, rt_canl, direction", [(6, 7, -1), (7, 6, +1)])
def test_unequal_attenuation_turns_common_mode_into_differential(rt_canh, rt_canl, direction):
    # one extra Rt unit on one side moves the trips by 0.3 to 0.45 V at 3 V of common mode,
    # down when CANL has it and up when CANH has it
    attenuator = model.Attenuator.from_units(rt_canh, RB, RI1, RI2, rt_canl=rt_canl)
    preamplifier, decision = ideal_blocks()
    for vcm in (2.0, 3.0):
        fall = model.fall_trip(attenuator, preamplifier, decision, 1.2, 0.0, vcm)
        assert fall == pytest.approx(nodal_trip(rt_canh, rt_canl, 1.2, 0.0, vcm), abs=1e-9)
    shift = model.fall_trip(attenuator, preamplifier, decision, 1.2, 0.0, 3.0) - 0.654545
    assert 0.3 < direction * shift < 0.45
    if rt_canl == 7:
        assert attenuator.alpha_l == pytest.approx(0.156, abs=5e-4)
        assert not 0.5 <= model.fall_trip(attenuator, preamplifier, decision, 1.2, 0.0, 3.0) <= 0.8


@pytest.mark.parametrize("model_rise, chain_rise", [(0.7568, 0.7541), (0.7541, 0.7568)])
def test_rise_error_is_positive_in_either_order(model_rise, chain_rise):
    assert model.rise_error(model_rise, chain_rise) == pytest.approx(2.7e-3, abs=1e-12)


# False toggles

def test_rice_rate_known_answers():
    band = 1e6
    assert model.rice_rate(0.0, 0.05, band) == pytest.approx(band / math.sqrt(3), rel=1e-12)
    assert model.rice_rate(0.15, 0.05, band) == pytest.approx(577350.27 * math.exp(-4.5), rel=1e-7)


def test_chain_noise_adds_in_quadrature():
    # 50 mV on the bus and 86.6 mV from the chain give 100 mV rms in all
    rate = model.false_toggle_rate(0.15, 0.05 * math.sqrt(3))
    assert rate == pytest.approx(577350.27 * math.exp(-0.15 ** 2 / (2 * 0.1 ** 2)), rel=1e-6)
    assert model.false_toggle_rate(0.755, 250e-6) < 1e-40


# Noise

def test_flat_density_integrates_to_its_band():
    frequency = np.logspace(1, 6, 101)
    density = np.full_like(frequency, 1e-14)
    assert model.integrated_noise(frequency, density) == pytest.approx(math.sqrt(1e-14 * (1e6 - 10)), rel=1e-9)
    with pytest.raises(ValueError):
        model.integrated_noise(frequency[10:], density[10:])


def test_bus_density_divides_by_alpha_and_refers_the_decision_stage_through_the_gain():
    attenuator = model.Attenuator(0.2, 0.2, 0.1, 0.01)
    preamplifier = model.Preamplifier(gain=10, offset=0, bandwidth=1e12, input_capacitance=0)
    ones = np.ones(3)
    density = model.bus_noise_density([10, 1e3, 1e5], attenuator, preamplifier, ones, 2 * ones, 100 * ones)
    assert density == pytest.approx((1 + 2 + 1) / 0.04 * ones)


# Delay

def ramp_crossing(level, time_constant, rising=True):
    """Crossing of a 0 to 2 V, 20 ns ramp through a first-order lag, from mid-edge."""
    slope = 2.0 / 20e-9
    if time_constant == 0:
        return level / slope - 10e-9
    def lagged(t):
        value = slope * (t - time_constant * (1 - math.exp(-t / time_constant))) if t <= 20e-9 else \
            2.0 - (2.0 - slope * (20e-9 - time_constant * (1 - math.exp(-20e-9 / time_constant)))) \
            * math.exp(-(t - 20e-9) / time_constant)
        return value - (level if rising else 2.0 - level)
    return brentq(lagged, 1e-15, 400e-9, xtol=1e-15) - 10e-9


@pytest.mark.parametrize("rising", [True, False])
def test_decision_crossing_follows_the_edge(rising):
    level = 0.755 if rising else 0.655
    attenuator = model.Attenuator(0.178, 0.178, 0.1, 0.01, tap_resistance=25e3)

    # a fast preamplifier with a large gain crosses when the taps do
    fast = model.Preamplifier(gain=1e4, offset=0, bandwidth=1e15, input_capacitance=0.0,
                              swing_high=0.8, swing_low=-0.7)
    crossing = model.decision_crossing(attenuator, fast, level, rising=rising, time_step=1e-12)
    expected = ramp_crossing(level, 0.0) if rising else ramp_crossing(2.0 - level, 0.0)
    assert crossing == pytest.approx(expected, abs=2e-12)

    # 400 fF on 25 kOhm is 10 ns at the taps
    lagged = model.Preamplifier(gain=1e4, offset=0, bandwidth=1e15, input_capacitance=0.4e-12,
                                swing_high=0.8, swing_low=-0.7)
    crossing = model.decision_crossing(attenuator, lagged, level, rising=rising, time_step=1e-12)
    assert crossing == pytest.approx(ramp_crossing(level if rising else 2.0 - level, 10e-9), abs=5e-12)


def test_delays_add_the_decision_stage_and_logic_for_each_edge():
    attenuator = model.Attenuator(0.178, 0.178, 0.1, 0.01, tap_resistance=25e3)
    preamplifier = model.Preamplifier(gain=1e4, offset=0, bandwidth=1e15, input_capacitance=0.0)
    decision = model.DecisionStage(0.0, 0.0, delay_fall=30e-9, delay_rise=40e-9)
    logic = model.Logic(delay_fall=1e-9, delay_rise=3e-9)
    dominant, recessive = model.delays(attenuator, preamplifier, decision, logic, 0.755, 0.655)
    assert dominant == pytest.approx(-2.45e-9 + 31e-9, abs=5e-12)
    assert recessive == pytest.approx((1.345 - 1.0) * 10e-9 + 43e-9, abs=5e-12)


@pytest.mark.parametrize("high, low", [(0.86, -0.71), (0.71, -0.86)])
def test_saturation_keeps_each_side(high, low):
    out = model.saturate(np.array([-1.0, -1e-6, 0.0, 1e-6, 1.0]), 7.0, high, low)
    assert out[0] == pytest.approx(low, rel=1e-6)
    assert out[-1] == pytest.approx(high, rel=1e-6)
    assert out[1] == pytest.approx(-7e-6, rel=1e-6)
    assert out[3] == pytest.approx(7e-6, rel=1e-6)


# Measurements

def test_crossing_tells_the_edges_apart():
    x = np.arange(6.0)
    y = np.array([0, 2, 0, 2, 0, 2])
    assert waveform.crossing(x, y, 1.0, rising=True) == pytest.approx(0.5)
    assert waveform.crossing(x, y, 1.0, rising=False) == pytest.approx(1.5)
    assert waveform.crossing(x, y, 1.0, rising=True, after=2.0) == pytest.approx(2.5)
    with pytest.raises(waveform.MeasurementError):
        waveform.crossing(x, y, 3.0, rising=True)
    with pytest.raises(waveform.MeasurementError):
        waveform.crossing(x, np.array([0, 2, np.nan, 2, 0, 2]), 1.0, rising=True)


def test_corner_frequency_and_slope():
    frequency = np.logspace(1, 10, 181)
    pole = 11.7e6
    magnitude = 6.9 / np.sqrt(1 + (frequency / pole) ** 2)
    assert waveform.corner_frequency(frequency, magnitude) == pytest.approx(pole, rel=0.01)
    taps = np.linspace(-0.01, 0.01, 21)
    assert waveform.slope_at(taps, 6.9 * taps + 0.002, 0.0, 0.003) == pytest.approx(6.9)


def test_noise_by_block_counts_each_device_once():
    vectors = {
        "frequency": np.array([10.0, 1e6]),
        "onoise_spectrum": np.array([5.0, 5.0]),
        "onoise.m.xpre_copy.x1.msky130_fd_pr__pfet_01v8_lvt": np.array([3.0, 3.0]),
        "onoise.m.xpre_copy.x1.msky130_fd_pr__pfet_01v8_lvt.id": np.array([2.0, 2.0]),
        "onoise.m.xpre_copy.x1.msky130_fd_pr__pfet_01v8_lvt.1overf": np.array([2.2, 2.2]),
        "onoise_r.xatt_copy.x4.rbody": np.array([4.0, 4.0]),
        "onoise_r.xatt_copy.x4.rbody_thermal": np.array([4.0, 4.0]),
        "onoise_rtesth": np.array([0.0, 1.0]),
        "onoise_rvref": np.array([1.0, 0.0]),
    }
    groups = waveform.noise_by_block(vectors, {"attenuator": ["xatt_copy", "rtesth"], "preamplifier": ["xpre_copy"]})
    assert groups["preamplifier"] == pytest.approx([9.0, 9.0])
    assert groups["attenuator"] == pytest.approx([16.0, 17.0])
    assert groups["other"] == pytest.approx([1.0, 0.0])


# Simulation results that are missing or garbled

def test_scalars_read_a_good_log():
    values = ngspice.scalars((CASES / "model_ngspice_good.txt").read_text(), ["vref_sw", "vhys_low"])
    assert values == {"vref_sw": 1.19853, "vhys_low": pytest.approx(4.617219e-4)}


@pytest.mark.parametrize("case", ["missing", "nan", "text"])
def test_scalars_refuse_a_bad_log(case):
    with pytest.raises(ngspice.SimulationError):
        ngspice.scalars((CASES / f"model_ngspice_{case}.txt").read_text(), ["vref_sw", "vhys_low"])


def test_table_reads_wrdata_and_refuses_garbled_rows():
    data = ngspice.table(CASES / "model_wrdata_good.txt", ["time", "pins", "out"])
    assert data["pins"][2] == pytest.approx(5e-3)
    for case in ("model_wrdata_nan.txt", "model_wrdata_short_row.txt", "model_no_such_file.txt"):
        with pytest.raises(ngspice.SimulationError):
            ngspice.table(CASES / case, ["time", "pins", "out"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.table(CASES / "model_wrdata_good.txt", ["time", "logic"])


def test_raw_reads_noise_and_refuses_a_broken_file():
    vectors = ngspice.raw_ascii(CASES / "model_raw_good.txt")
    assert vectors["onoise_r1"] == pytest.approx([1e-8, 2e-8])
    for case in ("model_raw_truncated.txt", "model_raw_nan.txt"):
        with pytest.raises(ngspice.SimulationError):
            ngspice.raw_ascii(CASES / case)


def test_a_failing_deck_raises(tmp_path):
    deck = tmp_path / "model_broken_deck.sp"
    shutil.copy(CASES / "model_broken_deck.sp", deck)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, timeout=60)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.75"])
def test_emit_stops_on_a_figure_that_is_not_a_number(value, capsys):
    with pytest.raises(SystemExit) as stop:
        characterise.emit({"rise_trip_v": 0.75, "fall_trip_v": value})
    assert stop.value.code not in (0, None)
    assert capsys.readouterr().out == ""


def test_emit_prints_plain_numbers(capsys):
    characterise.emit({"rise_error_mv": 3.1, "false_toggles_per_s": 1.2e-44})
    assert capsys.readouterr().out == "rise_error_mv = 3.1\nfalse_toggles_per_s = 1.2e-44\n"


# Bus-idle timeout

def test_timeout_known_answer():
    # 500 kOhm and 6 pF, forcing 0.45 V and firing at 0.675 V: 3 us times 1.5 on the fastest setting
    timer = model.Timer(rc=500e3 * 6e-12, vset=0.45, vth=0.675)
    assert model.timeout(timer, 1) == pytest.approx(4.5e-6, rel=1e-12)
    assert model.timeout_bits(timer, 1) == pytest.approx(4.5, rel=1e-12)


@pytest.mark.parametrize("gap, ratio", [(2, 2), (3, 4), (4, 8), (5, 12)])
def test_timeout_scales_with_the_units_and_keeps_its_bits(gap, ratio):
    timer = model.Timer(rc=3e-6, vset=0.45, vth=0.675)
    assert model.timeout(timer, gap) == pytest.approx(ratio * model.timeout(timer, 1), rel=1e-12)
    # the slowest setting runs at 12 bit times where the mirror gives a twelfth of the current
    assert model.timeout_bits(timer, gap) == pytest.approx(4.5 * ratio * 1e-6 / model.GAP_BIT_TIME[gap], rel=1e-12)


def test_timer_from_ramp_inverts_the_slope():
    # 0.45 V over 3 us gives 0.15 V/us on the fastest setting, and a twelfth of it on the slowest
    assert model.Timer.from_ramp(0.15e6, 0.45, 0.675).rc == pytest.approx(3e-6, rel=1e-12)
    assert model.Timer.from_ramp(0.15e6 / 12, 0.45, 0.675, gap=5).rc == pytest.approx(3e-6, rel=1e-12)
    # a steeper ramp means a shorter R C
    assert model.Timer.from_ramp(0.3e6, 0.45, 0.675).rc == pytest.approx(1.5e-6, rel=1e-12)
