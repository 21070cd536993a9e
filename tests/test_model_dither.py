# Dither twin and its phase error

import math
import os
import shutil
import subprocess

import numpy
import pytest

from model import dither

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "tests", "cases", "dither_tb.sv")
RTL = os.path.join(ROOT, "rtl", "dither.sv")


def rtl_trace(folder):
    # Fail, never skip, when Icarus is missing
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    program = os.path.join(folder, "dither_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", program, BENCH, RTL], check=True)
    result = subprocess.run(["vvp", "-n", program], check=True, capture_output=True, text=True)
    return result.stdout.splitlines()


def test_twin_matches_rtl_bit_for_bit(tmp_path):
    lines = rtl_trace(str(tmp_path))
    assert lines and lines[-2] == "done", "trace did not run to its end"
    twin = dither.Dither()
    clocks, resets, fractions_seen, toggles, last_enable = 0, 0, set(), 0, None
    for number, line in enumerate(lines[:-2]):
        fields = line.split()
        assert fields[0] in ("clock", "reset"), f"line {number + 1} not parsed: {line!r}"
        if fields[0] == "reset":
            assert len(fields) == 3 and "x" not in fields, f"line {number + 1}: {line!r}"
            twin.reset()
            resets += 1
            expected = [int(fields[1]), int(fields[2])]
        else:
            assert len(fields) == 6 and "x" not in fields, f"line {number + 1}: {line!r}"
            reset_n, enable, fraction, carry, residue = (int(field) for field in fields[1:])
            if reset_n:
                twin.clock(enable, fraction)
                fractions_seen.add(fraction)
                toggles += last_enable is not None and enable != last_enable
                last_enable = enable
            else:
                twin.reset()
            clocks += 1
            expected = [carry, residue]
        assert [twin.carry, twin.residue] == expected, f"line {number + 1}: {line!r}"
    print(f"{clocks} clocks, {resets} resets, {len(fractions_seen)} fractions, {toggles} enable toggles")
    assert fractions_seen == set(range(32))
    assert resets >= 2 and toggles >= 20 and clocks > 2000


def test_running_sum_matches_the_twin():
    fractions = numpy.random.default_rng(7).integers(0, 32, size=5000)
    twin = dither.Dither()
    stepped = [twin.clock(1, int(fraction)) for fraction in fractions]
    assert list(dither.carries(fractions)) == stepped


@pytest.mark.parametrize("fraction", range(32))
def test_mean_is_exact_over_32_clocks(fraction):
    assert int(dither.carries([fraction] * 32).sum()) == fraction
    assert dither.phase_error(30e3, 6.5e-9, [fraction] * 32)[-1] == pytest.approx(0.0, abs=1e-15)


def test_fraction_out_of_range_fails():
    with pytest.raises(ValueError):
        dither.carries([3, 32])
    with pytest.raises(ValueError):
        dither.Dither().clock(1, -1)


def test_tone_of_fraction_one_by_hand():
    # One carry in 32 clocks: the first line is step sinc(1/32) / f_DIV16 of phase
    step, divided = 28e3, 2.44e9 / 16
    offset, level = dither.tones(step, divided, 1)[0]
    assert offset == pytest.approx(divided / 32)
    assert level == pytest.approx(20 * math.log10(step * numpy.sinc(1 / 32) / divided), abs=1e-9)
    worst, fraction, _ = dither.largest_tone(step, divided)
    assert fraction in (1, 31) and worst == pytest.approx(level, abs=1e-9)


def test_welch_holds_the_variance_and_a_white_level():
    # White phase of variance s^2 reads 2 s^2 / f_s per hertz, one-sided
    rate, sigma = 1e8, 1e-3
    samples = numpy.random.default_rng(3).normal(0.0, sigma, size=2**18)
    frequency, density, segments = dither.welch(samples, rate, 2**12)
    assert segments == 2 * 2**18 // 2**12 - 1
    assert numpy.sum(density) * frequency[1] == pytest.approx(samples.var(), rel=0.02)
    assert numpy.mean(density[10:-10]) == pytest.approx(2 * sigma**2 / rate, rel=0.03)
    with pytest.raises(ValueError):
        dither.welch(samples[:1000], rate, 2**12)


def test_modulated_fractions_follow_the_data():
    divided = 2.44e9 / 16
    fractions = dither.modulated_fractions(divided, 20000, 283, 128 * 32, 1e6, 40e6, 11)
    assert set(numpy.unique(fractions)) == {(128 * 32 + 283) % 32, (128 * 32 - 283) % 32}
    again = dither.modulated_fractions(divided, 20000, 283, 128 * 32, 1e6, 40e6, 11)
    assert numpy.array_equal(fractions, again)

    # Change only where a new bit begins
    changes = numpy.nonzero(numpy.diff(fractions))[0] + 1
    bit_after = numpy.floor((changes + 0.5) / divided * 40e6) // 40
    bit_before = numpy.floor((changes - 0.5) / divided * 40e6) // 40
    assert changes.size > 10 and numpy.all(bit_after == bit_before + 1)
