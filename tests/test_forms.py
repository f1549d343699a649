import pytest

from kahtune.pex.forms import FormError, bands, main, ng_line, table, variant

TANK = "XM2 outn vtune outn vdd sg13_lv_pmos w=5u l=0.3u ng=1 m=48 as=1.5p ad=1p ps=16u pd=5.6u rfmode=1 pre_layout=0"
TAIL = "XM1 vss tail_gate tail vss sg13_lv_nmos w=192u l=0.5u ng=8 ad=50.88p pd=292.24u as=36.48p ps=195.04u pre_layout=0"
NETLIST = f".subckt vco_core outp outn vtune ibias vdd vss\n{TAIL}\n{TANK}\n.ends vco_core\n"


def test_ng_form_writes_the_whole_device_once():
    assert ng_line(TANK) == ("XM2 outn vtune outn vdd sg13_lv_pmos w=240u l=0.3u ng=48 as=72p ad=48p ps=768u pd=268.8u "
                             "rfmode=1 pre_layout=0")


def test_forms_touch_the_tank_devices_only():
    ng = variant(NETLIST, "ng").splitlines()
    late = variant(NETLIST, "pre_layout_1").splitlines()
    assert ng[1] == late[1] == TAIL
    assert "m=" not in ng[2] and "ng=48" in ng[2]
    assert late[2] == TANK.replace("pre_layout=0", "pre_layout=1")
    assert variant(NETLIST, "signed") == NETLIST


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(" rfmode=1", ""), "no device on the RF card"),
    (NETLIST.replace("as=1.5p", "as=1.5.0p"), "cannot read as=1.5.0p"),
    (NETLIST.replace("ps=16u", "ps=16p"), "is not in u"),
    (NETLIST.replace("ng=1 m=48", "ng=2 m=24"), "is not one finger"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(FormError, match=message):
        variant(text, "ng")


def test_unknown_form_and_missing_pre_layout_fail():
    with pytest.raises(FormError, match="unknown form"):
        variant(NETLIST, "pre_layout_2")
    with pytest.raises(FormError, match="does not carry pre_layout=0"):
        variant(NETLIST.replace(" pre_layout=0", "", 2), "pre_layout_1")


def run_text(low, high, corners=("tt_27", "ss_0", "ff_0")):
    return "".join(f"tune {corner}: f_low_ghz={low}, f_high_ghz={high}, kvco_ratio=1.5\n" for corner in corners)


def test_bands_in_form_and_corner_order():
    found = bands({"signed": run_text(2.3, 2.8), "ng": run_text(2.4, 2.9), "pre_layout_1": run_text(2.1, 2.5)})
    assert found["ng", "ss_0"] == (2.4, 2.9)
    lines = table(found).splitlines()
    assert [line.split()[0] for line in lines[1:]] == ["tt_27", "ss_0", "ff_0"]
    assert "2.3000 to 2.8000 GHz" in lines[1] and lines[1].index("2.3000") < lines[1].index("2.4000")


def test_missing_corner_fails():
    with pytest.raises(FormError, match="no band at ff_0"):
        bands({"signed": run_text(2.3, 2.8, ("tt_27", "ss_0")), "ng": run_text(2.4, 2.9),
               "pre_layout_1": run_text(2.1, 2.5)})


def test_missing_netlist_fails(tmp_path, capsys):
    assert main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "kahtune.pex.forms" in capsys.readouterr().err
