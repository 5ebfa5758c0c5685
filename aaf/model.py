import math
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy import optimize

from aaf import bench, phase, post, raw, response, spectrum
from aaf.bench import deck, run

# integrator: opened bench, its output, its driven input, weights of its two pairs, its mirror's diode
INTEGRATORS = {
    1: ("excess", "v(v1)", "v(in)", 2, 1, "v(x1)"),
    2: ("open2", "v(v2)", "v(v1)", 1, 0, "v(x2)"),
    3: ("open3", "v(v3)", "v(v2)", 1, 0, "v(x3)"),
}

STEP = 5e-3
SHIFTS = [-0.2, -0.1, 0.0, 0.1, 0.2]
CORE = 0.15
SMALL = 10e-3
THD_AMPLITUDE = 40e-3
LIMIT_PCT = 1


@dataclass
class Fit:
    n: float
    second: float
    gm: float
    itail: float
    kcm: float
    vcm_low: float
    edge_cm: float
    c: float
    kc: float
    kc2: float
    pole: float
    level: float
    i0: float
    gout: float
    gcurve: float
    vlow: float
    edge_low: float
    vhigh: float
    edge_high: float
    rdiode: float
    cdiode: float
    kdiode: float = 0

    def card(self, name):
        values = " ".join(f"{field.name}={getattr(self, field.name):.6g}" for field in fields(self))
        return f".model {name} aaf_integrator {values}"


def odd_part(difference, current):
    if not np.allclose(difference, -difference[::-1], atol=1e-9):
        raise ValueError("the difference sweep is not symmetric about zero")
    return (current - current[::-1]) / 2


def slope(x, y, centre, half):
    inside = np.abs(x - centre) <= half + 1e-12
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than three points within {half:g} of {centre:g}")
    return np.polyfit(x[inside] - centre, y[inside], 1)[0]


def fit_tanh(difference, current, n):
    """Per-pair gm from the slope at zero, and the tail current of n tanh-limited pairs."""
    odd = odd_part(difference, current)
    gm = slope(difference, odd, 0, SMALL) / n
    if gm <= 0:
        raise ValueError(f"gm {gm:g} S is not positive")

    def misfit(log_tail):
        tail = math.exp(log_tail)
        return np.sum((odd - n * tail * np.tanh(gm * difference / tail)) ** 2)

    guess = math.log(gm * 0.2)
    best = optimize.minimize_scalar(misfit, bounds=(guess - 4, guess + 4), method="bounded")
    return gm, math.exp(best.x)


def saturated(common, vcm_low, edge):
    return 1 / (1 + np.exp((vcm_low - common) / edge))


def fit_common(common, high, low, level, n, gm):
    """The tails' change with the pairs' common mode, and where they leave saturation."""
    transconductance = (high - low) / (2 * 5e-3) / n
    at_level = np.interp(level, common, transconductance)
    if abs(at_level / gm - 1) > 0.02:
        raise ValueError(f"gm {at_level:g} S in the common-mode sweep against {gm:g} S")
    ratio = transconductance / at_level
    local = slope(common, ratio, level, 0.05)

    # the slope at the level stays the measured one
    def tails(common, vcm_low, edge):
        kcm = local - (1 - saturated(level, vcm_low, edge)) / edge
        return (1 + kcm * (common - level)) * saturated(common, vcm_low, edge) / saturated(level, vcm_low, edge)

    falling = (common <= level - 0.1) & (ratio > 0.05)
    if np.count_nonzero(falling) < 5:
        raise ValueError("the tails do not leave saturation inside the common-mode sweep")
    guess = (common[falling][np.argmin(np.abs(ratio[falling] - 0.5))], 0.05)
    (vcm_low, edge), _ = optimize.curve_fit(tails, common[falling], ratio[falling], p0=guess)

    # Tails that stay saturated fit as well with a half point anywhere below the sweep.
    if vcm_low < common[falling].min():
        raise ValueError(f"the tails do not leave saturation inside the common-mode sweep "
                         f"(half at {vcm_low:.3f} V)")
    kcm = local - (1 - saturated(level, vcm_low, edge)) / edge
    return kcm, vcm_low, abs(edge)


def fit_diode(difference, current, diode, frequency, admittance):
    """The diode's resistance to the pairs' current, and the capacitance whose current follows its node."""
    # half of the output's current is the diode's change, with the tails held
    near = np.abs(difference) <= SMALL + 1e-12
    if np.count_nonzero(near) < 3:
        raise ValueError(f"fewer than three points within {SMALL:g} of zero difference")
    resistance = -np.polyfit(current[near] / 2, diode[near], 1)[0]
    if resistance <= 0:
        raise ValueError(f"the diode's node rises with its current ({resistance:g} ohm)")

    capacitance = admittance.imag / (2 * np.pi * frequency)
    if capacitance <= 0:
        raise ValueError(f"the current that follows the diode is not capacitive ({capacitance:g} F)")
    return resistance, capacitance


def tail_slope(kcm, vcm_low, edge_cm, level):
    """The model's tails' relative change with common mode at the level, in 1/V."""
    return kcm + (1 - saturated(level, vcm_low, edge_cm)) / edge_cm


def fit_carried(common, node, level, rdiode, weight, tail, gm_slope):
    """How much faster than their gm the tails' current, which the diode carries, moves with
    common mode: the relative slope beyond the gm's, in 1/V."""
    carried = -slope(common, node, level, 0.05) / rdiode
    if carried <= 0:
        raise ValueError(f"the diode's current falls as the common mode rises ({carried:g} S)")
    return 2 * carried / (weight * tail) - gm_slope


def exponential_edge(level, excess, tail):
    """The level where the excess current reaches a tail current, and its slope in volts."""
    usable = (excess > 0.03 * tail) & (excess < 3 * tail)
    if np.count_nonzero(usable) < 3:
        raise ValueError("the output range's edge is not inside the level sweep")
    rate, offset = np.polyfit(level[usable], np.log(excess[usable] / tail), 1)
    return -offset / rate, 1 / abs(rate)


def fit_level(levels, current, level, tail):
    """Output current about the operating level, and the range where devices stay saturated."""
    inside = np.abs(levels - level) <= CORE + 1e-12
    coefficients = np.polyfit(levels[inside] - level, current[inside], 3)[::-1]
    i0, first, second = coefficients[:3]
    core = i0 + first * (levels - level) + second * (levels - level) ** 2

    above = levels > level + CORE
    below = levels < level - CORE
    vhigh, edge_high = exponential_edge(levels[above], (core - current)[above], tail)
    vlow, edge_low = exponential_edge(levels[below], (current - core)[below], tail)
    return dict(i0=i0, gout=-first, gcurve=-second, vlow=vlow, edge_low=edge_low,
                vhigh=vhigh, edge_high=edge_high)


def fit_ac(frequency, gain, n, gm, gout, follow=0):
    """Integrating capacitance and parasitic pole from the response about unity gain.

    follow is the capacitance through which the model's diode term passes the driven input
    to the output; the pole must not take that share up.
    """
    frequency, gain = phase.sweep(frequency, gain)
    falls = np.flatnonzero((np.abs(gain[:-1]) >= 1) & (np.abs(gain[1:]) < 1))
    if falls.size == 0:
        raise ValueError("the opened integrator never falls through unity")
    unity = frequency[falls[0]]
    band = (frequency >= unity / 3) & (frequency <= unity * 3)
    omega = 2 * np.pi * frequency[band]

    def misfit(logs):
        capacitance, pole = np.exp(logs)
        model = ((n * gm / (1 + 1j * omega / (2 * np.pi * pole)) - 1j * omega * follow)
                 / (1j * omega * capacitance + gout))
        ratio = np.log(model / gain[band])
        return np.concatenate([ratio.real, ratio.imag])

    start = np.log([n * gm / (2 * np.pi * unity), 30 * unity])
    result = optimize.least_squares(misfit, start)
    if not result.success:
        raise ValueError(f"the ac fit did not converge: {result.message}")
    capacitance, pole = np.exp(result.x)
    return capacitance, pole, float(np.max(np.abs(result.fun)))


def dc_sweep(folder, name):
    plot = raw.read_plot(folder / name, "dc")
    return plot["v(v-sweep)"].real, plot["i(vhold)"].real


def fit_integrator(number, folder, header, netlist, level, code, log):
    opened, output, driven, n, second, diode = INTEGRATORS[number]
    held, _ = run(f"held{number}", deck(f"held{number}", header, netlist, code=code), folder)
    difference, current = dc_sweep(held, f"held{number}_difference.raw")
    gm, tail = fit_tanh(difference, current, n)

    common, high = dc_sweep(held, f"held{number}_common_high.raw")
    _, low = dc_sweep(held, f"held{number}_common_low.raw")
    kcm, vcm_low, edge_cm = fit_common(common, high, low, level, n, gm)
    gm_slope = tail_slope(kcm, vcm_low, edge_cm, level)

    node = raw.read_plot(held / f"held{number}_difference.raw", "dc")[diode].real
    plot = raw.read_plot(held / f"held{number}_diode.raw", "ac")
    admittance = plot["i(vhold)"][0] / plot[diode][0]
    rdiode, cdiode = fit_diode(difference, current, node, plot["frequency"].real[0], admittance)

    # the diode's node at zero difference, between the two common-mode sweeps
    node = sum(raw.read_plot(held / f"held{number}_common_{side}.raw", "dc")[diode].real
               for side in ("high", "low")) / 2
    kdiode = fit_carried(common, node, level, rdiode, n + second, tail, gm_slope)

    # the diode's share of the opened response, which the pole must leave to it
    follow = cdiode * rdiode * n * tail * (gm_slope + kdiode) / 4

    levels, current = dc_sweep(held, f"held{number}_level.raw")
    static = fit_level(levels, current, level, tail)

    capacitances = []
    for shift in SHIFTS:
        parameters = {"target": level + shift}
        folder_ac, _ = run(f"{opened}_{shift * 1e3:+.0f}m",
                           deck(opened, header, netlist, code=code, parameters=parameters), folder)
        plot = raw.read_plot(folder_ac / f"{opened}.raw", "ac")
        gain = plot[output] / plot[driven]
        conductance = -slope(levels, current, level + shift, 2 * STEP)
        fitted = fit_ac(plot["frequency"].real, gain, n, gm, conductance, follow)
        capacitances.append(fitted[0])
        if shift == 0:
            capacitance, pole, residual = fitted
    kc2, kc, _ = np.polyfit(SHIFTS, np.array(capacitances) / capacitance - 1, 2)

    fit = Fit(n=n, second=second, gm=gm, itail=tail, kcm=kcm, vcm_low=vcm_low, edge_cm=edge_cm,
              c=capacitance, kc=kc, kc2=kc2, pole=pole, level=level, **static,
              rdiode=rdiode, cdiode=cdiode, kdiode=kdiode)
    print(f"integrator {number}: gm {gm * 1e6:.3f} uS a pair, tail {tail * 1e6:.3f} uA, "
          f"kcm {kcm:.4f}/V, tails half at {vcm_low:.3f} V, C {capacitance * 1e12:.3f} pF "
          f"({kc * 100:+.2f}%/V, {kc2 * 100:+.2f}%/V2), pole {pole / 1e6:.2f} MHz, "
          f"gout {static['gout'] * 1e9:.1f} nS, range {static['vlow']:.3f} to "
          f"{static['vhigh']:.3f} V, diode {rdiode / 1e3:.2f} kOhm with {cdiode * 1e12:.3f} pF on its node, "
          f"carrying the tails {kdiode:+.3f}/V faster than their gm; "
          f"ac misfit {residual:.4f}", file=log)
    return fit


def fit_filter(folder, header, netlist, level, code=None, log=sys.stdout):
    fits = {number: fit_integrator(number, folder, header, netlist, level, code, log)
            for number in INTEGRATORS}
    cards = folder / "fit.spice"
    cards.write_text("".join(fits[number].card(f"integrator{number}") + "\n" for number in fits))
    return cards


def model_deck(bench, header, netlist, cards, code=None, **parameters):
    return deck(bench, header, netlist, code=code, includes=[cards],
                parameters={name: float(value) for name, value in parameters.items()})


def model_edge(folder, header, netlist, cards, code=None, name="model_ac"):
    place, _ = run(name, model_deck("model_ac", header, netlist, cards, code), folder, osdi=True)
    return dict(post.ac(place))


def tone_figures(place, frequency):
    plot = raw.read_plot(place / "thd.raw", "transient")
    time, output = plot["time"], plot["v(out)"]
    stop = time[-1]
    start = stop - 100e-6
    amplitudes = np.abs(spectrum.harmonics(time, output, frequency, start, stop, 9))
    return {
        "thd_pct": spectrum.thd_percent(time, output, frequency, start, stop),
        "h2_pct": 100 * amplitudes[1] / amplitudes[0],
        "h3_pct": 100 * amplitudes[2] / amplitudes[0],
        "out_amplitude_mv": amplitudes[0] * 1e3,
    }


def model_thd(folder, header, netlist, cards, amplitude, name, frequency=50e3):
    text = model_deck("model_thd", header, netlist, cards, amplitude=amplitude, frequency=frequency)
    place, _ = run(name, text, folder, osdi=True)
    return tone_figures(place, frequency)


def limit_amplitude(folder, header, netlist, cards, log):
    """Input amplitude of the 50 kHz tone whose THD on the model is 1%, by bisection in log."""
    measured = {}

    def thd(amplitude):
        figures = model_thd(folder, header, netlist, cards, amplitude, f"model_thd_{amplitude * 1e3:.2f}m")
        measured[amplitude] = figures
        print(f"amplitude {amplitude * 1e3:.2f} mV: THD {figures['thd_pct']:.4f}%", file=log)
        return figures["thd_pct"]

    low = THD_AMPLITUDE
    if thd(low) >= LIMIT_PCT:
        raise ValueError(f"THD is {LIMIT_PCT}% already at {low * 1e3:g} mV")
    high = low * 2
    while thd(high) < LIMIT_PCT:
        low, high = high, high * 2
        if high > 1.0:
            raise ValueError("THD stays under 1% up to 1 V")
    for _ in range(6):
        middle = math.sqrt(low * high)
        if thd(middle) < LIMIT_PCT:
            low = middle
        else:
            high = middle

    # between the last two, THD taken as a power of amplitude
    below, above = measured[low]["thd_pct"], measured[high]["thd_pct"]
    power = math.log(above / below) / math.log(high / low)
    amplitude = low * (LIMIT_PCT / below) ** (1 / power)
    output = np.interp(math.log(amplitude), [math.log(low), math.log(high)],
                       [measured[low]["out_amplitude_mv"], measured[high]["out_amplitude_mv"]])
    return amplitude, output / 1e3


def transistor(bench, folder, header, netlist):
    place, printed = run(bench, deck(bench, header, netlist), folder)
    return place, printed


def netlist_kind(netlist):
    text = Path(netlist).read_text()
    extracted = [number for number in (1, 2, 3) if f"aaf_int{number}, extracted" in text]
    if not extracted:
        return "the schematic integrators"
    if len(extracted) == 3:
        return "the extracted integrators 1, 2 and 3"
    schematic = [number for number in (1, 2, 3) if number not in extracted]
    return f"the {named('extracted', extracted)} and {named('schematic', schematic)}"


def named(kind, numbers):
    plural = "s" if len(numbers) > 1 else ""
    return f"{kind} integrator{plural} {' and '.join(map(str, numbers))}"


def measure(folder, header, netlist, level, log):
    cards = fit_filter(folder, header, netlist, level, log=log)

    edge = model_edge(folder, header, netlist, cards)["edge_khz"]
    place, _ = transistor("ac", folder, header, netlist)
    reference = dict(post.ac(place))["edge_khz"]

    distortion = model_thd(folder, header, netlist, cards, THD_AMPLITUDE, "model_thd")["thd_pct"]
    place, _ = transistor("thd", folder, header, netlist)
    reference_distortion = dict(post.thd(place))["thd_pct"]

    amplitude, output = limit_amplitude(folder, header, netlist, cards, log)
    place, _ = run("thd_at_limit", deck("thd", header, netlist, parameters={"amplitude": amplitude}), folder)
    distortion_at_limit = dict(post.thd(place))["thd_pct"]
    _, noise = transistor("noise", folder, header, netlist)
    if "vn_uv" not in noise:
        raise RuntimeError("the noise bench printed no vn_uv")
    dynamic_range = response.decibels(output / math.sqrt(2) / (noise["vn_uv"] * 1e-6))

    return [
        ("edge_khz", edge),
        ("transistor_edge_khz", reference),
        ("edge_error_pct", abs(edge / reference - 1) * 100),
        ("thd_pct", distortion),
        ("transistor_thd_pct", reference_distortion),
        ("thd_ratio", distortion / reference_distortion),
        ("limit_amplitude_mv", amplitude * 1e3),
        ("transistor_thd_at_limit_pct", distortion_at_limit),
        ("noise_uv", noise["vn_uv"]),
        ("dr_db", dynamic_range),
    ]


def main():
    return bench.command("aaf.model", "model.log", measure, netlist_kind)


if __name__ == "__main__":
    sys.exit(main())
