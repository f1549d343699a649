import os
import re
import tomllib
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kahtune.netlist import DesignError, inductor_min_d, main, render

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design/vco_core.toml"
COMMITTED = ROOT / "cells/vco_core.spice"

IDEAL = re.compile(r"^[RCLVIBEFGH]", re.IGNORECASE)


def cards(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def instances(text):
    found = {}
    for line in cards(text):
        if line.startswith("X"):
            name, *rest = line.split()
            found[name] = rest
    return found


def variant(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "vco_core.toml"
    path.write_text(text.replace(old, new))
    return path


def test_first_line_names_generator():
    first = render(DESIGN).splitlines()[0]
    assert first.startswith("*") and "python -m kahtune.netlist" in first


def test_ports_in_order():
    subckt = [line for line in cards(render(DESIGN)) if line.startswith(".subckt")]
    assert subckt == [".subckt vco_core outp outn vtune ibias vdd vss"]


def test_devices_and_connections():
    devices = instances(render(DESIGN))
    assert sorted(devices) == ["XL1", "XM1", "XM2", "XM3", "XM4", "XM5", "XM6", "XMV1", "XMV2"]
    assert devices["XM1"][:5] == ["outp", "outn", "tail", "vss", "sg13_lv_nmos"]
    assert devices["XM2"][:5] == ["outn", "outp", "tail", "vss", "sg13_lv_nmos"]
    assert devices["XM3"][:5] == ["outp", "outn", "vdd", "vdd", "sg13_lv_pmos"]
    assert devices["XM4"][:5] == ["outn", "outp", "vdd", "vdd", "sg13_lv_pmos"]
    assert devices["XM5"][:5] == ["tail", "ibias", "vss", "vss", "sg13_lv_nmos"]
    assert devices["XM6"][:5] == ["ibias", "ibias", "vss", "vss", "sg13_lv_nmos"]
    assert devices["XMV1"][:5] == ["outp", "vtune", "outp", "vdd", "sg13_lv_pmos"]
    assert devices["XMV2"][:5] == ["outn", "vtune", "outn", "vdd", "sg13_lv_pmos"]
    assert devices["XL1"][:4] == ["outp", "outn", "vss", "inductor2"]


def test_sizes_follow_design():
    design = tomllib.loads(DESIGN.read_text())
    pair_n, pair_p, mirror = design["pair_n"], design["pair_p"], design["mirror"]
    varactor, inductor = design["varactor"], design["inductor"]
    devices = instances(render(DESIGN))
    assert devices["XM1"][5:] == [f"w={pair_n['w_um']:g}u", f"l={pair_n['l_um']:g}u", f"ng={pair_n['fingers']}"]
    assert devices["XM3"][5:] == [f"w={pair_p['w_um']:g}u", f"l={pair_p['l_um']:g}u", f"ng={pair_p['fingers']}"]
    assert devices["XM5"][5:] == [f"w={mirror['unit_w_um'] * mirror['ratio']:g}u", f"l={mirror['unit_l_um']:g}u", f"ng={mirror['ratio']}"]
    assert devices["XM6"][5:] == [f"w={mirror['unit_w_um']:g}u", f"l={mirror['unit_l_um']:g}u", "ng=1"]
    assert devices["XMV1"][5:] == [f"w={varactor['w_um']:g}u", f"l={varactor['l_um']:g}u", f"ng={varactor['fingers']}"]
    assert devices["XL1"][4:] == [f"w={inductor['w_um']:g}u", f"s={inductor['s_um']:g}u", f"d={inductor['d_um']:g}u", f"nr_r={inductor['nr_r']}"]


def test_no_ideal_element_and_no_multiplier():
    body = cards(render(DESIGN))
    assert not [line for line in body if IDEAL.match(line)]
    assert not [line for line in body if re.search(r"\bm\s*=", line)]


def test_varactor_gate_on_tank(tmp_path):
    path = variant(tmp_path, 'gate_on = "vtune"', 'gate_on = "tank"')
    devices = instances(render(path))
    assert devices["XMV1"][:4] == ["vtune", "outp", "vtune", "vdd"]
    assert devices["XMV2"][:4] == ["vtune", "outn", "vtune", "vdd"]


def test_unknown_gate_choice_fails(tmp_path):
    path = variant(tmp_path, 'gate_on = "vtune"', 'gate_on = "bulk"')
    with pytest.raises(DesignError):
        render(path)


def test_missing_key_fails(tmp_path):
    path = variant(tmp_path, "nr_r = 5", "")
    with pytest.raises(DesignError):
        render(path)


def test_finger_under_minimum_fails(tmp_path):
    path = variant(tmp_path, "fingers = 12", "fingers = 401")
    with pytest.raises(DesignError):
        render(path)


def test_zero_mirror_ratio_fails(tmp_path):
    path = variant(tmp_path, "ratio = 8", "ratio = 0")
    with pytest.raises(DesignError):
        render(path)


def test_inductor_minimum_matches_pcell_default():
    # the PCell's own default geometry for two turns of 2 um at 2.1 um spacing
    assert inductor_min_d(2, 2.1, 2) == pytest.approx(25.84, abs=0.006)


@pytest.mark.parametrize("turns", [1, 2, 5])
def test_inductor_d_just_under_minimum_fails(tmp_path, turns):
    least = inductor_min_d(8, 2.1, turns)
    path = variant(tmp_path, "nr_r = 5", f"nr_r = {turns}")
    path.write_text(re.sub(r"(?m)^d_um = .*$", f"d_um = {least - 0.01:.3f}", path.read_text(), count=1))
    with pytest.raises(DesignError):
        render(path)


@pytest.mark.parametrize("turns", [1, 2, 5])
def test_inductor_d_at_minimum_passes(tmp_path, turns):
    least = inductor_min_d(8, 2.1, turns)
    path = variant(tmp_path, "nr_r = 5", f"nr_r = {turns}")
    path.write_text(re.sub(r"(?m)^d_um = .*$", f"d_um = {least}", path.read_text(), count=1))
    assert f"d_um = {least}" in path.read_text()
    assert f"nr_r={turns}" in render(path)


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "vco_core.toml"
    path.write_text("[pair_n\nw_um = 60\n")
    assert main(["--design", str(path), "--out", str(tmp_path / "out")]) == 1


def test_missing_design_fails(tmp_path):
    assert main(["--design", str(tmp_path / "none.toml"), "--out", str(tmp_path / "out")]) == 1


def test_module_writes_netlist(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "cells"
    result = subprocess.run(
        [sys.executable, "-m", "kahtune.netlist", "--out", str(out)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert (out / "vco_core.spice").read_text() == render(Path("design/vco_core.toml"))


def test_committed_cell_is_current(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert COMMITTED.read_text() == render(Path("design/vco_core.toml"))


@pytest.mark.slow
def test_cell_reads_in_ngspice_with_kit_models(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    deck = tmp_path / "op.sp"
    deck.write_text(
        "\n".join(
            [
                "vco_core operating point",
                ".control",
                f"pre_osdi {kit}/osdi/psp103.osdi",
                ".endc",
                f".lib {kit}/models/cornerMOSlv.lib mos_tt",
                f".include {ROOT}/models/inductor2.lib",
                f".include {COMMITTED}",
                "Vdd vdd 0 1.2",
                "Vtune vtune 0 0.6",
                "Ibias vdd ibias 100u",
                "Xdut outp outn vtune ibias vdd 0 vco_core",
                ".control",
                "set num_threads=1",
                "op",
                "print v(outp) v(xdut.tail)",
                ".endc",
                ".end",
            ]
        )
        + "\n"
    )
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    text = result.stdout + result.stderr
    assert "Error" not in text, text
    common = float(re.search(r"^v\(outp\) = (\S+)", text, re.M).group(1))
    assert 0.3 < common < 0.9


def test_text_where_number_expected_fails(tmp_path):
    path = variant(tmp_path, "ratio = 8", 'ratio = "eight"')
    with pytest.raises(DesignError):
        render(path)
