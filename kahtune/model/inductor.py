import numpy as np

MU0 = 4e-7 * np.pi
EPS0 = 8.8541878128e-12

# stack, sg13g2_typ.itf
TM2_SHEET = 0.011
TM2_THICKNESS = 3.0e-6
TM1_SHEET = 0.018
TM1_THICKNESS = 2.0e-6

# dielectrics from the bottom of TopMetal2 down to the substrate, (thickness, relative permittivity)
UNDER_TM2 = (
    (4.8e-6, 4.1),
    (1.34e-6, 4.1),
    (1.03e-6, 4.1),
    (1.03e-6, 4.1),
    (1.03e-6, 4.1),
    (0.92e-6, 4.1),
    (0.64e-6, 4.1),
    (0.04e-6, 6.5),
    (0.4e-6, 3.95),
    (0.4e-6, 8.85),
)
OXIDE_CAPACITANCE = EPS0 / sum(thickness / permittivity for thickness, permittivity in UNDER_TM2)

# Rparasitic in resistors_mod.lib
TC1 = 3.53e-3
TNOM = 27.0

# RSBLK, 50 ohm cm
SUBSTRATE_RESISTIVITY = 0.5

# current-sheet coefficients for an octagon
C1, C2, C3, C4 = 1.07, 2.29, 0.0, 0.19

GRID = 0.01e-6
SNAP = 0.005e-6
FEED = 30e-6
FEED_OVERHANG = 1e-6
KEEPOUT = 30e-6
TAN8 = np.sqrt(2.0) - 1.0


def _grid_fix(x):
    return np.floor(np.asarray(x) / SNAP + 1e-3) * SNAP


def _check(w, s, d, nr_r):
    w, s, d, nr_r = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (w, s, d, nr_r)))
    for name, value in (("w", w), ("s", s), ("d", d)):
        if not np.all(np.isfinite(value)) or np.any(value <= 0):
            raise ValueError(f"inductor2: {name} must be positive and finite, got {value}")
    if np.any(nr_r < 1) or np.any(nr_r != np.round(nr_r)):
        raise ValueError(f"inductor2: nr_r must be a whole number of turns from 1, got {nr_r}")
    return w, s, d, nr_r


def minimum_inner(w, s, nr_r):
    w, s, nr_r = (np.asarray(v, dtype=float) for v in (w, s, nr_r))
    var = 1.0 + np.sqrt(2.0)
    one = _grid_fix((s + 2 * w) * var / 2 + 2 * GRID) * 2
    two = _grid_fix((_grid_fix(w / np.sqrt(2) + s / 2) + _grid_fix(s * 0.4143) + 2 * GRID + w) * 2 * var + GRID)
    more = _grid_fix(((_grid_fix(w / np.sqrt(2) + s / 2) + _grid_fix(s * 0.4143)) * 2 + 2 * s + 4 * w) * var)
    return np.where(nr_r == 1, one, np.where(nr_r == 2, two, more))


def drawn(w, s, d, nr_r):
    """Width, spacing and inner dimension as the PCell draws them."""
    w, s, d, nr_r = _check(w, s, d, nr_r)
    w = _grid_fix(w / 2) * 2
    s = _grid_fix(s)
    d = _grid_fix(d / 2) * 2
    d = np.maximum(d, minimum_inner(w, s, nr_r))
    return w, s, d, nr_r


def pitch(w, s):
    return w + s + GRID


def outer_dimension(w, s, d, nr_r):
    w, s, d, nr_r = drawn(w, s, d, nr_r)
    return d + 2 * (nr_r - 1) * pitch(w, s) + 2 * w


def bounding_box(w, s, d, nr_r):
    """Width and height of the PCell including its keep-out octagon and the feed stubs below it."""
    w, s, d, nr_r = drawn(w, s, d, nr_r)
    keepout = d + 2 * nr_r * pitch(w, s) - 2 * s + 2 * KEEPOUT
    return keepout, keepout + FEED_OVERHANG


def inductance(w, s, d, nr_r):
    w, s, d, nr_r = drawn(w, s, d, nr_r)
    outer = d + 2 * (nr_r - 1) * pitch(w, s) + 2 * w
    mean = (outer + d) / 2
    fill = (outer - d) / (outer + d)
    return MU0 * nr_r**2 * mean * C1 / 2 * (np.log(C2 / fill) + C3 * fill + C4 * fill**2)


def turn_length(w, s, d, nr_r):
    w, s, d, nr_r = drawn(w, s, d, nr_r)
    return 8 * TAN8 * (nr_r * (d + w) + nr_r * (nr_r - 1) * pitch(w, s))


def feed_length(w, s, d, nr_r):
    w, s, d, nr_r = drawn(w, s, d, nr_r)
    return 2 * (FEED + FEED_OVERHANG + nr_r * w + (nr_r - 1) * s)


def skin_factor(thickness, sheet, freq):
    freq = np.asarray(freq, dtype=float)
    if np.any(freq <= 0):
        raise ValueError(f"inductor2: frequency must be positive, got {freq}")
    depth = np.sqrt(sheet * thickness / (np.pi * freq * MU0))
    ratio = thickness / depth
    return ratio / (1 - np.exp(-ratio))


def series_resistance(w, s, d, nr_r, temp=27.0, freq=2.6e9):
    w, s, d, nr_r = drawn(w, s, d, nr_r)
    turns = TM2_SHEET * turn_length(w, s, d, nr_r) / w * skin_factor(TM2_THICKNESS, TM2_SHEET, freq)

    # nr_r = 1 feeds on TopMetal2, otherwise TopMetal1 underpasses
    single = nr_r == 1
    sheet = np.where(single, TM2_SHEET, TM1_SHEET)
    thickness = np.where(single, TM2_THICKNESS, TM1_THICKNESS)
    feed = sheet * feed_length(w, s, d, nr_r) / w * skin_factor(thickness, sheet, freq)

    return (turns + feed) * (1 + TC1 * (np.asarray(temp, dtype=float) - TNOM))


def end_capacitance(w, s, d, nr_r):
    """Oxide capacitance of one end (half the spiral)."""
    w, s, d, nr_r = drawn(w, s, d, nr_r)
    return OXIDE_CAPACITANCE * w * turn_length(w, s, d, nr_r) / 2


def end_resistance(w, s, d, nr_r):
    """Substrate resistance of one end, from the spreading resistance of a disc of the spiral's footprint."""
    outer = outer_dimension(w, s, d, nr_r)
    radius = np.sqrt(2 * TAN8 * outer**2 / np.pi)
    return 2 * SUBSTRATE_RESISTIVITY / (4 * radius)


def impedance(w, s, d, nr_r, freq, temp=27.0, f0=2.6e9):
    """Differential impedance between p and m with sub grounded, as the subcircuit with shunt = 1."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    series = series_resistance(w, s, d, nr_r, temp, f0) + 1j * omega * inductance(w, s, d, nr_r)
    shunt = end_resistance(w, s, d, nr_r) + 1 / (1j * omega * end_capacitance(w, s, d, nr_r))
    return series * 2 * shunt / (series + 2 * shunt)


def effective_inductance(w, s, d, nr_r, freq, temp=27.0, f0=2.6e9):
    return impedance(w, s, d, nr_r, freq, temp, f0).imag / (2 * np.pi * np.asarray(freq, dtype=float))


def quality_factor(w, s, d, nr_r, freq, temp=27.0, f0=2.6e9):
    z = impedance(w, s, d, nr_r, freq, temp, f0)
    return z.imag / z.real


LIBRARY = """\
* inductor2 lumped pi-model, written by python -m kahtune.model.inductor
.subckt inductor2 p m sub w=2u s=2.1u d=15.48u nr_r=1 shunt=1 f0=2.6e9
.func gridfix(x) {{floor(x*2e8+1e-3)*5e-9}}

* drawn geometry
.param var={{1+sqrt(2)}}
.param wd={{gridfix(w/2)*2}}
.param sd={{gridfix(s)}}
.param dmin1={{gridfix((sd+2*wd)*var/2+2e-8)*2}}
.param dmin2={{gridfix((gridfix(wd/sqrt(2)+sd/2)+gridfix(sd*0.4143)+2e-8+wd)*2*var+1e-8)}}
.param dmin3={{gridfix(((gridfix(wd/sqrt(2)+sd/2)+gridfix(sd*0.4143))*2+2*sd+4*wd)*var)}}
.param dmin={{nr_r==1 ? dmin1 : nr_r==2 ? dmin2 : dmin3}}
.param dd={{max(gridfix(d/2)*2, dmin)}}
.param pitch={{wd+sd+{grid}}}
.param dout={{dd+2*(nr_r-1)*pitch+2*wd}}
.param turns={{8*(sqrt(2)-1)*(nr_r*(dd+wd)+nr_r*(nr_r-1)*pitch)}}
.param feed={{2*({feed}+nr_r*wd+(nr_r-1)*sd)}}

* series branch
.param fill={{(dout-dd)/(dout+dd)}}
.param lser={{{mu0}*nr_r*nr_r*(dout+dd)/2*{c1}/2*(ln({c2}/fill)+{c3}*fill+{c4}*fill*fill)}}
.param ttm2={{{tm2_thickness}/sqrt({tm2_sheet}*{tm2_thickness}/({pi}*f0*{mu0}))}}
.param ttm1={{{tm1_thickness}/sqrt({tm1_sheet}*{tm1_thickness}/({pi}*f0*{mu0}))}}
.param rturns={{{tm2_sheet}*turns/wd*ttm2/(1-exp(-ttm2))}}
.param rfeed={{nr_r==1 ? {tm2_sheet}*feed/wd*ttm2/(1-exp(-ttm2)) : {tm1_sheet}*feed/wd*ttm1/(1-exp(-ttm1))}}
L1 p x {{lser}}
R1 x m r={{rturns+rfeed}} tc1={tc1}

* substrate branches
* shunt=0 leaves them out, because the extraction writes them next to the instance
.param cox={{{oxide_capacitance}*wd*turns/2}}
.param rsub={{2*{resistivity}/(4*sqrt(2*(sqrt(2)-1)*dout*dout/{pi}))}}
.if (shunt==1)
Cp p np {{cox}}
Rp np sub {{rsub}}
Cm m nm {{cox}}
Rm nm sub {{rsub}}
.endif
.ends inductor2
"""


def library_text():
    return LIBRARY.format(
        grid=GRID, feed=FEED + FEED_OVERHANG, mu0=repr(MU0), pi=repr(np.pi),
        c1=C1, c2=C2, c3=C3, c4=C4,
        tm2_sheet=TM2_SHEET, tm2_thickness=TM2_THICKNESS, tm1_sheet=TM1_SHEET, tm1_thickness=TM1_THICKNESS,
        tc1=TC1, oxide_capacitance=repr(OXIDE_CAPACITANCE), resistivity=SUBSTRATE_RESISTIVITY,
    )


def figures(w, s, d, nr_r, f0=2.6e9, temps=(0.0, 27.0, 85.0)):
    rows = []
    for temp in temps:
        z = impedance(w, s, d, nr_r, f0, temp, f0)
        rows.append({
            "temp": temp,
            "inductance": z.imag / (2 * np.pi * f0),
            "resistance": z.real,
            "series_resistance": float(series_resistance(w, s, d, nr_r, temp, f0)),
            "q": z.imag / z.real,
        })
    return rows


def main(argv=None):
    import argparse
    import pathlib
    import tomllib

    parser = argparse.ArgumentParser(prog="python -m kahtune.model.inductor")
    parser.add_argument("--lib", default="models/inductor2.lib", help="subcircuit file to write")
    parser.add_argument("--table", metavar="TOML", help="print figures for the [inductor] table of a design file instead")
    args = parser.parse_args(argv)

    if args.table is None:
        pathlib.Path(args.lib).write_text(library_text())
        return

    with open(args.table, "rb") as handle:
        spec = tomllib.load(handle)["inductor"]
    geometry = (spec["w_um"] * 1e-6, spec["s_um"] * 1e-6, spec["d_um"] * 1e-6, int(spec["nr_r"]))
    w, s, d, nr_r = drawn(*geometry)
    width, height = bounding_box(*geometry)
    print(f"drawn w {w * 1e6:.3f} um, s {s * 1e6:.3f} um, d {d * 1e6:.3f} um (minimum {minimum_inner(w, s, nr_r) * 1e6:.3f} um), nr_r {int(nr_r)}")
    print(f"outer dimension {outer_dimension(*geometry) * 1e6:.3f} um, box with keep-out {width * 1e6:.2f} x {height * 1e6:.2f} um")
    print(f"series L {inductance(*geometry) * 1e9:.4f} nH, Cox per end {end_capacitance(*geometry) * 1e15:.2f} fF, "
          f"Rsub per end {end_resistance(*geometry):.1f} ohm")
    for row in figures(*geometry):
        print(f"{row['temp']:5.1f} C  L {row['inductance'] * 1e9:.4f} nH  Re(Z) {row['resistance']:.3f} ohm  "
              f"series R {row['series_resistance']:.3f} ohm  Q {row['q']:.2f}")


if __name__ == "__main__":
    main()
