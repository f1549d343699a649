import argparse
import math
import sys
from pathlib import Path

from kahtune.design import DesignError, load as load_design
from kahtune.isf import F_OFFSET, IsfError, level, phase_noise, tank_terms
from kahtune.isf import bench, noise, slow
from kahtune.isf.__main__ import breakdown
from kahtune.model import fixture, vco
from kahtune.model.compare import run_name
from kahtune.sim import spice

EQ21_GATE_DB = 3.0
EQ21_TARGET_DB = 1.5
SHORT_AGREEMENT = 0.10
PATH_TARGET_DB = 1.5
CORNER = "tt_27"
VTUNE = 0.6


def low_path(total, mean, q, push, f_offset=F_OFFSET):
    """The bias network's whole low-frequency density through the mean of Gamma at the tail and through the
    pushing, in dBc/Hz each."""
    through_gamma = level(total * mean**2, q, f_offset)
    through_pushing = 10 * math.log10(total * push.per_tail**2 / (2 * f_offset**2))
    return through_gamma, through_pushing


# dc current into the tail of the two runs that read Gamma's mean directly
INTO_TAIL = 20e-6


def injected(header, netlist, folder, current=INTO_TAIL):
    """df/dI of a dc current into the tail, from settled runs with -current and +current: the mean of Gamma
    at the tail over 2 pi q_max, without the impulses."""
    frequencies = []
    for index, value in enumerate((-current, current)):
        oscillator = bench.Vco(header, netlist, VTUNE, bench.coil(netlist), into={"tail": value})
        frequencies.append(1 / bench.settle(oscillator, Path(folder) / f"into_tail_{index}").period)
    return (frequencies[1] - frequencies[0]) / (2 * current)


def at_oscillation(pn_model, f_model, v_model, frequency, amplitude):
    """Eq. 21 with the model's conductances at another carrier and peak: its shape goes as w0^4 / V^2 at one
    inductance, so that the tank's capacitance is the oscillator's own."""
    for name, value in (("f_model", f_model), ("v_model", v_model), ("frequency", frequency), ("amplitude", amplitude)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise IsfError(f"{name} must be a positive number, got {value!r}")
    return pn_model + 40 * math.log10(frequency / f_model) - 20 * math.log10(amplitude / v_model)


def judge(pn_tank, pn_model, full, short, linear):
    """Failures of the check, each a line; the eq. 21 gate, the short form against the full and the linearity."""
    failures = []
    gap = pn_tank - pn_model
    if abs(gap) > EQ21_GATE_DB:
        failures.append(f"the ISF figure of the tank's sources differs from eq. 21 by {gap:+.2f} dB, more than "
                        f"{EQ21_GATE_DB:g} dB")
    for net, curve in sorted(full.items()):
        if net not in short:
            failures.append(f"the short form has no Gamma at {net}")
            continue
        error = short[net].rms / curve.rms - 1
        if abs(error) > SHORT_AGREEMENT:
            failures.append(f"the short form's Gamma_rms at {net} is {error:+.1%} from the full form's, past "
                            f"{SHORT_AGREEMENT:.0%}")
    for item in linear:
        if not item.passed:
            failures.append(f"the step at {item.net} is not linear in the charge: |dphi(2q) - 2 dphi(q)| = "
                            f"{item.error:.3e} rad against {item.tolerance:.3e}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kahtune.isf.check",
                                     description="the full impulse-sensitivity form against eq. 21 and the short form")
    parser.add_argument("--netlist", default="build/pex/vco_core.spice")
    parser.add_argument("--design", default="design/vco_core.toml")
    parser.add_argument("--fixture", default="models/sg13g2_lv_fit.toml")
    parser.add_argument("--out", default="build/isf/check")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    started = spice.cpu_seconds()

    try:
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise IsfError(f"no netlist {netlist}; run make netlists layout pex first")
        corner = spice.corner(CORNER)
        header = spice.header(corner)
        model = vco.evaluate(load_design(args.design), fixture.load(args.fixture)[CORNER], VTUNE)

        oscillator = bench.Vco(header, netlist, VTUNE, bench.coil(netlist))
        print(f"settling {CORNER} at Vtune {VTUNE:g} V", flush=True)
        state = bench.settle(oscillator, folder)
        print("full form: 32 phases, 12 cycles apart", flush=True)
        full = bench.measure(oscillator, folder, bench.FULL, state=state)
        print("linearity at twice the charge", flush=True)
        linear = bench.linearity(oscillator, folder, bench.FULL, full)
        print("short form: 16 phases, 8 cycles apart", flush=True)
        short = bench.measure(oscillator, folder / "short", bench.SHORT, state=state)
        print("noise densities, bias network and pushing runs", flush=True)
        total = slow.phase_noise_terms(netlist, header, VTUNE, folder, full, F_OFFSET)
        found = total.terms
        coupled = tuple(net for path in total.paths for net in path.network.nets)
        pn_full = phase_noise(found, full.q)
        pn_tank = phase_noise(tank_terms(found, ("outp", "outn", *coupled)), full.q)
        pn_short = phase_noise(total.rebuilt(short.curves, short.q, F_OFFSET, 1 / state.period), short.q)
        density, _ = total.noise.at(F_OFFSET)
        mean, _ = slow.tail_gamma(full.curves)
        through_gamma, through_pushing = low_path(density, mean, full.q, total.push)
        direct = injected(header, netlist, folder)
    except (IsfError, spice.SpiceError, noise.NoiseError, DesignError, fixture.FixtureError, vco.ModelError,
            OSError) as error:
        print(f"kahtune.isf.check: {error}", file=sys.stderr)
        return 2

    # the model carries no wiring, so its own carrier reads high on the extracted netlist; the gate takes eq. 21
    # at this oscillator's carrier and peak, and the model's own figure is printed beside it
    eq21 = at_oscillation(model.phase_noise, model.frequency, model.amplitude, 1 / state.period, state.amplitude)
    failures = judge(pn_tank, eq21, full.curves, short.curves, linear)
    gap = pn_tank - eq21
    lines = [
        f"Impulse-sensitivity phase noise at {CORNER}, Vtune {VTUNE:g} V, netlist {netlist}",
        f"{run_name('python -m kahtune.isf.check')}, {spice.cpu_seconds() - started:.0f} s of CPU",
        "",
        f"carrier {1e-9 / state.period:.4f} GHz, differential peak {state.amplitude:.4f} V, "
        f"supply current {state.current * 1e3:.4f} mA, q_max {full.q:.4e} C",
        "",
        "  net     Gamma_rms full  short   Gamma_dc full  short",
    ]
    for net in sorted(full.curves):
        lines.append(f"  {net:<7} {full.curves[net].rms:14.4f}  {short.curves[net].rms:6.4f}  "
                     f"{full.curves[net].mean:13.4f}  {short.curves[net].mean:6.4f}")
    lines += ["", "  linearity   phases (rad)          |dphi(2q)-2dphi(q)|  tolerance"]
    for item in linear:
        phases = " ".join(f"{value:.2f}" for value in item.phase)
        lines.append(f"  {item.net:<10}  {phases:<20}  {item.error:19.3e}  {item.tolerance:9.3e}")
    push = total.push
    lines += ["", "L(1 MHz) by source and kind, full form:", *breakdown(found, full.q), ""]
    lines += [
        "bias network's low-frequency path",
        f"  tail current noise at 1 MHz {density:.4e} A^2/Hz, tail held at {total.op['tail']:.4f} V, the mean of "
        f"the oscillating core",
        f"  pushing runs at ibias {push.ibias[0] * 1e6:.2f} and {push.ibias[1] * 1e6:.2f} uA: "
        f"{push.frequency[0] * 1e-9:.6f} and {push.frequency[1] * 1e-9:.6f} GHz, tail current "
        f"{push.tail[0] * 1e3:.4f} and {push.tail[1] * 1e3:.4f} mA, supply current {push.supply[0] * 1e3:.4f} and "
        f"{push.supply[1] * 1e3:.4f} mA",
        f"  df/dI {push.per_tail * 1e-6 / 1e3:.2f} MHz/mA of tail current, {push.per_core * 1e-6 / 1e3:.2f} MHz/mA "
        f"of core current",
        f"  through the mean of Gamma at the tail ({mean:+.4f})   {through_gamma:8.2f} dBc/Hz",
        f"  through the pushing (2 pi q_max df/dI = {2 * math.pi * full.q * push.per_tail:+.4f})  "
        f"{through_pushing:8.2f} dBc/Hz",
        f"  the two differ by {through_gamma - through_pushing:+.2f} dB; the target of {PATH_TARGET_DB:g} dB is "
        f"{'met' if abs(through_gamma - through_pushing) <= PATH_TARGET_DB else 'not met'}",
        f"  a dc current of +-{INTO_TAIL * 1e6:g} uA into the tail moves f by {direct * 1e-9:+.2f} MHz/mA, "
        f"2 pi q_max df/dI = {2 * math.pi * full.q * direct:+.4f}, against the mean of Gamma {mean:+.4f}",
        "  the sum takes the tail devices' own noise through Gamma and the gate network's through the pushing",
        "",
    ]
    lines += [
        f"L(1 MHz), every source, full form   {pn_full:8.2f} dBc/Hz",
        f"L(1 MHz), every source, short form  {pn_short:8.2f} dBc/Hz",
        f"L(1 MHz), the tank's sources white  {pn_tank:8.2f} dBc/Hz (the pairs, the varactors, the coil and its "
        "substrate)",
        f"L(1 MHz), eq. 21 of the model       {model.phase_noise:8.2f} dBc/Hz (equation model, differential peak "
        f"{model.amplitude:.4f} V at {model.frequency * 1e-9:.4f} GHz)",
        f"L(1 MHz), eq. 21 at this carrier    {eq21:8.2f} dBc/Hz (the model's conductances at "
        f"{1e-9 / state.period:.4f} GHz and {state.amplitude:.4f} V)",
        "",
        f"tank's sources less eq. 21 at this carrier {gap:+.2f} dB; the gate is {EQ21_GATE_DB:g} dB, and the open "
        f"target of {EQ21_TARGET_DB:g} dB is {'met' if abs(gap) <= EQ21_TARGET_DB else 'not met'}",
        "",
    ]
    lines += [f"FAIL: {failure}" for failure in failures] or ["PASS"]
    text = "\n".join(lines) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "check.txt").write_text(text)
    print(text, end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
