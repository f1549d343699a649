import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kahtune import design as design_file
from kahtune.sim import netlist
from kahtune.layout import vco_core
from kahtune.model.inductor import end_capacitance, end_resistance
from kahtune.pex import __main__ as pex
from kahtune.pex import layout as gds
from kahtune.pex.kit import KitError, magicrc, place
from kahtune.pex.magic import MagicError, Netlist, farads, parse, run
from synthetic_tank import draw_tank_wire

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "vco_core.toml"

# Magic's figure is the spiral over a grounded substrate (area and fringe); the model's Cox is
# area over 11.63 um of oxide only. They differed by 10 to 18% over five spirals of 2 to 5 turns,
# so 30% holds the two together and still fails a factor of 2 either way.
TOLERANCE = 0.30

SPIRAL = {"w_um": 8.0, "s_um": 2.1, "d_um": 90.0, "nr_r": 5.0}


def design_inductor():
    return pex.read_inductor(DESIGN)


def design_with(folder, inductor):
    """The committed design point with another spiral, written to folder."""
    table = design_file.read(DESIGN)
    table["inductor"] = {"w_um": inductor["w_um"], "s_um": inductor["s_um"], "d_um": inductor["d_um"],
                         "nr_r": int(inductor["nr_r"])}
    path = folder / "design.toml"
    design_file.write(path, table)
    return path


def si(inductor):
    return (inductor["w_um"] * 1e-6, inductor["s_um"] * 1e-6, inductor["d_um"] * 1e-6, inductor["nr_r"])


def spiral_capacitance(tmp_path, inductor):
    return pex.spiral_capacitance(inductor, tmp_path)


def tank_gds(path, inductor, short=False, skip_label=None, track=True):
    """Inductor2 with a TopMetal1 tank wire on each terminal and a Metal1 pad for every other port.

    Each wire lands on a Metal4 track that runs 20 um outwards, with one riser near the track's far end.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vco_core")
    inst = place(layout, top, "inductor2", {
        "w": f"{inductor['w_um']}u", "s": f"{inductor['s_um']}u", "d": f"{inductor['d_um']}u", "nr_r": int(inductor["nr_r"]),
    })
    pins = sorted(gds.pin_boxes(layout, inst.cell), key=lambda pin: pin[1].left)
    metal, text = layout.layer(126, 0), layout.layer(126, 25)
    for (_, pin), name, side in zip(pins, ("outp", "outn"), (-1, 1)):
        wire = db.Box(pin.left, pin.bottom - 20000, pin.right, pin.top)
        if track:
            reach = (pin.left - 20000, pin.right) if side < 0 else (pin.left, pin.right + 20000)
            riser = pin.left - 18000 if side < 0 else pin.right + 18000
            draw_tank_wire(layout, top, (wire.left, wire.bottom, wire.right, wire.top),
                           (reach[0], wire.bottom, reach[1], wire.bottom + 2000), [riser])
        else:
            top.shapes(metal).insert(wire)
        if name != skip_label:
            top.shapes(text).insert(db.Text(name, db.Trans(wire.center().x, wire.bottom + 1000)))
    if short:
        top.shapes(metal).insert(db.Box(pins[0][1].left, pins[0][1].bottom - 20000, pins[1][1].right, pins[0][1].bottom - 18000))
    for number, name in enumerate(("vtune", "ibias", "vdd", "vss")):
        box = db.Box(-200000 + number * 10000, -50000, -195000 + number * 10000, -45000)
        top.shapes(layout.layer(8, 0)).insert(box)
        if name != skip_label:
            top.shapes(layout.layer(8, 25)).insert(db.Text(name, db.Trans(box.center())))
    layout.write(str(path))
    return path


def read_lines(path):
    return [line.split() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("*")]


# capacitance of the spiral

@pytest.mark.slow
def test_explicit_spiral_capacitance_matches_magic(tmp_path):
    inductor = design_inductor()
    magic = spiral_capacitance(tmp_path, inductor)
    explicit = 2 * float(end_capacitance(*si(inductor)))
    assert explicit == pytest.approx(magic, rel=TOLERANCE, abs=0), f"explicit {explicit * 1e15:.1f} fF, Magic {magic * 1e15:.1f} fF"


@pytest.mark.slow
@pytest.mark.parametrize("geometry", [(8.0, 2.1, 200.0, 3), (10.0, 2.1, 150.0, 2), (4.0, 2.1, 120.0, 4)])
def test_oxide_capacitance_matches_magic(tmp_path, geometry):
    inductor = dict(zip(("w_um", "s_um", "d_um", "nr_r"), geometry))
    magic = spiral_capacitance(tmp_path, inductor)
    oxide = 2 * float(end_capacitance(*si(inductor)))
    assert oxide == pytest.approx(magic, rel=TOLERANCE, abs=0), f"2 Cox {oxide * 1e15:.1f} fF, Magic {magic * 1e15:.1f} fF"


def test_tolerance_catches_a_factor_of_two():
    assert 2.0 != pytest.approx(1.0, rel=TOLERANCE)
    assert 0.5 != pytest.approx(1.0, rel=TOLERANCE)
    assert 1.0 != pytest.approx(2.0, rel=TOLERANCE)


# written netlist

@pytest.mark.slow
def test_netlist_ports_inductor_and_spiral_branches(tmp_path):
    inductor = {"w_um": 8.0, "s_um": 2.1, "d_um": 200.0, "nr_r": 3.0}
    design = design_with(tmp_path, {"w_um": 8.0, "s_um": 2.1, "d_um": 200.0, "nr_r": 3})
    layout = tank_gds(tmp_path / "vco_core.gds", inductor)
    out = tmp_path / "vco_core.spice"
    assert pex.main(["--gds", str(layout), "--design", str(design), "--out", str(out), "--work", str(tmp_path / "work")]) == 0

    lines = read_lines(out)
    assert lines[0] == [".subckt", "vco_core", "outp", "outn", "vtune", "ibias", "vdd", "vss"]
    assert lines[-1] == [".ends", "vco_core"]
    assert ["XL1", "nt1a", "nt1b", "vss", "inductor2", "w=8u", "s=2.1u", "d=200u", "nr_r=3", "shunt=0"] in lines

    capacitance, resistance = float(end_capacitance(*si(inductor))), float(end_resistance(*si(inductor)))
    branches = sorted(line for line in lines if line[0][:3] in ("CL1", "RL1"))
    assert [line[:3] for line in branches] == [
        ["CL1a", "nt1a", "nl1a"], ["CL1b", "nt1b", "nl1b"], ["RL1a", "nl1a", "vss"], ["RL1b", "nl1b", "vss"],
    ]
    assert [float(line[3]) for line in branches] == pytest.approx([capacitance] * 2 + [resistance] * 2, rel=1e-5, abs=0)

    # each inner node joins its own capacitor and resistor and nothing else, each terminal node the
    # inductor, its substrate branch and its tank wire
    for node in ("nl1a", "nl1b"):
        assert sum(node in line for line in lines) == 2
    for node in ("nt1a", "nt1b"):
        assert sum(node in line for line in lines) == 3

    # the two wires are drawn as mirror images
    wires = [line for line in lines if line[0].startswith("RT1")]
    assert [line[:3] for line in wires] == [["RT1a", "nt1a", "outp"], ["RT1b", "nt1b", "outn"]]
    assert float(wires[0][3]) > 0 and float(wires[0][3]) == pytest.approx(float(wires[1][3]), rel=1e-9)

    # no TopMetal2 is left, so Magic's wiring is the short tank wires, their landings and the port pads
    # only (about a quarter of the spiral's figure); a spiral left in place would add all of its own
    wiring = sum(farads(line[3]) for line in lines if line[0].startswith("Cw"))
    assert 0 < wiring < 0.4 * spiral_capacitance(tmp_path, inductor)


@pytest.mark.slow
def test_tank_short_shows_in_the_netlist(tmp_path, capsys):
    inductor = {"w_um": 8.0, "s_um": 2.1, "d_um": 200.0, "nr_r": 3.0}
    design = design_with(tmp_path, {"w_um": 8.0, "s_um": 2.1, "d_um": 200.0, "nr_r": 3})
    layout = tank_gds(tmp_path / "vco_core.gds", inductor, short=True)
    out = tmp_path / "vco_core.spice"
    assert pex.main(["--gds", str(layout), "--design", str(design), "--out", str(out), "--work", str(tmp_path / "work")]) == 0
    lines = read_lines(out)
    inductor_line = next(line for line in lines if line[0] == "XL1")
    assert inductor_line[1] == inductor_line[2]
    assert not any(line[0].startswith("RT1") for line in lines)
    err = capsys.readouterr().err
    assert "both ends of the spiral are on one net" in err
    assert "no tank wire resistance is written" in err


def test_ends_in_either_order_are_written_outp_first(tmp_path):
    inductor = {"w_um": 8.0, "s_um": 2.1, "d_um": 90.0, "nr_r": 5.0}
    for ends, tank in ((["outp", "outn"], [3.5, 2.5]), (["outn", "outp"], [2.5, 3.5])):
        out = tmp_path / "netlist.spice"
        pex.write_netlist(out, Netlist(ports=[]), ends, inductor, (1e-14, 2e3), "test", tank=tank)
        lines = read_lines(out)
        assert ["XL1", "nt1a", "nt1b", "vss", "inductor2", "w=8u", "s=2.1u", "d=90u", "nr_r=5", "shunt=0"] in lines
        assert ["CL1a", "nt1a", "nl1a", "1e-14"] in lines and ["CL1b", "nt1b", "nl1b", "1e-14"] in lines
        assert ["RT1a", "nt1a", "outp", "3.5"] in lines and ["RT1b", "nt1b", "outn", "2.5"] in lines


def test_ends_without_a_tank_wire_sit_on_their_nets(tmp_path):
    out = tmp_path / "netlist.spice"
    pex.write_netlist(out, Netlist(ports=[]), ["outp", "outp"], SPIRAL, (1e-14, 2e3), "test", tank=[None, None])
    lines = read_lines(out)
    assert ["XL1", "outp", "outp", "vss", "inductor2", "w=8u", "s=2.1u", "d=90u", "nr_r=5", "shunt=0"] in lines
    assert ["CL1a", "outp", "nl1a", "1e-14"] in lines
    assert not any(line[0].startswith("RT1") or "nt1a" in line for line in lines)


@pytest.mark.parametrize("tank", [[0.0, 3.0], [3.0, -1.0], [float("nan"), 3.0]])
def test_tank_wire_without_resistance_fails(tmp_path, tank):
    with pytest.raises(pex.PexError, match="the tank wire of"):
        pex.write_netlist(tmp_path / "x.spice", Netlist(ports=[]), ["outp", "outn"], SPIRAL, (1e-14, 2e3), "test", tank=tank)


@pytest.mark.parametrize("node", ["nl1b", "nt1a"])
def test_net_named_like_an_inner_node_fails(tmp_path, node):
    magic = parse(f".subckt vco_core\nC0 {node} sub 1.5f\n.ends\n", "vco_core")
    with pytest.raises(pex.PexError, match=f"net named {node}"):
        pex.write_netlist(tmp_path / "x.spice", magic, ["outp", "outn"], SPIRAL, (1e-14, 2e3), "test", tank=[3.0, 3.0])


def merged(text):
    magic = parse(".subckt vco_core\n" + text + ".ends\n", "vco_core")
    return [line.split() for line in pex.merge_fingers(magic.devices, {})]


def test_magic_device_line_keeps_its_model_and_gets_pre_layout(tmp_path):
    magic = parse(
        ".subckt vco_core\nX0 outp outn a_10_20# sub sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u\n"
        "C0 a_10_20# sub 1.5f $ **FLOATING\n.ends\n",
        "vco_core",
    )
    out = tmp_path / "netlist.spice"
    pex.write_netlist(out, magic, ["outp", "outn"], SPIRAL, (1e-14, 2e3), "test", tank=[3.0, 3.0])
    lines = read_lines(out)
    assert ["XM1", "outp", "outn", "n1", "vss", "sg13_lv_nmos", "w=2u", "l=0.13u", "ng=1", "m=1", "as=0.68p", "ad=0.38p",
            "ps=4.68u", "pd=2.38u", "rfmode=1", "pre_layout=0"] in lines
    assert ["Cw0", "n1", "vss", "1.5e-15"] in lines


def test_fingers_in_either_orientation_merge():
    for first, second in (("outp tail", "tail outp"), ("tail outp", "outp tail")):
        drain, source = first.split()
        devices = merged(
            f"X0 {drain} outn {source} vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=5u l=0.13u\n"
            f"X1 {second.split()[0]} outn {second.split()[1]} vss sg13_lv_nmos ad=0.5p pd=2u as=0p ps=0u w=5u l=0.13u\n"
        )
        assert devices == [[drain, "outn", source, "vss", "sg13_lv_nmos", "w=5u", "l=0.13u", "ng=1", "m=2",
                            "as=1.75p", "ad=0.5p", "ps=5u", "pd=2u", "rfmode=1", "pre_layout=0"]]


def test_device_off_the_tank_keeps_its_fingers_on_the_default_card():
    devices = merged("X0 tail bias vss vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=5u l=0.5u\n"
                     "X1 vss bias tail vss sg13_lv_nmos ad=0.5p pd=2u as=0p ps=0u w=5u l=0.5u\n")
    assert devices == [["tail", "bias", "vss", "vss", "sg13_lv_nmos", "w=10u", "l=0.5u", "ng=2",
                        "ad=1p", "pd=4u", "as=3.5p", "ps=10u", "pre_layout=0"]]


def test_varactor_with_its_gate_on_the_tank_is_on_the_rf_card():
    devices = merged("X0 vtune outp vtune vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=5u l=0.3u\n")
    assert "rfmode=1" in devices[0] and "m=1" in devices[0]


def test_tank_device_without_a_drain_area_fails():
    with pytest.raises(pex.PexError, match="no ad, pd"):
        merged("X0 outp outn tail vss sg13_lv_nmos as=1p ps=4u w=5u l=0.13u\n")


def test_fingers_of_unequal_width_or_length_stay_apart():
    devices = merged(
        "X0 outp outn tail vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u\n"
        "X1 outp outn tail vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u\n"
        "X2 outp outn tail vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u\n"
    )
    assert len(devices) == 3


def test_zero_source_area_gets_a_token_area():
    devices = merged("X0 outp outn tail vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=5u l=0.13u\n")
    area = next(word for word in devices[0] if word.startswith("as="))
    assert 0 < float(area[3:-1]) * 1e-12 < 1e-20


def test_shorted_dummy_is_left_out():
    assert merged("X0 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u\n") == []


def test_device_without_width_fails():
    with pytest.raises(pex.PexError, match="unread device"):
        merged("X0 outp outn tail vss sg13_lv_nmos l=0.13u\n")


# low-pass

LOW_PASS = """\
X0 outp outn tail sub sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u
X1 a_1_2# ibias sub rhigh l=40u w=0.5u
X2 a_1_2# tail_gate sub rhigh l=40u w=0.5u
X3 tail_gate vss cap_cmim l=15u w=20u
C0 a_5_5# sub 2f
C1 a_5_5# a_6_6# 4f
C2 a_6_6# outp 2f
C3 tail outp 1f
"""
BODIES = {"a_5_5#": ["ibias", "a_1_2#"], "a_6_6#": ["a_1_2#", "tail_gate"]}


def low_pass_netlist(tmp_path, text=LOW_PASS, bodies=BODIES):
    magic = parse(".subckt vco_core\n" + text + ".ends\n", "vco_core")
    out = tmp_path / "netlist.spice"
    pex.write_netlist(out, magic, ["outp", "outn"], SPIRAL, (1e-14, 2e3), "test", bodies, tank=[3.0, 3.0])
    return read_lines(out)


def test_low_pass_lines_follow_the_schematic(tmp_path):
    lines = low_pass_netlist(tmp_path)
    assert ["XRF1", "ibias", "rf1", "vss", "rhigh", "w=0.5u", "l=40u", "b=0"] in lines
    assert ["XRF2", "rf1", "tail_gate", "vss", "rhigh", "w=0.5u", "l=40u", "b=0"] in lines
    assert ["XCF1", "tail_gate", "vss", "cap_cmim", "w=20u", "l=15u"] in lines
    assert [line[:5] for line in lines if line[0].startswith("XM")] == [["XM1", "outp", "outn", "tail", "vss"]]


def test_resistor_bodies_move_to_their_ends(tmp_path):
    wiring = sorted((*sorted(line[1:3]), round(farads(line[3]) * 1e15, 9)) for line in low_pass_netlist(tmp_path)
                    if line[0].startswith("Cw"))
    # body to substrate is the model's, body to body is shared in quarters and body to a net in halves
    assert wiring == sorted([("ibias", "rf1", 1.0), ("ibias", "tail_gate", 1.0), ("rf1", "tail_gate", 1.0),
                             ("outp", "rf1", 1.0), ("outp", "tail_gate", 1.0), ("outp", "tail", 1.0)])


def test_wiring_does_not_follow_magics_order(tmp_path):
    # Magic's capacitor lines come in another order on every run; the netlist must not
    head, capacitors = LOW_PASS.split("C0 ")
    lines = ("C0 " + capacitors).splitlines()
    first = low_pass_netlist(tmp_path)
    second = low_pass_netlist(tmp_path, head + "\n".join(reversed(lines)) + "\n")
    assert first == second
    assert [line[0] for line in first if line[0].startswith("Cw")] == [f"Cw{index}" for index in range(6)]


def test_chain_in_either_orientation_runs_from_ibias():
    for first in (["ibias", "a_1#"], ["a_1#", "ibias"]):
        resistors = [{"nodes": [*first, "sub"], "model": "rhigh"}, {"nodes": ["tail_gate", "a_1#", "sub"], "model": "rhigh"}]
        ordered = pex.chain(list(reversed(resistors)))
        assert [(near, far) for near, far, _ in ordered] == [("ibias", "a_1#"), ("a_1#", "tail_gate")]


@pytest.mark.parametrize("text, words", [
    ("X1 a_1_2# ibias sub rhigh l=40u w=0.5u\nX2 a_1_2# vdd sub rhigh l=40u w=0.5u\n", "ends on vdd, not tail_gate"),
    ("X1 a_1_2# ibias sub rhigh l=40u w=0.5u\nX2 a_1_2# tail_gate sub rhigh l=40u w=0.5u\n"
     "X3 a_1_2# vdd sub rhigh l=40u w=0.5u\n", "meets 2 resistors at a_1_2#"),
    ("X1 ibias ibias sub rhigh l=40u w=0.5u\n", "both ends on ibias"),
    ("X1 ibias tail_gate sub rhigh l=40u w=0.5u\nX2 a_3# a_4# sub rhigh l=40u w=0.5u\n", "resistors left over"),
    ("X1 a_1_2# tail_gate sub rhigh l=40u w=0.5u\n", "meets 0 resistors at ibias"),
    ("X1 ibias vss sub rhigh l=40u w=0.5u\nX2 vss tail_gate sub rhigh l=40u w=0.5u\n", "named net vss"),
])
def test_broken_chain_fails(tmp_path, text, words):
    with pytest.raises(pex.PexError, match=re.escape(words)):
        low_pass_netlist(tmp_path, text, {})


def test_net_that_no_device_reaches_fails(tmp_path):
    with pytest.raises(pex.PexError, match=re.escape("a_5_5# reaches no device and is no resistor body")):
        low_pass_netlist(tmp_path, LOW_PASS, {"a_6_6#": BODIES["a_6_6#"]})


def test_body_between_two_resistors_fails(tmp_path):
    bodies = {**BODIES, "a_5_5#": ["ibias", "tail_gate"]}
    with pytest.raises(pex.PexError, match="not the ends of one resistor"):
        low_pass_netlist(tmp_path, LOW_PASS, bodies)


def test_net_named_like_a_chain_node_fails(tmp_path):
    with pytest.raises(pex.PexError, match="net named rf1"):
        low_pass_netlist(tmp_path, LOW_PASS + "C4 rf1 sub 1f\nX4 rf1 vdd vdd vdd sg13_lv_pmos w=1u l=0.13u\n")


def test_resistor_without_length_fails(tmp_path):
    with pytest.raises(pex.PexError, match="unread device"):
        low_pass_netlist(tmp_path, "X1 ibias tail_gate sub rhigh w=0.5u\n", {})


def test_capacitor_with_a_third_terminal_fails(tmp_path):
    with pytest.raises(pex.PexError, match="unread device"):
        low_pass_netlist(tmp_path, "X1 tail_gate vss sub cap_cmim w=20u l=15u\n", {})


@pytest.mark.slow
def test_rf_card_point_low_pass_is_extracted_as_drawn(tmp_path):
    point = ROOT / "tests" / "cases" / "design_rf_card_point.toml"
    gds = tmp_path / "vco_core.gds"
    out = tmp_path / "vco_core.spice"
    assert vco_core.main(["--design", str(point), "--out", str(gds)]) == 0
    assert pex.main(["--gds", str(gds), "--design", str(point), "--out", str(out), "--work", str(tmp_path / "work")]) == 0
    design = tomllib.loads(point.read_text())["filter"]
    lines = read_lines(out)
    count = design["r_count"]
    resistors = [line for line in lines if line[0].startswith("XRF")]
    nets = ["ibias"] + [f"rf{index}" for index in range(1, count)] + ["tail_gate"]
    assert [line[:5] for line in resistors] == [[f"XRF{index + 1}", nets[index], nets[index + 1], "vss", design["resistor"]]
                                                for index in range(count)]
    assert {tuple(line[5:]) for line in resistors} == {(f"w={design['r_w_um']:g}u", f"l={design['r_l_um']:g}u", "b=0")}
    capacitors = [line for line in lines if line[0].startswith("XCF")]
    assert capacitors == [[f"XCF{index + 1}", "tail_gate", "vss", "cap_cmim", f"w={design['c_w_um']:g}u",
                           f"l={design['c_l_um']:g}u"] for index in range(design["c_count"])]

    # the project's noise reader takes every line
    cell = netlist.read_cell(out)
    assert sum(element.model == design["resistor"] for element in cell.elements) == count
    assert not re.search(r"\bn\d+\b", out.read_text())


@pytest.mark.slow
def test_design_point_tank_wires_are_written_the_same_twice(tmp_path):
    layout = tmp_path / "vco_core.gds"
    assert vco_core.main(["--design", str(DESIGN), "--out", str(layout)]) == 0
    texts = []
    for run_number in range(2):
        out = tmp_path / f"vco_core_{run_number}.spice"
        assert pex.main(["--gds", str(layout), "--design", str(DESIGN), "--out", str(out),
                         "--work", str(tmp_path / f"work{run_number}")]) == 0
        texts.append(out.read_text().splitlines()[1:])
    assert texts[0] == texts[1]

    loaded = gds.read(layout)
    top = gds.top_cell(loaded, "vco_core")
    terminals, _ = gds.drop_spiral(loaded, top)
    gds.flatten(loaded, top)
    sheets, cuts = pex.resistances()
    figures = [gds.tank_wire(loaded, top, terminal, sheets, cuts).lumped() for terminal in terminals]
    wires = [line.split() for line in texts[0] if line.startswith("RT1")]
    assert [line[:3] for line in wires] == [["RT1a", "nt1a", "outp"], ["RT1b", "nt1b", "outn"]]
    assert [float(line[3]) for line in wires] == pytest.approx(figures, rel=1e-5)


# inputs that must fail

def test_missing_gds_fails_with_a_message(tmp_path, capsys):
    (tmp_path / "x.spice").write_text("* netlist of an earlier run\n")
    code = pex.main(["--gds", str(tmp_path / "none.gds"), "--design", str(DESIGN), "--out", str(tmp_path / "x.spice"),
                     "--work", str(tmp_path / "work")])
    assert code == 1
    assert "no layout at" in capsys.readouterr().err
    assert not (tmp_path / "x.spice").exists()


def test_missing_design_fails(tmp_path):
    with pytest.raises(design_file.DesignError, match="not found"):
        pex.read_inductor(tmp_path / "none.toml")


def test_design_without_an_inductor_entry_fails(tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(DESIGN.read_text().replace("s_um = 2.1\n", ""))
    with pytest.raises(design_file.DesignError, match=re.escape("[inductor] lacks s_um")):
        pex.read_inductor(design)


def test_off_grid_design_fails_before_any_run(tmp_path, capsys):
    design = tmp_path / "design.toml"
    text, count = re.subn(r"(?m)^d_um = (\S+)$", lambda found: f"d_um = {float(found[1]) + 0.002}", DESIGN.read_text())
    assert count == 1
    design.write_text(text)
    out = tmp_path / "x.spice"
    code = pex.main(["--gds", str(tmp_path / "none.gds"), "--design", str(design), "--out", str(out),
                     "--work", str(tmp_path / "work")])
    assert code == 1
    assert "pex: design file" in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "work").exists()


def test_geometry_that_differs_from_the_design_fails(tmp_path, capsys):
    layout = tank_gds(tmp_path / "vco_core.gds", {"w_um": 8.0, "s_um": 2.1, "d_um": 200.0, "nr_r": 3.0})
    design = design_with(tmp_path, {"w_um": 8.0, "s_um": 2.1, "d_um": 150.0, "nr_r": 3})
    assert pex.main(["--gds", str(layout), "--design", str(design), "--out", str(tmp_path / "x.spice"),
                     "--work", str(tmp_path / "work")]) == 1
    assert "diameter = 200.0, the design d_um = 150.0" in capsys.readouterr().err


def test_missing_port_label_fails(tmp_path, capsys):
    layout = tank_gds(tmp_path / "vco_core.gds", {"w_um": 8.0, "s_um": 2.1, "d_um": 200.0, "nr_r": 3.0}, skip_label="vtune")
    design = design_with(tmp_path, {"w_um": 8.0, "s_um": 2.1, "d_um": 200.0, "nr_r": 3})
    assert pex.main(["--gds", str(layout), "--design", str(design), "--out", str(tmp_path / "x.spice"),
                     "--work", str(tmp_path / "work")]) == 1
    assert "no label for port vtune" in capsys.readouterr().err


def test_tank_wire_that_reaches_no_track_fails(tmp_path, capsys):
    layout = tank_gds(tmp_path / "vco_core.gds", {"w_um": 8.0, "s_um": 2.1, "d_um": 200.0, "nr_r": 3.0}, track=False)
    design = design_with(tmp_path, {"w_um": 8.0, "s_um": 2.1, "d_um": 200.0, "nr_r": 3})
    out = tmp_path / "x.spice"
    out.write_text("* netlist of an earlier run\n")
    assert pex.main(["--gds", str(layout), "--design", str(design), "--out", str(out), "--work", str(tmp_path / "work")]) == 1
    assert ("the tank wire of spiral terminal l0a ends on TopMetal1: no TopVia1 joins it to Metal5, so it reaches no "
            "Metal4 track") in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "work").exists()


def test_layout_without_inductor_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("vco_core")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    loaded = gds.read(path)
    with pytest.raises(gds.LayoutError, match="no inductor2 instance"):
        gds.drop_spiral(loaded, gds.top_cell(loaded, "vco_core"))


@pytest.mark.slow
def test_garbled_gds_is_a_magic_failure(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is no stream file")
    with pytest.raises(MagicError, match="Magic"):
        run(path, "vco_core", tmp_path / "work")


@pytest.mark.slow
def test_absent_cell_is_a_magic_failure(tmp_path):
    layout = db.Layout()
    layout.create_cell("other")
    path = tmp_path / "other.gds"
    layout.write(str(path))
    with pytest.raises(MagicError, match="cell vco_core is not in the GDS"):
        run(path, "vco_core", tmp_path / "work")


def test_magic_not_on_path_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(MagicError, match="magic is not on PATH"):
        run(tmp_path / "any.gds", "vco_core", tmp_path / "work")


def test_unread_magic_line_fails():
    with pytest.raises(MagicError, match="unread line"):
        parse(".subckt vco_core\nR0 a b 10\n.ends\n", "vco_core")
    with pytest.raises(MagicError, match="unread capacitance"):
        parse(".subckt vco_core\nC0 a b tenf\n.ends\n", "vco_core")
    with pytest.raises(MagicError, match="no subcircuit"):
        parse("* empty\n", "vco_core")


def test_kit_that_is_not_there_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitError, match="no ihp-sg13g2 kit"):
        magicrc()


@pytest.mark.slow
def test_spiral_report_prints_magic_and_the_branch(tmp_path, capsys):
    design = design_with(tmp_path, {"w_um": 8.0, "s_um": 2.1, "d_um": 200.0, "nr_r": 3})
    assert pex.main(["--spiral", "--design", str(design), "--work", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "Magic " in printed and "2 Cox " in printed and "ohm per end" in printed


def test_fault_script_needs_a_layout(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "tank_short.py")], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no layout at build/gds/vco_core.gds" in result.stderr
