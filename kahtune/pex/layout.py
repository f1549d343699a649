from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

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


def write(layout, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
