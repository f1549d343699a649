import os
import re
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


def extract_tech():
    path = pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    if not path.is_file():
        raise KitError(f"extraction section of the kit's Magic technology not found: {path}")
    return path


# Magic's names for the metals and cuts of the stack, against their GDS layers
MAGIC_METALS = {"allm1": 8, "allm2": 10, "allm3": 30, "allm4": 50, "allm5": 67, "allm6": 126, "allm7": 134}
MAGIC_CUTS = {"via1": 19, "via2": 29, "via3": 49, "via4": 66, "via5": 125, "via6": 133}

# Magic's default extraction variant, whose figures are the typical ones
TYPICAL = "()"


def resistances(path=None):
    """Typical sheet resistance of each metal (ohm/sq) and resistance of each cut (ohm), by GDS layer.

    Read from the resist and contact lines of the kit's Magic technology that hold for the default
    variant, in milliohms. A line about a metal or cut of the stack that cannot be read fails, and
    so does a metal or cut without a figure.
    """
    path = Path(path) if path else extract_tech()
    sheets, cuts = {}, {}
    variants = [TYPICAL]
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.split("#")[0].split()
        if not words:
            continue
        if words[0] == "variants":
            variants = [part.strip() for part in " ".join(words[1:]).split(",")]
            continue
        if words[0] == "resist" and len(words) > 1 and re.search(r"\ballm\d\b", words[1]):
            names, table = re.findall(r"\ballm\d\b", words[1]), sheets
            layers = MAGIC_METALS
        elif words[0] == "contact" and len(words) > 1 and words[1] in MAGIC_CUTS:
            names, table, layers = [words[1]], cuts, MAGIC_CUTS
        else:
            continue
        if len(words) not in (3, 4) or not re.fullmatch(r"\d+(\.\d+)?", words[2]) or len(names) != 1:
            raise KitError(f"unread resistance line {number} of {path}: {raw.strip()}")
        if (TYPICAL in variants or "*" in variants) and names[0] in layers:
            table[layers[names[0]]] = float(words[2]) / 1000

    missing = [name for name, layer in MAGIC_METALS.items() if layer not in sheets]
    missing += [name for name, layer in MAGIC_CUTS.items() if layer not in cuts]
    if missing:
        raise KitError(f"{path} gives no typical resistance for {', '.join(missing)}")
    return sheets, cuts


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
