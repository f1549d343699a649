import os
from pathlib import Path

import numpy as np
import pytest

from kahtune import voltages
from kahtune.sim import spice
from kahtune.layout.vco_core import NAMED
from kahtune.netlist import osc
from kahtune.voltages import Reading, VoltageError

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells/vco_core.spice"
LIMITS = ROOT / "signoff/vco.limits.toml"
CASES = ROOT / "tests/cases"
COUPLED = CASES / "voltages_coupled_vdd.spice"
MOS_CAPACITOR = CASES / "bias_moscap_inside.spice"

CORNERS = ("tt_27", "tt_0", "tt_85", "ss_0", "ss_85", "ff_0", "ff_85")
VTUNES = ("0.0", "0.6", "1.2")

KIT_CARD = """* two lv models
.model lv_nmos psp103va type = +1
+ VGS_MAX = {nmos} VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6
.model lv_pmos psp103va type = -1
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6
"""


def run_log(pair, junction):
    return (f"vmax                =  7.744565e-01 at=  4.314875e-08\nf_ghz = 2.2386508e+00\n"
            f"amp_diff_v = 7.7509665e-01\nicore_ma = 9.5114730e-01\n"
            f"vpair_max_v = {pair}\nvjunction_fwd_v = {junction}\nNote: Simulation executed from .control section\n")


def signoff_tree(root, changes=None, pair=1.1, junction=-0.05):
    """An osc folder as signoff lays it out, one run.log for each corner and Vtune; changes maps a folder
    name to the text of its log, or to None to leave the run out."""
    changes = changes or {}
    for corner in CORNERS:
        for vtune in VTUNES:
            name = f"{corner}_vtune_{vtune}"
            text = changes.get(name, run_log(pair, junction))
            if text is None:
                continue
            folder = root / "spec" / "osc" / name
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(text)
    return root


def kit_file(tmp_path, nmos="1.6"):
    path = tmp_path / "parm.lib"
    path.write_text(KIT_CARD.format(nmos=nmos))
    return path


def check(tmp_path, report, *extra):
    return voltages.main(["--report", str(report), "--limits", str(LIMITS), "--kit-parameters",
                          str(kit_file(tmp_path)), "--out", str(tmp_path / "out"), *extra])


# limits

def test_kit_file_of_the_pdk_gives_1v6():
    assert voltages.kit_limit(voltages.kit_parameters()) == 1.6


def test_unreadable_kit_file_fails(tmp_path):
    with pytest.raises(VoltageError, match="cannot read"):
        voltages.kit_limit(tmp_path / "none.lib")


def test_kit_values_that_differ_between_devices_fail(tmp_path):
    with pytest.raises(VoltageError, match="more than one terminal-pair limit"):
        voltages.kit_limit(kit_file(tmp_path, nmos="1.5"))


def test_kit_model_without_a_limit_fails(tmp_path):
    path = tmp_path / "parm.lib"
    path.write_text(KIT_CARD.format(nmos="1.6").replace(" VSB_MAX = 1.6", "", 1))
    with pytest.raises(VoltageError, match="lv_nmos gives no VSB_MAX"):
        voltages.kit_limit(path)


def test_garbled_kit_value_fails(tmp_path):
    with pytest.raises(VoltageError, match="not a number"):
        voltages.kit_limit(kit_file(tmp_path, nmos="1.6x"))


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(VoltageError, match="PDK_ROOT"):
        voltages.kit_parameters()


def test_points_are_every_corner_at_the_osc_rows_vtune():
    found = voltages.points(LIMITS)
    assert len(found) == 21
    assert {corner for corner, _ in found} == set(CORNERS)
    assert {vtune for _, vtune in found} == {0.0, 0.6, 1.2}


# judging

@pytest.mark.parametrize("pair, junction, passed", [
    (1.601, -0.05, False), (1.599, -0.05, True), (1.1, 0.301, False), (1.1, 0.299, True)])
def test_limits_at_the_edge(tmp_path, capsys, pair, junction, passed):
    report = signoff_tree(tmp_path / "signoff", {"ss_0_vtune_0.0": run_log(pair, junction)})
    assert check(tmp_path, report) == (0 if passed else 1)
    text = capsys.readouterr().out
    assert (tmp_path / "out" / "report.txt").read_text() == text
    assert text.rstrip().splitlines()[-1].startswith("pass" if passed else "FAIL")
    if not passed:
        assert "ss_0, Vtune 0 V" in text


@pytest.mark.parametrize("figure", ["pair", "junction"])
def test_worst_is_the_highest_in_either_order(figure):
    low = Reading("tt_27", 0.6, 1.2, -0.1)
    high = Reading("ff_85", 0.0, 1.3, 0.1)
    assert voltages.worst([low, high], figure) is high
    assert voltages.worst([high, low], figure) is high


def test_rows_name_the_worst_point_and_margin():
    readings = [Reading("tt_27", 0.6, 1.18, -0.02), Reading("ss_0", 0.0, 1.25, -0.04),
                Reading("ff_85", 1.2, 1.10, 0.05)]
    pair, junction = voltages.judge(readings, 1.6)
    assert (pair.worst.corner, pair.value, pair.margin) == ("ss_0", 1.25, pytest.approx(0.35))
    assert (junction.worst.corner, junction.value, junction.margin) == ("ff_85", 0.05, pytest.approx(0.25))
    assert pair.passed and junction.passed


# inputs

@pytest.mark.parametrize("log, message", [
    (run_log(1.1, -0.05).replace("vjunction_fwd_v", "vjunction"), "prints no vjunction_fwd_v"),
    (run_log(1.1, -0.05).replace("vpair_max_v = 1.1\n", ""), "prints no vpair_max_v"),
    (run_log("1.1x", -0.05), "cannot read 'vpair_max_v = 1.1x'"),
    (run_log(1.1, "nan"), "vjunction_fwd_v = nan"),
    (run_log(1.1, ""), "cannot read 'vjunction_fwd_v ='"),
    (run_log(1.1, -0.05) + "vpair_max_v = 1.2\n", "prints vpair_max_v twice"),
    ("Error: no such vector xdut.vp\n" + run_log(1.1, -0.05), "ngspice reported"),
])
def test_missing_or_garbled_print_fails(tmp_path, capsys, log, message):
    report = signoff_tree(tmp_path / "signoff", {"ff_0_vtune_1.2": log})
    assert check(tmp_path, report) == 1
    error = capsys.readouterr().err
    assert message in error and "ff_0_vtune_1.2" in error
    assert not (tmp_path / "out").exists()


def test_missing_run_fails(tmp_path, capsys):
    report = signoff_tree(tmp_path / "signoff", {"ss_85_vtune_0.6": None})
    assert check(tmp_path, report) == 1
    assert "no run at ss_85 at Vtune 0.6 V" in capsys.readouterr().err


def test_no_run_at_all_fails(tmp_path, capsys):
    assert check(tmp_path, tmp_path / "signoff") == 1
    assert "no osc run" in capsys.readouterr().err


def test_mismatch_samples_are_not_read(tmp_path):
    report = signoff_tree(tmp_path / "signoff")
    sample = report / "spec" / "osc" / "tt_27_vtune_0.6_sample_1"
    sample.mkdir()
    (sample / "run.log").write_text(run_log(1.9, 0.5))
    assert check(tmp_path, report) == 0


def test_unreadable_kit_file_fails_the_module(tmp_path, capsys):
    report = signoff_tree(tmp_path / "signoff")
    code = voltages.main(["--report", str(report), "--kit-parameters", str(tmp_path / "none.lib"),
                          "--out", str(tmp_path / "out")])
    assert code == 1 and "cannot read the kit's lv parameters" in capsys.readouterr().err


# bench lines

def pair_set(path):
    _, devices = osc.read_cell(Path(path).read_text())
    return set(osc.terminal_pairs(devices))


def test_pairs_of_the_committed_schematic():
    assert pair_set(SCHEMATIC) == {
        ("outn", "outp"), ("outn", "tail"), ("outn", "vss"), ("outp", "tail"), ("outp", "vss"), ("tail", "vss"),
        ("outn", "vdd"), ("outp", "vdd"), ("ibias", "tail"), ("ibias", "vss"),
        ("outn", "vtune"), ("outp", "vtune"), ("vdd", "vtune")}
    _, devices = osc.read_cell(SCHEMATIC.read_text())
    assert osc.junctions(devices) == [("outn", "vdd"), ("outp", "vdd")]


def test_committed_bench_is_current():
    assert (ROOT / "benches/vco/osc.sp").read_text() == osc.render(SCHEMATIC.read_text(), "design/vco_core.toml")


def test_bench_probes_only_nets_that_the_layout_labels():
    deck = (ROOT / "benches/vco/osc.sp").read_text()
    probed = {word.split(")")[0] for word in deck.split("v(xdut.")[1:]}
    assert probed and probed <= set(NAMED)


def test_coupled_varactor_nets_enter_the_bench():
    pairs = pair_set(COUPLED)
    assert {("vp", "vtune"), ("vdd", "vp"), ("vn", "vtune"), ("vdd", "vn")} <= pairs
    assert not {pair for pair in pairs if pair[0].startswith("rb") or pair[1].startswith("rb")}
    _, devices = osc.read_cell(COUPLED.read_text())
    assert osc.junctions(devices) == [("outn", "vdd"), ("outp", "vdd"), ("vn", "vdd"), ("vp", "vdd")]
    deck = osc.render(COUPLED.read_text(), "tests/cases/voltages_coupled_vdd.spice")
    assert "let candidate = v(xdut.vp) - v(vdd)" in deck and "abs(v(xdut.vp) - v(vtune))" in deck


def test_mos_capacitor_in_the_filter_enters_the_bench():
    _, devices = osc.read_cell(MOS_CAPACITOR.read_text())
    assert {"XMC1", "XMC2", "XMC3", "XMC4"} <= {device.name for device in devices}
    assert ("tail_gate", "vss") in pair_set(MOS_CAPACITOR)
    assert "abs(v(xdut.tail_gate))" in osc.render(MOS_CAPACITOR.read_text(), "case")


@pytest.mark.parametrize("old, new, message", [
    ("XM6 ibias ibias vss vss sg13_lv_nmos", "XM6 ibias ibias vss vss sg13_hv_nmos", "lv devices only"),
    (".subckt vco_core outp outn vtune ibias vdd vss", ".subckt vco_core outp outn vtune ibias vdd vss vref",
     "drives no net for the port vref"),
    (".subckt vco_core", ".subckt other_core", "no subcircuit vco_core"),
    ("XM6 ibias ibias vss vss sg13_lv_nmos", "XM6 ibias ibias vss sg13_lv_nmos", "not drain, gate, source and bulk"),
    ("XM6 ibias ibias vss vss sg13_lv_nmos", "M6 ibias ibias vss vss sg13_lv_nmos", "bare MOS card"),
])
def test_bench_refuses_what_it_cannot_judge(old, new, message):
    text = SCHEMATIC.read_text()
    assert old in text
    with pytest.raises(osc.DeckError, match=message):
        osc.render(text.replace(old, new), "case")


# simulations

def run_osc(folder, cell, corner, vtune, vectors=()):
    """The generated osc bench of a cell netlist in plain ngspice, with the kit's corner header."""
    deck = osc.render(cell.read_text(), str(cell)).splitlines()
    body = deck[1:]
    if vectors:
        end = body.index(".endc")
        body[end:end] = ["set filetype=binary", "write osc.raw " + " ".join(vectors)]
    header = spice.header(spice.corner(corner, LIMITS), {"vtune": vtune})
    text = "\n".join([f"* osc bench of {cell.name} at {corner}", header, f'.include "{cell}"', *body]) + "\n"
    log = spice.run(folder, "osc", text)
    return spice.printed(log, ["amp_diff_v", "vpair_max_v", "vjunction_fwd_v"], folder / "osc.log")


@pytest.mark.slow
def test_largest_pair_agrees_with_the_waveforms_at_tt_27(tmp_path):
    # the pairs are taken again from the schematic's instance lines, apart from the bench's parser
    lines = SCHEMATIC.read_text().splitlines()
    ports = next(line for line in lines if line.startswith(".subckt")).split()[2:]
    devices = [line.split()[1:6] for line in lines
               if line.startswith("X") and line.split()[5] in ("sg13_lv_nmos", "sg13_lv_pmos")]
    nets = {net for device in devices for net in device[:4]} - {"vss"}
    vectors = {net: f"v({net})" if net in ports else f"v(xdut.{net})" for net in nets}
    figures = run_osc(tmp_path, SCHEMATIC, "tt_27", 0.6, sorted(vectors.values()))

    waves = spice.read_raw(tmp_path / "osc.raw")
    window = (waves["time"] >= 40e-9) & (waves["time"] <= 50e-9)
    volts = {net: waves[vectors[net]][window] for net in nets} | {"vss": np.zeros(window.sum())}
    largest = max(np.max(np.abs(volts[plus] - volts[minus]))
                  for drain, gate, source, bulk, _ in devices
                  for plus, minus in ((gate, source), (gate, drain), (gate, bulk), (drain, source), (drain, bulk),
                                      (source, bulk)))
    forward = max(np.max(volts[terminal] - volts[bulk])
                  for drain, _, source, bulk, model in devices if model == "sg13_lv_pmos"
                  for terminal in (drain, source) if terminal != bulk)

    assert figures["vpair_max_v"] == pytest.approx(largest, rel=2e-3)
    assert figures["vjunction_fwd_v"] == pytest.approx(forward, abs=2e-3)
    # the NMOS pair's gate-drain voltage is the differential swing, so no pair can read less
    assert figures["vpair_max_v"] >= figures["amp_diff_v"]


@pytest.mark.slow
def test_coupled_varactors_biased_from_vdd_fail_at_ss_0(tmp_path):
    figures = run_osc(tmp_path, COUPLED, "ss_0", 0.0)
    reading = Reading("ss_0", 0.0, figures["vpair_max_v"], figures["vjunction_fwd_v"])
    assert voltages.read_run(tmp_path / "osc.log") == (reading.pair, reading.junction)
    pair, junction = voltages.judge([reading], voltages.kit_limit(voltages.kit_parameters()))
    assert not pair.passed and not junction.passed
