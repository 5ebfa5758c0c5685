import csv
import math
import sys

import numpy as np

from aaf import bench, model, raw, trim
from aaf.bench import deck, run

AMPLITUDES_MV = [5, 10, 20, 40, 60, 80, 100, 120, 160, 200, 240, 280, 320, 400, 480]
TRANSISTOR_AMPLITUDES_MV = [10, 40, 80, 160, 240, 320]
FREQUENCIES_KHZ = [10, 20, 50, 100, 150, 200, 250]
SAMPLES = 16384
SAMPLE_STEP = 50e-9
PERIODS = 41


def write_rows(path, rows):
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def transistor_thd(folder, header, netlist, amplitude):
    text = deck("thd", header, netlist, parameters={"amplitude": amplitude})
    place, _ = run(f"thd_{amplitude * 1e3:.0f}m", text, folder)
    return model.tone_figures(place, 50e3)


def linearity(folder, header, netlist, level, log):
    cards = model.fit_filter(folder, header, netlist, level, log=log)
    rows = []
    past = 0
    for millivolts in AMPLITUDES_MV:
        figures = model.model_thd(folder, header, netlist, cards, millivolts * 1e-3,
                                  f"amplitude_{millivolts}m")
        row = {"sweep": "amplitude", "input_mvpp": 2 * millivolts, "frequency_khz": 50,
               **{name: f"{value:.5g}" for name, value in figures.items()}, "transistor_thd_pct": ""}
        if millivolts in TRANSISTOR_AMPLITUDES_MV:
            row["transistor_thd_pct"] = f"{transistor_thd(folder, header, netlist, millivolts * 1e-3)['thd_pct']:.5g}"
        rows.append(row)
        past += figures["thd_pct"] > model.LIMIT_PCT
        if past == 2:
            break
    if past == 0:
        raise ValueError(f"THD stays under {model.LIMIT_PCT}% up to {AMPLITUDES_MV[-1]} mV")

    for kilohertz in FREQUENCIES_KHZ:
        figures = model.model_thd(folder, header, netlist, cards, model.THD_AMPLITUDE,
                                  f"frequency_{kilohertz}k", frequency=kilohertz * 1e3)
        rows.append({"sweep": "frequency", "input_mvpp": 2 * model.THD_AMPLITUDE * 1e3,
                     "frequency_khz": kilohertz,
                     **{name: f"{value:.5g}" for name, value in figures.items()},
                     "transistor_thd_pct": ""})
    write_rows(folder / "linearity.csv", rows)

    amplitude, _ = model.limit_amplitude(folder, header, netlist, cards, log)
    worst = max(float(row["thd_pct"]) for row in rows if row["sweep"] == "frequency")
    return [("limit_input_mvpp", 2 * amplitude * 1e3), ("worst_thd_80mvpp_pct", worst)]


def spectrum_of(place):
    plot = raw.read_plot(place / "spectrum.raw", "transient")
    time, output = plot["time"].real, plot["v(out)"].real
    start = time[-1] - SAMPLES * SAMPLE_STEP
    if start < time[0] - 1e-12:
        raise ValueError("the transient is shorter than the record")
    samples = np.interp(start + SAMPLE_STEP * np.arange(SAMPLES), time, output)
    bins = np.abs(np.fft.rfft(samples - samples.mean())) / (SAMPLES / 2)
    frequency = np.arange(bins.size) / (SAMPLES * SAMPLE_STEP)
    return frequency, bins


def spectrum_figures(frequency, bins):
    """Each bin in dBc, the THD from harmonics 2 to 9 in %, and the SFDR in dB, the tone in bin PERIODS."""
    frequency, bins = np.asarray(frequency), np.asarray(bins)
    if frequency.shape != bins.shape or bins.size <= PERIODS:
        raise ValueError(f"{frequency.size} frequencies for {bins.size} bins, the tone in bin {PERIODS}")
    if not np.all(np.isfinite(bins)) or np.any(bins < 0):
        raise ValueError("the spectrum holds a bin that is negative or not finite")
    if np.argmax(bins) != PERIODS:
        raise ValueError(f"the largest bin is {np.argmax(bins)}, not the tone's {PERIODS}")

    relative = 20 * np.log10(np.maximum(bins / bins[PERIODS], 1e-15))
    harmonics = [PERIODS * order for order in range(2, 10) if PERIODS * order < bins.size]
    thd = 100 * math.sqrt(sum(bins[index] ** 2 for index in harmonics)) / bins[PERIODS]
    spurs = np.delete(relative, [0, PERIODS])
    return relative, thd, -float(np.max(spurs))


def spectrum(folder, header, netlist, level, log):
    cards = model.fit_filter(folder, header, netlist, level, log=log)
    amplitude, _ = model.limit_amplitude(folder, header, netlist, cards, log)
    figures = []
    for label, value in (("80mvpp", model.THD_AMPLITUDE), ("limit", amplitude)):
        text = model.model_deck("model_spectrum", header, netlist, cards, amplitude=value)
        place, _ = run(f"spectrum_{label}", text, folder, osdi=True)
        frequency, bins = spectrum_of(place)
        relative, thd, sfdr = spectrum_figures(frequency, bins)
        write_rows(folder / f"spectrum_{label}.csv",
                   [{"frequency_hz": f"{f:.6g}", "dbc": f"{d:.2f}"} for f, d in zip(frequency, relative)])
        figures += [(f"thd_{label}_pct", thd), (f"sfdr_{label}_db", sfdr)]
    figures.append(("limit_input_mvpp", 2 * amplitude * 1e3))
    return figures


def worst_error(model_edges, transistor_edges):
    """The code where the model's edge is furthest from the transistors', and that distance in %."""
    if not transistor_edges:
        raise ValueError("no code has a transistor edge")
    errors = {}
    for code, edge in transistor_edges.items():
        if code not in model_edges:
            raise ValueError(f"code {code} has no model edge")
        if not (math.isfinite(edge) and edge > 0 and math.isfinite(model_edges[code])):
            raise ValueError(f"code {code}: model edge {model_edges[code]}, transistor edge {edge}")
        errors[code] = abs(model_edges[code] / edge - 1) * 100
    code = max(errors, key=errors.get)
    return code, errors[code]


def trim_curve(folder, header, netlist, level, log):
    # the trim is picked at 27 C, so the whole curve is taken there
    header = trim.at_temperature(header, trim.TRIM_TEMPERATURE)
    print(f"model and transistors at {trim.TRIM_TEMPERATURE} C", file=log)

    model_edges = {}
    for code in range(trim.CODES):
        cards = model.fit_filter(folder / f"code_{code}", header, netlist, level, code=code, log=log)
        model_edges[code] = model.model_edge(folder / f"code_{code}", header, netlist, cards, code=code)["edge_khz"]
        print(f"code {code}: model edge {model_edges[code]:.2f} kHz", file=log)

    transistor_edges = {}

    def edge(code):
        transistor_edges[code] = trim.response(code, folder, header, netlist)["edge_khz"]
        return transistor_edges[code] * 1e3

    transistor_code, _ = trim.nearest_code(edge)
    model_code = min(model_edges, key=lambda code: abs(model_edges[code] * 1e3 - trim.TARGET_HZ))
    write_rows(folder / "trim_curve.csv", [
        {"code": code, "model_edge_khz": f"{model_edges[code]:.6g}",
         "transistor_edge_khz": f"{transistor_edges[code]:.6g}" if code in transistor_edges else ""}
        for code in model_edges])
    worst_code, worst_pct = worst_error(model_edges, transistor_edges)
    return [("model_code", model_code), ("transistor_code", transistor_code),
            ("worst_error_pct", worst_pct), ("worst_error_code", worst_code),
            ("codes_compared", len(transistor_edges)),
            ("lowest_code_khz", model_edges[0]), ("highest_code_khz", model_edges[trim.CODES - 1])]


RECORDS = {"linearity": linearity, "spectrum": spectrum, "trim": trim_curve}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in RECORDS:
        print(f"usage: python3 -m aaf.records {{{','.join(RECORDS)}}}", file=sys.stderr)
        return 2

    def record(folder, header, netlist, level, log):
        figures = RECORDS[arguments[0]](folder, header, netlist, level, log)
        write_rows(folder / "figures.csv", [{"name": name, "value": f"{value:.6g}"} for name, value in figures])
        return figures

    return bench.command("aaf.records", "record.log", record, model.netlist_kind)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
