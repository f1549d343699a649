import math
from dataclasses import dataclass, field
from pathlib import Path

from kahtune import design as design_file
from kahtune.model.inductor import minimum_inner

# drawing rules, in nm
GAP = 700            # Activ to Activ between units of a row
FOOTPRINT = 1800     # least room across a device for its three risers
RISER_SPACE = 300    # Metal3 between risers, over the 0.24 um of M3.e
RISER_EDGE = 5       # risers end where the outer stripes' straps do
GATE_ZONE = 700      # height of the gate's Metal2 landing, two rows of Via2
RING = 500           # guard ring Activ and Metal1 width
CLEAR = 800          # guard ring to devices and gate bars
BAR = 500            # gate bar height above the fingers
MIN_FINGER = 1200    # room for a source strap and a drain strap on one finger
NWELL_ENCLOSURE = 500
PSD_ENCLOSURE = 100
WELL_GAP = 1500      # NWell edge to the P+ ring
LOCAL_TRACK = 800
TANK_TRACK = 3000
TRACK_SPACE = 600
TOP_SPACE = 1640     # TopMetal1 space, TM1.b
TOP_WIDTH = 1640     # TopMetal1 width, TM1.a
TERMINAL_DROP = 1000  # the PCell terminals reach 1 um below its keep-out

# low-pass row under the band
RES_SPACE = 180      # poly to poly between resistor rows, the PCell's own ps
RES_HEAD = 610       # PCell beyond each end of the resistor body
RES_SIDE = 200       # SalBlock beyond each side of the body
RES_CLEAR = 600      # resistor PCells to their tie ring
RING_GAP = 500       # tie ring to the nmos ring above it
HEAD_VIA = 380       # head via beyond the end of the body
COLUMN_CLEAR = 650   # ibias column to the nmos ring
MIM_BORDER = 600     # Metal5 beyond MIM
LANDING = 600        # tie ring to the centre of the tail_gate landing
LANDING_PAD = 820    # half the TopMetal1 landing, 1.64 um wide
PLATE_GAP = 1200     # landing centre to the Metal5 plate, for the wide-metal space


def nm(value_um):
    return int(round(value_um * 1000))


def gridfix(value_um):
    return math.floor(value_um * 200 + 0.001) * 0.005


@dataclass
class Unit:
    name: str
    kind: str
    w: float
    l: float
    ng: int
    nets: dict = field(default_factory=dict)
    x: int = 0
    y: int = 0
    turned: bool = False

    @property
    def dummy(self):
        return self.name == "dummy"

    @property
    def tied_to_ring(self):
        return self.dummy and not self.turned

    @property
    def pitch(self):
        return nm(self.l) + 380

    @property
    def width(self):
        return self.ng * self.pitch + 300

    @property
    def finger(self):
        return nm(self.w / self.ng)

    @property
    def footprint(self):
        return self.width if self.tied_to_ring else max(self.width, FOOTPRINT)

    @property
    def size(self):
        """Room taken in the band, with the gate bar and the poly ends."""
        if self.turned:
            return BAR + self.finger + 180, self.footprint
        return self.footprint, self.finger + BAR

    def stripes(self):
        return [70 + k * self.pitch for k in range(self.ng + 1)]

    def riser_spans(self):
        """Metal3 riser of each terminal across the device, (left, right) in its own frame.

        An upright device shares its footprint among the three; a turned one lands its terminals at
        different x, so each riser takes the whole width.
        """
        centre = self.width // 2
        half = max(self.width, FOOTPRINT) // 2 - RISER_EDGE
        if self.turned:
            return {terminal: (centre - half, centre + half) for terminal in "SGD"}
        width = (2 * half - 2 * RISER_SPACE) // 3
        width -= width % 10
        gate = (centre - width // 2, centre + width // 2)
        return {"S": (gate[0] - RISER_SPACE - width, gate[0] - RISER_SPACE), "G": gate,
                "D": (gate[1] + RISER_SPACE, gate[1] + RISER_SPACE + width)}

    def gates(self):
        return [340 + k * self.pitch for k in range(self.ng)]


@dataclass
class Ring:
    kind: str
    net: str
    rows: list
    box: tuple = (0, 0, 0, 0)

    @property
    def units(self):
        return [unit for row in self.rows for unit in row]


@dataclass
class LowPass:
    """The RF chain and CF of the low-pass, in nm; rows[0] holds RF1, whose free end is on the left."""
    resistor: str
    width: int
    length: int
    rows: list
    ring: tuple
    caps: list
    plate: tuple
    landing: int
    c_width: int
    c_length: int

    @property
    def left_end(self):
        return self.rows[0][0] - HEAD_VIA

    @property
    def right_end(self):
        return self.rows[0][0] + self.length + HEAD_VIA

    def free_end(self):
        """Head of the last resistor that is not joined to another one, as (x, y)."""
        x, y = self.rows[-1]
        on_right = len(self.rows) % 2 == 1
        return (self.right_end if on_right else self.left_end), y + self.width // 2


@dataclass
class Plan:
    core: object
    rings: list
    tracks: dict
    band: tuple
    spiral_origin: tuple
    keepout: int
    box: tuple
    low_pass: LowPass = None

    @property
    def size_um(self):
        x1, y1, x2, y2 = self.box
        return (x2 - x1) / 1000, (y2 - y1) / 1000


def keepout_um(spiral):
    w = gridfix(spiral.w * 0.5) * 2
    s = gridfix(spiral.s)
    d = gridfix(spiral.d * 0.5) * 2
    nr = spiral.nr_r
    dmin = round(float(minimum_inner(w * 1e-6, s * 1e-6, nr)) * 1e6, 6)
    if d < dmin:
        raise design_file.DesignError(
            f"[inductor] d_um of {spiral.d:g} um is under the inductor2 PCell's least inner diameter of "
            f"{dmin:.3f} um at w = {spiral.w:g} um, s = {spiral.s:g} um and nr_r = {nr}; the PCell would "
            f"enlarge it and draw TopMetal2 edges off 45 degrees")
    for _ in range(nr):
        d += 2 * (s + w + 0.01)
    return d - 2 * s + 60


def terminal_um(spiral):
    """Centre of the right spiral terminal, the left one is its mirror image."""
    w = gridfix(spiral.w * 0.5) * 2
    s = gridfix(spiral.s)
    if spiral.nr_r <= 2:
        return (w + s) / 2
    return gridfix(w / math.sqrt(2) + s / 2) + gridfix(s * 0.4143) + 0.02 + 1.5 * w + s


def low_pass_row(spec, left):
    """RF rows in a vss tie ring from x = left, with CF to the right, in a row whose bottom is y = 0."""
    width, length = nm(spec.r_w), nm(spec.r_l)
    ring_left = left + PSD_ENCLOSURE
    body_left = ring_left + RING + RES_CLEAR + RES_HEAD
    bottom = PSD_ENCLOSURE + RING + RES_CLEAR + RES_SIDE
    rows = [(body_left, bottom + index * (width + RES_SPACE)) for index in range(spec.r_count)]
    top_body = rows[-1][1] + width
    ring = (ring_left, PSD_ENCLOSURE, body_left + length + RES_HEAD + RES_CLEAR + RING,
            top_body + RES_SIDE + RES_CLEAR + RING)

    landing = ring[2] + LANDING
    plate_left = landing + PLATE_GAP
    c_width, c_length = nm(spec.c_w), nm(spec.c_l)
    caps = []
    for index in range(spec.c_count):
        x = plate_left + MIM_BORDER + index * (c_width + 2 * MIM_BORDER)
        caps.append((x, MIM_BORDER, x + c_width, MIM_BORDER + c_length))
    plate = (plate_left, 0, caps[-1][2] + MIM_BORDER, c_length + 2 * MIM_BORDER)
    return LowPass(spec.resistor, width, length, rows, ring, caps, plate, landing, c_width, c_length)


def _half(mos, name):
    return dict(name=name, kind=mos.kind, w=mos.w / 2, l=mos.l, ng=mos.ng // 2)


def _dummy(mos):
    return Unit("dummy", mos.kind, mos.finger, mos.l, 1)


def _abba(mos, first, second):
    a = Unit(**_half(mos, first["name"]), nets=first["nets"])
    b = Unit(**_half(mos, second["name"]), nets=second["nets"])
    a2 = Unit(**_half(mos, first["name"]), nets=first["nets"])
    b2 = Unit(**_half(mos, second["name"]), nets=second["nets"])
    return [_dummy(mos), a, b, b2, a2, _dummy(mos)]


def rows_of(core):
    nmos_pair = _abba(core.pair_n,
                      {"name": "M1", "nets": {"D": "outp", "G": "outn", "S": "tail"}},
                      {"name": "M2", "nets": {"D": "outn", "G": "outp", "S": "tail"}})
    pmos_pair = _abba(core.pair_p,
                      {"name": "M3", "nets": {"D": "outp", "G": "outn", "S": "vdd"}},
                      {"name": "M4", "nets": {"D": "outn", "G": "outp", "S": "vdd"}})

    if core.gate_on == "vtune":
        first = {"D": "outp", "G": "vtune", "S": "outp"}
        second = {"D": "outn", "G": "vtune", "S": "outn"}
    else:
        first = {"D": "vtune", "G": "outp", "S": "vtune"}
        second = {"D": "vtune", "G": "outn", "S": "vtune"}
    varactors = _abba(core.varactor, {"name": "MV1", "nets": first}, {"name": "MV2", "nets": second})

    # the tail is split around the diode when its finger count allows
    tail_nets = {"D": "tail", "G": "tail_gate" if core.filter else "ibias", "S": "vss"}
    diode = Unit("M6", "nmos", core.diode.w, core.diode.l, 1, {"D": "ibias", "G": "ibias", "S": "vss"})
    tail = core.tail
    if tail.ng % 2 == 0:
        mirror = [Unit(**_half(tail, "M5"), nets=tail_nets), diode, Unit(**_half(tail, "M5"), nets=tail_nets)]
    else:
        mirror = [diode, Unit("M5", "nmos", tail.w, tail.l, tail.ng, tail_nets)]
    mirror = [_dummy(core.diode)] + mirror + [_dummy(core.diode)]

    rings = [Ring("nmos", "vss", [nmos_pair, mirror]), Ring("pmos", "vdd", [pmos_pair, varactors])]
    turn_if_lower(rings, mirror)
    return rings


def turn_if_lower(rings, row):
    """Turn a row by 90 degrees when that lowers the band; its dummies then get risers to the rail."""
    others = [unit.size[1] for ring in rings for unit in ring.units if unit not in row]
    upright = max(others + [unit.size[1] for unit in row])
    turned = max(others + [max(unit.width, FOOTPRINT) for unit in row])
    if turned >= upright:
        return
    for unit in row:
        unit.turned = True
        if unit.dummy:
            unit.nets = {"S": "vss", "D": "vss", "G": "vss"}


def plan(source):
    if isinstance(source, (str, Path)):
        core = design_file.load(source)
    elif isinstance(source, dict):
        core = design_file.core(source)
    else:
        core = source
    rings = rows_of(core)
    for unit in (unit for ring in rings for unit in ring.units):
        if unit.finger < MIN_FINGER:
            raise design_file.DesignError(
                f"{unit.name} finger of {unit.finger / 1000:g} um is under the {MIN_FINGER / 1000:g} um "
                f"that the source and drain straps need")

    # track levels: supplies, tail gate and outp under the devices, tail, vtune and ibias over them, and outn
    # above every landing, so that no riser of one tank net runs under the other's track. outp goes under
    # because the break that its wire leaves in the outn strip then falls beside outn's few nmos risers
    row_top = max(unit.size[1] for ring in rings for unit in ring.units)
    ring_bottom = NWELL_ENCLOSURE
    levels = {}
    y = ring_bottom
    for pair in [("vss", "vdd")] + ([("tail_gate", None)] if core.filter else []):
        levels[pair] = (y, y + LOCAL_TRACK)
        y += LOCAL_TRACK + TRACK_SPACE
    levels["outp", None] = (y, y + TANK_TRACK)
    y += TANK_TRACK
    active_bottom = max(ring_bottom + RING + CLEAR, y)
    y += TRACK_SPACE
    for pair in (("tail", "vtune"), ("ibias", None)):
        levels[pair] = (y, y + LOCAL_TRACK)
        y += LOCAL_TRACK + TRACK_SPACE
    ring_top = active_bottom + row_top + CLEAR + RING

    # device rows
    x = PSD_ENCLOSURE
    for ring in rings:
        if ring.kind == "pmos":
            x += NWELL_ENCLOSURE
        left = x
        x += RING + CLEAR
        for unit in ring.units:
            if unit.turned:
                unit.x = x + BAR
                unit.y = active_bottom + (unit.footprint - unit.width) // 2
            else:
                unit.x = x + (unit.footprint - unit.width) // 2
                unit.y = active_bottom
            x += unit.size[0] + GAP
        x += CLEAR + RING - GAP
        ring.box = (left, ring_bottom, x, ring_top)
        x += NWELL_ENCLOSURE if ring.kind == "pmos" else WELL_GAP
    band_right = x

    # the gate pads are the highest landings
    landings = [unit.y + unit.finger + 165 + GATE_ZONE for ring in rings for unit in ring.units
                if not unit.turned and not unit.tied_to_ring]
    levels["outn", None] = (max([y] + landings), max([y] + landings) + TANK_TRACK)

    nmos_ring, pmos_ring = rings
    tracks = {}
    for pair, (y1, y2) in levels.items():
        if pair[0] in ("outn", "outp"):
            tracks[pair[0]] = (nmos_ring.box[0], y1, pmos_ring.box[2], y2)
            continue
        for ring, net in zip(rings, pair):
            if net:
                tracks[net] = (ring.box[0], y1, ring.box[2], y2)
    band_top = max(tracks["outn"][3], ring_top + NWELL_ENCLOSURE)

    # centre the band under the spiral
    shift = -band_right // 2
    for ring in rings:
        for unit in ring.units:
            unit.x += shift
        x1, y1, x2, y2 = ring.box
        ring.box = (x1 + shift, y1, x2 + shift, y2)
    tracks = {net: (x1 + shift, y1, x2 + shift, y2) for net, (x1, y1, x2, y2) in tracks.items()}
    band = (shift, 0, band_right + shift, band_top)

    # tank tracks reach under both terminals
    reach = nm(terminal_um(core.spiral) + core.spiral.w / 2) + 500
    for net in ("outn", "outp"):
        x1, y1, x2, y2 = tracks[net]
        tracks[net] = (min(x1, -reach), y1, max(x2, reach), y2)
    band = (min(band[0], -reach), 0, max(band[2], reach), band_top)

    keepout = nm(keepout_um(core.spiral))
    origin_y = band_top + TERMINAL_DROP
    spiral_box = (-keepout // 2, origin_y - TERMINAL_DROP, keepout - keepout // 2, origin_y + keepout)
    box = (min(band[0], spiral_box[0]), 0, max(band[2], spiral_box[2]), spiral_box[3])
    if not core.filter:
        return Plan(core, rings, tracks, band, (0, origin_y), keepout, box)
    return with_low_pass(Plan(core, rings, tracks, band, (0, origin_y), keepout, box))


def with_low_pass(layout_plan):
    """Put the low-pass row under the band and lift everything else above it."""
    nmos_ring, pmos_ring = layout_plan.rings
    column_room = PSD_ENCLOSURE + RING + RES_CLEAR + RES_HEAD - HEAD_VIA + COLUMN_CLEAR
    left = min(layout_plan.box[0], nmos_ring.box[0] - column_room)
    row = low_pass_row(layout_plan.core.filter, left)

    # the tie ring keeps the band's well gap where it lies under the pmos NWell
    well = (pmos_ring.box[0] - NWELL_ENCLOSURE, pmos_ring.box[2] + NWELL_ENCLOSURE)
    under_well = row.ring[0] < well[1] and row.ring[2] > well[0]
    lift = max(row.ring[3] + (WELL_GAP if under_well else RING_GAP), row.plate[3])

    for ring in layout_plan.rings:
        for unit in ring.units:
            unit.y += lift
        x1, y1, x2, y2 = ring.box
        ring.box = (x1, y1 + lift, x2, y2 + lift)
    tracks = {net: (x1, y1 + lift, x2, y2 + lift) for net, (x1, y1, x2, y2) in layout_plan.tracks.items()}

    # ibias comes down left of the nmos ring, tail_gate goes up at the landing
    column = row.left_end
    x1, y1, x2, y2 = tracks["ibias"]
    tracks["ibias"] = (min(x1, column - 350), y1, x2, y2)
    x1, y1, x2, y2 = tracks["tail_gate"]
    tracks["tail_gate"] = (min(x1, row.landing - 600), y1, max(x2, row.landing + 600), y2)

    band = layout_plan.band
    band = (min([band[0]] + [track[0] for track in tracks.values()]), lift,
            max([band[2]] + [track[2] for track in tracks.values()]), band[3] + lift)
    ox, oy = layout_plan.spiral_origin
    top = layout_plan.box[3] + lift
    box = (min(band[0], layout_plan.box[0], row.ring[0] - PSD_ENCLOSURE), 0,
           max(band[2], layout_plan.box[2], row.plate[2]), top)
    return Plan(layout_plan.core, layout_plan.rings, tracks, band, (ox, oy + lift), layout_plan.keepout, box, row)


def floorplan(design):
    """Bounding box (width_um, height_um) that the drawn vco_core will have."""
    return plan(design).size_um
