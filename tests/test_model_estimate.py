# Step estimate of the model

import pytest

from model import estimate
from model.count import mask_window
from model.tank import Bank, Code, Tank, tank_frequency

WINDOW = mask_window(2**15)


def per_count(counts):
    # Frequency that gives exactly this many DIV16 periods over the longest mask
    return counts * 16 / WINDOW


def test_true_step():
    assert estimate.true_step(2.44e9, 2.44e9 + 255 * 26e3) == pytest.approx(26e3, rel=1e-9)
    assert estimate.true_step(2.44e9 + 255 * 26e3, 2.44e9) == pytest.approx(-26e3, rel=1e-9)


def test_phase_counts():
    # 124000.25 periods give 124000 or 124001 edges, 124000 exactly gives one count
    assert estimate.phase_counts(per_count(124000.25), WINDOW) == [124000, 124001]
    assert estimate.phase_counts(per_count(124000.0), WINDOW) == [124000]


def test_step_error_of_whole_counts():
    # 400 counts apart, both exact: the phase can still add one count at the top
    low, high = per_count(124000.0), per_count(124400.0)
    figures = estimate.step_error(low, high)
    assert figures["delta_n"] == 400
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_step_error_takes_the_worst_phase():
    # 399.5 counts apart: the worst phases give 401 or 398
    low, high = per_count(124000.25), per_count(124399.75)
    figures = estimate.step_error(low, high)
    print(f"delta_n {figures['delta_n']}, error {figures['error_pct']:.4f} %")
    assert figures["delta_n"] == 398
    assert figures["error_pct"] == pytest.approx(100 * (398 - 399.5) / 399.5, rel=1e-6)

    # 399.2 counts apart: the worst error is now above the truth
    low, high = per_count(124000.9), per_count(124400.1)
    figures = estimate.step_error(low, high)
    assert figures["delta_n"] == 401
    assert figures["error_pct"] == pytest.approx(100 * (401 - 399.2) / 399.2, rel=1e-6)


def test_step_error_refuses_a_reversed_range():
    with pytest.raises(ValueError):
        estimate.step_error(per_count(124400.0), per_count(124000.0))
    with pytest.raises(ValueError):
        estimate.step_error(2.44e9, 2.44e9)


def linear_tank(fixed):
    # Codes lower the capacitance evenly, so frequency rises with code
    def bank(name, size, top, step):
        table = Bank(name, size)
        for code in range(size):
            for frequency in (1.0e9, 4.0e9):
                table.add(code, frequency, top - step * code)
        return table

    return Tank(4.0e-9, 0.0, bank("MSB", 16, 640e-15, 40e-15), bank("LSB", 32, 80e-15, 2.5e-15),
                bank("fine", 256, 300e-15, 0.02e-15), fixed=fixed)


def test_estimation_code_is_nearest_the_centre():
    tank = linear_tank(100e-15)
    code, frequency = estimate.estimation_code(tank)
    assert code.fine == 128
    assert 2.40e9 <= frequency <= 2.48e9

    # No other MSB and LSB pair lies nearer 2.44 GHz
    for msb in range(16):
        for lsb in range(32):
            other = tank.frequency(Code(msb, lsb, 128))
            assert abs(other - 2.44e9) >= abs(frequency - 2.44e9)


def test_no_code_in_the_band_fails():
    # 1 pF more puts every code below 2.40 GHz
    with pytest.raises(ValueError):
        estimate.estimation_code(linear_tank(1.1e-12))


def test_step_of_a_known_tank():
    tank = linear_tank(100e-15)
    low = tank.frequency(Code(6, 10, 0))
    high = tank.frequency(Code(6, 10, 255))
    expected = (tank_frequency(4.0e-9, (640 - 240 + 80 - 25 + 300 - 5.1 + 100) * 1e-15) - low) / 255
    assert estimate.true_step(low, high) == pytest.approx(expected, rel=1e-9)
    assert abs(estimate.step_error(low, high)["error_pct"]) < 1
