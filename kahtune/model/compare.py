import argparse
import json
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from kahtune.design import DesignError, load as load_design
from kahtune.model import fixture, vco
from kahtune.netlist import render
from kahtune.size.evaluate import EvaluationError, parse, point, simulate

CORNERS = ("tt_27", "ss_0", "ss_85", "ff_85")
CONFIG = Path("signoff/vco.toml")
SCHEMATIC = Path("cells/vco_core.spice")
LOOP_GAIN_DECK = "benches/model/loop_gain.sp"

# relative error of the model that the sizing's screen can take up by relaxing its rows; past it the
# screen would pass or drop so much of the space that the schematic stage does the screen's work
ABSORBED = {
    "f_low": 0.03,
    "f_high": 0.03,
    "amplitude": 0.20,
    "i_core": 0.20,
    "loop_gain": 0.30,
}

# parts of the loop gain, shown to locate an error and judged by the loop gain alone
PARTS = ("f_small_signal", "g_active", "g_tank", "common_mode", "v_tail")


class CompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Pair:
    figure: str
    corner: str
    vtune: float | None
    model: float
    simulated: float

    @property
    def error(self):
        return (self.model - self.simulated) / abs(self.simulated)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CompareError(f"cannot write {value!r} into a configuration")


def config_copy(path, name, benches, schematic=None, layout=None, extracted=None, source=None):
    """A configuration with the sign-off configuration's cells and models, another name, the given benches
    ({name: deck}, or {name: the entries of its [[bench]]}) and, where given, other file patterns of the cell.
    Faults and rebuilt files stay out, because they name the committed point's files."""
    source = Path(source or CONFIG)
    try:
        config = tomllib.loads(source.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"cannot read {source}: {error}") from None
    library = dict(config["library"])
    for key, value in (("schematic", schematic), ("layout", layout)):
        if value:
            library[key] = value
    cells = [dict(cell, extracted=extracted.format(cell=cell["name"])) if extracted else cell for cell in config["cell"]]

    lines = [f"include = {toml_value(config['include'])}", f"name = {toml_value(name)}", "", "[library]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in library.items()]
    for cell in cells:
        lines += ["", "[[cell]]"] + [f"{key} = {toml_value(value)}" for key, value in cell.items()]
    if "spice" in config:
        lines += ["", "[spice]"] + [f"{key} = {toml_value(value)}" for key, value in config["spice"].items()]
    for bench, entries in benches.items():
        entries = {"deck": entries} if isinstance(entries, str) else entries
        lines += ["", "[[bench]]", f"name = {toml_value(bench)}"]
        lines += [f"{key} = {toml_value(value)}" for key, value in entries.items()]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def loop_gain_config(folder):
    """The sign-off configuration's cells and models with the schematic loop-gain bench alone."""
    return config_copy(folder / "loop_gain.toml", "vco_model", {"loopgain": LOOP_GAIN_DECK})


def figure(results, bench, corner, name, vtune=None):
    at = "" if vtune is None else f"vtune={vtune}"
    wanted = () if vtune is None else ("vtune", float(vtune))
    for (bench_name, corner_name, at_text), figures in results.items():
        if bench_name != bench or corner_name != corner or (vtune is not None and point(at_text) != wanted):
            continue
        if name not in figures:
            raise CompareError(f"{bench} at {corner} {at} printed no {name}")
        least, greatest = figures[name]
        if least != greatest:
            raise CompareError(f"{bench} at {corner} {at} printed {name} more than once ({least}..{greatest})")
        return least
    raise CompareError(f"{bench} printed nothing at {corner} {at}".rstrip())


def pairs(model, results, corners):
    """Each model figure beside its ngspice figure, in a fixed order."""
    found = []
    for corner in corners:
        found.append(Pair("f_low", corner, None, model[corner, vco.VTUNE_LOW].frequency / 1e9,
                          figure(results, "tune", corner, "f_low_ghz")))
        found.append(Pair("f_high", corner, None, model[corner, vco.VTUNE_HIGH].frequency / 1e9,
                          figure(results, "tune", corner, "f_high_ghz")))
        for vtune in (vco.VTUNE_LOW, vco.VTUNE_MID, vco.VTUNE_HIGH):
            point = model[corner, vtune]
            found.append(Pair("amplitude", corner, vtune, point.amplitude,
                              figure(results, "osc", corner, "amp_diff_v", vtune)))
            found.append(Pair("i_core", corner, vtune, point.i_core * 1e3,
                              figure(results, "osc", corner, "icore_ma", vtune)))
        for vtune in (vco.VTUNE_LOW, vco.VTUNE_HIGH):
            point = model[corner, vtune]
            found.append(Pair("loop_gain", corner, vtune, point.loop_gain,
                              figure(results, "loopgain", corner, "loop_gain", vtune)))
            found.append(Pair("f_small_signal", corner, vtune, point.f_small_signal / 1e9,
                              figure(results, "loopgain", corner, "f_res_ghz", vtune)))
            found.append(Pair("g_active", corner, vtune, point.g_active * 1e3,
                              figure(results, "loopgain", corner, "g_active", vtune) * 1e3))
            found.append(Pair("g_tank", corner, vtune, point.g_tank * 1e3,
                              figure(results, "loopgain", corner, "g_tank", vtune) * 1e3))
        found.append(Pair("common_mode", corner, vco.VTUNE_LOW, model[corner, vco.VTUNE_LOW].common_mode,
                          figure(results, "loopgain", corner, "cm", vco.VTUNE_LOW)))
        found.append(Pair("v_tail", corner, vco.VTUNE_LOW, model[corner, vco.VTUNE_LOW].v_tail,
                          figure(results, "loopgain", corner, "v_tail", vco.VTUNE_LOW)))
    return found


def worst(found):
    """{figure: the pair of largest relative error}, the earlier one on a tie."""
    picked = {}
    for pair in found:
        if pair.figure not in picked or abs(pair.error) > abs(picked[pair.figure].error):
            picked[pair.figure] = pair
    return picked


def absorbed(pair):
    if pair.figure in PARTS:
        return True
    if pair.figure not in ABSORBED:
        raise CompareError(f"no absorbed error is set for {pair.figure}")
    return abs(pair.error) <= ABSORBED[pair.figure]


def where(pair):
    return pair.corner if pair.vtune is None else f"{pair.corner}, {pair.vtune:g} V"


def report(found, model, corners, run):
    lines = [f"Equation model against the schematic in ngspice, {run}.",
             "Generated by make agreement; not edited.", "",
             f"{'figure':<14} {'corner':<7} {'vtune':>5} {'model':>9} {'ngspice':>9} {'error':>7}"]
    for pair in found:
        vtune = "-" if pair.vtune is None else f"{pair.vtune:g}"
        lines.append(f"{pair.figure:<14} {pair.corner:<7} {vtune:>5} {pair.model:>9.4g} {pair.simulated:>9.4g} "
                     f"{pair.error:>+7.1%}")

    lines += ["", f"{'figure':<14} {'worst error':>11}  {'where':<14} {'absorbed':>8}  verdict"]
    for name, pair in worst(found).items():
        if name in PARTS:
            lines.append(f"{name:<14} {pair.error:>+11.1%}  {where(pair):<14} {'-':>8}  part of loop_gain")
            continue
        verdict = "within" if absorbed(pair) else "BEYOND"
        lines.append(f"{name:<14} {pair.error:>+11.1%}  {where(pair):<14} {ABSORBED[name]:>8.0%}  {verdict}")

    lines += ["", "Model figures with no ngspice counterpart yet (the impulse-sensitivity bench is not built):",
              f"{'corner':<7} {'vtune':>5} {'pn_1mhz':>9} {'fom':>7}"]
    for corner in corners:
        for vtune in (vco.VTUNE_LOW, vco.VTUNE_MID, vco.VTUNE_HIGH):
            point = model[corner, vtune]
            lines.append(f"{corner:<7} {vtune:>5g} {point.phase_noise:>9.2f} {point.fom:>7.1f}")
    lines += ["", "Units: f in GHz (f_small_signal is the resonance at the operating point), amplitude in V "
              "(differential peak), i_core in mA, g in mS, pn_1mhz and fom in dBc/Hz, common_mode (the tank's) and "
              "v_tail in V at the operating point. The error is (model - ngspice) / ngspice."]
    return "\n".join(lines) + "\n"


def verdicts(text):
    """{figure: verdict} from the summary of a written report; a report without one fails."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.split()[:3] == ["figure", "worst", "error"])
    except StopIteration:
        raise CompareError("the report has no summary of worst errors") from None
    found = {}
    for line in lines[start + 1:]:
        if not line.strip():
            break
        words = line.split()
        if words[-1] in ("within", "BEYOND"):
            found[words[0]] = words[-1]
        elif words[-3:] != ["part", "of", "loop_gain"]:
            raise CompareError(f"cannot read the summary line: {line.strip()}")
    lost = [name for name in ABSORBED if name not in found]
    if lost:
        raise CompareError(f"the summary has no verdict for {', '.join(lost)}")
    return found


def run_name(program="python -m kahtune.model.compare"):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True).stdout.strip()
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"made by {program} at commit {commit or 'unknown'}{' with local changes' if dirty else ''} on {stamp}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kahtune.model.compare")
    parser.add_argument("--design", default="design/vco_core.toml")
    parser.add_argument("--fixture", default="models/sg13g2_lv_fit.toml")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="build/model")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        core = load_design(args.design)
        if render(args.design) != SCHEMATIC.read_text():
            raise CompareError(f"{SCHEMATIC} does not follow {args.design}; run make schematic first")
        fits = fixture.load(args.fixture)
        lost = [corner for corner in corners if corner not in fits]
        if lost:
            raise CompareError(f"{args.fixture} has no corner {', '.join(lost)}")
        # the schematic carries the kit's pre_layout=1, so the model takes the grids fitted there
        model = vco.sweep(core, [fits[corner] for corner in corners], pre_layout=fixture.CARDS["schematic"])

        print(f"model evaluated at {len(corners)} corners; running the schematic benches", flush=True)
        text = simulate(CONFIG, "tune", corners, folder / "tune", schematic=True, jobs=args.jobs)
        print("tune done", flush=True)
        text += simulate(CONFIG, "osc", corners, folder / "osc", at="vtune=0,0.6,1.2", schematic=True, jobs=args.jobs)
        print("osc done", flush=True)
        text += simulate(loop_gain_config(folder), "loopgain", corners, folder / "loopgain", at="vtune=0,1.2",
                         schematic=True, jobs=args.jobs)
        print("loop gain done", flush=True)
        found = pairs(model, parse(text), corners)
    except (CompareError, DesignError, EvaluationError, fixture.FixtureError, vco.ModelError, OSError) as error:
        print(f"kahtune.model.compare: {error}", file=sys.stderr)
        return 2

    text = report(found, model, corners, run_name())
    (folder / "agreement.txt").write_text(text)
    print(text, end="")
    return 0 if all(absorbed(pair) for pair in worst(found).values()) else 1


if __name__ == "__main__":
    sys.exit(main())
