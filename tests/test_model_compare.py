from pathlib import Path

import pytest

from kahtune.model import compare
from kahtune.model.compare import ABSORBED, CompareError, Pair, absorbed, figure, worst
from kahtune.size.evaluate import parse

LINES = "\n".join([
    "tune tt_27: f_low_ghz=2.1, f_high_ghz=2.9, kvco_ratio=1.3",
    "osc tt_27 vtune=0.0: f_ghz=2.1, amp_diff_v=0.95, icore_ma=0.91",
    "osc tt_27 vtune=0.6: f_ghz=2.6, amp_diff_v=1.08, icore_ma=0.88",
    "osc tt_27 vtune=1.2: f_ghz=2.9, amp_diff_v=1.06, icore_ma=0.87",
    "loopgain tt_27 vtune=0.0: f_res_ghz=1.97, g_active=0.0058, g_tank=0.0016, loop_gain=3.63",
    "loopgain tt_27 vtune=1.2: f_res_ghz=2.98, g_active=0.0058, g_tank=0.0010, loop_gain=5.64",
])


def test_figure_reads_the_point_asked():
    results = parse(LINES)
    assert figure(results, "osc", "tt_27", "amp_diff_v", 0.6) == 1.08
    assert figure(results, "osc", "tt_27", "amp_diff_v", 0.0) == 0.95
    assert figure(results, "tune", "tt_27", "f_high_ghz") == 2.9


@pytest.mark.parametrize("bench, corner, name, vtune", [
    ("osc", "ss_0", "amp_diff_v", 0.6),
    ("osc", "tt_27", "amp_diff_v", 0.3),
    ("osc", "tt_27", "no_such_figure", 0.6),
    ("loopgain", "tt_27", "loop_gain", 0.6),
])
def test_figure_missing_fails(bench, corner, name, vtune):
    with pytest.raises(CompareError):
        figure(parse(LINES), bench, corner, name, vtune)


def test_figure_printed_twice_fails():
    with pytest.raises(CompareError, match="more than once"):
        figure(parse("tune tt_27: f_low_ghz=2.1..2.2, f_high_ghz=2.9"), "tune", "tt_27", "f_low_ghz")


def test_error_is_relative_to_ngspice():
    assert Pair("f_low", "tt_27", None, 2.2, 2.0).error == pytest.approx(0.1)
    assert Pair("f_low", "tt_27", None, 1.8, 2.0).error == pytest.approx(-0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_error_in_either_order(order):
    small = Pair("amplitude", "tt_27", 0.0, 1.02, 1.0)
    large = Pair("amplitude", "ff_85", 0.0, 0.8, 1.0)
    other = Pair("i_core", "ss_0", 0.6, 1.0, 1.0)
    assert worst([small, large, other][::order])["amplitude"] is large
    assert worst([small, large, other][::order])["i_core"] is other


@pytest.mark.parametrize("scale, inside", [(0.999, True), (1.001, False)])
def test_absorbed_at_its_bound(scale, inside):
    bound = ABSORBED["f_high"]
    assert absorbed(Pair("f_high", "tt_27", None, 2.0 * (1 + bound * scale), 2.0)) is inside
    assert absorbed(Pair("f_high", "tt_27", None, 2.0 * (1 - bound * scale), 2.0)) is inside


def test_absorbed_refuses_an_unknown_figure():
    with pytest.raises(CompareError):
        absorbed(Pair("kvco", "tt_27", None, 1.0, 1.0))


def test_loop_gain_config_names_the_bench(tmp_path, monkeypatch):
    path = compare.loop_gain_config(tmp_path)
    text = path.read_text()
    assert 'name = "loopgain"' in text and compare.LOOP_GAIN_DECK in text
    assert "[[fault]]" not in text


def test_loop_gain_config_fails_without_the_signoff_configuration(tmp_path, monkeypatch):
    monkeypatch.setattr(compare, "CONFIG", tmp_path / "missing.toml")
    with pytest.raises(CompareError):
        compare.loop_gain_config(tmp_path)


REPORT = Path(__file__).resolve().parents[1] / "doc" / "model_agreement.txt"


def test_verdicts_read_the_summary():
    text = "\n".join([
        "figure         worst error  where          absorbed  verdict",
        "f_low                +2.2%  ss_0                 3%  within",
        "f_high               +7.1%  ff_85                3%  BEYOND",
        "amplitude           -30.1%  ss_85, 0 V          20%  BEYOND",
        "i_core               -6.9%  ss_85, 0 V          20%  within",
        "loop_gain           +14.4%  ss_0, 0 V           30%  within",
        "g_active             +9.7%  ss_0, 0 V             -  part of loop_gain",
        "",
    ])
    assert compare.verdicts(text) == {"f_low": "within", "f_high": "BEYOND", "amplitude": "BEYOND",
                                      "i_core": "within", "loop_gain": "within"}


@pytest.mark.parametrize("text, message", [
    ("no summary here", "no summary"),
    ("figure worst error where absorbed verdict\nf_low +2.2% ss_0 3% maybe\n", "cannot read"),
    ("figure worst error where absorbed verdict\nf_low +2.2% ss_0 3% within\n\n", "no verdict for f_high"),
])
def test_verdicts_refuse_a_garbled_report(text, message):
    with pytest.raises(CompareError, match=message):
        compare.verdicts(text)


def test_committed_report_is_complete():
    text = REPORT.read_text()
    assert text.startswith("Equation model against the schematic in ngspice, made by python -m kahtune.model.compare")
    assert set(compare.verdicts(text)) >= set(ABSORBED)


@pytest.mark.xfail(strict=True, reason="kahtune:miss:model_amplitude: the model reads the amplitude up to 39.1% "
                   "low against the schematic")
def test_committed_report_within_what_the_sizing_absorbs():
    assert all(verdict == "within" for verdict in compare.verdicts(REPORT.read_text()).values())


@pytest.mark.parametrize("option, path, message", [
    ("--design", "no/such/design.toml", "not found"),
    ("--fixture", "no/such/fit.toml", "no such file"),
])
def test_missing_input_fails_before_any_run(tmp_path, capsys, option, path, message):
    assert compare.main([option, path, "--out", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "agreement.txt").exists()


def test_garbled_design_fails(tmp_path, capsys):
    design = tmp_path / "design.toml"
    design.write_text("[pair_n\nw_um = 60")
    assert compare.main(["--design", str(design), "--out", str(tmp_path)]) == 2
    assert "not valid TOML" in capsys.readouterr().err


def test_unfitted_corner_fails(tmp_path, capsys):
    assert compare.main(["--corners", "tt_27,nokit_27", "--out", str(tmp_path)]) == 2
    assert "no corner nokit_27" in capsys.readouterr().err
