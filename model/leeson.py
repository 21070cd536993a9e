# Leeson phase-noise estimate

import math

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def noise_factor(current_density, conductance, temperature_c):
    """Equivalent differential noise current at the tank over the tank loss's own thermal noise."""
    if not (current_density > 0 and conductance > 0):
        raise ValueError("noise density and tank conductance must be positive")
    return current_density**2 / (4 * BOLTZMANN * (temperature_c + KELVIN) * conductance)


def loaded_q(frequency, capacitance, conductance):
    if not (frequency > 0 and capacitance > 0 and conductance > 0):
        raise ValueError("frequency, capacitance and conductance must be positive")
    return 2 * math.pi * frequency * capacitance / conductance


def signal_power(amplitude, conductance):
    # Peak differential amplitude across the tank's parallel loss
    if not (amplitude > 0 and conductance > 0):
        raise ValueError("amplitude and conductance must be positive")
    return amplitude**2 * conductance / 2


def phase_noise_dbc(offset, frequency, q, factor, power, temperature_c):
    if not (offset > 0 and frequency > 0 and q > 0 and factor > 0 and power > 0):
        raise ValueError("offset, frequency, Q, noise factor and power must be positive")
    floor = 2 * factor * BOLTZMANN * (temperature_c + KELVIN) / power
    return 10 * math.log10(floor * (1 + (frequency / (2 * q * offset)) ** 2))
