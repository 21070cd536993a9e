#!/usr/bin/env python3
# Datasheet plots from a signoff run

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import banks, tables  # noqa: E402


def fine_record(run, folder):
    record = tables.read_record(os.path.join(run, "spec", "fine", folder, "fine.dat"))
    capacitance = banks.by_code(record["code"], record["c_diff"], banks.FINE_CODES)
    return banks.shift_hz(banks.steps(capacitance)) / 1e3


def fine_steps(run, target, label):
    # Plot the mismatch samples under the corners
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    codes = numpy.arange(banks.FINE_CODES - 1)
    samples = sorted(name for name in os.listdir(os.path.join(run, "spec", "fine")) if "_sample_" in name)
    for number, folder in enumerate(samples):
        axes.plot(codes, fine_record(run, folder), ".", color="0.75", markersize=1.5,
                  label=f"{len(samples)} mismatch samples at typical" if number == 0 else None)
    for corner, colour, style in (("tt", "black", "."), ("slow", "tab:blue", "-"), ("cold", "tab:green", "."), ("fast", "tab:red", ".")):
        axes.plot(codes, fine_record(run, corner), style, color=colour, markersize=2.5, linewidth=0.8, label=corner)

    # Mark the limits
    axes.axhline(10, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(60, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("lower code of the step")
    axes.set_ylabel("fine step (kHz)")
    axes.set_title(f"Fine steps, extracted array, {label}", fontsize=8)
    axes.set_ylim(0, 70)
    axes.legend(fontsize=7, ncol=3, loc="upper center", markerscale=3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def startup(run, target, label):
    # Plot the tank and DIV16 after enable at typical
    table = tables.read_waveforms(os.path.join(run, "spec", "startup", "tt", "startup.txt"), ["tank", "div16"])
    time = table["time"] * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    upper.plot(time, table["tank"], linewidth=0.3)
    upper.set_ylabel("OUTP - OUTN (V)")
    upper.set_title(f"Start-up from EN at 10 ns, typical, fine bank extracted, {label}", fontsize=8)
    lower.plot(time, table["div16"], linewidth=0.6)
    lower.set_ylabel("DIV16 (V)")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


CORNERS = (("tt", "black"), ("slow", "tab:blue"), ("cold", "tab:green"), ("fast", "tab:red"))


def read_table(path):
    # A header line of names, then rows of numbers; nan or a short row is refused
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not names or not rows or any(len(row) != len(names) for row in rows):
        raise SystemExit(f"{path}: no table of {len(names)} columns")
    data = numpy.array(rows, dtype=float)
    if not numpy.all(numpy.isfinite(data)):
        raise SystemExit(f"{path}: a value is missing (nan)")
    return {name: data[:, index] for index, name in enumerate(names)}


def frequency(run, target, label):
    # Model frequency over the coarse code at FINE = 128, with the transistors' points of the model bench
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner, colour in CORNERS:
        folder = os.path.join(run, "spec", "model", corner)
        curve = read_table(os.path.join(folder, "frequency.txt"))
        mid = curve["fine"] == 128
        index = curve["msb"][mid] * 32 + curve["lsb"][mid]
        axes.plot(index, curve["model_hz"][mid] / 1e9, "-", color=colour, linewidth=0.8, label=f"{corner}, model")
        points = read_table(os.path.join(folder, "compared.txt"))
        axes.plot(points["msb"] * 32 + points["lsb"], points["transistors_hz"] / 1e9, "o", color=colour,
                  markersize=3.5, fillstyle="none")
    axes.plot([], [], "o", color="grey", fillstyle="none", label="transistors, model bench codes")
    axes.axhspan(2.40, 2.48, color="0.9", zorder=0)
    axes.set_xlabel("coarse code, 32 MSB + LSB (FINE = 128; points at their own FINE)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Frequency against code, model and transistors with the fine bank extracted, {label}", fontsize=8)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def phase_noise(run, target, label):
    # Leeson estimate against offset at the estimation code of each corner
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner, colour in CORNERS:
        curve = read_table(os.path.join(run, "spec", "model", corner, "phase_noise.txt"))
        axes.semilogx(curve["offset_hz"], curve["phase_noise_dbc_hz"], "-", color=colour, linewidth=0.9, label=corner)
    axes.plot([1e6], [-115], "v", color="grey", label="stretch limit at 1 MHz")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Phase noise, model (Leeson estimate from .noise), {label}", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def main():
    parser = argparse.ArgumentParser(prog="plots")
    parser.add_argument("run", help="signoff output folder, such as build/signoff/dco")
    parser.add_argument("--label", required=True, help="the run and the view, printed in each title")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    fine_steps(args.run, os.path.join(args.out, "fine_steps.png"), args.label)
    startup(args.run, os.path.join(args.out, "startup.png"), args.label)
    frequency(args.run, os.path.join(args.out, "frequency.png"), args.label)
    phase_noise(args.run, os.path.join(args.out, "phase_noise.png"), args.label)


if __name__ == "__main__":
    main()
