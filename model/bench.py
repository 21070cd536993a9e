# Model bench

import math
import os
import resource
import subprocess
import sys
import time

import numpy

from measure import frequency as crossings
from measure import tables
from model import count, decks, deviation, dither, estimate, leeson
from model.tank import FINE_CODES, LSB_CODES, MSB_CODES, Bank, Code, Core, Tank, read_coil

COIL = os.path.join(decks.ROOT, "spice", "coil.spice")

CALIBRATION = Code(8, 16, 128)
COMPARED = [Code(0, 0, 0), Code(3, 20, 64), Code(10, 8, 192), Code(13, 24, 32), Code(15, 31, 255)]
FINE_RANGE = [CALIBRATION._replace(fine=0), CALIBRATION._replace(fine=FINE_CODES - 1)]

# Kicked transient and its measuring window
STOP = 20e-9
MEASURE = 8e-9
STEP = 5e-12

# Core drive, from below the all-zero code's swing to above the all-ones code's
CORE_AMPLITUDES = [round(0.4 + 0.1 * index, 2) for index in range(15)]
CORE_FREQUENCY = 2.44e9
CORE_PERIODS = 30
CORE_SETTLE = 22
CORE_STEP = 2e-12

OFFSET = 1e6
OFFSETS = [1e4, 2e4, 5e4, 1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7]
NOISE_SPAN = 0.1
NOISE_POINTS = 41

# The common mode of a differential oscillator moves at twice its frequency
COMMON_FREQUENCY = 2 * CORE_FREQUENCY

# Common-mode tone on the oscillating tank. It sits two bins of the measuring
# window above twice the oscillation, so that the tank's own current at 2f and
# its image about 2f stay out of the reading.
TONE_OFFSET = 2 / MEASURE
TONE_AMPLITUDE = 10e-3

# Deviation at the estimate's channel and 80 MHz either side
DEVIATIONS_KHZ = [250, 500]
CHANNEL_OFFSETS = [0.0, -80e6, 80e6]

# Dither under modulation, 2^22 DIV16 clocks in Welch segments of 2^16
DITHER_CLOCKS = 2**22
DITHER_SEGMENT = 2**16
DITHER_BAND = (0.95e6, 1.05e6)

# Offsets printed beside the row's, since random data at 1 Mb/s has a null at 1 MHz
DITHER_SIDE_BANDS = {"500k": (0.45e6, 0.55e6), "1500k": (1.45e6, 1.55e6)}
DITHER_DEVIATION_KHZ = 250
DATA_RATE = 1e6
DATA_SEED = 1


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def simulate(folder, name, text):
    # Run one deck in the bench's folder and refuse any ngspice error
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    say(f"running {name}.sp")
    started = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        errors = [line.strip() for line in handle if line.lower().lstrip().startswith("error") or "aborted" in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"{name}.sp failed: {detail} (see {log})")
    say(f"{name}.sp done in {time.monotonic() - started:.0f} s")


def read_banks(path):
    record = tables.read_record(path)
    tables.require(record, ["code", "frequency_hz", "msb_f", "msb_s", "lsb_f", "lsb_s"], path)
    msb, lsb = Bank("MSB bank", MSB_CODES), Bank("LSB bank", LSB_CODES)
    rows = zip(record["code"], record["frequency_hz"], record["msb_f"], record["msb_s"], record["lsb_f"], record["lsb_s"])
    for code, frequency, msb_f, msb_s, lsb_f, lsb_s in rows:
        if code < MSB_CODES:
            msb.add(code, frequency, msb_f, msb_s)
        lsb.add(code, frequency, lsb_f, lsb_s)
    for bank in (msb, lsb):
        if len(bank.points) != bank.size:
            raise tables.TableError(f"{path}: {bank.name} has {len(bank.points)} of {bank.size} codes")
    return msb, lsb


def read_fine(path, codes):
    record = tables.read_record(path)
    tables.require(record, ["code", "frequency_hz", "fine_f", "fine_s"], path)
    fine = Bank("fine bank", FINE_CODES)
    for code, frequency, fine_f, fine_s in zip(record["code"], record["frequency_hz"], record["fine_f"], record["fine_s"]):
        fine.add(code, frequency, fine_f, fine_s)
    missing = sorted(set(codes) - set(fine.points))
    if missing:
        raise tables.TableError(f"{path}: fine code {missing[0]} missing")
    return fine


def whole_periods(time, values, frequency, start):
    period = 1 / frequency
    periods = math.floor((time[-1] - start) / period + 1e-6)
    if periods < 2:
        raise tables.TableError(f"fewer than two periods after {start * 1e9:g} ns")
    inside = (time >= start - 1e-15) & (time <= start + periods * period + 1e-15)
    return time[inside], values[inside]


def fourier(time, values, frequency):
    # Take the sine and cosine parts of one frequency over a whole number of its periods
    omega = 2 * math.pi * frequency
    span = time[-1] - time[0]
    sine = 2 * numpy.trapezoid(values * numpy.sin(omega * time), time) / span
    cosine = 2 * numpy.trapezoid(values * numpy.cos(omega * time), time) / span
    return sine, cosine


def third_harmonic(time, values, frequency, start):
    time, values = whole_periods(time, values, frequency, start)
    return math.hypot(*fourier(time, values, 3 * frequency)) / math.hypot(*fourier(time, values, frequency))


def oscillator_figures(table, start, stop):
    # Read frequency, peak amplitude and third harmonic over the measuring window
    inside = (table["time"] >= start) & (table["time"] <= stop)
    if inside.sum() < 2:
        raise tables.TableError(f"no samples from {start * 1e9:g} to {stop * 1e9:g} ns")
    tank = table["tank"][inside]
    frequency = crossings.frequency(table["time"], table["tank"], start, stop)
    return {
        "frequency": frequency,
        "amplitude": (tank.max() - tank.min()) / 2,
        "common": float(numpy.mean(table["common"][inside])),
        "third": third_harmonic(table["time"][inside], tank, frequency, start),
    }


def read_sweep(path, start, stop):
    table = tables.read_waveforms(path, ["tank", "common"])
    if table["time"][-1] < stop * (1 - 1e-6):
        raise tables.TableError(f"{path}: transient ends at {table['time'][-1] * 1e9:g} ns, before {stop * 1e9:g} ns")
    return oscillator_figures(table, start, stop)


def describing_function(time, current, amplitude, frequency, start):
    # Take the fundamental of the core's current against the drive A sin(wt), and its third harmonic
    time, current = whole_periods(time, current, frequency, start)
    in_phase, quadrature = fourier(time, current, frequency)
    third = math.hypot(*fourier(time, current, 3 * frequency))
    return in_phase / amplitude, quadrature / (2 * math.pi * frequency * amplitude), third


def read_core(path, amplitudes, frequency, start):
    names = [f"current{index}" for index in range(len(amplitudes))]
    table = tables.read_waveforms(path, names)
    points = [describing_function(table["time"], table[name], amplitude, frequency, start) for name, amplitude in zip(names, amplitudes)]
    return Core(amplitudes, *zip(*points))


def read_columns(path, names):
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows or rows[0] != names:
        raise tables.TableError(f"{path}: header is not {' '.join(names)}")
    try:
        data = numpy.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise tables.TableError(f"{path}: not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) or not numpy.all(numpy.isfinite(data)):
        raise tables.TableError(f"{path}: too few rows or bad values")
    return {name: data[:, index] for index, name in enumerate(names)}


def at_frequency(table, name, frequency):
    axis = table["frequency"]
    if not axis[0] <= frequency <= axis[-1]:
        raise tables.TableError(f"{frequency / 1e9:.4f} GHz outside the swept {axis[0] / 1e9:.3f} to {axis[-1] / 1e9:.3f} GHz")
    return float(numpy.interp(frequency, axis, table[name]))


def amplitude_at(figures, frequency):
    # Interpolate the transient's amplitude over frequency between its codes
    ordered = sorted((figure["frequency"], figure["amplitude"]) for figure in figures)
    return float(numpy.interp(frequency, [point[0] for point in ordered], [point[1] for point in ordered]))


def write_curve(path, tank, guess):
    # One row a coarse code at FINE 0, 128 and 255; a code whose iteration fails is written as nan and said
    with open(path, "w") as handle:
        handle.write("msb lsb fine model_hz\n")
        for msb in range(MSB_CODES):
            for lsb in range(LSB_CODES):
                for fine in (0, estimate.FINE_MID, FINE_CODES - 1):
                    try:
                        value = f"{tank.frequency(Code(msb, lsb, fine), guess):.6e}"
                    except (ValueError, tables.TableError) as error:
                        say(f"no model frequency at {(msb, lsb, fine)} for the curve: {error}")
                        value = "nan"
                    handle.write(f"{msb} {lsb} {fine} {value}\n")


def read_common(path):
    record = tables.read_record(path)
    tables.require(record, ["common_f", "common_s"], path)
    if len(record["common_f"]) != 1:
        raise tables.TableError(f"{path}: expected one common-mode point")
    capacitance = record["common_f"][0]
    if not 0 < capacitance < 10e-12:
        raise tables.TableError(f"{path}: common-mode capacitance {capacitance:g} F out of range")
    return capacitance


def tone_admittance(table, frequency, tone, start, stop):
    """Common-mode admittance of the oscillating tank at the tone, from a least-squares fit.

    The fit holds the oscillation's harmonics, the tone, its images about 2f
    and a straight line, so a window that is not a whole number of periods
    of each leaves no leak into the tone.
    """
    inside = (table["time"] >= start) & (table["time"] <= stop)
    time = table["time"][inside]
    lines = sorted({order * frequency for order in range(1, 7)} | {tone, 4 * frequency - tone, tone - 2 * frequency, tone + 2 * frequency})
    if len(time) < 4 * len(lines) or min(numpy.diff(lines)) < 1 / (stop - start):
        raise tables.TableError(f"tone at {tone / 1e9:.4f} GHz not resolved in {(stop - start) * 1e9:g} ns")
    columns = [numpy.ones_like(time), time - time.mean()]
    for line in lines:
        columns += [numpy.cos(2 * math.pi * line * time), numpy.sin(2 * math.pi * line * time)]
    basis = numpy.column_stack(columns)
    index = 2 + 2 * lines.index(tone)
    phasors = []
    for name in ("current", "common"):
        fit = numpy.linalg.lstsq(basis, table[name][inside], rcond=None)[0]
        phasors.append(complex(fit[index], -fit[index + 1]))
    current, voltage = phasors
    if not abs(voltage) > 0:
        raise tables.TableError("no tone on the tank")
    return current / voltage, abs(voltage)


def read_tone(path, frequency, tone, start, stop):
    table = tables.read_waveforms(path, ["current", "common"])
    if table["time"][-1] < stop * (1 - 1e-6):
        raise tables.TableError(f"{path}: transient ends at {table['time'][-1] * 1e9:g} ns, before {stop * 1e9:g} ns")
    admittance, level = tone_admittance(table, frequency, tone, start, stop)
    if not abs(level - TONE_AMPLITUDE) <= 0.01 * TONE_AMPLITUDE:
        raise tables.TableError(f"{path}: tone of {level * 1e3:.3f} mV against {TONE_AMPLITUDE * 1e3:g} mV driven")
    capacitance = admittance.imag / (2 * math.pi * tone)
    if not 0 < capacitance < 10e-12:
        raise tables.TableError(f"{path}: common-mode capacitance {capacitance:g} F out of range")
    return capacitance, admittance.real


def fine_range_error(model, transistors):
    # A range of the wrong sign is a large error, not a failed run
    if transistors == 0:
        raise ValueError("transistor fine range is zero")
    return 100 * abs(model - transistors) / abs(transistors)


def band_level(frequency, density, band):
    # Take L(f) as the mean one-sided density over the band, halved
    # Both codes that the data toggles between can hold one fraction, so the dither adds nothing there.
    inside = (frequency >= band[0]) & (frequency <= band[1])
    level = numpy.mean(density[inside]) / 2
    return (10 * math.log10(level) if level > 0 else -math.inf), inside.sum()


def dither_noise(step_hz, divided_hz, dev_code, centre, band=DITHER_BAND):
    # Take L(f) over the band from the phase at the DIV16 edges under random data
    fractions = dither.modulated_fractions(divided_hz, DITHER_CLOCKS, dev_code, centre, DATA_RATE, count.REF_HZ, DATA_SEED)
    phase = dither.phase_error(step_hz, 1 / divided_hz, fractions)
    frequency, density, segments = dither.welch(phase, divided_hz, DITHER_SEGMENT)

    # Check the estimate's scale against the phase's own variance
    total = numpy.sum(density) * frequency[1]
    if not abs(total - phase.var()) <= 0.01 * phase.var():
        raise BenchError(f"Welch estimate holds {total:.4g} rad^2 against a phase variance of {phase.var():.4g}")

    # Read the row's band and the side bands
    sides = {name: band_level(frequency, density, side)[0] for name, side in DITHER_SIDE_BANDS.items()}
    level, bins = band_level(frequency, density, band)
    return level, bins, frequency[1], segments, sides


def dither_figures(step_hz, divided_hz, dev_code, fine):
    """Dither tone and noise figures at one step and DIV16 frequency.

    The tone figure is the largest sideband over every constant fraction 1 to
    31, whose lines fall on multiples of f_DIV16/32. The noise figure is L(f)
    under modulation by random data at 1 Mb/s, FINE_IN * 32 + FINE_FRAC plus or
    minus DEV_CODE, averaged over the Welch bins from 0.95 to 1.05 MHz, and taken
    at the worst FINE_FRAC of 0 to 31, because the pair of fractions that the
    data toggles between sets where the shaped noise lies. The phase between
    DIV16 edges is piecewise linear, which moves L(f) at 1 MHz by less than
    0.01 dB.
    """
    level, fraction, offset = dither.largest_tone(step_hz, divided_hz)
    say(f"largest dither tone {level:.1f} dBc at {offset / 1e6:.2f} MHz, FINE_FRAC {fraction}")

    # Run the modulation at every FINE_FRAC
    noises = []
    side_worst = {name: -math.inf for name in DITHER_SIDE_BANDS}
    for fine_fraction in range(dither.STATES):
        noise, bins, resolution, segments, sides = dither_noise(step_hz, divided_hz, dev_code, fine * dither.STATES + fine_fraction)
        noises.append((noise, fine_fraction))
        side_worst = {name: max(side_worst[name], sides[name]) for name in sides}
    noise, worst = max(noises)
    white = dither.white_bound_dbc(step_hz, divided_hz)
    say(
        f"dither noise at 1 MHz {min(noises)[0]:.1f} to {noise:.1f} dBc/Hz over FINE_FRAC, worst at {worst} "
        f"({bins} bins of {resolution / 1e3:.2f} kHz, {segments} Hann segments), "
        f"white-quantiser level {white:.1f} dBc/Hz, DEV_CODE {dev_code}"
    )
    say(f"dither noise over FINE_FRAC at most {side_worst['500k']:.1f} dBc/Hz at 0.5 MHz and {side_worst['1500k']:.1f} at 1.5 MHz")
    return {
        "dither_noise_dbc": noise,
        "dither_noise_500k_dbc": side_worst["500k"],
        "dither_noise_1500k_dbc": side_worst["1500k"],
        "dither_tone_dbc": level,
        "dither_white_dbc": white,
        "dither_dev_code": dev_code,
    }


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    temperature = float(env["SIGNOFF_TEMP"])
    supply = float(env["SIGNOFF_VDD"])
    inductance, loss = read_coil(COIL)

    # Prepare the folder
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(decks.SPICEINIT)
    cell = os.path.join(folder, "boundary_cell.spice")
    with open(cell, "w") as handle:
        handle.write(decks.boundary_cell(env["PDK_ROOT"]))
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]

    # Run the calibration, comparison and fine-range codes
    codes = [CALIBRATION] + COMPARED + FINE_RANGE
    simulate(folder, "sweep", decks.sweep_deck(header, netlist, cell, codes, supply, STOP, STEP))
    measured = [read_sweep(os.path.join(folder, f"sweep{index}.txt"), STOP - MEASURE, STOP) for index in range(len(codes))]

    # Bias the AC runs at the oscillating tank's own DC level
    level = measured[0]["common"]
    levels = [figure["common"] for figure in measured]
    say(f"tank DC level {level:.4f} V at the calibration code, {min(levels):.4f} to {max(levels):.4f} V over the codes")

    # Sweep the banks
    fine_codes = {0, 1, estimate.FINE_MID, FINE_CODES - 1} | {code.fine for code in codes}
    simulate(folder, "banks", decks.banks_deck(header, netlist, level))
    msb, lsb = read_banks(os.path.join(folder, "banks.dat"))
    simulate(folder, "fine", decks.fine_deck(header, netlist, fine_codes, level))
    fine = read_fine(os.path.join(folder, "fine.dat"), fine_codes)

    # Take the tank's common-mode capacitance while it swings as at the calibration code
    simulate(folder, "common", decks.common_deck(header, netlist, cell, CALIBRATION, level, COMMON_FREQUENCY))
    common_ac = read_common(os.path.join(folder, "common.dat"))
    swing, tone = measured[0], 2 * measured[0]["frequency"] + TONE_OFFSET
    tone_deck = decks.tone_deck(header, netlist, cell, CALIBRATION, level, swing["amplitude"], swing["frequency"], tone, TONE_AMPLITUDE, STOP, STEP)
    simulate(folder, "tone", tone_deck)
    common, common_g = read_tone(os.path.join(folder, "tone.txt"), swing["frequency"], tone, STOP - MEASURE, STOP)
    say(
        f"common mode {common * 1e15:.1f} fF and {common_g * 1e3:.3f} mS at {tone / 1e9:.4f} GHz while swinging {swing['amplitude']:.3f} V, "
        f"{common_ac * 1e15:.1f} fF from the AC run at {COMMON_FREQUENCY / 1e9:g} GHz"
    )

    # Drive the core alone over its swing
    core_deck = decks.core_deck(header, netlist, CORE_AMPLITUDES, CORE_FREQUENCY, CORE_PERIODS, CORE_STEP, common)
    simulate(folder, "core", core_deck)
    core = read_core(os.path.join(folder, "core.txt"), CORE_AMPLITUDES, CORE_FREQUENCY, CORE_SETTLE / CORE_FREQUENCY)
    tank = Tank(inductance, loss, msb, lsb, fine, core)

    # Calibrate the fixed part and compare
    fixed = tank.calibrate(CALIBRATION, measured[0]["frequency"], measured[0]["amplitude"])
    say(
        f"fixed part {fixed * 1e15:.2f} fF and {tank.fixed_conductance * 1e3:.3f} mS at "
        f"{measured[0]['frequency'] / 1e9:.5f} GHz, {measured[0]['amplitude']:.3f} V"
    )
    shift, third = tank.shift(measured[0]["frequency"], measured[0]["amplitude"])
    say(f"third harmonic {100 * third:.2f} % and shift {100 * shift:+.3f} % at the calibration code, transistors {100 * measured[0]['third']:.2f} %")
    errors, thirds = [], []
    for code, figure in zip(COMPARED, measured[1 : 1 + len(COMPARED)]):
        model = tank.frequency(code, figure["frequency"])
        errors.append(100 * (model - figure["frequency"]) / figure["frequency"])
        thirds.append((100 * tank.third_harmonic(code, model), 100 * figure["third"]))
        say(
            f"code {tuple(code)}: transistors {figure['frequency'] / 1e9:.5f} GHz, {figure['amplitude']:.3f} V and "
            f"third harmonic {thirds[-1][1]:.2f} %, model {model / 1e9:.5f} GHz, {tank.amplitude(code, model):.3f} V and "
            f"{thirds[-1][0]:.2f} %, error {errors[-1]:+.3f} %"
        )

    # Compare the fine range at the calibration's coarse code
    low, high = measured[-2]["frequency"], measured[-1]["frequency"]
    model_range = tank.frequency(FINE_RANGE[1], high) - tank.frequency(FINE_RANGE[0], low)
    range_error = fine_range_error(model_range, high - low)
    say(
        f"fine range at MSB {CALIBRATION.msb}, LSB {CALIBRATION.lsb}: transistors {(high - low) / 1e6:.4f} MHz, "
        f"model {model_range / 1e6:.4f} MHz, error {range_error:.2f} %"
    )

    # Write the model's frequency over the coarse codes and the transistors' points for the datasheet
    write_curve(os.path.join(folder, "frequency.txt"), tank, measured[0]["frequency"])
    with open(os.path.join(folder, "compared.txt"), "w") as handle:
        handle.write("msb lsb fine transistors_hz model_hz\n")
        for code, figure in zip(codes[: 1 + len(COMPARED)], measured):
            handle.write(f"{code.msb} {code.lsb} {code.fine} {figure['frequency']:.6e} {tank.frequency(code, figure['frequency']):.6e}\n")

    # Estimate the step at the estimation code
    code, centre = estimate.estimation_code(tank)
    f_low = tank.frequency(code._replace(fine=0), centre)
    f_high = tank.frequency(code._replace(fine=FINE_CODES - 1), centre)
    step = estimate.step_error(f_low, f_high)
    say(f"estimation code {tuple(code)} at {centre / 1e9:.5f} GHz")

    # Take the fine codes that the deviation cases land on, then their AC runs
    middle = estimate.FINE_MID * deviation.FRACTION
    cases = deviation.cases(tank, code, centre, DEVIATIONS_KHZ, CHANNEL_OFFSETS)
    needed = set().union(*(deviation.fine_codes(middle, case["dev_code"]) for case in cases))
    missing = sorted(needed - set(fine.points))
    if missing:
        simulate(folder, "deviation", decks.fine_deck(header, netlist, missing, level, name="deviation"))
        for added, sweep in read_fine(os.path.join(folder, "deviation.dat"), missing).points.items():
            fine.points.setdefault(added, sweep)

    # Deviation through the model's fine response
    worst = None
    for case in cases:
        truth, error = deviation.error_pct(tank, case, middle)
        if worst is None or error > worst[0]:
            worst = (error, case, truth)
    deviation_error, case, truth = worst
    say(
        f"worst deviation {case['deviation_khz']} kHz at {case['offset_hz'] / 1e6:+g} MHz "
        f"({case['channel_hz'] / 1e9:.5f} GHz, code {tuple(case['code'])}): DEV_CODE {case['dev_code']}, "
        f"DELTA_N {case['delta_n']}, true {truth / 1e3:.2f} kHz, error {deviation_error:.3f} % over {len(cases)} cases"
    )

    # Dither tones and noise from the accumulator's sequence at the mean step
    divided = centre / count.RATIO
    dev_code = deviation.dev_code(DITHER_DEVIATION_KHZ, count.MAX_CYCLES, step["delta_n"])
    figures_dither = dither_figures(step["true_step_hz"], divided, dev_code, estimate.FINE_MID)

    # Take noise and loss of core and tank at the estimation code
    start, stop = centre * (1 - NOISE_SPAN), centre * (1 + NOISE_SPAN)
    simulate(folder, "noise", decks.noise_deck(header, netlist, cell, code, start, stop, NOISE_POINTS))
    loaded = read_columns(os.path.join(folder, "tank.txt"), ["frequency", "g_tank"])
    noise = read_columns(os.path.join(folder, "noise.txt"), ["frequency", "input_noise"])
    conductance = at_frequency(loaded, "g_tank", centre)
    density = at_frequency(noise, "input_noise", centre)
    amplitude = amplitude_at(measured, centre)
    factor = leeson.noise_factor(density, conductance, temperature)
    q = leeson.loaded_q(centre, tank.capacitance(code, centre), conductance)
    power = leeson.signal_power(amplitude, conductance)
    estimate_1mhz = leeson.phase_noise_dbc(OFFSET, centre, q, factor, power, temperature)
    say(
        f"phase noise at 1 MHz {estimate_1mhz:.1f} dBc/Hz, a Leeson estimate from .noise at the operating point, "
        "since ngspice has no periodic noise analysis"
    )

    # Write the estimate against offset for the datasheet
    curve = [(offset, leeson.phase_noise_dbc(offset, centre, q, factor, power, temperature)) for offset in OFFSETS]
    with open(os.path.join(folder, "phase_noise.txt"), "w") as handle:
        handle.write("offset_hz phase_noise_dbc_hz\n")
        for offset, value in curve:
            handle.write(f"{offset:.6g} {value:.3f}\n")

    return {
        "step_error_pct": abs(step["error_pct"]),
        "freq_error_pct": max(abs(error) for error in errors),
        "phase_noise_dbc": estimate_1mhz,
        "fine_range_error_pct": range_error,
        "deviation_error_pct": deviation_error,
        **figures_dither,
        "fine_range_mhz": (high - low) / 1e6,
        "model_fine_range_mhz": model_range / 1e6,
        "tank_level_v": level,
        "common_ff": common * 1e15,
        "common_ac_ff": common_ac * 1e15,
        "third_harmonic_pct": max(thirds, key=lambda pair: pair[1])[1],
        "model_third_harmonic_pct": max(thirds, key=lambda pair: pair[1])[0],
        "fixed_ff": fixed * 1e15,
        "fixed_ms": tank.fixed_conductance * 1e3,
        "estimation_msb": code.msb,
        "estimation_lsb": code.lsb,
        "estimation_ghz": centre / 1e9,
        "true_step_khz": step["true_step_hz"] / 1e3,
        "estimated_step_khz": step["estimated_step_hz"] / 1e3,
        "delta_n": step["delta_n"],
        "noise_factor": factor,
        "loaded_q": q,
        "signal_power_mw": power * 1e3,
        "amplitude_v": amplitude,
        "cpu_minutes": cpu_seconds() / 60,
    }


def main():
    try:
        figures = run()
    except (BenchError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
    tables.print_figures(figures)


if __name__ == "__main__":
    main()
