import math
from dataclasses import dataclass

from kahtune.layout.floorplan import MIN_FINGER, floorplan
from kahtune.model.inductor import minimum_inner

GRID = 0.005
# inductor2 halves w and d onto the 5 nm grid, so both step by 10 nm
COIL_GRID = 0.01
MIN_FINGER_UM = MIN_FINGER / 1000


@dataclass(frozen=True)
class Dimension:
    name: str
    low: float
    high: float
    step: float
    whole: bool = False

    def snap(self, value):
        count = round((min(max(value, self.low), self.high) - self.low) / self.step)
        snapped = min(self.low + count * self.step, self.high)
        return int(round(snapped)) if self.whole else round(snapped, 6)


# the pairs keep the fitted 0.13 um; the mirror is fitted at 0.5 um, so the screen reads other mirror lengths
# with the 0.5 um figures and the schematic stage decides
DIMENSIONS = (
    Dimension("mirror.ratio", 2, 12, 1, whole=True),
    Dimension("mirror.unit_w_um", MIN_FINGER_UM, 30.0, GRID),
    Dimension("mirror.unit_l_um", 0.3, 1.0, GRID),
    Dimension("pair_n.w_um", 10.0, 120.0, GRID),
    Dimension("pair_n.fingers", 2, 48, 2, whole=True),
    Dimension("pair_p.w_um", 20.0, 320.0, GRID),
    Dimension("pair_p.fingers", 2, 96, 2, whole=True),
    Dimension("varactor.w_um", 20.0, 320.0, GRID),
    Dimension("varactor.l_um", 0.3, 1.0, GRID),
    Dimension("varactor.fingers", 2, 96, 2, whole=True),
    Dimension("filter.r_count", 0, 40, 1, whole=True),
    Dimension("filter.c_l_um", 1.14, 24.45, GRID),
    Dimension("inductor.w_um", 2.0, 12.0, COIL_GRID),
    Dimension("inductor.s_um", 2.1, 5.0, GRID),
    Dimension("inductor.d_um", 20.0, 250.0, COIL_GRID),
    Dimension("inductor.nr_r", 1, 6, 1, whole=True),
)

# sizes the search leaves alone: one channel length for both pairs (eq. 11), the varactor gate on vtune
# (the C-V fit), and one low-pass resistor segment and capacitor width, so that R goes by the segment
# count and C by the capacitor's length
FIXED = {
    "pair_n.l_um": 0.13,
    "pair_p.l_um": 0.13,
    "varactor.gate_on": "vtune",
    "filter.resistor": "rhigh",
    "filter.r_w_um": 0.5,
    "filter.r_l_um": 71.17,
    "filter.c_w_um": 230.0,
    "filter.c_count": 1,
}

SPLIT = ("pair_n", "pair_p", "varactor")


class SpaceError(ValueError):
    pass


def on_grid(value):
    return round(round(value / GRID) * GRID, 6)


def least_inner(w, s, turns):
    """The inductor2 PCell's least inner dimension, rounded up onto the grid, in um."""
    least = float(minimum_inner(w * 1e-6, s * 1e-6, turns)) * 1e6
    return round(math.ceil(least / COIL_GRID - 1e-9) * COIL_GRID, 6)


class Space:
    def __init__(self, dimensions=DIMENSIONS, fixed=None):
        self.dimensions = tuple(dimensions)
        self.fixed = dict(FIXED if fixed is None else fixed)
        self.names = tuple(dimension.name for dimension in self.dimensions)

    def decode(self, unit):
        if len(unit) != len(self.dimensions):
            raise SpaceError(f"a point of this space has {len(self.dimensions)} coordinates, not {len(unit)}")
        vector = {}
        for dimension, coordinate in zip(self.dimensions, unit):
            if not 0.0 <= coordinate <= 1.0:
                raise SpaceError(f"{dimension.name} coordinate {coordinate} lies outside 0 to 1")
            vector[dimension.name] = dimension.snap(dimension.low + coordinate * (dimension.high - dimension.low))
        return self.snap(vector)

    def snap(self, vector):
        """The vector moved onto what the layout draws: whole fingers on the grid, no finger under the strap
        width, and the coil's d at or above the PCell's least inner dimension."""
        vector = dict(vector)
        for device in SPLIT:
            width, fingers = vector[f"{device}.w_um"], vector[f"{device}.fingers"]
            while fingers > 2 and width / fingers < MIN_FINGER_UM:
                fingers -= 2
            finger = max(on_grid(width / fingers), MIN_FINGER_UM)
            vector[f"{device}.w_um"] = round(finger * fingers, 6)
            vector[f"{device}.fingers"] = fingers
        spiral = [vector[f"inductor.{key}"] for key in ("w_um", "s_um", "nr_r")]
        vector["inductor.d_um"] = max(vector["inductor.d_um"], least_inner(*spiral))
        return vector

    def key(self, vector):
        return tuple(vector[name] for name in self.names)

    def table(self, vector):
        """The nested design table of design/vco_core.toml for a vector."""
        flat = {**self.fixed, **vector}
        lost = [name for name in self.names if name not in vector]
        if lost:
            raise SpaceError(f"the vector lacks {', '.join(lost)}")
        table = {}
        for name, value in flat.items():
            group, key = name.split(".")
            table.setdefault(group, {})[key] = value
        if table["filter"]["r_count"] == 0:
            del table["filter"]
        return table

    def vector(self, table):
        """The vector of a design table; a core without a low-pass has r_count 0."""
        vector = {}
        for name in self.names:
            group, key = name.split(".")
            if group == "filter" and "filter" not in table:
                vector[name] = 0 if key == "r_count" else self.dimensions[self.names.index(name)].low
                continue
            try:
                vector[name] = table[group][key]
            except KeyError:
                raise SpaceError(f"the design table lacks [{group}] {key}") from None
        return vector

    def area(self, vector):
        width, height = floorplan(self.table(vector))
        return width * height
