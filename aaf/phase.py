import numpy as np

from aaf.response import Absent, decibels


def wrap(degrees):
    return 180 - (180 - degrees) % 360


def sweep(frequency, gain):
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise ValueError("frequency and gain must be equal arrays of two or more")
    if not (np.all(frequency > 0) and np.all(np.isfinite(gain))):
        raise ValueError("frequencies must be positive and gains finite")
    order = np.argsort(frequency)
    return frequency[order], gain[order]


def unity_crossing(frequency, gain, index):
    magnitude = np.log(np.abs(gain[index:index + 2]))
    fraction = magnitude[0] / (magnitude[0] - magnitude[1])
    low, high = np.log10(frequency[index:index + 2])
    crossing = 10 ** (low + fraction * (high - low))

    angle = np.degrees(np.angle(gain[index:index + 2]))
    step = wrap(angle[1] - angle[0])
    return crossing, wrap(angle[0] + fraction * step)


def excess_phase(frequency, gain):
    frequency, gain = sweep(frequency, gain)
    magnitude = np.abs(gain)
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise Absent("the gain never falls through unity")
    unity, angle = unity_crossing(frequency, gain, falls[0])
    excess = wrap(angle + 90)
    return excess, abs(excess), unity


def return_ratio(voltage_x, voltage_cx, current_break):
    voltage_ratio = -np.asarray(voltage_cx) / np.asarray(voltage_x)
    current = -np.asarray(current_break)
    current_ratio = -current / (current + 1)
    return ((voltage_ratio * current_ratio - 1)
            / (voltage_ratio + current_ratio + 2))


def phase_margin(frequency, loop):
    frequency, loop = sweep(frequency, loop)
    magnitude = np.abs(loop)
    peak = decibels(magnitude.max())
    above = np.flatnonzero(magnitude >= 1)
    if above.size == 0:
        return 180.0, peak, None
    if above[-1] == frequency.size - 1:
        raise ValueError("the loop gain is above 0 dB at the top of the sweep")
    crossover, angle = unity_crossing(frequency, loop, above[-1])
    return 180 - abs(angle), peak, crossover
