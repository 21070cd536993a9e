# Bank steps from capacitance sweeps

import os
import subprocess
import sys

import numpy
import pytest

from measure import banks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def farads(khz):
    return khz * 1e3 * 2 * banks.C_TANK / banks.F_CENTER


def fine_bank(step_khz):
    steps = numpy.array(step_khz, dtype=float)
    capacitance = 330e-15 - numpy.concatenate([[0.0], numpy.cumsum(farads(steps))])
    return numpy.arange(256.0), capacitance


def tuning_sweep(lsb_steps, msb_steps, fine_range):
    lsb = 150e-15 - numpy.concatenate([[0.0], numpy.cumsum(lsb_steps)])
    msb = 700e-15 - numpy.concatenate([[0.0], numpy.cumsum(msb_steps)])
    bank = [0] * 32 + [1] * 16 + [2, 2]
    code = list(range(32)) + list(range(16)) + [0, 255]
    c_diff = list(lsb) + list(msb) + [330e-15 + fine_range, 330e-15]
    return bank, code, c_diff


def run(*args):
    return subprocess.run(
        [sys.executable, "-m", "measure.banks", *args], cwd=ROOT, capture_output=True, text=True,
    )


def test_tank_capacitance():
    # 1 / ((2 pi 2.44 GHz)^2 4.0 nH)
    assert banks.C_TANK == pytest.approx(1.06365e-12, rel=1e-5)


def test_shift_of_one_lsb():
    # 2.44 GHz * 2.2 fF / (2 * 1.06365 pF)
    assert banks.shift_hz(2.2e-15) == pytest.approx(2.5234e6, rel=1e-4)
    assert banks.shift_hz(-2.2e-15) == pytest.approx(-2.5234e6, rel=1e-4)


def test_fine_figures_uniform():
    figures = banks.fine_figures(*fine_bank([26.0] * 255))
    assert figures["step_min_khz"] == pytest.approx(26.0, rel=1e-9)
    assert figures["step_max_khz"] == pytest.approx(26.0, rel=1e-9)
    assert figures["range_mhz"] == pytest.approx(6.63, rel=1e-9)


@pytest.mark.parametrize(
    "deviations, worst",
    [
        ({0: +10.0, 254: -14.0}, 254),
        ({0: +14.0, 254: -10.0}, 0),
        ({0: -14.0, 254: +10.0}, 0),
        ({0: -10.0, 254: +14.0}, 254),
    ],
)
def test_fine_worst_step_at_either_end(deviations, worst):
    steps = [26.0] * 255
    for code, deviation in deviations.items():
        steps[code] += deviation
    figures = banks.fine_figures(*fine_bank(steps))
    print(f"worst code {figures['worst_code']}")
    assert figures["worst_code"] == worst
    assert figures["step_min_khz"] == pytest.approx(26.0 + min(deviations.values()), rel=1e-9)
    assert figures["step_max_khz"] == pytest.approx(26.0 + max(deviations.values()), rel=1e-9)
    assert figures["range_mhz"] == pytest.approx((26.0 * 255 + sum(deviations.values())) / 1e3, rel=1e-9)


def test_fine_negative_step_is_kept():
    steps = [26.0] * 255
    steps[100] = -5.0
    figures = banks.fine_figures(*fine_bank(steps))
    assert figures["step_min_khz"] == pytest.approx(-5.0, rel=1e-9)
    assert figures["step_max_khz"] == pytest.approx(26.0, rel=1e-9)
    assert figures["worst_code"] == 100


def test_fine_reversed_bank_gives_negative_steps():
    codes, capacitance = fine_bank([26.0] * 255)
    figures = banks.fine_figures(codes, capacitance[::-1])
    assert figures["step_max_khz"] == pytest.approx(-26.0, rel=1e-9)
    assert figures["range_mhz"] == pytest.approx(-6.63, rel=1e-9)


def test_fine_codes_in_any_order():
    codes, capacitance = fine_bank(20.0 + 10.0 * numpy.linspace(0.0, 1.0, 255) ** 2)
    order = numpy.random.default_rng(3).permutation(256)
    figures = banks.fine_figures(codes[order], capacitance[order])
    assert figures["step_min_khz"] == pytest.approx(20.0, rel=1e-9)
    assert figures["step_max_khz"] == pytest.approx(30.0, rel=1e-9)
    assert figures["worst_code"] == 254


@pytest.mark.parametrize("damage", ["missing", "duplicate", "outside", "fraction", "short"])
def test_fine_rejects_bad_codes(damage):
    codes, capacitance = fine_bank([26.0] * 255)
    codes = codes.copy()
    if damage == "missing":
        codes, capacitance = codes[1:], capacitance[1:]
    elif damage == "duplicate":
        codes[17] = 16
    elif damage == "outside":
        codes[255] = 256
    elif damage == "fraction":
        codes[5] = 5.5
    else:
        codes, capacitance = codes[:-1], capacitance[:-1]
    with pytest.raises(ValueError, match="fine"):
        banks.fine_figures(codes, capacitance)


def test_tuning_figures():
    lsb = [2.2e-15] * 31
    msb = [35.2e-15] * 15
    figures = banks.tuning_figures(*tuning_sweep(lsb, msb, 5.8e-15))
    assert figures["lsb_over_fine"] == pytest.approx(2.2 / 5.8, rel=1e-9)
    assert figures["msb_over_lsb"] == pytest.approx(35.2 / (31 * 2.2 + 5.8), rel=1e-9)
    assert figures["lsb_step_mhz"] == pytest.approx(2.5234, rel=1e-4)
    assert figures["msb_step_mhz"] == pytest.approx(16 * 2.5234, rel=1e-4)
    assert figures["fine_range_mhz"] == pytest.approx(6.6525, rel=1e-4)


@pytest.mark.parametrize("where", [0, -1])
def test_tuning_largest_step_at_either_end(where):
    lsb = [2.2e-15] * 31
    msb = [35.2e-15] * 15
    lsb[where] = 2.7e-15
    msb[where] = 40.0e-15
    lsb[-1 - where] = 2.4e-15
    msb[-1 - where] = 37.0e-15
    figures = banks.tuning_figures(*tuning_sweep(lsb, msb, 5.8e-15))
    below = 29 * 2.2 + 2.7 + 2.4 + 5.8
    assert figures["lsb_over_fine"] == pytest.approx(2.7 / 5.8, rel=1e-9)
    assert figures["msb_over_lsb"] == pytest.approx(40.0 / below, rel=1e-9)


def test_tuning_rejects_reversed_fine_bank():
    with pytest.raises(ValueError, match="fine range"):
        banks.tuning_figures(*tuning_sweep([2.2e-15] * 31, [35.2e-15] * 15, -5.8e-15))
    with pytest.raises(ValueError, match="fine range"):
        banks.tuning_figures(*tuning_sweep([2.2e-15] * 31, [35.2e-15] * 15, 0.0))


def test_tuning_rejects_non_positive_denominator():
    with pytest.raises(ValueError, match="LSB range plus fine range"):
        banks.tuning_figures(*tuning_sweep([-2.2e-15] * 31, [35.2e-15] * 15, 5.8e-15))


@pytest.mark.parametrize("damage", ["lsb missing", "msb duplicate", "fine code", "unknown bank", "fine missing"])
def test_tuning_rejects_bad_codes(damage):
    bank, code, c_diff = tuning_sweep([2.2e-15] * 31, [35.2e-15] * 15, 5.8e-15)
    if damage == "lsb missing":
        del bank[31], code[31], c_diff[31]
    elif damage == "msb duplicate":
        code[33] = 0
    elif damage == "fine code":
        code[-1] = 128
    elif damage == "unknown bank":
        bank[-1] = 3
    else:
        del bank[-1], code[-1], c_diff[-1]
    with pytest.raises(ValueError):
        banks.tuning_figures(bank, code, c_diff)


def test_cli_fine_case():
    # The case is a bank of 26 kHz steps whose carry from 127 to 128 is 12 kHz short
    result = run("fine", os.path.join(CASES, "fine_sweep.txt"))
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["step_min_khz"]) == pytest.approx(14.0, rel=1e-6)
    assert float(figures["step_max_khz"]) == pytest.approx(26.0, rel=1e-6)
    assert float(figures["range_mhz"]) == pytest.approx(6.618, rel=1e-6)
    assert figures["worst_code"] == "127"


def test_fine_steps_in_code_order():
    steps = 20.0 + 10.0 * numpy.linspace(0.0, 1.0, 255) ** 2
    codes, capacitance = fine_bank(steps)
    order = numpy.random.default_rng(5).permutation(256)
    assert banks.fine_steps_khz(codes[order], capacitance[order]) == pytest.approx(steps, rel=1e-9)
    assert banks.fine_steps_khz(codes, capacitance[::-1]) == pytest.approx(-steps[::-1], rel=1e-9)


def test_cli_fine_each_step():
    # Every step is 26 kHz but the carry from 127 to 128, which is 14 kHz
    result = run("fine", os.path.join(CASES, "fine_sweep.txt"), "--each")
    assert result.returncode == 0, result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    steps = [float(value) for name, value in lines if name == "step_khz"]
    print(f"{len(steps)} steps, code 127 to 128 gives {steps[127]:.3f} kHz")
    assert len(steps) == 255
    assert steps[127] == pytest.approx(14.0, rel=1e-6)
    assert steps[:127] + steps[128:] == pytest.approx([26.0] * 254, rel=1e-6)
    assert dict(lines)["worst_code"] == "127"


def test_cli_each_refused_for_tuning():
    result = run("tuning", os.path.join(CASES, "tuning_sweep.txt"), "--each")
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_tuning_case():
    # LSB steps of 2.2 fF with 2.6 fF from 15 to 16, MSB steps of 35.2 fF with 38 fF from 7 to 8, fine range 5.8 fF
    result = run("tuning", os.path.join(CASES, "tuning_sweep.txt"))
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["lsb_over_fine"]) == pytest.approx(2.6 / 5.8, rel=1e-6)
    assert float(figures["msb_over_lsb"]) == pytest.approx(38.0 / (30 * 2.2 + 2.6 + 5.8), rel=1e-6)
    assert float(figures["fine_range_mhz"]) == pytest.approx(6.6525, rel=1e-4)


def test_cli_swapped_record_fails():
    result = run("tuning", os.path.join(CASES, "fine_sweep.txt"))
    assert result.returncode != 0
    assert "missing name bank" in result.stderr


@pytest.mark.parametrize(
    "text",
    [
        "",
        "code = 0\n",
        "code = 0\nc_diff = 3e-13\ncode = 1\n",
        "".join(f"code = {code}\nc_diff = {3e-13 - code * 2e-17}\n" for code in range(255)),
        "".join(f"code = {min(code, 254)}\nc_diff = {3e-13 - code * 2e-17}\n" for code in range(256)),
        "".join(f"code = {code}\nc_diff = {3e-13 - code * 2e-17}\n" for code in range(256)).replace("c_diff = 3e-13", "c_diff = 3e-13 F"),
    ],
    ids=["empty", "no c_diff", "unequal", "missing code", "duplicate code", "garbled line"],
)
@pytest.mark.parametrize("each", [[], ["--each"]], ids=["figures", "each step"])
def test_cli_fine_fails(tmp_path, text, each):
    path = tmp_path / "fine.txt"
    path.write_text(text)
    result = run("fine", str(path), *each)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert result.stdout == ""
