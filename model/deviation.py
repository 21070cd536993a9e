# Deviation code and the deviation it gives

import itertools

from model import count, estimate
from model.tank import FINE_CODES

FRACTION = 32
MIN_CYCLES = 2**14
CHANNEL_CYCLES = 2**10
CODE_LIMIT = 8191
SCALE = 2**27


def round_half_up(numerator, denominator):
    if denominator <= 0:
        raise ValueError(f"denominator {denominator} is not positive")
    return (2 * numerator + denominator) // (2 * denominator)


def checked(code, cycles, delta_n):
    if cycles < MIN_CYCLES:
        raise ValueError(f"no deviation code below a mask of {MIN_CYCLES} cycles (T = {cycles})")
    if delta_n <= 0:
        raise ValueError(f"DELTA_N {delta_n} is not positive")
    if code > CODE_LIMIT:
        raise ValueError(f"deviation code {code} above {CODE_LIMIT}")
    return code


def dev_code(deviation_khz, cycles, delta_n):
    """DEV_CODE at the estimate's channel, in 1/32 fine steps."""
    if delta_n <= 0:
        raise ValueError(f"DELTA_N {delta_n} is not positive")
    code = round_half_up(2 * count.FINE_CODES * deviation_khz * cycles, 40000 * delta_n)
    return checked(code, cycles, delta_n)


def scaled_dev_code(deviation_khz, cycles, delta_n, centre_sum, channel_count):
    """DEV_CODE at a new channel, scaled by the cube of the estimate's centre count over the new count."""
    if delta_n <= 0 or channel_count <= 0:
        raise ValueError(f"DELTA_N {delta_n} and channel count {channel_count} must be positive")
    numerator = 2 * count.FINE_CODES * deviation_khz * centre_sum**3 * SCALE
    code = round_half_up(numerator, 40000 * delta_n * cycles**2 * channel_count**3)
    return checked(code, cycles, delta_n)


def split(code):
    """FINE<7:0> and the dithered fraction of a code in 1/32 steps."""
    if not 0 <= code <= FINE_CODES * FRACTION - 1:
        raise ValueError(f"modulated code {code} outside 0 to {FINE_CODES * FRACTION - 1}")
    return divmod(code, FRACTION)


def fine_codes(centre, dev_code):
    return {split(centre + sign * dev_code)[0] for sign in (1, -1)}


def frequency(tank, coarse, code, guess):
    fine, fraction = split(code)
    return tank.frequency(coarse._replace(fine=fine), guess, dither=fraction / FRACTION)


def true_deviation(tank, coarse, centre, dev_code, guess):
    """Half the distance between the frequencies of the two data values."""
    return (frequency(tank, coarse, centre + dev_code, guess) - frequency(tank, coarse, centre - dev_code, guess)) / 2


def cases(tank, estimate_code, centre_hz, deviations_khz, offsets_hz, cycles=count.MAX_CYCLES):
    """DEV_CODE of every deviation and channel at every divider phase of the counts.

    Each case gives the coarse code it modulates on, its frequency and its
    DEV_CODE. The estimate's own channel is offset 0. A channel elsewhere is the
    coarse code that puts FINE 128 nearest the estimate's centre plus the offset.
    """
    f_low = tank.frequency(estimate_code._replace(fine=0), centre_hz)
    f_high = tank.frequency(estimate_code._replace(fine=FINE_CODES - 1), centre_hz)
    window = count.mask_window(cycles)
    counts = list(itertools.product(estimate.phase_counts(f_high, window), estimate.phase_counts(f_low, window)))
    channels = []
    for offset in offsets_hz:
        if offset == 0:
            channels.append((offset, estimate_code, centre_hz, [None]))
            continue
        code, channel_hz = estimate.nearest_code(tank, centre_hz + offset)
        channel_counts = estimate.phase_counts(channel_hz, CHANNEL_CYCLES / count.REF_HZ)
        channels.append((offset, code, channel_hz, channel_counts))
    found = []
    for deviation_khz in deviations_khz:
        for offset, code, channel_hz, channel_counts in channels:
            for (high, low), channel_count in itertools.product(counts, channel_counts):
                if channel_count is None:
                    value = dev_code(deviation_khz, cycles, high - low)
                else:
                    value = scaled_dev_code(deviation_khz, cycles, high - low, high + low, channel_count)
                found.append(
                    {
                        "deviation_khz": deviation_khz,
                        "offset_hz": offset,
                        "code": code,
                        "channel_hz": channel_hz,
                        "delta_n": high - low,
                        "centre_sum": high + low,
                        "channel_count": channel_count,
                        "dev_code": value,
                    }
                )
    return found


def error_pct(tank, case, centre):
    truth = true_deviation(tank, case["code"], centre, case["dev_code"], case["channel_hz"])
    requested = case["deviation_khz"] * 1e3
    return truth, 100 * abs(truth - requested) / requested
