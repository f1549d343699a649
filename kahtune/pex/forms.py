import argparse
import re
import sys
from pathlib import Path

from kahtune.model.compare import CompareError, config_copy, run_name
from kahtune.netlist import mos_lines
from kahtune.size.evaluate import EvaluationError, parse, simulate

CELL = "vco_core"
EXTRACTED = Path(f"build/pex/{CELL}.spice")
CORNERS = ("tt_27", "ss_0", "ff_0")
FORMS = ("signed", "ng", "pre_layout_1")
TITLES = {"signed": "finger form, pre_layout=0 (signed off)", "ng": "ng form, pre_layout=0",
          "pre_layout_1": "finger form, pre_layout=1"}
SCALED = ("as", "ad", "ps", "pd")
UNITS = {"as": "p", "ad": "p", "ps": "u", "pd": "u", "w": "u"}


class FormError(RuntimeError):
    pass


def value(text, name, line):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([pu]?)", text)
    if not found:
        raise FormError(f"cannot read {name}={text} in '{line}'")
    return float(found.group(1))


def ng_line(line):
    """A finger-form line of the RF card as one instance of ng fingers, with the whole device's areas."""
    words = line.split()
    fields = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
    count = int(value(fields.get("m", "1"), "m", line))
    if fields.get("ng") != "1":
        raise FormError(f"'{line}' is not one finger (ng=1)")
    out = []
    for word in words:
        if "=" not in word:
            out.append(word)
            continue
        key, text = word.split("=", 1)
        if key.lower() == "m":
            continue
        if key.lower() == "ng":
            out.append(f"ng={count}")
        elif key.lower() in SCALED or key.lower() == "w":
            unit = UNITS[key.lower()]
            if not text.endswith(unit):
                raise FormError(f"{key}={text} in '{line}' is not in {unit}")
            out.append(f"{key}={value(text, key, line) * count:.6g}{unit}")
        else:
            out.append(word)
    return " ".join(out)


def variant(text, form):
    """The extracted netlist in the signed-off form, in the ng form of the RF card or with pre_layout=1."""
    if form not in FORMS:
        raise FormError(f"unknown form {form}")
    tank = {name for name, _, _, parameters in mos_lines(text) if parameters.get("rfmode") == "1"}
    if not tank:
        raise FormError("the netlist holds no device on the RF card")
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        if form == "ng" and name in tank:
            line = ng_line(line)
        elif form == "pre_layout_1" and name in tank:
            if "pre_layout=0" not in line.split():
                raise FormError(f"'{line}' does not carry pre_layout=0")
            line = line.replace("pre_layout=0", "pre_layout=1")
        lines.append(line)
    return "\n".join(lines) + "\n"


def bands(results):
    """{(form, corner): (f_low, f_high)} from the tune runs of each form."""
    found = {}
    for form, text in results.items():
        parsed = parse(text)
        for corner in CORNERS:
            figures = parsed.get(("tune", corner, ""))
            if not figures or "f_low_ghz" not in figures or "f_high_ghz" not in figures:
                raise FormError(f"the {form} run printed no band at {corner}")
            found[form, corner] = (figures["f_low_ghz"][0], figures["f_high_ghz"][0])
    return found


def table(found):
    lines = [f"{'corner':<8} " + "  ".join(f"{TITLES[form]:>40}" for form in FORMS)]
    for corner in CORNERS:
        cells = [f"{found[form, corner][0]:.4f} to {found[form, corner][1]:.4f} GHz" for form in FORMS]
        lines.append(f"{corner:<8} " + "  ".join(f"{cell:>40}" for cell in cells))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kahtune.pex.forms",
                                     description="band of the extracted netlist in the signed-off form, in the ng "
                                                 "form of the RF card and with pre_layout=1")
    parser.add_argument("--netlist", default=str(EXTRACTED))
    parser.add_argument("--out", default="build/forms")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        text = Path(args.netlist).read_text()
        results = {}
        for form in FORMS:
            folder = (out / form).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{CELL}.spice").write_text(variant(text, form))
            config = config_copy(folder / "vco.toml", f"vco_{form}", {"tune": "benches/vco/tune.sp"},
                                 extracted=f"{folder}/{{cell}}.spice")
            results[form] = simulate(config, "tune", CORNERS, folder / "tune", jobs=args.jobs)
            print(f"{form} done", flush=True)
        report = table(bands(results))
    except (OSError, FormError, CompareError, EvaluationError) as error:
        print(f"kahtune.pex.forms: {error}", file=sys.stderr)
        return 1
    (out / "bands.txt").write_text(f"band of {args.netlist} over Vtune 0 to 1.2 V (tune bench), "
                                   f"{run_name('python -m kahtune.pex.forms')}\n\n{report}\n")
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
