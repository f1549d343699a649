import math
from dataclasses import dataclass
from pathlib import Path

from kahtune.sim.netlist import GROUND, NetlistError, deck, fresh, operating_point, read_cell, voltage
from kahtune.sim.spice import SpiceError, printed, run

SUPPLIES = ("vdd", "vss", "vtune")

# Printed densities carry twelve digits, so anything smaller than this fraction of the densities it
# came from is rounding.
ROUNDING = 1e-6


class NoiseError(NetlistError):
    pass


@dataclass(frozen=True)
class Source:
    name: str
    plus: str
    minus: str
    white: float
    flicker: float


# MOS devices

def mos_bench(cell, element, op, header, f_carrier, f_offset):
    """Deck of one device with its terminals held at the operating point and the current into its drain read.

    A varactor's drain and source share one net, so the current read is the whole noise current into that net."""
    drain, gate, source, bulk = element.nets
    taken = set(cell.nets())
    supply, sense_out = fresh("noise_supply", taken), fresh("noise_out", taken)

    held, lines = [], []
    for net in (gate, source, bulk):
        if net in (drain, GROUND) or net in held:
            continue
        lines.append(f"Vhold{len(held)} {net} 0 dc {voltage(op, net, element.name):.12g} ac 0")
        held.append(net)
    excite = "Vhold0" if held else "Vdrain"
    lines += [
        f"Vdrain {supply} 0 dc {voltage(op, drain, element.name):.12g} ac 0",
        f"Vsense {supply} {drain} dc 0",
        f"Hsense {sense_out} 0 Vsense 1",
    ]

    body = "\n".join([*cell.definitions, element.line, *lines])
    control = f"""noise v({sense_out}) {excite} lin 2 {f_offset:.12g} {f_carrier:.12g}
setplot previous
let freq_offset = real(frequency[0])
let freq_carrier = real(frequency[1])
let density_offset = onoise_spectrum[0]^2
let density_carrier = onoise_spectrum[1]^2
print freq_offset
print freq_carrier
print density_offset
print density_carrier
"""
    return deck(f"{element.name} drain noise", header, body, control)


def check_frequencies(values, f_carrier, f_offset, where):
    for name, expected in (("freq_offset", f_offset), ("freq_carrier", f_carrier)):
        if abs(values[name] - expected) > 1e-9 * expected:
            raise NoiseError(f"{where}: noise point at {values[name]:.12g} Hz where {expected:.12g} Hz was asked")


def shorted(element):
    """A dummy with every terminal on one net, which carries no noise current anywhere."""
    return len(set(element.nets)) == 1


def varactor(element):
    return element.nets[0] == element.nets[2] and not shorted(element)


def mos_source(element, offset_density, carrier_density):
    """The device's source from its drain to its source, or a varactor's from its shared net to its gate.

    A varactor's current returns through the gate, or through the bulk when the gate is on the shared net too."""
    where = element.name
    for label, value in (("offset", offset_density), ("carrier", carrier_density)):
        if not (math.isfinite(value) and value > 0):
            raise NoiseError(f"{where}: drain noise density at the {label} is {value}")
    drain, gate, source, bulk = element.nets
    flicker = offset_density - carrier_density
    if varactor(element):
        # A varactor's noise is mostly that of its series loss, which grows as f^2, so a density at the offset
        # below the carrier's is expected here and is no error; an excess at the offset is kept as flicker.
        return Source(element.name, drain, bulk if gate == drain else gate, carrier_density, max(flicker, 0.0))
    if flicker < 0:
        if flicker < -ROUNDING * carrier_density:
            raise NoiseError(f"{where}: drain noise at the offset ({offset_density:.6g} A^2/Hz) is below the "
                             f"one at the carrier ({carrier_density:.6g} A^2/Hz)")
        flicker = 0.0
    return Source(element.name, drain, source, carrier_density, flicker)


def mos_noise(cell, element, op, header, folder, f_carrier, f_offset):
    name = f"mos_{element.name.lower()}"
    text = mos_bench(cell, element, op, header, f_carrier, f_offset)
    try:
        output = run(folder, name, text)
        values = printed(output, ("freq_offset", "freq_carrier", "density_offset", "density_carrier"),
                         Path(folder) / f"{name}.sp")
    except SpiceError as error:
        raise NoiseError(f"{element.name} cannot be benched: {error}") from None
    check_frequencies(values, f_carrier, f_offset, Path(folder) / f"{name}.sp")
    return mos_source(element, values["density_offset"], values["density_carrier"])


def mos_sources(cell, op, header, folder, f_carrier, f_offset, exclude=()):
    return [mos_noise(cell, element, op, header, folder, f_carrier, f_offset) for element in cell.elements
            if element.mos and not shorted(element) and element.name.lower() not in exclude]


# passive part

def outer_nets(cell):
    outer = set(cell.ports)
    for element in cell.elements:
        if element.mos:
            outer.update(element.nets)
    return outer


def inductor_loops(passive, held):
    """Raise when ideal inductors alone join two held nets, which leaves the bench without a DC solution."""
    group = {}

    def root(net):
        while group.get(net, net) != net:
            net = group[net]
        return net

    for element in passive:
        if element.model == "l":
            group[root(element.nets[0])] = root(element.nets[1])
    joined = {}
    for net in sorted(held):
        joined.setdefault(root(net), []).append(net)
    for nets in joined.values():
        if len(nets) > 1:
            raise NoiseError(f"ideal inductors join the held nets {', '.join(nets)}, so the passive bench "
                             f"has no DC solution")


def passive_bench(cell, op, header, f_carrier, f_offset, exclude=()):
    """Deck of the passive elements alone, every outer net held, with one noise run for each held net and pair."""
    passive = [element for element in cell.elements if not element.mos and element.name.lower() not in exclude]
    outer = outer_nets(cell)
    touched = []
    for element in passive:
        for net in element.nets:
            if net in outer and net not in touched and net != GROUND:
                touched.append(net)
    sensed = [net for net in touched if net not in SUPPLIES]

    inductor_loops(passive, set(touched) | {GROUND})

    lines = []
    for index, net in enumerate(touched):
        level = voltage(op, net, "passive part")
        if net in sensed:
            lines += [f"Vhold{index} hold{index} 0 dc {level:.12g} ac 0",
                      f"Vsense{index} hold{index} {net} dc 0",
                      f"Hplus{index} plus{index} 0 Vsense{index} 1",
                      f"Hminus{index} minus{index} 0 Vsense{index} -1"]
        else:
            lines.append(f"Vhold{index} {net} 0 dc {level:.12g} ac 0")
    taken = set(cell.nets())
    clash = taken & {name for index in range(len(touched)) for name in (f"hold{index}", f"plus{index}",
                                                                         f"minus{index}")}
    if clash:
        raise NoiseError(f"cell nets {', '.join(sorted(clash))} clash with the passive bench")

    runs = []
    for first, net in enumerate(sensed):
        index = touched.index(net)
        runs.append(((net,), f"v(plus{index})"))
        for other in sensed[first + 1:]:
            runs.append(((net, other), f"v(plus{index},minus{touched.index(other)})"))

    control = ""
    for number, (_, output) in enumerate(runs):
        control += f"""noise {output} Vhold0 lin 2 {f_offset:.12g} {f_carrier:.12g}
setplot previous
let freq_{number} = real(frequency[1])
let density_{number} = onoise_spectrum[1]^2
print freq_{number}
print density_{number}
"""
    body = "\n".join([*cell.definitions, *(element.line for element in passive), *lines])
    return deck(f"{cell.name} passive part", header, body, control), runs


def branches(spectra, rounding=ROUNDING):
    """Uncorrelated branches from the short-circuit noise of each held net and of each pair's sum."""
    nets = [key[0] for key in spectra if len(key) == 1]
    for net in nets:
        if not (math.isfinite(spectra[(net,)]) and spectra[(net,)] >= 0):
            raise NoiseError(f"short-circuit noise density of {net} is {spectra[(net,)]}")

    cross = {}
    for first, net in enumerate(nets):
        for other in nets[first + 1:]:
            pair = spectra[(net, other)]
            if not (math.isfinite(pair) and pair >= 0):
                raise NoiseError(f"short-circuit noise density of {net} plus {other} is {pair}")
            cross[(net, other)] = cross[(other, net)] = (pair - spectra[(net,)] - spectra[(other,)]) / 2

    found = []
    for first, net in enumerate(nets):
        for other in nets[first + 1:]:
            scale = max(spectra[(net,)], spectra[(other,)], spectra[(net, other)])
            density = -cross[(net, other)]
            if density < -rounding * scale:
                raise NoiseError(f"branch {net} to {other} comes out at {density:.6g} A^2/Hz")
            if density > rounding * scale:
                found.append(Source(f"passive_{net}_{other}", net, other, density, 0.0))
    for net in nets:
        scale = max([spectra[(net,)]] + [abs(cross[(net, other)]) for other in nets if other != net])
        density = spectra[(net,)] + sum(cross[(net, other)] for other in nets if other != net)
        if density < -rounding * scale:
            raise NoiseError(f"branch {net} to vss comes out at {density:.6g} A^2/Hz")
        if density > rounding * scale:
            found.append(Source(f"passive_{net}_vss", net, "vss", density, 0.0))
    return found


def passive_sources(cell, op, header, folder, f_carrier, f_offset, exclude=()):
    if all(element.mos or element.name.lower() in exclude for element in cell.elements):
        return []
    text, runs = passive_bench(cell, op, header, f_carrier, f_offset, exclude)
    if not runs:
        return []
    output = run(folder, "passive", text)
    names = [f"{kind}_{number}" for number in range(len(runs)) for kind in ("freq", "density")]
    values = printed(output, names, Path(folder) / "passive.sp")
    spectra = {}
    for number, (nets, _) in enumerate(runs):
        if abs(values[f"freq_{number}"] - f_carrier) > 1e-9 * f_carrier:
            raise NoiseError(f"{Path(folder) / 'passive.sp'}: noise point at {values[f'freq_{number}']:.12g} Hz "
                             f"where {f_carrier:.12g} Hz was asked")
        spectra[nets] = values[f"density_{number}"]
    return branches(spectra)


def sources(netlist, header, vtune, folder, f_carrier, f_offset=1e6, cell="vco_core", exclude=()):
    """Noise current sources of the cell at its operating point: white at the carrier, flicker at the offset.

    Every MOS device is benched, the varactors at the net their drain and source share, and only a dummy with all
    four terminals on one net is left out. Elements named in exclude (lower case) are left out too, because the
    bias network is summed on its own."""
    for label, value in (("carrier", f_carrier), ("offset", f_offset)):
        if not (math.isfinite(value) and value > 0):
            raise NoiseError(f"{label} frequency {value} is not a positive number")
    if not f_offset < f_carrier:
        raise NoiseError(f"offset {f_offset:g} Hz is not below the carrier {f_carrier:g} Hz")

    parsed = read_cell(netlist, cell)
    op = operating_point(parsed, header, vtune, folder)
    return mos_sources(parsed, op, header, folder, f_carrier, f_offset, exclude) + \
        passive_sources(parsed, op, header, folder, f_carrier, f_offset, exclude)
