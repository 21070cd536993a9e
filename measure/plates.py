# Bank plate and switch stress

import argparse

import numpy

from measure import tables

OFF_PLATES = {
    "msb_plate_peak_v": ("off_msb_p", "off_msb_n"),
    "lsb_plate_peak_v": ("off_lsb_p", "off_lsb_n"),
}
ON_SWITCHES = {
    "msb_switch_vgs_v": ("on_msb_gate", "on_msb_p", "on_msb_n"),
    "lsb_switch_vgs_v": ("on_lsb_gate", "on_lsb_p", "on_lsb_n"),
}


def window_peak(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points in [{start:g}, {stop:g}] s")
    return float(values[inside].max())


def settled_peak(time, values, window, tolerance, name):
    # Compare the last window with the one before, so a drifting peak fails
    stop = time[-1]
    last = window_peak(time, values, stop - window, stop)
    before = window_peak(time, values, stop - 2 * window, stop - window)
    if abs(last - before) > tolerance:
        raise ValueError(
            f"{name} still moves: peak {before:.4f} V then {last:.4f} V in the last two {window * 1e9:g} ns windows"
        )
    return last


def measure(path, window, tolerance):
    columns = [column for group in (*OFF_PLATES.values(), *ON_SWITCHES.values()) for column in group]
    table = tables.read_waveforms(path, columns)
    time = table["time"]
    if time[-1] - time[0] < 2 * window:
        raise ValueError(f"{path}: run shorter than two {window * 1e9:g} ns windows")
    figures = {}

    # Off units: each plate against the grounded switch gate
    for name, (plus, minus) in OFF_PLATES.items():
        figures[name] = max(settled_peak(time, table[column], window, tolerance, column) for column in (plus, minus))

    # On switches: gate against the lower plate, which is the source
    for name, (gate, plus, minus) in ON_SWITCHES.items():
        vgs = table[gate] - numpy.minimum(table[plus], table[minus])
        figures[name] = settled_peak(time, vgs, window, tolerance, name)

    figures["plate_peak_v"] = max(figures["msb_plate_peak_v"], figures["lsb_plate_peak_v"])
    figures["switch_vgs_v"] = max(figures["msb_switch_vgs_v"], figures["lsb_switch_vgs_v"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.plates")
    parser.add_argument("file")
    parser.add_argument("--window", type=float, default=20e-9, help="settling window, s")
    parser.add_argument("--tolerance", type=float, default=5e-3, help="largest peak change between windows, V")
    args = parser.parse_args(argv)
    tables.run("measure.plates", lambda: measure(tables.locate(args.file), args.window, args.tolerance))


if __name__ == "__main__":
    main()
