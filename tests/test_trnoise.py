import math

import numpy as np
import pytest
from scipy import signal

from kahtune.isf import noise, trnoise
from kahtune.sim import spice
from kahtune.isf.noise import Source
from kahtune.isf.trnoise import TrnoiseError

DENSITY = 1e-22


def noise_run(folder, source, step, stop):
    deck = f"""trnoise normalisation
Inoise 0 out dc 0 {source}
Rload out 0 1

.control
set num_threads=1
set filetype=binary
tran {step:g} {stop:g} 0 {step:g}
write diff.raw v(out)
.endc
.end
"""
    spice.run(folder, "normalisation", deck, prefix=trnoise.SEEDED)
    data = spice.read_raw(folder / "diff.raw")
    grid = np.arange(1, int(stop / step)) * step
    return np.interp(grid, data["time"], data["v(out)"])


def band_mean(samples, step, size, low, high, power=0):
    frequencies, density = signal.welch(samples, fs=1 / step, nperseg=size, window="hann")
    inside = (frequencies >= low) & (frequencies <= high)
    return np.mean(density[inside] * frequencies[inside] ** power)


# A trnoise source draws a Gaussian sample of rms NA every NT and interpolates linearly between
# samples, so its one-sided density well below 1/NT is 2 NA^2 NT.
@pytest.mark.slow
def test_white_density_is_two_na_squared_nt(tmp_path):
    step = trnoise.NOISE_STEP
    amplitude = trnoise.white_amplitude(DENSITY, step)
    assert 2 * amplitude**2 * step == pytest.approx(DENSITY, rel=1e-12, abs=0)
    samples = noise_run(tmp_path, f"trnoise({amplitude:.6e} {step:g} 0 0)", step, 2**18 * step)
    measured = band_mean(samples, step, 2048, 0.005 / step, 0.05 / step)
    assert measured == pytest.approx(DENSITY, rel=0.05, abs=0)


# The 1/f part is Kasdin's filter over Gaussian samples of rms NAMP, so its one-sided density is
# NAMP^2 / (pi f).
@pytest.mark.slow
def test_flicker_density_is_namp_squared_over_pi_f(tmp_path):
    step = trnoise.NOISE_STEP
    amplitude = trnoise.flicker_amplitude(DENSITY, trnoise.F_OFFSET)
    assert amplitude**2 / (math.pi * trnoise.F_OFFSET) == pytest.approx(DENSITY, rel=1e-12, abs=0)
    samples = noise_run(tmp_path, f"trnoise(0 {step:g} 1 {amplitude:.6e})", step, 2**21 * step)
    near = band_mean(samples, step, 2**19, 0.5e6, 2e6, power=1) / trnoise.F_OFFSET
    wide = band_mean(samples, step, 2**15, 5e6, 200e6, power=1) / trnoise.F_OFFSET
    assert near == pytest.approx(DENSITY, rel=0.2, abs=0)
    assert wide == pytest.approx(DENSITY, rel=0.05, abs=0)


def test_noise_lines_size_both_parts():
    sources = [Source("XM1", "outp", "tail", 1e-22, 4e-22), Source("passive_outp_outn", "outp", "outn", 1e-23, 0.0),
               Source("XM9", "outp", "vss", 0.0, 0.0)]
    assert trnoise.noise_lines(sources, noise_step=10e-12, offset=1e6) == [
        f"Inoise_xm1 outp tail dc 0 trnoise({math.sqrt(1e-22 / 20e-12):.6e} 1e-11 1 "
        f"{math.sqrt(math.pi * 1e6 * 4e-22):.6e})",
        f"Inoise_passive_outp_outn outp outn dc 0 trnoise({math.sqrt(1e-23 / 20e-12):.6e} 1e-11 0 0)",
    ]


@pytest.mark.parametrize("white, flicker", [(-1e-22, 0.0), (1e-22, -1e-30), (float("nan"), 0.0)])
def test_unphysical_density_raises(white, flicker):
    with pytest.raises(TrnoiseError, match="XM1"):
        trnoise.noise_lines([Source("XM1", "outp", "tail", white, flicker)])


# phase

def test_crossings_of_a_sine_on_an_uneven_grid():
    rng = np.random.default_rng(7)
    period = 1 / 2.67e9
    times = np.cumsum(rng.uniform(2e-12, 10e-12, 20000))
    wave = np.sin(2 * np.pi * (times - 3e-12) / period) + 0.05 * np.sin(6 * np.pi * (times - 3e-12) / period)
    edges = trnoise.rising_edges(times, wave)
    cycles = np.round((edges - 3e-12) / period)
    assert np.all(np.diff(cycles) == 1) and edges.size > 300
    assert np.max(np.abs(edges - 3e-12 - cycles * period)) < 1e-15


def test_no_oscillation_raises():
    times = np.linspace(0, 1e-9, 200)
    with pytest.raises(TrnoiseError, match="rising crossings"):
        trnoise.rising_edges(times, np.full(times.size, 0.3))


# Edges with a random walk of jitter have S_phi = 2 sigma^2 / (T^3 f^2), so L(f) = sigma^2 / (T^3 f^2).
def test_phase_noise_of_a_known_random_walk():
    rng = np.random.default_rng(11)
    period, jitter = 1 / 2.67e9, 5e-15
    count = int(60e-6 / period)
    edges = period * np.arange(count) + np.cumsum(rng.normal(0.0, jitter, count))
    phase, measured_period = trnoise.phase_deviation(edges)
    assert measured_period == pytest.approx(period, rel=1e-6, abs=0)
    frequencies, density, segments, window, hop = trnoise.welch(phase, measured_period)
    level, inside = trnoise.phase_noise(frequencies, density)
    averages = trnoise.equivalent_averages(window, hop, segments, inside)
    expected = 10 * math.log10(jitter**2 / (period**3 * trnoise.F_OFFSET**2))
    assert abs(level - expected) < 3 * trnoise.uncertainty_db(averages)
    assert segments == 11 and inside.size == 7


def test_equivalent_averages_of_disjoint_rectangles():
    window = np.ones(64)
    assert trnoise.equivalent_averages(window, 64, 5, np.arange(3, 7)) == pytest.approx(20, rel=1e-9)
    assert trnoise.equivalent_averages(np.hanning(64), 32, 1, np.array([5])) == pytest.approx(1, rel=1e-9)


def test_short_record_raises():
    with pytest.raises(TrnoiseError, match="two segments"):
        trnoise.welch(np.zeros(1000), 1 / 2.67e9)


def test_band_without_bins_raises():
    frequencies = np.array([0.0, 3e6, 6e6])
    with pytest.raises(TrnoiseError, match="fewer than two bins"):
        trnoise.phase_noise(frequencies, np.ones(3))


def test_raw_without_the_difference_raises(tmp_path):
    names = ["time", "v(outp)"]
    values = np.arange(8, dtype="<f8")
    head = ("Title: test\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: 4\nVariables:\n"
            + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    (tmp_path / "diff.raw").write_bytes(head.encode() + values.tobytes())
    with pytest.raises(TrnoiseError, match="not time and v\\(diff\\)"):
        trnoise.waveform(tmp_path)


def test_noise_error_is_a_spice_error():
    assert issubclass(noise.NoiseError, spice.SpiceError)
