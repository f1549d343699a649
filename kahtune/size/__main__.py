import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

from kahtune import design
from kahtune.model.compare import run_name
from kahtune.size import driver, methods
from kahtune.size.correction import SEED, Correction, CorrectionError
from kahtune.size.evaluate import EvaluationError
from kahtune.size.evaluators import ScreenOnly, ScreenThenSchematic
from kahtune.size.screen import Screen, ScreenError
from kahtune.size.space import Space
from kahtune.size.stages import Extracted, Schematic, StageError

METHODS = tuple(methods.METHODS)
STAGES = ("schematic", "screen")

# the default budget: about an hour on two cores (the README gives the timed run)
BUDGET = 60
VERIFY = 2
BATCH = 8
EVALUATED_SHOWN = 30
SCREENED_SHOWN = 5


class SizeError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m kahtune.size",
                                     description="least-area search for vco_core (make size)")
    parser.add_argument("--method", default="optuna", help=f"one of {', '.join(METHODS)}")
    parser.add_argument("--seed", default="1")
    parser.add_argument("--budget", default=str(BUDGET), help="evaluations of the top stage")
    parser.add_argument("--verify", default=str(VERIFY), help="candidates taken on to the extracted stage")
    parser.add_argument("--stage", default="schematic", help="top stage of the search: schematic or screen")
    parser.add_argument("-j", "--jobs", default=str(os.cpu_count() or 1), help="ngspice runs at once")
    parser.add_argument("--batch", default=str(BATCH))
    parser.add_argument("--storage", default=None, help="Optuna storage URL (default: SQLite in the run folder)")
    parser.add_argument("--out", default="build/size")
    parser.add_argument("--design", default="design/vco_core.toml", help="written only when a candidate passes")
    parser.add_argument("--fixture", default="models/sg13g2_lv_fit.toml")
    parser.add_argument("--limits", default="signoff/vco.limits.toml")
    parser.add_argument("--correction", default=str(SEED))
    args = parser.parse_args(argv)

    def whole(name, least):
        text = getattr(args, name)
        try:
            value = int(text)
        except ValueError:
            raise SizeError(f"--{name} must be a whole number, not {text!r}") from None
        if value < least:
            raise SizeError(f"--{name} must be at least {least}, not {value}")
        setattr(args, name, value)

    for name, least in (("seed", 0), ("budget", 1), ("verify", 0), ("jobs", 1), ("batch", 1)):
        whole(name, least)
    if args.method not in METHODS:
        raise SizeError(f"--method must be one of {', '.join(METHODS)}, not {args.method!r}")
    if args.stage not in STAGES:
        raise SizeError(f"--stage must be one of {', '.join(STAGES)}, not {args.stage!r}")
    for name in ("fixture", "limits", "correction"):
        if not Path(getattr(args, name)).is_file():
            raise SizeError(f"--{name} {getattr(args, name)} is not a file")
    return args


def margin_lines(outcome, rows):
    """The worst reading of each row, met or missed, with its margin."""
    worst = {}
    for reading in outcome.readings:
        if reading.row not in worst or reading.violation > worst[reading.row].violation:
            worst[reading.row] = reading
    lines = []
    for row in rows:
        if row not in worst:
            lines.append(f"    {row:<14} not reached")
            continue
        reading = worst[row]
        where = f"{reading.corner} {reading.at}".strip()
        bound = " and ".join(part for part in (f"at least {reading.low:g}" if reading.low is not None else "",
                                               f"at most {reading.high:g}" if reading.high is not None else "") if part)
        verdict = "met" if reading.violation <= 0 else "MISSED"
        lines.append(f"    {row:<14} {reading.value:>10.5g}  {bound:<26} margin {-reading.violation:+7.2%}  "
                     f"{verdict} at {where}")
    return lines


def violation(outcome):
    return sum(max(value, 0.0) for value in outcome.constraints)


def least_violating(checked, trials):
    """The extracted candidate nearest to passing, else the schematic one, else the screened one."""
    if checked:
        return min(checked, key=lambda entry: (violation(entry[1]), entry[0].area, entry[0].index))
    for stage in ("schematic", "screen"):
        found = [trial for trial in trials if trial.outcome.stage == stage and not trial.cached]
        if found:
            best = min(found, key=lambda trial: (violation(trial.outcome), trial.area, trial.index))
            return best, best.outcome
    return None


def describe_vector(vector):
    return ", ".join(f"{name} {value:g}" for name, value in vector.items())


def report(args, result, checked, written, correction, started, spent, run):
    counts = driver.tally(result.trials)
    schematic_passed = [trial for trial in result.trials if trial.outcome.passed and trial.outcome.counted]
    lines = [f"Area search of vco_core, {run}.",
             f"{time.time() - started:.0f} s of wall time and {spent:.0f} s of CPU on {args.jobs} ngspice runs at once.",
             "",
             "Search",
             f"  method {args.method}, seed {args.seed}, budget {args.budget} {args.stage} evaluations in batches of "
             f"{args.batch}, stopped by {result.stopped or 'the budget'}",
             f"  {counts['trials']} trials: {counts['screened']} stopped by the screen, {counts['evaluated']} "
             f"{args.stage} evaluations, {counts['cached']} repeats told from the cache, "
             f"{len(schematic_passed)} passed the {args.stage} stage",
             ""]
    evaluated = sorted((trial for trial in result.trials if trial.counted), key=lambda trial: (trial.area, trial.index))
    screened = sorted((trial for trial in result.trials if not trial.counted and not trial.cached),
                      key=lambda trial: (trial.area, trial.index))
    for title, shown in ((f"{args.stage.capitalize()} evaluations, least area first", evaluated[:EVALUATED_SHOWN]),
                         ("Candidates stopped by the screen, least area first", screened[:SCREENED_SHOWN])):
        if not shown:
            continue
        lines += [f"{title} ({len(shown)} shown)", f"  {'trial':>5}  {'area um2':>9}  verdict"]
        for trial in shown:
            verdict = "passed" if trial.outcome.passed else trial.outcome.note
            lines.append(f"  {trial.index:>5}  {trial.area:>9.0f}  {verdict}")
        lines.append("")

    lines.append("Extracted stage")
    if not checked:
        lines.append("  no candidate was taken on to the extracted stage" if args.stage == "schematic"
                     else "  not run: the search's top stage is the screen")
    for trial, outcome in checked:
        lines.append(f"  trial {trial.index}, {trial.area:.0f} um2: {'passed' if outcome.passed else 'failed'}"
                     f"{'' if outcome.passed else ', ' + outcome.note}")
        lines += margin_lines(outcome, Extracted.rows)
    lines.append("")

    if correction is not None:
        lines.append("Correction after the run (extracted / schematic - 1, the seed and each extracted run)")
        for corner in sorted({corner for corner, _ in correction.pairs}):
            parts = [f"{end} {correction.shift(corner, end):+.2%} of {correction.count(corner, end) + 1}"
                     for end in ("f_low", "f_high")]
            lines.append(f"  {corner:<6} " + ", ".join(parts))
        lines.append("")

    if written is not None:
        trial, _ = written
        lines += [f"Result: {args.design} was written with trial {trial.index}, {trial.area:.0f} um2.",
                  f"  {describe_vector(trial.vector)}"]
    else:
        lines.append(f"Result: no candidate passed the extracted stage, so {args.design} was left as it was.")
        nearest = least_violating(checked, result.trials)
        if nearest is not None:
            trial, outcome = nearest
            lines += [f"The least-violating candidate is trial {trial.index}, {trial.area:.0f} um2, at the "
                      f"{outcome.stage} stage:", f"  {describe_vector(trial.vector)}"]
            rows = Extracted.rows if outcome.stage == "extracted" else ScreenThenSchematic.rows
            missed = [f"{row} {value:.2%} past its limit" for row, value in zip(rows, outcome.constraints) if value > 0]
            lines.append(f"  rows missed: {', '.join(missed)}")
            lines += margin_lines(outcome, rows)
    return "\n".join(lines) + "\n"


SCREENED_STEP = 100


def progress_line(args):
    """A line whenever an evaluation ends, and one every hundred candidates that the screen stops."""
    shown = {}

    def show(done, budget, best_area, counts):
        state = (done, counts["passed"], counts["screened"] // SCREENED_STEP)
        if shown.get("state") == state:
            return
        shown["state"] = state
        best = "-" if best_area is None else f"{best_area:.0f} um2"
        print(f"size: {done}/{budget} {args.stage} evaluations, least passing area {best}, "
              f"{counts['screened']} stopped by the screen, {counts['passed']} passed the {args.stage} stage, "
              f"verified -", flush=True)
    return show


def size(args, argv, space, evaluator, stage, correction):
    """Search, take the least-area passing candidates on to the extracted stage, and write the design file
    only for one that passes there. Returns the exit status."""
    started, spent_before = time.time(), cpu_seconds()
    run = run_name("python -m kahtune.size " + " ".join(argv))
    out = Path(args.out)
    print(f"size: {args.method} seed {args.seed}, {args.budget} {args.stage} evaluations, {args.jobs} at once, "
          f"study in {args.storage or out / 'study'}", flush=True)
    result = driver.run(space, evaluator, args.method, args.seed, args.budget, args.jobs, out / "study",
                        storage=args.storage, batch=args.batch, progress=progress_line(args))

    checked, written = [], None
    if stage is not None:
        passed = sorted((trial for trial in result.trials if trial.outcome.passed and trial.counted),
                        key=lambda trial: (trial.area, trial.index))
        for number, trial in enumerate(passed[:args.verify], 1):
            print(f"size: extracted stage {number}/{min(len(passed), args.verify)}, trial {trial.index}, "
                  f"{trial.area:.0f} um2", flush=True)
            outcome, observations = stage.run(space.table(trial.vector), out / "extracted" / f"{trial.index:05d}")
            for corner, end, schematic, extracted in observations:
                correction.observe(corner, end, schematic, extracted)
            correction.save(out / "correction.toml")
            checked.append((trial, outcome))
            print(f"size: trial {trial.index} {'passed' if outcome.passed else 'failed: ' + outcome.note}, "
                  f"verified {f'{trial.area:.0f} um2' if outcome.passed else '-'}", flush=True)
            if outcome.passed:
                written = (trial, outcome)
                break

    if written is not None:
        trial, _ = written
        table = space.table(trial.vector)
        table["source"] = {"run": run, "method": args.method, "seed": args.seed,
                           "evaluations": result.evaluations, "commit": commit()}
        design.write(args.design, table)

    text = report(args, result, checked, written, correction, started, cpu_seconds() - spent_before, run)
    (out / "report.txt").write_text(text)
    print(text, end="")
    if args.stage == "screen":
        return 0 if result.best is not None else 1
    return 0 if written is not None else 1


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        args = arguments(argv)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        saved = out / "correction.toml"
        correction = (Correction.load(saved, args.limits) if saved.is_file()
                      else Correction.seed(args.correction, args.limits))
        space = Space()
        screen = Screen(args.fixture, args.limits, shift=correction.shift)
        if args.stage == "screen":
            evaluator, stage = ScreenOnly(space, screen), None
        else:
            evaluator = ScreenThenSchematic(space, screen, Schematic(correction, jobs=1, limits_path=args.limits))
            stage = Extracted(correction, jobs=args.jobs, limits_path=args.limits)
        return size(args, argv, space, evaluator, stage, correction)
    except (SizeError, CorrectionError, ScreenError, StageError, EvaluationError, design.DesignError,
            driver.DriverError, methods.MethodError) as error:
        print(f"make size: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
