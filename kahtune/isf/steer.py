import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kahtune.isf import BIAS, IsfError, shares
from kahtune.isf import bench, noise
from kahtune.isf.__main__ import breakdown, evaluate
from kahtune.model.compare import run_name
from kahtune.sim import spice

POINTS = (("tt_27", 0.0), ("tt_27", 1.2), ("ss_0", 0.0), ("ss_0", 1.2), ("ff_85", 0.0), ("ff_85", 1.2))

# dc current into the two tank nodes together, each way, and the differential load of the amplitude run
CM_STEP = 20e-6
LOAD = 3000.0

LEVERS = ("bias network", "PMOS flicker", "PMOS white", "NMOS flicker", "NMOS white", "varactors", "coil and wiring",
          "other")


class Probe(bench.Vco):
    """The pn bench's oscillator with a dc current into both tank nodes, or a resistor across them."""

    def __init__(self, header, netlist, vtune, l_diff, into_tank=0.0, load=None):
        super().__init__(header, netlist, vtune, l_diff, into={"outp": into_tank / 2, "outn": into_tank / 2},
                         watch=("outp", "outn"))
        self.load = load

    def copy(self, k):
        text = super().copy(k)
        if self.load:
            text += f"Rload{k} outp{k} outn{k} {self.load:.12g}\n"
        return text


@dataclass(frozen=True)
class State:
    frequency: float
    amplitude: float
    common: float
    tail: float


def settled(oscillator, folder):
    """Frequency, differential peak and mean common mode and tail voltage of one settled run."""
    state = bench.settle(oscillator, folder)
    return State(1 / state.period, state.amplitude, (state.means["outp"] + state.means["outn"]) / 2, state.tail)


@dataclass(frozen=True)
class Sensitivity:
    """The frequency's response to a slow current into the tank's common mode, from four settled runs."""
    base: State
    up: State
    down: State
    loaded: State
    step: float

    def __post_init__(self):
        if not self.step > 0:
            raise IsfError(f"the common-mode step must be positive, got {self.step!r}")
        if self.up.common == self.down.common:
            raise IsfError("the common-mode runs settled at one common mode")

    @property
    def per_volt(self):
        """df/dVcm in Hz/V, the amplitude following as it does."""
        return (self.up.frequency - self.down.frequency) / (self.up.common - self.down.common)

    @property
    def impedance(self):
        """Low-frequency common-mode impedance of the oscillating tank, in ohm."""
        return (self.up.common - self.down.common) / (2 * self.step)

    @property
    def per_amp(self):
        """df/dI of a current into both tank nodes together, in Hz/A."""
        return (self.up.frequency - self.down.frequency) / (2 * self.step)

    @property
    def amplitude_per_volt(self):
        return (self.up.amplitude - self.down.amplitude) / (self.up.common - self.down.common)

    def split(self):
        """df/dVcm at a held amplitude and df/dA at a held common mode, in Hz/V.

        The common-mode runs move both, the loaded run moves the amplitude far more than the common mode,
        and the two changes of frequency give two equations in the two slopes."""
        moves = np.array([[self.up.common - self.down.common, self.up.amplitude - self.down.amplitude],
                          [self.loaded.common - self.base.common, self.loaded.amplitude - self.base.amplitude]])
        shifts = np.array([self.up.frequency - self.down.frequency, self.loaded.frequency - self.base.frequency])
        if abs(np.linalg.det(moves)) < 1e-3 * np.abs(moves).max() ** 2:
            raise IsfError("the common-mode and loaded runs move the common mode and amplitude alike; "
                           "the two slopes cannot be told apart")
        common, amplitude = np.linalg.solve(moves, shifts)
        return float(common), float(amplitude)


def lever(part):
    """The lever of the plan that acts on one share of the sum."""
    if part.kind in (BIAS, "white at the harmonics"):
        return "bias network"
    if part.name.startswith("passive"):
        return "coil and wiring"
    nets = part.nets.split("-")
    kind = "flicker" if part.kind == "flicker" else "white"
    if "vtune" in nets:
        return "varactors"
    if "vdd" in nets:
        return f"PMOS {kind}"
    if "tail" in nets:
        return f"NMOS {kind}"
    return "other"


def by_lever(found):
    parts = shares(found)
    total = sum(part.power for part in parts)
    if not total > 0:
        raise IsfError("the noise sum is not positive")
    grouped = dict.fromkeys(LEVERS, 0.0)
    for part in parts:
        grouped[lever(part)] += part.power / total
    return grouped


@dataclass
class Point:
    corner: str
    vtune: float
    sensitivity: Sensitivity
    per_tail: float
    pn: float
    levers: dict
    table: list


def measure(netlist, corner, vtune, folder):
    header = spice.header(spice.corner(corner))
    folder = Path(folder)
    coil = bench.coil(netlist)

    def probe(name, **extra):
        return settled(Probe(header, netlist, vtune, coil, **extra), folder / name)

    sensitivity = Sensitivity(probe("base"), probe("up", into_tank=CM_STEP), probe("down", into_tank=-CM_STEP),
                              probe("loaded", load=LOAD), CM_STEP)
    result, total, pn, _, _ = evaluate(header, netlist, vtune, spice.corner(corner)["vdd"], folder, bench.SHORT)
    return Point(corner, vtune, sensitivity, total.push.per_tail, pn, by_lever(total.terms),
                 breakdown(total.terms, result.q))


def report(points, title):
    lines = [title, "",
             f"{'point':<14}{'f GHz':>8}{'peak V':>8}{'Vcm V':>8}{'df/dVcm':>10}{'Zcm':>7}{'df/dIcm':>9}"
             f"{'df/dItail':>11}{'at held A':>11}{'df/dA':>9}{'L(1M)':>9}",
             f"{'':<14}{'':>8}{'':>8}{'':>8}{'MHz/V':>10}{'ohm':>7}{'MHz/mA':>9}{'MHz/mA':>11}{'MHz/V':>11}"
             f"{'MHz/V':>9}{'dBc/Hz':>9}"]
    for point in points:
        s = point.sensitivity
        common, amplitude = s.split()
        lines.append(f"{point.corner + ' ' + format(point.vtune, 'g') + ' V':<14}{s.base.frequency * 1e-9:8.4f}"
                     f"{s.base.amplitude:8.3f}{s.base.common:8.3f}{s.per_volt * 1e-6:10.0f}{s.impedance:7.0f}"
                     f"{s.per_amp * 1e-9:9.1f}{point.per_tail * 1e-9:11.1f}{common * 1e-6:11.0f}"
                     f"{amplitude * 1e-6:9.0f}{point.pn:9.2f}")
    lines += ["", "Shares of the sum by lever", f"{'point':<14}" + "".join(f"{name:>16}" for name in LEVERS)]
    for point in points:
        lines.append(f"{point.corner + ' ' + format(point.vtune, 'g') + ' V':<14}"
                     + "".join(f"{point.levers[name]:16.1%}" for name in LEVERS))
    for point in points:
        lines += ["", f"L(1 MHz) by source at {point.corner}, Vtune {point.vtune:g} V", *point.table]
    return "\n".join(lines) + "\n"


def parse_points(text):
    found = []
    for item in text.split(","):
        corner, _, vtune = item.partition(":")
        try:
            found.append((corner, float(vtune)))
        except ValueError:
            raise IsfError(f"cannot read the point {item!r}; write corner:vtune, e.g. ss_0:1.2") from None
    return tuple(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kahtune.isf.steer",
                                     description="common-mode sensitivity and phase-noise shares at the band ends")
    parser.add_argument("--netlist", default="build/pex/vco_core.spice")
    parser.add_argument("--points", default=",".join(f"{corner}:{vtune:g}" for corner, vtune in POINTS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/steer")
    args = parser.parse_args(argv)
    folder = Path(args.out)

    try:
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise IsfError(f"no netlist {netlist}; run make netlists layout pex first")
        points = parse_points(args.points)
        for corner, _ in points:
            spice.corner(corner)
        if args.jobs < 1:
            raise IsfError(f"--jobs must be at least 1, got {args.jobs}")
        print(f"{len(points)} points, {args.jobs} at a time", flush=True)
        with ProcessPoolExecutor(args.jobs) as pool:
            jobs = [pool.submit(measure, netlist, corner, vtune, folder / f"{corner}_vtune_{vtune:g}")
                    for corner, vtune in points]
            measured = []
            for (corner, vtune), job in zip(points, jobs):
                measured.append(job.result())
                print(f"  {corner} at Vtune {vtune:g} V: {measured[-1].pn:.2f} dBc/Hz", flush=True)
        text = report(measured, f"Common-mode sensitivity and phase-noise shares of {netlist}\n"
                                f"{run_name('python -m kahtune.isf.steer')}")
    except (IsfError, spice.SpiceError, noise.NoiseError, OSError) as error:
        print(f"kahtune.isf.steer: {error}", file=sys.stderr)
        return 2

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "steer.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
