import re
from pathlib import Path

import pytest

from kahtune.model.compare import config_copy, figure
from kahtune.size.evaluate import parse, simulate

ROOT = Path(__file__).resolve().parents[1]
RUNS = Path("build/varactor_card")


def rf_copy():
    """The committed schematic with the kit's rf card on both varactors, and a configuration naming it."""
    (ROOT / RUNS).mkdir(parents=True, exist_ok=True)
    schematic = (ROOT / "cells/vco_core.spice").read_text()
    changed, count = re.subn(r"^(XMV[12] .*)$", r"\1 rfmode=1", schematic, flags=re.M)
    # a missed edit must not pass as the expected failure, so it raises something else
    if count != 2:
        raise RuntimeError(f"cells/vco_core.spice holds {count} varactor lines, not 2")
    (ROOT / RUNS / "vco_core.spice").write_text(changed)
    return config_copy(RUNS / "vco_rf.toml", "vco_rf", {"osc": "benches/vco/osc.sp"},
                       schematic=f"{RUNS.as_posix()}/{{cell}}.spice")


@pytest.mark.slow
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="kahtune:miss:varactor_card: with the rf card the first point swings about 0.27 V at "
                          "tt_27, Vtune 0, against the 0.6 V amplitude row")
def test_amplitude_row_holds_with_the_rf_varactor_card(monkeypatch):
    monkeypatch.chdir(ROOT)
    text = simulate(rf_copy(), "osc", ["tt_27"], RUNS / "osc", at="vtune=0", schematic=True)
    assert figure(parse(text), "osc", "tt_27", "amp_diff_v", 0.0) >= 0.6
