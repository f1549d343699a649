# Deliberate test bug: joins outp and outn in build/gds/vco_core.gds of a project copy.
# It is planted by signoff's tank_short fault and must make lvs fail.
import sys
from pathlib import Path

import klayout.db as db

GDS = Path("build/gds/vco_core.gds")
CELL = "vco_core"
PIN_DATATYPE = 2


def main():
    if not GDS.is_file():
        print(f"tank_short: no layout at {GDS}, build it first", file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.cell(CELL)
    if top is None:
        print(f"tank_short: no cell {CELL} in {GDS}", file=sys.stderr)
        return 1

    # both spiral terminals, in top-cell coordinates
    pins = {}
    for inst in top.each_inst():
        cell = layout.cell(inst.cell_index)
        if not cell.name.startswith("inductor2"):
            continue
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype != PIN_DATATYPE or info.layer == 27:
                continue
            for shape in cell.shapes(index).each():
                pins.setdefault(info.layer, []).append(shape.bbox().transformed(inst.cplx_trans))
    terminals = [(layer, boxes) for layer, boxes in pins.items() if len(boxes) == 2]
    if len(terminals) != 1:
        print(f"tank_short: expected the two terminals of one inductor2 in {CELL}, found {pins}", file=sys.stderr)
        return 1

    # bar across the feed, where both tank wires land
    layer, (first, second) = terminals[0]
    bar = first + second
    top.shapes(layout.layer(layer, 0)).insert(bar)
    layout.write(str(GDS))
    print(f"tank_short: drew a bar on layer {layer}/0 over {bar.to_dtype(layout.dbu)} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
