import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kahtune.design import load
from kahtune.isf import BIAS, HARMONICS, Curve, IsfError, Term, cycle_mean, device_gamma, gamma, level, phase_noise, \
    q_max, shares, terms
from kahtune.isf import bench
from kahtune.isf.check import EQ21_GATE_DB, SHORT_AGREEMENT, at_oscillation, judge
from kahtune.isf.noise import Source
from kahtune.model.inductor import inductance
from kahtune.sim import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def sampled(function, count=16):
    phase = np.arange(count) * 2 * np.pi / count
    return phase, function(phase)


# definitions against hand figures

def test_q_max_by_hand():
    # 2 nH at 2.6 GHz resonates with 1.8734 pF, and 0.5 V on it is 0.9367 pC
    assert q_max(2e-9, 2.6e9, 0.5) == pytest.approx(0.5 * 1.8734e-12, rel=1e-4, abs=0)


def test_q_max_of_a_differential_tank_is_c_diff_times_the_differential_peak():
    l_diff, f0, v_diff = 7.6e-9, 2.6e9, 1.1
    c_diff = 1 / ((2 * math.pi * f0) ** 2 * l_diff)
    assert q_max(l_diff / 2, f0, v_diff / 2) == pytest.approx(c_diff * v_diff, rel=1e-12, abs=0)


@pytest.mark.parametrize("bad", [0.0, -1e-9, float("nan"), "2n", None])
def test_q_max_refuses_garbled_input(bad):
    with pytest.raises(IsfError):
        q_max(bad, 2.6e9, 0.5)


def test_gamma_normalisation_by_hand():
    # a 0.01 rad step from 1% of q_max is Gamma = 1
    assert gamma([0.01], 0.01e-12, 1e-12)[0] == pytest.approx(1.0)


def test_gamma_refuses_a_step_that_is_not_finite():
    with pytest.raises(IsfError):
        gamma([0.01, float("nan")], 1e-14, 1e-12)


def test_curve_of_a_cosine():
    curve = Curve("a", *sampled(np.cos))
    assert curve.rms == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert curve.mean == pytest.approx(0.0, abs=1e-9)


def test_curve_shift_by_half_a_cycle_negates_a_cosine():
    curve = Curve("outp", *sampled(np.cos)).shifted("outn", math.pi)
    assert curve.at(np.array([0.0]))[0] == pytest.approx(-1.0, abs=1e-9)


def test_curve_needs_four_samples():
    with pytest.raises(IsfError):
        Curve("a", np.array([0.0, 1.0, 2.0]), np.array([1.0, 0.0, -1.0]))


def test_device_gamma_takes_minus_less_plus_and_zero_on_supplies():
    curves = {"outp": Curve("outp", *sampled(np.cos)), "tail": Curve("tail", *sampled(lambda x: 0.5 + 0 * x))}
    assert np.mean(device_gamma(curves, "outp", "tail")[1]) == pytest.approx(0.5, abs=1e-9)
    assert np.mean(device_gamma(curves, "vdd", "tail")[1]) == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(IsfError):
        device_gamma(curves, "outn", "vss")
    with pytest.raises(IsfError):
        device_gamma(curves, "vdd", "vss")


def test_cycle_mean_on_uneven_samples():
    phase = np.array([0.0, 0.5, 1.0, 2.5, 4.0, 5.5])
    assert cycle_mean(phase, np.ones(6) * 3) == pytest.approx(3.0)
    assert cycle_mean(phase, phase * 0 + np.where(phase < 3, 1.0, -1.0)) != pytest.approx(np.mean(np.where(phase < 3, 1.0, -1.0)))


def test_phase_noise_by_hand():
    # 1e-22 A2/Hz white through Gamma_rms 0.5 with q_max 1 pC at 1 MHz
    expected = 10 * math.log10(1e-22 * 0.25 / (8 * math.pi**2 * 1e12 * 1e-24))
    term = Term("m", 1e-22, 0.0, 0.5, 0.0)
    assert phase_noise([term], 1e-12) == pytest.approx(expected, abs=1e-9)


def test_flicker_enters_through_the_mean_only():
    white = Term("m", 1e-22, 0.0, 0.5, 0.2)
    both = Term("m", 1e-22, 4e-22, 0.5, 0.2)
    assert both.power - white.power == pytest.approx(4e-22 * 0.04, rel=1e-9, abs=0)
    assert Term("m", 0.0, 4e-22, 0.5, 0.0).power == 0.0


def test_terms_and_sum_of_two_sources():
    curves = {"outp": Curve("outp", *sampled(np.cos))}
    found = terms([Source("a", "outp", "vdd", 2e-22, 0.0), Source("b", "vss", "outp", 1e-22, 0.0)], curves)
    assert [term.gamma_rms for term in found] == pytest.approx([1 / math.sqrt(2)] * 2, rel=0.01)
    total = phase_noise(found, 1e-12)
    assert total == pytest.approx(10 * math.log10(3e-22 * 0.5 / (8 * math.pi**2 * 1e12 * 1e-24)), abs=0.05)


# breakdown by device and kind

SUM = [Term("pair", 1e-22, 3e-22, 0.5, 0.1), Term("diode", 0.0, 2e-21, 0.0, 0.3, "tail", "vss", BIAS),
       Term("tail", 1e-22, 0.0, 0.4, 0.0, "tail", "vss", HARMONICS), Term("coil", 2e-23, 0.0, 0.8, 0.0)]


def test_shares_add_up_to_the_sum():
    parts = shares(SUM)
    assert level(sum(part.power for part in parts), 1e-12) == pytest.approx(phase_noise(SUM, 1e-12), abs=0.1)
    assert level(sum(part.power for part in parts), 1e-12) == pytest.approx(phase_noise(SUM, 1e-12), abs=1e-9)
    assert [(part.name, part.kind) for part in parts] == [
        ("diode", "bias path"), ("pair", "white"), ("tail", "white at the harmonics"), ("coil", "white"),
        ("pair", "flicker")]


def test_shares_are_sorted_whatever_the_order_of_the_terms():
    assert shares(SUM) == shares(list(reversed(SUM)))


def test_a_device_taken_out_lowers_the_sum():
    total = phase_noise(SUM, 1e-12)
    for index in range(len(SUM)):
        assert phase_noise(SUM[:index] + SUM[index + 1:], 1e-12) < total


def test_a_term_of_unknown_kind_fails():
    with pytest.raises(IsfError, match="unknown kind"):
        shares([Term("m", 1e-22, 0.0, 0.5, 0.0, kind="other")])


def test_phase_noise_of_nothing_fails():
    with pytest.raises(IsfError):
        phase_noise([], 1e-12)
    with pytest.raises(IsfError):
        phase_noise([Term("m", 0.0, 0.0, 0.5, 0.0)], 1e-12)


# zero crossings and phase steps on synthetic waveforms

def test_period_reads_only_the_settled_part():
    # samples before the start that no cubic can cross, as the first nanoseconds from the operating point
    period = 1 / 2.6e9
    time = np.arange(0, 40 * period, period / 100)
    value = np.sin(2 * np.pi * time / period)
    value[(time > 2 * period) & (time < 10 * period) & (np.arange(time.size) % 3 == 0)] = np.nan
    with pytest.raises(IsfError, match="left the interval"):
        bench.crossings(time, value)
    found, last = bench.period(time, value, 20 * period)
    assert found == pytest.approx(period, rel=1e-6, abs=0)
    assert last > 38 * period


def test_crossings_of_a_sine_on_an_uneven_grid():
    rng = np.random.default_rng(7)
    period = 1 / 2.6e9
    time = np.cumsum(rng.uniform(0.5, 1.5, 4000)) * period / 100
    times, rising = bench.crossings(time, np.sin(2 * np.pi * time / period))
    expected = np.arange(1, len(times) + 1) * period / 2
    assert np.max(np.abs(times - expected)) < 1e-6 * period
    assert rising[1] and not rising[0]


def synthetic(period, impulses, steps, time):
    phase = np.zeros_like(time)
    ramp = period / 5
    for start, step in zip(impulses, steps):
        phase += step * np.clip((time - start) / ramp, 0.0, 1.0)
    return np.sin(2 * np.pi * time / period + phase)


def test_phase_steps_recover_known_steps_and_phases():
    period = 1 / 2.6e9
    time = np.linspace(0, 60 * period, 60 * 400 + 1)
    fractions = [0.0, 0.25, 0.5, 0.75]
    impulses = [(10 + 10 * m + fraction) * period for m, fraction in enumerate(fractions)]
    steps = [0.010, -0.004, 0.002, 0.007]
    reference = np.sin(2 * np.pi * time / period)
    found = bench.phase_steps(time, reference, synthetic(period, impulses, steps, time), impulses, 0.0,
                              time[-1], period)
    assert found.step == pytest.approx(steps, abs=1e-6)
    # each impulse meets the copy at its own phase, which carries the steps before it
    met = [2 * np.pi * f + sum(steps[:j]) for j, f in enumerate(fractions)]
    assert found.largest_before == 0.0
    assert np.mod(found.phase, 2 * np.pi) == pytest.approx(met, abs=1e-3)


def test_phase_steps_follow_a_copy_past_half_a_cycle():
    period = 1 / 2.6e9
    time = np.linspace(0, 120 * period, 120 * 400 + 1)
    impulses = [(10 + 8 * m + m / 12) * period for m in range(12)]
    steps = [-0.3] * 12
    reference = np.sin(2 * np.pi * time / period)
    found = bench.phase_steps(time, reference, synthetic(period, impulses, steps, time), impulses, 0.0,
                              time[-1], period)
    assert found.step == pytest.approx(steps, abs=1e-6)


def test_phase_steps_refuse_a_copy_that_slipped_a_cycle():
    period = 1 / 2.6e9
    time = np.linspace(0, 30 * period, 30 * 200 + 1)
    reference = np.sin(2 * np.pi * time / period)
    slipped = np.sin(2 * np.pi * time / period * 1.05)
    with pytest.raises(IsfError):
        bench.phase_steps(time, reference, slipped, [10 * period], 0.0, time[-1], period)


# the gate of make check-isf

def curves_of(rms):
    return {net: Curve(net, *sampled(lambda x, r=value: r * math.sqrt(2) * np.cos(x))) for net, value in rms.items()}


def linear(error):
    return [bench.Linearity("outp", np.zeros(3), np.full(3, 0.01), np.full(3, 0.02 + error), 0.002)]


@pytest.mark.parametrize("gap", [EQ21_GATE_DB + 0.01, -(EQ21_GATE_DB + 0.01)])
def test_eq21_gate_fails_just_past_either_side(gap):
    full = curves_of({"outp": 0.5})
    failures = judge(-110 + gap, -110, full, full, linear(0.0))
    assert len(failures) == 1 and "eq. 21" in failures[0]


@pytest.mark.parametrize("gap", [EQ21_GATE_DB - 0.01, -(EQ21_GATE_DB - 0.01)])
def test_eq21_gate_passes_just_inside(gap):
    full = curves_of({"outp": 0.5})
    assert judge(-110 + gap, -110, full, full, linear(0.0)) == []


@pytest.mark.parametrize("ratio", [1 + SHORT_AGREEMENT + 0.005, 1 - SHORT_AGREEMENT - 0.005])
def test_short_form_past_its_agreement_fails_either_way(ratio):
    failures = judge(-110, -110, curves_of({"outp": 0.5, "tail": 0.3}), curves_of({"outp": 0.5 * ratio, "tail": 0.3}),
                     linear(0.0))
    assert len(failures) == 1 and "outp" in failures[0]


def test_short_form_missing_a_net_fails():
    failures = judge(-110, -110, curves_of({"outp": 0.5, "tail": 0.3}), curves_of({"outp": 0.5}), linear(0.0))
    assert failures == ["the short form has no Gamma at tail"]


def test_linearity_just_past_its_tolerance_fails():
    assert judge(-110, -110, curves_of({"outp": 0.5}), curves_of({"outp": 0.5}), linear(0.0021))
    assert not judge(-110, -110, curves_of({"outp": 0.5}), curves_of({"outp": 0.5}), linear(0.0019))


# netlist and raw file

def test_coil_of_the_design_netlist():
    spiral = load(ROOT / "design/vco_core.toml").spiral
    expected = inductance(spiral.w * 1e-6, spiral.s * 1e-6, spiral.d * 1e-6, spiral.nr_r)
    assert 4e-9 < expected < 10e-9
    assert bench.coil(ROOT / "cells/vco_core.spice") == pytest.approx(float(expected), rel=1e-3, abs=0)


@pytest.mark.parametrize("case", ["isf_two_coils.spice", "isf_no_coil.spice", "isf_coil_without_d.spice"])
def test_coil_refuses_a_netlist_without_exactly_one_complete_coil(case):
    with pytest.raises((IsfError, spice.SpiceError)):
        bench.coil(CASES / case)


def test_raw_reader_refuses_text(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: nothing\nNo. Variables: 2\n")
    with pytest.raises(spice.SpiceError):
        spice.read_raw(path)


def test_raw_reader_refuses_a_short_file(tmp_path):
    path = tmp_path / "short.raw"
    path.write_bytes(b"Flags: real\nNo. Variables: 2\nNo. Points: 4\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                     b"Binary:\n" + np.zeros(5).tobytes())
    with pytest.raises(spice.SpiceError):
        spice.read_raw(path)


def test_raw_reader_reads_doubles(tmp_path):
    path = tmp_path / "good.raw"
    table = np.array([[0.0, 1.0], [1e-12, 1.000000000001]])
    path.write_bytes(b"Flags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                     b"Binary:\n" + table.tobytes())
    vectors = spice.read_raw(path)
    assert vectors["v(a)"][1] - 1.0 == pytest.approx(1e-12, rel=1e-3, abs=0)


@pytest.mark.parametrize("text", ["8x8", "", "u8", "1..2"])
def test_spice_number_refuses_garbled_text(text):
    with pytest.raises(spice.SpiceError):
        spice.number(text)


def test_corner_of_another_name_fails():
    with pytest.raises(spice.SpiceError):
        spice.corner("nokit_27")


# the ideal LC oscillator of the testbench

def fundamental(curve):
    """Amplitude and phase of Gamma's first harmonic, against cos(theta) with theta = 0 at the rising crossing."""
    z = 2 * (cycle_mean(curve.phase, curve.value * np.cos(curve.phase))
             - 1j * cycle_mean(curve.phase, curve.value * np.sin(curve.phase)))
    return abs(z), float(np.angle(z))


def ideal_verdict(curve):
    amplitude, offset = fundamental(curve)
    return abs(curve.rms / (1 / math.sqrt(2)) - 1) <= 0.03 and abs(amplitude - 1) <= 0.05 and abs(offset) <= 0.1


def test_ideal_verdict_catches_factor_two_sign_and_half_cycle():
    good = Curve("a", *sampled(np.cos, 32))
    assert ideal_verdict(good)
    assert not ideal_verdict(Curve("a", good.phase, 2 * good.value))
    assert not ideal_verdict(Curve("a", good.phase, -good.value))
    assert not ideal_verdict(good.shifted("a", math.pi))


@needs_ngspice
@pytest.mark.slow
def test_ideal_lc_gamma_is_a_unit_cosine(tmp_path):
    oscillator = bench.IdealLc()
    form = bench.Form(32, 12, ("a",))
    result = bench.measure(oscillator, tmp_path, form)
    curve = result.curves["a"]
    assert ideal_verdict(curve), (curve.rms, fundamental(curve))
    # q_max is the testbench's own capacitance times the settled peak
    assert result.q == pytest.approx(oscillator.capacitance * result.state.amplitude, rel=0.01)
    assert all(item.passed for item in bench.linearity(oscillator, tmp_path, form, result))


@needs_ngspice
@pytest.mark.slow
def test_ideal_lc_at_a_10_ps_step_fails_the_gamma_rms_tolerance(tmp_path):
    oscillator = bench.IdealLc()
    steps_per_period = (1 / 2.6e9) / 10e-12
    result = bench.measure(oscillator, tmp_path, bench.Form(32, 12, ("a",)), steps_per_period=steps_per_period)
    assert abs(result.curves["a"].rms / (1 / math.sqrt(2)) - 1) > 0.03


# commands

def test_pn_command_outside_signoff_fails(monkeypatch, capsys):
    from kahtune.isf.__main__ import main
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VTUNE", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert main([]) == 1
    assert "runs under signoff" in capsys.readouterr().err


def test_check_without_a_netlist_fails(tmp_path, capsys):
    from kahtune.isf.check import main
    assert main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "check")]) == 2
    assert "no netlist" in capsys.readouterr().err


def test_eq21_at_the_oscillators_own_carrier_and_peak():
    # twice the carrier at one inductance is a quarter of the capacitance, +12.04 dB; twice the peak -6.02 dB
    assert at_oscillation(-110.0, 2e9, 1.0, 4e9, 1.0) == pytest.approx(-110.0 + 40 * math.log10(2), abs=1e-12)
    assert at_oscillation(-110.0, 2e9, 1.0, 2e9, 2.0) == pytest.approx(-110.0 - 20 * math.log10(2), abs=1e-12)
    assert at_oscillation(-110.0, 3.1135e9, 0.8151, 2.7116e9, 0.9209) == pytest.approx(-113.46, abs=0.01)


@pytest.mark.parametrize("values", [(0.0, 1.0, 2e9, 1.0), (2e9, -1.0, 2e9, 1.0), (2e9, 1.0, float("nan"), 1.0),
                                    (2e9, 1.0, 2e9, "0.9")])
def test_eq21_at_a_carrier_refuses_a_value_that_is_not_positive(values):
    with pytest.raises(IsfError):
        at_oscillation(-110.0, *values)
