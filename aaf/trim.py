import math
import os
import sys
from pathlib import Path

from aaf import post
from aaf.bench import deck as bench_deck, run

TARGET_HZ = 250e3
CODES = 64


def nearest_code(measure, target=TARGET_HZ, codes=CODES):
    """Binary search for the code whose figure is nearest the target, the figure rising with code.

    measure(code) is called at most once a code; returns the code and every figure measured.
    """
    measured = {}

    def at(code):
        if code not in measured:
            value = measure(code)
            if not math.isfinite(value):
                raise ValueError(f"code {code} measured {value}")
            measured[code] = value
        return measured[code]

    low, high = 0, codes - 1
    if at(low) >= at(high):
        raise ValueError(f"the figure does not rise from code {low} to code {high}")
    if at(high) <= target:
        return high, measured
    if at(low) >= target:
        return low, measured

    # at(low) < target <= at(high)
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) < target:
            low = middle
        else:
            high = middle
    code = low if target - at(low) < at(high) - target else high
    return code, measured


def simulate(bench, code, folder, header, netlist):
    """Runs a bench at a code in its own folder and returns what its deck printed."""
    text = bench_deck(bench, header, netlist, code=code, title=None)
    first, rest = text.split("\n", 1)
    return run(f"{bench}_{code}", f"{first}, trim code {code}\n{rest}", folder)


def search(folder, header, netlist, log):
    printed = {}

    def edge(code):
        run, printed[code] = simulate("ac", code, folder, header, netlist)
        figures = dict(post.ac(run))
        print(f"code {code}: edge {figures['edge_khz']:.2f} kHz", file=log)
        return figures["edge_khz"] * 1e3

    code, edges = nearest_code(edge)
    _, supply = simulate("iq", code, folder, header, netlist)
    for name, figures in (("tail_margin_mv", printed[code]), ("idd_ua", supply)):
        if name not in figures:
            raise RuntimeError(f"the bench at code {code} printed no {name}")
    return [
        ("code", code),
        ("edge_khz", edges[code] / 1e3),
        ("error_pct", abs(edges[code] / TARGET_HZ - 1) * 100),
        ("tail_margin_mv", printed[code]["tail_margin_mv"]),
        ("idd_ua", supply["idd_ua"]),
        ("runs", len(edges)),
    ]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"aaf.trim: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        with open(folder / "trim.log", "w") as log:
            figures = search(folder, header, netlist, log)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"aaf.trim: {error}", file=sys.stderr)
        return 1
    print((folder / "trim.log").read_text(), end="")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
