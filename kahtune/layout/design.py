import tomllib
from dataclasses import dataclass
from pathlib import Path

GATE_CHOICES = ("vtune", "tank")
SPIRAL_WIDTH = 2.0
SPIRAL_SPACE = 2.1

# least straight w and l of the kit's poly resistors, and the cap_cmim side and area rules, in um
RESISTORS = {"rhigh": (0.5, 0.96), "rppd": (0.5, 0.5)}
MIM_SIDE = 1.14
MIM_AREA = 5625.0


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    kind: str
    w: float
    l: float
    ng: int

    @property
    def finger(self):
        return self.w / self.ng


@dataclass(frozen=True)
class Spiral:
    w: float
    s: float
    d: float
    nr_r: int


@dataclass(frozen=True)
class Filter:
    resistor: str
    r_w: float
    r_l: float
    r_count: int
    c_w: float
    c_l: float
    c_count: int


@dataclass(frozen=True)
class Core:
    pair_n: Mos
    pair_p: Mos
    tail: Mos
    diode: Mos
    varactor: Mos
    gate_on: str
    spiral: Spiral
    filter: Filter = None


def _number(table, key, where, kind=float):
    if key not in table:
        raise DesignError(f"[{where}] lacks {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"[{where}] {key} must be a number, not {value!r}")
    if kind is int and value != int(value):
        raise DesignError(f"[{where}] {key} must be a whole number, not {value!r}")
    if value <= 0:
        raise DesignError(f"[{where}] {key} must be positive, not {value!r}")
    return kind(value)


def _table(design, name):
    table = design.get(name)
    if not isinstance(table, dict):
        raise DesignError(f"design file lacks the table [{name}]")
    return table


def _split_device(kind, design, name):
    table = _table(design, name)
    mos = Mos(kind, _number(table, "w_um", name), _number(table, "l_um", name),
              _number(table, "fingers", name, int))
    if mos.ng % 2:
        raise DesignError(f"[{name}] fingers must be even to split the device into two halves, not {mos.ng}")
    if mos.finger < 0.15:
        raise DesignError(f"[{name}] finger of {mos.finger:g} um is under the kit minimum of 0.15 um")
    return mos


def _filter(design):
    if "filter" not in design:
        return None
    table = _table(design, "filter")
    resistor = table.get("resistor")
    if resistor is None:
        raise DesignError("[filter] lacks resistor")
    if not isinstance(resistor, str) or resistor not in RESISTORS:
        raise DesignError(f"[filter] resistor must be one of {tuple(RESISTORS)}, not {resistor!r}")
    least_w, least_l = RESISTORS[resistor]
    found = Filter(resistor, _number(table, "r_w_um", "filter"), _number(table, "r_l_um", "filter"),
                   _number(table, "r_count", "filter", int), _number(table, "c_w_um", "filter"),
                   _number(table, "c_l_um", "filter"), _number(table, "c_count", "filter", int))
    if found.r_w < least_w:
        raise DesignError(f"[filter] r_w_um of {found.r_w:g} um is under the {resistor} minimum of {least_w:g} um")
    if found.r_l < least_l:
        raise DesignError(f"[filter] r_l_um of {found.r_l:g} um is under the {resistor} minimum of {least_l:g} um")
    for key, value in (("c_w_um", found.c_w), ("c_l_um", found.c_l)):
        if value < MIM_SIDE:
            raise DesignError(f"[filter] {key} of {value:g} um is under the cap_cmim minimum of {MIM_SIDE:g} um")
    if found.c_w * found.c_l > MIM_AREA:
        raise DesignError(f"[filter] cap_cmim of {found.c_w:g} x {found.c_l:g} um has {found.c_w * found.c_l:g} um2, "
                          f"over the {MIM_AREA:g} um2 that the MIM area rule allows")
    return found


def core(design):
    """Checked device sizes of a parsed design table, in um."""
    if not isinstance(design, dict):
        raise DesignError("design must be a TOML table")

    mirror = _table(design, "mirror")
    unit_w = _number(mirror, "unit_w_um", "mirror")
    unit_l = _number(mirror, "unit_l_um", "mirror")
    ratio = _number(mirror, "ratio", "mirror", int)
    if unit_w < 0.15:
        raise DesignError(f"[mirror] unit_w_um of {unit_w:g} um is under the kit minimum of 0.15 um")

    varactor = _table(design, "varactor")
    gate_on = varactor.get("gate_on")
    if gate_on not in GATE_CHOICES:
        raise DesignError(f"[varactor] gate_on must be one of {GATE_CHOICES}, not {gate_on!r}")

    inductor = _table(design, "inductor")
    width = _number(inductor, "w_um", "inductor")
    space = _number(inductor, "s_um", "inductor")
    if width < SPIRAL_WIDTH or space < SPIRAL_SPACE:
        raise DesignError(f"[inductor] w_um and s_um must be at least the inductor2 PCell's "
                          f"{SPIRAL_WIDTH:g} and {SPIRAL_SPACE:g} um, not {width:g} and {space:g}")
    spiral = Spiral(width, space, _number(inductor, "d_um", "inductor"), _number(inductor, "nr_r", "inductor", int))

    return Core(
        pair_n=_split_device("nmos", design, "pair_n"),
        pair_p=_split_device("pmos", design, "pair_p"),
        tail=Mos("nmos", unit_w * ratio, unit_l, ratio),
        diode=Mos("nmos", unit_w, unit_l, 1),
        varactor=_split_device("pmos", design, "varactor"),
        gate_on=gate_on,
        spiral=spiral,
        filter=_filter(design),
    )


def load(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            design = tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"design file {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design file {path} is not valid TOML: {error}") from None
    return core(design)
