# Step estimate at the estimation code

import itertools
import math

from model import count
from model.tank import LSB_CODES, MSB_CODES, Code

BAND_LOW = 2.40e9
BAND_HIGH = 2.48e9
BAND_CENTER = 2.44e9
FINE_MID = 128
FINE_LOW = 0
FINE_HIGH = count.FINE_CODES


def nearest_code(tank, target):
    # Take the MSB and LSB codes that put the middle fine code nearest the target
    best = None
    for msb, lsb in itertools.product(range(MSB_CODES), range(LSB_CODES)):
        code = Code(msb, lsb, FINE_MID)
        frequency = tank.frequency(code, target)
        if best is None or abs(frequency - target) < abs(best[1] - target):
            best = (code, frequency)
    return best


def estimation_code(tank):
    code, frequency = nearest_code(tank, BAND_CENTER)
    if not BAND_LOW <= frequency <= BAND_HIGH:
        raise ValueError(f"no code puts FINE = {FINE_MID} inside the band (nearest {frequency / 1e9:.4f} GHz)")
    return code, frequency


def phase_counts(frequency, window):
    # One phase inside each run of phases that gives the same count
    periods = window * frequency / count.RATIO
    switch = 1 - (periods - math.floor(periods))
    phases = [switch / 2, (1 + switch) / 2] if switch < 1 else [0.5]
    return sorted({count.divided_count(frequency, window, phase) for phase in phases})


def true_step(f_low, f_high):
    return (f_high - f_low) / FINE_HIGH


def step_error(f_low, f_high, cycles=count.MAX_CYCLES):
    """Worst estimate over the divider phases at both masks' starts, against the true mean step."""
    truth = true_step(f_low, f_high)
    if not truth > 0:
        raise ValueError(f"fine range {f_high - f_low:g} Hz is not positive")

    # Count both masks at every divider phase
    window = count.mask_window(cycles)
    worst = None
    for high, low in itertools.product(phase_counts(f_high, window), phase_counts(f_low, window)):
        estimate = count.estimated_step_hz(high - low, cycles)
        error = 100 * (estimate - truth) / truth
        if worst is None or abs(error) > abs(worst[1]):
            worst = (estimate, error, high - low)
    estimate, error, delta_n = worst
    return {"true_step_hz": truth, "estimated_step_hz": estimate, "delta_n": delta_n, "error_pct": error}
