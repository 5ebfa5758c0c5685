import math
import re
from pathlib import Path

import pytest

from aaf import bias
from conftest import ROOT


@pytest.mark.parametrize("value, reference, error", [
    (7.446, 7.3, 2.0),
    (7.154, 7.3, 2.0),
    (7.3, 7.3, 0.0),
    (3.88, 3.9034, 0.59948),
])
def test_error_is_a_magnitude(value, reference, error):
    assert bias.error_pct(value, reference) == pytest.approx(error, abs=1e-4)


@pytest.mark.parametrize("value, reference", [
    (math.nan, 7.3), (7.3, math.nan), (7.3, 0.0), (7.3, -7.3), (math.inf, 7.3),
])
def test_error_refuses_a_figure_it_cannot_compare(value, reference):
    with pytest.raises(ValueError):
        bias.error_pct(value, reference)


EXTRACTED = {"g_us": 7.2908, "tail_ua": 3.88, "startup_tail_ua": 3.9034, "sink_ua": 3.7216}
SCHEMATIC = {"g_us": 7.2908, "tail_ua": 3.88, "startup_tail_ua": 3.9034}


def test_figures_from_a_known_pair():
    figures = dict(bias.figures({**EXTRACTED, "g_us": 7.4366}, SCHEMATIC))
    assert figures == pytest.approx({
        "g_us": 7.4366, "g_schematic_us": 7.2908, "g_error_pct": 2.0,
        "tail_ua": 3.88, "startup_tail_ua": 3.9034, "startup_error_pct": 0.60309,
    }, abs=1e-3)


@pytest.mark.parametrize("g_us", [7.2908 * 1.015, 7.2908 / 1.015])
def test_figures_in_either_order(g_us):
    error = dict(bias.figures({**EXTRACTED, "g_us": g_us}, SCHEMATIC))["g_error_pct"]
    assert error == pytest.approx(abs(g_us / 7.2908 - 1) * 100)
    assert error > 0


@pytest.mark.parametrize("side, name, value", [
    ("extracted", "g_us", None),
    ("schematic", "g_us", None),
    ("extracted", "startup_tail_ua", None),
    ("extracted", "tail_ua", math.nan),
    ("schematic", "g_us", 0.0),
    ("extracted", "startup_tail_ua", -3.9),
])
def test_figures_refuse_a_missing_or_garbled_figure(side, name, value):
    printed = {"extracted": dict(EXTRACTED), "schematic": dict(SCHEMATIC)}
    if value is None:
        del printed[side][name]
    else:
        printed[side][name] = value
    with pytest.raises(RuntimeError, match=name):
        bias.figures(printed["extracted"], printed["schematic"])


def test_measured_reads_meas_lines():
    log = ("tail_ua = 3.879947e+00\n"
           "startup_tail_ua     =  3.903454e+00 from=  4.000000e-05 to=  5.000000e-05\n")
    assert bias.measured(log) == {"startup_tail_ua": 3.903454}


def test_measured_refuses_a_garbled_meas_line():
    with pytest.raises(RuntimeError, match="garbled"):
        bias.measured("startup_tail_ua     =  3.9o3e+00 from=  4.000000e-05 to=  5.000000e-05\n")


def test_inner_probes_leave_the_bias_deck():
    text = (ROOT / "benches" / "bias.sp").read_text()
    assert "@m.xbias." in text
    kept = bias.without_inner_probes(text)
    assert "@m.xbias." not in kept
    assert "iu_ua" not in kept
    assert re.search(r"^print tail_ua sink_ua .*tail_vds_margin_mv$", kept, re.MULTILINE)
    assert "meas tran startup_tail_ua" in kept


def test_a_deck_without_inner_probes_is_refused():
    with pytest.raises(RuntimeError, match="probes no device"):
        bias.without_inner_probes("bias\n.control\nop\nprint v(nbias)\n.endc\n")


@pytest.fixture
def signoff_corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def fake_run(monkeypatch, g_us, startup=3.9034, fails=None):
    """Runs that print the extracted bias's g and the schematic's 7.2908 uS, and note each deck."""
    decks = {}

    def run(name, text, folder):
        if name == fails:
            raise RuntimeError(f"{name}: ngspice failed (exit 1)")
        decks[name] = text
        place = Path(folder) / name
        place.mkdir(parents=True, exist_ok=True)
        (place / "run.log").write_text(
            f"startup_tail_ua     =  {startup:e} from=  4.000000e-05 to=  5.000000e-05\n")
        printed = {"g_us": g_us if name == "extracted" else 7.2908, "tail_ua": 3.88}
        return place, printed

    monkeypatch.setattr(bias, "run", run)
    return decks


def printed_figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_main_runs_the_extracted_and_the_schematic_bias(signoff_corner, monkeypatch, capsys):
    decks = fake_run(monkeypatch, g_us=7.1450)
    assert bias.main() == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures == pytest.approx({
        "g_us": 7.145, "g_schematic_us": 7.2908, "g_error_pct": 1.99978,
        "tail_ua": 3.88, "startup_tail_ua": 3.9034, "startup_error_pct": 0.60309,
    }, abs=1e-3)
    assert f".include {signoff_corner / 'cells.spice'}" in decks["extracted"]
    assert f".include {ROOT / 'ip' / 'aaf_bias.spice'}" in decks["schematic"]
    assert all("@m.xbias." not in text for text in decks.values())


@pytest.mark.parametrize("fails", ["extracted", "schematic"])
def test_main_fails_on_a_failed_run(signoff_corner, monkeypatch, capsys, fails):
    fake_run(monkeypatch, g_us=7.2908, fails=fails)
    assert bias.main() == 1
    output = capsys.readouterr()
    assert "ngspice failed" in output.err
    assert printed_figures(output.out) == {}


def test_main_fails_on_a_startup_not_printed(signoff_corner, monkeypatch, capsys):
    fake_run(monkeypatch, g_us=7.2908, startup=math.nan)
    assert bias.main() == 1
    assert "startup_tail_ua" in capsys.readouterr().err


def test_main_needs_its_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bias.main() == 2
    assert "is not set" in capsys.readouterr().err
