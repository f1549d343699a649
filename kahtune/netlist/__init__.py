import argparse
import sys
from pathlib import Path

import jinja2

from kahtune import design as design_file
from kahtune.design import DesignError
from kahtune.netlist import osc

TEMPLATES = Path(__file__).parent / "templates"

# diffusion lengths of the outer and inner source and drain strips and the least finger width that
# sg13_lv_nmos and sg13_lv_pmos assume when as is not given, in um
OUTER = 0.34
INNER = 0.38
LEAST_FINGER = 0.15


def microns(value):
    return f"{value:g}u"


def device(mos):
    return {"w": microns(mos.w), "l": microns(mos.l), "ng": mos.ng}


def diffusion(finger, fingers):
    """as, ad, ps and pd of one multi-finger device as the kit's model computes them, in um2 and um."""
    width = max(finger, LEAST_FINGER)
    if fingers % 2:
        inner = (fingers - 1) / 2
        area = width * (OUTER + inner * INNER)
        perimeter = 2 * (width * (inner + 1) + OUTER + inner * INNER)
        return area, area, perimeter, perimeter
    inner = max(fingers - 2, 0) / 2
    return (width * (2 * OUTER + inner * INNER), width * INNER / 2 * fingers,
            2 * (width * (2 + inner) + 2 * OUTER + inner * INNER), (width + INNER) * fingers)


def rf_fingers(finger, length, count, areas):
    """One finger on the kit's RF card, repeated count times by the kit device's own m.

    areas are as, ad, ps and pd of the whole drawn device in um2 and um, and each finger takes its share.
    """
    shares = [value / count for value in areas]
    return (f"w={finger:.6g}u l={length:.6g}u ng=1 m={count} as={shares[0]:.6g}p ad={shares[1]:.6g}p "
            f"ps={shares[2]:.6g}u pd={shares[3]:.6g}u rfmode=1")


def tank_device(mos):
    """A pair device or a varactor as the layout draws it, two halves of half the fingers, on the RF card."""
    half = diffusion(mos.finger, mos.ng // 2)
    return {**device(mos), "fingers": rf_fingers(mos.finger, mos.l, mos.ng, [2 * value for value in half])}


# cards

TANK_NETS = ("outp", "outn")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class CardError(ValueError):
    pass


def mos_lines(text):
    """(name, nets, model, parameters) of every kit MOS instance of a netlist, continuation lines joined."""
    lines = osc.cards(text)
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        nets = [word.lower() for word in words[1:] if "=" not in word]
        if not nets or nets[-1] not in MOS_MODELS:
            continue
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        found.append((words[0], nets[:-1], nets[-1], parameters))
    return found


def _microns(text, where):
    try:
        return float(text.rstrip("u")) if text.endswith("u") else float(text) * 1e6
    except ValueError:
        raise CardError(f"{where}: cannot read the size {text}") from None


def check_cards(text, core):
    """Raise unless every MOS device on the tank is on the RF card finger by finger, as many fingers as the
    design draws, and every other MOS device is on the default card."""
    wanted = {"nmos pair": core.pair_n, "pmos pair": core.pair_p, "varactor": core.varactor}
    seen = {name: 0 for name in wanted}
    for name, nets, model, parameters in mos_lines(text):
        card = parameters.get("rfmode", "0")
        if not set(TANK_NETS) & set(nets[:3]):
            if card != "0":
                raise CardError(f"{name} is off the tank but on the RF card (rfmode={card})")
            continue
        if card != "1" or parameters.get("ng") != "1":
            raise CardError(f"{name} is on the tank but not one finger on the RF card "
                            f"(rfmode={card}, ng={parameters.get('ng', 'unset')})")
        label = "varactor" if nets[0] == nets[2] else f"{model[-4:]} pair"
        mos = wanted[label]
        finger = _microns(parameters.get("w", "0"), name)
        length = _microns(parameters.get("l", "0"), name)
        if model[-4:] != mos.kind or abs(finger - mos.finger) > 1e-6 or abs(length - mos.l) > 1e-6:
            raise CardError(f"{name} is a {model} finger of {finger:g} by {length:g} um, where the {label} has "
                            f"sg13_lv_{mos.kind} fingers of {mos.finger:g} by {mos.l:g} um")
        count = parameters.get("m", "1")
        if count != str(mos.ng):
            raise CardError(f"{name} repeats its finger {count} times where the layout draws {mos.ng}")
        seen[label] += 1
    short = [label for label, count in seen.items() if count != 2]
    if short:
        raise CardError(f"the netlist holds {seen[short[0]]} devices of the {short[0]} on the RF card, not 2")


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
        "pair_n": tank_device(core.pair_n),
        "pair_p": tank_device(core.pair_p),
        "tail": device(core.tail),
        "diode": device(core.diode),
        "varactor": {**tank_device(core.varactor), "gate_on": core.gate_on},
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
    parser.add_argument("--benches", help="folder for the benches made from the netlist, beside --out if not given")
    args = parser.parse_args(argv)
    benches = Path(args.benches) if args.benches else Path(args.out).parent / "benches"

    try:
        text = render(args.design)
        check_cards(text, design_file.load(args.design))
        deck = osc.render(text, Path(args.design).as_posix())
    except (DesignError, CardError, osc.DeckError) as error:
        print(f"kahtune.netlist: {error}", file=sys.stderr)
        return 1

    written = ((Path(args.out) / "vco_core.spice", text), (benches / "vco" / "osc.sp", deck))
    for path, content in written:
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(content)
        except OSError as error:
            print(f"kahtune.netlist: cannot write {path}: {error}", file=sys.stderr)
            return 1
        print(f"wrote {path}")
    return 0
