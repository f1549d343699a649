import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kahtune.bias import network as bias
from kahtune.bias.network import BiasError
from kahtune.sim import spice
from kahtune.sim.netlist import IBIAS, NetlistError, deck

RAMP = 1e-6
SHORTEST = 2e-6
STEPS = 2000
TOLERANCE = 0.01

# Runs last this many filter time constants after the ramp. R C leaves out the tail's own gate
# capacitance and the current needs several time constants to come within 1%, so five is too few.
SPAN = 20

# The current must stay within the band over this last fraction of the run to count as settled.
HELD = 0.1


def stop_time(resistance=None, capacitance=None, span=SPAN):
    if resistance is None:
        return SHORTEST
    if span < 5:
        raise BiasError(f"a run of {span} time constants is shorter than five")
    return max(SHORTEST, RAMP + span * resistance * capacitance)


def ramp(value):
    return f"dc {value:.12g} pwl(0 0 {RAMP:.12g} {value:.12g})"


def bench(cell, network, op, header, stop):
    """Bias network alone, every source ramped from zero to its operating point over RAMP."""
    try:
        body = bias.bench_body(cell, network, op, IBIAS, bias.bench_names(cell), wave=ramp)
    except NetlistError as error:
        raise BiasError(str(error)) from None

    # op takes the dc values, so it gives the final current; tran starts from the sources at zero
    step = stop / STEPS
    control = f"""set filetype=binary
op
let final_current = i(Vsense)
print final_current
tran {step:.12g} {stop:.12g} 0 {step:.12g}
let tail_current = i(Vsense)
write powerup.raw tail_current
"""
    return deck("power-up of the bias network", header, body, control)


def transient(folder, name, text, vector):
    """Run a deck that writes name.raw and return its time axis and one vector."""
    output = spice.run(folder, name, text)
    vectors = spice.read_raw(Path(folder) / f"{name}.raw")
    for wanted in ("time", vector):
        if wanted not in vectors:
            raise BiasError(f"{Path(folder) / name}.raw holds no {wanted}")
    return output, vectors["time"], vectors[vector]


def settling(times, values, final, stop, tolerance=TOLERANCE):
    """Time after which values stay within tolerance of final, interpolated at the last crossing."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.size < 2 or times.shape != values.shape:
        raise BiasError(f"the run holds {times.size} time points and {values.size} values")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise BiasError("the run holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise BiasError("the run's time axis does not increase")
    if abs(times[-1] - stop) > 1e-6 * stop:
        raise BiasError(f"the run ends at {times[-1]:.6g} s, not {stop:.6g} s")
    if not (math.isfinite(final) and final != 0):
        raise BiasError(f"the final value is {final}")

    band = tolerance * abs(final)
    error = np.abs(values - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return float(times[0])
    last = int(outside[-1])
    if last == times.size - 1:
        raise BiasError(f"has not settled within {tolerance:.0%} of {final:.6g} by the end of the run at "
                        f"{stop * 1e6:.6g} us (last {values[-1]:.6g})")
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    time = float(times[last] + fraction * (times[last + 1] - times[last]))
    if time > (1 - HELD) * stop:
        raise BiasError(f"is within {tolerance:.0%} only from {time * 1e6:.6g} us of a {stop * 1e6:.6g} us run, "
                        f"too late to show that it stays")
    return time


@dataclass(frozen=True)
class Settling:
    corner: str
    stop: float
    final: float
    time: float


def powerup(core, corner, folder, resistance=None, capacitance=None, span=SPAN):
    if core.filter is None:
        stop = SHORTEST
    elif resistance is None or capacitance is None:
        raise BiasError(f"{corner.name}: the power-up run of a filtered core needs its R and C")
    else:
        stop = stop_time(resistance, capacitance, span)
    text = bench(core.cell, core.network, corner.op, corner.header, stop)
    output, times, values = transient(folder, "powerup", text, "i(tail_current)")
    final = spice.printed(output, ["final_current"], Path(folder) / "powerup.sp")["final_current"]
    try:
        time = settling(times, values, final, stop)
    except BiasError as error:
        raise BiasError(f"{corner.name}: the tail current {error}") from None
    return Settling(corner.name, stop, final, time)
