import math
import os
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kahtune.model.inductor import minimum_inner

# kit manufacturing grid and the tolerance of a value on it, in um
GRID = 0.005
GRID_TOLERANCE = 1e-9
# inductor2 halves w and d before it puts them on the grid, so both must lie on twice the grid
COIL_GRID = 2 * GRID

MIN_FINGER = 0.15
GATE_CHOICES = ("vtune", "tank")
SPIRAL_WIDTH = 2.0
SPIRAL_SPACE = 2.1

# least straight w and l of the kit's poly resistors, and the cap_cmim side and area rules, in um
RESISTORS = {"rhigh": (0.5, 0.96), "rppd": (0.5, 0.5)}
MIM_SIDE = 1.14
MIM_AREA = 5625.0

# typical sheet resistance (ohm/sq), width offset (um) and head resistance times width (ohm um) of
# resistors_mod.lib, and the cap_cmim area (fF/um2) and perimeter (fF/um) figures of capacitors_mod.lib;
# the rhigh offset is the subcircuit's -0.04 um and its model card's xw of -0.04 um together
SHEETS = {"rhigh": (1360.0, -0.08, 80.0), "rppd": (260.0, 0.006, 35.0)}
MIM_AREA_FF = 1.5
MIM_EDGE_FF = 0.04

# tables and keys in the order the file holds them
KEYS = {
    "source": ("run", "method", "seed", "evaluations", "commit"),
    "pair_n": ("w_um", "l_um", "fingers"),
    "pair_p": ("w_um", "l_um", "fingers"),
    "mirror": ("unit_w_um", "unit_l_um", "ratio"),
    "varactor": ("w_um", "l_um", "fingers", "gate_on"),
    "inductor": ("w_um", "s_um", "d_um", "nr_r"),
    "filter": ("resistor", "r_w_um", "r_l_um", "r_count", "c_w_um", "c_l_um", "c_count"),
}
COUNTS = {"fingers", "ratio", "nr_r", "r_count", "c_count", "seed", "evaluations"}
TEXTS = {"run", "method", "commit", "gate_on", "resistor"}
OPTIONAL = {"source", "filter"}
HEADER = "# written by the sizing tool, python -m kahtune.size"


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


@dataclass(frozen=True)
class Source:
    run: str
    method: str = None
    seed: int = None
    evaluations: int = None
    commit: str = None


def inductor_min_d(w, s, turns):
    """Least inner dimension that the inductor2 PCell draws, in um."""
    return round(float(minimum_inner(w * 1e-6, s * 1e-6, turns)) * 1e6, 6)


def on_grid(value, grid=GRID):
    steps = value / grid
    return abs(steps - round(steps)) * grid <= GRID_TOLERANCE


def snapped(value):
    """The grid value nearest to value, as the shortest decimal float."""
    return round(round(value / GRID) * GRID, 3)


# entries

def _table(design, name):
    if name not in design:
        raise DesignError(f"design table lacks the table [{name}]")
    table = design[name]
    if not isinstance(table, dict):
        raise DesignError(f"[{name}] must be a table, not {table!r}")
    unknown = [key for key in table if key not in KEYS[name]]
    if unknown:
        raise DesignError(f"[{name}] has the unknown entry {unknown[0]}; it takes {', '.join(KEYS[name])}")
    return table


def _number(table, name, key):
    if key not in table:
        raise DesignError(f"[{name}] lacks {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"[{name}] {key} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise DesignError(f"[{name}] {key} must be a finite number, not {value!r}")
    return value


def _count(table, name, key, least=1):
    value = _number(table, name, key)
    if value != int(value):
        raise DesignError(f"[{name}] {key} must be a whole number, not {value!r}")
    if value < least:
        raise DesignError(f"[{name}] {key} must be {'positive' if least > 0 else 'zero or more'}, not {value!r}")
    return int(value)


def _length(table, name, key, grid=GRID):
    value = _number(table, name, key)
    if value <= 0:
        raise DesignError(f"[{name}] {key} must be positive, not {value!r}")
    if not on_grid(value, grid):
        raise DesignError(f"[{name}] {key} of {value:.10g} um is off the {grid:g} um grid")
    return snapped(value)


def _text(table, name, key, choices=None):
    if key not in table:
        raise DesignError(f"[{name}] lacks {key}")
    value = table[key]
    if choices is not None:
        if not isinstance(value, str) or value not in choices:
            raise DesignError(f"[{name}] {key} must be one of {choices}, not {value!r}")
    elif not isinstance(value, str) or not value.strip():
        raise DesignError(f"[{name}] {key} must be non-empty text, not {value!r}")
    return value


def _finger(name, width, fingers):
    finger = width / fingers
    if finger < MIN_FINGER - GRID_TOLERANCE:
        raise DesignError(f"[{name}] finger of {finger:g} um is under the kit minimum of {MIN_FINGER:g} um")
    if not on_grid(finger):
        raise DesignError(f"[{name}] finger width w_um / fingers of {finger:.10g} um is off the {GRID:g} um grid")


# tables

def _split_device(kind, design, name):
    table = _table(design, name)
    width = _length(table, name, "w_um")
    length = _length(table, name, "l_um")
    fingers = _count(table, name, "fingers")
    if fingers % 2:
        raise DesignError(f"[{name}] fingers must be even to split the device into two halves, not {fingers}")
    _finger(name, width, fingers)
    return Mos(kind, width, length, fingers)


def _mirror(design):
    table = _table(design, "mirror")
    unit_w = _length(table, "mirror", "unit_w_um")
    unit_l = _length(table, "mirror", "unit_l_um")
    ratio = _count(table, "mirror", "ratio")
    if unit_w < MIN_FINGER:
        raise DesignError(f"[mirror] unit_w_um of {unit_w:g} um is under the kit minimum of {MIN_FINGER:g} um")

    # the tail is the diode repeated ratio times as fingers of one device
    tail = Mos("nmos", unit_w * ratio, unit_l, ratio)
    return tail, Mos("nmos", unit_w, unit_l, 1)


def _spiral(design):
    table = _table(design, "inductor")
    width = _length(table, "inductor", "w_um", COIL_GRID)
    space = _length(table, "inductor", "s_um")
    diameter = _length(table, "inductor", "d_um", COIL_GRID)
    turns = _count(table, "inductor", "nr_r")
    if width < SPIRAL_WIDTH:
        raise DesignError(f"[inductor] w_um must be at least the inductor2 PCell's {SPIRAL_WIDTH:g} um, not {width:g}")
    if space < SPIRAL_SPACE:
        raise DesignError(f"[inductor] s_um must be at least the inductor2 PCell's {SPIRAL_SPACE:g} um, not {space:g}")

    # the PCell silently widens a smaller d, so the drawn coil would not be the simulated one
    least = inductor_min_d(width, space, turns)
    if diameter < least:
        raise DesignError(f"[inductor] d_um of {diameter:g} um is under the inductor2 PCell's least inner diameter "
                          f"of {least:g} um at w_um = {width:g}, s_um = {space:g} and nr_r = {turns}")
    return Spiral(width, space, diameter, turns)


def _filter(design):
    if "filter" not in design:
        return None
    table = _table(design, "filter")
    resistor = _text(table, "filter", "resistor", tuple(RESISTORS))
    found = Filter(resistor, _length(table, "filter", "r_w_um"), _length(table, "filter", "r_l_um"),
                   _count(table, "filter", "r_count"), _length(table, "filter", "c_w_um"),
                   _length(table, "filter", "c_l_um"), _count(table, "filter", "c_count"))

    least_w, least_l = RESISTORS[resistor]
    if found.r_w < least_w:
        raise DesignError(f"[filter] r_w_um of {found.r_w:g} um is under the {resistor} minimum of {least_w:g} um")
    if found.r_l < least_l:
        raise DesignError(f"[filter] r_l_um of {found.r_l:g} um is under the {resistor} minimum of {least_l:g} um")
    for key, value in (("c_w_um", found.c_w), ("c_l_um", found.c_l)):
        if value < MIM_SIDE:
            raise DesignError(f"[filter] {key} of {value:g} um is under the cap_cmim minimum of {MIM_SIDE:g} um")
    area = found.c_w * found.c_l
    if area > MIM_AREA:
        raise DesignError(f"[filter] cap_cmim of {found.c_w:g} x {found.c_l:g} um has {area:g} um2, "
                          f"over the {MIM_AREA:g} um2 that the MIM area rule allows")
    return found


def core(design):
    """Checked device sizes of a parsed design table, in um."""
    if not isinstance(design, dict):
        raise DesignError(f"a design must be a TOML table, not {type(design).__name__}")
    unknown = [name for name in design if name not in KEYS]
    if unknown:
        raise DesignError(f"design table has the unknown entry {unknown[0]}; it takes [{'], ['.join(KEYS)}]")
    if "source" in design:
        source(design)

    pair_n = _split_device("nmos", design, "pair_n")
    pair_p = _split_device("pmos", design, "pair_p")
    tail, diode = _mirror(design)
    varactor = _split_device("pmos", design, "varactor")
    gate_on = _text(design["varactor"], "varactor", "gate_on", GATE_CHOICES)
    return Core(pair_n, pair_p, tail, diode, varactor, gate_on, _spiral(design), _filter(design))


def source(design):
    """The run that made a design point, from its [source] table."""
    table = _table(design, "source")
    found = {"run": _text(table, "source", "run")}
    for key in ("method", "commit"):
        if key in table:
            found[key] = _text(table, "source", key)
    for key in ("seed", "evaluations"):
        if key in table:
            found[key] = _count(table, "source", key, least=0)
    return Source(**found)


def filter_table(design):
    """Checked [filter] of a parsed design table, or None when the core has no low-pass."""
    if not isinstance(design, dict):
        raise DesignError(f"a design must be a TOML table, not {type(design).__name__}")
    return _filter(design)


def filter_resistance(spec):
    """Typical RF in ohm: the sheet over the effective width, and both heads, for each instance.

    The width is narrowed as the kit's model does it, so this is the figure that ngspice reads; the
    PCell's own figure narrows rhigh once only and reads about 9% lower at w = 0.5 um.
    """
    sheet, offset, head = SHEETS[spec.resistor]
    return spec.r_count * (sheet * spec.r_l / (spec.r_w + offset) + 2 * head / spec.r_w)


def filter_capacitance(spec):
    """Typical CF in farad, area and perimeter of each cap_cmim."""
    return spec.c_count * (MIM_AREA_FF * spec.c_w * spec.c_l + MIM_EDGE_FF * 2 * (spec.c_w + spec.c_l)) * 1e-15


# files

def read(path):
    """Parsed and checked design table of a file."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            design = tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"design file {path} not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"design file {path} is not valid TOML: {error}") from None
    except OSError as error:
        raise DesignError(f"cannot read the design file {path}: {error.strerror}") from None
    try:
        core(design)
    except DesignError as error:
        raise DesignError(f"design file {path}: {error}") from None
    return design


def load(path):
    return core(read(path))


def _normal(design):
    """The entries that dumps writes, in file order, lengths on the grid and counts as integers."""
    core(design)
    if "source" not in design:
        raise DesignError("design table lacks the table [source], which names the run that made the point")
    found = {}
    for name, keys in KEYS.items():
        if name not in design:
            continue
        table = design[name]
        found[name] = {}
        for key in keys:
            if key not in table:
                continue
            value = table[key]
            if key in TEXTS:
                found[name][key] = value
            elif key in COUNTS:
                found[name][key] = int(value)
            else:
                found[name][key] = snapped(value)
    return found


def _quoted(text):
    escapes = {'"': '\\"', "\\": "\\\\", "\b": "\\b", "\t": "\\t", "\n": "\\n", "\f": "\\f", "\r": "\\r"}
    out = []
    for character in text:
        if character in escapes:
            out.append(escapes[character])
        elif ord(character) < 0x20 or ord(character) == 0x7F:
            out.append(f"\\u{ord(character):04X}")
        else:
            out.append(character)
    return '"' + "".join(out) + '"'


def _comment(name, design):
    if name == "mirror":
        return "# the tail is ratio fingers of the diode unit, so it asks ratio x 100 uA"
    if name == "varactor":
        return '# gate_on is "vtune" (gate on vtune, source and drain on the tank) or "tank"'
    if name == "filter":
        spec = _filter(design)
        return (f"# low-pass between the diode's gate and the tail's gate, {filter_resistance(spec) / 1e6:.2f} Mohm "
                f"and {filter_capacitance(spec) * 1e12:.2f} pF typical")
    return None


def dumps(design):
    """TOML text of a design table, as design/vco_core.toml holds it."""
    normal = _normal(design)
    lines = [HEADER]
    for name, table in normal.items():
        lines.append("")
        comment = _comment(name, normal)
        if comment:
            lines.append(comment)
        lines.append(f"[{name}]")
        for key, value in table.items():
            if isinstance(value, str):
                text = _quoted(value)
            elif isinstance(value, int):
                text = str(value)
            else:
                text = repr(value)
            lines.append(f"{key} = {text}")
    return "\n".join(lines) + "\n"


def write(path, design):
    """Write a design file in place of the old one, or leave the old one as it was on any error."""
    path = Path(path)
    try:
        text = dumps(design)
        if tomllib.loads(text) != _normal(design):
            raise DesignError("the written text does not read back as the design table")
    except (DesignError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"design file {path} not written: {error}") from None

    # the temporary file sits beside the target so that os.replace stays on one file system
    temporary = None
    try:
        mode = path.stat().st_mode & 0o777 if path.exists() else 0o644
        with tempfile.NamedTemporaryFile("w", dir=path.parent, prefix=f".{path.name}.", suffix=".tmp",
                                         delete=False, encoding="utf-8") as handle:
            temporary = Path(handle.name)
            handle.write(text)
            handle.flush()
            os.fsync(handle.fileno())
        os.chmod(temporary, mode)
        os.replace(temporary, path)
    except OSError as error:
        if temporary is not None:
            temporary.unlink(missing_ok=True)
        raise DesignError(f"design file {path} not written: {error}") from None
