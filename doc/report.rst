Report of vco_core
==================

The committed point (``design/vco_core.toml``: NMOS pair 80/0.13 um in 16 fingers, PMOS pair 120/0.13 um in 24 fingers, tail mirror 1:8 from 100 uA, varactors 240/0.3 um in 48 fingers with the gate on vtune, a five-turn inductor2 of w 8 um, s 2.1 um, d 127 um, and a tail-gate low-pass of 6.0 Mohm and 7.52 pF) is drawn, extracted by the project and judged by ``signoff run signoff/vco.toml`` on every landing. Both pairs and both varactors are simulated on the kit's RF MOS card, one finger repeated by the kit device's m, in the schematic and in the project's extraction (``doc/varactor.rst``). Every figure below is from the extracted netlist, made by the timed CI run of ``doc/timing.rst`` (``bash .ci/run`` on a fresh clone at commit 304c252 on 2026-12-25 from 15:52 to 16:35 UTC), and is the worst over the seven corners of the specification, unless a section names another run. That run took 43 min 2 s on two cores, 31 min 10 s of it in ``signoff run``.

Specification
-------------

==============  ====================  ===============================  ==============  =======
Row             Limit                 Worst                            Where           Margin
==============  ====================  ===============================  ==============  =======
tuning_low      at most 2.45 GHz      2.3313 GHz                       ss_0            4.8%
tuning_high     at least 2.75 GHz     2.7843 GHz                       ff_0            1.2%
core_current    at most 2.5 mA        1.0224 mA                        ff_85, 0 V      59%
amplitude       at least 0.6 V        0.660 V                          ff_85, 0 V      10%
area            at most 150,000 um2   98,012 um2 (307.7 x 318.5 um)    layout          35%
mc_frequency    2.45 to 2.75 GHz      2.7058 to 2.7203 GHz, 30 of 30   tt_27, 0.6 V    1.1%
mc_amplitude    at least 0.6 V        0.904 V, 30 of 30                tt_27, 0.6 V    51%
startup         at least 2            2.384                            ss_85, 0 V      19%
phase_noise     at most -110 dBc/Hz   -100.33 dBc/Hz, 18 of 21 missed  ff_0, 1.2 V     missed
fom             at least 178          168.74 dBc/Hz (stretch)          ff_85, 1.2 V    missed
kvco_spread     at most 2 (stretch)   4.967                            ff_0            missed
==============  ====================  ===============================  ==============  =======

The margin of mc_frequency is the distance of the nearest sample to the upper limit. DRC, LVS and the project's extraction pass, and so do the faults tank_short (caught by lvs), inductor_spacing (caught by drc) and nmos_quarter_startup, whose quarter-width NMOS pair (80 to 20 um) reads a loop gain of 1.843 at ss_85 and Vtune 0. The fault isf_gamma_dropped is caught by ``make check-isf`` (``doc/phase_noise.rst``). The fault nmos_quarter_amplitude is not caught: with the quarter-width pair the core still swings 0.656 V at ff_85 and Vtune 0, against 0.660 V for the design, because the tail current and the tank's loss set the amplitude and the pair's conductance only has to exceed the loss. The design was not moved to catch it, and the fault stays in ``signoff/pending``.

The tank on the RF card
-----------------------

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

Phase noise and start-up
------------------------

The phase noise at 1 MHz (bench ``pn``, the short impulse-sensitivity form of ``doc/phase_noise.rst``), the figure of merit and the loop gain, at Vtune 0, 0.6 and 1.2 V:

======  =========================  ===================  ==================
Corner  L (dBc/Hz), 0 / 0.6 / 1.2  FOM, 0 / 0.6 / 1.2   Loop gain at 0/1.2
======  =========================  ===================  ==================
tt_27   -108.60 -105.45 -101.06    175.0 173.6 169.8    2.90 5.04
tt_0    -107.58 -104.94 -101.00    174.1 173.2 169.8    3.12 5.48
tt_85   -113.44 -107.00 -101.33    179.6 175.0 170.0    2.48 4.25
ss_0    -107.41 -104.01 -101.87    174.4 172.8 171.0    2.85 5.46
ss_85   -107.93 -104.92 -102.12    174.6 173.4 171.1    2.38 4.25
ff_0    -113.46 -106.42 -100.33    179.5 174.2 168.8    3.31 5.53
ff_85   -111.93 -109.56 -100.46    177.7 177.0 168.7    2.57 4.29
======  =========================  ===================  ==================

The row is met at three points, all at Vtune 0, and missed at 18. It stays in ``signoff/pending``. Against the first point on the default card (CI run at f4af0f2, worst -99.52 dBc/Hz at ff_85 and Vtune 1.2 V) the worst point has moved by 0.8 dB, because the common-mode path, not the tank's loss, sets it.

Breakdown
~~~~~~~~~

The sum by device and kind at tt_27 and Vtune 0.6 V (``make check-isf``, full form) and at the worst point of the pn bench, ff_0 and Vtune 1.2 V (``make pn-breakdown``, short form), both from the CI run. The device names are those of the extracted netlist: XM1 is the tail, XM8 the mirror diode, XM5 and XM7 the PMOS pair, XM4 and XM6 the NMOS pair, XM2 and XM3 the varactors. Each pair device's row is one device, so a pair contributes twice its row.

=======================  ========================  ==================  ==================
Source                   Kind                      tt_27, 0.6 V        ff_0, 1.2 V
=======================  ========================  ==================  ==================
tail XM1                 bias path (own)           -112.28 (21.2%)     -106.76 (22.7%)
PMOS pair, each          flicker                   -114.45, -114.78    -108.00 (17.1%)
26 rhigh of RF           bias path                 -114.50 (12.7%)     -108.19 (16.3%)
PMOS pair, each          white                     -117.01, -117.16    -113.67 (4.6%)
NMOS pair, each          white                     -117.95, -117.99    -115.16, -115.57
NMOS pair, each          flicker                   -118.51, -118.74    -113.94, -114.00
tail XM1                 white at the harmonics    -120.59 (3.1%)      -118.98 (1.4%)
coil and substrate       white                     -122.05 (2.2%)      -120.96 (0.9%)
varactors, each          white                     -139.84, -140.00    -137.38
mirror diode XM8         bias path                 -160.30             -150.00
sum                                                -105.54             -100.33
=======================  ========================  ==================  ==================

At both points the common-mode path leads: the tail, RF and the PMOS pair's flicker reach the frequency through the mean of Gamma at the tail and at the tank nodes, because the varactors turn the tank's common mode into frequency. The varactors' own noise (``doc/phase_noise.rst``) is small at these two points, where they sit in depletion. At Vtune 0, where they are inverted, each reads -129.37 dBc/Hz, 0.8% of the sum at tt_27 (the pn bench's breakdown of the same run).

In the same run ``make check-isf`` read the white noise of the tank's own sources (the pairs, the varactors, the coil and its substrate) at -111.02 dBc/Hz, against -112.87 dBc/Hz from eq. 21 with the model's conductances at the simulated carrier (2.7116 GHz) and differential peak (0.9209 V): +1.86 dB, inside the check's gate of 3 dB and past the 1.5 dB target of the design review, which stays open as ``kahtune:isf:eq21``. The model's own eq. 21 reads -109.41 dBc/Hz at its own carrier of 3.1135 GHz, which is high because the model carries no wiring.

The bias network's low-frequency path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make check-isf`` computes the bias network's whole density at 1 MHz (6.47e-22 A^2/Hz, tail held at its mean of 0.360 V) twice at tt_27 and Vtune 0.6 V. Through the mean of Gamma at the tail (-0.534) it reads -110.37 dBc/Hz, and through the measured pushing (-175.7 MHz/mA of tail current, from runs at ibias 95 and 105 uA) -110.00 dBc/Hz, so the two agree within 0.37 dB against the target of 1.5 dB. A dc current of 20 uA into and out of the tail gives 176.1 MHz/mA, the same path without impulses.

Start-up
~~~~~~~~

The least loop gain is 2.384 at ss_85 and Vtune 0. The schematic's loop-gain deck reads the tail drain at 104 mV at ss_0 and Vtune 0.

Tail-gate low-pass
------------------

RF is a chain of 26 kit ``rhigh`` instances of 0.5 x 71.17 um from ibias to tail_gate, 6.0 Mohm typical, and CF one ``cap_cmim`` of 230 x 21.74 um, 7.52 pF typical, from tail_gate to vss. They sit in a row of their own under the device band, inside a vss tie ring, and add 14,489 um2 to the box (83,523 um2 without them, from the floorplan). The rules of ``python -m kahtune.bias`` at every corner, from the CI run (``doc/bias.txt``):

======  ========  ========  ===============  ===========  ==========  ===========  ==========
Corner  R (Mohm)  C (pF)    R C^2 (ohm F^2)  Noise ratio  Drop (mV)   Tail shift   Settling
======  ========  ========  ===============  ===========  ==========  ===========  ==========
tt_27   6.000     7.567     3.44e-16         0.533        0.227       -0.33%       301 us
tt_0    6.382     7.567     3.65e-16         0.536        0.229       -0.36%       326 us
tt_85   5.242     7.569     3.00e-16         0.525        0.223       -0.27%       252 us
ss_0    7.975     8.317     5.52e-16         0.353        0.129       -0.20%       454 us
ss_85   6.551     8.319     4.53e-16         0.366        0.107       -0.13%       353 us
ff_0    4.789     6.817     2.23e-16         0.799        0.417       -0.64%       217 us
ff_85   3.933     6.819     1.83e-16         0.786        0.451       -0.53%       167 us
======  ========  ========  ===============  ===========  ==========  ===========  ==========

The noise ratio is the gate network's share of the tail current's noise at 1 MHz (RF, the diode and the capacitor) over the tail device's own. It must not exceed 1 where R C^2 is least, at ff_85, and reads 0.786 there. The drop is the voltage across RF at the operating point, RF times the tail gate's own leakage, at most 0.7 mV at every corner. The settling time is that of the tail current to 1% after vdd and ibias ramp up together over 1 us, with the bias network alone. The spec benches start from the operating point and never see it (``doc/benches.rst``), so a system that powers the core up must allow about 0.45 ms at ss_0 before the tail current holds.

The hand figure of the corner frequency, 1/(2 pi R C) = 3.53 kHz at tt_27 from the design file's geometry and the kit's sheet values, is held against an AC run of the extracted RF and CF by ``tests/test_filter_corner.py`` within 20%.

The resistor's own capacitance sets how far R can usefully be raised. rhigh carries about 0.1 fF of capacitance to the substrate per um of length at 0.5 um width, and at 8 Mohm the line is many time constants long at 1 MHz. A single 2,703 um instance lumps that capacitance at its two ends, while a chain of 23 instances of the same total length spreads it. At 8.8 Mohm (in ngspice) with 5 pF the chain read 2.7 times the single instance's noise at the filter's output at 1 MHz (4.99e-18 against 1.83e-18 V^2/Hz at tt_27), in agreement with a hand estimate of 4kT Re(1/Z) for a distributed RC line (5.4e-18 V^2/Hz). Past about 6 Mohm the real part of the line's admittance stops falling, so more resistance buys no noise. The point was chosen from chains of 23 instances at ff_85, the corner of least R C^2, with C of 6, 7 and 8 pF: the noise ratio read 1.39, 1.06 and 0.83 at 4 Mohm, 1.16, 0.88 and 0.70 at 6 Mohm and 1.19, 0.91 and 0.71 at 8 Mohm. 6 Mohm with 7.5 pF was taken, and the row under the band was then laid out for the least box (26 instances, one capacitor of 230 um). These runs were plain ngspice runs of copies of the schematic with ``kahtune.bias.network.tail_noise``, made on 2026-12-25 before commit f4af0f2 and not kept. The first filter of this issue (8.0 Mohm of rhigh by the PCell's figure, 8.76 Mohm in ngspice, with 5.0 pF) failed the rule with a ratio of 1.67 at ff_85 for this reason.

Known limits
------------

The extracted devices carry ``pre_layout=0``, the form that signoff writes for its own Magic netlists, and the kit model then leaves out its allowance for the capacitance at the gate edges. Magic's extraction does not add that capacitance back. On the RF card the allowance moves the band by 13 to 15% (above), far more than the 1.2% margin of tuning_high. The true frequency is expected to lie between the two, so the band is the figure to watch on silicon, and the next release's band bank must cover 2.45 to 2.75 GHz under both.

The schematic carries ``pre_layout=1`` and oscillates that much lower than the extracted netlist, so a schematic-only evaluation of this point must not be read as a miss of the signed-off cell. ``models/correction.toml`` holds the shift at every corner and band end for the search.

Magic reports more diffusion for a varactor, whose source and drain share a net, than the drawn strips hold (117.1 um2 and 1049 um of perimeter for 48 fingers of 5 um, against 94.2 um2 and 538 um by the kit's strip lengths). The extraction takes Magic's figures, which adds junction capacitance to the tank and lowers the signed-off band slightly. The cause was not isolated.

The peak local Kvco is about 1 GHz/V over the corners. The Vtune pad front-end adds phase noise in proportion to Kvco squared, so this core will need the front-end's low-pass or a narrower tuning curve when that cell is designed.

The phase noise is computed with the noise densities of the DC operating point, so the pairs' swing through triode and cut-off over a cycle is not carried. The bias network is benched with the tail at its mean voltage in the oscillating core. The transient-noise run (``doc/trnoise.txt``) was made on the first point on the default card, without the low-pass, and has not been repeated.

The layout rules of the project, the views, the pad front-end and the random-sample check of the search are not built. ``signoff/pending`` lists each of them.
