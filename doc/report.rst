Report of vco_core
==================

The committed point (``design/vco_core.toml``: NMOS pair 60/0.13 um, PMOS pair 160/0.13 um, tail mirror 1:8 from 100 uA, varactors 164/0.5 um with the gate on vtune, a five-turn inductor2 of w 8 um, s 2.1 um, d 152 um, and a tail-gate low-pass of 6.0 Mohm and 7.52 pF) is drawn, extracted by the project and judged by ``signoff run signoff/vco.toml`` on every landing. Every figure below is from the extracted netlist, made by the timed CI run of ``doc/timing.rst`` (``bash .ci/run`` on a fresh clone at commit f4af0f2, 2026-12-25 from 06:44 to 07:00 UTC), and is the worst over the seven corners of the specification, unless a section names another run.

Specification
-------------

==============  ====================  ===============================  ==============  =======
Row             Limit                 Worst                            Where           Margin
==============  ====================  ===============================  ==============  =======
tuning_low      at most 2.45 GHz      2.2159 GHz                       ss_0            9.6%
tuning_high     at least 2.75 GHz     2.7721 GHz                       ff_0            0.8%
core_current    at most 2.5 mA        1.0054 mA                        ff_85, 0 V      60%
amplitude       at least 0.6 V        0.746 V                          ff_85, 0 V      24%
area            at most 150,000 um2   106,120 um2 (308.9 x 343.5 um)   layout          29%
mc_frequency    2.45 to 2.75 GHz      2.6438 to 2.6577 GHz, 30 of 30   tt_27, 0.6 V    3.4%
mc_amplitude    at least 0.6 V        1.0762 V, 30 of 30               tt_27, 0.6 V    79%
startup         at least 2            3.171                            tt_85, 0 V      59%
phase_noise     at most -110 dBc/Hz   -99.52 dBc/Hz, 19 of 21 missed   ff_85, 1.2 V    missed
fom             at least 178          167.89 dBc/Hz (stretch)          ff_85, 1.2 V    missed
kvco_spread     at most 2 (stretch)   4.939                            ff_0            missed
==============  ====================  ===============================  ==============  =======

The margin of mc_frequency is the distance of the nearest sample to the upper limit. DRC, LVS and the project's extraction pass, and so do the faults tank_short (caught by lvs) and inductor_spacing (caught by drc). The fault isf_gamma_dropped is caught by ``make check-isf``, whose patched copy reads the tank's sources 4.09 dB above eq. 21. The faults nmos_quarter_amplitude and nmos_quarter_startup are not caught: with the NMOS pair at a quarter of its width the core still reaches 0.743 V at ff_85, Vtune 0, against 0.746 V for the design, because the amplitude is set by the supply and not by the pair, and its loop gain is still 2.52 or more at every corner (least at ss_85, Vtune 0), because the PMOS pair carries most of g_active. The design was not moved to catch them, and both faults stay in ``signoff/pending``.

The low-pass lowered the whole band by about 0.7%, because the tail's gate no longer follows the tank's ripple through the gate-drain capacitance of the tail (the schematic's osc run at tt_27 and Vtune 0.6 V read 2.5786 GHz without the low-pass and 2.5611 GHz with it, ``signoff sim ... osc --schematic`` on 2026-12-25 near 06:35 UTC). The margin of tuning_high fell from 1.7% to 0.8% at ff_0, and kvco_spread at ff_0 rose from under 2 to 4.94, because the band's top now sits on the flat top of the tuning curve there.

Phase noise and start-up
------------------------

The phase noise at 1 MHz (bench ``pn``, the short impulse-sensitivity form of ``doc/phase_noise.rst``) without and with the low-pass, in dBc/Hz at Vtune 0, 0.6 and 1.2 V. "Without" is ``signoff sim signoff/vco.toml pn --samples 0`` on the extracted netlist of a clone of f4af0f2 with the ``[filter]`` table taken out of the design file (2026-12-25 near 06:46 UTC), and "with" is the CI run.

======  =========================  =========================  ===================  ==================
Corner  L without, 0 / 0.6 / 1.2   L with, 0 / 0.6 / 1.2      FOM with             Loop gain at 0/1.2
======  =========================  =========================  ===================  ==================
tt_27   -100.32 -106.11 -96.82     -104.91 -108.10 -100.25    170.9 176.4 169.2    3.84 6.27
tt_0    -100.60 -105.62 -97.25     -105.70 -108.07 -100.83    171.9 176.5 169.8    4.21 6.81
tt_85   -106.36 -109.55 -96.48     -109.73 -109.86 -99.74     175.3 177.8 168.5    3.17 5.29
ss_0    -100.75 -104.42 -97.80     -106.62 -107.60 -101.69    173.4 176.6 171.1    4.25 6.86
ss_85   -99.36 -106.11 -96.75      -103.94 -107.91 -100.18    170.2 176.4 169.3    3.21 5.34
ff_0    -101.98 -108.08 -97.21     -106.35 -109.33 -100.47    171.9 177.2 169.1    4.25 6.82
ff_85   -109.62 -111.71 -96.45     -111.45 -111.54 -99.52     176.6 178.9 167.9    3.19 5.30
======  =========================  =========================  ===================  ==================

The low-pass gains 1.8 to 5.9 dB at the band ends and up to 3.2 dB at mid-band (at ff_85 mid-band it reads 0.17 dB worse), so the worst point moves from -96.45 to -99.52 dBc/Hz. The row still misses at 19 of 21 points and stays in ``signoff/pending``. The area search of the next issues must buy the rest with the tank.

Breakdown
~~~~~~~~~

The sum by device and kind at tt_27 and Vtune 0.6 V (``make check-isf``, full form) and at the worst point of the pn bench, ff_85 and Vtune 1.2 V (``make pn-breakdown``, short form), both from the CI run. The device names are those of the extracted netlist: XM7 is the tail, XM8 the mirror diode, XM2 and XM3 the PMOS pair, XM1 and XM5 the NMOS pair. Each pair device's row is one device, so a pair contributes twice its row. The series resistance of cap_cmim (-152.16 and -143.14 dBc/Hz) and the coil's substrate branches are left out of the table.

=======================  ========================  ==================  ==================
Source                   Kind                      tt_27, 0.6 V        ff_85, 1.2 V
=======================  ========================  ==================  ==================
tail XM7                 bias path (own)           -115.60 (18.0%)     -106.54 (19.8%)
26 rhigh of RF           bias path                 -118.47 (9.3%)      -107.68 (15.3%)
PMOS pair, each          flicker                   -119.69, -120.14    -107.64 (15.4%)
PMOS pair, each          white                     -118.03, -118.12    -111.73 (6.0%)
NMOS pair, each          flicker                   -119.59, -119.85    -111.99, -112.03
NMOS pair, each          white                     -119.46, -119.48    -114.03, -114.13
tail XM7                 white at the harmonics    -119.96 (6.6%)      -116.31 (2.1%)
coil and substrate       white                     -124.07 (2.6%)      -118.71 (1.2%)
mirror diode XM8         bias path                 -164.18             -146.13
sum                                                -108.16             -99.51
=======================  ========================  ==================  ==================

The low-pass has removed the diode's share, which was 48.8% of the sum at tt_27 without it (-109.16 dBc/Hz, ``make check-isf`` in the same clone without the ``[filter]`` table). What is left is spread. At mid-band the tail's own noise, the pairs' white noise and RF lead with shares of 7 to 18% each. At the band ends the common-mode path (the tail, RF and the pairs' flicker noise, all through the mean of Gamma) takes about three quarters of the sum, because the varactors, whose source and drain sit on the tank, turn the tank's common mode into frequency where their C-V curve is steep.

The bias network's low-frequency path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make check-isf`` computes the bias network's whole density at 1 MHz (6.08e-22 A^2/Hz, tail held at its mean of 0.282 V) twice at tt_27 and Vtune 0.6 V. Through the mean of Gamma at the tail (0.3832) it reads -113.72 dBc/Hz, and through the measured pushing (-115.44 MHz/mA of tail current, from runs at ibias 95 and 105 uA) -113.92 dBc/Hz, so the two agree within 0.21 dB against the target of 1.5 dB. A dc current of 20 uA into and out of the tail gives 123.1 MHz/mA, the same path without impulses, which puts Gamma's mean from the impulses 4% low. Against the core current the pushing is -169.5 MHz/mA.

Without the low-pass the two computations differ by 1.77 dB (-106.82 against -108.59 dBc/Hz, the same clone without the ``[filter]`` table). The pushing then reads -91.8 MHz/mA of tail current and -128.4 MHz/mA of core current, which is the figure of the second tail review (127 MHz/mA). A dc current into the tail still reads 105.4 MHz/mA, so the gap lies in the mirror: with the tail's gate on the ibias net the gate follows the tank's ripple through the tail's gate-drain capacitance and the wiring, and the oscillating tail then has a smaller dc gain from ibias than the bench with its gate at rest. With the low-pass the gate is at rest in both. The sum takes the gate network through the pushing, which carries this effect, so the figures without the low-pass are not pessimistic by the gap.

Start-up
~~~~~~~~

The least loop gain is 3.171 at tt_85 and Vtune 0, against 3.174 without the low-pass. The start-up bench and the NMOS quarter-width fault are not changed by the low-pass, which carries no DC.

Tail-gate low-pass
------------------

RF is a chain of 26 kit ``rhigh`` instances of 0.5 x 71.17 um from ibias to tail_gate, 6.0 Mohm typical, and CF one ``cap_cmim`` of 230 x 21.74 um, 7.52 pF typical, from tail_gate to vss. They sit in a row of their own under the device band, inside a vss tie ring, and add 24.3 um of height and 7,519 um2 to the box (98,601 um2 without them). The rules of ``python -m kahtune.bias`` at every corner, from the CI run (``doc/bias.txt``):

======  ========  ========  ===============  ===========  ==========  ===========  ==========
Corner  R (Mohm)  C (pF)    R C^2 (ohm F^2)  Noise ratio  Drop (mV)   Tail shift   Settling
======  ========  ========  ===============  ===========  ==========  ===========  ==========
tt_27   6.000     7.567     3.44e-16         0.533        0.227       -0.33%       301 us
tt_0    6.382     7.567     3.65e-16         0.536        0.229       -0.36%       326 us
tt_85   5.242     7.569     3.00e-16         0.525        0.223       -0.27%       252 us
ss_0    7.975     8.317     5.52e-16         0.352        0.129       -0.20%       454 us
ss_85   6.551     8.319     4.53e-16         0.366        0.107       -0.13%       353 us
ff_0    4.789     6.817     2.23e-16         0.799        0.417       -0.64%       217 us
ff_85   3.933     6.819     1.83e-16         0.786        0.451       -0.53%       167 us
======  ========  ========  ===============  ===========  ==========  ===========  ==========

The noise ratio is the gate network's share of the tail current's noise at 1 MHz (RF, the diode and the capacitor) over the tail device's own. It must not exceed 1 where R C^2 is least, at ff_85, and reads 0.786 there. The drop is the voltage across RF at the operating point, RF times the tail gate's own leakage, at most 0.7 mV at every corner. The settling time is that of the tail current to 1% after vdd and ibias ramp up together over 1 us, with the bias network alone. The spec benches start from the operating point and never see it (``doc/benches.rst``), so a system that powers the core up must allow about 0.45 ms at ss_0 before the tail current holds.

The hand figure of the corner frequency, 1/(2 pi R C) = 3.53 kHz at tt_27 from the design file's geometry and the kit's sheet values, is held against an AC run of the extracted RF and CF by ``tests/test_filter_corner.py`` within 20%.

The resistor's own capacitance sets how far R can usefully be raised. rhigh carries about 0.1 fF of capacitance to the substrate per um of length at 0.5 um width, and at 8 Mohm the line is many time constants long at 1 MHz. A single 2,703 um instance lumps that capacitance at its two ends, while a chain of 23 instances of the same total length spreads it. At 8.8 Mohm (in ngspice) with 5 pF the chain read 2.7 times the single instance's noise at the filter's output at 1 MHz (4.99e-18 against 1.83e-18 V^2/Hz at tt_27), in agreement with a hand estimate of 4kT Re(1/Z) for a distributed RC line (5.4e-18 V^2/Hz). Past about 6 Mohm the real part of the line's admittance stops falling, so more resistance buys no noise. The point was chosen from chains of 23 instances at ff_85, the corner of least R C^2, with C of 6, 7 and 8 pF: the noise ratio read 1.39, 1.06 and 0.83 at 4 Mohm, 1.16, 0.88 and 0.70 at 6 Mohm and 1.19, 0.91 and 0.71 at 8 Mohm. 6 Mohm with 7.5 pF was taken, and the row under the band was then laid out for the least box (26 instances, one capacitor of 230 um). These runs were plain ngspice runs of copies of the schematic with ``kahtune.bias.network.tail_noise``, made on 2026-12-25 before commit f4af0f2 and not kept. The first filter of this issue (8.0 Mohm of rhigh by the PCell's figure, 8.76 Mohm in ngspice, with 5.0 pF) failed the rule with a ratio of 1.67 at ff_85 for this reason.

Known limits
------------

The extracted devices carry ``pre_layout=0``, the form that signoff writes for its own Magic netlists, and the kit model then leaves out its allowance for the capacitance at the gate edges. Magic's extraction does not add that capacitance back. A run of the same extracted netlist with ``pre_layout=1`` read 2.586 GHz at tt_27 and Vtune 0.6 V against 2.914 GHz with ``pre_layout=0``, at an earlier point with d = 129 um (``doc/extraction.rst``). The true frequency is expected to lie between the two, so the top of the band, with 0.8% of margin at ff_0, is the figure to watch on silicon.

The point was centred on the extracted netlist, which oscillates 3.6% higher than the schematic at tt_27 (``doc/extraction.rst``), so a schematic-only evaluation of this point must not be read as a miss of the signed-off cell.

The peak local Kvco is about 1 GHz/V over the corners. The Vtune pad front-end adds phase noise in proportion to Kvco squared, so this core will need the front-end's low-pass or a narrower tuning curve when that cell is designed.

The start-up loop gain reads higher on the extracted netlist than on the schematic (3.84 against 3.63 at tt_27, Vtune 0), because the extracted tank's conductance is lower and its resonance higher. The cause was not isolated.

The phase noise is computed with the noise densities of the DC operating point, so the pairs' swing through triode and cut-off over a cycle is not carried. The bias network is benched with the tail at its mean voltage in the oscillating core. The transient-noise run (``doc/trnoise.txt``) was made on the point without the low-pass and has not been repeated with it.

The sizing tool, the layout rules of the project, the views and the pad front-end are not built. ``signoff/pending`` lists each of them.
