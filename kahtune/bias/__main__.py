import argparse
import sys
from pathlib import Path

from kahtune.bias import powerup, rules
from kahtune.bias.rules import BiasError
from kahtune.sim import spice
from kahtune.sim.netlist import IBIAS
from kahtune.model.compare import run_name

PROGRAM = "python -m kahtune.bias"


def names(elements):
    return " ".join(element.name for element in elements)


def describe(core):
    if core.filter is None:
        return f"tail {names(core.network.tails)} with its gate on ibias, no filter"
    return (f"tail {names(core.network.tails)}, gate {core.network.gate}, RF {len(core.filter.resistors)} "
            f"elements, CF {names(core.filter.capacitors)}")


def row(cells, widths):
    return "  ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()


def table(head, rows):
    widths = [max(len(str(line[column])) for line in (head, *rows)) for column in range(len(head))]
    return [row(head, widths), *(row(line, widths) for line in rows)]


def sizing_section(found, verdict):
    lines = ["T1 filter sizing, tail current noise at 1 MHz", ""]
    if found[0].resistance is not None:
        lines += ["R is read from a DC deck of the RF chain alone (1 V across, bulk on 0), C from an AC run of",
                  "CF alone at 1 MHz with the gate at its operating point.", ""]
    binding = rules.binding(found)
    rows = []
    for item in found:
        filtered = item.resistance is not None
        rows.append((item.corner,
                     f"{item.resistance / 1e6:.4f}" if filtered else "-",
                     f"{item.capacitance * 1e12:.4f}" if filtered else "-",
                     f"{item.product:.4e}" if filtered else "-",
                     f"{item.gate:.4e}", f"{item.tail:.4e}", f"{item.ratio:.4f}",
                     "least R C^2" if item is binding else ""))
    lines += table(("corner", "R (Mohm)", "C (pF)", "R C^2 (ohm F^2)", "gate network (A^2/Hz)",
                    "tail devices (A^2/Hz)", "ratio", ""), rows)
    lines += ["", f"limit: ratio at most {rules.RATIO_LIMIT:g} at the corner of least R C^2",
              f"{'pass' if verdict.passed else 'FAIL'}: {verdict.message}"]
    return lines


def leakage_section(found, verdict):
    lines = ["T3 leakage of the tail's gate through RF", "",
             "The drop is V(ibias) - V(gate) at the core's operating point. The tail currents come from the bias",
             "network alone with the tail drain held at its operating point, as built and with RF shorted.", ""]
    rows = []
    for item in found:
        if item.drop is None:
            rows.append((item.corner, "no filter", f"{item.current * 1e3:.5f}", "-", "-"))
        else:
            rows.append((item.corner, f"{item.drop * 1e3:.4f}", f"{item.current * 1e3:.5f}",
                         f"{item.shorted * 1e3:.5f}", f"{item.shift * 100:+.3f}"))
    lines += table(("corner", "drop (mV)", "tail (mA)", "RF shorted (mA)", "shift (%)"), rows)
    lines += ["", f"limit: drop at most {rules.DROP_LIMIT * 1e3:g} mV at every corner",
              f"{'pass' if verdict.passed else 'FAIL'}: {verdict.message}"]
    return lines


def powerup_section(found):
    lines = ["T2 power-up of the bias network", "",
             f"ibias, vdd, the tail drain and every other net held outside the network ramp from zero to their",
             f"operating point over {powerup.RAMP * 1e6:g} us. The settling time runs from the start of the ramp "
             f"until the tail current",
             f"stays within {powerup.TOLERANCE:.0%} of its DC value. Runs last {powerup.SPAN} R C after the ramp "
             f"(at least {powerup.SHORTEST * 1e6:g} us), with the time",
             f"step at most 1/{powerup.STEPS} of the run.", ""]
    rows = []
    for name, item in found:
        if isinstance(item, powerup.Settling):
            rows.append((name, f"{item.stop * 1e6:.2f}", f"{item.final * 1e3:.5f}", f"{item.time * 1e6:.3f}"))
        else:
            rows.append((name, "-", "-", f"FAIL: {item}"))
    lines += table(("corner", "run (us)", "final (mA)", "settling (us)"), rows)
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=PROGRAM, description="rules and power-up bench of the tail's bias network")
    parser.add_argument("--netlist", default="build/pex/vco_core.spice")
    parser.add_argument("--out", default="build/bias")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    started = spice.cpu_seconds()

    try:
        corners = spice.corner_names()
        core = rules.load(args.netlist)
        print(f"{args.netlist}: {describe(core)}", flush=True)
        sized, leaks, settled, failed = [], [], [], False
        for name in corners:
            corner = rules.prepare(core, name, folder / name)
            sized.append(rules.sizing(core, corner, folder / name))
            leaks.append(rules.leakage(core, corner, folder / name))
            try:
                settled.append((name, powerup.powerup(core, corner, folder / name / "powerup",
                                                      sized[-1].resistance, sized[-1].capacitance)))
                settling = f"settles in {settled[-1][1].time * 1e6:.3f} us"
            except BiasError as error:
                settled.append((name, str(error).removeprefix(f"{name}: ")))
                settling, failed = "power-up FAIL", True
            drop = "no filter" if leaks[-1].drop is None else f"drop {leaks[-1].drop * 1e3:.4f} mV"
            print(f"{name}: noise ratio {sized[-1].ratio:.4f}, {drop}, {settling}", flush=True)
        sizing_verdict = rules.judge_sizing(sized)
        leakage_verdict = rules.judge_leakage(leaks)
    except (BiasError, spice.SpiceError, OSError) as error:
        print(f"kahtune.bias: {error}", file=sys.stderr)
        return 1

    passed = sizing_verdict.passed and leakage_verdict.passed and not failed
    text = [f"bias network of {core.cell.name}, {run_name(' '.join([PROGRAM, *argv]))}",
            f"netlist {args.netlist}: {describe(core)}",
            f"ibias {IBIAS * 1e6:g} uA, vtune {rules.VTUNE:g} V",
            "", *sizing_section(sized, sizing_verdict),
            "", *leakage_section(leaks, leakage_verdict),
            "", *powerup_section(settled),
            "", f"{'pass' if passed else 'FAIL'}, {spice.cpu_seconds() - started:.1f} s of CPU time"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.txt").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
