import math
import os
import sys
from pathlib import Path

import numpy as np

from aaf import oscillator, phase, raw, response, spectrum, supply
from aaf.response import decibels


def ac(folder):
    plot = raw.read_plot(folder / "ac.raw", "ac")
    frequency = plot["frequency"].real
    gain = plot["v(out)"] / plot["v(src)"]
    edge, ripple = response.passband(frequency, gain)
    return [
        ("edge_khz", edge / 1e3),
        ("ripple_db", ripple),
        ("dc_gain_db", response.dc_gain_db(frequency, gain)),
        ("atten_1mhz_db", response.attenuation_db(frequency, gain, 1e6)),
        ("stop_atten_db", response.stopband_db(frequency, gain, 1e6, 20e6)),
    ]


def tran(folder):
    plot = raw.read_plot(folder / "tran.raw", "transient")
    time, output, source = plot["time"], plot["v(out)"], plot["v(src)"]
    stop = time[-1]
    start = stop - 100e-6
    low = decibels(spectrum.tone_gain(time, output, source, 20e3, start, stop))
    high = decibels(spectrum.tone_gain(time, output, source, 1e6, start, stop))
    return [("gain_20k_db", low), ("gain_1m_db", high), ("reject_db", low - high)]


def thd(folder):
    plot = raw.read_plot(folder / "thd.raw", "transient")
    time, output = plot["time"], plot["v(out)"]
    stop = time[-1]
    start = stop - 100e-6
    fundamental = spectrum.tone(time, output, 50e3, start, stop)
    return [
        ("thd_pct", spectrum.thd_percent(time, output, 50e3, start, stop)),
        ("out_amplitude_mv", abs(fundamental) * 1e3),
    ]


def excess_figures(path, output, source):
    plot = raw.read_plot(path, "ac")
    gain = plot[output] / plot[source]
    signed, magnitude, unity = phase.excess_phase(plot["frequency"].real, gain)
    return [("phase_deg", signed), ("phase_abs_deg", magnitude),
            ("unity_khz", unity / 1e3)]


def excess(folder):
    return excess_figures(folder / "excess.raw", "v(v1)", "v(in)")


def excess2(folder):
    return excess_figures(folder / "excess2.raw", "v(v2)", "v(v1)")


def excess3(folder):
    return excess_figures(folder / "excess3.raw", "v(v3)", "v(v2)")


def loop(folder):
    figures = []
    for k in (1, 2, 3):
        voltage = raw.read_plot(folder / f"loop{k}_v.raw", "ac")
        current = raw.read_plot(folder / f"loop{k}_i.raw", "ac")
        frequency = voltage["frequency"].real
        if not np.array_equal(frequency, current["frequency"].real):
            raise ValueError(f"loop {k}: the two injections swept different "
                             "frequencies")
        ratio = phase.return_ratio(voltage[f"v(x{k})"], voltage[f"v(cx{k})"],
                                   current[f"i(vbreak{k})"])
        margin, peak, crossover = phase.phase_margin(frequency, ratio)
        figures += [(f"pm{k}_deg", margin), (f"peak{k}_db", peak)]
        if crossover is not None:
            figures.append((f"cross{k}_khz", crossover / 1e3))
    return figures


def operating_current(folder):
    current = raw.read_plot(folder / "op.raw", "operating point")["i(vdd)"]
    if current.size != 1:
        raise ValueError(f"op.raw holds {current.size} points, not one")
    return -current[0].real


def startup(folder):
    plot = raw.read_plot(folder / "startup.raw", "transient")
    time, output, source = plot["time"], plot["v(out)"], plot["v(src)"]
    gain = spectrum.tone_gain(time, output, source, 20e3, 50e-6, 150e-6)
    current = supply.average(time, -plot["i(vdd)"], 50e-6, 150e-6)
    reference = operating_current(folder)
    return [
        ("gain_db", decibels(gain)),
        ("idd_ua", current * 1e6),
        ("idd_op_ua", reference * 1e6),
        ("idd_error_pct", supply.error_percent(current, reference)),
    ]


def enable(folder):
    plot = raw.read_plot(folder / "enable.raw", "transient")
    time, output, source = plot["time"], plot["v(out)"], plot["v(src)"]
    current = -plot["i(vdd)"]
    rises, falls = supply.edges(time, plot["v(en)"])
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise ValueError("en must rise, fall and rise again once each")
    first, pulse, second = rises[0], falls[0], rises[1]

    # off current in two windows, to show it has stopped falling
    early = supply.average(time, current, first - 100e-6, first - 50e-6)
    off = supply.average(time, current, first - 50e-6, first - 1e-6)
    out_off = supply.average(time, output, first - 50e-6, first - 1e-6)

    # settled after each rise
    awake = (pulse - 101e-6, pulse - 1e-6)
    final = (time[-1] - 100e-6, time[-1])
    if awake[0] < first or final[0] < second:
        raise ValueError("en stays high too briefly for a settled window")
    on = supply.average(time, current, *awake)
    reference = operating_current(folder)
    gain = spectrum.tone_gain(time, output, source, 20e3, *awake)
    wake = spectrum.settling_time(time, output, source, 20e3, first, awake, 0.1, 1e-6)
    rewake = spectrum.settling_time(time, output, source, 20e3, second, final, 0.1, 1e-6)
    return [
        ("idd_off_na", off * 1e9),
        ("idd_off_early_na", early * 1e9),
        ("out_off_mv", out_off * 1e3),
        ("idd_ua", on * 1e6),
        ("idd_op_ua", reference * 1e6),
        ("idd_error_pct", supply.error_percent(on, reference)),
        ("gain_db", decibels(gain)),
        ("wake_us", wake * 1e6),
        ("wake_after_pulse_us", rewake * 1e6),
        ("gain_after_pulse_db", decibels(spectrum.tone_gain(time, output, source, 20e3, *final))),
    ]


def psrr(folder):
    plot = raw.read_plot(folder / "psrr.raw", "ac")
    frequency = plot["frequency"].real
    gain = plot["v(out)"] / plot["v(vdd)"]
    sorted_frequency, level = response.curve(frequency, gain)
    at_peak, highest = response.peak(frequency, gain)
    return [
        ("psrr_1k_db", response.gain_at(sorted_frequency, level, 1e3)),
        ("psrr_100k_db", response.gain_at(sorted_frequency, level, 100e3)),
        ("psrr_1m_db", response.gain_at(sorted_frequency, level, 1e6)),
        ("psrr_peak_db", highest),
        ("psrr_peak_khz", at_peak / 1e3),
    ]


ACQUISITIONS = 10


def sampling_run(path):
    plot = raw.read_plot(path, "transient")
    time, output, sampled = plot["time"], plot["v(out)"], plot["v(sampled)"]
    gate, preset = plot["v(sample_n)"], plot["v(preset)"]
    feet, middles = supply.rising_edges(time, gate)
    if feet.size != ACQUISITIONS:
        raise ValueError(f"{path.name}: {feet.size} acquisitions, not {ACQUISITIONS}")

    # the reference must hold to the 0.01 mV that the figures resolve; it ends before the
    # capacitor's reset opens, 10 ns ahead of the first acquisition, since that switch's charge
    # reaches out through the open sampling switch
    before = feet[0] - 20e-9
    start = before - 1e-6
    reference = supply.average(time, output, start, before)
    drift = np.interp(before, time, output) - np.interp(start, time, output)
    if abs(drift) > 1e-5:
        raise ValueError(f"{path.name}: the output moves {drift * 1e3:.3g} mV in the "
                         "microsecond before the first acquisition")

    expected = np.interp(feet[-1], time, preset)
    level = np.interp(feet[-1], time, sampled)
    if abs(level - expected) > 0.01:
        raise ValueError(f"{path.name}: the capacitor starts the last acquisition at "
                         f"{level:.3f} V, not at its preset {expected:.3f} V")

    # the last acquisition stays closed to the end, for the settling curve
    tenth = middles[-1]
    if time[-1] - tenth < 1e-6:
        raise ValueError(f"{path.name}: the transient ends before 1000 ns of the "
                         "last acquisition")
    if gate[time > tenth].min() < (gate.min() + gate.max()) / 2:
        raise ValueError(f"{path.name}: the switch opens during the last acquisition")

    shift = supply.average(time, output, middles[-2], tenth) - reference
    return time - tenth, sampled - reference, shift


def output_impedance(path):
    plot = raw.read_plot(path, "ac")
    frequency = plot["frequency"].real
    order = np.argsort(frequency)
    frequency = frequency[order]

    # the deck drives 1 A of ac into out
    impedance = plot["v(out)"][order]
    if not (frequency[0] <= 1e6 and 1e8 <= frequency[-1]):
        raise ValueError(f"{path.name}: the sweep does not span 1 MHz to 100 MHz")
    resistance = np.interp(6, np.log10(frequency), impedance.real)
    admittance = np.interp(8, np.log10(frequency), (1 / impedance).imag)
    capacitance = admittance / (2 * np.pi * 1e8)
    if resistance <= 0 or capacitance <= 0:
        raise ValueError(f"{path.name}: out does not look like a resistance and a "
                         "capacitance")
    return resistance, capacitance


def settle_figures(path):
    acquisition, error, shift = sampling_run(path)
    early, late = np.interp([100e-9, 250e-9], acquisition, error)
    return [("error_100ns_mv", early * 1e3), ("error_250ns_mv", late * 1e3),
            ("shift_mv", shift * 1e3), ("settle_mv", abs(late) * 1e3)]


def settle(folder):
    figures = settle_figures(folder / "settle.raw")
    resistance, capacitance = output_impedance(folder / "settle_ac.raw")
    return figures + [("out_resistance_kohm", resistance / 1e3),
                      ("out_capacitance_ff", capacitance * 1e15)]


def settle_mid(folder):
    return settle_figures(folder / "settle_mid.raw")


def settle_vdd(folder):
    return settle_figures(folder / "settle_vdd.raw")


def settle_vdd_2msps(folder):
    return settle_figures(folder / "settle_vdd_2msps.raw")


def oscillation(folder, name):
    """The oscillator's settled figures from one transient, and the filter's edge beside it."""
    plot = raw.read_plot(folder / f"{name}.raw", "transient")
    time = plot["time"].real
    rises, _ = supply.edges(time, plot["v(run)"].real)
    if len(rises) != 1:
        raise ValueError(f"{name}.raw: run must rise once")
    found = oscillator.figures(time, plot["v(osc)"], plot["v(xosc.out)"], plot["v(xosc.high)"],
                               plot["v(xosc.low)"], -plot["i(vosc)"].real, rises[0])
    before = (rises[0] - 15e-6, rises[0] - 1e-6)
    found["off"] = supply.average(time, -plot["i(vosc)"].real, *before)
    ac_plot = raw.read_plot(folder / f"{name}_ac.raw", "ac")
    found["edge"] = response.passband(ac_plot["frequency"].real,
                                      ac_plot["v(out)"] / ac_plot["v(src)"])[0]
    return found


def tune_osc(folder):
    mid = oscillation(folder, "tune_osc")
    top = oscillation(folder, "tune_osc_63")
    return [
        ("period_us", mid["period"] * 1e6),
        ("edge_khz", mid["edge"] / 1e3),
        ("ratio", mid["period"] * mid["edge"]),
        ("swing_mv", mid["swing"] * 1e3),
        ("droop_pct", mid["droop"] * 100),
        ("delay_ns", mid["delay"] * 1e9),
        ("delay_rise_ns", mid["delay_rise"] * 1e9),
        ("delay_fall_ns", mid["delay_fall"] * 1e9),
        ("idd_run_32_ua", mid["current"] * 1e6),
        ("idd_off_na", mid["off"] * 1e9),
        ("period_63_us", top["period"] * 1e6),
        ("edge_63_khz", top["edge"] / 1e3),
        ("ratio_63", top["period"] * top["edge"]),
        ("delay_63_ns", top["delay"] * 1e9),
        ("idd_run_ua", top["current"] * 1e6),
    ]


def code_step(path):
    """Periods before and after the step in trim4, which changes in both steps, and the settling."""
    plot = raw.read_plot(path, "transient")
    time = plot["time"].real
    runs, _ = supply.edges(time, plot["v(run)"].real)
    steps, _ = supply.edges(time, plot["v(trim4)"].real)
    if len(runs) != 1 or len(steps) != 1 or not runs[0] < steps[0]:
        raise ValueError(f"{path.name}: run must rise once, and the code step come after it")
    rises, _ = oscillator.edges(time, plot["v(osc)"], runs[0])
    before = oscillator.period(rises[rises < steps[0]])
    periods, after = oscillator.settling(rises, steps[0])
    return before, after, periods


def tune_osc_step(folder):
    before, up, up_periods = code_step(folder / "tune_osc_step_up.raw")
    _, down, down_periods = code_step(folder / "tune_osc_step_down.raw")
    return [("period_32_us", before * 1e6), ("period_48_us", up * 1e6),
            ("period_16_us", down * 1e6), ("settle_up_periods", up_periods),
            ("settle_down_periods", down_periods)]


BENCHES = {"ac": ac, "tran": tran, "thd": thd, "excess": excess,
           "excess2": excess2, "excess3": excess3,
           "loop": loop, "startup": startup, "enable": enable,
           "psrr": psrr, "settle": settle, "settle_mid": settle_mid,
           "settle_vdd": settle_vdd, "settle_vdd_2msps": settle_vdd_2msps,
           "tune_osc": tune_osc, "tune_osc_step": tune_osc_step}
FIGURES = {"ac": ["edge_khz", "ripple_db", "dc_gain_db", "atten_1mhz_db", "stop_atten_db"],
           "excess": ["phase_deg", "phase_abs_deg", "unity_khz"],
           "excess2": ["phase_deg", "phase_abs_deg", "unity_khz"],
           "excess3": ["phase_deg", "phase_abs_deg", "unity_khz"]}


def main(arguments):
    if not 1 <= len(arguments) <= 2 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m aaf.post {{{','.join(BENCHES)}}} [FOLDER]",
              file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"aaf.post {bench}: no folder given and SIGNOFF_DIR unset",
              file=sys.stderr)
        return 2

    try:
        with np.errstate(divide="ignore", invalid="ignore"):
            figures = BENCHES[bench](Path(folder))
        for name, value in figures:
            if not math.isfinite(value):
                raise ValueError(f"{name} is not a finite number")

    # a response without the feature is the circuit's failure, not the tool's, so its figures read nan
    except response.Absent as error:
        print(f"aaf.post {bench}: {error}")
        for name in FIGURES[bench]:
            print(f"{name} = nan")
        return 0
    except (ValueError, OSError) as error:
        print(f"aaf.post {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
