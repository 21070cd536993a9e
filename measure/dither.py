# Mean frequency of the dithered half step

import argparse
import sys

import numpy

from measure import tables
from measure.frequency import crossings, frequency

MIN_TOGGLES = 5


def measure(path, start, stop):
    table = tables.read_waveforms(tables.locate(path), ["low", "high", "half", "dither"])

    # Check that DITHER toggles through the window
    dither = table["dither"]
    level = 0.5 * (dither.min() + dither.max())
    edges = crossings(table["time"], dither, level, True)
    toggles = int(numpy.count_nonzero((edges >= start) & (edges <= stop)))
    if toggles < MIN_TOGGLES:
        raise ValueError(f"DITHER rose {toggles} times in the window, need {MIN_TOGGLES}")
    if not len(edges) or edges[0] >= start:
        raise ValueError("DITHER had not started before the window")
    if table["time"][-1] < stop:
        raise ValueError(f"the run ends at {table['time'][-1]:g} s, before the window's end")

    # Mean frequency of each tank over the same window
    low, high, half = (frequency(table["time"], table[name], start, stop) for name in ("low", "high", "half"))
    if high <= low:
        raise ValueError(f"FINE + 1 runs at {high:.1f} Hz, not above FINE at {low:.1f} Hz")
    return {"low": low, "high": high, "half": half, "toggles": toggles}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.dither")
    parser.add_argument("file")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        result = measure(options.file, options.start, options.stop)
    except (ValueError, tables.TableError) as error:
        print(f"measure.dither: {error}", file=sys.stderr)
        return 1

    # Report the three tanks and the dithered position within the step
    step = result["high"] - result["low"]
    print(f"FINE {result['low'] / 1e9:.7f} GHz, FINE + 1 {result['high'] / 1e9:.7f} GHz, "
          f"dithered {result['half'] / 1e9:.7f} GHz, DITHER rose {result['toggles']} times")
    print(f"step_khz = {step / 1e3:.3f}")
    print(f"dither_mean_steps = {(result['half'] - result['low']) / step:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
