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
CORNERS = ("slow", "fast")
CHECKS = {"max": "setup_slack_ns", "min": "hold_slack_ns"}


def flow_paths(work):
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)
    return {
        "route": os.path.join(logs, "5_2_route.json"),
        "finish": os.path.join(logs, "6_report.json"),
        "drc": os.path.join(reports, "6_drc.lyrdb"),
        "slack": os.path.join(reports, "6_corner_slack.rpt"),
        "power": os.path.join(reports, "6_finish.rpt"),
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

    # Take the worst group of each check over both corners
    figures = {}
    for check, name in CHECKS.items():
        worst = []
        for corner in CORNERS:
            if not slacks.get((corner, check)):
                raise ValueError(f"{path}: no {check} slack at the {corner} corner")
            worst.append(min(slacks[(corner, check)]))
        figures[name] = min(worst)
    return figures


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
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise ValueError(f"{path}: no power at {', '.join(missing)}")
    return power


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
        "power estimate " + ", ".join(f"{power[corner] * 1e3:.2f} mW at {corner}" for corner in CORNERS),
    ]


def measure(work):
    paths = flow_paths(work)
    routing, antenna = route_violations(paths["route"])
    drc = drc_violations(paths["drc"])
    print(f"flow: {routing} routing, {drc} DRC and {antenna} antenna violations")
    for line in summary(paths):
        print(f"flow: {line}")
    return {"violations": routing + drc + antenna, **corner_slacks(paths["slack"])}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.flow")
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    tables.run(parser.prog, lambda: measure(args.work))


if __name__ == "__main__":
    main()
