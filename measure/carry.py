# Phase error of a fine-code step against an ideal step

import argparse
import sys

import numpy

from measure import tables
from measure.frequency import crossings

LINES = ["line7", "line6", "line5", "line4", "line3", "line2"]
FIT_SPAN = 28e-9
SETTLE_AFTER = 5e-9
GUARD = 1e-9
LINE_SEARCH = 10e-9
MIN_CYCLES = 40


def line_switch(time, values, start):
    # Mid-swing crossing of one fine line after the step, either way
    level = 0.5 * (values.min() + values.max())
    found = [edge for rising in (True, False) for edge in crossings(time, values, level, rising)
             if start <= edge <= start + LINE_SEARCH]
    if len(found) != 1:
        raise ValueError(f"{len(found)} mid-swing crossings of a fine line within {LINE_SEARCH * 1e9:g} ns of {start:g} s")
    return found[0]


def phase_line(edges, start, stop):
    # Fit cycle count against time over one window of rising tank crossings
    index = numpy.nonzero((edges >= start) & (edges <= stop))[0]
    if len(index) < MIN_CYCLES:
        raise ValueError(f"{len(index)} tank cycles in [{start:g}, {stop:g}] s, need {MIN_CYCLES}")
    slope, offset = numpy.polyfit(edges[index], index.astype(float), 1)
    residual = index - (offset + slope * edges[index])
    return slope, offset, float(numpy.abs(residual).max())


def transition(table, edges, step, stop):
    # Compare the settled phase after the step with the phase before it, both carried to the switching instant
    # The ideal step falls at the mean of the lines' mid-swing crossings, and the
    # settled fit starts once the last line has crossed and settled for a while.
    switches = [line_switch(table["time"], table[name], step) for name in LINES]
    switch = numpy.mean(switches)
    settled = max(switches) + SETTLE_AFTER
    before = phase_line(edges, step - GUARD - FIT_SPAN, step - GUARD)
    after = phase_line(edges, settled, min(settled + FIT_SPAN, stop))
    error_cycles = (after[1] + after[0] * switch) - (before[1] + before[0] * switch)
    return {
        "switch": switch,
        "last": max(switches),
        "before_hz": before[0],
        "after_hz": after[0],
        "error_deg": 360.0 * error_cycles,
        "residual_deg": 360.0 * max(before[2], after[2]),
    }


def measure(path, up, down):
    table = tables.read_waveforms(tables.locate(path), ["tank"] + LINES)
    edges = crossings(table["time"], table["tank"])
    stop = table["time"][-1] - GUARD
    rise = transition(table, edges, up, down - GUARD)
    fall = transition(table, edges, down, stop)
    return rise, fall


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.carry")
    parser.add_argument("file")
    parser.add_argument("--up", type=float, required=True, help="time of the step from 118 to 138")
    parser.add_argument("--down", type=float, required=True, help="time of the step back")
    options = parser.parse_args(argv)
    try:
        rise, fall = measure(options.file, options.up, options.down)
    except (ValueError, tables.TableError) as error:
        print(f"measure.carry: {error}", file=sys.stderr)
        return 1

    # Report both steps, then the worst
    for name, result in (("up", rise), ("down", fall)):
        print(f"{name}: lines switch at {result['switch'] * 1e9:.3f} ns on average and by {result['last'] * 1e9:.3f} ns, {result['before_hz'] / 1e9:.6f} to "
              f"{result['after_hz'] / 1e9:.6f} GHz, fit residual {result['residual_deg']:.3f} deg")
        print(f"phase_{name}_deg = {result['error_deg']:.4f}")
    print(f"phase_error_deg = {max(abs(rise['error_deg']), abs(fall['error_deg'])):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
