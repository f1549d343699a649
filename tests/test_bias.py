import math
from pathlib import Path

import numpy as np
import pytest

from kahtune.bias import network, powerup, rules
from kahtune.bias.__main__ import main
from kahtune.bias.rules import BiasError, Leakage, Sizing
from kahtune.sim.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "vco.limits.toml"


def prepared(name, corner, folder):
    core = rules.load(CASES / name)
    return core, rules.prepare(core, corner, folder, LIMITS)


def sizing_row(corner, product, ratio):
    return Sizing(corner, product / 1e-24, 1e-12, ratio * 1e-22, 1e-22)


# T1 judged at the least R C^2

def test_ratio_just_past_one_fails():
    rows = [sizing_row("tt_27", 3e-16, 0.5), sizing_row("ff_85", 1e-16, 1.001)]
    verdict = rules.judge_sizing(rows)
    assert not verdict.passed
    assert "ff_85" in verdict.message


def test_ratio_just_inside_one_passes():
    rows = [sizing_row("tt_27", 3e-16, 1.5), sizing_row("ff_85", 1e-16, 0.999)]
    assert rules.judge_sizing(rows).passed


@pytest.mark.parametrize("order", [1, -1])
def test_least_product_is_picked_in_either_order(order):
    rows = [sizing_row("ss_0", 3.2e-16, 1.2), sizing_row("ff_85", 1.1e-16, 0.9)][::order]
    assert rules.binding(rows).corner == "ff_85"
    assert rules.judge_sizing(rows).passed
    rows = [sizing_row("ss_0", 1.1e-16, 1.2), sizing_row("ff_85", 3.2e-16, 0.9)][::order]
    assert rules.binding(rows).corner == "ss_0"
    assert not rules.judge_sizing(rows).passed


def test_no_filter_is_reported_and_passes():
    rows = [Sizing("tt_27", None, None, 7.1e-22, 1e-22), Sizing("ff_85", None, None, 7.3e-22, 1e-22)]
    verdict = rules.judge_sizing(rows)
    assert verdict.passed and "no filter" in verdict.message
    assert rules.binding(rows) is None


def test_filter_on_some_corners_only_fails():
    with pytest.raises(BiasError):
        rules.judge_sizing([Sizing("tt_27", None, None, 7e-22, 1e-22), sizing_row("ff_85", 1e-16, 0.9)])


# T3 limit

@pytest.mark.parametrize("order", [1, -1])
def test_drop_just_past_the_limit_fails_in_either_order(order):
    rows = [Leakage("tt_27", 0.3e-3, 1e-3, 1e-3), Leakage("ff_85", 0.7001e-3, 1e-3, 1e-3)][::order]
    verdict = rules.judge_leakage(rows)
    assert not verdict.passed and "ff_85" in verdict.message and "tt_27" not in verdict.message


@pytest.mark.parametrize("order", [1, -1])
def test_drop_just_inside_the_limit_passes_in_either_order(order):
    rows = [Leakage("tt_27", 0.3e-3, 1e-3, 1e-3), Leakage("ff_85", 0.6999e-3, 1e-3, 1e-3)][::order]
    verdict = rules.judge_leakage(rows)
    assert verdict.passed and "ff_85" in verdict.message


# T2 reading

def test_first_order_settles_at_4_6_tau():
    tau = 1e-6
    times = np.linspace(0, 20 * tau, 2001)
    assert powerup.settling(times, 1 - np.exp(-times / tau), 1.0, 20 * tau) == \
        pytest.approx(math.log(100) * tau, rel=1e-4)


def test_unsettled_run_fails():
    tau = 1e-6
    times = np.linspace(0, 4 * tau, 2001)
    with pytest.raises(BiasError, match="not settled"):
        powerup.settling(times, 1 - np.exp(-times / tau), 1.0, 4 * tau)


def test_late_settling_fails():
    tau = 1e-6
    times = np.linspace(0, 5 * tau, 2001)
    with pytest.raises(BiasError, match="too late"):
        powerup.settling(times, 1 - np.exp(-times / tau), 1.0, 5 * tau)


def test_garbled_run_fails():
    times = np.linspace(0, 1e-6, 11)
    with pytest.raises(BiasError):
        powerup.settling(times, np.ones(10), 1.0, 1e-6)
    with pytest.raises(BiasError):
        powerup.settling(times, np.full(11, np.nan), 1.0, 1e-6)


def test_run_shorter_than_five_time_constants_is_refused():
    with pytest.raises(BiasError):
        powerup.stop_time(1e6, 1e-12, span=4)
    assert powerup.stop_time(None) == powerup.SHORTEST


# inputs

def test_missing_netlist_fails():
    with pytest.raises(NetlistError, match="cannot read"):
        rules.load(CASES / "bias_missing.spice")


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError, match="XRF1"):
        rules.load(CASES / "bias_garbled.spice")


def test_command_fails_on_a_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["--netlist", str(CASES / "bias_missing.spice"), "--out", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "report.txt").exists()


def test_filter_is_found():
    core = rules.load(CASES / "bias_sized.spice")
    assert core.network.gate == "tail_gate"
    assert {element.name for element in core.filter.resistors} == {f"XRF{index}" for index in range(1, 9)}
    assert {element.name for element in core.filter.capacitors} == {"XCF1", "XCF2"}
    assert rules.load(CASES / "bias_none.spice").filter is None
    moscap = rules.load(CASES / "bias_moscap_past.spice")
    assert {element.name for element in moscap.filter.capacitors} == {f"XMC{index}" for index in range(1, 5)}


# ngspice runs

@pytest.mark.slow
def test_filter_noise_against_no_filter(tmp_path):
    totals = {}
    for name in ("bias_none", "bias_small", "bias_sized"):
        core, corner = prepared(f"{name}.spice", "tt_27", tmp_path / name)
        found = network.tail_noise(core.cell, core.network, corner.op, corner.header, tmp_path / name / "noise",
                                   [rules.F_NOISE])
        totals[name] = found.at(rules.F_NOISE)[0]
    assert totals["bias_small"] > totals["bias_none"] > totals["bias_sized"]


@pytest.mark.slow
def test_sized_filter_values(tmp_path):
    core, corner = prepared("bias_sized.spice", "tt_27", tmp_path)
    row = rules.sizing(core, corner, tmp_path)
    assert row.resistance == pytest.approx(8.0e6, rel=0.02)
    assert row.capacitance == pytest.approx(5.0e-12, rel=0.02, abs=0)
    assert row.tail > 0 and row.gate > 0


@pytest.mark.slow
@pytest.mark.parametrize("name, passed", [("bias_moscap_past.spice", False), ("bias_moscap_inside.spice", True),
                                          ("bias_sized.spice", True)])
def test_leakage_at_ff_85(tmp_path, name, passed):
    core, corner = prepared(name, "ff_85", tmp_path)
    row = rules.leakage(core, corner, tmp_path)
    assert row.drop > 0 and row.shift < 0
    assert rules.judge_leakage([row]).passed is passed


@pytest.mark.slow
def test_plain_rc_through_ngspice(tmp_path):
    tau, stop = 1e-6, 20e-6
    text = f"""first-order step
V1 in 0 pwl(0 0 1n 1)
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
set filetype=binary
tran {stop / 2000:g} {stop:g} 0 {stop / 2000:g}
let response = v(out)
write rc.raw response
.endc
.end
"""
    _, times, values = powerup.transient(tmp_path, "rc", text, "v(response)")
    assert powerup.settling(times, values, 1.0, stop) == pytest.approx(math.log(100) * tau + 0.5e-9, rel=1e-3)


@pytest.mark.slow
def test_powerup_without_filter_settles_with_the_ramp(tmp_path):
    core, corner = prepared("bias_none.spice", "tt_27", tmp_path)
    found = powerup.powerup(core, corner, tmp_path / "powerup")
    assert found.stop == powerup.SHORTEST
    assert 0.9e-6 < found.time < 1.1e-6


@pytest.mark.slow
def test_powerup_of_five_time_constants_does_not_settle(tmp_path):
    core, corner = prepared("bias_sized.spice", "tt_27", tmp_path)
    resistance = rules.resistance(core, corner, tmp_path / "rf")
    capacitance = rules.capacitance(core, corner, tmp_path / "cf")
    with pytest.raises(BiasError, match="tt_27: the tail current has not settled"):
        powerup.powerup(core, corner, tmp_path / "powerup", resistance, capacitance, span=5)


@pytest.mark.slow
def test_command_on_the_sized_filter(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["--netlist", str(CASES / "bias_sized.spice"), "--out", str(tmp_path)]) == 1
    report = (tmp_path / "report.txt").read_text()
    for heading in ("T1 filter sizing", "T3 leakage", "T2 power-up", "at commit"):
        assert heading in report
    assert "FAIL: ff_85 (least R C^2)" in report
    assert "pass: largest drop across RF" in report
