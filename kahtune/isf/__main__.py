import argparse
import os
import sys
from pathlib import Path

from kahtune.isf import F_OFFSET, IsfError, phase_noise, terms
from kahtune.isf import bench, noise, spice
from kahtune.model.equations import figure_of_merit


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise IsfError(f"{name} is not set; this command runs under signoff (bench pn)")
    return value


def evaluate(header, netlist, vtune, vdd, folder, form):
    """Gamma of every injected net, the noise sources, and L(1 MHz) with the FOM, at one corner and Vtune."""
    oscillator = bench.Vco(header, netlist, vtune, bench.coil(netlist))
    result = bench.measure(oscillator, Path(folder) / "isf", form)
    f0 = 1 / result.state.period
    found = terms(noise.sources(netlist, header, vtune, Path(folder) / "noise", f0, F_OFFSET), result.curves)
    pn = phase_noise(found, result.q, F_OFFSET)
    power = vdd * result.state.current
    return result, found, pn, float(figure_of_merit(pn, power, f0, F_OFFSET)), power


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
        result, found, pn, fom, power = evaluate(header, netlist, vtune, vdd, folder, form)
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
