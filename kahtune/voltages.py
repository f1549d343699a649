import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kahtune.sim.spice import ERROR_LINE
from kahtune.model.compare import run_name
from kahtune.netlist.osc import cards

PROGRAM = "python -m kahtune.voltages"
REPORT = Path("build/signoff/vco")
LIMITS = Path("signoff/vco.limits.toml")
KIT = "ihp-sg13g2"
KIT_PARAMETERS = Path("libs.tech/ngspice/models/sg13g2_moslv_parm.lib")
PAIR_KEYS = ("VGS_MAX", "VGD_MAX", "VGB_MAX", "VDS_MAX", "VDB_MAX", "VSB_MAX")

PAIR = "vpair_max_v"
JUNCTION = "vjunction_fwd_v"

# the project's own rule for a PMOS source or drain above its NWell (design review, "Tank on the RF card,
# third turn", R1), for which the kit gives no figure
JUNCTION_LIMIT = 0.3

FOLDER = re.compile(r"^(?P<corner>\w+?)_vtune_(?P<vtune>[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
SETTING = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")


class VoltageError(RuntimeError):
    pass


@dataclass(frozen=True)
class Reading:
    corner: str
    vtune: float
    pair: float
    junction: float


@dataclass(frozen=True)
class Row:
    title: str
    limit: float
    basis: str
    worst: Reading
    value: float

    @property
    def margin(self):
        return self.limit - self.value

    @property
    def passed(self):
        return self.value <= self.limit


# limits

def kit_parameters():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise VoltageError("PDK_ROOT is not set, so the kit's lv parameter file cannot be found")
    return Path(root) / KIT / KIT_PARAMETERS


def kit_limit(path):
    """The one terminal-pair limit that every model of the kit's lv parameter file gives."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VoltageError(f"cannot read the kit's lv parameters {path}: {error}") from None

    found = {}
    for card in cards(text):
        words = card.split()
        if words[0].lower() != ".model" or len(words) < 2:
            continue
        settings = {}
        for key, value in SETTING.findall(card):
            if key.upper() not in PAIR_KEYS:
                continue
            try:
                settings.setdefault(key.upper(), []).append(float(value))
            except ValueError:
                raise VoltageError(f"{path}: model {words[1]} gives {key} = {value}, not a number") from None
        lost = [key for key in PAIR_KEYS if key not in settings]
        if lost:
            raise VoltageError(f"{path}: model {words[1]} gives no {', '.join(lost)}")
        found[words[1]] = settings
    if not found:
        raise VoltageError(f"{path} holds no .model card")

    first = {}
    for model, settings in found.items():
        for key, listed in settings.items():
            for value in listed:
                first.setdefault(value, f"{key} of {model}")
    if len(first) != 1:
        spread = ", ".join(f"{value:g} V ({where})" for value, where in first.items())
        raise VoltageError(f"{path} gives more than one terminal-pair limit: {spread}")
    return next(iter(first))


# specification points

def points(limits=LIMITS):
    """(corner, vtune) of every run of the osc bench at the specification's corners, mismatch left out."""
    try:
        document = tomllib.loads(Path(limits).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise VoltageError(f"cannot read the specification {limits}: {error}") from None
    corners = [table.get("name") for table in document.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise VoltageError(f"{limits} names no corners")

    vtunes = set()
    for spec in document.get("spec", []):
        if not str(spec.get("figure", "")).startswith("osc.") or "samples" in spec:
            continue
        listed = spec.get("at", {}).get("vtune")
        if listed is None:
            raise VoltageError(f"{limits}: row {spec.get('name')} runs the osc bench at no vtune")
        for value in listed if isinstance(listed, list) else [listed]:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise VoltageError(f"{limits}: row {spec.get('name')} has vtune {value!r}")
            vtunes.add(float(value))
    if not vtunes:
        raise VoltageError(f"{limits} has no row on the osc bench")
    return [(corner, vtune) for corner in corners for vtune in sorted(vtunes)]


# runs

def read_run(path):
    """The two device-voltage figures that one osc run printed."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VoltageError(f"cannot read {path}: {error}") from None

    found = {}
    for line in text.splitlines():
        stripped = line.strip()
        if ERROR_LINE.search(stripped):
            raise VoltageError(f"{path}: ngspice reported: {stripped}")
        name = stripped.split("=", 1)[0].strip()
        if name not in (PAIR, JUNCTION):
            continue
        words = stripped.split()
        try:
            if len(words) != 3 or words[1] != "=":
                raise ValueError
            value = float(words[2])
        except ValueError:
            raise VoltageError(f"{path}: cannot read '{stripped}'") from None
        if not math.isfinite(value):
            raise VoltageError(f"{path}: {name} = {value}")
        if name in found:
            raise VoltageError(f"{path} prints {name} twice")
        found[name] = value
    lost = [name for name in (PAIR, JUNCTION) if name not in found]
    if lost:
        raise VoltageError(f"{path} prints no {' and no '.join(lost)}")
    return found[PAIR], found[JUNCTION]


def collect(report, wanted):
    """One reading for each (corner, vtune) of wanted, from signoff's osc runs under report."""
    osc = Path(report) / "spec" / "osc"
    if not osc.is_dir():
        raise VoltageError(f"no osc run in {report}; run signoff first")
    folders = {}
    for folder in sorted(osc.iterdir()):
        match = FOLDER.match(folder.name)
        if folder.is_dir() and match:
            folders[(match.group("corner"), float(match.group("vtune")))] = folder
    lost = [f"{corner} at Vtune {vtune:g} V" for corner, vtune in wanted if (corner, vtune) not in folders]
    if lost:
        raise VoltageError(f"{osc} has no run at {', '.join(lost)}")
    return [Reading(corner, vtune, *read_run(folders[(corner, vtune)] / "run.log")) for corner, vtune in wanted]


# judging

def worst(readings, figure):
    """The reading of the highest figure; the first of equal ones."""
    if not readings:
        raise VoltageError("no reading to judge")
    return max(readings, key=lambda reading: getattr(reading, figure))


def judge(readings, pair_limit, junction_limit=JUNCTION_LIMIT):
    pair, junction = worst(readings, "pair"), worst(readings, "junction")
    return [Row("terminal-pair voltage", pair_limit, "kit, VGS_MAX to VSB_MAX of the lv devices", pair, pair.pair),
            Row("junction forward bias", junction_limit, "project rule", junction, junction.junction)]


def verdict(rows):
    missed = [f"{row.title} {row.value:.4f} V at {row.worst.corner}, Vtune {row.worst.vtune:g} V is past "
              f"{row.limit:g} V" for row in rows if not row.passed]
    return "FAIL: " + " and ".join(missed) if missed else "pass: both rows hold at every run"


# report

def table(head, rows):
    widths = [max(len(str(line[column])) for line in (head, *rows)) for column in range(len(head))]
    return ["  ".join(f"{cell:<{width}}" for cell, width in zip(line, widths)).rstrip() for line in (head, *rows)]


def report_text(readings, rows, source, kit_file, stamp):
    lines = [f"device voltages of vco_core, {stamp}",
             f"osc runs of {source}, mismatch samples not read",
             f"terminal-pair limit from {kit_file}", ""]
    lines += table(("corner", "Vtune (V)", f"{PAIR} (V)", f"{JUNCTION} (V)"),
                   [(reading.corner, f"{reading.vtune:g}", f"{reading.pair:.4f}", f"{reading.junction:.4f}")
                    for reading in readings])
    lines.append("")
    lines += table(("row", "limit (V)", "from", "worst (V)", "where", "margin (V)"),
                   [(row.title, f"{row.limit:g}", row.basis, f"{row.value:.4f}",
                     f"{row.worst.corner}, {row.worst.vtune:g} V", f"{row.margin:+.4f}") for row in rows])
    lines += ["", verdict(rows)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=PROGRAM, description="device-voltage rows of signoff's last osc runs")
    parser.add_argument("--report", default=str(REPORT), help="signoff's folder of the vco run")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--kit-parameters", help="the kit's lv parameter file, found under PDK_ROOT if not given")
    parser.add_argument("--out", default="build/voltages")
    args = parser.parse_args(argv)

    try:
        kit_file = Path(args.kit_parameters) if args.kit_parameters else kit_parameters()
        pair_limit = kit_limit(kit_file)
        readings = collect(args.report, points(args.limits))
        rows = judge(readings, pair_limit)
    except VoltageError as error:
        print(f"kahtune.voltages: {error}", file=sys.stderr)
        return 1

    text = report_text(readings, rows, Path(args.report) / "spec" / "osc", kit_file,
                       run_name(" ".join([PROGRAM, *argv])))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text(text)
    print(text, end="")
    return 0 if all(row.passed for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
