import re
from dataclasses import dataclass
from pathlib import Path

import jinja2

from kahtune.sim.netlist import BENCH as BENCH_NETS, GROUND

TEMPLATES = Path(__file__).parent / "templates"
CELL = "vco_core"

LV_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_MOS = re.compile(r"^sg13_\w*[np]mos\w*$")


class DeckError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def pairs(self):
        return ((self.gate, self.source), (self.gate, self.drain), (self.gate, self.bulk),
                (self.drain, self.source), (self.drain, self.bulk), (self.source, self.bulk))


def cards(text):
    """Non-comment lines with their continuations joined."""
    joined = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    return joined


def read_cell(text, cell=CELL):
    """Ports and MOS devices of one subcircuit of a netlist; a MOS model that is not lv raises."""
    lines = cards(text)
    defined = {line.split()[1].lower() for line in lines
               if line.lower().startswith(".subckt") and len(line.split()) > 1}
    ports, found, inside = None, [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            ports, inside = [word.lower() for word in words[2:] if "=" not in word], True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if inside and keyword.startswith("m"):
            raise DeckError(f"{words[0]} is a bare MOS card, which the bench does not read")
        if not inside or not keyword.startswith("x"):
            continue
        nets = [word.lower() for word in words[1:] if "=" not in word]
        if len(nets) < 2:
            raise DeckError(f"cannot read the instance '{line}'")
        model = nets[-1]
        if model in defined:
            raise DeckError(f"{words[0]} is an instance of the subcircuit {model}, whose devices the bench cannot see")
        if not KIT_MOS.match(model):
            continue
        if model not in LV_MOS:
            raise DeckError(f"{words[0]} is a {model}, and the bench judges lv devices only")
        if len(nets) != 5:
            raise DeckError(f"{words[0]} has {len(nets) - 1} terminals, not drain, gate, source and bulk")
        found.append(Device(words[0], model, *nets[:4]))
    if ports is None:
        raise DeckError(f"the netlist holds no subcircuit {cell}")
    if not found:
        raise DeckError(f"{cell} holds no lv MOS device")
    return ports, found


def terminal_pairs(devices):
    """Every pair of distinct nets that some device holds across two of its terminals, in a fixed order."""
    return sorted({tuple(sorted(pair)) for device in devices for pair in device.pairs if pair[0] != pair[1]})


def junctions(devices):
    """(source or drain, bulk) of every PMOS device where the two nets differ, in a fixed order."""
    found = set()
    for device in devices:
        if device.model.endswith("pmos"):
            found |= {(net, device.bulk) for net in (device.source, device.drain) if net != device.bulk}
    return sorted(found)


def bench_net(net, ports):
    return BENCH_NETS[net] if net in ports else f"xdut.{net}"


def difference(plus, minus):
    """ngspice expression of v(plus) - v(minus), with ground left out."""
    if minus == GROUND:
        return f"v({plus})"
    if plus == GROUND:
        return f"-v({minus})"
    return f"v({plus}) - v({minus})"


def render(schematic, source, cell=CELL):
    """The osc bench for the core of a schematic netlist, its device-voltage lines from the core's own nets."""
    ports, devices = read_cell(schematic, cell)
    unknown = [port for port in ports if port not in BENCH_NETS]
    if unknown:
        raise DeckError(f"the osc bench drives no net for the port {unknown[0]}")
    pairs = [f"abs({difference(bench_net(a, ports), bench_net(b, ports))})" for a, b in terminal_pairs(devices)]
    forward = [difference(bench_net(net, ports), bench_net(bulk, ports)) for net, bulk in junctions(devices)]
    if not forward:
        raise DeckError(f"{cell} holds no PMOS source or drain off its bulk")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template("osc.sp.j2").render(
        source=source, cell=cell, dut=" ".join(BENCH_NETS[port] for port in ports), pairs=pairs, forward=forward)
