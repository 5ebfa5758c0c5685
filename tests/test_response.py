import numpy as np
import pytest
from scipy import signal

from aaf import response

FREQUENCY = np.logspace(3, 8, 2001)


def chebyshev(edge=250e3, ripple=0.5, frequency=FREQUENCY, order=3):
    numerator, denominator = signal.cheby1(order, ripple, 2 * np.pi * edge,
                                           analog=True)
    return signal.freqs(numerator, denominator, 2 * np.pi * frequency)[1]


def stopband(peaks):
    log = np.log10(FREQUENCY)
    level = np.interp(log, np.log10([200e3, 600e3]), [0, -80])
    for at, height in peaks:
        level += (height + 80) * np.exp(-((log - np.log10(at)) / 0.05) ** 2)
    return 10 ** (level / 20)


def test_chebyshev_edge_and_ripple():
    edge, ripple = response.passband(FREQUENCY, chebyshev())
    assert edge == pytest.approx(250e3, rel=0.005)
    assert ripple == pytest.approx(0.5, abs=0.02)


def test_scaled_edge():
    edge, ripple = response.passband(FREQUENCY, chebyshev(500e3))
    assert edge == pytest.approx(500e3, rel=0.005)
    assert ripple == pytest.approx(0.5, abs=0.02)


def test_deeper_dip():
    ripple = response.passband(FREQUENCY, chebyshev(ripple=1.0))[1]
    assert ripple == pytest.approx(1.0, abs=0.02)


def test_even_order_judged_from_peak():
    edge, ripple = response.passband(FREQUENCY, chebyshev(order=4))
    assert edge == pytest.approx(250e3, rel=0.005)
    assert ripple == pytest.approx(0.5, abs=0.02)


def test_unsorted_sweep():
    order = np.random.default_rng(1).permutation(FREQUENCY.size)
    edge = response.passband(FREQUENCY[order], chebyshev()[order])[0]
    assert edge == pytest.approx(250e3, rel=0.005)


def test_dc_gain():
    assert response.dc_gain_db(FREQUENCY, chebyshev()) == pytest.approx(0, abs=0.01)
    gain = 0.5 * chebyshev()
    assert response.dc_gain_db(FREQUENCY, gain) == pytest.approx(-6.02, abs=0.01)
    edge = response.passband(FREQUENCY, gain)[0]
    assert edge == pytest.approx(250e3, rel=0.005)


def test_attenuation_at_1mhz():
    known = -20 * np.log10(abs(chebyshev(frequency=np.array([1e6]))[0]))
    assert known == pytest.approx(38.6, abs=0.1)
    attenuation = response.attenuation_db(FREQUENCY, chebyshev(), 1e6)
    assert attenuation == pytest.approx(known, abs=0.01)
    assert response.stopband_db(FREQUENCY, chebyshev()) == pytest.approx(
        known, abs=0.01)


@pytest.mark.parametrize("peaks, least", [
    ([(1e6, -35), (10e6, -40), (20e6, -45)], 35),
    ([(1e6, -45), (10e6, -35), (20e6, -40)], 35),
    ([(1e6, -40), (10e6, -45), (20e6, -33)], 33),
    ([(1e6, -33), (10e6, -45), (20e6, -40)], 33),
    ([(0.5e6, -20), (10e6, -37), (40e6, -20)], 37),
])
def test_stopband_picks_least(peaks, least):
    gain = stopband(peaks)
    assert response.stopband_db(FREQUENCY, gain, 1e6, 20e6) == pytest.approx(
        least, abs=0.05)


def test_attenuation_on_a_peak():
    gain = stopband([(1e6, -35), (10e6, -40)])
    assert response.attenuation_db(FREQUENCY, gain, 1e6) == pytest.approx(35, abs=0.05)


def test_short_sweeps_raise():
    low = FREQUENCY <= 5e6
    with pytest.raises(ValueError):
        response.stopband_db(FREQUENCY[low], chebyshev()[low])
    low = FREQUENCY <= 200e3
    with pytest.raises(ValueError):
        response.passband(FREQUENCY[low], chebyshev()[low])
    with pytest.raises(ValueError):
        response.attenuation_db(FREQUENCY[low], chebyshev()[low], 1e6)
    with pytest.raises(ValueError):
        response.stopband_db(FREQUENCY[FREQUENCY >= 2e6],
                             chebyshev()[FREQUENCY >= 2e6])


def test_flat_gain_raises():
    with pytest.raises(ValueError):
        response.passband(FREQUENCY, np.ones_like(FREQUENCY))
