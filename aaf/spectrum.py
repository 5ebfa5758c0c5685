import numpy as np

from aaf.response import decibels


def harmonics(time, signal, frequency, start, stop, count=1):
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    periods = (stop - start) * frequency
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6 * periods:
        raise ValueError(f"{periods:.6g} periods of {frequency:g} Hz in the "
                         "window, not a whole number")
    if start < time[0] or stop > time[-1]:
        raise ValueError("the window lies outside the transient")

    # The grid is at least as fine as the simulator's steps, so a tone far
    # above the harmonics asked for (1 MHz beside 20 kHz) cannot alias onto them.
    inside = np.count_nonzero((time >= start) & (time < stop))
    points = max(whole * 64 * count, inside)
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, signal)

    orders = np.arange(1, count + 1)
    return np.array([2 / points * np.sum(
        samples * np.exp(-2j * np.pi * order * frequency * grid))
        for order in orders])


def tone(time, signal, frequency, start, stop):
    return harmonics(time, signal, frequency, start, stop)[0]


def thd_percent(time, signal, frequency, start, stop):
    amplitude = np.abs(harmonics(time, signal, frequency, start, stop, 9))
    return 100 * np.sqrt(np.sum(amplitude[1:] ** 2)) / amplitude[0]


def tone_gain(time, output, source, frequency, start, stop):
    return (abs(tone(time, output, frequency, start, stop))
            / abs(tone(time, source, frequency, start, stop)))


def rejection_db(time, output, source, low, high, start, stop):
    return (decibels(tone_gain(time, output, source, low, start, stop))
            - decibels(tone_gain(time, output, source, high, start, stop)))


def settling_time(time, output, source, frequency, start, final, tolerance_db, step):
    """Earliest window start after start from which every one-period gain is within tolerance.

    final is the (start, stop) window that gives the settled gain; windows step by step
    up to the last one that ends where final begins.
    """
    period = 1 / frequency
    settled = decibels(tone_gain(time, output, source, frequency, *final))
    starts = np.arange(start, final[0] - period + step / 2, step)
    if starts.size == 0:
        raise ValueError("no whole period fits before the settled window")
    errors = np.array([abs(decibels(tone_gain(time, output, source, frequency,
                                              moment, moment + period)) - settled)
                       for moment in starts])
    outside = np.flatnonzero(errors > tolerance_db)
    if outside.size == 0:
        return starts[0] - start
    if outside[-1] == starts.size - 1:
        raise ValueError("the gain is still outside its tolerance at the settled window")
    return starts[outside[-1] + 1] - start
