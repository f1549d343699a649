"""Phase noise by the impulse-sensitivity function, eq. 7 of "Optimizing LC VCO Performances Through a Heuristic"."""

import math
from dataclasses import dataclass

import numpy as np

CHARGE_FRACTION = 0.01
F_OFFSET = 1e6
SUPPLIES = ("vdd", "vss", "vtune", "0")


class IsfError(RuntimeError):
    pass


def q_max(l_node, f0, v_peak):
    """Charge swing of one node: its capacitance, 1/(w0^2 L) for the inductance it sees to ground, times its peak.

    A node of a differential tank sees half of the coil, so l_node is L_diff/2 and v_peak is half the
    differential peak; q_max is then also C_diff times the differential peak."""
    for name, value in (("l_node", l_node), ("f0", f0), ("v_peak", v_peak)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise IsfError(f"{name} must be a positive number, got {value!r}")
    return v_peak / ((2 * math.pi * f0) ** 2 * l_node)


def gamma(steps, charge, q):
    """Gamma at each impulse: the phase step times q_max over the injected charge."""
    steps = np.asarray(steps, dtype=float)
    if not np.all(np.isfinite(steps)):
        raise IsfError("a phase step is not finite")
    if not (charge > 0 and q > 0):
        raise IsfError(f"charge and q_max must be positive, got {charge!r} and {q!r}")
    return steps * q / charge


def cycle_mean(phase, value):
    """Mean over one cycle by the trapezoidal rule on the sorted samples, closed around the cycle.

    On evenly spaced samples this is their plain mean, which is exact for a sum of harmonics below
    the sample count."""
    phase = np.mod(np.asarray(phase, dtype=float), 2 * np.pi)
    order = np.argsort(phase)
    x = np.append(phase[order], phase[order][0] + 2 * np.pi)
    y = np.append(np.asarray(value, dtype=float)[order], np.asarray(value, dtype=float)[order][0])
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)) / (2 * np.pi))


@dataclass(frozen=True)
class Curve:
    """Gamma of one node over one cycle, sampled at the impulses' phases."""
    node: str
    phase: np.ndarray
    value: np.ndarray

    def __post_init__(self):
        if len(self.phase) < 4 or len(self.phase) != len(self.value):
            raise IsfError(f"Gamma at {self.node} needs at least four samples at as many phases")
        if not (np.all(np.isfinite(self.phase)) and np.all(np.isfinite(self.value))):
            raise IsfError(f"Gamma at {self.node} has a sample that is not finite")

    def at(self, phase):
        """Periodic linear interpolation between the samples."""
        order = np.argsort(np.mod(self.phase, 2 * np.pi))
        x = np.mod(self.phase, 2 * np.pi)[order]
        y = self.value[order]
        return np.interp(np.mod(phase, 2 * np.pi), np.concatenate([x - 2 * np.pi, x, x + 2 * np.pi]),
                         np.concatenate([y, y, y]))

    def shifted(self, node, turn):
        """The same curve for a node that sees it later by turn radians (outn is outp shifted by pi)."""
        return Curve(node, self.phase + turn, self.value.copy())

    @property
    def rms(self):
        return math.sqrt(cycle_mean(self.phase, self.value**2))

    @property
    def mean(self):
        return cycle_mean(self.phase, self.value)


def device_gamma(curves, plus, minus):
    """Phases and Gamma seen by a noise current that leaves plus and enters minus.

    Both nets are taken at the phases of the first net that has a curve, the other by interpolation."""
    named = [curves.get(name) for name in (plus, minus) if name not in SUPPLIES]
    for name in (plus, minus):
        if name not in SUPPLIES and name not in curves:
            raise IsfError(f"no Gamma for net {name}; injected at {', '.join(sorted(curves))}")
    if not named:
        raise IsfError(f"a source from {plus} to {minus} touches no injected net")
    phase = named[0].phase

    def node(name):
        return np.zeros(len(phase)) if name in SUPPLIES else curves[name].at(phase)
    return phase, node(minus) - node(plus)


# kinds of term: a device's own white and flicker noise, a bias network's low-frequency noise through
# its slow path, and white noise at the carrier's harmonics (the tail device, sources on a slow path)
OWN, BIAS, HARMONICS = "own", "bias path", "harmonics"


@dataclass(frozen=True)
class Term:
    name: str
    white: float
    flicker: float
    gamma_rms: float
    gamma_mean: float
    plus: str = ""
    minus: str = ""
    kind: str = OWN

    @property
    def power(self):
        """Noise current power weight of eq. 7: white through Gamma_rms, the density at the offset through
        the mean of Gamma (a device's flicker, or the whole density of a bias-path term)."""
        return self.white * self.gamma_rms**2 + self.flicker * self.gamma_mean**2


def unplaced(sources, curves, slow=()):
    """Nets that carry a source but have neither a Gamma nor a slow path, each with the names of its sources."""
    found = {}
    for source in sources:
        for net in (source.plus, source.minus):
            if net not in SUPPLIES and net not in curves and net not in slow:
                names = found.setdefault(net, [])
                if source.name not in names:
                    names.append(source.name)
    return found


def terms(sources, curves, slow=None):
    """Each source through the Gamma of its nets.

    slow maps every net of a slow path to its Gamma at the harmonics. A source on such a net is summed through
    that Gamma less its mean, because the slow path carries the source's density at the offset."""
    slow = slow or {}
    missing = unplaced(sources, curves, slow)
    if missing:
        listed = "; ".join(f"net {net} carries {', '.join(names)}" for net, names in missing.items())
        raise IsfError(f"{listed}, with no Gamma and on no slow path (injected at {', '.join(sorted(curves))})")

    found = []
    for source in sources:
        phase, g = device_gamma({**curves, **slow}, source.plus, source.minus)
        if source.plus in slow or source.minus in slow:
            mean = cycle_mean(phase, g)
            rest = max(cycle_mean(phase, g**2) - mean**2, 0.0)
            found.append(Term(source.name, source.white, 0.0, math.sqrt(rest), 0.0, source.plus, source.minus,
                              HARMONICS))
            continue
        found.append(Term(source.name, source.white, source.flicker, math.sqrt(cycle_mean(phase, g**2)),
                          cycle_mean(phase, g), source.plus, source.minus))
    return found


def phase_noise(found, q, f_offset=F_OFFSET):
    """L(f_offset) in dBc/Hz from eq. 7, with one-sided current densities."""
    if not found:
        raise IsfError("no noise source to sum")
    total = sum(term.power for term in found)
    if not (math.isfinite(total) and total > 0):
        raise IsfError(f"the weighted noise sum is {total}")
    return level(total, q, f_offset)


@dataclass(frozen=True)
class Share:
    name: str
    kind: str
    power: float
    nets: str = ""


def shares(found):
    """The sum split by device and by kind, largest first; the parts add up to the sum of the terms."""
    parts = []
    for term in found:
        white = term.white * term.gamma_rms**2
        low = term.flicker * term.gamma_mean**2
        nets = f"{term.plus}-{term.minus}" if term.plus or term.minus else ""
        if term.kind == OWN:
            parts += [Share(term.name, "white", white, nets), Share(term.name, "flicker", low, nets)]
        elif term.kind == BIAS:
            parts.append(Share(term.name, "bias path", white + low, term.plus))
        elif term.kind == HARMONICS:
            parts.append(Share(term.name, "white at the harmonics", white + low, term.plus))
        else:
            raise IsfError(f"term {term.name} has the unknown kind {term.kind!r}")
    return sorted((part for part in parts if part.power > 0), key=lambda part: -part.power)


def level(power, q, f_offset=F_OFFSET):
    """L(f_offset) in dBc/Hz of one weighted noise power."""
    return 10 * math.log10(power / (8 * math.pi**2 * f_offset**2 * q**2)) if power > 0 else -math.inf


def tank_terms(found, tank=("outp", "outn")):
    """The white noise of the sources that eq. 21 counts: those on the tank nodes (the pairs, the varactors, the
    coil and its substrate), without their flicker and without the tail and the bias mirror."""
    return [Term(term.name, term.white, 0.0, term.gamma_rms, term.gamma_mean, term.plus, term.minus)
            for term in found if term.plus in tank or term.minus in tank]
