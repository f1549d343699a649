import argparse
import tomllib
from pathlib import Path

import jinja2

from kahtune.model.inductor import minimum_inner

TEMPLATES = Path(__file__).parent / "templates"
GATE_CHOICES = ("vtune", "tank")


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
        return {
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
