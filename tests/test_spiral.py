import os
import pathlib
import subprocess
import sys
import tomllib

import numpy as np
import pytest
from scipy import integrate

from kahtune.model import inductor, spiral

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "inductor"
PATCH = ROOT / "tests" / "faults" / "inductor_d_outer.patch"

with open(ROOT / "design" / "vco_core.toml", "rb") as handle:
    _design = tomllib.load(handle)["inductor"]
DESIGN = (_design["w_um"] * 1e-6, _design["s_um"] * 1e-6, _design["d_um"] * 1e-6, int(_design["nr_r"]))
OTHERS = {
    "two_turns": (10e-6, 2.1e-6, 150e-6, 2),
    "four_turns": (6e-6, 3e-6, 120e-6, 4),
}


def built(name, geometry):
    RUNS.mkdir(parents=True, exist_ok=True)
    path = RUNS / f"spiral_{name}.gds"
    spiral.build(path, *geometry)
    return path


@pytest.fixture(scope="module")
def design_gds():
    return built("design", DESIGN)


def layer_box(path, layer):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    box = db.Region(layout.top_cell().begin_shapes_rec(index)).bbox()
    return box.width() * layout.dbu * 1e-6, box.height() * layout.dbu * 1e-6


@pytest.mark.slow
def test_partial_sum_matches_closed_form_at_design(design_gds):
    assert spiral.gds_inductance(design_gds) == pytest.approx(inductor.inductance(*DESIGN), rel=0.10)


@pytest.mark.slow
@pytest.mark.parametrize("name", list(OTHERS))
def test_partial_sum_matches_closed_form_elsewhere(name):
    geometry = OTHERS[name]
    assert spiral.gds_inductance(built(name, geometry)) == pytest.approx(inductor.inductance(*geometry), rel=0.10)


@pytest.mark.slow
def test_outer_dimension_and_box_match_gds(design_gds):
    assert layer_box(design_gds, spiral.TOP_METAL2)[0] == pytest.approx(inductor.outer_dimension(*DESIGN), abs=2e-9)
    width, height = layer_box(design_gds, (27, 0))
    assert (width, height + 1e-6) == pytest.approx(inductor.bounding_box(*DESIGN), rel=0.01)


@pytest.mark.slow
@pytest.mark.parametrize("d", [10e-6, 14.78e-6])
def test_pcell_inner_dimension_minimum(d):
    path = built(f"minimum_{d * 1e8:.0f}", (2e-6, 2.1e-6, d, 1))
    assert layer_box(path, spiral.TOP_METAL2)[0] == pytest.approx(inductor.outer_dimension(2e-6, 2.1e-6, d, 1), abs=2e-9)


@pytest.mark.slow
def test_centre_line_runs_pin_to_pin(design_gds):
    points, widths, thicknesses = spiral.centre_line(design_gds)
    assert len(widths) == len(thicknesses) == len(points) - 1
    assert np.allclose(widths, DESIGN[0])
    assert points[0][1] == pytest.approx(-1e-6) and points[-1][1] == pytest.approx(-1e-6)
    assert points[0][0] == pytest.approx(-points[-1][0])


@pytest.mark.slow
def test_d_outer_patch_fails_against_partial_sum(design_gds, tmp_path):
    copy = tmp_path / "copy"
    (copy / "kahtune" / "model").mkdir(parents=True)
    (copy / "kahtune" / "model" / "inductor.py").write_text((ROOT / "kahtune" / "model" / "inductor.py").read_text())
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    program = "import sys; sys.path.insert(0, 'kahtune/model'); import inductor; print(repr(float(inductor.inductance(*%r))))" % (DESIGN,)
    patched = subprocess.run([sys.executable, "-c", program], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stderr
    assert abs(float(patched.stdout) / spiral.gds_inductance(design_gds) - 1) > 0.10


def test_aligned_filaments_match_grover():
    length, distance = 100e-6, 10e-6
    a = np.array([0.0, 0.0]), np.array([length, 0.0])
    b = np.array([0.0, distance]), np.array([length, distance])
    ratio = length / distance
    grover = 2e-7 * length * (np.log(ratio + np.sqrt(1 + ratio**2)) - np.sqrt(1 + 1 / ratio**2) + 1 / ratio)
    assert spiral.mutual_inductance(*a, *b) == pytest.approx(grover, rel=1e-9)
    assert spiral.mutual_inductance(*a, *b[::-1]) == pytest.approx(-grover, rel=1e-9)


@pytest.mark.parametrize("other", [((30.0, 20.0), (80.0, 70.0)), ((100.0, 0.0), (170.0, 70.0)), ((-30.0, -40.0), (-100.0, -110.0))])
def test_inclined_filaments_match_quadrature(other):
    start_a, end_a = np.array([0.0, 0.0]), np.array([100e-6, 0.0])
    start_b, end_b = (np.array(point) * 1e-6 for point in other)
    u, v = end_a - start_a, end_b - start_b

    def integrand(t, s):
        return 1 / np.hypot(*(start_a + u * s - start_b - v * t))

    value, _ = integrate.dblquad(integrand, 0, 1, 0, 1, epsabs=1e-14, epsrel=1e-10)
    expected = 1e-7 * value * np.dot(u, v)
    assert spiral.mutual_inductance(start_a, end_a, start_b, end_b) == pytest.approx(expected, rel=1e-6)


def test_perpendicular_filaments_do_not_couple():
    assert spiral.mutual_inductance(np.array([0.0, 0.0]), np.array([1e-4, 0.0]), np.array([2e-5, 1e-5]), np.array([2e-5, 5e-5])) == 0.0


def test_missing_gds_raises(tmp_path):
    with pytest.raises(Exception):
        spiral.centre_line(tmp_path / "absent.gds")


def test_gds_without_conductor_raises(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(ValueError):
        spiral.centre_line(path)


@pytest.mark.slow
def test_broken_spiral_raises(design_gds, tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(design_gds))
    layout.flatten(layout.top_cell().cell_index(), -1, True)
    shapes = layout.top_cell().shapes(layout.find_layer(*spiral.TOP_METAL1))
    crossing = [shape for shape in shapes.each() if shape.bbox().bottom > 100000][0]
    shapes.erase(crossing)
    path = tmp_path / "broken.gds"
    layout.write(str(path))
    with pytest.raises(ValueError):
        spiral.centre_line(path)


@pytest.mark.slow
def test_pcell_library_keeps_out_of_the_shared_temporary_folder(tmp_path):
    # The kit writes its preprocessed modules under fixed names in the temporary folder; a folder already
    # standing at one of those names there stops a load that uses the shared folder.
    shared = tmp_path / "shared"
    (shared / "bondpad_code_pre.py").mkdir(parents=True)
    environment = dict(os.environ, TMPDIR=str(shared))
    result = subprocess.run([sys.executable, "-c", "from kahtune.model import spiral; spiral.load_pcell_library()"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert sorted(path.name for path in shared.iterdir()) == ["bondpad_code_pre.py"]


def test_missing_kit_folder_raises(tmp_path):
    environment = dict(os.environ, KLAYOUT_PATH=str(tmp_path / "nokit"), PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, "-c", "from kahtune.model import spiral; spiral.load_pcell_library()"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "klayout folder found" in result.stderr
