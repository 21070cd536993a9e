# Model bench readers

import math
import os
import subprocess
import sys

import numpy
import pytest

from measure import tables
from model import bench
from model.tank import Code

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_banks(path, skip=None):
    with open(path, "w") as handle:
        for code in range(32):
            if code == skip:
                continue
            for frequency in (2.0e9, 3.0e9):
                handle.write(f"code = {code}\nfrequency_hz = {frequency:g}\n")
                handle.write(f"msb_f = {600e-15 - 40e-15 * (code % 16):g}\nmsb_s = 1e-4\n")
                handle.write(f"lsb_f = {80e-15 - 2e-15 * code:g}\nlsb_s = 2e-5\n")


def test_banks_are_read_by_code(tmp_path):
    path = tmp_path / "banks.dat"
    write_banks(path)
    msb, lsb = bench.read_banks(str(path))
    assert msb.capacitance(15, 2.5e9) == pytest.approx(0.0, abs=1e-18)
    assert msb.capacitance(3, 2.5e9) == pytest.approx(480e-15, rel=1e-9)
    assert lsb.capacitance(31, 2.5e9) == pytest.approx(18e-15, rel=1e-9)
    assert msb.conductance(7, 2.5e9) == pytest.approx(1e-4, rel=1e-9)


def test_missing_bank_code_fails(tmp_path):
    path = tmp_path / "banks.dat"
    write_banks(path, skip=20)
    with pytest.raises(ValueError):
        bench.read_banks(str(path))


def test_garbled_fine_sweep_fails(tmp_path):
    path = tmp_path / "fine.dat"
    good = "code = 0\nfrequency_hz = 2.4e9\nfine_f = 4.4e-13\nfine_s = 1e-5\n"
    path.write_text(good)
    fine = bench.read_fine(str(path), {0})
    assert fine.capacitance(0, 2.4e9) == pytest.approx(4.4e-13, rel=1e-12)
    path.write_text(good + "code = 255\nfrequency_hz = 2.4e9\nfine_f = nan\nfine_s = 1e-5\n")
    with pytest.raises(ValueError):
        bench.read_fine(str(path), {0, 255})
    path.write_text(good)
    with pytest.raises(ValueError):
        bench.read_fine(str(path), {0, 255})


def sine_table(path, frequency, amplitude, stop=20e-9, step=5e-12, name="tank", level=0.7):
    time = numpy.arange(0.0, stop + step / 2, step)
    tank = amplitude * numpy.sin(2 * math.pi * frequency * time + 0.3)
    common = level + 0.05 * numpy.cos(4 * math.pi * frequency * time)
    with open(path, "w") as handle:
        handle.write(f"time {name} common\n")
        for row in zip(time, tank, common):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


@pytest.mark.parametrize("frequency, amplitude", [(2.1e9, 0.9), (2.7e9, 1.2)])
def test_oscillator_by_hand(tmp_path, frequency, amplitude):
    path = tmp_path / "sweep0.txt"
    sine_table(path, frequency, amplitude)
    figures = bench.read_sweep(str(path), 12e-9, 20e-9)
    print(f"{figures['frequency'] / 1e9:.6f} GHz, {figures['amplitude']:.4f} V")
    assert figures["frequency"] == pytest.approx(frequency, rel=1e-5)
    assert figures["amplitude"] == pytest.approx(amplitude, rel=2e-3)
    assert figures["common"] == pytest.approx(0.7, abs=2e-3)


def test_third_harmonic_of_the_swing(tmp_path):
    frequency = 2.3e9
    time = numpy.arange(0.0, 20e-9, 5e-12)
    omega = 2 * math.pi * frequency
    tank = 1.2 * numpy.sin(omega * time + 0.3) + 0.036 * numpy.sin(3 * omega * time - 1.0) + 0.006 * numpy.sin(5 * omega * time)
    table = {"time": time, "tank": tank, "common": 0.6 + 0.0 * time}
    figures = bench.oscillator_figures(table, 12e-9, 20e-9)
    print(f"third harmonic {100 * figures['third']:.4f} %")
    assert figures["third"] == pytest.approx(0.03, rel=1e-2)


def tone_table(frequency, tone, capacitance, conductance, stop=20e-9, step=5e-12, level=0.01):
    # The tank's own current at 2f is a hundred times the tone's, as are the swing's harmonics
    time = numpy.arange(0.0, stop + step / 2, step)
    omega, tone_omega = 2 * math.pi * frequency, 2 * math.pi * tone
    voltage = 0.6 + 0.005 * numpy.cos(2 * omega * time + 0.7) + level * numpy.sin(tone_omega * time)
    current = (
        conductance * level * numpy.sin(tone_omega * time)
        + capacitance * tone_omega * level * numpy.cos(tone_omega * time)
        + 80e-6 * numpy.cos(2 * omega * time + 1.6)
        + 20e-6 * numpy.cos(4 * omega * time)
        + 2e-6 * numpy.cos((4 * frequency - tone) * 2 * math.pi * time)
    )
    return {"time": time, "current": current, "common": voltage}


def test_tone_gives_the_common_mode_load():
    frequency = 2.19e9
    tone = 2 * frequency + bench.TONE_OFFSET
    table = tone_table(frequency, tone, 2.98e-12, 1.4e-3)
    admittance, level = bench.tone_admittance(table, frequency, tone, 12e-9, 20e-9)
    print(f"{admittance.imag / (2 * math.pi * tone) * 1e12:.5f} pF, {admittance.real * 1e3:.4f} mS, {level * 1e3:.4f} mV")
    assert admittance.imag / (2 * math.pi * tone) == pytest.approx(2.98e-12, rel=1e-4)
    assert admittance.real == pytest.approx(1.4e-3, rel=1e-3)
    assert level == pytest.approx(0.01, rel=1e-6)

    # A tone too close to 2f is not resolved
    with pytest.raises(ValueError):
        bench.tone_admittance(table, frequency, 2 * frequency + 0.5 / bench.MEASURE, 12e-9, 20e-9)


def write_tone(path, table):
    with open(path, "w") as handle:
        handle.write("time current common\n")
        for row in zip(table["time"], table["current"], table["common"]):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


def test_tone_file_is_checked(tmp_path):
    frequency = 2.4e9
    tone = 2 * frequency + bench.TONE_OFFSET
    path = tmp_path / "tone.txt"
    write_tone(path, tone_table(frequency, tone, 2.2e-12, 1.5e-3))
    capacitance, conductance = bench.read_tone(str(path), frequency, tone, 12e-9, 20e-9)
    assert capacitance == pytest.approx(2.2e-12, rel=1e-4)
    assert conductance == pytest.approx(1.5e-3, rel=1e-3)

    # A short run, a weak tone and a negative capacitance all fail
    for table in (
        tone_table(frequency, tone, 2.2e-12, 1.5e-3, stop=15e-9),
        tone_table(frequency, tone, 2.2e-12, 1.5e-3, level=0.005),
        tone_table(frequency, tone, -1e-12, 1.5e-3),
    ):
        write_tone(path, table)
        with pytest.raises(ValueError):
            bench.read_tone(str(path), frequency, tone, 12e-9, 20e-9)


def test_short_or_unnamed_sweep_fails(tmp_path):
    path = tmp_path / "sweep0.txt"
    sine_table(path, 2.1e9, 0.9, stop=15e-9)
    with pytest.raises(ValueError):
        bench.read_sweep(str(path), 12e-9, 20e-9)
    sine_table(path, 2.1e9, 0.9, name="outp")
    with pytest.raises(ValueError):
        bench.read_sweep(str(path), 12e-9, 20e-9)


def test_columns_and_interpolation(tmp_path):
    path = tmp_path / "tank.txt"
    path.write_text("frequency g_tank\n2.0e9 2.0e-3\n3.0e9 1.0e-3\n")
    table = bench.read_columns(str(path), ["frequency", "g_tank"])
    assert bench.at_frequency(table, "g_tank", 2.25e9) == pytest.approx(1.75e-3, rel=1e-12)
    with pytest.raises(ValueError):
        bench.at_frequency(table, "g_tank", 3.5e9)
    with pytest.raises(ValueError):
        bench.read_columns(str(path), ["frequency", "input_noise"])
    path.write_text("frequency g_tank\n2.0e9 2.0e-3\n3.0e9 abc\n")
    with pytest.raises(ValueError):
        bench.read_columns(str(path), ["frequency", "g_tank"])


def test_describing_function_of_a_known_load():
    # -2 mS in parallel with 200 fF, driven by 1.2 sin(wt) at 2.44 GHz
    frequency, amplitude = 2.44e9, 1.2
    time = numpy.arange(0.0, 30 / frequency, 1e-12)
    omega = 2 * math.pi * frequency
    current = -2e-3 * amplitude * numpy.sin(omega * time) + 200e-15 * amplitude * omega * numpy.cos(omega * time)
    conductance, capacitance, third = bench.describing_function(time, current, amplitude, frequency, 22 / frequency)
    print(f"{conductance * 1e3:.4f} mS, {capacitance * 1e15:.3f} fF, third harmonic {third * 1e6:.3f} uA")
    assert conductance == pytest.approx(-2e-3, rel=1e-3)
    assert capacitance == pytest.approx(200e-15, rel=1e-3)
    assert third == pytest.approx(0.0, abs=1e-3 * 2e-3 * amplitude)
    with pytest.raises(ValueError):
        bench.describing_function(time, current, amplitude, frequency, 29.5 / frequency)


def test_core_table_is_read(tmp_path):
    frequency = 2.44e9
    time = numpy.arange(0.0, 30 / frequency, 1e-12)
    omega = 2 * math.pi * frequency
    amplitudes = [0.8, 1.2]
    path = tmp_path / "core.txt"
    with open(path, "w") as handle:
        handle.write("time current0 current1\n")
        for moment in time:
            values = [amplitude * (-conductance * math.sin(omega * moment) + 220e-15 * omega * math.cos(omega * moment))
                      + third * math.sin(3 * omega * moment + 0.4)
                      for amplitude, conductance, third in zip(amplitudes, [3e-3, 1.5e-3], [0.2e-3, 1.0e-3])]
            handle.write(f"{moment:.15e} {values[0]:.15e} {values[1]:.15e}\n")
    core = bench.read_core(str(path), amplitudes, frequency, 22 / frequency)
    assert core.conductance(1.0) == pytest.approx(-2.25e-3, rel=1e-3)
    assert core.amplitude(-2.25e-3) == pytest.approx(1.0, rel=1e-3)
    assert core.capacitance(0.8) == pytest.approx(220e-15, rel=1e-3)
    assert core.harmonic(1.0) == pytest.approx(0.6e-3, rel=1e-2)


def test_amplitude_between_codes():
    figures = [{"frequency": 2.6e9, "amplitude": 1.2}, {"frequency": 2.2e9, "amplitude": 1.0}]
    assert bench.amplitude_at(figures, 2.5e9) == pytest.approx(1.15, rel=1e-12)


def test_calibration_code_is_not_compared():
    assert bench.CALIBRATION not in bench.COMPARED
    assert Code(0, 0, 0) in bench.COMPARED and Code(15, 31, 255) in bench.COMPARED
    assert len(set(bench.COMPARED)) == 5


def test_bench_without_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run(
        [sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "step_error_pct" not in result.stdout


def test_failing_deck_stops_the_bench(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.simulate(str(tmp_path), "broken", "Broken deck\nr1 a 0 1k\nxbad a 0 no_such_cell\n.end\n")


def test_tables_error_is_a_value_error():
    assert issubclass(tables.TableError, ValueError)


class CurveTank:
    # Frequency rises by 1 MHz a coarse code; code (2, 3, x) does not converge
    def frequency(self, code, guess):
        if (code.msb, code.lsb) == (2, 3):
            raise ValueError("did not converge")
        return 2.1e9 + 1e6 * (32 * code.msb + code.lsb) + 1e3 * code.fine


def test_curve_writes_every_coarse_code_and_marks_a_failure(tmp_path):
    path = tmp_path / "frequency.txt"
    bench.write_curve(str(path), CurveTank(), 2.4e9)
    lines = path.read_text().splitlines()
    assert lines[0] == "msb lsb fine model_hz"
    assert len(lines) == 1 + 16 * 32 * 3
    rows = {tuple(int(value) for value in line.split()[:3]): line.split()[3] for line in lines[1:]}
    assert float(rows[(15, 31, 255)]) == pytest.approx(2.1e9 + 511e6 + 255e3, rel=1e-6)
    assert rows[(2, 3, 128)] == "nan"


def test_common_mode_point_is_read(tmp_path):
    path = tmp_path / "common.dat"
    path.write_text("common_f = 1.234e-12\ncommon_s = 2.0e-4\n")
    assert bench.read_common(str(path)) == pytest.approx(1.234e-12, rel=1e-12)
    for text in ("common_f = 1.2e-12\n", "common_f = -3e-13\ncommon_s = 1e-4\n", "common_f = nan\ncommon_s = 1e-4\n", ""):
        path.write_text(text)
        with pytest.raises(ValueError):
            bench.read_common(str(path))


def test_fine_range_error():
    assert bench.fine_range_error(6.5e6, 6.6e6) == pytest.approx(100 * 0.1 / 6.6, rel=1e-12)
    assert bench.fine_range_error(6.7e6, 6.6e6) == pytest.approx(100 * 0.1 / 6.6, rel=1e-12)
    assert bench.fine_range_error(6.6e6, -3e4) == pytest.approx(100 * 6.63e6 / 3e4, rel=1e-12)
    with pytest.raises(ValueError):
        bench.fine_range_error(6.6e6, 0.0)


def test_dither_figures_at_a_typical_step():
    figures = bench.dither_figures(28e3, 2.44e9 / 16, 283, 128)
    print(figures)
    assert figures["dither_tone_dbc"] == pytest.approx(-74.7, abs=0.1)
    assert figures["dither_white_dbc"] == pytest.approx(-151.4, abs=0.1)
    assert -180 < figures["dither_noise_dbc"] < figures["dither_white_dbc"]


def test_dither_noise_grows_with_the_step():
    small = bench.dither_figures(20e3, 2.44e9 / 16, 283, 128)
    large = bench.dither_figures(40e3, 2.44e9 / 16, 283, 128)
    for name in ("dither_noise_dbc", "dither_tone_dbc", "dither_white_dbc"):
        assert large[name] - small[name] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_whole_codes_give_no_dither_noise():
    # DEV_CODE 32 from a whole code toggles between whole codes, so the dither never fires
    noise, bins, resolution, segments, sides = bench.dither_noise(28e3, 2.44e9 / 16, 32, 128 * 32)
    assert noise == -math.inf
    assert bins > 0
    assert set(sides.values()) == {-math.inf}


def test_dither_figures_skip_a_fraction_without_noise():
    # Of the 32 fractions one gives whole codes; the worst of the others is still a number
    figures = bench.dither_figures(28e3, 2.44e9 / 16, 32, 128)
    assert math.isfinite(figures["dither_noise_dbc"])
    assert figures["dither_noise_dbc"] < figures["dither_white_dbc"]
