#!/usr/bin/env python3
# Electrical characteristics table

import argparse
import csv
import math
import tomllib

LIMIT_FILES = ("signoff/dco.limits.toml", "signoff/dco.toml")

# Row, parameter and the netlist behind the figure
ROWS = (
    ("band_low", "Frequency, all codes 0", "fine bank extracted"),
    ("band_high", "Frequency, all codes 1", "fine bank extracted"),
    ("fine_step_min", "Fine step, smallest of 255", "extracted"),
    ("fine_step_max", "Fine step, largest of 255", "extracted"),
    ("fine_step_min_mismatch", "Fine step, smallest of 255", "extracted"),
    ("fine_step_max_mismatch", "Fine step, largest of 255", "extracted"),
    ("lsb_within_fine", "Largest LSB step over the fine range", "fine bank extracted"),
    ("msb_within_lsb", "Largest MSB step over LSB and fine ranges", "fine bank extracted"),
    ("fine_settle", "Bit 7 settling time constant", "fine bank extracted"),
    ("startup", "Start-up to 80 % amplitude after EN", "fine bank extracted"),
    ("buffer_startup", "DIV16 at the tank rate after EN", "fine bank extracted"),
    ("negative_gm", "Negative conductance over tank loss", "fine bank extracted"),
    ("buffer_stability", "Buffer bias loop phase margin", "schematic"),
    ("power", "Supply power", "fine bank extracted"),
    ("counter", "Count error, 100 ns mask", "fine bank extracted"),
    ("sequence", "Count error, estimation sequence", "fine bank extracted"),
    ("sequence_fine_range", "Fine range inside the sequence's masks", "fine bank extracted"),
    ("step_estimate", "Step estimate error, 2^15-cycle mask", "model"),
    ("model_agreement", "Model frequency error, worst of five codes, 30 fF PA load a side", "model and transistors"),
    ("phase_noise", "Phase noise at 1 MHz offset (estimate)", "model"),
    ("divider_ratio", "Tank over DIV16 frequency", "schematic"),
    ("divider_rest", "DIV16 edges with no tank swing", "schematic"),
    ("divider_rest_mismatch", "DIV16 edges with no tank swing", "schematic"),
    ("bank_plate_stress", "Off bank plate peak voltage, settled", "schematic"),
)


def read_limits(root):
    limits = {}
    for name in LIMIT_FILES:
        with open(f"{root}/{name}", "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                limits[row["name"]] = row
    return limits


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            value = float(record["value"])
            if math.isnan(value):
                raise ValueError(f"{path}: {record['row']} at {record['where']} has no value")
            words = record["where"].split()
            sampled = "sample" in words
            values.setdefault(record["row"], []).append((words[0], sampled, value, record["unit"]))
    return values


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"min {row['min']:g}")
    if "max" in row:
        parts.append(f"max {row['max']:g}")
    if row.get("stretch"):
        parts.append("(stretch)")
    return " ".join(parts)


def met(row, values):
    return all(row.get("min", -math.inf) <= value <= row.get("max", math.inf) for value in values)


def table(limits, values):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 34 10 10 10 12 10 8 14",
        "",
        "   * - Parameter",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Mismatch",
        "     - Limit",
        "     - Unit",
        "     - Netlist",
    ]
    for name, parameter, netlist in ROWS:
        if name not in values:
            continue
        records = values[name]
        corners = [value for _, sampled, value, _ in records if not sampled]
        samples = [value for _, sampled, value, _ in records if sampled]
        typical = [value for corner, sampled, value, _ in records if corner == "tt" and not sampled]
        if samples:
            where = " and ".join(dict.fromkeys(corner for corner, sampled, _, _ in records if sampled))
            spread = f"{number(min(samples))} to {number(max(samples))} ({len(samples)} at {where})"
        else:
            spread = ""
        limit = limit_text(limits[name])
        if not met(limits[name], corners + samples):
            limit += ", missed"

        # Give a figure taken at typical alone as Typ only
        if corners and all(corner == "tt" for corner, sampled, _, _ in records if not sampled):
            corners = []
        cells = [
            parameter,
            number(min(corners)) if corners else "",
            number(typical[0]) if typical else "",
            number(max(corners)) if corners else "",
            spread,
            limit,
            records[0][3],
            netlist,
        ]
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}".rstrip() for cell in cells[1:])
    return lines


def main():
    parser = argparse.ArgumentParser(prog="characteristics")
    parser.add_argument("values", help="a signoff run's spec/values.csv")
    parser.add_argument("--run", required=True, help="the run, named in the file's first lines")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="doc/characteristics.rst")
    args = parser.parse_args()
    values = read_values(args.values)
    missing = [name for name, _, _ in ROWS if name not in values]
    lines = [f".. Generated by tools/characteristics.py from the spec/values.csv of {args.run}.", ""]
    lines += table(read_limits(args.root), values)
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    if missing:
        print(f"no figure in this run for: {', '.join(missing)}")


if __name__ == "__main__":
    main()
