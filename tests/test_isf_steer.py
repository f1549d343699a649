import pytest

from kahtune.isf import BIAS, IsfError, Share, Term
from kahtune.isf import steer
from kahtune.isf.steer import Sensitivity, State


def state(frequency, amplitude, common, tail=0.3):
    return State(frequency, amplitude, common, tail)


# frequency of a made-up oscillator with known slopes: -220 MHz/V of common mode, -560 MHz/V of amplitude
SLOPE_COMMON, SLOPE_AMPLITUDE = -220e6, -560e6


def made_up(amplitude, common):
    return state(2.6e9 + SLOPE_COMMON * (common - 0.73) + SLOPE_AMPLITUDE * (amplitude - 0.98), amplitude, common)


def sensitivity(up=(0.956, 0.7543), down=(1.004, 0.7337), loaded=(0.871, 0.761)):
    return Sensitivity(made_up(0.98, 0.735), made_up(*up), made_up(*down), made_up(*loaded), 20e-6)


# slopes

def test_slopes_of_the_common_mode_runs():
    s = sensitivity()
    df = s.up.frequency - s.down.frequency
    assert s.per_volt == pytest.approx(df / 0.0206)
    assert s.impedance == pytest.approx(0.0206 / 40e-6)
    assert s.per_amp == pytest.approx(df / 40e-6)
    assert s.amplitude_per_volt == pytest.approx(-0.048 / 0.0206)


def test_split_recovers_both_slopes():
    common, amplitude = sensitivity().split()
    assert common == pytest.approx(SLOPE_COMMON, rel=1e-6)
    assert amplitude == pytest.approx(SLOPE_AMPLITUDE, rel=1e-6)


def test_swapped_runs_read_the_same():
    one = sensitivity()
    other = Sensitivity(one.base, one.down, one.up, one.loaded, one.step)
    assert other.per_volt == pytest.approx(one.per_volt)
    assert other.split() == pytest.approx(one.split())


def test_runs_that_move_alike_cannot_be_split():
    # the loaded run moves common mode and amplitude in the same ratio as the common-mode runs
    s = sensitivity(loaded=(0.98 - 0.048 / 2, 0.735 + 0.0206 / 2))
    with pytest.raises(IsfError, match="cannot be told apart"):
        s.split()


def test_one_common_mode_fails():
    base = made_up(0.98, 0.735)
    with pytest.raises(IsfError, match="one common mode"):
        Sensitivity(base, made_up(0.95, 0.74), made_up(1.0, 0.74), base, 20e-6)


def test_step_must_be_positive():
    s = sensitivity()
    with pytest.raises(IsfError, match="positive"):
        Sensitivity(s.base, s.up, s.down, s.loaded, 0.0)


# levers

@pytest.mark.parametrize("share, expected", [
    (Share("XM1", "bias path", 1.0, "tail"), "bias network"),
    (Share("rhigh x26", "bias path", 1.0, "tail"), "bias network"),
    (Share("XM1", "white at the harmonics", 1.0, "tail"), "bias network"),
    (Share("passive_outp_outn", "white", 1.0, "outp-outn"), "coil and wiring"),
    (Share("XM7", "flicker", 1.0, "outp-vdd"), "PMOS flicker"),
    (Share("XM7", "white", 1.0, "outp-vdd"), "PMOS white"),
    (Share("XM4", "flicker", 1.0, "outp-tail"), "NMOS flicker"),
    (Share("XM6", "white", 1.0, "tail-outn"), "NMOS white"),
    (Share("XM3", "white", 1.0, "outp-vtune"), "varactors"),
    (Share("XM9", "white", 1.0, "outp-outn"), "other"),
])
def test_each_share_has_its_lever(share, expected):
    assert steer.lever(share) == expected


def test_lever_shares_add_up():
    found = [Term("XM7", 2e-23, 1e-21, 0.5, 0.1, "outp", "vdd"),
             Term("XM4", 1e-23, 3e-22, 0.4, 0.05, "outp", "tail"),
             Term("rhigh x26", 0.0, 1e-21, 0.0, 0.2, "tail", "vss", BIAS)]
    grouped = steer.by_lever(found)
    assert sum(grouped.values()) == pytest.approx(1.0)
    assert grouped["bias network"] > grouped["NMOS flicker"] > 0
    assert grouped["PMOS flicker"] > grouped["PMOS white"] > 0


def test_an_empty_sum_fails():
    with pytest.raises(IsfError):
        steer.by_lever([Term("XM7", 0.0, 0.0, 0.5, 0.1, "outp", "vdd")])


# inputs

def test_points_are_read():
    assert steer.parse_points("ss_0:1.2,tt_27:0") == (("ss_0", 1.2), ("tt_27", 0.0))


@pytest.mark.parametrize("text", ["ss_0", "ss_0:high", ""])
def test_a_garbled_point_fails(text):
    with pytest.raises(IsfError, match="cannot read the point"):
        steer.parse_points(text)


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert steer.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out")]) == 2
    assert "no netlist" in capsys.readouterr().err


def test_an_unknown_corner_fails(tmp_path, capsys):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt vco_core outp outn vtune ibias vdd vss\n.ends vco_core\n")
    assert steer.main(["--netlist", str(netlist), "--points", "nokit_0:0.6", "--out", str(tmp_path / "out")]) == 2
    assert "nokit_0" in capsys.readouterr().err
