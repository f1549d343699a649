import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kahtune.isf import CHARGE_FRACTION, Curve, IsfError, gamma, q_max
from kahtune.sim import spice
from kahtune.sim.netlist import IBIAS, read_cell

STEPS_PER_PERIOD = 100
PULSE_FRACTION = 0.02
SETTLE = 30e-9
TAIL_CYCLES = 2
KICK = "pulse(0 200u 0.1n 50p 50p 0.5n 1)"


@dataclass(frozen=True)
class Form:
    phases: int
    spacing: int
    nodes: tuple
    symmetric: dict = field(default_factory=dict)


SHORT = Form(16, 8, ("outp", "tail"), {"outn": ("outp", math.pi)})
FULL = Form(32, 12, ("outp", "outn", "tail"))


class Vco:
    """Copies of vco_core for one transient, with the bias and kick of the osc bench.

    into maps a net of the core to a dc current driven into it in every copy, and watch names the nets whose
    mean and fundamental the settling run reads."""

    def __init__(self, header, netlist, vtune, l_diff, ibias=IBIAS, into=None, watch=()):
        self.header = header
        self.netlist = Path(netlist)
        self.vtune = vtune
        self.l_node = l_diff / 2
        self.ibias = ibias
        self.into = dict(into or {})
        self.watch = tuple(watch)
        for net in (*self.into, *self.watch):
            if not re.fullmatch(r"[a-z][a-z0-9_]*", net):
                raise IsfError(f"cannot name a source or probe after the net '{net}'")

    def shared(self):
        return (f'.include "{self.netlist.resolve()}"\n'
                "Vdd vdd 0 {vdd}\n"
                f"Vtune vtune 0 {self.vtune:g}\n")

    def copy(self, k):
        extra = "".join(f"I{net}{k} 0 {self.node(k, net)} dc {value:.12g}\n" for net, value in self.into.items()
                        if value)
        return (f"Ibias{k} vdd ibias{k} {self.ibias:.12g}\n"
                f"Xdut{k} outp{k} outn{k} vtune ibias{k} vdd 0 vco_core\n"
                f"Ikick{k} outn{k} outp{k} {KICK}\n" + extra)

    def node(self, k, net):
        if net in ("outp", "outn", "ibias"):
            return f"{net}{k}"
        return f"xdut{k}.{net}"

    def signal(self, k):
        return f"outp{k}", f"outn{k}"

    def supply(self):
        return "Vdd"

    def probe(self):
        return "xdut0.tail"

    def watched(self):
        return self.watch


class IdealLc:
    """A single-node LC oscillator with a cubic negative conductance, for testing the extraction."""

    def __init__(self, inductance=2e-9, capacitance=1.873e-12, loss=1e-3, g1=2e-3, g3=5.333e-3):
        self.inductance, self.capacitance = inductance, capacitance
        self.loss, self.g1, self.g3 = loss, g1, g3
        self.header = ""
        self.l_node = inductance

    def shared(self):
        return ""

    def copy(self, k):
        return (f"L{k} a{k} 0 {self.inductance:g}\n"
                f"C{k} a{k} 0 {self.capacitance:g}\n"
                f"R{k} a{k} 0 {1 / self.loss:g}\n"
                f"B{k} a{k} 0 I = {-self.g1:g}*v(a{k}) + {self.g3:g}*v(a{k})*v(a{k})*v(a{k})\n"
                f"Ikick{k} 0 a{k} pulse(0 1m 0.1n 50p 50p 0.2n 1)\n")

    def node(self, k, net):
        return f"a{k}"

    def signal(self, k):
        return f"a{k}", None

    def supply(self):
        return None

    def probe(self):
        return None

    def watched(self):
        return ()


# raw file

def crossings(time, value):
    """Zero crossings of a sampled waveform, each the root of the cubic through the two samples on
    either side, with rising True for an upward crossing."""
    sign = value > 0
    index = np.flatnonzero(sign[1:] != sign[:-1])
    index = index[(index >= 1) & (index + 2 < value.size)]
    if index.size == 0:
        return np.empty(0), np.empty(0, dtype=bool)
    window = index[:, None] + np.arange(-1, 3)
    origin = time[index]
    x = time[window] - origin[:, None]
    y = value[window]

    # divided differences of the cubic
    first = np.diff(y, axis=1) / (x[:, 1:] - x[:, :-1])
    second = np.diff(first, axis=1) / (x[:, 2:] - x[:, :-2])
    third = (second[:, 1] - second[:, 0]) / (x[:, 3] - x[:, 0])

    root = -y[:, 1] / first[:, 1]
    for _ in range(4):
        a, b, c = root - x[:, 0], root - x[:, 1], root - x[:, 2]
        level = y[:, 0] + first[:, 0] * a + second[:, 0] * a * b + third * a * b * c
        slope = first[:, 0] + second[:, 0] * (a + b) + third * (a * b + b * c + a * c)
        root = root - level / slope
    if not np.all(np.isfinite(root)) or np.any(root < 0) or np.any(root > x[:, 2]):
        raise IsfError("a zero crossing left the interval between its two samples")
    return origin + root, value[index + 1] > value[index]


def period(time, value, start):
    """Mean period and the last rising crossing of a waveform after start.

    Only the samples from start on are read, because the start from the operating point holds spurious
    crossings near zero difference."""
    since = max(int(np.searchsorted(time, start)) - 2, 0)
    times, rising = crossings(time[since:], value[since:])
    up = times[rising & (times >= start)]
    if len(up) < 3:
        raise IsfError(f"only {len(up)} rising crossings after {start * 1e9:.1f} ns; the oscillator did not settle")
    return float((up[-1] - up[0]) / (len(up) - 1)), float(up[-1])


# decks

def pulses(times, charge, width):
    peak = 2 * charge / width
    points = ["0 0"]
    for t in times:
        points += [f"{t:.15e} 0", f"{t + width / 2:.15e} {peak:.15e}", f"{t + width:.15e} 0"]
    return " ".join(points)


def deck(oscillator, copies, injections, stop, step, title, probes=()):
    """One transient of several copies; injections maps a copy to (net, times, charge, width)."""
    lines = [f"* {title}", oscillator.header, oscillator.shared()]
    saved = [f"v({probe})" for probe in probes]
    for k in range(copies):
        lines.append(oscillator.copy(k))
        plus, minus = oscillator.signal(k)
        saved += [f"v({plus})"] + ([f"v({minus})"] if minus else [])
    for k, (net, times, charge, width) in injections.items():
        lines.append(f"Iinj{k} 0 {oscillator.node(k, net)} pwl({pulses(times, charge, width)})")
    supply = oscillator.supply()
    if supply:
        saved.append(f"i({supply})")
    saved = list(dict.fromkeys(saved))
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {' '.join(saved)}",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        f"write {title}.raw {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def waveform(vectors, oscillator, k):
    plus, minus = oscillator.signal(k)
    try:
        value = vectors[f"v({plus})"]
        if minus:
            value = value - vectors[f"v({minus})"]
    except KeyError as missing:
        raise IsfError(f"the raw file has no {missing}") from None
    return value


def read(folder, title):
    vectors = spice.read_raw(Path(folder) / f"{title}.raw")
    if "time" not in vectors:
        raise IsfError(f"{title}.raw has no time vector")
    return vectors


# settled state

@dataclass(frozen=True)
class Settled:
    period: float
    crossing: float
    amplitude: float
    current: float | None
    tail: float | None = None
    means: dict = field(default_factory=dict)
    swings: dict = field(default_factory=dict)


def fundamental(time, value, period):
    """Complex amplitude of the fundamental of a waveform sampled over whole periods."""
    rotation = np.exp(-2j * np.pi * time / period)
    return complex(2 * np.trapezoid(value * rotation, time) / (time[-1] - time[0]))


def settle(oscillator, folder, settle_time=SETTLE, guess=1 / 2.6e9):
    """One copy run to a settled state; its period, a rising crossing near the end, peak, supply current and
    the tail's mean voltage over the last cycles, and the mean and fundamental of each watched net."""
    step = guess / STEPS_PER_PERIOD
    stop = settle_time + 5 * guess
    probe = oscillator.probe()
    watched = {net: oscillator.node(0, net) for net in oscillator.watched()}
    probes = ([probe] if probe else []) + list(watched.values())
    spice.run(folder, "settle", deck(oscillator, 1, {}, stop, step, "settle", probes))
    vectors = read(folder, "settle")
    time = vectors["time"]
    value = waveform(vectors, oscillator, 0)
    t, crossing = period(time, value, settle_time - 5 * guess)
    window = time >= crossing - 3 * t
    amplitude = float((value[window].max() - value[window].min()) / 2)
    current = None
    supply = oscillator.supply()
    if supply:
        i = vectors.get(f"i({supply.lower()})")
        if i is None:
            raise IsfError(f"the raw file has no current of {supply}; it holds {', '.join(vectors)}")
    ends = window & (time <= crossing)
    span = time[ends][-1] - time[ends][0]
    if supply:
        current = float(-np.trapezoid(i[ends], time[ends]) / span)
    tail = None
    if probe:
        v = vectors.get(f"v({probe})")
        if v is None:
            raise IsfError(f"the raw file has no v({probe}); it holds {', '.join(vectors)}")
        tail = float(np.trapezoid(v[ends], time[ends]) / span)
    means, swings = {}, {}
    for net, node in watched.items():
        v = vectors.get(f"v({node})")
        if v is None:
            raise IsfError(f"the raw file has no v({node}); it holds {', '.join(vectors)}")
        means[net] = float(np.trapezoid(v[ends], time[ends]) / span)
        swings[net] = fundamental(time[ends], v[ends], t)
    return Settled(t, crossing, amplitude, current, tail, means, swings)


# impulses

def schedule(state, fractions, spacing, start_after):
    """Impulse start times at the given fractions of a cycle, one every spacing cycles, from the first rising
    crossing past start_after."""
    t = state.period
    first = state.crossing + math.ceil((start_after - state.crossing) / t) * t
    width = PULSE_FRACTION * t
    return [first + (m * spacing + fraction) * t - width / 2 for m, fraction in enumerate(fractions)], width


@dataclass(frozen=True)
class Steps:
    phase: np.ndarray
    step: np.ndarray
    largest_before: float


def phase_steps(time, reference, perturbed, impulses, width, stop, period):
    """Phase step after each impulse and the phase of the copy that the impulse met.

    The copy's phase at a crossing is 2 pi (t_ref - t_copy)/T, positive for an advance, and it is
    followed crossing by crossing, so that it may build up past half a cycle. The step of impulse j is
    the mean over the last rising and falling crossings before impulse j+1 less the same before impulse j."""
    # crossings from a few cycles before the first impulse, because the start from the operating point
    # holds spurious ones near zero difference, and the reference's stop a cycle early so that a copy
    # that has fallen behind still has a partner for each of them
    since = time >= impulses[0] - 3 * period
    until = stop - period
    ref_times, ref_rising = crossings(time[since], reference[since])
    keep = ref_times < until
    ref_times, ref_rising = ref_times[keep], ref_rising[keep]
    times, rising = crossings(time[since], perturbed[since])
    if len(times) < len(ref_times):
        raise IsfError(f"{len(times)} crossings against {len(ref_times)} in the reference; a copy stopped")
    times, rising = times[:len(ref_times)], rising[:len(ref_times)]
    if np.any(rising != ref_rising):
        raise IsfError("a copy's crossings do not alternate with the reference's; a copy slipped a cycle")
    lag = ref_times - times
    if abs(lag[0]) > period / 4 or np.any(np.abs(np.diff(lag)) > period / 4):
        raise IsfError("a copy moved by more than a quarter period between two crossings")
    local = np.gradient(ref_times) * 2
    phase = 2 * np.pi * lag / local

    def before(t):
        picked = np.nonzero((ref_times < t) & (times < t))[0][-2:]
        if len(picked) < 2:
            raise IsfError(f"fewer than two crossings before {t * 1e9:.3f} ns")
        return float(phase[picked].mean())

    ups = times[rising]
    ref_ups = ref_times[ref_rising]
    ends = list(impulses[1:]) + [until]
    steps, phases = [], []
    for start, end in zip(impulses, ends):
        centre = start + width / 2
        last = ups[ups <= centre]
        after = ups[ups > centre]
        if len(last) == 0 or len(after) == 0:
            raise IsfError(f"impulse at {centre * 1e9:.3f} ns has no rising crossing on both sides")
        cycle = ref_ups[ref_ups > centre][:1] - ref_ups[ref_ups <= centre][-1:]
        if len(cycle) == 0:
            raise IsfError(f"impulse at {centre * 1e9:.3f} ns lies outside the reference's crossings")
        phases.append(2 * np.pi * (centre - last[-1]) / cycle[0])
        steps.append(before(end) - before(start))
    return Steps(np.array(phases), np.array(steps), float(np.max(np.abs(phase[ref_times < impulses[0]]), initial=0.0)))


def inject(oscillator, folder, title, state, plan, spacing, settle_time, steps_per_period):
    """One transient of the reference copy and one copy for each entry of plan, {label: (net, fractions, charge)};
    {label: Steps}."""
    t = state.period
    step = t / steps_per_period
    injections, times = {}, {}
    stop = 0.0
    for k, (label, (net, fractions, charge)) in enumerate(plan.items(), start=1):
        impulses, width = schedule(state, fractions, spacing, settle_time)
        injections[k] = (net, impulses, charge, width)
        times[label] = (k, impulses)
        stop = max(stop, impulses[-1] + (spacing + TAIL_CYCLES) * t)

    spice.run(folder, title, deck(oscillator, len(plan) + 1, injections, stop, step, title))
    vectors = read(folder, title)
    time = vectors["time"]
    reference = waveform(vectors, oscillator, 0)
    return {label: phase_steps(time, reference, waveform(vectors, oscillator, k), impulses, width, stop, t)
            for label, (k, impulses) in times.items()}


@dataclass
class Result:
    state: Settled
    q: float
    charge: float
    curves: dict
    steps: dict


def measure(oscillator, folder, form, settle_time=SETTLE, fraction=CHARGE_FRACTION, steps_per_period=STEPS_PER_PERIOD,
            state=None):
    """Gamma at each injected net of the form, from one transient after a settling run (or a given settled state)."""
    folder = Path(folder)
    state = state or settle(oscillator, folder, settle_time)
    v_peak = state.amplitude if oscillator.signal(0)[1] is None else state.amplitude / 2
    q = q_max(oscillator.l_node, 1 / state.period, v_peak)
    charge = fraction * q
    fractions = [j / form.phases for j in range(form.phases)]
    plan = {net: (net, fractions, charge) for net in form.nodes}
    found = inject(oscillator, folder, "isf", state, plan, form.spacing, settle_time, steps_per_period)

    curves = {net: Curve(net, steps.phase, gamma(steps.step, charge, q)) for net, steps in found.items()}
    for net, (source, turn) in form.symmetric.items():
        curves[net] = curves[source].shifted(net, turn)
    return Result(state, q, charge, curves, found)


@dataclass(frozen=True)
class Linearity:
    net: str
    phase: np.ndarray
    single: np.ndarray
    double: np.ndarray
    tolerance: float

    @property
    def error(self):
        return float(np.max(np.abs(self.double - 2 * self.single)))

    @property
    def passed(self):
        return self.error <= self.tolerance


LINEARITY_PHASES = 3
LINEARITY_TOLERANCE = 0.1


def linearity(oscillator, folder, form, result, settle_time=SETTLE, steps_per_period=STEPS_PER_PERIOD):
    """The phases of largest |Gamma| at each net injected again at the charge and at twice it, in one transient.

    A net passes when |dphi(2q) - 2 dphi(q)| stays within a tenth of twice its largest step at the charge."""
    plan, picked = {}, {}
    for net in form.nodes:
        steps = result.steps[net]
        order = np.argsort(-np.abs(steps.step))[:LINEARITY_PHASES]
        fractions = sorted(float(steps.phase[j] / (2 * np.pi)) for j in order)
        picked[net] = (np.array(fractions) * 2 * np.pi, float(np.max(np.abs(steps.step))))
        plan[f"{net}_single"] = (net, fractions, result.charge)
        plan[f"{net}_double"] = (net, fractions, 2 * result.charge)
    found = inject(oscillator, Path(folder), "linearity", result.state, plan, form.spacing, settle_time,
                   steps_per_period)
    return [Linearity(net, phase, found[f"{net}_single"].step, found[f"{net}_double"].step,
                      LINEARITY_TOLERANCE * 2 * largest)
            for net, (phase, largest) in picked.items()]


def coil(netlist, cell="vco_core"):
    """Inductance of the one inductor2 instance of the cell, from the closed form that its model card uses."""
    from kahtune.model import inductor

    found = []
    for element in read_cell(netlist, cell).elements:
        if element.model != "inductor2":
            continue
        params = dict(word.split("=", 1) for word in element.line.split() if "=" in word)
        try:
            found.append(float(inductor.inductance(*(spice.number(params[key]) for key in ("w", "s", "d")),
                                                   round(spice.number(params["nr_r"])))))
        except KeyError as missing:
            raise IsfError(f"{element.name} in {netlist} has no parameter {missing}") from None
    if len(found) != 1:
        raise IsfError(f"{netlist}: {cell} holds {len(found)} inductor2 instances, not one")
    return found[0]
