Extraction of vco_core
======================

The netlist that signoff simulates for vco_core is the project's own extraction, ``build/pex/vco_core.spice``, which ``signoff/vco.toml`` names as the cell's ``extracted`` netlist. ``make pex`` (``python -m kahtune.pex``) writes it from ``build/gds/vco_core.gds`` and ``design/vco_core.toml`` in about 2 s.

Magic has no inductor2 device. Read as plain metal, the spiral is a TopMetal2 and TopMetal1 wire from outp to outn, so a whole-cell extraction joins the two tank nodes and adds about 83 fF of spiral capacitance to the joined net. The spiral is therefore removed before Magic runs. The inductor's series branch and its two substrate branches are then written from the project's model.

Method
------

The layout is read with klayout.db and the inductor2 instance is deleted from the top cell. Its two metal pin areas (TopMetal1, 8 um by 2 um at w = 8 um) are kept as drawn metal, so a tank wire that lands on a terminal stays in one piece with any label on it. The run stops with a message when a port has no label in the top cell, when there is not exactly one inductor2 in the top cell, when the PCell's geometry note (width, space, diameter, turns) differs from ``[inductor]`` of the design by more than 0.02 um, or when a net of the layout is named ``nl1a`` or ``nl1b``, the inner nodes of the substrate branches.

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
     - ``inductor2`` with the design's w, s, d and nr_r and ``shunt=0``, which is the series branch alone (L1 and R1) with no element to ``sub``.
   * - ``CL1a``, ``RL1a``
     - The substrate branch of the outp end. ``CL1a`` runs from outp to the inner node ``nl1a`` with the oxide capacitance ``end_capacitance(w, s, d, nr_r)``, and ``RL1a`` from ``nl1a`` to vss with the substrate resistance ``end_resistance(w, s, d, nr_r)``, both from ``kahtune/model/inductor.py``.
   * - ``CL1b``, ``RL1b``
     - The same for the outn end, through ``nl1b``.
   * - ``Cw``
     - Magic's wiring capacitance. Magic's substrate node (``sub``) is written as vss, because the guard rings tie the substrate to vss. The lines are sorted by their two nets. Magic writes the same capacitors in another order on every run, and the order of a netlist's elements moves ngspice's transient in its last digits: two runs of ``make check-isf`` on the same layout before the sort (on the working tree over 9fc29cd at 14:32 UTC and in the CI run at c9f793f at 15:14 UTC, 2026-12-25) read a supply current of 0.9269 and 0.9308 mA and a gap to eq. 21 of +1.85 and +1.86 dB.

Magic gives a shared diffusion's area to one finger and writes ``as=0`` on the others. The kit's model recomputes all four areas of an instance whose ``as`` is zero, so fingers left as Magic writes them count the shared diffusion twice. A merged instance whose source area went to another device gets a token area of 1e-24 m2 for the same reason. Merging also keeps the device count near the schematic's. An earlier layout of this cell, extracted with its 173 single-finger instances as Magic writes them, took 75 s in the osc run below, against 5.6 s merged.

The substrate branches are the same Cox in series with Rsub that inductor2 holds with shunt = 1, so the extracted tank sees the substrate loss at every frequency and inductor2 with shunt = 0 adds no capacitance of its own. Cox blocks DC, so neither tank node has a DC path to vss through a substrate branch. Each capacitance is counted once:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Quantity
     - Counted in
   * - Spiral inductance, series resistance
     - ``XL1`` (``models/inductor2.lib``)
   * - Spiral oxide capacitance
     - ``CL1a``, ``CL1b``
   * - Substrate loss under the spiral
     - ``RL1a``, ``RL1b``
   * - Tank wires, device wiring, coupling between nets
     - ``Cw`` lines from Magic
   * - Junctions
     - ``ad``, ``as``, ``pd``, ``ps`` of each device

The tail-gate low-pass
~~~~~~~~~~~~~~~~~~~~~~

Magic writes the kit's ``rhigh`` or ``rppd`` resistors and ``cap_cmim`` capacitors as subcircuits with w and l. ``make pex`` orders the resistors into the chain from ibias to tail_gate, names its inner nets ``rf1``, ``rf2`` and so on as the schematic does, and writes them as ``XRF`` and ``XCF`` lines in the schematic's form. A chain that branches, ends anywhere but tail_gate or passes a named net fails the run. Magic also gives each resistor body a net that only capacitors reach. Its capacitance to the substrate is left out, because the kit's resistor model carries that capacitance to its bulk terminal, and its capacitance to other nets is split equally between the resistor's two ends. The extraction's wiring resistance is not written, as for the rest of the cell.

How signoff judges the netlist
------------------------------

With ``extracted`` set and an inductor2 in the schematic, signoff's lvs makes two comparisons, and both must match:

- The kit's KLayout LVS deck extracts the GDS itself. The deck knows inductor2 and reads w, s, d and nr_r from the drawn spiral, so the spiral never shorts outp to outn there. Netgen matches that netlist against the schematic. This comparison sees the layout directly, including a short drawn between the tank wires. The report carries the note "vco_core was extracted by the kit's KLayout deck, for its inductor2".
- Netgen matches the project's netlist against the schematic, with parallel devices merged, capacitors ignored and the inductor's parameters compared. ``RL1a`` and ``RL1b`` do not enter this comparison either.

For the tail-gate low-pass, signoff's lvs merges the series rhigh instances into one device of their summed length on both sides and compares it and the cap_cmim's w and l. A schematic edited to a first resistor of 20 um and a capacitor of 100 um width failed it against the unchanged layout (``signoff run signoff/vco.toml --only lvs`` on a clone of e96fd33, 2026-12-25 near 07:10 UTC), reading 1850.4 um against 1799.3 um of rhigh and 230 um against 100 um of cap_cmim.

Signoff's pex first checks that the project's netlist is an extraction of this cell, by device counts and port connections against the schematic. It then counts the netlist's capacitance (the figure ``vco_core.wiring_fF``) and requires at least half of what Magic finds in the whole cell. The two substrate resistors are reported as wiring beside that figure. Signoff's Magic run reads the spiral as wire, so its total contains the spiral, while the outp to outn coupling falls inside one net and is lost.

The deck reads d from the drawn spiral. Where the design's d is under the PCell's least inner dimension (123.97 um at w = 8 um, s = 2.1 um, nr_r = 5), the PCell draws the least value and lvs fails on d. An earlier design point with d = 90 um failed in this way (124.07 um in the layout).

Results
-------

The figures below were taken on 2026-12-24 between 21:49 and 22:00 UTC on copies, made at 21:44 UTC, of ``build/gds/vco_core.gds`` (written at 21:27 UTC), ``cells/vco_core.spice`` and ``design/vco_core.toml``, for the design with w = 8 um, s = 2.1 um, d = 129 um and nr_r = 5. ``build/shunt/vco_shunt.toml`` is a copy of ``signoff/vco.toml`` with ``name = "vco_shunt"``, the layout and schematic pointing at those copies, and ``extracted`` at ``build/shunt/vco_core.spice``. The netlist was written by ``python -m kahtune.pex --gds build/shunt/snap/gds/vco_core.gds --design build/shunt/snap/design/vco_core.toml --out build/shunt/vco_core.spice --work build/shunt/work``. Capacitances come from that run, from ``python -m kahtune.pex --spiral`` on the same design and from ``signoff run build/shunt/vco_shunt.toml --only lvs,pex``, which passed both checks ("9 devices and 6 ports match", "373.5 fF and 2 resistors of wiring").

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Capacitance
     - fF
   * - Magic, whole cell with the spiral as wire (Magic's netlist of signoff's pex run)
     - 344.2
   * - Magic, the spiral drawn alone
     - 82.8
   * - ``CL1a`` + ``CL1b`` (2 Cox)
     - 74.8
   * - Magic, cell without the spiral (``Cw`` lines)
     - 298.7
   * - Project's netlist as signoff counts it
     - 373.5

``RL1a`` and ``RL1b`` are 2155.3 ohm each. The project's netlist holds 1.09 of Magic's whole-cell figure. Of the 298.7 fF, 35.2 fF couple outp to outn.

The osc bench was run at tt_27 with Vtune = 0.6 V by ``signoff sim build/shunt/vco_shunt.toml osc --corner tt_27 --at vtune=0.6 --samples 0``, once on the extracted netlist and once with ``--schematic``. The wall time is that of the whole command.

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
     - 4.8
   * - Extracted
     - 2.914
     - 1.066
     - 0.882
     - 6.8

The extracted netlist oscillates 103 MHz (3.6 %) higher than the schematic and draws 0.011 mA less core current. An extraction of the same layout with the earlier parallel form of the substrate loss (a resistor from each end to vss, run at 21:28 to 21:33 UTC) drew 1.236 mA at 2.897 GHz, because those resistors passed DC from the tank to vss.

At the first point (varactors 164 um, d = 152 um) on the default card the same comparison read 2.5786 GHz on the schematic and 2.6725 GHz on the extracted netlist, again 3.6 % higher, with 0.889 and 0.876 mA. Both runs were made on 2026-12-24 at about 22:58 UTC in the clone of ``doc/timing.rst``, by ``signoff sim signoff/vco.toml osc --corner tt_27 --at vtune=0.6 --samples 0`` with and without ``--schematic``.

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
     - 2.586
     - 0.911
   * - Whole extracted netlist, as written
     - 2.914
     - 0.882

The two rows of devices only were taken at 21:28 to 21:33 UTC on the same layout, on the netlist of the earlier form, whose device lines are the same. The row with ``pre_layout=1`` on the whole netlist is ``build/shunt/prelayout/vco_core.spice`` (every ``pre_layout=0`` set to 1) run by ``signoff sim build/shunt/vco_prelayout.toml osc --corner tt_27 --at vtune=0.6 --samples 0``. With ``pre_layout=0`` the kit's model drops its allowance for layout capacitance at the gate edge (the overlap length shrinks by 9 nm on sg13_lv_nmos and by 8.85 nm on sg13_lv_pmos), which raises the frequency by 13 to 15 %. The wiring and the substrate branches lower it by about 9 %. Whether Magic's gate to Metal1 capacitance covers what the allowance stands for was not checked, so the band should be read with this 13 to 15 % in mind.

Spiral capacitance against Magic
--------------------------------

Magic's figure for the spiral is higher than the model's 2 Cox because Magic includes fringe capacitance. It was 10 to 18 % higher at five geometries of 2 to 5 turns with w from 4 to 10 um, and 11 % higher at the design point above. Tests hold the two within 30 % at the design point and at three other geometries. At the PCell's default geometry (w = 2 um, d = 15.48 um, one turn) Magic's figure is 2.6 times 2 Cox, because the feed lines, which the model leaves out, dominate there.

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
     - 2 Cox against Magic within 30 % at the design point and at three other geometries. A factor of 2 falls outside 30 % both ways.
   * - Netlist (slow)
     - Ports and their order, the ``XL1`` line with ``shunt=0``, ``CL1a`` and ``CL1b`` from the ends to ``nl1a`` and ``nl1b`` with ``end_capacitance``, ``RL1a`` and ``RL1b`` from there to vss with ``end_resistance``, no other element on an inner node, and Magic wiring well under the spiral's figure once the spiral is removed.
   * - Tank short (slow)
     - Both ends of ``XL1`` on one net and a warning.
   * - Fingers
     - Merging in both drain and source orders, unequal widths and lengths kept apart, the token source area, and shorted dummies left out.
   * - Failures
     - A missing GDS, design or kit, a geometry that differs from the design, a missing port label, a layout without inductor2, a net named like an inner node, a garbled GDS, a cell missing from the GDS, Magic not on PATH, and a line of Magic's netlist that cannot be read.
