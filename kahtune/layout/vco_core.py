import argparse
import sys
from pathlib import Path

import klayout.db as db

from kahtune.design import DesignError
from kahtune.layout import kit
from kahtune.layout.floorplan import (GATE_ZONE, LANDING_PAD, MIM_BORDER, NWELL_ENCLOSURE, PSD_ENCLOSURE, RES_HEAD,
                                      RES_SIDE, RING, TOP_SPACE, TOP_WIDTH, nm, plan, terminal_um)

CELL = "vco_core"
PORTS = ("outp", "outn", "vtune", "ibias", "vdd", "vss")
TANK = ("outp", "outn")

# inner nets that the benches probe, named by a bare text label so that extraction keeps the name
NAMED = ("tail", "tail_gate")

# tank track pads in nm: how far they reach past a riser along the track and past a break of the
# TopMetal1 strip, and the gap under which two pads are drawn as one
PAD_REACH = 1500
BRIDGE_REACH = 8000
PAD_GAP = 1500

# cut size and space in nm, then the wider space that an array of more than `most` rows and columns needs
# (Cnt.b1 in both directions, Vn.b1 in one direction only)
VIAS = {
    "Cont": (160, 180, 200, 4, False),
    "Via1": (190, 220, 290, 3, True),
    "Via2": (190, 220, 290, 3, True),
    "Via3": (190, 220, 290, 3, True),
    "Via4": (190, 220, 290, 3, True),
    "TopVia1": (420, 420, None, None, False),
    "TopVia2": (900, 1060, None, None, False),
}


def fit(length, size, space):
    return max(0, (length - size) // (size + space) + 1)


def array(layer, width, height):
    """Columns, rows and the space between columns and between rows of the largest array in a box."""
    size, space, wide, most, one_way = VIAS[layer]
    columns, rows = fit(width, size, space), fit(height, size, space)
    if wide is None or columns <= most or rows <= most:
        return columns, rows, space, space
    options = [(columns, most, space, space), (most, rows, space, space)]
    if one_way:
        options += [(fit(width, size, wide), rows, wide, space), (columns, fit(height, size, wide), space, wide)]
    else:
        options.append((fit(width, size, wide), fit(height, size, wide), wide, wide))
    return max(options, key=lambda option: option[0] * option[1])


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.layers = {name: self.layout.layer(*spec) for name, spec in kit.LAYERS.items()}
        self.devices = {}
        self.frame = db.Trans()
        self.taps = {net: [] for net in TANK}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layers[layer]).insert(box.transformed(self.frame))

    def region(self, layer, region):
        self.top.shapes(self.layers[layer]).insert(region)

    def vias(self, layer, x1, y1, x2, y2):
        """Fill a box with as many cuts as the rules allow, centred; returns their count."""
        size = VIAS[layer][0]
        columns, rows, x_space, y_space = array(layer, x2 - x1, y2 - y1)
        if columns < 1 or rows < 1:
            raise RuntimeError(f"no room for {layer} in {(x1, y1, x2, y2)}")
        x0 = x1 + (x2 - x1 - columns * size - (columns - 1) * x_space) // 2
        y0 = y1 + (y2 - y1 - rows * size - (rows - 1) * y_space) // 2
        x0 -= x0 % 5
        y0 -= y0 % 5
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (size + x_space)
                y = y0 + j * (size + y_space)
                self.rect(layer, x, y, x + size, y + size)
        return columns * rows

    def label(self, layer, text, box, pin=True):
        number, _ = kit.LAYERS[layer]
        x1, y1, x2, y2 = box
        if pin:
            self.top.shapes(self.layout.layer(number, kit.PIN)).insert(db.Box(x1, y1, x2, y2))
        note = self.layout.layer(number, kit.TEXT)
        self.top.shapes(note).insert(db.Text(text, db.Trans((x1 + x2) // 2, (y1 + y2) // 2)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.devices:
            cell = self.layout.create_cell(name, kit.LIBRARY, params)
            if cell is None:
                raise kit.KitError(f"{kit.LIBRARY} has no PCell {name}")
            self.devices[key] = cell
        return self.devices[key]

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    def shapes_of(self, cell, layer, purpose=0):
        number, _ = kit.LAYERS[layer]
        return db.Region(cell.begin_shapes_rec(self.layout.layer(number, purpose)))


def strap_span(centres, span):
    points = [c - 145 for c in centres] + [c + 145 for c in centres] + list(span)
    return min(points), max(points)


def draw_unit(drawing, unit, ring, tracks):
    cell = drawing.pcell(unit.kind, {"w": unit.w * 1e-6, "l": unit.l * 1e-6, "ng": unit.ng})
    active = drawing.shapes_of(cell, "Activ").bbox()
    if (active.left, active.bottom, active.right, active.top) != (0, 0, unit.width, unit.finger):
        raise kit.KitError(f"{unit.kind} PCell drew Activ {active} where the floorplan expects "
                           f"{unit.width} x {unit.finger} nm")

    # a turned device has its fingers along x and its gate bar on the left
    if unit.turned:
        frame = db.Trans(1, False, unit.x + unit.finger, unit.y)
    else:
        frame = db.Trans(unit.x, unit.y)
    drawing.top.insert(db.CellInstArray(cell.cell_index(), frame))
    drawing.frame = frame
    landings = draw_device_wiring(drawing, unit, ring)
    drawing.frame = db.Trans()

    for terminal, box in landings.items():
        placed = db.Box(*box).transformed(frame)
        net = unit.nets[terminal]
        riser(drawing, (placed.left, placed.bottom, placed.right, placed.top), tracks[net], net)


def draw_device_wiring(drawing, unit, ring):
    """Gate bar, straps and the Metal2 landing of each riser in the device's own frame; returns the landings."""
    finger = unit.finger
    stripes = [s + 80 for s in unit.stripes()]
    gates = unit.gates()
    length = unit.pitch - 380

    # gate bar with contacts
    bar_left, bar_right = gates[0], gates[-1] + length
    if bar_right - bar_left < 400:
        middle = (bar_left + bar_right) // 2
        bar_left, bar_right = middle - 200, middle + 200
    drawing.rect("GatPoly", bar_left, finger + 140, bar_right, finger + 500)
    drawing.vias("Cont", bar_left + 70, finger + 240, bar_right - 70, finger + 400)
    drawing.rect("Metal1", bar_left, finger + 190, bar_right, finger + 450)

    if unit.tied_to_ring:
        # every terminal to the ring, which is the rail
        drawing.rect("Metal1", stripes[0] - 80, finger, stripes[-1] + 80, finger + 450)
        for centre in stripes:
            drawing.rect("Metal1", centre - 80, ring.box[1] - unit.y, centre + 80, 10)
        return {}

    spans = unit.riser_spans()
    height = min(1000, (finger - 600) // 2)
    zones = {"S": (150, 150 + height), "D": (finger - 150 - height, finger - 150)}

    # source and drain straps
    for terminal, (z1, z2) in zones.items():
        own = stripes[0::2] if terminal == "S" else stripes[1::2]
        for c in own:
            drawing.rect("Metal1", c - 145, z1, c + 145, z2)
            drawing.vias("Via1", c - 95, z1 + 50, c + 95, z2 - 50)
        left, right = strap_span(own, spans[terminal])
        drawing.rect("Metal2", left, z1, right, z2)

    # gate to Metal2, with a pad that reaches up into the ring's clearance for two rows of Via2
    gate_x = (bar_left + bar_right) // 2
    drawing.vias("Via1", gate_x - 95, finger + 225, gate_x + 95, finger + 415)
    zones["G"] = (finger + 165, finger + 165 + GATE_ZONE)
    pad_left = min(gate_x - 250, spans["G"][0])
    pad_right = max(gate_x + 250, spans["G"][1])
    drawing.rect("Metal2", pad_left, zones["G"][0], pad_right, zones["G"][1])

    return {terminal: (spans[terminal][0], zones[terminal][0], spans[terminal][1], zones[terminal][1])
            for terminal in spans}


def riser(drawing, landing, track, net):
    """Metal3 from a Metal2 landing to a Metal4 track, with as many Via2 and Via3 as fit at its two ends.

    A tank track has Metal4 only where its risers land, so the riser is noted for draw_tank.
    """
    x1, y1, x2, y2 = landing
    if x1 < track[0] + 50 or x2 > track[2] - 50:
        raise RuntimeError(f"riser from x = {x1} to {x2} misses its track {track}")
    if net in TANK:
        drawing.taps[net].append((x1, x2))
    drawing.vias("Via2", x1 + 10, y1 + 50, x2 - 10, y2 - 50)
    drawing.vias("Via3", x1 + 10, track[1] + 50, x2 - 10, track[3] - 50)
    drawing.rect("Metal3", x1, min(y1, track[1]), x2, max(y2, track[3]))


def draw_tie_ring(drawing, kind, box):
    x1, y1, x2, y2 = box
    outer = db.Region(db.Box(x1, y1, x2, y2))
    inner = db.Region(db.Box(x1 + RING, y1 + RING, x2 - RING, y2 - RING))
    band = outer - inner
    drawing.region("Activ", band)
    drawing.region("Metal1", band)
    if kind == "nmos":
        drawing.region("pSD", outer.sized(PSD_ENCLOSURE) - inner.sized(-PSD_ENCLOSURE))
    else:
        drawing.region("NWell", outer.sized(NWELL_ENCLOSURE))

    # contacts along the middle of each side
    middle = RING // 2
    drawing.vias("Cont", x1 + 170, y1 + middle - 80, x2 - 170, y1 + middle + 80)
    drawing.vias("Cont", x1 + 170, y2 - middle - 80, x2 - 170, y2 - middle + 80)
    drawing.vias("Cont", x1 + middle - 80, y1 + RING + 180, x1 + middle + 80, y2 - RING - 180)
    drawing.vias("Cont", x2 - middle - 80, y1 + RING + 180, x2 - middle + 80, y2 - RING - 180)


def draw_ring(drawing, ring, tracks):
    x1, y1, x2, y2 = ring.box
    middle = RING // 2
    draw_tie_ring(drawing, ring.kind, ring.box)

    # p+ implant over each pmos row
    if ring.kind == "pmos":
        for row in ring.rows:
            top = max(unit.y + unit.finger for unit in row)
            drawing.rect("pSD", row[0].x - 180, row[0].y - 300, row[-1].x + row[-1].width + 180, top + 300)

    # ring to its supply track at both ends, from the side nearer the track
    track = tracks[ring.net]
    y = y1 + middle if track[3] <= (y1 + y2) // 2 else y2 - middle
    for x in (x1 + RING + 150, x2 - RING - 150):
        drawing.rect("Via1", x - 95, y - 95, x + 95, y + 95)
        drawing.rect("Metal2", x - 250, y - 150, x + 250, y + 150)
        riser(drawing, (x - 150, y - 150, x + 150, y + 150), tracks[ring.net], ring.net)

    for unit in ring.units:
        draw_unit(drawing, unit, ring, tracks)


def spiral_terminals(drawing, cell):
    """Terminal boxes of the inductor2 PCell, left first, with their metal."""
    found = []
    for metal in ("TopMetal1", "TopMetal2"):
        for polygon in drawing.shapes_of(cell, metal, kit.PIN).each():
            found.append((polygon.bbox(), metal))
    if len(found) != 2:
        raise kit.KitError(f"inductor2 PCell has {len(found)} terminal pins, not 2")
    return sorted(found, key=lambda item: item[0].left)


def draw_tank(drawing, layout_plan, spiral_cell):
    ox, oy = layout_plan.spiral_origin
    tracks = layout_plan.tracks
    expected = nm(terminal_um(layout_plan.core.spiral))
    wires = {}
    for (pin, metal), net in zip(spiral_terminals(drawing, spiral_cell), TANK):
        if abs(abs(pin.center().x) - expected) > 5:
            raise kit.KitError(f"inductor2 terminal at x = {pin.center().x} nm, the floorplan expects +-{expected} nm")
        left, right = pin.left + ox, pin.right + ox
        top = pin.top + oy
        track = tracks[net]

        # wire from the terminal straight down onto the TopMetal1 of its own track
        if metal == "TopMetal2":
            step = max(tracks[other][3] for other in TANK) + 3000
            drawing.rect("TopMetal2", left, step - 3000, right, top)
            drawing.rect("TopMetal1", left, track[1], right, step)
            drawing.vias("TopVia2", left + 500, step - 2500, right - 500, step - 500)
        else:
            drawing.rect("TopMetal1", left, track[1], right, top)
        drawing.label("TopMetal1", net, (left, track[1], right, track[3]))
        wires[net] = (left, right, track[1])

    # TopMetal1 along each tank track, broken where the other net's wire passes down through it
    for net in TANK:
        x1, y1, x2, y2 = tracks[net]
        pieces = [(x1, x2)]
        for other, (left, right, bottom) in wires.items():
            if other != net and bottom < y1:
                pieces = [piece for a, b in pieces
                          for piece in ((a, min(b, left - TOP_SPACE)), (max(a, right + TOP_SPACE), b))]
        pieces = [(a, b) for a, b in pieces if b - a >= TOP_WIDTH]
        for a, b in pieces:
            drawing.rect("TopMetal1", a, y1, b, y2)

        # Metal4 and Metal5 pads under the TopMetal1 where the risers land, and a bridge under each break
        spans = [(a - PAD_REACH, b + PAD_REACH) for a, b in drawing.taps[net]]
        spans += [(b - BRIDGE_REACH, c + BRIDGE_REACH) for (_, b), (c, _) in zip(pieces, pieces[1:])]
        for a, b in merged_spans(spans, PAD_GAP):
            a, b = max(a, x1), min(b, x2)
            drawing.rect("Metal4", a, y1, b, y2)
            drawing.rect("Metal5", a, y1, b, y2)
            drawing.vias("Via4", a + 10, y1 + 50, b - 10, y2 - 50)
            for c, d in pieces:
                left, right = max(a + 110, c + 420), min(b - 110, d - 420)
                if right - left >= 420:
                    drawing.vias("TopVia1", left, y1 + 420, right, y2 - 420)


def merged_spans(spans, gap):
    """Spans along x joined where they overlap or stand less than gap apart."""
    joined = []
    for a, b in sorted(spans):
        if joined and a - joined[-1][1] < gap:
            joined[-1] = (joined[-1][0], max(joined[-1][1], b))
        else:
            joined.append((a, b))
    return joined


def via_stack(drawing, x, y, lowest, highest):
    """Single cuts at (x, y) from one metal to another, with a pad on every metal between."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    cuts = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
    first, last = metals.index(lowest), metals.index(highest)
    for metal in metals[first:last]:
        drawing.rect(cuts[metal], x - 95, y - 95, x + 95, y + 95)
    for metal in metals[first + 1:last]:
        drawing.rect(metal, x - 250, y - 250, x + 250, y + 250)


def draw_low_pass(drawing, layout_plan):
    low = layout_plan.low_pass
    tracks = layout_plan.tracks
    width, length = low.width, low.length

    # resistor rows, each body along x from its row origin
    cell = drawing.pcell(low.resistor, {"w": width * 1e-9, "l": length * 1e-9, "b": 0})
    drawn = cell.bbox()
    expected = (-RES_SIDE, -RES_HEAD, width + RES_SIDE, length + RES_HEAD)
    if (drawn.left, drawn.bottom, drawn.right, drawn.top) != expected:
        raise kit.KitError(f"{low.resistor} PCell spans {drawn} where the floorplan expects {expected}")
    for x, y in low.rows:
        drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(1, False, x + length, y)))
    draw_tie_ring(drawing, "nmos", low.ring)

    # heads, joined in a chain that runs up the rows and alternates sides
    x0 = low.rows[0][0]
    sides = {"left": (x0 - RES_HEAD, x0 - 150), "right": (x0 + length + 150, x0 + length + RES_HEAD)}
    for index, (_, y) in enumerate(low.rows):
        for x1, x2 in sides.values():
            drawing.rect("Metal1", x1, y + 20, x2, y + width - 20)
        if index + 1 < len(low.rows):
            x1, x2 = sides["right" if index % 2 == 0 else "left"]
            drawing.rect("Metal1", x1, y + 20, x2, low.rows[index + 1][1] + width - 20)

    # RF1 to the ibias track, up a column left of the nmos ring
    x, y = low.left_end, low.rows[0][1] + width // 2
    drawing.rect("Via1", x - 95, y - 95, x + 95, y + 95)
    drawing.rect("Metal2", x - 250, y - 150, x + 250, y + 150)
    riser(drawing, (x - 150, y - 150, x + 150, y + 150), tracks["ibias"], "ibias")

    # the chain's far end to the landing on Metal2, then up to Metal5
    x, y = low.free_end()
    drawing.rect("Via1", x - 95, y - 95, x + 95, y + 95)
    drawing.rect("Metal2", min(x, low.landing) - 250, y - 150, max(x, low.landing) + 250, y + 150)
    via_stack(drawing, low.landing, y, "Metal2", "Metal5")

    # capacitors, their top plates joined on TopMetal1 to the landing
    cap = drawing.pcell("cmim", {"w": low.c_width * 1e-9, "l": low.c_length * 1e-9})
    drawn = cap.bbox()
    expected = (-MIM_BORDER, -MIM_BORDER, low.c_width + MIM_BORDER, low.c_length + MIM_BORDER)
    if (drawn.left, drawn.bottom, drawn.right, drawn.top) != expected:
        raise kit.KitError(f"cmim PCell spans {drawn} where the floorplan expects {expected}")
    for x1, y1, _, _ in low.caps:
        drawing.place(cap, x1, y1)
    drawing.rect("Metal5", low.plate[0], low.plate[1], low.plate[2], low.plate[3])

    # one TopMetal1 sheet over every top plate, because plates that the PCell draws up to the MIM edge
    # would leave a TopMetal1 gap of the MIM space between neighbours
    plate = drawing.shapes_of(cap, "TopMetal1").bbox()
    bottom, top = low.caps[0][1] + plate.bottom, low.caps[0][1] + plate.top
    landing = low.landing
    drawing.rect("TopMetal1", landing - LANDING_PAD, bottom, low.caps[-1][0] + plate.right, top)
    drawing.rect("TopMetal1", landing - LANDING_PAD, min(y - LANDING_PAD, bottom), landing + LANDING_PAD,
                 max(y + LANDING_PAD, top))
    drawing.vias("TopVia1", landing - 400, y - 400, landing + 400, y + 400)

    # landing up to the tail_gate track on Metal5
    track = tracks["tail_gate"]
    drawing.rect("Metal5", landing - 500, y - 500, landing + 500, track[3])
    drawing.vias("Via4", landing - 450, track[1] + 50, landing + 450, track[3] - 50)

    # bottom plate to the tie ring's lower right corner
    x, y = low.ring[2] - RING // 2, low.ring[1] + RING // 2
    via_stack(drawing, x, y, "Metal1", "Metal5")
    drawing.rect("Metal5", x - 250, y - 250, low.plate[0] + MIM_BORDER, y + 250)

    # tie ring to the nmos ring above it
    nmos_ring = layout_plan.rings[0].box
    low_x, high_x = max(low.ring[0], nmos_ring[0]), min(low.ring[2], nmos_ring[2])
    if low_x < high_x:
        centre = (low_x + high_x) // 2
        low_x, high_x = max(low_x, centre - 1000), min(high_x, centre + 1000)
    else:
        low_x, high_x = high_x - RING, low_x + RING
    drawing.rect("Metal1", low_x, low.ring[3] - RING, high_x, nmos_ring[1] + RING)


def build(design_path):
    layout_plan = plan(design_path)
    kit.library()
    drawing = Drawing()

    # tracks, the tank tracks drawn with the tank
    for net, (x1, y1, x2, y2) in layout_plan.tracks.items():
        if net in TANK:
            continue
        drawing.rect("Metal4", x1, y1, x2, y2)
        if net in PORTS:
            drawing.label("Metal4", net, (x1, y1, x1 + 2000, y2))
        elif net in NAMED:
            drawing.label("Metal4", net, (x1, y1, x1 + 2000, y2), pin=False)

    for ring in layout_plan.rings:
        draw_ring(drawing, ring, layout_plan.tracks)

    spiral = layout_plan.core.spiral
    ox, oy = layout_plan.spiral_origin
    spiral_cell = drawing.pcell("inductor2", {"w": spiral.w * 1e-6, "s": spiral.s * 1e-6,
                                              "d": spiral.d * 1e-6, "nr_r": spiral.nr_r})
    drawing.place(spiral_cell, ox, oy)
    draw_tank(drawing, layout_plan, spiral_cell)
    if layout_plan.low_pass:
        draw_low_pass(drawing, layout_plan)

    box = drawing.top.bbox()
    drawn = (box.left, box.bottom, box.right, box.top)
    if drawn != layout_plan.box:
        raise RuntimeError(f"drawn box {drawn} differs from the floorplan's {layout_plan.box}")
    return drawing.layout, layout_plan


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kahtune.layout.vco_core")
    parser.add_argument("--design", default="design/vco_core.toml")
    parser.add_argument("--out", default="build/gds/vco_core.gds")
    args = parser.parse_args(argv)

    try:
        layout, layout_plan = build(args.design)
    except (DesignError, kit.KitError) as error:
        print(f"kahtune.layout: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    width, height = layout_plan.size_um
    print(f"wrote {out}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
