Extraction of vco_core
======================

The netlist that signoff simulates for vco_core is the project's own extraction, ``build/pex/vco_core.spice``, which ``signoff/vco.toml`` names as the cell's ``extracted`` netlist. ``make pex`` (``python -m kahtune.pex``) writes it from ``build/gds/vco_core.gds`` and ``design/vco_core.toml`` in about 2 s.

Magic has no inductor2 device. Read as plain metal, the spiral is a TopMetal2 and TopMetal1 wire from outp to outn, so a whole-cell extraction joins the two tank nodes and adds about 83 fF of spiral capacitance to the joined net. The spiral is therefore removed before Magic runs. The inductor's series branch and its two substrate branches are then written from the project's model. The series resistance of the tank wires, from each spiral terminal to the devices on its net, is computed from the drawn metal and written as one resistor per tank net.

Method
------

The layout is read with klayout.db and the inductor2 instance is deleted from the top cell. Its two metal pin areas (TopMetal1, 8 um by 2 um at w = 8 um) are kept as drawn metal, so a tank wire that lands on a terminal stays in one piece with any label on it. The run stops with a message when a port has no label in the top cell, when there is not exactly one inductor2 in the top cell, when the PCell's geometry note (width, space, diameter, turns) differs from ``[inductor]`` of the design by more than 0.02 um, or when a net of the layout is named ``nl1a`` or ``nl1b``, the inner nodes of the substrate branches.

The copy is flattened and read into Magic with the kit's ``ihp-sg13g2.magicrc`` after ``gds readonly true``. It is extracted with capacitance to the substrate and coupling capacitance, without resistance, and written with ``ext2spice cthresh 0``. Magic's ``getnode`` on each stub gives the nets at the two ends of the spiral. The probe stands on a part of the stub at least 0.1 um clear of any cut above or below it, because Magic reads metal under a cut as a contact and finds no plain metal there. Probed at the stub's centre, which lies on the TopVia2 step of a TopMetal2 terminal, the three one-turn vectors of ``tests/test_layout.py`` failed the run with "Magic found no m7 under l0a" (``python -m kahtune.pex`` with ``--gds`` and ``--design`` on the working tree over eb1ab5e, 2026-12-25 near 19:45 UTC), and ``one_turn_on_topmetal2`` failed in the same way when drawn by the layout generator of eb1ab5e. The tank wires are read from the flattened copy before Magic runs (see below). A missing GDS, a missing kit, a Magic error, a time-out (900 s) or a line of Magic's netlist that cannot be read fails the run, and the old netlist is deleted first so that signoff never reads a stale one.

The netlist has the schematic's ports (``outp outn vtune ibias vdd vss``) and these lines:

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Lines
     - Content
   * - ``XM1`` to ``XM8``
     - Magic's MOS devices. Parallel fingers with the same model, gate, bulk, length and finger width are merged into one instance with ``ng``, as the schematic writes them. The width is the sum, and ``ad``, ``as``, ``pd`` and ``ps`` are the sums of Magic's values. Every instance carries ``pre_layout=0``, as signoff's own Magic netlists do. Devices with all four terminals on one net (the row dummies) are left out.
   * - ``XL1``
     - ``inductor2`` with the design's w, s, d and nr_r and ``shunt=0``, which is the series branch alone (L1 and R1) with no element to ``sub``. Its ends are the terminal nodes ``nt1a`` (outp end) and ``nt1b`` (outn end).
   * - ``CL1a``, ``RL1a``
     - The substrate branch of the outp end. ``CL1a`` runs from ``nt1a`` to the inner node ``nl1a`` with the oxide capacitance ``end_capacitance(w, s, d, nr_r)``, and ``RL1a`` from ``nl1a`` to vss with the substrate resistance ``end_resistance(w, s, d, nr_r)``, both from ``kahtune/model/inductor.py``.
   * - ``CL1b``, ``RL1b``
     - The same for the outn end, from ``nt1b`` through ``nl1b``.
   * - ``RT1a``, ``RT1b``
     - The tank wires, lumped, from ``nt1a`` to outp and from ``nt1b`` to outn. The port nets carry every device and all of Magic's wiring capacitance, so the benches probe the devices' side of the wire.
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
   * - Tank wires from the spiral terminals to the device straps
     - ``RT1a``, ``RT1b``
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

Magic writes the kit's ``rhigh`` or ``rppd`` resistors and ``cap_cmim`` capacitors as subcircuits with w and l. ``make pex`` orders the resistors into the chain from ibias to tail_gate, names its inner nets ``rf1``, ``rf2`` and so on as the schematic does, and writes them as ``XRF`` and ``XCF`` lines in the schematic's form. A chain that branches, ends anywhere but tail_gate or passes a named net fails the run. Magic also gives each resistor body a net that only capacitors reach. Its capacitance to the substrate is left out, because the kit's resistor model carries that capacitance to its bulk terminal, and its capacitance to other nets is split equally between the resistor's two ends. The wiring resistance of the chain is not written, as for the rest of the cell outside the tank wires.

Tank wire resistance
~~~~~~~~~~~~~~~~~~~~

The layout (``doc/layout.rst``) draws each tank wire as a strip of TopMetal1 from the spiral terminal straight down onto its own net's tank track. The track is a TopMetal1 strip 3 um wide along the band, with Metal4 and Metal5 pads under it where the risers land, joined to it by TopVia1 and Via4 arrays. The outn strip is broken where the outp wire passes down through it, and a Metal4 and Metal5 bridge carries outn's current under the break. From each pad a Metal3 riser with Via3 and Via2 arrays goes to a source, drain or gate strap on the net.

``make pex`` follows this metal in the flattened copy with klayout.db. From the terminal's pin area it steps down through any metal above TopMetal1 (a TopMetal2 terminal and its TopVia2 step), taking on each metal the rectangle that holds it, the cuts of the next via layer inside that rectangle and the one shape they land on. It then collects every piece of TopMetal1, Metal5 and Metal4 that the TopVia1 and Via4 cuts join to the wire. The Metal4 pieces must be rectangles in one line, and their extent is the track. Along the track each metal becomes a line of the pieces that lie over it, with their width across the track, and each cut joins the two lines at its place. The lines are cut into nodes every 0.5 um and at every end of a piece, the wire enters the TopMetal1 line where it meets the track, and each riser leaves the Metal4 line at the centre of its Via3 array. The network is solved with scipy. This ladder follows the current where it changes metal, which a single sheet for the stacked metals would not. At a riser the current comes down from TopMetal1 over a few um of pad, and at the break it runs along the bridge. A track of one Metal4 rectangle gives the squares of that rectangle. On the track every Via3 is read and, for each, the Metal3 riser and the Via2 at its foot.

Above the track and in each riser, a rectangle counts ``|dx| / height + |dy| / width`` squares between the points where the current enters and leaves it, which is the run along a straight wire. An array of n cuts there counts the cut resistance over n, at the array's centre. The figures are the typical ones of the kit's Magic technology (extraction section, style ngspice, default variant), which are the targets of the SG13G2 Process Specification Rev. 1.2:

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Layer
     - Typical
     - Process Specification
   * - Metal2 to Metal5
     - 0.088 ohm/sq
     - section 2.13, RSMET2 to RSMET5
   * - TopMetal1
     - 0.018 ohm/sq
     - section 2.13, RSTM1
   * - TopMetal2
     - 0.011 ohm/sq
     - section 2.13, RSTM2
   * - Via1 to Via4
     - 9 ohm per cut
     - section 2.14, RVIA1 to RVIA4
   * - TopVia1
     - 2.2 ohm per cut
     - section 2.14, RTV1
   * - TopVia2
     - 1.1 ohm per cut
     - section 2.14, RTV2

The same figures are used at every corner. The specification's maximum is 17% above the target on Metal2 to Metal5 and 2.2 times the target on Via1 to Via4. The device straps below Via2 (Metal2, Via1, Metal1 and the contacts) are left out, as is the wiring resistance in the rest of the cell.

The tank current is taken to divide equally among the risers of a net. ``RT1a`` and ``RT1b`` are the resistances that dissipate what the wire does under that split: the drop from the terminal to the track in full, the power of the track's ladder with 1/N of the current leaving at each of the N risers, and each riser by 1/N^2. On a track of one metal this weights each piece of track by the square of the share of risers beyond it on its side of the landing, and for risers spread evenly along one side it tends to a third of the track's end-to-end resistance, the usual figure for a uniformly loaded line. ``python -m kahtune.pex --wires`` prints each wire piece by piece without running Magic.

The wires are computed rather than extracted with Magic's ``extresist``, for three reasons. Signoff's notes on drawn layouts warn that Magic's resistance extraction can fail on varactors, and this cell holds two. ``extresist`` also splits each net into inner nodes that Magic names and puts the device terminals on them, so the device lines would no longer sit on outp and outn. ``extresist`` was not run on this cell. The tank tracks are straight lines of rectangles that the layout generator draws, so their squares and cuts are counted exactly, and one layout always gives one figure.

The run stops with a message when a wire ends on a metal without a cut down to the next one (so it reaches no Metal4 track), lands on more than one shape above TopMetal1, meets a shape that is not a rectangle, when the Metal4 pieces of a track are not in one line, when a riser has no path along the track to the wire, when a riser has no Via2 at its foot, when a track has no riser, when every part of a spiral terminal lies under a cut, and when a resistance line of the kit's technology about a metal or cut of the stack cannot be read or one of them has no typical figure. Where one piece of metal holds both spiral terminals, as with the ``tank_short`` fault, the wires have no path of their own. The run then warns, writes no ``RT`` line and puts ``XL1``, ``CL1a`` and ``CL1b`` on the nets themselves.

The committed design has no coupling capacitors, so the varactors' coupled nets vp and vn do not exist. Their wires from CC1 and CC2 to the varactors will need the same treatment once they are drawn. The extraction follows the spiral terminals only.

How signoff judges the netlist
------------------------------

With ``extracted`` set and an inductor2 in the schematic, signoff's lvs makes two comparisons, and both must match:

- The kit's KLayout LVS deck extracts the GDS itself. The deck knows inductor2 and reads w, s, d and nr_r from the drawn spiral, so the spiral never shorts outp to outn there. Netgen matches that netlist against the schematic. This comparison sees the layout directly, including a short drawn between the tank wires. The report carries the note "vco_core was extracted by the kit's KLayout deck, for its inductor2".
- Netgen matches the project's netlist against the schematic, with parallel devices merged, capacitors ignored and the inductor's parameters compared. ``RL1a``, ``RL1b``, ``RT1a`` and ``RT1b`` do not enter this comparison either.

For the tail-gate low-pass, signoff's lvs merges the series rhigh instances into one device of their summed length on both sides and compares it and the cap_cmim's w and l. A schematic edited to a first resistor of 20 um and a capacitor of 100 um width failed it against the unchanged layout (``signoff run signoff/vco.toml --only lvs`` on a clone of e96fd33, 2026-12-25 near 07:10 UTC), reading 1850.4 um against 1799.3 um of rhigh and 230 um against 100 um of cap_cmim.

Signoff's pex first checks that the project's netlist is an extraction of this cell, by device counts and port connections against the schematic. It then counts the netlist's capacitance (the figure ``vco_core.wiring_fF``) and requires at least half of what Magic finds in the whole cell. The substrate resistors and the tank wires are reported as wiring beside that figure. Signoff's Magic run reads the spiral as wire, so its total contains the spiral, while the outp to outn coupling falls inside one net and is lost.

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

Tank wires
~~~~~~~~~~

Two layouts of the then committed design, the RF-card point (w = 8 um, s = 2.1 um, d = 127 um, nr_r = 5), were extracted on 2026-12-25 on the working tree over eb1ab5e. In the first, written by ``make netlists layout pex`` at 19:12 UTC, both tank tracks were 2 um of Metal4 side by side above the devices, and each riser was one Via3, a Metal3 strip 0.3 um wide and one Via2. Its figures were read at 19:12 UTC by the reader of that time, which took each landing array whole at its centre and counted the landing in the drop. The second is the layout of ``doc/layout.rst``, written by ``make layout pex`` at 19:51 UTC and read by ``python -m kahtune.pex --wires`` at the same time. Its landing is part of the track's ladder. The ladder reads the first layout as 3.661 ohm on outp and 3.008 ohm on outn (``python -m kahtune.pex --wires --gds`` on a copy of its GDS, 20:04 UTC), 1.4% and 1.8% under the figures of that time, because it lets the current spread over the landing's cuts. At the present committed point (w = 10 um, d = 160 um, nr_r = 4, with a wider device band) the second layout's method reads 0.675 ohm on outp and 0.579 ohm on outn (``make pex`` within ``make signoff`` on the working tree over e2d7cae, 2026-12-25 21:12 UTC).

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 12 26

   * - Net
     - Layout
     - Drop (ohm)
     - Track (ohm)
     - Risers (ohm)
     - RT (ohm)
     - One riser alone (ohm)
   * - outp (``RT1a``)
     - first
     - 0.277
     - 1.842
     - 1.594
     - 3.713
     - 21.61 to 26.55
   * - outp (``RT1a``)
     - second
     - 0.022
     - 0.269
     - 0.122
     - 0.414
     - 1.108 to 3.181
   * - outn (``RT1b``)
     - first
     - 0.283
     - 1.248
     - 1.531
     - 3.062
     - 18.65 to 24.78
   * - outn (``RT1b``)
     - second
     - 0.002
     - 0.224
     - 0.110
     - 0.336
     - 1.040 to 3.540

The last column is the least and the greatest resistance from the terminal to the foot of one riser. A riser of the first layout was 18.0 to 20.1 ohm, of which its two single cuts were 18 ohm. In the second a riser is 0.50 to 2.42 ohm. The narrowest are those of the NMOS pair, 1.25 um wide with 6 Via2 and 21 Via3.

At one riser the figure was computed from the drawing. The farthest outp riser, the drain riser of MV1's right-hand unit at x = 124.23 um, is 145.925 um along the track from the outp wire at x = -21.695 um. On the 3 um TopMetal1 strip that is 48.64 squares, or 0.8756 ohm at 0.018 ohm/sq (RSTM1). Its pad holds 30 TopVia1 and 120 Via4 (0.0733 and 0.0750 ohm). The riser is 78 Via3, 5.85 um of Metal3 5.33 um wide and 26 Via2, or 0.5581 ohm. With the wire's 0.0222 ohm these add to 1.6043 ohm, and the ladder reads 1.5997 ohm for that riser alone. ``tests/test_tank_wires.py`` repeats both comparisons from the floorplan's coordinates.

The equal split is the main assumption. The varactors hold most of the tank's capacitance, and on both nets their risers are among the farthest from the terminal, so a split that follows the capacitance would raise ``RT1a`` and ``RT1b``. The Metal2 straps that collect each device's fingers are not counted either. A strap of MV1 is 16.6 um of Metal2 1 um wide, and its riser covers a third of it.

The second layout adds capacitance as well as taking resistance off. Magic's wiring (the ``Cw`` lines) rose from 461.5 to 504.1 fF, and signoff's count from 535.4 to 578.1 fF (signoff's pex at 19:12 and 19:51 UTC). The coupling from outp to outn fell from 34.4 to 24.1 fF. The rest went to vss, vdd, vtune, ibias, tail_gate and the tail, 45.8 fF more on outp and 14.2 fF more on outn.

The osc bench was run by ``signoff sim signoff/vco.toml osc --samples 0`` over all seven corners and Vtune 0, 0.6 and 1.2 V, three times: on the netlist of eb1ab5e without tank wires (copied back into ``build/pex``, 19:06 to 19:10 UTC), on the first layout (19:02 to 19:06 UTC) and on the second (with ``-j 1``, 19:51:58 to 19:55:18 UTC). The rows at Vtune 0 and 1.2 V:

.. list-table::
   :header-rows: 1
   :widths: 10 8 12 12 12 12 12 12

   * - Corner
     - Vtune (V)
     - f_ghz, no wires
     - f_ghz, first
     - f_ghz, second
     - amp_diff_v, no wires
     - amp_diff_v, first
     - amp_diff_v, second
   * - tt_27
     - 0
     - 2.2387
     - 2.2109
     - 2.2279
     - 0.775
     - 0.541
     - 0.744
   * - tt_27
     - 1.2
     - 2.8515
     - 2.9289
     - 2.8509
     - 0.974
     - 0.826
     - 0.952
   * - tt_0
     - 0
     - 2.2542
     - 2.2183
     - 2.2423
     - 0.824
     - 0.571
     - 0.790
   * - tt_0
     - 1.2
     - 2.8420
     - 2.9268
     - 2.8425
     - 1.005
     - 0.850
     - 0.982
   * - tt_85
     - 0
     - 2.2131
     - 2.1929
     - 2.2056
     - 0.684
     - 0.483
     - 0.658
   * - tt_85
     - 1.2
     - 2.8648
     - 2.9271
     - 2.8621
     - 0.907
     - 0.773
     - 0.887
   * - ss_0
     - 0
     - 2.3313
     - 2.2976
     - 2.3195
     - 0.854
     - 0.563
     - 0.819
   * - ss_0
     - 1.2
     - 2.8894
     - 2.9685
     - 2.8885
     - 1.040
     - 0.878
     - 1.017
   * - ss_85
     - 0
     - 2.2784
     - 2.2460
     - 2.2679
     - 0.705
     - 0.459
     - 0.674
   * - ss_85
     - 1.2
     - 2.9110
     - 2.9682
     - 2.9068
     - 0.946
     - 0.803
     - 0.925
   * - ff_0
     - 0
     - 2.1781
     - 2.1706
     - 2.1705
     - 0.783
     - 0.578
     - 0.754
   * - ff_0
     - 1.2
     - 2.7843
     - 2.8749
     - 2.7862
     - 0.971
     - 0.818
     - 0.948
   * - ff_85
     - 0
     - 2.1628
     - 2.1540
     - 2.1578
     - 0.660
     - 0.490
     - 0.638
   * - ff_85
     - 1.2
     - 2.8095
     - 2.8773
     - 2.8082
     - 0.866
     - 0.738
     - 0.847

With the second layout the least amplitude over the 21 points is 0.638 V (ff_85, Vtune 0), against 0.660 V at the same point without tank wires and 0.459 V (ss_85, Vtune 0) with the first layout, and every point meets the amplitude row (at least 0.6 V). The core current is 0.854 to 1.025 mA. The frequency at Vtune 1.2 V is within 4.2 MHz of the netlist without tank wires at every corner (2.7862 against 2.7843 GHz at ff_0), while the first layout ran 57 to 91 MHz higher there, with its smaller swing. At Vtune 0 the second layout runs 5.0 to 11.9 MHz lower than without tank wires. The effects of the wires' resistance and capacitance on the frequency were not separated by a run.

Spiral capacitance against Magic
--------------------------------

Magic's figure for the spiral is higher than the model's 2 Cox because Magic includes fringe capacitance. It was 10 to 18 % higher at five geometries of 2 to 5 turns with w from 4 to 10 um, and 11 % higher at the design point above. Tests hold the two within 30 % at the design point and at three other geometries. At the PCell's default geometry (w = 2 um, d = 15.48 um, one turn) Magic's figure is 2.6 times 2 Cox, because the feed lines, which the model leaves out, dominate there.

Faults and tests
----------------

``tests/faults/tank_short.py`` draws a TopMetal1 bar across the two spiral terminals, where both tank wires land, in ``build/gds/vco_core.gds`` of a project copy. Run as ``python tests/faults/tank_short.py && python -m kahtune.pex`` from the copy's root, it makes lvs fail with "the ports outp and outn are shorted in the layout" (and pex fails as well). The extraction then warns that both ends of the spiral are on one net and that no tank wire resistance is written, and writes ``XL1 outp outp vss`` without ``RT`` lines.

``tests/test_pex.py`` and ``tests/test_tank_wires.py`` hold the cases below. Those marked slow run Magic. The figures of the process specification in ``tests/test_tank_wires.py`` are held within 5%, which fails the high-resistance variant's 17% and a factor of 2.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Holds
   * - Spiral capacitance (slow)
     - 2 Cox against Magic within 30 % at the design point and at three other geometries. A factor of 2 falls outside 30 % both ways.
   * - Netlist (slow)
     - Ports and their order, the ``XL1`` line with ``shunt=0`` on ``nt1a`` and ``nt1b``, ``CL1a`` and ``CL1b`` from there to ``nl1a`` and ``nl1b`` with ``end_capacitance``, ``RL1a`` and ``RL1b`` from there to vss with ``end_resistance``, ``RT1a`` to outp and ``RT1b`` to outn, equal for mirror-image wires, no other element on an inner node, and Magic wiring well under the spiral's figure once the spiral is removed.
   * - Tank short (slow)
     - Both ends of ``XL1`` on one net, no ``RT`` line and both warnings.
   * - Design point twice (slow)
     - Two extractions of one layout give the same netlist, with ``RT1a`` and ``RT1b`` equal to the wires read from the layout.
   * - Tank wire against the specification
     - A drawn wire with one riser against the sum of its squares and cuts, the design's farthest outp riser against its TopMetal1 squares from the floorplan times RSTM1 with its pad's cuts, the riser of MV1 against its Via2 and Via3 arrays counted by hand from the layout rules, and the kit's figures against the specification's.
   * - Equal split
     - Three risers on both sides of the landing against the split worked out term by term, risers in both orders giving the same lumped, least and greatest figures, and a drawn track along y that reads as the same track along x.
   * - Ladder
     - Two metals joined at both ends against two paths in parallel, a break in the upper metal crossed on the lower one, and two risers on one metal against the share of current in each stretch.
   * - Probe point
     - A stub with a cut at its centre gives a point clear of the cut.
   * - Ends in either order
     - Unequal wires stay with their nets when Magic gives the ends as outn, outp.
   * - Fingers
     - Merging in both drain and source orders, unequal widths and lengths kept apart, the token source area, and shorted dummies left out.
   * - Failures
     - A missing GDS, design or kit, a geometry that differs from the design, a missing port label, a layout without inductor2, a net named like an inner node (``nl1b``, ``nt1a``), a garbled GDS, a cell missing from the GDS, Magic not on PATH, and a line of Magic's netlist that cannot be read. For the tank wires: a wire that reaches no Metal4 track (also through ``python -m kahtune.pex``, which then leaves no netlist), a terminal with no cut below it, a riser without Via2, a track without risers, a bent track, Metal4 pads out of line, a riser with no path along the track, a cut off the metal it joins, a wire that meets the track off its metal, a stub covered by cuts, a wire report on joined terminals, a zero, negative or unread tank resistance, and a resistance line of the kit's technology that is garbled or missing.
