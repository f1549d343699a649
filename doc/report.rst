First pass of vco_core
======================

The first design point (``design/vco_core.toml``: NMOS pair 60/0.13 um, PMOS pair 160/0.13 um, tail mirror 1:8 from 100 uA, varactors 164/0.5 um with the gate on vtune, a five-turn inductor2 of w 8 um, s 2.1 um, d 152 um) is drawn, extracted by the project and judged by ``signoff run signoff/vco.toml`` on every landing. Every figure below is from the extracted netlist, made by the timed CI run of ``doc/timing.rst`` (``bash .ci/run`` on a fresh clone at commit eb022ea, 2026-12-24), and is the worst over the seven corners of the specification.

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
kvco_spread     at most 2 (stretch)   2.724                            ff_85           missed
phase_noise     at most -110 dBc/Hz   not measured                                     open
startup         at least 2            not measured                                     open
fom             at least 178          not measured (stretch)                           open
==============  ====================  ===============================  ==============  =======

The margin of mc_frequency is the distance of the nearest sample to the upper limit. DRC, LVS and the project's extraction pass, and so do the faults tank_short (caught by lvs) and inductor_spacing (caught by drc). The fault nmos_quarter_amplitude is not caught: with the NMOS pair at a quarter of its width the core still reaches 0.740 V at ff_85 against 0.744 V for the design, because the amplitude is set by the supply and not by the pair. The design was not moved to catch it, and the fault stays in ``signoff/pending``.

Known limits
------------

The extracted devices carry ``pre_layout=0``, the form that signoff writes for its own Magic netlists, and the kit model then leaves out its allowance for the capacitance at the gate edges. Magic's extraction does not add that capacitance back. A run of the same extracted netlist with ``pre_layout=1`` read 2.586 GHz at tt_27 and Vtune 0.6 V against 2.914 GHz with ``pre_layout=0``, at an earlier point with d = 129 um (``doc/extraction.rst``). The true frequency is expected to lie between the two, so the top of the band, with 1.7% of margin at ff_0, is the figure to watch on silicon.

The point was centred on the extracted netlist, which oscillates 3.6% higher than the schematic at tt_27 (``doc/extraction.rst``). On the schematic alone it misses tuning_high at ff_85 (2.7056 GHz against 2.75 GHz, by ``signoff sim signoff/vco.toml tune --schematic --samples 0 --corner tt_27,ss_0,ss_85,ff_85`` in a fresh clone on 2026-12-24 at 23:05 UTC), so a schematic-only evaluation of this point must not be read as a miss of the signed-off cell.

The peak local Kvco is 995 to 1107 MHz/V over the corners. The Vtune pad front-end adds phase noise in proportion to Kvco squared, so this core will need the front-end's low-pass or a narrower tuning curve when that cell is designed.

Phase noise, start-up loop gain and the figure of merit have no bench yet, and the sizing tool, the equation model, the layout rules of the project, the views and the pad front-end are not built. ``signoff/pending`` lists each of them.
