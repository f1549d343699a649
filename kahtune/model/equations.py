import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def _values(kind, **named):
    """Return the arguments as float arrays, refusing non-finite ones and, for kind, non-positive or negative ones."""
    arrays = []
    for name, value in named.items():
        try:
            array = np.asarray(value, dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{name} must be a number, got {value!r}") from None
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} must be finite, got {value!r}")
        if kind == "positive" and np.any(array <= 0):
            raise ValueError(f"{name} must be positive, got {value!r}")
        if kind == "nonnegative" and np.any(array < 0):
            raise ValueError(f"{name} must not be negative, got {value!r}")
        arrays.append(array)
    return arrays[0] if len(arrays) == 1 else arrays


def _positive(**named):
    return _values("positive", **named)


def _nonnegative(**named):
    return _values("nonnegative", **named)


def _finite(**named):
    return _values("finite", **named)


# parasitics
def series_to_parallel(r_series, c_series, freq):
    r, c, freq = _positive(r_series=r_series, c_series=c_series, freq=freq)
    omega = 2 * np.pi * freq
    factor = 1 + (omega * r * c) ** 2
    return factor / (omega**2 * r * c**2), c / factor


def varactor_series_resistance(width, length, fingers, sheet_channel, sheet_poly):
    # the paper's first sheet is the n-well of an accumulation varactor, here the inversion channel of the PMOS
    width, length, fingers, sheet_channel = _positive(
        width=width, length=length, fingers=fingers, sheet_channel=sheet_channel)
    sheet_poly = _nonnegative(sheet_poly=sheet_poly)

    # eq. 1 is read per finger (W_f = W_v / N_g), so that N_g fingers of one size cut R_sv by N_g, and the
    # printed poly term, which is not in ohms as set, is taken over the finger's squares W_f / l
    finger = width / fingers
    return (sheet_channel * length / finger + sheet_poly * finger / length) / (12 * fingers)


def inductor_conductance(r_parallel, r_series, l_series, freq):
    r_parallel, l_series, freq = _positive(r_parallel=r_parallel, l_series=l_series, freq=freq)
    r_series = _nonnegative(r_series=r_series)
    return 1 / r_parallel + r_series / (2 * np.pi * freq * l_series) ** 2


def varactor_conductance(c_varactor, r_series, freq):
    c_varactor, freq = _positive(c_varactor=c_varactor, freq=freq)
    r_series = _nonnegative(r_series=r_series)
    return (c_varactor * 2 * np.pi * freq) ** 2 * r_series


# start-up
def active_conductance(kp_n, width_n, kp_p, width_p, length, i_bias, length_p=None):
    """Eq. 11, with one channel length for both pairs as printed, or the PMOS pair's own where length_p is given."""
    length_p = length if length_p is None else length_p
    kp_n, width_n, kp_p, width_p, length, i_bias, length_p = _positive(
        kp_n=kp_n, width_n=width_n, kp_p=kp_p, width_p=width_p, length=length, i_bias=i_bias, length_p=length_p)
    return (np.sqrt(kp_n * width_n / length * i_bias) + np.sqrt(kp_p * width_p / length_p * i_bias)) / 2


def tank_conductance(lambda_n, lambda_p, i_bias, g_varactor, g_inductor):
    lambda_n, lambda_p, g_varactor, g_inductor = _nonnegative(
        lambda_n=lambda_n, lambda_p=lambda_p, g_varactor=g_varactor, g_inductor=g_inductor)
    i_bias = _positive(i_bias=i_bias)
    return ((lambda_n + lambda_p) * i_bias / 2 + g_varactor + g_inductor) / 2


def startup_margin(g_active, g_tank, alpha_min=2.0):
    g_active = _finite(g_active=g_active)
    g_tank, alpha_min = _positive(g_tank=g_tank, alpha_min=alpha_min)
    return g_active - alpha_min * g_tank


def loop_gain(g_active, g_tank):
    g_active = _finite(g_active=g_active)
    g_tank = _positive(g_tank=g_tank)
    return g_active / g_tank


def pmos_width(width_n, mobility_n, mobility_p):
    width_n, mobility_n, mobility_p = _positive(width_n=width_n, mobility_n=mobility_n, mobility_p=mobility_p)
    return mobility_n / mobility_p * width_n


# tank capacitance
def tank_capacitance_max(f_min, l_tank):
    f_min, l_tank = _positive(f_min=f_min, l_tank=l_tank)
    return 1 / ((2 * np.pi * f_min) ** 2 * l_tank)


def varactor_capacitance_max(c_tank_max, c_gs_n, c_gs_p, c_inductor, c_load=0.0):
    c_tank_max = _positive(c_tank_max=c_tank_max)
    c_gs_n, c_gs_p, c_inductor, c_load = _nonnegative(
        c_gs_n=c_gs_n, c_gs_p=c_gs_p, c_inductor=c_inductor, c_load=c_load)
    return 2 * c_tank_max - (c_gs_n + c_gs_p + c_inductor + c_load)


def varactor_width(c_varactor_max, c_ox, length):
    c_varactor_max, c_ox, length = _positive(c_varactor_max=c_varactor_max, c_ox=c_ox, length=length)
    return c_varactor_max / (c_ox * length)


# constraints
def tuning_margins(l_tank, c_tank_min, c_tank_max, f_min, f_max):
    l_tank, c_tank_min, c_tank_max, f_min, f_max = _positive(
        l_tank=l_tank, c_tank_min=c_tank_min, c_tank_max=c_tank_max, f_min=f_min, f_max=f_max)
    low = f_min - 1 / (2 * np.pi * np.sqrt(l_tank * c_tank_max))
    high = 1 / (2 * np.pi * np.sqrt(l_tank * c_tank_min)) - f_max
    return low, high


def diameter_margin(d, d_max):
    d, d_max = _positive(d=d, d_max=d_max)
    return d_max - d


def current_margin(i_bias, i_max):
    i_bias, i_max = _positive(i_bias=i_bias, i_max=i_max)
    return i_max - i_bias


def tank_amplitude(i_bias, g_tank, v_limit):
    i_bias, g_tank, v_limit = _positive(i_bias=i_bias, g_tank=g_tank, v_limit=v_limit)
    return np.minimum(4 * i_bias / (np.pi * g_tank), v_limit)


def amplitude_margin(v_tank, v_tank_min):
    v_tank, v_tank_min = _positive(v_tank=v_tank, v_tank_min=v_tank_min)
    return v_tank - v_tank_min


def phase_noise_margin(pn_dbc, pn_spec_dbc):
    pn_dbc, pn_spec_dbc = _finite(pn_dbc=pn_dbc, pn_spec_dbc=pn_spec_dbc)
    return pn_spec_dbc - pn_dbc


def worst_margin(margins):
    margins = _finite(margins=margins).ravel()
    if margins.size == 0:
        raise ValueError("margins is empty")
    index = int(np.argmin(margins))
    return float(margins[index]), index


# phase noise and figure of merit
def channel_conductance(i_bias, length, e_sat):
    i_bias, length, e_sat = _positive(i_bias=i_bias, length=length, e_sat=e_sat)
    return i_bias / (length * e_sat)


def phase_noise(f_offset, l_tank, f0, v_tank, g_inductor, g_varactor, gamma_n, gamma_p, g_d0_n, g_d0_p, temp_c):
    f_offset, l_tank, f0, v_tank, gamma_n, gamma_p = _positive(
        f_offset=f_offset, l_tank=l_tank, f0=f0, v_tank=v_tank, gamma_n=gamma_n, gamma_p=gamma_p)
    g_inductor, g_varactor, g_d0_n, g_d0_p = _nonnegative(
        g_inductor=g_inductor, g_varactor=g_varactor, g_d0_n=g_d0_n, g_d0_p=g_d0_p)
    temp = _finite(temp_c=temp_c) + ZERO_CELSIUS
    if np.any(temp <= 0):
        raise ValueError(f"temp_c must be above absolute zero, got {temp_c!r}")

    shape = l_tank**2 * (2 * np.pi * f0) ** 4 / (16 * np.pi**2 * f_offset**2 * v_tank**2)
    noise = 2 * BOLTZMANN * temp * (g_inductor + g_varactor + gamma_n * g_d0_n + gamma_p * g_d0_p)
    if np.any(noise == 0):
        raise ValueError("g_inductor, g_varactor, g_d0_n and g_d0_p are all zero, so there is no noise to scale")
    return 10 * np.log10(shape * noise)


def figure_of_merit(pn_dbc, power_w, f0, f_offset):
    # sign flipped from eq. 24 as printed, so the result is positive as in the paper's Table 7
    pn_dbc = _finite(pn_dbc=pn_dbc)
    power_w, f0, f_offset = _positive(power_w=power_w, f0=f0, f_offset=f_offset)
    return -(pn_dbc + 10 * np.log10(power_w / 1e-3)) + 20 * np.log10(f0 / f_offset)
