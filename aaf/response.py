import numpy as np


class Absent(ValueError):
    """The circuit's response lacks the feature that a figure is taken at."""


def decibels(value):
    return 20 * np.log10(np.abs(value))


def curve(frequency, gain):
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise ValueError("frequency and gain must be equal arrays of two or more")
    if not (np.all(frequency > 0) and np.all(np.isfinite(gain))):
        raise ValueError("frequencies must be positive and gains finite")
    order = np.argsort(frequency)
    return frequency[order], decibels(gain[order])


def gain_at(frequency, level, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"the sweep does not reach {at:g} Hz")
    return np.interp(np.log10(at), np.log10(frequency), level)


def dc_gain_db(frequency, gain):
    return curve(frequency, gain)[1][0]


def passband(frequency, gain, depth=0.5):
    frequency, level = curve(frequency, gain)

    # the band is judged from its peak, which lies above dc in an even order or a lossy filter
    falling = np.flatnonzero(level < level[0] - 6)
    if falling.size == 0:
        raise Absent("the gain never falls 6 dB below dc")
    threshold = level[:falling[0]].max() - depth
    last = np.flatnonzero(level[:falling[0]] >= threshold)[-1]

    # edge in log frequency
    fraction = (level[last] - threshold) / (level[last] - level[last + 1])
    low, high = np.log10(frequency[last:last + 2])
    edge = 10 ** (low + fraction * (high - low))

    band = np.append(level[:last + 1], threshold)
    return edge, band.max() - band.min()


def attenuation_db(frequency, gain, at=1e6):
    frequency, level = curve(frequency, gain)
    return level[0] - gain_at(frequency, level, at)


def stopband_db(frequency, gain, low=1e6, high=20e6):
    frequency, level = curve(frequency, gain)
    inside = (frequency > low) & (frequency < high)
    band = np.concatenate(([gain_at(frequency, level, low)], level[inside],
                           [gain_at(frequency, level, high)]))
    return level[0] - band.max()


def peak(frequency, gain):
    frequency, level = curve(frequency, gain)
    top = int(np.argmax(level))
    if top in (0, frequency.size - 1):
        return frequency[top], level[top]

    # parabola through the highest point and its neighbours, in log frequency
    x = np.log10(frequency[top - 1:top + 2])
    a, b, c = np.polyfit(x - x[1], level[top - 1:top + 2], 2)
    offset = -b / (2 * a)
    return 10 ** (x[1] + offset), c - b * b / (4 * a)
