# Tank model

import math
import os

import pytest

from model.tank import Bank, Code, Core, Tank, harmonic_shift, read_coil, spice_number, tank_capacitance, tank_frequency

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def flat_bank(name, size, values, frequencies=(1.5e9, 3.5e9)):
    bank = Bank(name, size)
    for code, value in enumerate(values):
        for frequency in frequencies:
            bank.add(code, frequency, value)
    return bank


def small_tank(fixed=0.0):
    # MSB steps of 40 fF, LSB of 2 fF, fine of 0.02 fF, all falling with code
    msb = flat_bank("MSB", 16, [700e-15 - 40e-15 * code for code in range(16)])
    lsb = flat_bank("LSB", 32, [100e-15 - 2e-15 * code for code in range(32)])
    fine = flat_bank("fine", 256, [300e-15 - 0.02e-15 * code for code in range(256)])
    return Tank(4.0e-9, 0.0, msb, lsb, fine, fixed=fixed)


def test_spice_numbers():
    assert spice_number("4.0n") == pytest.approx(4.0e-9)
    assert spice_number("20f") == pytest.approx(20e-15)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("6.13") == pytest.approx(6.13)
    assert spice_number("2.5pF") == pytest.approx(2.5e-12)
    for text in ["", "n4", "4.0.1", "abc"]:
        with pytest.raises(ValueError):
            spice_number(text)


def test_coil_of_the_project():
    inductance, loss = read_coil(os.path.join(ROOT, "spice", "coil.spice"))
    print(f"coil {inductance * 1e9:.2f} nH, {loss:.2f} ohm")
    assert inductance == pytest.approx(4.0e-9, rel=1e-12)
    assert loss == pytest.approx(6.13, rel=1e-12)


def test_garbled_coil_fails():
    with pytest.raises(ValueError):
        read_coil(os.path.join(CASES, "coil_two_inductors.spice"))
    with pytest.raises(OSError):
        read_coil(os.path.join(CASES, "no_such_coil.spice"))


def test_lossless_frequency():
    # 4.0 nH and 1.06365 pF resonate at 2.44 GHz
    assert tank_frequency(4.0e-9, 1.06365e-12) == pytest.approx(2.44e9, rel=1e-5)
    assert tank_frequency(4.0e-9, 4 * 1.06365e-12) == pytest.approx(1.22e9, rel=1e-5)
    assert tank_capacitance(4.0e-9, 2.44e9) == pytest.approx(1.06365e-12, rel=1e-5)


def test_series_loss_lowers_frequency():
    # 1 H, 1 F, 0.5 ohm: omega^2 = 1 - 0.25
    assert tank_frequency(1.0, 1.0, 0.5) == pytest.approx(math.sqrt(0.75) / (2 * math.pi), rel=1e-12)
    assert tank_capacitance(1.0, math.sqrt(0.75) / (2 * math.pi), 0.5) == pytest.approx(1.0, rel=1e-12)

    # Q of 10 at 2.44 GHz pulls the frequency down by about 1/(2 Q^2)
    lossless = tank_frequency(4.0e-9, 1.06365e-12)
    lossy = tank_frequency(4.0e-9, 1.06365e-12, 6.13)
    print(f"Q 10 moves the tank by {100 * (lossy / lossless - 1):.3f} %")
    assert lossy / lossless - 1 == pytest.approx(-0.5 * (6.13 / (2 * math.pi * 2.44e9 * 4.0e-9)) ** 2, rel=0.01)


@pytest.mark.parametrize("capacitance, loss", [(0.0, 0.0), (-1e-12, 0.0), (1e-12, 1e6)])
def test_no_resonance_fails(capacitance, loss):
    with pytest.raises(ValueError):
        tank_frequency(4.0e-9, capacitance, loss)


def test_bank_interpolates_over_frequency():
    bank = Bank("MSB", 16)
    bank.add(3, 2.0e9, 100e-15)
    bank.add(3, 3.0e9, 110e-15)
    assert bank.capacitance(3, 2.25e9) == pytest.approx(102.5e-15, rel=1e-12)
    with pytest.raises(ValueError):
        bank.capacitance(3, 3.1e9)
    with pytest.raises(ValueError):
        bank.capacitance(4, 2.5e9)
    with pytest.raises(ValueError):
        bank.add(16, 2.5e9, 1e-15)
    with pytest.raises(ValueError):
        bank.add(2, 2.5e9, math.nan)


def test_calibration_returns_to_the_measured_frequency():
    tank = small_tank()
    code = Code(8, 16, 128)
    fixed = tank.calibrate(code, 2.44e9)
    banks = (700 - 320 + 100 - 32 + 300 - 2.56) * 1e-15
    assert fixed == pytest.approx(1.06365e-12 - banks, rel=1e-4)
    assert tank.frequency(code) == pytest.approx(2.44e9, rel=1e-9)


def test_frequency_follows_capacitance():
    tank = small_tank(fixed=200e-15)
    low = tank.frequency(Code(0, 0, 0))
    high = tank.frequency(Code(15, 31, 255))
    assert low == pytest.approx(tank_frequency(4.0e-9, (700 + 100 + 300 + 200) * 1e-15), rel=1e-9)
    assert high == pytest.approx(tank_frequency(4.0e-9, (100 + 38 + 294.9 + 200) * 1e-15), rel=1e-9)
    assert high > low


def test_core_table():
    core = Core([0.8, 1.0, 1.2], [-3e-3, -2e-3, -1e-3], [200e-15, 220e-15, 250e-15])
    assert core.capacitance(1.1) == pytest.approx(235e-15, rel=1e-12)
    assert core.conductance(0.9) == pytest.approx(-2.5e-3, rel=1e-12)
    assert core.amplitude(-1.5e-3) == pytest.approx(1.1, rel=1e-12)
    with pytest.raises(ValueError):
        core.amplitude(-4e-3)
    with pytest.raises(ValueError):
        core.capacitance(1.3)


def test_core_harmonic_table():
    core = Core([0.8, 1.2], [-3e-3, -1e-3], [200e-15, 250e-15], [0.2e-3, 1.0e-3])
    assert core.harmonic(1.0) == pytest.approx(0.6e-3, rel=1e-12)
    assert Core([0.8, 1.2], [-3e-3, -1e-3], [200e-15, 250e-15]).harmonic(1.0) == 0.0
    with pytest.raises(ValueError):
        Core([0.8, 1.2], [-3e-3, -1e-3], [200e-15, 250e-15], [0.2e-3, -1e-6])
    with pytest.raises(ValueError):
        Core([0.8, 1.2], [-3e-3, -1e-3], [200e-15, 250e-15], [0.2e-3])


def test_harmonic_shift_by_hand():
    # 1 pF at 2.5 GHz shows 41.9 mS at 3f, so 1.5 mA gives 35.8 mV, 3.0 % of 1.2 V
    frequency = 2.5e9
    capacitance = tank_capacitance(4.0e-9, frequency)
    shift, ratio = harmonic_shift(4.0e-9, frequency, 1.2, 1.5e-3)
    susceptance = 8 / 3 * 2 * math.pi * frequency * capacitance
    assert ratio == pytest.approx(1.5e-3 / susceptance / 1.2, rel=1e-12)
    assert shift == pytest.approx(-4 / 3 * ratio**2, rel=1e-12)
    assert 0.029 < ratio < 0.031
    assert harmonic_shift(4.0e-9, frequency, 1.2, 0.0) == (0.0, 0.0)


@pytest.mark.parametrize(
    "amplitudes, conductances",
    [([0.8, 1.0], [-2e-3, -3e-3]), ([1.0, 0.8], [-3e-3, -2e-3]), ([0.8], [-3e-3]), ([0.8, math.nan], [-3e-3, -2e-3])],
)
def test_bad_core_table_fails(amplitudes, conductances):
    with pytest.raises(ValueError):
        Core(amplitudes, conductances, [200e-15] * len(amplitudes))


def lossy_tank():
    # 0.1 mS a bank at every code, coil with 6.13 ohm
    core = Core([0.6, 1.0, 1.4], [-4e-3, -2e-3, 0.0], [200e-15, 220e-15, 260e-15])
    msb, lsb, fine = Bank("MSB", 16), Bank("LSB", 32), Bank("fine", 256)
    for bank, size, top, step in [(msb, 16, 640e-15, 40e-15), (lsb, 32, 80e-15, 2.5e-15), (fine, 256, 300e-15, 0.02e-15)]:
        for code in range(size):
            for frequency in (1.5e9, 3.5e9):
                bank.add(code, frequency, top - step * code, 0.1e-3)
    return Tank(4.0e-9, 6.13, msb, lsb, fine, core)


def test_swing_balances_the_loss():
    tank = lossy_tank()
    tank.calibrate(Code(8, 16, 128), 2.44e9, 1.0)

    # At the calibration code the core cancels the banks, the coil and the fixed part
    loss = tank.conductance(Code(8, 16, 128), 2.44e9)
    assert loss == pytest.approx(2e-3, rel=1e-12)
    assert tank.amplitude(Code(8, 16, 128), 2.44e9) == pytest.approx(1.0, rel=1e-12)
    assert tank.frequency(Code(8, 16, 128)) == pytest.approx(2.44e9, rel=1e-9)

    # The coil loses less at a higher frequency, so the swing grows there
    assert tank.coil_conductance(2.8e9) < tank.coil_conductance(2.44e9)
    assert tank.amplitude(Code(8, 16, 128), 2.8e9) > 1.0


def test_core_capacitance_enters_the_frequency():
    tank = lossy_tank()
    tank.calibrate(Code(8, 16, 128), 2.44e9, 1.0)
    code = Code(15, 31, 255)
    frequency = tank.frequency(code)
    amplitude = tank.amplitude(code, frequency)
    total = tank.bank_capacitance(code, frequency) + tank.core.capacitance(amplitude) + tank.fixed
    assert frequency == pytest.approx(tank_frequency(4.0e-9, total, 6.13), rel=1e-8)
    assert tank.core.capacitance(amplitude) > 220e-15


def test_calibration_with_a_core_needs_the_swing():
    with pytest.raises(ValueError):
        lossy_tank().calibrate(Code(8, 16, 128), 2.44e9)


def harmonic_tank(harmonics):
    tank = lossy_tank()
    core = tank.core
    tank.core = Core(core.amplitudes, core.conductances, core.capacitances, harmonics)
    return tank


def test_third_harmonic_lowers_the_frequency():
    plain, shifted = lossy_tank(), harmonic_tank([0.0, 1.0e-3, 3.0e-3])
    code = Code(15, 31, 255)
    for tank in (plain, shifted):
        tank.calibrate(Code(8, 16, 128), 2.44e9, 1.0)
        assert tank.frequency(Code(8, 16, 128)) == pytest.approx(2.44e9, rel=1e-9)

    # Away from the calibration code only the change of the shift is left
    frequency = shifted.frequency(code)
    amplitude = shifted.amplitude(code, frequency)
    linear = tank_frequency(4.0e-9, shifted.capacitance(code, frequency), 6.13)
    shift = shifted.shift(frequency, amplitude)[0]
    assert frequency == pytest.approx(linear * (1 + shift), rel=1e-8)
    assert shift < shifted.shift(2.44e9, 1.0)[0] < 0
    assert frequency < plain.frequency(code)
    assert shifted.third_harmonic(code, frequency) == pytest.approx(math.sqrt(-0.75 * shift), rel=1e-9)
    assert plain.shift(frequency, amplitude) == (0.0, 0.0)
