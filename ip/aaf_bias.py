import sys
from pathlib import Path

# resistor at code 32, drawn as unit strips of two trim steps each: R is 38.5 strips, the fixed
# part 23 of them (0.5974 R) and the six binary segments one step (0.01299 R) to 32 steps, the
# one-step segment as two strips in parallel
MIDCODE_OHM = 66.55e3
BITS = 6
FIXED_STRIPS = 23
STEPS_PER_STRIP = 2

# arrays of series by parallel fingers
REFERENCE_GRID = 4
PMOS_GRID = 2
DIODE_GRID = 3

# the follower's line runs at a quarter of the reference's current, at its current density
LINE_SERIES = 4

FINGER = "sky130_fd_pr__nfet_01v8_lvt w=1.25 l=9.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08"
TAIL_UNIT = "sky130_fd_pr__nfet_01v8 w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58"
SINK_UNIT = "sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58"
PMOS_UNIT = "sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58"
SWITCH = "sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58"
SMALL_PMOS = "sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
SMALL_NMOS = "sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
PULL_UP = "sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"

# res_high_po at w=0.69 from the kit's model: a head of 345.8 ohm um and 325 ohm/sq of body
HEAD_OHM = 345.8312 / (0.689 + 0.1558)
BODY_OHM_PER_UM = 325 / 0.689


def length_um(ohm):
    return (ohm - HEAD_OHM) / BODY_OHM_PER_UM - 0.247


def strip_ohm():
    steps_at_midcode = 2 ** BITS - 1 - 2 ** (BITS - 1)
    return MIDCODE_OHM / (FIXED_STRIPS + steps_at_midcode / STEPS_PER_STRIP)


def dummies(name, net, gate, body, device, count, note):
    """The layout's dummy fingers with both contacts on one net; those wholly on a supply are not listed."""
    return [f"x{name}{index} {net} {gate} {net} {body} {device} $ "
            f"{note if index == 1 else f'as x{name}1'}" for index in range(1, count + 1)]


def grid(name, drain, gate, source, body, device, series, parallel, note):
    """Series-parallel array with the unit's W/L at series x parallel times its area."""
    lines = []
    count = 0
    for column in range(1, parallel + 1):
        for row in range(1, series + 1):
            count += 1
            top = drain if row == 1 else f"{name}{column}_{row - 1}"
            bottom = source if row == series else f"{name}{column}_{row}"
            comment = note if count == 1 else f"as x{name}1"
            lines.append(f"x{name}{count} {top} {gate} {bottom} {body} {device} $ {comment}")
    return lines


def netlist():
    area = REFERENCE_GRID ** 2
    lines = [
        "* written by ip/aaf_bias.py, which holds the sizes: edit the script, not this file",
        f".subckt aaf_bias en {' '.join(f'trim{bit}' for bit in range(BITS))} nbias nsf park vdd vss",
        "",
        "* enable inverter, whose output parks the signal nodes",
        f"xinvert_up park en vdd vdd {SMALL_PMOS} $ L = 1 for low leakage",
        f"xinvert_down park en vss vss {SMALL_NMOS} $ L = 1 for low leakage",
        "",
        "* reference",
    ]
    lines += grid("reference", "ngate", "ngate", "vss", "vss", FINGER, REFERENCE_GRID,
                  REFERENCE_GRID,
                  f"the pair's finger at {area} times its area: 0.50% of edge sigma "
                  "(spread bench at tt, schematic)")
    lines += ["", "* k device, two references"]
    lines += grid("scaled", "pgate", "ngate", "top", "vss", FINGER, REFERENCE_GRID,
                  2 * REFERENCE_GRID,
                  "K = 2: gm R moves half as far as with K = 4 when the mobility shifts the inversion level")
    lines += dummies("dummy_scaled", "top", "vss", "vss", FINGER, 2 * REFERENCE_GRID,
                     "the layout's dummy finger at each end of a diffusion of two k columns, "
                     "whose outer contacts are on top")

    lines += ["", "* pmos mirror"]
    pmos_note = (f"W=4 L=20, {PMOS_GRID} by {PMOS_GRID}: low gm/Id at 320 um2, 0.43% of edge "
                 "sigma for this one (spread bench at tt, schematic)")
    lines += grid("mirror", "pgate", "pgate", "vdd", "vdd", PMOS_UNIT, PMOS_GRID, PMOS_GRID,
                  pmos_note)
    lines += grid("copy_reference", "ngate", "pgate", "vdd", "vdd", PMOS_UNIT, PMOS_GRID,
                  PMOS_GRID, "as xmirror1")
    lines += dummies("dummy_pgate", "pgate", "vdd", "vdd", PMOS_UNIT, 2,
                     "the layout's dummy finger beside a mirror column, gate on vdd")
    lines += dummies("dummy_ngate", "ngate", "vdd", "vdd", PMOS_UNIT, 2, "as xdummy_pgate1")

    top_steps = 2 ** (BITS - 1)
    unit = f"sky130_fd_pr__res_high_po w=0.69 l={length_um(strip_ohm()):.2f}"
    lines += ["", f"* degeneration resistor, {MIDCODE_OHM / 1e3:.2f} kOhm at code {top_steps}, "
              "leaving the slow and fast edges equal margins to the window "
              "(ac bench, five cells extracted)"]
    nodes = ["top"] + [f"fixed{index}" for index in range(1, FIXED_STRIPS)] + [f"tap{top_steps}"]
    for index in range(FIXED_STRIPS):
        comment = (f"{strip_ohm():.0f} ohm, two trim steps: {FIXED_STRIPS} make the fixed part"
                   if index == 0 else "as xfixed1")
        lines.append(f"xfixed{index + 1} {nodes[index]} {nodes[index + 1]} vss {unit} $ {comment}")
    segments = [2 ** bit for bit in reversed(range(BITS))]
    taps = [f"tap{steps}" for steps in segments] + ["vss"]
    for index, steps in enumerate(segments):
        if steps < STEPS_PER_STRIP:
            for strip in range(1, STEPS_PER_STRIP + 1):
                comment = "two strips in parallel make one step" if strip == 1 else f"as xsegment{steps}_1"
                lines.append(f"xsegment{steps}_{strip} {taps[index]} {taps[index + 1]} vss {unit} $ "
                             f"{comment}")
            continue
        count = steps // STEPS_PER_STRIP
        chain = [taps[index]] + [f"segment{steps}_{strip}" for strip in range(1, count)] + [taps[index + 1]]
        for strip in range(count):
            strips = f"{count} strips" if count > 1 else "one strip"
            comment = f"{steps} steps in {strips}" if strip == 0 else f"as xsegment{steps}_1"
            lines.append(f"xsegment{steps}_{strip + 1} {chain[strip]} {chain[strip + 1]} vss {unit} $ "
                         f"{comment}")
    for end in (1, 2):
        comment = "the layout's dummy strip at each end of the row" if end == 1 else "as xdummy_strip1"
        lines.append(f"xdummy_strip{end} vss vss vss {unit} $ {comment}")

    lines += ["", "* trim switches"]
    for index, steps in enumerate(segments):
        comment = "about 50 ohm at ss: 3% of the 1x segment" if index == 0 else f"as xshort{top_steps}"
        lines.append(f"xshort{steps} {taps[index]} trim{BITS - 1 - index} {taps[index + 1]} vss {SWITCH} $ {comment}")

    lines += ["", "* output lines"]
    lines += grid("copy_bias", "nbias", "pgate", "vdd", "vdd", PMOS_UNIT, PMOS_GRID, PMOS_GRID,
                  "as xmirror1")
    lines += dummies("dummy_nbias", "nbias", "vdd", "vdd", PMOS_UNIT, 2, "as xdummy_pgate1")
    lines += grid("diode_bias", "nbias", "nbias", "vss", "vss", TAIL_UNIT, DIODE_GRID, DIODE_GRID,
                  f"the tail unit at {DIODE_GRID ** 2} times its area: 0.17% of edge sigma "
                  "(spread bench at tt, schematic)")
    lines += grid("copy_follower", "nsf", "pgate", "vdd", "vdd", PMOS_UNIT, LINE_SERIES, 1,
                  f"the mirror's area in one column of {LINE_SERIES}: a quarter of its current "
                  "with the same mismatch")
    lines += dummies("dummy_nsf", "nsf", "vdd", "vdd", PMOS_UNIT, 1, "as xdummy_pgate1")
    lines += grid("diode_follower", "nsf", "nsf", "vss", "vss", SINK_UNIT, LINE_SERIES, 1,
                  "a quarter of the sink unit's W/L, so nsf sits where it would at the full current")

    lines += [
        "",
        "* start-up",
        f"xpull_enable weak0 park vdd vdd {PULL_UP} $ cuts the pull-up while disabled",
        f"xpull1 weak1 ngate weak0 vdd {PULL_UP} $ three at L = 20 in series: under 50 nA running",
        f"xpull2 weak2 ngate weak1 vdd {PULL_UP} $ in series",
        f"xpull3 kick ngate weak2 vdd {PULL_UP} $ in series",
        "xsense kick ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 "
        "$ 1.5 times the reference's W/L: outpulls the pull-up",
        "xkick pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 "
        "$ small: only has to start the mirror",
        "",
        "* hold off while disabled",
        f"xhold_pgate pgate en vdd vdd {SMALL_PMOS} $ L = 1 for low leakage",
    ]
    for net in ("ngate", "nbias", "nsf", "kick"):
        lines.append(f"xhold_{net} {net} park vss vss {SMALL_NMOS} $ L = 1 for low leakage")
    lines += ["", ".ends aaf_bias", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix(".spice")
    target.write_text(netlist())
