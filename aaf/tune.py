import argparse
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from aaf import oscillator, raw
from aaf.supply import average
from aaf.bench import ROOT, deck, run
from aaf.trim import CODES, TARGET_HZ, error_pct, nearest_code, printed_figure, response, supply

# aaf_tune_osc's period over the filter's 1 / edge, near the middle of its spread over the corners and
# crossings at the codes where the loop lands: 4.926 at ff_low_cold (code 4) to 5.080 at slow (code 51)
# in the tune bench, all five filter cells extracted
RATIO = 4.995
PERIODS = 8
CLOCK_MHZ = 8
LOGIC = ROOT / "build" / "cosim"

# ngspice rejects a step after the logic has run to its end, mostly at osc's edges, and Icarus can't go back
REVERSAL = re.compile(r"^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!\s*$", re.MULTILINE)
REVERSAL_SHARE = 1e-3

ATTEMPTS = 3

# a count spans PERIODS oscillator periods, 100 us or more
SHORTEST = 20e-6

USAGE = {
    "timepoints": re.compile(r"^Transient timepoints = (\S+)\s*$", re.MULTILINE),
    "cpu_s": re.compile(r"^Transient analysis time = (\S+)\s*$", re.MULTILINE),
}


def target(clock_mhz, ratio=None):
    """Clock cycles over the counted oscillator periods when the filter's edge is on target."""
    ratio = RATIO if ratio is None else ratio
    if not (clock_mhz > 0 and ratio > 0):
        raise ValueError(f"no target for a {clock_mhz} MHz clock and a ratio of {ratio}")
    return round(clock_mhz * 1e6 * PERIODS * ratio / TARGET_HZ)


def compiled(clock_mhz):
    return LOGIC / f"aaf_control_{clock_mhz:g}mhz.vvp"


def usage(log):
    """The transient's timepoints and CPU seconds, from the lines that ngspice's rusage prints."""
    found = {}
    for name, pattern in USAGE.items():
        values = pattern.findall(log)
        if len(values) != 1:
            raise ValueError(f"the run's log gives {name} {len(values)} times, not once")
        value = float(values[0])
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"the run's log gives {name} = {values[0]}")
        found[name] = value
    return found


def reversals(log):
    """How many times, and by how much at most, the logic ran ahead of a step that ngspice then took again.

    The logic takes osc that much late, which must stay within the count's quantisation budget,
    a share of the counted periods.
    """
    ahead = []
    for logic_s, analog_s in REVERSAL.findall(log):
        ahead.append(float(logic_s) - float(analog_s))
        if not (math.isfinite(ahead[-1]) and ahead[-1] > 0):
            raise ValueError(f"a time reversal from {logic_s} to {analog_s} s")
    largest = max(ahead, default=0.0)
    budget = REVERSAL_SHARE * PERIODS * RATIO / TARGET_HZ
    if largest > budget:
        raise RuntimeError(f"the logic ran {largest * 1e9:.1f} ns ahead of the analog time, "
                           f"over {budget * 1e9:.1f} ns")
    return {"reversals": len(ahead), "reversal_ns": largest * 1e9}


def counts(plot):
    """Each stretch with run high at one code: its code, the oscillator's mean supply current and its period.

    Stretches shorter than SHORTEST are the trim bits' own edges, not counts. The period is the mean
    over the stretch's rises after the first, which the oscillator's start or the code step disturbs.
    """
    time = plot["time"].real
    half = plot["v(vdd)"].real / 2
    code = sum((1 << bit) * (plot[f"v(trim{bit})"].real > half) for bit in range(6))
    state = np.where(plot["v(run)"].real > half, code, -1)
    bounds = np.concatenate(([0], np.flatnonzero(np.diff(state)) + 1, [len(time)]))
    rises, _ = oscillator.crossings(time, plot["v(osc)"].real, half)
    found = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        if state[begin] < 0 or time[end - 1] - time[begin] < SHORTEST:
            continue
        inside = rises[(rises > time[begin]) & (rises < time[end - 1])]
        if inside.size < 3:
            raise ValueError(f"osc rises {inside.size} times in the count at code {state[begin]}, not 3 or more")
        found.append((int(state[begin]), average(time, plot["i(vosc)"].real, time[begin], time[end - 1]),
                      (inside[-1] - inside[1]) / (inside.size - 2)))
    if not found:
        raise ValueError("run is never high at one code for a count")
    return found


def outcome(printed, clock_mhz):
    """The code, tuning time and supply currents of a tuning run that ended in done."""
    where = "the tuning run"
    built = printed_figure(printed, "target", where)
    if built != target(clock_mhz):
        raise RuntimeError(f"the logic was compiled for target {built:g}, "
                           f"not {target(clock_mhz)} (make cosim)")
    clock = printed_figure(printed, "clock_mhz", where)
    if abs(clock - clock_mhz) > 1e-6 * clock_mhz:
        raise RuntimeError(f"the logic was compiled for {clock:g} MHz, not {clock_mhz:g} MHz (make cosim)")

    # fail first: a run that stopped on fail has no done either
    if printed_figure(printed, "fail", where) != 0:
        raise RuntimeError("the logic ended with fail")
    if printed_figure(printed, "done", where) != 1:
        raise RuntimeError("done never came")

    code = printed_figure(printed, "code", where)
    if code != int(code) or not 0 <= code < CODES:
        raise RuntimeError(f"{where} ended at code {code:g}")
    result = {"code": int(code)}
    for name in ("tuning_time_us", "tune_idd_ua", "osc_idd_ua"):
        result[name] = printed_figure(printed, name, where)
        if result[name] <= 0:
            raise RuntimeError(f"{where} printed {name} = {result[name]:g}")
    return result


def tune(folder, header, netlist, clock_mhz):
    """The tuning transient from start to done: its outcome, timepoints and CPU time."""
    logic = compiled(clock_mhz)
    if not logic.is_file():
        raise RuntimeError(f"{logic} is not built (make cosim)")
    # ngspice lowercases the deck, model strings too, so the logic goes in by a lowercase name of its own
    place = Path(folder) / "tune"
    place.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(logic, place / "logic.vvp")
    text = deck("tune", header, netlist).replace("$LOGIC", "logic.vvp")
    # ngspice with the Icarus shim once hung at its start, with no CPU, in one run of many; such a run
    # is started again, up to ATTEMPTS runs, and the count of stopped runs is printed
    place, printed = run("tune", text, folder, tolerated=REVERSAL, attempts=ATTEMPTS)
    log = (place / "run.log").read_text()
    stopped = int((place / "stopped.txt").read_text())
    result = {**outcome(printed, clock_mhz), **usage(log), **reversals(log), "stopped": stopped}
    visited = counts(raw.read_plot(place / "tune.raw", "transient"))
    peak_code, peak, _ = max(visited, key=lambda count: count[1])
    return {**result, "counts": len(visited), "osc_peak_code": peak_code, "osc_peak_ua": peak * 1e6,
            "periods": {code: period for code, _, period in visited}}


def measure(folder, header, netlist, clock_mhz, log):
    tuned = tune(folder, header, netlist, clock_mhz)
    code = tuned["code"]
    print(f"clock {clock_mhz:g} MHz, target {target(clock_mhz)}: code {code} after "
          f"{tuned['tuning_time_us']:.1f} us, {tuned['timepoints']:.0f} timepoints, "
          f"{tuned['cpu_s']:.1f} s, {tuned['reversals']} time reversals of at most "
          f"{tuned['reversal_ns']:.1f} ns, {tuned['stopped']} hung runs stopped", file=log)
    print(f"{tuned['counts']} counts, the oscillator's highest mean current {tuned['osc_peak_ua']:.2f} uA "
          f"at code {tuned['osc_peak_code']}", file=log)

    # the ac bench at the tuned code, then the trim search over the same runs
    responses = {}

    def edge(code):
        if code not in responses:
            responses[code] = response(code, folder, header, netlist)
            print(f"code {code}: edge {responses[code]['edge_khz']:.2f} kHz", file=log)
        return responses[code]["edge_khz"] * 1e3

    edge(code)
    idd = supply(code, folder, header, netlist)

    # the oscillator's period over the filter's 1 / edge, at the counted code nearest the tuned one
    counted = min(tuned["periods"], key=lambda visited: (abs(visited - code), visited))
    ratio = tuned["periods"][counted] * edge(counted)
    trim_code, _ = nearest_code(edge)

    edge_khz = responses[code]["edge_khz"]
    return [
        ("clock_mhz", clock_mhz),
        ("target", target(clock_mhz)),
        ("code", code),
        ("tuning_time_us", tuned["tuning_time_us"]),
        ("edge_khz", edge_khz),
        ("error_pct", abs(error_pct(edge_khz))),
        ("idd_ua", idd),
        ("tune_idd_ua", tuned["tune_idd_ua"]),
        ("osc_idd_ua", tuned["osc_idd_ua"]),
        ("osc_peak_ua", tuned["osc_peak_ua"]),
        ("osc_peak_code", tuned["osc_peak_code"]),
        ("ratio_code", counted),
        ("ratio", ratio),
        ("timepoints", tuned["timepoints"]),
        ("cpu_s", tuned["cpu_s"]),
        ("reversals", tuned["reversals"]),
        ("reversal_ns", tuned["reversal_ns"]),
        ("stopped_runs", tuned["stopped"]),
        ("trim_code", trim_code),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aaf.tune")
    parser.add_argument("--clock-mhz", type=float, default=CLOCK_MHZ)
    parser.add_argument("--target", action="store_true", help="print the target count and stop")
    arguments = parser.parse_args(argv)
    if arguments.target:
        print(target(arguments.clock_mhz))
        return 0

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"aaf.tune: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        with open(folder / "tune.log", "w") as log:
            result = measure(folder, header, netlist, arguments.clock_mhz, log)
    except (RuntimeError, ValueError, OSError, raw.RawError) as error:
        print(f"aaf.tune: {error}", file=sys.stderr)
        return 1
    print((folder / "tune.log").read_text(), end="")
    for name, value in result:
        if not math.isfinite(value):
            print(f"aaf.tune: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
