import numpy as np
import pytest

from aaf import spectrum, supply


def uneven_time(stop, step=10e-9, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, int(stop / step)) * step
    time = np.concatenate(([0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


TIME = uneven_time(200e-6)


def sine(amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * TIME + phase)


def test_tone_amplitude_and_phase():
    wave = 0.3 * np.cos(2 * np.pi * 50e3 * TIME + 0.4) + 0.2
    amplitude = spectrum.tone(TIME, wave, 50e3, 100e-6, 200e-6)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(amplitude) == pytest.approx(0.4, abs=1e-3)


def test_third_harmonic():
    wave = sine(0.04, 50e3) + sine(0.0004, 150e3, 0.3)
    thd = spectrum.thd_percent(TIME, wave, 50e3, 100e-6, 200e-6)
    assert thd == pytest.approx(1.0, abs=0.01)


def test_second_and_third():
    wave = sine(1, 50e3) + sine(0.005, 100e3) + sine(0.005, 150e3, 1)
    thd = spectrum.thd_percent(TIME, wave, 50e3, 100e-6, 200e-6)
    assert thd == pytest.approx(np.sqrt(0.5), abs=0.005)


def test_ninth_counts_tenth_does_not():
    ninth = sine(1, 20e3) + sine(0.02, 180e3)
    tenth = sine(1, 20e3) + sine(0.02, 200e3)
    assert spectrum.thd_percent(TIME, ninth, 20e3, 100e-6, 200e-6) == pytest.approx(2, abs=0.02)
    assert spectrum.thd_percent(TIME, tenth, 20e3, 100e-6, 200e-6) < 0.02


@pytest.mark.parametrize("start, stop", [(100e-6, 190e-6), (100e-6, 200e-6 - 1e-9),
                                         (100e-6, 110e-6)])
def test_window_not_whole_periods(start, stop):
    wave = sine(1, 50e3)
    with pytest.raises(ValueError, match="whole"):
        spectrum.thd_percent(TIME, wave, 50e3, start, stop)


def test_window_outside_raises():
    with pytest.raises(ValueError):
        spectrum.tone(TIME, sine(1, 50e3), 50e3, 150e-6, 250e-6)


def test_rejection():
    source = sine(0.1, 20e3) + sine(0.1, 1e6)
    output = sine(0.05, 20e3, 0.2) + sine(0.001, 1e6, 1.0)
    rejection = spectrum.rejection_db(TIME, output, source, 20e3, 1e6,
                                      100e-6, 200e-6)
    assert rejection == pytest.approx(20 * np.log10(50), abs=0.01)
    swapped = sine(0.001, 20e3) + sine(0.05, 1e6)
    rejection = spectrum.rejection_db(TIME, swapped, source, 20e3, 1e6,
                                      100e-6, 200e-6)
    assert rejection == pytest.approx(-20 * np.log10(50), abs=0.01)


def test_tone_gain():
    source = sine(0.1, 20e3)
    gain = spectrum.tone_gain(TIME, 0.5 * source + 0.3, source, 20e3,
                              50e-6, 150e-6)
    assert gain == pytest.approx(0.5, rel=1e-4)


def test_average():
    current = 20e-6 + 5e-6 * np.sin(2 * np.pi * 20e3 * TIME)
    assert supply.average(TIME, current, 50e-6, 150e-6) == pytest.approx(20e-6, rel=1e-5)
    ramp = TIME * 1e3
    assert supply.average(TIME, ramp, 10e-6, 30e-6) == pytest.approx(0.02, rel=1e-6)


def test_rising_edges():
    gate = np.interp(TIME, [0, 60e-6, 60.2e-6, 90e-6, 90.2e-6, 130e-6, 130.2e-6, 1],
                     [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    feet, middles = supply.rising_edges(TIME, gate)
    assert middles == pytest.approx([60.1e-6, 130.1e-6], abs=1e-9)
    assert 59.98e-6 <= feet[0] <= 60.01e-6 and 129.98e-6 <= feet[1] <= 130.01e-6


def test_rising_edges_of_a_flat_line():
    with pytest.raises(ValueError, match="never moves"):
        supply.rising_edges(TIME, np.full_like(TIME, 0.9))


def test_error_percent():
    assert supply.error_percent(21, 20) == pytest.approx(5)
    assert supply.error_percent(19, 20) == pytest.approx(5)


def test_edges_both_ways():
    enable = np.interp(TIME, [0, 40e-6, 40.2e-6, 120e-6, 120.2e-6, 150e-6, 150.2e-6, 1],
                       [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    rises, falls = supply.edges(TIME, enable)
    assert rises == pytest.approx([40.1e-6, 150.1e-6], abs=1e-9)
    assert falls == pytest.approx([120.1e-6], abs=1e-9)


def test_edges_of_a_flat_line():
    with pytest.raises(ValueError, match="never leaves"):
        supply.edges(TIME, np.full_like(TIME, 1.8))


def wake_case(step_at, before, after=0.95):
    source = sine(0.1, 20e3)
    gain = np.where(TIME < step_at, before, after)
    return 1.0 + gain * source + 0.0 * TIME, source


# A step at a zero crossing of the tone hardly moves the one-period gain, so the steps sit on peaks.
@pytest.mark.parametrize("before", [0.5, 1.4])
def test_settling_time_of_a_gain_step(before):
    output, source = wake_case(37.5e-6, before)
    settled = spectrum.settling_time(TIME, output, source, 20e3, 10e-6, (100e-6, 200e-6), 0.1, 1e-6)
    assert 26e-6 <= settled <= 27.5e-6


def test_settling_time_within_tolerance_from_the_start():
    output, source = wake_case(60e-6, 0.95 * 10 ** (0.05 / 20))
    settled = spectrum.settling_time(TIME, output, source, 20e3, 10e-6, (100e-6, 200e-6), 0.1, 1e-6)
    assert settled == 0


def test_settling_time_never_settled():
    output, source = wake_case(99e-6, 0.5)
    with pytest.raises(ValueError, match="still outside"):
        spectrum.settling_time(TIME, output, source, 20e3, 10e-6, (100e-6, 200e-6), 0.1, 1e-6)


def test_settling_time_without_room():
    output, source = wake_case(60e-6, 0.5)
    with pytest.raises(ValueError, match="no whole period"):
        spectrum.settling_time(TIME, output, source, 20e3, 80e-6, (100e-6, 200e-6), 0.1, 1e-6)
