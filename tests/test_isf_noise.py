import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from kahtune.bias import network
from kahtune.isf import Curve, noise, phase_noise, terms
from kahtune.isf.noise import NoiseError
from kahtune.model import fixture, inductor
from kahtune.model.equations import BOLTZMANN
from kahtune.sim import spice
from kahtune.sim.netlist import Element, NetlistError, deck, read_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FOUR_KT = 4 * BOLTZMANN * 300.15
F_CARRIER = 2.6e9

# pytest.approx keeps its absolute tolerance of 1e-12 when only rel is given, which passes any density, so
# every density check gives abs=0.


@pytest.fixture(scope="module")
def header():
    return spice.header(spice.corner("tt_27", ROOT / "signoff" / "vco.limits.toml"))


def by_name(found):
    names = [source.name for source in found]
    assert len(names) == len(set(names))
    return {source.name: source for source in found}


# passive part

@pytest.mark.slow
def test_resistors_between_held_nets(header, tmp_path):
    found = by_name(noise.sources(CASES / "isf_noise_resistor.spice", header, 0.6, tmp_path, F_CARRIER))
    expected = {"passive_outp_outn": ("outp", "outn", 2e3), "passive_outp_vss": ("outp", "vss", 5e3),
                "passive_outn_vss": ("outn", "vss", 10e3)}
    for name, (plus, minus, resistance) in expected.items():
        source = found[name]
        assert (source.plus, source.minus) == (plus, minus)
        assert source.white == pytest.approx(FOUR_KT / resistance, rel=0.01, abs=0)
        assert source.flicker == 0.0
    assert set(found) == set(expected) | {"XM1"}


@pytest.mark.slow
def test_rc_branch_to_ground(header, tmp_path):
    found = by_name(noise.sources(CASES / "isf_noise_rc.spice", header, 0.6, tmp_path, F_CARRIER))
    branch = 1 / (1e3 + 1 / (2j * math.pi * F_CARRIER * 50e-15))
    assert found["passive_outp_vss"].white == pytest.approx(FOUR_KT * (branch.real + 1 / 1e6), rel=0.01, abs=0)
    assert found["passive_outn_vss"].white == pytest.approx(FOUR_KT / 1e6, rel=0.01, abs=0)
    assert "passive_outp_outn" not in found


# The design's coil between outp and outn against 4kT Re(1/(R + j w L)), and its substrate branches
# against 4kT Re(1/(R_sub + 1/(j w C_ox))), from the Python form of the spiral; the bias network is left out
# as the pn sum leaves it out.
@pytest.mark.slow
def test_design_coil_and_substrate(header, tmp_path):
    design = tomllib.loads((ROOT / "design" / "vco_core.toml").read_text())["inductor"]
    geometry = (design["w_um"] * 1e-6, design["s_um"] * 1e-6, design["d_um"] * 1e-6, int(design["nr_r"]))
    omega = 2 * math.pi * F_CARRIER
    coil = 1 / (inductor.series_resistance(*geometry, 27.0, F_CARRIER) + 1j * omega * inductor.inductance(*geometry))
    substrate = 1 / (inductor.end_resistance(*geometry) + 1 / (1j * omega * inductor.end_capacitance(*geometry)))

    netlist = ROOT / "cells" / "vco_core.spice"
    bias = network.find(read_cell(netlist)).names
    found = by_name(noise.sources(netlist, header, 0.6, tmp_path, F_CARRIER, exclude=bias))
    assert found["passive_outp_outn"].white == pytest.approx(FOUR_KT * float(coil.real), rel=0.03, abs=0)
    for net in ("outp", "outn"):
        assert found[f"passive_{net}_vss"].white == pytest.approx(FOUR_KT * float(substrate.real), rel=0.03, abs=0)

    devices = {name for name in found if not name.startswith("passive_")}
    assert devices == {"XM1", "XM2", "XM3", "XM4", "XMV1", "XMV2"}
    assert all(found[name].flicker > 0 for name in devices - {"XMV1", "XMV2"})
    assert (found["XMV1"].plus, found["XMV1"].minus) == ("outp", "vtune")
    assert (found["XMV2"].plus, found["XMV2"].minus) == ("outn", "vtune")


# every device of the design, the mirror too, as the transient-noise run takes them
@pytest.mark.slow
@pytest.mark.xfail(strict=True, raises=NoiseError,
                   reason="kahtune:miss:mirror_noise_split: the 2 um long tail carries more drain noise at the "
                          "2.6 GHz carrier than at 1 MHz (1.13e-21 against 4.07e-22 A^2/Hz at tt_27), so the split "
                          "into white and flicker refuses it")
def test_design_sources_with_the_mirror(header, tmp_path):
    found = by_name(noise.sources(ROOT / "cells" / "vco_core.spice", header, 0.6, tmp_path, F_CARRIER))
    devices = {name for name in found if not name.startswith("passive_")}
    assert devices == {"XM1", "XM2", "XM3", "XM4", "XM5", "XM6", "XMV1", "XMV2"}
    assert all(found[name].flicker > 0 for name in devices - {"XMV1", "XMV2"})


# MOS devices

@pytest.mark.slow
def test_nmos_drain_noise_against_the_device_fit(header, tmp_path):
    fit = fixture.load(ROOT / "models" / "sg13g2_lv_fit.toml")["tt_27"].nmos
    g_d0 = fit.density_ua_um * 1e-6 * fit.w_um / (fit.l_um * 1e-6 * fit.e_sat)
    white = fit.gamma * FOUR_KT * g_d0

    found = by_name(noise.sources(CASES / "isf_noise_mos.spice", header, 0.6, tmp_path, 2e9))
    device = found["XM1"]
    assert (device.plus, device.minus) == ("vtune", "vss")
    assert device.white == pytest.approx(white, rel=0.25, abs=0)
    assert device.flicker / device.white == pytest.approx(fit.flicker_1mhz - 1, rel=0.3)


def test_flicker_below_zero_past_rounding_raises():
    element = Element("XM1", ("outp", "outn", "tail", "vss"), "sg13_lv_nmos", "")
    with pytest.raises(NoiseError, match="below"):
        noise.mos_source(element, 1e-22 * (1 - 2 * noise.ROUNDING), 1e-22)
    assert noise.mos_source(element, 1e-22 * (1 - noise.ROUNDING / 2), 1e-22).flicker == 0.0
    source = noise.mos_source(element, 3e-22, 1e-22)
    assert (source.plus, source.minus, source.white) == ("outp", "tail", 1e-22)
    assert source.flicker == pytest.approx(2e-22, rel=1e-12, abs=0)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), 0.0, -1e-22])
def test_unphysical_drain_density_raises(value):
    element = Element("XM1", ("outp", "outn", "tail", "vss"), "sg13_lv_nmos", "")
    with pytest.raises(NoiseError, match="XM1"):
        noise.mos_source(element, 1e-21, value)


# varactors

VARACTOR = Element("XMV1", ("outp", "vtune", "outp", "vdd"), "sg13_lv_pmos", "")


def test_varactor_source_runs_from_its_net_to_its_gate():
    source = noise.mos_source(VARACTOR, 1e-28, 1e-22)
    assert (source.plus, source.minus, source.white, source.flicker) == ("outp", "vtune", 1e-22, 0.0)
    assert noise.mos_source(VARACTOR, 3e-22, 1e-22).flicker == pytest.approx(2e-22, rel=1e-12, abs=0)
    tied = noise.mos_source(Element("XMV1", ("outp", "outp", "outp", "vdd"), "sg13_lv_pmos", ""), 1e-28, 1e-22)
    assert (tied.plus, tied.minus) == ("outp", "vdd")
    with pytest.raises(NoiseError, match="XMV1"):
        noise.mos_source(VARACTOR, 1e-28, float("nan"))


def test_shorted_dummy_is_left_out_and_a_varactor_is_not(tmp_path):
    path = tmp_path / "cell.spice"
    head = ".subckt vco_core outp outn vtune ibias vdd vss\nXMD vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1\n"
    path.write_text(head + ".ends vco_core\n")
    assert noise.mos_sources(read_cell(path), {}, "", tmp_path, F_CARRIER, 1e6) == []
    path.write_text(head + "XMV1 outp vtune outp vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=32\n.ends vco_core\n")
    with pytest.raises(NetlistError, match="XMV1: net vtune is missing"):
        noise.mos_sources(read_cell(path), {}, "", tmp_path, F_CARRIER, 1e6)


@pytest.mark.slow
def test_garbled_varactor_size_raises(header, tmp_path):
    cell = read_cell(CASES / "isf_varactor_garbled.spice")
    op = {"outp": 0.6, "vtune": 0.0, "ibias": 0.5, "vdd": 1.2, "vss": 0.0, "0": 0.0}
    with pytest.raises(NoiseError, match="XMV1 cannot be benched"):
        noise.mos_sources(cell, op, header, tmp_path, F_CARRIER, 1e6)


# One varactor alone, its net at 0.6 V and its bulk at 1.2 V, against 4kT Re(Y) from one ac run of the same
# line. In depletion the card's noise is that of its resistances and the two agree within 0.1%. In inversion
# the card's induced gate noise is larger than its admittance carries, by 1.43 times at the committed
# 0.3 um varactor and 1.61 times at the first point's 0.5 um one.
FIRST_POINT = CASES / "isf_varactor_first_point.spice"


@pytest.mark.slow
@pytest.mark.parametrize("netlist, vtune", [
    (ROOT / "cells" / "vco_core.spice", 1.2), (ROOT / "cells" / "vco_core.spice", 0.0), (FIRST_POINT, 1.2),
    pytest.param(FIRST_POINT, 0.0, marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="kahtune:miss:varactor_noise: on the rf card in inversion the first point's 0.5 um varactor reads "
               "1.61 times 4kT Re(Y) at its net"))])
def test_varactor_noise_against_four_kt_re_y(header, tmp_path, netlist, vtune):
    cell = read_cell(netlist)
    device = next(element for element in cell.elements if element.name == "XMV1")
    op = {"outp": 0.6, "vtune": vtune, "vdd": 1.2, "0": 0.0}
    source = noise.mos_noise(cell, device, op, header, tmp_path, F_CARRIER, 1e6)
    assert (source.plus, source.minus) == ("outp", "vtune")

    body = f"{device.line}\nVnet outp 0 dc 0.6 ac 1\nVtune vtune 0 dc {vtune:g}\nVbulk vdd 0 dc 1.2\n"
    control = f"ac lin 1 {F_CARRIER:g} {F_CARRIER:g}\nlet conductance = real(-i(Vnet))\nprint conductance\n"
    output = spice.run(tmp_path, "admittance", deck("XMV1 admittance", header, body, control))
    conductance = spice.printed(output, ["conductance"], tmp_path / "admittance.sp")["conductance"]
    assert source.white == pytest.approx(FOUR_KT * conductance, rel=0.5, abs=0)


# The sum as the pn bench forms it, with the bias network left out, on synthetic curves, with and without XMV1.
@pytest.mark.slow
def test_sum_without_one_varactor_is_lower(header, tmp_path):
    netlist = ROOT / "cells" / "vco_core.spice"
    bias = network.find(read_cell(netlist)).names
    phase = np.arange(16) * 2 * np.pi / 16
    outp = Curve("outp", phase, 0.05 + np.cos(phase) / 2)
    curves = {"outp": outp, "outn": outp.shifted("outn", np.pi), "tail": Curve("tail", phase, 0.3 * np.cos(2 * phase))}

    full = terms(noise.sources(netlist, header, 0.0, tmp_path / "full", F_CARRIER, exclude=bias), curves)
    without = terms(noise.sources(netlist, header, 0.0, tmp_path / "without", F_CARRIER, exclude=bias | {"xmv1"}),
                    curves)
    varactor = next(term for term in full if term.name == "XMV1")
    assert {term.name for term in full} - {term.name for term in without} == {"XMV1"}
    assert (varactor.gamma_rms, abs(varactor.gamma_mean)) == pytest.approx((outp.rms, outp.mean), rel=1e-9)
    assert sum(term.power for term in without) == pytest.approx(
        sum(term.power for term in full) - varactor.power, rel=1e-9, abs=0)
    assert phase_noise(without, 1e-12) < phase_noise(full, 1e-12)


# decomposition

def spectra(ground_a, ground_b, between):
    return {("a",): ground_a + between, ("b",): ground_b + between, ("a", "b"): ground_a + ground_b}


@pytest.mark.parametrize("ground_a, ground_b", [(1e-24, 3e-24), (3e-24, 1e-24)])
def test_branches_recover_the_network(ground_a, ground_b):
    found = by_name(noise.branches(spectra(ground_a, ground_b, 2e-24)))
    assert found["passive_a_b"].white == pytest.approx(2e-24, rel=1e-12, abs=0)
    assert found["passive_a_vss"].white == pytest.approx(ground_a, rel=1e-12, abs=0)
    assert found["passive_b_vss"].white == pytest.approx(ground_b, rel=1e-12, abs=0)


def test_negative_branch_past_rounding_raises():
    scale = 3e-24
    with pytest.raises(NoiseError, match="a to b"):
        noise.branches(spectra(1e-24, 2e-24, -2 * noise.ROUNDING * scale))
    found = by_name(noise.branches(spectra(1e-24, 2e-24, -noise.ROUNDING * scale / 10)))
    assert "passive_a_b" not in found


def test_negative_ground_branch_raises():
    with pytest.raises(NoiseError, match="a to vss"):
        noise.branches(spectra(-1e-25, 1e-24, 1e-24))


def test_unphysical_net_density_raises():
    with pytest.raises(NoiseError, match="of a"):
        noise.branches({("a",): float("nan")})


# inputs

def test_garbled_device_line_raises():
    with pytest.raises(NetlistError, match="XM3 has 3 terminals"):
        noise.sources(CASES / "isf_noise_garbled.spice", "", 0.6, "unused", F_CARRIER)


def test_missing_subckt_raises():
    with pytest.raises(NetlistError, match="no .subckt vco_core"):
        noise.sources(CASES / "isf_noise_other_cell.spice", "", 0.6, "unused", F_CARRIER)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        read_cell(tmp_path / "absent.spice")


@pytest.mark.parametrize("line, message", [
    ("D1 outp vss dnwpsub", "neither a MOS device"),
    ("XQ1 outp outn vss npn13G2", "npn13g2"),
    ("R1 outp", "cannot read"),
    ("XL1 outp outn inductor2 w=8u", "XL1 has 2 terminals"),
])
def test_unsupported_lines_raise(tmp_path, line, message):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt vco_core outp outn vtune ibias vdd vss\n"
                    "XM1 ibias ibias vss vss sg13_lv_nmos w=20u l=0.13u ng=4\n"
                    f"{line}\n.ends vco_core\n")
    with pytest.raises(NetlistError, match=message):
        read_cell(path)


def test_ports_out_of_order_raise(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt vco_core outn outp vtune ibias vdd vss\n"
                    "XM1 ibias ibias vss vss sg13_lv_nmos w=20u l=0.13u ng=4\n.ends vco_core\n")
    with pytest.raises(NetlistError, match="ports"):
        read_cell(path)


def test_net_missing_from_the_operating_point_raises():
    cell = read_cell(CASES / "isf_noise_mos.spice")
    device = next(element for element in cell.elements if element.name == "XM1")
    op = {"vtune": 0.6, "vss": 0.0, "0": 0.0}
    with pytest.raises(NetlistError, match="net ibias is missing"):
        noise.mos_bench(cell, device, op, "", F_CARRIER, 1e6)


def test_continuation_lines_and_comments_are_read(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* other lines around the cell\n.subckt vco_tank a b\nR1 a b 1\n.ends\n"
                    ".subckt vco_core outp outn vtune ibias vdd vss\n"
                    "XM1 outp outn tail vss sg13_lv_nmos ; the pair\n+ w=60u l=0.13u ng=12\n"
                    "XMV1 outp vtune outp vdd sg13_lv_pmos w = 164u l=0.5u ng=32\n"
                    ".ends vco_core\n")
    cell = read_cell(path)
    assert [(element.name, element.nets, element.model) for element in cell.elements] == [
        ("XM1", ("outp", "outn", "tail", "vss"), "sg13_lv_nmos"),
        ("XMV1", ("outp", "vtune", "outp", "vdd"), "sg13_lv_pmos"),
    ]


def test_ideal_inductors_between_held_nets_raise():
    passive = [Element("L1", ("vdd", "outp"), "l", "L1 vdd outp 1u"),
               Element("L2", ("outp", "mid"), "l", "L2 outp mid 1u"),
               Element("R1", ("mid", "outn"), "r", "R1 mid outn 1k")]
    with pytest.raises(NoiseError, match="outp, vdd"):
        noise.inductor_loops(passive, {"vdd", "outp", "outn", "0"})
    noise.inductor_loops(passive[1:], {"vdd", "outp", "outn", "0"})
