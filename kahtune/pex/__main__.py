import argparse
import re
import sys
from pathlib import Path

from kahtune import design as design_file
from kahtune.design import DesignError
from kahtune.model.inductor import end_capacitance, end_resistance
from kahtune.netlist import rf_fingers
from kahtune.pex import layout as gds
from kahtune.pex.kit import KitError, inductor_gds, resistances
from kahtune.pex.magic import MagicError, Probe, run

CELL = "vco_core"
PORTS = ["outp", "outn", "vtune", "ibias", "vdd", "vss"]
GROUND = "vss"

# Magic's name for the p-substrate, which the guard rings tie to vss
SUBSTRATE = "sub"

# MOS models of the kit that take pre_layout
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# a MOS device with its drain, gate or source on one of these nets is simulated on the RF card finger by finger
TANK_NETS = {"outp", "outn"}

# the low-pass: kit subcircuits that Magic writes with w and l, and the chain's ends
RESISTORS = {"rhigh": 3, "rppd": 3}
CAPACITORS = {"cap_cmim": 2}
CHAIN = ("ibias", "tail_gate")

# geometry note of the PCell against the design's values, in um
GEOMETRY_KEYS = {"width": "w_um", "space": "s_um", "diameter": "d_um", "turns": "nr_r"}
GEOMETRY_TOLERANCE = 0.02


class PexError(RuntimeError):
    pass


def read_inductor(design):
    spiral = design_file.load(design).spiral
    return {"w_um": spiral.w, "s_um": spiral.s, "d_um": spiral.d, "nr_r": spiral.nr_r}


def check_geometry(drawn, inductor):
    for note in drawn:
        for key, name in GEOMETRY_KEYS.items():
            if key in note and abs(note[key] - inductor[name]) > GEOMETRY_TOLERANCE:
                raise PexError(f"the drawn inductor2 has {key} = {note[key]}, the design {name} = {inductor[name]}")


def node_name(name, renamed):
    if name == SUBSTRATE:
        return GROUND
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        return name
    if name not in renamed:
        renamed[name] = f"n{len(renamed) + 1}"
    return renamed[name]


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
TOKEN_AREA = 1e-24
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not found:
        raise PexError(f"unread value {text} in Magic's netlist")
    return float(found.group(1)) * SCALE[found.group(2)]


def device_fields(words):
    """Terminals and parameters of one device line of Magic's netlist."""
    terminals, parameters = [], {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key] = value
        else:
            terminals.append(word)
    return terminals, parameters


def merge_fingers(devices, renamed):
    """One instance for the parallel fingers of a device, as the schematic writes it.

    Fingers are merged when model, gate, bulk, length and finger width agree and
    drain and source are the same pair in either order. Areas and perimeters add up.
    Devices with every terminal on one net (shorted dummies) are left out. A device on the
    tank is written on the RF card finger by finger, each finger with its share of the areas.
    """
    groups = {}
    for words in devices:
        terminals, parameters = device_fields(words)
        model = terminals.pop() if terminals else ""
        if len(terminals) != 4 or "w" not in parameters or "l" not in parameters:
            raise PexError(f"unread device from Magic: {' '.join(words)}")
        drain, gate, source, bulk = (node_name(node, renamed) for node in terminals)
        if len({drain, gate, source, bulk}) == 1:
            continue

        key = (model, frozenset((drain, source)), gate, bulk, parameters["l"], parameters["w"])
        group = groups.setdefault(key, {"nodes": (drain, gate, source, bulk), "ng": 0, "w": 0.0, "sums": {}})
        swap = (drain, source) != (group["nodes"][0], group["nodes"][2])
        group["ng"] += 1
        group["w"] += number(parameters["w"])
        for name in ("as", "ad", "ps", "pd"):
            if name in parameters:
                target = SWAPPED[name] if swap else name
                group["sums"][target] = group["sums"].get(target, 0.0) + number(parameters[name])

    merged = []
    for (model, _, _, _, length, finger), group in groups.items():
        # the kit's model recomputes all four areas when as is zero, which counts a shared
        # diffusion twice, so a source whose area Magic gave to another device gets a token area
        if group["sums"].get("as", 0.0) <= 0.0:
            group["sums"]["as"] = TOKEN_AREA
        nodes = " ".join(group["nodes"])
        if TANK_NETS & set(group["nodes"][:3]):
            missing = [name for name in ("as", "ad", "ps", "pd") if name not in group["sums"]]
            if missing:
                raise PexError(f"Magic gave the tank device on {nodes} no {', '.join(missing)}")
            areas = [group["sums"][name] * (1e12 if name in ("as", "ad") else 1e6) for name in ("as", "ad", "ps", "pd")]
            fields = [nodes, model, rf_fingers(number(finger) * 1e6, number(length) * 1e6, group["ng"], areas)]
        else:
            fields = [nodes, model, f"w={group['w'] * 1e6:.6g}u", f"l={length}", f"ng={group['ng']}"]
            for name in ("ad", "pd", "as", "ps"):
                if name in group["sums"]:
                    value = group["sums"][name]
                    fields.append(f"{name}={value * 1e12:.6g}p" if name in ("ad", "as") else f"{name}={value * 1e6:.6g}u")
        if model in MOS_MODELS:
            fields.append("pre_layout=0")
        merged.append(" ".join(fields))
    return merged


def um(value):
    return f"{value:g}u"


def split_devices(devices):
    """MOS lines as Magic wrote them, and the low-pass's resistors and capacitors read."""
    mos, resistors, capacitors = [], [], []
    for words in devices:
        terminals = [word for word in words[1:] if "=" not in word]
        model = terminals[-1] if terminals else ""
        if model in RESISTORS:
            resistors.append(passive(words, RESISTORS[model]))
        elif model in CAPACITORS:
            capacitors.append(passive(words, CAPACITORS[model]))
        else:
            mos.append(words)
    return mos, resistors, capacitors


def passive(words, count):
    terminals, parameters = device_fields(words)
    model = terminals.pop()
    if len(terminals) != count or "w" not in parameters or "l" not in parameters:
        raise PexError(f"unread device from Magic: {' '.join(words)}")
    return {"nodes": terminals, "model": model, "w": number(parameters["w"]), "l": number(parameters["l"])}


def chain(resistors):
    """The resistors in order from ibias to tail_gate, each as (near node, far node, resistor)."""
    start, end = CHAIN
    remaining, ordered, node = list(resistors), [], start
    while remaining:
        touching = [resistor for resistor in remaining if node in resistor["nodes"][:2]]
        if len(touching) != 1:
            raise PexError(f"the RF chain from {start} meets {len(touching)} resistors at {node}, not 1")
        resistor = touching[0]
        first, second = resistor["nodes"][:2]
        if first == second:
            raise PexError(f"a {resistor['model']} of the RF chain has both ends on {first}")
        remaining.remove(resistor)
        far = second if first == node else first
        ordered.append((node, far, resistor))
        node = far
        if node in (start, end) and remaining:
            raise PexError(f"the RF chain reaches {node} with {len(remaining)} resistors left over")
    if ordered and node != end:
        raise PexError(f"the RF chain from {start} ends on {node}, not {end}")
    return ordered


def name_chain(ordered, renamed):
    """Name the chain's inner nodes rf1, rf2, ... as the schematic does."""
    for index, (_, far, _) in enumerate(ordered[:-1]):
        if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", far) or far == SUBSTRATE:
            raise PexError(f"the RF chain passes through the named net {far}")
        renamed[far] = f"rf{index + 1}"


def fold_bodies(magic, ends, resistors, bodies):
    """Magic's capacitors with those of each resistor body moved to the resistor's two ends.

    Magic gives a resistor body a net of its own that only capacitors reach. Its capacitance to the
    substrate is left out, because the kit's model carries it to the bulk terminal, and the rest is
    shared equally between the two ends. Any other net that no device reaches fails.
    """
    touched = {node for words in magic.devices for node in words[1:] if "=" not in node}
    touched |= set(PORTS) | set(ends) | {SUBSTRATE}
    nets = {node for first, second, _ in magic.capacitors for node in (first, second)}
    terminals = [set(resistor["nodes"][:2]) for resistor in resistors]
    heads = {}
    for body in sorted(nets - touched):
        if body not in bodies:
            raise PexError(f"Magic's net {body} reaches no device and is no resistor body")
        if set(bodies[body]) not in terminals:
            raise PexError(f"Magic's resistor body {body} lies between {' and '.join(bodies[body])}, "
                           f"which are not the ends of one resistor")
        heads[body] = bodies[body]

    folded = []
    for first, second, value in magic.capacitors:
        if (first in heads and second in (SUBSTRATE, GROUND)) or (second in heads and first in (SUBSTRATE, GROUND)):
            continue
        near, far = heads.get(first, [first]), heads.get(second, [second])
        for one in near:
            for other in far:
                folded.append((one, other, value / (len(near) * len(far))))
    return folded


def inner_node(end):
    return f"nl1{end}"


def terminal_node(end):
    return f"nt1{end}"


def write_netlist(path, magic, ends, inductor, branch, source, bodies=None, *, tank):
    """The extracted cell; tank holds the lumped wire resistance of each spiral end, None where none is written."""
    renamed = {}
    capacitance, resistance = branch

    # Magic keeps a labelled net's own name, which could be an inner node's
    nets = {node for words in magic.devices for node in words[1:] if "=" not in node}
    nets |= {node for first, second, _ in magic.capacitors for node in (first, second)} | set(ends)
    clash = sorted(nets & {inner_node("a"), inner_node("b"), terminal_node("a"), terminal_node("b")})
    if clash:
        raise PexError(f"the layout has a net named {', '.join(clash)}, which the spiral's inner nodes use")

    mos, resistors, capacitors = split_devices(magic.devices)
    ordered = chain(resistors)
    name_chain(ordered, renamed)
    clash = sorted(nets & {f"rf{index + 1}" for index in range(len(ordered))})
    if clash:
        raise PexError(f"the layout has a net named {', '.join(clash)}, which the RF chain's inner nodes use")

    wiring = fold_bodies(magic, ends, resistors, bodies or {})

    lines = [f"* {CELL}, extracted by python -m kahtune.pex from {source}", f".subckt {CELL} {' '.join(PORTS)}"]

    lines += ["", "* devices, fingers merged"]
    for index, device in enumerate(merge_fingers(mos, renamed)):
        lines.append(f"XM{index + 1} {device}")

    if ordered or capacitors:
        lines += ["", "* tail-gate low-pass"]
    for index, (near, far, resistor) in enumerate(ordered):
        nodes = " ".join(node_name(node, renamed) for node in (near, far, resistor["nodes"][2]))
        lines.append(f"XRF{index + 1} {nodes} {resistor['model']} w={um(resistor['w'] * 1e6)} "
                     f"l={um(resistor['l'] * 1e6)} b=0")
    for index, capacitor in enumerate(capacitors):
        nodes = " ".join(node_name(node, renamed) for node in capacitor["nodes"])
        lines.append(f"XCF{index + 1} {nodes} {capacitor['model']} w={um(capacitor['w'] * 1e6)} "
                     f"l={um(capacitor['l'] * 1e6)}")

    lines += ["", "* tank inductor, series branch only"]
    nets = [node_name(node, renamed) for node in ends]
    wires = list(tank)
    if nets == ["outn", "outp"]:
        nets, wires = nets[::-1], wires[::-1]
    spiral = [net if wire is None else terminal_node(end) for end, net, wire in zip("ab", nets, wires)]
    lines.append(
        f"XL1 {spiral[0]} {spiral[1]} {GROUND} inductor2 w={um(inductor['w_um'])} s={um(inductor['s_um'])} "
        f"d={um(inductor['d_um'])} nr_r={int(inductor['nr_r'])} shunt=0"
    )

    lines += ["", "* spiral to substrate, oxide then substrate"]
    for end, node in zip("ab", spiral):
        lines.append(f"CL1{end} {node} {inner_node(end)} {capacitance:.6g}")
        lines.append(f"RL1{end} {inner_node(end)} {GROUND} {resistance:.6g}")

    if any(wire is not None for wire in wires):
        lines += ["", "* tank wires, spiral terminal to the devices, lumped"]
    for end, node, net, wire in zip("ab", spiral, nets, wires):
        if wire is not None:
            if not wire > 0:
                raise PexError(f"the tank wire of {net} reads {wire} ohm")
            lines.append(f"RT1{end} {node} {net} {wire:.6g}")

    # Magic writes its capacitors in an order that changes from run to run, and ngspice's transient follows
    # the element order in its last digits, so the wiring is written sorted by its two nets
    lines += ["", "* wiring"]
    written = 0.0
    named = sorted((*sorted((node_name(first, renamed), node_name(second, renamed))), value)
                   for first, second, value in wiring)
    for index, (first, second, value) in enumerate(one for one in named if one[0] != one[1]):
        lines.append(f"Cw{index} {first} {second} {value:.6g}")
        written += value

    lines += [f".ends {CELL}", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return written


def end_branch(inductor):
    geometry = (inductor["w_um"] * 1e-6, inductor["s_um"] * 1e-6, inductor["d_um"] * 1e-6, inductor["nr_r"])
    return float(end_capacitance(*geometry)), float(end_resistance(*geometry))


def extract(gds_path, design, out, workdir):
    # a failed run must not leave the last netlist behind for signoff
    Path(out).unlink(missing_ok=True)
    inductor = read_inductor(design)
    layout = gds.read(gds_path)
    top = gds.top_cell(layout, CELL)
    labels = gds.port_labels(layout, top)
    missing = [port for port in PORTS if port not in labels]
    if missing:
        raise PexError(f"no label for port {', '.join(missing)} in the top cell of {gds_path}")

    terminals, drawn = gds.drop_spiral(layout, top)
    if len(terminals) != 2:
        raise PexError(f"expected one inductor2 in {CELL}, found {len(terminals) // 2}")
    check_geometry(drawn, inductor)
    gds.flatten(layout, top)

    # a short across the feed joins both tank wires, which then have no path of their own
    if gds.terminals_joined(layout, top, terminals):
        print("warning: one piece of metal holds both spiral terminals, so no tank wire resistance is written",
              file=sys.stderr)
        wires = [None] * len(terminals)
    else:
        sheets, cuts = resistances()
        wires = [gds.tank_wire(layout, top, terminal, sheets, cuts) for terminal in terminals]

    copy = Path(workdir) / f"{CELL}_nospiral.gds"
    gds.write(layout, copy)

    probes = []
    for terminal in terminals:
        point = gds.plain_point(layout, top, terminal)
        probes.append(Probe(terminal.name, gds.MAGIC_METAL[terminal.layer],
                            (point.x - 0.05, point.y - 0.05, point.x + 0.05, point.y + 0.05)))

    # each resistor body and a point on each of its heads, to tell the body's capacitance apart
    resistors = gds.resistor_bodies(layout, top)
    for number, (box, heads) in enumerate(resistors):
        for name, layer, point in ((f"r{number}", "xres,pres", box.center()), (f"r{number}a", "poly,pc,m1", heads[0]),
                                   (f"r{number}b", "poly,pc,m1", heads[1])):
            probes.append(Probe(name, layer, (point.x - 0.05, point.y - 0.05, point.x + 0.05, point.y + 0.05)))
    magic = run(copy, CELL, workdir, probes)
    ends = [magic.nodes[terminal.name] for terminal in terminals]
    bodies = {magic.nodes[f"r{number}"]: [magic.nodes[f"r{number}a"], magic.nodes[f"r{number}b"]]
              for number in range(len(resistors))}

    nodes = {node for words in magic.devices for node in words[1:] if "=" not in node}
    nodes |= {node for first, second, _ in magic.capacitors for node in (first, second)} | set(ends)
    joined = [port for port in PORTS if port not in nodes and not (port == GROUND and SUBSTRATE in nodes)]
    for port in joined:
        print(f"warning: port {port} shares a net with another port in the layout", file=sys.stderr)
    if ends[0] == ends[1]:
        print("warning: both ends of the spiral are on one net", file=sys.stderr)

    branch = end_branch(inductor)
    tank = [None if wire is None else wire.lumped() for wire in wires]
    wiring = write_netlist(out, magic, ends, inductor, branch, gds_path, bodies, tank=tank)
    return {"wiring_f": wiring, "spiral_f": 2 * branch[0], "rsub": branch[1], "ends": ends, "tank": tank}


def spiral_capacitance(inductor, workdir):
    """Magic's capacitance to substrate of an inductor2 drawn alone, as plain wire."""
    workdir = Path(workdir)
    path = inductor_gds(workdir / "inductor.gds", inductor["w_um"], inductor["s_um"], inductor["d_um"], int(inductor["nr_r"]))
    layout = gds.read(path)
    gds.flatten(layout, gds.top_cell(layout, "inductor_only"))
    gds.write(layout, workdir / "inductor_flat.gds")
    netlist = run(workdir / "inductor_flat.gds", "inductor_only", workdir / "magic")
    nets = {node for first, second, _ in netlist.capacitors for node in (first, second)} - {SUBSTRATE}
    if len(nets) != 1:
        raise PexError(f"the spiral should be one net, Magic found {sorted(nets)}")
    return sum(value for _, _, value in netlist.capacitors)


def spiral_report(design, workdir):
    inductor = read_inductor(design)
    magic = spiral_capacitance(inductor, workdir)
    capacitance, resistance = end_branch(inductor)
    print(f"spiral w={inductor['w_um']:g} s={inductor['s_um']:g} d={inductor['d_um']:g} nr_r={int(inductor['nr_r'])}: "
          f"Magic {magic * 1e15:.2f} fF, 2 Cox {2 * capacitance * 1e15:.2f} fF, Rsub {resistance:.1f} ohm per end")


def wire_report(gds_path):
    """The tank wires of a layout piece by piece, without running Magic."""
    layout = gds.read(gds_path)
    top = gds.top_cell(layout, CELL)
    terminals, _ = gds.drop_spiral(layout, top)
    gds.flatten(layout, top)
    if gds.terminals_joined(layout, top, terminals):
        raise PexError("one piece of metal holds both spiral terminals")
    sheets, cuts = resistances()
    for terminal in terminals:
        wire = gds.tank_wire(layout, top, terminal, sheets, cuts)
        nets = gds.labels_within(layout, top, wire.track.box) or ["no label"]
        drop = ", ".join(f"{name} {ohms:.4f}" for name, ohms in wire.drop) or "none"
        stack = ", ".join(f"{name} {max(b for _, _, b in pieces):g} um in {len(pieces)} "
                          f"{'piece' if len(pieces) == 1 else 'pieces'}" for name, _, pieces in wire.track.layers)
        stitches = "".join(f", {len(positions)} {name}" for name, _, positions in wire.track.cuts)
        positions = [riser.position for riser in wire.risers]
        paths = wire.paths()
        parts = wire.parts()
        print(f"{terminal.name} ({', '.join(nets)}): drop {drop} ohm; track {stack}{stitches}, entered at "
              f"{wire.entry:g} um; {len(wire.risers)} risers from {min(positions):g} to {max(positions):g} um of "
              f"{min(r.ohms for r in wire.risers):.3f} to {max(r.ohms for r in wire.risers):.3f} ohm; terminal to one "
              f"riser {min(paths):.3f} to {max(paths):.3f} ohm; lumped {wire.lumped():.4f} ohm (drop {parts[0]:.4f}, "
              f"track {parts[1]:.4f}, risers {parts[2]:.4f})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kahtune.pex")
    parser.add_argument("--gds", default=f"build/gds/{CELL}.gds")
    parser.add_argument("--design", default=f"design/{CELL}.toml")
    parser.add_argument("--out", default=f"build/pex/{CELL}.spice")
    parser.add_argument("--work", default="build/pex/work/extract")
    parser.add_argument("--spiral", action="store_true", help="compare the spiral's capacitance with Magic's and stop")
    parser.add_argument("--wires", action="store_true", help="print the tank wires of the layout piece by piece and stop")
    args = parser.parse_args(argv)

    try:
        if args.spiral:
            spiral_report(args.design, Path(args.work) / "spiral")
            return 0
        if args.wires:
            wire_report(args.gds)
            return 0
        summary = extract(args.gds, args.design, args.out, args.work)
    except (PexError, DesignError, MagicError, KitError, gds.LayoutError) as error:
        print(f"pex: {error}", file=sys.stderr)
        return 1
    wires = [f"{end} {ohms:.3f} ohm" for end, ohms in zip(summary["ends"], summary["tank"]) if ohms is not None]
    print(
        f"pex: wrote {args.out}: {summary['wiring_f'] * 1e15:.2f} fF of wiring from Magic, "
        f"{summary['spiral_f'] * 1e15:.2f} fF of spiral to substrate through {summary['rsub']:.1f} ohm per end, "
        f"ends on {' and '.join(summary['ends'])}, tank wires {', '.join(wires) or 'not written'}"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
