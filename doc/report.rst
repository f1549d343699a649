First pass of vco_core
======================

The first design point (``design/vco_core.toml``: NMOS pair 60/0.13 um, PMOS pair 160/0.13 um, tail mirror 1:8 from 100 uA, varactors 164/0.5 um with the gate on vtune, a five-turn inductor2 of w 8 um, s 2.1 um, d 152 um) is drawn, extracted by the project and judged by ``signoff run signoff/vco.toml`` on every landing. Every figure below is from the extracted netlist, made by the timed CI run of ``doc/timing.rst`` (``bash .ci/run`` on a fresh clone at commit 7f4f95a, 2026-12-25 from 03:50 to 04:01 UTC), and is the worst over the seven corners of the specification.

Specification
-------------

==============  ====================  ===============================  ==============  =======
Row             Limit                 Worst                            Where           Margin
==============  ====================  ===============================  ==============  =======
tuning_low      at most 2.45 GHz      2.2158 GHz                       ss_0            9.6%
tuning_high     at least 2.75 GHz     2.7964 GHz                       ff_0            1.7%
core_current    at most 2.5 mA        1.0023 mA                        ff_85, 0 V      60%
amplitude       at least 0.6 V        0.744 V                          ff_85, 0 V      24%
area            at most 150,000 um2   98,601 um2 (308.9 x 319.2 um)    layout          34%
mc_frequency    2.45 to 2.75 GHz      2.6653 to 2.6769 GHz, 30 of 30   tt_27, 0.6 V    2.7%
mc_amplitude    at least 0.6 V        1.0647 V, 30 of 30               tt_27, 0.6 V    77%
startup         at least 2            3.174                            tt_85, 0 V      59%
phase_noise     at most -110 dBc/Hz   -96.54 dBc/Hz, 20 of 21 missed   tt_85, 1.2 V    missed
fom             at least 178          164.97 dBc/Hz (stretch)          ff_85, 1.2 V    missed
kvco_spread     at most 2 (stretch)   2.724                            ff_85           missed
==============  ====================  ===============================  ==============  =======

The margin of mc_frequency is the distance of the nearest sample to the upper limit. DRC, LVS and the project's extraction pass, and so do the faults tank_short (caught by lvs) and inductor_spacing (caught by drc). The fault isf_gamma_dropped is caught by ``make check-isf``. The faults nmos_quarter_amplitude and nmos_quarter_startup are not caught: with the NMOS pair at a quarter of its width the core still reaches 0.740 V at ff_85 against 0.744 V for the design, because the amplitude is set by the supply and not by the pair, and its loop gain is still 2.52 or more at every corner (least at ss_85, Vtune 0), because the PMOS pair carries most of g_active. The design was not moved to catch them, and both faults stay in ``signoff/pending``.

Phase noise and start-up
------------------------

The phase noise at 1 MHz (bench ``pn``, the short impulse-sensitivity form of ``doc/phase_noise.rst``) and the start-up loop gain of the same run, in dBc/Hz and at Vtune 0, 0.6 and 1.2 V:

======  ========  ========  ========  ================  ==================
Corner  L at 0 V  L at 0.6  L at 1.2  FOM at 0/0.6/1.2  Loop gain at 0/1.2
======  ========  ========  ========  ================  ==================
tt_27   -100.46   -106.24   -96.90    166.5 174.5 165.8  3.84 6.22
tt_0    -100.73   -105.92   -97.38    167.0 174.4 166.4  4.22 6.75
tt_85   -106.03   -109.31   -96.54    171.7 177.3 165.3  3.17 5.26
ss_0    -100.99   -104.92   -98.05    167.9 173.9 167.5  4.25 6.78
ss_85   -99.38    -106.22   -96.82    165.6 174.8 166.0  3.21 5.30
ff_0    -102.00   -108.04   -97.29    167.5 175.9 165.9  4.26 6.77
ff_85   -109.67   -111.52   -96.57    174.8 178.9 165.0  3.19 5.28
======  ========  ========  ========  ================  ==================

Only ff_85 at mid-band meets -110 dBc/Hz. The first point spends its phase noise on its bias. At tt_27 and mid-band, ``make check-isf`` (same CI run) reads -106.08 dBc/Hz with every source, against -112.59 dBc/Hz for the pairs and the tank alone. The mirror diode M6 alone gives -113.27 dBc/Hz white and -110.62 dBc/Hz flicker, because the 1:8 mirror multiplies its noise current into the tail, whose current moves the tank's common mode, and the varactors turn the common mode into frequency. At the ends of the band Gamma at ibias rises from 2.2 to 5 to 7 and the common-mode share of Gamma at outp rises with it, so phase noise there is 4 to 10 dB worse than at mid-band. The hand figure of the second tail review (frequency pushing of 6.8 MHz per 10 uA of ibias at tt_27) gives -113.8 dBc/Hz for M6's white noise by K^2 S_I / (2 f_m^2), against -113.27 dBc/Hz from the full ISF form. The tail-gate low-pass and the area search, the next issues, must close this row, and it is listed in ``signoff/pending`` meanwhile.

At the same point the recorded transient-noise run (``make trnoise``, ``doc/trnoise.txt``, 2026-12-25 from 03:32 to 05:04 UTC) reads -106.67 dBc/Hz with 0.52 dB of uncertainty, against -106.08 dBc/Hz from the full ISF form, within 0.59 dB.

``make check-isf`` holds the ISF sum of the sources that eq. 21 also counts (the pairs, the coil and its substrate, white) at 1.62 dB below eq. 21, inside its 3 dB gate. The whole gap is the model's amplitude (0.888 V against 1.085 V simulated, 1.75 dB), the miss of ``kahtune:miss:model_amplitude``. The short form reads the sum of every source 0.16 dB below the full form, and its Gamma_rms is within 5.1% of the full form's at every net (least close at ibias, whose response outlasts the 8-cycle spacing).

Known limits
------------

The extracted devices carry ``pre_layout=0``, the form that signoff writes for its own Magic netlists, and the kit model then leaves out its allowance for the capacitance at the gate edges. Magic's extraction does not add that capacitance back. A run of the same extracted netlist with ``pre_layout=1`` read 2.586 GHz at tt_27 and Vtune 0.6 V against 2.914 GHz with ``pre_layout=0``, at an earlier point with d = 129 um (``doc/extraction.rst``). The true frequency is expected to lie between the two, so the top of the band, with 1.7% of margin at ff_0, is the figure to watch on silicon.

The point was centred on the extracted netlist, which oscillates 3.6% higher than the schematic at tt_27 (``doc/extraction.rst``). On the schematic alone it misses tuning_high at ff_85 (2.7056 GHz against 2.75 GHz, by ``signoff sim signoff/vco.toml tune --schematic --samples 0 --corner tt_27,ss_0,ss_85,ff_85`` in a fresh clone on 2026-12-24 at 23:05 UTC), so a schematic-only evaluation of this point must not be read as a miss of the signed-off cell.

The peak local Kvco is 995 to 1107 MHz/V over the corners. The Vtune pad front-end adds phase noise in proportion to Kvco squared, so this core will need the front-end's low-pass or a narrower tuning curve when that cell is designed.

The start-up loop gain reads higher on the extracted netlist than on the schematic (3.84 against 3.63 at tt_27, Vtune 0), because the extracted tank's conductance is lower (1.51 against 1.60 mS) and its resonance higher (2.04 against 1.97 GHz). The cause was not isolated.

The phase noise is computed with the noise densities of the DC operating point, so the pairs' swing through triode and cut-off over a cycle is not carried. The transient-noise run carries the same densities, so its agreement does not test them.

The sizing tool, the tail-gate low-pass, the layout rules of the project, the views and the pad front-end are not built. ``signoff/pending`` lists each of them.
