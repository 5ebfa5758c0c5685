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


def rising_edge(time, signal):
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    final = signal[-1]
    if final <= signal[0]:
        raise ValueError("the signal does not rise")

    # half crossing
    rises = np.flatnonzero((signal[:-1] < final / 2) & (signal[1:] >= final / 2))
    if rises.size == 0:
        raise ValueError("the signal never crosses half its final value")
    index = rises[0]
    fraction = (final / 2 - signal[index]) / (signal[index + 1] - signal[index])
    middle = time[index] + fraction * (time[index + 1] - time[index])

    # The foot is where the signal leaves its start level by 1% of the swing;
    # windows that must see the signal low end there, not at mid-swing.
    level = signal[0] + 0.01 * (final - signal[0])
    foot = time[np.flatnonzero(signal[:index + 1] <= level)[-1]]
    return foot, middle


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
