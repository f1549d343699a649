import math
from dataclasses import dataclass
from pathlib import Path

from kahtune.bias.network import CAPACITORS, CORE, RAILS, BiasError, read_noise, steady
from kahtune.sim import spice
from kahtune.sim.netlist import GROUND, deck, fresh, voltage

TANK = ("outp", "outn")
RESISTORS = ("r", "rhigh", "rppd", "rsil")
# nets that a bias chain may end on, held at their operating point like the rails
HELD = (*RAILS, "vtune", "ibias")

# dc current of the resistance run
PROBE_CURRENT = 1e-9


@dataclass(frozen=True)
class Coupled:
    """Varactor nets coupled to the tank through capacitors, with every element on their resistive bias paths.

    nets are the varactor nets, tanks the tank net that each one's capacitor reaches, and inner every net that
    the network owns, which the benches leave free."""
    nets: tuple
    tanks: dict
    elements: tuple
    inner: tuple

    @property
    def names(self):
        return {element.name.lower() for element in self.elements}


def varactor_nets(cell):
    """Nets off the tank and the rails that carry a varactor's drain and source."""
    found = []
    for element in cell.elements:
        if not element.mos:
            continue
        drain, gate, source, _ = element.nets
        if drain == source and gate != drain and drain not in (*CORE, *HELD) and drain not in found:
            found.append(drain)
    return found


def walk(cell, start):
    """Every element on the nets reached from start through resistors, those nets, and each resistor that reaches
    the core; the held nets and the core end the walk."""
    members, nets, queue, leaks = [], [start], [start], []
    while queue:
        net = queue.pop()
        for element in cell.elements:
            if element in members or net not in element.nets:
                continue
            members.append(element)
            if element.model not in RESISTORS:
                continue
            for other in element.nets[:2]:
                if other in CORE:
                    leaks.append((other, element.name))
                elif other not in nets and other not in HELD:
                    nets.append(other)
                    queue.append(other)
    return members, nets, leaks


def reaches_bias(members, nets):
    return any(element.model in RESISTORS and set(element.nets[:2]) - set(nets) - set(CORE) for element in members)


def coupling(members, net):
    """The tank net that a capacitor joins to net, or None."""
    tanks = {other for element in members if element.model in CAPACITORS and net in element.nets[:2]
             for other in element.nets[:2] if other in TANK}
    if len(tanks) > 1:
        raise BiasError(f"{net} is coupled to both {' and '.join(sorted(tanks))}")
    return tanks.pop() if tanks else None


def find(cell):
    """The coupled varactor networks of a parsed cell, one for each set of varactor nets that share a bias path.

    A varactor net without a capacitor to the tank is no slow path and is left out."""
    candidates = varactor_nets(cell)
    found, seen = [], set()
    for net in candidates:
        if net in seen:
            continue
        members, nets, leaks = walk(cell, net)
        coupled = [other for other in candidates if other in nets]
        seen.update(coupled)
        tanks = {other: coupling(members, other) for other in coupled}
        if all(tank is None for tank in tanks.values()):
            continue
        if leaks:
            raise BiasError(f"the bias of {', '.join(coupled)} reaches {leaks[0][0]} through {leaks[0][1]}")
        if any(tank is None for tank in tanks.values()):
            loose = ", ".join(other for other, tank in tanks.items() if tank is None)
            raise BiasError(f"{loose} shares a bias path with a coupled varactor net but has no capacitor to the tank")
        if not reaches_bias(members, nets):
            raise BiasError(f"{', '.join(coupled)} has no resistive path to a bias")
        found.append(Coupled(tuple(coupled), tanks, tuple(members), tuple(nets)))
    return found


def held_nets(coupled):
    found = []
    for element in coupled.elements:
        for net in element.nets:
            if net not in coupled.inner and net != GROUND and net not in found:
                found.append(net)
    return found


def bench_lines(cell, coupled, op):
    """The network's elements with every outer net held at its operating point, which puts the tank at ground
    for a slow change."""
    lines = [*cell.definitions, *(element.line for element in coupled.elements)]
    for index, net in enumerate(held_nets(coupled)):
        lines.append(f"Vhold{index} {net} 0 {steady(voltage(op, net, 'varactor bias network'))}")
    return lines


def resistance(cell, coupled, op, header, folder, current=PROBE_CURRENT):
    """dc resistance from each coupled net to its bias, from the rise of the net under a small current."""
    lines = bench_lines(cell, coupled, op)
    lines += [f"Iprobe{index} 0 {net} dc 0" for index, net in enumerate(coupled.nets)]
    control = "op\n"
    for index, net in enumerate(coupled.nets):
        control += f"let base_{index} = v({net})\nprint base_{index}\n"
    for index, net in enumerate(coupled.nets):
        control += (f"alter Iprobe{index} dc = {current:.12g}\nop\nlet raised_{index} = v({net})\nprint raised_{index}\n"
                    f"alter Iprobe{index} dc = 0\n")
    output = spice.run(folder, "resistance", deck("resistance of the varactor bias", header, "\n".join(lines), control))
    names = [f"{kind}_{index}" for index in range(len(coupled.nets)) for kind in ("base", "raised")]
    values = spice.printed(output, names, Path(folder) / "resistance.sp")
    found = {}
    for index, net in enumerate(coupled.nets):
        value = (values[f"raised_{index}"] - values[f"base_{index}"]) / current
        if not (math.isfinite(value) and value > 0):
            raise BiasError(f"{net} rises by {value * current:.6g} V under {current:.3g} A into it")
        found[net] = value
    return found


@dataclass(frozen=True)
class WeightedNoise:
    """Density of a weighted sum of the coupled nets' voltages at one frequency, with each element's part."""
    frequency: float
    weights: dict
    total: float
    parts: dict


def weighted_noise(cell, coupled, op, header, folder, weights, frequency):
    """Noise of sum_n weights[n] v(n) over the coupled nets, from one noise run of the network.

    The sum is taken in the deck, so that a noise voltage that two nets share adds with its sign."""
    if set(weights) != set(coupled.nets):
        raise BiasError(f"weights are given for {', '.join(sorted(weights))}, not for {', '.join(coupled.nets)}")
    for net, value in weights.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value != 0):
            raise BiasError(f"the weight of {net} is {value!r}")
    if not (math.isfinite(frequency) and frequency > 0):
        raise BiasError(f"cannot run the noise at {frequency} Hz")

    taken = set(cell.nets())
    lines = bench_lines(cell, coupled, op)
    previous = GROUND
    for index, net in enumerate(coupled.nets):
        node = fresh(f"weighted_{index}", taken)
        lines.append(f"Eweight{index} {node} {previous} {net} 0 {weights[net]:.12g}")
        previous = node
    control = (f"set sqrnoise\nset filetype=binary\nnoise v({previous}) Vhold0 lin 1 {frequency:.12g} "
               f"{frequency:.12g} 1\nwrite weighted_noise.raw\n")
    spice.run(folder, "weighted_noise", deck("varactor bias network noise", header, "\n".join(lines), control))
    total, parts = read_noise(Path(folder) / "weighted_noise.raw", frequency, coupled.names,
                              f"the weighted sum of {', '.join(coupled.nets)}", "(weighted V)^2/Hz")
    return WeightedNoise(frequency, dict(weights), total, parts)
