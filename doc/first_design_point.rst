First design point of vco_core
==============================

The core is a complementary cross-coupled LC oscillator with an NMOS tail mirror, two inversion-mode PMOS varactors and a five-turn inductor2 spiral. The values below were sized by hand and are held in ``design/vco_core.toml``. ``python -m kahtune.netlist`` renders them into ``cells/vco_core.spice`` through the template ``kahtune/netlist/templates/vco_core.spice.j2``.

Every figure in this document is a schematic figure with the lumped ``models/inductor2.lib`` as it stood at 21:10 UTC on 2026-12-24. No figure here was taken on an extracted netlist.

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
MV1     sg13_lv_pmos  170              0.5         34       gate on vtune, source and drain on outp, body on vdd
MV2     sg13_lv_pmos  170              0.5         34       gate on vtune, source and drain on outn, body on vdd
L1      inductor2                                           outp, outn, substrate on vss (w 8 um, s 2.1 um, d 129 um, nr_r 5)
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
varactor      w_um, l_um    170.0, 0.5 (per varactor)
varactor      fingers       34
varactor      gate_on       ``vtune`` or ``tank``
inductor      w_um, s_um    8.0, 2.1
inductor      d_um          129.0 (inner dimension, as the PCell reads it)
inductor      nr_r          5
============  ============  ========================================================

The generator refuses a ``d_um`` under the least inner dimension that the inductor2 PCell draws (123.965 um at w = 8 um, s = 2.1 um and five turns), because the PCell widens a smaller value without warning and the drawn coil would then differ from the simulated one. It also refuses a finger under 0.15 um, a mirror ratio under 1 and an unknown ``gate_on``.

Sizing
------

The inductor sets the area and most of the tank loss. At d = 129 um the outer dimension is 225.8 um, so the keep-out box is 285.8 um square (81,700 um2) and leaves about 68,000 um2 of the 150,000 um2 limit for the core. The lumped model gives 6.49 nH with Q = 8.4 at 2.6 GHz and 27 C (a parallel tank resistance of about 890 ohm). Four turns of the same width reach only 4.0 nH in a similar box, and a 6 um track loses Q, so five turns of 8 um were kept.

Headroom binds at 1.2 V. The pairs are wide enough that the stack carries the mirror current at ss_0 with 103 mV on the tail drain, and the mirror runs in moderate inversion (W/L = 384 for 0.8 mA) so that it holds at that drain voltage. At ff the mirror caps the current near 1 mA, well under 2.5 mA. The tail drain voltage is read at the DC operating point.

The varactors are large (85 um2 of gate each), so the tuning range is wide (2.17 to 3.04 GHz at tt_27). The band is placed for the extracted netlist, which is expected to add 5 to 15% capacitance and lower every frequency by 2.4 to 6.7%. At the worst corners the schematic reaches 2.31 GHz at the bottom (ss_0) and 2.95 GHz at the top (ff_0), which keeps 2.75 GHz covered with up to 15% more capacitance. Note that the mid-band point at Vtune = 0.6 V is 2.81 GHz at tt_27 on the schematic, above the mc_frequency window of 2.45 to 2.75 GHz. It falls inside that window only once the extraction lowers the frequency by at least 2.5% (mismatch included), and the rows tuning_high and mc_frequency cannot both be met with the same margin for this curve shape.

Varactor orientation
--------------------

Both legal connections of the inversion-mode varactor were simulated with the same sizes and the tune bench. With the gate on vtune the C-V transition falls at 0.1 to 0.8 V and the frequency rises with Vtune. With the gate on the tank and source and drain on vtune it falls at 0.8 V and above, the curve is still steepening at 1.2 V and the range is much narrower.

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

Frequencies are in GHz. With the gate on the tank the lowest frequency stays above 2.45 GHz at five of the seven corners (2.556 GHz at ss_85) and kvco_ratio reaches 2.29 at ff_0. The gate on vtune covers the band at every corner, so ``gate_on = "vtune"`` was chosen. Its peak local Kvco is 1.12 to 1.29 GHz/V.

The curves were made by these runs on 2026-12-24, the first started at 21:23 UTC and the second at 21:26 UTC. The first configuration is a copy of ``signoff/vco.toml`` with ``name = "vco_schematic"``. The second differs from it only in its name and in ``schematic``, which points at a netlist rendered from a copy of the design file with ``gate_on = "tank"``.

::

   signoff sim build/schematic/vco_schematic.toml tune --schematic --samples 0
   signoff sim build/schematic/vco_schematic_tank.toml tune --schematic --samples 0

Schematic figures
-----------------

The band edges come from the tune bench and the rest from the osc bench at Vtune = 0, 0.6 and 1.2 V.

======  =======  ========  ===========  ===========  ===========  ==========  ==========  ==========
Corner  f_low    f_high    f at 0 V     f at 0.6 V   f at 1.2 V   amp 0 V     amp 0.6 V   amp 1.2 V
======  =======  ========  ===========  ===========  ===========  ==========  ==========  ==========
tt_27   2.175    3.044     2.175        2.811        3.044        0.873       1.045       1.035
tt_0    2.200    3.034     2.200        2.823        3.034        0.938       1.085       1.068
tt_85   2.135    3.058     2.135        2.767        3.058        0.740       0.958       0.966
ss_0    2.305    3.115     2.305        2.945        3.115        0.993       1.116       1.094
ss_85   2.222    3.140     2.222        2.898        3.140        0.812       0.996       1.003
ff_0    2.091    2.950     2.091        2.696        2.950        0.847       1.050       1.045
ff_85   2.074    2.971     2.074        2.631        2.971        0.690       0.918       0.933
======  =======  ========  ===========  ===========  ===========  ==========  ==========  ==========

Frequencies are in GHz and amplitudes in V, differential peak.

======  ===========  ===========  ===========  ==========  ===============  =================  ===========
Corner  icore 0 V    icore 0.6 V  icore 1.2 V  Tail (mV)   Loop gain, 0 V   Loop gain, 1.2 V   kvco_ratio
======  ===========  ===========  ===========  ==========  ===============  =================  ===========
tt_27   0.925        0.893        0.878        224         4.30             7.28               1.11
tt_0    0.905        0.870        0.863        198         4.80             8.04               1.11
tt_85   0.963        0.937        0.914        284         3.31             6.07               1.12
ss_0    0.852        0.816        0.816        103         4.91             7.71               1.30
ss_85   0.911        0.885        0.870        182         3.47             5.88               1.11
ff_0    0.966        0.925        0.907        292         4.63             8.08               1.15
ff_85   1.009        0.982        0.963        381         3.37             6.47               1.09
======  ===========  ===========  ===========  ==========  ===============  =================  ===========

Currents are in mA and include the 100 uA into ibias. The least amplitude is 0.690 V (ff_85 at 0 V), where the tank resistance is lowest because the spiral is hot and the varactors are at full capacitance.

The tune figures come from the first run above (21:23 UTC). The osc figures come from this run, started at 21:16 UTC on 2026-12-24::

   signoff sim build/schematic/vco_schematic.toml osc --schematic --samples 0 --at vtune=0,0.6,1.2

With 30 mismatch samples at tt_27 and 0.6 V (same command with ``--corner tt_27 --at vtune=0.6`` and no ``--samples``, 21:17 UTC) the frequency spread over 2.802 to 2.818 GHz (sigma 3.8 MHz) and the amplitude over 1.030 to 1.066 V.

The tail voltage and the loop gain are not signoff figures. They come from a hand script in the run folder (``build/schematic/explore.py``, 21:15 UTC), which reads the DC operating point and, by an AC run with a differential test current across the tank, the real part of the admittance between outp and outn at the osc frequency with the 100 uA bias applied and removed. The loop gain is the ratio of the conductance that the bias adds to the conductance without bias. It stands in for the startup bench, which is not built yet.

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
