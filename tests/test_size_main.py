import tomllib
from pathlib import Path

import pytest

from kahtune import design
from kahtune.size import __main__ as sizing
from kahtune.size.correction import Correction
from kahtune.size.outcome import Outcome
from kahtune.size.stages import EXTRACTED_ROWS
from synthetic_size import Evaluator, Space

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = (ROOT / "design/vco_core.toml").read_text()


class DrawnSpace(Space):
    """The synthetic space, each vector standing for the committed core with its width as the pair's fingers."""

    def table(self, vector):
        table = tomllib.loads(COMMITTED)
        table["pair_n"]["fingers"] = 2 * vector["width"]
        return table


class Extracted:
    """Stands in for the extracted stage: passes the vectors whose width is in passing."""

    rows = EXTRACTED_ROWS

    def __init__(self, passing=()):
        self.passing = set(passing)
        self.seen = []

    def run(self, table, folder):
        width = table["pair_n"]["fingers"] // 2
        self.seen.append(width)
        passed = width in self.passing
        values = tuple(-0.1 if passed or row != "phase_noise" else 0.09 for row in EXTRACTED_ROWS)
        note = "" if passed else "phase_noise -100.1 at ff_85 vtune=1.2 (at most -110)"
        return Outcome("extracted", passed, values, note=note), [("tt_27", "f_high", 2.70, 2.80)]


def arguments(tmp_path, *extra):
    return sizing.arguments(["--method", "random", "--budget", "6", "--batch", "4", "-j", "1",
                             "--out", str(tmp_path / "size"), "--design", str(tmp_path / "vco_core.toml"), *extra])


def search(tmp_path, stage, *extra):
    (tmp_path / "vco_core.toml").write_text(COMMITTED)
    args = arguments(tmp_path, *extra)
    correction = Correction.seed(ROOT / "models/correction.toml", ROOT / "signoff/vco.limits.toml")
    status = sizing.size(args, ["--method", "random"], DrawnSpace(), Evaluator(), stage, correction)
    return status, (tmp_path / "size" / "report.txt").read_text()


def test_nothing_passing_extracted_leaves_the_design_and_names_the_nearest(tmp_path, capsys):
    stage = Extracted()
    status, text = search(tmp_path, stage, "--verify", "2")
    assert status == 1
    assert (tmp_path / "vco_core.toml").read_text() == COMMITTED
    assert len(stage.seen) == 2
    assert "no candidate passed the extracted stage" in text
    assert "The least-violating candidate is trial" in text
    assert "rows missed: phase_noise 9.00% past its limit" in text
    assert (tmp_path / "size" / "correction.toml").is_file()
    printed = capsys.readouterr().out
    assert "size: 6/6 synthetic evaluations" not in printed and "schematic evaluations" in printed


def test_passing_candidate_is_written_with_its_run(tmp_path):
    stage = Extracted(passing=range(1, 13))
    status, text = search(tmp_path, stage)
    assert status == 0 and len(stage.seen) == 1
    table = design.read(tmp_path / "vco_core.toml")
    assert table["source"]["method"] == "random" and table["source"]["seed"] == 1
    assert table["source"]["run"].startswith("made by python -m kahtune.size --method random")
    assert table["pair_n"]["fingers"] == 2 * stage.seen[0]
    assert "was written with trial" in text


def test_least_area_candidates_go_first(tmp_path, capsys):
    stage = Extracted()
    search(tmp_path, stage, "--verify", "3")
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("size: extracted stage")]
    areas = [float(line.split(", ")[-1].split()[0]) for line in lines]
    assert len(areas) == 3 and areas == sorted(areas) and areas[0] < areas[-1]


@pytest.mark.parametrize("extra, message", [
    (["--budget", "many"], "--budget must be a whole number, not 'many'"),
    (["--budget", "0"], "--budget must be at least 1, not 0"),
    (["--method", "annealing"], "--method must be one of optuna, pymoo, archive, random, not 'annealing'"),
    (["--stage", "layout"], "--stage must be one of schematic, screen, not 'layout'"),
    (["--fixture", "models/none.toml"], "--fixture models/none.toml is not a file"),
    (["--correction", "tests/cases/size_correction_garbled.toml"], "cannot read"),
])
def test_bad_input_fails_with_a_message_and_leaves_the_design(tmp_path, capsys, extra, message):
    path = tmp_path / "vco_core.toml"
    path.write_text(COMMITTED)
    status = sizing.main(["--out", str(tmp_path / "size"), "--design", str(path), *extra])
    assert status == 2
    assert message in capsys.readouterr().err
    assert path.read_text() == COMMITTED


@pytest.mark.parametrize("order", [1, -1])
def test_least_violating_picks_the_smaller_total_miss_in_either_order(order):
    trial = sizing.driver.Trial
    near = trial(1, 0, (), {}, 900.0, Outcome("schematic", False, (0.01, 0.02)))
    far = trial(2, 0, (), {}, 800.0, Outcome("schematic", False, (0.3, -0.5)))
    assert sizing.least_violating([], [near, far][::order])[0] is near
    extracted = [(near, Outcome("extracted", False, (0.2, 0.0))), (far, Outcome("extracted", False, (0.05, 0.0)))]
    assert sizing.least_violating(extracted[::order], [])[0] is far


def test_margin_lines_name_each_row_and_its_worst_reading():
    reading = sizing.driver.Outcome
    from kahtune.size.outcome import Reading
    outcome = reading("extracted", False, (0.1,), readings=(
        Reading("amplitude", "tt_27", "vtune=0", 0.9, 0.6, None),
        Reading("amplitude", "ff_85", "vtune=0", 0.5, 0.6, None)))
    [line, lost] = sizing.margin_lines(outcome, ("amplitude", "startup"))
    assert "0.5" in line and "MISSED at ff_85 vtune=0" in line and "margin -16.67%" in line
    assert "startup" in lost and "not reached" in lost
