"""Batch ngspice runs for the model's block characterisation, and readers for what they write."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


class SimulationError(RuntimeError):
    pass


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALAR_LINE = re.compile(r"^\s*([A-Za-z_][\w.()#,]*)\s*=\s*(\S+)\s*$")


def write_spiceinit(folder):
    path = Path(folder) / ".spiceinit"
    path.write_text(SPICEINIT)
    return path


def run(deck_path, timeout=600):
    """Run one deck in batch in its own folder and return its standard output."""
    deck_path = Path(deck_path)
    folder = deck_path.parent
    write_spiceinit(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    log_path = deck_path.with_suffix(".log")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck_path.name}: ngspice ran past {timeout} s") from error
    log_path.write_text(result.stdout + "\n" + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{deck_path.name}: ngspice exited with {result.returncode}, see {log_path}")

    # ngspice keeps going after some errors and still exits 0
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "timestep too small" in lowered:
            raise SimulationError(f"{deck_path.name}: {line.strip()} (see {log_path})")
    return result.stdout


def parse_number(text):
    if not re.fullmatch(NUMBER, text.strip()):
        raise SimulationError(f"not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise SimulationError(f"not a finite number: {text!r}")
    return value


def scalars(output, names):
    """The last value printed as 'name = number' for each name; every name must be there."""
    found = {}
    for line in output.splitlines():
        match = SCALAR_LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return {name: parse_number(found[name]) for name in names}


def table(path, columns):
    """The named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        return measure.read_table(path, columns)
    except measure.MeasureError as error:
        raise SimulationError(str(error)) from None


def raw_ascii(path):
    """Vectors of the first plot of an ASCII raw file (real data only), by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    names, count, points, start = [], None, None, None
    for index, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [lines[index + 1 + k].split()[1] for k in range(count)]
        elif line.startswith("Values:"):
            start = index + 1
            break
    if not names or points is None or start is None:
        raise SimulationError(f"{path.name} is not an ASCII raw file")

    fields = []
    for line in lines[start:]:
        if line.startswith(("Title:", "Plotname:")):
            break
        if line.strip():
            fields.append(line.split()[-1])
    if len(fields) < count * points:
        raise SimulationError(f"{path.name} ends early")
    try:
        data = np.array(fields[:count * points], dtype=float).reshape(points, count)
    except ValueError as error:
        raise SimulationError(f"{path.name}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not a finite number")
    return {name: data[:, k] for k, name in enumerate(names)}
