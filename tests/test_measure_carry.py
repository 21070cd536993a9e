# Carry-step phase error from a synthetic tank

import math

import numpy
import pytest

from measure import carry

STEP = 5e-12
UP = 70e-9
DOWN = 115e-9
STOP = 160e-9
F_LOW = 2.289e9
F_HIGH = 2.2897e9


def write_tank(path, jump_deg=0.0, drift=0.0, lag=1e-9):
    # Tank at two frequencies with a phase jump at each step, and lines that switch after the step
    time = numpy.arange(round(STOP / STEP) + 1) * STEP
    switch_up, switch_down = UP + lag, DOWN + lag
    frequency = numpy.where((time >= switch_up) & (time < switch_down), F_HIGH, F_LOW) + drift * time
    phase = 2 * math.pi * numpy.concatenate([[0.0], numpy.cumsum(frequency[:-1] * STEP)])
    jump = math.radians(jump_deg)
    phase += jump * ((time >= switch_up).astype(float) + (time >= switch_down).astype(float))
    columns = {"time": time, "tank": 0.8 * numpy.sin(phase)}
    for index, name in enumerate(carry.LINES):
        start = (switch_up, switch_down)
        level = numpy.zeros_like(time)
        level[(time >= start[0]) & (time < start[1])] = 1.8
        columns[name] = level if index % 2 == 0 else 1.8 - level
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_no_jump_reads_zero(tmp_path):
    print("measuring a clean step")
    path = tmp_path / "carry.txt"
    write_tank(path)
    rise, fall = carry.measure(str(path), UP, DOWN)
    assert abs(rise["error_deg"]) < 0.05
    assert abs(fall["error_deg"]) < 0.05
    assert rise["after_hz"] - rise["before_hz"] == pytest.approx(F_HIGH - F_LOW, rel=1e-3)


def test_jump_is_read(tmp_path):
    print("measuring a step with a 3 degree phase jump")
    path = tmp_path / "carry.txt"
    write_tank(path, jump_deg=3.0)
    rise, fall = carry.measure(str(path), UP, DOWN)
    assert rise["error_deg"] == pytest.approx(3.0, abs=0.05)
    assert fall["error_deg"] == pytest.approx(3.0, abs=0.05)


def test_main_prints_worst(tmp_path, capsys):
    print("running the command line on a step with a 4 degree jump")
    path = tmp_path / "carry.txt"
    write_tank(path, jump_deg=-4.0)
    assert carry.main([str(path), "--up", str(UP), "--down", str(DOWN)]) == 0
    output = capsys.readouterr().out
    assert "phase_error_deg = 4.0" in output


def test_missing_line_switch_fails(tmp_path):
    print("refusing a run whose lines never switch")
    path = tmp_path / "carry.txt"
    write_tank(path, lag=20e-9)
    assert carry.main([str(path), "--up", str(UP), "--down", str(DOWN)]) == 1
