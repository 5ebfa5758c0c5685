import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from aaf import trim as trim_bench  # noqa: E402

CORNERS = ("tt", "slow", "fast")
RUNS = Path("build/signoff")
LIMIT_PCT = 1.0
FLOOR = -160
AGREEMENT_PCT = 3


def rows(path):
    with open(path, newline="") as file:
        return list(csv.DictReader(file))


def folder(record, corner):
    return RUNS / f"records.sim.{record}/spec/{record}/{corner}"


def figures(record, corner):
    return {row["name"]: float(row["value"]) for row in rows(folder(record, corner) / "figures.csv")}


def fit_source(record, corner):
    return (folder(record, corner) / "record.log").read_text().splitlines()[0]


def crossing(points):
    """Input where THD first reaches 1%, between the two points that bracket it, THD taken as a power of input.

    Returns None where no two points bracket 1%.
    """
    for amplitude, thd in points:
        if not (math.isfinite(amplitude) and math.isfinite(thd) and amplitude > 0 and thd > 0):
            raise ValueError(f"THD {thd}% at input {amplitude}")
    for (low, _), (high, _) in zip(points, points[1:]):
        if high <= low:
            raise ValueError(f"input {high} follows input {low}")

    for (low, below), (high, above) in zip(points, points[1:]):
        if below < LIMIT_PCT <= above:
            power = math.log(above / below) / math.log(high / low)
            return low * (LIMIT_PCT / below) ** (1 / power)
    return None


def linearity(target):
    figure, (amplitude, frequency) = pyplot.subplots(1, 2, figsize=(9, 3.4))
    found = {}
    for corner in CORNERS:
        table = rows(folder("linearity", corner) / "linearity.csv")
        swept = [row for row in table if row["sweep"] == "amplitude"]
        line, = amplitude.loglog([float(row["input_mvpp"]) for row in swept],
                                 [float(row["thd_pct"]) for row in swept], label=f"{corner} model")
        measured = [(float(row["input_mvpp"]), float(row["transistor_thd_pct"]))
                    for row in swept if row["transistor_thd_pct"]]
        amplitude.loglog(*zip(*measured), "o", color=line.get_color(), label=f"{corner} transistors")
        found[corner] = crossing(measured)

        tones = [row for row in table if row["sweep"] == "frequency"]
        frequency.plot([float(row["frequency_khz"]) for row in tones],
                       [float(row["thd_pct"]) for row in tones], "o-", label=corner)
    amplitude.axhline(LIMIT_PCT, color="grey", linewidth=0.8)
    amplitude.set_xlabel("input (mVpp), 50 kHz")
    amplitude.set_title("THD against amplitude")
    amplitude.legend(fontsize=7)
    frequency.set_xlabel("frequency (kHz), 80 mVpp")
    frequency.set_ylim(bottom=0)
    frequency.set_title("THD against frequency, model")
    frequency.legend(fontsize=7)
    for axes in (amplitude, frequency):
        axes.set_ylabel("THD (%)")
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    return found


def spectrum(target, corner="tt"):
    figure, panels = pyplot.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for axes, (label, name) in zip(panels, (("80 mVpp", "80mvpp"), ("1%-THD tone", "limit"))):
        table = rows(folder("spectrum", corner) / f"spectrum_{name}.csv")
        bins = [(float(row["frequency_hz"]) / 1e3, float(row["dbc"])) for row in table[1:]]
        shown = [(frequency, level) for frequency, level in bins if level > FLOOR and frequency <= 1e3]
        frequency, level = zip(*shown)
        axes.vlines(frequency, FLOOR, level, linewidth=1.2)
        axes.set_xlim(0, 1e3)
        axes.set_ylim(FLOOR, 5)
        axes.set_xlabel("frequency (kHz)")
        axes.set_title(f"{label}, model at {corner}, 2^14 points")
        axes.grid(True, alpha=0.3)
    panels[0].set_ylabel("level (dBc)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def trim(target):
    figure, axes = pyplot.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        table = rows(folder("trim_curve", corner) / "trim_curve.csv")
        line, = axes.plot([int(row["code"]) for row in table],
                          [float(row["model_edge_khz"]) for row in table], label=f"{corner} model")
        measured = [(int(row["code"]), float(row["transistor_edge_khz"]))
                    for row in table if row["transistor_edge_khz"]]
        axes.plot(*zip(*measured), "o", color=line.get_color(), label=f"{corner} transistors")
    axes.axhline(250, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("ripple-band edge (kHz)")
    axes.set_title(f"edge against trim code at {trim_bench.TRIM_TEMPERATURE} C")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def trim_errors(corner):
    table = rows(folder("trim_curve", corner) / "trim_curve.csv")
    return {int(row["code"]): 100 * (float(row["model_edge_khz"]) / float(row["transistor_edge_khz"]) - 1)
            for row in table if row["transistor_edge_khz"]}


def worst_code(errors):
    """The code whose error has the largest magnitude, from signed errors by code."""
    if not errors:
        raise ValueError("no code has an error")
    for code, error in errors.items():
        if not math.isfinite(error):
            raise ValueError(f"code {code} has an error of {error}")
    return max(errors, key=lambda code: abs(errors[code]))


def trim_misses(codes):
    """Sentences for every code where the model strays past 3% and every corner where the two picks differ."""
    lines = []
    for corner in CORNERS:
        for code, error in sorted(trim_errors(corner).items()):
            if abs(error) > AGREEMENT_PCT:
                lines.append(f"At {corner}, code {code}, the model's edge is {error:+.2f}% off the "
                             f"transistors', more than the {AGREEMENT_PCT:g}% that the model is held to at "
                             f"code {trim_bench.default_code()}.")
        if codes[corner]["model_code"] != codes[corner]["transistor_code"]:
            lines.append(f"At {corner} the model picks code {codes[corner]['model_code']:.0f} and the "
                         f"transistor search code {codes[corner]['transistor_code']:.0f}.")
    return [" ".join(lines) if lines else "The model picks the search's code at every corner, "
            f"and stays within {AGREEMENT_PCT:g}% of the transistors at every code compared."]


def table(header, body):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, body), rule]


def report(target, transistor_limits):
    linear = {corner: figures("linearity", corner) for corner in CORNERS}
    tones = {corner: figures("spectrum", corner) for corner in CORNERS}
    codes = {corner: figures("trim_curve", corner) for corner in CORNERS}
    errors = {corner: trim_errors(corner) for corner in CORNERS}
    worst = {corner: worst_code(errors[corner]) for corner in CORNERS}
    text = [
        ".. Generated by doc/records.py from make records; edit the generator, not this file.",
        "",
        "Long records",
        "============",
        "",
        "These records come from the Verilog-A model at each corner, run by ``make records``. "
        "The model is fitted at that corner; the first line of every record's log reads: "
        f"\"{fit_source('linearity', 'tt')}\".",
        "Transistor points come from the same netlist.",
        "",
        "Linearity",
        "---------",
        "",
        "THD of a 50 kHz tone against its amplitude, and of an 80 mVpp tone against its frequency, "
        "from the linearity record. The transistors' 1%-THD input is interpolated between the two "
        "transistor points that bracket 1%.",
        "",
    ]
    text += table(
        ["Corner", "1%-THD input, model (mVpp)", "1%-THD input, transistors (mVpp)",
         "Worst THD at 80 mVpp, 10 to 250 kHz, model (%)"],
        [[corner, f"{linear[corner]['limit_input_mvpp']:.0f}",
          f"{transistor_limits[corner]:.0f}" if transistor_limits[corner] else "not bracketed",
          f"{linear[corner]['worst_thd_80mvpp_pct']:.3f}"] for corner in CORNERS])
    text += [
        "",
        "Spectrum",
        "--------",
        "",
        "A coherent record of 2^14 points at 20 MS/s holds 41 periods of the tone near 50 kHz, "
        "from the spectrum record, once at 80 mVpp and once at the model's 1%-THD amplitude.",
        "",
    ]
    text += table(
        ["Corner", "THD at 80 mVpp (%)", "SFDR at 80 mVpp (dB)", "THD at 1% tone (%)", "SFDR at 1% tone (dB)"],
        [[corner, f"{tones[corner]['thd_80mvpp_pct']:.4f}", f"{tones[corner]['sfdr_80mvpp_db']:.1f}",
          f"{tones[corner]['thd_limit_pct']:.3f}", f"{tones[corner]['sfdr_limit_db']:.1f}"] for corner in CORNERS])
    text += [
        "",
        "Trim",
        "----",
        "",
        f"The model's edge at every one of the {trim_bench.CODES} codes at {trim_bench.TRIM_TEMPERATURE} C, "
        "refitted at each code, against the transistor ac bench at the codes that the trim search "
        "visited there, from the trim_curve record. The corner's process, passives and supply are kept; "
        f"its temperature is replaced by {trim_bench.TRIM_TEMPERATURE} C, where the trim is picked.",
        "",
    ]
    text += table(
        ["Corner", "Code 0 (kHz)", f"Code {trim_bench.CODES - 1} (kHz)", "Model's code", "Search's code",
         "Codes compared", "Worst model error (%)", "at code"],
        [[corner, f"{codes[corner]['lowest_code_khz']:.1f}", f"{codes[corner]['highest_code_khz']:.1f}",
          f"{codes[corner]['model_code']:.0f}", f"{codes[corner]['transistor_code']:.0f}",
          f"{codes[corner]['codes_compared']:.0f}", f"{abs(errors[corner][worst[corner]]):.2f}",
          worst[corner]] for corner in CORNERS])
    text += [""] + trim_misses(codes)
    target.write_text("\n".join(text) + "\n")


def main(destination):
    limits = linearity(destination / "linearity.png")
    spectrum(destination / "spectrum.png")
    trim(destination / "trim.png")
    report(destination / "records.rst", limits)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("doc"))
