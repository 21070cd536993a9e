# Dithered half step from synthetic tanks

import math

import numpy
import pytest

from measure import dither

STEP = 5e-12
STOP = 200e-9
F_REFERENCE = 2.29e9
F_STEP = 25e3
SWITCH = 60e-9
STARTED = 85e-9
OFFSET = 3e3
ARGUMENTS = ["--step-window", "25e-9", "58e-9", "--offset-window", "64e-9", "84e-9", "--dither-window", "100e-9", "195e-9"]


def write_tanks(path, share=0.5, started=STARTED):
    # Reference and logic tanks with a common drift and their own offset, DITHER toggling on every DIV16 clock once started
    time = numpy.arange(round(STOP / STEP) + 1) * STEP
    drift = 2e13 * time
    shift = OFFSET + numpy.where(time < SWITCH, F_STEP, numpy.where(time < started, 0.0, share * F_STEP))
    columns = {"time": time}
    for name, frequency in (("reference", F_REFERENCE + drift), ("dithered", F_REFERENCE + drift + shift)):
        phase = 2 * math.pi * numpy.concatenate([[0.0], numpy.cumsum(frequency[:-1] * STEP)])
        columns[name] = 0.8 * numpy.sin(phase)
    columns["dither"] = numpy.where(time >= started, (numpy.floor((time - started) * 143e6 + 0.5) % 2) * 1.8, 0.0)
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_half_step_is_read(tmp_path, capsys):
    print("measuring a dithered tank at 0.5 of a step")
    path = tmp_path / "dither.txt"
    write_tanks(path)
    assert dither.main([str(path)] + ARGUMENTS) == 0
    output = capsys.readouterr().out
    value = float(output.split("dither_mean_steps = ")[1].split()[0])
    assert value == pytest.approx(0.5, abs=0.02)


def test_quarter_step_is_read(tmp_path):
    print("measuring a dithered tank at 0.25 of a step")
    path = tmp_path / "dither.txt"
    write_tanks(path, share=0.25)
    result = dither.measure(str(path), (25e-9, 58e-9), (64e-9, 84e-9), (100e-9, 195e-9))
    assert result["dithered"] / result["step"] == pytest.approx(0.25, abs=0.02)
    assert result["offset"] == pytest.approx(OFFSET, abs=500)


def test_late_dither_fails(tmp_path):
    print("refusing a run whose DITHER starts inside the dither window")
    path = tmp_path / "dither.txt"
    write_tanks(path, started=120e-9)
    assert dither.main([str(path)] + ARGUMENTS) == 1


def test_early_dither_fails(tmp_path):
    print("refusing a run whose DITHER starts inside the offset window")
    path = tmp_path / "dither.txt"
    write_tanks(path, started=70e-9)
    assert dither.main([str(path)] + ARGUMENTS) == 1
