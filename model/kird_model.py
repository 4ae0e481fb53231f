"""KIRD behavioural model: trips, hysteresis, delay, noise, the false-toggle rate and the bus-idle timeout from
block parameters."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid
from scipy.signal import lfilter

BUS_NOISE_RMS = 0.050
BUS_NOISE_BAND = 1e6
NOISE_BAND = (10.0, 1e6)

# delay bench: 0 to 2 V differential steps with 20 ns edges, timed from mid-edge
STEP_HIGH = 2.0
STEP_EDGE = 20e-9


@dataclass
class Attenuator:
    """Taps linearised about a trip:

        taph - tapl = alpha_h vcanh - alpha_l vcanl - k_ref vref_sw - k_hys vhys + residual

    For a matched network alpha = Gt/Sigma, k_ref = Gi1/Sigma and k_hys = Gi2/Sigma on both sides.
    """
    alpha_h: float
    alpha_l: float
    k_ref: float
    k_hys: float
    residual: float = 0.0
    tap_resistance: float = 0.0

    @property
    def alpha(self):
        return (self.alpha_h + self.alpha_l) / 2

    @classmethod
    def from_units(cls, rt, rb, ri1, ri2, rt_canl=None):
        """Ideal network from resistor values; CANL may carry its own Rt."""
        rt_canl = rt if rt_canl is None else rt_canl
        sigma_h = 1 / rt + 1 / rb + 1 / ri1 + 1 / ri2
        sigma_l = 1 / rt_canl + 1 / rb + 1 / ri1 + 1 / ri2
        return cls(alpha_h=(1 / rt) / sigma_h, alpha_l=(1 / rt_canl) / sigma_l,
                   k_ref=(1 / ri1) / sigma_l, k_hys=(1 / ri2) / sigma_l, tap_resistance=1 / sigma_h)


@dataclass
class Preamplifier:
    gain: float
    offset: float             # at the taps, taph - tapl where outp = outn
    bandwidth: float          # Hz, taps to outputs, loaded by kird_dec
    input_capacitance: float  # differential, seen from the taps
    swing_high: float = 0.5   # outp - outn when saturated
    swing_low: float = -0.5


@dataclass
class DecisionStage:
    threshold_up: float       # outp - outn at its inputs where out falls (IDLE releases)
    threshold_down: float     # where out rises again
    delay_fall: float         # input crossing to out at mid-supply, out falling
    delay_rise: float


@dataclass
class Logic:
    delay_fall: float         # idle_raw to IDLE, both at mid-supply
    delay_rise: float


def trip(attenuator, vref_sw, vhys, vcm, offset):
    """Bus differential at which taph - tapl reaches the chain's tap-referred offset.

    With vcanh = vcm + vd/2 and vcanl = vcm - vd/2, any difference between alpha_h and alpha_l
    turns the common mode into differential.
    """
    a = attenuator
    return (offset + a.k_ref * vref_sw + a.k_hys * vhys - a.residual
            - (a.alpha_h - a.alpha_l) * vcm) / a.alpha


def chain_offset(preamplifier, threshold):
    """Tap-referred offset: the preamplifier's own plus the decision threshold divided by its gain."""
    return preamplifier.offset + threshold / preamplifier.gain


def rise_trip(attenuator, preamplifier, decision, vref_sw, vhys_high, vcm):
    return trip(attenuator, vref_sw, vhys_high, vcm, chain_offset(preamplifier, decision.threshold_up))


def fall_trip(attenuator, preamplifier, decision, vref_sw, vhys_low, vcm):
    return trip(attenuator, vref_sw, vhys_low, vcm, chain_offset(preamplifier, decision.threshold_down))


def rise_error(model_rise, chain_rise):
    return abs(model_rise - chain_rise)


def ideal_trips(vref_sw, rt, ri1, ri2):
    """Falling trip, rising trip and hysteresis of a perfectly matched attenuator."""
    fall = vref_sw * rt / ri1
    rise = vref_sw * rt * (1 / ri1 + 1 / ri2)
    return fall, rise, vref_sw * rt / ri2


def low_pass(signal, time_step, time_constant):
    """First-order lag, starting settled at the first sample."""
    if time_constant <= 0:
        return np.array(signal, dtype=float)
    decay = np.exp(-time_step / time_constant)
    output, _ = lfilter([1 - decay], [1, -decay], signal, zi=[decay * signal[0]])
    return output


def saturate(signal, gain, swing_high, swing_low):
    """Differential pair: linear gain near balance, limited by the tail current at each side."""
    scaled = gain * np.asarray(signal)
    return np.where(scaled >= 0, swing_high * np.tanh(scaled / swing_high),
                    -swing_low * np.tanh(scaled / -swing_low))


def decision_crossing(attenuator, preamplifier, trip_level, rising, time_step=2e-12, span=400e-9):
    """Time from mid-edge of the bus step to the preamplifier output crossing the decision threshold.

    The bus edge is filtered by the tap time constant (tap resistance times the preamplifier's input
    capacitance), the tap overdrive is amplified with saturation, and the preamplifier's bandwidth adds
    a second lag.
    """
    time = np.arange(0, span, time_step)
    ramp = np.clip(time / STEP_EDGE, 0, 1) * STEP_HIGH
    bus = ramp if rising else STEP_HIGH - ramp

    tap_constant = attenuator.tap_resistance * preamplifier.input_capacitance
    taps = attenuator.alpha * (low_pass(bus, time_step, tap_constant) - trip_level)
    amplified = saturate(taps, preamplifier.gain, preamplifier.swing_high, preamplifier.swing_low)
    output = low_pass(amplified, time_step, 1 / (2 * np.pi * preamplifier.bandwidth))

    crossed = np.nonzero(output > 0)[0] if rising else np.nonzero(output < 0)[0]
    if len(crossed) == 0 or crossed[0] == 0:
        raise ValueError("the preamplifier output never crosses the decision threshold")
    index = crossed[0]
    fraction = output[index - 1] / (output[index - 1] - output[index])
    return time[index - 1] + fraction * time_step - STEP_EDGE / 2


def delays(attenuator, preamplifier, decision, logic, rise_level, fall_level):
    """Dominant step (IDLE releases) and recessive step (IDLE asserts) delays."""
    dominant = (decision_crossing(attenuator, preamplifier, rise_level, rising=True)
                + decision.delay_fall + logic.delay_fall)
    recessive = (decision_crossing(attenuator, preamplifier, fall_level, rising=False)
                 + decision.delay_rise + logic.delay_rise)
    return dominant, recessive


def bus_noise_terms(frequency, attenuator, preamplifier, attenuator_density, preamplifier_density,
                    decision_density, bias_density=0.0):
    """Bus-referred densities (V^2/Hz) of each block.

    The attenuator, preamplifier and bias densities are referred to the taps; the decision stage's is
    at its own inputs and goes back through the preamplifier's gain first.
    """
    frequency = np.asarray(frequency, dtype=float)

    def spread(density):
        return np.broadcast_to(np.asarray(density, dtype=float), frequency.shape)

    gain_squared = preamplifier.gain ** 2 / (1 + (frequency / preamplifier.bandwidth) ** 2)
    at_taps = {
        "attenuator": spread(attenuator_density),
        "preamplifier": spread(preamplifier_density),
        "decision": spread(decision_density) / gain_squared,
        "bias": spread(bias_density),
    }
    return {block: density / attenuator.alpha ** 2 for block, density in at_taps.items()}


def bus_noise_density(frequency, attenuator, preamplifier, attenuator_density, preamplifier_density,
                      decision_density, bias_density=0.0):
    terms = bus_noise_terms(frequency, attenuator, preamplifier, attenuator_density, preamplifier_density,
                            decision_density, bias_density)
    return sum(terms.values())


def integrated_noise(frequency, density, band=NOISE_BAND):
    """Rms of a density (V^2/Hz) over the band; the samples must cover it."""
    frequency = np.asarray(frequency)
    density = np.asarray(density)
    if frequency[0] > band[0] * 1.0001 or frequency[-1] < band[1] * 0.9999:
        raise ValueError("the density does not cover the noise band")
    inside = (frequency >= band[0] * 0.9999) & (frequency <= band[1] * 1.0001)
    return float(np.sqrt(trapezoid(density[inside], frequency[inside])))


def rice_rate(level, sigma, band=BUS_NOISE_BAND):
    """Up-crossings per second of a level by zero-mean Gaussian noise flat from 0 to band.

    Rice's formula, nu = sqrt(-R''(0)/R(0)) / (2 pi) exp(-u^2 / 2 sigma^2), with
    sqrt(-R''(0)/R(0)) = 2 pi band / sqrt(3) for a flat band. It holds for stationary Gaussian noise.
    """
    return band / np.sqrt(3) * np.exp(-level ** 2 / (2 * sigma ** 2))


def false_toggle_rate(rise_level, chain_noise, bus_noise=BUS_NOISE_RMS, band=BUS_NOISE_BAND):
    """False IDLE releases per second on an idle bus (0 V differential) carrying Gaussian noise.

    Assumptions: the bus noise is Gaussian, stationary and flat to band; the chain's own bus-referred
    noise is independent of it and adds in quadrature, with the same band shape (it is a hundred times
    smaller, so its shape hardly matters); the chain follows the bus far beyond band, so it acts as a
    comparator at the rising trip; and after each release the noise falls below the falling trip long
    before the next up-crossing, so every up-crossing of the rising trip is one false release.
    """
    sigma = np.hypot(bus_noise, chain_noise)
    return float(rice_rate(rise_level, sigma, band))


# Bus-idle timer. GAP selects the bit rate, and the mirror units that charge the timing capacitor
# against the 24 units of the reference branch.
GAP_BIT_TIME = {1: 1e-6, 2: 2e-6, 3: 4e-6, 4: 8e-6, 5: 12e-6}
GAP_UNITS = {1: 24, 2: 12, 3: 6, 4: 3, 5: 2}
REFERENCE_UNITS = 24


@dataclass
class Timer:
    """The timer's own parameters: R C of the V-to-I resistor and the capacitor, and the divider
    taps vset (forced across R) and vth (the comparator's threshold), both fractions of vref_sw."""
    rc: float
    vset: float
    vth: float

    @classmethod
    def from_ramp(cls, slope, vset, vth, gap=1):
        """R C from the capacitor's ramp rate at one setting: I = (N/Nref) vset/R, so slope = I/C."""
        return cls(rc=GAP_UNITS[gap] / REFERENCE_UNITS * vset / slope, vset=vset, vth=vth)


def timeout(timer, gap):
    """Time from run rising to the ramp reaching vth: R C (vth/vset) (Nref/N)."""
    return timer.rc * timer.vth / timer.vset * REFERENCE_UNITS / GAP_UNITS[gap]


def timeout_bits(timer, gap):
    return timeout(timer, gap) / GAP_BIT_TIME[gap]
