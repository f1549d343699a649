import re
from pathlib import Path

import klayout.db as db
import pytest

from kahtune.layout import vco_core
from kahtune.layout.floorplan import terminal_um
from kahtune.pex import __main__ as pex
from kahtune.pex import layout as gds
from kahtune.pex.kit import KitError, extract_tech, resistances
from synthetic_tank import RISE, TOP_METAL1, TOP_VIA1_CUTS, VIA4_CUTS, draw_tank_wire

ROOT = Path(__file__).resolve().parents[1]
# the hand figures below were worked on the former RF-card point, whose layout the design file fixes
DESIGN = ROOT / "tests" / "cases" / "design_rf_card_point.toml"

# typical figures of the SG13G2 Process Specification Rev. 1.2, section 2.13 (RSMET3, RSMET4, RSMET5, RSTM1,
# in ohm/sq) and section 2.14 (RVIA2, RVIA3, RVIA4, RTV1, in ohm per cut)
METAL3_SHEET = METAL4_SHEET = METAL5_SHEET = 0.088
TOP_METAL1_SHEET = 0.018
VIA_CUT = 9.0
TOP_VIA1_CUT = 2.2

# the extraction reads the kit's Magic figures; 5% still catches the high-resistance corner's 17%
# and a factor of 2
TOLERANCE = 0.05

WIRE = (-4000, 0, 4000, 20000)
PIN = db.DBox(-4.0, 18.0, 4.0, 20.0)
TRACK = (-10000, 0, 60000, 2000)


def synthetic(risers, **options):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vco_core")
    draw_tank_wire(layout, top, WIRE, TRACK, risers, **options)
    return layout, top


def read_wire(layout, top):
    sheets, cuts = resistances()
    return gds.tank_wire(layout, top, gds.Terminal("l0a", TOP_METAL1, PIN), sheets, cuts)


def hand_drop():
    """Pin centre to the track's centre line on TopMetal1, then the two landing arrays."""
    return (TOP_METAL1_SHEET * (19.0 - 1.0) / 8.0 + TOP_VIA1_CUT / len(TOP_VIA1_CUTS) + VIA_CUT / len(VIA4_CUTS))


def hand_riser():
    return VIA_CUT + METAL3_SHEET * (RISE / 1000) / 0.3 + VIA_CUT


# resistance against the process specification

def test_one_riser_is_the_sum_of_squares_and_cuts():
    wire = read_wire(*synthetic([50000]))
    hand = hand_drop() + METAL4_SHEET * 50.0 / 2.0 + hand_riser()
    assert wire.lumped() == pytest.approx(hand, rel=TOLERANCE, abs=0)
    assert wire.paths() == pytest.approx([hand], rel=TOLERANCE, abs=0)


def design_wires():
    layout, layout_plan = vco_core.build(DESIGN)
    top = layout.cell("vco_core")
    terminals, _ = gds.drop_spiral(layout, top)
    gds.flatten(layout, top)
    sheets, cuts = resistances()
    return {terminal.name: gds.tank_wire(layout, top, terminal, sheets, cuts) for terminal in terminals}, layout_plan


def test_design_track_is_its_topmetal1_squares_and_pad_cuts():
    wires, layout_plan = design_wires()
    wire = wires["l0a"]
    track = layout_plan.tracks["outp"]

    # the farthest outp riser, the drain of MV1's right-hand unit, from the floorplan
    unit = max((unit for ring in layout_plan.rings for unit in ring.units if unit.name == "MV1"), key=lambda unit: unit.x)
    left, right = unit.riser_spans()["D"]
    position = (unit.x + (left + right) / 2) / 1000
    index = min(range(len(wire.risers)), key=lambda k: abs(wire.risers[k].position - position))
    assert wire.risers[index].position == pytest.approx(position, abs=0.01)

    # its pad's TopVia1 and Via4, counted from the drawing
    pad = (position - (right - left) / 2000 - 1.5, position + (right - left) / 2000 + 1.5)
    counts = {name: sum(pad[0] < x < pad[1] for x in positions) for name, _, positions in wire.track.cuts}
    assert counts["TopVia1"] > 0 and counts["Via4"] > 0

    # the outp wire from its terminal down to the track, then the strip along the track at its full width
    entry = -terminal_um(layout_plan.core.spiral)
    strip = (track[3] - track[1]) / 1000
    hand = (sum(ohms for _, ohms in wire.drop) + TOP_METAL1_SHEET * abs(position - entry) / strip
            + TOP_VIA1_CUT / counts["TopVia1"] + VIA_CUT / counts["Via4"] + wire.risers[index].ohms)
    assert wire.paths()[index] == pytest.approx(hand, rel=TOLERANCE, abs=0)


def test_design_risers_fill_their_landings():
    # a half of MV1 is 24 fingers of 0.68 um pitch plus 0.3 um, 16.62 um wide, and each of its three risers
    # takes (16.62 - 0.01 - 2 x 0.3) / 3 = 5.33 um. Its Metal2 landing is 1 um tall: 13 columns of Via2 in
    # 5.31 um and 2 rows in 0.9 um. On the 3 um track 7 rows of Via3 at 0.22 um would make an array past
    # 3 x 3, so V3.b1 spaces the rows 0.29 um apart: 13 columns and 6 rows.
    wires, layout_plan = design_wires()
    unit = max((unit for ring in layout_plan.rings for unit in ring.units if unit.name == "MV1"), key=lambda unit: unit.x)
    assert (unit.width, unit.finger) == (16620, 5000)
    track = layout_plan.tracks["outp"]
    landing = unit.y + unit.finger - 650
    run = abs((track[1] + track[3]) / 2 - landing) / 1000
    riser = max(wires["l0a"].risers, key=lambda riser: riser.position)
    assert riser.ohms == pytest.approx(VIA_CUT / 78 + METAL3_SHEET * run / 5.33 + VIA_CUT / 26, rel=TOLERANCE, abs=0)


def test_tolerance_catches_a_factor_of_two():
    assert 2.0 != pytest.approx(1.0, rel=TOLERANCE)
    assert 0.5 != pytest.approx(1.0, rel=TOLERANCE)


def test_kit_figures_are_the_typical_ones():
    sheets, cuts = resistances()
    assert sheets[50] == pytest.approx(METAL4_SHEET, rel=TOLERANCE)
    assert sheets[126] == pytest.approx(TOP_METAL1_SHEET, rel=TOLERANCE)
    assert cuts[49] == pytest.approx(VIA_CUT, rel=TOLERANCE)
    assert cuts[125] == pytest.approx(TOP_VIA1_CUT, rel=TOLERANCE)


# splitting the current among the risers

def test_lumped_wire_splits_the_current_equally_on_both_sides():
    wire = read_wire(*synthetic([-6000, 30000, 50000]))
    riser = hand_riser()
    track = (METAL4_SHEET * 6.0 / 2.0 * (1 / 3) ** 2 + METAL4_SHEET * 30.0 / 2.0 * (2 / 3) ** 2
             + METAL4_SHEET * 20.0 / 2.0 * (1 / 3) ** 2)
    assert wire.lumped() == pytest.approx(hand_drop() + track + 3 * riser / 9, rel=TOLERANCE, abs=0)


def test_riser_order_does_not_change_the_figures():
    risers = [gds.Riser(-6.0, 20.0), gds.Riser(30.0, 25.0), gds.Riser(50.0, 21.0)]
    figures = []
    for order in (risers, risers[::-1]):
        track = gds.Track.single("Metal4", METAL4_SHEET, -10.0, 60.0, 2.0)
        wire = gds.TankWire("l0a", [("TopMetal1", 0.5)], track, 0.0, list(order))
        paths = wire.paths()
        figures.append((wire.lumped(), min(paths), max(paths)))
    assert figures[0] == pytest.approx(figures[1], rel=1e-12)
    assert figures[0][1] == pytest.approx(0.5 + METAL4_SHEET * 3.0 + 20.0)
    assert figures[0][2] == pytest.approx(0.5 + METAL4_SHEET * 15.0 + 25.0)


def test_track_along_y_reads_as_along_x():
    layout, top = synthetic([-6000, 30000, 50000])
    along_x = read_wire(layout, top)
    turned = layout.dup()
    turned.transform(db.Trans(db.Trans.R90))
    sheets, cuts = resistances()
    pin = PIN.transformed(db.DTrans(db.DTrans.R90))
    along_y = gds.tank_wire(turned, turned.cell("vco_core"), gds.Terminal("l0a", TOP_METAL1, pin), sheets, cuts)
    assert along_y.lumped() == pytest.approx(along_x.lumped(), rel=1e-9)
    assert sorted(along_y.paths()) == pytest.approx(sorted(along_x.paths()), rel=1e-9)


# the ladder of a track's metals, against series and parallel resistances worked out by hand

TOP = ("TopMetal1", TOP_METAL1_SHEET)
LOW = ("Metal4", METAL4_SHEET)


def test_two_metals_joined_at_both_ends_are_two_paths():
    # entry on the upper metal at 0, the riser on the lower one at 10 um, one cut of 1 ohm at each end
    track = gds.Track([(*LOW, [(0.0, 10.0, 2.0)]), (*TOP, [(0.0, 10.0, 3.0)])], [("TopVia1", 1.0, [0.0, 10.0])])
    lower, upper = METAL4_SHEET * 10.0 / 2.0, TOP_METAL1_SHEET * 10.0 / 3.0
    hand = (1.0 + lower) * (upper + 1.0) / (1.0 + lower + upper + 1.0)
    split, alone = track.solve(0.0, 1, [10.0])
    assert split == pytest.approx(hand, rel=1e-9)
    assert alone == pytest.approx([hand], rel=1e-9)


def test_break_in_the_upper_metal_is_crossed_below():
    # upper metal in two pieces with a 2 um break, a lower bridge from 3 to 7 um joined by a cut to each piece;
    # the current can only go down at 3.5 um, so the piece beyond the break carries none
    track = gds.Track([(*LOW, [(3.0, 7.0, 2.0)]), (*TOP, [(0.0, 4.0, 3.0), (6.0, 10.0, 3.0)])],
                      [("TopVia1", 1.0, [3.5, 6.5])])
    hand = TOP_METAL1_SHEET * 3.5 / 3.0 + 1.0 + METAL4_SHEET * 3.5 / 2.0
    split, _ = track.solve(0.0, 1, [7.0])
    assert split == pytest.approx(hand, rel=1e-9)


def test_equal_split_weights_each_stretch_by_the_share_beyond_it():
    # risers at 10 and 30 um on one metal from an entry at 0: the first stretch carries all of the current,
    # the second half of it
    track = gds.Track.single(*LOW, 0.0, 30.0, 2.0)
    split, alone = track.solve(0.0, 0, [10.0, 30.0])
    assert split == pytest.approx(METAL4_SHEET * 10.0 / 2.0 + METAL4_SHEET * 20.0 / 2.0 / 4, rel=1e-9)
    assert alone == pytest.approx([METAL4_SHEET * 10.0 / 2.0, METAL4_SHEET * 30.0 / 2.0], rel=1e-9)


def test_riser_without_a_path_to_the_wire_fails():
    track = gds.Track([(*LOW, [(0.0, 4.0, 2.0), (6.0, 10.0, 2.0)]), (*TOP, [(0.0, 4.0, 3.0)])],
                      [("TopVia1", 1.0, [2.0])])
    with pytest.raises(gds.LayoutError, match="no path to its tank wire"):
        track.solve(0.0, 1, [2.0, 8.0])


def test_cut_off_its_metal_fails():
    track = gds.Track([(*LOW, [(0.0, 10.0, 2.0)]), (*TOP, [(0.0, 4.0, 3.0)])], [("TopVia1", 1.0, [8.0])])
    with pytest.raises(gds.LayoutError, match="a TopVia1 at 8 um along the track lies off the metal it joins"):
        track.solve(0.0, 1, [10.0])


def test_entry_off_its_metal_fails():
    track = gds.Track([(*LOW, [(0.0, 10.0, 2.0)]), (*TOP, [(0.0, 4.0, 3.0)])], [("TopVia1", 1.0, [2.0])])
    with pytest.raises(gds.LayoutError, match="the track has no TopMetal1 at 9 um"):
        track.solve(9.0, 1, [10.0])


# layouts that must fail

def test_wire_without_its_track_fails():
    with pytest.raises(gds.LayoutError, match="ends on Metal5: no Via4 joins it to Metal4, so it reaches no Metal4 track"):
        read_wire(*synthetic([50000], with_track=False))


def test_terminal_without_any_wire_below_fails():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vco_core")
    top.shapes(layout.layer(TOP_METAL1, 0)).insert(db.Box(*WIRE))
    with pytest.raises(gds.LayoutError, match="ends on TopMetal1: no TopVia1 joins it to Metal5"):
        read_wire(layout, top)


def test_riser_without_a_foot_fails():
    with pytest.raises(gds.LayoutError, match="has no Via2 at its foot"):
        read_wire(*synthetic([50000], with_foot=False))


def test_track_without_a_riser_fails():
    with pytest.raises(gds.LayoutError, match="no riser leaves the Metal4 track"):
        read_wire(*synthetic([]))


def test_pads_out_of_line_fail():
    layout, top = synthetic([50000])
    top.shapes(layout.layer(50, 0)).insert(db.Box(-3000, 2500, 3000, 4500))
    top.shapes(layout.layer(66, 0)).insert(db.Box(-95, 3405, 95, 3595))
    top.shapes(layout.layer(67, 0)).insert(db.Box(-3500, 2500, 3500, 4500))
    top.shapes(layout.layer(125, 0)).insert(db.Box(-210, 3290, 210, 3710))
    with pytest.raises(gds.LayoutError, match="pieces that are not in one line"):
        read_wire(layout, top)


def test_bent_track_fails():
    layout, top = synthetic([50000])
    top.shapes(layout.layer(50, 0)).insert(db.Box(55000, 0, 60000, 9000))
    with pytest.raises(gds.LayoutError, match="is not a straight rectangle"):
        read_wire(layout, top)


def test_both_terminals_on_one_wire_are_joined():
    layout, top = synthetic([50000])
    first = gds.Terminal("l0a", TOP_METAL1, PIN)
    second = gds.Terminal("l0b", TOP_METAL1, db.DBox(-4.0, 2.0, 4.0, 4.0))
    apart = gds.Terminal("l0b", TOP_METAL1, db.DBox(100.0, 18.0, 108.0, 20.0))
    assert gds.terminals_joined(layout, top, [first, second])
    assert not gds.terminals_joined(layout, top, [first, apart])


# a point for Magic's probe on a spiral terminal

def stub_layout(cuts):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vco_core")
    top.shapes(layout.layer(TOP_METAL1, 0)).insert(db.Box(-4000, 18000, 4000, 20000))
    for box in cuts:
        top.shapes(layout.layer(125, 0)).insert(db.Box(*box))
    return layout, top


def test_probe_point_keeps_clear_of_cuts():
    layout, top = stub_layout([(-210, 18790, 210, 19210)])
    point = gds.plain_point(layout, top, gds.Terminal("l0a", TOP_METAL1, PIN))
    assert PIN.contains(point)
    assert not db.DBox(-0.31, 18.69, 0.31, 19.31).contains(point)


def test_probe_point_on_a_stub_under_cuts_fails():
    layout, top = stub_layout([(-4000, 18000, 4000, 20000)])
    with pytest.raises(gds.LayoutError, match="covered by cuts"):
        gds.plain_point(layout, top, gds.Terminal("l0a", TOP_METAL1, PIN))


# the kit's figures

def kit_copy(tmp_path, edit):
    text = extract_tech().read_text()
    edited = edit(text)
    assert edited != text
    path = tmp_path / "extract.tech"
    path.write_text(edited)
    return path


def test_garbled_resistance_line_fails(tmp_path):
    path = kit_copy(tmp_path, lambda text: text.replace(" resist (allm4)/metal4            88", " resist (allm4)/metal4  eighty", 1))
    with pytest.raises(KitError, match=re.escape("unread resistance line") + r".*allm4\)/metal4  eighty"):
        resistances(path)


def test_garbled_cut_line_fails(tmp_path):
    path = kit_copy(tmp_path, lambda text: text.replace(" contact via3           9000", " contact via3", 1))
    with pytest.raises(KitError, match="unread resistance line"):
        resistances(path)


def test_metal_without_a_typical_figure_fails(tmp_path):
    path = kit_copy(tmp_path, lambda text: re.sub(r"(?m)^ resist \(allm4\)/metal4 +88\n", "", text, count=1))
    with pytest.raises(KitError, match="gives no typical resistance for allm4"):
        resistances(path)


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitError, match="no ihp-sg13g2 kit"):
        resistances()


# the piece-by-piece report

def test_wire_report_names_each_tank_net(tmp_path, capsys):
    layout = tmp_path / "vco_core.gds"
    assert vco_core.main(["--design", str(DESIGN), "--out", str(layout)]) == 0
    capsys.readouterr()
    assert pex.main(["--wires", "--gds", str(layout)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in printed] == ["l0a (outp)", "l0b (outn)"]
    assert all("12 risers" in line and "lumped" in line for line in printed)


def test_wire_report_refuses_joined_terminals(tmp_path, capsys):
    layout = tmp_path / "vco_core.gds"
    assert vco_core.main(["--design", str(DESIGN), "--out", str(layout)]) == 0
    loaded = gds.read(layout)
    top = gds.top_cell(loaded, "vco_core")
    spiral = next(inst for inst in top.each_inst() if gds.is_inductor(loaded.cell(inst.cell_index)))
    pins = [box.transformed(spiral.cplx_trans) for _, box in gds.pin_boxes(loaded, loaded.cell(spiral.cell_index))]
    top.shapes(loaded.layer(TOP_METAL1, 0)).insert(pins[0] + pins[1])
    loaded.write(str(layout))
    assert pex.main(["--wires", "--gds", str(layout)]) == 1
    assert "one piece of metal holds both spiral terminals" in capsys.readouterr().err
