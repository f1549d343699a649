import pytest

from kahtune.size.evaluate import EvaluationError, Limit, Reading, covered, judge, limits, parse

OSC = "osc ss_0 vtune=0.6: f_ghz=2.61, amp_diff_v=0.95, icore_ma=1.2"
TUNE = "tune ff_85: f_low_ghz=2.3, f_high_ghz=2.9, kvco_ratio=1.7"
AMPLITUDE = Limit("amplitude", "osc", "amp_diff_v", 0.6, None)
CURRENT = Limit("core_current", "osc", "icore_ma", None, 2.5)


def test_parse_reads_each_figure():
    results = parse("\n".join([OSC, TUNE, "osc ss_0 vtune=0.6 mismatch: f_ghz=2.5..2.7(sigma 0.01)", "Not a sign-off."]))
    assert results["osc", "ss_0", "vtune=0.6"] == {"f_ghz": (2.61, 2.61), "amp_diff_v": (0.95, 0.95), "icore_ma": (1.2, 1.2)}
    assert results["tune", "ff_85", ""]["f_low_ghz"] == (2.3, 2.3)
    assert len(results) == 2


def test_parse_refuses_a_garbled_figure():
    with pytest.raises(EvaluationError):
        parse("osc tt_27 vtune=0: f_ghz=2.6, amp_diff_v=nan?, icore_ma=1")


@pytest.mark.parametrize("value, met", [(0.6, True), (0.599, False)])
def test_minimum_just_past(value, met):
    [reading] = judge({("osc", "tt_27", "vtune=0"): {"amp_diff_v": (value, value)}}, [AMPLITUDE])
    assert (reading.violation <= 0) is met


@pytest.mark.parametrize("value, met", [(2.5, True), (2.501, False)])
def test_maximum_just_past(value, met):
    [reading] = judge({("osc", "tt_27", "vtune=0"): {"icore_ma": (value, value)}}, [CURRENT])
    assert (reading.violation <= 0) is met


def test_missing_figure_fails():
    with pytest.raises(EvaluationError):
        judge({("osc", "tt_27", "vtune=0"): {"f_ghz": (2.6, 2.6)}}, [AMPLITUDE])


def test_limits_of_the_locked_specification():
    rows = {limit.row: limit for limit in limits("signoff/vco.limits.toml")}
    assert rows["tuning_low"].high == 2.45 and rows["tuning_high"].low == 2.75
    assert rows["amplitude"].low == 0.6 and "mc_amplitude" not in rows and "fom" not in rows


def test_missing_or_garbled_specification_fails(tmp_path):
    with pytest.raises(EvaluationError):
        limits(tmp_path / "nokit.limits.toml")
    (tmp_path / "bad.toml").write_text("[[spec]\nname=")
    with pytest.raises(EvaluationError):
        limits(tmp_path / "bad.toml")


def test_parse_reads_a_range_of_printed_values():
    results = parse("tune tt_27: tfirst=4.0026e-08..4.0272e-08, f_low_ghz=2.2")
    assert results["tune", "tt_27", ""]["tfirst"] == (4.0026e-08, 4.0272e-08)


@pytest.mark.parametrize("least, greatest, met", [(0.61, 0.9, True), (0.59, 0.9, False)])
def test_range_is_judged_at_its_worse_end(least, greatest, met):
    [reading] = judge({("osc", "tt_27", "vtune=0"): {"amp_diff_v": (least, greatest)}}, [AMPLITUDE])
    assert (reading.violation <= 0) is met and reading.value == least
    [reading] = judge({("osc", "tt_27", "vtune=0"): {"icore_ma": (1.0, 2.4 + (not met) * 0.2)}}, [CURRENT])
    assert (reading.violation <= 0) is met


def test_every_corner_must_print():
    results = parse("\n".join([TUNE, "tune ss_0: f_low_ghz=2.2, f_high_ghz=2.9"]))
    covered(results, "tune", ["ff_85", "ss_0"])
    with pytest.raises(EvaluationError, match="tt_27"):
        covered(results, "tune", ["ff_85", "ss_0", "tt_27"])
    with pytest.raises(EvaluationError):
        covered(results, "osc", ["ff_85"])


def test_covered_needs_every_tuning_point():
    results = parse("\n".join([
        "osc tt_27 vtune=0.0: f_ghz=2.1, amp_diff_v=0.9, icore_ma=0.9",
        "osc tt_27 vtune=1.2: f_ghz=2.8, amp_diff_v=1.0, icore_ma=0.9",
    ]))
    covered(results, "osc", ["tt_27"], at="vtune=0,1.2")
    with pytest.raises(EvaluationError, match="vtune=0.6"):
        covered(results, "osc", ["tt_27"], at="vtune=0,0.6,1.2")


def test_reading_without_a_limit_fails():
    with pytest.raises(ValueError, match="amplitude at tt_27 has no limit"):
        Reading("amplitude", "tt_27", "", 0.9, None, None).violation
