import math
import re
from dataclasses import dataclass
from pathlib import Path

from kahtune.sim.spice import SpiceError, printed, run

PORTS = ("outp", "outn", "vtune", "ibias", "vdd", "vss")
GROUND = "0"
BENCH = {"outp": "outp", "outn": "outn", "vtune": "vtune", "ibias": "ibias", "vdd": "vdd", "vss": GROUND}
IBIAS = 100e-6

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# kit cells and the project's spiral, with their terminal counts
PASSIVE_CELLS = {"inductor2": 3, "rsil": 3, "rhigh": 3, "rppd": 3, "cap_cmim": 2, "cap_rfcmim": 3}
KEPT_DOTS = (".param", ".func", ".model")


class NetlistError(SpiceError):
    pass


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
                raise NetlistError(f"continuation line with nothing to continue: '{raw.strip()}'")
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
        raise NetlistError(f"unbalanced braces or quotes in '{line}'")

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
            raise NetlistError(f"{where}: cannot read '{line}'")
        return Element(name, tuple(net.lower() for net in fields[1:3]), kind, line)
    if kind == "k":
        if len(fields) < 4:
            raise NetlistError(f"{where}: cannot read '{line}'")
        return Element(name, (), kind, line)
    if kind != "x":
        raise NetlistError(f"{where}: element '{name}' is neither a MOS device nor a passive one")
    if len(fields) < 3:
        raise NetlistError(f"{where}: cannot read '{line}'")
    model = fields[-1].lower()
    nets = tuple(net.lower() for net in fields[1:-1])
    if model in MOS_MODELS:
        if len(nets) != 4:
            raise NetlistError(f"{where}: {name} has {len(nets)} terminals where {model} has 4: '{line}'")
    elif model in PASSIVE_CELLS:
        if len(nets) != PASSIVE_CELLS[model]:
            raise NetlistError(f"{where}: {name} has {len(nets)} terminals where {model} has "
                             f"{PASSIVE_CELLS[model]}: '{line}'")
    else:
        raise NetlistError(f"{where}: {name} instantiates '{model}', which is neither {' nor '.join(MOS_MODELS)} "
                         f"nor one of {', '.join(PASSIVE_CELLS)}")
    return Element(name, nets, model, line)


def read_cell(netlist, cell="vco_core"):
    path = Path(netlist)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read the netlist {path}: {error}") from None

    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.lower().startswith(".subckt") and len(line.split()) > 1
              and line.split()[1].lower() == cell.lower()]
    if not starts:
        raise NetlistError(f"{path} holds no .subckt {cell}")
    if len(starts) > 1:
        raise NetlistError(f"{path} defines .subckt {cell} {len(starts)} times")

    head = tokens(lines[starts[0]])
    ports = tuple(port.lower() for port in positional(head[2:]))
    if ports != PORTS:
        raise NetlistError(f"{path}: .subckt {cell} has ports '{' '.join(ports)}', not '{' '.join(PORTS)}'")
    if len(head) > 2 + len(ports):
        raise NetlistError(f"{path}: .subckt {cell} takes parameters, which the benches cannot pass")

    definitions, elements, names = [], [], set()
    for line in lines[starts[0] + 1:]:
        where = f"{path}, .subckt {cell}"
        word = line.split()[0].lower()
        if word == ".ends":
            break
        if word.startswith("."):
            if word not in KEPT_DOTS:
                raise NetlistError(f"{where}: cannot take '{line}' inside the cell")
            definitions.append(line)
            continue
        element = parse_element(line, where)
        if element.name.lower() in names:
            raise NetlistError(f"{where}: {element.name} appears twice")
        names.add(element.name.lower())
        elements.append(element)
    else:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    if not any(element.mos for element in elements):
        raise NetlistError(f"{path}: .subckt {cell} holds no {' or '.join(MOS_MODELS)} device")
    return Cell(cell, ports, tuple(definitions), tuple(elements))


# decks and the operating point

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
        raise NetlistError(f"{where}: net {net} is missing from the operating point")
    value = op[net]
    if not math.isfinite(value):
        raise NetlistError(f"{where}: net {net} sits at {value} V")
    return value
