# Electrical characteristics table

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import characteristics  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "values.csv")


def cells(lines, parameter):
    start = lines.index(f"   * - {parameter}")
    return [line.strip()[2:] for line in lines[start + 1:start + 8]]


def test_corners_and_samples():
    lines = characteristics.table(characteristics.read_limits(ROOT), characteristics.read_values(CASE))
    assert cells(lines, "Frequency, all codes 0")[:5] == ["1.9", "2.1", "2.3", "", "max 2.4"]
    assert cells(lines, "Fine step, smallest of 255")[3:5] == ["9 to 25 (2 at tt)", "min 10, missed"]


def test_missing_value_fails(tmp_path):
    broken = tmp_path / "values.csv"
    broken.write_text(open(CASE).read().replace("2.3,GHz", "nan,GHz"))
    with pytest.raises(ValueError, match="band_low"):
        characteristics.read_values(str(broken))


def test_garbled_value_fails(tmp_path):
    broken = tmp_path / "values.csv"
    broken.write_text(open(CASE).read().replace("2.3,GHz", "2.3x,GHz"))
    with pytest.raises(ValueError):
        characteristics.read_values(str(broken))


def test_typical_alone_and_samples_at_two_corners():
    lines = characteristics.table(characteristics.read_limits(ROOT), characteristics.read_values(CASE))
    assert cells(lines, "Supply power")[:5] == ["", "3.5", "", "", "max 5"]
    assert cells(lines, "DIV16 edges with no tank swing")[3:5] == ["0 to 2 (2 at tt and cold)", "max 0, missed"]
