inductor2 model
===============

The tank inductor is the kit's inductor2 PCell (library SG13_dev), an octagonal symmetric spiral in
TopMetal2 with TopMetal1 underpasses at the crossings. The kit has no simulation model for it, so the
project describes it with a lumped pi-model. The subcircuit ``inductor2`` in ``models/inductor2.lib``
is written from ``kahtune/model/inductor.py``, which holds the same equations as numpy functions and
is the only place where the stack constants are kept. The file is regenerated with
``python -m kahtune.model.inductor`` and a test requires the committed copy to match.

Subcircuit
----------

.. code-block:: spice

   .subckt inductor2 p m sub w=2u s=2.1u d=15.48u nr_r=1 shunt=1 f0=2.6e9

.. list-table::
   :header-rows: 1

   * - Pin or parameter
     - Meaning
   * - ``p``, ``m``
     - The two ends of the spiral (PCell pins LA and LB)
   * - ``sub``
     - Substrate, tied to ``vss`` in the core
   * - ``w``, ``s``, ``d``, ``nr_r``
     - PCell width, spacing, inner dimension and number of turns, in metres and turns
   * - ``shunt``
     - 1 for the schematic, 0 for the project's extracted netlist
   * - ``f0``
     - Frequency at which the skin factor of ``R1`` is evaluated

The series branch is ``L1`` from ``p`` to an internal node and ``R1`` from there to ``m``. Each end
has a substrate branch to ``sub``, Cox in series with Rsub (``Cp`` and ``Rp`` at ``p``, ``Cm`` and
``Rm`` at ``m``). With shunt = 0 both substrate branches are left out, so the subcircuit is the
series branch alone and has no path from ``p`` or ``m`` to ``sub``. The extraction then writes the
same two branches as explicit elements (see Extraction of vco_core). The branches sit in an
ngspice ``.if`` block on the instance parameter, so the file is read by ngspice only. The shunt
parameter must be 0 or 1.

Drawn geometry
--------------

The model uses the geometry as the PCell draws it, which was read from ``inductors_code.py``
and checked against built GDS files.

* ``w`` and ``d`` are snapped down to 0.01 um and ``s`` to 0.005 um.
* ``d`` is the inner dimension (flat to flat) of the innermost turn. A ``d`` below the PCell's own
  minimum (``inductor_minD`` in the kit's ``utility_functions.py``) is silently raised to that
  minimum, for example 14.76 um at w = 2 um, s = 2.1 um, nr_r = 1 and 123.965 um at w = 8 um,
  s = 2.1 um, nr_r = 5. The model raises it in the same way.
* Each turn is a regular octagonal band of width ``w``. The inner dimension grows by
  2 (w + s + 0.01 um) from one turn to the next, so the outer dimension is
  D_out = d + 2 (nr_r - 1)(w + s + 0.01 um) + 2 w.
* The turns are joined by crossings at the top and bottom of the spiral. One half of each crossing is
  TopMetal2 and the other is TopMetal1, connected by TopVia2 arrays. For an odd nr_r the outermost
  turn is closed by a TopMetal2 bar at the top, for an even nr_r at the bottom.
* Both ends start at the innermost turn. The feed lines run straight down to the pins at y = -1 um,
  on TopMetal2 for nr_r = 1 and on TopMetal1 under the other turns for nr_r above 1. The pins are
  centred at y = 0 and the outer edge of the spiral starts at y = 30 um.
* The keep-out octagon (IND, NoRCX, PWell block and no-fill layers) reaches 30.01 um beyond the outer
  edge, so the cell box is (D_out + 60.02 um) wide and 1 um taller than that, the extra being the
  pin stubs below it.

Equations
---------

The series inductance is the current-sheet expression of Mohan et al. ("Simple Accurate Expressions
for Planar Spiral Inductances", section III) with the octagon coefficients
c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19:

.. math::

   L_s = \frac{\mu_0 n^2 d_{avg} c_1}{2}\left(\ln\frac{c_2}{\rho} + c_3\rho + c_4\rho^2\right),
   \qquad d_{avg} = \frac{D_{out} + d}{2}, \qquad \rho = \frac{D_{out} - d}{D_{out} + d}

The series resistance sums the turns on TopMetal2 and the two feed lines, each as sheet resistance
times squares and times the skin factor of Yue and Wong ("Physical Modeling of Spiral Inductors on
Silicon", section II) evaluated at f0:

.. math::

   R_s(T) = \sum R_\square \frac{l}{w}\,\frac{t/\delta}{1 - e^{-t/\delta}}\,
   \bigl(1 + TC_1 (T - 27\,^\circ\mathrm{C})\bigr), \qquad \delta = \sqrt{\frac{R_\square t}{\pi f_0 \mu_0}}

The turn length is the perimeter of the centre line of every turn, 8 tan(22.5 deg)(d_i + w). The
feed length is 2 (31 um + nr_r w + (nr_r - 1) s). Because the skin factor is taken at f0, ``R1`` is a
fixed value and is not the DC resistance at low frequency.

The temperature coefficient is TC1 = 3.53e-3 /K from the kit's aluminium parasitic resistor model
(subcircuit ``Rparasitic`` in the ngspice ``resistors_mod.lib``), which is applied with ``tc1`` on
``R1``. ngspice uses the circuit temperature with TNOM = 27 C, so R1 is 0.905 of its 27 C value at
0 C and 1.205 at 85 C. Note that the SG13G2 Process Specification (section 2.13) lists
3800 ppm/K for the TopMetal2 sheet resistance, which the model does not use.

Each end carries half of the oxide capacitance of the TopMetal2 turns, Cox = C_a w l / 2, where C_a
is the series capacitance per area of the dielectrics between TopMetal2 and the substrate. The
substrate resistance of each end is twice the spreading resistance of a disc of the spiral's
footprint on a half-space of the substrate resistivity, Rsub = 2 rho_sub / (4 a), with
pi a^2 = 2 (sqrt 2 - 1) D_out^2.

``end_capacitance(w, s, d, nr_r)`` returns Cox in farads and ``end_resistance(w, s, d, nr_r)``
returns Rsub in ohms, both for one end and for dimensions in metres. The extraction writes exactly
these values as a capacitor and a resistor in series from each end to vss beside an instance with
shunt = 0. The extracted tank therefore has the same substrate branches as shunt = 1 at every
frequency, and no frequency enters the conversion. Cox alone from each end to ground is not
equivalent. At the design geometry it raises L at 2.6 GHz by 2.4 % and Q by 16 %, because the
substrate loss is gone.

Stack data
----------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - TopMetal2 thickness, sheet resistance
     - 3.0 um, 0.011 ohm/sq
     - Kit ITF ``sg13g2_typ.itf``, layer TopMetal2
   * - TopMetal1 thickness, sheet resistance
     - 2.0 um, 0.018 ohm/sq
     - Kit ITF, layer TopMetal1
   * - Dielectric below TopMetal2
     - 11.63 um in ten layers (oxTopMetal1 down to Trench), 3.18 aF/um2 in series
     - Kit ITF, dielectric layers
   * - Substrate resistivity
     - 50 ohm cm (37.5 to 62.5)
     - SG13G2 Process Specification Rev. 1.2, section 2.13, RSBLK
   * - Temperature coefficient
     - 3.53e-3 /K
     - Kit model ``Rparasitic`` in ``resistors_mod.lib``

The ITF places each conductor at the bottom of the dielectric listed above it, so the height of
TopMetal2 is the sum of the dielectric thicknesses alone. The layer thicknesses of the process
specification (section 2.16) give about 11.2 um over shallow trench. The PCell draws a PWell block
under the spiral, so the substrate there is the bulk wafer of RSBLK.

Results at 2.6 GHz
------------------

At the first point's geometry (w = 8 um, s = 2.1 um, d = 152 um, nr_r = 5; outer dimension 248.88 um, box 308.90 um by 309.90 um with the keep-out) ``python -m kahtune.model.inductor --table design/vco_core.toml`` printed, on 2026-12-24 at 23:02 UTC, a series L of 7.613 nH, Cox of 42.24 fF and Rsub of 1956.1 ohm per end, and at 2.6 GHz with shunt = 1:

=============  ======  ===========  ======
Temperature    L (nH)  Re(Z) (ohm)  Q
=============  ======  ===========  ======
0 C            7.703   11.920       10.56
27 C           7.700   12.897       9.75
85 C           7.695   14.994       8.38
=============  ======  ===========  ======

The figures below are for w = 8 um, s = 2.1 um, d = 129 um and nr_r = 5, the geometry of
``design/vco_core.toml`` when the ngspice runs were made. The PCell draws it as given, above its least inner dimension of 123.965 um, with an
outer dimension of 225.88 um and a box of 285.90 um by 286.90 um with the keep-out. L, Re(Z) and Q
are those of the differential impedance between ``p`` and ``m`` with ``sub`` grounded and
shunt = 1.

.. list-table::
   :header-rows: 1

   * - Temperature
     - L (nH)
     - Re(Z) (ohm)
     - R1 (ohm)
     - Q
   * - 0 C
     - 6.443
     - 9.872
     - 8.058
     - 10.66
   * - 27 C
     - 6.441
     - 10.738
     - 8.907
     - 9.80
   * - 85 C
     - 6.437
     - 12.598
     - 10.731
     - 8.35

L, Re(Z) and Q come from the ngspice AC runs of ``pytest tests/test_inductor.py`` (folders
``build/inductor/ac_0c``, ``ac_27c`` and ``ac_85c``, 2026-12-24 21:51 UTC). R1 comes from
``python -m kahtune.model.inductor --table design/vco_core.toml`` (2026-12-24), which
prints the same L, Re(Z) and Q. The same command gives the series inductance (6.385 nH) and the
substrate branch of each end:

.. list-table::
   :header-rows: 1

   * - Per end
     - Function
     - Value
   * - Cox
     - ``end_capacitance``
     - 37.40 fF
   * - Rsub
     - ``end_resistance``
     - 2155.3 ohm

The 2.4 % and 16 % for Cox alone come from the runs ``shunt1_bare_c`` and ``shunt0_bare_c`` of the
same pytest session (L 6.441 against 6.594 nH, Q 9.80 against 11.33).

Partial-inductance check
------------------------

``kahtune/model/spiral.py`` computes the inductance a second way, from a GDS file that holds the
PCell. It reads TopMetal2 (134/0), TopMetal1 (126/0) and TopVia2 (133/0), takes the centre line of
every conductor shape, joins the pieces from one pin to the other (a change of layer only where a
via lies in the overlap) and sums the self inductance of every straight segment and the mutual
inductance of every pair (Greenhouse, "Design of Planar Rectangular Microelectronic Inductors").
Self terms are Grover's formula for a rectangular bar. Mutual terms use Grover's exact formulas for
parallel filaments and for coplanar filaments at an angle, which carry the cosine of the angle and
the sign of the current direction. Perpendicular segments do not couple. The sum runs from pin to
pin and therefore includes the feed lines, which the closed form leaves out.

.. list-table::
   :header-rows: 1

   * - Geometry (w, s, d in um, nr_r)
     - Closed form (nH)
     - Partial sum, pin to pin (nH)
     - Closed form against partial sum
   * - 8, 2.1, 90 (drawn 123.965), 5
     - 6.123
     - 5.886
     - +4.0 %
   * - 10, 2.1, 150, 2
     - 1.335
     - 1.266
     - +5.4 %
   * - 6, 3, 120, 4
     - 3.902
     - 3.701
     - +5.5 %
   * - 2, 2.1, 15.48, 1
     - 0.0352
     - 0.0416
     - -15.4 %

The figures come from ``spiral.gds_inductance`` on GDS files built with ``spiral.build`` in
``build/inductor`` (2026-12-24). Without the feed lines the closed form is 7 to 9 % above the partial
sum for the first three rows. In the last row the feed pair is larger than the spiral, which is why
the single-turn default is compared with the PCell's lEstim (33.303 pH, a fixed default of the
PCell, not computed from the geometry) only.

Loading the PCell library
-------------------------

The kit's PCells can be used from a plain Python process with the klayout module.
``spiral.load_pcell_library()`` appends ``python`` and ``python/pycell4klayout-api/source/python``
under ``$KLAYOUT_PATH`` (by default ``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout``) to ``sys.path`` and
imports ``sg13g2_pycell_lib``, which registers library SG13_dev as a side effect. After that,
``layout.create_cell("inductor2", "SG13_dev", {"w": "8u", "s": "2.1u", "d": "90u", "nr_r": 5})``
returns the PCell variant.

Verification
------------

.. list-table::
   :header-rows: 1

   * - Test
     - Requirement
   * - ``test_subcircuit_matches_python``
     - ngspice AC of the subcircuit against the Python model at three geometries and at 0, 27 and
       85 C, L and Q and the Re(Z) ratios within 1 %
   * - ``test_series_resistance_follows_rparasitic``
     - Re(Z) at 1 MHz is R1, with ratios 0.905 and 1.205 within 1 %
   * - ``test_shunt_zero_with_explicit_branches_matches_shunt_one``
     - shunt = 0 with ``end_capacitance`` and ``end_resistance`` in series from each end to ground
       gives L and Q of shunt = 1 within 0.1 % at 2.6 and 1.2 GHz, at the design geometry and at
       10, 2.1, 150, 2
   * - ``test_capacitor_without_its_resistor_misses_shunt_one``
     - Cox alone from each end to ground differs from shunt = 1 by more than 0.5 % in L and in Q,
       so the 0.1 % above can tell the two forms apart
   * - ``test_shunt_zero_is_the_series_branch``
     - shunt = 0 alone gives Re(Z) = R1 and Im(Z) = 2 pi f0 L within 0.1 % at 2.6 GHz
   * - ``test_shunt_zero_has_no_dc_path_to_sub``
     - An operating point with 1 V on ``p`` and ``sub`` at 0 V draws under 1 pA from ``sub``
       with shunt = 0. ``test_dc_run_resolves_a_picoampere`` reads 2 pA through 500 Gohm in the
       same deck.
   * - ``test_end_branch_by_hand``
     - Cox and Rsub per end against a hand calculation at 8, 2.1, 200, 3 (28.86 fF, 1898.5 ohm)
   * - ``test_closed_form_against_lestim_at_default_geometry``
     - Closed form within 10 % of lEstim at the default geometry (it is +5.8 %)
   * - ``test_d_outer_patch_fails_lestim``
     - ``tests/faults/inductor_d_outer.patch`` (d read as the outer dimension) fails the lEstim test
   * - ``test_partial_sum_matches_closed_form_*``
     - Partial sum within 10 % of the closed form at the design geometry and two others
   * - ``test_d_outer_patch_fails_against_partial_sum``
     - The patched closed form is more than 10 % from the partial sum at the design geometry

Limits
------

* There is no field solver in the project, and no extracted inductance is claimed.
* The pi-model is lumped and holds near f0. R1 carries the skin factor at f0 only.
* Proximity effect between turns, the capacitance between turns and across the underpasses, and
  fringing capacitance to the substrate are not modelled. Cox is the area capacitance of the
  TopMetal2 turns alone and will be lower than a wire extraction of the spiral.
* The capacitance of the silicon itself is left out of the substrate branch. At 50 ohm cm its
  dielectric relaxation frequency is about 3 GHz, so the substrate loss near 2.6 GHz is overstated.
* Rsub treats the footprint as a disc on a half-space with no nearby substrate contacts.
* The partial-inductance sum treats TopMetal1 and TopMetal2 as one plane and the conductors as
  filaments on their centre lines.
