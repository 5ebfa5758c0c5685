import math
import re
import subprocess
import sys
from dataclasses import fields

import numpy as np
import pytest

from aaf import bench, model, phase, raw
from conftest import CASES, ROOT

# a made-up integrator, the same as the card in cases/integrator.sp
CARD = dict(n=2, second=1, gm=12e-6, itail=2.5e-6, kcm=0.12, vcm_low=0.42, edge_cm=35e-3,
            c=10e-12, kc=-0.04, kc2=0.15, pole=8e6, level=0.95, i0=40e-9, gout=250e-9, gcurve=60e-9,
            vlow=0.38, edge_low=30e-3, vhigh=1.6, edge_high=40e-3, rdiode=0, cdiode=0, kdiode=0)
STATIC = ["i0", "gout", "gcurve", "vlow", "edge_low", "vhigh", "edge_high"]

DIFFERENCE = np.round(np.arange(-150, 151) * 2e-3, 12)
COMMON = np.round(0.3 + np.arange(121) * 10e-3, 12)
LEVELS = np.round(0.2 + np.arange(321) * 5e-3, 12)
FREQUENCY = 1e3 * 10 ** (np.arange(601) / 100)


def pairs(difference, n=CARD["n"], gm=CARD["gm"], itail=CARD["itail"]):
    return n * itail * np.tanh(gm * difference / itail)


def tails(common, kcm=CARD["kcm"], vcm_low=CARD["vcm_low"], edge=CARD["edge_cm"],
          level=CARD["level"]):
    return ((1 + kcm * (common - level)) * model.saturated(common, vcm_low, edge)
            / model.saturated(level, vcm_low, edge))


def static(levels, **changes):
    card = dict(CARD, **changes)
    swing = levels - card["level"]
    return (card["i0"] - card["gout"] * swing - card["gcurve"] * swing ** 2
            + card["itail"] * np.exp((card["vlow"] - levels) / card["edge_low"])
            - card["itail"] * np.exp((levels - card["vhigh"]) / card["edge_high"]))


def opened(frequency, n=CARD["n"], gm=CARD["gm"], c=CARD["c"], pole=CARD["pole"],
           gout=CARD["gout"], follow=0):
    omega = 2 * np.pi * frequency
    return ((n * gm / (1 + 1j * omega / (2 * np.pi * pole)) - 1j * omega * follow)
            / (1j * omega * c + gout))


def common_sweep(n=CARD["n"], vcm_low=CARD["vcm_low"]):
    tail = CARD["itail"] * tails(COMMON, vcm_low=vcm_low)
    high = n * tail * np.tanh(CARD["gm"] * 5e-3 / CARD["itail"]) + 30e-9
    low = n * tail * np.tanh(-CARD["gm"] * 5e-3 / CARD["itail"]) + 30e-9
    return COMMON, high, low


@pytest.mark.parametrize("n", [1, 2])
def test_fit_tanh(n):
    current = pairs(DIFFERENCE, n=n) + 4e-7 * DIFFERENCE ** 2 + 60e-9
    gm, tail = model.fit_tanh(DIFFERENCE, current, n)
    assert gm == pytest.approx(CARD["gm"], rel=0.005)
    assert tail == pytest.approx(CARD["itail"], rel=0.005)


def test_fit_tanh_refuses_an_asymmetric_sweep():
    difference = DIFFERENCE[:-20]
    with pytest.raises(ValueError, match="not symmetric"):
        model.fit_tanh(difference, pairs(difference), 2)


def test_fit_tanh_refuses_a_falling_sweep():
    with pytest.raises(ValueError, match="not positive"):
        model.fit_tanh(DIFFERENCE, -pairs(DIFFERENCE), 2)


def test_fit_common():
    kcm, vcm_low, edge = model.fit_common(*common_sweep(), CARD["level"], CARD["n"], CARD["gm"])
    assert kcm == pytest.approx(CARD["kcm"], rel=0.02)
    assert vcm_low == pytest.approx(CARD["vcm_low"], rel=0.02)
    assert edge == pytest.approx(CARD["edge_cm"], rel=0.02)


@pytest.mark.parametrize("gm", [CARD["gm"] * 1.03, CARD["gm"] * 0.97, CARD["gm"] / 2])
def test_fit_common_refuses_another_gm(gm):
    with pytest.raises(ValueError, match="in the common-mode sweep"):
        model.fit_common(*common_sweep(), CARD["level"], CARD["n"], gm)


def test_fit_common_refuses_another_weight():
    with pytest.raises(ValueError, match="in the common-mode sweep"):
        model.fit_common(*common_sweep(n=2), CARD["level"], 1, CARD["gm"])


@pytest.mark.filterwarnings("ignore::scipy.optimize.OptimizeWarning")
def test_fit_common_refuses_tails_that_stay_saturated():
    with pytest.raises(ValueError, match="do not leave saturation"):
        model.fit_common(*common_sweep(vcm_low=-0.5), CARD["level"], CARD["n"], CARD["gm"])


def test_fit_diode():
    current = pairs(DIFFERENCE) + 40e-9
    node = 1.2 - 18e3 * current / 2 + 0.3 * DIFFERENCE ** 2
    admittance = -0.4e-6 + 2j * math.pi * 50e3 * 15e-12
    resistance, capacitance = model.fit_diode(DIFFERENCE, current, node, 50e3, admittance)
    assert resistance == pytest.approx(18e3, rel=0.005)
    assert capacitance == pytest.approx(15e-12, rel=1e-9)


def test_fit_diode_refuses_a_node_that_rises_with_its_current():
    current = pairs(DIFFERENCE)
    with pytest.raises(ValueError, match="rises with its current"):
        model.fit_diode(DIFFERENCE, current, 1.2 + 18e3 * current / 2, 50e3, 1j * 1e-6)


def test_fit_diode_refuses_a_current_that_is_not_capacitive():
    current = pairs(DIFFERENCE)
    with pytest.raises(ValueError, match="not capacitive"):
        model.fit_diode(DIFFERENCE, current, 1.2 - 18e3 * current / 2, 50e3, 1e-6 - 1j * 1e-6)


def test_tail_slope():
    step = 1e-6
    expected = (tails(CARD["level"] + step) - tails(CARD["level"] - step)) / (2 * step)
    slope = model.tail_slope(CARD["kcm"], CARD["vcm_low"], CARD["edge_cm"], CARD["level"])
    assert slope == pytest.approx(expected, rel=1e-6)


def carried_node(kdiode, weight=3, resistance=18e3):
    carried = weight * CARD["itail"] * tails(COMMON) * (1 + kdiode * (COMMON - CARD["level"])) / 2
    return 1.3 - resistance * carried


@pytest.mark.parametrize("kdiode", [0, 0.3, -0.05])
def test_fit_carried(kdiode):
    slope = model.tail_slope(CARD["kcm"], CARD["vcm_low"], CARD["edge_cm"], CARD["level"])
    fitted = model.fit_carried(COMMON, carried_node(kdiode), CARD["level"], 18e3, 3,
                               CARD["itail"], slope)
    assert fitted == pytest.approx(kdiode, abs=2e-3)


def test_fit_carried_refuses_a_current_that_falls_with_common_mode():
    with pytest.raises(ValueError, match="falls as the common mode rises"):
        model.fit_carried(COMMON, 2.6 - carried_node(0), CARD["level"], 18e3, 3, CARD["itail"], 0.1)


def check_static(fitted):
    assert fitted["i0"] == pytest.approx(CARD["i0"], rel=0.01)
    assert fitted["gout"] == pytest.approx(CARD["gout"], rel=0.01)
    assert fitted["gcurve"] == pytest.approx(CARD["gcurve"], rel=0.05)
    assert fitted["vlow"] == pytest.approx(CARD["vlow"], abs=10e-3)
    assert fitted["vhigh"] == pytest.approx(CARD["vhigh"], abs=10e-3)
    assert fitted["edge_low"] == pytest.approx(CARD["edge_low"], rel=0.02)
    assert fitted["edge_high"] == pytest.approx(CARD["edge_high"], rel=0.02)


def test_fit_level():
    fitted = model.fit_level(LEVELS, static(LEVELS), CARD["level"], CARD["itail"])
    assert sorted(fitted) == sorted(STATIC)
    check_static(fitted)


@pytest.mark.parametrize("end", ["low", "high"])
def test_fit_level_refuses_a_sweep_short_of_an_edge(end):
    short = LEVELS[LEVELS > 0.6] if end == "low" else LEVELS[LEVELS < 1.4]
    with pytest.raises(ValueError, match="edge is not inside"):
        model.fit_level(short, static(short), CARD["level"], CARD["itail"])


def test_fit_ac():
    capacitance, pole, misfit = model.fit_ac(FREQUENCY, opened(FREQUENCY), CARD["n"], CARD["gm"],
                                             CARD["gout"])
    assert capacitance == pytest.approx(CARD["c"], rel=0.005)
    assert pole == pytest.approx(CARD["pole"], rel=0.005)
    assert misfit < 1e-6


def test_fit_ac_leaves_the_diodes_share_to_it():
    follow = 15e-12 * 20e3 * CARD["n"] * CARD["itail"] * 0.5 / 4
    gain = opened(FREQUENCY, follow=follow)
    capacitance, pole, misfit = model.fit_ac(FREQUENCY, gain, CARD["n"], CARD["gm"], CARD["gout"],
                                             follow)
    assert capacitance == pytest.approx(CARD["c"], rel=0.005)
    assert pole == pytest.approx(CARD["pole"], rel=0.005)
    assert misfit < 1e-6

    # without it the pole takes the diode's share up
    _, taken, _ = model.fit_ac(FREQUENCY, gain, CARD["n"], CARD["gm"], CARD["gout"])
    assert taken < 0.9 * CARD["pole"]


def test_fit_ac_refuses_a_response_that_stays_above_unity():
    frequency = FREQUENCY[FREQUENCY < 100e3]
    with pytest.raises(ValueError, match="never falls through unity"):
        model.fit_ac(frequency, opened(frequency), CARD["n"], CARD["gm"], CARD["gout"])


def test_fit_ac_refuses_a_response_that_stays_below_unity():
    with pytest.raises(ValueError, match="never falls through unity"):
        model.fit_ac(FREQUENCY, opened(FREQUENCY, gm=CARD["gout"] / 10), CARD["n"], CARD["gm"],
                     CARD["gout"])


def declared_parameters():
    text = (ROOT / "model" / "aaf_integrator.va").read_text()
    return re.findall(r"^\s*parameter\s+real\s+(\w+)\s*=", text, re.MULTILINE)


def test_card_names_every_parameter_once():
    card = model.Fit(**CARD).card("integrator1")
    words = card.split()
    assert words[:3] == [".model", "integrator1", "aaf_integrator"]
    values = dict(word.split("=") for word in words[3:])
    assert len(values) == len(words) - 3
    assert sorted(values) == sorted(declared_parameters())
    assert sorted(values) == sorted(field.name for field in fields(model.Fit))
    for name, value in values.items():
        assert float(value) == pytest.approx(CARD[name], rel=1e-6)


@pytest.mark.parametrize("command", [["aaf.model"], ["aaf.records", "linearity"], ["aaf.trim"]])
def test_command_needs_its_corner(tmp_path, command):
    result = subprocess.run([sys.executable, "-m", *command], cwd=ROOT, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)},
                            timeout=60)
    assert result.returncode == 2
    assert "SIGNOFF_HEADER" in result.stderr


def test_netlist_kind(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* aaf_int1, extracted by Magic\n.subckt aaf_int1 a b\n.ends aaf_int1\n"
                         + (ROOT / "ip" / "aaf_int2.spice").read_text())
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("".join((ROOT / "ip" / f"{cell}.spice").read_text()
                                 for cell in ["aaf_int1", "aaf_int2", "aaf_wires"]))
    assert model.netlist_kind(extracted) == "the extracted integrator 1 and schematic integrators 2 and 3"
    assert model.netlist_kind(schematic) == "the schematic integrators"
    drawn = tmp_path / "drawn.spice"
    drawn.write_text("".join(f"* aaf_int{number}, extracted by Magic\n.subckt aaf_int{number} a b\n.ends\n"
                             for number in (1, 2, 3)))
    assert model.netlist_kind(drawn) == "the extracted integrators 1, 2 and 3"


def simulate_model(case, folder):
    osdi = folder / "aaf_integrator.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "aaf_integrator.va"), "-o", str(osdi)],
                   check=True, capture_output=True, timeout=120)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(bench, "OSDI", osdi)
        place, _ = bench.run("run", (CASES / case).read_text(), folder, osdi=True)
    return place


@pytest.fixture(scope="module")
def integrator_folder(tmp_path_factory):
    return simulate_model("integrator.sp", tmp_path_factory.mktemp("integrator"))


def opened_gain(folder):
    plot = raw.read_plot(folder / "integrator_ac.raw", "ac")
    return plot["frequency"].real, plot["v(opened)"] / plot["v(input)"]


def opened_gout():
    """The output conductance where the opened integrator's static current is zero."""
    gout, gcurve, i0 = CARD["gout"], CARD["gcurve"], CARD["i0"]
    swing = (math.sqrt(gout ** 2 + 4 * gcurve * i0) - gout) / (2 * gcurve)
    return gout + 2 * gcurve * swing


def test_model_held_current(integrator_folder):
    difference, current = model.dc_sweep(integrator_folder, "integrator_difference.raw")
    assert difference == pytest.approx(DIFFERENCE)

    # ngspice's reltol of 1e-3 leaves some 10 pA where the current crosses zero
    np.testing.assert_allclose(current, pairs(difference) + CARD["i0"], rtol=1e-3, atol=1e-11)


def test_model_second_input(integrator_folder):
    plot = raw.read_plot(integrator_folder / "integrator_difference.raw", "dc")
    expected = pairs(plot["v(v-sweep)"].real, n=1) + CARD["i0"]
    np.testing.assert_allclose(plot["i(vsecond)"].real, expected, rtol=1e-3, atol=1e-11)


def test_model_tails(integrator_folder):
    common, high = model.dc_sweep(integrator_folder, "integrator_common_high.raw")
    expected = CARD["n"] * CARD["itail"] * tails(common) * np.tanh(CARD["gm"] * 5e-3 / CARD["itail"])
    np.testing.assert_allclose(high - CARD["i0"], expected, rtol=1e-3, atol=1e-11)


def test_model_output_range(integrator_folder):
    levels, current = model.dc_sweep(integrator_folder, "integrator_level.raw")
    np.testing.assert_allclose(current, static(levels), rtol=1e-3, atol=1e-11)


def test_model_opened_unity(integrator_folder):
    frequency, gain = opened_gain(integrator_folder)
    falls = np.flatnonzero((np.abs(gain[:-1]) >= 1) & (np.abs(gain[1:]) < 1))
    assert falls.size == 1
    unity, angle = phase.unity_crossing(frequency, gain, falls[0])
    nominal = CARD["n"] * CARD["gm"] / (2 * np.pi * CARD["c"])
    assert unity == pytest.approx(nominal, rel=0.005)
    expected = np.angle(opened(np.array([unity]), gout=opened_gout())[0], deg=True)
    assert angle == pytest.approx(expected, abs=0.1)


@pytest.fixture(scope="module")
def diode_folder(tmp_path_factory):
    return simulate_model("diode.sp", tmp_path_factory.mktemp("diode"))


def test_model_without_a_second_pair(diode_folder):
    plot = raw.read_plot(diode_folder / "diode_op.raw")
    assert plot["i(vfirst)"].real[0] == pytest.approx(CARD["i0"], rel=1e-3)
    assert plot["i(vfull)"].real[0] == pytest.approx(CARD["i0"], rel=1e-3)


@pytest.mark.parametrize("source, weight, kdiode",
                         [("i(vfull)", 3, 0), ("i(vfirst)", 2, 0), ("i(vcarried)", 3, 0.3)])
def test_model_diode(diode_folder, source, weight, kdiode):
    plot = raw.read_plot(diode_folder / "diode_ac.raw", "ac")
    omega = 2 * np.pi * plot["frequency"].real[0]

    def carried(common):
        return tails(common) * (1 + kdiode * (common - CARD["level"]))

    change = (carried(0.45 + 1e-6) - carried(0.45 - 1e-6)) / 2e-6
    expected = -1j * omega * 15e-12 * 20e3 * weight * CARD["itail"] * change / 2
    assert plot[source][0] == pytest.approx(expected, rel=1e-3)


def test_fits_read_the_model_back(integrator_folder):
    n, level = CARD["n"], CARD["level"]
    difference, current = model.dc_sweep(integrator_folder, "integrator_difference.raw")
    gm, tail = model.fit_tanh(difference, current, n)
    assert gm == pytest.approx(CARD["gm"], rel=0.005)
    assert tail == pytest.approx(CARD["itail"], rel=0.005)

    common, high = model.dc_sweep(integrator_folder, "integrator_common_high.raw")
    _, low = model.dc_sweep(integrator_folder, "integrator_common_low.raw")
    kcm, vcm_low, edge = model.fit_common(common, high, low, level, n, gm)
    assert kcm == pytest.approx(CARD["kcm"], rel=0.02)
    assert vcm_low == pytest.approx(CARD["vcm_low"], rel=0.02)
    assert edge == pytest.approx(CARD["edge_cm"], rel=0.02)

    levels, current = model.dc_sweep(integrator_folder, "integrator_level.raw")
    check_static(model.fit_level(levels, current, level, tail))

    capacitance, pole, _ = model.fit_ac(*opened_gain(integrator_folder), n, gm, opened_gout())
    assert capacitance == pytest.approx(CARD["c"], rel=0.005)
    assert pole == pytest.approx(CARD["pole"], rel=0.005)
