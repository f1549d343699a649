import copy
import re
import tomllib
from pathlib import Path

import pytest

from kahtune import design
from kahtune.design import DesignError, Source, core, dumps, inductor_min_d, load, read, write
from kahtune.layout import vco_core
from kahtune.netlist import main as netlist_main
from kahtune.pex import __main__ as pex

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "vco_core.toml"
CASES = ROOT / "tests" / "cases"


def committed():
    return read(DESIGN)


# the committed point has no low-pass, so the former RF-card point carries the filter's cases
def rf_card_point():
    return read(CASES / "design_rf_card_point.toml")


def first_point():
    return read(CASES / "design_first_point.toml")


def variant(**tables):
    table = copy.deepcopy(first_point())
    for name, values in tables.items():
        table.setdefault(name, {}).update(values)
    return table


def refused(table, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        core(table)


# round trip

def test_committed_file_round_trips(tmp_path):
    first = committed()
    text = dumps(first)
    assert core(tomllib.loads(text)) == core(first)

    path = tmp_path / "vco_core.toml"
    write(path, first)
    assert path.read_text() == text
    assert read(path) == first
    assert load(path) == load(DESIGN)
    assert [item.name for item in tmp_path.iterdir()] == ["vco_core.toml"]


def test_written_file_names_the_tool_and_opens_with_source():
    lines = dumps(rf_card_point()).splitlines()
    assert lines[0].startswith("#") and "python -m kahtune.size" in lines[0]
    tables = [line for line in lines if line.startswith("[")]
    assert tables == ["[source]", "[pair_n]", "[pair_p]", "[mirror]", "[varactor]", "[inductor]", "[filter]"]
    assert "# low-pass between the diode's gate and the tail's gate, 6.00 Mohm and 7.52 pF typical" in lines


def test_source_entries_round_trip(tmp_path):
    table = variant(source={"run": 'area search "b" \\ one\ttwo\nthree\x7f', "method": "tpe", "seed": 7,
                            "evaluations": 0, "commit": "c9f7653"})
    path = tmp_path / "vco_core.toml"
    write(path, table)
    assert read(path)["source"] == table["source"]
    assert design.source(read(path)) == Source('area search "b" \\ one\ttwo\nthree\x7f', "tpe", 7, 0, "c9f7653")


def test_a_length_within_the_grid_tolerance_is_written_on_the_grid():
    table = variant(pair_n={"w_um": 60.0 + 5e-10})
    assert "w_um = 60.0\n" in dumps(table)
    assert core(table).pair_n.w == 60.0


def test_a_table_without_a_filter_is_written_without_one(tmp_path):
    table = rf_card_point()
    del table["filter"]
    path = tmp_path / "vco_core.toml"
    write(path, table)
    assert "[filter]" not in path.read_text()
    assert load(path).filter is None


# files that must fail

def test_missing_file_fails(tmp_path):
    path = tmp_path / "none.toml"
    with pytest.raises(DesignError, match=f"design file {re.escape(str(path))} not found"):
        read(path)


def test_garbled_file_fails():
    with pytest.raises(DesignError, match=r"design_garbled\.toml is not valid TOML"):
        load(CASES / "design_garbled.toml")


@pytest.mark.parametrize("name, message", [
    ("design_text_width.toml", "[pair_n] w_um must be a number, not '60.0'"),
    ("design_bool_count.toml", "[pair_n] fingers must be a number, not True"),
    ("design_off_grid.toml", "[pair_n] w_um of 60.0025 um is off the 0.005 um grid"),
])
def test_bad_entry_fails_naming_file_and_entry(name, message):
    with pytest.raises(DesignError, match=re.escape(f"{CASES / name}: {message}")):
        load(CASES / name)


@pytest.mark.parametrize("tool", ["netlist", "layout", "pex"])
@pytest.mark.parametrize("name", ["design_off_grid.toml", "design_garbled.toml", "none.toml"])
def test_tools_refuse_a_bad_design_and_write_nothing(tmp_path, capsys, tool, name):
    path = CASES / name
    out = tmp_path / "out"
    if tool == "netlist":
        code, prefix = netlist_main(["--design", str(path), "--out", str(out)]), "kahtune.netlist: "
    elif tool == "layout":
        code, prefix = vco_core.main(["--design", str(path), "--out", str(out / "vco_core.gds")]), "kahtune.layout: "
    else:
        code = pex.main(["--gds", str(tmp_path / "none.gds"), "--design", str(path), "--out", str(out / "x.spice"),
                         "--work", str(out / "work")])
        prefix = "pex: "
    printed = capsys.readouterr()
    assert code == 1
    assert printed.err.startswith(prefix + "design file ") and str(path) in printed.err
    assert not out.exists()


# entries past a limit, and at it

def test_off_grid_finger_width_fails():
    refused(variant(pair_n={"w_um": 60.01}), "[pair_n] finger width w_um / fingers of 5.000833333 um is off the 0.005 um grid")


@pytest.mark.parametrize("offset, passes", [(2e-9, False), (-2e-9, False), (5e-10, True)])
def test_grid_tolerance(offset, passes):
    table = variant(inductor={"s_um": 2.1 + offset})
    if passes:
        assert core(table).spiral.s == 2.1
    else:
        refused(table, "[inductor] s_um of")


def test_d_just_under_the_pcell_minimum_fails():
    assert inductor_min_d(8.0, 2.1, 5) == 123.965
    refused(variant(inductor={"d_um": 123.96}), "[inductor] d_um of 123.96 um is under the inductor2 PCell's least "
                                                "inner diameter of 123.965 um")


def test_d_on_the_coil_grid_next_above_the_pcell_minimum_passes():
    assert core(variant(inductor={"d_um": 123.97})).spiral.d == 123.97


@pytest.mark.parametrize("key, value", [("w_um", 8.005), ("d_um", 152.005)])
def test_coil_width_and_diameter_off_the_coil_grid_fail(key, value):
    # the PCell halves them first, so 123.965 um would be drawn as 123.96 um
    refused(variant(inductor={key: value}), f"[inductor] {key} of {value:g} um is off the 0.01 um grid")


@pytest.mark.parametrize("name", ["pair_n", "pair_p", "varactor"])
def test_odd_finger_count_fails(name):
    refused(variant(**{name: {"w_um": 60.0, "fingers": 15}}), f"[{name}] fingers must be even to split the device "
                                                             f"into two halves, not 15")


@pytest.mark.parametrize("tables, message", [
    ({"pair_n": {"w_um": 1.74}}, "[pair_n] finger of 0.145 um is under the kit minimum of 0.15 um"),
    ({"mirror": {"unit_w_um": 0.145}}, "[mirror] unit_w_um of 0.145 um is under the kit minimum of 0.15 um"),
    ({"mirror": {"ratio": 0}}, "[mirror] ratio must be positive, not 0"),
    ({"mirror": {"ratio": 2.5}}, "[mirror] ratio must be a whole number, not 2.5"),
    ({"inductor": {"w_um": 1.99}}, "[inductor] w_um must be at least the inductor2 PCell's 2 um, not 1.99"),
    ({"inductor": {"s_um": 2.095}}, "[inductor] s_um must be at least the inductor2 PCell's 2.1 um, not 2.095"),
    ({"inductor": {"nr_r": 0}}, "[inductor] nr_r must be positive, not 0"),
    ({"pair_p": {"l_um": -0.13}}, "[pair_p] l_um must be positive, not -0.13"),
    ({"pair_p": {"l_um": float("inf")}}, "[pair_p] l_um must be a finite number, not inf"),
    ({"pair_p": {"l_um": float("nan")}}, "[pair_p] l_um must be a finite number, not nan"),
    ({"varactor": {"gate_on": "bulk"}}, "[varactor] gate_on must be one of ('vtune', 'tank'), not 'bulk'"),
    ({"filter": {"r_w_um": 0.495}}, "[filter] r_w_um of 0.495 um is under the rhigh minimum of 0.5 um"),
    ({"filter": {"c_l_um": 24.46}}, "[filter] cap_cmim of 230 x 24.46 um has 5625.8 um2, over the 5625 um2"),
    ({"pair_n": {"w_un": 60.0}}, "[pair_n] has the unknown entry w_un"),
    ({"source": {"run": ""}}, "[source] run must be non-empty text, not ''"),
    ({"source": {"seed": True}}, "[source] seed must be a number, not True"),
    ({"source": {"evaluations": -1}}, "[source] evaluations must be zero or more, not -1"),
])
def test_entry_past_a_limit_fails(tables, message):
    refused(variant(**tables), message)


@pytest.mark.parametrize("tables", [
    {"pair_n": {"w_um": 1.8}},
    {"mirror": {"unit_w_um": 0.15, "ratio": 1}},
    {"inductor": {"w_um": 2.0, "s_um": 2.1}},
    {"filter": {"r_w_um": 0.5, "c_l_um": 24.455}},
    {"source": {"seed": 0, "evaluations": 0}},
])
def test_entry_at_a_limit_passes(tables):
    core(variant(**tables))


def test_unknown_table_and_missing_table_fail():
    refused({**committed(), "tank": {}}, "design table has the unknown entry tank")
    table = committed()
    del table["mirror"]
    refused(table, "design table lacks the table [mirror]")


def test_writer_needs_a_source():
    table = committed()
    del table["source"]
    core(table)
    with pytest.raises(DesignError, match=re.escape("lacks the table [source]")):
        dumps(table)


def test_failed_write_leaves_the_old_file(tmp_path):
    path = tmp_path / "vco_core.toml"
    path.write_text(DESIGN.read_text())
    with pytest.raises(DesignError, match=re.escape(f"design file {path} not written: [pair_n] w_um of 60.0025 um")):
        write(path, variant(pair_n={"w_um": 60.0025}))
    assert path.read_text() == DESIGN.read_text()
    assert [item.name for item in tmp_path.iterdir()] == ["vco_core.toml"]


def test_write_into_a_missing_folder_fails(tmp_path):
    with pytest.raises(DesignError, match="not written"):
        write(tmp_path / "none" / "vco_core.toml", committed())
    assert not (tmp_path / "none").exists()
