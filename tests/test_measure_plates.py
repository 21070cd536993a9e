# Plate and switch stress from synthetic waveforms

import math
import os
import subprocess
import sys

import numpy
import pytest

from measure import plates

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_TANK = 2.89e9
STEP = 5e-12
STOP = 200e-9


def write_table(path, columns):
    time = numpy.arange(round(STOP / STEP) + 1) * STEP
    names = ["time", *columns]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        values = [time] + [columns[name](time) for name in columns]
        for row in zip(*values):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


def plate(level, amplitude, phase=0.0, drift=0.0, tau=30e-9):
    # Plate bias with the tank swing on top, and a bias step that decays
    return lambda time: (level + drift * numpy.exp(-time / tau)
                         + amplitude * numpy.sin(2 * math.pi * F_TANK * time + phase))


def on_switch(vdd=1.9):
    return {
        "on_msb_gate": lambda time: numpy.full_like(time, vdd),
        "on_msb_p": plate(0.0, 0.03),
        "on_msb_n": plate(0.0, 0.03, math.pi),
        "on_lsb_gate": lambda time: numpy.full_like(time, vdd),
        "on_lsb_p": plate(-0.01, 0.05),
        "on_lsb_n": plate(-0.01, 0.05, math.pi),
    }


def off_plates(msb_level, lsb_level):
    return {
        "off_msb_p": plate(msb_level, 0.6),
        "off_msb_n": plate(msb_level, 0.6, math.pi),
        "off_lsb_p": plate(lsb_level, 0.6),
        "off_lsb_n": plate(lsb_level, 0.6, math.pi),
    }


def test_peaks_of_a_known_swing(tmp_path):
    path = tmp_path / "plates.txt"
    write_table(path, {**off_plates(1.24, 1.20), **on_switch()})
    figures = plates.measure(str(path), 20e-9, 5e-3)
    print(figures)
    assert figures["msb_plate_peak_v"] == pytest.approx(1.84, abs=2e-3)
    assert figures["lsb_plate_peak_v"] == pytest.approx(1.80, abs=2e-3)
    assert figures["plate_peak_v"] == pytest.approx(1.84, abs=2e-3)

    # The lower plate is the source, so the dip below ground adds to VDD
    assert figures["msb_switch_vgs_v"] == pytest.approx(1.93, abs=2e-3)
    assert figures["lsb_switch_vgs_v"] == pytest.approx(1.96, abs=2e-3)
    assert figures["switch_vgs_v"] == pytest.approx(1.96, abs=2e-3)


def test_worst_plate_in_both_orders(tmp_path):
    for msb_level, lsb_level, worst in ((1.30, 1.10, 1.90), (1.10, 1.30, 1.90)):
        path = tmp_path / f"plates_{msb_level}.txt"
        write_table(path, {**off_plates(msb_level, lsb_level), **on_switch()})
        assert plates.measure(str(path), 20e-9, 5e-3)["plate_peak_v"] == pytest.approx(worst, abs=2e-3)


def test_settling_from_below_is_read_at_the_end(tmp_path):
    # A plate that starts 0.2 V low settles within the run, so the figure is the settled peak
    path = tmp_path / "plates.txt"
    columns = {**off_plates(1.24, 1.20), **on_switch()}
    columns["off_msb_n"] = plate(1.24, 0.6, math.pi, drift=-0.2, tau=15e-9)
    write_table(path, columns)
    assert plates.measure(str(path), 20e-9, 5e-3)["msb_plate_peak_v"] == pytest.approx(1.84, abs=2e-3)


def test_plate_still_rising_fails(tmp_path):
    path = tmp_path / "plates.txt"
    columns = {**off_plates(1.24, 1.20), **on_switch()}
    columns["off_lsb_p"] = plate(1.20, 0.6, drift=-0.3, tau=80e-9)
    write_table(path, columns)
    with pytest.raises(ValueError, match="off_lsb_p still moves"):
        plates.measure(str(path), 20e-9, 5e-3)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "plates.txt"
    columns = {**off_plates(1.24, 1.20), **on_switch()}
    del columns["on_lsb_gate"]
    write_table(path, columns)
    result = subprocess.run([sys.executable, "-m", "measure.plates", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "on_lsb_gate" in result.stderr
