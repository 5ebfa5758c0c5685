import sys
from pathlib import Path

import matplotlib

from aaf import post, raw, response

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

CORNERS = ("tt", "slow", "fast")
RUNS = Path("build/signoff")


def psrr(target):
    figure, axes = pyplot.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        plot = raw.read_plot(RUNS / "aaf.sim.psrr/spec/psrr" / corner / "psrr.raw", "ac")
        frequency = plot["frequency"].real
        axes.semilogx(frequency, response.decibels(plot["v(out)"] / plot["v(vdd)"]),
                      label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain from vdd to out (dB)")
    axes.set_title("supply to output")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(target, dpi=80)


PRESETS = {"settle": "from 0 V", "settle_mid": "from vdd / 2", "settle_vdd": "from vdd"}
LINES = {"tt": "-", "slow": "--", "fast": ":"}


def settle(target):
    figure, axes = pyplot.subplots(figsize=(6, 3.4))
    for bench, start in PRESETS.items():
        for corner in CORNERS:
            folder = RUNS / f"aaf.sim.{bench}/spec/{bench}" / corner
            acquisition, error, _ = post.sampling_run(folder / f"{bench}.raw")
            window = (acquisition >= 50e-9) & (acquisition <= 1e-6)
            axes.plot(acquisition[window] * 1e9, abs(error[window]) * 1e3,
                      linestyle=LINES[corner], color=f"C{list(PRESETS).index(bench)}",
                      label=f"{corner}, {start}")
    axes.set_yscale("log")
    axes.set_xlabel("acquisition time (ns)")
    axes.set_ylabel("|error| (mV)")
    axes.set_title("tenth acquisition at 1 MS/s against out's level")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("doc")
    psrr(folder / "psrr.png")
    settle(folder / "settle.png")
