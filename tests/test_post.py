import os
import re
import subprocess
import sys

import numpy as np
import pytest
from scipy import signal

from aaf import phase, raw
from conftest import ROOT
from writer import write_raw


def post(*arguments, environment=None):
    result = subprocess.run([sys.executable, "-m", "aaf.post", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True,
                            env=environment, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (-?[0-9.]+(e[-+][0-9]+)?)", line)
        assert match, line
        figures[match[1]] = float(match[2])
    return result.returncode, figures, result.stderr


def figures_of(*arguments):
    code, figures, error = post(*arguments)
    assert code == 0, error
    return figures


def chebyshev_gain(frequency):
    numerator, denominator = signal.cheby1(3, 0.5, 2 * np.pi * 250e3, analog=True)
    return abs(signal.freqs(numerator, denominator, [2 * np.pi * frequency])[1][0])


def test_ac(cheby_folder):
    figures = figures_of("ac", cheby_folder)
    assert list(figures) == ["edge_khz", "ripple_db", "dc_gain_db",
                             "atten_1mhz_db", "stop_atten_db"]
    known = -20 * np.log10(chebyshev_gain(1e6))
    assert figures["edge_khz"] == pytest.approx(250, rel=0.005)
    assert figures["ripple_db"] == pytest.approx(0.5, abs=0.02)
    assert figures["dc_gain_db"] == pytest.approx(0, abs=0.01)
    assert figures["atten_1mhz_db"] == pytest.approx(known, abs=0.05)
    assert figures["stop_atten_db"] == pytest.approx(known, abs=0.05)


def test_tran(cheby_folder):
    figures = figures_of("tran", cheby_folder)
    low = 20 * np.log10(chebyshev_gain(20e3))
    high = 20 * np.log10(chebyshev_gain(1e6))
    assert figures["gain_20k_db"] == pytest.approx(low, abs=0.05)
    assert figures["gain_1m_db"] == pytest.approx(high, abs=0.2)
    assert figures["reject_db"] == pytest.approx(low - high, abs=0.2)


def test_excess(excess_folder):
    figures = figures_of("excess", excess_folder)
    assert figures["phase_deg"] == pytest.approx(30, abs=0.05)
    assert figures["phase_abs_deg"] == pytest.approx(30, abs=0.05)
    assert figures["unity_khz"] == pytest.approx(
        np.sqrt(3) * 10e-6 / (2 * np.pi * 1e-12) / 1e3, rel=1e-3)


# the same 2g/(jwC + g) integrator as cases/excess.sp, g = 10 uS, C = 1 pF
@pytest.mark.parametrize("bench, output, source", [("excess2", "v(v2)", "v(v1)"),
                                                   ("excess3", "v(v3)", "v(v2)")])
def test_excess_of_later_integrators(tmp_path, bench, output, source):
    frequency = np.logspace(4, 9, 501)
    gain = 20e-6 / (2j * np.pi * frequency * 1e-12 + 10e-6)
    write_raw(tmp_path / f"{bench}.raw", "AC Analysis",
              {"frequency": frequency + 0j, output: gain, source: np.ones_like(gain)})
    figures = figures_of(bench, tmp_path)
    assert figures["phase_deg"] == pytest.approx(30, abs=0.05)
    assert figures["phase_abs_deg"] == pytest.approx(30, abs=0.05)
    assert figures["unity_khz"] == pytest.approx(
        np.sqrt(3) * 10e-6 / (2 * np.pi * 1e-12) / 1e3, rel=1e-3)


def analytic_loop(frequency, transconductance, amplifier_resistance,
                  amplifier_capacitance, series, load_resistance, load_capacitance):
    s = 2j * np.pi * frequency
    amplifier = amplifier_resistance / (1 + s * amplifier_resistance
                                        * amplifier_capacitance)
    load = load_resistance / (1 + s * load_resistance * load_capacitance)
    return transconductance * amplifier * load / (load + amplifier + series)


LOOPS = {1: (1e-3, 100e3, 10e-12, 10e3, 100e3, 1e-12),
         2: (1e-3, 500, 10e-12, 10e3, 100e3, 1e-12),
         3: (-1e-3, 1.2e3, 10e-12, 10, 1e6, 1e-12)}


@pytest.mark.parametrize("k", [1, 2, 3])
def test_double_injection_in_ngspice(loop_folder, k):
    voltage = raw.read_plot(loop_folder / f"loop{k}_v.raw", "ac")
    current = raw.read_plot(loop_folder / f"loop{k}_i.raw", "ac")
    frequency = voltage["frequency"]
    ratio = phase.return_ratio(voltage[f"v(x{k})"], voltage[f"v(cx{k})"],
                               current[f"i(vbreak{k})"])
    np.testing.assert_allclose(ratio, analytic_loop(frequency, *LOOPS[k]),
                               rtol=1e-6)


def test_loop(loop_folder):
    figures = figures_of("loop", loop_folder)
    assert sorted(figures) == sorted(["pm1_deg", "peak1_db", "cross1_khz",
                                      "pm2_deg", "peak2_db",
                                      "pm3_deg", "peak3_db", "cross3_khz"])
    frequency = raw.read_plot(loop_folder / "loop1_v.raw")["frequency"]
    for k in (1, 3):
        margin, peak, crossover = phase.phase_margin(
            frequency, analytic_loop(frequency, *LOOPS[k]))
        assert figures[f"pm{k}_deg"] == pytest.approx(margin, abs=0.01)
        assert figures[f"peak{k}_db"] == pytest.approx(peak, abs=0.01)
        assert figures[f"cross{k}_khz"] == pytest.approx(crossover / 1e3, rel=1e-4)
    assert figures["pm1_deg"] == pytest.approx(60.3, abs=0.5)
    assert figures["pm2_deg"] == 180
    assert figures["peak2_db"] == pytest.approx(20 * np.log10(0.5 * 100 / 110.5), abs=0.01)
    assert figures["pm3_deg"] == pytest.approx(33.5, abs=0.5)


def uneven_time(stop, step=10e-9):
    steps = np.random.default_rng(5).uniform(0.5, 1.5, int(stop / step)) * step
    time = np.concatenate(([0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def sine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def test_thd(tmp_path):
    time = uneven_time(300e-6)
    source = sine(time, 0.04, 50e3)
    output = sine(time, 0.036, 50e3, 0.1) + sine(time, 0.00036, 150e3)
    output[time < 100e-6] *= 3
    write_raw(tmp_path / "thd.raw", "Transient Analysis",
              {"time": time, "v(out)": output + 1.0, "v(src)": source})
    figures = figures_of("thd", tmp_path)
    assert figures["thd_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["out_amplitude_mv"] == pytest.approx(36, rel=1e-3)


def test_startup(tmp_path):
    time = uneven_time(200e-6)
    source = sine(time, 0.1, 20e3)
    output = 0.9 * np.where(time < 50e-6, 0, source) + 1.0
    current = 20e-6 + 3e-6 * np.sin(2 * np.pi * 40e3 * time)
    current[time < 50e-6] = 100e-6
    write_raw(tmp_path / "startup.raw", "Transient Analysis",
              {"time": time, "v(out)": output, "v(src)": source,
               "i(vdd)": -current})
    write_raw(tmp_path / "op.raw", "Operating Point", {"i(vdd)": [-21e-6]})
    figures = figures_of("startup", tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.9), abs=0.001)
    assert figures["idd_ua"] == pytest.approx(20, rel=1e-4)
    assert figures["idd_op_ua"] == pytest.approx(21)
    assert figures["idd_error_pct"] == pytest.approx(100 / 21, rel=1e-3)


def enable_case(tmp_path, second=502e-6):
    time = uneven_time(800e-6)
    enable = np.interp(time, [0, 200e-6, 200.5e-6, 500e-6, 500.5e-6, second, second + 0.5e-6, 1],
                       [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    source = sine(time, 0.1, 20e3)

    # the tone at a lower gain until one of its peaks, 237.5 us and 537.5 us, after each rise
    gain = np.where(time < 200e-6, 0, np.where(time < 237.5e-6, 0.5, 0.95))
    gain = np.where((time > 500e-6) & (time < 537.5e-6), 0.6, gain)
    output = 0.5 + gain * source

    current = np.where(enable > 0.9, 19e-6, np.where(time < 150e-6, 5e-9, 3e-9))
    current += np.where((time > 200e-6) & (time < 202e-6), 200e-6, 0)
    write_raw(tmp_path / "enable.raw", "Transient Analysis",
              {"time": time, "v(out)": output, "v(src)": source,
               "i(vdd)": -current, "v(en)": enable})
    write_raw(tmp_path / "op.raw", "Operating Point", {"i(vdd)": [-20e-6]})


def test_enable(tmp_path):
    enable_case(tmp_path)
    figures = figures_of("enable", tmp_path)
    assert list(figures) == ["idd_off_na", "idd_off_early_na", "out_off_mv", "idd_ua",
                             "idd_op_ua", "idd_error_pct", "gain_db", "wake_us",
                             "wake_after_pulse_us", "gain_after_pulse_db"]
    assert figures["idd_off_na"] == pytest.approx(3, rel=0.01)
    assert figures["idd_off_early_na"] == pytest.approx(5, rel=0.01)
    assert figures["out_off_mv"] == pytest.approx(500, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(19, rel=1e-4)
    assert figures["idd_op_ua"] == pytest.approx(20)
    assert figures["idd_error_pct"] == pytest.approx(5, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.95), abs=0.001)
    assert 35.75 <= figures["wake_us"] <= 37.25
    assert 33.75 <= figures["wake_after_pulse_us"] <= 35.25
    assert figures["gain_after_pulse_db"] == pytest.approx(20 * np.log10(0.95), abs=0.001)


def test_enable_without_its_pulse(tmp_path):
    enable_case(tmp_path, second=2)
    code, figures, error = post("enable", tmp_path)
    assert code != 0 and not figures and "once each" in error


SWEEP = 10 * 10 ** (np.arange(316) / 50)


def resonance(frequency, peak_db, centre, quality):
    s = 2j * np.pi * frequency / (2 * np.pi * centre)
    return 10 ** (peak_db / 20) * (s / quality) / (1 + s / quality + s * s)


def level_db(gain, frequency):
    return 20 * np.log10(abs(gain(np.array([frequency]))[0]))


def test_psrr_one_pole(tmp_path):
    def gain(frequency):
        return 0.03 / (1 + 1j * frequency / 50e3)
    supply = np.full(SWEEP.size, 0.5 + 0j)
    write_raw(tmp_path / "psrr.raw", "AC Analysis",
              {"frequency": SWEEP + 0j, "v(out)": supply * gain(SWEEP),
               "v(vdd)": supply})
    figures = figures_of("psrr", tmp_path)
    assert list(figures) == ["psrr_1k_db", "psrr_100k_db", "psrr_1m_db",
                             "psrr_peak_db", "psrr_peak_khz"]
    for name, frequency in [("psrr_1k_db", 1e3), ("psrr_100k_db", 100e3),
                            ("psrr_1m_db", 1e6)]:
        assert figures[name] == pytest.approx(level_db(gain, frequency), abs=0.001)
    assert figures["psrr_peak_db"] == pytest.approx(20 * np.log10(0.03), abs=0.001)
    assert figures["psrr_peak_khz"] == pytest.approx(0.01)


def test_psrr_resonance_between_points(tmp_path):
    def gain(frequency):
        return resonance(frequency, 4.7, 247e3, 1.5)
    write_raw(tmp_path / "psrr.raw", "AC Analysis",
              {"frequency": SWEEP + 0j, "v(out)": gain(SWEEP),
               "v(vdd)": np.ones(SWEEP.size, complex)})
    figures = figures_of("psrr", tmp_path)
    assert figures["psrr_1k_db"] == pytest.approx(level_db(gain, 1e3), abs=0.01)
    assert figures["psrr_100k_db"] == pytest.approx(level_db(gain, 100e3), abs=0.01)
    assert figures["psrr_1m_db"] == pytest.approx(level_db(gain, 1e6), abs=0.01)
    assert figures["psrr_peak_db"] == pytest.approx(4.7, abs=0.005)
    assert figures["psrr_peak_khz"] == pytest.approx(247, rel=0.002)


def test_psrr_sweep_short_of_1mhz(tmp_path):
    frequency = SWEEP[SWEEP < 900e3]
    write_raw(tmp_path / "psrr.raw", "AC Analysis",
              {"frequency": frequency + 0j,
               "v(out)": resonance(frequency, 4.7, 247e3, 1.5),
               "v(vdd)": np.ones(frequency.size, complex)})
    code, figures, error = post("psrr", tmp_path)
    assert code != 0 and not figures and "1e+06 Hz" in error


REFERENCE = 0.579


def sequence(start_level, tau=50e-9, drift=0.0, acquisitions=10, stop=11.61e-6, preset=None):
    """Acquisitions at 1.5 + k us for 250 ns, the last held to the end, each from start_level."""
    time = uneven_time(stop, step=0.5e-9)
    closes = 1.5e-6 + 1e-6 * np.arange(acquisitions)
    gate = np.zeros_like(time)
    sampled = np.full_like(time, start_level)
    output = REFERENCE + drift * (time - closes[0])
    output[time < 0.5e-6] = REFERENCE + drift * (0.5e-6 - closes[0])
    for index, close in enumerate(closes):
        opens = close + 250e-9 if index < acquisitions - 1 else stop + 1
        inside = (time >= close) & (time < opens)
        gate[inside] = 1.8
        settling = REFERENCE + (start_level - REFERENCE) * np.exp(-(time[inside] - close) / tau)
        sampled[inside] = settling
        output[inside] = settling
    level = np.full_like(time, start_level if preset is None else preset)
    return {"time": time, "v(out)": output, "v(sampled)": sampled, "v(sample_n)": gate,
            "v(preset)": level}


def output_sweep(resistance=12.5e3, capacitance=140e-15, top=1e9):
    frequency = 10 ** np.linspace(4, np.log10(top), 201)
    impedance = resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)
    return {"frequency": frequency + 0j, "v(out)": impedance}


def settle_case(folder, run=None, sweep=None):
    write_raw(folder / "settle.raw", "Transient Analysis", run or sequence(0.0))
    write_raw(folder / "settle_ac.raw", "AC Analysis", sweep or output_sweep())


def test_settle_from_zero(tmp_path):
    settle_case(tmp_path)
    figures = figures_of("settle", tmp_path)
    assert list(figures) == ["error_100ns_mv", "error_250ns_mv", "shift_mv", "settle_mv",
                             "out_resistance_kohm", "out_capacitance_ff"]
    for nanoseconds in (100, 250):
        known = -1e3 * REFERENCE * np.exp(-nanoseconds / 50)
        assert figures[f"error_{nanoseconds}ns_mv"] == pytest.approx(known, rel=0.02)
    assert figures["shift_mv"] < 0
    assert figures["settle_mv"] == pytest.approx(1e3 * REFERENCE * np.exp(-5), rel=0.02)
    assert figures["out_resistance_kohm"] == pytest.approx(12.5, rel=1e-3)
    assert figures["out_capacitance_ff"] == pytest.approx(140, rel=1e-3)


@pytest.mark.parametrize("bench, level", [("settle_mid", 0.9), ("settle_vdd", 1.8),
                                          ("settle_vdd_2msps", 1.8)])
def test_settle_from_above(tmp_path, bench, level):
    write_raw(tmp_path / f"{bench}.raw", "Transient Analysis", sequence(level, tau=40e-9))
    figures = figures_of(bench, tmp_path)
    assert list(figures) == ["error_100ns_mv", "error_250ns_mv", "shift_mv", "settle_mv"]
    for nanoseconds in (100, 250):
        known = 1e3 * (level - REFERENCE) * np.exp(-nanoseconds / 40)
        assert figures[f"error_{nanoseconds}ns_mv"] == pytest.approx(known, rel=0.02)
    assert figures["shift_mv"] > 0
    assert figures["settle_mv"] == pytest.approx(figures["error_250ns_mv"])


def test_settle_undershoot_is_a_magnitude(tmp_path):
    run = sequence(1.8, tau=20e-9)
    acquisition = run["time"] - 10.5e-6
    late = acquisition > 0
    dip = -2e-3 * np.exp(-((acquisition - 250e-9) / 60e-9) ** 2)
    run["v(sampled)"] = np.where(late, run["v(sampled)"] + dip, run["v(sampled)"])
    write_raw(tmp_path / "settle_vdd.raw", "Transient Analysis", run)
    figures = figures_of("settle_vdd", tmp_path)
    assert figures["error_250ns_mv"] == pytest.approx(-2.0, abs=0.02)
    assert figures["settle_mv"] == pytest.approx(2.0, abs=0.02)


def test_settle_nine_acquisitions(tmp_path):
    write_raw(tmp_path / "settle_vdd.raw", "Transient Analysis", sequence(1.8, acquisitions=9))
    code, figures, error = post("settle_vdd", tmp_path)
    assert code != 0 and not figures and "9 acquisitions" in error


@pytest.mark.parametrize("drift", [20.0, -20.0])
def test_settle_drifting_output(tmp_path, drift):
    settle_case(tmp_path, run=sequence(0.0, drift=drift))
    code, figures, error = post("settle", tmp_path)
    assert code != 0 and not figures and "before the first acquisition" in error


def test_settle_reset_kick_before_first_acquisition(tmp_path):
    run = sequence(0.0)
    kicked = (run["time"] > 1.49e-6) & (run["time"] < 1.5e-6)
    run["v(out)"] = np.where(kicked, run["v(out)"] + 50e-6, run["v(out)"])
    settle_case(tmp_path, run=run)
    figures = figures_of("settle", tmp_path)
    assert figures["error_250ns_mv"] == pytest.approx(-1e3 * REFERENCE * np.exp(-5), rel=0.02)


def test_settle_wrong_precharge(tmp_path):
    write_raw(tmp_path / "settle_mid.raw", "Transient Analysis", sequence(0.8, preset=0.9))
    code, figures, error = post("settle_mid", tmp_path)
    assert code != 0 and not figures and "starts the last acquisition" in error


def test_settle_sweep_short_of_100mhz(tmp_path):
    settle_case(tmp_path, sweep=output_sweep(top=5e7))
    code, figures, error = post("settle", tmp_path)
    assert code != 0 and not figures and "100 MHz" in error


def test_settle_missing_ac(tmp_path):
    write_raw(tmp_path / "settle.raw", "Transient Analysis", sequence(0.0))
    code, figures, error = post("settle", tmp_path)
    assert code != 0 and not figures and "settle_ac.raw" in error


def test_settle_garbled_header(tmp_path):
    settle_case(tmp_path)
    data = (tmp_path / "settle.raw").read_bytes()
    (tmp_path / "settle.raw").write_bytes(data.replace(b"No. Points:", b"No. Pints:", 1))
    code, figures, error = post("settle", tmp_path)
    assert code != 0 and not figures and "garbled" in error


def test_psrr_cut_raw_file(tmp_path):
    write_raw(tmp_path / "psrr.raw", "AC Analysis",
              {"frequency": SWEEP + 0j,
               "v(out)": resonance(SWEEP, 4.7, 247e3, 1.5),
               "v(vdd)": np.ones(SWEEP.size, complex)})
    data = (tmp_path / "psrr.raw").read_bytes()
    (tmp_path / "psrr.raw").write_bytes(data[:-16])
    code, figures, error = post("psrr", tmp_path)
    assert code != 0 and not figures and "cut short" in error


def test_signoff_dir_default(excess_folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(excess_folder))
    code, figures, error = post("excess", environment=environment)
    assert code == 0, error
    assert figures["phase_deg"] == pytest.approx(30, abs=0.05)


def test_no_folder():
    environment = {key: value for key, value in os.environ.items()
                   if key != "SIGNOFF_DIR"}
    code, figures, error = post("excess", environment=environment)
    assert code != 0 and not figures and error


@pytest.mark.parametrize("bench", ["ac", "tran", "thd", "excess", "excess2", "excess3",
                                   "loop", "startup", "enable", "psrr", "settle"])
def test_missing_raw_file(tmp_path, bench):
    code, figures, error = post(bench, tmp_path)
    assert code != 0 and not figures
    assert "No such file" in error


def test_unknown_bench(tmp_path):
    code, figures, error = post("noise", tmp_path)
    assert code != 0 and not figures and "usage" in error


def test_cut_raw_file(cheby_folder, tmp_path):
    data = (cheby_folder / "ac.raw").read_bytes()
    (tmp_path / "ac.raw").write_bytes(data[:-16])
    code, figures, error = post("ac", tmp_path)
    assert code != 0 and not figures and "cut short" in error


def test_missing_vector(excess_folder, tmp_path):
    (tmp_path / "ac.raw").write_bytes((excess_folder / "excess.raw").read_bytes())
    code, figures, error = post("ac", tmp_path)
    assert code != 0 and not figures and "v(out)" in error


def test_one_loop_missing(loop_folder, tmp_path):
    for path in loop_folder.glob("loop*.raw"):
        if path.name != "loop3_i.raw":
            (tmp_path / path.name).write_bytes(path.read_bytes())
    code, figures, error = post("loop", tmp_path)
    assert code != 0 and not figures and "loop3_i.raw" in error


def test_dead_integrator_reads_nan(tmp_path):
    frequency = np.logspace(4, 6.5, 101)
    gain = 0.1 / (1j * frequency / 1e4)
    write_raw(tmp_path / "excess.raw", "AC Analysis",
              {"frequency": frequency + 0j, "v(v1)": gain, "v(in)": np.ones_like(gain)})
    result = subprocess.run([sys.executable, "-m", "aaf.post", "excess", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert figures == {"phase_deg": "nan", "phase_abs_deg": "nan", "unity_khz": "nan"}
