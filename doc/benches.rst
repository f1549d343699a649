Benches
=======

Signoff runs four benches of the VCO core at every corner of the specification, on the extracted netlist. Each feeds the core from ideal sources: vdd from ``{vdd}``, vtune from a source at the bench's tuning voltage and ibias from a 100 uA source out of vdd.

========  ====================================  ===========================================================
Bench     Source                                Prints
========  ====================================  ===========================================================
tune      ``benches/vco/tune.sp``               f_low_ghz, f_high_ghz, kvco_ratio and the peak local Kvco
osc       ``benches/vco/osc.sp``                f_ghz, amp_diff_v and icore_ma, at one tuning voltage
startup   ``benches/vco/startup.sp``            g_active, g_tank and loop_gain at the operating point
pn        ``python -m kahtune.isf``             pn_1mhz_dbc, fom_dbc and Gamma of each injected net
========  ====================================  ===========================================================

Every bench starts from the DC operating point. The transients (tune, osc and the settling run of pn) solve the operating point with every source at its final value and then kick the tank with a 200 uA pulse, so that the core starts within a few nanoseconds. The tail-gate low-pass of the bias network therefore starts at its final voltage, and its time constant of tens of microseconds never enters a bench window. The power-up of the bias network is judged apart, by ``python -m kahtune.bias`` (``make bias``), which ramps vdd and ibias from zero at every corner and reports the time that the tail current takes to settle within 1%.

The startup bench is a small-signal run at the operating point and is described with the phase-noise bench in ``doc/phase_noise.rst``.
