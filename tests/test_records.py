import importlib.util
import math

import numpy as np
import pytest

from aaf import records
from conftest import ROOT

TONE = records.PERIODS
SIZE = records.SAMPLES // 2 + 1
FREQUENCY = np.arange(SIZE) / (records.SAMPLES * records.SAMPLE_STEP)


def load_document_records():
    spec = importlib.util.spec_from_file_location("document_records", ROOT / "doc" / "records.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


document = load_document_records()


def planted(levels):
    bins = np.zeros(SIZE)
    bins[TONE] = 0.5
    for index, level in levels.items():
        bins[index] = level
    return bins


def test_spectrum_figures_known_answer():
    bins = planted({2 * TONE: 0.005, 3 * TONE: 0.0025, 1000: 0.0005})
    relative, thd, sfdr = records.spectrum_figures(FREQUENCY, bins)
    assert thd == pytest.approx(100 * math.hypot(0.01, 0.005))
    assert sfdr == pytest.approx(40.0)
    assert relative[TONE] == 0
    assert relative[3 * TONE] == pytest.approx(20 * math.log10(0.005))
    assert relative[500] == pytest.approx(-300)


@pytest.mark.parametrize("first, second, worst", [
    (0.0025, 0.0005, 0.0025), (0.0005, 0.0025, 0.0025),
])
def test_sfdr_takes_the_largest_spur_in_either_order(first, second, worst):
    # a spur that is no harmonic counts toward SFDR and not toward THD
    _, thd, sfdr = records.spectrum_figures(FREQUENCY, planted({2 * TONE: first, 1000: second}))
    assert sfdr == pytest.approx(-20 * math.log10(worst / 0.5))
    assert thd == pytest.approx(100 * first / 0.5)


def test_sfdr_leaves_out_dc():
    _, _, sfdr = records.spectrum_figures(FREQUENCY, planted({0: 0.25, 2 * TONE: 0.005}))
    assert sfdr == pytest.approx(40.0)


@pytest.mark.parametrize("bins, message", [
    (planted({2 * TONE: math.nan}), "not finite"),
    (planted({1000: -0.1}), "negative"),
    (planted({1000: 0.6}), "largest bin is 1000"),
    (planted({})[:TONE], "tone in bin"),
])
def test_spectrum_figures_refuse_a_garbled_spectrum(bins, message):
    with pytest.raises(ValueError, match=message):
        records.spectrum_figures(FREQUENCY[:bins.size], bins)


def test_spectrum_figures_refuse_unequal_lengths():
    with pytest.raises(ValueError, match="frequencies"):
        records.spectrum_figures(FREQUENCY[:-1], planted({}))


@pytest.mark.parametrize("model, code, error", [
    ({3: 101.0, 7: 97.0}, 7, 3.0),
    ({3: 97.0, 7: 101.0}, 3, 3.0),
    ({3: 102.0, 7: 99.0}, 3, 2.0),
])
def test_worst_error_in_either_order(model, code, error):
    assert records.worst_error({**model, 5: 100.0}, {3: 100.0, 5: 100.0, 7: 100.0}) == (code, pytest.approx(error))


@pytest.mark.parametrize("model, transistor, message", [
    ({3: 101.0}, {}, "no code"),
    ({3: 101.0}, {4: 100.0}, "code 4 has no model edge"),
    ({3: 101.0}, {3: 0.0}, "code 3"),
    ({3: math.nan}, {3: 100.0}, "code 3"),
    ({3: 101.0}, {3: math.inf}, "code 3"),
])
def test_worst_error_refuses_garbled_edges(model, transistor, message):
    with pytest.raises(ValueError, match=message):
        records.worst_error(model, transistor)


def test_crossing_of_a_square_law():
    # THD of 0.16% at 40 mVpp rising as the square reaches 1% at 100 mVpp
    points = [(40.0, 0.16), (80.0, 0.64), (160.0, 2.56)]
    assert document.crossing(points) == pytest.approx(100.0)


def test_crossing_of_a_cube_law_between_other_points():
    points = [(10.0, 0.001), (50.0, 0.125), (150.0, 3.375)]
    assert document.crossing(points) == pytest.approx(100.0)


def test_crossing_takes_the_first_bracket():
    points = [(40.0, 0.5), (80.0, 2.0), (160.0, 0.5), (320.0, 4.0)]
    assert document.crossing(points) == pytest.approx(40.0 * 2 ** 0.5)


def test_crossing_not_bracketed():
    assert document.crossing([(40.0, 0.1), (80.0, 0.4)]) is None
    assert document.crossing([(40.0, 1.5), (80.0, 3.0)]) is None


@pytest.mark.parametrize("points", [
    [(40.0, 0.16), (40.0, 0.64), (160.0, 2.56)],
    [(80.0, 0.64), (40.0, 0.16), (160.0, 2.56)],
    [(40.0, 0.0), (80.0, 0.64), (160.0, 2.56)],
    [(40.0, -0.16), (80.0, 0.64), (160.0, 2.56)],
    [(40.0, math.nan), (80.0, 0.64), (160.0, 2.56)],
    [(0.0, 0.16), (80.0, 0.64), (160.0, 2.56)],
])
def test_crossing_refuses_garbled_points(points):
    with pytest.raises(ValueError):
        document.crossing(points)


@pytest.mark.parametrize("errors, code", [
    ({5: -2.5, 9: 1.5, 12: 0.2}, 5),
    ({5: 1.5, 9: -2.5, 12: 0.2}, 9),
    ({5: 0.2, 9: 1.5, 12: 2.5}, 12),
])
def test_worst_code_in_either_order(errors, code):
    assert document.worst_code(errors) == code


@pytest.mark.parametrize("errors", [{}, {5: math.nan, 9: 1.0}])
def test_worst_code_refuses_garbled_errors(errors):
    with pytest.raises(ValueError):
        document.worst_code(errors)
