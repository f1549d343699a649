from kahtune.design import DesignError, core
from kahtune.model import fixture, vco
from kahtune.size.evaluate import limits as spec_limits
from kahtune.size.outcome import Outcome, Reading, constraints, first_failure
from kahtune.size.stages import ROWS, SCHEMATIC_CORNERS, TAIL_CORNER, TAIL_DRAIN, StageError, digest

CORNERS = SCHEMATIC_CORNERS
VTUNES = (vco.VTUNE_LOW, vco.VTUNE_MID, vco.VTUNE_HIGH)

# the model is read in the form that make agreement holds against the schematic and that the correction
# shifts to the extracted netlist: the tank devices at the schematic's pre_layout
PRE_LAYOUT = fixture.CARDS["schematic"]

# how far each limit is widened, as a fraction of it (phase noise in dB), because the screen only
# filters and the model's error must not drop a point that the schematic would pass; each is the worst
# error in the rejecting direction of the model agreement at 94a1c9d, rounded up, with 5% as the least
# (3% for the band ends) where the model errs only the other way; phase noise is widened by the model's
# own eq. 21 less the ISF sum of the tank's sources in make check-isf over 9fc29cd (+1.61 dB, the model at
# pre_layout=0), rounded up, and kept: at pre_layout=1, which the screen takes, eq. 21 reads those sources
# 0.12 dB low (make agreement at 94a1c9d against make check-isf at 304c252), the other way
RELAX = {
    "tuning_low": 0.03,
    "tuning_high": 0.03,
    "amplitude": 0.40,
    "core_current": 0.05,
    "startup": 0.05,
    "tail_drain": 0.05,
}
RELAX_PHASE_NOISE_DB = 1.7


class ScreenError(RuntimeError):
    pass


def no_shift(corner, end):
    return 0.0


def relaxed(row, low, high):
    """The row's limits widened by the screen's margin."""
    if row == "phase_noise":
        return low, None if high is None else high + RELAX_PHASE_NOISE_DB
    share = RELAX[row]
    return (None if low is None else low * (1 - share)), (None if high is None else high * (1 + share))


class Screen:
    """The equation model at the schematic stage's corners, with every row relaxed."""

    rows = ROWS

    def __init__(self, fixture_path="models/sg13g2_lv_fit.toml", limits_path="signoff/vco.limits.toml",
                 shift=None, corners=CORNERS):
        self.fixture_path, self.limits_path = str(fixture_path), str(limits_path)
        try:
            fits = fixture.load(fixture_path)
        except fixture.FixtureError as error:
            raise ScreenError(str(error)) from None
        lost = [corner for corner in corners if corner not in fits]
        if lost:
            raise ScreenError(f"{fixture_path} has no corner {', '.join(lost)}")
        self.fits = [fits[corner] for corner in corners]
        found = {limit.row: limit for limit in spec_limits(limits_path)}
        lost = [row for row in ROWS if row not in found and row != "tail_drain"]
        if lost:
            raise ScreenError(f"{limits_path} has no row {', '.join(lost)}")
        self.limits = {row: (found[row].low, found[row].high) for row in ROWS if row in found}
        self.limits["tail_drain"] = (TAIL_DRAIN.low, TAIL_DRAIN.high)
        self.shift = shift or no_shift

    def describe(self):
        try:
            found = {"fixture": digest(self.fixture_path), "limits": digest(self.limits_path)}
        except StageError as error:
            raise ScreenError(str(error)) from None
        return {"stage": "screen", **found, "relax": dict(RELAX, phase_noise_db=RELAX_PHASE_NOISE_DB)}

    def reading(self, row, corner, at, value):
        low, high = relaxed(row, *self.limits[row])
        return Reading(row, corner, at, float(value), low, high)

    def readings(self, figures):
        """Relaxed readings from {(corner, vtune): vco.Figures}."""
        found = []
        for (corner, vtune), point in sorted(figures.items()):
            at = f"vtune={vtune:g}"
            if vtune == vco.VTUNE_LOW:
                found.append(self.reading("tuning_low", corner, "",
                                          point.frequency / 1e9 * (1 + self.shift(corner, "f_low"))))
            if vtune == vco.VTUNE_HIGH:
                found.append(self.reading("tuning_high", corner, "",
                                          point.frequency / 1e9 * (1 + self.shift(corner, "f_high"))))
            found.append(self.reading("amplitude", corner, at, point.amplitude))
            found.append(self.reading("core_current", corner, at, point.i_core * 1e3))
            if vtune in (vco.VTUNE_LOW, vco.VTUNE_HIGH):
                found.append(self.reading("startup", corner, at, point.loop_gain))
            if corner == TAIL_CORNER and vtune == vco.VTUNE_LOW:
                found.append(self.reading("tail_drain", corner, "", point.v_tail))
            found.append(self.reading("phase_noise", corner, at, point.phase_noise))
        return tuple(found)

    def judge(self, figures):
        found = self.readings(figures)
        limits = constraints(found, ROWS)
        passed = all(value <= 0 for value in limits)
        note = "" if passed else first_failure(found)
        return Outcome("screen", passed, limits, note=note, readings=found)

    def evaluate(self, table):
        try:
            design = core(table)
            figures = {(fit.name, vtune): vco.evaluate(design, fit, vtune, PRE_LAYOUT) for fit in self.fits
                       for vtune in VTUNES}
        except (DesignError, vco.ModelError) as error:
            return Outcome("screen", False, tuple(1.0 for _ in ROWS), note=f"model: {error}")
        return self.judge(figures)

