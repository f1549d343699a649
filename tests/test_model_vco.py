import dataclasses
import math

import numpy as np
import pytest

from kahtune.design import load as load_design
from kahtune.model import equations, fixture, inductor, vco
from kahtune.model.vco import ModelError

DESIGN = load_design("design/vco_core.toml")
VTUNE = (0.0, 0.6, 1.2)
NODE = (0.0, 0.6, 1.2)


def mos(**changes):
    values = dict(
        l_um=0.13, w_um=10.0, fingers=2, density_ua_um=5.0, kp=1e-4, kp_error=0.0, vth=0.35, vgs=0.45,
        densities=(1.0, 10.0), kp_table=(1e-4, 1e-4), vgs_table=(0.40, 0.50), lambda_=0.0, e_sat=7e5, gamma=1.2,
        flicker_1mhz=5.0, c_ox=0.013, c_gg=0.0, c_gd=0.0, c_dg=0.0, c_dd=0.0, cv_vgs=(0.0, 1.2), cv_vds=(0.0, 1.2),
        c_drain=np.zeros((2, 2)), c_gate=np.zeros((2, 2)))
    values.update(changes)
    return fixture.Mos(**values)


def varactor(c_area):
    return fixture.Varactor(l_um=0.5, w_um=10.0, fingers=2, vtune=VTUNE, node=NODE, sheet_channel=30.0,
                            sheet_channel_rf=3e4, c_area=np.asarray(c_area, dtype=float))


def corner(c_area=((0.01,) * 3,) * 3, **changes):
    values = dict(name="tt_27", process="tt", temp=27.0, vdd=1.2, nmos=mos(), pmos=mos(), nmos_mirror=mos(),
                  varactor=varactor(c_area))
    values.update(changes)
    return fixture.Corner(**values)


# varactor C-V over the swing

def test_flat_cv_gives_area_times_density():
    area = DESIGN.varactor.w * DESIGN.varactor.l * 1e-12
    assert vco.varactor_capacitance(corner().varactor, DESIGN, 0.6, 0.6, 0.4) == pytest.approx(area * 0.01)


def test_cv_linear_in_node_averages_to_the_common_mode():
    table = [[0.004, 0.006, 0.008]] * 3
    area = DESIGN.varactor.w * DESIGN.varactor.l * 1e-12
    for swing in (0.0, 0.3, 0.55):
        assert vco.varactor_capacitance(corner(table).varactor, DESIGN, 0.0, 0.6, swing) == pytest.approx(area * 0.006)


def test_cv_step_averages_both_halves_of_the_swing():
    # a step at the common mode: half the cycle at each side, so the mean of the two
    fit = varactor([[0.002, 0.002, 0.010]] * 3)
    fit = dataclasses.replace(fit, node=(0.0, 0.6, 0.6000001))
    area = DESIGN.varactor.w * DESIGN.varactor.l * 1e-12
    assert vco.varactor_capacitance(fit, DESIGN, 0.0, 0.6, 0.3) == pytest.approx(area * 0.006, rel=1e-3)


def test_cv_between_tuning_rows_is_interpolated():
    table = [[0.010] * 3, [0.006] * 3, [0.002] * 3]
    area = DESIGN.varactor.w * DESIGN.varactor.l * 1e-12
    assert vco.varactor_capacitance(corner(table).varactor, DESIGN, 0.3, 0.6, 0.2) == pytest.approx(area * 0.008)


@pytest.mark.parametrize("vtune", [-0.01, 1.21])
def test_vtune_outside_the_fitted_grid_fails(vtune):
    with pytest.raises(ModelError, match="outside the fitted C-V grid"):
        vco.varactor_capacitance(corner().varactor, DESIGN, vtune, 0.6, 0.2)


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
    assert tank.c_side == pytest.approx(c_side, rel=1e-9)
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
    assert small.c_varactor == pytest.approx(vco.varactor_capacitance(fit.varactor, DESIGN, 0.6, point.common_mode, 0.0))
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
    assert vco.device_capacitance(DESIGN, fit, point, 0.0) == pytest.approx(expected, rel=1e-9)


def test_pair_capacitance_linear_in_bias_ignores_the_swing():
    ramp = np.array([[0.0, 0.0], [1.2, 1.2]]) * 1e-9
    device = mos(c_drain=ramp, c_gate=ramp.T.copy())
    fit = corner(nmos=device, pmos=device)
    point = vco.bias(DESIGN, fit)
    rest = vco.device_capacitance(DESIGN, fit, point, 0.0)
    assert vco.device_capacitance(DESIGN, fit, point, 0.2) == pytest.approx(rest, rel=1e-9)


def test_pair_capacitance_held_at_the_grid_edges():
    grid = np.array([[1.0, 2.0], [3.0, 4.0]]) * 1e-9
    rows = columns = (0.0, 1.2)
    assert vco._bilinear(grid, rows, columns, -0.5, 2.0) == pytest.approx(2.0e-9)
    assert vco._bilinear(grid, rows, columns, 0.6, 0.6) == pytest.approx(2.5e-9)
    assert vco._bilinear(grid, rows, columns, 1.5, -1.0) == pytest.approx(3.0e-9)


# whole point

def test_gate_on_tank_is_refused():
    with pytest.raises(ModelError, match="gate on vtune"):
        vco.evaluate(dataclasses.replace(DESIGN, gate_on="tank"), corner(), 0.6)


def test_unequal_pair_lengths_are_refused():
    longer = dataclasses.replace(DESIGN, pair_p=dataclasses.replace(DESIGN.pair_p, l=0.2))
    with pytest.raises(ModelError, match="one channel length"):
        vco.evaluate(longer, corner(), 0.6)


def test_loop_gain_by_hand():
    fit = corner()
    figures = vco.evaluate(DESIGN, fit, 0.6)
    # eq. 11 at kp 1e-4 and 800 uA: (sqrt(1e-4 * 60 / 0.13 * 8e-4) + sqrt(1e-4 * 160 / 0.13 * 8e-4)) / 2
    assert figures.g_active == pytest.approx((math.sqrt(1e-4 * 60 / 0.13 * 8e-4) + math.sqrt(1e-4 * 160 / 0.13 * 8e-4)) / 2)
    assert figures.loop_gain == pytest.approx(figures.g_active / figures.g_tank)


def test_committed_point_at_every_fitted_corner():
    for fit in fixture.load().values():
        for vtune in VTUNE:
            figures = vco.evaluate(DESIGN, fit, vtune)
            assert 1.5e9 < figures.frequency < 3.5e9
            assert 0 < figures.amplitude <= fit.vdd
            assert figures.loop_gain > 1
