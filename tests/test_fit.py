import math
import os
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from kahtune.model import fit, fixture
from kahtune.model.fit import FitError
from kahtune.model.fixture import CARDS, FixtureError

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "models" / "sg13g2_lv_fit.toml"
LIMITS = ROOT / "signoff" / "vco.limits.toml"
TT_27 = {"name": "tt_27", "process": "tt", "temp": 27.0, "vdd": 1.2}

EPS0 = 8.8541878128e-12
# TGOXNW in the layer thickness table of the SG13G2 Process Specification
T_OX = 2.45e-9


def limits_corners():
    with open(LIMITS, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


@pytest.fixture(scope="module")
def corners():
    return fixture.load(FIXTURE)


# synthetic curves

def sweep(start, stop, step=1e-3):
    return [start + k * step for k in range(round((stop - start) / step) + 1)]


def square_law_current(vgs, kp, vth, ratio):
    return [0.5 * kp * ratio * max(v - vth, 0.0) ** 2 for v in vgs]


def test_square_law_recovers_kp_and_vth():
    kp, vth, width, length = 300e-6, 0.4, 10.0, 0.13
    vgs = sweep(0.0, 1.2)
    law = fit.square_law(vgs, square_law_current(vgs, kp, vth, width / length), width, length)
    assert law["kp"] == pytest.approx(kp, rel=1e-3)
    assert law["vth"] == pytest.approx(vth, rel=1e-3)
    assert law["kp_error"] < 1e-9
    # 50 uA = kp/2 (W/L) (vgs - vth)^2
    assert law["vgs"] == pytest.approx(vth + math.sqrt(2 * 50e-6 / (kp * width / length)), abs=1e-5)


@pytest.mark.parametrize("end", [0, -1])
def test_gm_off_square_law_at_either_end_shows_in_kp_error(end):
    kp, ratio = 300e-6, 10.0 / 0.13
    current = [k * 1e-6 for k in range(10, 201)]
    gm = [math.sqrt(2 * kp * ratio * value) for value in current]
    gm[end] *= 1.1
    fitted, error = fit.square_law_fit(current, gm, ratio)
    assert fitted == pytest.approx(kp, rel=0.01)
    # the square-law gm at that end is 1/1.1 of the curve, about 9% low
    assert 0.08 < error < 0.1


@pytest.mark.parametrize("low,high,fails", [
    (0.49, 55.0, False),
    (0.51, 55.0, True),
    (0.4, 50.01, False),
    (0.4, 49.99, True),
])
def test_sweep_must_span_the_fit_range(low, high, fails):
    # a straight line through the given densities (uA/um) at the first and last inner points
    vgs = sweep(0.0, 1.0)
    first, last = vgs[1], vgs[-2]
    current = [10e-6 * (low + (high - low) * (v - first) / (last - first)) for v in vgs]
    if fails:
        with pytest.raises(FitError, match="short of the fit range"):
            fit.square_law(vgs, current, 10.0, 0.13)
    else:
        fit.square_law(vgs, current, 10.0, 0.13)


def test_negative_gm_is_refused():
    with pytest.raises(FitError, match="gm is not positive"):
        fit.square_law_fit([10e-6, 20e-6], [1e-4, -1e-4], 10.0)


def linear_region_current(vds, k, overdrive, lam):
    saturated = k * overdrive**2 / 2
    return [k * (overdrive * v - v * v / 2) if v < overdrive else saturated * (1 + lam * (v - overdrive)) for v in vds]


def test_output_fit_from_linear_region():
    k, overdrive, lam, length = 2e-3, 0.3, 0.5, 0.13
    vds = sweep(-0.01, 0.7)
    result = fit.output_fit(vds, linear_region_current(vds, k, overdrive, lam), 10.0, length)
    assert result["g_d0"] == pytest.approx(k * overdrive, rel=1e-9)
    assert result["e_sat"] == pytest.approx(50e-6 / (length * 1e-6 * k * overdrive), rel=1e-9)
    assert result["lambda"] == pytest.approx(lam / (1 + lam * (0.6 - overdrive)), rel=1e-6)


@pytest.mark.parametrize("offset,fails", [(0.9e-6, False), (1.1e-6, True), (-1.1e-6, True)])
def test_output_fit_needs_a_point_at_zero(offset, fails):
    vds = [value + offset for value in sweep(-0.01, 0.7)]
    current = linear_region_current(vds, 2e-3, 0.3, 0.5)
    if fails:
        with pytest.raises(FitError, match="no point at 0 V"):
            fit.output_fit(vds, current, 10.0, 0.13)
    else:
        fit.output_fit(vds, current, 10.0, 0.13)


@pytest.mark.parametrize("difference,fails", [(0.99e-4, False), (1.01e-4, True), (-1.01e-4, True)])
def test_bias_must_match_the_sweep(difference, fails):
    if fails:
        with pytest.raises(FitError, match="ngspice biased at"):
            fit.check_bias(0.467 + difference, 0.467)
    else:
        fit.check_bias(0.467 + difference, 0.467)


@pytest.mark.parametrize("slip,fails", [(0.9, False), (1.1, True), (-1.1, True)])
def test_noise_points_must_sit_on_the_asked_frequencies(slip, fails):
    freqs = (fit.F_FLICKER, fit.F_WHITE + slip, fit.F_CHECK)
    if fails:
        with pytest.raises(FitError, match="where 2e\\+09 Hz was asked"):
            fit.check_frequencies(freqs, "deck")
    else:
        fit.check_frequencies(freqs, "deck")


# noise

def test_gamma_from_white_density():
    g_d0, temp = 1e-3, 27.0
    white = 4 * fit.BOLTZMANN * 300.15 * g_d0 * 2 / 3
    result = fit.noise_fit(5 * white, white, white, g_d0, temp)
    assert result["gamma"] == pytest.approx(2 / 3, rel=1e-12)
    assert result["flicker_1mhz"] == pytest.approx(5.0, rel=1e-12)


@pytest.mark.parametrize("ratio,fails", [(1.0199, False), (1.0201, True), (0.9801, False), (0.9799, True)])
def test_noise_must_have_flattened(ratio, fails):
    white = 1e-23
    if fails:
        with pytest.raises(FitError, match="has not flattened"):
            fit.noise_fit(5e-23, white, white * ratio, 1e-3, 27.0)
    else:
        fit.noise_fit(5e-23, white, white * ratio, 1e-3, 27.0)


def test_sheet_channel_inverts_eq_1():
    # R_sv = 1 ohm with 10 um by 0.5 um in 2 fingers of 5 um and no poly: 12 * 2 * 1 * 5 / 0.5 = 240 ohm/sq
    assert fit.sheet_channel(1.0, 10.0, 0.5, 2, 0.0) == pytest.approx(240.0, rel=1e-12)
    # 20 ohm/sq of poly adds 20 * 5 / 0.5 / 24 = 8.333 ohm, so 10 ohm leaves 1.667 ohm of channel
    assert fit.sheet_channel(10.0, 10.0, 0.5, 2, 20.0) == pytest.approx(400.0, rel=1e-12)


@pytest.mark.parametrize("series,fails", [(25 / 3 * 1.001, False), (25 / 3 * 0.999, True)])
def test_series_resistance_below_the_poly_part_is_refused(series, fails):
    sheet = fit.sheet_channel(series, 10.0, 0.5, 2, 20.0)
    if fails:
        with pytest.raises(FitError, match="sheet_channel = .* is not physical"):
            fit.require_physical("tt_27 varactor", {"sheet_channel": sheet})
    else:
        fit.require_physical("tt_27 varactor", {"sheet_channel": sheet})


def test_length_parts_recover_a_linear_cv():
    # 15 fF/um2 and 1 fF/um at one point, -0.01 fF/um2 and 1.2 fF/um at the other
    area, width = [[15e-3, -1e-5]], [[1e-9, 1.2e-9]]
    at = [[[length * 1e-6 * a + w for a, w in zip(area[0], width[0])]] for length in (0.3, 1.0)]
    fitted_area, fitted_width = fit.length_parts(*at, 0.3, 1.0)
    assert fitted_area[0] == pytest.approx(area[0], rel=1e-9, abs=0)
    assert fitted_width[0] == pytest.approx(width[0], rel=1e-9, abs=0)


def test_length_parts_give_back_both_lengths():
    short, long = [[4.55e-9, 0.94e-9]], [[15.3e-9, 0.937e-9]]
    area, width = fit.length_parts(short, long, 0.3, 1.0)
    for length, expected in ((0.3, short), (1.0, long)):
        rebuilt = [length * 1e-6 * a + w for a, w in zip(area[0], width[0])]
        assert rebuilt == pytest.approx(expected[0], rel=1e-12, abs=0)


@pytest.mark.parametrize("name,value,fails", [
    ("kp", 0.0, True),
    ("kp", 1e-30, False),
    ("gamma", -0.5, True),
    ("c_ox", math.nan, True),
    ("e_sat", math.inf, True),
    ("kp_error", 0.0, False),
    ("kp_error", -1e-12, True),
])
def test_non_physical_values_are_refused(name, value, fails):
    if fails:
        with pytest.raises(FitError, match=f"{name} = .* is not physical"):
            fit.require_physical("tt_27 nmos", {name: value})
    else:
        fit.require_physical("tt_27 nmos", {name: value})


# ngspice output

def test_printed_values_are_read():
    text = "vref = 4.669874000000e-01\ncap_gg = 1.259791670650e-14\nDoing analysis at TEMP = 27.000000\n"
    values = fit.parse_printed(text)
    assert fit.printed(values, ("vref", "cap_gg"), "deck") == [0.4669874, 1.25979167065e-14]


def test_missing_printed_value_fails():
    with pytest.raises(FitError, match="printed no noise_white"):
        fit.printed(fit.parse_printed("noise_check = 1e-23\n"), ("noise_check", "noise_white"), "deck")


@pytest.mark.parametrize("line", [
    "Error: no such vector nodes",
    " meas dc vref when id=5e-05 failed!",
    "Fatal error in the model",
])
def test_ngspice_errors_fail(line):
    with pytest.raises(FitError, match="ngspice reported"):
        fit.check_log(f"Circuit: nmos fit\n{line}\nNote: Simulation executed\n", "deck")


def test_clean_log_passes():
    fit.check_log("Circuit: nmos fit\nNo. of Data Rows : 1201\nNote: Simulation executed from .control section\n", "deck")


def test_data_file_rows(tmp_path):
    path = tmp_path / "nmos_transfer.txt"
    path.write_text(" 0.000000000000e+00  2.68e-10 \n 1.000000000000e-03  2.75e-10 \n")
    assert fit.read_columns(path, 2) == ([0.0, 1e-3], [2.68e-10, 2.75e-10])
    with pytest.raises(FitError, match="1 rows where 2 were swept"):
        path.write_text(" 0.0  2.68e-10 \n")
        fit.read_columns(path, 2)
    with pytest.raises(FitError, match="not two numbers"):
        path.write_text(" 0.0  2.68e-10 \n 1e-3 nan-ish\n")
        fit.read_columns(path, 2)
    with pytest.raises(FitError, match="wrote no data file"):
        fit.read_columns(tmp_path / "absent.txt", 2)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "NGSPICE", str(tmp_path / "nokit-ngspice"))
    with pytest.raises(FitError, match="cannot run"):
        fit.run_deck(tmp_path, "nmos", "nmos fit\n.end\n", {})


def test_kit_must_be_present(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FitError, match="PDK_ROOT is not set"):
        fit.kit_paths()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FitError, match="no cornerMOSlv.lib"):
        fit.kit_paths()


# generator

def test_limits_corners_in_order():
    assert [corner["name"] for corner in fit.read_corners(LIMITS)] == limits_corners()


@pytest.mark.parametrize("text,message", [
    ('[[corner]]\nname = "tt_27"\nprocess = "tt"\ntemp = 27\n', "has no 'vdd'"),
    ('[[corner]]\nname = "xx_27"\nprocess = "nokit"\nvdd = 1.2\ntemp = 27\n', "process 'nokit'"),
    ('kind = "analog"\n', "no \\[\\[corner\\]\\] tables"),
    ("[[corner\n", "not a readable TOML file"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    path = tmp_path / "vco.limits.toml"
    path.write_text(text)
    with pytest.raises(FitError, match=message):
        fit.read_corners(path)


def test_numbers_are_written_in_five_digits():
    assert [fit.number(value) for value in (27.0, 0.0, 1.2, 0.000122134567, 673950.4, -0.3)] == [
        "27.0", "0.0", "1.2", "0.00012213", "6.7395e+05", "-0.3"]


def fake_result(corner, folder):
    mos = {key: 1.0 for key in fixture.MOS_KEYS}
    mos["fingers"] = 2
    mos.update(densities=[1.0, 2.0], kp_table=[1e-4, 2e-4], vgs_table=[0.4, 0.5], cv_vgs=[0.0, 1.2], cv_vds=[0.0, 1.2])
    mos.update({name: [[1e-9, 1.5e-9], [2e-9, 2.5e-9]] for name in fixture.GRIDS})
    varactor = {"lengths_um": [0.3, 1.0], "w_um": 10.0, "fingers": 2, "vtune": [0.0, 1.2], "node": [0.0, 1.2],
                "sheet_l_um": 0.5, "sheet_channel": 1.0, "sheet_poly": 20.0,
                "c_area_extracted": [[1e-3, 1.5e-3], [2e-3, 2.5e-3]], "c_width_extracted": [[1e-9, 1e-9], [1e-9, 1e-9]],
                "c_area_schematic": [[3e-3, 3.5e-3], [4e-3, 4.5e-3]], "c_width_schematic": [[2e-9, 2e-9], [2e-9, 2e-9]]}
    return {**corner, "nmos": mos, "pmos": dict(mos), "nmos_mirror": dict(mos), "varactor": varactor}


def test_fixture_text_loads_back(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "fit_corner", fake_result)
    out = tmp_path / "fit.toml"
    assert fit.main(["--limits", str(LIMITS), "--out", str(out), "--runs", str(tmp_path / "runs"), "-j", "1"]) == 0
    loaded = fixture.load(out)
    assert list(loaded) == limits_corners()
    assert loaded["ss_0"].varactor.c_area_schematic[1, 0] == 4e-3
    assert loaded["ss_0"].varactor.c_width_schematic[1, 0] == 2e-9
    assert loaded["ss_0"].varactor.lengths_um == (0.3, 1.0)
    assert loaded["ss_0"].varactor.sheet_poly == 20.0
    assert loaded["ss_0"].nmos.lambda_ == 1.0
    assert str(tmp_path) not in out.read_text()


def test_failed_corner_writes_nothing(tmp_path, monkeypatch, capsys):
    def failing(corner, folder):
        if corner["name"] == "ss_85":
            raise FitError("ss_85 pmos: kp = -1 is not positive")
        return fake_result(corner, folder)

    monkeypatch.setattr(fit, "fit_corner", failing)
    out = tmp_path / "fit.toml"
    assert fit.main(["--limits", str(LIMITS), "--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    assert not out.exists()
    assert "ss_85 pmos: kp = -1 is not positive" in capsys.readouterr().err


def test_non_finite_value_writes_nothing(tmp_path, monkeypatch):
    def infinite(corner, folder):
        result = fake_result(corner, folder)
        result["varactor"]["c_area_schematic"][1][0] = math.inf
        return result

    monkeypatch.setattr(fit, "fit_corner", infinite)
    out = tmp_path / "fit.toml"
    assert fit.main(["--limits", str(LIMITS), "--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    assert not out.exists()


def test_missing_limits_file_fails(tmp_path):
    out = tmp_path / "fit.toml"
    assert fit.main(["--limits", str(tmp_path / "absent.toml"), "--out", str(out)]) == 1
    assert not out.exists()


# loader

def test_committed_fixture_has_seven_corners_in_limits_order(corners):
    assert list(corners) == limits_corners()
    assert len(corners) == 7
    assert all(isinstance(corner.nmos, fixture.Mos) for corner in corners.values())
    varactor = corners["tt_27"].varactor
    for name in fixture.VARACTOR_GRIDS:
        assert getattr(varactor, name).shape == (len(varactor.vtune), len(varactor.node)) == (13, 25)


def test_committed_fixture_is_written_as_the_generator_writes():
    text = FIXTURE.read_text()
    assert text.startswith(fit.HEADER)
    assert 'limits = "signoff/vco.limits.toml"' in text
    for token in re.findall(r"(?<![\w.])-?\d[\d.]*(?:e[-+]\d+)?", text.split("[[corner]]", 1)[1]):
        if "." in token or "e" in token:
            assert fit.number(float(token)) == token


def first_cv_point(card, area, width):
    """The first corner's varactor with c_area and c_width of one card set at vtune 0, node 0."""
    def edit(text):
        for key, value in ((f"c_area_{card}", area), (f"c_width_{card}", width)):
            text = re.sub(rf"^({key} = \[\n  \[)[^,]+,", rf"\g<1>{value!r},", text, count=1, flags=re.M)
        return text
    return edit


def broken_copy(tmp_path, edit):
    path = tmp_path / "sg13g2_lv_fit.toml"
    path.write_text(edit(FIXTURE.read_text()))
    return path


def drop_first(pattern):
    return lambda text: re.sub(pattern, "", text, count=1, flags=re.M)


def replace_first(key, value):
    return lambda text: re.sub(rf"^{key} = .*$", f"{key} = {value}", text, count=1, flags=re.M)


@pytest.mark.parametrize("edit,message", [
    (drop_first(r"^kp = .*\n"), r"corner tt_27\.nmos: missing key 'kp'"),
    (replace_first("gamma", "nan"), r"corner tt_27\.nmos\.gamma: nan is not a finite number"),
    (lambda text: text.replace("c_area_extracted = [\n  [", "c_area_extracted = [\n  [0.0], [", 1),
     r"corner tt_27\.varactor\.c_area_extracted: is not a 13 x 25"),
    (drop_first(r"^c_area_schematic = \[\n(  .*\n)*\]\n"), r"corner tt_27\.varactor: missing key 'c_area_schematic'"),
    (drop_first(r"^c_width_extracted = \[\n(  .*\n)*\]\n"), r"corner tt_27\.varactor: missing key 'c_width_extracted'"),
    (lambda text: text.replace("c_width_schematic = [\n  [", "c_width_schematic = [\n  [0.0, ", 1),
     r"corner tt_27\.varactor\.c_width_schematic: is not a 13 x 25"),
    (lambda text: re.sub(r"^lengths_um = .*$", "l_um = 0.5", text, count=1, flags=re.M),
     r"corner tt_27\.varactor: missing key 'lengths_um'"),
    (replace_first("lengths_um", "[0.3]"), r"corner tt_27\.varactor\.lengths_um: holds fewer than two points"),
    (replace_first("lengths_um", "[0.3, 0.5, 1.0]"), r"corner tt_27\.varactor\.lengths_um: holds 3 lengths, not 2"),
    (replace_first("lengths_um", "[1.0, 0.3]"), r"corner tt_27\.varactor\.lengths_um: does not rise"),
    (replace_first("lengths_um", "[0.0, 1.0]"), r"corner tt_27\.varactor\.lengths_um\[0\]: 0\.0 is not positive"),
    (replace_first("lengths_um", '["0.3", 1.0]'), r"corner tt_27\.varactor\.lengths_um\[0\]: '0\.3' is not a finite number"),
    (replace_first("sheet_l_um", "0.0"), r"corner tt_27\.varactor\.sheet_l_um: 0\.0 is not positive"),
    (lambda text: re.sub(r"^vth = ", "vt0 = 0.3\nvth = ", text, count=1, flags=re.M), r"corner tt_27\.nmos: unexpected key 'vt0'"),
    (lambda text: re.sub(r"^sheet_poly = ", "sheet_channel_rf = 1.0\nsheet_poly = ", text, count=1, flags=re.M),
     r"corner tt_27\.varactor: unexpected key 'sheet_channel_rf'"),
    (lambda text: text.replace("[corner.varactor]", "[corner.varactors]", 1), r"corner\[0\]: missing key 'varactor'"),
    (lambda text: text.split("[[corner]]")[0], r"top level: missing key 'corner'"),
    (lambda text: text.replace("[fit]", "[fit\n", 1), "not a readable TOML file"),
    (lambda text: re.sub(r"^kp_table = \[[^,]*, ", "kp_table = [", text, count=1, flags=re.M),
     r"corner tt_27\.nmos: densities, kp_table, vgs_table differ in length"),
    (lambda text: text.replace("densities = [0.5, 1.0,", "densities = [1.0, 0.5,", 1), r"corner tt_27\.nmos\.densities: does not rise"),
    (lambda text: text.replace("densities = [0.5, 1.0,", "densities = [0.5, 0.5,", 1), r"corner tt_27\.nmos\.densities: does not rise"),
    (lambda text: text.replace("cv_vds = [0.0, ", "cv_vds = [", 1), r"corner tt_27\.nmos\.c_drain_extracted: is not a 13 x 6"),
    (replace_first("cv_vds", "[0.0]"), r"corner tt_27\.nmos\.cv_vds: holds fewer than two points"),
    (lambda text: text.replace("vtune = [0.0, 0.1,", "vtune = [0.1, 0.1,", 1), r"corner tt_27\.varactor\.vtune: does not rise"),
    (lambda text: text.replace("vtune = [0.0, 0.1,", "vtune = [0.1, 0.0,", 1), r"corner tt_27\.varactor\.vtune: does not rise"),
    (replace_first("sheet_channel", "0.0"), r"corner tt_27\.varactor\.sheet_channel: 0\.0 is not positive"),
    (replace_first("sheet_poly", "-0.001"), r"corner tt_27\.varactor\.sheet_poly: -0\.001 is negative"),
    (replace_first("sheet_poly", '"20"'), r"corner tt_27\.varactor\.sheet_poly: '20' is not a finite number"),
    (replace_first("fingers", "0"), r"corner tt_27\.nmos\.fingers: 0 is not a whole number from 1"),
    # 1 fF/um2 and -0.3003 fF/um give -0.3 aF/um at 0.3 um, and -1 fF/um2 and 0.999 fF/um give -1 aF/um at 1 um
    (first_cv_point("extracted", 1e-3, -3.003e-10),
     r"corner tt_27\.varactor: C / W of extracted is not positive at 0\.3 um, vtune 0 V, node 0 V"),
    (first_cv_point("schematic", -1e-3, 0.999e-9),
     r"corner tt_27\.varactor: C / W of schematic is not positive at 1 um, vtune 0 V, node 0 V"),
])
def test_broken_fixture_fails(tmp_path, edit, message):
    path = broken_copy(tmp_path, edit)
    with pytest.raises(FixtureError, match=message) as raised:
        fixture.load(path)
    assert str(path) in str(raised.value)


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(FixtureError, match="no such file"):
        fixture.load(tmp_path / "sg13g2_lv_fit.toml")


@pytest.mark.parametrize("edit", [
    replace_first("sheet_channel", "1e-9"),
    replace_first("sheet_poly", "0.0"),
    replace_first("fingers", "1"),
    replace_first("sheet_l_um", "1e-9"),
    first_cv_point("extracted", 1e-3, -2.997e-10),
    first_cv_point("schematic", -1e-3, 1.001e-9),
])
def test_fixture_just_inside_the_limits_loads(tmp_path, edit):
    fixture.load(broken_copy(tmp_path, edit))


def test_two_column_grid_loads(tmp_path):
    def two_columns(text):
        head, rest = text.split("[corner.nmos]", 1)
        block, tail = rest.split("[corner.pmos]", 1)
        block = block.replace("cv_vds = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2]", "cv_vds = [0.0, 1.2]")
        block = re.sub(r"^  \[([^,]+), [^\]]*, ([^,\]]+)\],$", r"  [\1, \2],", block, flags=re.M)
        return head + "[corner.nmos]" + block + "[corner.pmos]" + tail

    loaded = fixture.load(broken_copy(tmp_path, two_columns))["tt_27"].nmos
    assert loaded.cv_vds == (0.0, 1.2)
    assert loaded.c_drain_schematic.shape == (13, 2)


@pytest.mark.parametrize("name", fixture.VARACTOR_GRIDS)
def test_varactor_grids_are_read_only(corners, name):
    with pytest.raises(ValueError):
        getattr(corners["tt_27"].varactor, name)[0, 0] = 0.0


# hand check

def test_c_ox_against_gate_oxide():
    # C_gg / (W L) at 1.2 V carries the overlap and fringe capacitance, which raises it, and poly
    # depletion and the inversion-layer centroid, which lower it. At tt_27 it reads 13.8 fF/um2,
    # 2% under 3.9 eps0 / t_ox = 14.1 fF/um2.
    expected = 3.9 * EPS0 / T_OX
    assert expected == pytest.approx(14.1e-3, rel=2e-3)
    assert fixture.load(FIXTURE)["tt_27"].nmos.c_ox == pytest.approx(expected, rel=0.30)


# sanity bands

BANDS = {
    "kp": (10e-6, 1e-3),
    "kp_error": (0.0, 1.0),
    "vgs": (0.2, 0.8),
    "lambda": (0.0, 3.0),
    "e_sat": (1e4, 1e7),
    "gamma": (0.5, 3.0),
    "flicker_1mhz": (1.0, 100.0),
    "c_ox": (8e-3, 18e-3),
}
VTH = {"nmos": (0.2, 0.6), "pmos": (0.2, 0.6), "nmos_mirror": (0.1, 0.6)}


@pytest.mark.parametrize("entry", ["nmos", "pmos", "nmos_mirror"])
def test_mos_values_in_band(corners, entry):
    for corner in corners.values():
        mos = getattr(corner, entry)
        assert (mos.l_um, mos.w_um, mos.fingers, mos.density_ua_um) == ({"nmos_mirror": 0.5}.get(entry, 0.13), 80.0, 16, 5.0)
        for name, (low, high) in {**BANDS, "vth": VTH[entry]}.items():
            value = getattr(mos, name.replace("lambda", "lambda_"))
            assert low < value < high, f"{corner.name} {entry} {name} = {value}"
        assert mos.vgs > mos.vth
        assert mos.densities == (0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0)
        assert all(BANDS["kp"][0] < value < BANDS["kp"][1] for value in mos.kp_table), corner.name
        assert all(low < high for low, high in zip(mos.vgs_table, mos.vgs_table[1:])), corner.name
        assert mos.vgs_table[3] == pytest.approx(mos.vgs, abs=2e-3)
        top = 6e-9 * mos.l_um / 0.13
        for name in fixture.GRIDS:
            grid = getattr(mos, name)
            assert grid.shape == (13, 7)
            assert np.all((grid > 0.3e-9) & (grid < top)), f"{corner.name} {entry} {name}"

        # pre_layout=1 adds overlap capacitance, and on the RF card fringe capacitance to every finger
        for side in ("drain", "gate"):
            ratio = getattr(mos, f"c_{side}_schematic") / getattr(mos, f"c_{side}_extracted")
            assert np.all((ratio > 1.0) & (ratio < 2.0)), f"{corner.name} {entry} {side}"


def test_varactor_values_in_band(corners):
    for corner in corners.values():
        varactor = corner.varactor
        assert varactor.lengths_um == fit.VARACTOR_LENGTHS_UM
        assert varactor.vtune == tuple(k / 10 for k in range(13))
        assert varactor.node == tuple(k / 20 for k in range(25))
        per_width = {(card, length): length * 1e-6 * getattr(varactor, f"c_area_{card}") + getattr(varactor, f"c_width_{card}")
                     for card in CARDS for length in varactor.lengths_um}
        for (card, length), grid in per_width.items():
            where = f"{corner.name} {card} at {length:g} um"
            assert np.all((grid > 0.5e-9) & (grid < 20e-9)), where
            # inversion under the gate at vtune 0, depletion at vtune 1.2, for node 0.65 V
            assert grid[0, 13] > 2.5 * grid[-1, 13], where
        for length in varactor.lengths_um:
            assert np.all(per_width["schematic", length] > per_width["extracted", length]), corner.name

        # the area part in strong inversion is near the gate oxide's, and in depletion the width part holds
        # the overlap, fringe and junction capacitance
        for card in CARDS:
            area, width = getattr(varactor, f"c_area_{card}"), getattr(varactor, f"c_width_{card}")
            assert 12e-3 < area[0, -1] < 18e-3, corner.name
            assert abs(area[-1, 0]) < 1e-3 * area[0, -1], corner.name
            assert 0.8e-9 < width[-1, 0] < 2e-9, corner.name

        # the RF card's channel and gate at node 0.7 V, about 1 / (mu Cox Vov) of a PMOS near threshold
        assert varactor.sheet_l_um == fit.SHEET_L_UM
        assert 1e4 < varactor.sheet_channel < 1e5, corner.name
        assert varactor.sheet_poly == fit.SHEET_POLY


# decks

def test_finger_form_is_the_netlists_form():
    # the varactor line of cells/vco_core.spice at 164 um in 32 fingers of 0.5 um
    assert fit.finger_form(164.0, 0.5, 32) == (
        "w=5.125u l=0.5u ng=1 m=32 as=1.06984p ad=0.97375p ps=6.18313u pd=5.505u rfmode=1")


def instance_lines(deck):
    return [line for line in deck.splitlines() if line.startswith("XM")]


@pytest.mark.parametrize("device", fit.DEVICES[:2], ids=lambda device: device.name)
def test_pair_grid_runs_both_pre_layout_values_finger_by_finger(device):
    lines = instance_lines(fit.cv_deck(device, TT_27, "kit.lib"))
    form = fit.finger_form(fit.WIDTH_UM, device.l_um, fit.FINGERS)
    assert lines == [f"XM0 d0 g0 0 0 {device.cell} {form} pre_layout=0", f"XM1 d1 g1 0 0 {device.cell} {form} pre_layout=1"]


def test_varactor_runs_both_lengths_and_pre_layout_values_finger_by_finger():
    deck = fit.varactor_deck(TT_27, "kit.lib")
    short, long = (fit.finger_form(fit.WIDTH_UM, length, fit.FINGERS) for length in (0.3, 1.0))
    assert fit.VARACTOR_LENGTHS_UM == (0.3, 1.0)
    assert instance_lines(deck) == [
        f"XM_extracted_0 node_extracted_0 vtune node_extracted_0 vdd sg13_lv_pmos {short} pre_layout=0",
        f"XM_schematic_0 node_schematic_0 vtune node_schematic_0 vdd sg13_lv_pmos {short} pre_layout=1",
        f"XM_extracted_1 node_extracted_1 vtune node_extracted_1 vdd sg13_lv_pmos {long} pre_layout=0",
        f"XM_schematic_1 node_schematic_1 vtune node_schematic_1 vdd sg13_lv_pmos {long} pre_layout=1"]
    # every finger is 5 um wide at both lengths
    assert "w=5u" in short and "w=5u" in long and "m=16" in short and "m=16" in long
    for name in ("varactor_grid_extracted_l0.3.txt", "varactor_grid_schematic_l1.txt"):
        assert f"wrdata {name} " in deck


def test_series_resistance_runs_the_extracted_form_at_the_middle_length():
    deck = fit.loss_deck(TT_27, "kit.lib")
    form = fit.finger_form(fit.WIDTH_UM, 0.5, fit.FINGERS)
    assert instance_lines(deck) == [f"XM node vtune node vdd sg13_lv_pmos {form} pre_layout=0"]
    assert "Vtune vtune 0 dc 0 ac 0" in deck and "Vnode node 0 dc 0.7 ac 1" in deck
    assert "ac lin 1 2.6e+09 2.6e+09" in deck and "let loss_r = real(1/(-i(vnode)))" in deck


def test_mirror_grid_and_every_dc_fit_stay_on_the_default_card():
    lines = instance_lines(fit.cv_deck(fit.DEVICES[2], TT_27, "kit.lib"))
    assert lines == [f"XM{value} d{value} g{value} 0 0 sg13_lv_nmos w=80u l=0.5u ng=16 pre_layout={value}"
                     for value in (0, 1)]
    for device in fit.DEVICES:
        (line,) = instance_lines(fit.mos_deck(device, TT_27, "kit.lib"))
        assert "rfmode" not in line and f"ng={fit.FINGERS}" in line


# real ngspice runs


def kit_folder(tmp_path):
    _, library, spiceinit = fit.kit_paths()
    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    return library, dict(os.environ, PDK=fit.KIT)


@pytest.mark.slow
def test_ngspice_error_fails(tmp_path):
    library, environment = kit_folder(tmp_path)
    deck = fit.mos_deck(fit.Device("nmos", "nokit_nmos", 0.13, 1), TT_27, library)
    with pytest.raises(FitError, match="unknown subckt"):
        fit.run_deck(tmp_path, "nmos", deck, environment)


@pytest.mark.slow
def test_reference_density_out_of_reach_fails(tmp_path):
    library, environment = kit_folder(tmp_path)
    deck = fit.mos_deck(fit.DEVICES[0], TT_27, library).replace(f"when id={fit.spice(fit.reference_current())}", "when id=0.05")
    with pytest.raises(FitError, match="meas dc vref .* failed"):
        fit.run_deck(tmp_path, "nmos", deck, environment)


# C / W is close to linear in L: the two parts at 0.5 um, between the fitted lengths, against a run at 0.5 um
@pytest.mark.slow
def test_middle_length_against_the_two_parts(tmp_path, monkeypatch):
    library, environment = kit_folder(tmp_path)
    monkeypatch.setattr(fit, "VARACTOR_LENGTHS_UM", (0.5,))
    fit.run_deck(tmp_path, "varactor", fit.varactor_deck(TT_27, library), environment)
    committed = fixture.load(FIXTURE)["tt_27"].varactor
    for card in CARDS:
        measured = np.array(fit.grid_rows(tmp_path / fit.grid_file(card, 0.5), fit.VTUNE, fit.NODE, 1 / (fit.WIDTH_UM * 1e-6),
                                          "tt_27 varactor", "C / W at {:g}, {:g} V"))
        parts = 0.5e-6 * getattr(committed, f"c_area_{card}") + getattr(committed, f"c_width_{card}")
        error = parts / measured - 1
        assert np.all(np.abs(error) < 0.02), f"{card}: {error.min():+.4f} to {error.max():+.4f}"


# rebuild

@pytest.mark.slow
def test_tt_27_rebuilds_exactly(tmp_path):
    corner = next(corner for corner in fit.read_corners(LIMITS) if corner["name"] == "tt_27")
    fresh = fit.corner_text(fit.fit_corner(corner, tmp_path / "tt_27"))
    blocks = ["[[corner]]" + block.rstrip("\n") + "\n" for block in FIXTURE.read_text().split("[[corner]]")[1:]]
    assert fresh == next(block for block in blocks if 'name = "tt_27"' in block)
