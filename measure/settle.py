# Fine-line settling from the bank's demodulated capacitance

import argparse
import math
import os

import numpy

from measure import tables
from measure.frequency import crossings

WINDOW_PERIODS = 5
SETTLED_SHARE = 0.01
MIN_CHANGE_SHARE = 1e-5
SMOOTH_PERIODS = 3


def demodulate(time, current, f_probe, amplitude):
    # One capacitance a probe period: C = b / (2 A w), where i = a sin wt + b cos wt + c
    # Fit a, b and c to the simulator's own points by least squares, because interpolating
    # them onto a grid left about 1 aF of ripple, 4 % of one unit a side.
    period = 1 / f_probe
    omega = 2 * math.pi * f_probe
    count = int((time[-1] - time[0]) / period)
    starts = time[0] + period * numpy.arange(count)
    values = []
    for start in starts:
        inside = (time >= start) & (time <= start + period)
        points = time[inside]
        if len(points) < 8:
            raise ValueError(f"{len(points)} points in the probe period at {start:g} s")
        basis = numpy.stack([numpy.cos(omega * points), numpy.sin(omega * points), numpy.ones_like(points)], 1)
        coefficients = numpy.linalg.lstsq(basis, current[inside], rcond=None)[0]
        values.append(coefficients[0] / (2 * amplitude * omega))

    # Average over three periods against the simulator's step-to-step ripple
    values = numpy.convolve(values, numpy.ones(SMOOTH_PERIODS) / SMOOTH_PERIODS, mode="valid")
    centres = starts[: len(values)] + period * SMOOTH_PERIODS / 2
    return centres, values


def settling(centres, capacitance, edges, guard=0.0):
    # Time from each drive edge until C stays within 1 % of its change
    # The guard keeps averages that reach across the next edge out of the settled part.
    results = []
    bounds = list(edges) + [centres[-1] + guard]
    for edge, following in zip(edges, bounds[1:]):
        before = capacitance[(centres < edge - guard)][-WINDOW_PERIODS:]
        after_all = (centres > edge) & (centres < following - guard)
        after = capacitance[after_all][-WINDOW_PERIODS:]
        if len(before) < WINDOW_PERIODS or len(after) < WINDOW_PERIODS:
            raise ValueError(f"too few probe periods around the edge at {edge:g} s")
        start, final = before.mean(), after.mean()
        change = final - start
        if abs(change) < MIN_CHANGE_SHARE * abs(start):
            raise ValueError(f"no capacitance change at the edge at {edge:g} s")
        outside = numpy.nonzero(after_all & (numpy.abs(capacitance - final) > SETTLED_SHARE * abs(change)))[0]
        t99 = (centres[outside[-1]] - edge) if len(outside) else 0.0
        results.append((t99, change))
    return results


def line_settling(time, voltage, edges, bounds, settled_window):
    # Time from each drive edge until the line stays within 1 % of its swing
    results = []
    for edge, following in zip(edges, bounds):
        after_all = (time > edge) & (time < following)
        final = voltage[after_all & (time > following - settled_window)]
        start = voltage[(time < edge) & (time > edge - settled_window)]
        if len(final) == 0 or len(start) == 0:
            raise ValueError(f"no line samples around the edge at {edge:g} s")
        swing = final.mean() - start.mean()
        if abs(swing) < 0.5 * abs(voltage).max():
            raise ValueError(f"the line does not swing at the edge at {edge:g} s")
        outside = numpy.nonzero(after_all & (numpy.abs(voltage - final.mean()) > SETTLED_SHARE * abs(swing)))[0]
        results.append((time[outside[-1]] - edge) if len(outside) else 0.0)
    return results


def drive_edges(time, drive, vdd, name):
    # Expect one rise and then one fall
    rises = crossings(time, drive, vdd / 2)
    falls = crossings(time, drive, vdd / 2, rising=False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise ValueError(f"the {name} drive has {len(rises)} rises and {len(falls)} falls, not one of each in order")
    return [rises[0], falls[0]]


def measure(path, f_probe, amplitude, vdd):
    table = tables.read_waveforms(path, ["probe", "drive", "dither", "dither_line"])
    time = table["time"]
    centres, capacitance = demodulate(time, table["probe"], f_probe, amplitude)

    # Take DITHER's edges and then bit 7's, each settling until the next edge
    dither_edges = drive_edges(time, table["dither"], vdd, "DITHER")
    bit_edges = drive_edges(time, table["drive"], vdd, "bit 7")
    if bit_edges[0] < dither_edges[1]:
        raise ValueError("bit 7 switches before DITHER has fallen")
    edges = dither_edges + bit_edges
    guard = SMOOTH_PERIODS / f_probe
    results = settling(centres, capacitance, edges, guard=guard)
    dither, bit = results[:2], results[2:]

    # Read the DITHER line itself, the driver's and the wire's part alone
    line = line_settling(time, table["dither_line"], dither_edges, [dither_edges[1], bit_edges[0]],
                         WINDOW_PERIODS / f_probe)

    figures = {}
    for prefix, pair in (("", bit), ("dither_", dither)):
        t99 = max(t for t, _ in pair)
        figures.update({
            f"{prefix}tau_ns": t99 / math.log(100) * 1e9,
            f"{prefix}t99_ns": t99 * 1e9,
            f"{prefix}rise_t99_ns": pair[0][0] * 1e9,
            f"{prefix}fall_t99_ns": pair[1][0] * 1e9,
            f"{prefix}step_ff": abs(pair[0][1]) * 1e15,
        })
    figures["dither_line_tau_ns"] = max(line) / math.log(100) * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.settle")
    parser.add_argument("file")
    parser.add_argument("--probe-hz", type=float, default=2.44e9)
    parser.add_argument("--amplitude", type=float, required=True, help="probe amplitude per side, V")
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)

    def compute():
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        return measure(tables.locate(args.file), args.probe_hz, args.amplitude, vdd)

    tables.run(parser.prog, compute)


if __name__ == "__main__":
    main()
