import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from aaf import bench, tune
from conftest import CASES, ROOT


def test_target_at_both_ends_of_the_clock_range():
    # 8 periods of 4 us times the ratio, in clock cycles
    assert tune.target(8, ratio=4.433) == 1135
    assert tune.target(50, ratio=5.0) == 8000


def test_target_follows_the_ratio(monkeypatch):
    monkeypatch.setattr(tune, "RATIO", 2.5)
    assert tune.target(8) == 640


@pytest.mark.parametrize("clock_mhz, ratio", [(0, 5.0), (-8, 5.0), (8, 0), (8, -5.0), (math.nan, 5.0)])
def test_target_refuses_a_clock_or_ratio_that_is_not_positive(clock_mhz, ratio):
    with pytest.raises(ValueError):
        tune.target(clock_mhz, ratio=ratio)


def test_compiled_names_the_clock():
    assert tune.compiled(8).name == "aaf_control_8mhz.vvp"
    assert tune.compiled(50).name == "aaf_control_50mhz.vvp"


LOG = """Transient timepoints = 27054
Accepted timepoints = 22338
Rejected timepoints = 4707
Transient analysis time = 53.3585
"""


def test_usage_reads_timepoints_and_cpu_time():
    assert tune.usage(LOG) == {"timepoints": 27054, "cpu_s": pytest.approx(53.3585)}


@pytest.mark.parametrize("log, message", [
    ("", "timepoints 0 times"),
    (LOG.replace("Transient analysis time", "Total analysis time"), "cpu_s 0 times"),
    (LOG + LOG, "2 times"),
    (LOG.replace("53.3585", "nan"), "cpu_s = nan"),
    (LOG.replace("27054", "0"), "timepoints = 0"),
])
def test_usage_refuses_a_missing_or_garbled_line(log, message):
    with pytest.raises(ValueError, match=message):
        tune.usage(log)


def test_usage_refuses_an_unreadable_number():
    with pytest.raises(ValueError):
        tune.usage(LOG.replace("53.3585", "53.3.585"))


@pytest.fixture
def ratio(monkeypatch):
    monkeypatch.setattr(tune, "RATIO", 4.433)


def reversal(logic_s, analog_s):
    return f"Error: time reversal ({logic_s}->{analog_s}) in Icarus Shim VPI!\n"


def test_reversals_count_and_take_the_largest(ratio):
    log = "x\n" + reversal("0.0002090625", "0.0002090321587") + reversal("0.0003799375", "0.0003799367095")
    found = tune.reversals(log)
    assert found["reversals"] == 2
    assert found["reversal_ns"] == pytest.approx(30.3413, abs=1e-3)


def test_no_reversal(ratio):
    assert tune.reversals(LOG) == {"reversals": 0, "reversal_ns": 0.0}


def test_reversal_over_the_budget(ratio):
    # 0.1% of 8 periods of 4 us times 4.433 is 141.9 ns
    assert tune.reversals(reversal("0.001", "0.0009998582"))["reversal_ns"] == pytest.approx(141.8, abs=0.1)
    with pytest.raises(RuntimeError, match="142.0 ns ahead"):
        tune.reversals(reversal("0.001", "0.000999858"))


@pytest.mark.parametrize("logic_s, analog_s", [("0.0002", "0.0003"), ("0.0002", "0.0002"), ("0.0002", "nan"),
                                               ("2e-4.1", "1e-4")])
def test_reversal_refuses_a_garbled_line(ratio, logic_s, analog_s):
    with pytest.raises(ValueError):
        tune.reversals(reversal(logic_s, analog_s))


def stretches(*parts, vdd=1.8, period_us=10.0):
    """A made-up tuning transient: (code, run, microseconds, oscillator current in uA) a stretch."""
    time, code, running, current = [], [], [], []
    start = 0.0
    for part_code, part_run, length_us, current_ua in parts:
        for fraction in np.linspace(0, 1, max(2, int(length_us * 40)))[:-1]:
            time.append(start + fraction * length_us * 1e-6)
            code.append(part_code)
            running.append(part_run)
            current.append(current_ua * 1e-6 * (1 + 0.2 * math.sin(2 * math.pi * 5 * fraction)))
        start += length_us * 1e-6
    time.append(start)
    code.append(code[-1])
    running.append(running[-1])
    current.append(current[-1])

    # osc high for the first half of each period, from a quarter period on
    osc = [vdd * (((moment * 1e6 - period_us / 4) % period_us) < period_us / 2) for moment in time]
    plot = {"time": np.array(time, complex), "v(vdd)": np.full(len(time), vdd, complex),
            "v(osc)": np.array(osc, complex), "v(run)": np.array(running, float) * vdd + 0j,
            "i(vosc)": np.array(current, complex)}
    for bit in range(6):
        plot[f"v(trim{bit})"] = np.array([vdd * ((value >> bit) & 1) for value in code], complex)
    return plot


@pytest.mark.parametrize("order", [1, -1])
def test_counts_take_each_stretch_at_one_code_with_run_high(order):
    parts = [(32, 1, 120, 4.0), (16, 1, 120, 3.0), (24, 1, 0.5, 9.0), (48, 1, 120, 6.0)][::order]
    found = {code: (current, period)
             for code, current, period in tune.counts(stretches((0, 0, 50, 0.001), *parts, (24, 0, 80, 0.001)))}
    assert found.keys() == {32, 16, 48}
    assert found[32][0] == pytest.approx(4e-6, rel=0.02)
    assert found[16][0] == pytest.approx(3e-6, rel=0.02)
    assert found[48][0] == pytest.approx(6e-6, rel=0.02)
    assert all(period == pytest.approx(10e-6, rel=1e-3) for _, period in found.values())


@pytest.mark.parametrize("period_us", [7.0, 13.0])
def test_counts_read_the_code_and_period_at_a_low_supply(period_us):
    found = tune.counts(stretches((63, 1, 120, 8.0), (1, 1, 120, 2.0), vdd=1.62, period_us=period_us))
    assert [code for code, _, _ in found] == [63, 1]
    assert [period for _, _, period in found] == pytest.approx([period_us * 1e-6] * 2, rel=1e-3)


def test_counts_refuse_a_run_that_never_counts():
    with pytest.raises(ValueError, match="never high"):
        tune.counts(stretches((32, 0, 500, 4.0), (40, 1, 10, 4.0)))


def test_counts_refuse_a_count_without_periods():
    plot = stretches((32, 1, 120, 4.0), (48, 1, 120, 5.0))
    plot["v(osc)"][plot["time"].real > 110e-6] = 0
    with pytest.raises(ValueError, match="osc rises 0 times in the count at code 48"):
        tune.counts(plot)


PRINTED = {"clock_mhz": 8.0, "target": 1135.0, "code": 37.0, "done": 1.0, "fail": 0.0,
           "tuning_time_us": 1212.6, "tune_idd_ua": 36.5, "osc_idd_ua": 4.7}


def test_outcome_of_a_run_that_ended_in_done(ratio):
    assert tune.outcome(PRINTED, 8) == {"code": 37, "tuning_time_us": 1212.6, "tune_idd_ua": 36.5,
                                        "osc_idd_ua": 4.7}


@pytest.mark.parametrize("changed, message", [
    ({"fail": 1.0, "done": 0.0}, "ended with fail"),
    ({"fail": 1.0}, "ended with fail"),
    ({"done": 0.0}, "done never came"),
    ({"target": 1134.0}, "target 1134, not 1135"),
    ({"clock_mhz": 50.0}, "50 MHz, not 8 MHz"),
    ({"code": 64.0}, "code 64"),
    ({"code": -1.0}, "code -1"),
    ({"code": 36.5}, "code 36.5"),
    ({"tune_idd_ua": -36.5}, "tune_idd_ua = -36.5"),
    ({"tuning_time_us": 0.0}, "tuning_time_us = 0"),
    ({"osc_idd_ua": math.nan}, "nan"),
])
def test_outcome_refuses(ratio, changed, message):
    with pytest.raises(RuntimeError, match=message):
        tune.outcome({**PRINTED, **changed}, 8)


@pytest.mark.parametrize("name", sorted(PRINTED))
def test_outcome_refuses_a_figure_not_printed(ratio, name):
    printed = dict(PRINTED)
    del printed[name]
    with pytest.raises(RuntimeError, match=f"printed no {name}"):
        tune.outcome(printed, 8)


@pytest.fixture
def made_up(tmp_path, monkeypatch):
    """The tuning deck on made-up cells and oscillator, with the logic compiled for a target of 1000."""
    (tmp_path / "benches").mkdir()
    (tmp_path / "ip").mkdir()
    shutil.copy(ROOT / "benches" / "tune.sp", tmp_path / "benches")
    shutil.copy(ROOT / "ip" / "aaf_wires.spice", tmp_path / "ip")
    shutil.copy(CASES / "tune_osc.spice", tmp_path / "ip" / "aaf_tune_osc.spice")
    monkeypatch.setattr(bench, "BENCHES", tmp_path / "benches")

    # 1000 cycles of 8 MHz over 8 periods is 15.625 us, 4 us times 3.90625
    monkeypatch.setattr(tune, "RATIO", 3.90625)
    # an upper-case letter in the path, which ngspice would lowercase in the deck
    monkeypatch.setattr(tune, "LOGIC", tmp_path / "Logic")
    (tmp_path / "Logic").mkdir()
    subprocess.run(["iverilog", "-g2012", "-s", "aaf_control_cosim", "-P", "aaf_control_cosim.CLOCK_MHZ=8",
                    "-P", "aaf_control_cosim.TARGET=1000", "-o", str(tune.compiled(8)),
                    *[str(path) for path in sorted((ROOT / "logic").glob("*.sv")) if not path.stem.endswith("_tb")]], check=True, timeout=60)

    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.param vcm=1.0\n.temp 27\n")
    return tmp_path, header, CASES / "tune_cells.spice"


def test_tuning_lands_on_the_nearest_code(made_up):
    # 40960 / (code + 1) cycles: 1024 at code 39, 999 at code 40, 975 at code 41
    tuned = tune.tune(*made_up, 8)
    assert tuned["code"] == 40

    # six counts of 10 periods at codes 32, 48, 40, 36, 38 and 39: 978 us
    assert 900 < tuned["tuning_time_us"] < 1100

    # the made-up bias's 10 uA and the oscillator's 5 uA while run is high
    assert tuned["tune_idd_ua"] == pytest.approx(15, abs=0.2)
    assert tuned["osc_idd_ua"] == pytest.approx(5, abs=0.1)
    assert tuned["osc_peak_ua"] == pytest.approx(5, abs=0.1)
    assert tuned["counts"] >= 6

    # 640 us / (code + 1) at each counted code
    assert tuned["periods"].keys() >= {32, 48, 40, 36, 38, 39}
    for code, period in tuned["periods"].items():
        assert period == pytest.approx(640e-6 / (code + 1), rel=5e-3)
    assert tuned["timepoints"] > 0 and tuned["cpu_s"] > 0
    assert tuned["stopped"] == 0


def test_tuning_fails_on_a_stuck_oscillator(made_up):
    folder = made_up[0]
    stuck = re.sub(r"^bosc .*$", "bosc osc vss v = 0", (CASES / "tune_osc.spice").read_text(),
                   flags=re.MULTILINE)
    (folder / "ip" / "aaf_tune_osc.spice").write_text(stuck)
    with pytest.raises(RuntimeError, match="ended with fail|done never came"):
        tune.tune(*made_up, 8)


def test_tuning_refuses_logic_built_for_another_target(made_up, monkeypatch):
    monkeypatch.setattr(tune, "RATIO", 4.0)
    with pytest.raises(RuntimeError, match="target 1000, not 1024"):
        tune.tune(*made_up, 8)


def test_tuning_needs_the_logic_built(made_up):
    with pytest.raises(RuntimeError, match="make cosim"):
        tune.tune(*made_up, 50)


def test_main_without_a_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert tune.main([]) == 2
    assert "is not set" in capsys.readouterr().err


def test_main_prints_the_target(monkeypatch, capsys):
    monkeypatch.setattr(tune, "RATIO", 5.0)
    assert tune.main(["--clock-mhz", "50", "--target"]) == 0
    assert capsys.readouterr().out == "8000\n"


def test_main_prints_no_figure_when_the_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))

    def failed(folder, header, netlist, clock_mhz):
        raise RuntimeError("the logic ended with fail")

    monkeypatch.setattr(tune, "tune", failed)
    assert tune.main([]) == 1
    output = capsys.readouterr()
    assert "ended with fail" in output.err
    assert not re.search(r"^\w+ = ", output.out, re.MULTILINE)


# at code 20, which was never counted, the ratio comes from code 19, the lower of the two nearest
@pytest.mark.parametrize("code, edge_khz, error_pct, ratio_code, ratio", [(37, 274, 9.6, 37, 4.932),
                                                                         (20, 240, 4.0, 19, 4.998)])
def test_main_prints_the_tuned_point_and_the_trim_code(tmp_path, monkeypatch, capsys, code, edge_khz,
                                                       error_pct, ratio_code, ratio):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(tune, "RATIO", 4.433)
    tuned = {"code": code, "tuning_time_us": 1212.6, "tune_idd_ua": 36.5, "osc_idd_ua": 4.7,
             "timepoints": 27054, "cpu_s": 53.4, "reversals": 16, "reversal_ns": 30.3, "counts": 7,
             "osc_peak_ua": 5.9, "osc_peak_code": 48, "stopped": 1,
             "periods": {32: 16e-6, 48: 14e-6, 37: 18e-6, 21: 20e-6, 19: 21e-6}}
    monkeypatch.setattr(tune, "tune", lambda folder, header, netlist, clock_mhz: tuned)

    # 200 kHz at code 0, 2 kHz a code: 250 kHz at code 25
    monkeypatch.setattr(tune, "response", lambda code, folder, header, netlist:
                        {"edge_khz": 200 + 2 * code, "tail_margin_mv": 150})
    monkeypatch.setattr(tune, "supply", lambda code, folder, header, netlist: 20 + 0.25 * code)
    assert tune.main([]) == 0
    figures = {match[1]: float(match[2])
               for match in re.finditer(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE)}
    assert figures == pytest.approx({
        "clock_mhz": 8, "target": 1135, "code": code, "tuning_time_us": 1212.6, "edge_khz": edge_khz,
        "error_pct": error_pct, "idd_ua": 20 + 0.25 * code, "tune_idd_ua": 36.5, "osc_idd_ua": 4.7,
        "osc_peak_ua": 5.9, "osc_peak_code": 48, "ratio_code": ratio_code, "ratio": ratio,
        "timepoints": 27054, "cpu_s": 53.4, "reversals": 16, "reversal_ns": 30.3, "stopped_runs": 1,
        "trim_code": 25,
    })


def test_run_tolerates_only_the_lines_it_is_told(tmp_path):
    text = ("reversal\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
            # quoted, or ngspice takes > as a redirection
            'echo Error: time reversal "(0.0002090625->0.0002090321587)" in Icarus Shim VPI!\n'
            ".endc\n.end\n")
    with pytest.raises(RuntimeError, match="time reversal"):
        bench.run("strict", text, tmp_path)
    bench.run("tolerant", text, tmp_path, tolerated=tune.REVERSAL)
    with pytest.raises(RuntimeError, match="Error: singular matrix"):
        bench.run("other", text.replace("op\n", "op\necho Error: singular matrix\n"), tmp_path,
                  tolerated=tune.REVERSAL)


@pytest.fixture
def hanging(tmp_path, monkeypatch):
    """A stand-in for ngspice that sleeps without CPU on its first start and prints a figure on the next."""
    script = tmp_path / "fake_ngspice.py"
    script.write_text(
        "import pathlib, time\n"
        "marker = pathlib.Path('started')\n"
        "if not marker.exists():\n"
        "    marker.write_text('1')\n"
        "    time.sleep(60)\n"
        "print('answer = 42')\n")
    monkeypatch.setattr(bench, "NGSPICE", [sys.executable, str(script)])
    monkeypatch.setattr(bench, "POLL_S", 0.2)
    monkeypatch.setattr(bench, "IDLE_POLLS", 3)
    return tmp_path


def test_run_starts_a_hung_run_again(hanging):
    place, printed = bench.run("hung", "unused\n", hanging, attempts=2)
    assert printed == {"answer": 42.0}
    assert (place / "stopped.txt").read_text() == "1\n"


def test_run_fails_when_every_attempt_hangs(hanging):
    with pytest.raises(RuntimeError, match="no CPU for 3 polls"):
        bench.run("hung", "unused\n", hanging, attempts=1)


def test_run_counts_no_stop_for_a_run_that_ends(hanging):
    (hanging / "ends").mkdir()
    (hanging / "ends" / "started").write_text("1")
    place, printed = bench.run("ends", "unused\n", hanging, attempts=1)
    assert printed == {"answer": 42.0}
    assert (place / "stopped.txt").read_text() == "0\n"
