import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from kahtune.model import inductor

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "models" / "inductor2.lib"
RUNS = ROOT / "build" / "inductor"
PATCH = ROOT / "tests" / "faults" / "inductor_d_outer.patch"

F0 = 2.6e9
DEFAULT = (2e-6, 2.1e-6, 15.48e-6, 1)
with open(ROOT / "design" / "vco_core.toml", "rb") as handle:
    _design = tomllib.load(handle)["inductor"]
GEOMETRIES = {
    "default": DEFAULT,
    "design": (_design["w_um"] * 1e-6, _design["s_um"] * 1e-6, _design["d_um"] * 1e-6, int(_design["nr_r"])),
    "two_turns": (10e-6, 2.1e-6, 150e-6, 2),
}
THREE_TURNS = (8e-6, 2.1e-6, 200e-6, 3)
LESTIM = 33.303e-12


def spice_number(value):
    return f"{value:.6e}"


def run_ngspice(name, body, measures):
    """Run one deck in its own folder and return the printed scalars by name."""
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "deck.cir"
    deck.write_text(
        f"* {name}\n"
        f".include {os.path.relpath(LIBRARY, folder)}\n"
        f"{body}\n"
        ".control\n"
        "set num_threads=1\n"
        f"{measures}\n"
        ".endc\n"
        ".end\n"
    )
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^error|fatal", result.stdout + result.stderr, re.I | re.M):
        raise RuntimeError(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def instance(tag, geometry, extra=""):
    w, s, d, nr_r = geometry
    return (
        f"X{tag} p{tag} m{tag} 0 inductor2 w={spice_number(w)} s={spice_number(s)} d={spice_number(d)} nr_r={nr_r} {extra}\n"
        f"I{tag} m{tag} p{tag} dc 0 ac 1\n"
        f"Rdp{tag} p{tag} 0 1e15\n"
        f"Rdm{tag} m{tag} 0 1e15\n"
    )


def impedance_prints(tags, freq):
    lines = []
    for tag in tags:
        lines.append(f"let z{tag} = v(p{tag})-v(m{tag})")
        lines.append(f"let re{tag} = real(z{tag})")
        lines.append(f"let im{tag} = imag(z{tag})")
    lines.append("print " + " ".join(f"re{tag} im{tag}" for tag in tags))
    return f"ac lin 1 {freq:g} {freq:g}\n" + "\n".join(lines)


def measure(name, geometries, temp, freq=F0, extra=None, additions=""):
    tags = [str(k) for k in range(len(geometries))]
    body = f".temp {temp}\n" + "".join(instance(tag, g, (extra or {}).get(tag, "")) for tag, g in zip(tags, geometries))
    values = run_ngspice(name, body + additions, impedance_prints(tags, freq))
    try:
        return [complex(values[f"re{tag}"], values[f"im{tag}"]) for tag in tags]
    except KeyError as missing:
        raise RuntimeError(f"ngspice run {name} printed no {missing}") from None


def test_library_file_is_written_from_python():
    assert LIBRARY.read_text() == inductor.library_text()


@pytest.fixture(scope="module")
def ac_runs():
    geometries = list(GEOMETRIES.values())
    return {temp: measure(f"ac_{temp}c", geometries, temp) for temp in (0, 27, 85)}


@pytest.mark.slow
@pytest.mark.parametrize("temp", [0, 27, 85])
@pytest.mark.parametrize("index,name", list(enumerate(GEOMETRIES)))
def test_subcircuit_matches_python(ac_runs, temp, index, name):
    geometry = GEOMETRIES[name]
    z = ac_runs[temp][index]
    omega = 2 * np.pi * F0
    assert z.imag / omega == pytest.approx(inductor.effective_inductance(*geometry, F0, temp), rel=0.01)
    assert z.imag / z.real == pytest.approx(inductor.quality_factor(*geometry, F0, temp), rel=0.01)

    ratio = z.real / ac_runs[27][index].real
    expected = inductor.impedance(*geometry, F0, temp).real / inductor.impedance(*geometry, F0, 27).real
    assert ratio == pytest.approx(expected, rel=0.01)


@pytest.mark.slow
def test_series_resistance_follows_rparasitic():
    # at 1 MHz the shunt branches are open, so Re(Z) is the series R at its f0 value
    geometry = GEOMETRIES["design"]
    cold, room, hot = (measure(f"series_{temp}c", [geometry], temp, freq=1e6)[0].real for temp in (0, 27, 85))
    assert room == pytest.approx(inductor.series_resistance(*geometry, 27, F0), rel=0.01)
    assert cold / room == pytest.approx(0.905, rel=0.01)
    assert hot / room == pytest.approx(1.205, rel=0.01)


def explicit_branches(geometry, tag="0", resistor=True):
    capacitance = spice_number(inductor.end_capacitance(*geometry))
    resistance = spice_number(inductor.end_resistance(*geometry))
    lines = []
    for node in ("p", "m"):
        if resistor:
            lines.append(f"Cx{node}{tag} {node}{tag} x{node}{tag} {capacitance}")
            lines.append(f"Rx{node}{tag} x{node}{tag} 0 {resistance}")
        else:
            lines.append(f"Cx{node}{tag} {node}{tag} 0 {capacitance}")
    return "\n".join(lines) + "\n"


@pytest.mark.slow
@pytest.mark.parametrize("freq", [F0, 1.2e9])
@pytest.mark.parametrize("name", ["design", "two_turns"])
def test_shunt_zero_with_explicit_branches_matches_shunt_one(name, freq):
    geometry = GEOMETRIES[name]
    label = f"{name}_{freq / 1e9:g}g"
    reference = measure(f"shunt1_{label}", [geometry], 27, freq=freq)[0]
    extracted = measure(f"shunt0_{label}", [geometry], 27, freq=freq, extra={"0": "shunt=0"},
                        additions=explicit_branches(geometry))[0]
    omega = 2 * np.pi * freq
    assert extracted.imag / omega == pytest.approx(reference.imag / omega, rel=1e-3)
    assert extracted.imag / extracted.real == pytest.approx(reference.imag / reference.real, rel=1e-3)


@pytest.mark.slow
def test_capacitor_without_its_resistor_misses_shunt_one():
    geometry = GEOMETRIES["design"]
    reference = measure("shunt1_bare_c", [geometry], 27)[0]
    wrong = measure("shunt0_bare_c", [geometry], 27, extra={"0": "shunt=0"},
                    additions=explicit_branches(geometry, resistor=False))[0]
    assert abs(wrong.imag / reference.imag - 1) > 5e-3
    assert abs((wrong.imag / wrong.real) / (reference.imag / reference.real) - 1) > 5e-3


@pytest.mark.slow
def test_shunt_zero_is_the_series_branch():
    geometry = GEOMETRIES["design"]
    z = measure("shunt0_bare", [geometry], 27, extra={"0": "shunt=0"})[0]
    assert z.real == pytest.approx(inductor.series_resistance(*geometry, 27, F0), rel=1e-3)
    assert z.imag / (2 * np.pi * F0) == pytest.approx(inductor.inductance(*geometry), rel=1e-3)


def dc_current(name, extra, additions=""):
    w, s, d, nr_r = GEOMETRIES["design"]
    body = (
        f"X0 p0 m0 sub inductor2 w={spice_number(w)} s={spice_number(s)} d={spice_number(d)} nr_r={nr_r} {extra}\n"
        "Vp p0 0 dc 1\n"
        "Vsub sub 0 dc 0\n"
        f"{additions}"
    )
    values = run_ngspice(name, body, "op\nlet isub = abs(i(Vsub))\nprint isub")
    if "isub" not in values:
        raise RuntimeError(f"ngspice run {name} printed no isub")
    return values["isub"]


@pytest.mark.slow
def test_shunt_zero_has_no_dc_path_to_sub():
    assert dc_current("dc_shunt0", "shunt=0") < 1e-12


@pytest.mark.slow
def test_dc_run_resolves_a_picoampere():
    # 500 Gohm from p to sub draws 2 pA at 1 V, which the 1 pA bar above must see
    assert dc_current("dc_leak", "shunt=0", "Rleak p0 sub 5e11\n") > 1e-12


def test_closed_form_against_lestim_at_default_geometry():
    assert inductor.inductance(*DEFAULT) == pytest.approx(LESTIM, rel=0.10)


def test_end_branch_by_hand():
    # 8 tan(22.5 deg)(3 (200 + 8) + 3 * 2 * 10.11) = 2268.76 um of turns, Cox = 3.18 aF/um2 * 8 um * 2268.76 um / 2 = 28.86 fF
    # 256.44 um outer, disc radius 256.44 sqrt(2 (sqrt 2 - 1) / pi) = 131.69 um, Rsub = 2 * 0.5 ohm m / (4 * 131.69 um) = 1898.5 ohm
    assert inductor.end_capacitance(*THREE_TURNS) == pytest.approx(28.86e-15, rel=1e-3, abs=0)
    assert inductor.end_resistance(*THREE_TURNS) == pytest.approx(1898.5, rel=1e-3)


def test_resistance_ratios_at_temperature():
    geometry = GEOMETRIES["design"]
    room = inductor.series_resistance(*geometry, 27)
    assert inductor.series_resistance(*geometry, 0) / room == pytest.approx(0.9047, rel=1e-4)
    assert inductor.series_resistance(*geometry, 85) / room == pytest.approx(1.2047, rel=1e-4)


def test_drawn_geometry_by_hand():
    # 200 + 2 * 2 * (8 + 2.1 + 0.01) + 2 * 8 = 256.44 um, keep-out 30.01 um beyond it on each side
    assert inductor.outer_dimension(*THREE_TURNS) == pytest.approx(256.44e-6, abs=1e-9)
    width, height = inductor.bounding_box(*THREE_TURNS)
    assert width == pytest.approx(316.46e-6, abs=1e-9)
    assert height == pytest.approx(317.46e-6, abs=1e-9)


@pytest.mark.parametrize("d,expected", [(10e-6, 14.76e-6), (14.74e-6, 14.76e-6), (14.78e-6, 14.78e-6), (40e-6, 40e-6)])
def test_inner_dimension_clamps_at_pcell_minimum(d, expected):
    assert inductor.drawn(2e-6, 2.1e-6, d, 1)[2] == pytest.approx(expected, abs=1e-12)


def test_accepts_arrays():
    w = np.array([2e-6, 8e-6, 10e-6])
    s = np.array([2.1e-6, 2.1e-6, 2.1e-6])
    d = np.array([15.48e-6, 200e-6, 150e-6])
    nr_r = np.array([1, 3, 2])
    together = inductor.quality_factor(w, s, d, nr_r, F0, np.array([0.0, 27.0, 85.0]))
    apart = [inductor.quality_factor(*g, F0, t) for g, t in zip(zip(w, s, d, nr_r), (0.0, 27.0, 85.0))]
    assert together == pytest.approx(apart, rel=1e-12)


@pytest.mark.parametrize("geometry", [
    (-2e-6, 2.1e-6, 15.48e-6, 1),
    (2e-6, 0.0, 15.48e-6, 1),
    (2e-6, 2.1e-6, float("nan"), 1),
    (2e-6, 2.1e-6, 15.48e-6, 0),
    (2e-6, 2.1e-6, 15.48e-6, 1.5),
    ("2u", 2.1e-6, 15.48e-6, 1),
])
def test_garbled_geometry_raises(geometry):
    with pytest.raises(ValueError):
        inductor.inductance(*geometry)
    with pytest.raises(ValueError):
        inductor.end_capacitance(*geometry)
    with pytest.raises(ValueError):
        inductor.end_resistance(*geometry)


def test_bad_frequency_raises():
    with pytest.raises(ValueError):
        inductor.series_resistance(*DEFAULT, 27, 0.0)


def patched_copy(folder, patch=PATCH):
    shutil.copytree(ROOT / "kahtune", folder / "kahtune", ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("tests/test_inductor.py", "design/vco_core.toml"):
        (folder / name).parent.mkdir(exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    if patch is not None:
        result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"patch failed: {result.stdout}{result.stderr}")
    return folder


def run_copy(folder, test):
    environment = dict(os.environ, PYTHONPATH=str(folder))
    return subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--rootdir", str(folder), f"tests/test_inductor.py::{test}"],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=300,
    )


@pytest.mark.slow
def test_d_outer_patch_fails_lestim(tmp_path):
    copy = patched_copy(tmp_path / "broken")
    where = subprocess.run([sys.executable, "-c", "import kahtune.model.inductor as m; print(m.__file__)"],
                           cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)), capture_output=True, text=True)
    assert where.stdout.strip().startswith(str(copy)), where.stdout + where.stderr

    clean = run_copy(patched_copy(tmp_path / "clean", patch=None), "test_closed_form_against_lestim_at_default_geometry")
    assert clean.returncode == 0, clean.stdout
    broken = run_copy(copy, "test_closed_form_against_lestim_at_default_geometry")
    assert broken.returncode == 1 and "1 failed" in broken.stdout, broken.stdout
