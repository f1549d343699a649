vco_core layout
===============

The layout of ``vco_core`` is drawn by ``kahtune/layout/vco_core.py`` with klayout.db and the kit's PCells (library SG13_dev: ``nmos``, ``pmos`` and ``inductor2``). ``make layout`` runs it as ``python -m kahtune.layout.vco_core`` from the repository root and writes ``build/gds/vco_core.gds``. Every size comes from ``design/vco_core.toml``, and the same placement code gives the sizing tool its area through ``kahtune.layout.floorplan``.

Floorplan
---------

The cell has two parts on one vertical axis. The ``inductor2`` spiral sits on top and its keep-out octagon, which the PCell draws 30 um beyond the outer turn, holds nothing else. The core is a flat band placed directly under the spiral's two terminals, centred on the same axis, so the spiral is beside the core and never over it. The terminals point down at the band.

The band holds two guard rings side by side. The left ring is the P+ ring around the NMOS devices, the right one is the N+ ring around the PMOS devices and varactors. Metal4 tracks run horizontally over the rings and carry every net of the core. Each device terminal reaches its track through a vertical Metal3 riser, so tracks and risers never cross on the same layer.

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

The PCells do not join their gates. Every device gets a GatPoly bar 0.14 um above its fingers with a row of contacts and a Metal1 bar over them. Sources and drains are strapped in Metal2 inside the finger height, the sources in the lower zone and the drains in the upper one, through a column of Via1 on each Metal1 stripe. This needs fingers of at least 1.2 um. Each device has three risers, 0.6 um apart, for source, gate and drain.

The varactors follow ``varactor.gate_on``. With ``"vtune"`` the gate is on vtune and source and drain on the tank node, and with ``"tank"`` the two are swapped. The bulk of every PMOS device is the NWell, tied to vdd by the N+ ring.

Guard rings
-----------

Each ring is one closed polygon of Activ with a hole around its devices, 0.5 um wide and 0.8 um clear of the devices and gate bars, with a row of contacts and a Metal1 ring of the same shape. The P+ ring has pSD 0.1 um beyond its Activ on both edges and is tied to vss. The N+ ring is not implanted with pSD, lies in one NWell that reaches 0.5 um beyond it, and is tied to vdd. The PMOS rows get their own pSD, 0.18 um beyond the devices at the sides and 0.3 um at the finger ends. Each ring is joined to its supply track by two risers from its top side.

Tracks and tank wires
---------------------

.. list-table::
   :header-rows: 1

   * - Track, bottom to top
     - Width (um)
     - Over
   * - vss, vdd
     - 0.8
     - its own ring
   * - tail, vtune
     - 0.8
     - its own ring
   * - ibias
     - 0.8
     - P+ ring
   * - outn
     - 2.0
     - both rings, and out under both terminals
   * - outp
     - 2.0
     - both rings, and out under both terminals

Tracks are 0.6 um apart. The tank wires continue the spiral's terminals straight down at the terminal width, in the terminal's own metal, over both tank tracks. ``inductor2`` ends its terminals on TopMetal1 for two or more turns and on TopMetal2 for one turn. A TopMetal2 terminal is stepped down to TopMetal1 by a TopVia2 array above the tracks. Each wire lands on its own track through a Metal5 pad, a TopVia1 array and a Via4 array. The left terminal is outp and the right one outn, and the two wires are mirror images of each other. Via4 arrays keep 0.29 um between cuts (V4.b1).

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

The committed point (pairs 80 um in 16 fingers and 120 um in 24, varactors 240 um in 48 fingers of 0.3 um, spiral d = 127 um), with the low-pass of 26 rhigh instances of 0.5 x 71.17 um and one cap_cmim of 230 x 21.74 um, draws 307.69 um by 318.54 um, 98,012 um2, and passed DRC and LVS in the CI run of ``doc/timing.rst``. Without the low-pass its floorplan box is 83,523 um2. The first point (varactors 164 um with 32 fingers of 0.5 um, spiral d = 152 um) drew 308.90 um by 343.54 um, 106,120 um2, with the low-pass and 98,601 um2 without. Two points were drawn on 2026-12-24. The design point is ``design/vco_core.toml`` as it stood at 21:15 UTC (NMOS pair 60 um / 12 fingers, PMOS pair 160 um / 32, mirror 24 um x 8, varactors 170 um / 34 at L = 0.5 um, spiral w = 8 um, s = 2.1 um, d = 129 um, nr_r = 5), built by ``python -m kahtune.layout.vco_core``. The reference is the earliest point, sized outside the search (NMOS pair 40 um / 8, PMOS pair 80 um / 16, mirror 2 um x 20, varactors 40 um / 8, spiral d = 200 um, nr_r = 3), which ``tests/test_layout.py`` keeps as ``REFERENCE``, built with ``--design`` on a file holding it. DRC was run by ``signoff run`` with ``--only drc`` on a copy of ``signoff/vco.toml`` and LVS with ``--only lvs``.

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

signoff does not run the density or antenna rules on this cell. The same runs passed on five more vectors: two turns with ``gate_on = "tank"`` and an odd mirror ratio, one turn with TopMetal2 terminals, five turns with a turned mirror of even and of odd ratio, and a core narrower than the spiral's terminals. The band grows with the tallest upright finger in either ring.

The fault ``tests/faults/inductor_spacing.patch`` draws the spiral at s = 1.9 um. Applied to a copy of the repository at the design point above, it made the kit deck report 121 TM2.b markers and nothing else.
