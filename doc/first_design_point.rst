First design point of vco_core
==============================

The core is a complementary cross-coupled LC oscillator with an NMOS tail mirror, two inversion-mode PMOS varactors and a five-turn inductor2 spiral. The values are held in ``design/vco_core.toml``, and ``python -m kahtune.netlist`` renders them into ``cells/vco_core.spice`` through the template ``kahtune/netlist/templates/vco_core.spice.j2``.

The point was first sized outside the search on the schematic and then moved until it met the specification on the project's own extracted netlist (``make pex``). Every figure below is an extracted figure unless it is marked as a schematic figure. The extracted figures were taken with ``models/inductor2.lib`` as it stood at 21:50 UTC on 2026-12-24, where the spiral's substrate branches are written next to the instance by the extraction and the model with ``shunt = 0`` holds the series branch only.

Devices
-------

The subcircuit ports are ``outp outn vtune ibias vdd vss``.

======  ============  ===============  ==========  =======  ==============================================
Device  Kind          W (um)           L (um)      Fingers  Connection
======  ============  ===============  ==========  =======  ==============================================
M1, M2  sg13_lv_nmos  60               0.13        12       cross-coupled, sources on tail
M3, M4  sg13_lv_pmos  160              0.13        32       cross-coupled, sources on vdd
M5      sg13_lv_nmos  192              0.5         8        tail, tail to vss, gate on ibias
M6      sg13_lv_nmos  24               0.5         1        mirror diode on ibias
MV1     sg13_lv_pmos  164              0.5         32       gate on vtune, source and drain on outp, body on vdd
MV2     sg13_lv_pmos  164              0.5         32       gate on vtune, source and drain on outn, body on vdd
L1      inductor2                                           outp, outn, substrate on vss (w 8 um, s 2.1 um, d 152 um, nr_r 5)
======  ============  ===============  ==========  =======  ==============================================

Widths are totals per device. The tail is drawn as one device with one finger per mirror unit, so M5 asks 8 x 100 uA = 0.8 mA. Every transistor is a plain kit nmos or pmos that the PCells draw with w, l and ng, and no instance carries ``m``.

Design file
-----------

============  ============  ========================================================
Table         Key           Value
============  ============  ========================================================
pair_n        w_um, l_um    60.0, 0.13
pair_n        fingers       12
pair_p        w_um, l_um    160.0, 0.13
pair_p        fingers       32
mirror        unit_w_um     24.0 (width of M6 and of each finger of M5)
mirror        unit_l_um     0.5
mirror        ratio         8 (fingers of M5)
varactor      w_um, l_um    164.0, 0.5 (per varactor)
varactor      fingers       32
varactor      gate_on       ``vtune`` or ``tank``
inductor      w_um, s_um    8.0, 2.1
inductor      d_um          152.0 (inner dimension, as the PCell reads it)
inductor      nr_r          5
============  ============  ========================================================

The generator refuses a ``d_um`` under the least inner dimension that the inductor2 PCell draws (123.965 um at w = 8 um, s = 2.1 um and five turns), because the PCell widens a smaller value without warning and the drawn coil would then differ from the simulated one. It also refuses a finger under 0.15 um, a mirror ratio under 1 and an unknown ``gate_on``. The layout script further requires even finger counts on the pairs and the varactors.

Sizing
------

The inductor sets the area and most of the tank loss. At d = 152 um the outer dimension is 248.9 um and the drawn cell measures 308.9 x 319.2 um (98,601 um2 against the 150,000 um2 limit). The lumped model in ``kahtune/model/inductor.py`` gives 7.61 nH with Q = 9.75 at 2.6 GHz and 27 C. Five turns of 8 um were kept from the first sizing on the schematic, where four turns reached too little inductance in a similar box and a 6 um track lost Q.

Headroom binds at 1.2 V. The pairs are wide enough that the stack carries the mirror current at ss_0, and the mirror runs in moderate inversion (W/L = 384 for 0.8 mA) so that it holds at a low tail drain voltage. The core draws 0.80 to 1.00 mA including the 100 uA into ibias.

The band position is set by the tank common mode. At tt_27 the tank sits at 0.733 V at the DC operating point of the extracted netlist, and the varactor C-V step, averaged over the swing, is steepest near Vtune = 0.45 V. At 0.6 V the varactors are already close to their least capacitance, so the curve flattens above 0.8 V and only 7 to 9% of frequency remains between 0.6 and 1.2 V. The binding end of the band is therefore the top at ff_0, whose f_high lies about 2.5% below that of tt_27, while the low end keeps a wide margin at every corner. The step cannot be moved far with the sizes at hand. Widening the PMOS pair from 160 to 220 um raises the common mode by only 17 mV and mainly adds fixed capacitance, and a shorter varactor (0.35 um) narrows the whole range without moving the step.

Within that shape the varactor and the inductor were traded for the least peak Kvco that still covers 2.75 GHz at ff_0 with 1.5% margin while Vtune = 0.6 V at tt_27 stays near 2.67 GHz. The varactors were reduced from 170 to 164 um and the spiral enlarged from d = 129 to 152 um. A lower mirror ratio extends the top of the curve but sharpens the step, raises the peak Kvco and costs amplitude at ff_85, so the ratio of 8 was kept.

Extracted figures
-----------------

The band edges and Kvco come from the tune bench, and the rest from the osc bench at Vtune = 0, 0.6 and 1.2 V.

======  =======  ========  ==========  ==========  ===========  ==========  ===============  ==========
Corner  f_low    f_high    f at 0.6 V  amp 0 V     amp 0.6 V    amp 1.2 V   kvco_peak        kvco_ratio
======  =======  ========  ==========  ==========  ===========  ==========  ===============  ==========
tt_27   2.1018   2.8668    2.6725      0.945       1.086        1.067       1042             1.30
tt_0    2.1257   2.8601    2.6843      1.003       1.121        1.098       1020             1.37
tt_85   2.0502   2.8755    2.6325      0.810       1.005        1.001       1095             1.19
ss_0    2.2158   2.9182    2.7803      1.051       1.144        1.119       1041             1.07
ss_85   2.1388   2.9348    2.7354      0.889       1.038        1.033       1107             1.36
ff_0    2.0244   2.7964    2.5807      0.923       1.093        1.081       995              1.17
ff_85   1.9866   2.8101    2.5219      0.744       0.971        0.973       1096             2.72
======  =======  ========  ==========  ==========  ===========  ==========  ===============  ==========

Frequencies are in GHz, amplitudes in V (differential peak) and kvco_peak in MHz/V.

======  ===========  ===========  ===========
Corner  icore 0 V    icore 0.6 V  icore 1.2 V
======  ===========  ===========  ===========
tt_27   0.913        0.876        0.869
tt_0    0.892        0.859        0.851
tt_85   0.953        0.913        0.912
ss_0    0.838        0.807        0.802
ss_85   0.900        0.873        0.861
ff_0    0.944        0.906        0.897
ff_85   1.002        0.963        0.952
======  ===========  ===========  ===========

Currents are in mA and include the 100 uA into ibias. The worst figures against their limits are these:

================  ================  ==========  =========
Row               Worst             Limit       Margin
================  ================  ==========  =========
tuning_low        2.2158 GHz, ss_0  2.45 GHz    9.6%
tuning_high       2.7964 GHz, ff_0  2.75 GHz    1.7%
amplitude         0.744 V, ff_85    0.6 V       24%
core_current      1.002 mA, ff_85   2.5 mA      60%
================  ================  ==========  =========

The least amplitude is at ff_85 and Vtune = 0, where the tank resistance is lowest because the spiral is hot and the varactors are at full capacitance. The peak Kvco lies between 995 and 1107 MHz/V. The stretch row kvco_spread (at most 2) is missed at ff_85 only, because the band 2.45 to 2.75 GHz there reaches into the flat part of the curve above Vtune = 0.8 V (the chord from 0.8 to 1.0 V is 2.720 to 2.801 GHz). The startup row has no bench yet, and no loop gain was measured at this point.

At tt_27 the tune bench read these frequencies on its 0.2 V grid:

==========  ======  ======  ======  ======  ======  ======  ======
Vtune (V)   0.0     0.2     0.4     0.6     0.8     1.0     1.2
==========  ======  ======  ======  ======  ======  ======  ======
f (GHz)     2.1018  2.2724  2.4644  2.6725  2.8324  2.8605  2.8668
==========  ======  ======  ======  ======  ======  ======  ======

The figures were made on 2026-12-24 by these runs, started at 22:03 UTC after ``make schematic layout pex``. The configuration ``build/centre/vco_centre.toml`` is a copy of ``signoff/vco.toml`` with ``name = "vco_centre"``, and signoff reported that it simulated the extracted netlist::

   signoff sim build/centre/vco_centre.toml tune --samples 0 -j 4
   signoff sim build/centre/vco_centre.toml osc --samples 0 -j 4 --at vtune=0,0.6,1.2

The two benches are run apart because signoff refuses ``--at vtune=...`` for the tune deck, which has no ``{vtune}`` parameter.

Mismatch
--------

With 30 mismatch samples at tt_27 and Vtune = 0.6 V the frequency spread over 2.6653 to 2.6769 GHz (mean 2.6714 GHz, sigma 3.2 MHz) and the amplitude over 1.065 to 1.103 V. Both mc_frequency (2.45 to 2.75 GHz) and mc_amplitude (at least 0.6 V) are met by every sample. The run was started at 22:04 UTC on 2026-12-24::

   signoff sim build/centre/vco_centre.toml osc --corner tt_27 --at vtune=0.6 -j 4

Layout checks
-------------

At this point the layout passes DRC (12 s), LVS (7 s) and the pex check (1 s), and signoff reports an area of 98,601 um2. Its notes say that density rules run only on cells with ``density = true`` and that antenna rules were not run. The run was started at 22:04 UTC on 2026-12-24::

   signoff run build/centre/vco_centre.toml --only drc,lvs,pex

Design history
--------------

The schematic-sized point (varactors 170 um with 34 fingers, d = 129 um) met every row on the schematic with the band placed low for the extraction (2.811 GHz at Vtune = 0.6 V and tt_27). On the extracted netlist it read 2.897 GHz there, because the extracted devices carry ``pre_layout=0`` and the kit model then drops its overlap allowance, which outweighs the wiring and spiral capacitance. That extraction still carried the old inductor model, whose ``shunt = 0`` form leaked about 0.34 mA from the tank to vss. With the leak removed the same point read 2.914 GHz, a wider band and a higher peak Kvco.

The attempts below were judged at tt_27, ss_0, ff_0 and ff_85. Rows marked *scaled* were simulated on a copy of the extracted netlist whose device sizes, diffusion areas and perimeters and spiral d were scaled by a script in the run folder (``build/centre/variant.py``), with a schematic changed the same way. The others come from ``make schematic layout pex``. Note that a scaled copy at d = 150 um reproduced the full rebuild a1 to four digits.

========  ==============================================  =======  ===========  ============  =========  ========
Attempt   Change from the schematic-sized point           f 0.6    f_low ss_0   f_high ff_0   Kvco max   amp min
========  ==============================================  =======  ===========  ============  =========  ========
a0        none, old inductor model with the DC leak       2.8968   2.4380       3.0031        1065       0.840
a0f       none, leak removed in private copies            2.9135   2.3892       3.0684        1273       0.719
t2        d 150, varactor 150, PMOS pair 220 (scaled)     2.5721   2.1929       2.6582        869
t3        d 150, varactor 150 at L 0.35 (scaled)          2.7965   2.5067       2.8402        666
t6        d 150, mirror ratio 6 (scaled)                  2.6949   2.1567       2.8823        1384       0.622
t8        d 150, mirror ratio 10 (scaled)                 2.6577   2.2319       2.7600        985        0.843
t9        d 160, varactor 150, mirror ratio 7 (scaled)    2.6428   2.1988       2.7645        1080       0.714
t14       d 155, varactor 160 (scaled)                    2.6523   2.2099       2.7688        1060       0.752
t18       d 149, mirror ratio 9 (scaled)                  2.6772   2.2295       2.7930        1070       0.787
t22       d 145, varactor 184, mirror ratio 10 (scaled)   2.6757   2.2183       2.7948        1081       0.816
a1        d 150                                           2.6766   2.2060       2.8084        1144       0.735
a2        d 152, varactor 164 with 32 fingers             2.6725   2.2158       2.7964        1107       0.744
========  ==============================================  =======  ===========  ============  =========  ========

Frequencies are in GHz at tt_27 for Vtune = 0.6 V, at ss_0 for the low edge and at ff_0 for the high edge. Kvco max is the largest peak in MHz/V and amp min the least amplitude in V over the corners run. Blank cells were not measured. Attempts t6 and later ran the osc bench at tt_27 and ff_85 and Vtune = 0 and 0.6 V only, and t2 and t3 ran the tune bench at tt_27, ss_0 and ff_0 only. Attempt t18 added ss_85 to the four tune corners, and t22, a0, a1 and a2 cover all seven corners. Row a0f used a copy of the model with the branch kept inside the subcircuit and a copy of the extracted netlist without the two explicit spiral capacitors.

Attempt t2 lowered every frequency but left the shape of the curve alone, and its operating point showed the common mode at 0.750 V against 0.733 V. Attempt t3 left too little tuning above Vtune = 0.6 V. Attempts t8, t9 and t14 could not reach 2.75 GHz at ff_0 with 1.5% margin once the mid-band point was held at 2.67 GHz, and t6 lost amplitude. Attempt a1 met every row and a2 traded part of its top margin for a lower peak Kvco. A higher mirror ratio with a larger varactor (t18, t22) lowers the peak Kvco by a further 2 to 3% and raises the least amplitude to about 0.8 V, at about 0.2 mA more current and with 1.56 to 1.63% of top margin, so a2 was kept for its margin.

The operating points were read by ngspice ``.op`` runs of copies of the tune deck without the kick (``build/centre/op/``, 21:53 UTC for t2 and 22:09 UTC for a2). The attempts ran on 2026-12-24 between 21:47 and 22:15 UTC. The full rebuilds were checked with ``build/centre/run.sh``, which runs the two ``signoff sim`` commands above over all seven corners, and the scaled ones with ``build/centre/xrun.sh``, which runs the tune bench with ``--corner tt_27,ss_0,ff_0,ff_85`` and the osc bench with ``--corner tt_27,ff_85 --at vtune=0,0.6`` on a configuration that names the scaled netlists.

Varactor orientation
--------------------

Both legal connections of the inversion-mode varactor were simulated on the schematic of the schematic-sized point with the tune bench. With the gate on vtune the C-V transition falls at 0.1 to 0.8 V and the frequency rises with Vtune. With the gate on the tank and source and drain on vtune it falls at 0.8 V and above, the curve is still steepening at 1.2 V and the range is much narrower.

============  ==========  ==========  ==========  ==========  ==========  ==========  ==========
Vtune (V)     0.0         0.2         0.4         0.6         0.8         1.0         1.2
============  ==========  ==========  ==========  ==========  ==========  ==========  ==========
vtune, tt_27  2.175       2.358       2.573       2.811       2.997       3.034       3.044
vtune, ss_0   2.305       2.489       2.710       2.945       3.088       3.105       3.115
vtune, ff_85  2.074       2.160       2.383       2.631       2.861       2.959       2.971
tank, tt_27   2.913       2.905       2.897       2.888       2.820       2.692       2.480
tank, ss_0    2.983       2.975       2.967       2.958       2.892       2.761       2.545
tank, ff_85   2.842       2.834       2.826       2.817       2.750       2.621       2.401
============  ==========  ==========  ==========  ==========  ==========  ==========  ==========

These are schematic frequencies in GHz. With the gate on the tank the lowest frequency stays above 2.45 GHz at five of the seven corners (2.556 GHz at ss_85), so ``gate_on = "vtune"`` was chosen. The curves were made on 2026-12-24 by these runs, the first started at 21:23 UTC and the second at 21:26 UTC. The first configuration is a copy of ``signoff/vco.toml`` with ``name = "vco_schematic"``. The second differs from it only in its name and in ``schematic``, which points at a netlist rendered from a copy of the design file with ``gate_on = "tank"``.

::

   signoff sim build/schematic/vco_schematic.toml tune --schematic --samples 0
   signoff sim build/schematic/vco_schematic_tank.toml tune --schematic --samples 0

Benches
-------

Both benches are plain ngspice decks that instantiate ``vco_core`` by name, feed it from ``{vdd}`` with an ideal 100 uA source from vdd into ibias, and kick the tank with a 200 uA, 0.5 ns current pulse between outn and outp. Each transient runs for 50 ns at a 2.5 ps maximum step and is read over 40 to 50 ns.

=====  =====================  ===================================================================
Bench  Parameters             Figures
=====  =====================  ===================================================================
osc    ``vdd``, ``vtune``     ``f_ghz``, ``amp_diff_v``, ``icore_ma``
tune   ``vdd``                ``f_low_ghz``, ``f_high_ghz``, ``kvco_ratio``, ``kvco_peak_mhz_v``
=====  =====================  ===================================================================

The osc bench takes the amplitude as half of the maximum minus the minimum of v(outp) - v(outn) over the window and the current as the average current out of the vdd source. Its frequency is the number of whole periods between the first and the last rising zero crossing in the window, divided by their distance in time. A core with less than 10 mV of amplitude reads 0 GHz instead of voiding the run.

The tune bench steps Vtune over 0 to 1.2 V in 0.2 V steps. It then fits a parabola through the slope of the steepest 0.2 V chord and the slopes of its two neighbours, places two more runs 50 mV apart at the vertex, and takes the slope between them as ``kvco_peak_mhz_v``. Where the chord slopes have no interior maximum the pair is placed at the end of the range next to the steepest chord. ``kvco_ratio`` is the largest over the smallest local Kvco among the 0.2 V chords that reach into 2.45 to 2.75 GHz, with the peak slope counted when its frequency lies in that band. No ratio is printed when no chord reaches the band, and a core that does not oscillate at some Vtune makes the run fail.

On a behavioural tanh tuning curve with a 0.25 V scale the peak is recovered within 0.6% for centres across a whole grid step and within 1.4% with the centre at either end of the range, which ``tests/test_benches.py`` checks against a 5% limit. A curve with a 0.12 V scale centred at 0.38 V reads about 5.5% low, so a C-V transition much sharper than the varactors show here would need finer steps.
