import sys
from pathlib import Path

from .evaluate import SIZING_CORNERS, EvaluationError, judge, limits, parse, simulate, worst


def main():
    folder = Path("build/size")
    folder.mkdir(parents=True, exist_ok=True)
    rows = limits("signoff/vco.limits.toml")
    text = simulate("signoff/vco.toml", "tune", SIZING_CORNERS, folder / "tune")
    text += simulate("signoff/vco.toml", "osc", SIZING_CORNERS, folder / "osc", at="vtune=0,0.6,1.2")
    results = parse(text)
    readings = judge(results, [row for row in rows if row.bench in ("tune", "osc")])
    if not readings:
        raise EvaluationError("signoff sim printed no result line")

    lines = ["Design point design/vco_core.toml on its extracted netlist, made by make size (make schematic layout pex, then signoff sim).", "",
             f"{'row':<14} {'corner':<7} {'at':<12} {'value':>10}  verdict"]
    lines += [f"{one.row:<14} {one.corner:<7} {one.at or '-':<12} {one.value:>10.4g}  {'met' if one.met else 'MISSED'}" for one in readings]
    lines += ["", "Least margin per row:"]
    lines += [f"  {row}: {one.value:.4g} at {one.corner} {one.at}".rstrip() + ("" if one.met else "  MISSED")
              for row, one in worst(readings, rows).items()]
    lines += ["", "Rows not evaluated here: phase_noise and startup (signoff run judges them; the sizing stages that run "
              "their benches come with the area search), area (layout)."]
    (folder / "report.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if all(one.met for one in readings) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except EvaluationError as error:
        print(f"make size: {error}", file=sys.stderr)
        sys.exit(2)
