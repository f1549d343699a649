import argparse
import tomllib
from pathlib import Path

import jinja2

from kahtune.model.inductor import minimum_inner

TEMPLATES = Path(__file__).parent / "templates"
GATE_CHOICES = ("vtune", "tank")

# least straight w and l of the kit's poly resistors, and the cap_cmim side and area rules, in um
RESISTORS = {"rhigh": (0.5, 0.96), "rppd": (0.5, 0.5)}
MIM_SIDE = 1.14
MIM_AREA = 5625.0

# typical sheet resistance (ohm/sq), width offset (um) and head resistance times width (ohm um) of
# resistors_mod.lib, and the cap_cmim area (fF/um2) and perimeter (fF/um) figures of capacitors_mod.lib;
# the rhigh offset is the subcircuit's -0.04 um and its model card's xw of -0.04 um together
SHEETS = {"rhigh": (1360.0, -0.08, 80.0), "rppd": (260.0, 0.006, 35.0)}
MIM_AREA_FF = 1.5
MIM_EDGE_FF = 0.04
FILTER_KEYS = ("resistor", "r_w_um", "r_l_um", "r_count", "c_w_um", "c_l_um", "c_count")


class DesignError(ValueError):
    pass


def inductor_min_d(w, s, turns):
    """Least inner dimension that the inductor2 PCell draws, in um."""
    return round(float(minimum_inner(w * 1e-6, s * 1e-6, turns)) * 1e6, 6)


def microns(value):
    return f"{value:g}u"


def device(table, width_key="w_um", length_key="l_um", fingers_key="fingers"):
    width = float(table[width_key])
    length = float(table[length_key])
    fingers = int(table[fingers_key]) if fingers_key else 1
    if width <= 0 or length <= 0 or fingers < 1:
        raise DesignError(f"bad device size {table}")
    if width / fingers < 0.15:
        raise DesignError(f"finger of {width / fingers:g} um is under the kit minimum of 0.15 um")
    return {"w": microns(width), "l": microns(length), "ng": fingers}


def filter_table(design):
    """Checked [filter] table of a parsed design, or None when the core has no low-pass."""
    if "filter" not in design:
        return None
    table = design["filter"]
    if not isinstance(table, dict):
        raise DesignError("design file lacks the table [filter]")
    if "resistor" not in table:
        raise DesignError("[filter] lacks resistor")
    resistor = table["resistor"]
    if not isinstance(resistor, str) or resistor not in RESISTORS:
        raise DesignError(f"[filter] resistor must be one of {tuple(RESISTORS)}, not {resistor!r}")

    found = {"resistor": resistor}
    for key in FILTER_KEYS[1:]:
        if key not in table:
            raise DesignError(f"[filter] lacks {key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DesignError(f"[filter] {key} must be a number, not {value!r}")
        if key.endswith("count"):
            if value != int(value):
                raise DesignError(f"[filter] {key} must be a whole number, not {value!r}")
            value = int(value)
        if value <= 0:
            raise DesignError(f"[filter] {key} must be positive, not {value!r}")
        found[key] = value

    least_w, least_l = RESISTORS[resistor]
    if found["r_w_um"] < least_w:
        raise DesignError(f"[filter] r_w_um of {found['r_w_um']:g} um is under the {resistor} minimum of {least_w:g} um")
    if found["r_l_um"] < least_l:
        raise DesignError(f"[filter] r_l_um of {found['r_l_um']:g} um is under the {resistor} minimum of {least_l:g} um")
    for key in ("c_w_um", "c_l_um"):
        if found[key] < MIM_SIDE:
            raise DesignError(f"[filter] {key} of {found[key]:g} um is under the cap_cmim minimum of {MIM_SIDE:g} um")
    area = found["c_w_um"] * found["c_l_um"]
    if area > MIM_AREA:
        raise DesignError(f"[filter] cap_cmim of {found['c_w_um']:g} x {found['c_l_um']:g} um has {area:g} um2, "
                          f"over the {MIM_AREA:g} um2 that the MIM area rule allows")
    return found


def filter_resistance(table):
    """Typical RF in ohm: the sheet over the effective width, and both heads, for each instance.

    The width is narrowed as the kit's model does it, so this is the figure that ngspice reads; the
    PCell's own figure narrows rhigh once only and reads about 9% lower at w = 0.5 um.
    """
    sheet, offset, head = SHEETS[table["resistor"]]
    width = table["r_w_um"]
    return table["r_count"] * (sheet * table["r_l_um"] / (width + offset) + 2 * head / width)


def filter_capacitance(table):
    """Typical CF in farad, area and perimeter of each cap_cmim."""
    width, length = table["c_w_um"], table["c_l_um"]
    return table["c_count"] * (MIM_AREA_FF * width * length + MIM_EDGE_FF * 2 * (width + length)) * 1e-15


def low_pass(table):
    if table is None:
        return None
    count = table["r_count"]
    nets = ["ibias"] + [f"rf{index}" for index in range(1, count)] + ["tail_gate"]
    return {
        "resistors": [{"plus": nets[index], "minus": nets[index + 1]} for index in range(count)],
        "resistor": table["resistor"],
        "r_w": microns(table["r_w_um"]),
        "r_l": microns(table["r_l_um"]),
        "c_count": table["c_count"],
        "c_w": microns(table["c_w_um"]),
        "c_l": microns(table["c_l_um"]),
    }


def values(design):
    try:
        mirror = design["mirror"]
        ratio = int(mirror["ratio"])
        if ratio < 1:
            raise DesignError("mirror ratio must be a positive integer")
        gate_on = design["varactor"]["gate_on"]
        if gate_on not in GATE_CHOICES:
            raise DesignError(f"varactor.gate_on must be one of {GATE_CHOICES}, not {gate_on!r}")
        inductor = design["inductor"]
        nr_r = int(inductor["nr_r"])
        if nr_r < 1:
            raise DesignError("inductor.nr_r must be at least 1")
        # the PCell silently widens a smaller d, so the drawn coil would not be the simulated one
        least = inductor_min_d(float(inductor["w_um"]), float(inductor["s_um"]), nr_r)
        if float(inductor["d_um"]) < least:
            raise DesignError(f"inductor.d_um is under the PCell minimum of {least:g} um")
        low = low_pass(filter_table(design))
        return {
            "filter": low,
            "tail_gate": "tail_gate" if low else "ibias",
            "pair_n": device(design["pair_n"]),
            "pair_p": device(design["pair_p"]),
            # the tail is the diode repeated ratio times as fingers of one device
            "tail": {
                "w": microns(float(mirror["unit_w_um"]) * ratio),
                "l": microns(float(mirror["unit_l_um"])),
                "ng": ratio,
            },
            "diode": device(mirror, "unit_w_um", "unit_l_um", None),
            "varactor": {**device(design["varactor"]), "gate_on": gate_on},
            "inductor": {
                "w": microns(float(inductor["w_um"])),
                "s": microns(float(inductor["s_um"])),
                "d": microns(float(inductor["d_um"])),
                "nr_r": nr_r,
            },
        }
    except DesignError:
        raise
    except KeyError as missing:
        raise DesignError(f"design file lacks {missing}") from None
    except (TypeError, ValueError) as error:
        raise DesignError(f"design file holds a value that is not a number: {error}") from None


def render(design_path, cell="vco_core"):
    design_path = Path(design_path)
    with open(design_path, "rb") as handle:
        design = tomllib.load(handle)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template(f"{cell}.spice.j2")
    return template.render(source=design_path.as_posix(), **values(design))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kahtune.netlist")
    parser.add_argument("--design", default="design/vco_core.toml")
    parser.add_argument("--out", default="build/cells", help="folder for the netlists")
    args = parser.parse_args(argv)

    try:
        text = render(args.design)
    except (OSError, tomllib.TOMLDecodeError, DesignError) as error:
        print(f"kahtune.netlist: {error}")
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "vco_core.spice").write_text(text)
    print(f"wrote {out / 'vco_core.spice'}")
    return 0
