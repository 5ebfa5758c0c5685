import math
import re
from pathlib import Path

import pytest

from aaf import bench, trim
from conftest import CASES, ROOT


def linear(code):
    """200 kHz at code 0 to 326 kHz at code 63, 2 kHz a code."""
    return 200e3 + 2e3 * code


def geometric(code):
    return 180e3 * 1.012 ** code


@pytest.mark.parametrize("target, code", [
    (250e3, 25),
    (250.9e3, 25),
    (251.1e3, 26),
    (263e3, 32),
])
def test_nearest_code_on_a_known_curve(target, code):
    found, measured = trim.nearest_code(linear, target)
    assert found == code
    assert len(measured) <= 8


@pytest.mark.parametrize("target", [181e3, 200e3, 233.3e3, 250e3, 255e3, 300e3, 370e3])
def test_nearest_code_on_a_geometric_curve(target):
    # against every code measured
    nearest = min(range(64), key=lambda code: abs(geometric(code) - target))
    found, measured = trim.nearest_code(geometric, target)
    assert found == nearest
    assert len(measured) <= 8


def test_a_tie_goes_to_the_higher_code():
    assert trim.nearest_code(linear, 251e3)[0] == 26
    assert trim.nearest_code(linear, 201e3)[0] == 1


@pytest.mark.parametrize("target, code", [
    (150e3, 0), (200e3, 0), (326e3, 63), (400e3, 63),
])
def test_nearest_code_at_both_ends(target, code):
    assert trim.nearest_code(linear, target)[0] == code


def test_nearest_code_measures_each_code_once():
    calls = []

    def counted(code):
        calls.append(code)
        return linear(code)

    trim.nearest_code(counted, 250e3)
    assert len(calls) == len(set(calls))
    assert {0, 63} <= set(calls)
    assert all(0 <= code < 64 for code in calls)


def test_nearest_code_refuses_a_falling_curve():
    with pytest.raises(ValueError, match="does not rise"):
        trim.nearest_code(lambda code: 300e3 - code * 1e3, 250e3)


def test_nearest_code_refuses_a_flat_curve():
    with pytest.raises(ValueError, match="does not rise"):
        trim.nearest_code(lambda code: 250e3, 250e3)


def test_nearest_code_refuses_a_dip_between_the_ends():
    # the search visits code 31 after both ends; it reads below code 0
    dipped = {31: 190e3}
    with pytest.raises(ValueError, match="does not rise from code 0"):
        trim.nearest_code(lambda code: dipped.get(code, linear(code)), 250e3)


def test_nearest_code_refuses_a_bump_between_the_ends():
    # code 47 reads above code 63
    bumped = {47: 330e3}
    with pytest.raises(ValueError, match="does not rise from code 47"):
        trim.nearest_code(lambda code: bumped.get(code, linear(code)), 300e3)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("bad", [0, 31, 63])
def test_nearest_code_refuses_a_figure_that_is_not_finite(value, bad):
    with pytest.raises(ValueError, match=f"code {bad} measured"):
        trim.nearest_code(lambda code: value if code == bad else linear(code), 250e3)


@pytest.mark.parametrize("edges", [[262.5, 240.0], [240.0, 262.5]])
def test_drift_takes_the_larger_error_above(edges):
    assert trim.drift_pct(edges) == pytest.approx(5.0)


@pytest.mark.parametrize("edges", [[237.5, 255.0], [255.0, 237.5]])
def test_drift_takes_the_larger_error_below(edges):
    assert trim.drift_pct(edges) == pytest.approx(5.0)


def test_drift_needs_an_edge():
    with pytest.raises(ValueError):
        trim.drift_pct([])


def test_error_is_signed():
    assert trim.error_pct(262.5) == pytest.approx(5.0)
    assert trim.error_pct(240.0) == pytest.approx(-4.0)


TRIMMED = {"edge_khz": 247.5, "tail_margin_mv": 180.0, "idd_ua": 24.0}
COLD = {"edge_khz": 262.5, "tail_margin_mv": 210.0, "idd_ua": 19.0}
HOT = {"edge_khz": 237.5, "tail_margin_mv": 150.0, "idd_ua": 28.0}


def test_figures_at_the_trimmed_code():
    figures = dict(trim.figures(35, TRIMMED, {"cold": COLD, "hot": HOT}, 8))
    assert figures == pytest.approx({
        "code": 35, "edge_khz": 247.5, "error_pct": 1.0, "tail_margin_mv": 180.0, "idd_ua": 24.0,
        "edge_cold_khz": 262.5, "error_cold_pct": 5.0, "tail_margin_cold_mv": 210.0, "idd_cold_ua": 19.0,
        "edge_hot_khz": 237.5, "error_hot_pct": -5.0, "tail_margin_hot_mv": 150.0, "idd_hot_ua": 28.0,
        "drift_pct": 5.0, "tail_margin_least_mv": 150.0, "runs": 8,
    })


@pytest.mark.parametrize("least, where", [
    (140.0, "trimmed"), (130.0, "cold"), (120.0, "hot"),
])
def test_least_tail_margin_from_any_temperature(least, where):
    points = {"trimmed": dict(TRIMMED), "cold": dict(COLD), "hot": dict(HOT)}
    points[where]["tail_margin_mv"] = least
    figures = dict(trim.figures(35, points["trimmed"], {"cold": points["cold"], "hot": points["hot"]}, 8))
    assert figures["tail_margin_least_mv"] == least


@pytest.mark.parametrize("name", ["edge_khz", "tail_margin_mv", "idd_ua"])
def test_figures_refuse_a_value_that_is_not_finite(name):
    with pytest.raises(ValueError, match="nan"):
        trim.figures(35, TRIMMED, {"cold": COLD, "hot": {**HOT, name: math.nan}}, 8)


def test_printed_figure():
    assert trim.printed_figure({"idd_ua": 23.5}, "idd_ua", "iq") == 23.5
    with pytest.raises(RuntimeError, match="printed no idd_ua"):
        trim.printed_figure({"idd_avg": 23.5}, "idd_ua", "iq")
    with pytest.raises(RuntimeError, match="inf"):
        trim.printed_figure({"idd_ua": math.inf}, "idd_ua", "iq")


HEADER = "* tt temp=85\n.option seed=1 reltol=1e-4\n.temp 85\n.param vdd=1.8\n"


def test_header_at_another_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    copy = trim.at_temperature(header, -40)
    assert copy.parent == tmp_path
    assert copy.read_text().splitlines() == ["* tt temp=85", ".option seed=1 reltol=1e-4", ".temp -40",
                                             ".param vdd=1.8"]
    assert header.read_text() == HEADER


@pytest.mark.parametrize("text, message", [
    (".param vdd=1.8\n", "0 times"),
    (".temp 85\n.temp 27\n", "2 times"),
    (".temp 85\n.option temp=50\n", "outside .temp"),
    (".temp 85\n.options tnom=30\n", "outside .temp"),
])
def test_header_that_cannot_be_moved(tmp_path, text, message):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(RuntimeError, match=message):
        trim.at_temperature(header, 27)


def test_default_code_is_mid_code():
    assert trim.default_code() == trim.CODES // 2


def test_trims_decode_the_code(tmp_path):
    text = (f"bits\n.param vdd=1.8\n.include {ROOT / 'benches' / 'trims.spice'}\n"
            ".control\nalterparam code = 37\nreset\nop\n"
            + "".join(f"let bit{bit} = v(trim{bit})\nprint bit{bit}\n" for bit in range(6))
            + ".endc\n.end\n")
    _, printed = bench.run("bits", text, tmp_path)
    # 37 is 100101
    assert [printed[f"bit{bit}"] for bit in range(6)] == pytest.approx([1.8, 0, 1.8, 0, 0, 1.8])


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
    header.write_text(".param vdd=1.8\n.temp 85\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return tmp_path, header, netlist


def test_simulate_reads_what_the_deck_prints(corner):
    _, printed = trim.simulate("trimmed", 20, *corner)
    assert printed["level"] == pytest.approx(1.8 * 20 / 63)
    assert printed["temperature"] == pytest.approx(85)


def test_simulate_runs_at_the_header_copy_temperature(corner):
    folder, header, netlist = corner
    _, printed = trim.simulate("trimmed", 20, folder, trim.at_temperature(header, 27), netlist)
    assert printed["temperature"] == pytest.approx(27)


def test_simulate_fails_on_a_broken_deck(corner):
    folder, header, netlist = corner
    header.write_text(".param vdd=1.8\nxmissing a b no_such_cell\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        trim.simulate("trimmed", 20, folder, header, netlist)


def fake_bench(monkeypatch, printed_by=None):
    """Benches whose edge is linear() at 27 C, 0.05% lower a kelvin, and whose figures follow the temperature.

    printed_by maps a bench's name to what it prints in place of its figures.
    """
    def simulate(bench_name, code, folder, header, netlist):
        temperature = float(re.search(r"^\.temp (\S+)$", Path(header).read_text(), re.MULTILINE).group(1))
        place = Path(folder) / f"{bench_name}_{code}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "edge").write_text(f"{linear(code) / 1e3 * (1 - 5e-4 * (temperature - 27))!r}")
        printed = {"ac": {"tail_margin_mv": 200 - temperature}, "iq": {"idd_ua": 20 + 0.1 * temperature}}
        return place, (printed_by or {}).get(bench_name, printed[bench_name])

    monkeypatch.setattr(trim, "simulate", simulate)
    monkeypatch.setattr(trim.post, "ac", lambda place: [("edge_khz", float((place / "edge").read_text()))])


@pytest.fixture
def signoff_corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.temp -40\n.param vdd=1.62\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def printed_figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_main_picks_at_27_and_runs_the_code_at_both_ends(signoff_corner, monkeypatch, capsys):
    fake_bench(monkeypatch)
    assert trim.main() == 0
    figures = printed_figures(capsys.readouterr().out)

    # code 25 reads 250 kHz at 27 C; 67 K colder is 3.35% higher, 58 K hotter 2.9% lower
    assert figures == pytest.approx({
        "code": 25, "edge_khz": 250, "error_pct": 0, "tail_margin_mv": 173, "idd_ua": 22.7,
        "edge_cold_khz": 258.375, "error_cold_pct": 3.35, "tail_margin_cold_mv": 240, "idd_cold_ua": 16,
        "edge_hot_khz": 242.75, "error_hot_pct": -2.9, "tail_margin_hot_mv": 115, "idd_hot_ua": 28.5,
        "drift_pct": 3.35, "tail_margin_least_mv": 115, "runs": 8,
    }, abs=1e-4)
    assert (signoff_corner / "cold" / "ac_25").is_dir()
    assert (signoff_corner / "hot" / "iq_25").is_dir()


@pytest.mark.parametrize("printed_by, missing", [
    ({"iq": {}}, "idd_ua"),
    ({"ac": {"x_margin_mv": 100.0}}, "tail_margin_mv"),
    ({"iq": {"idd_ua": math.nan}}, "nan"),
])
def test_main_fails_on_a_figure_not_printed(signoff_corner, monkeypatch, capsys, printed_by, missing):
    fake_bench(monkeypatch, printed_by)
    assert trim.main() == 1
    output = capsys.readouterr()
    assert missing in output.err
    assert printed_figures(output.out) == {}


def test_main_fails_on_a_failed_run(signoff_corner, monkeypatch, capsys):
    fake_bench(monkeypatch)

    def broken(bench_name, code, folder, header, netlist):
        raise RuntimeError(f"{bench_name}_{code}: ngspice failed (exit 1)")

    monkeypatch.setattr(trim, "simulate", broken)
    assert trim.main() == 1
    output = capsys.readouterr()
    assert "ngspice failed" in output.err
    assert printed_figures(output.out) == {}
