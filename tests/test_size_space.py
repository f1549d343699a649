import math
import random
import tomllib
from pathlib import Path

import pytest

from kahtune import design
from kahtune.layout import vco_core
from kahtune.layout.floorplan import floorplan
from kahtune.size.space import DIMENSIONS, Space, SpaceError, least_inner

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = tomllib.loads((ROOT / "design/vco_core.toml").read_text())
# the area figures are of this fixed point, and the committed point's follow its floorplan
RF_CARD_POINT = tomllib.loads((ROOT / "tests/cases/design_rf_card_point.toml").read_text())


@pytest.fixture(scope="module")
def space():
    return Space()


def assert_in_the_space(space, point):
    vector = space.vector(point)
    assert space.snap(vector) == vector
    for dimension in DIMENSIONS:
        assert dimension.low <= vector[dimension.name] <= dimension.high, dimension.name
    table = space.table(vector)
    assert design.core(table) == design.core(point)
    return vector


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="kahtune:miss:search_space: the committed point lies outside the search space, which fixes "
                          "both pairs at 0.13 um (0.22 and 0.18 um committed), bounds the mirror ratio at 12 (24), "
                          "its unit width at 30 um (48), its unit length at 1 um (2) and the varactor's width at "
                          "320 um (344)")
def test_committed_point_is_a_vector_of_the_space(space):
    vector = assert_in_the_space(space, COMMITTED)
    assert space.area(vector) == pytest.approx(math.prod(floorplan(COMMITTED)), abs=1)


def test_rf_card_point_is_a_vector_of_the_space(space):
    vector = assert_in_the_space(space, RF_CARD_POINT)
    assert space.area(vector) == pytest.approx(99_385, abs=1)


def test_decode_is_repeatable_and_every_draw_is_a_legal_design(space):
    draws = random.Random(7)
    for _ in range(300):
        unit = [draws.random() for _ in space.names]
        vector = space.decode(unit)
        assert space.decode(unit) == vector
        design.core(space.table(vector))
        assert space.area(vector) > 0


def test_cube_corners_decode_to_the_bounds(space):
    low = space.decode([0.0] * len(space.names))
    high = space.decode([1.0] * len(space.names))
    assert low["mirror.ratio"] == 2 and high["mirror.ratio"] == 12
    assert low["filter.r_count"] == 0 and "filter" not in space.table(low)
    assert high["inductor.nr_r"] == 6 and high["inductor.d_um"] == 250.0


def test_fingers_drop_until_each_is_wide_enough_for_its_straps(space):
    vector = space.snap(space.vector(COMMITTED) | {"pair_n.w_um": 10.0, "pair_n.fingers": 48})
    assert vector["pair_n.fingers"] == 8
    assert vector["pair_n.w_um"] / vector["pair_n.fingers"] >= 1.2


def test_coil_diameter_rises_to_the_pcell_minimum_on_its_grid(space):
    assert least_inner(8.0, 2.1, 5) == 123.97
    coil = COMMITTED["inductor"]
    least = design.inductor_min_d(coil["w_um"], coil["s_um"], coil["nr_r"])
    vector = space.snap(space.vector(COMMITTED) | {"inductor.d_um": 20.0})
    assert vector["inductor.d_um"] == least_inner(coil["w_um"], coil["s_um"], coil["nr_r"])
    assert least <= vector["inductor.d_um"] < least + 0.01
    assert design.on_grid(vector["inductor.d_um"], design.COIL_GRID)
    design.core(space.table(vector))


# the committed point has no low-pass, so only the former RF-card point can lose one
def test_no_filter_when_the_segment_count_is_zero(space, point=RF_CARD_POINT):
    vector = space.vector(point) | {"filter.r_count": 0}
    assert "filter" not in space.table(vector)
    assert space.area(vector) < space.area(space.vector(point))
    assert space.vector(space.table(vector))["filter.r_count"] == 0


def test_area_without_the_filter(space):
    assert space.area(space.vector(RF_CARD_POINT) | {"filter.r_count": 0}) == pytest.approx(84_791, abs=1)


def test_key_follows_the_dimension_order(space):
    vector = space.vector(COMMITTED)
    assert space.key(vector) == tuple(vector[name] for name in space.names)


@pytest.mark.parametrize("unit", [[0.5] * (len(DIMENSIONS) - 1), [0.5] * (len(DIMENSIONS) - 1) + [1.5]])
def test_bad_point_fails(space, unit):
    with pytest.raises(SpaceError):
        space.decode(unit)


def test_table_missing_an_entry_fails(space):
    table = tomllib.loads((ROOT / "design/vco_core.toml").read_text())
    del table["varactor"]["l_um"]
    with pytest.raises(SpaceError, match=r"\[varactor\] l_um"):
        space.vector(table)


# the case of the second sizing review: a small coil under which the band sets the width
SMALL_COIL = {"inductor.w_um": 4.0, "inductor.s_um": 2.1, "inductor.d_um": 71.68, "inductor.nr_r": 5,
              "mirror.unit_w_um": 6.0, "filter.r_count": 0}


@pytest.mark.slow
def test_area_of_a_small_coil_vector_against_the_built_gds(space, tmp_path):
    vector = space.snap(space.vector(RF_CARD_POINT) | SMALL_COIL)
    assert vector["inductor.d_um"] == 71.68
    table = space.table(vector) | {"source": {"run": "tests/test_size_space.py"}}
    path = tmp_path / "design.toml"
    design.write(path, table)
    out = tmp_path / "vco_core.gds"
    assert vco_core.main(["--design", str(path), "--out", str(out)]) == 0

    import klayout.db as db
    layout = db.Layout()
    layout.read(str(out))
    box = layout.top_cell().dbbox()
    width, height = floorplan(table)
    assert box.width() == pytest.approx(width, rel=0.01) and box.height() == pytest.approx(height, rel=0.01)
    assert space.area(vector) == pytest.approx(box.width() * box.height(), rel=0.01)
    assert space.area(vector) == pytest.approx(38_347, rel=0.01)
