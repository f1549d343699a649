import pickle
import subprocess
import tomllib
from pathlib import Path

import pytest

from kahtune import design
from kahtune.size import evaluate, stages
from kahtune.size.correction import Correction, CorrectionError, load_observations, observed, save_observations
from kahtune.size.evaluate import EvaluationError, parse
from kahtune.size.outcome import Reading
from kahtune.size.stages import (BROKEN, ROWS, SCHEMATIC_CORNERS, Extracted, Schematic, StageError, first_failure,
                                 readings, sample_readings, spec_limits)

CASES = Path("tests/cases")
FIRST_POINT = CASES / "size_correction_first_point.toml"
LIMITS = spec_limits()

# figures that pass every row, as signoff sim prints them
NOMINAL = {
    "startup": {"f_res_ghz": "2.0", "loop_gain": "3.6"},
    "loopgain": {"cm": "0.73", "v_tail": "0.15", "loop_gain": "3.6"},
    "osc": {"f_ghz": "2.56", "amp_diff_v": "0.92", "icore_ma": "0.93"},
    "tune": {"f_low_ghz": "2.02", "f_high_ghz": "2.8", "kvco_ratio": "1.7", "kvco_peak_mhz_v": "1040"},
    "pn": {"f_ghz": "2.56", "pn_1mhz_dbc": "-112.0", "fom_dbc": "180.1"},
}
# the osc bench's frequency at each point, so that its band ends pass as the tune bench's do
OSC_F_GHZ = {"0": "2.02", "0.6": "2.56", "1.2": "2.8"}


class Signoff:
    """Stands in for signoff sim: a result line for every corner and point asked, with the changes given."""

    def __init__(self, changes=None, silent=None):
        self.changes = changes or {}
        self.silent = silent
        self.benches = []

    def run(self, command, **options):
        if command[0] != "signoff":
            return subprocess.run(command, **options)
        bench = command[3]
        key = bench + ("/schematic" if "--schematic" in command else "")
        self.benches.append(key)
        corners = command[command.index("--corner") + 1].split(",")
        points = command[command.index("--at") + 1].partition("=")[2].split(",") if "--at" in command else [None]
        samples = int(command[command.index("--samples") + 1])
        if samples:
            self.sample_table(Path(command[command.index("--out") + 1]), corners[0], points[0], samples)
        lines = []
        for corner in corners:
            for point in points:
                if (key, corner, point) == self.silent:
                    continue
                figures = NOMINAL[bench] | ({"f_ghz": OSC_F_GHZ[point]} if bench == "osc" else {})
                figures |= self.changes.get((key, corner, point), {})
                where = f" vtune={point}" if point else ""
                lines.append(f"{bench} {corner}{where}: " + ", ".join(f"{key}={value}" for key, value in figures.items()))
        return subprocess.CompletedProcess(command, 1, "\n".join(lines + ["Not a sign-off."]) + "\n", "")

    def sample_table(self, out, corner, point, samples):
        rows = ["row,where,value,unit,netlist"]
        for row, figure, unit in (("mc_frequency", "f_ghz", "GHz"), ("mc_amplitude", "amp_diff_v", "V")):
            value = NOMINAL["osc"][figure]
            rows += [f"{row},{corner} vtune={point} sample {number},{value},{unit},layout" for number in range(1, samples + 1)]
        (out / "spec").mkdir(parents=True)
        (out / "spec" / "values.csv").write_text("\n".join(rows) + "\n")


@pytest.fixture
def committed():
    return design.read("design/vco_core.toml")


def faked(monkeypatch, **options):
    signoff = Signoff(**options)
    monkeypatch.setattr(evaluate, "subprocess", signoff)
    monkeypatch.setattr(stages, "subprocess", signoff)
    return signoff


# correction

def test_schematic_corners_hold_ff_0():
    assert "ff_0" in SCHEMATIC_CORNERS
    assert SCHEMATIC_CORNERS == ("tt_27", "ss_0", "ss_85", "ff_0", "ff_85")


def test_seed_shift_is_extracted_over_schematic():
    correction = Correction.seed(FIRST_POINT)
    assert correction.shift("ff_85", "f_high") == pytest.approx(2.8101 / 2.7056 - 1)
    assert correction.shift("ff_0", "f_high") == 0.0


def test_committed_seed_holds_every_corner():
    seed = Correction.seed("models/correction.toml")
    assert {corner for corner, _ in seed.pairs} == {"tt_27", "tt_0", "tt_85", "ss_0", "ss_85", "ff_0", "ff_85"}
    # the schematic's pre_layout=1 reads the RF-card band 13 to 15% below pre_layout=0 (doc/bands.txt), and
    # the extracted wiring takes part of it back, so the seed lies between
    assert all(0.05 < seed.shift(*key) < 0.15 for key in seed.pairs)


@pytest.mark.parametrize("seeded, passed", [(True, True), (False, False)])
def test_first_point_top_end_is_kept_only_when_corrected(monkeypatch, tmp_path, committed, seeded, passed):
    signoff = faked(monkeypatch, changes={("osc/schematic", "ff_85", "1.2"): {"f_ghz": "2.7056"}})
    stage = Schematic(Correction.seed(FIRST_POINT) if seeded else None)
    outcome = stage.evaluate(committed, tmp_path)
    assert outcome.passed is passed
    high = outcome.constraints[ROWS.index("tuning_high")]
    if passed:
        assert high <= 0 and signoff.benches[-1] == "pn/schematic"
        [reading] = [one for one in outcome.readings if one.row == "tuning_high" and one.corner == "ff_85"]
        assert reading.value == pytest.approx(2.8101)
    else:
        assert high == pytest.approx((2.75 - 2.7056) / 2.75)
        assert outcome.note.startswith("tuning_high 2.7056 at ff_85")
        assert "pn/schematic" not in signoff.benches
        assert outcome.constraints[ROWS.index("phase_noise")] == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_observations_in_either_order_give_one_mean(order):
    pairs = [(2.61, 2.7173), (2.70, 2.7821), (2.6906, 2.7924), (2.5, 2.51)]
    correction = Correction.seed(FIRST_POINT)
    for schematic, extracted in pairs[::order]:
        correction.observe("ff_85", "f_high", schematic, extracted)
    reverse = Correction.seed(FIRST_POINT)
    for schematic, extracted in pairs[::-order]:
        reverse.observe("ff_85", "f_high", schematic, extracted)
    ratios = [2.8101 / 2.7056] + [extracted / schematic for schematic, extracted in pairs]
    assert correction.shift("ff_85", "f_high") == reverse.shift("ff_85", "f_high")
    assert correction.shift("ff_85", "f_high") == pytest.approx(sum(ratios) / len(ratios) - 1)
    assert correction.count("ff_85", "f_high") == 4 and correction.count("ff_85", "f_low") == 0


def test_correction_saved_and_loaded_keeps_its_shifts(tmp_path):
    correction = Correction.seed(FIRST_POINT)
    correction.observe("ss_0", "f_low", 2.1412, 2.2159)
    correction.save(tmp_path / "correction.toml")
    loaded = Correction.load(tmp_path / "correction.toml")
    assert loaded.pairs == correction.pairs
    assert pickle.loads(pickle.dumps(loaded)).shift("ss_0", "f_low") == correction.shift("ss_0", "f_low")


@pytest.mark.parametrize("name, message", [
    ("size_correction_none.toml", "no correction seed"),
    ("size_correction_garbled.toml", "cannot read"),
    ("size_correction_no_ff_0.toml", r"no table \[ff_0\]"),
    ("size_correction_zero.toml", "positive frequency"),
])
def test_missing_or_garbled_seed_fails(name, message):
    with pytest.raises(CorrectionError, match=message):
        Correction.seed(CASES / name)


def test_garbled_or_unseeded_correction_fails_to_load(tmp_path):
    with pytest.raises(CorrectionError, match="no correction"):
        Correction.load(tmp_path / "absent.toml")
    (tmp_path / "cut.toml").write_text("[[pair]]\ncorner = \"tt_27\"\nend = ")
    with pytest.raises(CorrectionError, match="cannot read"):
        Correction.load(tmp_path / "cut.toml")
    Correction.seed(FIRST_POINT).save(tmp_path / "whole.toml")
    text = (tmp_path / "whole.toml").read_text()
    (tmp_path / "observed.toml").write_text(text.replace('kind = "seed"', 'kind = "observed"', 1))
    with pytest.raises(CorrectionError, match="one seed pair, first"):
        Correction.load(tmp_path / "observed.toml")
    entries = text.split("[[pair]]")
    (tmp_path / "short.toml").write_text("[[pair]]".join(entries[:-1]))
    with pytest.raises(CorrectionError, match="no seed at ff_85 f_high"):
        Correction.load(tmp_path / "short.toml")


def test_unseeded_corner_fails_the_schematic_judge(monkeypatch, tmp_path, committed):
    faked(monkeypatch)
    correction = Correction.seed(FIRST_POINT)
    del correction.pairs["ff_0", "f_low"]
    outcome = Schematic(correction).evaluate(committed, tmp_path)
    assert not outcome.passed and "no seed at ff_0 f_low" in outcome.note
    assert outcome.constraints[ROWS.index("tuning_low")] == BROKEN


def test_observations_need_both_tune_runs(tmp_path):
    schematic = parse("tune ff_0: f_low_ghz=1.9375, f_high_ghz=2.6671")
    extracted = parse("tune ff_0: f_low_ghz=2.0233, f_high_ghz=2.7721")
    found = observed(schematic, extracted, ["ff_0"])
    assert found == [("ff_0", "f_low", 1.9375, 2.0233), ("ff_0", "f_high", 2.6671, 2.7721)]
    save_observations(tmp_path / "observations.toml", found)
    assert load_observations(tmp_path / "observations.toml") == found
    with pytest.raises(EvaluationError, match="f_high_ghz at ff_0"):
        observed(schematic, parse("tune ff_0: f_low_ghz=2.0233"), ["ff_0"])
    with pytest.raises(EvaluationError, match="at ss_0"):
        observed(schematic, extracted, ["ss_0"])


# judging

EDGES = [
    ("tuning_low", "tune tt_27: f_low_ghz={}, f_high_ghz=2.8", 2.45, 2.4501),
    ("tuning_high", "tune tt_27: f_low_ghz=2.0, f_high_ghz={}", 2.75, 2.7499),
    ("amplitude", "osc tt_27 vtune=0: f_ghz=2.0, amp_diff_v={}, icore_ma=1.0", 0.6, 0.5999),
    ("core_current", "osc tt_27 vtune=0: f_ghz=2.0, amp_diff_v=1.0, icore_ma={}", 2.5, 2.5001),
    ("startup", "startup ss_85 vtune=0: f_res_ghz=2.0, loop_gain={}", 2.0, 1.9999),
    ("tail_drain", "loopgain ss_0 vtune=0: cm=0.73, v_tail={}, loop_gain=3.0", 0.1, 0.0999),
    ("phase_noise", "pn ff_85 vtune=1.2: pn_1mhz_dbc={}, fom_dbc=170", -110.0, -109.999),
]


@pytest.mark.parametrize("row, line, inside, past", EDGES)
def test_row_just_inside_and_just_past_its_limit(row, line, inside, past):
    [kept] = readings(parse(line.format(inside)), [LIMITS[row]])
    [dropped] = readings(parse(line.format(past)), [LIMITS[row]])
    assert kept.violation <= 0 < dropped.violation
    assert first_failure([kept]) == "" and first_failure([dropped]).startswith(row)


@pytest.mark.parametrize("shift, passed", [(0.0165, True), (0.0163, False)])
def test_band_end_is_judged_after_its_shift(shift, passed):
    correction = Correction.seed(FIRST_POINT)
    correction.pairs["ff_85", "f_high"] = [(1.0, 1.0 + shift)]
    [reading] = readings(parse("tune ff_85: f_low_ghz=2.0, f_high_ghz=2.7056"), [LIMITS["tuning_high"]], correction)
    assert (reading.violation <= 0) is passed


@pytest.mark.parametrize("order", [1, -1])
def test_note_names_the_largest_miss_in_either_order(order):
    small = Reading("amplitude", "tt_27", "vtune=0", 0.59, 0.6, None)
    large = Reading("amplitude", "ff_85", "vtune=1.2", 0.41, 0.6, None)
    met = Reading("amplitude", "ss_0", "vtune=0", 0.9, 0.6, None)
    assert first_failure([small, large, met][::order]) == "amplitude 0.41 at ff_85 vtune=1.2 (at least 0.6)"


@pytest.mark.parametrize("order", [1, -1])
def test_stopped_stage_keeps_the_worst_of_each_row(monkeypatch, tmp_path, committed, order):
    lows = ["0.55", "0.59"][::order]
    faked(monkeypatch, changes={("osc/schematic", "ss_85", "0"): {"amp_diff_v": lows[0]},
                                ("osc/schematic", "ff_85", "1.2"): {"amp_diff_v": lows[1]}})
    outcome = Schematic().evaluate(committed, tmp_path)
    assert not outcome.passed
    assert outcome.constraints[ROWS.index("amplitude")] == pytest.approx(0.05 / 0.6)
    assert outcome.note.startswith("amplitude 0.55")
    assert outcome.constraints[ROWS.index("tuning_high")] < 0
    assert outcome.constraints[ROWS.index("phase_noise")] == 0.0


def test_every_row_passes_on_nominal_figures(monkeypatch, tmp_path, committed):
    signoff = faked(monkeypatch)
    outcome = Schematic(jobs=2).evaluate(committed, tmp_path)
    assert outcome.passed and outcome.stage == "schematic" and outcome.counted
    assert all(value <= 0 for value in outcome.constraints)
    assert signoff.benches == ["startup/schematic", "loopgain/schematic", "osc/schematic", "pn/schematic"]
    assert (tmp_path / "cells" / "vco_core.spice").is_file()
    spent = tomllib.loads((tmp_path / "schematic_cpu.toml").read_text())
    assert set(spent) == {"build", "startup", "osc", "pn", "total"}


@pytest.mark.parametrize("changes, silent, message", [
    ({("osc/schematic", "ss_0", "0.6"): {"amp_diff_v": "nan?"}}, None, "cannot read 'amp_diff_v=nan?'"),
    ({}, ("pn/schematic", "ff_0", "1.2"), "pn printed no result at ff_0 vtune=1.2"),
    ({}, ("osc/schematic", "ss_85", "1.2"), "osc printed no result at ss_85 vtune=1.2"),
    ({}, ("loopgain/schematic", "ss_0", "0"), "loopgain printed no result at ss_0"),
])
def test_missing_or_garbled_bench_output_fails(monkeypatch, tmp_path, committed, changes, silent, message):
    faked(monkeypatch, changes=changes, silent=silent)
    outcome = Schematic().evaluate(committed, tmp_path)
    assert not outcome.passed and message in outcome.note
    assert max(outcome.constraints) == BROKEN


def test_missing_figure_fails(monkeypatch, tmp_path, committed):
    signoff = faked(monkeypatch)
    monkeypatch.setitem(NOMINAL, "osc", {key: value for key, value in NOMINAL["osc"].items() if key != "icore_ma"})
    outcome = Schematic().evaluate(committed, tmp_path)
    assert not outcome.passed and "printed no icore_ma" in outcome.note
    assert signoff.benches[-1] == "osc/schematic"
    assert outcome.constraints[ROWS.index("startup")] < 0
    assert outcome.constraints[ROWS.index("core_current")] == BROKEN


def test_build_error_is_never_a_pass(monkeypatch, tmp_path, committed):
    signoff = faked(monkeypatch)
    table = {**committed, "pair_n": {**committed["pair_n"], "w_um": 1.0, "fingers": 12}}
    outcome = Schematic().evaluate(table, tmp_path)
    assert not outcome.passed and outcome.note.startswith("build:") and "finger" in outcome.note
    assert outcome.constraints == tuple(BROKEN for _ in ROWS)
    assert signoff.benches == []


def test_failing_tool_is_a_stage_error():
    with pytest.raises(StageError, match="exited with 1"):
        stages.tool(["kahtune.netlist", "--design", "tests/cases/nokit.toml", "--out", "/nonexistent"], "netlist")


def test_config_names_the_candidate_files(tmp_path):
    config = tomllib.loads(stages.write_config(tmp_path, tmp_path / "vco.toml").read_text())
    where = str(tmp_path.resolve())
    assert config["library"]["schematic"] == f"{where}/cells/{{cell}}.spice"
    assert config["library"]["layout"] == f"{where}/gds/{{cell}}.gds"
    assert config["cell"][0]["extracted"] == f"{where}/pex/vco_core.spice"
    benches = {bench["name"]: bench for bench in config["bench"]}
    signed = {bench["name"]: bench for bench in tomllib.loads(Path("signoff/vco.toml").read_text())["bench"]}
    assert benches["pn"]["command"].endswith("-m kahtune.isf") and benches["pn"]["minutes"] == signed["pn"]["minutes"]
    assert benches["loopgain"]["deck"] == stages.LOOP_GAIN_DECK
    assert benches["osc"]["deck"] == f"{where}/benches/vco/osc.sp"
    assert "fault" not in config and "rebuilt" not in config


def test_stages_pickle(committed):
    stage = pickle.loads(pickle.dumps(Schematic(Correction.seed(FIRST_POINT), jobs=2)))
    assert stage.correction.shift("ff_85", "f_high") > 0.03 and stage.jobs == 2
    assert pickle.loads(pickle.dumps(Extracted())).rows[-3:] == ("mc_frequency", "mc_amplitude", "area")


# extracted stage

def sample_table(values, row="mc_frequency", netlist="layout"):
    return [{"row": row, "where": f"tt_27 vtune=0.6 sample {number}", "value": str(value), "unit": "GHz",
             "netlist": netlist} for number, value in enumerate(values, 1)]


@pytest.mark.parametrize("value, passed", [(2.75, True), (2.7501, False), (2.45, True), (2.4499, False)])
def test_mismatch_frequency_at_either_limit(value, passed):
    found = sample_readings(sample_table([2.6] * 29 + [value]), [LIMITS["mc_frequency"]], 30)
    assert len(found) == 30 and found[-1].at == "vtune=0.6 sample 30"
    assert (max(one.violation for one in found) <= 0) is passed


@pytest.mark.parametrize("value, passed", [(0.6, True), (0.5999, False)])
def test_mismatch_amplitude_at_its_limit(value, passed):
    found = sample_readings(sample_table([1.0] * 29 + [value], "mc_amplitude"), [LIMITS["mc_amplitude"]], 30)
    assert (max(one.violation for one in found) <= 0) is passed


@pytest.mark.parametrize("entries, message", [
    (sample_table([2.6] * 29), "29 of 30 samples"),
    (sample_table([2.6] * 30)[:-1] + sample_table([2.6])[:1], "sample 1 twice"),
    (sample_table([2.6] * 29 + ["2.6?"]), r"cannot read the value '2\.6\?'"),
    (sample_table([2.6] * 29 + ["nan"]), "cannot read the value 'nan'"),
    (sample_table([2.6] * 30, netlist="schematic"), "no sample of the extracted netlist"),
    ([], "0 of 30 samples"),
])
def test_missing_or_garbled_samples_fail(entries, message):
    with pytest.raises(EvaluationError, match=message):
        sample_readings(entries, [LIMITS["mc_frequency"]], 30)


@pytest.mark.parametrize("d_um, passed", [(152.0, True), (330.0, False)])
def test_area_is_judged_before_anything_is_built(monkeypatch, tmp_path, committed, d_um, passed):
    table = {**committed, "inductor": {**committed["inductor"], "d_um": d_um}}
    area = stages.area_reading(table, LIMITS["area"])
    assert (area.violation <= 0) is passed
    if not passed:
        signoff = faked(monkeypatch)
        outcome = Extracted().evaluate(table, tmp_path)
        assert not outcome.passed and outcome.note.startswith("area")
        assert not (tmp_path / "design.toml").exists() and signoff.benches == []


def built_elsewhere(table, folder, extracted=False, config=stages.CONFIG):
    return stages.write_config(folder, Path(folder) / "vco.toml", config)


def test_extracted_stage_runs_every_row_and_observes_each_band_end(monkeypatch, tmp_path, committed):
    monkeypatch.setattr(stages, "build", built_elsewhere)
    signoff = faked(monkeypatch, changes={("tune/schematic", "ff_0", None): {"f_high_ghz": "2.6671"},
                                          ("tune", "ff_0", None): {"f_high_ghz": "2.7721"}})
    stage = Extracted(jobs=2)
    outcome, found = stage.run(committed, tmp_path)
    assert outcome.passed and outcome.stage == "extracted" and len(outcome.constraints) == len(stage.rows)
    assert signoff.benches == ["tune", "tune/schematic", "startup", "loopgain/schematic", "osc", "osc", "pn"]
    assert len(found) == 14 and ("ff_0", "f_high", 2.6671, 2.7721) in found
    assert load_observations(tmp_path / "observations.toml") == found
    assert sum(one.row == "mc_frequency" for one in outcome.readings) == 30
    assert {one.corner for one in outcome.readings if one.row == "phase_noise"} == set(stage.corners)
    assert len(stage.corners) == 7


def test_failed_extracted_run_still_observes(monkeypatch, tmp_path, committed):
    monkeypatch.setattr(stages, "build", built_elsewhere)
    signoff = faked(monkeypatch, changes={("tune", "ff_0", None): {"f_high_ghz": "2.7499"}})
    outcome, found = Extracted().run(committed, tmp_path)
    assert not outcome.passed and outcome.note.startswith("tuning_high 2.7499 at ff_0")
    assert len(found) == 14 and signoff.benches == ["tune", "tune/schematic"]


# ngspice

def figure_of(results, bench, name):
    [figures] = [figures for (one, _, _), figures in results.items() if one == bench]
    return figures[name][0]


@pytest.mark.slow
def test_pn_bench_runs_on_the_candidates_schematic(tmp_path, committed):
    # one turn fewer at the same inner dimension lowers the inductance by about a quarter
    coil = {**committed, "inductor": {**committed["inductor"], "nr_r": committed["inductor"]["nr_r"] - 1}}
    stage = Schematic()
    frequencies = {}
    for name, table in (("committed", committed), ("coil", coil)):
        stages.build(table, tmp_path / name)
        frequencies[name] = figure_of(stage.bench(tmp_path / name, "osc", ("tt_27",), "vtune=0.6", schematic=True),
                                      "osc", "f_ghz")
    pn = figure_of(stage.bench(tmp_path / "coil", "pn", ("tt_27",), "vtune=0.6", schematic=True), "pn", "f_ghz")
    assert frequencies["coil"] > 1.03 * frequencies["committed"]
    assert pn == pytest.approx(frequencies["coil"], rel=0.005)


# the search's schematic stage holds the tail drain at 100 mV or more at ss_0 so that the mirror sets the
# current, and the committed point's 1:24 tail works in triode
@pytest.mark.slow
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="kahtune:miss:schematic_stage: the committed point misses the schematic stage's tail_drain "
                          "row only, with the tail drain at 44 mV at ss_0, Vtune 0, where 100 mV is needed")
def test_committed_point_passes_the_schematic_stage(tmp_path):
    outcome = Schematic(jobs=2).evaluate(design.read("design/vco_core.toml"), tmp_path)
    assert outcome.passed, outcome.note


# a quarter more tail current than the point's own, 10 fingers on the RF-card point's 8
@pytest.mark.slow
@pytest.mark.parametrize("path", [
    pytest.param(CASES / "design_rf_card_point.toml", id="rf_card_point"),
    pytest.param(Path("design/vco_core.toml"), id="committed"),
])
def test_mirror_a_quarter_up_stops_at_the_tail_drain(tmp_path, path):
    point = design.read(path)
    table = {**point, "mirror": {**point["mirror"], "ratio": round(point["mirror"]["ratio"] * 5 / 4)}}
    outcome = Schematic(jobs=2).evaluate(table, tmp_path)
    assert not outcome.passed and outcome.note.startswith("tail_drain") and "at ss_0" in outcome.note
    assert outcome.constraints[ROWS.index("tail_drain")] > 0
    assert outcome.constraints[ROWS.index("startup")] < 0 and outcome.constraints[ROWS.index("tuning_high")] == 0.0


def test_band_ends_come_from_the_osc_runs_at_the_ends_of_vtune():
    results = parse("osc ff_0 vtune=1.2: f_ghz=2.6671, amp_diff_v=1.0, icore_ma=0.9\n"
                    "osc ff_0 vtune=0: f_ghz=1.9375, amp_diff_v=0.9, icore_ma=0.9\n"
                    "osc ff_0 vtune=0.6: f_ghz=2.4, amp_diff_v=1.0, icore_ma=0.9")
    low, high = stages.band_ends(results, [LIMITS["tuning_low"], LIMITS["tuning_high"]])
    assert (low.row, low.corner, low.value) == ("tuning_low", "ff_0", 1.9375)
    assert (high.row, high.corner, high.value) == ("tuning_high", "ff_0", 2.6671)
    assert high.violation > 0 and low.violation <= 0
    with pytest.raises(EvaluationError, match="vtune=0 for tuning_low"):
        stages.band_ends(parse("osc ff_0 vtune=1.2: f_ghz=2.6671"), [LIMITS["tuning_low"]])


@pytest.mark.slow
def test_osc_band_ends_equal_the_tune_bench_on_the_committed_schematic(tmp_path):
    found = {}
    for bench, at in (("osc", "vtune=0,1.2"), ("tune", None)):
        found |= parse(evaluate.simulate("signoff/vco.toml", bench, ["ss_85"], tmp_path / bench, at=at,
                                         schematic=True, jobs=2))
    low, high = stages.band_ends(found, [LIMITS["tuning_low"], LIMITS["tuning_high"]])
    tune = found["tune", "ss_85", ""]
    assert low.value == pytest.approx(tune["f_low_ghz"][0], rel=2e-4)
    assert high.value == pytest.approx(tune["f_high_ghz"][0], rel=2e-4)
