import csv
import hashlib
import math
import os
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

from kahtune import design as design_file
from kahtune.layout.floorplan import floorplan
from kahtune.model.compare import CompareError, config_copy
from kahtune.size.correction import CorrectionError, observed, save_observations, spec_corners
from kahtune.size.evaluate import EvaluationError, Limit, judge, limits, parse, point, simulate
from kahtune.size.outcome import Outcome, Reading, constraints, first_failure

CONFIG = Path("signoff/vco.toml")
LIMITS = Path("signoff/vco.limits.toml")
CELL = "vco_core"

SCHEMATIC_CORNERS = ("tt_27", "ss_0", "ss_85", "ff_0", "ff_85")
ROWS = ("tuning_low", "tuning_high", "amplitude", "core_current", "startup", "tail_drain", "phase_noise")
EXTRACTED_ROWS = ROWS + ("mc_frequency", "mc_amplitude", "area")
BAND_ENDS = {"tuning_low": "f_low", "tuning_high": "f_high"}

VTUNES = "vtune=0,0.6,1.2"
STARTUP_VTUNES = "vtune=0,1.2"
# the schematic stage runs the short ISF form at the band ends, where the phase noise is worst
PN_VTUNES = "vtune=0,1.2"
BAND_END_VTUNES = {"tuning_low": 0.0, "tuning_high": 1.2}
MISMATCH_AT = "vtune=0.6"
MISMATCH_CORNER = "tt_27"
SAMPLES = 30

# the tail drain is read by the model's loop-gain deck, which names devices and so runs on the schematic
# only; the extraction adds capacitance alone, so the operating point is the schematic's at either stage
LOOP_GAIN_DECK = "benches/model/loop_gain.sp"
TAIL_DRAIN = Limit("tail_drain", "loopgain", "v_tail", 0.100, None)
TAIL_CORNER = "ss_0"
TAIL_AT = "vtune=0"

# every row of a candidate that could not be built or simulated, so that no method reads it as feasible
BROKEN = 1.0


class StageError(RuntimeError):
    pass


def digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise StageError(f"cannot read {path}: {error}") from None


def spec_limits(path=LIMITS):
    """{row: Limit} of every binding row, the mismatch rows and the area included."""
    found = {limit.row: limit for limit in limits(path, samples=True, cells=(CELL,))}
    found[TAIL_DRAIN.row] = TAIL_DRAIN
    return found


# run folder

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def environment():
    found = dict(os.environ, OMP_NUM_THREADS="1")
    if "KLAYOUT_PATH" not in found and "PDK_ROOT" in found:
        found["KLAYOUT_PATH"] = f"{found['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"
    return found


def tool(command, what):
    done = subprocess.run([sys.executable, "-m", *command], capture_output=True, text=True, env=environment())
    if done.returncode:
        text = " ".join((done.stdout + done.stderr).split())
        raise StageError(f"{what} exited with {done.returncode}: {text[-300:]}")


def write_config(folder, path, source=CONFIG):
    """The sign-off configuration with the candidate's schematic, layout and extracted netlist, and the
    model's loop-gain deck as bench loopgain."""
    try:
        config = tomllib.loads(Path(source).read_text())
        benches = {bench["name"]: {key: value for key, value in bench.items() if key != "name"}
                   for bench in config["bench"] if bench["name"] != "loopgain"}

        # signoff runs from the repository root, so the candidate's files are named by absolute paths
        where = Path(folder).resolve()
        benches["osc"] = {**benches["osc"], "deck": f"{where}/benches/vco/osc.sp"}
        return config_copy(path, "vco_candidate", benches | {"loopgain": LOOP_GAIN_DECK},
                           schematic=f"{where}/cells/{{cell}}.spice", layout=f"{where}/gds/{{cell}}.gds",
                           extracted=f"{where}/pex/{{cell}}.spice", source=source)
    except (OSError, tomllib.TOMLDecodeError, KeyError, CompareError) as error:
        raise StageError(f"cannot write the candidate's configuration from {source}: {error}") from None


def build(table, folder, extracted=False, config=CONFIG):
    """Design file, schematic and configuration of a candidate, and its layout and extraction if asked."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design = folder / "design.toml"
    if "source" not in table:
        table = {"source": {"run": "area search candidate"}, **table}
    try:
        design_file.write(design, table)
    except design_file.DesignError as error:
        raise StageError(str(error)) from None

    gds = folder / "gds" / f"{CELL}.gds"
    commands = [["kahtune.netlist", "--design", str(design), "--out", str(folder / "cells")]]
    if extracted:
        commands += [["kahtune.layout.vco_core", "--design", str(design), "--out", str(gds)],
                     ["kahtune.pex", "--gds", str(gds), "--design", str(design), "--out", str(folder / "pex" / f"{CELL}.spice"),
                      "--work", str(folder / "pex" / "work")]]
    for command in commands:
        tool(command, f"python -m {command[0]}")
    for name in ["cells"] + (["pex"] if extracted else []):
        if not (folder / name / f"{CELL}.spice").is_file():
            raise StageError(f"{name}/{CELL}.spice was not written")
    return write_config(folder, folder / "vco.toml", config)


def write_cpu(path, stage, spent):
    lines = [f"# CPU seconds of each step of the {stage} stage, the worker's child processes included"]
    lines += [f"{name} = {seconds:.2f}" for name, seconds in spent.items()]
    lines.append(f"total = {sum(spent.values()):.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


# judging

def readings(results, rows, correction=None):
    """Readings of the rows from parsed result lines, each band end shifted by the correction when given."""
    found = []
    for one in judge(results, rows):
        limit = next(limit for limit in rows if limit.row == one.row)
        value = one.value
        if correction is not None and one.row in BAND_ENDS:
            value *= 1 + correction.shift(one.corner, BAND_ENDS[one.row])
        found.append(Reading(one.row, one.corner, one.at, value, limit.low, limit.high))
    return found


def band_ends(results, rows, correction=None):
    """Readings of the tuning rows from the osc bench's frequency at Vtune 0 and 1.2 V.

    The tune bench's f_low and f_high are the same two runs (1.9375 and 2.6671 GHz at ff_0 on the committed
    schematic, both ways), and the osc bench costs a third of it. A tuning curve that turns back inside the
    range would read only at the extracted stage, which runs the tune bench."""
    found = []
    for limit in rows:
        wanted = ("vtune", BAND_END_VTUNES[limit.row])
        picked = {(bench, corner, ""): figures for (bench, corner, at), figures in results.items()
                  if bench == "osc" and point(at) == wanted}
        if not picked:
            raise EvaluationError(f"osc printed nothing at vtune={wanted[1]:g} for {limit.row}")
        found += readings(picked, [Limit(limit.row, "osc", "f_ghz", limit.low, limit.high)], correction)
    return found


def mismatch(config, folder, rows, samples=SAMPLES, jobs=None):
    """Readings of the mismatch rows, one a sample, from the osc bench on the extracted netlist at the typical
    corner. signoff sim prints a sample range only, so the samples are read from its value table."""
    command = ["signoff", "sim", str(config), "osc", "--samples", str(samples), "--corner", MISMATCH_CORNER,
               "--at", MISMATCH_AT, "--out", str(folder)]
    if jobs:
        command += ["-j", str(jobs)]
    done = subprocess.run(command, capture_output=True, text=True)
    table = Path(folder) / "spec" / "values.csv"
    tail = " ".join((done.stdout + done.stderr).split())[-300:]
    try:
        with open(table, newline="") as handle:
            entries = list(csv.DictReader(handle))
    except OSError:
        raise EvaluationError(f"signoff sim osc --samples {samples} wrote no {table}: {tail}") from None
    return sample_readings(entries, rows, samples, tail)


def sample_readings(entries, rows, samples, tail=""):
    """Readings of every sample of signoff's value table, which must hold samples 1 to samples of each row,
    each on the extracted netlist (netlist "layout")."""
    found = []
    for limit in rows:
        seen = set()
        for entry in entries:
            if entry.get("row") != limit.row:
                continue
            where = entry.get("where") or ""
            words = where.split()
            if len(words) < 4 or words[-2] != "sample" or entry.get("netlist") != "layout":
                raise EvaluationError(f"{limit.row}: '{where}' on netlist {entry.get('netlist')} is no sample "
                                      f"of the extracted netlist")
            try:
                number, value = int(words[-1]), float(entry.get("value"))
            except (TypeError, ValueError):
                number, value = None, math.nan
            if not math.isfinite(value):
                raise EvaluationError(f"{limit.row}: cannot read the value {entry.get('value')!r} at {where}")
            if number in seen:
                raise EvaluationError(f"{limit.row} holds sample {number} twice")
            seen.add(number)
            found.append(Reading(limit.row, words[0], " ".join(words[1:]), value, limit.low, limit.high))
        if sorted(seen) != list(range(1, samples + 1)):
            raise EvaluationError(f"{limit.row} has {len(seen)} of {samples} samples {tail}".rstrip())
    return found


def area_reading(table, limit):
    try:
        width, height = floorplan(table)
    except design_file.DesignError as error:
        raise StageError(f"floorplan: {error}") from None
    return Reading(limit.row, "layout", "", width * height, limit.low, limit.high)


# stages

class Stage:
    stage = ""
    rows = ()
    corners = ()

    def __init__(self, correction=None, jobs=1, limits_path=LIMITS, config_path=CONFIG):
        self.correction = correction
        self.jobs = jobs
        self.limits_path = str(limits_path)
        self.config_path = str(config_path)
        found = spec_limits(limits_path)
        lost = [row for row in self.rows if row not in found]
        if lost:
            raise StageError(f"{limits_path} has no row {', '.join(lost)}")
        self.limits = found
        self.spent = {}

    def describe(self):
        decks = {bench: digest(deck) for bench, deck in
                 (("tune", "benches/vco/tune.sp"), ("osc", "benches/vco/osc.sp"),
                  ("startup", "benches/vco/startup.sp"), ("loopgain", LOOP_GAIN_DECK))}
        return {"stage": self.stage, "limits": digest(self.limits_path), "config": digest(self.config_path),
                "decks": decks, "corners": list(self.corners), "rows": list(self.rows)}

    def bench(self, folder, bench, corners, at=None, schematic=False):
        out = folder / "sim" / f"{self.stage}_{bench}{'_schematic' if schematic and self.stage != 'schematic' else ''}"
        return parse(simulate(folder / "vco.toml", bench, corners, out, at=at, schematic=schematic, jobs=self.jobs))

    def limits_of(self, *names):
        return [self.limits[name] for name in names]

    def run_steps(self, folder, steps):
        """Run the steps in order and stop at the first whose readings miss a limit."""
        found = []
        self.spent = {}
        Path(folder).mkdir(parents=True, exist_ok=True)
        try:
            for name, step in steps:
                start = cpu_seconds()
                try:
                    new = step()
                except (EvaluationError, CorrectionError, StageError) as error:
                    return self.broken(f"{name}: {error}", found)
                finally:
                    self.spent[name] = cpu_seconds() - start
                found += new
                note = first_failure(new)
                if note:
                    return Outcome(self.stage, False, constraints(found, self.rows, unmeasured=0.0), note=note,
                                   readings=tuple(found))
            return Outcome(self.stage, True, constraints(found, self.rows), readings=tuple(found))
        finally:
            write_cpu(Path(folder) / f"{self.stage}_cpu.toml", self.stage, self.spent)

    def broken(self, note, found=()):
        """A candidate that could not be built or simulated. Rows it measured keep their worst reading, and
        every other row reads BROKEN."""
        values = constraints(found, self.rows, unmeasured=BROKEN)
        held = {reading.row for reading in found}
        values = tuple(value if row in held else BROKEN for row, value in zip(self.rows, values))
        return Outcome(self.stage, False, values, note=" ".join(note.split())[:400], readings=tuple(found))


class Schematic(Stage):
    """Short benches on the candidate's schematic at five corners, cheapest first, with the band ends
    corrected for the extraction."""

    stage = "schematic"
    rows = ROWS
    corners = SCHEMATIC_CORNERS

    def evaluate(self, table, folder):
        folder = Path(folder)

        def netlist():
            build(table, folder, config=self.config_path)
            return []

        def startup():
            results = self.bench(folder, "startup", self.corners, STARTUP_VTUNES, schematic=True)
            results |= self.bench(folder, "loopgain", (TAIL_CORNER,), TAIL_AT, schematic=True)
            return readings(results, self.limits_of("startup", "tail_drain"))

        def osc():
            results = self.bench(folder, "osc", self.corners, VTUNES, schematic=True)
            return (band_ends(results, self.limits_of("tuning_low", "tuning_high"), self.correction)
                    + readings(results, self.limits_of("amplitude", "core_current")))

        def pn():
            results = self.bench(folder, "pn", self.corners, PN_VTUNES, schematic=True)
            return readings(results, self.limits_of("phase_noise"))

        return self.run_steps(folder, [("build", netlist), ("startup", startup), ("osc", osc), ("pn", pn)])


class Extracted(Stage):
    """Layout, the project's extraction and every binding row at every corner on the extracted netlist,
    with the schematic's tune run beside the extracted one for the correction."""

    stage = "extracted"
    rows = EXTRACTED_ROWS

    def __init__(self, correction=None, jobs=1, limits_path=LIMITS, config_path=CONFIG, samples=SAMPLES):
        self.corners = spec_corners(limits_path)
        self.samples = samples
        super().__init__(correction, jobs, limits_path, config_path)

    def describe(self):
        return super().describe() | {"samples": self.samples}

    def evaluate(self, table, folder):
        return self.run(table, folder)[0]

    def run(self, table, folder):
        """The outcome and the (corner, end, schematic, extracted) observations of the band ends, which are
        also written to observations.toml in the run folder."""
        folder = Path(folder)
        observations = []

        def area():
            return [area_reading(table, self.limits["area"])]

        def layout():
            build(table, folder, extracted=True, config=self.config_path)
            return []

        def tune():
            extracted = self.bench(folder, "tune", self.corners)
            schematic = self.bench(folder, "tune", self.corners, schematic=True)
            observations.extend(observed(schematic, extracted, self.corners))
            save_observations(folder / "observations.toml", observations)
            return readings(extracted, self.limits_of("tuning_low", "tuning_high"))

        def startup():
            found = readings(self.bench(folder, "startup", self.corners, STARTUP_VTUNES), self.limits_of("startup"))
            results = self.bench(folder, "loopgain", (TAIL_CORNER,), TAIL_AT, schematic=True)
            return found + readings(results, self.limits_of("tail_drain"))

        def osc():
            results = self.bench(folder, "osc", self.corners, VTUNES)
            return readings(results, self.limits_of("amplitude", "core_current"))

        def samples():
            return mismatch(folder / "vco.toml", folder / "sim" / "extracted_mismatch",
                            self.limits_of("mc_frequency", "mc_amplitude"), self.samples, self.jobs)

        def pn():
            results = self.bench(folder, "pn", self.corners, VTUNES)
            return readings(results, self.limits_of("phase_noise"))

        # the tune runs come first after the build, because every extracted run, pass or fail, feeds the correction
        outcome = self.run_steps(folder, [("area", area), ("build", layout), ("tune", tune), ("startup", startup),
                                          ("osc", osc), ("mismatch", samples), ("pn", pn)])
        return outcome, observations
