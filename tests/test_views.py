"""Integrator's views of kird: the Verilog black box and the xschem symbol."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XSCHEMRC = PDK / "sky130A/libs.tech/xschem/xschemrc"
VIEW = ROOT / "views/kird.v"
TOP = ROOT / "tests/cases/kird_bb_top.v"
SCHEMATIC = ROOT / "tests/cases/kird_sym_test.sch"
SUPPLIES = {"VDD", "VSS"}

DIRECTIONS = {"CANH": "input", "CANL": "input", "VREF": "input", "PD": "input",
              "GAP[2]": "input", "GAP[1]": "input", "GAP[0]": "input",
              "IDLE": "output", "BUSIDLE": "output", "VDD": "inout", "VSS": "inout"}

# nets of the test schematic, two of them (ref, pwr_down) in the other order than their pins
NETS = {"CANH": "bus_h", "CANL": "bus_l", "VREF": "ref", "PD": "pwr_down",
        "GAP[2]": "rate_2", "GAP[1]": "rate_1", "GAP[0]": "rate_0",
        "IDLE": "idle_out", "BUSIDLE": "gap_out", "VDD": "vdd", "VSS": "vss"}


def run(command, **options):
    assert shutil.which(command[0]), f"{command[0]} is not on PATH"
    return subprocess.run(command, capture_output=True, text=True, timeout=120, **options)


def subckt_pins():
    text = (ROOT / "spice/kird.spice").read_text().replace("\n+", " ")
    match = re.search(r"^\.subckt\s+kird\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert match, "spice/kird.spice has no .subckt kird line"
    return match.group(1).split()


def view_ports(header):
    """{pin: direction} of a module header, with each bit of a vector as NAME[i], as the .subckt names them."""
    ports = {}
    for direction, msb, lsb, name in re.findall(r"\b(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)", header):
        bits = range(int(msb), int(lsb) - 1, -1) if msb else [None]
        ports.update({name if bit is None else f"{name}[{bit}]": direction for bit in bits})
    return ports


def elaborate(view, tmp_path, defines):
    return run(["iverilog", "-g2012", *defines, "-s", "kird_bb_top", "-o", str(tmp_path / "top.vvp"),
                str(view), str(TOP)])


# Verilog view

@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_view_elaborates(tmp_path, defines):
    result = elaborate(VIEW, tmp_path, defines)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_view_without_a_port_fails(tmp_path, defines):
    garbled = tmp_path / "kird.v"
    lines = VIEW.read_text().splitlines(keepends=True)
    garbled.write_text("".join(line for line in lines if "CANL" not in line))
    assert elaborate(garbled, tmp_path, defines).returncode != 0


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_view_with_a_narrow_gap_fails_the_port_list(tmp_path, defines):
    narrow = tmp_path / "kird.v"
    narrow.write_text(VIEW.read_text().replace("input  [2:0] GAP", "input  [1:0] GAP"))
    assert narrow.read_text() != VIEW.read_text()
    result = run(["iverilog", "-E", *defines, "-o", str(tmp_path / "pre.v"), str(narrow)])
    assert result.returncode == 0, result.stderr
    header = re.sub(r"//.*", "", (tmp_path / "pre.v").read_text()).split(");")[0]
    assert "GAP[2]" not in view_ports(header)


@pytest.mark.parametrize("power", [False, True])
def test_view_ports_match_subckt(tmp_path, power):
    defines = ["-DUSE_POWER_PINS"] if power else []
    result = run(["iverilog", "-E", *defines, "-o", str(tmp_path / "kird.v"), str(VIEW)])
    assert result.returncode == 0, result.stderr
    header = re.sub(r"//.*", "", (tmp_path / "kird.v").read_text()).split(");")[0]
    ports = view_ports(header)
    expected = {pin: DIRECTIONS[pin] for pin in subckt_pins() if power or pin not in SUPPLIES}
    assert ports == expected


# xschem symbol

def test_symbol_netlists_in_subckt_order(tmp_path):
    (tmp_path / ".xschem").mkdir()
    environment = dict(os.environ, HOME=str(tmp_path), XSCHEM_USER_LIBRARY_PATH=str(ROOT / "xschem"))
    result = run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "--rcfile", str(XSCHEMRC),
                  "-o", str(tmp_path), "-N", "kird_sym_test.spice", str(SCHEMATIC)],
                 cwd=tmp_path, env=environment)
    assert result.returncode == 0, result.stdout + result.stderr

    netlist = (tmp_path / "kird_sym_test.spice").read_text()
    calls = [line.split() for line in netlist.splitlines() if line.split()[-1:] == ["kird"]]
    assert len(calls) == 1, netlist
    assert calls[0][0].lower().startswith("x")
    assert calls[0][1:-1] == [NETS[pin] for pin in subckt_pins()]

    # A subcircuit symbol would add an empty kird from a kird.sch, which hides the real one
    assert "kird.sch" not in netlist
    assert not re.search(r"^\.subckt\s+kird\b", netlist, re.MULTILINE | re.IGNORECASE)


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    for tool in ("iverilog", "xschem"):
        with pytest.raises(AssertionError):
            run([tool, "-h"])
