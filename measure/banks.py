# Bank steps from capacitance sweeps

import argparse
import math

import numpy

from measure import tables

F_CENTER = 2.44e9
L_COIL = 4.0e-9
C_TANK = 1 / ((2 * math.pi * F_CENTER) ** 2 * L_COIL)

LSB, MSB, FINE = 0, 1, 2
FINE_CODES = 256
LSB_CODES = 32
MSB_CODES = 16


def shift_hz(c_diff):
    return F_CENTER * c_diff / (2 * C_TANK)


def by_code(codes, values, size, label="codes"):
    table = {}
    for code, value in zip(codes, values):
        if code != int(code) or not 0 <= code < size:
            raise ValueError(f"{label}: code {code:g} outside 0 to {size - 1}")
        if int(code) in table:
            raise ValueError(f"{label}: code {int(code)} appears twice")
        table[int(code)] = value
    missing = sorted(set(range(size)) - set(table))
    if missing:
        raise ValueError(f"{label}: code {missing[0]} missing ({len(missing)} in all)")
    return numpy.array([table[code] for code in range(size)])


def steps(capacitance):
    # Codes raise the frequency, so a good step removes capacitance
    return capacitance[:-1] - capacitance[1:]


def fine_steps_khz(codes, c_diff):
    return shift_hz(steps(by_code(codes, c_diff, FINE_CODES, "fine"))) / 1e3


def fine_figures(codes, c_diff):
    capacitance = by_code(codes, c_diff, FINE_CODES, "fine")
    step = steps(capacitance)
    worst = int(numpy.argmax(numpy.abs(step - step.mean())))
    return {
        "step_min_khz": shift_hz(step.min()) / 1e3,
        "step_max_khz": shift_hz(step.max()) / 1e3,
        "range_mhz": shift_hz(capacitance[0] - capacitance[-1]) / 1e6,
        "worst_code": worst,
    }


def tuning_figures(banks, codes, c_diff):
    banks = numpy.asarray(banks)
    codes = numpy.asarray(codes)
    c_diff = numpy.asarray(c_diff)
    unknown = sorted(set(banks.tolist()) - {LSB, MSB, FINE})
    if unknown:
        raise ValueError(f"unknown bank {unknown[0]:g}")

    # Sort each bank by code
    lsb = by_code(codes[banks == LSB], c_diff[banks == LSB], LSB_CODES, "LSB bank")
    msb = by_code(codes[banks == MSB], c_diff[banks == MSB], MSB_CODES, "MSB bank")
    fine_codes = codes[banks == FINE]
    if sorted(fine_codes.tolist()) != [0, FINE_CODES - 1]:
        raise ValueError(f"fine bank: codes {sorted(fine_codes.tolist())}, expected 0 and 255")
    fine = dict(zip(fine_codes.tolist(), c_diff[banks == FINE]))

    # Compare the largest steps with the ranges below them
    fine_range = fine[0] - fine[FINE_CODES - 1]
    if fine_range <= 0:
        raise ValueError(f"fine range {fine_range:.4g} F is not positive")
    lsb_range = lsb[0] - lsb[-1]
    below_msb = lsb_range + fine_range
    if below_msb <= 0:
        raise ValueError(f"LSB range plus fine range {below_msb:.4g} F is not positive")
    lsb_step = steps(lsb).max()
    msb_step = steps(msb).max()
    return {
        "lsb_over_fine": lsb_step / fine_range,
        "msb_over_lsb": msb_step / below_msb,
        "lsb_step_mhz": shift_hz(lsb_step) / 1e6,
        "msb_step_mhz": shift_hz(msb_step) / 1e6,
        "fine_range_mhz": shift_hz(fine_range) / 1e6,
    }


def measure_fine(path, each=False):
    record = tables.read_record(path)
    tables.require(record, ["code", "c_diff"], path)
    figures = fine_figures(record["code"], record["c_diff"])
    if each:
        figures["step_khz"] = fine_steps_khz(record["code"], record["c_diff"]).tolist()
    return figures


def measure_tuning(path):
    record = tables.read_record(path)
    tables.require(record, ["bank", "code", "c_diff"], path)
    return tuning_figures(record["bank"], record["code"], record["c_diff"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.banks")
    parser.add_argument("sweep", choices=["fine", "tuning"])
    parser.add_argument("file")
    parser.add_argument("--each", action="store_true", help="also print every fine step, in code order")
    args = parser.parse_args(argv)
    if args.each and args.sweep != "fine":
        parser.error("--each applies to the fine sweep only")
    if args.sweep == "fine":
        tables.run(parser.prog, lambda: measure_fine(tables.locate(args.file), args.each))
    else:
        tables.run(parser.prog, lambda: measure_tuning(tables.locate(args.file)))


if __name__ == "__main__":
    main()
