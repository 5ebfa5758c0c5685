import numpy as np

from aaf import supply

PERIODS = 4


def crossings(time, signal, level):
    """Times where the signal crosses the level, rising and falling; a level may be a curve."""
    time = np.asarray(time, float)
    offset = np.asarray(signal, float) - level
    above = offset >= 0
    rises, falls = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = -offset[index] / (offset[index + 1] - offset[index])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        (rises if above[index + 1] else falls).append(moment)
    return np.array(rises), np.array(falls)


def edges(time, osc, start):
    """Rises and falls of the square wave at half its swing after start, from a full period on."""
    osc = np.asarray(osc, float)
    low, high = osc.min(), osc.max()
    if high <= 0 or high - low < 0.5 * high:
        raise ValueError("osc does not swing")
    rises, falls = crossings(time, osc, (low + high) / 2)
    rises, falls = rises[rises > start], falls[falls > start]
    if rises.size < PERIODS + 2:
        raise ValueError(f"osc rises {rises.size} times after run, not the "
                         f"{PERIODS + 2} that a settled period needs")
    return rises, falls


def period(rises):
    """Mean of the last periods, which must agree within 0.1%."""
    last = np.diff(rises[-PERIODS - 1:])
    if np.ptp(last) > 1e-3 * last.mean():
        raise ValueError(f"the last {PERIODS} periods spread by "
                         f"{100 * np.ptp(last) / last.mean():.3g}%, not settled")
    return last.mean()


def ramp_times(time, ramp, start, stop, low, high, rising):
    """Times where one ramp, between start and stop, crosses two levels in its direction."""
    inside = (time >= start) & (time <= stop)
    times = []
    for level in (low, high):
        rises, falls = crossings(time[inside], ramp[inside], level)
        found = rises if rising else falls
        if found.size != 1:
            raise ValueError(f"the ramp crosses {level:.4g} V {found.size} times "
                             "in one half period")
        times.append(found[0])
    return times


def delay(time, ramp, threshold, edge, rising):
    """From the ramp crossing the threshold to the square wave's edge just after."""
    rises, falls = crossings(time, ramp, threshold)
    before = (rises if rising else falls)
    before = before[before < edge]
    if before.size == 0:
        raise ValueError("the ramp never crosses its threshold before the edge")
    return edge - before[-1]


def droop(time, ramp, start, stop, low, high, rising):
    """Loss of slope from the first to the last fifth of one ramp, each taken a tenth inside the thresholds."""
    span = high - low
    bottom = ramp_times(time, ramp, start, stop, low + 0.1 * span, low + 0.3 * span, rising)
    top = ramp_times(time, ramp, start, stop, high - 0.3 * span, high - 0.1 * span, rising)
    early, late = (bottom, top) if rising else (top, bottom)
    return 1 - abs(early[1] - early[0]) / abs(late[1] - late[0])


def figures(time, osc, ramp, high, low, current, run_at):
    """Period, swing, droop, comparator delay and mean current of a settled oscillation.

    osc is high while the ramp falls; high and low are the threshold taps' levels.
    """
    time = np.asarray(time, float)
    ramp = np.asarray(ramp, float)
    rises, falls = edges(time, osc, run_at)
    cycle = period(rises)
    first, last = rises[-2], rises[-1]
    fall = falls[(falls > first) & (falls < last)]
    if fall.size != 1:
        raise ValueError("osc does not fall once within its last period")
    fall = fall[0]
    within = (time >= first) & (time <= last)
    swing = ramp[within].max() - ramp[within].min()

    # the taps' mean levels, since the comparator kicks them as it switches
    high_level = supply.average(time, high, first, last)
    low_level = supply.average(time, low, first, last)

    # the falling ramp runs from a rise to the next fall, the rising one from that fall on
    delays = (delay(time, ramp, high_level, last, True), delay(time, ramp, low_level, fall, False))
    droops = (droop(time, ramp, fall, last, low_level, high_level, True),
              droop(time, ramp, first, fall, low_level, high_level, False))
    mean_current = supply.average(time, current, rises[-PERIODS - 1], last)
    return {"period": cycle, "swing": swing, "droop": np.mean(droops),
            "delay": np.mean(delays), "delay_rise": delays[0], "delay_fall": delays[1],
            "current": mean_current}


def settling(rises, step, tolerance=1e-3, final=3):
    """Periods after a step until every later period lies within tolerance of the final one.

    The first period counted is the one in which the step falls.
    """
    rises = np.asarray(rises, float)
    periods = np.diff(rises)
    after = periods[rises[1:] > step]
    if after.size < final + 2:
        raise ValueError(f"{after.size} periods after the step, too few to settle")
    settled = after[-final:].mean()
    if np.ptp(after[-final:]) > tolerance * settled:
        raise ValueError("the last periods still move by more than the tolerance")
    outside = np.flatnonzero(np.abs(after - settled) > tolerance * settled)
    return (outside[-1] + 1 if outside.size else 0), settled
