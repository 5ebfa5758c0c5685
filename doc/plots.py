import sys

import matplotlib
import numpy as np

from aaf import raw, response

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402


def main(source, target):
    plot = raw.read_plot(source, "ac")
    frequency = plot["frequency"].real
    gain = response.decibels(plot["v(out)"] / plot["v(src)"])

    figure, (whole, band) = pyplot.subplots(1, 2, figsize=(9, 3.4))
    whole.semilogx(frequency, gain)
    whole.set_ylim(-90, 5)
    whole.set_title("response")
    band.semilogx(frequency, gain)
    band.set_xlim(1e3, 400e3)
    band.set_ylim(-1.5, 0.5)
    band.set_title("ripple band")
    for axes in (whole, band):
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("gain (dB)")
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:])
