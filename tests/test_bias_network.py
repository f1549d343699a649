from pathlib import Path

import pytest

from kahtune.bias import network
from kahtune.bias.network import BiasError
from kahtune.isf import IsfError, worst
from kahtune.model.equations import BOLTZMANN
from kahtune.netlist import render
from kahtune.sim import spice
from kahtune.sim.netlist import IBIAS, deck, operating_point, read_cell

ROOT = Path(__file__).resolve().parents[1]
HEAD = ".subckt vco_core outp outn vtune ibias vdd vss\n"
PAIR = "XM1 outp outn tail vss sg13_lv_nmos w=60u l=0.13u ng=12\n"


def cell_of(tmp_path, body):
    path = tmp_path / "cell.spice"
    path.write_text(HEAD + PAIR + body + ".ends vco_core\n")
    return read_cell(path)


# finding the bias network

def test_network_without_filter(tmp_path):
    cell = cell_of(tmp_path, "XM5 vss ibias tail vss sg13_lv_nmos w=192u l=0.5u ng=8\n"
                             "XM6 ibias ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=1\n"
                             "C1 ibias vss 20f\nC2 ibias outn 12f\n")
    found = network.find(cell)
    assert [element.name for element in found.tails] == ["XM5"]
    assert found.gate == "ibias"
    assert {element.name for element in found.elements} == {"XM6", "C1", "C2"}
    assert found.nets == ("ibias",)
    assert set(network.held_nets(found)) == {"vss", "tail", "outn"}


def test_network_with_filter(tmp_path):
    cell = cell_of(tmp_path, "XM5 tail tail_gate vss vss sg13_lv_nmos w=192u l=0.5u ng=8\n"
                             "XM6 ibias ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=1\n"
                             "XRF1 ibias rf1 vss rhigh w=0.5u l=300u\nXRF2 rf1 tail_gate vss rhigh w=0.5u l=300u\n"
                             "XCF1 tail_gate vss cap_cmim w=50u l=50u\n")
    found = network.find(cell)
    assert found.gate == "tail_gate"
    assert {element.name for element in found.elements} == {"XM6", "XRF1", "XRF2", "XCF1"}
    assert set(found.nets) == {"tail_gate", "rf1", "ibias"}
    assert found.names == {"xm5", "xm6", "xrf1", "xrf2", "xcf1"}


def test_wiring_capacitors_are_loads_and_not_paths(tmp_path):
    cell = cell_of(tmp_path, "XM5 tail tail_gate vss vss sg13_lv_nmos w=192u l=0.5u ng=8\n"
                             "XM6 ibias ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=1\n"
                             "XRF1 ibias tail_gate vss rhigh w=0.5u l=300u\nC1 vtune tail_gate 0.7f\n"
                             "XMV1 outp vtune outp vdd sg13_lv_pmos w=164u l=0.5u ng=32\n")
    found = network.find(cell)
    assert {element.name for element in found.elements} == {"XM6", "XRF1", "C1"}
    assert "vtune" in network.held_nets(found)


def test_network_that_reaches_the_tank_fails(tmp_path):
    cell = cell_of(tmp_path, "XM5 tail ibias vss vss sg13_lv_nmos w=192u l=0.5u ng=8\n"
                             "XM6 ibias ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=1\nR1 ibias outp 1k\n")
    with pytest.raises(BiasError, match="reaches outp through R1"):
        network.find(cell)


def test_cell_without_tail_device_fails(tmp_path):
    cell = cell_of(tmp_path, "XM6 ibias ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=1\n")
    with pytest.raises(BiasError, match="no MOS device between tail and vss"):
        network.find(cell)


def test_tail_devices_on_two_gates_fail(tmp_path):
    cell = cell_of(tmp_path, "XM5 tail ibias vss vss sg13_lv_nmos w=96u l=0.5u ng=4\n"
                             "XM7 tail other vss vss sg13_lv_nmos w=96u l=0.5u ng=4\n")
    with pytest.raises(BiasError, match="gates on"):
        network.find(cell)


# noise contributions

VECTORS = {"onoise_spectrum": 6.0, "onoise_n.xm5.nsg13_lv_nmos": 1.0, "onoise_n.xm5.nsg13_lv_nmos_flicker": 0.4,
           "onoise_n.xm5.nsg13_lv_nmos_idid": 0.6, "onoise_n.xrf1.nr1": 2.0, "onoise_n.xrf1.nr1_end": 0.1,
           "onoise_rf": 3.0, "frequency": 1e6, "inoise_spectrum": 1.0}


def test_device_totals_leave_out_the_mechanisms():
    assert network.device_totals(VECTORS) == {"onoise_n.xm5.nsg13_lv_nmos": 1.0, "onoise_n.xrf1.nr1": 2.0,
                                              "onoise_rf": 3.0}


def test_owner_of_each_contribution():
    names = {"xm5", "xrf1", "rf"}
    assert network.owner("onoise_n.xm5.nsg13_lv_nmos", names) == "xm5"
    assert network.owner("onoise_n.xrf1.nr1", names) == "xrf1"
    assert network.owner("onoise_rf", names) == "rf"
    with pytest.raises(BiasError, match="belongs to no element"):
        network.owner("onoise_n.xm9.nsg13_lv_nmos", names)


def test_tail_noise_at_a_frequency_not_run_fails():
    found = network.TailNoise((1e6,), (1e-21,), {"xm5": (1e-21,)})
    assert found.at(1e6) == (1e-21, {"xm5": 1e-21})
    with pytest.raises(BiasError, match="not computed"):
        found.at(2e6)


# The tail device's own drain noise at 300 MHz, where its flicker has fallen away and the diode's has not
# reached it, against 4kT (2/3) gm from the operating point of the same bench; the fixed RF-card point keeps
# its tail in saturation.
@pytest.mark.slow
@pytest.mark.parametrize("cell_path", [
    pytest.param(None, id="rf_card_point"),
    pytest.param(ROOT / "cells" / "vco_core.spice", id="committed", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="kahtune:miss:tail_triode: at the tt_27 operating point the 1:24 tail sits in triode, so its drain "
               "noise at 300 MHz reads 1.91 times 4kT (2/3) gm (3.56e-22 against 1.86e-22 A^2/Hz), where 25% is "
               "allowed")),
])
def test_tail_density_against_four_kt_gamma_gm(tmp_path, cell_path):
    if cell_path is None:
        cell_path = tmp_path / "vco_core.spice"
        cell_path.write_text(render(ROOT / "tests" / "cases" / "design_rf_card_point.toml"))
    header = spice.header(spice.corner("tt_27", ROOT / "signoff" / "vco.limits.toml"))
    cell = read_cell(cell_path)
    found = network.find(cell)
    op = operating_point(cell, header, 0.6, tmp_path)
    _, parts = network.tail_noise(cell, found, op, header, tmp_path, (300e6,)).at(300e6)

    body = network.bench_body(cell, found, op, IBIAS, network.bench_names(cell))
    output = spice.run(tmp_path, "gm", deck("gm", header, body,
                                                  "op\nlet gm = @n.xm5.nsg13_lv_nmos[gm]\nprint gm\n"))
    gm = spice.printed(output, ["gm"], tmp_path / "gm.sp")["gm"]
    hand = 4 * BOLTZMANN * 300.15 * 2 / 3 * gm
    assert parts["xm5"] == pytest.approx(hand, rel=0.25, abs=0)


# worst point of the pn bench

TABLE = "row,where,value,unit,netlist\n"


def write_values(tmp_path, rows):
    folder = tmp_path / "vco" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text(TABLE + "".join(f"{row}\n" for row in rows))
    return folder / "values.csv"


def test_worst_point_in_either_order(tmp_path):
    rows = ["phase_noise,tt_27 vtune=0.6,-106.1,dBc/Hz,layout", "phase_noise,tt_85 vtune=1.2,-96.3,dBc/Hz,layout",
            "phase_noise,ss_0 vtune=0.0,-101.0,dBc/Hz,schematic", "amplitude,tt_27 vtune=0.6,1.1,V,layout"]
    found = worst.points(write_values(tmp_path / "a", rows))
    assert worst.worst(found) == worst.Point("tt_85", "1.2", -96.3)
    assert worst.worst(list(reversed(found))) == worst.Point("tt_85", "1.2", -96.3)
    assert worst.worst(found).folder == "tt_85_vtune_1.2"


@pytest.mark.parametrize("rows, message", [
    (["phase_noise,tt_27 vtune=0.6,lots,dBc/Hz,layout"], "not a number"),
    (["phase_noise,tt_27,-106.1,dBc/Hz,layout"], "cannot read the point"),
    (["amplitude,tt_27 vtune=0.6,1.1,V,layout"], "holds no phase_noise"),
])
def test_garbled_values_fail(tmp_path, rows, message):
    with pytest.raises(IsfError, match=message):
        worst.points(write_values(tmp_path, rows))


def test_missing_values_and_breakdown_fail(tmp_path, capsys):
    with pytest.raises(IsfError, match="cannot read"):
        worst.points(tmp_path / "values.csv")
    write_values(tmp_path, ["phase_noise,tt_27 vtune=0.6,-106.1,dBc/Hz,layout"])
    assert worst.main(["--report", str(tmp_path / "vco"), "--out", str(tmp_path / "worst.txt")]) == 1
    assert "breakdown of the worst point" in capsys.readouterr().err
    folder = tmp_path / "vco" / "spec" / "pn" / "tt_27_vtune_0.6"
    folder.mkdir(parents=True)
    (folder / "breakdown.txt").write_text("  XM8  bias path  -109.16  48.8%\n  sum  -106.04  100.0%\n")
    assert worst.main(["--report", str(tmp_path / "vco"), "--out", str(tmp_path / "worst.txt")]) == 0
    assert "-106.10 dBc/Hz at tt_27" in (tmp_path / "worst.txt").read_text()


# corners of the specification

def test_corner_names_in_the_specification_order(tmp_path):
    assert spice.corner_names(ROOT / "signoff" / "vco.limits.toml") == [
        "tt_27", "tt_0", "tt_85", "ss_0", "ss_85", "ff_0", "ff_85"]
    (tmp_path / "none.toml").write_text('kind = "analog"\n')
    with pytest.raises(spice.SpiceError, match="names no corners"):
        spice.corner_names(tmp_path / "none.toml")
    (tmp_path / "garbled.toml").write_text("[[corner]\nname = \n")
    with pytest.raises(spice.SpiceError, match="cannot read the specification"):
        spice.corner_names(tmp_path / "garbled.toml")
    with pytest.raises(spice.SpiceError, match="cannot read the specification"):
        spice.corner_names(tmp_path / "missing.toml")
