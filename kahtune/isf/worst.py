import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

from kahtune.isf import IsfError

ROW = "phase_noise"
REPORT = Path("build/signoff/vco")


@dataclass(frozen=True)
class Point:
    corner: str
    vtune: str
    value: float

    @property
    def folder(self):
        return f"{self.corner}_vtune_{self.vtune}"


def points(path):
    """The phase-noise figures of the extracted netlist in signoff's table of values."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise IsfError(f"cannot read {path}: {error}") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        raise IsfError(f"{path} lacks the columns row, where, value and netlist")
    found = []
    for number, record in enumerate(reader, start=2):
        if record["row"] != ROW or record["netlist"] != "layout":
            continue
        words = (record["where"] or "").split()
        if len(words) != 2 or not words[1].startswith("vtune="):
            raise IsfError(f"{path}, line {number}: cannot read the point '{record['where']}'")
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise IsfError(f"{path}, line {number}: '{record['value']}' is not a number") from None
        found.append(Point(words[0], words[1].removeprefix("vtune="), value))
    if not found:
        raise IsfError(f"{path} holds no {ROW} figure of the extracted netlist")
    return found


def worst(found):
    """The point with the highest phase noise; the first of equal ones."""
    return max(found, key=lambda point: point.value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kahtune.isf.worst",
                                     description="the phase-noise breakdown where the pn bench read worst")
    parser.add_argument("--report", default=str(REPORT), help="signoff's folder of the vco run")
    parser.add_argument("--out", default="build/isf/worst.txt")
    args = parser.parse_args(argv)
    report = Path(args.report)
    try:
        point = worst(points(report / "spec" / "values.csv"))
        breakdown = report / "spec" / "pn" / point.folder / "breakdown.txt"
        try:
            table = breakdown.read_text()
        except OSError as error:
            raise IsfError(f"cannot read the breakdown of the worst point: {error}") from None
        if "sum" not in table:
            raise IsfError(f"{breakdown} has no sum line")
    except IsfError as error:
        print(f"kahtune.isf.worst: {error}", file=sys.stderr)
        return 1

    text = (f"Worst phase noise of the pn bench: {point.value:.2f} dBc/Hz at {point.corner}, Vtune {point.vtune} V "
            f"(signoff run in {report})\n\n{table}")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
