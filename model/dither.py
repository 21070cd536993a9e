# Dither accumulator and its phase error

import math

import numpy

WIDTH = 5
STATES = 1 << WIDTH


class Dither:
    """Clock-by-clock twin of the RTL accumulator, reset, enable and carry register included."""

    def __init__(self):
        self.residue = 0
        self.carry = 0

    def reset(self):
        self.residue = 0
        self.carry = 0
        return self.carry

    def clock(self, enable, fraction):
        if not 0 <= fraction < STATES:
            raise ValueError(f"fraction {fraction} outside 0 to {STATES - 1}")
        if enable:
            total = self.residue + fraction
            self.carry, self.residue = total >> WIDTH, total & (STATES - 1)
        else:
            self.reset()
        return self.carry


def carries(fractions, residue=0):
    """Carry after each enabled clock, the same sequence as Dither.clock, from a running sum."""
    fractions = numpy.asarray(fractions, dtype=numpy.int64)
    if fractions.size and (fractions.min() < 0 or fractions.max() >= STATES):
        raise ValueError(f"fractions must lie in 0 to {STATES - 1}")
    total = residue + numpy.cumsum(fractions)
    return numpy.diff(total // STATES, prepend=residue // STATES)


def phase_error(step_hz, period_s, fractions, residue=0):
    """Phase at each DIV16 edge, 2 pi times the step times the sum of (DITHER - fraction/32) over the periods."""
    error = carries(fractions, residue) - numpy.asarray(fractions) / STATES
    return 2 * math.pi * step_hz * period_s * numpy.cumsum(error)


def tones(step_hz, divided_hz, fraction, harmonics=2 * STATES):
    """Sideband of each line of a constant fraction, in dBc, against its offset in Hz.

    The frequency error is held for each DIV16 period, so each line of its
    Fourier series carries that hold's sinc. A phase line of amplitude beta
    gives a sideband of (beta/2)^2, which is |Phi_k|^2 for the coefficient
    Phi_k = E_k / (j f_k) of the phase at f_k.
    """
    error = step_hz * (carries([fraction] * STATES) - fraction / STATES)
    index = numpy.arange(STATES)
    lines = []
    for harmonic in range(1, harmonics + 1):
        ratio = harmonic / STATES
        coefficient = numpy.sum(error * numpy.exp(-2j * math.pi * ratio * index)) / STATES
        coefficient *= numpy.exp(-1j * math.pi * ratio) * numpy.sinc(ratio)
        offset = harmonic * divided_hz / STATES
        power = abs(coefficient / offset) ** 2
        lines.append((offset, 10 * math.log10(power) if power > 0 else -math.inf))
    return lines


def largest_tone(step_hz, divided_hz):
    """Worst sideband over every constant fraction 1 to 31, with its fraction and offset."""
    worst = None
    for fraction in range(1, STATES):
        for offset, level in tones(step_hz, divided_hz, fraction):
            if worst is None or level > worst[0]:
                worst = (level, fraction, offset)
    return worst


def modulated_fractions(divided_hz, clocks, dev_code, centre, data_rate, ref_hz, seed):
    """Fraction at each DIV16 edge for random data sampled on REF, centre plus or minus DEV_CODE."""
    # Take each bit at the first REF edge of its period, then at the next DIV16 edge
    bits = math.ceil(clocks / divided_hz * data_rate) + 1
    data = numpy.random.default_rng(seed).integers(0, 2, size=bits)
    ref_cycles = round(ref_hz / data_rate)
    if abs(ref_cycles * data_rate - ref_hz) > 1e-9 * ref_hz:
        raise ValueError(f"data rate {data_rate:g} b/s is not a whole number of REF cycles")
    edges = (numpy.arange(clocks) + 0.5) / divided_hz
    sampled = numpy.floor(edges * ref_hz).astype(numpy.int64) // ref_cycles
    codes = numpy.where(data[sampled] == 1, centre + dev_code, centre - dev_code)
    if codes.min() < 0:
        raise ValueError("modulated code below zero")
    return codes % STATES


def welch(samples, rate, segment):
    """One-sided power spectral density with a Hann window and half-overlapped segments."""
    samples = numpy.asarray(samples, dtype=float)
    if samples.size < 2 * segment:
        raise ValueError(f"{samples.size} samples are fewer than two segments of {segment}")
    window = numpy.hanning(segment)
    scale = rate * numpy.sum(window**2)
    hop = segment // 2
    starts = range(0, samples.size - segment + 1, hop)
    density = numpy.zeros(segment // 2 + 1)
    for start in starts:
        piece = samples[start : start + segment]
        spectrum = numpy.fft.rfft((piece - piece.mean()) * window)
        density += numpy.abs(spectrum) ** 2
    density /= scale * len(starts)
    density[1:-1] *= 2
    return numpy.fft.rfftfreq(segment, 1 / rate), density, len(starts)


def white_bound_dbc(step_hz, divided_hz):
    """L(f) of a white residue, phase variance (2 pi step T)^2 / 12 spread over f_DIV16."""
    period = 1 / divided_hz
    return 10 * math.log10((2 * math.pi * step_hz * period) ** 2 / 12 * period)
