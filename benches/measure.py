#!/usr/bin/env python3
"""Figures that ngspice's .meas can't give: bit errors and bit symmetry over a CAN pattern, BUSIDLE over a
frame and its gap, and reference settling."""

import argparse
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames; return {name: array} for the wanted columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = [name.lower() for name in lines[0]]
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(names):
            raise MeasureError(f"{path}: row {number} has {len(line)} fields for the {len(names)} named columns")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    table = {}
    for wanted in columns:
        match = [index for index, name in enumerate(names) if name == wanted or name.endswith(f"({wanted})")]
        if len(match) != 1:
            raise MeasureError(f"{path}: no single column named {wanted} (columns: {' '.join(names)})")
        table[wanted] = data[:, match[0]]
    return table


def crossings(time, signal, level):
    """Times where the signal crosses level, by linear interpolation, with the direction (+1 up, -1 down)."""
    above = signal > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


# CAN pattern

# 0 is dominant. Single bits of both levels and runs of five, the longest that bit stuffing allows
CAN_PATTERN = "01011111000001011001"

def drive_threshold(drive, rate, bits):
    """Mid level of the pattern's drive, after checking the rate, the bits and that the drive moves."""
    if rate <= 0 or not bits or set(bits) - {"0", "1"}:
        raise MeasureError("the rate must be positive and the pattern a string of 0 and 1")
    if drive.max() - drive.min() < 0.5:
        raise MeasureError("the drive never changes level, so there is no pattern")
    return (drive.max() + drive.min()) / 2


def pattern_errors(time, drive, idle, supply, rate, bits):
    """(wrong bits, extra IDLE edges). bits is the pattern as a string, 0 dominant and 1 recessive.

    A dominant bit is a high drive, and IDLE must be high for a recessive bit. The first edge of the
    drive marks the start of bit 0. Each bit is sampled at 75% of its length, where CAN samples, and
    every crossing of half the supply by IDLE counts as an edge.
    """
    threshold = drive_threshold(drive, rate, bits)
    pattern = np.array([bit == "1" for bit in bits])
    period = 1.0 / rate
    edges = crossings(time, drive, threshold)
    start = edges[0][0]
    samples = start + (np.arange(len(pattern)) + 0.75) * period
    if samples[-1] > time[-1]:
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before the last bit's sample point")
    expected = np.interp(samples, time, drive) < threshold
    if np.any(expected != pattern):
        raise MeasureError(f"the drive does not carry the pattern {bits} at {rate:g} bit/s")
    seen = np.interp(samples, time, idle) > np.interp(samples, time, supply) / 2
    wrong = int(np.sum(expected != seen))

    levels = [drive[0] < threshold, *expected, drive[-1] < threshold]
    wanted_edges = sum(a != b for a, b in zip(levels, levels[1:]))
    idle_edges = len(crossings(time, idle - supply / 2, 0.0))
    return wrong, max(0, idle_edges - wanted_edges)


def recessive_widths(time, drive, idle, supply, rate, bits):
    """IDLE's width over each recessive run of the pattern minus the run's length, in seconds, in order.

    A run counts when a dominant bit stands on both sides of it inside the pattern, so the
    leading and trailing recessive bits are left out. It starts where the drive falls through
    its mid level and ends where it rises again. IDLE must rise across half the supply once
    inside the run and fall once between its end and the next run; anything else is an error,
    because the width would then be undefined.
    """
    threshold = drive_threshold(drive, rate, bits)
    period = 1.0 / rate
    drive_edges = crossings(time, drive, threshold)
    idle_edges = crossings(time, idle - supply / 2, 0.0)
    expected = [len(run) for run in bits.strip("1").split("0") if run]

    runs = [(start, end) for (start, down), (end, up) in zip(drive_edges, drive_edges[1:]) if down < 0 and up > 0]
    lengths = [round((end - start) / period) for start, end in runs]
    if lengths != expected:
        raise MeasureError(f"the drive's recessive runs are {lengths} bits long, not {expected} as in {bits}")

    widths = []
    for index, (start, end) in enumerate(runs):
        after = runs[index + 1][0] if index + 1 < len(runs) else time[-1]
        rises = [t for t, sense in idle_edges if sense > 0 and start < t < end]
        falls = [t for t, sense in idle_edges if sense < 0 and end < t < after]
        if len(rises) != 1 or len(falls) != 1:
            raise MeasureError(f"IDLE rises {len(rises)} and falls {len(falls)} times about the recessive run at "
                               f"{start:.4g} s, where it must do each once")
        widths.append(falls[0] - rises[0] - lengths[index] * period)
    return widths


# BUSIDLE over a frame

# Recessive bits that follow the ACK slot before the next start of frame can come
END_OF_FRAME_BITS = 11


def frame_assertions(time, drive, busidle, supply, rate):
    """(rises inside the frame, rises in the gap after it) of BUSIDLE across half the supply.

    The drive must start recessive and carry a frame and then one more start of frame: at least
    three dominant stretches, the last one after a recessive gap of END_OF_FRAME_BITS or more, and
    no recessive run inside the frame longer than five bits. The frame runs from the first
    dominant edge to the end of the last dominant bit before the gap (the ACK slot), and the gap
    from there to the second start of frame. A rise before the first start of frame is the idle
    bus's own and is not counted.
    """
    if rate <= 0:
        raise MeasureError("the rate must be positive")
    if drive.max() - drive.min() < 0.5:
        raise MeasureError("the drive never changes level, so there is no frame")
    threshold = (drive.max() + drive.min()) / 2
    if drive[0] > threshold:
        raise MeasureError("the drive must start recessive, on an idle bus")
    period = 1.0 / rate
    edges = crossings(time, drive, threshold)
    dominant = [t for t, sense in edges if sense > 0]
    recessive = [t for t, sense in edges if sense < 0]
    if len(dominant) < 3 or len(recessive) < len(dominant) - 1:
        raise MeasureError("the drive holds no frame followed by another start of frame")
    start, second_start = dominant[0], dominant[-1]
    frame_end = max(t for t in recessive if t < second_start)
    gap_bits = (second_start - frame_end) / period
    if gap_bits < END_OF_FRAME_BITS - 0.5:
        raise MeasureError(f"the gap after the frame is {gap_bits:.2f} bits, shorter than the end of frame")
    runs = [(up - down) / period for down, up in zip(recessive, dominant[1:]) if down < frame_end]
    if runs and max(runs) > 5.5:
        raise MeasureError(f"a recessive run inside the frame is {max(runs):.2f} bits, longer than stuffing allows")

    rises = [t for t, sense in crossings(time, busidle - supply / 2, 0.0) if sense > 0]
    inside = sum(1 for t in rises if start < t <= frame_end)
    in_gap = sum(1 for t in rises if frame_end < t <= second_start)
    return inside, in_gap


# reference start-up

def settling(time, current, enable, supply, typical, band=0.05, tail=500e-9):
    """Time from each release of power-down to the current staying within band of its final value.

    Returns ([(pulse, delay), ...], "") with the length of each PD pulse and the settling after it,
    or (None, why) when no figure must be given: the current was not at its final value before
    power-down was first asserted (the supply ramp alone did not start it), the final current is
    below half its typical value, or a release had not settled for tail before the next assertion.
    The final value is the mean over the last tail of the run. enable is the PD pin, high in
    power-down.
    """
    final_window = time >= time[-1] - tail
    final = float(np.mean(current[final_window]))
    pd_edges = crossings(time, enable - supply / 2, 0.0)
    rises = [t for t, sense in pd_edges if sense > 0]
    falls = [t for t, sense in pd_edges if sense < 0]
    if not rises or not falls or falls[-1] < rises[0]:
        raise MeasureError("PD must be asserted after the supply ramp and then released")
    releases = [t for t in falls if t > rises[0]]
    if final < 0.5 * typical:
        return None, f"final current {final:.4g} A is below half the typical {typical:.4g} A"
    before = (time >= rises[0] - tail) & (time < rises[0])
    if not np.any(before):
        raise MeasureError("no samples before PD was asserted")
    ramp_value = float(np.mean(current[before]))
    if abs(ramp_value - final) > band * final:
        return None, f"the supply ramp left the reference at {ramp_value:.4g} A against {final:.4g} A"

    # A release's window ends where PD starts to rise again, since the current collapses before
    # PD reaches half the supply.
    starts = [t for t, sense in crossings(time, enable - 0.1 * supply, 0.0) if sense > 0]
    outside = np.abs(current - final) > band * final
    results = []
    for release in releases:
        asserted = max(t for t in rises if t < release)
        later = [t for t in starts if t > release]
        end = later[0] if later else time[-1]
        held = (time >= asserted) & (time < release)
        if not np.any(held) or not outside[held][-1]:
            raise MeasureError(f"the reference was not off before the release at {release * 1e6:.3f} us, "
                               "so the bench did not power it down")
        window = np.nonzero((time >= release) & (time < end))[0]
        if len(window) < 2:
            raise MeasureError(f"no samples after the release at {release * 1e6:.3f} us")
        moving = window[outside[window]]
        index = int(moving[-1]) if len(moving) else int(window[0])
        last = time[index]
        if len(moving) and index + 1 <= window[-1]:
            # interpolate the crossing of the band edge between the last outside sample and the next
            side = final * (1 + band * np.sign(current[index] - final))
            t0, t1, v0, v1 = time[index], time[index + 1], current[index], current[index + 1]
            if v1 != v0:
                last = t0 + (side - v0) * (t1 - t0) / (v1 - v0)
        if end - last < tail:
            return None, (f"the release at {release * 1e6:.3f} us had not settled for {tail * 1e9:.0f} ns "
                          f"by {end * 1e6:.3f} us")
        results.append((release - asserted, max(0.0, last - release)))
    return results, ""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    kinds = parser.add_subparsers(dest="kind", required=True)
    pattern = kinds.add_parser("pattern")
    pattern.add_argument("data")
    pattern.add_argument("--rate", type=float, required=True)
    pattern.add_argument("--bits", default=CAN_PATTERN)
    frame = kinds.add_parser("frame")
    frame.add_argument("data")
    frame.add_argument("--rate", type=float, required=True)
    startup = kinds.add_parser("startup")
    startup.add_argument("data")
    startup.add_argument("--typical", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        if args.kind == "pattern":
            table = read_table(args.data, ["time", "drive", "idle", "supply"])
            wrong, extra = pattern_errors(table["time"], table["drive"], table["idle"], table["supply"], args.rate, args.bits)
            print(f"wrong_bits = {wrong}")
            print(f"extra_edges = {extra}")
            print(f"errors = {wrong + extra}")
            # a glitch or a missed bit leaves the widths undefined, so those rows get no figure
            try:
                widths = recessive_widths(table["time"], table["drive"], table["idle"], table["supply"],
                                          args.rate, args.bits)
            except MeasureError as error:
                print(f"no symmetry figure: {error}")
            else:
                print(f"symmetry_short_ns = {min(widths) * 1e9:.2f}")
                print(f"symmetry_long_ns = {max(widths) * 1e9:.2f}")
        elif args.kind == "frame":
            table = read_table(args.data, ["time", "drive", "busidle", "supply"])
            inside, in_gap = frame_assertions(table["time"], table["drive"], table["busidle"], table["supply"], args.rate)
            print(f"frame_inside = {inside}")
            print(f"frame_gap = {in_gap}")
        else:
            table = read_table(args.data, ["time", "iref", "pd", "supply"])
            releases, why = settling(table["time"], table["iref"], table["pd"], table["supply"], args.typical)
            if releases is None:
                print(f"no start-up figure: {why}")
            else:
                for pulse, delay in releases:
                    print(f"start_after_{pulse * 1e6:.0f}us_ns = {delay * 1e9:.2f}")
                print(f"start_ns = {max(delay for _, delay in releases) * 1e9:.2f}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
