import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kahtune.bias import network as bias
from kahtune.bias import varactor
from kahtune.isf import BIAS, HARMONICS, Curve, IsfError, Term, bench, cycle_mean, device_gamma
from kahtune.isf import terms as own_terms
from kahtune.isf.noise import NoiseError, sources
from kahtune.sim.netlist import IBIAS, operating_point, read_cell

TAIL = bias.TAIL
PASSIVE = ("c", "r")


# frequency pushing

# bias step of the two pushing runs, as a fraction of ibias on either side
PUSH_STEP = 0.05


@dataclass(frozen=True)
class Pushing:
    """Two oscillating runs at bias currents either side of the operating one."""
    ibias: tuple
    frequency: tuple
    supply: tuple
    tail: tuple

    def __post_init__(self):
        for name in ("ibias", "frequency", "supply", "tail"):
            values = getattr(self, name)
            if len(values) != 2 or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
                raise NoiseError(f"pushing needs two finite values of {name}, got {values!r}")
        if self.tail[0] == self.tail[1]:
            raise NoiseError(f"both pushing runs have the same tail current {self.tail[0]:.6g} A")

    @property
    def per_tail(self):
        """df/dI of the tail's short-circuit current, in Hz/A."""
        return (self.frequency[1] - self.frequency[0]) / (self.tail[1] - self.tail[0])

    @property
    def per_core(self):
        """df/dI of the current through the core, the supply's less ibias, in Hz/A."""
        core = [supply - ibias for supply, ibias in zip(self.supply, self.ibias)]
        if core[0] == core[1]:
            raise NoiseError("both pushing runs draw the same core current")
        return (self.frequency[1] - self.frequency[0]) / (core[1] - core[0])


def pushing(header, netlist, vtune, cell, network, op, folder, ibias=IBIAS, step=PUSH_STEP):
    """Settled runs at ibias (1 -+ step), and the short-circuit tail current of each with the drain held as in op."""
    currents = (ibias * (1 - step), ibias * (1 + step))
    states = [bench.settle(bench.Vco(header, netlist, vtune, bench.coil(netlist), ibias=value),
                           Path(folder) / f"push_{index}") for index, value in enumerate(currents)]
    tails = bias.tail_currents(cell, network, op, header, Path(folder) / "bias", list(currents))
    return Pushing(currents, tuple(1 / state.period for state in states), tuple(state.current for state in states),
                   tuple(tails))


# terms of the tail's gate network

def tail_gamma(curves):
    """Mean of Gamma and the rest of its power, for a current from the tail to vss."""
    if TAIL not in curves:
        raise IsfError(f"no Gamma at {TAIL}; injected at {', '.join(sorted(curves))}")
    phase, gamma = device_gamma(curves, TAIL, "vss")
    mean = cycle_mean(phase, gamma)
    return mean, max(cycle_mean(phase, gamma**2) - mean**2, 0.0)


def grouped(densities, elements):
    """{label: (count, density)}, with passive kit cells of one model summed, so that a chain of resistors reads
    as one term."""
    groups = {}
    for name, density in sorted(densities.items()):
        element = elements[name]
        label = element.name if element.mos or element.model in PASSIVE else element.model
        count, total = groups.get(label, (0, 0.0))
        groups[label] = (count + 1, total + density)
    return groups


def tail_terms(noise, network, curves, q, push, f_offset, f_carrier):
    """The tail gate network's terms, each counted here and nowhere else.

    The tail devices' own density at the offset goes through the mean of Gamma at the tail, and their
    white density at the carrier through the rest of Gamma's power, which the harmonics carry. The gate
    network's densities at the offset go through the measured pushing, because they reach the core as a
    slow change of the tail's gate, which the pushing runs make too; 2 pi q_max df/dI stands in for the
    mean of Gamma."""
    mean, rest = tail_gamma(curves)
    pushed = 2 * math.pi * q * push.per_tail
    _, low = noise.at(f_offset)
    _, high = noise.at(f_carrier)

    elements = {element.name.lower(): element for element in (*network.tails, *network.elements)}
    tails = {tail.name.lower() for tail in network.tails}
    found = []
    for label, (count, density) in grouped(low, elements).items():
        if density <= 0:
            continue
        shown = f"{label} x{count}" if count > 1 else label
        through = mean if label.lower() in tails else pushed
        found.append(Term(shown, 0.0, density, 0.0, through, TAIL, "vss", BIAS))
    for tail in network.tails:
        found.append(Term(tail.name, high[tail.name.lower()], 0.0, math.sqrt(rest), 0.0, TAIL, "vss", HARMONICS))
    return found


# coupled varactor nets

# dc step of a coupled net in its two runs, on either side of its operating point
NET_STEP = 5e-3


@dataclass(frozen=True)
class NetPushing:
    """Two settled runs with a dc current out of and into one coupled varactor net."""
    net: str
    tank: str
    current: tuple
    voltage: tuple
    frequency: tuple
    divider: tuple

    def __post_init__(self):
        for name in ("current", "voltage", "frequency", "divider"):
            values = getattr(self, name)
            if len(values) != 2 or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
                raise IsfError(f"the runs of {self.net} need two finite values of {name}, got {values!r}")
        if self.voltage[0] == self.voltage[1]:
            raise IsfError(f"both runs hold {self.net} at {self.voltage[0]:.6g} V")
        for value in self.divider:
            if not 0 < value < 1:
                raise IsfError(f"{self.net} follows {self.tank} by {value:.4g} of its swing, which no capacitive "
                               f"divider gives")

    @property
    def per_volt(self):
        """df/dV of the net's mean voltage, in Hz/V."""
        return (self.frequency[1] - self.frequency[0]) / (self.voltage[1] - self.voltage[0])

    @property
    def ratio(self):
        """The net's fundamental over its tank node's, the part in phase, as the mean of the two runs."""
        return (self.divider[0] + self.divider[1]) / 2


def net_pushing(header, netlist, vtune, net, tank, resistance, folder, step=NET_STEP):
    """Settled runs with a dc current of -+ step / resistance into net, so that its mean moves by about -+ step."""
    current = step / resistance
    runs = []
    for index, value in enumerate((-current, current)):
        oscillator = bench.Vco(header, netlist, vtune, bench.coil(netlist), into={net: value}, watch=(net, tank))
        runs.append(bench.settle(oscillator, Path(folder) / f"{net}_{index}"))
    dividers = []
    for run in runs:
        if abs(run.swings[tank]) == 0:
            raise IsfError(f"{tank} does not swing in the runs of {net}")
        dividers.append((run.swings[net] / run.swings[tank]).real)
    return NetPushing(net, tank, (-current, current), tuple(run.means[net] for run in runs),
                      tuple(1 / run.period for run in runs), tuple(dividers))


@dataclass(frozen=True)
class CoupledPath:
    """One coupled varactor network: each net's resistance to its bias and its runs, and the frequency noise of
    the network at the offset, in Hz^2/Hz."""
    network: varactor.Coupled
    resistance: dict
    pushes: dict
    noise: varactor.WeightedNoise


def coupled_paths(cell, header, netlist, vtune, op, folder, f_offset, exclude=()):
    """The slow path of every coupled varactor network of the cell; none for varactors on the tank."""
    found = []
    for coupled in varactor.find(cell):
        shared = coupled.names & set(exclude)
        if shared:
            raise IsfError(f"{', '.join(sorted(shared))} sits on the tail's gate network and on the bias of "
                           f"{', '.join(coupled.nets)}")
        where = Path(folder) / "coupled" / "_".join(coupled.nets)
        resistance = varactor.resistance(cell, coupled, op, header, where)
        pushes = {net: net_pushing(header, netlist, vtune, net, coupled.tanks[net], resistance[net], where)
                  for net in coupled.nets}
        weights = {net: push.per_volt for net, push in pushes.items()}
        noise = varactor.weighted_noise(cell, coupled, op, header, where, weights, f_offset)
        found.append(CoupledPath(coupled, resistance, pushes, noise))
    return found


def slow_curves(paths, curves):
    """Gamma at the harmonics of every net of the coupled networks.

    A coupled net sees its tank node's Gamma through the capacitive divider, and a net further down the bias
    path sees none."""
    found = {}
    for path in paths:
        for net, push in path.pushes.items():
            if push.tank not in curves:
                raise IsfError(f"no Gamma at {push.tank}, which {net} is coupled to")
            tank = curves[push.tank]
            found[net] = Curve(net, tank.phase, push.ratio * tank.value)
        reference = found[path.network.nets[0]]
        for net in path.network.inner:
            if net not in found:
                found[net] = Curve(net, reference.phase, np.zeros(len(reference.phase)))
    return found


def coupled_terms(paths, q):
    """The coupled networks' frequency noise at the offset through 2 pi q_max.

    A density S_f in Hz^2/Hz then reads as S_f / (2 f_offset^2), as a current density through 2 pi q_max df/dI does."""
    found = []
    for path in paths:
        elements = {element.name.lower(): element for element in path.network.elements}
        nets = "/".join(path.network.nets)
        for label, (count, density) in grouped(path.noise.parts, elements).items():
            if density <= 0:
                continue
            shown = f"{label} x{count}" if count > 1 else label
            found.append(Term(shown, 0.0, density, 0.0, 2 * math.pi * q, nets, "", BIAS))
    return found


# the whole sum

def assemble(own, tail, network, push, paths, curves, q, f_offset, f_carrier):
    """Every term from the parts of a Sum, for one set of Gamma curves."""
    return (own_terms(own, curves, slow_curves(paths, curves))
            + tail_terms(tail, network, curves, q, push, f_offset, f_carrier) + coupled_terms(paths, q))


@dataclass
class Sum:
    terms: list
    own: list
    noise: bias.TailNoise
    network: bias.Network
    push: Pushing
    op: dict
    paths: list = field(default_factory=list)

    def rebuilt(self, curves, q, f_offset, f_carrier):
        return assemble(self.own, self.noise, self.network, self.push, self.paths, curves, q, f_offset, f_carrier)


def phase_noise_terms(netlist, header, vtune, folder, result, f_offset):
    """Every term of the sum, from a measured ISF result: the core's own sources through their Gamma, the tail's
    gate network through the tail and the pushing, and each coupled varactor network through its df/dV.

    The bias bench holds the tail at the mean voltage of the oscillating core."""
    folder = Path(folder)
    f_carrier = 1 / result.state.period
    cell = read_cell(netlist)
    network = bias.find(cell)
    op = operating_point(cell, header, vtune, folder / "bias")
    if result.state.tail is None:
        raise IsfError("the settled run carries no mean tail voltage")
    op = dict(op, **{TAIL: result.state.tail})
    tail = bias.tail_noise(cell, network, op, header, folder / "bias", (f_offset, f_carrier))
    push = pushing(header, netlist, vtune, cell, network, op, folder)
    own = sources(netlist, header, vtune, folder / "noise", f_carrier, f_offset, exclude=network.names)
    paths = coupled_paths(cell, header, netlist, vtune, op, folder, f_offset, exclude=network.names)
    found = assemble(own, tail, network, push, paths, result.curves, result.q, f_offset, f_carrier)
    return Sum(found, own, tail, network, push, op, paths)
