import sqlite3
import subprocess
import sys
import time
from pathlib import Path

import optuna
import pytest
from optuna.storages import RDBStorage
from optuna.trial import TrialState

from kahtune.size import driver
from kahtune.size.driver import DriverError, Trial, check, compare, least, read, run
from kahtune.size.outcome import Outcome
from synthetic_size import CASE, ROWS, Evaluator, FailingEvaluator, Space

TESTS = Path(__file__).parent
MET = Outcome("synthetic", True, (-0.1, -0.2, -0.3))
MISSED = Outcome("synthetic", False, (0.1, -0.2, -0.3))

CHILD = """
import sys
sys.path.insert(0, sys.argv[1])
from synthetic_size import Space, Evaluator, DyingEvaluator
from kahtune.size.driver import run
evaluator = DyingEvaluator(int(sys.argv[4])) if len(sys.argv) > 4 else Evaluator(pause=0.02)
result = run(Space(), evaluator, sys.argv[3], 5, 24, 1, sys.argv[2])
print(len(result.trials), result.evaluations)
"""


def sequence(result):
    return [(trial.index, trial.unit, trial.vector, trial.area, trial.outcome, trial.cached) for trial in result.trials]


def study_rows(folder):
    with sqlite3.connect(Path(folder) / "study.db") as connection:
        return connection.execute("select state, count(*) from trials group by state").fetchall()


def evaluated(folder):
    return sorted(path.parent.name for path in (Path(folder) / "trials").glob("*/vector.json"))


def child(folder, method="random", *extra):
    return subprocess.run([sys.executable, "-c", CHILD, str(TESTS), str(folder), method, *map(str, extra)],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    """Uninterrupted runs of 24 evaluations on one worker, the trials every other run must give."""
    folder = tmp_path_factory.mktemp("reference")
    return {method: run(Space(), Evaluator(), method, 5, 24, 1, folder / method) for method in ("random", "archive")}


# picks

@pytest.mark.parametrize("areas, best", [((30.0, 20.0), 1), ((20.0, 30.0), 0), ((20.0, 20.0), 0)])
def test_least_takes_the_smaller_area_and_the_earlier_on_a_tie(areas, best):
    trials = [Trial(index, 0, (), {}, area, MET) for index, area in enumerate(areas)]
    assert least(trials).index == best


def test_least_skips_failed_and_screened_trials():
    screened = Outcome("screen", True, (-0.1, -0.1, -0.1), counted=False)
    trials = [Trial(0, 0, (), {}, 1.0, MISSED), Trial(1, 0, (), {}, 2.0, screened), Trial(2, 0, (), {}, 9.0, MET)]
    assert least(trials).index == 2
    assert least(trials[:2]) is None


@pytest.mark.parametrize("outcome", [
    Outcome("synthetic", True, (0.01, -0.2, -0.3)),
    Outcome("synthetic", False, (0.0, -0.2, -0.3)),
    Outcome("synthetic", False, (float("nan"), -0.2, -0.3)),
    Outcome("synthetic", True, (-0.1, -0.2)),
    "passed",
])
def test_an_inconsistent_outcome_fails(outcome):
    with pytest.raises(DriverError):
        check(outcome, ROWS)


def test_a_row_just_met_passes():
    assert check(Outcome("synthetic", True, (0.0, -0.2, -0.3)), ROWS)


# runs

@pytest.mark.parametrize("method", ["random", "archive", "optuna", "pymoo"])
def test_one_seed_gives_the_same_trials_on_one_and_four_workers(method, tmp_path):
    one = run(Space(), Evaluator(), method, 5, 16, 1, tmp_path / "one")
    four = run(Space(), Evaluator(), method, 5, 16, 4, tmp_path / "four")
    assert sequence(one) == sequence(four)
    assert one.evaluations == four.evaluations == 16


def test_budget_counts_only_counted_outcomes(reference):
    result = reference["random"]
    assert result.stopped == "budget" and result.evaluations == 24
    assert any(not trial.outcome.counted for trial in result.trials)
    assert result.best == least(result.trials)


def test_draws_cap_every_trial(tmp_path):
    result = run(Space(), Evaluator(), "random", 5, 40, 1, tmp_path, draws=11, batch=4)
    assert result.stopped == "draws" and len(result.trials) == 11
    assert [trial.batch for trial in result.trials] == [0] * 4 + [1] * 4 + [2] * 3


def test_a_repeated_vector_is_evaluated_once(tmp_path):
    coarse = tmp_path / "coarse.toml"
    coarse.write_text(CASE.read_text().replace("width = [1, 12, 1]", "width = [5, 6, 1]")
                      .replace("length = [1, 12, 1]", "length = [5, 6, 1]"))
    space, evaluator = Space(coarse), Evaluator(coarse)
    result = run(space, evaluator, "random", 5, 100, 2, tmp_path / "run", draws=60)
    keys = [space.key(trial.vector) for trial in result.trials]
    first = {key: keys.index(key) for key in keys}
    assert len(result.trials) == 60 and len(result.trials) - len(first) >= 15
    assert evaluated(tmp_path / "run") == sorted(f"{index:04d}" for index in first.values())
    for trial, key in zip(result.trials, keys):
        assert trial.cached == (first[key] != trial.index)
        assert trial.outcome == result.trials[first[key]].outcome
    assert result.evaluations == sum(result.trials[index].outcome.counted for index in first.values())


def test_the_study_records_each_trial(tmp_path, reference):
    result = run(Space(), Evaluator(), "random", 5, 24, 1, tmp_path)
    study = optuna.load_study(study_name=driver.STUDY, storage=driver.default_storage(tmp_path))
    assert study.user_attrs == {"evaluator": Evaluator().describe(), "method": "random", "seed": 5,
                                "names": list(Space().names), "batch": 8}
    trials = study.get_trials(states=(TrialState.COMPLETE,))
    assert len(trials) == len(result.trials)
    for trial, told in zip(sorted(trials, key=lambda one: one.user_attrs["index"]), result.trials):
        assert tuple(trial.params[name] for name in Space().names) == told.unit
        assert trial.user_attrs["vector"] == told.vector and trial.value == told.area
        assert Outcome.from_record(trial.user_attrs["outcome"]) == told.outcome
    assert sequence(read(tmp_path)) == sequence(result) == sequence(reference["random"])


def test_memory_storage_runs(tmp_path, reference):
    result = run(Space(), Evaluator(), "random", 5, 24, 2, tmp_path, storage="memory")
    assert sequence(result) == sequence(reference["random"])
    assert not (tmp_path / "study.db").exists()


def test_progress_after_each_batch(tmp_path):
    seen = []
    result = run(Space(), Evaluator(), "random", 5, 12, 1, tmp_path, progress=lambda *args: seen.append(args))
    assert len(seen) == len({trial.batch for trial in result.trials})
    done, budget, best, counts = seen[-1]
    assert (done, budget, counts["trials"]) == (12, 12, len(result.trials))
    assert best == (result.best.area if result.best else None)
    assert counts["evaluated"] + counts["screened"] + counts["cached"] == counts["trials"]


# resuming

class Stop(Exception):
    pass


def stop_after(batches):
    def progress(done, budget, best, counts):
        progress.calls += 1
        if progress.calls == batches:
            raise Stop
    progress.calls = 0
    return progress


@pytest.mark.parametrize("method", ["random", "archive"])
def test_an_interrupted_run_resumes_to_the_same_trials(method, tmp_path, reference):
    with pytest.raises(Stop):
        run(Space(), Evaluator(), method, 5, 24, 2, tmp_path, progress=stop_after(2))
    assert study_rows(tmp_path) == [("COMPLETE", 16)]
    resumed = run(Space(), Evaluator(), method, 5, 24, 2, tmp_path)
    assert sequence(resumed) == sequence(reference[method])
    assert len(evaluated(tmp_path)) == sum(not trial.cached for trial in resumed.trials)


def test_a_resumed_run_extends_its_budget(tmp_path, reference):
    shorter = run(Space(), Evaluator(), "random", 5, 12, 1, tmp_path)
    longer = run(Space(), Evaluator(), "random", 5, 24, 1, tmp_path)
    assert shorter.evaluations == 12 and longer.evaluations == 24
    assert sequence(longer)[:len(shorter.trials)] == sequence(shorter)


@pytest.mark.parametrize("change", ["limits", "seed", "method", "batch"])
def test_a_study_refuses_to_resume_under_a_change(change, tmp_path):
    run(Space(), Evaluator(), "random", 5, 4, 1, tmp_path / "run")
    limits = tmp_path / "limits.toml"
    limits.write_text(CASE.read_text().replace("drive = 36.0", "drive = 37.0"))
    evaluator = Evaluator(limits) if change == "limits" else Evaluator()
    options = {"method_name": "archive" if change == "method" else "random", "seed": 6 if change == "seed" else 5,
               "batch": 4 if change == "batch" else 8}
    with pytest.raises(DriverError, match=f"another {change if change != 'limits' else 'evaluator'}"):
        run(Space(), evaluator, budget=4, jobs=1, folder=tmp_path / "run", **options)


def test_a_killed_driver_resumes_without_losing_or_repeating_a_trial(tmp_path, reference):
    assert not reference["random"].trials[20].cached
    dead = child(tmp_path, "random", 20)
    assert dead.returncode == -9, dead.stderr
    rows = dict(study_rows(tmp_path))
    assert rows["RUNNING"] >= 1 and rows["COMPLETE"] < len(reference["random"].trials)
    resumed = run(Space(), Evaluator(), "random", 5, 24, 1, tmp_path)
    assert sequence(resumed) == sequence(reference["random"])
    assert dict(study_rows(tmp_path)) == {"COMPLETE": len(resumed.trials), "FAIL": rows["RUNNING"]}


def test_a_stale_trial_of_another_machine_is_queued_again(tmp_path, reference, monkeypatch):
    with pytest.raises(DriverError, match="position 20"):
        run(Space(), FailingEvaluator(20), "random", 5, 24, 1, tmp_path)
    storage = RDBStorage(driver.default_storage(tmp_path))
    study_id = storage.get_study_id_from_name(driver.STUDY)
    [waiting] = [trial for trial in storage.get_all_trials(study_id, states=(TrialState.WAITING,))
                 if trial.user_attrs["index"] == 20]
    storage.set_trial_state_values(waiting._trial_id, TrialState.RUNNING)
    storage.set_trial_system_attr(waiting._trial_id, "holder", "elsewhere:1:0")
    storage.record_heartbeat(waiting._trial_id)
    monkeypatch.setattr(driver, "HEARTBEAT_SECONDS", 1)
    monkeypatch.setattr(driver, "GRACE_SECONDS", 1)
    time.sleep(2.5)
    resumed = run(Space(), Evaluator(), "random", 5, 24, 1, tmp_path)
    assert sequence(resumed) == sequence(reference["random"])
    assert dict(study_rows(tmp_path)) == {"COMPLETE": len(resumed.trials), "FAIL": 1}


def test_a_failing_evaluation_stops_the_run_and_resumes(tmp_path, reference):
    with pytest.raises(DriverError, match="position 20 .* raised RuntimeError"):
        run(Space(), FailingEvaluator(20), "random", 5, 24, 2, tmp_path)
    assert "RUNNING" not in dict(study_rows(tmp_path))
    resumed = run(Space(), Evaluator(), "random", 5, 24, 2, tmp_path)
    assert sequence(resumed) == sequence(reference["random"])


def test_two_drivers_on_one_study_share_the_count(tmp_path, reference):
    drivers = [subprocess.Popen([sys.executable, "-c", CHILD, str(TESTS), str(tmp_path), "random"],
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for _ in range(2)]
    outputs = [process.communicate() for process in drivers]
    assert [process.returncode for process in drivers] == [0, 0], outputs
    expected = reference["random"]
    assert [output.split() for output, _ in outputs] == [[str(len(expected.trials)), "24"]] * 2
    assert sequence(read(tmp_path)) == sequence(expected)
    assert evaluated(tmp_path) == sorted(f"{trial.index:04d}" for trial in expected.trials if not trial.cached)
    storage = RDBStorage(driver.default_storage(tmp_path))
    trials = storage.get_all_trials(storage.get_study_id_from_name(driver.STUDY))
    complete = [trial.user_attrs["index"] for trial in trials if trial.state == TrialState.COMPLETE]
    assert sorted(complete) == list(range(len(expected.trials)))
    assert all(trial.user_attrs.get("duplicate") for trial in trials if trial.state != TrialState.COMPLETE)
    assert len({trial.system_attrs["holder"] for trial in trials if trial.state == TrialState.COMPLETE}) == 2


# study files

def test_a_missing_study_fails(tmp_path):
    with pytest.raises(DriverError, match="no study file"):
        read(tmp_path)


def test_a_garbled_study_fails(tmp_path):
    (tmp_path / "study.db").write_text("trial 1 area 42.25\n" * 200)
    with pytest.raises(DriverError, match="cannot open the study storage"):
        read(tmp_path)
    with pytest.raises(DriverError, match="cannot open the study storage"):
        run(Space(), Evaluator(), "random", 5, 4, 1, tmp_path)


def test_a_study_of_another_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(driver, "SIGNATURE_POLLS", 1)
    optuna.create_study(study_name=driver.STUDY, storage=driver.default_storage(tmp_path))
    with pytest.raises(DriverError, match="records no evaluator"):
        run(Space(), Evaluator(), "random", 5, 4, 1, tmp_path)


# comparison

def test_compare_counts_evaluations_to_the_least_area_found(tmp_path):
    rows = compare(Space(), Evaluator(), ["random", "optuna"], [5, 6], 16, 2, tmp_path)
    assert [(row.method, row.seed) for row in rows] == [("random", 5), ("random", 6), ("optuna", 5), ("optuna", 6)]
    target = min(row.area for row in rows if row.area is not None)
    for row in rows:
        result = read(tmp_path / f"{row.method}-{row.seed}")
        assert row.area == result.best.area
        if row.area > target:
            assert row.evaluations is None
        else:
            evaluations = [trial for trial in result.trials[:result.best.index + 1] if trial.counted]
            assert row.evaluations == len(evaluations) <= 16
