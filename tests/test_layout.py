import copy
import re
from pathlib import Path

import klayout.db as db
import pytest

from kahtune import netlist
from kahtune.design import DesignError, Spiral
from kahtune.layout import floorplan
from kahtune.layout import vco_core
from kahtune.layout.floorplan import GATE_ZONE, LOCAL_TRACK, RING_GAP, TOP_SPACE, TRACK_SPACE, WELL_GAP, keepout_um, plan

ROOT = Path(__file__).resolve().parents[1]
DESIGN_POINT = ROOT / "design" / "vco_core.toml"
NO_FILTER = ROOT / "tests" / "cases" / "filter_none.toml"
POLYRES = (128, 0)

# the earliest point, sized outside the search, kept here so these cases do not move with the sizing
REFERENCE = {
    "pair_n": {"w_um": 40.0, "l_um": 0.13, "fingers": 8},
    "pair_p": {"w_um": 80.0, "l_um": 0.13, "fingers": 16},
    "mirror": {"unit_w_um": 2.0, "unit_l_um": 0.5, "ratio": 20},
    "varactor": {"w_um": 40.0, "l_um": 0.5, "fingers": 8, "gate_on": "vtune"},
    "inductor": {"w_um": 8.0, "s_um": 2.1, "d_um": 200.0, "nr_r": 3},
}


def variant(**tables):
    design = copy.deepcopy(REFERENCE)
    for name, values in tables.items():
        design.setdefault(name, {}).update(values)
    return design


SHORT_FILTER = {"resistor": "rhigh", "r_w_um": 0.5, "r_l_um": 60.0, "r_count": 5,
                "c_w_um": 50.0, "c_l_um": 20.0, "c_count": 2}


VECTORS = {
    "reference": REFERENCE,
    "two_turns_gate_on_tank": variant(
        pair_n={"w_um": 24.0, "fingers": 6}, pair_p={"w_um": 60.0, "l_um": 0.15, "fingers": 12},
        mirror={"unit_w_um": 1.5, "unit_l_um": 0.6, "ratio": 15},
        varactor={"w_um": 30.0, "l_um": 0.4, "fingers": 6, "gate_on": "tank"},
        inductor={"w_um": 6.0, "s_um": 2.5, "d_um": 150.0, "nr_r": 2}),
    "one_turn_on_topmetal2": variant(inductor={"w_um": 10.0, "s_um": 2.5, "d_um": 150.0, "nr_r": 1}),
    # the tallest finger in one ring, then in the other
    "tall_nmos_pair": variant(pair_n={"w_um": 192.0, "fingers": 8}),
    "tall_varactor": variant(varactor={"w_um": 160.0, "fingers": 8}),
    "tall_mirror": variant(mirror={"unit_w_um": 24.0, "ratio": 8}),
    # a core wider than a small spiral sets the width
    "wide_core": variant(pair_p={"w_um": 400.0, "fingers": 80},
                         inductor={"w_um": 2.0, "s_um": 2.1, "d_um": 20.0, "nr_r": 1}),
    # a low-pass whose tie ring ends left of the nmos ring, one that reaches under the pmos well with
    # an even chain, and one under a core wider than its spiral
    "short_filter": variant(filter=SHORT_FILTER),
    "filter_under_the_well": variant(filter={**SHORT_FILTER, "resistor": "rppd", "r_l_um": 180.0, "r_count": 4,
                                             "c_w_um": 40.0, "c_l_um": 3.0, "c_count": 3}),
    "wide_core_with_filter": variant(pair_p={"w_um": 400.0, "fingers": 80},
                                     inductor={"w_um": 2.0, "s_um": 2.1, "d_um": 20.0, "nr_r": 1},
                                     filter={**SHORT_FILTER, "r_l_um": 100.0, "r_count": 3, "c_w_um": 30.0,
                                             "c_l_um": 10.0, "c_count": 1}),
}


def write_design(folder, design):
    lines = []
    for table, values in design.items():
        lines.append(f"[{table}]")
        for key, value in values.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    path = folder / "design.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def build_gds(folder, design_path):
    out = folder / "vco_core.gds"
    assert vco_core.main(["--design", str(design_path), "--out", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    return layout


def top_cell(layout):
    tops = list(layout.each_top_cell())
    assert len(tops) == 1
    return layout.cell(tops[0])


def layer(layout, name, purpose=0):
    return layout.layer(vco_core.kit.LAYERS[name][0], purpose)


def own_shapes(layout, name, purpose=0):
    return db.Region(top_cell(layout).shapes(layer(layout, name, purpose)))


def device_boxes(layout, kind):
    """Activ box of every placed device of one kind, in top-cell coordinates."""
    top = top_cell(layout)
    boxes = []
    for instance in top.each_inst():
        if instance.cell.name.split("$")[0] != kind:
            continue
        active = db.Region(instance.cell.begin_shapes_rec(layer(layout, "Activ"))).bbox()
        boxes.append((active.transformed(instance.trans), instance))
    return boxes


@pytest.fixture(scope="module")
def reference_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference")
    return build_gds(folder, write_design(folder, REFERENCE))


@pytest.fixture(scope="module")
def filter_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("filter")
    return build_gds(folder, write_design(folder, VECTORS["short_filter"]))


# floorplan against the drawing

@pytest.mark.slow
def test_design_point_box(tmp_path):
    width, height = floorplan(DESIGN_POINT)
    layout = build_gds(tmp_path, DESIGN_POINT)
    box = top_cell(layout).dbbox()
    assert box.width() == pytest.approx(width, rel=0.01)
    assert box.height() == pytest.approx(height, rel=0.01)


@pytest.mark.slow
@pytest.mark.parametrize("name", sorted(VECTORS))
def test_vector_box(tmp_path, name):
    width, height = floorplan(VECTORS[name])
    layout = build_gds(tmp_path, write_design(tmp_path, VECTORS[name]))
    box = top_cell(layout).dbbox()
    assert box.width() == pytest.approx(width, rel=0.01)
    assert box.height() == pytest.approx(height, rel=0.01)


def test_core_without_filter_keeps_its_box():
    width, height = floorplan(NO_FILTER)
    assert (width, height) == pytest.approx((308.90, 323.79), abs=1e-9)
    assert round(width * height) == 100_019


@pytest.mark.slow
def test_core_without_filter_draws_its_box(tmp_path):
    layout = build_gds(tmp_path, NO_FILTER)
    box = top_cell(layout).dbbox()
    assert (box.width(), box.height()) == pytest.approx((308.90, 323.79), abs=1e-9)


def test_filter_row_lies_under_the_band_and_keepout():
    for name in ("short_filter", "filter_under_the_well", "wide_core_with_filter"):
        layout_plan = plan(VECTORS[name])
        row = layout_plan.low_pass
        assert max(row.ring[3], row.plate[3]) <= layout_plan.band[1]
        assert layout_plan.band[3] < layout_plan.spiral_origin[1]
        # under outp's track, so that the column up from the landing meets no tank metal
        assert layout_plan.tracks["vss"][3] < layout_plan.tracks["tail_gate"][1]
        assert layout_plan.tracks["tail_gate"][3] < layout_plan.tracks["outp"][1]


def test_filter_adds_its_row_and_a_track_to_the_height():
    layout_plan = plan(VECTORS["short_filter"])
    lift = layout_plan.band[1]
    assert lift == max(layout_plan.low_pass.ring[3] + RING_GAP, layout_plan.low_pass.plate[3])
    extra = LOCAL_TRACK + TRACK_SPACE
    assert layout_plan.size_um[1] == pytest.approx(floorplan(REFERENCE)[1] + (lift + extra) / 1000)
    assert layout_plan.size_um[0] == pytest.approx(floorplan(REFERENCE)[0])


def test_filter_under_the_pmos_well_keeps_the_well_gap():
    layout_plan = plan(VECTORS["filter_under_the_well"])
    assert layout_plan.band[1] == layout_plan.low_pass.ring[3] + WELL_GAP


def test_tallest_finger_sets_height():
    base = floorplan(REFERENCE)[1]
    nmos_pair = floorplan(VECTORS["tall_nmos_pair"])[1]
    varactor = floorplan(VECTORS["tall_varactor"])[1]
    assert varactor > base
    assert nmos_pair - varactor == pytest.approx(24.0 - 20.0, abs=0.001)


def test_tall_mirror_is_turned():
    layout_plan = plan(VECTORS["tall_mirror"])
    mirror = layout_plan.rings[0].rows[1]
    assert all(unit.turned for unit in mirror)
    assert layout_plan.size_um[1] == pytest.approx(floorplan(REFERENCE)[1])
    assert not any(unit.turned for unit in plan(REFERENCE).rings[0].rows[1])


def test_wider_of_core_and_spiral_sets_width():
    reference = plan(REFERENCE)
    wide = plan(VECTORS["wide_core"])
    assert reference.size_um[0] == pytest.approx(reference.keepout / 1000)
    assert wide.size_um[0] == pytest.approx((wide.band[2] - wide.band[0]) / 1000)
    assert wide.size_um[0] > wide.keepout / 1000


def test_tank_tracks_lie_outside_the_other_nets_landings():
    for design in [DESIGN_POINT] + [VECTORS[name] for name in sorted(VECTORS)]:
        layout_plan = plan(design)
        tracks = layout_plan.tracks
        landings = []
        for ring in layout_plan.rings:
            for unit in ring.units:
                if unit.tied_to_ring or unit.turned:
                    continue
                landings += [unit.y + 150, unit.y + unit.finger + 165 + GATE_ZONE]
        assert tracks["outp"][3] <= min(landings)
        assert tracks["outn"][1] >= max(landings)
        assert tracks["outn"][1] - tracks["outp"][3] >= TOP_SPACE


@pytest.mark.slow
def test_no_tank_riser_passes_under_the_other_track(tmp_path):
    layout = build_gds(tmp_path, DESIGN_POINT)
    tracks = plan(DESIGN_POINT).tracks
    pads = {net: own_shapes(layout, "Metal4") & db.Region(db.Box(*tracks[net])) for net in ("outp", "outn")}
    for net, other in (("outp", "outn"), ("outn", "outp")):
        risers = own_shapes(layout, "Metal3").merged().interacting(own_shapes(layout, "Via3").inside(pads[net]))
        assert risers.count() == 12
        band = db.Region(db.Box(tracks[other][0], tracks[other][1], tracks[other][2], tracks[other][3]))
        assert (risers & band).is_empty()


@pytest.mark.parametrize("layer, width, height, cuts", [
    # 3 columns of Via2 at 0.22 um, 0.19 x 3 + 0.22 x 2 = 1.01 um, with any number of rows
    ("Via2", 1010, 3000, (3, 7, 220, 220)),
    # 4 x 4 at 0.22 um is past V2.b1, which then spaces one direction 0.29 um: 3 x 4 in 1.42 um square
    ("Via2", 1420, 1420, (4, 3, 220, 220)),
    # 9 x 7 at 0.22 um: 0.29 um between rows keeps 9 x 6, more than 7 x 7 with 0.29 um between columns
    ("Via3", 3500, 3000, (9, 6, 220, 290)),
    # Cnt.b1 spaces both directions once an array passes 4 x 4: 5 x 5 at 0.18 um becomes 5 x 4
    ("Cont", 1520, 1520, (5, 4, 180, 180)),
    ("TopVia1", 2520, 2520, (3, 3, 420, 420)),
])
def test_via_arrays_keep_the_array_space(layer, width, height, cuts):
    assert vco_core.array(layer, width, height) == cuts


def test_reference_area_under_limit():
    width, height = floorplan(REFERENCE)
    assert width * height < 150_000


@pytest.mark.slow
@pytest.mark.parametrize("geometry", [(2.0, 2.1, 15.48, 1), (8.0, 2.1, 200.0, 3), (6.0, 2.5, 150.0, 2),
                                      (5.0, 3.0, 124.37, 4)])
def test_keepout_formula_against_pcell(geometry):
    w, s, d, nr = geometry
    vco_core.kit.library()
    layout = db.Layout()
    cell = layout.create_cell("inductor2", vco_core.kit.LIBRARY, {"w": w * 1e-6, "s": s * 1e-6, "d": d * 1e-6, "nr_r": nr})
    drawn = db.Region(cell.begin_shapes_rec(layout.layer(27, 0))).bbox()
    assert drawn.width() / 1000 == pytest.approx(keepout_um(Spiral(w, s, d, nr)), abs=0.005)


# ports, rings and rows in the built cell

@pytest.mark.slow
def test_port_labels_on_metal(reference_gds):
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        drawn = own_shapes(reference_gds, metal)
        for shape in top_cell(reference_gds).shapes(layer(reference_gds, metal, vco_core.kit.TEXT)).each():
            if shape.is_text():
                point = shape.text.trans.disp
                on_metal = not drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()
                found[shape.text.string] = on_metal
    assert sorted(found) == sorted(vco_core.PORTS + ("tail",))
    assert all(found.values()), found


@pytest.mark.slow
@pytest.mark.parametrize("name", ["tail", "tail_gate"])
def test_inner_label_on_its_track_without_pin(reference_gds, filter_gds, name):
    layout, design = (filter_gds, VECTORS["short_filter"]) if name == "tail_gate" else (reference_gds, REFERENCE)
    texts = top_cell(layout).shapes(layer(layout, "Metal4", vco_core.kit.TEXT))
    points = [shape.text.trans.disp for shape in texts.each() if shape.is_text() and shape.text.string == name]
    assert len(points) == 1
    assert db.Box(*plan(design).tracks[name]).contains(points[0])
    probe = db.Region(db.Box(points[0], points[0]).enlarged(1, 1))
    assert own_shapes(layout, "Metal4", vco_core.kit.PIN).interacting(probe).is_empty()


@pytest.mark.slow
def test_no_tail_gate_without_filter(reference_gds):
    texts = top_cell(reference_gds).shapes(layer(reference_gds, "Metal4", vco_core.kit.TEXT))
    assert "tail_gate" not in {shape.text.string for shape in texts.each() if shape.is_text()}
    assert "tail_gate" not in plan(REFERENCE).tracks


def ring_holes(region):
    holes = []
    for polygon in region.merged().each():
        assert polygon.holes() == 1, "a guard ring is not one closed polygon"
        holes.append(db.Polygon(list(polygon.each_point_hole(0))))
    return holes


@pytest.mark.slow
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_guard_ring_closed(reference_gds, kind):
    active = own_shapes(reference_gds, "Activ")
    implant = own_shapes(reference_gds, "pSD")
    if kind == "nmos":
        ring = active & implant
    else:
        ring = (active - implant) & own_shapes(reference_gds, "NWell")
    holes = ring_holes(ring)
    assert len(holes) == 1
    devices = [box for box, _ in device_boxes(reference_gds, kind)]
    assert devices
    for box in devices:
        assert holes[0].inside(box.p1) and holes[0].inside(box.p2)
    assert ring.interacting(db.Region(devices)).is_empty()


def nets_of(layout, cut=None):
    """Connectivity of the cell without the spiral, named by the port labels; cut takes one layer out of another."""
    layout = layout.dup()
    top = layout.cell(vco_core.CELL)
    for instance in list(top.each_inst()):
        if instance.cell.name.startswith("inductor2"):
            instance.delete()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    stack = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
             "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
    regions = {name: l2n.make_layer(layer(layout, name), name) for name in stack}
    if cut:
        name, index = cut
        regions[name] = regions[name] - l2n.make_layer(index, "cut")
        l2n.register(regions[name], name + "_cut")
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(regions[lower])
        l2n.connect(regions[lower], regions[upper])
    for metal in ("Metal4", "TopMetal1"):
        text = l2n.make_text_layer(layer(layout, metal, vco_core.kit.TEXT), metal + "_text")
        l2n.connect(regions[metal], text)
    l2n.extract_netlist()
    return l2n, regions


def probe(l2n, region, box):
    net = l2n.probe_net(region, box.center())
    return net.name if net is not None and net.name else None


@pytest.mark.slow
def test_filter_wiring(filter_gds):
    # resistor bodies are taken out of the poly, so that each head is a net of its own
    l2n, regions = nets_of(filter_gds, cut=("GatPoly", filter_gds.layer(*POLYRES)))
    row = plan(VECTORS["short_filter"]).low_pass
    width = row.width

    def net(metal, x, y):
        return probe(l2n, regions[metal], db.Box(x - 10, y - 10, x + 10, y + 10))

    first_y = row.rows[0][1] + width // 2
    assert net("Metal1", row.left_end, first_y) == "ibias"
    assert net("Metal1", *row.free_end()) == "tail_gate"
    cap = row.caps[0]
    assert net("TopMetal1", (cap[0] + cap[2]) // 2, (cap[1] + cap[3]) // 2) == "tail_gate"
    assert net("Metal5", row.plate[0] + 300, row.plate[1] + 300) == "vss"
    assert net("Metal1", row.ring[0] + 250, (row.ring[1] + row.ring[3]) // 2) == "vss"

    # inner heads: each junction joins two rows, and no two junctions or ports share a net
    def cluster(x, y):
        found = l2n.probe_net(regions["Metal1"], db.Point(x, y))
        assert found is not None
        return found.cluster_id

    junctions = []
    for index in range(len(row.rows) - 1):
        x = row.right_end if index % 2 == 0 else row.left_end
        lower = cluster(x, row.rows[index][1] + width // 2)
        assert cluster(x, row.rows[index + 1][1] + width // 2) == lower
        assert net("Metal1", x, row.rows[index][1] + width // 2) is None
        junctions.append(lower)
    ends = {cluster(row.left_end, first_y), cluster(*row.free_end())}
    assert len(set(junctions) | ends) == len(junctions) + 2


@pytest.mark.slow
def test_filter_tie_ring_closed_around_the_resistors(filter_gds):
    active = own_shapes(filter_gds, "Activ")
    ring = active & own_shapes(filter_gds, "pSD")
    row = plan(VECTORS["short_filter"]).low_pass
    holes = [hole for hole in ring_holes(ring) if hole.bbox().left == row.ring[0] + vco_core.RING]
    assert len(holes) == 1
    bodies = db.Region(top_cell(filter_gds).begin_shapes_rec(filter_gds.layer(*POLYRES)))
    assert bodies.count() == len(row.rows)
    for body in bodies.each():
        assert holes[0].inside(body.bbox().p1) and holes[0].inside(body.bbox().p2)


ROWS = {
    "nmos": (5000, 130, {"M1": ("outp", "outn"), "M2": ("outn", "outp"), "dummy": ("vss", "vss")}),
    "pmos": (5000, 130, {"M3": ("outp", "outn"), "M4": ("outn", "outp"), "dummy": ("vdd", "vdd")}),
}


@pytest.mark.slow
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_pair_row_is_abba_with_dummies(reference_gds, kind):
    finger, length, roles = ROWS[kind]
    l2n, regions = nets_of(reference_gds)
    row = []
    for box, instance in device_boxes(reference_gds, kind):
        if box.height() != finger:
            continue
        cell = instance.cell
        gates = sorted(db.Region(cell.begin_shapes_rec(layer(reference_gds, "GatPoly"))).merged().each(),
                       key=lambda polygon: polygon.bbox().left)
        if gates[0].bbox().width() != length:
            continue
        stripes = sorted(db.Region(cell.begin_shapes_rec(layer(reference_gds, "Metal1"))).merged().each(),
                         key=lambda polygon: polygon.bbox().left)
        drain = stripes[1].bbox().transformed(instance.trans)
        gate = gates[0].bbox().transformed(instance.trans)
        gate = db.Box(gate.left, box.bottom, gate.right, box.top)
        row.append((box.left, probe(l2n, regions["Metal1"], drain), probe(l2n, regions["GatPoly"], gate)))

    lookup = {nets: name for name, nets in roles.items()}
    order = [lookup.get((drain, gate), f"{drain}/{gate}") for _, drain, gate in sorted(row)]
    first, second = [name for name in roles if name != "dummy"]
    assert order == ["dummy", first, second, second, first, "dummy"]


# design file and kit errors

def test_kit_folder_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("KLAYOUT_PATH", str(tmp_path / "nokit"))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(vco_core.kit.KitError, match="KLAYOUT_PATH"):
        vco_core.kit.klayout_root()


def run_with(tmp_path, text, capsys):
    path = tmp_path / "design.toml"
    if text is not None:
        path.write_text(text)
    code = vco_core.main(["--design", str(path), "--out", str(tmp_path / "vco_core.gds")])
    return code, capsys.readouterr().err


def test_missing_design_file(tmp_path, capsys):
    code, message = run_with(tmp_path, None, capsys)
    assert code == 1
    assert "not found" in message
    assert not (tmp_path / "vco_core.gds").exists()


def test_garbled_design_file(tmp_path, capsys):
    code, message = run_with(tmp_path, "[pair_n\nw_um = 40.0\n", capsys)
    assert code == 1
    assert "not valid TOML" in message


def test_design_file_without_a_table(tmp_path, capsys):
    design = copy.deepcopy(REFERENCE)
    del design["varactor"]
    code, message = run_with(tmp_path, write_design(tmp_path, design).read_text(), capsys)
    assert code == 1
    assert "[varactor]" in message


def test_design_file_with_text_for_a_number(tmp_path, capsys):
    text = write_design(tmp_path, REFERENCE).read_text().replace("w_um = 40.0", 'w_um = "forty"', 1)
    code, message = run_with(tmp_path, text, capsys)
    assert code == 1
    assert "must be a number" in message


@pytest.mark.parametrize("tables, words", [
    ({"pair_n": {"fingers": 7}}, "must be even"),
    ({"varactor": {"gate_on": "gate"}}, "gate_on"),
    ({"inductor": {"s_um": 2.09}}, "at least"),
    ({"inductor": {"w_um": 1.99}}, "at least"),
    ({"mirror": {"unit_w_um": 1.19}}, "under the 1.2 um"),
])
def test_design_values_past_a_limit(tables, words):
    with pytest.raises(DesignError, match=words):
        plan(variant(**tables))


@pytest.mark.parametrize("tables", [
    {"inductor": {"s_um": 2.1, "w_um": 2.0}},
    {"mirror": {"unit_w_um": 1.2}},
])
def test_design_values_at_a_limit(tables):
    plan(variant(**tables))


BAD_FILTERS = [
    ({"resistor": "rsil"}, "resistor must be one of"),
    ({"r_w_um": 0.49}, "r_w_um of 0.49 um is under the rhigh minimum of 0.5 um"),
    ({"r_l_um": 0.95}, "r_l_um of 0.95 um is under the rhigh minimum of 0.96 um"),
    ({"resistor": "rppd", "r_l_um": 0.49}, "r_l_um of 0.49 um is under the rppd minimum of 0.5 um"),
    ({"r_count": 0}, "r_count must be positive"),
    ({"r_count": 2.5}, "r_count must be a whole number"),
    ({"c_count": "two"}, "c_count must be a number"),
    ({"c_w_um": 1.13}, "c_w_um of 1.13 um is under the cap_cmim minimum of 1.14 um"),
    ({"c_l_um": 1.13}, "c_l_um of 1.13 um is under the cap_cmim minimum of 1.14 um"),
    ({"c_w_um": 75.0, "c_l_um": 75.01}, "over the 5625 um2"),
    ({"r_l_um": None}, "lacks r_l_um"),
    ({"resistor": None}, "lacks resistor"),
]


def bad_filter(values):
    table = {**SHORT_FILTER, **values}
    return variant(filter={key: value for key, value in table.items() if value is not None})


@pytest.mark.parametrize("values, words", BAD_FILTERS)
def test_filter_values_past_a_limit(values, words):
    with pytest.raises(DesignError, match=re.escape(words)):
        plan(bad_filter(values))


@pytest.mark.parametrize("values, words", BAD_FILTERS)
def test_netlist_and_layout_refuse_a_filter_alike(tmp_path, values, words):
    path = write_design(tmp_path, bad_filter(values))
    with pytest.raises(DesignError) as layout_error:
        plan(path)
    with pytest.raises(DesignError) as netlist_error:
        netlist.render(path)
    assert str(layout_error.value) == str(netlist_error.value)
    assert words in str(layout_error.value)


@pytest.mark.parametrize("values", [{"r_w_um": 0.5, "r_l_um": 0.96}, {"resistor": "rppd", "r_l_um": 0.5},
                                    {"c_w_um": 75.0, "c_l_um": 75.0}, {"c_w_um": 1.14, "c_l_um": 1.14}])
def test_filter_values_at_a_limit(values):
    plan(bad_filter(values))


def test_filter_table_of_text_fails(tmp_path, capsys):
    code, message = run_with(tmp_path, "filter = 3\n" + write_design(tmp_path, REFERENCE).read_text(), capsys)
    assert code == 1
    assert "[filter]" in message


def test_spiral_diameter_at_the_pcell_minimum():
    # least inner diameter of inductor2 at w = 8 um, s = 2.1 um and four or more turns: 123.965 um
    with pytest.raises(DesignError, match="least inner diameter"):
        plan(variant(inductor={"d_um": 123.96, "nr_r": 5}))
    plan(variant(inductor={"d_um": 123.97, "nr_r": 5}))
