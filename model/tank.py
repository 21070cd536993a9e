# Tank, banks and core

import collections
import math
import re

import numpy

Code = collections.namedtuple("Code", "msb lsb fine")

MSB_CODES = 16
LSB_CODES = 32
FINE_CODES = 256

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_coil(path):
    # Take the inductor and its series loss from the coil's own subcircuit
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 4 and fields[0][0].lower() in "lr":
                values.setdefault(fields[0][0].lower(), []).append(spice_number(fields[3]))
    if len(values.get("l", [])) != 1 or len(values.get("r", [])) != 1:
        raise ValueError(f"{path}: expected one inductor and one series resistor")
    inductance, loss = values["l"][0], values["r"][0]
    if not (inductance > 0 and loss >= 0):
        raise ValueError(f"{path}: inductance {inductance:g} H or loss {loss:g} ohm out of range")
    return inductance, loss


def tank_frequency(inductance, capacitance, loss=0.0):
    # The coil's series loss moves the zero of the susceptance below 1/sqrt(LC)
    if not (inductance > 0 and capacitance > 0):
        raise ValueError(f"inductance {inductance:g} H and capacitance {capacitance:g} F must be positive")
    omega_squared = 1 / (inductance * capacitance) - (loss / inductance) ** 2
    if not omega_squared > 0:
        raise ValueError(f"no resonance with {capacitance:g} F on {inductance:g} H")
    return math.sqrt(omega_squared) / (2 * math.pi)


def tank_capacitance(inductance, frequency, loss=0.0):
    if not frequency > 0:
        raise ValueError(f"frequency {frequency:g} Hz is not positive")
    omega = 2 * math.pi * frequency
    return 1 / (inductance * (omega**2 + (loss / inductance) ** 2))


def harmonic_shift(inductance, frequency, amplitude, third, loss=0.0):
    """Relative frequency shift from the third harmonic of the core's current.

    The harmonic's reactive power in the tank must be balanced at the
    fundamental, which lowers the frequency by (4/3)(V3/V1)^2, where the tank
    shows the susceptance (8/3) omega C at 3 omega.
    """
    capacitance = tank_capacitance(inductance, frequency, loss)
    ratio = third / ((8 / 3) * 2 * math.pi * frequency * capacitance * amplitude)
    return -(4 / 3) * ratio**2, ratio


def interpolate(axis, values, point, label):
    if not axis[0] <= point <= axis[-1]:
        raise ValueError(f"{label}: {point:g} outside {axis[0]:g} to {axis[-1]:g}")
    return float(numpy.interp(point, axis, values))


class Bank:
    """Differential capacitance and conductance of one bank over code and frequency."""

    def __init__(self, name, size):
        self.name = name
        self.size = size
        self.points = {}

    def add(self, code, frequency, capacitance, conductance=0.0):
        if code != int(code) or not 0 <= code < self.size:
            raise ValueError(f"{self.name}: code {code:g} outside 0 to {self.size - 1}")
        if not (frequency > 0 and math.isfinite(capacitance) and math.isfinite(conductance)):
            raise ValueError(f"{self.name}: bad point at code {int(code)}")
        self.points.setdefault(int(code), {})[frequency] = (capacitance, conductance)

    def sweep(self, code):
        if code not in self.points:
            raise ValueError(f"{self.name}: no AC run at code {code}")
        return sorted(self.points[code].items())

    def capacitance(self, code, frequency):
        sweep = self.sweep(code)
        axis = [point[0] for point in sweep]
        return interpolate(axis, [point[1][0] for point in sweep], frequency, f"{self.name} AC sweep (Hz)")

    def conductance(self, code, frequency):
        sweep = self.sweep(code)
        axis = [point[0] for point in sweep]
        return interpolate(axis, [point[1][1] for point in sweep], frequency, f"{self.name} AC sweep (Hz)")


class Core:
    """Large-signal differential admittance and third-harmonic current of the core against peak differential amplitude."""

    def __init__(self, amplitudes, conductances, capacitances, harmonics=None):
        self.amplitudes = numpy.asarray(amplitudes, dtype=float)
        self.conductances = numpy.asarray(conductances, dtype=float)
        self.capacitances = numpy.asarray(capacitances, dtype=float)
        self.harmonics = numpy.zeros(len(self.amplitudes)) if harmonics is None else numpy.asarray(harmonics, dtype=float)
        if not (len(self.amplitudes) >= 2 and len(self.amplitudes) == len(self.conductances) == len(self.capacitances) == len(self.harmonics)):
            raise ValueError("core: need at least two amplitudes with a conductance, a capacitance and a harmonic each")
        values = numpy.concatenate([self.amplitudes, self.conductances, self.capacitances, self.harmonics])
        if not numpy.all(numpy.isfinite(values)):
            raise ValueError("core: value is not finite")
        if numpy.any(self.harmonics < 0):
            raise ValueError("core: negative harmonic current")
        if numpy.any(numpy.diff(self.amplitudes) <= 0):
            raise ValueError("core: amplitudes do not increase")

        # The core's loss must rise with amplitude, or no amplitude is stable
        if numpy.any(numpy.diff(self.conductances) <= 0):
            raise ValueError("core: conductance does not rise with amplitude")

    def capacitance(self, amplitude):
        return interpolate(self.amplitudes, self.capacitances, amplitude, "core amplitude (V)")

    def conductance(self, amplitude):
        return interpolate(self.amplitudes, self.conductances, amplitude, "core amplitude (V)")

    def amplitude(self, conductance):
        # Find the amplitude at which the core's conductance takes this value
        return interpolate(self.conductances, self.amplitudes, conductance, "core conductance (S)")

    def harmonic(self, amplitude):
        return interpolate(self.amplitudes, self.harmonics, amplitude, "core amplitude (V)")


class Tank:
    """Coil, the three banks, the core and a fixed part that a transient calibrates."""

    def __init__(self, inductance, loss, msb, lsb, fine, core=None, fixed=0.0, fixed_conductance=0.0):
        self.inductance = inductance
        self.loss = loss
        self.msb = msb
        self.lsb = lsb
        self.fine = fine
        self.core = core
        self.fixed = fixed
        self.fixed_conductance = fixed_conductance

    def dither_unit(self, frequency):
        # The dither unit is drawn like bit 0's, so it takes bit 0's step
        return (
            self.fine.capacitance(1, frequency) - self.fine.capacitance(0, frequency),
            self.fine.conductance(1, frequency) - self.fine.conductance(0, frequency),
        )

    def bank_capacitance(self, code, frequency, dither=0.0):
        unit = self.dither_unit(frequency)[0] if dither else 0.0
        return (
            self.msb.capacitance(code.msb, frequency)
            + self.lsb.capacitance(code.lsb, frequency)
            + self.fine.capacitance(code.fine, frequency)
            + dither * unit
        )

    def bank_conductance(self, code, frequency, dither=0.0):
        unit = self.dither_unit(frequency)[1] if dither else 0.0
        return (
            self.msb.conductance(code.msb, frequency)
            + self.lsb.conductance(code.lsb, frequency)
            + self.fine.conductance(code.fine, frequency)
            + dither * unit
        )

    def coil_conductance(self, frequency):
        omega = 2 * math.pi * frequency
        return self.loss / (self.loss**2 + (omega * self.inductance) ** 2)

    def conductance(self, code, frequency, dither=0.0):
        return self.bank_conductance(code, frequency, dither) + self.coil_conductance(frequency) + self.fixed_conductance

    def amplitude(self, code, frequency, dither=0.0):
        # The swing grows until the core's conductance cancels the tank's loss
        return self.core.amplitude(-self.conductance(code, frequency, dither))

    def core_capacitance(self, code, frequency, dither=0.0):
        return self.core.capacitance(self.amplitude(code, frequency, dither)) if self.core else 0.0

    def capacitance(self, code, frequency, dither=0.0):
        return self.bank_capacitance(code, frequency, dither) + self.core_capacitance(code, frequency, dither) + self.fixed

    def shift(self, frequency, amplitude):
        if not self.core:
            return 0.0, 0.0
        return harmonic_shift(self.inductance, frequency, amplitude, self.core.harmonic(amplitude), self.loss)

    def third_harmonic(self, code, frequency, dither=0.0):
        # Third harmonic of the swing over its fundamental
        return self.shift(frequency, self.amplitude(code, frequency, dither))[1] if self.core else 0.0

    def calibrate(self, code, frequency, amplitude=None):
        # Everything that the banks and the core do not hold at this code is the fixed part
        core_c, core_g, shift = 0.0, 0.0, 0.0
        if self.core:
            if amplitude is None:
                raise ValueError("a model with a core needs the calibration amplitude")
            core_c, core_g = self.core.capacitance(amplitude), self.core.conductance(amplitude)
            shift = self.shift(frequency, amplitude)[0]
        total = tank_capacitance(self.inductance, frequency / (1 + shift), self.loss)
        self.fixed = total - self.bank_capacitance(code, frequency) - core_c
        self.fixed_conductance = -core_g - self.bank_conductance(code, frequency) - self.coil_conductance(frequency)
        return self.fixed

    def frequency(self, code, guess=2.44e9, tolerance=1e-9, iterations=100, dither=0.0):
        # Iterate, because the banks, the core's swing and its harmonic move with frequency
        if not 0 <= dither < 1:
            raise ValueError(f"dither fraction {dither:g} outside [0, 1)")
        frequency = guess
        for _ in range(iterations):
            shift = self.shift(frequency, self.amplitude(code, frequency, dither))[0] if self.core else 0.0
            update = tank_frequency(self.inductance, self.capacitance(code, frequency, dither), self.loss) * (1 + shift)
            if abs(update - frequency) <= tolerance * frequency:
                return update
            frequency = update
        raise ValueError(f"frequency at code {tuple(code)} did not converge")
