import pytest

from kahtune.size.methods import METHODS, ArchiveMethod, MethodError, OptunaMethod, make, rank
from kahtune.size.outcome import Outcome, constraints
from synthetic_size import ROWS, Evaluator, Space, load

OPTIMUM = load()["optimum"]
MET = Outcome("synthetic", True, (-0.1, -0.2, -0.3))


def missed(*violations):
    return Outcome("synthetic", False, tuple(violations))


def search(name, seed, evaluations, tmp_path, **options):
    """Ask and tell in batches of 8, with a cache as the driver keeps one. Gives the count of counted
    evaluations when the optimum was first told, or None."""
    space, evaluator = Space(), Evaluator()
    method = make(name, space.names, evaluator.rows, seed, **options)
    found, spent = {}, 0
    for _ in range(0, 20 * evaluations, 8):
        units = method.ask(8)
        if not units:
            return None
        pairs = []
        for unit in units:
            vector = space.decode(unit)
            key = space.key(vector)
            if key not in found:
                found[key] = evaluator.evaluate(vector, tmp_path)
                spent += found[key].counted
            pairs.append((unit, vector, evaluator.area(vector), found[key]))
        method.tell(pairs)
        if any(outcome.passed and area == OPTIMUM["area"] for _, _, area, outcome in pairs):
            return spent
        if spent >= evaluations:
            return None
    return None


def test_case_optimum_is_the_least_passing_area():
    space, evaluator = Space(), Evaluator()
    passing = sorted((evaluator.area(vector), space.key(vector)) for vector in space.grid()
                     if max(constraints(evaluator.readings(vector), ROWS)) <= 0)
    assert passing[0] == (OPTIMUM["area"], tuple(OPTIMUM[name] for name in space.names))
    assert passing[1][0] > passing[0][0]


# counted evaluations to reach the optimum of the synthetic case with these seeds, out of 2304 grid points
@pytest.mark.parametrize("name, seed, evaluations, options", [
    ("random", 5, 310, {}),
    ("archive", 5, 310, {"stale": 200}),
    ("optuna", 5, 60, {}),
    ("pymoo", 3, 40, {}),
])
def test_method_reaches_the_optimum(name, seed, evaluations, options, tmp_path):
    spent = search(name, seed, evaluations, tmp_path, **options)
    assert spent is not None and spent <= evaluations


@pytest.mark.parametrize("name", sorted(METHODS))
def test_one_seed_gives_one_sequence(name, tmp_path):
    space, evaluator = Space(), Evaluator()
    runs = []
    for seed in (7, 7, 8):
        method = make(name, space.names, evaluator.rows, seed)
        asked = []
        for batch in range(3):
            units = method.ask(8)
            asked.append(units)
            method.tell([(unit, space.decode(unit), evaluator.area(space.decode(unit)),
                          evaluator.evaluate(space.decode(unit), tmp_path)) for unit in units])
        runs.append(asked)
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]
    assert all(0 <= value <= 1 for batch in runs[0] for unit in batch for value in unit)


def test_optuna_batch_before_any_tell_is_repeatable_and_spread():
    first, second = (OptunaMethod(("x", "y"), ROWS, 3) for _ in range(2))
    units = first.ask(8)
    assert units == second.ask(8)
    assert len({tuple(unit) for unit in units}) == 8


def test_ask_twice_without_tell_fails():
    method = make("random", ("x",), ROWS, 1)
    method.ask(2)
    with pytest.raises(MethodError):
        method.ask(2)
    with pytest.raises(MethodError):
        method.tell([])


def test_pymoo_hands_a_generation_over_two_batches():
    method = make("pymoo", ("x", "y"), ROWS, 1)
    first = method.ask(8)
    method.tell([(unit, {}, 1.0, MET) for unit in first])
    second = method.ask(8)
    assert len(first) == len(second) == 8 and method.generation is not None
    method.tell([(unit, {}, 1.0, MET) for unit in second])
    assert method.generation is None


@pytest.mark.parametrize("name, seed", [("simplex", 1), ("random", 1.5), ("random", True)])
def test_unknown_method_or_seed_fails(name, seed):
    with pytest.raises(MethodError):
        make(name, ("x",), ROWS, seed)


# ranking of the archive

@pytest.mark.parametrize("areas, first", [((10.0, 20.0), 0), ((20.0, 10.0), 1), ((10.0, 10.0), 0)])
def test_rank_feasible_by_area(areas, first):
    ranks = [rank(area, MET, order) for order, area in enumerate(areas)]
    assert ranks.index(min(ranks)) == first


@pytest.mark.parametrize("violations, first", [((0.1, 0.3), 0), ((0.3, 0.1), 1), ((0.2, 0.2), 0)])
def test_rank_infeasible_by_total_violation(violations, first):
    ranks = [rank(1.0, missed(value, -0.5, value), order) for order, value in enumerate(violations)]
    assert ranks.index(min(ranks)) == first


def test_rank_puts_any_feasible_point_first():
    assert rank(1e9, MET, 1) < rank(1.0, missed(1e-9, -1.0, -1.0), 0)


# the archive's stop

def fill(archive, units, outcomes):
    archive.tell([(unit, {"draw": archive.draws + slot}, 10.0 + slot, outcome)
                  for slot, (unit, outcome) in enumerate(zip(units, outcomes, strict=True))])


def test_archive_stops_at_exactly_its_stale_count():
    archive = ArchiveMethod(("x", "y"), ROWS, 1, size=3, stale=5)
    fill(archive, archive.ask(3), [MET] * 3)
    units = archive.ask(8)
    assert len(units) == 5
    fill(archive, units, [missed(1.0, 0, 0)] * 5)
    assert archive.stopped and archive.draws == 8
    assert archive.ask(8) == []


def test_archive_one_draw_short_of_its_stale_count_goes_on():
    archive = ArchiveMethod(("x", "y"), ROWS, 1, size=3, stale=5)
    fill(archive, archive.ask(3), [MET] * 3)
    fill(archive, archive.ask(4), [missed(1.0, 0, 0)] * 4)
    assert not archive.stopped
    assert len(archive.ask(8)) == 1


def test_archive_update_restarts_the_stale_count():
    archive = ArchiveMethod(("x", "y"), ROWS, 1, size=2, stale=3)
    fill(archive, archive.ask(2), [missed(0.5, 0, 0), missed(0.4, 0, 0)])
    fill(archive, archive.ask(2), [missed(0.9, 0, 0), missed(0.8, 0, 0)])
    assert archive.unchanged == 2
    fill(archive, archive.ask(1), [missed(0.1, 0, 0)])
    assert archive.unchanged == 0
    assert [entry[0][1] for entry in archive.archive] == [0.1, 0.4]


def test_archive_keeps_one_copy_of_a_vector():
    archive = ArchiveMethod(("x",), ROWS, 1, size=4, stale=10)
    units = archive.ask(2)
    archive.tell([(unit, {"x": 1}, 5.0, MET) for unit in units])
    assert len(archive.archive) == 1 and archive.unchanged == 1


def test_archive_refuses_a_zero_count():
    with pytest.raises(MethodError):
        ArchiveMethod(("x",), ROWS, 1, stale=0)
