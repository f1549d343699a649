import json
import math
import multiprocessing
import os
import socket
import threading
import time
import uuid
import warnings
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import optuna
import sqlalchemy
from optuna.distributions import FloatDistribution
from optuna.exceptions import DuplicatedStudyError, ExperimentalWarning, UpdateFinishedTrialError
from optuna.samplers import RandomSampler
from optuna.storages import InMemoryStorage, RDBStorage, RetryHeartbeatStaleTrialCallback
from optuna.study import StudyDirection
from optuna.trial import TrialState, create_trial

from .methods import MethodError, make
from .outcome import Outcome

STUDY = "size"
SIGNATURE = ("evaluator", "method", "seed", "names", "batch")
DRAWS_PER_EVALUATION = 50

# these check that a trial's holder is alive and never limit the search. A holder silent for GRACE_SECONDS
# has its trial failed and queued again, up to RETRIES times
HEARTBEAT_SECONDS = 60
GRACE_SECONDS = 600
RETRIES = 2
POLL_SECONDS = 0.5
OPEN_ATTEMPTS = 3
SIGNATURE_POLLS = 40


class DriverError(RuntimeError):
    pass


@dataclass(frozen=True)
class Trial:
    index: int
    batch: int
    unit: tuple
    vector: dict
    area: float
    outcome: Outcome
    cached: bool = False

    @property
    def counted(self):
        return self.outcome.counted and not self.cached


@dataclass(frozen=True)
class Result:
    trials: tuple
    best: Trial | None
    stopped: str

    @property
    def evaluations(self):
        return sum(trial.counted for trial in self.trials)


class Row(NamedTuple):
    method: str
    seed: int
    area: float | None
    evaluations: int | None


def least(trials):
    """The passing trial of least area, the earlier one on a tie."""
    passing = [trial for trial in trials if trial.outcome.passed and trial.outcome.counted]
    return min(passing, key=lambda trial: (trial.area, trial.index), default=None)


def tally(trials):
    counts = {"trials": len(trials), "evaluated": 0, "screened": 0, "cached": 0, "passed": 0}
    for trial in trials:
        if trial.cached:
            counts["cached"] += 1
        elif trial.outcome.counted:
            counts["evaluated"] += 1
        else:
            counts["screened"] += 1
        counts["passed"] += trial.outcome.passed and not trial.cached
    return counts


def check(outcome, rows):
    if not isinstance(outcome, Outcome):
        raise DriverError(f"the evaluator returned {type(outcome).__name__}, not an Outcome")
    if len(outcome.constraints) != len(rows):
        raise DriverError(f"the outcome holds {len(outcome.constraints)} constraints for the {len(rows)} rows "
                          f"{', '.join(rows)}")
    for row, value in zip(rows, outcome.constraints):
        try:
            if math.isnan(float(value)):
                raise ValueError
        except (TypeError, ValueError):
            raise DriverError(f"row {row} has the violation {value!r}") from None
    if outcome.passed != all(value <= 0 for value in outcome.constraints):
        raise DriverError(f"an outcome of stage {outcome.stage} says passed={outcome.passed} against its "
                          f"constraints {outcome.constraints}")
    return outcome


# storage

def default_storage(folder):
    return f"sqlite:///{Path(folder).resolve()}/study.db"


def sqlite_path(url):
    if url.startswith("sqlite:///") and url != "sqlite:///:memory:":
        return Path(url[len("sqlite:///"):])
    return None


def serialise(connection):
    # pysqlite starts its transaction only at the first write, so two drivers could both read a trial as
    # waiting and both take it. BEGIN IMMEDIATE takes the write lock before the first read instead.
    connection.exec_driver_sql("BEGIN IMMEDIATE")


def open_storage(url):
    if url == "memory":
        return InMemoryStorage()
    path = sqlite_path(url)
    options = {}
    if path is not None:
        path.parent.mkdir(parents=True, exist_ok=True)
        options = {"connect_args": {"timeout": 60, "isolation_level": None}}
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", ExperimentalWarning)
        retry = RetryHeartbeatStaleTrialCallback(max_retry=RETRIES)
    for attempt in range(OPEN_ATTEMPTS):
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", ExperimentalWarning)
                storage = RDBStorage(url, engine_kwargs=options, heartbeat_interval=HEARTBEAT_SECONDS,
                                     grace_period=GRACE_SECONDS, heartbeat_stale_trial_callback=retry)
            break
        except (sqlalchemy.exc.OperationalError, sqlalchemy.exc.IntegrityError) as error:
            # drivers that start together on a new database race to create its tables, and all but one fail
            if attempt + 1 == OPEN_ATTEMPTS:
                raise DriverError(f"cannot open the study storage {url}: {error}") from None
            time.sleep(POLL_SECONDS)
        except (sqlalchemy.exc.SQLAlchemyError, optuna.exceptions.StorageInternalError, ValueError, ImportError,
                RuntimeError) as error:
            raise DriverError(f"cannot open the study storage {url}: {error}") from None
    if path is not None:
        sqlalchemy.event.listen(storage.engine, "begin", serialise)
    return storage


class Study:
    """One Optuna study as the driver sees it: its signature, its trials and the queue of waiting ones."""

    def __init__(self, url, signature=None):
        self.url = url
        self.storage = open_storage(url)
        try:
            self.id, self.signature = self.open(signature)
        except (sqlalchemy.exc.SQLAlchemyError, optuna.exceptions.StorageInternalError) as error:
            raise DriverError(f"cannot read the study storage {url}: {error}") from None
        self.holder = f"{socket.gethostname()}:{os.getpid()}:{uuid.uuid4().hex[:8]}"
        self.held = set()
        self.lock = threading.Lock()
        self.stop = threading.Event()
        self.beat = None
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", ExperimentalWarning)
            self.study = optuna.load_study(study_name=STUDY, storage=self.storage, sampler=RandomSampler(0))
            self.retry = (self.storage.get_heartbeat_stale_trial_callback() if self.heartbeat
                          else RetryHeartbeatStaleTrialCallback(max_retry=RETRIES))

    def open(self, signature):
        if signature is not None:
            signature = json.loads(json.dumps(signature))
            try:
                study_id = self.storage.create_new_study([StudyDirection.MINIMIZE], STUDY)
            except DuplicatedStudyError:
                pass
            else:
                for name in SIGNATURE:
                    self.storage.set_study_user_attr(study_id, name, signature[name])
                return study_id, signature
        try:
            study_id = self.storage.get_study_id_from_name(STUDY)
        except KeyError:
            raise DriverError(f"the storage {self.url} holds no study named {STUDY}") from None
        recorded = self.recorded(study_id)
        if signature is not None:
            changed = [name for name in SIGNATURE if signature[name] != recorded[name]]
            if changed:
                lines = [f"  {name}: recorded {recorded[name]!r}, this run {signature[name]!r}" for name in changed]
                raise DriverError(f"the study in {self.url} was made under another {', '.join(changed)} and is "
                                  f"not resumed:\n" + "\n".join(lines) + "\nuse another folder or storage for this run")
        return study_id, recorded

    def recorded(self, study_id):
        # another driver may have created the study a moment ago and still be writing its signature
        for _ in range(SIGNATURE_POLLS):
            attributes = self.storage.get_study_user_attrs(study_id)
            lost = [name for name in SIGNATURE if name not in attributes]
            if not lost:
                return {name: attributes[name] for name in SIGNATURE}
            time.sleep(POLL_SECONDS / 10)
        raise DriverError(f"the study in {self.url} records no {', '.join(lost)} and was not made by this driver")

    def trials(self, states=None):
        # through the study, whose storage keeps the finished trials and reads only the others again
        return self.study.get_trials(deepcopy=False, states=states)

    # queue

    def add(self, names, unit, attributes):
        frozen = create_trial(state=TrialState.WAITING,
                              params=dict(zip(names, unit)),
                              distributions={name: FloatDistribution(0.0, 1.0) for name in names},
                              user_attrs=attributes)
        self.storage.create_new_trial(self.id, template_trial=frozen)

    def take(self, trial):
        """Move a waiting trial to running, or False when another driver took it first."""
        if self.heartbeat:
            # a trial put back keeps its old heartbeat, so renew it first, or another driver could fail the
            # trial as stale in the moment after it is taken
            self.storage.record_heartbeat(trial._trial_id)
        try:
            if not self.storage.set_trial_state_values(trial._trial_id, TrialState.RUNNING):
                return False
        except UpdateFinishedTrialError:
            return False
        with self.lock:
            self.held.add(trial._trial_id)
        self.storage.set_trial_system_attr(trial._trial_id, "holder", self.holder)
        return True

    def finish(self, trial, area, record):
        try:
            self.storage.set_trial_user_attr(trial._trial_id, "outcome", record)
            self.storage.set_trial_state_values(trial._trial_id, TrialState.COMPLETE, values=[area])
        except UpdateFinishedTrialError:
            # failed as stale while it ran; its copy in the queue carries the position on
            pass
        with self.lock:
            self.held.discard(trial._trial_id)

    def drop(self, trial, reason):
        try:
            self.storage.set_trial_user_attr(trial._trial_id, "duplicate", reason)
            self.storage.set_trial_state_values(trial._trial_id, TrialState.FAIL)
        except UpdateFinishedTrialError:
            pass
        with self.lock:
            self.held.discard(trial._trial_id)

    def release(self):
        """Put every trial still held back in the queue."""
        with self.lock:
            held, self.held = self.held, set()
        for trial_id in held:
            try:
                self.storage.set_trial_state_values(trial_id, TrialState.WAITING)
            except UpdateFinishedTrialError:
                pass

    # liveness

    @property
    def heartbeat(self):
        return isinstance(self.storage, RDBStorage)

    def start(self):
        if self.heartbeat:
            self.beat = threading.Thread(target=self.pulse, daemon=True)
            self.beat.start()

    def pulse(self):
        while not self.stop.wait(HEARTBEAT_SECONDS):
            with self.lock:
                held = list(self.held)
            for trial_id in held:
                self.storage.record_heartbeat(trial_id)

    def close(self):
        self.stop.set()
        if self.beat is not None:
            self.beat.join()
        self.release()

    def recover(self):
        """Fail the running trials whose holder is gone and queue them again."""
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", ExperimentalWarning)
            if self.heartbeat:
                optuna.storages.fail_stale_trials(self.study)
            host = socket.gethostname()
            for trial in self.trials(states=(TrialState.RUNNING,)):
                if gone(trial.system_attrs.get("holder"), host, self.holder):
                    if self.storage.set_trial_state_values(trial._trial_id, TrialState.FAIL):
                        self.retry(self.study, self.storage.get_trial(trial._trial_id))


def gone(holder, host, own):
    """True when a trial's holder ran on this machine and has since stopped."""
    if holder is None or holder == own:
        return False
    parts = holder.rsplit(":", 2)
    if len(parts) != 3 or parts[0] != host or not parts[1].isdigit():
        return False
    pid = int(parts[1])
    if pid == os.getpid():
        return True
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return True
    except PermissionError:
        return False
    return False


# positions

def positions(trials):
    """The live copy of every position: its completed copy, else the lowest-numbered waiting or running one."""
    live, failures = {}, {}
    for trial in sorted(trials, key=lambda one: one.number):
        if "index" not in trial.user_attrs:
            raise DriverError(f"trial {trial.number} of the study carries no position and was not made by this "
                              f"driver")
        index = trial.user_attrs["index"]
        if trial.state == TrialState.FAIL:
            if "duplicate" not in trial.user_attrs:
                failures[index] = failures.get(index, 0) + 1
            continue
        current = live.get(index)
        if current is None or (trial.state == TrialState.COMPLETE and current.state != TrialState.COMPLETE):
            live[index] = trial
    for index, count in failures.items():
        if index not in live and count > RETRIES:
            raise DriverError(f"the trial at position {index} failed {count} times, each time with its holder gone, "
                              f"and is not retried")
    return live


def duplicate(trial, trials):
    """The number of another copy of the trial's position that goes first, or None."""
    index = trial.user_attrs["index"]
    for other in trials:
        if other.number == trial.number or other.user_attrs.get("index") != index:
            continue
        if other.state == TrialState.COMPLETE:
            return other.number
        if other.state in (TrialState.WAITING, TrialState.RUNNING) and other.number < trial.number:
            return other.number
    return None


def finished(trial, names):
    attributes = trial.user_attrs
    outcome = Outcome.from_record(attributes["outcome"])
    return Trial(attributes["index"], attributes["batch"], tuple(trial.params[name] for name in names),
                 attributes["vector"], attributes["area"], outcome, "source" in attributes)


def cache_key(space, vector):
    return json.dumps(list(space.key(vector)))


# workers

EVALUATOR = None


def install(evaluator):
    global EVALUATOR
    EVALUATOR = evaluator
    os.environ["OMP_NUM_THREADS"] = "1"
    threading.Thread(target=orphan, args=(os.getppid(),), daemon=True).start()


def orphan(parent):
    # a worker holds both ends of the pool's call queue, so it never sees its driver die; watch for that here
    # and leave, or a killed driver would leave its workers behind for good
    while os.getppid() == parent:
        time.sleep(POLL_SECONDS)
    os._exit(1)


def work(vector, folder):
    return EVALUATOR.evaluate(vector, folder)


def fresh(folder, index):
    base = Path(folder) / "trials" / f"{index:04d}"
    place, attempt = base, 1
    while True:
        try:
            place.mkdir(parents=True)
            return place
        except FileExistsError:
            attempt += 1
            place = base.with_name(f"{base.name}-{attempt}")


# driver

class Driver:
    def __init__(self, space, evaluator, method_name, seed, budget, jobs, folder, storage, batch, draws, progress):
        if budget < 1 or jobs < 1 or batch < 1:
            raise DriverError(f"budget {budget}, jobs {jobs} and batch {batch} must each be at least 1")
        self.space = space
        self.evaluator = evaluator
        self.rows = tuple(evaluator.rows)
        self.names = tuple(space.names)
        self.budget = budget
        self.jobs = jobs
        self.folder = Path(folder)
        self.batch = batch
        self.draws = DRAWS_PER_EVALUATION * budget if draws is None else draws
        self.progress = progress
        optuna.logging.set_verbosity(optuna.logging.WARNING)
        try:
            self.method = make(method_name, self.names, self.rows, seed)
        except MethodError as error:
            raise DriverError(str(error)) from None
        signature = {"evaluator": evaluator.describe(), "method": method_name, "seed": seed,
                     "names": list(self.names), "batch": batch}
        self.folder.mkdir(parents=True, exist_ok=True)
        self.study = Study(storage or default_storage(self.folder), signature)
        self.told = []
        self.plans = []
        self.done = 0
        self.seen = {}
        self.stopped = None
        self.running = {}

    def run(self):
        context = multiprocessing.get_context("spawn")
        pool = ProcessPoolExecutor(self.jobs, mp_context=context, initializer=install, initargs=(self.evaluator,))
        self.study.start()
        try:
            self.study.recover()
            while self.step(pool):
                pass
        finally:
            pool.shutdown(wait=not self.running, cancel_futures=True)
            self.study.close()
        return Result(tuple(self.told), least(self.told), self.stopped)

    def step(self, pool):
        trials = self.study.trials()
        live = positions(trials)
        batches = self.group(live)
        self.catch_up(batches)

        number = len(self.plans) - 1
        if self.done == len(batches) and self.done == len(self.plans):
            return self.produce()
        members = batches[number]["members"] if number < len(batches) else {}
        if self.complete(number, members):
            return True

        taken = self.claim(members, live, pool) | self.sweep(trials, live)
        if self.running:
            idle = len(self.running) < self.jobs
            done, _ = wait(self.running, timeout=POLL_SECONDS if idle else None, return_when=FIRST_COMPLETED)
            for future in done:
                self.collect(future)
            if idle and not done:
                self.study.recover()
        elif not taken:
            # every trial left in the batch is held elsewhere
            self.study.recover()
            time.sleep(POLL_SECONDS)
        return True

    def group(self, live):
        batches = []
        for index in sorted(live):
            trial = live[index]
            number, size = trial.user_attrs["batch"], trial.user_attrs["size"]
            while len(batches) <= number:
                batches.append({"size": None, "members": {}})
            group = batches[number]
            if group["size"] not in (None, size):
                raise DriverError(f"batch {number} holds trials of sizes {group['size']} and {size}, so the "
                                  f"drivers on this study run with different budgets or draws")
            group["size"] = size
            group["members"][index] = trial
        for number, group in enumerate(batches):
            if group["size"] is None:
                raise DriverError(f"batch {number} of the study holds no live trial")
        return batches

    def catch_up(self, batches):
        """Replay the stored batches to the method in order: re-ask, check the proposals, tell what was found."""
        while self.done < len(batches):
            number = self.done
            group = batches[number]
            if len(self.plans) == number:
                self.ask(group["size"])
            plan = self.plans[number]
            if len(plan) != group["size"]:
                raise DriverError(f"the method proposes {len(plan)} points for batch {number}, where the study "
                                  f"holds {group['size']}")
            for index, trial in group["members"].items():
                self.verify(trial, plan[index - plan[0]["index"]])
            complete = [trial for trial in group["members"].values() if trial.state == TrialState.COMPLETE]
            if len(complete) < group["size"]:
                return
            told = [finished(group["members"][item["index"]], self.names) for item in plan]
            self.method.tell([(trial.unit, trial.vector, trial.area, trial.outcome) for trial in told])
            self.told.extend(told)
            self.done += 1
            if self.progress is not None:
                best = least(self.told)
                self.progress(sum(trial.counted for trial in self.told), self.budget,
                              None if best is None else best.area, tally(self.told))

    def ask(self, count):
        """Ask the method for a batch and plan its trials, marking each vector found before as cached."""
        try:
            proposals = self.method.ask(count)
        except MethodError as error:
            raise DriverError(str(error)) from None
        start = sum(len(plan) for plan in self.plans)
        plan = []
        for slot, unit in enumerate(proposals):
            unit = tuple(float(value) for value in unit)
            vector = json.loads(json.dumps(self.space.decode(unit)))
            key = cache_key(self.space, vector)
            item = {"index": start + slot, "batch": len(self.plans), "size": len(proposals), "unit": unit,
                    "vector": vector, "area": float(self.evaluator.area(vector))}
            if key in self.seen:
                item["source"] = self.seen[key]
            else:
                self.seen[key] = start + slot
            plan.append(item)
        self.plans.append(plan)
        return plan

    def verify(self, trial, item):
        stored = tuple(trial.params[name] for name in self.names)
        if any(abs(one - other) > 1e-12 for one, other in zip(stored, item["unit"], strict=True)):
            raise DriverError(f"the method proposes {item['unit']} at position {item['index']}, where the study "
                              f"holds {stored}, so the study was not made by this method and seed")
        if item["vector"] != trial.user_attrs["vector"]:
            raise DriverError(f"the space decodes position {item['index']} to {item['vector']}, where the study "
                              f"holds {trial.user_attrs['vector']}")

    def produce(self):
        counted = sum(trial.counted for trial in self.told)
        if counted >= self.budget:
            self.stopped = "budget"
        elif len(self.told) >= self.draws:
            self.stopped = "draws"
        elif not self.ask(min(self.batch, self.budget - counted, self.draws - len(self.told))):
            self.plans.pop()
            self.stopped = "method"
        return self.stopped is None

    def complete(self, number, members):
        """Add the trials of the batch that no driver has added yet; True when any was added."""
        added = False
        for item in self.plans[number]:
            if item["index"] not in members:
                attributes = {key: value for key, value in item.items() if key != "unit"}
                self.study.add(self.names, item["unit"], attributes)
                added = True
        return added

    def claim(self, members, live, pool):
        """Take waiting trials of the batch: fill those whose vector was found before, evaluate the others."""
        taken = False
        for index in sorted(members):
            trial = members[index]
            if trial.state != TrialState.WAITING:
                continue
            source = trial.user_attrs.get("source")
            origin = None if source is None else live.get(source)
            if source is not None and (origin is None or origin.state != TrialState.COMPLETE):
                continue
            if source is None and len(self.running) >= self.jobs:
                continue
            if not self.study.take(trial):
                continue
            taken = True
            first = duplicate(trial, self.study.trials())
            if first is not None:
                self.study.drop(trial, f"position {index} is held by trial {first}")
            elif origin is not None:
                self.study.finish(trial, trial.user_attrs["area"], origin.user_attrs["outcome"])
            else:
                folder = fresh(self.folder, index)
                self.running[pool.submit(work, trial.user_attrs["vector"], str(folder))] = trial
        return taken

    def sweep(self, trials, live):
        """Drop the waiting copies of positions already complete, left by drivers that added a batch together."""
        swept = False
        for trial in trials:
            if trial.state != TrialState.WAITING:
                continue
            first = live.get(trial.user_attrs["index"])
            if first is not None and first.state == TrialState.COMPLETE and self.study.take(trial):
                self.study.drop(trial, f"position {trial.user_attrs['index']} is held by trial {first.number}")
                swept = True
        return swept

    def collect(self, future):
        trial = self.running.pop(future)
        index = trial.user_attrs["index"]
        try:
            outcome = check(future.result(), self.rows)
        except DriverError as error:
            raise DriverError(f"position {index}: {error}") from None
        except Exception as error:
            raise DriverError(f"the evaluation at position {index} ({trial.user_attrs['vector']}) raised "
                              f"{type(error).__name__}: {error}") from error
        self.study.finish(trial, trial.user_attrs["area"], outcome.record())


def run(space, evaluator, method_name, seed, budget, jobs, folder, storage=None, batch=8, draws=None, progress=None):
    return Driver(space, evaluator, method_name, seed, budget, jobs, folder, storage, batch, draws, progress).run()


def read(folder, storage=None):
    """The completed trials of a stored study in order, without running anything."""
    url = storage or default_storage(folder)
    path = sqlite_path(url)
    if path is not None and not path.is_file():
        raise DriverError(f"no study file {path}")
    study = Study(url)
    try:
        live = positions(study.trials())
    except (sqlalchemy.exc.SQLAlchemyError, optuna.exceptions.StorageInternalError) as error:
        raise DriverError(f"cannot read the study storage {url}: {error}") from None
    names = study.signature["names"]
    told = [finished(live[index], names) for index in sorted(live) if live[index].state == TrialState.COMPLETE]
    return Result(tuple(told), least(told), None)


def compare(space, evaluator, methods, seeds, budget, jobs, folder):
    """Per method and seed: the least passing area found and the evaluations it took to reach the least
    passing area that any run found (None when that run never reached it)."""
    results = {}
    for method in methods:
        for seed in seeds:
            results[method, seed] = run(space, evaluator, method, seed, budget, jobs,
                                        Path(folder) / f"{method}-{seed}")
    areas = [result.best.area for result in results.values() if result.best is not None]
    target = min(areas, default=None)
    rows = []
    for (method, seed), result in results.items():
        reached = None
        if target is not None:
            evaluations = 0
            for trial in result.trials:
                evaluations += trial.counted
                if trial.outcome.passed and trial.outcome.counted and trial.area <= target:
                    reached = evaluations
                    break
        rows.append(Row(method, seed, None if result.best is None else result.best.area, reached))
    return rows
