import argparse
import hashlib
import json
import math
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from kahtune.sim.spice import SpiceError, corner_names
from kahtune.size.evaluate import EvaluationError, parse, simulate

SEED = Path("models/correction.toml")
LIMITS = Path("signoff/vco.limits.toml")
ENDS = ("f_low", "f_high")
FIGURES = {"f_low": "f_low_ghz", "f_high": "f_high_ghz"}
KINDS = ("seed", "observed")


class CorrectionError(RuntimeError):
    pass


def frequency(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CorrectionError(f"{what} must be a positive frequency in GHz, not {value!r}")
    return float(value)


def read_toml(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CorrectionError(f"no {what} at {path}") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CorrectionError(f"cannot read the {what} {path}: {error}") from None


def spec_corners(limits):
    try:
        return tuple(corner_names(limits))
    except SpiceError as error:
        raise CorrectionError(str(error)) from None


class Correction:
    """Signed schematic-to-extracted frequency shift of each corner and band end.

    The shift is the mean of extracted / schematic - 1 over the seed pair and every observed pair."""

    def __init__(self, pairs):
        self.pairs = {key: list(values) for key, values in pairs.items()}

    @classmethod
    def seed(cls, path=SEED, limits=LIMITS):
        table = read_toml(path, "correction seed")
        pairs = {}
        for corner in spec_corners(limits):
            entry = table.get(corner)
            if not isinstance(entry, dict):
                raise CorrectionError(f"the correction seed {path} has no table [{corner}]")
            for end in ENDS:
                where = f"{path} [{corner}]"
                pairs[corner, end] = [(frequency(entry.get(f"{end}_schematic"), f"{where} {end}_schematic"),
                                       frequency(entry.get(f"{end}_extracted"), f"{where} {end}_extracted"))]
        return cls(pairs)

    def observe(self, corner, end, schematic, extracted):
        if (corner, end) not in self.pairs:
            raise CorrectionError(f"the correction has no seed at {corner} {end}")
        where = f"the observation at {corner} {end}"
        self.pairs[corner, end].append((frequency(schematic, f"{where}, schematic"),
                                        frequency(extracted, f"{where}, extracted")))

    def shift(self, corner, end):
        if (corner, end) not in self.pairs:
            raise CorrectionError(f"the correction has no seed at {corner} {end}")
        found = self.pairs[corner, end]
        # fsum is exactly rounded, so the mean does not depend on the order of the observations
        return math.fsum(extracted / schematic - 1 for schematic, extracted in found) / len(found)

    def count(self, corner, end):
        return len(self.pairs[corner, end]) - 1

    def save(self, path):
        lines = ["# signed schematic-to-extracted correction of the area search, the seed pair of each corner "
                 "and band end first, in GHz", ""]
        for (corner, end), found in self.pairs.items():
            for index, (schematic, extracted) in enumerate(found):
                lines += ["[[pair]]", f'corner = "{corner}"', f'end = "{end}"',
                          f'kind = "{KINDS[index > 0]}"', f"schematic = {schematic!r}", f"extracted = {extracted!r}", ""]
        Path(path).write_text("\n".join(lines))

    @classmethod
    def load(cls, path, limits=LIMITS):
        table = read_toml(path, "correction")
        entries = table.get("pair")
        if not isinstance(entries, list) or not entries:
            raise CorrectionError(f"the correction {path} holds no [[pair]]")
        pairs = {}
        for number, entry in enumerate(entries, 1):
            if not isinstance(entry, dict) or entry.get("end") not in ENDS or entry.get("kind") not in KINDS:
                raise CorrectionError(f"pair {number} of {path} needs a corner, an end of {ENDS} and a kind of {KINDS}")
            key = (entry.get("corner"), entry["end"])
            if (entry["kind"] == "seed") != (key not in pairs):
                raise CorrectionError(f"pair {number} of {path}: each corner and end takes one seed pair, first")
            where = f"pair {number} of {path}"
            pairs.setdefault(key, []).append((frequency(entry.get("schematic"), f"{where}, schematic"),
                                              frequency(entry.get("extracted"), f"{where}, extracted")))
        lost = [f"{corner} {end}" for corner in spec_corners(limits) for end in ENDS if (corner, end) not in pairs]
        if lost:
            raise CorrectionError(f"the correction {path} has no seed at {', '.join(lost)}")
        return cls(pairs)


def observed(schematic, extracted, corners):
    """(corner, end, schematic, extracted) of every corner and band end, from the parsed tune runs."""
    found = []
    for corner in corners:
        for end in ENDS:
            values = []
            for results in (schematic, extracted):
                figures = results.get(("tune", corner, ""))
                if figures is None or FIGURES[end] not in figures:
                    raise EvaluationError(f"tune printed no {FIGURES[end]} at {corner}")
                least, greatest = figures[FIGURES[end]]
                if least != greatest:
                    raise EvaluationError(f"tune printed {FIGURES[end]} more than once at {corner}")
                values.append(least)
            found.append((corner, end, *values))
    return found


def save_observations(path, found):
    lines = ["# schematic and extracted band ends of one extracted run, in GHz", ""]
    for corner, end, schematic, extracted in found:
        lines += ["[[pair]]", f'corner = "{corner}"', f'end = "{end}"', f"schematic = {schematic!r}",
                  f"extracted = {extracted!r}", ""]
    Path(path).write_text("\n".join(lines))


def load_observations(path):
    table = read_toml(path, "observations")
    found = []
    for number, entry in enumerate(table.get("pair", []), 1):
        if not isinstance(entry, dict) or not isinstance(entry.get("corner"), str) or entry.get("end") not in ENDS:
            raise CorrectionError(f"pair {number} of {path} needs a corner and an end of {ENDS}")
        where = f"pair {number} of {path}"
        found.append((entry["corner"], entry["end"], frequency(entry.get("schematic"), f"{where}, schematic"),
                      frequency(entry.get("extracted"), f"{where}, extracted")))
    if not found:
        raise CorrectionError(f"the observations {path} hold no [[pair]]")
    return found


def seed_text(found, command, design):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True).stdout.strip()
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"# generated by {command} at commit {commit or 'unknown'}{' with local changes' if dirty else ''} "
             f"on {stamp}; not edited",
             "# band ends in GHz of the tune bench on the schematic and on the extracted netlist of the design below,",
             "# which seed the area search's signed correction (extracted / schematic - 1)",
             f"design = {json.dumps(str(design))}",
             f'design_sha256 = "{hashlib.sha256(Path(design).read_bytes()).hexdigest()}"']
    corners = dict.fromkeys(corner for corner, _, _, _ in found)
    for corner in corners:
        lines += ["", f"[{corner}]"]
        for one, end, schematic, extracted in found:
            if one == corner:
                lines += [f"{end}_schematic = {schematic!r}", f"{end}_extracted = {extracted!r}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    from kahtune import design as design_file
    from kahtune.size import stages

    parser = argparse.ArgumentParser(prog="python -m kahtune.size.correction",
                                     description="seed of the area search's correction, from the committed point")
    parser.add_argument("--design", default="design/vco_core.toml")
    parser.add_argument("--out", default=str(SEED))
    parser.add_argument("--work", default="build/correction")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args(argv)
    folder = Path(args.work)

    try:
        corners = spec_corners(LIMITS)
        table = design_file.read(args.design)
        config = stages.build(table, folder, extracted=True)
        schematic = simulate(config, "tune", corners, folder / "sim" / "schematic_tune", schematic=True, jobs=args.jobs)
        extracted = simulate(config, "tune", corners, folder / "sim" / "extracted_tune", jobs=args.jobs)
        found = observed(parse(schematic), parse(extracted), corners)
    except (stages.StageError, EvaluationError, CorrectionError, design_file.DesignError, OSError) as error:
        print(f"kahtune.size.correction: {error}", file=sys.stderr)
        return 2

    command = "python -m kahtune.size.correction" + (f" {' '.join(argv)}" if argv else "")
    text = seed_text(found, command, args.design)
    Path(args.out).write_text(text)
    seeded = Correction.seed(args.out)
    print(f"wrote {args.out}")
    for corner in corners:
        print(f"  {corner:<6} f_low {seeded.shift(corner, 'f_low'):+.2%}  f_high {seeded.shift(corner, 'f_high'):+.2%}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
