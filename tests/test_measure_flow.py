# Figures of the stock flow's reports

import os
import shutil
import subprocess
import sys

import pytest

from measure import flow

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "flow")


def copy_case(tmp_path):
    work = tmp_path / "flow"
    shutil.copytree(CASE, work)
    return str(work), flow.flow_paths(str(work))


def slack_report(values):
    lines = []
    for (corner, check), slacks in values.items():
        lines += [f"corner {corner} {check}", "Group                                    Slack", "-" * 46]
        lines += [f"{group:<30}{slack:>16.4f}" for group, slack in slacks.items()]
        lines.append("")
    return "\n".join(lines) + "\n"


def run_cli(work):
    return subprocess.run([sys.executable, "-m", "measure.flow", work], cwd=ROOT, capture_output=True, text=True)


def test_known_case():
    figures = flow.measure(CASE)
    assert figures == {"violations": 7, "setup_slack_ns": -0.2473, "hold_slack_ns": 0.0301,
                       "logic_power_estimation_mw": 1.222, "logic_power_modulation_mw": 1.8915}


def test_counts_each_source():
    paths = flow.flow_paths(CASE)
    assert flow.route_violations(paths["route"]) == (3, 2)
    assert flow.drc_violations(paths["drc"]) == 2
    assert flow.corner_power(paths["power"]) == {"slow": pytest.approx(2.29e-3), "fast": pytest.approx(3.29e-3)}
    assert flow.activity_power(paths["power_modulation"]) == pytest.approx(1.891518e-3)


@pytest.mark.parametrize("order", [("slow", "fast", "cold"), ("fast", "cold", "slow"), ("cold", "slow", "fast")])
def test_worst_corner_in_every_order(tmp_path, order):
    worse, better, best = order
    values = {
        (worse, "max"): {"DIV16": -0.35, "REF": 12.0},
        (worse, "min"): {"DIV16": 0.52, "REF": 0.40},
        (better, "max"): {"DIV16": 0.81, "REF": 14.0},
        (better, "min"): {"DIV16": 0.09, "REF": 0.30},
        (best, "max"): {"DIV16": 0.95, "REF": 15.0},
        (best, "min"): {"DIV16": 0.21, "REF": 0.33},
    }
    path = tmp_path / "slack.rpt"
    path.write_text(slack_report(values))
    worst = flow.corner_slacks(str(path))
    assert worst[(best, "max")] == 0.95
    assert flow.worst_slacks(worst) == {"setup_slack_ns": -0.35, "hold_slack_ns": 0.09}


def test_cli_prints_figures():
    result = run_cli(CASE)
    assert result.returncode == 0, result.stderr
    assert "violations = 7\n" in result.stdout
    assert "setup_slack_ns = -0.2473\n" in result.stdout
    assert "hold_slack_ns = 0.0301\n" in result.stdout
    assert "logic_power_modulation_mw = 1.8915\n" in result.stdout
    assert "0.0301 ns at cold" in result.stdout


@pytest.mark.parametrize("report", ["route", "drc", "slack", "finish", "power", "power_estimation",
                                    "power_modulation"])
def test_missing_report_fails(tmp_path, report):
    work, paths = copy_case(tmp_path)
    os.remove(paths[report])
    result = run_cli(work)
    assert result.returncode != 0
    assert "violations =" not in result.stdout


@pytest.mark.parametrize("report, text", [
    ("route", "{\"detailedroute__route__drc_errors\": 0,"),
    ("route", "{\"detailedroute__route__drc_errors\": 0}"),
    ("route", "{\"detailedroute__route__drc_errors\": 0, \"detailedroute__antenna__violating__nets\": \"0\"}"),
    ("drc", "<report-database>\n <categories>\n"),
    ("drc", "<report-database>\n <categories/>\n</report-database>\n"),
    ("slack", "corner slow max\nGroup Slack\nDIV16 0.5\ncorner slow min\nDIV16 0.1\n"),
    ("slack", "corner slow max\nDIV16 0.5\ncorner slow min\nDIV16 0.1\ncorner fast max\nDIV16 nan\ncorner fast min\nDIV16 0.1\n"),
    ("slack", "corner slow max\nDIV16 0.5\ncorner slow min\nDIV16 0.1\ncorner fast max\nDIV16 0.5\ncorner fast min\nDIV16 0.1\n"),
    ("power_estimation", "Total 1.1e-03 1.1e-03 7.3e-06 2.29e-03 100.0%\n"),
    ("power_estimation", "vcd 0\nunannotated 5\nTotal 1.1e-03 1.1e-03 7.3e-06 2.29e-03 100.0%\n"),
    ("power_estimation", "vcd 300\nunannotated 4\nTotal 1.1e-03 1.1e-03 7.3e-06 2.29e-03 100.0%\n"),
    ("power_modulation", "vcd 39519\nunannotated 6\nTotal 1.1e-03 1.1e-03 7.3e-06 -nan 100.0%\n"),
    ("power_modulation", "vcd 39519\nunannotated 6\n"),
    ("slack", "DIV16 0.5\n"),
    ("slack", ""),
    ("power", "Corner: slow\nTotal 1.1e-03 1.1e-03 7.3e-06 2.29e-03 100.0%\n"),
])
def test_garbled_report_fails(tmp_path, report, text):
    work, paths = copy_case(tmp_path)
    with open(paths[report], "w") as stream:
        stream.write(text)
    result = run_cli(work)
    assert result.returncode != 0
    assert "violations =" not in result.stdout
