import math
import re
from dataclasses import dataclass
from pathlib import Path

from kahtune.isf.spice import SpiceError, printed, run

PORTS = ("outp", "outn", "vtune", "ibias", "vdd", "vss")
SUPPLIES = ("vdd", "vss", "vtune")
GROUND = "0"
BENCH = {"outp": "outp", "outn": "outn", "vtune": "vtune", "ibias": "ibias", "vdd": "vdd", "vss": GROUND}
IBIAS = 100e-6

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# kit cells and the project's spiral, with their terminal counts
PASSIVE_CELLS = {"inductor2": 3, "rsil": 3, "rhigh": 3, "rppd": 3, "cap_cmim": 2, "cap_rfcmim": 3}
KEPT_DOTS = (".param", ".func", ".model")

# Printed densities carry twelve digits, so anything smaller than this fraction of the densities it
# came from is rounding.
ROUNDING = 1e-6


class NoiseError(SpiceError):
    pass


@dataclass(frozen=True)
class Source:
    name: str
    plus: str
    minus: str
    white: float
    flicker: float


@dataclass(frozen=True)
class Element:
    name: str
    nets: tuple
    model: str
    line: str

    @property
    def mos(self):
        return self.model in MOS_MODELS


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    definitions: tuple
    elements: tuple

    def nets(self):
        found = []
        for element in self.elements:
            for net in element.nets:
                if net not in found:
                    found.append(net)
        return found

    def text(self, extra=()):
        body = [*self.definitions, *(element.line for element in self.elements), *extra]
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *body, f".ends {self.name}"]) + "\n"


# netlist reading

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r";.*|\s\$\s.*|//.*", "", raw).rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NoiseError(f"continuation line with nothing to continue: '{raw.strip()}'")
            lines[-1] += " " + stripped[1:].strip()
            continue
        lines.append(stripped)
    return lines


def tokens(line):
    parts, current, depth, quote = [], "", 0, False
    for char in line:
        if char == "'":
            quote = not quote
        elif not quote and char == "{":
            depth += 1
        elif not quote and char == "}":
            depth -= 1
        if char.isspace() and depth == 0 and not quote:
            if current:
                parts.append(current)
            current = ""
        else:
            current += char
    if current:
        parts.append(current)
    if depth != 0 or quote:
        raise NoiseError(f"unbalanced braces or quotes in '{line}'")

    # rejoin "w = 1u" and "w= 1u"
    joined = []
    for part in parts:
        if joined and (part.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += part
        else:
            joined.append(part)
    return joined


def positional(parts):
    names = []
    for part in parts:
        if "=" in part or part.lower() == "params:":
            break
        names.append(part)
    return names


def parse_element(line, where):
    parts = tokens(line)
    name = parts[0]
    kind = name[0].lower()
    fields = positional(parts)
    if kind in "rcl":
        if len(parts) < 4 or len(fields) < 3:
            raise NoiseError(f"{where}: cannot read '{line}'")
        return Element(name, tuple(net.lower() for net in fields[1:3]), kind, line)
    if kind == "k":
        if len(fields) < 4:
            raise NoiseError(f"{where}: cannot read '{line}'")
        return Element(name, (), kind, line)
    if kind != "x":
        raise NoiseError(f"{where}: element '{name}' is neither a MOS device nor a passive one")
    if len(fields) < 3:
        raise NoiseError(f"{where}: cannot read '{line}'")
    model = fields[-1].lower()
    nets = tuple(net.lower() for net in fields[1:-1])
    if model in MOS_MODELS:
        if len(nets) != 4:
            raise NoiseError(f"{where}: {name} has {len(nets)} terminals where {model} has 4: '{line}'")
    elif model in PASSIVE_CELLS:
        if len(nets) != PASSIVE_CELLS[model]:
            raise NoiseError(f"{where}: {name} has {len(nets)} terminals where {model} has "
                             f"{PASSIVE_CELLS[model]}: '{line}'")
    else:
        raise NoiseError(f"{where}: {name} instantiates '{model}', which is neither {' nor '.join(MOS_MODELS)} "
                         f"nor one of {', '.join(PASSIVE_CELLS)}")
    return Element(name, nets, model, line)


def read_cell(netlist, cell="vco_core"):
    path = Path(netlist)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"cannot read the netlist {path}: {error}") from None

    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.lower().startswith(".subckt") and len(line.split()) > 1
              and line.split()[1].lower() == cell.lower()]
    if not starts:
        raise NoiseError(f"{path} holds no .subckt {cell}")
    if len(starts) > 1:
        raise NoiseError(f"{path} defines .subckt {cell} {len(starts)} times")

    head = tokens(lines[starts[0]])
    ports = tuple(port.lower() for port in positional(head[2:]))
    if ports != PORTS:
        raise NoiseError(f"{path}: .subckt {cell} has ports '{' '.join(ports)}', not '{' '.join(PORTS)}'")
    if len(head) > 2 + len(ports):
        raise NoiseError(f"{path}: .subckt {cell} takes parameters, which the benches cannot pass")

    definitions, elements, names = [], [], set()
    for line in lines[starts[0] + 1:]:
        where = f"{path}, .subckt {cell}"
        word = line.split()[0].lower()
        if word == ".ends":
            break
        if word.startswith("."):
            if word not in KEPT_DOTS:
                raise NoiseError(f"{where}: cannot take '{line}' inside the cell")
            definitions.append(line)
            continue
        element = parse_element(line, where)
        if element.name.lower() in names:
            raise NoiseError(f"{where}: {element.name} appears twice")
        names.add(element.name.lower())
        elements.append(element)
    else:
        raise NoiseError(f"{path}: .subckt {cell} has no .ends")
    if not any(element.mos for element in elements):
        raise NoiseError(f"{path}: .subckt {cell} holds no {' or '.join(MOS_MODELS)} device")
    return Cell(cell, ports, tuple(definitions), tuple(elements))


# operating point

def fresh(base, taken):
    name = base
    while name in taken:
        name += "_"
    return name


def deck(title, header, body, control):
    return f"{title}\n{header.rstrip()}\n\n{body.rstrip()}\n\n.control\nset num_threads=1\nset numdgt=12\n" \
           f"{control.rstrip()}\n.endc\n.end\n"


def operating_point(cell, header, vtune, folder):
    nets = [net for net in cell.nets() if net != GROUND]
    probes = []
    for index, net in enumerate(nets):
        if net in BENCH:
            if BENCH[net] != GROUND:
                probes.append((net, f"op_{index}", f"v({BENCH[net]})"))
        else:
            probes.append((net, f"op_{index}", f"v(xdut.{net})"))

    body = cell.text() + f"""
Vdd vdd 0 {{vdd}}
Vtune vtune 0 {vtune:.12g}
Ibias vdd ibias {IBIAS:g}
Xdut outp outn vtune ibias vdd 0 {cell.name}
"""
    control = "op\n" + "".join(f"let {name} = {vector}\nprint {name}\n" for _, name, vector in probes)
    output = run(folder, "op", deck(f"{cell.name} operating point", header, body, control))
    values = printed(output, [name for _, name, _ in probes], Path(folder) / "op.sp")
    found = {net: values[name] for net, name, _ in probes}
    found[GROUND] = 0.0
    if "vss" in nets:
        found["vss"] = 0.0
    return found


def voltage(op, net, where):
    if net not in op:
        raise NoiseError(f"{where}: net {net} is missing from the operating point")
    value = op[net]
    if not math.isfinite(value):
        raise NoiseError(f"{where}: net {net} sits at {value} V")
    return value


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
