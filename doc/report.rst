Report of vco_core
==================

The committed point (``design/vco_core.toml``: NMOS pair 44/0.22 um in 8 fingers, PMOS pair 100/0.18 um in 20 fingers, tail mirror 1:24 of 48/2.0 um units from 100 uA with no tail-gate low-pass, varactors 344/0.3 um in 64 fingers with the gate on vtune, a four-turn inductor2 of w 10 um, s 2.1 um, d 160 um) is drawn, extracted by the project with the resistance of the tank wires, and judged by ``signoff run signoff/vco.toml`` on every landing. Both pairs and both varactors are simulated on the kit's RF MOS card, one finger repeated by the kit device's m (``doc/varactor.rst``). Every figure below is from the extracted netlist, made by ``make signoff`` on the working tree over commit e2d7cae, 2026-12-25 from 21:12 to 21:20 UTC, on eight cores, and is the worst over the seven corners of the specification, unless a section names another run. In that run every row of the specification passed, and the verdict failed only because ``signoff/pending`` still listed the phase-noise row, which this change removes. The timed CI run of ``bash .ci/run`` on a fresh clone at commit bb80325 (2026-12-25, 21:37 to 22:03 UTC, 26 min 14 s on two cores, ``doc/timing.rst``) read every figure of the specification alike, digit for digit, and ended with ``SIGNOFF OPEN``, with only the fault nmos_quarter_amplitude open.

Specification
-------------

==============  ====================  ===============================  ==============  =======
Row             Limit                 Worst                            Where           Margin
==============  ====================  ===============================  ==============  =======
tuning_low      at most 2.45 GHz      2.3650 GHz                       ss_0            3.5%
tuning_high     at least 2.75 GHz     2.8004 GHz                       ff_0            1.8%
core_current    at most 2.5 mA        2.3647 mA                        ff_85, 0 V      5.4%
amplitude       at least 0.6 V        1.023 V                          ff_85, 0 V      71%
area            at most 150,000 um2   137,608 um2 (394.0 x 349.2 um)   layout          8.3%
mc_frequency    2.45 to 2.75 GHz      2.7159 to 2.7209 GHz, 30 of 30   tt_27, 0.6 V    1.1%
mc_amplitude    at least 0.6 V        1.166 V, 30 of 30                tt_27, 0.6 V    94%
startup         at least 2            2.113                            ss_85, 0 V      5.6%
phase_noise     at most -110 dBc/Hz   -110.76 dBc/Hz, 21 of 21 met     ff_85, 1.2 V    0.76 dB
fom             at least 178          175.01 dBc/Hz (stretch)          ff_85, 0 V      missed
kvco_spread     at most 2 (stretch)   2.903                            ff_0            missed
==============  ====================  ===============================  ==============  =======

The margin of mc_frequency is the distance of the nearest sample to the upper limit. DRC, LVS and the project's extraction pass, and so do the faults tank_short (caught by lvs), inductor_spacing (caught by drc), nmos_quarter_startup (caught by the startup row) and isf_gamma_dropped (caught by ``make check-isf``, ``doc/phase_noise.rst``). The fault nmos_quarter_amplitude is not caught: with the NMOS pair at a quarter of its width (44 to 11 um) the core still swings 1.002 V or more, against 1.023 V for the design, because the tail current and the supply set the amplitude and the pair's conductance only has to exceed the tank's loss. The design was not moved to catch it, and the fault stays in ``signoff/pending``.

The project's own device-voltage rows (``make voltages``, ``doc/benches.rst``) read the largest voltage across a MOS terminal pair at 1.2649 V (ff_0, Vtune 1.2 V, against 1.6 V) and the largest forward bias of a PMOS source or drain above its NWell at 0.0649 V (ff_0, Vtune 1.2 V, against 0.3 V). The tank wires extract at 0.675 ohm on outp and 0.579 ohm on outn (``doc/extraction.rst``).

Phase noise at the band ends
----------------------------

At the point of the RF-card issue (NMOS 80/0.13 um, PMOS 120/0.13 um, a 1:8 mirror of 24/0.5 um units behind a 6.0 Mohm and 7.52 pF low-pass, varactors 240/0.3 um, a 6.28 nH five-turn coil) the row was missed at 18 of 21 points, by up to 9.7 dB at the band's top. The points are laid out below, before (CI run at 304c252) and after (``make signoff`` on the working tree over commit e2d7cae at 21:12 UTC), in dBc/Hz with the figure of merit beside:

======  ===============================  ===============================  ===================  ===================
Corner  L before, 0 / 0.6 / 1.2 V        L after, 0 / 0.6 / 1.2 V         FOM before           FOM after
======  ===============================  ===============================  ===================  ===================
tt_27   -108.60 -105.45 -101.06          -115.26 -112.86 -112.16          175.0 173.6 169.8    178.2 178.0 178.0
tt_0    -107.58 -104.94 -101.00          -116.52 -112.76 -112.27          174.1 173.2 169.8    179.6 177.9 178.2
tt_85   -113.44 -107.00 -101.33          -112.22 -112.51 -111.78          179.6 175.0 170.0    175.0 177.4 177.6
ss_0    -107.41 -104.01 -101.87          -116.44 -113.72 -114.10          174.4 172.8 171.0    180.2 179.7 180.7
ss_85   -107.93 -104.92 -102.12          -112.89 -112.77 -113.16          174.6 173.4 171.1    176.4 178.5 179.6
ff_0    -113.46 -106.42 -100.33          -116.47 -112.69 -110.85          179.5 174.2 168.8    179.0 177.1 176.1
ff_85   -111.93 -109.56 -100.46          -112.80 -113.20 -110.76          177.7 177.0 168.7    175.0 177.4 175.9
======  ===============================  ===============================  ===================  ===================

The row is met at all 21 points, worst at ff_85 and Vtune 1.2 V with 0.76 dB to spare, and its row leaves ``signoff/pending``. The FOM meets its stretch bar of 178 at 10 of 21 points. The core draws 1.56 to 2.36 mA against 0.84 to 1.02 mA before, so the FOM pays about 3.6 dB of power for the phase noise it gained.

Steering measurement
~~~~~~~~~~~~~~~~~~~~

``make steer`` (``doc/phase_noise.rst``) at the RF-card point's extracted netlist (``doc/steer_rfcard.txt``, made at 0cae3e3) and at the committed point's (``doc/steer.txt``, made on the working tree over e2d7cae at 21:23 UTC):

===========  =========  ==========  ============  ==============  ==========  ===========
Point        df/dVcm    Zcm (ohm)   df/dItail     at held A       df/dA       L (dBc/Hz)
             (MHz/V)                (MHz/mA)      (MHz/V)         (MHz/V)
===========  =========  ==========  ============  ==============  ==========  ===========
before
tt_27 0 V    -652       108         103.0         -769            -37         -108.60
tt_27 1.2 V  1340       113         -287.0        -505            -802        -101.06
ss_0 0 V     -752       121         134.7         -649            31          -107.41
ff_85 1.2 V  1424       105         -288.4        -603            -881        -100.46
after
tt_27 0 V    -484       43          9.2           -676            -195        -115.26
tt_27 1.2 V  465        34          -32.6         -19             -500        -112.16
ss_0 0 V     -583       37          6.5           -829            -263        -116.44
ff_85 1.2 V  462        39          -32.5         -136            -447        -110.76
===========  =========  ==========  ============  ==============  ==========  ===========

At the RF-card point the path at the band's top ran through the amplitude, not through the varactors. A slow current into the tank moved the common mode by 105 to 121 ohm and the differential peak with it, and the frequency fell by about 0.8 GHz per volt of peak. The converter is not the varactor: on the schematic at ss_0 and Vtune 1.2 V, with the varactors replaced by linear capacitors of the same frequency, a differential load moved the frequency alike (+57 against +56 MHz for 0.11 V less peak, runs at 19:1x UTC that are not kept). It lies in the pairs, whose capacitance changes as the swing takes them through triode, and it was not isolated further. The varactors sit in depletion at Vtune 1.2 V, so their own path is small there. At Vtune 0 the varactors carried the path (-769 and -649 MHz/V at a held peak at tt_27 and ss_0). Over the whole tail current the frequency moved by 287 MHz/mA at the top, and the bias network (36%) and the PMOS pair's flicker (36%) led the sum, both through that path.

At the committed point the tail current moves the frequency by 33 MHz/mA at the top, a ninth of before, because the 1:24 tail drives the swing against the supply, where the peak barely follows the current, and the common-mode impedance fell to 33 to 51 ohm. What remains at the top is the pairs' white noise (44 to 52%) and the mirror diode's noise, which reaches the tail without a low-pass (28 to 34%).

Attempts
~~~~~~~~

Three attempts were simulated on their schematics with the same measurement (``make attempts``, ``design/attempts`` and ``doc/attempts``). The schematic carries ``pre_layout=1`` and reads its band about 10% lower than the extracted netlist, so the attempts compare with each other and with the RF-card point's schematic, not with the signed-off figures.

================================  =========================================  ================================  ==============================
Attempt                           Change                                     L at 0 / 1.2 V, tt_27, ss_0,      Lever's measured effect at the
                                                                             ff_85 (dBc/Hz)                    top of the band
================================  =========================================  ================================  ==============================
RF-card point (schematic)         none                                       -113.2 -103.0, -109.2 -103.6,     bias network 36%, PMOS flicker
                                                                             -112.7 -102.4                     37% of the sum
1, quieter bias                   tail and diode 96/2.0 um, CF doubled       -114.5 -103.3, -112.6 -103.8,     bias network falls to 15%, the
                                                                             -113.1 -103.1                     PMOS flicker rises to 51%, sum
                                                                                                               moves 0.3 dB
2, larger charge swing            as 1, a 5.18 nH coil (w 10, d 160,         -109.7 -109.3, -117.8 -115.7,     df/dItail falls from -233 to
                                  nr_r 4), 1:16 mirror, pairs 40/100 um,     -112.7 -105.4                     -89 MHz/mA at tt_27, PMOS
                                  varactor 420/0.3 um                                                          flicker leads (44 and 51% at tt_27 and ff_85)
3, longer pairs, more current     NMOS 44/0.22 um, PMOS 100/0.18 um, 1:24    -116.2 -113.8, -117.5 -115.7,     df/dItail -26 MHz/mA, df/dA
(committed)                       mirror of 48/2.0 um units, no low-pass,    -113.4 -112.4                     -405 MHz/V, PMOS flicker 8%
                                  varactor 344/0.3 um
================================  =========================================  ================================  ==============================

The quieter bias alone moved the sum by 0.3 dB at the top, because the PMOS pair's flicker took the bias network's place through the same path. The larger charge swing cut the path's gain by raising the current and the tank's capacitance, and left the PMOS pair's flicker in front. Longer pairs then cut their flicker (a 1:16 point with both pairs at 0.25 and 0.26 um read -110.45 dBc/Hz at worst over all 21 points on its extracted netlist without the tank wires' resistance), and the current was raised to 1:24 once the tank wires were extracted, which cost that point 1.5 dB at ff_0 and its start-up margin. At 1:20 to 1:24 the peak saturates against the supply, the path's gain collapses, and ff_0 at Vtune 1.2 V improved by 4 to 5 dB over the 1:16 point. These intermediate points were runs of the pn command and the start-up deck on copies of the design in scratch folders on 2026-12-25 between 19:45 and 21:10 UTC and are not kept.

The plan's other levers were measured as follows. A coupled varactor (the source and drain moved to a net held at the tank's DC level through an ideal 50 pF and 1 Gohm, in a copy of the RF-card point's extracted netlist, 19:05 UTC, not kept) cut df/dVcm at tt_27, Vtune 0 from -652 to -81 MHz/V and left it at the top unchanged (1,426 against 1,340 MHz/V), because the path there runs through the pairs. The coupled arrangement was therefore not drawn: at the committed point the worst points lie at the top, and Vtune 0 holds 2.2 dB or more of margin at every corner. The C-V curve was not moved for the same reason.

Three choices follow from the extraction rather than from the schematic. The low-pass was dropped because the 1:24 tail's gate leakage (about 1.8 nA at ff_85 with 48/2.0 um units) drops 10.8 mV across the 6.0 Mohm chain, where 0.7 mV is allowed, and no R and C within the area row meet both that rule and the noise rule (with 24/1.0 um units and six segments, 1.39 Mohm, the drop read 1.05 mV and the gate network's noise 3.05 times the tail's own at ff_85, ``python -m kahtune.bias`` on copies, 21:02 UTC, not kept). The varactor stays at 0.3 um, the shortest length of the device fit, so that ``make check-isf`` can take eq. 21's conductances from the equation model; a 0.27 um varactor gave about 10% more loop gain at ss_85. The tank wires cost the 1:16 point 0.3 in loop gain at ss_85, which the 1:24 mirror and the shorter pairs bought back.

Area
~~~~

The box is 137,608 um2 (394.0 x 349.2 um), against 98,601 um2 for the first point (``doc/first_design_point.rst``) and 98,012 um2 for the RF-card point (CI run at 304c252, before the tank wires were redrawn). The coil went from 6.28 to 5.18 nH, with w from 8 to 10 um and its box from 224 to 253 um,, and the mirror's long units widen the device band. Without the low-pass the filter row is gone.

The tank on the RF card
-----------------------

This section describes the RF-card point that the phase-noise work above started from.

The first point was signed off with every MOS device on the kit's default card, on which the varactor has no channel resistance. On the RF card written finger by finger its extracted netlist read 1.9145 to 2.5835 GHz at tt_27 and swung 0.545 V at ss_85 and Vtune 0 (``signoff sim`` of the osc bench at commit bb5ee1a, 2026-12-25 near 13:15 UTC), so it missed tuning_low, tuning_high and the amplitude row. The finger form carries more capacitance than the default card, and the 0.5 um varactor in moderate inversion at Vtune 0 has a Q of about 4 (kahtune architecture, section VCO core). The point was re-centred outside the search on the extracted netlist, with the osc bench at Vtune 0 and 1.2 V at all seven corners, one candidate at a time, in the order below. Those runs were made in scratch folders with the search's own build step (``kahtune.size.stages.build``) on 2026-12-25 between 13:20 and 13:45 UTC and are not kept.

======  ========  ==========  ===================  =========  ============  =============  =========  ===============
Pairs   Varactor  Mirror      Coil                 f_low      f_high        Amplitude      Tail       f at tt_27,
(um)    (um)                  (w, d, nr_r)         (ss_0)     (ff_0)                       drain      0.6 V
======  ========  ==========  ===================  =========  ============  =============  =========  ===============
40/100  160/0.3   1:12        10, 160, 4           3.127      3.503         0.969
40/100  200/0.3   1:10        8, 152, 5            2.4134     2.7901        0.866          59 mV
60/200  240/0.3   1:8         8, 124, 5            2.2165     2.5922        0.615          111 mV
60/200  300/0.2   1:8         8, 124, 5            2.3169     2.5314        0.672          111 mV
80/120  220/0.3   1:8         8, 126, 5            2.4039     2.8271        0.676          104 mV     2.7651
80/120  240/0.3   1:8         8, 124, 5            2.3605     2.8233        0.656          104 mV     2.7488
80/120  220/0.3   1:8         8, 130, 5            2.3647     2.7759        0.681          104 mV     2.7164
80/120  240/0.3   1:8         8, 127, 5            2.3313     2.7843        0.660          104 mV     2.7119
======  ========  ==========  ===================  =========  ============  =============  =========  ===============

Frequencies are in GHz and the amplitude is the least over the 21 points, in V. The tail drain is read at ss_0 on the schematic's loop-gain deck (``benches/model/loop_gain.sp``), where the search's schematic stage holds it at 100 mV or more. Three constraints set the point.

* The tail drain must sit at 100 mV or more at ss_0 for the mirror to set the current. At a 1:8 mirror that takes about 200 um of pair width: 40/100 um read 72 mV, 60/160 um 103 mV and 80/120 um 104 mV. The NMOS width buys more headroom per micron than the PMOS width, so the pairs were taken at 80 and 120 um.
* The varactor length trades Q against capacitance ratio. At 0.2 um the amplitude rose but f_high at ff_0 over f_low at ss_0 fell to 1.09, under the 1.12 that the band needs, so 0.3 um was kept.
* With the varactors on the tank, the C-V step is steepest between Vtune 0.2 and 0.6 V, so the mid-band frequency at tt_27, where mc_frequency is judged, sits about 5% below the top of the band. The top at ff_0 is 2.4% below the top at tt_27. The window for the mid-band frequency at tt_27 is therefore about 2.68 to 2.74 GHz, and the coil's d of 127 um puts the point in its middle, with 1.2% of margin on tuning_high and 1.1% on mc_frequency.

The same extracted netlist in the ng form of the RF card (the whole width written once with ng fingers) and with ``pre_layout=1`` reads (``make bands`` at commit c9f793f on 2026-12-25 at 15:12 UTC, ``doc/bands.txt``):

======  ==========================  ==========================  ==========================
Corner  Signed off (finger form)    ng form                     ``pre_layout=1``
======  ==========================  ==========================  ==========================
tt_27   2.2387 to 2.8515 GHz        2.5460 to 3.2785 GHz        1.9417 to 2.4220 GHz
ss_0    2.3313 to 2.8894 GHz        2.6324 to 3.3381 GHz        2.0133 to 2.4524 GHz
ff_0    2.1781 to 2.7843 GHz        2.5064 to 3.1977 GHz        1.8977 to 2.3694 GHz
======  ==========================  ==========================  ==========================

The ng form carries the fringe capacitance once for the whole device and lacks the short-device length offset of the charge model, so it holds less capacitance and reads 13 to 15% higher. ``pre_layout=1`` adds the kit's allowance for the capacitance at the gate edges and reads 13 to 15% lower. Neither covers 2.45 to 2.75 GHz at every corner. The finger form is the one signed off because its series resistance agrees with a hand figure of channel and gate (``doc/varactor.rst``).

Breakdown
---------

The sum by device and kind at the worst point of the pn bench, ff_85 and Vtune 1.2 V (``make pn-breakdown`` after the signoff run above). The device names are those of the extracted netlist: XM4 is the tail, XM8 the mirror diode, XM2 and XM7 the PMOS pair, XM5 and XM6 the NMOS pair, XM1 and XM3 the varactors.

=======================  ========================  ===================
Source                   Kind                      dBc/Hz (share)
=======================  ========================  ===================
mirror diode XM8         bias path                 -115.91 (30.6%)
PMOS pair, each          white                     -119.50 (13.4%)
NMOS pair, each          white                     -121.23, -121.49
PMOS pair, each          flicker                   -124.11 (4.6%)
coil and substrate       white                     -124.50 (4.2%)
NMOS pair, each          flicker                   -125.15, -125.27
tail XM4                 bias path (own)           -126.06 (2.9%)
tail XM4                 white at the harmonics    -131.40 (0.9%)
varactors, each          white                     -144.10
sum                                                -110.76
=======================  ========================  ===================

The diode's noise reaches the tail multiplied by the mirror ratio, so it leads without a low-pass. At tt_27 and Vtune 0.6 V ``make check-isf`` (on the working tree over e2d7cae at 21:24 UTC) reads -112.85 dBc/Hz from the full form against -112.86 from the short form, the bias network's low-frequency path through the mean of Gamma at the tail and through the pushing within 0.03 dB, and the tank's own sources 1.49 dB below eq. 21 at the simulated carrier and peak. A next point could buy it down with a larger diode unit at the same ratio, at the cost of area.

Start-up
~~~~~~~~

The least loop gain is 2.113 at ss_85 and Vtune 0. On the schematic's loop-gain deck the tail drain sits at 44 mV at ss_0 and Vtune 0, so the 1:24 tail works in triode and the stack sets the current. The search's schematic stage asks 100 mV there, so the search could not have found this point (``kahtune:miss:schematic_stage``).

Tail bias without a low-pass
----------------------------

The committed point has no low-pass: the tail's gate sits on ibias. ``python -m kahtune.bias`` reports the tail current and the bias network's power-up at every corner and judges no filter rule (``doc/bias.txt``). The former RF-card point's low-pass (26 rhigh of 0.5 x 71.17 um, 6.0 Mohm, and one cap_cmim of 230 x 21.74 um, 7.52 pF) stays in ``tests/cases/design_rf_card_point.toml``, where ``tests/test_filter_corner.py`` holds its corner against the hand figure and ``tests/test_pex.py`` its extraction.

Known limits
------------

The figures hold only at the benches' conditions. No supply tolerance is specified, and with the supply 10% low or high the start-up and band rows fail at the slow and fast corners. A load on outp and outn lowers the top of the band, which holds 1.8% of margin at ff_0. A series resistance of a kilohm in front of vtune with no capacitor at the pin lets the tank's second harmonic ripple vtune through the varactors and raises the mid-band frequency at tt_27 past the mc_frequency limit, so the pad front-end must decouple its output at the pin. The noise of the ibias reference is not in the phase-noise sum, and it reaches the tail through the 1:24 mirror as the mirror diode's noise does.

The extracted devices carry ``pre_layout=0``, the form that signoff writes for its own Magic netlists, and the kit model then leaves out its allowance for the capacitance at the gate edges. Magic's extraction does not add that capacitance back. On the RF card the allowance moved the RF-card point's band by 13 to 15% (above), far more than the 1.8% margin of tuning_high. The true frequency is expected to lie between the two, so the band is the figure to watch on silicon, and the next release's band bank must cover 2.45 to 2.75 GHz under both.

The schematic carries ``pre_layout=1`` and oscillates that much lower than the extracted netlist, so a schematic-only evaluation of this point must not be read as a miss of the signed-off cell. ``models/correction.toml`` holds the shift at every corner and band end for the search.

Magic reports more diffusion for a varactor, whose source and drain share a net, than the drawn strips hold (117.1 um2 and 1049 um of perimeter for 48 fingers of 5 um, against 94.2 um2 and 538 um by the kit's strip lengths). The extraction takes Magic's figures, which adds junction capacitance to the tank and lowers the signed-off band slightly. The cause was not isolated.

The peak local Kvco is about 1 GHz/V over the corners at the RF-card point and was not measured again. The Vtune pad front-end adds phase noise in proportion to Kvco squared, so this core will need the front-end's low-pass or a narrower tuning curve when that cell is designed.

The phase noise is computed with the noise densities of the DC operating point, so the pairs' swing through triode and cut-off over a cycle is not carried. The bias network is benched with the tail at its mean voltage in the oscillating core. The transient-noise run (``doc/trnoise.txt``) was made on the first point on the default card and has not been repeated, and ``make trnoise`` stops on the committed point's 2 um tail (``kahtune:miss:mirror_noise_split``). The equation model reads the committed pairs with the fit's 0.13 um tables (``kahtune:miss:model_lengths``), and the point lies outside the search space (``kahtune:miss:search_space``).

The layout rules of the project, the views, the pad front-end and the random-sample check of the search are not built. ``signoff/pending`` lists each of them.
