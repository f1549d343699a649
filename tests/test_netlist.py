import math
import os
import re
import tomllib
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kahtune.design import (COIL_GRID, MIN_FINGER, DesignError, Filter, filter_capacitance, filter_resistance,
                            filter_table, inductor_min_d, load)
from kahtune.netlist import CardError, check_cards, diffusion, main, osc, render

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design/vco_core.toml"
COMMITTED = ROOT / "cells/vco_core.spice"
CASES = ROOT / "tests" / "cases"
FIRST_POINT = CASES / "design_first_point.toml"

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


def keyed(tmp_path, table, key, value):
    """The committed design with one entry of one table set to the TOML text value, or dropped for None."""
    text = DESIGN.read_text()
    section = re.search(rf"(?ms)^\[{table}\]\n.*?(?=^\[|\Z)", text)
    entry = re.compile(rf"(?m)^{key} = .*\n")
    assert section and entry.search(section.group()), f"[{table}] {key}"
    body = entry.sub("" if value is None else f"{key} = {value}\n", section.group(), count=1)
    path = tmp_path / "vco_core.toml"
    path.write_text(text[:section.start()] + body + text[section.end():])
    return path


def committed(table, key):
    return tomllib.loads(DESIGN.read_text())[table][key]


def test_first_line_names_generator():
    first = render(DESIGN).splitlines()[0]
    assert first.startswith("*") and "python -m kahtune.netlist" in first


def test_ports_in_order():
    subckt = [line for line in cards(render(DESIGN)) if line.startswith(".subckt")]
    assert subckt == [".subckt vco_core outp outn vtune ibias vdd vss"]


@pytest.mark.parametrize("path", [DESIGN, CASES / "design_rf_card_point.toml"], ids=["committed", "rf_card_point"])
def test_devices_and_connections(path):
    design = tomllib.loads(path.read_text()).get("filter", {"r_count": 0, "c_count": 0})
    devices = instances(render(path))
    low_pass = [f"XRF{index}" for index in range(1, design["r_count"] + 1)]
    low_pass += [f"XCF{index}" for index in range(1, design["c_count"] + 1)]
    assert sorted(devices) == sorted(["XL1", "XM1", "XM2", "XM3", "XM4", "XM5", "XM6", "XMV1", "XMV2"] + low_pass)
    assert devices["XM1"][:5] == ["outp", "outn", "tail", "vss", "sg13_lv_nmos"]
    assert devices["XM2"][:5] == ["outn", "outp", "tail", "vss", "sg13_lv_nmos"]
    assert devices["XM3"][:5] == ["outp", "outn", "vdd", "vdd", "sg13_lv_pmos"]
    assert devices["XM4"][:5] == ["outn", "outp", "vdd", "vdd", "sg13_lv_pmos"]
    assert devices["XM5"][:5] == ["tail", "tail_gate" if low_pass else "ibias", "vss", "vss", "sg13_lv_nmos"]
    assert devices["XM6"][:5] == ["ibias", "ibias", "vss", "vss", "sg13_lv_nmos"]
    assert devices["XMV1"][:5] == ["outp", "vtune", "outp", "vdd", "sg13_lv_pmos"]
    assert devices["XMV2"][:5] == ["outn", "vtune", "outn", "vdd", "sg13_lv_pmos"]
    assert devices["XL1"][:4] == ["outp", "outn", "vss", "inductor2"]


def test_sizes_follow_design():
    design = tomllib.loads(DESIGN.read_text())
    pair_n, pair_p, mirror = design["pair_n"], design["pair_p"], design["mirror"]
    varactor, inductor = design["varactor"], design["inductor"]
    devices = instances(render(DESIGN))
    for name, table in (("XM1", pair_n), ("XM3", pair_p), ("XMV1", varactor)):
        assert devices[name][5:9] == [f"w={table['w_um'] / table['fingers']:g}u", f"l={table['l_um']:g}u", "ng=1",
                                      f"m={table['fingers']}"]
    assert devices["XM5"][5:] == [f"w={mirror['unit_w_um'] * mirror['ratio']:g}u", f"l={mirror['unit_l_um']:g}u", f"ng={mirror['ratio']}"]
    assert devices["XM6"][5:] == [f"w={mirror['unit_w_um']:g}u", f"l={mirror['unit_l_um']:g}u", "ng=1"]
    assert devices["XL1"][4:] == [f"w={inductor['w_um']:g}u", f"s={inductor['s_um']:g}u", f"d={inductor['d_um']:g}u", f"nr_r={inductor['nr_r']}"]


def test_no_ideal_element_and_no_multiplier_on_an_own_subcircuit():
    body = cards(render(DESIGN))
    assert not [line for line in body if IDEAL.match(line)]
    # the kit's MOS subcircuits hand m to the model's mult, the project's inductor2 would drop it
    kit = [line for line in body if line.split()[5:6] in (["sg13_lv_nmos"], ["sg13_lv_pmos"])]
    assert not [line for line in body if line not in kit and re.search(r"\bm\s*=", line)]


# the RF card

def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def area(text):
    return float(text[:-1])


def test_tank_devices_are_rf_fingers_and_the_mirror_is_not():
    devices = instances(render(DESIGN))
    for name in ("XM1", "XM2", "XM3", "XM4", "XMV1", "XMV2"):
        found = parameters(devices[name])
        assert found["rfmode"] == "1" and found["ng"] == "1", name
        assert "pre_layout" not in found
    for name in ("XM5", "XM6"):
        assert "rfmode" not in parameters(devices[name])


def test_finger_shares_add_up_to_the_drawn_device():
    # the layout draws each pair device of the first point as two halves of six 5 um fingers, for which Magic
    # reports 14.4 pF of source area on the tail and 11.4 on the drain (85.76 and 64.56 um of perimeter)
    found = parameters(instances(render(FIRST_POINT))["XM1"])
    count = int(found["m"])
    assert count == 12
    assert area(found["as"]) * count == pytest.approx(14.4, rel=1e-5)
    assert area(found["ad"]) * count == pytest.approx(11.4, rel=1e-5)
    assert area(found["ps"]) * count == pytest.approx(85.76, rel=1e-5)
    assert area(found["pd"]) * count == pytest.approx(64.56, rel=1e-5)


@pytest.mark.parametrize("fingers", [1, 2, 3, 6])
def test_kit_diffusion_of_one_device(fingers):
    # strips of 0.34 um at the ends and 0.38 um between fingers, the kit model's default
    width = 2.0
    outer = 2 if fingers % 2 == 0 else 1
    source_strips = fingers // 2 + 1 if fingers % 2 == 0 else (fingers + 1) // 2
    drain_strips = fingers + 1 - source_strips
    found = diffusion(width, fingers)
    if fingers % 2 == 0:
        assert found[0] == pytest.approx(width * (outer * 0.34 + (source_strips - outer) * 0.38))
        assert found[1] == pytest.approx(width * drain_strips * 0.38)
    else:
        assert found[0] == found[1] == pytest.approx(width * (0.34 + (fingers - 1) / 2 * 0.38))


def test_check_cards_takes_the_committed_schematic():
    check_cards(render(DESIGN), load(DESIGN))
    check_cards(render(FIRST_POINT), load(FIRST_POINT))


CARD_FAULTS = [
    ("XM5 tail tail_gate vss vss sg13_lv_nmos w=192u l=0.5u ng=8", "XM5 tail tail_gate vss vss sg13_lv_nmos w=192u l=0.5u ng=8 rfmode=1",
     "off the tank but on the RF card"),
    (" m=12 ", " m=11 ", "repeats its finger 11 times where the layout draws 12"),
    ("rfmode=1", "rfmode=0", "not one finger on the RF card"),
    (" ng=1 m=32", " ng=32 m=1", "not one finger on the RF card"),
    ("XMV2 outn vtune outn vdd sg13_lv_pmos w=5.125u", "XMV2 outn vtune outn vdd sg13_lv_pmos w=5.13u",
     "where the varactor has sg13_lv_pmos fingers of 5.125"),
]


@pytest.mark.parametrize("old, new, message", CARD_FAULTS)
def test_check_cards_fails_on_a_wrong_card_or_count(old, new, message):
    text = render(FIRST_POINT)
    assert old in text
    with pytest.raises(CardError, match=re.escape(message)):
        check_cards(text.replace(old, new, 1), load(FIRST_POINT))


def test_check_cards_fails_on_a_missing_varactor():
    text = "\n".join(line for line in render(FIRST_POINT).splitlines() if not line.startswith("XMV2"))
    with pytest.raises(CardError, match="1 devices of the varactor"):
        check_cards(text, load(FIRST_POINT))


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
    path = keyed(tmp_path, "inductor", "nr_r", None)
    with pytest.raises(DesignError, match=re.escape("[inductor] lacks nr_r")):
        render(path)


def test_finger_under_minimum_fails(tmp_path):
    # the least even count whose finger falls under the kit minimum
    fingers = 2 * (math.floor(committed("pair_n", "w_um") / MIN_FINGER / 2) + 1)
    path = keyed(tmp_path, "pair_n", "fingers", fingers)
    with pytest.raises(DesignError, match="under the kit minimum"):
        render(path)


def test_zero_mirror_ratio_fails(tmp_path):
    path = keyed(tmp_path, "mirror", "ratio", 0)
    with pytest.raises(DesignError, match="ratio must be positive"):
        render(path)


def test_inductor_minimum_matches_pcell_default():
    # the PCell's own default geometry for two turns of 2 um at 2.1 um spacing
    assert inductor_min_d(2, 2.1, 2) == pytest.approx(25.84, abs=0.006)


def least_on_grid(turns):
    """The committed coil's least d on the coil's 0.01 um grid, at or above the PCell's least inner dimension."""
    least = inductor_min_d(committed("inductor", "w_um"), committed("inductor", "s_um"), turns)
    return round(math.ceil(least / COIL_GRID - 1e-9) * COIL_GRID, 2)


def coil_variant(tmp_path, turns, diameter):
    path = keyed(tmp_path, "inductor", "nr_r", turns)
    path.write_text(re.sub(r"(?m)^d_um = .*$", f"d_um = {diameter}", path.read_text(), count=1))
    assert f"d_um = {diameter}\n" in path.read_text()
    return path


@pytest.mark.parametrize("turns", [1, 2, 5])
def test_inductor_d_just_under_minimum_fails(tmp_path, turns):
    # one grid step under, so that the grid check cannot be what refuses it
    path = coil_variant(tmp_path, turns, round(least_on_grid(turns) - COIL_GRID, 2))
    with pytest.raises(DesignError, match="least inner diameter"):
        render(path)


@pytest.mark.parametrize("turns", [1, 2, 5])
def test_inductor_d_at_minimum_passes(tmp_path, turns):
    path = coil_variant(tmp_path, turns, least_on_grid(turns))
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
    deck = (tmp_path / "benches" / "vco" / "osc.sp").read_text()
    assert deck == osc.render(render(Path("design/vco_core.toml")), "design/vco_core.toml")
    assert "generated by python -m kahtune.netlist" in deck.splitlines()[0]


def test_committed_cell_is_current(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert COMMITTED.read_text() == render(Path("design/vco_core.toml"))


def operating_point(tmp_path, netlist=COMMITTED, gate="xdut.tail_gate"):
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
                f"pre_osdi {kit}/osdi/psp103_nqs.osdi",
                f"pre_osdi {kit}/osdi/r3_cmc.osdi",
                ".endc",
                f".lib {kit}/models/cornerMOSlv.lib mos_tt",
                f".lib {kit}/models/cornerRES.lib res_typ",
                f".lib {kit}/models/cornerCAP.lib cap_typ",
                f".include {ROOT}/models/inductor2.lib",
                f".include {netlist}",
                "Vdd vdd 0 1.2",
                "Vtune vtune 0 0.6",
                "Ibias vdd ibias 100u",
                "Xdut outp outn vtune ibias vdd 0 vco_core",
                ".control",
                "set num_threads=1",
                "op",
                "print v(outp) v(xdut.tail)",
                f"print v(ibias) v({gate})",
                ".endc",
                ".end",
            ]
        )
        + "\n"
    )
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    text = result.stdout + result.stderr
    assert "Error" not in text, text
    return {name: float(re.search(rf"^v\({re.escape(name)}\) = (\S+)", text, re.M).group(1))
            for name in ("outp", "xdut.tail", "ibias", gate)}


@pytest.mark.slow
def test_cell_reads_in_ngspice_with_kit_models(tmp_path):
    assert 0.3 < operating_point(tmp_path, gate="ibias")["outp"] < 0.9


# the low-pass carries no DC, so the tail's gate sits at the diode's; the committed point has no low-pass, so
# the former RF-card point's carries the check
@pytest.mark.slow
def test_tail_gate_sits_at_the_diode_gate(tmp_path):
    netlist = tmp_path / "rf_card_point.spice"
    netlist.write_text(render(CASES / "design_rf_card_point.toml"))
    found = operating_point(tmp_path, netlist)
    assert found["xdut.tail_gate"] == pytest.approx(found["ibias"], abs=1e-3)


# tail-gate low-pass

def test_design_without_filter_gives_the_old_netlist(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert render(Path("tests/cases/filter_none.toml")) == (CASES / "filter_none.spice").read_text()


def test_filter_gives_the_chain_and_the_capacitors():
    text = render(CASES / "filter_chain.toml")
    body = cards(text)
    start = body.index("XM6 ibias ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=1")
    assert body[start - 1] == "XM5 tail tail_gate vss vss sg13_lv_nmos w=192u l=0.5u ng=8"
    assert body[start + 1:start + 6] == [
        "XRF1 ibias rf1 vss rhigh w=0.5u l=40u b=0",
        "XRF2 rf1 rf2 vss rhigh w=0.5u l=40u b=0",
        "XRF3 rf2 tail_gate vss rhigh w=0.5u l=40u b=0",
        "XCF1 tail_gate vss cap_cmim w=20u l=15u",
        "XCF2 tail_gate vss cap_cmim w=20u l=15u",
    ]
    assert "* tail-gate low-pass" in text.splitlines()
    assert not [line for line in body if line.startswith(("XRF", "XCF")) and re.search(r"\bm\s*=", line)]


def test_one_resistor_runs_from_ibias_to_tail_gate(tmp_path):
    path = tmp_path / "vco_core.toml"
    path.write_text((CASES / "filter_chain.toml").read_text().replace("r_count = 3", "r_count = 1"))
    assert [line for line in cards(render(path)) if line.startswith("XRF")] == [
        "XRF1 ibias tail_gate vss rhigh w=0.5u l=40u b=0"]


def test_hand_values_of_the_example_chain():
    # nine rhigh of 0.5 x 300 um: 1360 ohm/sq over 0.42 um, and 160 ohm for each head
    table = Filter("rhigh", r_w=0.5, r_l=300.0, r_count=9, c_w=50.0, c_l=40.0, c_count=2)
    assert filter_resistance(table) == pytest.approx(9 * (1360 * 300 / 0.42 + 320), rel=1e-12)
    assert filter_capacitance(table) == pytest.approx(2 * (1.5 * 2000 + 0.04 * 180) * 1e-15, rel=1e-12, abs=0)


def test_rf_card_point_filter_values():
    table = filter_table(tomllib.loads((CASES / "design_rf_card_point.toml").read_text()))
    assert 5.9e6 <= filter_resistance(table) <= 6.1e6
    assert 7.4e-12 <= filter_capacitance(table) <= 7.6e-12


BAD_FILTERS = [
    ('resistor = "rhigh"', 'resistor = "rsil"', "resistor must be one of"),
    ('resistor = "rhigh"', "resistor = 3", "resistor must be one of"),
    ('resistor = "rhigh"', "", "lacks resistor"),
    ("r_w_um = 0.5", "r_w_um = 0.49", "r_w_um of 0.49 um is under the rhigh minimum of 0.5 um"),
    ("r_l_um = 40.0", "r_l_um = 0.95", "r_l_um of 0.95 um is under the rhigh minimum of 0.96 um"),
    ("r_l_um = 40.0", "", "lacks r_l_um"),
    ("r_count = 3", "r_count = 0", "r_count must be positive"),
    ("r_count = 3", "r_count = 2.5", "r_count must be a whole number"),
    ("r_count = 3", 'r_count = "three"', "r_count must be a number"),
    ("r_count = 3", "r_count = true", "r_count must be a number"),
    ("c_w_um = 20.0", "c_w_um = 1.13", "c_w_um of 1.13 um is under the cap_cmim minimum of 1.14 um"),
    ("c_l_um = 15.0", "c_l_um = 1.13", "c_l_um of 1.13 um is under the cap_cmim minimum of 1.14 um"),
    ("c_w_um = 20.0\nc_l_um = 15.0", "c_w_um = 75.0\nc_l_um = 75.01", "over the 5625 um2"),
    ("c_count = 2", "c_count = -1", "c_count must be positive"),
    ("c_count = 2", "", "lacks c_count"),
]


@pytest.mark.parametrize("old, new, message", BAD_FILTERS)
def test_bad_filter_entry_fails(tmp_path, old, new, message):
    text = (CASES / "filter_chain.toml").read_text()
    assert old in text
    path = tmp_path / "vco_core.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(DesignError, match=re.escape(message)):
        render(path)


@pytest.mark.parametrize("text", ['r_w_um = 0.5\nr_l_um = 0.96', 'c_w_um = 75.0\nc_l_um = 75.0'])
def test_filter_at_a_limit_passes(tmp_path, text):
    design = (CASES / "filter_chain.toml").read_text()
    old = "r_w_um = 0.5\nr_l_um = 40.0" if text.startswith("r_") else "c_w_um = 20.0\nc_l_um = 15.0"
    path = tmp_path / "vco_core.toml"
    path.write_text(design.replace(old, text))
    assert "XRF1" in render(path)


def test_rppd_chain(tmp_path):
    path = tmp_path / "vco_core.toml"
    path.write_text((CASES / "filter_chain.toml").read_text().replace('"rhigh"', '"rppd"').replace("r_l_um = 40.0", "r_l_um = 0.5"))
    assert "XRF2 rf1 rf2 vss rppd w=0.5u l=0.5u b=0" in render(path)


def test_text_where_number_expected_fails(tmp_path):
    path = keyed(tmp_path, "mirror", "ratio", '"eight"')
    with pytest.raises(DesignError, match="ratio must be a number"):
        render(path)
