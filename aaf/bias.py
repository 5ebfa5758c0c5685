import math
import os
import re
import sys
from pathlib import Path

from aaf.bench import ROOT, deck, run

SCHEMATIC = ROOT / "ip" / "aaf_bias.spice"

# signoff renumbers the devices of an extracted cell, so a probe of a device inside the bias
# cannot be read there; the bias bench prints the reference's current from the schematic alone
INNER_PROBE = re.compile(r"^let\s+(\w+)\s*=.*@m\.xbias\.", re.IGNORECASE)

# a meas line, which prints its window after the value
MEASURED = re.compile(r"^(\w+)\s+=\s+(\S+)\s+from=")


def without_inner_probes(text):
    """The bias deck without the figures that probe devices inside the bias."""
    lines = text.splitlines()
    dropped = {match.group(1) for match in map(INNER_PROBE.match, lines) if match}
    if not dropped:
        raise RuntimeError("the bias deck probes no device inside the bias; check the deck")
    kept = []
    for line in lines:
        if INNER_PROBE.match(line):
            continue
        if line.lower().startswith("print "):
            words = [word for word in line.split()[1:] if word not in dropped]
            line = "print " + " ".join(words)
        kept.append(line)
    return "\n".join(kept) + "\n"


def measured(log):
    """The figures that meas lines printed in an ngspice log."""
    found = {}
    for line in log.splitlines():
        match = MEASURED.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RuntimeError(f"a garbled measure: {line.strip()}") from None
    return found


def figure(printed, name, where):
    if name not in printed:
        raise RuntimeError(f"{where} printed no {name}")
    value = printed[name]
    if not math.isfinite(value) or value <= 0:
        raise RuntimeError(f"{where} printed {name} = {value}")
    return value


def error_pct(value, reference):
    """Magnitude of the error of a value against a positive reference, in %."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0:
        raise ValueError(f"no error from {value} against {reference}")
    return abs(value / reference - 1) * 100


def figures(extracted, schematic):
    """The printed figures from the bias deck's runs on the extracted bias and on its schematic."""
    g = figure(extracted, "g_us", "the extracted bias")
    g_schematic = figure(schematic, "g_us", "the schematic bias")
    tail = figure(extracted, "tail_ua", "the extracted bias")
    startup = figure(extracted, "startup_tail_ua", "the extracted bias")
    return [
        ("g_us", g),
        ("g_schematic_us", g_schematic),
        ("g_error_pct", error_pct(g, g_schematic)),
        ("tail_ua", tail),
        ("startup_tail_ua", startup),
        ("startup_error_pct", error_pct(startup, tail)),
    ]


def measure(folder, header, netlist):
    printed = {}
    for name, cells in (("extracted", netlist), ("schematic", SCHEMATIC)):
        text = without_inner_probes(deck("bias", header, cells, title=f"bias alone, {name}"))
        place, printed[name] = run(name, text, folder)
        printed[name].update(measured((place / "run.log").read_text()))
    return figures(printed["extracted"], printed["schematic"])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"aaf.bias: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        result = measure(folder, header, netlist)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"aaf.bias: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
