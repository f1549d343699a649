import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kahtune.bias import varactor
from kahtune.bias.network import BiasError
from kahtune.isf import BIAS, HARMONICS, OWN, Curve, IsfError, bench, terms
from kahtune.isf.__main__ import evaluate
from kahtune.isf.noise import NoiseError, Source
from kahtune.isf.slow import NET_STEP, NetPushing, Pushing, coupled_paths, slow_curves
from kahtune.model.equations import BOLTZMANN
from kahtune.sim import spice
from kahtune.sim.netlist import deck, read_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
COUPLED = CASES / "isf_coupled_core.spice"
HEAD = ".subckt vco_core outp outn vtune ibias vdd vss\n"
PAIR = "XM1 outp outn tail vss sg13_lv_nmos w=60u l=0.13u ng=12\n"
PHASE = np.arange(16) * 2 * np.pi / 16
OUTP = Curve("outp", PHASE, 0.05 + np.cos(PHASE) / 2)
CURVES = {"outp": OUTP, "outn": OUTP.shifted("outn", np.pi), "tail": Curve("tail", PHASE, 0.3 * np.cos(2 * PHASE))}


def cell_of(tmp_path, body):
    path = tmp_path / "cell.spice"
    path.write_text(HEAD + PAIR + body + ".ends vco_core\n")
    return read_cell(path)


# pushing of the tail

def test_pushing_from_its_two_runs_in_either_order():
    ahead = Pushing((95e-6, 105e-6), (2.6755e9, 2.6687e9), (0.848e-3, 0.912e-3), (0.737e-3, 0.812e-3))
    behind = Pushing((105e-6, 95e-6), (2.6687e9, 2.6755e9), (0.912e-3, 0.848e-3), (0.812e-3, 0.737e-3))
    expected = (2.6687e9 - 2.6755e9) / (0.812e-3 - 0.737e-3)
    assert ahead.per_tail == pytest.approx(expected, rel=1e-12, abs=0)
    assert behind.per_tail == pytest.approx(expected, rel=1e-12, abs=0)
    assert ahead.per_core == pytest.approx((2.6687e9 - 2.6755e9) / ((0.912e-3 - 105e-6) - (0.848e-3 - 95e-6)))


def test_pushing_without_a_current_step_fails():
    with pytest.raises(NoiseError, match="same tail current"):
        Pushing((95e-6, 105e-6), (2.67e9, 2.66e9), (0.8e-3, 0.9e-3), (0.7e-3, 0.7e-3))
    with pytest.raises(NoiseError, match="two finite values"):
        Pushing((95e-6,), (2.67e9, 2.66e9), (0.8e-3, 0.9e-3), (0.7e-3, 0.8e-3))
    with pytest.raises(NoiseError, match="two finite values"):
        Pushing((95e-6, 105e-6), (2.67e9, math.nan), (0.8e-3, 0.9e-3), (0.7e-3, 0.8e-3))


# runs of a coupled net

def net_runs(order=(0, 1), divider=(0.81, 0.80), voltage=(1.2679, 1.2781)):
    current, frequency = (-2.4e-9, 2.4e-9), (2.15424e9, 2.15144e9)
    pick = lambda values: tuple(values[index] for index in order)
    return NetPushing("vp", "outp", pick(current), pick(voltage), pick(frequency), pick(divider))


def test_net_pushing_in_either_order():
    expected = (2.15144e9 - 2.15424e9) / (1.2781 - 1.2679)
    assert net_runs().per_volt == pytest.approx(expected, rel=1e-12, abs=0)
    assert net_runs((1, 0)).per_volt == pytest.approx(expected, rel=1e-12, abs=0)
    assert net_runs().ratio == pytest.approx(0.805, rel=1e-12, abs=0)


@pytest.mark.parametrize("divider", [(0.81, 1.0), (1.0, 0.81), (0.0, 0.81), (0.81, -0.01)])
def test_divider_just_past_its_range_fails(divider):
    with pytest.raises(IsfError, match="no capacitive divider"):
        net_runs(divider=divider)


def test_divider_just_inside_its_range_passes():
    assert net_runs(divider=(0.9999, 1e-4)).ratio == pytest.approx(0.5, rel=1e-12, abs=0)


@pytest.mark.parametrize("field, value, message", [
    ("voltage", (1.27, 1.27), "both runs hold vp"),
    ("voltage", (1.27, math.nan), "two finite values of voltage"),
    ("divider", (0.8,), "two finite values of divider"),
])
def test_garbled_net_runs_fail(field, value, message):
    values = {"current": (-1e-9, 1e-9), "voltage": (1.26, 1.28), "frequency": (2.1e9, 2.2e9), "divider": (0.8, 0.8)}
    values[field] = value
    with pytest.raises(IsfError, match=message):
        NetPushing("vp", "outp", **values)


def test_oscillator_refuses_a_net_it_cannot_name():
    with pytest.raises(IsfError, match="cannot name"):
        bench.Vco("", COUPLED, 0.6, 1e-9, into={"v-p": 1e-9})


# finding the coupled nets

VARACTORS = ("XMV1 vp vtune vp vdd sg13_lv_pmos w=5u l=0.3u ng=1 m=48\n"
             "XMV2 vn vtune vn vdd sg13_lv_pmos w=5u l=0.3u ng=1 m=48\n")


def test_coupled_core_case_has_two_networks():
    found = varactor.find(read_cell(COUPLED))
    assert [(network.nets, network.tanks) for network in found] == [(("vp",), {"vp": "outp"}),
                                                                     (("vn",), {"vn": "outn"})]
    assert found[0].names == {"xmv1", "xcc1", *(f"xrb1_{index}" for index in range(1, 10))}
    assert set(found[0].inner) == {"vp", *(f"rbp{index}" for index in range(1, 9))}
    assert set(varactor.held_nets(found[0])) == {"outp", "vtune", "vdd", "vss"}


def test_a_shared_divider_makes_one_network(tmp_path):
    cell = cell_of(tmp_path, VARACTORS + "XCC1 outp vp cap_cmim w=58.8u l=58.8u\nXCC2 outn vn cap_cmim w=58.8u l=58.8u\n"
                             "XRB1 vp vb vss rhigh w=0.5u l=300u\nXRB2 vn vb vss rhigh w=0.5u l=300u\n"
                             "XRT vdd vb vss rhigh w=0.5u l=100u\nXRL vb vss vss rhigh w=0.5u l=100u\n")
    found = varactor.find(cell)
    assert len(found) == 1
    assert found[0].nets == ("vp", "vn") and found[0].tanks == {"vp": "outp", "vn": "outn"}
    assert {"xrt", "xrl"} <= found[0].names


def test_varactors_on_the_tank_make_no_network():
    assert varactor.find(read_cell(ROOT / "cells" / "vco_core.spice")) == []


@pytest.mark.parametrize("body", ["XRB1 vp vdd vss rhigh w=0.5u l=300u\nXRB2 vn vdd vss rhigh w=0.5u l=300u\n",
                                  "R1 vp outp 10k\nR2 vn outn 10k\n"])
def test_uncoupled_varactor_net_is_no_slow_path(tmp_path, body):
    cell = cell_of(tmp_path, VARACTORS + body)
    assert varactor.find(cell) == []
    assert coupled_paths(cell, "", "unused", 0.6, {}, tmp_path, 1e6) == []


@pytest.mark.parametrize("body, message", [
    ("XCC1 outp vp cap_cmim w=50u l=50u\nXCC2 outn vn cap_cmim w=50u l=50u\n", "no resistive path"),
    ("XCC1 outp vp cap_cmim w=50u l=50u\nXCC3 outn vp cap_cmim w=50u l=50u\nXCC2 outn vn cap_cmim w=50u l=50u\n"
     "XRB1 vp vdd vss rhigh w=0.5u l=300u\nXRB2 vn vdd vss rhigh w=0.5u l=300u\n", "coupled to both outn and outp"),
    ("XCC1 outp vp cap_cmim w=50u l=50u\nXCC2 outn vn cap_cmim w=50u l=50u\nXRB1 vp outp vss rhigh w=0.5u l=300u\n"
     "XRB2 vn vdd vss rhigh w=0.5u l=300u\n", "reaches outp through XRB1"),
    ("XCC1 outp vp cap_cmim w=50u l=50u\nXRB1 vp vb vss rhigh w=0.5u l=300u\nXRB2 vn vb vss rhigh w=0.5u l=300u\n"
     "XRT vdd vb vss rhigh w=0.5u l=100u\n", "vn shares a bias path"),
])
def test_garbled_coupled_networks_fail(tmp_path, body, message):
    with pytest.raises(BiasError, match=message):
        varactor.find(cell_of(tmp_path, VARACTORS + body))


def test_weighted_noise_refuses_garbled_weights(tmp_path):
    cell = read_cell(COUPLED)
    network = varactor.find(cell)[0]
    for weights, message in (({"vn": 1.0}, "not for vp"), ({"vp": 0.0}, "weight of vp"),
                             ({"vp": math.nan}, "weight of vp")):
        with pytest.raises(BiasError, match=message):
            varactor.weighted_noise(cell, network, {}, "", tmp_path, weights, 1e6)


def test_missing_noise_run_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        varactor.read_noise(tmp_path / "weighted_noise.raw", 1e6, {"xrb1_1"}, "vp", "V^2/Hz")


# terms of the sum

SLOW = {"vp": Curve("vp", PHASE, 0.8 * OUTP.value), "rbp1": Curve("rbp1", PHASE, np.zeros(16))}


def test_a_source_on_a_slow_net_goes_through_the_harmonics_only():
    found = terms([Source("XMV1", "vp", "vtune", 2e-22, 5e-22), Source("XM1", "outp", "tail", 1e-22, 3e-22)],
                  CURVES, SLOW)
    varactor_term, pair = found
    scaled = 0.8 * OUTP.value
    assert varactor_term.kind == HARMONICS and varactor_term.flicker == 0.0 and varactor_term.gamma_mean == 0.0
    assert varactor_term.gamma_rms == pytest.approx(math.sqrt(np.mean(scaled**2) - np.mean(scaled)**2), rel=1e-9)
    assert pair.kind == OWN and pair.flicker == 3e-22


def test_a_net_without_gamma_or_slow_path_fails_with_its_sources():
    sources = [Source("XMV1", "vx", "vtune", 2e-22, 0.0), Source("passive_vx_vss", "vx", "vss", 1e-24, 0.0),
               Source("XM1", "outp", "tail", 1e-22, 3e-22), Source("XMV2", "vy", "vtune", 2e-22, 0.0)]
    with pytest.raises(IsfError, match="net vx carries XMV1, passive_vx_vss; net vy carries XMV2, with no Gamma "
                                       "and on no slow path"):
        terms(sources, CURVES, SLOW)
    with pytest.raises(IsfError, match="net vp carries XMV1"):
        terms([Source("XMV1", "vp", "vtune", 2e-22, 0.0)], CURVES)


def test_slow_curves_scale_the_tank_node_and_zero_the_chain():
    network = varactor.find(read_cell(COUPLED))[0]
    path = SimpleNamespace(network=network, pushes={"vp": net_runs()})
    found = slow_curves([path], CURVES)
    assert np.allclose(found["vp"].value, 0.805 * OUTP.value, rtol=1e-12, atol=0)
    assert set(found) == set(network.inner) and not np.any(found["rbp8"].value)
    with pytest.raises(IsfError, match="no Gamma at outp"):
        slow_curves([path], {"tail": CURVES["tail"]})


# the pn path on the coupled case at tt_27, Vtune 0.6 V

FOUR_KT = 4 * BOLTZMANN * 300.15


@pytest.fixture(scope="module")
def coupled_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coupled")
    header = spice.header(spice.corner("tt_27", ROOT / "signoff" / "vco.limits.toml"))
    result, total, pn, _, _ = evaluate(header, COUPLED, 0.6, 1.2, folder, bench.SHORT)
    return header, folder, result, total, pn


@pytest.mark.slow
def test_pn_path_carries_the_coupled_nets(coupled_run):
    _, _, result, total, pn = coupled_run
    assert sorted(result.curves) == ["outn", "outp", "tail"]
    assert [path.network.nets for path in total.paths] == [("vp",), ("vn",)]
    on_coupled = [term for term in total.terms if {term.plus, term.minus} & {"vp", "vn"}]
    assert {(term.name, term.plus) for term in on_coupled if term.kind == BIAS} >= {
        ("rhigh x9", "vp"), ("rhigh x9", "vn"), ("XMV1", "vp"), ("XMV2", "vn")}
    assert {term.name for term in on_coupled if term.kind == HARMONICS} >= {"XMV1", "XMV2"}
    assert all(term.kind in (BIAS, HARMONICS) for term in on_coupled)
    assert math.isfinite(pn) and pn < -100


# the net's mean moves by about twice the step between the two runs, and the right way
@pytest.mark.slow
def test_runs_move_the_net_by_the_step(coupled_run):
    _, _, _, total, _ = coupled_run
    for path in total.paths:
        for push in path.pushes.values():
            assert push.voltage[1] - push.voltage[0] == pytest.approx(2 * NET_STEP, rel=0.1, abs=0)
            assert 0.6 < push.ratio < 0.95


def chain_resistance(header, cell, folder):
    chain = [element.line for element in cell.elements if element.name.startswith("XRB1_")]
    body = "\n".join([*chain, "Vtop vp 0 dc 1", "Vbottom vdd 0 dc 0", "Vbulk vss 0 dc 0"])
    output = spice.run(folder, "rb", deck("RB1 at 1 V", header, body, "op\nlet rb_current = -i(Vtop)\nprint rb_current\n"))
    return 1 / spice.printed(output, ["rb_current"], folder / "rb.sp")["rb_current"]


def net_capacitance(header, cell, op, folder, frequency):
    lines = [element.line for element in cell.elements if element.name in ("XCC1", "XMV1")]
    lines += [f"Vnet vp 0 dc {op['vp']:.12g} ac 1", f"Vtank outp 0 dc {op['outp']:.12g}",
              f"Vtune vtune 0 dc {op['vtune']:.12g}", f"Vwell vdd 0 dc {op['vdd']:.12g}"]
    control = f"ac lin 1 {frequency:g} {frequency:g}\nlet c_net = imag(-i(Vnet)) / (2 * pi * {frequency:g})\nprint c_net\n"
    output = spice.run(folder, "cnet", deck("vp to ground", header, "\n".join(lines), control))
    return spice.printed(output, ["c_net"], folder / "cnet.sp")["c_net"]


# RB1's term against 4kT RB / (1 + (w RB C)^2) through the same df/dV, with RB from a dc run of the chain alone
# and C from an ac run of XCC1 and XMV1 alone with vp at its operating point
@pytest.mark.slow
def test_rb_term_against_a_low_passed_four_kt_r(coupled_run):
    header, folder, _, total, _ = coupled_run
    cell = read_cell(COUPLED)
    resistance = chain_resistance(header, cell, folder)
    capacitance = net_capacitance(header, cell, total.op, folder, 1e6)
    omega = 2 * math.pi * 1e6
    hand = FOUR_KT * resistance / (1 + (omega * resistance * capacitance) ** 2)

    path = total.paths[0]
    term = next(term for term in total.terms if term.name == "rhigh x9" and term.plus == "vp")
    per_volt = path.pushes["vp"].per_volt
    assert term.flicker / per_volt**2 == pytest.approx(hand, rel=0.2, abs=0)
    assert 1.8e6 < resistance < 2.4e6 and 5e-12 < capacitance < 8e-12


# df/dV of vp against two settled runs with RB1's end moved -+5 mV by a source in a copy of the case
@pytest.mark.slow
def test_per_volt_against_a_moved_bias(coupled_run, tmp_path):
    header, _, _, total, _ = coupled_run
    text = COUPLED.read_text().replace("XRB1_9 rbp8 vdd vss", "XRB1_9 rbp8 vbp vss")
    text = text.replace(".ends vco_core", "Vbp vbp vdd dc {bias_step}\n.ends vco_core")
    frequencies, levels = [], []
    for index, step in enumerate((-NET_STEP, NET_STEP)):
        netlist = tmp_path / f"moved_{index}.spice"
        netlist.write_text(text)
        oscillator = bench.Vco(header + f".param bias_step={step:.6g}\n", netlist, 0.6, bench.coil(COUPLED),
                               watch=("vp",))
        state = bench.settle(oscillator, tmp_path / f"run_{index}")
        frequencies.append(1 / state.period)
        levels.append(state.means["vp"])
    moved = (frequencies[1] - frequencies[0]) / (levels[1] - levels[0])
    assert total.paths[0].pushes["vp"].per_volt == pytest.approx(moved, rel=0.1, abs=0)
    assert moved < 0
