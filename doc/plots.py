import sys
from pathlib import Path

import matplotlib

from aaf import raw, response

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

CORNERS = ("tt", "slow", "fast")
RUNS = Path("build/signoff")


def gain(place):
    plot = raw.read_plot(place / "ac.raw", "ac")
    return plot["frequency"].real, response.decibels(plot["v(out)"] / plot["v(src)"])


def trimmed(corner):
    """The trim bench's ac run at the code it picked, the only code it also ran iq at."""
    folder = Path("build/plots") / f"trim_{corner}"
    picked = list(folder.glob("iq_*"))
    if len(picked) != 1:
        raise RuntimeError(f"{folder} holds {len(picked)} iq runs, not one")
    code = picked[0].name.split("_")[1]
    return code, folder / f"ac_{code}"


def main(target):
    figure, (whole, band) = pyplot.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        code, place = trimmed(corner)
        frequency, trimmed_gain = gain(place)
        line, = whole.semilogx(frequency, trimmed_gain, label=f"{corner}, code {code}")
        band.semilogx(frequency, trimmed_gain, color=line.get_color(), label=f"{corner}, code {code}")
        frequency, middle_gain = gain(RUNS / "aaf.sim.ac/spec/ac" / corner)
        band.semilogx(frequency, middle_gain, "--", color=line.get_color(), linewidth=0.8,
                      label=f"{corner}, code 16")
    whole.set_ylim(-90, 5)
    whole.set_title("response at the trimmed code")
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
