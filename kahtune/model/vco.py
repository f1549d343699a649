from dataclasses import dataclass

import numpy as np

from kahtune.model import equations, inductor
from kahtune.model.fixture import CARDS

I_REFERENCE = 100e-6
F_OFFSET = 1e6
F_DESIGN = 2.6e9
VTUNE_LOW = 0.0
VTUNE_MID = 0.6
VTUNE_HIGH = 1.2

# the signed-off netlist is the extracted one, which sets the kit's pre_layout to 0
PRE_LAYOUT = 0

PHASES = 64
ITERATIONS = 40
TOLERANCE = 1e-6


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Bias:
    i_tail: float
    i_core: float
    common_mode: float
    v_tail: float
    v_overdrive_tail: float
    v_limit: float


@dataclass(frozen=True)
class Tank:
    frequency: float
    c_varactor: float
    c_side: float
    g_inductor: float
    g_varactor: float
    g_tank: float
    amplitude: float


@dataclass(frozen=True)
class Figures:
    corner: str
    vtune: float
    frequency: float
    amplitude: float
    i_core: float
    loop_gain: float
    g_active: float
    g_tank: float
    f_small_signal: float
    phase_noise: float
    fom: float
    common_mode: float
    v_tail: float


def _table(mos, values, density, what):
    if not mos.densities[0] <= density <= mos.densities[-1]:
        raise ModelError(f"{what} runs at {density:.3g} uA/um, outside the fitted {mos.densities[0]:g} to "
                         f"{mos.densities[-1]:g} uA/um")
    return float(np.interp(np.log(density), np.log(mos.densities), values))


def kp_at(mos, current, width_um, what="a device"):
    """mu Cox of eq. 11 at the device's current density, from the fitted gm^2 / (2 (W/L) I_D)."""
    return _table(mos, mos.kp_table, current * 1e6 / width_um, what)


def vgs_at(mos, current, width_um, what="a device"):
    return _table(mos, mos.vgs_table, current * 1e6 / width_um, what)


def bias(core, corner):
    """DC operating point, each pair at half the tail current and the tail's copy set by its drain voltage."""
    n, p, mirror = corner.nmos, corner.pmos, corner.nmos_mirror
    diode = vgs_at(mirror, I_REFERENCE, core.diode.w, "the mirror diode")
    i_tail = core.tail.ng * I_REFERENCE
    for _ in range(ITERATIONS):
        half = i_tail / 2
        common_mode = corner.vdd - vgs_at(p, half, core.pair_p.w, "the PMOS pair")
        v_tail = common_mode - vgs_at(n, half, core.pair_n.w, "the NMOS pair")
        copied = core.tail.ng * I_REFERENCE * (1 + mirror.lambda_ * v_tail) / (1 + mirror.lambda_ * diode)
        if abs(copied - i_tail) < TOLERANCE * i_tail:
            break
        i_tail = copied
    else:
        raise ModelError(f"the bias at {corner.name} did not settle in {ITERATIONS} iterations")
    overdrive = np.sqrt(2 * i_tail / (kp_at(mirror, i_tail, core.tail.w, "the tail") * core.tail.w / core.tail.l))

    # the tank swings between the rails less the tail's saturation voltage
    v_limit = corner.vdd - overdrive
    return Bias(i_tail, i_tail + I_REFERENCE, float(common_mode), float(v_tail), float(overdrive), float(v_limit))


def card(entry, name, pre_layout):
    """An entry's grid called name, as fitted at the kit's pre_layout (0 extracted, 1 schematic)."""
    netlists = {value: netlist for netlist, value in CARDS.items()}
    if isinstance(pre_layout, bool) or pre_layout not in netlists:
        raise ModelError(f"pre_layout {pre_layout!r} is none of {', '.join(map(str, netlists))}")
    return getattr(entry, f"{name}_{netlists[pre_layout]}")


def varactor_capacitance(fit, core, vtune, common_mode, swing, pre_layout=PRE_LAYOUT):
    """Capacitance of one varactor at the fundamental, its C-V weighted by cos^2 over one cycle of the node."""
    length = core.varactor.l
    shortest, longest = fit.lengths_um[0], fit.lengths_um[-1]
    if not shortest <= length <= longest:
        raise ModelError(f"varactor length {length} um lies outside the fitted {shortest} to {longest} um")
    if not fit.vtune[0] <= vtune <= fit.vtune[-1]:
        raise ModelError(f"vtune {vtune} V lies outside the fitted C-V grid {fit.vtune[0]} to {fit.vtune[-1]} V")
    c_grid = length * 1e-6 * card(fit, "c_area", pre_layout) + card(fit, "c_width", pre_layout)

    theta = (np.arange(PHASES) + 0.5) * 2 * np.pi / PHASES
    node = np.clip(common_mode + swing * np.sin(theta), fit.node[0], fit.node[-1])
    rows = np.array([np.interp(node, fit.node, row) for row in c_grid])
    per_width = np.array([np.interp(vtune, fit.vtune, rows[:, k]) for k in range(PHASES)])
    weight = np.cos(theta) ** 2
    return float(core.varactor.w * 1e-6 * np.sum(per_width * weight) / np.sum(weight))


def _bilinear(grid, rows, columns, row, column):
    """grid[rows, columns] at the points (row, column), held at its edges."""
    rows, columns = np.asarray(rows), np.asarray(columns)
    row = np.clip(row, rows[0], rows[-1])
    column = np.clip(column, columns[0], columns[-1])
    i = np.clip(np.searchsorted(rows, row, side="right") - 1, 0, len(rows) - 2)
    j = np.clip(np.searchsorted(columns, column, side="right") - 1, 0, len(columns) - 2)
    u = (row - rows[i]) / (rows[i + 1] - rows[i])
    v = (column - columns[j]) / (columns[j + 1] - columns[j])
    return ((1 - u) * (1 - v) * grid[i, j] + u * (1 - v) * grid[i + 1, j]
            + (1 - u) * v * grid[i, j + 1] + u * v * grid[i + 1, j + 1])


def device_capacitance(core, corner, operating, swing, pre_layout=PRE_LAYOUT):
    """Capacitance of the two pairs at one tank node at the fundamental, over one cycle of the swing.

    The node holds the drain of one device and the gate of the other in each pair, and its partner node
    moves the other way, so the drain side counts C_dd + C_dg and the gate side C_gg + C_gd."""
    theta = (np.arange(PHASES) + 0.5) * 2 * np.pi / PHASES
    node = operating.common_mode + swing * np.sin(theta)
    other = operating.common_mode - swing * np.sin(theta)
    n, p = corner.nmos, corner.pmos
    n_drain, n_gate = card(n, "c_drain", pre_layout), card(n, "c_gate", pre_layout)
    p_drain, p_gate = card(p, "c_drain", pre_layout), card(p, "c_gate", pre_layout)
    low, high = operating.v_tail, corner.vdd
    nmos = (_bilinear(n_drain, n.cv_vgs, n.cv_vds, other - low, node - low)
            + _bilinear(n_gate, n.cv_vgs, n.cv_vds, node - low, other - low))
    pmos = (_bilinear(p_drain, p.cv_vgs, p.cv_vds, high - other, high - node)
            + _bilinear(p_gate, p.cv_vgs, p.cv_vds, high - node, high - other))
    total = core.pair_n.w * 1e-6 * nmos + core.pair_p.w * 1e-6 * pmos
    weight = np.cos(theta) ** 2
    return float(np.sum(total * weight) / np.sum(weight))


def inductor_side(core, temp, freq):
    """One half of the spiral as the paper's pi-model side: (C_pL, g_L) from eq. 8, 9 and 14."""
    spiral = core.spiral
    geometry = (spiral.w * 1e-6, spiral.s * 1e-6, spiral.d * 1e-6, spiral.nr_r)
    l_diff = float(inductor.inductance(*geometry))
    r_diff = float(inductor.series_resistance(*geometry, temp=temp, freq=freq))
    r_parallel, c_parallel = equations.series_to_parallel(
        inductor.end_resistance(*geometry), inductor.end_capacitance(*geometry), freq)
    g_inductor = equations.inductor_conductance(r_parallel, r_diff / 2, l_diff / 2, freq)
    return l_diff, float(c_parallel), float(g_inductor)


def tank(core, corner, operating, vtune, swing=True, pre_layout=PRE_LAYOUT):
    """Resonance, conductance and amplitude of the loaded tank, solved with the swing that eq. 20 gives.

    With swing false the varactor is taken at the operating point, as the small-signal loop gain sees it."""
    varactor = core.varactor
    amplitude = operating.v_limit
    frequency = F_DESIGN
    for _ in range(ITERATIONS):
        node_swing = amplitude / 2 if swing else 0.0
        c_varactor = varactor_capacitance(corner.varactor, core, vtune, operating.common_mode, node_swing, pre_layout)
        c_devices = device_capacitance(core, corner, operating, node_swing, pre_layout)
        l_diff, c_inductor, g_inductor = inductor_side(core, corner.temp, frequency)
        c_side = c_varactor + c_devices + c_inductor
        new_frequency = 1 / (2 * np.pi * np.sqrt(l_diff * c_side / 2))
        r_series = equations.varactor_series_resistance(
            varactor.w * 1e-6, varactor.l * 1e-6, varactor.ng, corner.varactor.sheet_channel, corner.varactor.sheet_poly)
        g_varactor = float(equations.varactor_conductance(c_varactor, r_series, new_frequency))
        g_tank = float(equations.tank_conductance(corner.nmos.lambda_, corner.pmos.lambda_, operating.i_tail,
                                                  g_varactor, g_inductor))
        new_amplitude = float(equations.tank_amplitude(operating.i_tail, g_tank, operating.v_limit))
        settled = abs(new_frequency - frequency) < TOLERANCE * frequency and abs(new_amplitude - amplitude) < TOLERANCE
        frequency, amplitude = float(new_frequency), new_amplitude
        if settled:
            return Tank(frequency, c_varactor, c_side, g_inductor, g_varactor, g_tank, amplitude)
    raise ModelError(f"the tank at {corner.name}, Vtune {vtune} V did not settle in {ITERATIONS} iterations")


def evaluate(core, corner, vtune, pre_layout=PRE_LAYOUT):
    """The equation model's figures of one design at one corner and tuning voltage, with the tank devices'
    capacitance at the kit's pre_layout (0 as extracted, 1 as in the schematic)."""
    if core.gate_on != "vtune":
        raise ModelError("the C-V fit holds the varactor with its gate on vtune only")
    operating = bias(core, corner)
    large = tank(core, corner, operating, vtune, pre_layout=pre_layout)
    small = tank(core, corner, operating, vtune, swing=False, pre_layout=pre_layout)

    n, p = corner.nmos, corner.pmos
    half = operating.i_tail / 2
    g_active = float(equations.active_conductance(
        kp_at(n, half, core.pair_n.w, "the NMOS pair"), core.pair_n.w * 1e-6,
        kp_at(p, half, core.pair_p.w, "the PMOS pair"), core.pair_p.w * 1e-6, core.pair_n.l * 1e-6, operating.i_tail,
        core.pair_p.l * 1e-6))

    l_diff = inductor_side(core, corner.temp, large.frequency)[0]
    g_d0_n = equations.channel_conductance(operating.i_tail, core.pair_n.l * 1e-6, n.e_sat)
    g_d0_p = equations.channel_conductance(operating.i_tail, core.pair_p.l * 1e-6, p.e_sat)
    noise = float(equations.phase_noise(F_OFFSET, l_diff, large.frequency, large.amplitude, large.g_inductor,
                                        large.g_varactor, n.gamma, p.gamma, g_d0_n, g_d0_p, corner.temp))
    power = corner.vdd * operating.i_core
    return Figures(
        corner=corner.name,
        vtune=vtune,
        frequency=large.frequency,
        amplitude=large.amplitude,
        i_core=operating.i_core,
        loop_gain=float(equations.loop_gain(g_active, small.g_tank)),
        g_active=g_active,
        g_tank=small.g_tank,
        f_small_signal=small.frequency,
        phase_noise=noise,
        fom=float(equations.figure_of_merit(noise, power, large.frequency, F_OFFSET)),
        common_mode=operating.common_mode,
        v_tail=operating.v_tail,
    )


def sweep(core, corners, vtunes=(VTUNE_LOW, VTUNE_MID, VTUNE_HIGH), pre_layout=PRE_LAYOUT):
    """{(corner, vtune): Figures} over the given fixture corners."""
    return {(corner.name, vtune): evaluate(core, corner, vtune, pre_layout) for corner in corners for vtune in vtunes}
