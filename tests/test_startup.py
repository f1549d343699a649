import re
import tomllib
from pathlib import Path

import pytest

from kahtune.layout import vco_core
from kahtune.model.compare import CompareError, config_copy, figure
from kahtune.pex import __main__ as pex
from kahtune.size.evaluate import EvaluationError, parse, simulate

ROOT = Path(__file__).resolve().parents[1]
STARTUP = "benches/vco/startup.sp"
LOOP_GAIN = "benches/model/loop_gain.sp"
CORNER = "tt_27"
VTUNES = (0.0, 1.2)

# the two benches agree within 0.3% at tt_27, and a factor of 2 in either conductance lands far outside
AGREEMENT = 0.05


def loop_gains(text, bench):
    """{vtune: loop gain} at tt_27 from the result lines of signoff sim; a garbled, missing or repeated
    figure raises."""
    results = parse(text)
    return {vtune: figure(results, bench, CORNER, "loop_gain", vtune) for vtune in VTUNES}


def agrees(value, reference):
    return abs(value - reference) <= AGREEMENT * abs(reference)


def schematic_runs(folder, benches):
    config = config_copy(folder / "startup.toml", "startup_test", benches)
    return {bench: simulate(config, bench, [CORNER], folder / bench, at="vtune=0,1.2", schematic=True, jobs=2)
            for bench in benches}


def result_line(bench, vtune, body):
    return f"{bench} {CORNER} vtune={vtune}: {body}"


# reader

def test_reader_takes_both_points():
    text = "\n".join([result_line("startup", 0.0, "f_res_ghz=1.97, loop_gain=3.64"),
                      result_line("startup", 1.2, "f_res_ghz=2.98, loop_gain=5.66")])
    assert loop_gains(text, "startup") == {0.0: 3.64, 1.2: 5.66}


@pytest.mark.parametrize("body", ["f_res_ghz=1.97, loop_gain=none", "f_res_ghz=1.97, loop_gain=3.6.4",
                                  "ngspice: Error: RHS \"active/tank\" invalid"])
def test_reader_refuses_a_garbled_loop_gain(body):
    text = "\n".join([result_line("startup", 0.0, body), result_line("startup", 1.2, "loop_gain=5.66")])
    with pytest.raises(EvaluationError):
        loop_gains(text, "startup")


def test_reader_refuses_a_missing_loop_gain():
    text = "\n".join([result_line("startup", 0.0, "f_res_ghz=1.97"), result_line("startup", 1.2, "loop_gain=5.66")])
    with pytest.raises(CompareError):
        loop_gains(text, "startup")


def test_reader_refuses_a_repeated_loop_gain():
    text = "\n".join([result_line("startup", 0.0, "loop_gain=3.0..5.0"), result_line("startup", 1.2, "loop_gain=5.66")])
    with pytest.raises(CompareError):
        loop_gains(text, "startup")


def test_reader_refuses_a_missing_point():
    with pytest.raises(CompareError):
        loop_gains(result_line("startup", 0.0, "loop_gain=3.64"), "startup")


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_just_inside_and_just_past(order):
    reference = 4.0
    for step, inside in ((0.0499, True), (0.0501, False)):
        value = reference * (1 + order * step)
        assert agrees(value, reference) is inside
    assert not agrees(2 * reference, reference) and not agrees(reference, 2 * reference)


@pytest.mark.slow
@pytest.mark.parametrize("case, error", [("startup_garbled", EvaluationError), ("startup_missing", CompareError)])
def test_deck_with_a_bad_loop_gain_fails(tmp_path, monkeypatch, case, error):
    monkeypatch.chdir(ROOT)
    with pytest.raises(error):
        text = schematic_runs(tmp_path, {"startup": f"tests/cases/{case}.sp"})["startup"]
        loop_gains(text, "startup")


# bench against the gm-based deck

@pytest.mark.slow
def test_startup_matches_the_gm_based_loop_gain(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    texts = schematic_runs(tmp_path, {"startup": STARTUP, "loopgain": LOOP_GAIN})
    measured = loop_gains(texts["startup"], "startup")
    reference = loop_gains(texts["loopgain"], "loopgain")
    for vtune in VTUNES:
        assert agrees(measured[vtune], reference[vtune]), (vtune, measured, reference)


# extraction keeps the tail's name

@pytest.mark.slow
def test_extracted_netlist_names_the_tail(tmp_path):
    gds = tmp_path / "vco_core.gds"
    netlist = tmp_path / "vco_core.spice"
    assert vco_core.main(["--design", str(ROOT / "design/vco_core.toml"), "--out", str(gds)]) == 0
    assert pex.main(["--gds", str(gds), "--design", str(ROOT / "design/vco_core.toml"), "--out", str(netlist),
                     "--work", str(tmp_path / "work")]) == 0

    # the pair and the mirror are told apart by their channel lengths
    design = tomllib.loads((ROOT / "design/vco_core.toml").read_text())
    pair, mirror = f"l={design['pair_n']['l_um']:g}u", f"l={design['mirror']['unit_l_um']:g}u"
    assert pair != mirror

    tails = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XM") and words[5] == "sg13_lv_nmos":
            length = next(word for word in words if word.startswith("l="))
            tails.setdefault(length, []).append("tail" in (words[1], words[3]))
    assert tails[pair] == [True, True]
    assert tails[mirror].count(True) == 1
    assert not re.search(r"\bn\d+\b", netlist.read_text())
