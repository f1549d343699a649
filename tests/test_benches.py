import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OSC = ROOT / "benches/vco/osc.sp"
TUNE = ROOT / "benches/vco/tune.sp"
SINE_CELL = ROOT / "tests/cases/bench_vco_tanh.spice"
EMPTY_CELL = ROOT / "tests/cases/bench_vco_none.spice"

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SCALE = 0.25


class BenchError(RuntimeError):
    pass


def read_figures(text, names):
    """Take the figures a deck printed; any ngspice error or a missing or unreadable figure raises."""
    for line in text.splitlines():
        if line.startswith("Error") or line.rstrip().endswith("failed!"):
            raise BenchError(line)
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable figure: {line}") from None
            if not math.isfinite(value):
                raise BenchError(f"figure is not finite: {line}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure printed for {', '.join(missing)}")
    return found


def within(measured, true, tolerance):
    return abs(measured - true) <= tolerance * abs(true)


def run_deck(deck, cell, folder, **params):
    """Run a bench the way the sign-off tool lays it out: its own header in place of the title line."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    body = deck.read_text().splitlines()[1:]
    header = ["* bench test", ".temp 27", ".param vdd=1.2"]
    header += [f".param {name}={value}" for name, value in params.items()]
    header.append(f".include {cell}")
    path = folder / f"{deck.stem}.sp"
    path.write_text("\n".join(header + body) + "\n")
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=120
    )
    return result.stdout + result.stderr


def sine(**changes):
    values = {
        "bench_f0": 2.6e9,
        "bench_span": 0.3e9,
        "bench_centre": 0.4,
        "bench_scale": SCALE,
        "bench_amp": 1.0,
        "bench_load": 1e-3,
    }
    values.update(changes)
    return values


def tanh_curve(params, vtune):
    return params["bench_f0"] + params["bench_span"] * math.tanh(
        (vtune - params["bench_centre"]) / params["bench_scale"]
    )


# figure reader

def test_reader_takes_printed_figures():
    text = "tfirst              =  4.001128e-08\nf_ghz = 2.6000000e+00\namp_diff_v = 1.0e+00\n"
    assert read_figures(text, ["f_ghz", "amp_diff_v"]) == {"f_ghz": 2.6, "amp_diff_v": 1.0}


def test_reader_refuses_garbled_value():
    with pytest.raises(BenchError):
        read_figures("f_ghz = 2.6e+0x\n", ["f_ghz"])


def test_reader_refuses_nan():
    with pytest.raises(BenchError):
        read_figures("f_ghz = nan\n", ["f_ghz"])


def test_reader_refuses_missing_figure():
    with pytest.raises(BenchError):
        read_figures("f_ghz = 2.6\n", ["f_ghz", "amp_diff_v"])


def test_reader_refuses_ngspice_error():
    text = "Error: measure  tfirst  when(WHEN) : out of interval\nf_ghz = 2.6\n"
    with pytest.raises(BenchError):
        read_figures(text, ["f_ghz"])


@pytest.mark.parametrize("measured", [0.949, 1.051])
def test_tolerance_just_past_five_percent(measured):
    assert not within(measured, 1.0, 0.05)


@pytest.mark.parametrize("measured", [0.951, 1.049])
def test_tolerance_just_inside_five_percent(measured):
    assert within(measured, 1.0, 0.05)


# osc bench

@pytest.mark.slow
@pytest.mark.parametrize("frequency, amplitude", [(2.6e9, 1.0), (2.9e9, 0.7)])
def test_osc_reads_known_sine(tmp_path, frequency, amplitude):
    params = sine(bench_f0=frequency, bench_span=0, bench_amp=amplitude)
    text = run_deck(OSC, SINE_CELL, tmp_path, vtune=0.6, **params)
    figures = read_figures(text, ["f_ghz", "amp_diff_v", "icore_ma"])

    assert figures["f_ghz"] == pytest.approx(frequency / 1e9, rel=2e-3)
    assert figures["amp_diff_v"] == pytest.approx(amplitude, rel=1e-2)
    assert figures["icore_ma"] == pytest.approx(1.1, rel=1e-2)


# outp and outn swing 0.6 V +- amp/2 against vdd at 1.2 V, vtune at 0.6 V, ibias at 0.1 V (100 uA into
# 1 kohm), tail at 0.2 V and tail_gate at 0.45 V; at 1.4 V the gate-drain voltage of the NMOS pair, the full
# differential swing, leads, and at 0.7 V the drain-bulk voltage of the NMOS pair, 0.6 V + amp/2
@pytest.mark.slow
@pytest.mark.parametrize("amplitude, pair, junction", [(1.4, 1.4, 0.1), (0.7, 0.95, -0.25)])
def test_osc_device_voltages_of_known_sine(tmp_path, amplitude, pair, junction):
    text = run_deck(OSC, SINE_CELL, tmp_path, vtune=0.6, **sine(bench_amp=amplitude))
    figures = read_figures(text, ["vpair_max_v", "vjunction_fwd_v"])
    assert figures["vpair_max_v"] == pytest.approx(pair, abs=1e-3)
    assert figures["vjunction_fwd_v"] == pytest.approx(junction, abs=1e-3)


@pytest.mark.slow
def test_osc_follows_vtune(tmp_path):
    params = sine()
    text = run_deck(OSC, SINE_CELL, tmp_path, vtune=0.9, **params)
    figures = read_figures(text, ["f_ghz"])
    assert figures["f_ghz"] == pytest.approx(tanh_curve(params, 0.9) / 1e9, rel=2e-3)


@pytest.mark.slow
def test_osc_dead_core_reads_zero(tmp_path):
    text = run_deck(OSC, SINE_CELL, tmp_path, vtune=0.6, **sine(bench_amp=0))
    figures = read_figures(text, ["f_ghz", "amp_diff_v", "icore_ma"])
    assert figures["amp_diff_v"] < 1e-3
    assert figures["f_ghz"] == 0


@pytest.mark.slow
def test_osc_without_cell_fails(tmp_path):
    text = run_deck(OSC, EMPTY_CELL, tmp_path, vtune=0.6)
    with pytest.raises(BenchError):
        read_figures(text, ["f_ghz", "amp_diff_v", "icore_ma"])


# tune bench and its peak finder

def tune(tmp_path, **changes):
    params = sine(**changes)
    text = run_deck(TUNE, SINE_CELL, tmp_path, **params)
    names = ["f_low_ghz", "f_high_ghz", "kvco_ratio", "kvco_peak_mhz_v"]
    return params, read_figures(text, names)


@pytest.mark.slow
@pytest.mark.parametrize("centre", [0.4, 0.44, 0.48, 0.5, 0.54, 0.6])
def test_peak_finder_on_tanh(tmp_path, centre):
    params, figures = tune(tmp_path, bench_centre=centre)
    peak = params["bench_span"] / params["bench_scale"] / 1e6

    assert within(figures["kvco_peak_mhz_v"], peak, 0.05)
    assert figures["f_low_ghz"] == pytest.approx(tanh_curve(params, 0.0) / 1e9, rel=2e-3)
    assert figures["f_high_ghz"] == pytest.approx(tanh_curve(params, 1.2) / 1e9, rel=2e-3)


@pytest.mark.slow
def test_peak_finder_narrow_curve_just_past_tolerance(tmp_path):
    # a 0.12 V scale centred at 0.38 V reads about 5.5% low
    params, figures = tune(tmp_path, bench_centre=0.38, bench_scale=0.12)
    peak = params["bench_span"] / params["bench_scale"] / 1e6
    assert figures["kvco_peak_mhz_v"] < peak
    assert not within(figures["kvco_peak_mhz_v"], peak, 0.05)


def expected_ratio(params, peak):
    grid = [0.2 * index for index in range(7)]
    chords = []
    for low, high in zip(grid, grid[1:]):
        f_a, f_b = tanh_curve(params, low), tanh_curve(params, high)
        if max(f_a, f_b) > 2.45e9 and min(f_a, f_b) < 2.75e9:
            chords.append(abs(f_b - f_a) / 0.2 / 1e6)
    return max(max(chords), peak) / min(chords)


@pytest.mark.slow
def test_tune_falling_curve(tmp_path):
    params, figures = tune(tmp_path, bench_span=-0.3e9, bench_centre=0.7)
    peak = abs(params["bench_span"]) / params["bench_scale"] / 1e6

    assert within(figures["kvco_peak_mhz_v"], peak, 0.05)
    assert figures["f_low_ghz"] == pytest.approx(tanh_curve(params, 1.2) / 1e9, rel=2e-3)
    assert figures["f_high_ghz"] == pytest.approx(tanh_curve(params, 0.0) / 1e9, rel=2e-3)
    expected = expected_ratio(params, figures["kvco_peak_mhz_v"])
    assert figures["kvco_ratio"] == pytest.approx(expected, rel=1e-2)


@pytest.mark.slow
def test_tune_kvco_ratio_on_tanh(tmp_path):
    params, figures = tune(tmp_path)
    expected = expected_ratio(params, figures["kvco_peak_mhz_v"])
    assert figures["kvco_ratio"] == pytest.approx(expected, rel=1e-2)


@pytest.mark.slow
def test_tune_dead_core_fails(tmp_path):
    text = run_deck(TUNE, SINE_CELL, tmp_path, **sine(bench_amp=0))
    with pytest.raises(BenchError):
        read_figures(text, ["f_low_ghz", "f_high_ghz", "kvco_ratio", "kvco_peak_mhz_v"])


@pytest.mark.slow
def test_tune_without_cell_fails(tmp_path):
    text = run_deck(TUNE, EMPTY_CELL, tmp_path)
    with pytest.raises(BenchError):
        read_figures(text, ["f_low_ghz", "f_high_ghz", "kvco_ratio", "kvco_peak_mhz_v"])


@pytest.mark.slow
def test_tune_band_missed_prints_no_ratio(tmp_path):
    text = run_deck(TUNE, SINE_CELL, tmp_path, **sine(bench_f0=4e9, bench_span=0.1e9))
    assert read_figures(text, ["f_low_ghz"])["f_low_ghz"] > 3.8
    with pytest.raises(BenchError):
        read_figures(text, ["kvco_ratio"])


@pytest.mark.slow
@pytest.mark.parametrize("centre", [0.0, 1.2])
def test_peak_finder_at_range_edge(tmp_path, centre):
    params, figures = tune(tmp_path, bench_centre=centre)
    peak = params["bench_span"] / params["bench_scale"] / 1e6
    assert within(figures["kvco_peak_mhz_v"], peak, 0.05)
