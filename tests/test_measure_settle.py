# Settling from a synthetic probe current

import math
import os
import subprocess
import sys

import numpy
import pytest

from measure.settle import demodulate, settling

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_PROBE = 2.44e9
AMPLITUDE = 0.025
STEP = 2e-12


def probe_current(tau_rise, tau_fall, c_low=320e-15, c_high=323e-15, rise=10e-9, fall=35e-9, stop=60e-9):
    # Differential capacitance with exponential edges, and the P-side current it draws
    time = numpy.arange(round(stop / STEP) + 1) * STEP
    change = c_high - c_low
    c_diff = numpy.full_like(time, c_low)
    up = (time >= rise) & (time < fall)
    c_diff[up] += change * (1 - numpy.exp(-(time[up] - rise) / tau_rise))
    peak = c_low + change * (1 - math.exp(-(fall - rise) / tau_rise))
    down = time >= fall
    c_diff[down] = c_low + (peak - c_low) * numpy.exp(-(time[down] - fall) / tau_fall)
    charge = 2 * c_diff * AMPLITUDE * numpy.sin(2 * math.pi * F_PROBE * time)
    current = numpy.gradient(charge, time)
    drive = numpy.where(up, 1.8, 0.0)
    return time, current, drive, c_diff


def test_demodulated_capacitance_is_the_differential_one():
    time, current, _, c_diff = probe_current(1e-9, 1e-9)
    centres, capacitance = demodulate(time, current, F_PROBE, AMPLITUDE)
    settled = (centres > 25e-9) & (centres < 34e-9)
    print(f"read {capacitance[settled].mean() * 1e15:.4f} fF")
    assert capacitance[settled].mean() == pytest.approx(323e-15, rel=1e-4)
    assert capacitance[centres < 9e-9].mean() == pytest.approx(320e-15, rel=1e-4)


def test_t99_of_each_edge():
    # 1 % is reached after ln(100) time constants
    time, current, _, _ = probe_current(2e-9, 4e-9, stop=90e-9)
    centres, capacitance = demodulate(time, current, F_PROBE, AMPLITUDE)
    (rise_t99, rise_change), (fall_t99, fall_change) = settling(centres, capacitance, [10e-9, 35e-9])
    print(f"rise {rise_t99 * 1e9:.2f} ns, fall {fall_t99 * 1e9:.2f} ns")
    assert rise_t99 == pytest.approx(2e-9 * math.log(100), abs=3 / F_PROBE)
    assert fall_t99 == pytest.approx(4e-9 * math.log(100), abs=3 / F_PROBE)
    assert rise_change > 0 > fall_change


def test_slow_rise_fast_fall_both_orders():
    time, current, _, _ = probe_current(4e-9, 1e-9)
    centres, capacitance = demodulate(time, current, F_PROBE, AMPLITUDE)
    rise, fall = settling(centres, capacitance, [10e-9, 35e-9])
    assert rise[0] > fall[0]


def test_no_change_fails():
    time, current, _, _ = probe_current(1e-9, 1e-9, c_high=320e-15)
    centres, capacitance = demodulate(time, current, F_PROBE, AMPLITUDE)
    with pytest.raises(ValueError):
        settling(centres, capacitance, [10e-9, 35e-9])


def bank_with_dither(tau_bit, tau_dither, tau_line=0.1e-9):
    # DITHER steps 0.023 fF at 10 and 30 ns, then bit 7 3 fF at 50 and 75 ns, on 340 fF
    time = numpy.arange(round(100e-9 / STEP) + 1) * STEP
    c_diff = numpy.full_like(time, 340e-15)
    line = numpy.zeros_like(time)
    for change, tau, rise, fall in ((-0.023e-15, tau_dither, 10e-9, 30e-9), (3e-15, tau_bit, 50e-9, 75e-9)):
        up = (time >= rise) & (time < fall)
        c_diff[up] += change * (1 - numpy.exp(-(time[up] - rise) / tau))
        down = time >= fall
        c_diff[down] += change * numpy.exp(-(time[down] - fall) / tau)
        if rise < 50e-9:
            line[up] = 1.8 * (1 - numpy.exp(-(time[up] - rise) / tau_line))
            line[down] = 1.8 * numpy.exp(-(time[down] - fall) / tau_line)
    charge = 2 * c_diff * AMPLITUDE * numpy.sin(2 * math.pi * F_PROBE * time)
    return {
        "time": time,
        "probe": numpy.gradient(charge, time),
        "drive": numpy.where((time >= 50e-9) & (time < 75e-9), 1.8, 0.0),
        "dither": numpy.where((time >= 10e-9) & (time < 30e-9), 1.8, 0.0),
        "dither_line": line,
    }


def run_cli(path):
    done = subprocess.run([sys.executable, "-m", "measure.settle", str(path), "--amplitude", str(AMPLITUDE),
                           "--vdd", "1.8"], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_cli_reads_bit_7_and_dither_apart(tmp_path):
    # One DITHER unit a side moves the bank by 1/130 of bit 7, and its 1 % lies near 0.2 aF
    path = tmp_path / "settle.txt"
    write_table(path, bank_with_dither(3e-9, 0.3e-9, tau_line=0.2e-9))
    done = run_cli(path)
    assert done.returncode == 0
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert figures["tau_ns"] == pytest.approx(3.0, abs=0.2)
    assert figures["step_ff"] == pytest.approx(3.0, rel=1e-2)
    assert figures["dither_tau_ns"] == pytest.approx(0.3, abs=0.15)
    assert figures["dither_step_ff"] == pytest.approx(0.023, rel=2e-2)
    assert figures["dither_line_tau_ns"] == pytest.approx(0.2, abs=0.02)


def test_cli_sees_a_slow_dither_unit(tmp_path):
    path = tmp_path / "settle.txt"
    write_table(path, bank_with_dither(1e-9, 2e-9))
    figures = dict(line.split(" = ") for line in run_cli(path).stdout.splitlines())
    assert float(figures["dither_tau_ns"]) == pytest.approx(2.0, abs=0.2)
    assert float(figures["tau_ns"]) == pytest.approx(1.0, abs=0.2)


def test_cli_without_dither_change_fails(tmp_path):
    # A DITHER line that reaches no unit must not read as settled
    flat = bank_with_dither(1e-9, 1e-9)
    time = flat["time"]
    c_diff = numpy.full_like(time, 340e-15)
    up = (time >= 50e-9) & (time < 75e-9)
    c_diff[up] += 3e-15 * (1 - numpy.exp(-(time[up] - 50e-9) / 1e-9))
    down = time >= 75e-9
    c_diff[down] += 3e-15 * numpy.exp(-(time[down] - 75e-9) / 1e-9)
    flat["probe"] = numpy.gradient(2 * c_diff * AMPLITUDE * numpy.sin(2 * math.pi * F_PROBE * time), time)
    path = tmp_path / "settle.txt"
    write_table(path, flat)
    done = run_cli(path)
    assert done.returncode != 0
    assert "no capacitance change" in done.stderr


def test_cli_without_drive_fails(tmp_path):
    columns = bank_with_dither(1e-9, 1e-9)
    del columns["drive"]
    path = tmp_path / "settle.txt"
    write_table(path, columns)
    assert run_cli(path).returncode != 0


def test_cli_without_dither_fails(tmp_path):
    columns = bank_with_dither(1e-9, 1e-9)
    del columns["dither"]
    path = tmp_path / "settle.txt"
    write_table(path, columns)
    assert run_cli(path).returncode != 0


def test_edge_glitch_does_not_reach_the_settled_part():
    # Charge injected at each edge upsets the periods around it, never the settled part
    time, current, drive, _ = probe_current(1e-9, 1e-9)
    for edge in (10e-9, 35e-9):
        current = current + numpy.where(numpy.abs(time - edge) < 50e-12, 2e-3, 0.0)
    path_time = time
    centres, capacitance = demodulate(path_time, current, F_PROBE, AMPLITUDE)
    (rise_t99, _), (fall_t99, _) = settling(centres, capacitance, [10e-9, 35e-9], guard=3 / F_PROBE)
    print(f"rise {rise_t99 * 1e9:.2f} ns, fall {fall_t99 * 1e9:.2f} ns")
    assert rise_t99 < 10e-9 and fall_t99 < 10e-9
