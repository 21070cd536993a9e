# Dithered half step from synthetic tanks

import math

import numpy
import pytest

from measure import dither

STEP = 5e-12
STOP = 150e-9
F_LOW = 2.29e9
F_STEP = 30e3


def write_tanks(path, share=0.5, toggling=True):
    # Three tanks with a common drift, and DITHER toggling on every DIV16 clock
    time = numpy.arange(round(STOP / STEP) + 1) * STEP
    drift = 2e15 * time
    columns = {"time": time}
    for name, offset in (("low", 0.0), ("high", F_STEP), ("half", share * F_STEP)):
        frequency = F_LOW + offset + drift
        phase = 2 * math.pi * numpy.concatenate([[0.0], numpy.cumsum(frequency[:-1] * STEP)])
        columns[name] = 0.8 * numpy.sin(phase)
    square = (numpy.floor(time * 143e6) % 2) * 1.8
    columns["dither"] = square if toggling else numpy.zeros_like(time)
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_half_step_is_read(tmp_path, capsys):
    print("measuring a dithered tank at 0.5 of a step")
    path = tmp_path / "dither.txt"
    write_tanks(path)
    assert dither.main([str(path), "--start", "45e-9", "--stop", "145e-9"]) == 0
    output = capsys.readouterr().out
    value = float(output.split("dither_mean_steps = ")[1].split()[0])
    assert value == pytest.approx(0.5, abs=0.02)


def test_quarter_step_is_read(tmp_path):
    print("measuring a dithered tank at 0.25 of a step")
    path = tmp_path / "dither.txt"
    write_tanks(path, share=0.25)
    result = dither.measure(str(path), 45e-9, 145e-9)
    share = (result["half"] - result["low"]) / (result["high"] - result["low"])
    assert share == pytest.approx(0.25, abs=0.02)


def test_still_dither_fails(tmp_path):
    print("refusing a run whose DITHER never toggles")
    path = tmp_path / "dither.txt"
    write_tanks(path, toggling=False)
    assert dither.main([str(path), "--start", "45e-9", "--stop", "145e-9"]) == 1
