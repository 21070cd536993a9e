# Deviation code and true deviation

import pytest

from model import count, deviation, estimate
from model.tank import Bank, Code, Tank


def ideal_tank():
    # Lossless coil, evenly stepped banks, no core
    def bank(name, size, top, step):
        table = Bank(name, size)
        for code in range(size):
            for frequency in (1.0e9, 4.0e9):
                table.add(code, frequency, top - step * code)
        return table

    return Tank(4.0e-9, 0.0, bank("MSB", 16, 640e-15, 40e-15), bank("LSB", 32, 80e-15, 2.5e-15),
                bank("fine", 256, 300e-15, 0.02e-15), fixed=100e-15)


def test_round_half_up():
    assert [deviation.round_half_up(value, 2) for value in (1, 3, 5, 4)] == [1, 2, 3, 2]
    assert deviation.round_half_up(7, 4) == 2 and deviation.round_half_up(5, 4) == 1


def test_dev_code_of_the_worked_example():
    # DELTA_N 369 at T = 2^15 and 250 kHz gives 283.06
    assert deviation.dev_code(250, 2**15, 369) == 283


def test_dev_code_rounds_exact_halves_up():
    # 125 kHz, T = 2^14 and DELTA_N 1024 give exactly 25.5, one count more gives 25.48
    assert 510 * 125 * 2**14 / (40000 * 1024) == 25.5
    assert deviation.dev_code(125, 2**14, 1024) == 26
    assert deviation.dev_code(125, 2**14, 1025) == 25


def test_dev_code_refusals():
    with pytest.raises(ValueError):
        deviation.dev_code(250, 2**14 - 1, 200)
    with pytest.raises(ValueError):
        deviation.dev_code(250, 2**15, 0)
    with pytest.raises(ValueError):
        deviation.dev_code(1023, 2**15, 50)
    assert deviation.dev_code(1023, 2**15, 53) <= 8191


def test_scaled_code_at_the_estimate_count_is_unscaled():
    # A channel count of S / 64 at 2^10 cycles is the estimate's own frequency
    channel_count = 3900
    for kilohertz, delta_n in [(250, 369), (500, 371), (137, 402)]:
        scaled = deviation.scaled_dev_code(kilohertz, 2**15, delta_n, 64 * channel_count, channel_count)
        assert scaled == deviation.dev_code(kilohertz, 2**15, delta_n)


def test_scaled_code_follows_the_cube():
    # A channel 3.3 % higher shrinks the code by the cube
    plain = 510 * 250 * 2**15 / (40000 * 369)
    scaled = deviation.scaled_dev_code(250, 2**15, 369, 64 * 3781, 3906)
    assert scaled == round(plain * (3781 / 3906) ** 3)


def test_split():
    assert deviation.split(128 * 32 + 283) == (136, 27)
    assert deviation.split(128 * 32 - 283) == (119, 5)
    for code in (-1, 256 * 32):
        with pytest.raises(ValueError):
            deviation.split(code)


def test_dither_fraction_sits_between_codes():
    tank = ideal_tank()
    code = Code(6, 10, 100)
    low, high = tank.frequency(code), tank.frequency(code._replace(fine=101))
    half = tank.frequency(code, dither=0.5)
    assert half == pytest.approx((low + high) / 2, rel=1e-7)
    with pytest.raises(ValueError):
        tank.frequency(code, dither=1.0)


def test_true_deviation_of_an_ideal_tank():
    tank = ideal_tank()
    code, centre = estimate.estimation_code(tank)
    cases = deviation.cases(tank, code, centre, [250, 500], [0.0, -80e6, 80e6])
    assert {case["offset_hz"] for case in cases} == {0.0, -80e6, 80e6}
    worst = 0.0
    for case in cases:
        truth, error = deviation.error_pct(tank, case, 128 * 32)
        print(f"{case['deviation_khz']} kHz at {case['offset_hz'] / 1e6:+g} MHz: code {case['dev_code']}, {truth / 1e3:.2f} kHz")
        worst = max(worst, error)
    assert worst < 1.5


def test_unscaled_code_misses_a_channel_80_mhz_away():
    # Without the cube the step grows with f^3 and the deviation comes out high
    tank = ideal_tank()
    code, centre = estimate.estimation_code(tank)
    case = next(case for case in deviation.cases(tank, code, centre, [250], [80e6]))
    unscaled = dict(case, dev_code=deviation.dev_code(250, count.MAX_CYCLES, case["delta_n"]))
    _, error = deviation.error_pct(tank, unscaled, 128 * 32)
    _, scaled_error = deviation.error_pct(tank, case, 128 * 32)
    print(f"unscaled {error:.2f} %, scaled {scaled_error:.2f} %")
    assert error > 5 and scaled_error < 1.5
