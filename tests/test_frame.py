import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

DECK = ROOT / "benches/frame.spice"
VDD = 1.8


def deck_frame():
    """The frame's bit string as the deck's comment gives it, and the bus levels its PWL drives, bit by bit."""
    text = DECK.read_text()
    strings = re.findall(r"^\*\s+([01]{20,})\s*$", text, re.MULTILINE)
    assert len(strings) == 1, "the deck must give the frame's bit string once"
    pwl = re.search(r"^vdrive drive 0 pwl\((.*?)\)\s*$", text, re.MULTILINE | re.DOTALL).group(1)
    pwl = pwl.replace("\n+", " ")
    edges = re.findall(r"\{(\d+)\*tbit\} (\d) \{(\d+)\*tbit\+tedge\} (\d)", pwl)
    return strings[0], edges


def destuff(bits):
    """Remove the stuff bit after every five equal bits, checking that each one is the complement."""
    out, run, last, skip = [], 0, None, False
    for bit in bits:
        if skip:
            assert bit != last, "a stuff bit must differ from the five before it"
            run, last, skip = 1, bit, False
            continue
        out.append(bit)
        run = run + 1 if bit == last else 1
        last = bit
        if run == 5:
            skip = True
    return out


def crc15(bits):
    crc = 0
    for bit in bits:
        feedback = bit ^ ((crc >> 14) & 1)
        crc = (crc << 1) & 0x7FFF
        if feedback:
            crc ^= 0x4599
    return crc


def test_crc15_known_answer():
    # CRC-15/CAN of the ASCII digits 1 to 9, most significant bit first, is 0x059E
    bits = [int(b) for byte in b"123456789" for b in f"{byte:08b}"]
    assert crc15(bits) == 0x059E


def test_deck_frame_is_a_stuffed_can_frame():
    frame, _ = deck_frame()
    bits = destuff([int(b) for b in frame])
    assert bits[0] == 0, "start of frame is dominant"
    length = int("".join(map(str, bits[15:19])), 2)
    body = 19 + 8 * length
    assert len(bits) == body + 15, "the string ends with the CRC"
    assert int("".join(map(str, bits[body:])), 2) == crc15(bits[:body])
    assert max(len(run) for run in frame.split("0")) == 5


def test_deck_pwl_carries_the_frame():
    frame, edges = deck_frame()
    wanted = "111" + frame + "1" + "0" + "1" * 20 + "0" + "1"
    level = {"0": "1", "2": "0"}
    driven = []
    state = "1"
    changes = {int(start): (level[before], level[after]) for start, before, end, after in edges if start == end}
    assert len(changes) == len(edges)
    for index in range(len(wanted)):
        if index in changes:
            before, after = changes[index]
            assert before == state
            state = after
        driven.append(state)
    assert "".join(driven) == wanted


# frame_assertions on synthetic waveforms

FRAME = "00011101001000001010111110111110111110111110111110101111"
LEVELS = "111" + FRAME + "1" + "0" + "1" * 20 + "0" + "1"


def frame_waveforms(rate, timeout_bits, step=10e-9, levels=LEVELS, release=50e-9):
    """Drive (2 V dominant) and a BUSIDLE that rises timeout_bits after each recessive edge while
    the bus stays recessive, and falls release after each dominant edge. The bus is idle before
    the run starts, so BUSIDLE starts high."""
    period = 1 / rate
    time = np.arange(0, len(levels) * period, step)
    index = np.minimum((time / period).astype(int), len(levels) - 1)
    recessive = np.array([levels[i] == "1" for i in index])
    drive = np.where(recessive, 0.0, 2.0)
    busidle = np.zeros_like(time)
    since = -np.inf
    for k, t in enumerate(time):
        if not recessive[k]:
            since = None
        elif since is None:
            since = t
        if since is not None and (since == -np.inf or t - since >= timeout_bits * period):
            busidle[k] = VDD
    # the release follows the dominant edge a little later
    shift = int(round(release / step))
    busidle = np.concatenate([busidle[:1].repeat(shift), busidle[:-shift]]) if shift else busidle
    return time, drive, busidle, np.full_like(time, VDD)


def test_frame_known_answer_no_assertion_inside_one_in_gap():
    time, drive, busidle, supply = frame_waveforms(1e6, 8.6)
    assert measure.frame_assertions(time, drive, busidle, supply, 1e6) == (0, 1)


def test_frame_short_timeout_fires_in_every_five_bit_run():
    # six runs of five recessive bits (five in the data, one at the CRC's end), and one in the gap
    time, drive, busidle, supply = frame_waveforms(1e6, 4.0)
    assert measure.frame_assertions(time, drive, busidle, supply, 1e6) == (6, 1)


def test_frame_known_answer_at_the_slow_rate():
    time, drive, busidle, supply = frame_waveforms(83.33e3, 8.6, step=100e-9)
    assert measure.frame_assertions(time, drive, busidle, supply, 83.33e3) == (0, 1)


def test_frame_timeout_longer_than_the_gap_gives_none():
    time, drive, busidle, supply = frame_waveforms(1e6, 25.0)
    assert measure.frame_assertions(time, drive, busidle, supply, 1e6) == (0, 0)


def test_frame_glitch_in_the_gap_counts_twice():
    time, drive, busidle, supply = frame_waveforms(1e6, 8.6)
    busidle[(time > 75e-6) & (time < 75.5e-6)] = 0.0
    assert measure.frame_assertions(time, drive, busidle, supply, 1e6) == (0, 2)


def test_frame_wrong_rate_is_caught():
    # read at half the rate, the gap is ten bits, shorter than the end of frame
    time, drive, busidle, supply = frame_waveforms(1e6, 8.6)
    with pytest.raises(measure.MeasureError):
        measure.frame_assertions(time, drive, busidle, supply, 0.5e6)


def test_frame_rejects_a_bus_that_starts_dominant():
    time, drive, busidle, supply = frame_waveforms(1e6, 8.6, levels="0" + LEVELS[1:])
    with pytest.raises(measure.MeasureError, match="start recessive"):
        measure.frame_assertions(time, drive, busidle, supply, 1e6)


def test_frame_rejects_an_unstuffed_run():
    levels = LEVELS.replace("1111101", "1111111", 1)
    time, drive, busidle, supply = frame_waveforms(1e6, 8.6, levels=levels)
    with pytest.raises(measure.MeasureError, match="longer than stuffing"):
        measure.frame_assertions(time, drive, busidle, supply, 1e6)


def test_frame_rejects_a_short_gap_and_a_missing_second_start():
    short = LEVELS[:-12] + "0" * 10 + "01"
    time, drive, busidle, supply = frame_waveforms(1e6, 8.6, levels=short)
    with pytest.raises(measure.MeasureError):
        measure.frame_assertions(time, drive, busidle, supply, 1e6)
    time, drive, busidle, supply = frame_waveforms(1e6, 8.6, levels=LEVELS[:-2] + "11")
    with pytest.raises(measure.MeasureError):
        measure.frame_assertions(time, drive, busidle, supply, 1e6)


def test_frame_rejects_a_flat_drive_and_a_bad_rate():
    time, drive, busidle, supply = frame_waveforms(1e6, 8.6)
    with pytest.raises(measure.MeasureError):
        measure.frame_assertions(time, 0 * drive, busidle, supply, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.frame_assertions(time, drive, busidle, supply, 0)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_frame_cli_prints_both_counts(tmp_path, capsys):
    time, drive, busidle, supply = frame_waveforms(1e6, 4.0, step=20e-9)
    data = write(tmp_path / "frame.txt", {"time": time, "v(drive)": drive, "v(busidle)": busidle,
                                          "v(idle)": busidle, "supply": supply})
    assert measure.main(["frame", str(data), "--rate", "1e6"]) == 0
    out = capsys.readouterr().out
    assert "frame_inside = 6" in out and "frame_gap = 1" in out


def test_frame_cli_missing_busidle_fails(tmp_path):
    time, drive, busidle, supply = frame_waveforms(1e6, 8.6, step=20e-9)
    data = write(tmp_path / "frame.txt", {"time": time, "v(drive)": drive, "supply": supply})
    assert measure.main(["frame", str(data), "--rate", "1e6"]) == 1
