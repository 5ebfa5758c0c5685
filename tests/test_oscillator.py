import numpy as np
import pytest
from scipy import signal

from aaf import oscillator, osc_periods
from test_post import post, figures_of
from writer import write_raw

LOW, HIGH, VDD = 0.85, 1.35, 1.8
RUN = 20e-6


def ramp_run(slope=50e3, rise_delay=150e-9, fall_delay=100e-9, droop=0.0, stop=280e-6,
             step=2e-9, current=4.6e-6, off=2e-9, stuck=False):
    """A ramp between the thresholds that reverses a delay after crossing one, and its square wave.

    The slope falls linearly with the distance from the ramp's starting threshold, by droop
    over the whole span; osc is high while the ramp falls.
    """
    time = np.arange(0, stop, step)
    ramp = np.empty_like(time)
    osc = np.zeros_like(time)
    level, falling, flip_at = (LOW + HIGH) / 2, False, None
    span = HIGH - LOW
    for index, moment in enumerate(time):
        if moment > RUN and not stuck:
            travelled = (HIGH - level if falling else level - LOW) / span
            rate = slope * (1 - droop * travelled)
            level += (-rate if falling else rate) * step
            crossed = level <= LOW if falling else level >= HIGH
            if crossed and flip_at is None:
                flip_at = moment + (fall_delay if falling else rise_delay)
            if flip_at is not None and moment >= flip_at:
                falling, flip_at = not falling, None
        ramp[index] = level
        osc[index] = VDD if falling else 0.0
    running = time > RUN
    return {"time": time, "v(osc)": osc, "v(xosc.out)": ramp,
            "v(xosc.high)": np.where(running, HIGH, 0.0),
            "v(xosc.low)": np.where(running, LOW, 0.0),
            "i(vosc)": -np.where(running, current, off),
            "v(run)": np.where(running, VDD, 0.0)}


def chebyshev_sweep(edge):
    numerator, denominator = signal.cheby1(3, 0.5, 2 * np.pi * edge, analog=True)
    frequency = np.logspace(2, np.log10(20e6), 400)
    gain = signal.freqs(numerator, denominator, 2 * np.pi * frequency)[1]
    return {"frequency": frequency + 0j, "v(out)": gain, "v(src)": np.ones_like(gain)}


def oscillator_case(folder, mid=None, top=None):
    write_raw(folder / "tune_osc.raw", "Transient Analysis", mid or ramp_run())
    write_raw(folder / "tune_osc_ac.raw", "AC Analysis", chebyshev_sweep(250e3))
    write_raw(folder / "tune_osc_63.raw", "Transient Analysis",
              top or ramp_run(slope=80e3, rise_delay=60e-9, fall_delay=40e-9, stop=160e-6,
                              current=8.2e-6))
    write_raw(folder / "tune_osc_63_ac.raw", "AC Analysis", chebyshev_sweep(400e3))


def test_tune_osc(tmp_path):
    oscillator_case(tmp_path)
    figures = figures_of("tune_osc", tmp_path)

    # each half period is the span over the slope plus both delays
    period = 2 * (0.5 / 50e3 + 250e-9)
    assert figures["period_us"] == pytest.approx(period * 1e6, rel=5e-4)
    assert figures["edge_khz"] == pytest.approx(250, rel=0.005)
    assert figures["ratio"] == pytest.approx(period * 250e3, rel=0.005)
    assert figures["swing_mv"] == pytest.approx(500 + 50e3 * 250e-9 * 1e3, abs=0.5)
    assert figures["droop_pct"] == pytest.approx(0, abs=0.05)
    assert figures["delay_rise_ns"] == pytest.approx(150, abs=3)
    assert figures["delay_fall_ns"] == pytest.approx(100, abs=3)
    assert figures["delay_ns"] == pytest.approx(125, abs=3)
    assert figures["idd_run_32_ua"] == pytest.approx(4.6, rel=1e-6)
    assert figures["idd_off_na"] == pytest.approx(2, rel=1e-6)

    fast = 2 * (0.5 / 80e3 + 100e-9)
    assert figures["period_63_us"] == pytest.approx(fast * 1e6, rel=1e-3)
    assert figures["ratio_63"] == pytest.approx(fast * 400e3, rel=0.005)
    assert figures["delay_63_ns"] == pytest.approx(50, abs=3)
    assert figures["idd_run_ua"] == pytest.approx(8.2, rel=1e-6)


def test_droop(tmp_path):
    oscillator_case(tmp_path, mid=ramp_run(droop=0.1))
    figures = figures_of("tune_osc", tmp_path)

    # times over the first and last fifths, each a tenth inside the thresholds
    def crossing_time(start, stop):
        return np.log((1 - 0.1 * start) / (1 - 0.1 * stop))
    known = 1 - crossing_time(0.1, 0.3) / crossing_time(0.7, 0.9)
    assert figures["droop_pct"] == pytest.approx(100 * known, rel=0.01)
    assert 5 < figures["droop_pct"] < 7


def test_stuck_oscillator(tmp_path):
    oscillator_case(tmp_path, mid=ramp_run(stuck=True))
    code, figures, error = post("tune_osc", tmp_path)
    assert code != 0 and not figures and "does not swing" in error


def test_too_few_periods(tmp_path):
    oscillator_case(tmp_path, mid=ramp_run(stop=100e-6))
    code, figures, error = post("tune_osc", tmp_path)
    assert code != 0 and not figures and "rises" in error


def test_missing_code_63(tmp_path):
    oscillator_case(tmp_path)
    (tmp_path / "tune_osc_63.raw").unlink()
    code, figures, error = post("tune_osc", tmp_path)
    assert code != 0 and not figures and "tune_osc_63.raw" in error


def test_cut_transient(tmp_path):
    oscillator_case(tmp_path)
    path = tmp_path / "tune_osc.raw"
    path.write_bytes(path.read_bytes()[:-4000])
    code, figures, error = post("tune_osc", tmp_path)
    assert code != 0 and not figures


def test_settling_counts_periods_after_the_step():
    before = [20e-6] * 5
    after = [15e-6 + 5e-6 * 0.3 ** k for k in range(12)]
    rises = np.concatenate(([0.0], np.cumsum(before + after)))
    step = rises[5] + 1e-6
    periods, settled = oscillator.settling(rises, step)
    assert periods == 5
    assert settled == pytest.approx(15e-6, rel=1e-4)


def test_settling_unsettled():
    rises = np.cumsum([20e-6] * 4 + [15e-6 + 5e-6 * 0.9 ** k for k in range(8)])
    with pytest.raises(ValueError, match="still move"):
        oscillator.settling(rises, rises[3] + 1e-6)


def test_period_table():
    periods = {code: 28e-6 - code * 0.25e-6 for code in range(64)}
    lines = osc_periods.table(periods).splitlines()
    assert lines[0].startswith("# generated by make osc-periods")
    rows = [line.split() for line in lines if not line.startswith("#")]
    assert len(rows) == 64
    assert rows[0] == ["0", "28000"] and rows[63] == ["63", "12250"]
    assert all(int(code) == index for index, (code, _) in enumerate(rows))


def test_period_table_missing_code():
    periods = {code: 20e-6 for code in range(64) if code != 17}
    with pytest.raises(ValueError, match="63 codes"):
        osc_periods.table(periods)


def test_sweep_takes_every_code_and_the_edge_nearest_the_target(tmp_path, monkeypatch):
    # edge 200 kHz + 2 kHz a code, period 5 / edge: 250 kHz at code 25
    monkeypatch.setattr(osc_periods, "measure",
                        lambda code, folder, header, netlist: (5 / (200e3 + 2e3 * code), 200e3 + 2e3 * code))
    with open(tmp_path / "log", "w") as log:
        found = dict(osc_periods.sweep(tmp_path, "header", "netlist", log))
    assert found["nearest_code"] == 25
    assert found["edge_khz"] == pytest.approx(250)
    assert found["period_us"] == pytest.approx(20)
    assert found["ratio_least"] == pytest.approx(5) and found["ratio_most"] == pytest.approx(5)
    rows = [line.split() for line in (tmp_path / "osc_periods.txt").read_text().splitlines()
            if not line.startswith("#")]
    assert [int(code) for code, _ in rows] == list(range(64))
    assert (tmp_path / "log").read_text().count("\n") == 64


def test_sweep_refuses_a_period_that_does_not_fall(tmp_path, monkeypatch):
    monkeypatch.setattr(osc_periods, "measure",
                        lambda code, folder, header, netlist: (20e-6 - 0.1e-6 * code + (0.3e-6 if code == 40 else 0),
                                                               250e3))
    with open(tmp_path / "log", "w") as log, pytest.raises(ValueError, match="from code 39 to 40"):
        osc_periods.sweep(tmp_path, "header", "netlist", log)
