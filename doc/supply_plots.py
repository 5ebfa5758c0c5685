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
    figure, (whole, tail) = pyplot.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        acquisition, error = post.settling_error(RUNS / "aaf.sim.settle/spec/settle" / corner)
        after = acquisition >= 0
        for axes in (whole, tail):
            axes.plot(acquisition[after] * 1e9, error[after] * 1e3, label=corner)
    whole.set_title("sampling capacitor against out's DC level")
    tail.set_ylim(-20, 20)
    tail.set_xlim(100, 1100)
    tail.set_title("from 100 ns")
    for axes in (whole, tail):
        axes.set_xlabel("acquisition time (ns)")
        axes.set_ylabel("error (mV)")
        axes.grid(True, alpha=0.3)
    tail.legend()
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("doc")
    psrr(folder / "psrr.png")
    settle(folder / "settle.png")
