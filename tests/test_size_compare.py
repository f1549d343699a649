import pytest

from kahtune.size import compare
from kahtune.size.driver import Row


@pytest.mark.parametrize("order", [1, -1])
def test_table_takes_the_least_area_of_any_run_in_either_order(order):
    rows = [Row("optuna", 1, 900.0, 40), Row("random", 1, 950.0, None), Row("optuna", 2, 900.0, 60)][::order]
    lines = compare.table(rows, 100)
    assert "least passing area found by any run: 900 um2" in lines
    summary = {line.split()[0]: line for line in lines if line.startswith(("optuna ", "random ")) and " of " in line}
    assert summary["optuna"].split()[1:4] == ["2", "of", "2"] and summary["optuna"].split()[4] == "60"
    assert summary["random"].split()[1:4] == ["0", "of", "1"] and summary["random"].split()[4] == "-"


def test_table_with_no_passing_run_says_so():
    lines = compare.table([Row("archive", 3, None, None)], 50)
    assert "least passing area found by any run: none" in lines
    assert any(line.startswith("archive") and "not reached" in line for line in lines)


@pytest.mark.parametrize("argv", [["--methods", "annealing"], ["--budget", "0"], ["--seeds", "one"]])
def test_bad_arguments_fail_with_a_message(tmp_path, capsys, argv):
    assert compare.main([*argv, "--out", str(tmp_path / "compare")]) == 2
    assert capsys.readouterr().err.startswith("make compare:")
