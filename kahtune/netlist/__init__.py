import argparse
import sys
from pathlib import Path

import jinja2

from kahtune import design as design_file
from kahtune.design import DesignError

TEMPLATES = Path(__file__).parent / "templates"


def microns(value):
    return f"{value:g}u"


def device(mos):
    return {"w": microns(mos.w), "l": microns(mos.l), "ng": mos.ng}


def low_pass(spec):
    if spec is None:
        return None
    nets = ["ibias"] + [f"rf{index}" for index in range(1, spec.r_count)] + ["tail_gate"]
    return {
        "resistors": [{"plus": nets[index], "minus": nets[index + 1]} for index in range(spec.r_count)],
        "resistor": spec.resistor,
        "r_w": microns(spec.r_w),
        "r_l": microns(spec.r_l),
        "c_count": spec.c_count,
        "c_w": microns(spec.c_w),
        "c_l": microns(spec.c_l),
    }


def values(core):
    low = low_pass(core.filter)
    spiral = core.spiral
    return {
        "filter": low,
        "tail_gate": "tail_gate" if low else "ibias",
        "pair_n": device(core.pair_n),
        "pair_p": device(core.pair_p),
        "tail": device(core.tail),
        "diode": device(core.diode),
        "varactor": {**device(core.varactor), "gate_on": core.gate_on},
        "inductor": {"w": microns(spiral.w), "s": microns(spiral.s), "d": microns(spiral.d), "nr_r": spiral.nr_r},
    }


def render(design_path, cell="vco_core"):
    design_path = Path(design_path)
    core = design_file.load(design_path)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template(f"{cell}.spice.j2")
    return template.render(source=design_path.as_posix(), **values(core))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kahtune.netlist")
    parser.add_argument("--design", default="design/vco_core.toml")
    parser.add_argument("--out", default="build/cells", help="folder for the netlists")
    args = parser.parse_args(argv)

    try:
        text = render(args.design)
    except DesignError as error:
        print(f"kahtune.netlist: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        (out / "vco_core.spice").write_text(text)
    except OSError as error:
        print(f"kahtune.netlist: cannot write {out / 'vco_core.spice'}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out / 'vco_core.spice'}")
    return 0
