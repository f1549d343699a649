import argparse
import math
import shutil
import subprocess
import sys
import threading
import time
from datetime import datetime
from pathlib import Path

import numpy as np

from kahtune.isf import IsfError, bench, noise
from kahtune.sim import netlist, spice

CORNER = "tt_27"
VTUNE = 0.6
NETLIST = Path("build/pex/vco_core.spice")
FOLDER = Path("build/isf/trnoise")
REPORT = Path("build/isf/trnoise.txt")
COMMAND = "python -m kahtune.isf.trnoise"

F_OFFSET = 1e6
# 37 samples a period at 2.67 GHz; the linear interpolation between samples takes 0.5% off the white
# density at the carrier and 4% at the third harmonic
NOISE_STEP = 10e-12
MAX_STEP = 10e-12
# With the noise sources at zero, 10 us runs at tt_27 read a phase random walk of -110 dBc/Hz at 1 MHz
# for the default reltol of 1e-3, about the level of the noise itself, -129 dBc/Hz for 1e-4 (7% more
# CPU time) and -147 dBc/Hz for 1e-5 (57% more).
RELTOL = 1e-4
SETTLE = 40e-9
LENGTH = 90e-6
SEGMENT = 10e-6
BAND = (F_OFFSET / math.sqrt(2), F_OFFSET * math.sqrt(2))
PROBE = 50e-9
MIN_AMPLITUDE = 0.1
HEARTBEAT = 600

# ngspice 45 seeds the Gaussian pool of trnoise from its process id and ignores rndseed, setseed and
# .option seed. Each run therefore goes into a new PID namespace, where that id is always 1. As the
# init of that namespace ngspice ignores SIGTERM, so --kill-child ends it with its parent.
SEEDED = ("unshare", "--map-root-user", "--pid", "--fork", "--kill-child")


class TrnoiseError(RuntimeError):
    pass


# source sizing

def white_amplitude(density, step):
    """rms of a trnoise source whose one-sided density is 2 NA^2 NT."""
    return math.sqrt(density / (2 * step))


def flicker_amplitude(density, offset):
    """1/f amplitude of a trnoise source whose one-sided density is NAMP^2 / (pi f)."""
    return math.sqrt(math.pi * offset * density)


# Every source uses the same NT and carries both parts. Sources with different NT set breakpoints
# a rounding error apart, and ngspice then stops with "timestep too small" after a few microseconds.
def noise_lines(sources, noise_step=NOISE_STEP, offset=F_OFFSET):
    lines = []
    for source in sources:
        if not (math.isfinite(source.white) and source.white >= 0 and math.isfinite(source.flicker)
                and source.flicker >= 0):
            raise TrnoiseError(f"{source.name}: densities {source.white}, {source.flicker} A^2/Hz")
        if source.white == 0 and source.flicker == 0:
            continue
        white = white_amplitude(source.white, noise_step)
        flicker = f"1 {flicker_amplitude(source.flicker, offset):.6e}" if source.flicker > 0 else "0 0"
        lines.append(f"Inoise_{source.name.lower()} {source.plus} {source.minus} dc 0 "
                     f"trnoise({white:.6e} {noise_step:.6g} {flicker})")
    return lines


# decks

def deck(cell_text, header, vtune, stop, start, step, title):
    return f"""{title}
{header.rstrip()}

{cell_text.rstrip()}

Vdd vdd 0 {{vdd}}
Vtune vtune 0 {vtune:.12g}
Ibias vdd ibias {netlist.IBIAS:g}
Xdut outp outn vtune ibias vdd 0 vco_core
Ikick outn outp {bench.KICK}
Ediff diff 0 outp outn 1

.options reltol={RELTOL:g}

.control
set num_threads=1
set filetype=binary
save v(diff)
tran {step:.6g} {stop:.12g} {start:.12g} {step:.6g}
write diff.raw v(diff)
.endc
.end
"""


def waveform(folder):
    data = spice.read_raw(Path(folder) / "diff.raw")
    if "time" not in data or "v(diff)" not in data:
        raise TrnoiseError(f"{folder}/diff.raw holds {', '.join(data)}, not time and v(diff)")
    return data["time"], data["v(diff)"]


# phase

def rising_edges(times, signal):
    """Rising zero crossings, read as the ISF runs read theirs."""
    try:
        edges, rising = bench.crossings(times, signal)
    except IsfError as error:
        raise TrnoiseError(str(error)) from None
    edges = edges[rising]
    if edges.size < 2:
        raise TrnoiseError(f"only {edges.size} rising crossings in the waveform")
    return edges


def phase_deviation(edges):
    """Excess phase at each rising edge against the mean period, and that period."""
    count = np.arange(edges.size)
    period, start = np.polyfit(count, edges, 1)
    if not period > 0:
        raise TrnoiseError(f"mean period {period} s")
    return -2 * np.pi * (edges - start - count * period) / period, period


def welch(phase, period, segment=SEGMENT):
    """One-sided S_phi from Hann segments with half overlap, each detrended by a line."""
    size = int(round(segment / period))
    hop = size // 2
    segments = (phase.size - size) // hop + 1
    if size < 16 or segments < 2:
        raise TrnoiseError(f"{phase.size} edges do not fill two segments of {size}")
    window = np.hanning(size)
    axis = np.arange(size)
    total = np.zeros(size // 2 + 1)
    for number in range(segments):
        piece = phase[number * hop:number * hop + size]
        piece = piece - np.polyval(np.polyfit(axis, piece, 1), axis)
        total += np.abs(np.fft.rfft(piece * window)) ** 2
    density = 2 * period * total / segments / np.sum(window**2)
    return np.fft.rfftfreq(size, period), density, segments, window, hop


def equivalent_averages(window, hop, segments, bins):
    """Independent averages behind the band mean of a Welch estimate of locally white noise."""
    size = window.size
    energy = np.sum(window**2)
    axis = np.arange(size)
    variance = 0.0
    for lag in range(-(segments - 1), segments):
        shift = lag * hop
        if abs(shift) >= size:
            continue
        product = np.zeros(size)
        if shift >= 0:
            product[:size - shift] = window[:size - shift] * window[shift:]
        else:
            product[-shift:] = window[-shift:] * window[:size + shift]
        for first in bins:
            for second in bins:
                terms = product * np.exp(-2j * np.pi * (first * axis - second * (axis + shift)) / size)
                variance += (segments - abs(lag)) * abs(np.sum(terms) / energy) ** 2
    variance /= (segments * len(bins)) ** 2
    return 1 / variance


def phase_noise(frequencies, density, band=BAND, offset=F_OFFSET):
    """L(offset) in dBc/Hz from the band mean of S_phi f^2 / 2, and the bins it used."""
    inside = np.flatnonzero((frequencies >= band[0]) & (frequencies <= band[1]))
    if inside.size < 2:
        raise TrnoiseError(f"fewer than two bins between {band[0]:g} and {band[1]:g} Hz")
    level = np.mean(density[inside] * frequencies[inside] ** 2) / 2 / offset**2
    if not (math.isfinite(level) and level > 0):
        raise TrnoiseError(f"S_phi f^2 / 2 averages {level} over the band")
    return 10 * math.log10(level), inside


def uncertainty_db(averages):
    return 10 * math.log10(1 + 1 / math.sqrt(averages))


# run

def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise TrnoiseError(f"cannot read the commit: {error}") from None
    return f"{commit} with uncommitted changes" if dirty else commit


def heartbeat(stop, started):
    while not stop.wait(HEARTBEAT):
        print(f"  transient running for {(time.monotonic() - started) / 60:.0f} min", flush=True)


def carrier(cell, header, folder):
    """Frequency and amplitude of the noiseless core over 40 to 50 ns."""
    spice.run(folder / "probe", "probe", deck(cell.text(), header, VTUNE, PROBE, SETTLE, MAX_STEP,
                                               "vco_core carrier without noise"))
    times, signal = waveform(folder / "probe")
    amplitude = (signal.max() - signal.min()) / 2
    if amplitude < MIN_AMPLITUDE:
        raise TrnoiseError(f"the core does not oscillate: {amplitude:.3g} V differential")
    edges = rising_edges(times, signal)
    return 1 / phase_deviation(edges)[1], amplitude


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="phase noise of vco_core by transient noise "
                                     "(make trnoise)")
    parser.add_argument("--length", type=float, default=LENGTH, help="seconds simulated after the start-up")
    args = parser.parse_args(argv)
    started = spice.cpu_seconds()

    try:
        if shutil.which(SEEDED[0]) is None:
            raise TrnoiseError(f"{SEEDED[0]} is not on PATH")
        commit = revision()
        header = spice.header(spice.corner(CORNER))
        cell = netlist.read_cell(NETLIST)

        print(f"carrier of {NETLIST} at {CORNER}, Vtune {VTUNE:g} V", flush=True)
        f_carrier, amplitude = carrier(cell, header, FOLDER)
        print(f"  {f_carrier / 1e9:.4f} GHz, {amplitude:.3f} V", flush=True)

        print("noise densities", flush=True)
        sources = noise.sources(NETLIST, header, VTUNE, FOLDER / "noise", f_carrier, F_OFFSET)
        lines = noise_lines(sources)
        noisy = cell.text(lines)
        (FOLDER / "vco_core_noisy.spice").write_text(noisy)
        for source in sources:
            print(f"  {source.name:18} {source.plus:>6} {source.minus:>6}  white {source.white:.3e}  "
                  f"flicker {source.flicker:.3e} A^2/Hz", flush=True)

        stop = SETTLE + args.length
        print(f"transient {stop * 1e6:.2f} us, NT {NOISE_STEP * 1e12:g} ps, step {MAX_STEP * 1e12:g} ps", flush=True)
        done = threading.Event()
        beat = threading.Thread(target=heartbeat, args=(done, time.monotonic()), daemon=True)
        beat.start()
        try:
            spice.run(FOLDER / "noisy", "noisy", deck(noisy, header, VTUNE, stop, SETTLE, MAX_STEP,
                                                       "vco_core with transient noise"), prefix=SEEDED)
        finally:
            done.set()

        print("phase", flush=True)
        times, signal = waveform(FOLDER / "noisy")
        phase, period = phase_deviation(rising_edges(times, signal))
        frequencies, density, segments, window, hop = welch(phase, period)
        level, inside = phase_noise(frequencies, density)
        averages = equivalent_averages(window, hop, segments, inside)
        spread = uncertainty_db(averages)
    except (TrnoiseError, noise.NoiseError, spice.SpiceError, OSError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1

    cpu = spice.cpu_seconds() - started
    report = [
        f"Transient-noise phase noise of vco_core ({NETLIST}) at {CORNER}, Vtune {VTUNE:g} V",
        "",
        f"L(1 MHz)        {level:.2f} dBc/Hz",
        f"uncertainty     {spread:.2f} dB (1 sigma, from the averages)",
        f"carrier         {1 / period / 1e9:.5f} GHz ({f_carrier / 1e9:.5f} GHz without noise)",
        f"length          {args.length * 1e6:g} us after {SETTLE * 1e9:g} ns of start-up, {phase.size} periods",
        f"NT              {NOISE_STEP * 1e12:g} ps",
        f"maximum step    {MAX_STEP * 1e12:g} ps, reltol {RELTOL:g}",
        f"averages        {segments} Hann segments of {SEGMENT * 1e6:g} us with half overlap, {inside.size} bins "
        f"from {frequencies[inside[0]] / 1e6:.2f} to {frequencies[inside[-1]] / 1e6:.2f} MHz, "
        f"{averages:.0f} equivalent",
        f"command         {COMMAND}" + (f" --length {args.length:g}" if args.length != LENGTH else ""),
        f"commit          {commit}",
        f"date            {datetime.now().strftime('%Y-%m-%d %H:%M')}",
        f"CPU time        {cpu / 60:.1f} min",
        "",
        "| source | plus | minus | white (A^2/Hz) | flicker at 1 MHz (A^2/Hz) |",
        "|---|---|---|---|---|",
        *(f"| {source.name} | {source.plus} | {source.minus} | {source.white:.4e} | {source.flicker:.4e} |"
          for source in sources),
    ]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(report) + "\n")
    print("\n".join(report[:12]), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
