import math
from dataclasses import dataclass, replace
from pathlib import Path

from kahtune.bias import network as bias
from kahtune.bias.network import CAPACITORS, BiasError
from kahtune.sim import spice
from kahtune.sim.netlist import GROUND, IBIAS, Element, deck, operating_point, read_cell, voltage

VTUNE = 0.6
F_NOISE = 1e6
RESISTORS = ("rhigh", "rppd", "rsil", "r")
GROUNDED = ("vss", GROUND)

# drop across RF, about 1% of the tail current
DROP_LIMIT = 0.7e-3
RATIO_LIMIT = 1.0


# the filter in the netlist

@dataclass(frozen=True)
class Filter:
    resistors: tuple
    capacitors: tuple


@dataclass(frozen=True)
class Core:
    cell: object
    network: bias.Network
    filter: Filter | None


def capacitive(element, gate):
    """CF: a capacitor or MOS capacitor from the tail's gate to vss."""
    if element.mos:
        drain, control, source, bulk = element.nets
        return control == gate and drain in GROUNDED and source in GROUNDED and bulk in GROUNDED
    if element.model in CAPACITORS:
        plus, minus = element.nets[:2]
        return {plus, minus} <= {gate, *GROUNDED} and gate in (plus, minus)
    return False


def connected(resistors, start, end):
    reached, queue = {start}, [start]
    while queue:
        net = queue.pop()
        for element in resistors:
            ends = element.nets[:2]
            if net in ends:
                for other in ends:
                    if other not in reached:
                        reached.add(other)
                        queue.append(other)
    return end in reached


def find_filter(network):
    """RF and CF of the bias network, or None when the tail's gate sits on ibias."""
    if network.gate == "ibias":
        return None
    resistors = tuple(element for element in network.elements
                      if element.model in RESISTORS and set(element.nets[:2]) <= set(network.nets))
    if not connected(resistors, "ibias", network.gate):
        raise BiasError(f"no resistor chain joins ibias to the tail's gate {network.gate}")
    capacitors = tuple(element for element in network.elements if capacitive(element, network.gate))
    if not capacitors:
        raise BiasError(f"the tail's gate {network.gate} has no capacitor to vss")
    return Filter(resistors, capacitors)


def load(netlist):
    cell = read_cell(netlist)
    network = bias.find(cell)
    return Core(cell, network, find_filter(network))


@dataclass(frozen=True)
class Corner:
    name: str
    header: str
    op: dict


def prepare(core, name, folder, limits=spice.LIMITS):
    header = spice.header(spice.corner(name, limits))
    return Corner(name, header, operating_point(core.cell, header, VTUNE, Path(folder) / "op"))


def measured(value, what, where):
    if not (math.isfinite(value) and value > 0):
        raise BiasError(f"{where}: {what} comes out at {value}")
    return value


def resistance(core, corner, folder):
    """RF from a DC deck of the chain alone, 1 V from ibias to the gate and every other net on 0."""
    gate, chain = core.network.gate, core.filter.resistors
    inner = {net for element in chain for net in element.nets[:2]} - {"ibias", gate}
    lines = [*core.cell.definitions, *(element.line for element in chain),
             "Vtop ibias 0 dc 1", f"Vbottom {gate} 0 dc 0"]
    held = []
    for element in chain:
        for net in element.nets[2:]:
            if net not in inner and net not in ("ibias", gate, GROUND) and net not in held:
                lines.append(f"Vbulk{len(held)} {net} 0 dc 0")
                held.append(net)
    control = "op\nlet rf_current = -i(Vtop)\nprint rf_current\n"
    output = spice.run(folder, "rf", deck("RF chain at 1 V", corner.header, "\n".join(lines), control))
    current = spice.printed(output, ["rf_current"], Path(folder) / "rf.sp")["rf_current"]
    return 1 / measured(current, "the RF chain's current at 1 V", Path(folder) / "rf.sp")


def capacitance(core, corner, folder):
    """CF from an AC run of the capacitors alone at F_NOISE, the gate at its operating point."""
    gate, capacitors = core.network.gate, core.filter.capacitors
    lines = [*core.cell.definitions, *(element.line for element in capacitors),
             f"Vgate {gate} 0 dc {voltage(corner.op, gate, 'CF'):.12g} ac 1"]
    held = []
    for element in capacitors:
        for net in element.nets:
            if net not in (gate, GROUND) and net not in held:
                lines.append(f"Vhold{len(held)} {net} 0 dc {voltage(corner.op, net, 'CF'):.12g} ac 0")
                held.append(net)
    control = (f"ac lin 1 {F_NOISE:.12g} {F_NOISE:.12g}\n"
               f"let cf_value = imag(-i(Vgate)) / (2 * pi * {F_NOISE:.12g})\nprint cf_value\n")
    output = spice.run(folder, "cf", deck("CF at the tail's gate", corner.header, "\n".join(lines), control))
    value = spice.printed(output, ["cf_value"], Path(folder) / "cf.sp")["cf_value"]
    return measured(value, "CF", Path(folder) / "cf.sp")


# T1, filter sizing by the tail noise at 1 MHz

@dataclass(frozen=True)
class Sizing:
    corner: str
    resistance: float | None
    capacitance: float | None
    gate: float
    tail: float

    @property
    def ratio(self):
        return self.gate / self.tail

    @property
    def product(self):
        if self.resistance is None:
            return None
        return self.resistance * self.capacitance ** 2


def sizing(core, corner, folder):
    folder = Path(folder)
    found = bias.tail_noise(core.cell, core.network, corner.op, corner.header, folder / "noise", [F_NOISE])
    _, parts = found.at(F_NOISE)
    tails = {element.name.lower() for element in core.network.tails}
    tail = sum(value for name, value in parts.items() if name in tails)
    gate = sum(value for name, value in parts.items() if name not in tails)
    measured(tail, "the tail devices' own noise", folder / "noise")
    if core.filter is None:
        return Sizing(corner.name, None, None, gate, tail)
    return Sizing(corner.name, resistance(core, corner, folder / "rf"), capacitance(core, corner, folder / "cf"),
                  gate, tail)


def binding(rows):
    """The row with the least R C^2, or None without a filter."""
    if not rows:
        raise BiasError("no corner to judge")
    products = [row.product for row in rows]
    if all(product is None for product in products):
        return None
    if any(product is None for product in products):
        raise BiasError("the filter is missing at some corners and present at others")
    return min(rows, key=lambda row: row.product)


@dataclass(frozen=True)
class Verdict:
    passed: bool
    message: str


def judge_sizing(rows):
    for row in rows:
        if not (math.isfinite(row.ratio) and row.ratio >= 0):
            raise BiasError(f"{row.corner}: the gate network's noise share is {row.ratio}")
    worst = binding(rows)
    if worst is None:
        return Verdict(True, "no filter, so the ratio is reported and not judged")
    if worst.ratio > RATIO_LIMIT:
        return Verdict(False, f"{worst.corner} (least R C^2): gate network noise is {worst.ratio:.3f} times "
                              f"the tail's own, above {RATIO_LIMIT:g}")
    return Verdict(True, f"{worst.corner} (least R C^2): gate network noise is {worst.ratio:.3f} times the "
                         f"tail's own")


# T3, leakage of the gate node through RF

@dataclass(frozen=True)
class Leakage:
    corner: str
    drop: float | None
    current: float
    shorted: float

    @property
    def shift(self):
        return self.current / self.shorted - 1


def shorted(core):
    """The bias network with a 0 V source across RF, so that the gate sits on ibias."""
    taken = {element.name.lower() for element in core.cell.elements}
    name = "Vshort"
    while name.lower() in taken:
        name += "_"
    short = Element(name, ("ibias", core.network.gate), "v", f"{name} ibias {core.network.gate} dc 0")
    return replace(core.network, elements=(*core.network.elements, short))


def leakage(core, corner, folder):
    folder = Path(folder)
    current = bias.tail_currents(core.cell, core.network, corner.op, corner.header, folder / "tail", [IBIAS])[0]
    measured(current, "the tail current", folder / "tail")
    if core.filter is None:
        return Leakage(corner.name, None, current, current)
    drop = voltage(corner.op, "ibias", "RF") - voltage(corner.op, core.network.gate, "RF")
    reference = bias.tail_currents(core.cell, shorted(core), corner.op, corner.header, folder / "shorted",
                                   [IBIAS])[0]
    return Leakage(corner.name, drop, current, measured(reference, "the tail current with RF shorted",
                                                        folder / "shorted"))


def judge_leakage(rows):
    if not rows:
        raise BiasError("no corner to judge")
    if all(row.drop is None for row in rows):
        return Verdict(True, "no filter")
    if any(row.drop is None for row in rows):
        raise BiasError("the filter is missing at some corners and present at others")
    for row in rows:
        if not math.isfinite(row.drop):
            raise BiasError(f"{row.corner}: the drop across RF is {row.drop}")
    past = [row for row in rows if abs(row.drop) > DROP_LIMIT]
    worst = max(rows, key=lambda row: abs(row.drop))
    if past:
        listed = ", ".join(f"{row.corner} {row.drop * 1e3:.3f} mV" for row in past)
        return Verdict(False, f"the drop across RF is above {DROP_LIMIT * 1e3:g} mV at {listed}")
    return Verdict(True, f"largest drop across RF {worst.drop * 1e3:.3f} mV at {worst.corner}")
