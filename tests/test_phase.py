import numpy as np
import pytest

from aaf import phase

G = 10e-6
C = 1e-12
FREQUENCY = np.logspace(4, 10, 1201)
S = 2j * np.pi * FREQUENCY


def test_ideal_integrator():
    signed, magnitude, unity = phase.excess_phase(FREQUENCY, 2 * G / (S * C))
    assert signed == pytest.approx(0, abs=0.01)
    assert magnitude == pytest.approx(0, abs=0.01)
    assert unity == pytest.approx(2 * G / (2 * np.pi * C), rel=1e-3)


def test_closed_feedback_reads_30():
    signed, magnitude, unity = phase.excess_phase(FREQUENCY, 2 * G / (S * C + G))
    assert signed == pytest.approx(30, abs=0.05)
    assert magnitude == pytest.approx(30, abs=0.05)
    assert unity == pytest.approx(np.sqrt(3) * G / (2 * np.pi * C), rel=1e-3)


def test_reversed_sign_reads_180():
    signed, magnitude, unity = phase.excess_phase(FREQUENCY, -2 * G / (S * C))
    assert magnitude == pytest.approx(180, abs=0.01)
    assert abs(signed) == pytest.approx(180, abs=0.01)


def test_small_lag():
    pole = 100 * 2 * G / C
    gain = 2 * G / (S * C) / (1 + S / pole)
    unity = np.sqrt(pole ** 2 / 2 * (np.sqrt(1 + 16 * G ** 2 / (C * pole) ** 2) - 1))
    known = -np.degrees(np.arctan(unity / pole))
    assert known == pytest.approx(-0.573, abs=0.001)
    signed, magnitude, found = phase.excess_phase(FREQUENCY, gain)
    assert signed == pytest.approx(known, abs=0.005)
    assert magnitude == pytest.approx(-known, abs=0.005)
    assert found == pytest.approx(unity / (2 * np.pi), rel=1e-3)


def test_first_fall_through_unity():
    # a band pass rising through unity first, then falling
    gain = 4 * (S / 1e6) / ((1 + S / 1e6) * (1 + S / 1e8))
    unity = phase.excess_phase(FREQUENCY, gain)[2]
    assert 2 * np.pi * unity > 1e8


def test_no_unity_crossing_raises():
    with pytest.raises(ValueError):
        phase.excess_phase(FREQUENCY, 0.5 / (1 + S / 1e6))


def test_wrap():
    assert phase.wrap(180) == 180
    assert phase.wrap(-180) == 180
    assert phase.wrap(190) == -170
    assert phase.wrap(-540) == 180
    assert phase.wrap(-30) == -30


def double_injection(gain, output, input):
    # voltage run: v(x) - v(cx) = 1
    voltage_x = 1 / (1 + gain + output / input)
    voltage_cx = voltage_x - 1

    # current run: 1 into x, break shorted
    node = 1 / (1 / input + (1 + gain) / output)
    current_break = (1 + gain) * node / output
    return voltage_x, voltage_cx, current_break


def test_return_ratio_analytic():
    random = np.random.default_rng(3)
    size = 50
    gain = random.uniform(1, 1e3, size) * np.exp(1j * random.uniform(-2, 2, size))
    output = random.uniform(10, 1e5, size) + 1j * random.uniform(-1e4, 1e4, size)
    input = random.uniform(10, 1e6, size) - 1j * random.uniform(0, 1e6, size)
    ratio = phase.return_ratio(*double_injection(gain, output, input))
    np.testing.assert_allclose(ratio, gain * input / (input + output), rtol=1e-9)


@pytest.mark.parametrize("gain, known", [(10.0, 100 / 11), (-10.0, -100 / 11), (0.0, 0.0)])
def test_return_ratio_known_answer(gain, known):
    # a loop gain of 10 into an input of 10 kOhm from an output of 1 kOhm returns 10 * 10 / 11
    ratio = phase.return_ratio(*double_injection(gain, 1e3, 1e4))
    assert ratio == pytest.approx(known, abs=1e-12)


def two_pole_margin(gain, first, second):
    b = 1 / first ** 2 + 1 / second ** 2
    a = 1 / (first * second) ** 2
    square = (-b + np.sqrt(b ** 2 - 4 * a * (1 - gain ** 2))) / (2 * a)
    crossover = np.sqrt(square)
    lag = np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))
    return 180 - lag, crossover / (2 * np.pi)


def test_two_pole_margin():
    first, second = 2 * np.pi * 1e5, 2 * np.pi * 3e6
    frequency = np.logspace(3, 9, 1201)
    s = 2j * np.pi * frequency
    loop = 10 / ((1 + s / first) * (1 + s / second))
    known, crossover = two_pole_margin(10, first, second)
    margin, peak, found = phase.phase_margin(frequency, loop)
    assert margin == pytest.approx(known, abs=0.05)
    assert found == pytest.approx(crossover, rel=2e-3)
    assert peak == pytest.approx(20, abs=0.01)


def test_no_crossover():
    frequency = np.logspace(3, 9, 601)
    loop = 0.5 / (1 + 2j * np.pi * frequency / 1e6)
    margin, peak, crossover = phase.phase_margin(frequency, loop)
    assert margin == 180
    assert peak == pytest.approx(-6.02, abs=0.01)
    assert crossover is None


def test_reversed_sign_loop():
    frequency = np.logspace(2, 9, 1401)
    loop = -1.001 / (1 + 2j * np.pi * frequency / 1e6)
    known = np.degrees(np.arctan(np.sqrt(1.001 ** 2 - 1)))
    margin = phase.phase_margin(frequency, loop)[0]
    assert margin == pytest.approx(known, abs=0.02)
    assert margin < 3


def test_highest_crossover_counts():
    frequency = np.logspace(3, 9, 1201)
    s = 2j * np.pi * frequency
    # a notch takes the gain below 0 dB once before the last crossover
    notch = (1 + s / 3e5 + (s / 1e5) ** 2) / (1 + s / 1e4 + (s / 1e5) ** 2)
    loop = 3 * notch / (1 + s / 2e7)
    found = phase.phase_margin(frequency, loop)[2]
    assert 2 * np.pi * found > 2e7


def test_crossover_past_sweep_raises():
    frequency = np.logspace(3, 6, 301)
    loop = 1e3 / (1 + 2j * np.pi * frequency / 1e4)
    with pytest.raises(ValueError):
        phase.phase_margin(frequency, loop)
