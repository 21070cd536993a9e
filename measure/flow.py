# Figures of the stock flow's reports

import argparse
import json
import os
import re
import xml.etree.ElementTree as ElementTree

from measure import tables

PLATFORM = "sky130hd"
DESIGN = "dco_logic"
VARIANT = "dco"
CORNERS = ("slow", "fast", "cold")
POWER_CORNERS = ("slow", "fast")
CHECKS = {"max": "setup_slack_ns", "min": "hold_slack_ns"}
SCENARIOS = ("estimation", "modulation")


def flow_paths(work):
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)
    return {
        "route": os.path.join(logs, "5_2_route.json"),
        "finish": os.path.join(logs, "6_report.json"),
        "drc": os.path.join(reports, "6_drc.lyrdb"),
        "slack": os.path.join(reports, "6_corner_slack.rpt"),
        "power": os.path.join(reports, "6_finish.rpt"),
        **{f"power_{scenario}": os.path.join(reports, f"6_power_{scenario}.rpt") for scenario in SCENARIOS},
    }


def read_metrics(path, names):
    with open(path) as stream:
        metrics = json.load(stream)
    if not isinstance(metrics, dict):
        raise ValueError(f"{path}: not a metrics object")
    values = {}
    for name in names:
        value = metrics.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{path}: no number for {name}")
        values[name] = value
    return values


def route_violations(path):
    metrics = read_metrics(path, ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
    for name, value in metrics.items():
        if value < 0 or value != int(value):
            raise ValueError(f"{path}: {name} is {value}, not a count")
    return int(metrics["detailedroute__route__drc_errors"]), int(metrics["detailedroute__antenna__violating__nets"])


def drc_violations(path):
    # Count the marker items of KLayout's report database
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise ValueError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def corner_slacks(path):
    # Each block is a title line and a table of path groups
    slacks = {}
    block = None
    with open(path) as stream:
        for line in stream:
            text = line.strip()
            title = re.fullmatch(r"corner (\S+) (max|min)", text)
            if title:
                block = (title.group(1), title.group(2))
                if block in slacks:
                    raise ValueError(f"{path}: {text} appears twice")
                slacks[block] = []
            elif not text or text.startswith("Group") or set(text) == {"-"}:
                continue
            elif block is None:
                raise ValueError(f"{path}: unread line '{text}'")
            else:
                row = re.fullmatch(r"(.+?)\s+(-?\d+(?:\.\d+)?)", text)
                if not row:
                    raise ValueError(f"{path}: unread line '{text}'")
                slacks[block].append(float(row.group(2)))

    # Take the worst group of each check at each corner
    worst = {}
    for check in CHECKS:
        for corner in CORNERS:
            if not slacks.get((corner, check)):
                raise ValueError(f"{path}: no {check} slack at the {corner} corner")
            worst[(corner, check)] = min(slacks[(corner, check)])
    return worst


def worst_slacks(worst):
    return {name: min(worst[(corner, check)] for corner in CORNERS) for check, name in CHECKS.items()}


def corner_power(path):
    # Read the Total row that follows each corner's title
    power = {}
    corner = None
    with open(path) as stream:
        for line in stream:
            title = re.match(r"Corner: (\S+)", line)
            if title:
                corner = title.group(1)
                continue
            total = re.match(r"Total\s+\S+\s+\S+\s+\S+\s+(\S+)", line)
            if total and corner:
                power[corner] = float(total.group(1))
                corner = None
    missing = [corner for corner in POWER_CORNERS if corner not in power]
    if missing:
        raise ValueError(f"{path}: no power at {', '.join(missing)}")
    return power


def activity_power(path):
    # Read the annotation counts and the Total row of one report_power run
    # Nearly every pin must carry simulated activity, or the figure would be vectorless.
    with open(path) as stream:
        text = stream.read()
    annotated = re.search(r"^vcd\s+(\d+)$", text, re.MULTILINE)
    unannotated = re.search(r"^unannotated\s+(\d+)$", text, re.MULTILINE)
    if not annotated or not unannotated:
        raise ValueError(f"{path}: no activity annotation counts")
    if int(annotated.group(1)) == 0 or int(unannotated.group(1)) * 100 > int(annotated.group(1)):
        raise ValueError(f"{path}: {annotated.group(1)} pins annotated and {unannotated.group(1)} not")
    totals = re.findall(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE)
    if len(totals) != 1:
        raise ValueError(f"{path}: {len(totals)} Total rows, not one")
    try:
        watts = float(totals[0])
    except ValueError:
        raise ValueError(f"{path}: unread total '{totals[0]}'") from None
    if not watts > 0:
        raise ValueError(f"{path}: total power {totals[0]} is not positive")
    return watts


def summary(paths):
    metrics = read_metrics(paths["finish"], [
        "finish__design__instance__count__stdcell",
        "finish__design__instance__area__stdcell",
        "finish__design__instance__count__class:tap_cell",
        "finish__design__die__area",
    ])
    power = corner_power(paths["power"])
    cells = int(metrics["finish__design__instance__count__stdcell"])
    taps = int(metrics["finish__design__instance__count__class:tap_cell"])
    return [
        f"{cells - taps} cells and {taps} tap cells, {metrics['finish__design__instance__area__stdcell']:.0f} um2"
        f" of cells on a die of {metrics['finish__design__die__area']:.0f} um2",
        "vectorless power estimate " + ", ".join(f"{power[corner] * 1e3:.2f} mW at {corner}"
                                                 for corner in POWER_CORNERS),
    ]


def measure(work):
    paths = flow_paths(work)
    routing, antenna = route_violations(paths["route"])
    drc = drc_violations(paths["drc"])
    print(f"flow: {routing} routing, {drc} DRC and {antenna} antenna violations")
    for line in summary(paths):
        print(f"flow: {line}")
    worst = corner_slacks(paths["slack"])
    for check, name in CHECKS.items():
        print(f"flow: {name.split('_')[0]} slack " + ", ".join(f"{worst[(corner, check)]:.4f} ns at {corner}"
                                                          for corner in CORNERS))
    power = {f"logic_power_{scenario}_mw": round(activity_power(paths[f"power_{scenario}"]) * 1e3, 4)
             for scenario in SCENARIOS}
    return {"violations": routing + drc + antenna, **worst_slacks(worst), **power}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.flow")
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    tables.run(parser.prog, lambda: measure(args.work))


if __name__ == "__main__":
    main()
