import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from kahtune import design as design_file
from kahtune.layout import vco_core
from kahtune.pex import __main__ as pex

ROOT = Path(__file__).resolve().parents[1]
# the committed point has no low-pass, so the former RF-card point carries the corner
DESIGN = ROOT / "tests" / "cases" / "design_rf_card_point.toml"
KIT = "ihp-sg13g2"

# 20% fails a factor of 2 either way and a hand value that misses the kit's second width offset (9%)
# still passes
TOLERANCE = 0.20

PASSIVE = {"XRF": ({"rhigh", "rppd"}, 3), "XCF": ({"cap_cmim"}, 2)}


def low_pass_lines(path):
    """The XRF and XCF lines of an extracted vco_core; a missing or unread one raises."""
    found = {"XRF": [], "XCF": []}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0][:3] not in PASSIVE:
            continue
        models, count = PASSIVE[words[0][:3]]
        terminals = [word for word in words[1:] if "=" not in word]
        if len(terminals) != count + 1 or terminals[-1] not in models or not any(w.startswith("l=") for w in words):
            raise ValueError(f"{path}: cannot read '{line}'")
        found[words[0][:3]].append(line)
    for prefix, lines in found.items():
        if not lines:
            raise ValueError(f"{path} holds no {prefix} line")
    return found["XRF"] + found["XCF"]


def deck(lines):
    models = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / "models"
    body = "\n".join(lines)
    # XM5's gate is left out, so the corner is RF and CF alone
    return f"""tail-gate low-pass from ibias to tail_gate, tt_27
.lib {models / 'cornerRES.lib'} res_typ
.lib {models / 'cornerCAP.lib'} cap_typ
.temp 27
.subckt low_pass ibias tail_gate vss
{body}
.ends low_pass
Xfilter ibias tail_gate 0 low_pass
Vin ibias 0 dc 0 ac 1
.control
set num_threads=1
ac dec 100 1 10meg
meas ac gain_low find vdb(tail_gate) at=1
meas ac corner when vdb(tail_gate)=-3.0103
.endc
.end
"""


def measured(text):
    """Corner frequency in Hz from the run's output, after a pass band at 0 dB; anything else raises."""
    figures = {}
    for name in ("gain_low", "corner"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise ValueError(f"ngspice printed no {name}")
        figures[name] = float(match.group(1))
    if abs(figures["gain_low"]) > 0.01:
        raise ValueError(f"the pass band reads {figures['gain_low']} dB, not 0")
    if not (math.isfinite(figures["corner"]) and figures["corner"] > 0):
        raise ValueError(f"corner of {figures['corner']} Hz")
    return figures["corner"]


def hand_corner(design):
    spec = design_file.filter_table(design)
    return 1 / (2 * math.pi * design_file.filter_resistance(spec) * design_file.filter_capacitance(spec))


def agrees(corner, hand, tolerance=TOLERANCE):
    for value in (corner, hand):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"corner of {value} Hz")
    return abs(corner / hand - 1) <= tolerance


def run(folder, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    spiceinit = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "corner.sp").write_text(text)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "corner.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"^(Error|ERROR)\b", output, re.M), output
    return output


@pytest.mark.slow
def test_extracted_corner_matches_the_hand_value(tmp_path):
    gds = tmp_path / "vco_core.gds"
    extracted = tmp_path / "vco_core.spice"
    assert vco_core.main(["--design", str(DESIGN), "--out", str(gds)]) == 0
    assert pex.main(["--gds", str(gds), "--design", str(DESIGN), "--out", str(extracted),
                     "--work", str(tmp_path / "work")]) == 0

    corner = measured(run(tmp_path, deck(low_pass_lines(extracted))))
    hand = hand_corner(tomllib.loads(DESIGN.read_text()))
    assert agrees(corner, hand), f"{corner:.4g} Hz extracted, {hand:.4g} Hz from the hand figure"


def test_corner_a_quarter_off_fails():
    assert not agrees(1.25 * 4e3, 4e3)
    assert not agrees(0.75 * 4e3, 4e3)
    assert agrees(1.19 * 4e3, 4e3) and agrees(0.81 * 4e3, 4e3)
    assert not agrees(2 * 4e3, 4e3) and not agrees(4e3, 2 * 4e3)


def test_corner_that_is_no_number_fails():
    with pytest.raises(ValueError):
        agrees(float("nan"), 4e3)
    with pytest.raises(ValueError):
        agrees(4e3, 0.0)


def test_hand_corner_of_the_rf_card_point():
    # 6.0 Mohm and 7.52 pF
    assert hand_corner(tomllib.loads(DESIGN.read_text())) == pytest.approx(1 / (2 * math.pi * 6.0e6 * 7.52e-12),
                                                                           rel=0.01)


def test_output_without_a_corner_fails():
    with pytest.raises(ValueError, match="no corner"):
        measured("gain_low = -1.2e-05\n")
    with pytest.raises(ValueError, match="no gain_low"):
        measured("corner = 3.9e+03\n")
    with pytest.raises(ValueError, match="pass band"):
        measured("gain_low = -0.5\ncorner = 3.9e+03\n")


def test_netlist_without_the_low_pass_fails(tmp_path):
    path = tmp_path / "vco_core.spice"
    path.write_text("XM1 outp outn tail vss sg13_lv_nmos w=60u l=0.13u ng=12\nXCF1 tail_gate vss cap_cmim w=20u l=15u\n")
    with pytest.raises(ValueError, match="no XRF line"):
        low_pass_lines(path)
    path.write_text("XRF1 ibias tail_gate rhigh w=0.5u l=40u b=0\nXCF1 tail_gate vss cap_cmim w=20u l=15u\n")
    with pytest.raises(ValueError, match="cannot read"):
        low_pass_lines(path)
    with pytest.raises(FileNotFoundError):
        low_pass_lines(tmp_path / "none.spice")
