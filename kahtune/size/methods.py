import warnings

import numpy
import optuna
from optuna.distributions import FloatDistribution
from optuna.samplers import TPESampler
from pymoo.algorithms.soo.nonconvex.ga import GA
from pymoo.core.evaluator import Evaluator as Scorer
from pymoo.core.problem import Problem
from pymoo.core.termination import NoTermination
from pymoo.problems.static import StaticProblem


class MethodError(RuntimeError):
    pass


def violation(outcome):
    """The sum of the violated rows of an outcome, 0 when every row is met."""
    return sum(max(0.0, value) for value in outcome.constraints)


def rank(area, outcome, order):
    """The sort key of a point. Feasible points come first by area, then infeasible ones by total violation,
    and of two equal points the earlier one."""
    if outcome.passed:
        return (0, area, order)
    return (1, violation(outcome), order)


class Method:
    def __init__(self, names, rows, seed):
        self.names = tuple(names)
        self.rows = tuple(rows)
        self.seed = seed
        self.outstanding = 0

    def ask(self, count):
        if self.outstanding:
            raise MethodError(f"{self.outstanding} proposals were asked and never told")
        proposals = self.propose(count)
        self.outstanding = len(proposals)
        return proposals

    def tell(self, pairs):
        pairs = list(pairs)
        if len(pairs) != self.outstanding:
            raise MethodError(f"{len(pairs)} results told for {self.outstanding} proposals")
        self.outstanding = 0
        self.learn(pairs)

    def propose(self, count):
        raise NotImplementedError

    def learn(self, pairs):
        pass


class RandomMethod(Method):
    def __init__(self, names, rows, seed):
        super().__init__(names, rows, seed)
        self.generator = numpy.random.default_rng(seed)

    def propose(self, count):
        return self.generator.random((count, len(self.names))).tolist()


class ArchiveMethod(Method):
    """Random vectors into a sorted archive of fixed size, stopped once `stale` draws in a row leave it unchanged."""

    def __init__(self, names, rows, seed, size=10, stale=200):
        super().__init__(names, rows, seed)
        if size < 1 or stale < 1:
            raise MethodError(f"archive size {size} and stale count {stale} must be at least 1")
        self.size = size
        self.stale = stale
        self.generator = numpy.random.default_rng(seed)
        self.archive = []
        self.draws = 0
        self.unchanged = 0

    @property
    def stopped(self):
        return self.unchanged >= self.stale

    def propose(self, count):
        # never draw past the stale count, so that the stop falls on exactly that draw
        count = min(count, self.stale - self.unchanged)
        if count <= 0:
            return []
        return self.generator.random((count, len(self.names))).tolist()

    def learn(self, pairs):
        for _, vector, area, outcome in pairs:
            entry = (rank(area, outcome, self.draws), vector)
            self.draws += 1
            if self.admit(entry):
                self.unchanged = 0
            else:
                self.unchanged += 1

    def admit(self, entry):
        if any(vector == entry[1] for _, vector in self.archive):
            return False
        if len(self.archive) == self.size and entry[0] >= self.archive[-1][0]:
            return False
        self.archive.append(entry)
        self.archive.sort(key=lambda one: one[0])
        del self.archive[self.size:]
        return True


class OptunaMethod(Method):
    """TPE with constraints on a study of its own in memory.

    The constant liar lets every proposal of a batch be made before any of it is told, with the same result
    for a given seed."""

    def __init__(self, names, rows, seed, startup=10, multivariate=False):
        super().__init__(names, rows, seed)
        optuna.logging.set_verbosity(optuna.logging.WARNING)
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
            sampler = TPESampler(seed=seed, n_startup_trials=startup, constant_liar=True, multivariate=multivariate)
        self.study = optuna.create_study(direction="minimize", sampler=sampler)
        self.distributions = {name: FloatDistribution(0.0, 1.0) for name in self.names}
        self.pending = []

    def propose(self, count):
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
            self.pending = [self.study.ask(self.distributions) for _ in range(count)]
        return [[trial.params[name] for name in self.names] for trial in self.pending]

    def learn(self, pairs):
        for trial, (_, _, area, outcome) in zip(self.pending, pairs, strict=True):
            for row, value in zip(self.rows, outcome.constraints, strict=True):
                trial.set_constraint(row, value)
            self.study.tell(trial, area)
        self.pending = []


class PymooMethod(Method):
    """pymoo's genetic algorithm by ask and tell. A generation is handed out over as many batches as it takes
    and told back to pymoo once every point of it is known."""

    def __init__(self, names, rows, seed, population=16):
        super().__init__(names, rows, seed)
        self.problem = Problem(n_var=len(self.names), n_obj=1, n_ieq_constr=len(self.rows), xl=0.0, xu=1.0)
        self.algorithm = GA(pop_size=population, eliminate_duplicates=True)
        self.algorithm.setup(self.problem, seed=seed, termination=NoTermination(), verbose=False)
        self.generation = None
        self.handed = 0
        self.results = []

    def propose(self, count):
        if self.generation is None:
            self.generation = self.algorithm.ask()
            self.handed = 0
            self.results = []
        points = self.generation.get("X")[self.handed:self.handed + count]
        self.handed += len(points)
        return [[min(max(float(value), 0.0), 1.0) for value in point] for point in points]

    def learn(self, pairs):
        for _, _, area, outcome in pairs:
            self.results.append((area, [float(value) for value in outcome.constraints]))
        if len(self.results) < len(self.generation):
            return
        areas = numpy.array([[area] for area, _ in self.results])
        constraints = numpy.array([constraints for _, constraints in self.results])
        Scorer().eval(StaticProblem(self.problem, F=areas, G=constraints), self.generation)
        self.algorithm.tell(infills=self.generation)
        self.generation = None


METHODS = {
    "optuna": OptunaMethod,
    "pymoo": PymooMethod,
    "archive": ArchiveMethod,
    "random": RandomMethod,
}


def make(name, names, rows, seed, **options):
    try:
        kind = METHODS[name]
    except KeyError:
        raise MethodError(f"no method {name!r} (the methods are {', '.join(METHODS)})") from None
    if not isinstance(seed, int) or isinstance(seed, bool):
        raise MethodError(f"the seed must be a whole number, not {seed!r}")
    return kind(names, rows, seed, **options)
