#!/usr/bin/env python3
# Estimation result in words

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import count  # noqa: E402

NAMES = ("count_1", "count_2", "delta_n", "gain_lock", "est_error", "freq_1_ghz", "freq_2_ghz")


def read_figures(path):
    figures = {}
    with open(path) as log:
        for line in log:
            name, equals, value = line.partition("=")
            if equals and name.strip() in NAMES:
                figures[name.strip()] = float(value)
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return figures


def flag(value, name):
    if value not in (0, 1):
        raise ValueError(f"{name} reads {value}, neither 0 nor 1")
    return "set" if value == 1 else "clear"


def summary(figures, cycles):
    step_khz = count.estimated_step_hz(figures["delta_n"], cycles) / 1e3
    tank_khz = (figures["freq_1_ghz"] - figures["freq_2_ghz"]) * 1e6 / count.FINE_CODES
    return [
        f"N_max = {figures['count_1']:.0f}, N_min = {figures['count_2']:.0f}, DELTA_N = {figures['delta_n']:.0f} over a mask of {cycles} REF cycles",
        f"step estimate 16 DELTA_N / (255 T) = {step_khz:.1f} kHz",
        f"tank frequency inside the masks {figures['freq_1_ghz']:.4f} and {figures['freq_2_ghz']:.4f} GHz, a mean fine step of {tank_khz:.1f} kHz",
        f"GAIN_LOCK is {flag(figures['gain_lock'], 'gain_lock')} and EST_ERROR is {flag(figures['est_error'], 'est_error')}",
    ]


def main():
    parser = argparse.ArgumentParser(prog="run_summary")
    parser.add_argument("log", help="the sequence bench's post.log")
    parser.add_argument("--cycles", type=int, required=True, help="MASK_CYCLES of the run")
    args = parser.parse_args()
    for line in summary(read_figures(args.log), args.cycles):
        print(line)
    if args.cycles < 2**14:
        print(f"note: a mask of {args.cycles} cycles leaves DELTA_N about one count of quantisation, and a 3 % estimate needs at least 2^14 cycles")


if __name__ == "__main__":
    main()
