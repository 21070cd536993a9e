# Leeson estimate

import math

import pytest

from model import leeson

KT_300 = 1.380649e-23 * 300.0


def test_noise_factor_of_a_quiet_core():
    # Only the tank's own 4kTG leaves a factor of 1, and twice the power a factor of 2
    conductance = 2e-3
    density = math.sqrt(4 * KT_300 * conductance)
    assert leeson.noise_factor(density, conductance, 300.0 - 273.15) == pytest.approx(1.0, rel=1e-12)
    assert leeson.noise_factor(math.sqrt(2) * density, conductance, 300.0 - 273.15) == pytest.approx(2.0, rel=1e-12)


def test_loaded_q():
    # 1 pF at 2.44 GHz over 1.5 mS
    assert leeson.loaded_q(2.44e9, 1e-12, 1.5e-3) == pytest.approx(2 * math.pi * 2.44e9 * 1e-12 / 1.5e-3, rel=1e-12)
    assert leeson.loaded_q(2.44e9, 1e-12, 3e-3) == pytest.approx(5.1103, rel=1e-4)


def test_signal_power():
    # 1 V peak across 500 ohm is 1 mW
    assert leeson.signal_power(1.0, 2e-3) == pytest.approx(1e-3, rel=1e-12)
    assert leeson.signal_power(2.0, 2e-3) == pytest.approx(4e-3, rel=1e-12)


def test_phase_noise_by_hand():
    # F 2, 1 mW, Q 10, 2.44 GHz at 1 MHz, 300 K: 2FkT/P times (1 + 122^2)
    value = leeson.phase_noise_dbc(1e6, 2.44e9, 10.0, 2.0, 1e-3, 300.0 - 273.15)
    expected = 10 * math.log10(2 * 2.0 * KT_300 / 1e-3 * (1 + 122.0**2))
    print(f"hand case {value:.2f} dBc/Hz")
    assert value == pytest.approx(expected, abs=1e-9)
    assert value == pytest.approx(-126.08, abs=0.01)


def test_phase_noise_slopes():
    # 20 dB a decade inside the tank bandwidth, flat far outside
    near = [leeson.phase_noise_dbc(offset, 2.44e9, 10.0, 2.0, 1e-3, 27.0) for offset in (1e4, 1e5)]
    assert near[0] - near[1] == pytest.approx(20.0, abs=0.01)
    far = [leeson.phase_noise_dbc(offset, 2.44e9, 10.0, 2.0, 1e-3, 27.0) for offset in (1e10, 1e11)]
    assert far[0] - far[1] == pytest.approx(0.0, abs=0.05)

    # Twice the Q gives 6 dB less, twice the noise factor 3 dB more
    base = leeson.phase_noise_dbc(1e6, 2.44e9, 10.0, 2.0, 1e-3, 27.0)
    assert leeson.phase_noise_dbc(1e6, 2.44e9, 20.0, 2.0, 1e-3, 27.0) - base == pytest.approx(-6.02, abs=0.01)
    assert leeson.phase_noise_dbc(1e6, 2.44e9, 10.0, 4.0, 1e-3, 27.0) - base == pytest.approx(3.01, abs=0.01)


@pytest.mark.parametrize(
    "call",
    [
        lambda: leeson.noise_factor(0.0, 2e-3, 27.0),
        lambda: leeson.noise_factor(1e-11, -2e-3, 27.0),
        lambda: leeson.loaded_q(2.44e9, 1e-12, 0.0),
        lambda: leeson.signal_power(math.nan, 2e-3),
        lambda: leeson.phase_noise_dbc(-1e6, 2.44e9, 10.0, 2.0, 1e-3, 27.0),
        lambda: leeson.phase_noise_dbc(1e6, 2.44e9, 10.0, 2.0, 0.0, 27.0),
    ],
)
def test_bad_inputs_fail(call):
    with pytest.raises(ValueError):
        call()
