from pathlib import Path

import pytest

from kahtune import design
from kahtune.model.compare import figure
from kahtune.netlist import check_cards
from kahtune.size.evaluate import parse, simulate

ROOT = Path(__file__).resolve().parents[1]
RUNS = Path("build/varactor_card")


@pytest.mark.slow
def test_amplitude_row_holds_on_the_rf_card_schematic(monkeypatch):
    monkeypatch.chdir(ROOT)
    check_cards(Path("cells/vco_core.spice").read_text(), design.load("design/vco_core.toml"))
    text = simulate("signoff/vco.toml", "osc", ["tt_27"], RUNS / "osc", at="vtune=0", schematic=True)
    assert figure(parse(text), "osc", "tt_27", "amp_diff_v", 0.0) >= 0.6
