import math
import os
import re
import sys
from pathlib import Path

from aaf import post, raw
from aaf.bench import BENCHES, deck as bench_deck, run

TARGET_HZ = 250e3
CODES = 64
TRIM_TEMPERATURE = 27
RANGE_ENDS = (("cold", -40), ("hot", 85))

TEMPERATURE = re.compile(r"^\s*\.temp\s+\S+\s*$", re.IGNORECASE)
OTHER_TEMPERATURE = re.compile(r"\b(temp|tnom)\s*=", re.IGNORECASE)
DEFAULT_CODE = re.compile(r"^\.param\s+code\s*=\s*(\d+)\s*$", re.MULTILINE)


def nearest_code(measure, target=TARGET_HZ, codes=CODES):
    """Binary search for the code whose figure is nearest the target, the figure rising with code.

    measure(code) is called at most once a code; a tie goes to the higher code. Returns the code
    and every figure measured, which must rise with code.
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
        code = high
    elif at(low) >= target:
        code = low
    else:
        # at(low) < target <= at(high)
        while high - low > 1:
            middle = (low + high) // 2
            if at(middle) < target:
                low = middle
            else:
                high = middle
        code = low if target - at(low) < at(high) - target else high

    visited = sorted(measured)
    for below, above in zip(visited, visited[1:]):
        if measured[below] >= measured[above]:
            raise ValueError(f"the figure does not rise from code {below} ({measured[below]:.6g}) "
                             f"to code {above} ({measured[above]:.6g})")
    return code, measured


def error_pct(edge_khz):
    return (edge_khz * 1e3 / TARGET_HZ - 1) * 100


def drift_pct(edges_khz):
    """The larger error magnitude against the target of edges taken at the trimmed code."""
    if not edges_khz:
        raise ValueError("no edge to take the drift from")
    return max(abs(error_pct(edge)) for edge in edges_khz)


def default_code():
    """The code that benches run at unless they alter it, from benches/trims.spice."""
    found = DEFAULT_CODE.findall((BENCHES / "trims.spice").read_text())
    if len(found) != 1:
        raise RuntimeError(f"benches/trims.spice sets code {len(found)} times, not once")
    return int(found[0])


def at_temperature(header, temperature):
    """A copy of the corner's header beside it, with its temperature alone changed."""
    header = Path(header)
    lines = header.read_text().splitlines()
    settings = [index for index, line in enumerate(lines) if TEMPERATURE.match(line)]
    if len(settings) != 1:
        raise RuntimeError(f"{header} sets .temp {len(settings)} times, not once")

    # a temp= or tnom= on any other card would undo or shift the change
    others = [line for line in lines
              if not line.lstrip().startswith("*") and not TEMPERATURE.match(line)
              and OTHER_TEMPERATURE.search(line)]
    if others:
        raise RuntimeError(f"{header} sets a temperature outside .temp: {others[0].strip()}")

    lines[settings[0]] = f".temp {temperature:g}"
    copy = header.with_name(f"{header.stem}_{temperature:g}C{header.suffix}")
    copy.write_text("\n".join(lines) + "\n")
    return copy


def printed_figure(printed, name, where):
    if name not in printed:
        raise RuntimeError(f"{where} printed no {name}")
    if not math.isfinite(printed[name]):
        raise RuntimeError(f"{where} printed {name} = {printed[name]}")
    return printed[name]


def simulate(bench, code, folder, header, netlist):
    """Runs a bench at a code in its own folder and returns what its deck printed."""
    text = bench_deck(bench, header, netlist, code=code, title=None)
    first, rest = text.split("\n", 1)
    return run(f"{bench}_{code}", f"{first}, trim code {code}\n{rest}", folder)


def response(code, folder, header, netlist):
    """The ac bench's edge and integrator 1's tail margin at a code."""
    place, printed = simulate("ac", code, folder, header, netlist)
    edge = dict(post.ac(place))["edge_khz"]
    if not math.isfinite(edge):
        raise RuntimeError(f"the ac bench at code {code} gave an edge of {edge}")
    return {"edge_khz": edge,
            "tail_margin_mv": printed_figure(printed, "tail_margin_mv", f"the ac bench at code {code}")}


def supply(code, folder, header, netlist):
    _, printed = simulate("iq", code, folder, header, netlist)
    return printed_figure(printed, "idd_ua", f"the iq bench at code {code}")


def figures(code, trimmed, ends, runs):
    """The printed figures from the points at the trimmed code: at 27 C, then at each end of the range."""
    result = [
        ("code", code),
        ("edge_khz", trimmed["edge_khz"]),
        ("error_pct", abs(error_pct(trimmed["edge_khz"]))),
        ("tail_margin_mv", trimmed["tail_margin_mv"]),
        ("idd_ua", trimmed["idd_ua"]),
    ]
    for name, point in ends.items():
        result += [
            (f"edge_{name}_khz", point["edge_khz"]),
            (f"error_{name}_pct", error_pct(point["edge_khz"])),
            (f"tail_margin_{name}_mv", point["tail_margin_mv"]),
            (f"idd_{name}_ua", point["idd_ua"]),
        ]
    result += [
        ("drift_pct", drift_pct([point["edge_khz"] for point in ends.values()])),
        ("tail_margin_least_mv", min(point["tail_margin_mv"] for point in [trimmed, *ends.values()])),
        ("runs", runs),
    ]
    for name, value in result:
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
    return result


def search(folder, header, netlist, log):
    trimmed_header = at_temperature(header, TRIM_TEMPERATURE)
    print(f"code picked at {TRIM_TEMPERATURE} C", file=log)
    responses = {}

    def edge(code):
        responses[code] = response(code, folder, trimmed_header, netlist)
        print(f"code {code}: edge {responses[code]['edge_khz']:.2f} kHz", file=log)
        return responses[code]["edge_khz"] * 1e3

    code, edges = nearest_code(edge)
    trimmed = {**responses[code], "idd_ua": supply(code, folder, trimmed_header, netlist)}

    ends = {}
    for name, temperature in RANGE_ENDS:
        place = folder / name
        end_header = at_temperature(header, temperature)
        ends[name] = {**response(code, place, end_header, netlist),
                      "idd_ua": supply(code, place, end_header, netlist)}
        print(f"code {code} at {temperature} C: edge {ends[name]['edge_khz']:.2f} kHz", file=log)
    return figures(code, trimmed, ends, len(edges))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"aaf.trim: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        with open(folder / "trim.log", "w") as log:
            result = search(folder, header, netlist, log)
    except (RuntimeError, ValueError, OSError, raw.RawError) as error:
        print(f"aaf.trim: {error}", file=sys.stderr)
        return 1
    print((folder / "trim.log").read_text(), end="")
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
