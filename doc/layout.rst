vco_core layout
===============

The layout of ``vco_core`` is drawn by ``kahtune/layout/vco_core.py`` with klayout.db and the kit's PCells (library SG13_dev: ``nmos``, ``pmos`` and ``inductor2``). ``make layout`` runs it as ``python -m kahtune.layout.vco_core`` from the repository root and writes ``build/gds/vco_core.gds``. Every size comes from ``design/vco_core.toml``, and the same placement code gives the sizing tool its area through ``kahtune.layout.floorplan``.

Floorplan
---------

The cell has two parts on one vertical axis. The ``inductor2`` spiral sits on top and its keep-out octagon, which the PCell draws 30 um beyond the outer turn, holds nothing else. The core is a flat band placed directly under the spiral's two terminals, centred on the same axis, so the spiral is beside the core and never over it. The terminals point down at the band.

The band holds two guard rings side by side. The left ring is the P+ ring around the NMOS devices, the right one is the N+ ring around the PMOS devices and varactors. Horizontal tracks run over the rings and carry every net of the core, on Metal4 for the bias and supply nets and on TopMetal1 for the two tank nets. Each device terminal reaches its track through a vertical Metal3 riser, so tracks and risers never cross on the same layer.

The box of the cell is therefore the keep-out square widened to the band if the band is wider, and made taller by the band and the 1 um that the PCell terminals reach below the keep-out. ``floorplan(design)`` returns exactly this box in um, and ``build`` refuses to write a GDS whose box differs from it.

Device rows
-----------

Each row is a line of PCell instances with vertical fingers, 0.7 um apart (Activ to Activ), with a dummy at each end. The pair rows and the varactor row are common-centroid. Each device is split into two halves of half the width and half the fingers, so ``fingers`` must be even.

.. list-table::
   :header-rows: 1

   * - Ring
     - Row
     - Order, left to right
   * - P+ (vss)
     - NMOS pair
     - dummy, M1, M2, M2, M1, dummy
   * - P+ (vss)
     - mirror
     - dummy, M5, M6, M5, dummy (with an odd ratio: dummy, M6, M5, dummy)
   * - N+ (vdd)
     - PMOS pair
     - dummy, M3, M4, M4, M3, dummy
   * - N+ (vdd)
     - varactors
     - dummy, MV1, MV2, MV2, MV1, dummy

The tail M5 keeps the schematic's finger count, ``ratio`` fingers of the diode's width, and M6 has one finger. Dummies have one finger of their row's finger width and channel length. Their gate, source and drain are all tied to the ring, which is the rail, so LVS drops them as shorted devices.

The mirror row is turned by 90 degrees, with its fingers along x and its gate bars on the left, whenever that lowers the band. This happens when the mirror's unit width is taller than every other finger, as at a 24 um unit. A turned dummy cannot reach the ring with its stripes, so it is wired like a device and its three risers go to the vss track.

The PCells do not join their gates. Every device gets a GatPoly bar 0.14 um above its fingers with a row of contacts and a Metal1 bar over them. Sources and drains are strapped in Metal2 inside the finger height, the sources in the lower zone and the drains in the upper one, through a column of Via1 on each Metal1 stripe. Each zone is up to 1 um tall, and fingers must be at least 1.2 um. The gate goes up through one Via1 to a Metal2 pad 0.7 um tall, which reaches into the ring's clearance above the gate bar.

Each device has three Metal3 risers, for source, gate and drain. An upright device shares its width (at least 1.8 um) among them in three equal parts, 0.3 um apart, so a half of MV1 at the design point (16.62 um wide) has risers 5.33 um wide. A turned device lands its three terminals at different x, and each riser takes the device's whole width. A riser covers its Metal2 landing and the track that it serves, with as many Via2 and Via3 cuts at the two ends as the rules below allow.

The varactors follow ``varactor.gate_on``. With ``"vtune"`` the gate is on vtune and source and drain on the tank node, and with ``"tank"`` the two are swapped. The bulk of every PMOS device is the NWell, tied to vdd by the N+ ring.

Guard rings
-----------

Each ring is one closed polygon of Activ with a hole around its devices, 0.5 um wide and at least 0.8 um clear of the devices and gate bars, with a row of contacts and a Metal1 ring of the same shape. The P+ ring has pSD 0.1 um beyond its Activ on both edges and is tied to vss. The N+ ring is not implanted with pSD, lies in one NWell that reaches 0.5 um beyond it, and is tied to vdd. The PMOS rows get their own pSD, 0.18 um beyond the devices at the sides and 0.3 um at the finger ends. Its bottom side lies under the supply and outp tracks, 5.3 um below the devices at the design point. Each ring is joined to its supply track by two risers from the side nearer the track, which is its bottom side.

Tracks and tank wires
---------------------

.. list-table::
   :header-rows: 1

   * - Track, bottom to top
     - Metal
     - Width (um)
     - Over
   * - vss, vdd
     - Metal4
     - 0.8
     - the bottom side of its own ring
   * - tail_gate (with the low-pass only)
     - Metal4
     - 0.8
     - P+ ring
   * - outp
     - TopMetal1, on Metal4 and Metal5 pads
     - 3.0
     - both rings under the devices, and out under both terminals
   * - tail, vtune
     - Metal4
     - 0.8
     - the devices of its own ring
   * - ibias
     - Metal4
     - 0.8
     - the NMOS devices
   * - outn
     - TopMetal1, on Metal4 and Metal5 pads
     - 3.0
     - both rings above every landing, and out under both terminals

Tracks are 0.6 um apart. The devices stand on the top edge of the outp track, and the outn track starts at the top of the highest gate pad, or 0.6 um above the ibias track where that reaches higher (fingers under about 2.5 um). No riser of one tank net therefore passes under the other tank net's track, and the two tank tracks are far apart (5.87 um at the design point). This keeps the tank's capacitance down, which the band of the tuning rows cannot spare. A first layout with both tank tracks side by side above the devices, where every outp riser crossed under the outn track and each track was Metal4, Metal5 and TopMetal1 along its whole length, raised Magic's coupling from outp to outn from 34.4 to 95.6 fF (``make pex``, 19:31 UTC) and lowered the oscillation frequency at ff_0 with Vtune = 1.2 V to 2.621 GHz, against 2.784 GHz before the change (``signoff sim signoff/vco.toml osc --corner ff_0,tt_27 --at vtune=0,1.2 --samples 0``, 19:32 UTC). Both runs, and the two below, were made on the working tree over eb1ab5e on 2026-12-25. With the present arrangement the tank tracks and their wider spacing add about 4.5 um of band height at the design point.

A tank track is a TopMetal1 strip, 3 um wide, which carries the current along the band. Metal4 and Metal5 are drawn only as pads where the risers land, reaching 1.5 um past each riser along the track, and pads closer than 1.5 um are drawn as one. Each pad is joined to the strip by a TopVia1 array and to its own Metal5 by a Via4 array, both as large as the pad allows. Metal4 and Metal5 along the whole length of both tracks (with outn under the devices, ``signoff sim signoff/vco.toml osc --corner ff_0,ff_85,ss_85 --at vtune=0,1.2 --samples 0`` at 19:35 and 19:38 UTC) took 0.13 ohm off the two wires together but added 52.6 fF to Magic's wiring. That lowered the frequency at ff_0 with Vtune = 1.2 V by 46 MHz (2.741 against 2.788 GHz) and did not raise the least amplitude (0.635 against 0.636 V at ff_85, Vtune 0), so the pads were kept.

The tank wires continue the spiral's terminals straight down at the terminal width, in TopMetal1, onto the strip of their own net, and the labels and pins of outp and outn sit where a wire meets its strip. ``inductor2`` ends its terminals on TopMetal1 for two or more turns and on TopMetal2 for one turn. A TopMetal2 terminal is stepped down to TopMetal1 by a TopVia2 array 0.5 um above the band. The left terminal is outp and the right one outn. The outp wire passes down through the outn strip, which is broken there, 1.64 um clear of the wire on each side (TM1.b). Metal4 and Metal5 bridge the break and reach 8 um under the strip on each side, so that each end carries a TopVia1 array of three rows. The break sits on the side of the four NMOS risers of outn, so most of outn's current does not cross it. The resistance of the tank wires is given in ``doc/extraction.rst``.

Cut arrays follow the layout rules (SG13G2 Layout Rules, sections 5.14, 5.19 to 5.21). ``Drawing.vias`` fills a box with the largest centred array that the rules allow:

.. list-table::
   :header-rows: 1

   * - Cut
     - Size and space (um)
     - Array of more than
     - Wider space (um)
   * - Cont
     - 0.16, 0.18
     - 4 rows and 4 columns
     - 0.20 both ways (Cnt.b1)
   * - Via1 to Via4
     - 0.19, 0.22
     - 3 rows and 3 columns
     - 0.29 one way (Vn.b1)
   * - TopVia1
     - 0.42, 0.42
     - none
     -
   * - TopVia2
     - 0.9, 1.06
     - none
     -

Via2 and Via3 keep 0.05 um of metal at their ends along the riser and the track (Mn.c1, Vn.c1) and 0.01 um at the sides. TopVia1 keeps 0.42 um of TopMetal1 (TV1.d) and 0.1 um of Metal5 (TV1.c).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer of the label and pin
     - Place
   * - outp, outn
     - TopMetal1 (126/25 text, 126/2 pin)
     - over the tank wire, where it lands on its track
   * - vtune, ibias, vdd, vss
     - Metal4 (50/25 text, 50/2 pin)
     - left end of the net's track

Every label is in the top cell.

Loading the PCells
------------------

``kahtune/layout/kit.py`` takes the kit's klayout folder from ``KLAYOUT_PATH``, or from ``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`` when that is unset. It adds ``python`` and ``python/pycell4klayout-api/source/python`` of that folder to ``sys.path`` and imports ``sg13g2_pycell_lib``, which registers SG13_dev as the kit's autorun macro does inside the KLayout application. ``Layout.create_cell(name, "SG13_dev", parameters)`` then returns a PCell variant, with lengths in metres.

The kit's package writes each PCell module that has ``#ifdef`` lines, preprocessed, to a fixed name in the temporary folder (``bondpad_code_pre.py`` and others), runs it and deletes it. Two processes that load it at once can delete each other's file, and the second then stops with ``FileNotFoundError``. This was seen in CI at 425ce95, where signoff's fault copies run ``make layout`` side by side with ``TMPDIR=/tmp``, and again on this machine, where 5 of 24 loads started four at a time failed. ``kit.library()`` therefore points Python's temporary folder at a new folder of its own while it imports the package, and removes that folder afterwards. After that change the same 24 loads all passed. ``tests/test_spiral.py`` places a folder at one of the kit's fixed names in the shared temporary folder, which stops a load that uses that folder, and checks that the load passes and leaves the folder as it was.

Design limits
-------------

The script stops with a message and writes no GDS for a design that it cannot draw cleanly.

.. list-table::
   :header-rows: 1

   * - Value
     - Limit
     - Reason
   * - ``fingers`` of pair_n, pair_p and varactor
     - even
     - common-centroid halves
   * - width of any finger
     - at least 1.2 um
     - source and drain straps on one finger
   * - ``inductor.w_um``, ``inductor.s_um``
     - at least 2.0 um and 2.1 um
     - the PCell's Wmin and Smin. The PCell does not clamp s, and a smaller s breaks TM2.b
   * - ``inductor.d_um``
     - at least the PCell's least inner diameter
     - for two or more turns, a d under that minimum is enlarged by the PCell and drawn with TopMetal2 edges off 45 degrees

At w = 8 um and s = 2.1 um the least inner diameter is 123.965 um for three or more turns. The kit's GFil.i rule limits the spiral's no-fill octagon to 400 um by 400 um, which the 150,000 um2 area limit already keeps out of reach.

Tail-gate low-pass
------------------

When the design file holds a ``[filter]`` table, RF and CF are drawn in a row of their own under the band, and the band, the tracks and the spiral are lifted above it. The resistors (kit ``rhigh`` or ``rppd`` PCells, straight) lie along x, one above the other at the PCell's own bend spacing of 0.18 um, inside a P+ tie ring of vss like the NMOS ring. Their heads are joined on Metal1 into a chain that runs up the rows and alternates sides. RF's first head goes to the ibias track through a Metal3 column left of the NMOS ring, and the chain's far end goes on Metal2 to a landing right of the tie ring. The ``cap_cmim`` instances sit right of the landing on one Metal5 bottom plate, which is tied to vss. Their top plates are joined by one TopMetal1 sheet, which reaches the landing, and the landing goes up on Metal5 to the tail_gate track. That track is a Metal4 track of its own in the NMOS ring, with a bare text label ``tail_gate`` so that extraction keeps the name, and it carries the gates of the tail M5. The diode M6 stays on the ibias track. The row counts in the box that ``floorplan(design)`` returns.

Results
-------

The committed point (pairs 80 um in 16 fingers and 120 um in 24, varactors 240 um in 48 fingers of 0.3 um, spiral d = 127 um), with the low-pass of 26 rhigh instances of 0.5 x 71.17 um and one cap_cmim of 230 x 21.74 um, draws 307.69 um by 323.00 um, 99,385 um2, and 84,791 um2 without the low-pass (from the floorplan). Before the tank tracks of this document it drew 307.69 um by 318.54 um, 98,012 um2, in the CI run of ``doc/timing.rst``, so the tank tracks cost 1.4% of the area. On the working tree over eb1ab5e, ``signoff run signoff/vco.toml --only drc,lvs,pex -v`` (2026-12-25 19:51 UTC) passed DRC with no violation, on the kit's main deck and on its maximal deck, which holds Vn.b1 and Mn.c1, and LVS ("36 devices and 6 ports match").

Between 19:47 and 19:51 UTC on the same working tree, each of the ten vectors of ``tests/test_layout.py`` and ``tests/cases/filter_none.toml`` was built with ``--design``, extracted with ``python -m kahtune.pex`` and checked by ``signoff run`` with ``--only drc,lvs`` on a copy of ``signoff/vco.toml`` that points at its files. All eleven passed DRC and LVS. The reference draws 316.46 um by 331.23 um, and the small-coil vector of ``tests/test_size_space.py`` grows most, by 1.8% (38,347 against 37,656 um2), because its band sets the width.

The figures that follow were taken with the layout before the tank tracks changed. The first point (varactors 164 um with 32 fingers of 0.5 um, spiral d = 152 um) drew 308.90 um by 343.54 um, 106,120 um2, with the low-pass and 98,601 um2 without. Two points were drawn on 2026-12-24. The design point is ``design/vco_core.toml`` as it stood at 21:15 UTC (NMOS pair 60 um / 12 fingers, PMOS pair 160 um / 32, mirror 24 um x 8, varactors 170 um / 34 at L = 0.5 um, spiral w = 8 um, s = 2.1 um, d = 129 um, nr_r = 5), built by ``python -m kahtune.layout.vco_core``. The reference is the earliest point, sized outside the search (NMOS pair 40 um / 8, PMOS pair 80 um / 16, mirror 2 um x 20, varactors 40 um / 8, spiral d = 200 um, nr_r = 3), which ``tests/test_layout.py`` keeps as ``REFERENCE``, built with ``--design`` on a file holding it. DRC was run by ``signoff run`` with ``--only drc`` on a copy of ``signoff/vco.toml`` and LVS with ``--only lvs``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Design point
     - Reference
   * - box
     - 285.90 um x 296.20 um
     - 316.46 um x 326.76 um
   * - area
     - 84,684 um2
     - 103,406 um2
   * - keep-out alone
     - 285.90 um x 286.90 um
     - 316.46 um x 317.46 um
   * - band
     - 259.82 um x 9.30 um, mirror turned
     - 92.62 um x 9.30 um
   * - DRC, kit KLayout deck
     - 0 markers
     - 0 markers
   * - LVS of the cell (kit KLayout deck, for the inductor2)
     - match
     - match
   * - LVS of the devices by Magic and netgen, spiral removed and XL1 removed from the schematic
     - 8 devices and 6 ports match
     - 8 devices and 6 ports match

signoff does not run the density or antenna rules on this cell. On 2026-12-24 the same runs passed on five more vectors: two turns with ``gate_on = "tank"`` and an odd mirror ratio, one turn with TopMetal2 terminals, five turns with a turned mirror of even and of odd ratio, and a core narrower than the spiral's terminals. The band grows with the tallest upright finger in either ring.

The fault ``tests/faults/inductor_spacing.patch`` draws the spiral at s = 1.9 um. Applied to a copy of the repository at the design point above, it made the kit deck report 121 TM2.b markers and nothing else.
