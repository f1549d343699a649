import dataclasses
import math
import os
import shutil

import numpy as np
import pytest

from kahtune import netlist
from kahtune.design import Core, Mos, Spiral
from kahtune.design import load as load_design
from kahtune.model import equations, fit as device_fit, fixture, inductor, vco
from kahtune.model.vco import ModelError

COMMITTED = load_design("design/vco_core.toml")
# the hand figures below are taken on the first design point, not on the committed one
DESIGN = Core(pair_n=Mos("nmos", 60.0, 0.13, 12), pair_p=Mos("pmos", 160.0, 0.13, 32), tail=Mos("nmos", 192.0, 0.5, 8),
              diode=Mos("nmos", 24.0, 0.5, 1), varactor=Mos("pmos", 164.0, 0.5, 32), gate_on="vtune",
              spiral=Spiral(8.0, 2.1, 152.0, 5))
VTUNE = (0.0, 0.6, 1.2)
NODE = (0.0, 0.6, 1.2)
LENGTHS = (0.3, 1.0)


def mos(c_drain=np.zeros((2, 2)), c_gate=np.zeros((2, 2)), **changes):
    values = dict(
        l_um=0.13, w_um=10.0, fingers=2, density_ua_um=5.0, kp=1e-4, kp_error=0.0, vth=0.35, vgs=0.45,
        densities=(1.0, 10.0), kp_table=(1e-4, 1e-4), vgs_table=(0.40, 0.50), lambda_=0.0, e_sat=7e5, gamma=1.2,
        flicker_1mhz=5.0, c_ox=0.013, cv_vgs=(0.0, 1.2), cv_vds=(0.0, 1.2),
        c_drain_extracted=c_drain, c_gate_extracted=c_gate, c_drain_schematic=c_drain, c_gate_schematic=c_gate)
    values.update(changes)
    return fixture.Mos(**values)


def varactor(c_area, schematic=None, c_width=0.0, schematic_width=None, sheet_channel=3e4, sheet_poly=20.0):
    """A fit with the given per-area grids (F/m2) and flat or gridded per-width parts (F/m)."""
    def grid(value):
        return np.broadcast_to(np.asarray(value, dtype=float), (len(VTUNE), len(NODE))).copy()

    return fixture.Varactor(
        lengths_um=LENGTHS, w_um=10.0, fingers=2, vtune=VTUNE, node=NODE, sheet_l_um=0.5, sheet_channel=sheet_channel,
        sheet_poly=sheet_poly, c_area_extracted=grid(c_area), c_width_extracted=grid(c_width),
        c_area_schematic=grid(c_area if schematic is None else schematic),
        c_width_schematic=grid(c_width if schematic_width is None else schematic_width))


def corner(c_area=((0.01,) * 3,) * 3, **changes):
    values = dict(name="tt_27", process="tt", temp=27.0, vdd=1.2, nmos=mos(), pmos=mos(), nmos_mirror=mos(),
                  varactor=varactor(c_area))
    values.update(changes)
    return fixture.Corner(**values)


# varactor C-V over the swing

def test_flat_cv_gives_area_times_density():
    area = DESIGN.varactor.w * DESIGN.varactor.l * 1e-12
    assert vco.varactor_capacitance(corner().varactor, DESIGN, 0.6, 0.6, 0.4) == pytest.approx(area * 0.01, rel=1e-9, abs=0)


def test_cv_linear_in_node_averages_to_the_common_mode():
    table = [[0.004, 0.006, 0.008]] * 3
    area = DESIGN.varactor.w * DESIGN.varactor.l * 1e-12
    for swing in (0.0, 0.3, 0.55):
        assert vco.varactor_capacitance(corner(table).varactor, DESIGN, 0.0, 0.6, swing) == pytest.approx(area * 0.006, rel=1e-9, abs=0)


def test_cv_step_averages_both_halves_of_the_swing():
    # a step at the common mode: half the cycle at each side, so the mean of the two
    fit = varactor([[0.002, 0.002, 0.010]] * 3)
    fit = dataclasses.replace(fit, node=(0.0, 0.6, 0.6000001))
    area = DESIGN.varactor.w * DESIGN.varactor.l * 1e-12
    assert vco.varactor_capacitance(fit, DESIGN, 0.0, 0.6, 0.3) == pytest.approx(area * 0.006, rel=1e-3, abs=0)


def test_cv_between_tuning_rows_is_interpolated():
    table = [[0.010] * 3, [0.006] * 3, [0.002] * 3]
    area = DESIGN.varactor.w * DESIGN.varactor.l * 1e-12
    assert vco.varactor_capacitance(corner(table).varactor, DESIGN, 0.3, 0.6, 0.2) == pytest.approx(area * 0.008, rel=1e-9, abs=0)


@pytest.mark.parametrize("vtune", [-0.01, 1.21])
def test_vtune_outside_the_fitted_grid_fails(vtune):
    with pytest.raises(ModelError, match="outside the fitted C-V grid"):
        vco.varactor_capacitance(corner().varactor, DESIGN, vtune, 0.6, 0.2)


# area and width parts

@pytest.mark.parametrize("length,expected", [(0.3, 1128e-15), (0.5, 1704e-15), (1.0, 3144e-15)])
def test_both_parts_at_any_length_by_hand(length, expected):
    # 12 fF/um2 and 1.1 fF/um over 240 um: 240 x (12 L + 1.1) fF
    core = dataclasses.replace(DESIGN, varactor=Mos("pmos", 240.0, length, 48))
    fit = varactor(12e-3, c_width=1.1e-9)
    assert vco.varactor_capacitance(fit, core, 0.6, 0.6, 0.3) == pytest.approx(expected, rel=1e-9, abs=0)


def test_width_part_does_not_scale_with_length():
    fit = varactor(0.0, c_width=1.1e-9)
    short, long = (dataclasses.replace(DESIGN, varactor=Mos("pmos", 240.0, length, 48)) for length in LENGTHS)
    assert vco.varactor_capacitance(fit, short, 1.2, 0.7, 0.0) == pytest.approx(240e-6 * 1.1e-9, rel=1e-12, abs=0)
    assert vco.varactor_capacitance(fit, long, 1.2, 0.7, 0.0) == pytest.approx(240e-6 * 1.1e-9, rel=1e-12, abs=0)


@pytest.mark.parametrize("extracted,schematic", [(1.0e-9, 1.6e-9), (1.6e-9, 1.0e-9)])
def test_width_part_follows_pre_layout(extracted, schematic):
    fit = varactor(12e-3, c_width=extracted, schematic_width=schematic)
    area = DESIGN.varactor.w * DESIGN.varactor.l * 1e-12
    for pre_layout, width in ((0, extracted), (1, schematic)):
        expected = area * 12e-3 + DESIGN.varactor.w * 1e-6 * width
        assert vco.varactor_capacitance(fit, DESIGN, 0.6, 0.6, 0.2, pre_layout) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("length,fails", [(0.295, True), (0.3, False), (1.0, False), (1.005, True)])
def test_length_outside_the_fitted_lengths_fails(length, fails):
    core = dataclasses.replace(DESIGN, varactor=Mos("pmos", 240.0, length, 48))
    if fails:
        with pytest.raises(ModelError, match="outside the fitted 0.3 to 1.0 um"):
            vco.varactor_capacitance(corner().varactor, core, 0.6, 0.6, 0.2)
    else:
        vco.varactor_capacitance(corner().varactor, core, 0.6, 0.6, 0.2)


# pre_layout

@pytest.mark.parametrize("extracted,schematic", [(0.010, 0.014), (0.014, 0.010)])
def test_varactor_grid_follows_pre_layout(extracted, schematic):
    fit = varactor([[extracted] * 3] * 3, [[schematic] * 3] * 3)
    area = DESIGN.varactor.w * DESIGN.varactor.l * 1e-12
    assert vco.varactor_capacitance(fit, DESIGN, 0.6, 0.6, 0.2) == pytest.approx(area * extracted, rel=1e-9, abs=0)
    assert vco.varactor_capacitance(fit, DESIGN, 0.6, 0.6, 0.2, pre_layout=1) == pytest.approx(area * schematic, rel=1e-9, abs=0)
    assert vco.varactor_capacitance(fit, DESIGN, 0.6, 0.6, 0.2, pre_layout=0) == pytest.approx(area * extracted, rel=1e-9, abs=0)


@pytest.mark.parametrize("extracted,schematic", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_pair_grids_follow_pre_layout(extracted, schematic):
    flat = np.full((2, 2), 1.0)
    device = mos(c_drain_extracted=flat * extracted, c_gate_extracted=flat * extracted,
                 c_drain_schematic=flat * schematic, c_gate_schematic=flat * schematic)
    fit = corner(nmos=device, pmos=device)
    point = vco.bias(DESIGN, fit)
    # each pair adds its width times the drain side and the gate side
    per_meter = 2 * (60e-6 + 160e-6)
    assert vco.device_capacitance(DESIGN, fit, point, 0.1) == pytest.approx(per_meter * extracted, rel=1e-9, abs=0)
    assert vco.device_capacitance(DESIGN, fit, point, 0.1, pre_layout=1) == pytest.approx(per_meter * schematic, rel=1e-9,
                                                                                         abs=0)


def test_whole_point_reads_the_extracted_grids_unless_asked():
    heavy = mos(c_drain_schematic=np.full((2, 2), 1e-9), c_gate_schematic=np.full((2, 2), 1e-9))
    fit = corner(nmos=heavy, pmos=heavy)
    default = vco.evaluate(DESIGN, fit, 0.6)
    assert default == vco.evaluate(DESIGN, fit, 0.6, pre_layout=0)
    schematic = vco.evaluate(DESIGN, fit, 0.6, pre_layout=1)
    assert schematic.frequency < default.frequency
    swept = vco.sweep(DESIGN, [fit], (0.6,), pre_layout=1)
    assert swept[("tt_27", 0.6)] == schematic


@pytest.mark.parametrize("value", [-1, 2, True, "0", 0.5])
def test_pre_layout_other_than_0_or_1_fails(value):
    with pytest.raises(ModelError, match="pre_layout .* is none of 0, 1"):
        vco.varactor_capacitance(corner().varactor, DESIGN, 0.6, 0.6, 0.2, pre_layout=value)
    with pytest.raises(ModelError, match="pre_layout"):
        vco.evaluate(DESIGN, corner(), 0.6, pre_layout=value)


# eq. 1 with the fitted sheets

def test_varactor_loss_by_hand_with_both_sheets():
    # 164 um in 32 fingers of 5.125 um by 0.5 um: (3e4 x 0.5 / 5.125 + 20 x 5.125 / 0.5) / (12 x 32) = 8.1558 ohm
    core = DESIGN
    grid = ((0.01,) * 3,) * 3
    fit = corner(varactor=varactor(grid, sheet_channel=3e4, sheet_poly=20.0))
    tank = vco.tank(core, fit, vco.bias(core, fit), 0.6)
    series = (3e4 * 0.5 / 5.125 + 20.0 * 5.125 / 0.5) / (12 * 32)
    assert series == pytest.approx(8.1558, rel=1e-4)
    c_varactor = 164 * 0.5 * 10e-15
    assert tank.g_varactor == pytest.approx((2 * math.pi * tank.frequency * c_varactor) ** 2 * series, rel=1e-9)

    no_poly = corner(varactor=varactor(grid, sheet_channel=3e4, sheet_poly=0.0))
    lower = vco.tank(core, no_poly, vco.bias(core, no_poly), 0.6)
    channel = 3e4 * 0.5 / 5.125 / (12 * 32)
    assert lower.frequency == pytest.approx(tank.frequency, rel=1e-9)
    assert lower.g_varactor / tank.g_varactor == pytest.approx(channel / series, rel=1e-9)


# density tables

def test_table_is_log_interpolated():
    device = mos(kp_table=(1e-4, 4e-4))
    assert vco.kp_at(device, 10e-6, 10.0) == pytest.approx(1e-4)
    assert vco.kp_at(device, 100e-6, 10.0) == pytest.approx(4e-4)
    assert vco.kp_at(device, math.sqrt(10) * 10e-6, 10.0) == pytest.approx(2.5e-4)


@pytest.mark.parametrize("current", [9.9e-6, 100.1e-6])
def test_density_just_outside_the_table_fails(current):
    with pytest.raises(ModelError, match="outside the fitted 1 to 10 uA/um"):
        vco.kp_at(mos(), current, 10.0)


# bias

def test_bias_by_hand_without_channel_length_modulation():
    # tail 8 x 100 uA; each pair at 400 uA. NMOS 60 um and PMOS 160 um run at 6.67 and 2.5 uA/um, so Vgs is
    # 0.40 + 0.10 log10(6.67) = 0.48239 V and 0.40 + 0.10 log10(2.5) = 0.43979 V
    point = vco.bias(DESIGN, corner())
    assert point.i_tail == pytest.approx(800e-6)
    assert point.i_core == pytest.approx(900e-6)
    assert point.common_mode == pytest.approx(1.2 - 0.43979, abs=1e-5)
    assert point.v_tail == pytest.approx(1.2 - 0.43979 - 0.48239, abs=1e-5)

    # 800 uA in 192 um of 0.5 um tail at kp 1e-4: sqrt(2 * 800e-6 / (1e-4 * 384)) = 0.20412 V
    assert point.v_overdrive_tail == pytest.approx(0.20412, abs=1e-5)
    assert point.v_limit == pytest.approx(1.2 - 0.20412, abs=1e-5)


def test_tail_below_the_diode_copies_less():
    mirror = mos(lambda_=0.5)
    point = vco.bias(DESIGN, corner(nmos_mirror=mirror))
    # the diode sits at 0.40 + 0.10 log10(100 / 24) = 0.46198 V, the tail at 0.278 V
    assert point.v_tail < 0.46
    expected = 800e-6 * (1 + 0.5 * point.v_tail) / (1 + 0.5 * 0.46198)
    assert point.i_tail == pytest.approx(expected, rel=1e-5)
    assert point.i_tail < 800e-6


# tank

def test_resonance_by_hand_with_a_flat_varactor():
    fit = corner()
    tank = vco.tank(DESIGN, fit, vco.bias(DESIGN, fit), 0.6)
    spiral = (DESIGN.spiral.w * 1e-6, DESIGN.spiral.s * 1e-6, DESIGN.spiral.d * 1e-6, DESIGN.spiral.nr_r)
    inductance = float(inductor.inductance(*spiral))

    # each side holds 164 x 0.5 um2 at 10 fF/um2 and the spiral's end, and the tank sees the two sides in series
    _, c_end = equations.series_to_parallel(inductor.end_resistance(*spiral), inductor.end_capacitance(*spiral),
                                            tank.frequency)
    c_side = 164 * 0.5 * 10e-15 + float(c_end)
    assert tank.c_side == pytest.approx(c_side, rel=1e-9, abs=0)
    assert tank.frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * c_side / 2)), rel=1e-5)


def test_amplitude_clamps_at_the_supply_limited_swing():
    wide = mos(densities=(0.1, 100.0), vgs_table=(0.30, 0.60))
    fit = corner(nmos=wide, pmos=wide, nmos_mirror=wide)
    strong = dataclasses.replace(DESIGN, tail=dataclasses.replace(DESIGN.tail, ng=40, w=40 * 24.0))
    tank = vco.tank(strong, fit, vco.bias(strong, fit), 0.6)
    assert tank.amplitude == pytest.approx(vco.bias(strong, fit).v_limit)
    assert 4 * 40 * 100e-6 / (math.pi * tank.g_tank) > tank.amplitude

    small = dataclasses.replace(DESIGN, tail=dataclasses.replace(DESIGN.tail, ng=2, w=2 * 24.0))
    point = vco.bias(small, fit)
    weak = vco.tank(small, fit, point, 0.6)
    assert weak.amplitude == pytest.approx(4 * point.i_tail / (math.pi * weak.g_tank), rel=1e-5)
    assert weak.amplitude < point.v_limit


def test_small_signal_tank_takes_the_varactor_at_the_operating_point():
    table = [[0.010, 0.010, 0.002]] * 3
    fit = corner(table)
    point = vco.bias(DESIGN, fit)
    large = vco.tank(DESIGN, fit, point, 0.6)
    small = vco.tank(DESIGN, fit, point, 0.6, swing=False)
    assert small.c_varactor == pytest.approx(vco.varactor_capacitance(fit.varactor, DESIGN, 0.6, point.common_mode, 0.0),
                                             rel=1e-9, abs=0)
    assert abs(large.c_varactor - small.c_varactor) > 0.01 * small.c_varactor


# pair capacitance over the swing

def test_pair_capacitance_at_the_operating_point_by_hand():
    # c_drain rises with Vgs and c_gate with Vds by 1 nF/m per volt, so at rest the NMOS pair adds
    # 60 um x 1 nF/m x (Vgs + Vds) to the node and the PMOS pair 160 um x 1 nF/m x (Vsg + Vsd)
    ramp = np.array([[0.0, 0.0], [1.2e-9, 1.2e-9]])
    device = mos(c_drain=ramp, c_gate=ramp.T.copy())
    fit = corner(nmos=device, pmos=device)
    point = vco.bias(DESIGN, fit)
    rest_n = point.common_mode - point.v_tail
    rest_p = 1.2 - point.common_mode
    expected = 60e-6 * 1e-9 * 2 * rest_n + 160e-6 * 1e-9 * 2 * rest_p
    assert vco.device_capacitance(DESIGN, fit, point, 0.0) == pytest.approx(expected, rel=1e-9, abs=0)


def test_pair_capacitance_linear_in_bias_ignores_the_swing():
    ramp = np.array([[0.0, 0.0], [1.2, 1.2]]) * 1e-9
    device = mos(c_drain=ramp, c_gate=ramp.T.copy())
    fit = corner(nmos=device, pmos=device)
    point = vco.bias(DESIGN, fit)
    rest = vco.device_capacitance(DESIGN, fit, point, 0.0)
    assert vco.device_capacitance(DESIGN, fit, point, 0.2) == pytest.approx(rest, rel=1e-9, abs=0)


def test_pair_capacitance_held_at_the_grid_edges():
    grid = np.array([[1.0, 2.0], [3.0, 4.0]]) * 1e-9
    rows = columns = (0.0, 1.2)
    assert vco._bilinear(grid, rows, columns, -0.5, 2.0) == pytest.approx(2.0e-9, rel=1e-9, abs=0)
    assert vco._bilinear(grid, rows, columns, 0.6, 0.6) == pytest.approx(2.5e-9, rel=1e-9, abs=0)
    assert vco._bilinear(grid, rows, columns, 1.5, -1.0) == pytest.approx(3.0e-9, rel=1e-9, abs=0)


# whole point

def test_gate_on_tank_is_refused():
    with pytest.raises(ModelError, match="gate on vtune"):
        vco.evaluate(dataclasses.replace(DESIGN, gate_on="tank"), corner(), 0.6)


def test_each_pair_takes_its_own_length_in_eq_11():
    longer = dataclasses.replace(DESIGN, pair_p=dataclasses.replace(DESIGN.pair_p, l=0.2))
    figures = vco.evaluate(longer, corner(), 0.6)
    # eq. 11 at kp 1e-4 and 800 uA with the PMOS pair at 0.2 um: the NMOS term as before, the PMOS term over 0.2
    assert figures.g_active == pytest.approx((math.sqrt(1e-4 * 60 / 0.13 * 8e-4) + math.sqrt(1e-4 * 160 / 0.2 * 8e-4)) / 2)
    assert figures.g_active < vco.evaluate(DESIGN, corner(), 0.6).g_active


def test_loop_gain_by_hand():
    fit = corner()
    figures = vco.evaluate(DESIGN, fit, 0.6)
    # eq. 11 at kp 1e-4 and 800 uA: (sqrt(1e-4 * 60 / 0.13 * 8e-4) + sqrt(1e-4 * 160 / 0.13 * 8e-4)) / 2
    assert figures.g_active == pytest.approx((math.sqrt(1e-4 * 60 / 0.13 * 8e-4) + math.sqrt(1e-4 * 160 / 0.13 * 8e-4)) / 2)
    assert figures.loop_gain == pytest.approx(figures.g_active / figures.g_tank)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="kahtune:miss:model_lengths: the equation model reads the committed point's band top at "
                          "3.64 GHz at tt_27, because it takes the 0.22 and 0.18 um pairs' capacitance from the fit's "
                          "0.13 um devices")
def test_committed_point_at_every_fitted_corner():
    for fit in fixture.load().values():
        for vtune in VTUNE:
            figures = vco.evaluate(COMMITTED, fit, vtune)
            assert 1.5e9 < figures.frequency < 3.5e9
            assert 0 < figures.amplitude <= fit.vdd
            assert figures.loop_gain > 1


# a design's varactor line of the schematic, alone in ngspice at the model's operating point, against the
# model's small-signal capacitance from the two parts; the fit's 16-finger device carries a larger share of the
# outer diffusion than 48 fingers do, so the model reads 0.4 to 2.2% high
@pytest.mark.slow
@pytest.mark.parametrize("pre_layout", [0, 1])
@pytest.mark.parametrize("point", [
    pytest.param("tests/cases/design_rf_card_point.toml", id="rf_card_point"),
    pytest.param("design/vco_core.toml", id="committed"),
])
def test_design_varactor_against_ngspice(tmp_path, pre_layout, point):
    _, library, spiceinit = device_fit.kit_paths()
    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    corner = fixture.load()["tt_27"]
    core = load_design(point)
    common_mode = vco.bias(core, corner).common_mode
    form = netlist.tank_device(core.varactor)["fingers"]
    lines = [f"Vnode node 0 dc {common_mode:.6f} ac 1", "Vtune vtune 0 dc 0", "Vdd vdd 0 dc 1.2",
             f"XV node vtune node vdd sg13_lv_pmos {form} pre_layout={pre_layout}", ".control", "set num_threads=1"]
    for index, vtune in enumerate(VTUNE):
        lines += [f"alter vtune dc = {vtune}", "ac lin 1 100e6 100e6", f"let cap{index} = -imag(i(vnode))/(2*pi*100e6)",
                  f"print cap{index}"]
    deck = device_fit.header("committed varactor", {"name": "tt_27", "process": "tt", "temp": 27.0}, library)
    values = device_fit.run_deck(tmp_path, "varactor", deck + "\n".join(lines + [".endc", ".end", ""]),
                                 dict(os.environ, PDK=device_fit.KIT))
    measured = device_fit.printed(values, [f"cap{index}" for index in range(len(VTUNE))], "varactor.cir")
    for vtune, spice_value in zip(VTUNE, measured):
        model = vco.varactor_capacitance(corner.varactor, core, vtune, common_mode, 0.0, pre_layout)
        assert 0.0 < model / spice_value - 1 < 0.03, f"Vtune {vtune} V: model {model:.4g} F, ngspice {spice_value:.4g} F"


# the fit holds its pair tables at one length, and the model reads them at any other
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="kahtune:miss:model_lengths: the equation model evaluates the committed 0.22 and 0.18 um pairs "
                          "with the kp, Vgs and capacitance tables of the fit's 0.13 um devices, and refuses nothing")
def test_pairs_off_the_fitted_length_are_refused():
    fit = fixture.load()["tt_27"]
    assert {COMMITTED.pair_n.l, COMMITTED.pair_p.l} == {fit.nmos.l_um, fit.pmos.l_um}
