import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kahtune.size.outcome import Reading

RESULT = re.compile(r"^(\w+) (\w+)((?: \w+=[-+.\w]+)*): (.+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$")


class EvaluationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Limit:
    row: str
    bench: str
    figure: str
    low: float | None
    high: float | None


def limits(path, samples=False, cells=()):
    """The binding rows of a specification: those of the benches at every corner, with the mismatch rows
    when samples is set and the rows of the named cells' own figures (the area)."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise EvaluationError(f"cannot read the specification {path}: {error}") from None
    found = []
    for spec in table.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        if spec.get("stretch") or (spec.get("samples") and not samples):
            continue
        if bench in ("vco_core", "frontend") and bench not in cells:
            continue
        found.append(Limit(spec["name"], bench, figure, spec.get("min"), spec.get("max")))
    if not found:
        raise EvaluationError(f"{path} holds no binding row")
    return found


def parse(text):
    """{(bench, corner, at): {figure: (least, greatest)}} from the result lines of signoff sim.

    A figure that a deck printed more than once comes as a range (2.1..2.4)."""
    results = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match or "mismatch" in line.split(":")[0]:
            continue
        bench, corner, at, body = match.groups()
        figures = {}
        for item in body.split(", "):
            pair = PAIR.match(item.strip())
            if not pair:
                raise EvaluationError(f"cannot read '{item}' in: {line.strip()[:120]}")
            figures[pair[1]] = (float(pair[2]), float(pair[3] or pair[2]))
        results[bench, corner, at.strip()] = figures
    return results


def judge(results, rows):
    """One reading per row, corner and condition, the worse end where a deck printed a range."""
    readings = []
    for limit in rows:
        for (bench, corner, at), figures in sorted(results.items()):
            if bench != limit.bench:
                continue
            if limit.figure not in figures:
                raise EvaluationError(f"{bench} at {corner} {at} printed no {limit.figure}")
            least, greatest = figures[limit.figure]
            value = greatest if limit.low is None or (limit.high is not None and greatest - limit.high > limit.low - least) else least
            readings.append(Reading(limit.row, corner, at, value, limit.low, limit.high))
    return readings


def point(text):
    """'vtune=0.60' and 'vtune=0.6' name one point."""
    name, _, value = text.partition("=")
    return (name, float(value)) if value else ()


def covered(results, bench, corners, at=None):
    """Raise unless every corner, and every point of at, printed a result line for the bench."""
    if at:
        name, _, values = at.partition("=")
        points = [(name, float(value)) for value in values.split(",")]
    else:
        points = [()]
    found = {(corner, point(at_text)) for bench_name, corner, at_text in results if bench_name == bench}
    lost = [f"{corner} {'='.join(map(str, wanted))}".strip() for corner in corners for wanted in points
            if (corner, wanted) not in found]
    if lost:
        raise EvaluationError(f"{bench} printed no result at {', '.join(lost)}")


def simulate(config, bench, corners, folder, at=None, schematic=False, jobs=None):
    """Run one bench, on the extracted netlist unless schematic is set. signoff sim exits non-zero when a row
    is missed, so the printed result lines decide, and a run that printed none at some corner fails."""
    command = ["signoff", "sim", str(config), bench, "--samples", "0", "--corner", ",".join(corners), "--out", str(folder)]
    if at:
        command += ["--at", at]
    if schematic:
        command.append("--schematic")
    if jobs:
        command += ["-j", str(jobs)]
    done = subprocess.run(command, capture_output=True, text=True)
    try:
        covered(parse(done.stdout), bench, corners, at)
    except EvaluationError as error:
        raise EvaluationError(f"signoff sim {bench} failed ({error}): {(done.stdout + done.stderr).strip()[-400:]}") from None
    return done.stdout
