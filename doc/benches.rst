Benches
=======

Signoff runs four benches of the VCO core at every corner of the specification, on the extracted netlist. Each feeds the core from ideal sources: vdd from ``{vdd}``, vtune from a source at the bench's tuning voltage and ibias from a 100 uA source out of vdd.

========  ====================================  ===========================================================
Bench     Source                                Prints
========  ====================================  ===========================================================
tune      ``benches/vco/tune.sp``               f_low_ghz, f_high_ghz, kvco_ratio and the peak local Kvco
osc       ``benches/vco/osc.sp``                f_ghz, amp_diff_v, icore_ma, vpair_max_v and vjunction_fwd_v
startup   ``benches/vco/startup.sp``            g_active, g_tank and loop_gain at the operating point
pn        ``python -m kahtune.isf``             pn_1mhz_dbc, fom_dbc and Gamma of each injected net
========  ====================================  ===========================================================

Every bench starts from the DC operating point. The transients (tune, osc and the settling run of pn) solve the operating point with every source at its final value and then kick the tank with a 200 uA pulse, so that the core starts within a few nanoseconds. The tail-gate low-pass of the bias network therefore starts at its final voltage, and its time constant of tens of microseconds never enters a bench window. The power-up of the bias network is judged apart, by ``python -m kahtune.bias`` (``make bias``), which ramps vdd and ibias from zero at every corner and reports the time that the tail current takes to settle within 1%.

The startup bench is a small-signal run at the operating point and is described with the phase-noise bench in ``doc/phase_noise.rst``.

Device voltages
---------------

The osc bench prints two device-voltage figures over its settled window of 40 to 50 ns. signoff has no rows for voltages across devices and only lists them, so ``python -m kahtune.voltages`` (``make voltages``, run by ``make test`` after signoff) holds them as the project's own rows at every corner of the specification and at Vtune 0, 0.6 and 1.2 V.

===============  ==============================================================  =====  ==========================================================
Figure           Quantity                                                        Limit  Origin of the limit
===============  ==============================================================  =====  ==========================================================
vpair_max_v      largest voltage across any terminal pair of any MOS device      1.6 V  VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX of
                 (gate-source, gate-drain, gate-bulk, drain-source, drain-bulk          the PDK's lv device models (``sg13g2_moslv_parm.lib``)
                 and source-bulk)
vjunction_fwd_v  largest forward bias of a PMOS source or drain above its NWell  0.3 V  project rule from the design review, "Tank on the RF card,
                                                                                        third turn", finding R1
===============  ==============================================================  =====  ==========================================================

The check reads the limit of 1.6 V from the PDK's parameter file on every run and fails if the file cannot be read or gives different values for different devices or terminal pairs. It also fails when an osc run of the last signoff run lacks either figure or prints it garbled, when a corner or tuning voltage has no run, and when a row is exceeded. It writes ``build/voltages/report.txt`` with every run's figures and the worst of each row with its corner, tuning voltage and margin. Mismatch samples are not read.

The lines that compute both figures are generated from the schematic, because the extracted netlist renumbers the devices. ``python -m kahtune.netlist`` reads every lv MOS instance of ``vco_core``, keeps each distinct pair of nets across its six terminal pairs and the source and drain of each PMOS device against its bulk, and writes the bench to ``build/benches/vco/osc.sp``. ``make schematic`` copies it to ``benches/vco/osc.sp``, and signoff's rebuilt check holds the two equal. Ports are probed at the bench's own nets and inner nets as ``v(xdut.net)``, so every inner net of a MOS terminal must carry a text label in the layout (tail and tail_gate today). Varactors on their own nets (vp and vn) or a MOS capacitor in the tail-gate low-pass enter the bench without further change. A non-lv MOS device makes the generator fail, because the limit applies to the lv devices alone.

The figures are net voltages. On the RF card the gate, bulk and well resistances lie inside the kit's device, so the voltage on the model's inner nodes is not read.

On the extracted netlist of the committed point (``make signoff`` on the working tree over commit e2d7cae, 2026-12-25 at 21:12 UTC, then ``make voltages``) the largest terminal-pair voltage reads 1.2649 V and the largest junction forward bias 0.0649 V, both at ff_0 and Vtune 1.2 V, with margins of 0.335 V and 0.235 V. The former RF-card point read 1.2436 V and 0.0436 V at the same place (``signoff sim signoff/vco.toml osc`` on the working tree at commit eb1ab5e, 19:03 to 19:09 UTC). The terminal pair is the NMOS pair's drain to bulk (outp or outn against vss) at the top of the swing, and at Vtune 0 every corner reads exactly 1.2 V from vdd to the varactor gate. A core with 264/0.3 um varactors coupled to the tank through 5.2 pF and biased from vdd through 5 Mohm (``tests/cases/voltages_coupled_vdd.spice``, with a 1.4 mA tail) reads 1.6573 V and 0.4573 V at ss_0 and Vtune 0, where vp swings above vdd (an ngspice run of the generated bench on that netlist with the kit's ss_0 models, made as ``tests/test_voltages.py`` makes it, on the same working tree at 2026-12-25 19:10 UTC). The test requires the check to fail on both rows there.
