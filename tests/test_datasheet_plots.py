"""Known-answer tests of the run readers in scripts/datasheet_plots.py, on the cases in tests/cases/datasheet_*."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots as plots  # noqa: E402

TRIP = ROOT / "tests/cases/datasheet_trip"
NOISE = ROOT / "tests/cases/datasheet_noise"


def copy(case, folder):
    shutil.copytree(case, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def write_columns(path, columns):
    """A wrdata file with wr_singlescale and wr_vecnames: a header of names, then a row per time step."""
    rows = np.column_stack(list(columns.values()))
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def write_sample(folder, rise, fall):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"No. of Data Rows : 3017\nrise_v              =  {rise:e}\n"
                                    f"fall_v              =  {fall:e}\nhyst_mv = {(rise - fall) * 1e3:e}\n")


# ngspice logs

def test_figures_known_answer():
    assert plots.figure(TRIP / "run.log", "rise_v") == 0.75
    assert plots.figure(TRIP / "run.log", "fall_v") == 0.65
    assert plots.figure(TRIP / "run.log", "hyst_mv") == 100
    assert plots.figure(NOISE / "run.log", "noise_uv") == pytest.approx(99.9995)


def test_figure_printed_twice(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("idle_low_pct = 1.5e-07\nasleep              =  3.2e-09 at=  1.6e-10\nidle_low_pct = 9.0e-04\n")
    assert plots.figure(log, "idle_low_pct", count=2) == [1.5e-07, 9.0e-04]
    with pytest.raises(plots.DataError, match="printed 2 times"):
        plots.figure(log, "idle_low_pct")


def test_figure_missing(tmp_path):
    with pytest.raises(plots.DataError, match="missing"):
        plots.figure(tmp_path / "run.log", "rise_v")
    log = tmp_path / "run.log"
    log.write_text("Error: measure  rise_v  find(AT) : out of interval\nfall_v = 6.5e-01\n")
    with pytest.raises(plots.DataError, match="printed 0 times"):
        plots.figure(log, "rise_v")


@pytest.mark.parametrize("value", ["7.5e-01x", "nan", "inf", "-"])
def test_figure_garbled(tmp_path, value):
    log = tmp_path / "run.log"
    log.write_text(f"rise_v = {value}\n")
    with pytest.raises(plots.DataError):
        plots.figure(log, "rise_v")


# wrdata files

def test_data_known_answer():
    data = plots.read_data(TRIP / "trip.dat", ["time", "drive", "idle"])
    assert len(data["time"]) == 13
    assert data["time"][-1] == pytest.approx(600e-6)
    assert data["drive"].max() == pytest.approx(1.0)
    assert data["idle"][4] == 0 and data["idle"][10] == 1.8


def test_data_missing(tmp_path):
    with pytest.raises(plots.DataError, match="missing"):
        plots.read_data(tmp_path / "trip.dat", ["time", "drive", "idle"])


@pytest.mark.parametrize("old, new, message", [
    (" idle ", " pd ", "columns"),
    ("4.0000000000e-01  1.8000000000e+00 \n", "4.0000000000e-01\n", "2 fields for the 3 named columns"),
    ("1.5000000000e-04", "1.5000000000e-0x", "unreadable number"),
    ("2.5000000000e-04", "1.5000000000e-04", "time runs backwards"),
    ("9.0000000000e-01", "nan", "non-finite value"),
])
def test_data_garbled(tmp_path, old, new, message):
    path = tmp_path / "trip.dat"
    path.write_text((TRIP / "trip.dat").read_text().replace(old, new, 1))
    with pytest.raises(plots.DataError, match=message):
        plots.read_data(path, ["time", "drive", "idle"])


def test_data_repeated_time(tmp_path):
    path = tmp_path / "trip.dat"
    path.write_text(" time drive idle\n 0 0.4 1.8\n 1e-6 0.4 1.8\n 1e-6 0.5 1.8\n")
    with pytest.raises(plots.DataError, match="does not rise"):
        plots.read_data(path, ["time", "drive", "idle"])


def test_data_empty_or_short(tmp_path):
    path = tmp_path / "trip.dat"
    path.write_text("")
    with pytest.raises(plots.DataError, match="empty"):
        plots.read_data(path, ["time", "drive", "idle"])
    path.write_text(" time drive idle\n 0 0.4 1.8\n")
    with pytest.raises(plots.DataError, match="fewer than two"):
        plots.read_data(path, ["time", "drive", "idle"])


def test_noise_integral_known_answer():
    data = plots.read_data(NOISE / "noise.dat", ["frequency", "inoise_spectrum"])
    # 100 nV/rtHz over 1 MHz less 10 Hz
    assert plots.integrated_noise(data["frequency"], data["inoise_spectrum"]) == pytest.approx(1e-7 * math.sqrt(1e6 - 10))


# run decks and cells

def test_run_view(tmp_path):
    assert plots.run_view(TRIP) == "extracted blocks"
    folder = copy(TRIP, tmp_path / "tt")
    edit(folder / "cells.spice", "* kird_pre, extracted by Magic", "* kird_pre")
    assert plots.run_view(folder) == "extracted kird_att, kird_bias, kird_dec, kird_pwr, kird_gap, the rest schematic"
    for cell in ("kird_att", "kird_bias", "kird_dec", "kird_pwr", "kird_gap"):
        edit(folder / "cells.spice", f"* {cell}, extracted by Magic", f"* {cell}")
    assert plots.run_view(folder) == "schematic"


def test_run_view_macro(tmp_path):
    folder = copy(TRIP, tmp_path / "tt")
    macro = ("* kird, extracted by Magic\n.subckt kird CANH CANL VREF PD GAP[2] GAP[1] GAP[0] IDLE BUSIDLE VDD VSS\n"
             ".ends kird\n")
    (folder / "cells.spice").write_text("* The cells of bench trip\n" + macro)
    assert plots.run_view(folder) == "extracted macro"
    # the top level from its schematic, with no extracted blocks beside it, is no known view
    (folder / "cells.spice").write_text(macro.replace("* kird, extracted by Magic", "* kird"))
    with pytest.raises(plots.DataError, match="no kird_att"):
        plots.run_view(folder)


def test_run_view_missing_cell(tmp_path):
    folder = copy(TRIP, tmp_path / "tt")
    edit(folder / "cells.spice", ".subckt kird_dec", ".subckt kird_other")
    with pytest.raises(plots.DataError, match="no kird_dec"):
        plots.run_view(folder)
    (folder / "cells.spice").unlink()
    with pytest.raises(plots.DataError, match="missing"):
        plots.run_view(folder)


def test_run_deck_known_answer():
    params = plots.run_params(TRIP)
    # the later .param line wins, as in ngspice
    assert params["vcm"] == "3.0" and params["vdd"] == "1.8" and params["temp"] == "27"
    assert plots.run_conditions(TRIP) == "tt, 1.8 V, 27 C"


def test_run_deck_garbled(tmp_path):
    folder = copy(TRIP, tmp_path / "tt")
    edit(folder / "run.sp", "* run at ", "* ")
    with pytest.raises(plots.DataError, match="corner"):
        plots.run_conditions(folder)


@pytest.mark.parametrize("text, value", [("2", 2), ("17.02u", 17.02e-6), ("1meg", 1e6), ("5m", 5e-3),
                                         ("20n", 20e-9), ("1.5e-3", 1.5e-3), ("10k", 1e4), ("3V", 3)])
def test_spice_number(text, value):
    assert plots.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["u600", "", "1.2.3", "{vdd}"])
def test_spice_number_garbled(text):
    with pytest.raises(plots.DataError, match="not a SPICE number"):
        plots.spice_number(text)


def test_crossing_known_answer():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 2.0, 2.0])
    assert plots.crossing(time, values, 1.5, rising=True) == pytest.approx(1.75)
    with pytest.raises(plots.DataError, match="falling"):
        plots.crossing(time, values, 1.5, rising=False)


# mismatch samples

def test_mismatch_known_answer(tmp_path):
    for index, (rise, fall) in enumerate([(0.74, 0.64), (0.75, 0.65), (0.76, 0.66)], 1):
        write_sample(tmp_path / f"tt_vcm_2.0_sample_{index}", rise, fall)
        write_sample(tmp_path / f"tt_vcm_3.0_sample_{index}", rise + 0.01, fall + 0.01)
    (tmp_path / "tt_vcm_2.0").mkdir()
    trips = plots.mismatch_trips(tmp_path)
    assert set(trips) == {("tt", "2.0"), ("tt", "3.0")}
    assert trips["tt", "2.0"][:, 0].mean() == pytest.approx(0.75)
    assert trips["tt", "3.0"][:, 1].mean() == pytest.approx(0.66)
    assert trips["tt", "2.0"][:, 0].std(ddof=1) == pytest.approx(0.01)


def test_mismatch_garbled_or_missing(tmp_path):
    with pytest.raises(plots.DataError, match="no mismatch sample"):
        plots.mismatch_trips(tmp_path)
    write_sample(tmp_path / "tt_vcm_2.0_sample_1", 0.75, 0.65)
    (tmp_path / "tt_vcm_2.0_sample_2").mkdir()
    with pytest.raises(plots.DataError, match="missing"):
        plots.mismatch_trips(tmp_path)


def test_mismatch_plot_wants_every_sample(tmp_path):
    trip = tmp_path / "datasheet_mismatch/spec/trip"
    for vcm in ("2.0", "3.0"):
        for index in range(1, 4):
            write_sample(trip / f"tt_vcm_{vcm}_sample_{index}", 0.75, 0.65)
    with pytest.raises(plots.DataError, match="3 samples"):
        plots.plot_mismatch(tmp_path, tmp_path)
    assert not list(tmp_path.glob("*.png"))


def test_trip_rows():
    rows = plots.trip_rows()
    assert rows["rise_trip"][:2] == (0.6, 0.9) and rows["fall_trip"][:2] == (0.5, 0.8)
    assert rows["rise_trip"][2] == 30 and rows["rise_trip"][3] == [2.0, 3.0]


# the whole script

def plot_runs(runs, doc, *names):
    """The plots from the runs already under runs, with no simulation."""
    return plots.main(["--no-sim", "--runs", str(runs), "--doc", str(doc), *names])


def runs_tree(folder):
    copy(TRIP, folder / "datasheet_trip/spec/trip/tt")
    noise = copy(NOISE, folder / "datasheet_noise/spec/noise/tt_temp_125.0")
    for name in ("run.sp", "cells.spice"):
        shutil.copy(TRIP / name, noise / name)
    return folder


def test_plots_from_cases(tmp_path, capsys):
    runs = runs_tree(tmp_path / "runs")
    assert plot_runs(runs, tmp_path, "trip", "noise") == 0
    for name in ("trip", "noise"):
        assert (tmp_path / f"datasheet_{name}.png").stat().st_size > 10_000
    assert "rise_v: 0.75" in capsys.readouterr().out


def test_noise_plot_refuses_other_spectrum(tmp_path, capsys):
    runs = runs_tree(tmp_path / "runs")
    edit(runs / "datasheet_noise/spec/noise/tt_temp_125.0/run.log", "9.9999500000e+01", "1.2e+02")
    assert plot_runs(runs, tmp_path, "noise") == 1
    assert "integrates to 100.0 uV" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_missing_runs_fail(tmp_path, capsys):
    assert plot_runs(tmp_path, tmp_path) == 1
    assert "datasheet_trip/spec/trip is missing" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_failed_sim_fails(tmp_path, monkeypatch, capsys):
    commands = []

    def failing(command, **options):
        commands.append(command)
        return subprocess.CompletedProcess(command, 2)

    monkeypatch.setattr(plots.subprocess, "run", failing)
    runs = runs_tree(tmp_path / "runs")
    assert plots.main(["--runs", str(runs), "--doc", str(tmp_path), "trip"]) == 1
    assert commands[0][:3] == ["signoff", "sim", "signoff/kird.toml"]
    assert commands[0][-4:] == ["-j", "2", "--out", str(runs / "datasheet_trip")]
    assert "failed with exit status 2" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def fd_run(runs, errors=0):
    """A 5 Mbit/s pattern run at tt whose IDLE follows the bus 80 ns after each edge."""
    folder = runs / "datasheet_fd/spec/pattern/tt_rate_5000000.0_vcm_2.5"
    folder.mkdir(parents=True)
    shutil.copy(TRIP / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text((TRIP / "run.sp").read_text().replace(".end\n", ".param vcm=2.5 rate=5e6\n.end\n"))
    (folder / "run.log").write_text("No. of Data Rows : 4801\n")
    (folder / "post.log").write_text(f"wrong_bits = 0\nextra_edges = {errors}\nerrors = {errors}\n"
                                     "symmetry_short_ns = -20.5\nsymmetry_long_ns = -11.2\n")
    period = 200e-9
    bits = [1, 1] + [int(bit) for bit in "01011111000001011001"] + [1, 1]
    time = np.arange(0, len(bits) * period, 1e-9)
    drive = 2.0 * (1 - np.array([bits[int(t / period)] for t in time]))
    idle = 1.8 * np.array([bits[max(0, int((t - 80e-9) / period))] for t in time])
    write_columns(folder / "pattern.txt", {"time": time, "v(drive)": drive, "v(idle)": idle,
                                           "supply": np.full_like(time, 1.8)})
    return folder


def test_fd_plot_from_case(tmp_path, capsys):
    runs = tmp_path / "runs"
    fd_run(runs)
    assert plot_runs(runs, tmp_path, "fd") == 0
    assert (tmp_path / "datasheet_fd.png").stat().st_size > 10_000
    assert "tt: -20.5 to -11.2 ns" in capsys.readouterr().out


def test_fd_plot_refuses_a_run_with_errors(tmp_path, capsys):
    runs = tmp_path / "runs"
    fd_run(runs, errors=2)
    assert plot_runs(runs, tmp_path, "fd") == 1
    assert "bit errors" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_fd_plot_needs_its_common_mode(tmp_path, capsys):
    runs = tmp_path / "runs"
    folder = fd_run(runs)
    folder.rename(folder.with_name("tt_rate_5000000.0_vcm_3.0"))
    assert plot_runs(runs, tmp_path, "fd") == 1
    assert "no pattern run at vcm 2.5" in capsys.readouterr().err


def frame_run(runs, inside=0, in_gap=1):
    """A 1 Mbit/s frame run at tt: the bus toggles, then stays recessive, and BUSIDLE rises 9 bits into the gap."""
    folder = runs / "datasheet_frame/spec/frame/tt_rate_1000000.0"
    folder.mkdir(parents=True)
    shutil.copy(TRIP / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text((TRIP / "run.sp").read_text().replace(".end\n", ".param rate=1e6\n.end\n"))
    (folder / "run.log").write_text("No. of Data Rows : 8301\n")
    (folder / "post.log").write_text(f"frame_inside = {inside}\nframe_gap = {in_gap}\n")
    time = np.arange(0, 83e-6, 10e-9)
    levels = "111" + "0101" * 14 + "1" * 22 + "01"
    recessive = np.array([levels[min(int(t / 1e-6), len(levels) - 1)] == "1" for t in time])
    idle = 1.8 * recessive
    busidle = np.where((time > 70e-6) & (time < 81e-6), 1.8, 0.0)
    write_columns(folder / "frame.txt", {"time": time, "v(drive)": 2.0 * ~recessive, "v(busidle)": busidle,
                                         "v(idle)": idle, "supply": np.full_like(time, 1.8)})
    return folder


def test_frame_plot_from_case(tmp_path, capsys):
    runs = tmp_path / "runs"
    frame_run(runs)
    assert plot_runs(runs, tmp_path, "frame") == 0
    assert (tmp_path / "datasheet_frame.png").stat().st_size > 10_000
    assert "assertions: 0 inside the frame, 1 in the gap" in capsys.readouterr().out


@pytest.mark.parametrize("inside, in_gap", [(1, 1), (0, 0), (0, 2)])
def test_frame_plot_refuses_a_run_that_misses(tmp_path, capsys, inside, in_gap):
    runs = tmp_path / "runs"
    frame_run(runs, inside, in_gap)
    assert plot_runs(runs, tmp_path, "frame") == 1
    assert "BUSIDLE asserts" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def wake_run(runs, releases=(5e-6, 12e-6, 21e-6, 37e-6), delays=(2.4e-6, 2.2e-6, 2.25e-6, 2.3e-6)):
    """A wake run at tt whose IDLE rises the given delay after each PD release, then a dominant bus from 45 us."""
    folder = runs / "datasheet_wake/spec/wake/tt_vdd_1.8"
    folder.mkdir(parents=True)
    shutil.copy(TRIP / "cells.spice", folder / "cells.spice")
    shutil.copy(TRIP / "run.sp", folder / "run.sp")
    names = ("wake_op_ns", "wake_1us_ns", "wake_3us_ns", "wake_10us_ns")
    (folder / "run.log").write_text("".join(f"{name} = {delay * 1e9:e}\n" for name, delay in zip(names, delays))
                                    + f"wake_ns = {max(delays) * 1e9:e}\n")
    time = np.arange(0, 58e-6, 50e-9)
    awake = np.zeros_like(time, bool)
    idle = np.zeros_like(time)
    ends = (11e-6, 18e-6, 27e-6, 43e-6)
    for release, delay, end in zip(releases, delays, ends):
        awake |= (time >= release) & (time < end)
        idle[(time >= release + delay) & (time < end)] = 1.8
    awake |= time >= 48e-6
    pd = np.where(awake, 0.0, 1.8)
    drive = np.where(time >= 45e-6, 2.0, 0.0)
    write_columns(folder / "wake.dat", {"time": time, "pd": pd, "idle": idle, "drive": drive})
    return folder


def test_wake_plot_from_case(tmp_path, capsys):
    runs = tmp_path / "runs"
    wake_run(runs)
    assert plot_runs(runs, tmp_path, "wake") == 0
    assert (tmp_path / "datasheet_wake.png").stat().st_size > 10_000
    assert "tt_vdd_1.8: 2400" in capsys.readouterr().out


def test_wake_plot_needs_every_release(tmp_path, capsys):
    runs = tmp_path / "runs"
    wake_run(runs, releases=(5e-6, 12e-6, 21e-6, 43e-6))
    assert plot_runs(runs, tmp_path, "wake") == 1
    assert "3 releases of PD before the bus turns dominant, expected 4" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_unknown_plot():
    with pytest.raises(SystemExit):
        plots.main(["--no-sim", "bode"])
