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


def settle(target):
    figure, axes = pyplot.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        folder = RUNS / "aaf.sim.settle/spec/settle" / corner
        for direction, precharged in post.DIRECTIONS.items():
            acquisition, error, _ = post.sampling_run(folder / f"settle_{direction}.raw", precharged)
            window = (acquisition >= 100e-9) & (acquisition <= 1e-6)
            axes.plot(acquisition[window] * 1e9, abs(error[window]) * 1e3,
                      linestyle="-" if direction == "reset" else "--",
                      label=f"{corner}, {'from 0 V' if direction == 'reset' else 'from 0.25 V above'}")
    axes.set_yscale("log")
    axes.set_xlabel("acquisition time (ns)")
    axes.set_ylabel("|error| (mV)")
    axes.set_title("tenth acquisition at 1 MS/s against out's level")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("doc")
    psrr(folder / "psrr.png")
    settle(folder / "settle.png")
