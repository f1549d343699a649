import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from kahtune.model import fit, fixture
from kahtune.netlist import diffusion, rf_fingers

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PARAMETERS = Path("libs.tech/ngspice/models/sg13g2_moslv_parm.lib")

# measured over hand figure, set before the first run
LOW, HIGH = 0.6, 1.6
# the m= form against the same fingers as separate instances
SAME = 0.01

# pmos RF card of the SG13G2 lv MOS parameter file at tt, with the kit subcircuit's ngcon=2 and PSP's
# default xgw, which the card leaves unset
EPS_OX = 3.9 * 8.8541878128e-12
TOX = 1.9704e-9
TOX_OVERLAP = 1.9704e-9
LOV = 2.5254e-8
LOV_POST_LAYOUT = 8.85e-9
CFRW_BASE = 1e-16 + 1e-18
CFRW_PRE_LAYOUT = 1.2382e-16
JUNCTION = {"bottom": (0.00086306, 0.7686, 0.3618), "sti": (3.1915e-11, 1.7036, 0.2548),
            "gate": (2.7474e-11, 1.399, 0.6475)}
RSHG = 20.0
RGO = 22.0
NGCON = 2
XGW = 1e-7

# the same parameters as the card writes them, rfmode=1 and the tt factors of 1 left in
CARD_TEXT = {
    "epsroxo": "3.9",
    "toxo": "'1.9704e-09*sg13g2_lv_pmos_toxo'",
    "toxovo": "'1.9704e-09*sg13g2_lv_pmos_toxovo'",
    "lov": "'2.5254e-08-((1-pre_layout)*8.85e-09)'",
    "cfrw": "'(1e-16+rfmode*(1e-18+pre_layout*(ng>0?1.2382e-16:0)))/ng'",
    "cjorbot": "'0.00086306*sg13g2_lv_pmos_cjorbot'",
    "cjorsti": "'3.1915e-11*sg13g2_lv_pmos_cjorsti'",
    "cjorgat": "'2.7474e-11*sg13g2_lv_pmos_cjorgat'",
    "vbirbot": "0.7686", "pbot": "0.3618",
    "vbirsti": "1.7036", "psti": "0.2548",
    "vbirgat": "1.399", "pgat": "0.6475",
    "rshg": "'rfmode*20.0'",
    "rgo": "'rfmode*22.0'",
}


class CaseError(ValueError):
    pass


def load_case(path):
    try:
        with open(path, "rb") as handle:
            case = tomllib.load(handle)
    except FileNotFoundError:
        raise CaseError(f"{path}: no such case") from None
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: not TOML ({error})") from None
    try:
        varactor, point = case["varactor"], case["point"]
        numbers = [varactor["w_um"], varactor["l_um"], point["bulk"], point["vtune"], point["node"],
                   point["carrier_hz"], point["cv_hz"], point["vtune_step"], *point["cv_nodes"]]
        fingers, corner = varactor["fingers"], point["corner"]
    except (KeyError, TypeError) as missing:
        raise CaseError(f"{path}: no {missing}") from None
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in numbers):
        raise CaseError(f"{path}: a size or voltage is not a number")
    if not isinstance(corner, str):
        raise CaseError(f"{path}: corner {corner!r} is not a name")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise CaseError(f"{path}: fingers {fingers!r} is not an even count")
    return case


CASE = load_case(CASES / "varactor_checks.toml")
SIZE, POINT = CASE["varactor"], CASE["point"]
W, L, N = SIZE["w_um"], SIZE["l_um"], SIZE["fingers"]
FINGER = W / N
VTUNES = [round(k * POINT["vtune_step"], 6) for k in range(round(1.2 / POINT["vtune_step"]) + 1)]


def drawn_areas():
    """as, ad, ps and pd of the drawn varactor, two halves of half the fingers, in um2 and um."""
    return [2 * value for value in diffusion(FINGER, N // 2)]


def finger_form(pre_layout):
    return [f"XV node vtune node bulk sg13_lv_pmos {fit.finger_form(W, L, N)} pre_layout={pre_layout}"]


def ng_form(pre_layout):
    source, drain, source_perimeter, drain_perimeter = drawn_areas()
    return [f"XV node vtune node bulk sg13_lv_pmos w={W:g}u l={L:g}u ng={N} as={source:.6g}p ad={drain:.6g}p "
            f"ps={source_perimeter:.6g}u pd={drain_perimeter:.6g}u rfmode=1 pre_layout={pre_layout}"]


def instance_form(pre_layout):
    one = rf_fingers(FINGER, L, 1, [value / N for value in drawn_areas()])
    return [f"XV{index} node vtune node bulk sg13_lv_pmos {one} pre_layout={pre_layout}" for index in range(N)]


def report(label, measured, reference, unit, against="hand"):
    """One line of figures for pytest -s, as doc/varactor.rst quotes them."""
    print(f"\n{label}: {measured:.4g} {unit}, {against} {reference:.4g} {unit}, ratio {measured / reference:.3f}")
    return measured / reference


def extremes(values):
    """(largest, least) of a C-V sweep."""
    if not values:
        raise ValueError("an empty sweep has no extremes")
    return max(values), min(values)


# hand figures

def hand_resistance(pmos, vtune, node):
    """Channel and gate poly in series, each finger contacted at both ends and the body at the source, in ohms."""
    overdrive = (node - vtune) - pmos.vth
    channel = L * 1e-6 / (12 * W * 1e-6 * pmos.kp * overdrive)
    poly = RSHG * (FINGER * 1e-6 / (3 * NGCON) + XGW) / (NGCON * L * 1e-6) / N
    return {"channel": channel, "poly": poly, "total": channel + poly}


def hand_capacitance(pre_layout, reverse):
    """Oxide over the channel, overlap, outer fringe and junction of the finger form, in F."""
    width, length = W * 1e-6, L * 1e-6
    overlap_length = LOV - (1 - pre_layout) * LOV_POST_LAYOUT
    source, drain, source_perimeter, drain_perimeter = drawn_areas()
    sizes = {"bottom": (source + drain) * 1e-12, "sti": (source_perimeter + drain_perimeter - 2 * W) * 1e-6,
             "gate": 2 * width}
    junction = sum(zero * (1 + reverse / built_in) ** -grading * sizes[part]
                   for part, (zero, built_in, grading) in JUNCTION.items())
    parts = {
        "oxide": EPS_OX / TOX * width * (length - 2 * overlap_length),
        "overlap": 2 * EPS_OX / TOX_OVERLAP * width * overlap_length,
        "fringe": 2 * (CFRW_BASE + pre_layout * CFRW_PRE_LAYOUT) * W,
        "junction": junction,
    }
    depleted = parts["overlap"] + parts["fringe"] + parts["junction"]
    return {**parts, "cmax": parts["oxide"] + depleted, "cmin": depleted}


# ngspice

@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    root, library, spiceinit = fit.kit_paths()
    folder = tmp_path_factory.mktemp("varactor_checks")
    shutil.copy(spiceinit, folder / ".spiceinit")
    corner = next(corner for corner in fit.read_corners(ROOT / "signoff" / "vco.limits.toml")
                  if corner["name"] == POINT["corner"])
    environment = {**os.environ, "PDK_ROOT": root, "PDK": fit.KIT, "OMP_NUM_THREADS": "1"}
    return folder, library, corner, environment


def deck(title, lines, node, library, corner, control):
    return fit.header(title, corner, library) + "\n".join([
        "", "Vtune vtune 0 dc 0", f"Vbulk bulk 0 dc {POINT['bulk']:g}", f"Vnode node 0 dc {node:g} ac 1", *lines,
        "", ".control", "set num_threads=1", "set numdgt=12", *control, ".endc", ".end", ""])


def at_point(kit, name, lines):
    """(R at the carrier, C at the C-V frequency) with vtune and the node at the case's point."""
    folder, library, corner, environment = kit
    control = [f"alter vtune dc = {POINT['vtune']:g}",
               f"ac lin 1 {POINT['carrier_hz']:g} {POINT['carrier_hz']:g}",
               "let r_series = real(1/(-i(vnode)))", "print r_series",
               f"ac lin 1 {POINT['cv_hz']:g} {POINT['cv_hz']:g}",
               f"let c_point = -imag(i(vnode))/(2*pi*{POINT['cv_hz']:g})", "print c_point"]
    values = fit.run_deck(folder, name, deck(name, lines, POINT["node"], library, corner, control), environment)
    return fit.printed(values, ("r_series", "c_point"), folder / f"{name}.cir")


def cv_sweep(kit, name, lines, node):
    """C over the vtune sweep at the C-V frequency with the node at the given voltage."""
    folder, library, corner, environment = kit
    two_pi_f = f"(2*pi*{POINT['cv_hz']:g})"
    control = ["setplot const", f"let cap = vector({len(VTUNES)})", "let point = 0",
               f"foreach vt {' '.join(f'{value:g}' for value in VTUNES)}",
               "  alter vtune dc = $vt",
               f"  ac lin 1 {POINT['cv_hz']:g} {POINT['cv_hz']:g}",
               f"  let const.cap[const.point] = -imag(i(vnode))/{two_pi_f}",
               "  destroy $curplot", "  setplot const", "  let point = point + 1", "end",
               "setplot new", f"let index = vector({len(VTUNES)})", "let sweep = const.cap",
               f"wrdata {name}.txt sweep"]
    fit.run_deck(folder, name, deck(name, lines, node, library, corner, control), environment)
    _, values = fit.read_columns(folder / f"{name}.txt", len(VTUNES))
    return values


def tt_27_pmos():
    return fixture.load(ROOT / "models" / "sg13g2_lv_fit.toml")[POINT["corner"]].pmos


# case and helpers

def test_case_is_the_first_points_varactor():
    assert (W, L, N) == (164.0, 0.5, 32)
    assert VTUNES[0] == 0.0 and VTUNES[-1] == 1.2 and len(VTUNES) == 25


@pytest.mark.parametrize("name,message", [("varactor_garbled.toml", "not a number"),
                                          ("varactor_absent.toml", "no such case")])
def test_missing_or_garbled_case_fails(name, message):
    with pytest.raises(CaseError, match=message):
        load_case(CASES / name)


@pytest.mark.parametrize("fingers,fails", [(2, False), (1, True), (31, True), (True, True)])
def test_case_needs_an_even_finger_count(tmp_path, fingers, fails):
    text = (CASES / "varactor_checks.toml").read_text().replace("fingers = 32", f"fingers = {str(fingers).lower()}")
    path = tmp_path / "varactor_checks.toml"
    path.write_text(text)
    if fails:
        with pytest.raises(CaseError, match="not an even count"):
            load_case(path)
    else:
        assert load_case(path)["varactor"]["fingers"] == fingers


@pytest.mark.parametrize("values,expected", [([1.4, 0.3, 0.9], (1.4, 0.3)), ([0.3, 0.9, 1.4], (1.4, 0.3)),
                                             ([1.4, 0.9, 0.3], (1.4, 0.3))])
def test_extremes_in_any_order(values, expected):
    assert extremes(values) == expected


def test_empty_sweep_has_no_extremes():
    with pytest.raises(ValueError, match="empty"):
        extremes([])


def test_forms_hold_the_same_diffusion():
    finger = finger_form(0)[0]
    assert "ng=1 m=32 as=1.06984p ad=0.97375p ps=6.18313u pd=5.505u rfmode=1 pre_layout=0" in finger
    assert "w=164u l=0.5u ng=32 as=34.235p ad=31.16p ps=197.86u pd=176.16u rfmode=1 pre_layout=0" in ng_form(0)[0]
    fingers = instance_form(0)
    assert len(fingers) == 32 and len(set(line.split(" ", 1)[1] for line in fingers)) == 1
    assert "w=5.125u l=0.5u ng=1 m=1 as=1.06984p ad=0.97375p ps=6.18313u pd=5.505u rfmode=1" in fingers[0]


def test_card_constants_are_the_kits():
    root, library, _ = fit.kit_paths()
    corners = library.read_text().split(".LIB mos_tt\n", 1)[1].split(".ENDL", 1)[0]
    for name in ("toxo", "toxovo", "cjorbot", "cjorsti", "cjorgat"):
        assert re.search(rf"sg13g2_lv_pmos_{name}\s*=\s*1\.0000\n", corners), name

    text = (Path(root) / fit.KIT / PARAMETERS).read_text()
    block = text.split(".model sg13g2_lv_pmos_psp_rf ", 1)[1].split(".model ", 1)[0]
    found = {}
    for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", block):
        found.setdefault(name.lower(), re.sub(r"\s+", "", value))
    assert {name: found.get(name) for name in CARD_TEXT} == CARD_TEXT
    assert "xgw" not in found and "ngcon" not in found


def test_hand_figures_from_the_card_constants():
    pmos = tt_27_pmos()
    # 1 / (69.032 uA/V2 x 0.82613 V) = 17.535 kohm/sq, over 0.5 / (12 x 164) squares
    resistance = hand_resistance(pmos, 0.0, 1.2)
    assert (pmos.kp, pmos.vth) == (6.9032e-05, 0.37387)
    assert resistance["channel"] == pytest.approx(4.455, rel=1e-3)
    # 20 ohm/sq x (5.125 / 6 + 0.1) um / (2 x 0.5 um) per finger, 32 fingers
    assert resistance["poly"] == pytest.approx(20 * (5.125 / 6 + 0.1) / 1.0 / 32, rel=1e-9)

    schematic = hand_capacitance(1, 0.0)
    # 17.525 fF/um2 x 164 um x 0.5 um, split between the channel and the overlaps
    assert schematic["oxide"] + schematic["overlap"] == pytest.approx(1.4371e-12, rel=1e-3, abs=0)
    assert schematic["fringe"] == pytest.approx(2 * 2.2482e-16 * 164, rel=1e-4, abs=0)
    assert schematic["junction"] == pytest.approx(66.9e-15, rel=2e-3, abs=0)
    assert hand_capacitance(0, 0.0)["fringe"] == pytest.approx(2 * 1.01e-16 * 164, rel=1e-4, abs=0)
    assert hand_capacitance(0, 0.6)["junction"] < schematic["junction"]


# 1. series resistance in strong inversion

@pytest.mark.slow
@pytest.mark.parametrize("pre_layout", [0, 1])
def test_finger_form_resistance_against_the_hand_figure(kit, pre_layout):
    measured, _ = at_point(kit, f"finger_{pre_layout}", finger_form(pre_layout))
    hand = hand_resistance(tt_27_pmos(), POINT["vtune"], POINT["node"])["total"]
    ratio = report(f"finger form R, pre_layout={pre_layout}", measured, hand, "ohm")
    assert LOW <= ratio <= HIGH, f"{measured:.4g} ohm is {ratio:.3f} of the hand figure"


# 2. Cmax and Cmin over the vtune sweep

@pytest.mark.slow
@pytest.mark.parametrize("pre_layout", [0, 1])
@pytest.mark.parametrize("node", POINT["cv_nodes"])
def test_finger_form_capacitance_against_the_hand_figure(kit, pre_layout, node):
    largest, least = extremes(cv_sweep(kit, f"cv_{pre_layout}_{node:g}", finger_form(pre_layout), node))
    hand = hand_capacitance(pre_layout, POINT["bulk"] - node)
    where = f"pre_layout={pre_layout}, node {node:g} V"
    high = report(f"finger form Cmax, {where}", largest * 1e15, hand["cmax"] * 1e15, "fF")
    low = report(f"finger form Cmin, {where}", least * 1e15, hand["cmin"] * 1e15, "fF")
    assert LOW <= high <= HIGH, f"Cmax {largest:.4g} F against {hand['cmax']:.4g} F"
    assert LOW <= low <= HIGH, f"Cmin {least:.4g} F against {hand['cmin']:.4g} F"


# 3. the ng form beside the finger form

@pytest.mark.slow
@pytest.mark.parametrize("pre_layout", [0, 1])
def test_ng_form_resistance_misses_the_hand_figure_by_the_gate_offset(kit, pre_layout):
    ng, ng_capacitance = at_point(kit, f"ng_{pre_layout}", ng_form(pre_layout))
    finger, finger_capacitance = at_point(kit, f"finger_{pre_layout}", finger_form(pre_layout))
    hand = hand_resistance(tt_27_pmos(), POINT["vtune"], POINT["node"])["total"]
    report(f"ng form C at the point, pre_layout={pre_layout}", ng_capacitance * 1e15, finger_capacitance * 1e15,
           "fF", "finger form")
    assert report(f"ng form R, pre_layout={pre_layout}", ng, hand, "ohm") > HIGH

    # rgo sits once in series with the ng form and is shared among the fingers of the finger form
    assert ng - finger == pytest.approx(RGO * (1 - 1 / N), rel=0.15)


# 4. the kit's m against separate instances

@pytest.mark.slow
def test_m_form_matches_separate_instances(kit):
    repeated = at_point(kit, "repeated", finger_form(0))
    separate = at_point(kit, "separate", instance_form(0))
    report("m=32, R", repeated[0], separate[0], "ohm", "32 instances")
    report("m=32, C", repeated[1] * 1e15, separate[1] * 1e15, "fF", "32 instances")
    for by_m, by_instances in zip(repeated, separate):
        assert by_m == pytest.approx(by_instances, rel=SAME)
