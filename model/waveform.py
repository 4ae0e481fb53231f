"""Measurements on the block simulations: crossings, slopes, corner frequencies and noise by block."""

import numpy as np


class MeasurementError(ValueError):
    pass


def crossing(x, y, level, rising, after=None):
    """First x where y crosses level in the given direction, by linear interpolation."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - level
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("the waveform holds a NaN")
    start = 0 if after is None else int(np.searchsorted(x, after))
    before, later = y[start:-1], y[start + 1:]
    hits = np.nonzero((before < 0) & (later >= 0))[0] if rising else np.nonzero((before > 0) & (later <= 0))[0]
    if len(hits) == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    index = start + hits[0]
    fraction = y[index] / (y[index] - y[index + 1])
    return float(x[index] + fraction * (x[index + 1] - x[index]))


def slope_at(x, y, at, half_width):
    """Least-squares slope of y against x over the points within half_width of at."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    inside = np.abs(x - at) <= half_width
    if inside.sum() < 3:
        raise MeasurementError("too few points for a slope")
    return float(np.polyfit(x[inside], y[inside], 1)[0])


def corner_frequency(frequency, magnitude):
    """Frequency where a low-pass magnitude first falls 3 dB below its lowest-frequency value."""
    magnitude = np.abs(np.asarray(magnitude, dtype=float))
    target = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasurementError("no -3 dB point in the sweep")
    index = below[0]
    # interpolate in log frequency and log magnitude
    lf = np.log(frequency[index - 1:index + 1])
    lm = np.log(magnitude[index - 1:index + 1])
    fraction = (np.log(target) - lm[0]) / (lm[1] - lm[0])
    return float(np.exp(lf[0] + fraction * (lf[1] - lf[0])))


def device_totals(vectors, prefix="onoise"):
    """Per-device output noise vectors of a .noise run with a summary, without their parts.

    ngspice names a device's total onoise.m.x1.m0 or onoise_r.x1.r0 and its parts by a further
    '.' or '_' field (onoise.m.x1.m0.id, onoise_r1_thermal), so a name that extends another so is a part.
    """
    names = {name for name in vectors
             if name.startswith((prefix + ".", prefix + "_")) and name != prefix + "_spectrum"}
    totals = []
    for name in sorted(names):
        cuts = [index for index, character in enumerate(name) if character in "._" and index > len(prefix)]
        if not any(name[:index] in names for index in cuts):
            totals.append(name)
    if not totals:
        raise MeasurementError("the noise run holds no device contributions")
    return totals


def block_of(name, prefix="onoise"):
    """Top-level instance that holds a device: onoise.m.xpre_copy.xm1.msky130_fd_pr__pfet_01v8 gives
    xpre_copy, and a device of the deck itself (onoise_rtesth) gives its own name."""
    path = name[len(prefix) + 1:].split(".")
    return path[1] if len(path) > 2 else path[-1]


def noise_by_block(vectors, blocks):
    """Sum of squared output densities of every device, grouped by the first block name it starts with.

    blocks maps a group name to the instance names it holds; what matches none goes to 'other'.
    """
    totals = device_totals(vectors)
    length = len(vectors[totals[0]])
    groups = {group: np.zeros(length) for group in list(blocks) + ["other"]}
    for name in totals:
        instance = block_of(name)
        group = next((g for g, members in blocks.items() if instance in members), "other")
        groups[group] = groups[group] + np.asarray(vectors[name]) ** 2
    return groups
