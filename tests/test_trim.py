import math

import pytest

from aaf import bench, trim
from conftest import CASES


def rising(code):
    return 180e3 * 1.012 ** code


def brute_force(measure, target):
    return min(range(32), key=lambda code: abs(measure(code) - target))


@pytest.mark.parametrize("target", [181e3, 200e3, 233.3e3, 250e3, 255e3, 259e3])
def test_nearest_code(target):
    code, measured = trim.nearest_code(rising, target)
    assert code == brute_force(rising, target)
    assert len(measured) <= 7


def test_nearest_code_takes_the_closer_neighbour_on_either_side():
    below = [200e3 + 4.5e3 * code for code in range(32)]
    assert below[11] == 249.5e3
    assert trim.nearest_code(below.__getitem__, 250e3)[0] == 11

    above = [201e3 + 4.5e3 * code for code in range(32)]
    assert above[11] == 250.5e3
    assert trim.nearest_code(above.__getitem__, 250e3)[0] == 11
    assert trim.nearest_code(above.__getitem__, 248e3)[0] == 10


def test_nearest_code_at_the_ends():
    assert trim.nearest_code(rising, 100e3)[0] == 0
    assert trim.nearest_code(rising, 400e3)[0] == 31


def test_nearest_code_measures_each_code_once():
    calls = []

    def counted(code):
        calls.append(code)
        return rising(code)

    trim.nearest_code(counted, 250e3)
    assert len(calls) == len(set(calls))


def test_nearest_code_refuses_a_falling_figure():
    with pytest.raises(ValueError, match="does not rise"):
        trim.nearest_code(lambda code: 300e3 - code * 1e3, 250e3)


def test_nearest_code_refuses_a_missing_figure():
    with pytest.raises(ValueError, match="nan"):
        trim.nearest_code(lambda code: math.nan if code == 15 else rising(code), 250e3)


def test_deck_sets_the_code_and_the_corner(tmp_path, monkeypatch):
    (tmp_path / "probe.sp").write_text(
        "probe: a bench\n.include filter.spice\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(bench, "BENCHES", tmp_path)
    lines = bench.deck("probe", "/corner/header.spice", "/corner/cells.spice", code=21).splitlines()
    assert lines[:3] == ["probe: a bench", ".include /corner/header.spice",
                         ".include /corner/cells.spice"]
    assert f".include {tmp_path / 'filter.spice'}" in lines
    control = lines.index(".control")
    assert lines[control + 1:control + 3] == ["alterparam code = 21", "reset"]


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "BENCHES", CASES)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return tmp_path, header, netlist


def test_simulate_reads_what_the_deck_prints(corner):
    _, printed = trim.simulate("trimmed", 20, *corner)
    assert printed["level"] == pytest.approx(1.8 * 20 / 31)


def test_simulate_fails_on_a_broken_deck(corner):
    folder, header, netlist = corner
    header.write_text(".param vdd=1.8\nxmissing a b no_such_cell\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        trim.simulate("trimmed", 20, folder, header, netlist)
