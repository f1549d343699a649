import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

DEFAULT = "models/sg13g2_lv_fit.toml"

# the tank devices' capacitance grids by netlist, with the kit's pre_layout that the netlist writes
CARDS = {"extracted": 0, "schematic": 1}


class FixtureError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    l_um: float
    w_um: float
    fingers: int
    density_ua_um: float
    kp: float
    kp_error: float
    vth: float
    vgs: float
    densities: tuple
    kp_table: tuple
    vgs_table: tuple
    lambda_: float
    e_sat: float
    gamma: float
    flicker_1mhz: float
    c_ox: float
    cv_vgs: tuple
    cv_vds: tuple
    c_drain_extracted: np.ndarray
    c_gate_extracted: np.ndarray
    c_drain_schematic: np.ndarray
    c_gate_schematic: np.ndarray


# C / W = L c_area + c_width at each (vtune, node) point, in F/m2 and F/m, solved from the two lengths
@dataclass(frozen=True)
class Varactor:
    lengths_um: tuple
    w_um: float
    fingers: int
    vtune: tuple
    node: tuple
    sheet_l_um: float
    sheet_channel: float
    sheet_poly: float
    c_area_extracted: np.ndarray
    c_width_extracted: np.ndarray
    c_area_schematic: np.ndarray
    c_width_schematic: np.ndarray


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    nmos: Mos
    pmos: Mos
    nmos_mirror: Mos
    varactor: Varactor


def key(field):
    # lambda is a Python keyword, so the field carries a trailing underscore
    return field.name.rstrip("_")


MOS_KEYS = tuple(key(field) for field in fields(Mos))
VARACTOR_KEYS = tuple(key(field) for field in fields(Varactor))
CORNER_KEYS = tuple(key(field) for field in fields(Corner))
FIT_KEYS = ("generator", "limits")
TABLES = ("densities", "kp_table", "vgs_table")
GRID_AXES = ("cv_vgs", "cv_vds")
GRIDS = tuple(f"c_{side}_{name}" for name in CARDS for side in ("drain", "gate"))
VARACTOR_GRIDS = tuple(f"c_{part}_{name}" for name in CARDS for part in ("area", "width"))
LENGTHS = 2


class _Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, where, message):
        raise FixtureError(f"{self.path}: {where}: {message}")

    def table(self, value, where, keys):
        if not isinstance(value, dict):
            self.fail(where, "is not a table")
        missing = [name for name in keys if name not in value]
        if missing:
            self.fail(where, f"missing key {missing[0]!r}")
        extra = [name for name in value if name not in keys]
        if extra:
            self.fail(where, f"unexpected key {extra[0]!r}")
        return value

    def number(self, value, where):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(where, f"{value!r} is not a finite number")
        return float(value)

    def positive(self, value, where):
        if self.number(value, where) <= 0:
            self.fail(where, f"{value!r} is not positive")
        return float(value)

    def nonnegative(self, value, where):
        if self.number(value, where) < 0:
            self.fail(where, f"{value!r} is negative")
        return float(value)

    def count(self, value, where):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            self.fail(where, f"{value!r} is not a whole number from 1")
        return value

    def text(self, value, where):
        if not isinstance(value, str) or not value:
            self.fail(where, f"{value!r} is not a name")
        return value

    def numbers(self, value, where):
        if not isinstance(value, list) or not value:
            self.fail(where, "is not a list of numbers")
        return tuple(self.number(item, f"{where}[{index}]") for index, item in enumerate(value))

    def rising(self, values, where):
        if any(high <= low for low, high in zip(values, values[1:])):
            self.fail(where, "does not rise")
        return values

    def axis(self, value, where):
        values = self.numbers(value, where)
        if len(values) < 2:
            self.fail(where, "holds fewer than two points")
        return self.rising(values, where)

    def grid(self, rows, where, first, second, axes):
        shape = (len(first), len(second))
        if not isinstance(rows, list) or len(rows) != shape[0] or any(not isinstance(row, list) or len(row) != shape[1] for row in rows):
            self.fail(where, f"is not a {shape[0]} x {shape[1]} list of lists ({axes})")
        array = np.array([self.numbers(row, f"{where}[{index}]") for index, row in enumerate(rows)])
        array.setflags(write=False)
        return array

    def mos(self, value, where):
        entry = self.table(value, where, MOS_KEYS)
        values = {}
        for field in fields(Mos):
            name = key(field)
            if name == "fingers":
                values[field.name] = self.count(entry[name], f"{where}.{name}")
            elif name in GRID_AXES:
                values[field.name] = self.axis(entry[name], f"{where}.{name}")
            elif name in TABLES:
                values[field.name] = self.numbers(entry[name], f"{where}.{name}")
            elif name in GRIDS:
                continue
            else:
                values[field.name] = self.number(entry[name], f"{where}.{name}")
        for name in GRIDS:
            values[name] = self.grid(entry[name], f"{where}.{name}", values["cv_vgs"], values["cv_vds"], "Vgs by Vds")
        lengths = {len(values[name]) for name in TABLES}
        if len(lengths) != 1:
            self.fail(where, f"{', '.join(TABLES)} differ in length")
        self.rising(values["densities"], f"{where}.densities")
        return Mos(**values)

    def varactor(self, value, where):
        entry = self.table(value, where, VARACTOR_KEYS)
        lengths = self.axis(entry["lengths_um"], f"{where}.lengths_um")
        if len(lengths) != LENGTHS:
            self.fail(f"{where}.lengths_um", f"holds {len(lengths)} lengths, not {LENGTHS}")
        self.positive(lengths[0], f"{where}.lengths_um[0]")
        vtune = self.axis(entry["vtune"], f"{where}.vtune")
        node = self.axis(entry["node"], f"{where}.node")
        grids = {name: self.grid(entry[name], f"{where}.{name}", vtune, node, "vtune by node")
                 for name in VARACTOR_GRIDS}

        # C / W is linear in L, so it is positive over the fitted span when it is at both ends
        for card in CARDS:
            for length in lengths:
                per_width = length * 1e-6 * grids[f"c_area_{card}"] + grids[f"c_width_{card}"]
                if np.any(per_width <= 0):
                    row, column = np.argwhere(per_width <= 0)[0]
                    self.fail(where, f"C / W of {card} is not positive at {length:g} um, vtune {vtune[row]:g} V, "
                                     f"node {node[column]:g} V")

        return Varactor(
            lengths_um=lengths,
            w_um=self.number(entry["w_um"], f"{where}.w_um"),
            fingers=self.count(entry["fingers"], f"{where}.fingers"),
            vtune=vtune,
            node=node,
            sheet_l_um=self.positive(entry["sheet_l_um"], f"{where}.sheet_l_um"),
            sheet_channel=self.positive(entry["sheet_channel"], f"{where}.sheet_channel"),
            sheet_poly=self.nonnegative(entry["sheet_poly"], f"{where}.sheet_poly"),
            **grids,
        )

    def corner(self, value, index):
        where = f"corner[{index}]"
        entry = self.table(value, where, CORNER_KEYS)
        name = self.text(entry["name"], f"{where}.name")
        where = f"corner {name}"
        return Corner(
            name=name,
            process=self.text(entry["process"], f"{where}.process"),
            temp=self.number(entry["temp"], f"{where}.temp"),
            vdd=self.number(entry["vdd"], f"{where}.vdd"),
            nmos=self.mos(entry["nmos"], f"{where}.nmos"),
            pmos=self.mos(entry["pmos"], f"{where}.pmos"),
            nmos_mirror=self.mos(entry["nmos_mirror"], f"{where}.nmos_mirror"),
            varactor=self.varactor(entry["varactor"], f"{where}.varactor"),
        )


def load(path=DEFAULT):
    path = Path(path)
    reader = _Reader(path)
    try:
        with open(path, "rb") as handle:
            document = tomllib.load(handle)
    except FileNotFoundError:
        raise FixtureError(f"{path}: no such file, rebuild it with make fit") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise FixtureError(f"{path}: not a readable TOML file ({error})") from None

    reader.table(document, "top level", ("fit", "corner"))
    fit = reader.table(document["fit"], "fit", FIT_KEYS)
    for name in FIT_KEYS:
        reader.text(fit[name], f"fit.{name}")

    tables = document["corner"]
    if not isinstance(tables, list) or not tables:
        reader.fail("corner", "holds no [[corner]] table")
    corners = {}
    for index, table in enumerate(tables):
        corner = reader.corner(table, index)
        if corner.name in corners:
            reader.fail(f"corner[{index}].name", f"corner {corner.name!r} appears twice")
        corners[corner.name] = corner
    return corners
