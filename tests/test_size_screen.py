import dataclasses
import tomllib
from pathlib import Path

import pytest

from kahtune.model import vco
from kahtune.size import screen
from kahtune.size.evaluate import EvaluationError
from kahtune.size.screen import RELAX, ROWS, Screen, ScreenError

ROOT = Path(__file__).resolve().parents[1]
AGREEMENT = ROOT / "doc" / "model_agreement.txt"
RF_CARD_POINT = ROOT / "tests" / "cases" / "design_rf_card_point.toml"
MODEL_PAIR_LENGTH = ("kahtune:miss:model_lengths: the equation model reads the committed 0.22 and 0.18 um pairs "
                     "with the fit's 0.13 um tables, and the screen rejects the point on its tail drain (-0.10 V "
                     "at ss_0 where 0.095 V is needed)")

# relaxed limits: 2.45 x 1.03, 2.75 x 0.97, 0.6 x 0.60, 2.5 x 1.05, 2 x 0.95, 0.1 x 0.95, -110 + 1.7
PAST = [
    ("tuning_low", "ff_85", 0.0, "frequency", 2.5234e9, 2.5236e9),
    ("tuning_high", "ff_0", 1.2, "frequency", 2.6676e9, 2.6674e9),
    ("amplitude", "ss_85", 0.6, "amplitude", 0.3601, 0.3599),
    ("core_current", "ff_85", 1.2, "i_core", 2.6249e-3, 2.6251e-3),
    ("startup", "ss_85", 0.0, "loop_gain", 1.9001, 1.8999),
    ("tail_drain", "ss_0", 0.0, "v_tail", 0.09501, 0.09499),
    ("phase_noise", "tt_27", 0.6, "phase_noise", -108.301, -108.299),
]


@pytest.fixture(scope="module")
def judge():
    return Screen(ROOT / "models/sg13g2_lv_fit.toml", ROOT / "signoff/vco.limits.toml")


def figures(changes=()):
    """A point that meets every row with room, then the given (corner, vtune, field, value) changes."""
    found = {}
    for corner in screen.CORNERS:
        for vtune, frequency in zip(screen.VTUNES, (2.3e9, 2.6e9, 2.9e9)):
            found[corner, vtune] = vco.Figures(corner, vtune, frequency, 1.0, 1.0e-3, 4.0, 6e-3, 1.5e-3, frequency,
                                               -113.0, 180.0, 0.7, 0.2)
    for corner, vtune, field, value in changes:
        found[corner, vtune] = dataclasses.replace(found[corner, vtune], **{field: value})
    return found


def test_room_on_every_row_passes(judge):
    outcome = judge.judge(figures())
    assert outcome.passed and outcome.note == ""
    assert len(outcome.constraints) == len(ROWS) and all(value < 0 for value in outcome.constraints)


@pytest.mark.parametrize("row, corner, vtune, field, inside, past", PAST, ids=[case[0] for case in PAST])
def test_just_inside_and_just_past_each_relaxed_limit(judge, row, corner, vtune, field, inside, past):
    assert judge.judge(figures([(corner, vtune, field, inside)])).passed
    outcome = judge.judge(figures([(corner, vtune, field, past)]))
    assert not outcome.passed
    assert outcome.constraints[ROWS.index(row)] > 0
    assert outcome.note.startswith(row)


def test_tail_drain_is_judged_at_ss_0_only(judge):
    assert judge.judge(figures([("ff_85", 0.0, "v_tail", 0.05)])).passed


def test_shift_raises_the_high_band_end():
    changes = [("ff_0", 1.2, "frequency", 2.62e9)]
    plain = Screen(ROOT / "models/sg13g2_lv_fit.toml", ROOT / "signoff/vco.limits.toml")
    shifted = Screen(ROOT / "models/sg13g2_lv_fit.toml", ROOT / "signoff/vco.limits.toml",
                     shift=lambda corner, end: 0.04 if (corner, end) == ("ff_0", "f_high") else 0.0)
    assert not plain.judge(figures(changes)).passed
    assert shifted.judge(figures(changes)).passed


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=MODEL_PAIR_LENGTH)
def test_committed_point_passes_the_screen_with_the_committed_seed():
    # the committed point meets every row the screen reads but phase noise after extraction, and the screen's
    # phase-noise widening covers the model there; read at pre_layout=0 with the schematic-to-extracted shift
    # on top, the model put f_low at ss_0 near 2.8 GHz and the screen dropped the signed-off point
    from kahtune.size.correction import Correction
    seeded = Screen(ROOT / "models/sg13g2_lv_fit.toml", ROOT / "signoff/vco.limits.toml",
                    shift=Correction.seed(ROOT / "models/correction.toml").shift)
    outcome = seeded.evaluate(tomllib.loads((ROOT / "design/vco_core.toml").read_text()))
    assert outcome.passed, outcome.note
    [low] = [one for one in outcome.readings if one.row == "tuning_low" and one.corner == "ss_0"]
    assert 2.25 < low.value < 2.45


def test_screen_reads_the_model_at_the_schematics_pre_layout():
    assert screen.PRE_LAYOUT == 1


@pytest.mark.parametrize("order", [1, -1])
def test_note_names_the_largest_miss_in_either_order(judge, order):
    changes = [("tt_27", 0.6, "amplitude", 0.30), ("ss_0", 0.6, "amplitude", 0.20)][::order]
    assert judge.judge(figures(changes)).note == "amplitude 0.2 at ss_0 vtune=0.6 (at least 0.36)"
    changes = [("tt_27", 0.0, "frequency", 2.6e9), ("ss_0", 0.6, "amplitude", 0.20)][::order]
    assert judge.judge(figures(changes)).note.startswith("amplitude")


@pytest.mark.parametrize("path", [
    pytest.param(RF_CARD_POINT, id="rf_card_point"),
    pytest.param(ROOT / "design/vco_core.toml", id="committed"),
])
def test_design_point_runs_the_model(judge, path):
    outcome = judge.evaluate(tomllib.loads(path.read_text()))
    assert outcome.stage == "screen" and len(outcome.readings) > 0
    assert {reading.corner for reading in outcome.readings} == set(screen.CORNERS)


def test_bad_table_fails_with_the_model_message(judge):
    table = tomllib.loads((ROOT / "design/vco_core.toml").read_text())
    table["pair_n"]["w_um"] = "wide"
    outcome = judge.evaluate(table)
    assert not outcome.passed and outcome.note.startswith("model:") and all(value > 0 for value in outcome.constraints)


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(ScreenError):
        Screen(tmp_path / "none.toml", ROOT / "signoff/vco.limits.toml")


def test_garbled_limits_fail(tmp_path):
    garbled = tmp_path / "vco.limits.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(EvaluationError):
        Screen(ROOT / "models/sg13g2_lv_fit.toml", garbled)


def recorded_errors():
    """{figure: [(error, ...)]} from the committed model agreement report."""
    found = {}
    for line in AGREEMENT.read_text().splitlines():
        words = line.split()
        if len(words) == 6 and words[5].endswith("%") and words[1] in screen.CORNERS + ("tt_0", "tt_85"):
            found.setdefault(words[0], []).append(float(words[5].rstrip("%")) / 100)
    return found


def test_relaxation_covers_the_recorded_model_error():
    # max rows drop a good point when the model reads high, min rows when it reads low
    errors = recorded_errors()
    assert set(errors) >= {"f_low", "f_high", "amplitude", "i_core", "loop_gain", "v_tail"}
    directions = {"tuning_low": ("f_low", 1), "tuning_high": ("f_high", -1), "amplitude": ("amplitude", -1),
                  "core_current": ("i_core", 1), "startup": ("loop_gain", -1), "tail_drain": ("v_tail", -1)}
    for row, (figure, sense) in directions.items():
        worst = max(sense * error for error in errors[figure])
        assert RELAX[row] >= worst, f"{row} relaxed by {RELAX[row]:.0%}, the model errs by {worst:.1%}"
