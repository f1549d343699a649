import copy
from pathlib import Path

import klayout.db as db
import pytest

from kahtune.layout import floorplan
from kahtune.layout import vco_core
from kahtune.layout.design import DesignError, Spiral
from kahtune.layout.floorplan import keepout_um, plan

ROOT = Path(__file__).resolve().parents[1]
DESIGN_POINT = ROOT / "design" / "vco_core.toml"

# the hand-sized first point, kept here so these cases do not move with the sizing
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
        design[name].update(values)
    return design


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
    assert sorted(found) == sorted(vco_core.PORTS + vco_core.NAMED)
    assert all(found.values()), found


@pytest.mark.slow
def test_tail_label_on_its_track_without_pin(reference_gds):
    texts = top_cell(reference_gds).shapes(layer(reference_gds, "Metal4", vco_core.kit.TEXT))
    points = [shape.text.trans.disp for shape in texts.each() if shape.is_text() and shape.text.string == "tail"]
    assert len(points) == 1
    assert db.Box(*plan(REFERENCE).tracks["tail"]).contains(points[0])
    probe = db.Region(db.Box(points[0], points[0]).enlarged(1, 1))
    assert own_shapes(reference_gds, "Metal4", vco_core.kit.PIN).interacting(probe).is_empty()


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


def nets_of(layout):
    """Connectivity of the cell without the spiral, named by the port labels."""
    layout = layout.dup()
    top = layout.cell(vco_core.CELL)
    for instance in list(top.each_inst()):
        if instance.cell.name.startswith("inductor2"):
            instance.delete()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    stack = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
             "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
    regions = {name: l2n.make_layer(layer(layout, name), name) for name in stack}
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


def test_spiral_diameter_at_the_pcell_minimum():
    # least inner diameter of inductor2 at w = 8 um, s = 2.1 um and four or more turns: 123.965 um
    with pytest.raises(DesignError, match="least inner diameter"):
        plan(variant(inductor={"d_um": 123.96, "nr_r": 5}))
    plan(variant(inductor={"d_um": 123.97, "nr_r": 5}))
