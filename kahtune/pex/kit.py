import os
from pathlib import Path

import klayout.db as db

from kahtune.layout.kit import KitError, library


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"no ihp-sg13g2 kit under PDK_ROOT ({root})")
    return kit


def magicrc():
    path = pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise KitError(f"Magic setup of the kit not found: {path}")
    return path


def place(layout, parent, pcell, params, trans=db.Trans()):
    library()
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise KitError(f"no PCell {pcell} in SG13_dev")
    return parent.insert(db.CellInstArray(cell.cell_index(), trans))


def inductor_gds(path, w_um, s_um, d_um, nr_r, top="inductor_only"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    place(layout, cell, "inductor2", {"w": f"{w_um}u", "s": f"{s_um}u", "d": f"{d_um}u", "nr_r": nr_r})
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
