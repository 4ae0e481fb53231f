"""Generated schematics match their generators."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_kird_gap_schematic_is_its_generators_output(tmp_path):
    written = tmp_path / "kird_gap.sch"
    result = subprocess.run([sys.executable, str(ROOT / "xschem/kird_gap_sch.py"), str(written)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert written.read_text() == (ROOT / "xschem/kird_gap.sch").read_text()


def test_a_changed_schematic_is_caught(tmp_path):
    written = tmp_path / "kird_gap.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem/kird_gap_sch.py"), str(written)], check=True, timeout=60)
    changed = (ROOT / "xschem/kird_gap.sch").read_text().replace("name=RT0 W=0.35 L=60", "name=RT0 W=0.35 L=30")
    assert changed != (ROOT / "xschem/kird_gap.sch").read_text()
    assert written.read_text() != changed
