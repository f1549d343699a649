import math
from dataclasses import dataclass
from pathlib import Path

from kahtune.sim import spice
from kahtune.sim.netlist import GROUND, IBIAS, NetlistError, deck, fresh, voltage

TAIL = "tail"
CORE = ("outp", "outn", TAIL)
RAILS = ("vdd", "vss", GROUND)
CAPACITORS = ("c", "cap_cmim", "cap_rfcmim")


class BiasError(NetlistError):
    pass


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
        raise BiasError(f"{cell.name} has no MOS device between {TAIL} and vss")
    gates = {element.nets[1] for element in tails}
    if len(gates) != 1:
        raise BiasError(f"the tail devices of {cell.name} have their gates on {', '.join(sorted(gates))}")
    gate = gates.pop()
    if gate in RAILS or gate in CORE:
        raise BiasError(f"the tail's gate sits on {gate}")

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
                    raise BiasError(f"the tail's gate network reaches {other} through {element.name}")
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
        raise BiasError("the tail's gate network does not reach ibias")
    if TAIL not in held_nets(network):
        raise BiasError(f"the bias network does not touch {TAIL}")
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
        raise BiasError(f"noise contribution {vector} belongs to no element of the bias network")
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
        raise BiasError(f"the tail noise was not computed at {frequency:.6g} Hz")


# Contributions must add up to the total within this fraction, so that none is missed.
SUM_TOLERANCE = 1e-6


def read_noise(path, frequency, names, what, unit):
    """Output noise density of one noise run's raw file and its parts by element of names."""
    vectors = spice.read_raw(path)
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise BiasError(f"{path.name} holds no output noise spectrum")
    if abs(vectors["frequency"][0] - frequency) > 1e-9 * frequency:
        raise BiasError(f"{path.name} is at {vectors['frequency'][0]:.6g} Hz, not {frequency:.6g} Hz")
    spectrum = float(vectors["onoise_spectrum"][0])
    if not (math.isfinite(spectrum) and spectrum > 0):
        raise BiasError(f"{what}'s noise density at {frequency:.6g} Hz is {spectrum}")
    found = {}
    for vector, density in device_totals(vectors).items():
        name = owner(vector, names)
        found[name] = found.get(name, 0.0) + float(density[0])
    if abs(sum(found.values()) - spectrum) > SUM_TOLERANCE * spectrum:
        raise BiasError(f"the contributions at {frequency:.6g} Hz add up to {sum(found.values()):.6e} {unit}, "
                        f"not the total {spectrum:.6e}")
    return spectrum, found


def tail_noise(cell, network, op, header, folder, frequencies, ibias=IBIAS):
    supply, sense = bench_names(cell)
    body = bench_body(cell, network, op, ibias, (supply, sense))
    points = " ".join(f"{value:.12g}" for value in frequencies)
    control = "\n".join(
        [f"noise v({sense}) Vdrain lin 1 {value:.12g} {value:.12g} 1\n"
         f"write tail_noise_{index}.raw" for index, value in enumerate(frequencies)])
    spice.run(folder, "tail_noise", deck("tail current noise of the bias network", header, body,
                                        f"set sqrnoise\nset filetype=binary\n* at {points} Hz\n{control}"))

    total, parts = [], {}
    for index, value in enumerate(frequencies):
        spectrum, found = read_noise(Path(folder) / f"tail_noise_{index}.raw", value, network.names,
                                     "the tail current", "A^2/Hz")
        total.append(spectrum)
        for name in network.names:
            parts.setdefault(name, []).append(found.get(name, 0.0))
    return TailNoise(tuple(frequencies), tuple(total), {name: tuple(values) for name, values in parts.items()})


# dc transfer of the mirror

def tail_currents(cell, network, op, header, folder, currents):
    """Short-circuit tail current, with its drain at the operating point, for each bias current."""
    if len(currents) < 1:
        raise BiasError("no bias current to run")
    supply, sense = bench_names(cell)
    body = bench_body(cell, network, op, currents[0], (supply, sense))
    control = ""
    for index, value in enumerate(currents):
        control += f"alter Ibias dc = {value:.12g}\nop\nlet tail_{index} = i(Vsense)\nprint tail_{index}\n"
    output = spice.run(folder, "tail_current", deck("tail current of the bias network", header, body, control))
    values = spice.printed(output, [f"tail_{index}" for index in range(len(currents))],
                           Path(folder) / "tail_current.sp")
    return [values[f"tail_{index}"] for index in range(len(currents))]
