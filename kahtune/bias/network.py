import math
from dataclasses import dataclass
from pathlib import Path

from kahtune.isf import BIAS, HARMONICS, IsfError, Term, cycle_mean, device_gamma, spice
from kahtune.isf import terms as own_terms
from kahtune.isf.noise import GROUND, IBIAS, NoiseError, deck, fresh, operating_point, read_cell, sources, voltage

TAIL = "tail"
CORE = ("outp", "outn", TAIL)
RAILS = ("vdd", "vss", GROUND)
PASSIVE = ("c", "r")
CAPACITORS = ("c", "cap_cmim", "cap_rfcmim")


@dataclass(frozen=True)
class Network:
    """The tail device and every element on its gate's side: the diode, the low-pass and their parasitics."""
    tails: tuple
    gate: str
    elements: tuple
    nets: tuple

    @property
    def names(self):
        return {element.name.lower() for element in (*self.tails, *self.elements)}


def find(cell):
    """The bias network of a parsed cell, found from the device between tail and vss."""
    tails = tuple(element for element in cell.elements
                  if element.mos and {element.nets[0], element.nets[2]} == {TAIL, "vss"})
    if not tails:
        raise NoiseError(f"{cell.name} has no MOS device between {TAIL} and vss")
    gates = {element.nets[1] for element in tails}
    if len(gates) != 1:
        raise NoiseError(f"the tail devices of {cell.name} have their gates on {', '.join(sorted(gates))}")
    gate = gates.pop()
    if gate in RAILS or gate in CORE:
        raise NoiseError(f"the tail's gate sits on {gate}")

    # walk from the gate through every element but the tail and the capacitors, stopping at the rails; a
    # capacitor on a network net is kept as a load, with its other net held
    members, nets, queue = [], [gate], [gate]
    while queue:
        net = queue.pop()
        for element in cell.elements:
            if element in tails or element in members or net not in element.nets:
                continue
            members.append(element)
            if element.model in CAPACITORS:
                continue
            for other in element.nets:
                if other in nets or other in RAILS:
                    continue
                if other in CORE or other == "vtune":
                    raise NoiseError(f"the tail's gate network reaches {other} through {element.name}")
                nets.append(other)
                queue.append(other)
    return Network(tails, gate, tuple(members), tuple(nets))


def held_nets(network):
    """Nets that the bias bench holds at their operating point: all that its elements touch outside the network."""
    found = []
    for element in (*network.tails, *network.elements):
        for net in element.nets:
            if net not in network.nets and net != GROUND and net not in found:
                found.append(net)
    return found


def steady(value):
    return f"dc {value:.12g} ac 0"


def bench_body(cell, network, op, ibias, names, wave=steady):
    """Element lines and sources of the bias network with the tail's drain held and its current sensed.

    wave gives each source's value from its operating point, a steady one by default."""
    supply, sense = names
    if "ibias" not in network.nets:
        raise NoiseError("the tail's gate network does not reach ibias")
    if TAIL not in held_nets(network):
        raise NoiseError(f"the bias network does not touch {TAIL}")
    lines = [*cell.definitions, *(element.line for element in (*network.elements, *network.tails))]
    for index, net in enumerate(held_nets(network)):
        level = voltage(op, net, "bias network")
        if net == TAIL:
            lines += [f"Vdrain {supply} 0 {wave(level)}",
                      f"Vsense {supply} {TAIL} dc 0",
                      f"Hsense {sense} 0 Vsense 1"]
        else:
            lines.append(f"Vhold{index} {net} 0 {wave(level)}")
    lines.append(f"Ibias 0 ibias {wave(ibias)}")
    return "\n".join(lines)


def bench_names(cell):
    taken = set(cell.nets())
    return fresh("bias_supply", taken), fresh("bias_out", taken)


# noise of the tail current

def device_totals(vectors):
    """Each generator's total from ngspice's noise contributions; the per-mechanism parts are left out."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    return {name: vectors[name] for name in names
            if not any(name.startswith(other + "_") for other in names if other != name)}


def owner(vector, names):
    """The network element that a contribution vector belongs to (onoise_n.xm5.nsg13_lv_nmos is xm5's)."""
    parts = vector[len("onoise_"):].split(".")
    name = parts[1] if len(parts) >= 3 else parts[0]
    if name.lower() not in names:
        raise NoiseError(f"noise contribution {vector} belongs to no element of the bias network")
    return name.lower()


@dataclass(frozen=True)
class TailNoise:
    """Density of the tail's short-circuit drain current at each analysis frequency, by element."""
    frequencies: tuple
    total: tuple
    parts: dict

    def at(self, frequency):
        for index, value in enumerate(self.frequencies):
            if abs(value - frequency) <= 1e-9 * frequency:
                return self.total[index], {name: values[index] for name, values in self.parts.items()}
        raise NoiseError(f"the tail noise was not computed at {frequency:.6g} Hz")


# Contributions must add up to the total within this fraction, so that none is missed.
SUM_TOLERANCE = 1e-6


def tail_noise(cell, network, op, header, folder, frequencies, ibias=IBIAS):
    supply, sense = bench_names(cell)
    body = bench_body(cell, network, op, ibias, (supply, sense))
    points = " ".join(f"{value:.12g}" for value in frequencies)
    control = "\n".join(
        [f"noise v({sense}) Vdrain lin 1 {value:.12g} {value:.12g} 1\n"
         f"write tail_noise_{index}.raw" for index, value in enumerate(frequencies)])
    spice.run(folder, "tail_noise", deck("tail current noise of the bias network", header, body,
                                        f"set sqrnoise\nset filetype=binary\n* at {points} Hz\n{control}"))

    names = network.names
    total, parts = [], {}
    for index, value in enumerate(frequencies):
        vectors = spice.read_raw(Path(folder) / f"tail_noise_{index}.raw")
        if "onoise_spectrum" not in vectors or "frequency" not in vectors:
            raise NoiseError(f"tail_noise_{index}.raw holds no output noise spectrum")
        if abs(vectors["frequency"][0] - value) > 1e-9 * value:
            raise NoiseError(f"tail_noise_{index}.raw is at {vectors['frequency'][0]:.6g} Hz, not {value:.6g} Hz")
        spectrum = float(vectors["onoise_spectrum"][0])
        if not (math.isfinite(spectrum) and spectrum > 0):
            raise NoiseError(f"the tail current's noise density at {value:.6g} Hz is {spectrum}")
        found = {}
        for vector, density in device_totals(vectors).items():
            name = owner(vector, names)
            found[name] = found.get(name, 0.0) + float(density[0])
        if abs(sum(found.values()) - spectrum) > SUM_TOLERANCE * spectrum:
            raise NoiseError(f"the contributions at {value:.6g} Hz add up to {sum(found.values()):.6e} A^2/Hz, "
                             f"not the total {spectrum:.6e}")
        total.append(spectrum)
        for name in names:
            parts.setdefault(name, []).append(found.get(name, 0.0))
    return TailNoise(tuple(frequencies), tuple(total), {name: tuple(values) for name, values in parts.items()})


# dc transfer of the mirror

def tail_currents(cell, network, op, header, folder, currents):
    """Short-circuit tail current, with its drain at the operating point, for each bias current."""
    if len(currents) < 1:
        raise NoiseError("no bias current to run")
    supply, sense = bench_names(cell)
    body = bench_body(cell, network, op, currents[0], (supply, sense))
    control = ""
    for index, value in enumerate(currents):
        control += f"alter Ibias dc = {value:.12g}\nop\nlet tail_{index} = i(Vsense)\nprint tail_{index}\n"
    output = spice.run(folder, "tail_current", deck("tail current of the bias network", header, body, control))
    values = spice.printed(output, [f"tail_{index}" for index in range(len(currents))],
                           Path(folder) / "tail_current.sp")
    return [values[f"tail_{index}"] for index in range(len(currents))]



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
    from kahtune.isf import bench

    currents = (ibias * (1 - step), ibias * (1 + step))
    states = [bench.settle(bench.Vco(header, netlist, vtune, bench.coil(netlist), ibias=value),
                           Path(folder) / f"push_{index}") for index, value in enumerate(currents)]
    tails = tail_currents(cell, network, op, header, Path(folder) / "bias", list(currents))
    return Pushing(currents, tuple(1 / state.period for state in states), tuple(state.current for state in states),
                   tuple(tails))


# terms of the phase-noise sum

def tail_gamma(curves):
    """Mean of Gamma and the rest of its power, for a current from the tail to vss."""
    if TAIL not in curves:
        raise IsfError(f"no Gamma at {TAIL}; injected at {', '.join(sorted(curves))}")
    phase, gamma = device_gamma(curves, TAIL, "vss")
    mean = cycle_mean(phase, gamma)
    return mean, max(cycle_mean(phase, gamma**2) - mean**2, 0.0)


def terms(noise, network, curves, q, push, f_offset, f_carrier):
    """The bias network's terms, each counted here and nowhere else.

    The tail devices' own density at the offset goes through the mean of Gamma at the tail, and their
    white density at the carrier through the rest of Gamma's power, which the harmonics carry. The gate
    network's densities at the offset go through the measured pushing, because they reach the core as a
    slow change of the tail's gate, which the pushing runs make too; 2 pi q_max df/dI stands in for the
    mean of Gamma."""
    mean, rest = tail_gamma(curves)
    pushed = 2 * math.pi * q * push.per_tail
    _, low = noise.at(f_offset)
    _, high = noise.at(f_carrier)

    # passive elements of one kind are summed, so that a chain of resistors reads as one term
    elements = {element.name.lower(): element for element in (*network.tails, *network.elements)}
    tails = {tail.name.lower() for tail in network.tails}
    groups = {}
    for name, density in sorted(low.items()):
        element = elements[name]
        label = element.name if element.mos or element.model in PASSIVE else element.model
        count, total = groups.get(label, (0, 0.0))
        groups[label] = (count + 1, total + density)
    found = []
    for label, (count, density) in groups.items():
        if density <= 0:
            continue
        shown = f"{label} x{count}" if count > 1 else label
        through = mean if label.lower() in tails else pushed
        found.append(Term(shown, 0.0, density, 0.0, through, TAIL, "vss", BIAS))
    for tail in network.tails:
        found.append(Term(tail.name, high[tail.name.lower()], 0.0, math.sqrt(rest), 0.0, TAIL, "vss", HARMONICS))
    return found


@dataclass
class Sum:
    terms: list
    own: list
    noise: TailNoise
    network: Network
    push: Pushing
    op: dict


def phase_noise_terms(netlist, header, vtune, folder, result, f_offset):
    """Every term of the sum, from a measured ISF result: the core's own sources through their Gamma and the
    bias network through the tail and the pushing.

    The bias bench holds the tail at the mean voltage of the oscillating core."""
    folder = Path(folder)
    f_carrier = 1 / result.state.period
    cell = read_cell(netlist)
    network = find(cell)
    op = operating_point(cell, header, vtune, folder / "bias")
    if result.state.tail is None:
        raise IsfError("the settled run carries no mean tail voltage")
    op = dict(op, **{TAIL: result.state.tail})
    tail = tail_noise(cell, network, op, header, folder / "bias", (f_offset, f_carrier))
    push = pushing(header, netlist, vtune, cell, network, op, folder)
    own = sources(netlist, header, vtune, folder / "noise", f_carrier, f_offset, exclude=network.names)
    found = own_terms(own, result.curves) + terms(tail, network, result.curves, result.q, push, f_offset, f_carrier)
    return Sum(found, own, tail, network, push, op)
