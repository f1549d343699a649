import argparse
import os
import sys
from pathlib import Path

from kahtune.isf import F_OFFSET, IsfError, level, phase_noise, shares
from kahtune.isf import bench, noise, slow
from kahtune.model.equations import figure_of_merit
from kahtune.sim import spice


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise IsfError(f"{name} is not set; this command runs under signoff (bench pn)")
    return value


def evaluate(header, netlist, vtune, vdd, folder, form):
    """Gamma of every injected net, the sum and its parts, and L(1 MHz) with the FOM, at one corner and Vtune."""
    oscillator = bench.Vco(header, netlist, vtune, bench.coil(netlist))
    result = bench.measure(oscillator, Path(folder) / "isf", form)
    f0 = 1 / result.state.period
    total = slow.phase_noise_terms(netlist, header, vtune, folder, result, F_OFFSET)
    pn = phase_noise(total.terms, result.q, F_OFFSET)
    power = vdd * result.state.current
    return result, total, pn, float(figure_of_merit(pn, power, f0, F_OFFSET)), power


def breakdown(found, q, f_offset=F_OFFSET):
    """Table of the sum by device and by kind, largest first, with each part's level and share."""
    parts = shares(found)
    total = sum(part.power for part in parts)
    lines = [f"  {'source':<18}  {'at':<10}  {'kind':<22}  {'dBc/Hz':>8}  {'share':>6}"]
    for part in parts:
        lines.append(f"  {part.name:<18}  {part.nets:<10}  {part.kind:<22}  {level(part.power, q, f_offset):8.2f}  "
                     f"{part.power / total:6.1%}")
    lines.append(f"  {'sum':<18}  {'':<10}  {'':<22}  {level(total, q, f_offset):8.2f}  {1:6.1%}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kahtune.isf",
                                     description="phase noise of vco_core by the impulse-sensitivity method (bench pn)")
    parser.add_argument("--full", action="store_true", help="the 32-phase form of make check-isf")
    args = parser.parse_args(argv)
    form = bench.FULL if args.full else bench.SHORT

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).read_text()
        netlist = Path(environment("SIGNOFF_NETLIST"))
        vtune = spice.number(environment("SIGNOFF_VTUNE"))
        vdd = spice.number(environment("SIGNOFF_VDD"))
        result, total, pn, fom, power = evaluate(header, netlist, vtune, vdd, folder, form)
        (folder / "breakdown.txt").write_text(
            f"L(1 MHz) by source at {os.environ.get('SIGNOFF_CORNER', 'this corner')}, Vtune {vtune:g} V\n"
            + "\n".join(breakdown(total.terms, result.q)) + "\n")
    except (IsfError, spice.SpiceError, noise.NoiseError, OSError, ValueError) as error:
        print(f"kahtune.isf: {error}", file=sys.stderr)
        return 1

    print(f"f_ghz = {1e-9 / result.state.period:.6f}")
    print(f"amp_diff_v = {result.state.amplitude:.6f}")
    print(f"power_mw = {power * 1e3:.6f}")
    for net, curve in sorted(result.curves.items()):
        print(f"gamma_rms_{net} = {curve.rms:.6f}")
        print(f"gamma_dc_{net} = {curve.mean:.6f}")
    print(f"pn_1mhz_dbc = {pn:.4f}")
    print(f"fom_dbc = {fom:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
