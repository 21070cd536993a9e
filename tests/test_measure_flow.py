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
    assert figures == {"violations": 7, "setup_slack_ns": -0.2473, "hold_slack_ns": 0.0412}


def test_counts_each_source():
    paths = flow.flow_paths(CASE)
    assert flow.route_violations(paths["route"]) == (3, 2)
    assert flow.drc_violations(paths["drc"]) == 2
    assert flow.corner_power(paths["power"]) == {"slow": pytest.approx(2.29e-3), "fast": pytest.approx(3.29e-3)}


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_corner_in_both_orders(tmp_path, slow_first):
    worse, better = ("slow", "fast") if slow_first else ("fast", "slow")
    values = {
        (worse, "max"): {"DIV16": -0.35, "REF": 12.0},
        (worse, "min"): {"DIV16": 0.52, "REF": 0.40},
        (better, "max"): {"DIV16": 0.81, "REF": 14.0},
        (better, "min"): {"DIV16": 0.09, "REF": 0.30},
    }
    path = tmp_path / "slack.rpt"
    path.write_text(slack_report(values))
    assert flow.corner_slacks(str(path)) == {"setup_slack_ns": -0.35, "hold_slack_ns": 0.09}


def test_cli_prints_figures():
    result = run_cli(CASE)
    assert result.returncode == 0, result.stderr
    assert "violations = 7\n" in result.stdout
    assert "setup_slack_ns = -0.2473\n" in result.stdout
    assert "hold_slack_ns = 0.0412\n" in result.stdout


@pytest.mark.parametrize("report", ["route", "drc", "slack", "finish", "power"])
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
