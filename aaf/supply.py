import numpy as np


def average(time, signal, start, stop):
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the window lies outside the transient")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))
    return area / (stop - start)


def rising_edges(time, signal):
    """Feet and mid-swing times of every rise; a foot is where the signal leaves its low level by 1%."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    low, high = signal.min(), signal.max()
    if high <= low:
        raise ValueError("the signal never moves")
    half = (low + high) / 2
    foot_level = low + 0.01 * (high - low)

    feet, middles = [], []
    for index in np.flatnonzero((signal[:-1] < half) & (signal[1:] >= half)):
        fraction = (half - signal[index]) / (signal[index + 1] - signal[index])
        middles.append(time[index] + fraction * (time[index + 1] - time[index]))
        feet.append(time[np.flatnonzero(signal[:index + 1] <= foot_level)[-1]])
    return np.array(feet), np.array(middles)


def error_percent(value, reference):
    if reference == 0:
        raise ValueError("a zero reference")
    return 100 * abs(value - reference) / abs(reference)


def edges(time, signal):
    """Times where the signal crosses half its highest value, rising and falling."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    half = signal.max() / 2
    if not signal.min() < half:
        raise ValueError("the signal never leaves its high level")
    above = signal >= half
    crossings = np.flatnonzero(above[1:] != above[:-1])
    rises, falls = [], []
    for index in crossings:
        fraction = (half - signal[index]) / (signal[index + 1] - signal[index])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        (rises if above[index + 1] else falls).append(moment)
    return rises, falls
