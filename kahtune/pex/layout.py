from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy import sparse
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

INDUCTOR = "inductor2"
PIN_DATATYPE = 2
DRAWING_DATATYPE = 0

# Magic's names for the metals that can carry a spiral terminal
MAGIC_METAL = {8: "m1", 10: "m2", 30: "m3", 50: "m4", 67: "m5", 126: "m6", 134: "m7"}

# marker of a poly resistor's body, and how far past each end of it its head's poly is probed, in um
POLYRES = (128, 0)
HEAD_PROBE = 0.1


class LayoutError(RuntimeError):
    pass


@dataclass
class Terminal:
    name: str
    layer: int
    box: db.DBox


def is_inductor(cell):
    return cell.name == INDUCTOR or cell.name.startswith(INDUCTOR + "$")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout at {path}: run make layout first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"can't read {path}: {error}") from error
    return layout


def top_cell(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise LayoutError(f"no cell {name} in the layout")
    return cell


def inductor_instances(layout, top):
    found = [inst for inst in top.each_inst() if is_inductor(layout.cell(inst.cell_index))]
    nested = [
        layout.cell(index).name
        for index in top.called_cells()
        if is_inductor(layout.cell(index))
        and any(parent != top.cell_index() for parent in layout.cell(index).each_parent_cell())
    ]
    if nested:
        raise LayoutError(f"{INDUCTOR} is placed below the top cell (in {', '.join(nested)}); place it in {top.name}")
    return found


def pin_boxes(layout, cell):
    boxes = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != PIN_DATATYPE or info.layer not in MAGIC_METAL:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_box() or shape.is_polygon():
                boxes.append((info.layer, shape.bbox()))
    return boxes


def drop_spiral(layout, top):
    """Remove every inductor2 instance and leave its pin areas as stubs of drawn metal.

    The stubs keep the tank wire that lands on a terminal, and any label on it,
    in one piece after the spiral has gone.
    """
    instances = inductor_instances(layout, top)
    if not instances:
        raise LayoutError(f"no {INDUCTOR} instance in {top.name}")

    terminals = []
    geometries = []
    for number, inst in enumerate(instances):
        cell = layout.cell(inst.cell_index)
        if inst.is_regular_array():
            raise LayoutError(f"{cell.name} is placed as an array")
        geometries.append(geometry_text(layout, cell))
        pins = sorted(pin_boxes(layout, cell), key=lambda pin: (pin[1].left, pin[1].bottom))
        if len(pins) != 2:
            raise LayoutError(f"{cell.name} has {len(pins)} metal pins, expected 2")
        for end, (layer, box) in zip("ab", pins):
            placed = box.transformed(inst.cplx_trans)
            drawing = layout.layer(layer, DRAWING_DATATYPE)
            top.shapes(drawing).insert(placed)
            terminals.append(Terminal(f"l{number}{end}", layer, placed.to_dtype(layout.dbu)))
        inst.delete()
    return terminals, geometries


def flatten(layout, top):
    layout.flatten(top.cell_index(), -1, True)


def geometry_text(layout, cell):
    """The PCell's own note of its drawn geometry (width, space, diameter, turns)."""
    values = {}
    text_layer = layout.find_layer(63, 0)
    if text_layer is None:
        return values
    for shape in cell.shapes(text_layer).each():
        if shape.is_text():
            for word in shape.text_string.split():
                key, _, value = word.partition("=")
                try:
                    values[key] = float(value)
                except ValueError:
                    continue
    return values


def resistor_bodies(layout, top):
    """Body of every poly resistor in the flattened top cell, with a point on the poly of each head, in um."""
    index = layout.find_layer(*POLYRES)
    if index is None:
        return []
    found = []
    for polygon in db.Region(top.shapes(index)).merged().each():
        box = polygon.bbox().to_dtype(layout.dbu)
        middle = box.center()
        if box.width() >= box.height():
            heads = (db.DPoint(box.left - HEAD_PROBE, middle.y), db.DPoint(box.right + HEAD_PROBE, middle.y))
        else:
            heads = (db.DPoint(middle.x, box.bottom - HEAD_PROBE), db.DPoint(middle.x, box.top + HEAD_PROBE))
        found.append((box, heads))
    return found


def port_labels(layout, top):
    names = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                names.add(shape.text_string)
    return names


def labels_within(layout, top, box):
    """Label texts of the top cell that stand inside a box given in um."""
    names = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and box.contains(shape.dtext.trans.disp.to_p()):
                names.add(shape.text_string)
    return sorted(names)


def write(layout, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)


# tank wire stack, with the cut and metal under each metal
LAYER_NAMES = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2",
               19: "Via1", 29: "Via2", 49: "Via3", 66: "Via4", 125: "TopVia1", 133: "TopVia2"}
BELOW = {134: (133, 126), 126: (125, 67), 67: (66, 50), 50: (49, 30), 30: (29, 10)}
TRACK = 50

# metals that can run along a tank track, from the one that the risers leave upwards
STACK = (50, 67, 126)

# node spacing along a track in um, well under the few um over which the stitching moves the current
# from one metal of the stack to the next
STEP = 0.5


@dataclass
class Riser:
    position: float
    ohms: float


@dataclass
class Track:
    """A tank track as a ladder of metal lines, one per metal of the stack, joined at every cut.

    layers holds (name, ohm/sq, pieces) from the risers' metal upwards, each piece (start, end, breadth)
    in um along and across the track. cuts holds (name, ohm per cut, positions along the track) for each
    pair of neighbouring layers.
    """
    layers: list
    cuts: list
    box: db.DBox = None

    @classmethod
    def single(cls, name, sheet, start, end, breadth):
        return cls([(name, sheet, [(start, end, breadth)])], [])

    def solve(self, entry, layer, taps):
        """Resistance from entry, on one layer, to the taps on the lowest layer: with the current split
        equally among the taps, and to each tap alone."""
        points = [entry] + list(taps)
        for _, _, pieces in self.layers:
            for start, end, _ in pieces:
                points += [start, end]
        grid = np.unique(np.round(np.concatenate([points, np.arange(min(points), max(points), STEP)]), 6))

        nodes = {}
        for index, (_, _, pieces) in enumerate(self.layers):
            for k, x in enumerate(grid):
                if any(start - 1e-6 <= x <= end + 1e-6 for start, end, _ in pieces):
                    nodes[index, k] = len(nodes)

        rows, columns, values = [], [], []

        def join(first, second, conductance):
            rows.extend((first, second, first, second))
            columns.extend((first, second, second, first))
            values.extend((conductance, conductance, -conductance, -conductance))

        for index, (_, sheet, pieces) in enumerate(self.layers):
            for k in range(len(grid) - 1):
                breadth = sum(b for start, end, b in pieces if start - 1e-6 <= grid[k] and grid[k + 1] <= end + 1e-6)
                if breadth > 0:
                    join(nodes[index, k], nodes[index, k + 1], breadth / (sheet * (grid[k + 1] - grid[k])))
        for index, (name, ohms, positions) in enumerate(self.cuts):
            for x in positions:
                k = int(np.abs(grid - x).argmin())
                if (index, k) not in nodes or (index + 1, k) not in nodes:
                    raise LayoutError(f"a {name} at {x:g} um along the track lies off the metal it joins")
                join(nodes[index, k], nodes[index + 1, k], 1.0 / ohms)

        def node(index, x):
            key = (index, int(np.abs(grid - x).argmin()))
            if key not in nodes:
                raise LayoutError(f"the track has no {self.layers[index][0]} at {x:g} um")
            return nodes[key]

        source = node(layer, entry)
        sinks = [node(0, x) for x in taps]
        matrix = sparse.coo_matrix((values, (rows, columns)), shape=(len(nodes), len(nodes))).tocsr()
        _, labels = connected_components(matrix, directed=False)
        if any(labels[sink] != labels[source] for sink in sinks):
            raise LayoutError("a riser of the track has no path to its tank wire")

        # the wire's node is the reference, and metal that it does not reach is left out
        keep = np.flatnonzero((labels == labels[source]) & (np.arange(len(nodes)) != source))
        if not len(keep):
            return 0.0, [0.0] * len(sinks)
        position = {old: new for new, old in enumerate(keep)}
        currents = np.zeros((len(keep), len(sinks) + 1))
        for column, sink in enumerate(sinks):
            if sink != source:
                currents[position[sink], 0] -= 1.0 / len(sinks)
                currents[position[sink], column + 1] = -1.0
        volts = splu(matrix[keep][:, keep].tocsc()).solve(currents)

        def drop(sink, column):
            return 0.0 if sink == source else -volts[position[sink], column]

        split = sum(drop(sink, 0) for sink in sinks) / len(sinks)
        return split, [drop(sink, column + 1) for column, sink in enumerate(sinks)]


@dataclass
class TankWire:
    """The metal from one spiral terminal down to its tank track, the track, and the risers that leave it.

    drop holds the pieces from the terminal to the track in ohms, and entry is where the wire meets the
    track's layer number layer, in um along the track like the risers' positions.
    """
    terminal: str
    drop: list
    track: Track
    entry: float
    risers: list
    layer: int = 0

    @cached_property
    def solved(self):
        return self.track.solve(self.entry, self.layer, [riser.position for riser in self.risers])

    def paths(self):
        """Resistance from the terminal to the far end of each riser, with that riser alone."""
        head = sum(ohms for _, ohms in self.drop)
        return [head + along + riser.ohms for along, riser in zip(self.solved[1], self.risers)]

    def parts(self):
        """Drop, track and risers of the lumped resistor, which dissipates what the wire does when the tank
        current divides equally among the risers."""
        count = len(self.risers)
        return (sum(ohms for _, ohms in self.drop), self.solved[0],
                sum(riser.ohms for riser in self.risers) / count ** 2)

    def lumped(self):
        return sum(self.parts())


def layer_region(layout, top, number, merged=True):
    index = layout.find_layer(number, DRAWING_DATATYPE)
    if index is None:
        return db.Region()
    region = db.Region(top.shapes(index))
    return region.merged() if merged else region


def centroid(region, dbu):
    boxes = [polygon.bbox() for polygon in region.each()]
    x = sum(box.center().x for box in boxes) / len(boxes)
    y = sum(box.center().y for box in boxes) / len(boxes)
    return db.DPoint(x * dbu, y * dbu)


def run_length(box, start, end):
    """Squares between two points of a rectangle of metal, along x and then along y."""
    return abs(end.x - start.x) / box.height() + abs(end.y - start.y) / box.width()


def one_polygon(region, what, straight=True):
    polygons = list(region.each())
    if len(polygons) != 1:
        raise LayoutError(f"{what} meets {len(polygons)} shapes, not one")
    if straight and not polygons[0].is_box():
        raise LayoutError(f"{what} is not a straight rectangle")
    return polygons[0]


def terminals_joined(layout, top, terminals):
    """True when one piece of drawn metal holds both spiral terminals, as in a short across the feed."""
    if len(terminals) != 2 or terminals[0].layer != terminals[1].layer:
        return False
    metal = layer_region(layout, top, terminals[0].layer)
    boxes = [db.Region(terminal.box.to_itype(layout.dbu)) for terminal in terminals]
    return any(not (db.Region(polygon) & boxes[0]).is_empty() and not (db.Region(polygon) & boxes[1]).is_empty()
               for polygon in metal.each())


def pieces_of(region, what, dbu):
    """Rectangles of a region over a track along x, as (start, end, breadth) in um."""
    found = []
    for polygon in region.each():
        for part in polygon.decompose_trapezoids(0):
            box = part.bbox()
            if part.area() != box.area():
                raise LayoutError(f"{what} is not made of straight rectangles")
            found.append((box.left * dbu, box.right * dbu, box.height() * dbu))
    return sorted(found)


def plain_point(layout, top, terminal):
    """A point of a terminal's stub, in um, clear of the cuts above and below it.

    Magic reads metal under a cut as a contact, so a probe on one finds no plain metal there.
    """
    dbu = layout.dbu
    stub = db.Region(terminal.box.to_itype(dbu))
    cuts = [cut for cut, lower in BELOW.values() if lower == terminal.layer]
    if terminal.layer in BELOW:
        cuts.append(BELOW[terminal.layer][0])
    clear = stub
    for cut in cuts:
        clear -= layer_region(layout, top, cut).sized(100)
    boxes = [part.bbox() for polygon in clear.each() for part in polygon.decompose_trapezoids(0)]
    boxes = [box for box in boxes if box.width() >= 200 and box.height() >= 200]
    if not boxes:
        raise LayoutError(f"spiral terminal {terminal.name} is covered by cuts, so Magic cannot be probed on it")
    return max(boxes, key=lambda box: box.area()).center().to_dtype(dbu)


def stack_of(metals, single, metal, region):
    """Every piece of the track's metals that the cuts join to a region of one of them."""
    found = {number: db.Region() for number in STACK}
    found[metal] = metals[metal].interacting(region)
    count = -1
    while count != sum(region.count() for region in found.values()):
        count = sum(region.count() for region in found.values())
        for upper in STACK[1:]:
            cut, lower = BELOW[upper]
            found[lower] = metals[lower].interacting(found[lower] + single[cut].inside(found[upper]))
            found[upper] = metals[upper].interacting(found[upper] + single[cut].inside(found[lower]))
    return found


def tank_wire(layout, top, terminal, sheets, cuts):
    """Follow the metal of one spiral terminal down to its Metal4 track, then read the metal stacked on the
    track and the risers that leave it."""
    dbu = layout.dbu
    where = f"the tank wire of spiral terminal {terminal.name}"
    metal = terminal.layer
    if metal not in BELOW:
        raise LayoutError(f"{where} starts on layer {metal}, which is not a metal of the stack")
    metals = {number: layer_region(layout, top, number) for number in set(BELOW) | {lower for _, lower in BELOW.values()}}
    single = {cut: layer_region(layout, top, cut, merged=False) for cut, _ in BELOW.values()}

    # down to the first metal that can run along a track, one landing per metal
    pin = db.Region(terminal.box.to_itype(dbu))
    shape = one_polygon(metals[metal].interacting(pin), f"{where} on {LAYER_NAMES[metal]}", straight=metal not in STACK)
    entry = terminal.box.center()
    drop = []
    while metal not in STACK:
        cut, lower = BELOW[metal]
        inside = single[cut].inside(db.Region(shape))
        landings = metals[lower].interacting(inside)
        if landings.is_empty():
            raise LayoutError(f"{where} ends on {LAYER_NAMES[metal]}: no {LAYER_NAMES[cut]} joins it to "
                              f"{LAYER_NAMES[lower]}, so it reaches no {LAYER_NAMES[TRACK]} track")
        landing = one_polygon(landings, f"{where} from {LAYER_NAMES[metal]} down to {LAYER_NAMES[lower]}",
                              straight=lower not in STACK)
        used = inside.interacting(db.Region(landing))
        arrival = centroid(used, dbu)
        drop.append((LAYER_NAMES[metal], sheets[metal] * run_length(shape.bbox().to_dtype(dbu), entry, arrival)))
        drop.append((f"{used.count()} {LAYER_NAMES[cut]}", cuts[cut] / used.count()))
        metal, shape, entry = lower, landing, arrival

    # the track is the Metal4 that the wire reaches through the cuts of the stack, one rectangle or pads in a line
    reached, level = db.Region(shape), metal
    while level != TRACK:
        cut, lower = BELOW[level]
        landings = metals[lower].interacting(single[cut].inside(reached))
        if landings.is_empty():
            raise LayoutError(f"{where} ends on {LAYER_NAMES[level]}: no {LAYER_NAMES[cut]} joins it to "
                              f"{LAYER_NAMES[lower]}, so it reaches no {LAYER_NAMES[TRACK]} track")
        reached, level = landings, lower
    found = stack_of(metals, single, metal, db.Region(shape))
    for polygon in found[TRACK].each():
        if not polygon.is_box():
            raise LayoutError(f"{where} down to {LAYER_NAMES[TRACK]} is not a straight rectangle")
    track = found[TRACK].bbox()

    # a track along y is read turned onto x
    turn = db.Trans() if track.width() >= track.height() else db.Trans(db.Trans.R270)
    metals = {number: region.transformed(turn) for number, region in metals.items()}
    single = {number: region.transformed(turn) for number, region in single.items()}
    wire = db.Region(shape).transformed(turn)
    entry = db.DTrans(turn.rot, False, 0, 0) * entry
    pads = found[TRACK].transformed(turn)
    band = db.Region(track.transformed(turn))
    edges = band.bbox().to_dtype(dbu)
    if any(polygon.bbox().bottom != band.bbox().bottom or polygon.bbox().top != band.bbox().top
           for polygon in pads.each()):
        raise LayoutError(f"{where} reaches {LAYER_NAMES[TRACK]} pieces that are not in one line")

    # the wire's own metal from where it arrives to the track's edge
    if not edges.contains(entry):
        point = db.Region(db.Box(entry.to_itype(dbu), entry.to_itype(dbu)).enlarged(1, 1))
        above = one_polygon((wire - band).interacting(point), f"{where} above its track on {LAYER_NAMES[metal]}")
        edge = edges.top if entry.y > edges.top else edges.bottom
        drop.append((LAYER_NAMES[metal], sheets[metal] * run_length(above.bbox().to_dtype(dbu), entry,
                                                                      db.DPoint(entry.x, edge))))

    # the metals stacked on the track, each joined to the one below by its cuts over the track
    layers = []
    joints = []
    for number in STACK:
        over = found[number].transformed(turn) & band
        if over.is_empty():
            break
        layers.append((LAYER_NAMES[number], sheets[number], pieces_of(over, f"{where} on {LAYER_NAMES[number]}", dbu)))
        if number != TRACK:
            cut, _ = BELOW[number]
            stitches = single[cut].inside(below).inside(over)
            joints.append((LAYER_NAMES[cut], cuts[cut], sorted(box.bbox().center().x * dbu for box in stitches.each())))
        below = over
    if STACK.index(metal) >= len(layers):
        raise LayoutError(f"{where} meets its track on {LAYER_NAMES[metal]}, which no cut joins to the track")

    # risers that leave the track
    cut, lower = BELOW[TRACK]
    foot, _ = BELOW[lower]
    taps = single[cut].inside(pads)
    risers = []
    for riser in metals[lower].interacting(taps).each():
        name = f"the riser of {terminal.name} at {riser.bbox().center().to_dtype(dbu)} um"
        if not riser.is_box():
            raise LayoutError(f"{name} is not a straight rectangle")
        top_cuts = taps.interacting(db.Region(riser))
        bottom_cuts = single[foot].inside(db.Region(riser))
        if bottom_cuts.is_empty():
            raise LayoutError(f"{name} has no {LAYER_NAMES[foot]} at its foot")
        start, end = centroid(top_cuts, dbu), centroid(bottom_cuts, dbu)
        ohms = (cuts[cut] / top_cuts.count() + sheets[lower] * run_length(riser.bbox().to_dtype(dbu), start, end)
                + cuts[foot] / bottom_cuts.count())
        risers.append(Riser(start.x, ohms))
    if not risers:
        raise LayoutError(f"no riser leaves the {LAYER_NAMES[TRACK]} track of spiral terminal {terminal.name}")
    risers.sort(key=lambda riser: riser.position)
    return TankWire(terminal.name, drop, Track(layers, joints, track.to_dtype(dbu)), entry.x, risers, STACK.index(metal))
