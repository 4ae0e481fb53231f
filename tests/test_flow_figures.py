import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402
from flow_figures import FlowReportError  # noqa: E402

KNOWN = (ROOT / "tests" / "cases" / "flow_check.log").read_text()
METRICS = json.dumps({"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0})


def table(value, group="virtual"):
    return f"Group                                   Slack\n{'-' * 45}\n{group:<40}{value}\n\n"


def check_log(setup_slow, setup_fast, hold_slow, hold_fast, antennas=0):
    return (f"== setup slow\n{table(setup_slow)}== hold slow\n{table(hold_slow)}"
            f"== setup fast\n{table(setup_fast)}== hold fast\n{table(hold_fast)}"
            f"== antennas\n[INFO ANT-0002] Found {antennas} net violations.\n"
            f"[INFO ANT-0001] Found {antennas} pin violations.\n")


# known answer

def test_known_log():
    found = flow_figures.figures(KNOWN, METRICS)
    assert found["corners"] == {("setup", "slow"): 3.849, ("hold", "slow"): 5.283,
                                ("setup", "fast"): 4.601, ("hold", "fast"): 5.115}
    assert found["setup_slack_ns"] == 3.849
    assert found["hold_slack_ns"] == 5.115
    assert found["violations"] == 0


def test_counts_add_up():
    metrics = json.dumps({"detailedroute__route__drc_errors": 3})
    found = flow_figures.figures(check_log("1.0", "2.0", "0.5", "0.6", antennas=2), metrics)
    assert (found["drc"], found["antennas"], found["violations"]) == (3, 2, 5)


def test_negative_slack_keeps_its_sign():
    found = flow_figures.figures(check_log("-0.250", "1.0", "0.5", "-0.031"), METRICS)
    assert found["setup_slack_ns"] == -0.25
    assert found["hold_slack_ns"] == -0.031


def test_worst_group_of_a_table():
    text = KNOWN.replace("virtual                                 3.849\n",
                         "virtual                                 3.849\nother                                   2.100\n")
    assert flow_figures.figures(text, METRICS)["setup_slack_ns"] == 2.1


# the worse corner, in both orders

@pytest.mark.parametrize("slow, fast", [("1.200", "0.800"), ("0.800", "1.200")])
def test_worse_setup_corner(slow, fast):
    assert flow_figures.figures(check_log(slow, fast, "3.0", "3.0"), METRICS)["setup_slack_ns"] == 0.8


@pytest.mark.parametrize("slow, fast", [("0.400", "0.150"), ("0.150", "0.400")])
def test_worse_hold_corner(slow, fast):
    assert flow_figures.figures(check_log("3.0", "3.0", slow, fast), METRICS)["hold_slack_ns"] == 0.15


# missing or garbled reports

@pytest.mark.parametrize("old, new, message", [
    ("== hold fast", "== hold typical", "no hold report for the fast corner"),
    ("virtual                                 5.283", "virtual                                 5.2x3", "unreadable row"),
    ("virtual                                 5.115\n", "", "the slack table is empty"),
    ("Found 0 net violations.", "Found no net violations.", "one antenna net count"),
    ("== antennas", "== antenna", "no antenna report"),
])
def test_garbled_log_fails(old, new, message):
    assert old in KNOWN
    with pytest.raises(FlowReportError, match=message):
        flow_figures.figures(KNOWN.replace(old, new), METRICS)


def test_no_paths_fails():
    text = check_log("1.0", "1.0", "1.0", "1.0").replace(table("1.0"), "No paths found.\n\n", 1)
    with pytest.raises(FlowReportError, match="setup slow: no slack table"):
        flow_figures.figures(text, METRICS)


def test_repeated_section_fails():
    with pytest.raises(FlowReportError, match="appears twice"):
        flow_figures.figures(KNOWN + "== setup slow\n" + table("9.0"), METRICS)


@pytest.mark.parametrize("metrics", ["", "{", "[]", "{}", '{"detailedroute__route__drc_errors": "0"}',
                                     '{"detailedroute__route__drc_errors": -1}'])
def test_garbled_metrics_fail(metrics):
    with pytest.raises(FlowReportError):
        flow_figures.figures(KNOWN, metrics)


def test_empty_log_fails():
    with pytest.raises(FlowReportError):
        flow_figures.figures("", METRICS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FlowReportError, match="no such file"):
        flow_figures.read(tmp_path / "5_2_route.json")


def test_missing_flow_result_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["flow_figures.py", "--work", str(tmp_path / "nowhere"), "--out", str(tmp_path)])
    assert flow_figures.main() == 1
    out, err = capsys.readouterr()
    assert "6_final.odb" in err
    assert "=" not in out
