import numpy as np
import pytest

from kahtune.model import equations


def test_figure_of_merit_matches_table_7():
    assert round(float(equations.figure_of_merit(-124.9, 8.2e-3, 2.6e9, 1e6)), 1) == 184.1


def test_series_to_parallel_at_2nh():
    """Table 2 of "Optimizing LC VCO Performances Through a Heuristic", L = 2 nH at 2.6 GHz.

    omega = 2 pi 2.6e9 = 1.63363e10 rad/s
    omega R_S C_S = 1.63363e10 * 1170 * 155e-15 = 2.96258, squared 8.77691
    omega^2 R_S C_S^2 = (omega C_S)^2 R_S = (2.53212e-3)^2 * 1170 = 7.50163e-3 S
    R_pL = (1 + 8.77691) / 7.50163e-3 = 1303.3 ohm
    C_pL = 155 fF / 9.77691 = 15.854 fF
    """
    r_parallel, c_parallel = equations.series_to_parallel(1.17e3, 155e-15, 2.6e9)
    assert r_parallel == pytest.approx(1303.3, rel=5e-3)
    assert c_parallel == pytest.approx(15.854e-15, rel=5e-3, abs=0)


def test_series_to_parallel_keeps_admittance():
    omega = 2 * np.pi * 2.6e9
    r_parallel, c_parallel = equations.series_to_parallel(1.17e3, 155e-15, 2.6e9)
    series = 1 / (1.17e3 + 1 / (1j * omega * 155e-15))
    parallel = 1 / r_parallel + 1j * omega * c_parallel
    assert parallel == pytest.approx(series, rel=1e-12)


def test_varactor_series_resistance():
    # finger 164 / 32 = 5.125 um, channel 300 * 0.5 / 5.125 = 29.2683 ohm, poly 7 * 5.125 / 0.5 = 71.75 ohm
    # (29.2683 + 71.75) / (12 * 32) = 0.263068 ohm
    resistance = equations.varactor_series_resistance(164e-6, 0.5e-6, 32, 300.0, 7.0)
    assert resistance == pytest.approx(0.263068, rel=5e-3)


# constraints at their limits


@pytest.mark.parametrize("g_active, met", [(2.001e-3, True), (1.999e-3, False)])
def test_startup_margin(g_active, met):
    assert (equations.startup_margin(g_active, 1e-3) >= 0) == met


def test_startup_margin_alpha():
    assert equations.startup_margin(2.9e-3, 1e-3, alpha_min=3.0) < 0
    assert equations.startup_margin(3.1e-3, 1e-3, alpha_min=3.0) >= 0


# 2 nH with 2 pF resonates at 2516.46 MHz, with 1.4 pF at 3007.75 MHz
@pytest.mark.parametrize("f_min, met", [(2.5170e9, True), (2.5160e9, False)])
def test_tuning_margin_low(f_min, met):
    low, high = equations.tuning_margins(2e-9, 1.4e-12, 2e-12, f_min, 2.8e9)
    assert (low >= 0) == met
    assert high > 0


@pytest.mark.parametrize("f_max, met", [(3.0070e9, True), (3.0085e9, False)])
def test_tuning_margin_high(f_max, met):
    low, high = equations.tuning_margins(2e-9, 1.4e-12, 2e-12, 2.52e9, f_max)
    assert (high >= 0) == met
    assert low > 0


@pytest.mark.parametrize("d, met", [(299.9e-6, True), (300.1e-6, False)])
def test_diameter_margin(d, met):
    assert (equations.diameter_margin(d, 300e-6) >= 0) == met


@pytest.mark.parametrize("i_bias, met", [(3.99e-3, True), (4.01e-3, False)])
def test_current_margin(i_bias, met):
    assert (equations.current_margin(i_bias, 4e-3) >= 0) == met


@pytest.mark.parametrize("v_tank, met", [(1.001, True), (0.999, False)])
def test_amplitude_margin(v_tank, met):
    assert (equations.amplitude_margin(v_tank, 1.0) >= 0) == met


@pytest.mark.parametrize("pn_dbc, met", [(-120.1, True), (-119.9, False)])
def test_phase_noise_margin(pn_dbc, met):
    assert (equations.phase_noise_margin(pn_dbc, -120.0) >= 0) == met


# worst corner


@pytest.mark.parametrize("margins, value, index", [([0.5, -0.2, 0.1], -0.2, 1), ([0.1, -0.2, 0.5], -0.2, 1),
                                                   ([-0.3, 0.4], -0.3, 0), ([0.4, -0.3], -0.3, 1)])
def test_worst_margin_picks_least(margins, value, index):
    assert equations.worst_margin(np.array(margins)) == (value, index)


@pytest.mark.parametrize("margins", [[], [0.1, np.nan, 0.3]])
def test_worst_margin_refuses(margins):
    with pytest.raises(ValueError, match="margins"):
        equations.worst_margin(np.array(margins))


# tank amplitude


def test_tank_amplitude_clamps_at_supply():
    # 4 * 3 mA / (pi * 2 mS) = 1.90986 V
    assert equations.tank_amplitude(3e-3, 2e-3, 1.5) == pytest.approx(1.5)
    assert equations.tank_amplitude(3e-3, 2e-3, 2.5) == pytest.approx(1.90986, rel=1e-5)


def test_tank_amplitude_broadcasts():
    amplitude = equations.tank_amplitude(np.array([1e-3, 3e-3]), 2e-3, np.array([[1.5], [2.5]]))
    assert amplitude.shape == (2, 2)
    assert amplitude == pytest.approx(np.array([[0.63662, 1.5], [0.63662, 1.90986]]), rel=1e-5)


# phase noise


PHASE_NOISE = dict(f_offset=1e6, l_tank=4e-9, f0=2.6e9, v_tank=1.5, g_inductor=2e-3, g_varactor=1e-3,
                   gamma_n=1.0, gamma_p=2.0, g_d0_n=5e-3, g_d0_p=4e-3, temp_c=27.0)


def test_phase_noise_hand_point():
    # A = (4e-9)^2 (2 pi 2.6e9)^4 / (16 pi^2 (1e6)^2 1.5^2) = 16e-18 * 7.12218e40 / 3.55306e14 = 3.20723e9
    # B = 2 k 300.15 K (2 + 1 + 1 * 5 + 2 * 4) mS = 8.28804e-21 * 16e-3 = 1.32609e-22
    # 10 log10(A B) = -123.713 dBc/Hz
    assert equations.phase_noise(**PHASE_NOISE) == pytest.approx(-123.713, abs=0.1)


@pytest.mark.parametrize("name", ["v_tank", "f_offset"])
def test_phase_noise_falls_6db_per_doubling(name):
    doubled = dict(PHASE_NOISE, **{name: 2 * PHASE_NOISE[name]})
    drop = equations.phase_noise(**PHASE_NOISE) - equations.phase_noise(**doubled)
    assert drop == pytest.approx(6.0206, abs=1e-3)


def test_phase_noise_single_gamma_is_the_paper_form():
    same = dict(PHASE_NOISE, gamma_n=1.5, gamma_p=1.5)
    noise = 2 * equations.BOLTZMANN * 300.15 * (2e-3 + 1e-3 + 1.5 * (5e-3 + 4e-3))
    expected = 10 * np.log10(3.20723e9 * noise)
    assert equations.phase_noise(**same) == pytest.approx(expected, abs=1e-3)


# garbled input


@pytest.mark.parametrize("call, name", [
    (lambda: equations.series_to_parallel(1.17e3, 155e-15, np.nan), "freq"),
    (lambda: equations.varactor_width(-1e-12, 5e-3, 0.5e-6), "c_varactor_max"),
    (lambda: equations.phase_noise(**dict(PHASE_NOISE, f_offset=0.0)), "f_offset"),
    (lambda: equations.active_conductance(300e-6, 50e-6, 80e-6, 150e-6, 0.13e-6, np.inf), "i_bias"),
    (lambda: equations.active_conductance(300e-6, 50e-6, 80e-6, 150e-6, 0.13e-6, 1e-3, -0.2e-6), "length_p"),
    (lambda: equations.channel_conductance(3e-3, 0.13e-6, 0.0), "e_sat"),
    (lambda: equations.startup_margin(5e-3, "abc"), "g_tank"),
    (lambda: equations.tank_amplitude(3e-3, [2e-3, -1e-3], 2.5), "g_tank"),
])
def test_bad_input_is_refused(call, name):
    with pytest.raises(ValueError, match=name):
        call()
