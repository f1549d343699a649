Extraction of vco_core
======================

The netlist that signoff simulates for vco_core is the project's own extraction, ``build/pex/vco_core.spice``, which ``signoff/vco.toml`` names as the cell's ``extracted`` netlist. ``make pex`` (``python -m kahtune.pex``) writes it from ``build/gds/vco_core.gds`` and ``design/vco_core.toml`` in about 2 s.

Magic has no inductor2 device. Read as plain metal, the spiral is a TopMetal2 and TopMetal1 wire from outp to outn, so a whole-cell extraction joins the two tank nodes and adds about 83 fF of spiral capacitance to the joined net. The spiral is therefore removed before Magic runs, and the inductor and its capacitance to the substrate are written from the project's model.

Method
------

The layout is read with klayout.db and the inductor2 instance is deleted from the top cell. Its two metal pin areas (TopMetal1, 8 um by 2 um at w = 8 um) are kept as drawn metal, so a tank wire that lands on a terminal stays in one piece with any label on it. The run stops with a message when a port has no label in the top cell, when there is not exactly one inductor2 in the top cell, or when the PCell's geometry note (width, space, diameter, turns) differs from ``[inductor]`` of the design by more than 0.02 um.

The copy is flattened and read into Magic with the kit's ``ihp-sg13g2.magicrc`` after ``gds readonly true``. It is extracted with capacitance to the substrate and coupling capacitance, without resistance, and written with ``ext2spice cthresh 0``. Magic's ``getnode`` on each stub gives the nets at the two ends of the spiral. A missing GDS, a missing kit, a Magic error, a time-out (900 s) or a line of Magic's netlist that cannot be read fails the run, and the old netlist is deleted first so that signoff never reads a stale one.

The netlist has the schematic's ports (``outp outn vtune ibias vdd vss``) and these lines:

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Lines
     - Content
   * - ``XM1`` to ``XM8``
     - Magic's MOS devices. Parallel fingers with the same model, gate, bulk, length and finger width are merged into one instance with ``ng``, as the schematic writes them. The width is the sum, and ``ad``, ``as``, ``pd`` and ``ps`` are the sums of Magic's values. Every instance carries ``pre_layout=0``, as signoff's own Magic netlists do. Devices with all four terminals on one net (the row dummies) are left out.
   * - ``XL1``
     - ``inductor2`` with the design's w, s, d and nr_r and ``shunt=0``, which removes the model's two oxide capacitors and keeps the substrate loss at f0 as a parallel conductance.
   * - ``CL1a``, ``CL1b``
     - The spiral's capacitance to the substrate, one capacitor from each spiral end to vss, of value ``end_capacitance(w, s, d, nr_r, f0=2.6e9)`` from ``kahtune/model/inductor.py``.
   * - ``Cw``
     - Magic's wiring capacitance. Magic's substrate node (``sub``) is written as vss, because the guard rings tie the substrate to vss.

Magic gives a shared diffusion's area to one finger and writes ``as=0`` on the others. The kit's model recomputes all four areas of an instance whose ``as`` is zero, so fingers left as Magic writes them count the shared diffusion twice. A merged instance whose source area went to another device gets a token area of 1e-24 m2 for the same reason. Merging also keeps the device count near the schematic's. An earlier layout of this cell, extracted with its 173 single-finger instances as Magic writes them, took 75 s in the osc run below, against 5.6 s merged.

Each capacitance is counted once:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Quantity
     - Counted in
   * - Spiral inductance, series resistance, substrate loss
     - ``XL1`` (``models/inductor2.lib``)
   * - Spiral to substrate
     - ``CL1a``, ``CL1b``
   * - Tank wires, device wiring, coupling between nets
     - ``Cw`` lines from Magic
   * - Junctions
     - ``ad``, ``as``, ``pd``, ``ps`` of each device

How signoff judges the netlist
------------------------------

With ``extracted`` set and an inductor2 in the schematic, signoff's lvs makes two comparisons, and both must match:

- The kit's KLayout LVS deck extracts the GDS itself. The deck knows inductor2 and reads w, s, d and nr_r from the drawn spiral, so the spiral never shorts outp to outn there. Netgen matches that netlist against the schematic. This comparison sees the layout directly, including a short drawn between the tank wires. The report carries the note "vco_core was extracted by the kit's KLayout deck, for its inductor2".
- Netgen matches the project's netlist against the schematic, with parallel devices merged, capacitors ignored and the inductor's parameters compared.

Signoff's pex first checks that the project's netlist is an extraction of this cell, by device counts and port connections against the schematic. It then counts the netlist's capacitance (the figure ``vco_core.wiring_fF``) and requires at least half of what Magic finds in the whole cell. Signoff's Magic run reads the spiral as wire, so its total contains the spiral, while the outp to outn coupling falls inside one net and is lost.

The deck reads d from the drawn spiral. Where the design's d is under the PCell's least inner dimension (123.97 um at w = 8 um, s = 2.1 um, nr_r = 5), the PCell draws the least value and lvs fails on d. An earlier design point with d = 90 um failed in this way (124.07 um in the layout).

Results
-------

The figures below were taken on 2026-12-24 between 21:28 and 21:33 UTC, on the layout written at 21:27 UTC for the design with w = 8 um, s = 2.1 um, d = 129 um and nr_r = 5. ``build/pex/vco_pex.toml`` is a copy of ``signoff/vco.toml`` with ``name = "vco_pex"``. Capacitances come from ``python -m kahtune.pex``, ``python -m kahtune.pex --spiral`` and ``signoff run build/pex/vco_pex.toml --only lvs,pex``, which passed both checks.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Capacitance
     - fF
   * - Magic, whole cell with the spiral as wire (signoff's pex run)
     - 344.2
   * - Magic, the spiral drawn alone
     - 82.8
   * - The model's oxide capacitance, both ends (2 Cox)
     - 74.8
   * - ``CL1a`` + ``CL1b``
     - 27.4
   * - Magic, cell without the spiral (``Cw`` lines)
     - 298.7
   * - Project's netlist as signoff counts it
     - 326.1

The project's netlist holds 0.95 of Magic's whole-cell figure. Of the 298.7 fF, 35.2 fF couple outp to outn.

The osc bench was run at tt_27 with Vtune = 0.6 V by ``signoff sim build/pex/vco_pex.toml osc --corner tt_27 --at vtune=0.6 --samples 0``, once on the extracted netlist and once with ``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 20 15

   * - Netlist
     - f_ghz
     - amp_diff_v
     - icore_ma
     - Wall time (s)
   * - Schematic
     - 2.811
     - 1.045
     - 0.893
     - 4.0
   * - Extracted
     - 2.897
     - 1.188
     - 1.236
     - 5.6

The extracted netlist oscillates 86 MHz (3.1%) higher than the schematic. The 50 ns transient of the extracted netlist (2.5 ps step) took 3.9 s in ngspice alone, run on signoff's deck from ``build/signoff/vco_pex.sim.osc_extracted``, which is 0.08 s per simulated ns on this machine.

The frequency shift is the sum of two larger effects of opposite sign. They were separated by running signoff's osc deck with edited copies of the extracted cell:

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Cell
     - f_ghz
     - icore_ma
   * - Extracted devices only, ``pre_layout=0``, ``shunt=1``
     - 3.189
     - 0.863
   * - Extracted devices only, ``pre_layout=1``, ``shunt=1``
     - 2.763
     - 0.892
   * - Whole extracted netlist, ``pre_layout=1``
     - 2.569
     - 1.288
   * - Whole extracted netlist, as written
     - 2.897
     - 1.236

With ``pre_layout=0`` the kit's model drops its allowance for layout capacitance at the gate edge (the overlap length shrinks by 9 nm on sg13_lv_nmos and by 8.85 nm on sg13_lv_pmos), which raises the frequency by 13 to 15%. The wiring and spiral capacitors lower it by about 9%. Whether Magic's gate to Metal1 capacitance covers what the allowance stands for was not checked, so the band should be read with this 13 to 15% in mind.

Known problems
--------------

With ``shunt=0``, the model's parallel resistors Rpp and Rmm (3.4 kOhm each at this geometry) connect outp and outn to vss at DC, so about 0.34 mA more flows from the tank to the substrate and ``osc.icore_ma`` reads 1.236 mA. A scratch copy of the model with 1 nF in series with each of them (not in the project) read 0.895 mA and 2.908 GHz. The core_current row is therefore judged high on the extracted netlist until the model blocks DC in those branches.

``end_capacitance`` is the parallel equivalent at f0 of Cox in series with the substrate resistance (2.2 kOhm per end at this geometry), so it is about a third of Magic's figure, which assumes a grounded substrate. The test of the explicit capacitance against Magic therefore fails and stays as an expected failure under ``kahtune:miss:pex_spiral_capacitance``. The model's 2 Cox agrees with Magic within 30% at five geometries of 2 to 5 turns with w from 4 to 10 um (Magic higher by 10 to 18%, because Magic includes fringe), and a test holds it there at three of them. At the PCell's default geometry (w = 2 um, d = 15.48 um, one turn) Magic's figure is 2.6 times 2 Cox, because the feed lines, which the model leaves out, dominate there.

Faults and tests
----------------

``tests/faults/tank_short.py`` draws a TopMetal1 bar across the two spiral terminals, where both tank wires land, in ``build/gds/vco_core.gds`` of a project copy. Run as ``python tests/faults/tank_short.py && python -m kahtune.pex`` from the copy's root, it makes lvs fail with "the ports outp and outn are shorted in the layout" (and pex fails as well). The extraction then warns that both ends of the spiral are on one net and writes ``XL1 outp outp vss``.

``tests/test_pex.py`` holds the cases below. Those marked slow run Magic.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Holds
   * - Spiral capacitance (slow)
     - 2 x ``end_capacitance`` against Magic within 30% (expected failure), and 2 Cox against Magic within 30% at three geometries. A factor of 2 falls outside 30% both ways.
   * - Netlist (slow)
     - Ports and their order, the ``XL1`` line with ``shunt=0``, ``CL1a`` and ``CL1b`` equal to ``end_capacitance`` and on vss, and Magic wiring well under the spiral's figure once the spiral is removed.
   * - Tank short (slow)
     - Both ends of ``XL1`` on one net and a warning.
   * - Fingers
     - Merging in both drain and source orders, unequal widths and lengths kept apart, the token source area, and shorted dummies left out.
   * - Failures
     - A missing GDS, design or kit, a geometry that differs from the design, a missing port label, a layout without inductor2, a garbled GDS, a cell missing from the GDS, Magic not on PATH, and a line of Magic's netlist that cannot be read.
