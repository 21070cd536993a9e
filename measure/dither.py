# Mean frequency of the dithered half step

import argparse
import sys

import numpy

from measure import tables
from measure.frequency import crossings

MIN_TOGGLES = 5
MIN_CYCLES = 40


def offset(table, start, stop):
    # Frequency of the logic's tank over the reference's, in one window
    # The reference's cycle count is read at the other tank's crossings and the
    # difference fitted against time, so a drift common to both drops out.
    reference = crossings(table["time"], table["reference"])
    dithered = crossings(table["time"], table["dithered"])
    inside = numpy.nonzero((dithered >= start) & (dithered <= stop))[0]
    if len(inside) < MIN_CYCLES or reference[0] > start or reference[-1] < stop:
        raise ValueError(f"too few tank cycles in [{start:g}, {stop:g}] s")
    behind = inside - numpy.interp(dithered[inside], reference, numpy.arange(len(reference)))
    return numpy.polyfit(dithered[inside], behind, 1)[0]


def measure(path, step_window, offset_window, dither_window):
    table = tables.read_waveforms(tables.locate(path), ["reference", "dithered", "dither"])
    if table["time"][-1] < dither_window[1]:
        raise ValueError(f"the run ends at {table['time'][-1]:g} s, before the window's end")

    # Check that DITHER is still in the step window and toggles through the dither window
    dither = table["dither"]
    level = 0.5 * (dither.min() + dither.max())
    edges = crossings(table["time"], dither, level, True)
    if numpy.count_nonzero(edges <= offset_window[1]):
        raise ValueError("DITHER rose before the end of the offset window")
    toggles = int(numpy.count_nonzero((edges >= dither_window[0]) & (edges <= dither_window[1])))
    if toggles < MIN_TOGGLES:
        raise ValueError(f"DITHER rose {toggles} times in the dither window, need {MIN_TOGGLES}")
    if edges[0] >= dither_window[0]:
        raise ValueError("DITHER had not started before the dither window")

    # Take the tanks' own offset at equal codes from the step and the dithered reading
    own = offset(table, *offset_window)
    step = offset(table, *step_window) - own
    if step <= 0:
        raise ValueError(f"FINE + 1 runs {step:.1f} Hz from FINE, not above it")
    return {"offset": own, "step": step, "dithered": offset(table, *dither_window) - own, "toggles": toggles}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.dither")
    parser.add_argument("file")
    parser.add_argument("--step-window", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="window with the logic's tank at FINE + 1")
    parser.add_argument("--offset-window", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="window with both tanks at FINE and DITHER low")
    parser.add_argument("--dither-window", type=float, nargs=2, required=True, metavar=("START", "STOP"),
                        help="window with the logic's tank at FINE and the fraction dithered")
    options = parser.parse_args(argv)
    try:
        result = measure(options.file, options.step_window, options.offset_window, options.dither_window)
    except (ValueError, tables.TableError) as error:
        print(f"measure.dither: {error}", file=sys.stderr)
        return 1

    # Report the offsets and the dithered position within the step
    print(f"tanks apart by {result['offset'] / 1e3:.3f} kHz at equal codes, then FINE + 1 over FINE "
          f"{result['step'] / 1e3:.3f} kHz and dithered over FINE {result['dithered'] / 1e3:.3f} kHz, "
          f"DITHER rose {result['toggles']} times")
    print(f"offset_khz = {result['offset'] / 1e3:.3f}")
    print(f"step_khz = {result['step'] / 1e3:.3f}")
    print(f"dither_mean_steps = {result['dithered'] / result['step']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
