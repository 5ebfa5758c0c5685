import re
import sys
from pathlib import Path

import matplotlib

from aaf import raw, response, trim

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

CORNERS = ("tt", "slow", "fast")
RUNS = Path("build/signoff")
PICKED = re.compile(r"^code = (\d+)$", re.MULTILINE)
TEMPERATURE = re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


def gain(place):
    plot = raw.read_plot(place / "ac.raw", "ac")
    return plot["frequency"].real, response.decibels(plot["v(out)"] / plot["v(src)"])


def trimmed(folder):
    """The trim bench's ac run at the corner's own temperature, at the code that it picked at 27 C."""
    picked = PICKED.findall((folder / "command.log").read_text())
    if len(picked) != 1:
        raise RuntimeError(f"{folder / 'command.log'} prints a picked code {len(picked)} times, not once")
    temperatures = TEMPERATURE.findall((folder / "header.spice").read_text())
    if len(temperatures) != 1:
        raise RuntimeError(f"{folder / 'header.spice'} sets .temp {len(temperatures)} times, not once")

    temperature = float(temperatures[0])
    runs = {trim.TRIM_TEMPERATURE: folder, **{end: folder / name for name, end in trim.RANGE_ENDS}}
    if temperature not in runs:
        raise RuntimeError(f"the trim bench runs no code at {temperature:g} C")
    place = runs[temperature] / f"ac_{picked[0]}"
    if not (place / "ac.raw").is_file():
        raise RuntimeError(f"{place} holds no ac.raw")
    return int(picked[0]), temperature, place


def main(target):
    middle = trim.default_code()
    figure, (whole, band) = pyplot.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        code, temperature, place = trimmed(RUNS / "aaf.sim.trim/spec/trim" / corner)
        label = f"{corner} at {temperature:g} C, code {code}"
        frequency, trimmed_gain = gain(place)
        line, = whole.semilogx(frequency, trimmed_gain, label=label)
        band.semilogx(frequency, trimmed_gain, color=line.get_color(), label=label)
        frequency, middle_gain = gain(RUNS / "aaf.sim.ac/spec/ac" / corner)
        band.semilogx(frequency, middle_gain, "--", color=line.get_color(), linewidth=0.8,
                      label=f"{corner} at {temperature:g} C, code {middle}")
    whole.set_ylim(-90, 5)
    whole.set_title(f"response at the code picked at {trim.TRIM_TEMPERATURE} C")
    band.set_xlim(1e3, 400e3)
    band.set_ylim(-1.5, 0.5)
    band.axvline(250e3, color="grey", linewidth=0.8)
    band.set_title("ripple band, trimmed and mid-code")
    band.legend(fontsize=7, ncol=2)
    for axes in (whole, band):
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("gain (dB)")
        axes.grid(True, which="both", alpha=0.3)
    whole.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/response.png")
