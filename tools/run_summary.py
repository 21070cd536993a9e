#!/usr/bin/env python3
# Estimation result in words

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import count  # noqa: E402

SEQUENCE_NAMES = ("count_1", "count_2", "delta_n", "gain_lock", "est_error", "fine_range_mhz")
MODEL_NAMES = ("estimated_step_khz", "true_step_khz", "step_error_pct", "estimation_msb", "estimation_lsb",
               "estimation_ghz")


def read_figures(path, names):
    # Take each "name = value" line, the last one where a name repeats
    figures = {}
    with open(path) as log:
        for line in log:
            name, equals, value = line.partition("=")
            if equals and name.strip() in names:
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    raise ValueError(f"{path}: {name.strip()} reads {value.strip()!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return figures


def flag(value, name):
    if value not in (0, 1):
        raise ValueError(f"{name} reads {value}, neither 0 nor 1")
    return "set" if value == 1 else "clear"


def summary(sequence, model, cycles):
    measured_khz = sequence["fine_range_mhz"] * 1e3 / count.FINE_CODES
    if measured_khz <= 0:
        raise ValueError(f"fine range of {sequence['fine_range_mhz']} MHz, the bank did not move the tank")
    resolution_khz = count.estimated_step_hz(1, cycles) / 1e3
    return [
        f"Transistor run at typical, masks of {cycles} REF cycles: N_max = {sequence['count_1']:.0f}, "
        f"N_min = {sequence['count_2']:.0f}, DELTA_N = {sequence['delta_n']:.0f}, "
        f"GAIN_LOCK is {flag(sequence['gain_lock'], 'gain_lock')} and EST_ERROR is {flag(sequence['est_error'], 'est_error')}",
        f"Fine step measured by the transistor run: a fine range of {sequence['fine_range_mhz']:.3f} MHz "
        f"over {count.FINE_CODES} codes, {measured_khz:.1f} kHz a code",
        f"Step estimate of the tank model at T = 2^15 and typical: {model['estimated_step_khz']:.2f} kHz "
        f"against a true mean step of {model['true_step_khz']:.2f} kHz, {model['step_error_pct']:.2f} % off "
        f"(MSB {model['estimation_msb']:.0f}, LSB {model['estimation_lsb']:.0f}, {model['estimation_ghz']:.3f} GHz)",
        f"DELTA_N of the transistor run counts in steps of {resolution_khz:.0f} kHz a fine code, "
        "so it shows that the sequence runs, not the step",
    ]


def main():
    parser = argparse.ArgumentParser(prog="run_summary")
    parser.add_argument("sequence", help="the sequence bench's post.log")
    parser.add_argument("model", help="the model bench's log")
    parser.add_argument("--cycles", type=int, required=True, help="MASK_CYCLES of the transistor run")
    args = parser.parse_args()
    try:
        lines = summary(read_figures(args.sequence, SEQUENCE_NAMES), read_figures(args.model, MODEL_NAMES),
                        args.cycles)
    except (OSError, ValueError) as error:
        print(f"run_summary: {error}", file=sys.stderr)
        sys.exit(1)
    for line in lines:
        print(line)


if __name__ == "__main__":
    main()
