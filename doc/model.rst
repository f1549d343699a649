Equation model
==============

The sizing's first stage is the equation model of "Optimizing LC VCO Performances Through a Heuristic", section 4.2, written as numpy functions in ``kahtune/model/equations.py`` and applied to the core in ``kahtune/model/vco.py``. Its device constants are fitted to the kit by ``make fit`` and its inductor is the project's own lumped model (``doc/inductor.rst``), not the paper's tables. The model is held against the schematic in ngspice by ``make agreement``, and the agreement, with the errors that the sizing must allow for, is given below.

Equations
---------

Every conductance and capacitance of eq. 12 to 16 is a parallel figure of one side of the tank, so the tank conductance and capacitance of eq. 12 and 17 are differential, L_tank is the whole spiral between outp and outn, and V_tank is the differential peak amplitude. The spiral's pi-model gives each side half its series L and R and one substrate branch, which eq. 8 and 9 turn into a parallel pair.

================  ===========================================================================
Equation          Use
================  ===========================================================================
1                 varactor series resistance, read per finger (see below)
2, 3, 6, 19       current, amplitude and diameter margins
4                 band coverage as two margins in Hz
8, 9, 14          parallel conductance and capacitance of the spiral at the resonance
10, 11, 12        start-up margin with alpha_min = 2, g_active and g_tank
13, 16, 17, 18    widths and capacitances of the paper's forward sizing
15                varactor conductance
20                tank amplitude, clamped at the supply-limited swing
21, 22, 23        phase noise at 1 MHz, with one gamma for each device type
24                figure of merit, positive as in the paper's Table 7
================  ===========================================================================

Three readings differ from the printed text. Eq. 1 is taken per finger, R_sv = (R_channel l / W_f + R_poly W_f / l) / (12 N_g) with W_f = W_v / N_g, because the printed poly term is not in ohms and the printed channel term makes N_g fingers of one size cut R_sv by N_g squared. Eq. 24 as printed gives -184.1 for the paper's own example, so its sign is flipped. The clamp of eq. 20 is the supply less the tail's saturation voltage, because the tank cannot swing lower than the tail holds its current.

The model evaluates one design at one corner and tuning voltage:

=============  ==================================================================================
Figure         How
=============  ==================================================================================
bias           tail current from the mirror ratio, corrected by the mirror's output conductance for the tail's drain voltage; common mode and tail voltage from the pairs' fitted Vgs at their current density
frequency      1 / (2 pi sqrt(L_tank C_tank)), with the varactor's C-V and the pairs' capacitance averaged over one cycle of the swing (weighted by cos^2 of the phase, as the fundamental sees them)
amplitude      eq. 20 at that frequency, solved together with it
core current   tail current plus the 100 uA reference
loop gain      eq. 11 over eq. 12, with the varactor and the pairs at the operating point and g_tank at the small-signal resonance
phase noise    eq. 21 at the large-signal frequency and amplitude
fom            eq. 24 with the supply power
=============  ==================================================================================

Eq. 11 uses mu Cox at the pairs' own current density rather than one constant, because the square law does not hold at the densities where the pairs run. A single mu Cox fitted over 1 to 20 uA/um misses gm by up to 96% at the ends of that range (``kp_error`` in the fixture).

Device fit
----------

``make fit`` runs ``python -m kahtune.model.fit``, which simulates single devices with the kit's models at the seven corners of ``signoff/vco.limits.toml`` and writes ``models/sg13g2_lv_fit.toml``. The devices are 80 um in 16 fingers of 5 um, as the core draws them. The DC, noise and C_ox runs use the default card with ng=16. The capacitance grids of the pairs and the varactor use the RF card finger by finger, as the netlists write the tank: one 5 um finger with ng=1, m=16, and each finger's share of the diffusion of two 8-finger halves (``kahtune.netlist.rf_fingers``). Each grid is taken at pre_layout=0, as the extracted netlist writes it, and at pre_layout=1, as the schematic keeps it. The mirror's grids stay on the default card, as the tail does.

============  ================  ==================================================================
Entry         Device            Fitted
============  ================  ==================================================================
nmos, pmos    L = 0.13 um       mu Cox and Vgs from 0.5 to 50 uA/um, lambda, E_sat from g_d0 at Vds = 0, gamma from the white drain noise at 2 GHz, the 1 MHz flicker ratio, C_ox, and the drain-side and gate-side capacitances over a Vgs by Vds grid (``c_drain_extracted``, ``c_gate_extracted``, ``c_drain_schematic``, ``c_gate_schematic``)
nmos_mirror   L = 0.5 um        the same, for the tail and the diode
varactor      L = 0.3 and 1 um  C-V over Vtune and the tank node, with the gate on vtune and the body on vdd, as a part per gate area and a part per gate width (``lengths_um``, ``c_area_extracted``, ``c_width_extracted``, ``c_area_schematic``, ``c_width_schematic``)
varactor      L = 0.5 um        the two sheets of eq. 1 (``sheet_l_um``, ``sheet_channel``, ``sheet_poly``)
============  ================  ==================================================================

The model takes the extracted grids, which are the form signed off, unless its caller passes pre_layout=1 to ``vco.evaluate`` or ``vco.sweep``. On this card pre_layout=1 raises the pairs' capacitance by 37 to 57% (NMOS) and 57 to 77% (PMOS) over the grid and the corners.

The varactor's C-V is taken at 0.3 and 1 um, the shortest and longest varactor of the search, with the same 5 um fingers at both lengths. At each point of the grid the two runs are solved for c_area (F/m2) and c_width (F/m), and one varactor of width W and length L holds C = W (L c_area + c_width). The width part carries the overlap and fringe capacitance and the junctions of each finger's share of the diffusion, which do not scale with L. In depletion no channel joins the node to the gate area, so the width part holds the whole capacitance (1.06 fF/um at tt_27, Vtune 1.2 V and the node at 0.65 V, extracted form, where c_area is practically zero). In strong inversion c_area reads 15.3 fF/um2. A C-V per gate area scaled from one length therefore misreads the depleted varactor at any other length. The model refuses a varactor length outside 0.3 to 1 um. Note that the width part is that of 16 fingers, whose outer diffusion strips weigh more per finger than those of a longer row.

Two runs on the working tree over commit bdc872a on 2026-12-25 checked the parts. A run of the same grid at 0.5 um at every corner read within -0.7 and +2.8% of the two parts, worst at ff_0 near threshold, and the slow test in ``tests/test_fit.py`` holds tt_27 within 2%. The committed varactor (240 um in 48 fingers of 0.3 um), as the schematic writes it and alone in ngspice at tt_27 with the node at the model's common mode (0.718 V), read 998.7, 269.3 and 252.3 fF at Vtune 0, 0.6 and 1.2 V on pre_layout=0, against 1003.5, 275.0 and 257.9 fF from the model. That 0.5 to 2.2% excess is the 16-finger diffusion share, and ``tests/test_model_vco.py`` holds it between 0 and 3% on both pre_layout values.

Eq. 1 is refitted to the varactor's series resistance on the RF card, Re(1/Y) at 2.6 GHz, Vtune 0 and the node at 0.7 V, in the extracted form, on a 0.5 um device of 80 um in 16 fingers. ``sheet_poly`` is the card's gate sheet rshg, 20 ohm/sq, which with the kit's two gate contacts is eq. 1's poly term. ``sheet_channel`` takes the rest, so it also holds the card's gate resistance offset rgo and the contact-to-channel term of the gate. It reads 28.7 to 42.6 kohm/sq over the corners. At the first point's varactor (164 um in 32 fingers of 0.5 um) eq. 1 gives 9.42 ohm at tt_27, against 9.47 ohm from an AC run of the one device at the same point in plain ngspice on 2026-12-25. The same device at the C-V lengths does not follow eq. 1 as closely. At tt_27 eq. 1 gives 12.66 ohm at 0.3 um against 11.16 ohm from ngspice (+13.4%), and 36.95 ohm at 1 um against 37.35 ohm (-1.1%), in runs of the fit's varactor deck at one length each on 2026-12-25. At the committed point a channel sheet taken at 0.3 um would raise the model's amplitude by about 3% at Vtune 0 and less above it, so the sheets stay at 0.5 um. The card's resistance and capacitance against hand figures are given in Varactor and pairs on the RF card.

``make fit`` took 11.9 to 12.2 s of wall time with two runs at once (``-j 2``) in three runs on 2026-12-25, while the machine carried a load average of about 3.5 from other work. Interleaved with it at that load, the generator as it stood before the second length took 9.5 to 10.1 s and this one 10.9 to 12.7 s. The series resistance runs in a deck of its own, because in the grid deck its device doubled that deck's run time. The fixture is rebuilt in every CI run into ``build/fit/`` and signoff's ``rebuilt`` check requires it to equal the committed file byte for byte. Its numbers are written to five digits for that reason. The loader in ``kahtune/model/fixture.py`` is its only reader and refuses a missing, garbled or incomplete file, an axis that does not rise or holds one point, a channel sheet that is not positive and a negative poly sheet. It also refuses a varactor entry without exactly two rising, positive lengths, and a C-V whose C / W is not positive at either length, which makes it positive over the span. The nmos C_ox at tt_27 is 2% under 3.9 eps0 / t_ox with the gate oxide thickness of the SG13G2 Process Specification (2.45 nm, layer thicknesses), which ``tests/test_fit.py`` checks within 30%. gamma has no second calculation and is only held to a plausible band.

Agreement with ngspice
----------------------

``make agreement`` evaluates the committed design point with the model and runs the schematic at tt_27, ss_0, ss_85 and ff_85 through ``signoff sim --schematic``: the tune bench for the band ends, the osc bench at Vtune 0, 0.6 and 1.2 V, and ``benches/model/loop_gain.sp`` at Vtune 0 and 1.2 V. The loop-gain deck reads g_active from the pairs' gm at the operating point (it names the devices, so it runs on the schematic only) and g_tank as the net differential conductance at the bias-on resonance plus g_active. The schematic carries the kit's pre_layout=1, so the model takes the grids fitted there. The figures below come from the run at commit 94a1c9d on 2026-12-25 at 14:37 UTC, on the re-centred point with the tank on the RF card, whose whole report is ``doc/model_agreement.txt``. The error is (model - ngspice) / ngspice.

==============  ===========  =================  ========  =======
Figure          Worst error  Where              Bound     Verdict
==============  ===========  =================  ========  =======
f_low           +1.4%        ss_0               3%        within
f_high          +2.5%        ff_85              3%        within
amplitude       -39.1%       ss_0, Vtune 0      20%       beyond
core current    -12.5%       ss_0, Vtune 0      20%       within
loop gain       +18.5%       ss_0, Vtune 0      30%       within
==============  ===========  =================  ========  =======

The bound is the error that the sizing's screen can take up by relaxing its rows. It was set before the model was run and is not moved. Its parts agree more closely: the small-signal resonance within 0.8%, g_active within 9.3%, g_tank within 7.8% and the tank's common mode within 1.2% at every corner. The tail's voltage at the operating point reads 11 to 16.5% high except at ss_0, where it reads 1.1% low.

On the first point, with the tank on the default card (run at commit 994a7ab on 2026-12-25 at 01:37 UTC), the top of the band read 4.5 to 7.1% high at every corner, past the 3%. At Vtune 1.2 V the varactor is depleted and the pairs hold three quarters of the tank's capacitance. In the oscillating schematic the tank behaves as if that capacitance grew by about 22% from the operating point to full swing, while the model's average of the small-signal grid over the swing grows by about 5%. Three runs, all plain ngspice at tt_27 on copies of the schematic on 2026-12-25, narrowed it down. With the varactors taken out the core oscillated at 3.085 GHz against a small-signal resonance of 3.406 GHz. With 100 pF from the tail to ground the frequency at Vtune 1.2 V moved from 2.775 to 2.752 GHz only, so the tail's motion at twice the frequency is not the cause. With the spiral and the varactors taken out and outp and outn driven by sinusoids of 0.55 V about 0.75 V at 2.8 GHz, the pairs drew 595 fF per side at the fundamental, against 586 fF from the model's average at the same swing and bias. The average therefore holds for a sinusoidal drive, and the difference lies in the oscillator's own waveform and the phase of the pairs' current, which eq. 4 does not carry. On the re-centred point on the RF card the top reads 0.7 to 2.5% high, within the 3%, and ``kahtune:miss:model_f_high`` has left ``signoff/pending``. The waveform effect was not modelled and its share at the new point was not isolated, so a point whose pairs hold more of the tank may again read high.

The amplitude is read low at every point, by 13.9 to 39.1% on the re-centred point (3 to 30.1% on the first point), most at Vtune 0 where the tank is current-limited and the varactors are inverted. Eq. 20 takes the tail current as a square wave in the tank, whose fundamental is 4/pi of it. The schematic reaches more than that at the same current, and the cause was not isolated here. The model is pessimistic, so the screen rejects points that meet the row unless it relaxes the row by the error of each corner.

The miss stays in ``signoff/pending`` as ``kahtune:miss:model_amplitude``, and ``tests/test_model_compare.py`` holds the committed report to it as an expected failure. The screen widens the amplitude row by 40% for it (``doc/sizing.rst``).

In the same run eq. 21 reads -109.17 to -111.33 dBc/Hz at the committed point, worst at ss_85 and Vtune 0, with the model's amplitude, which is 36.1% low there. ``make check-isf`` holds eq. 21 against the impulse-sensitivity sum of the tank's own sources at tt_27 (``doc/phase_noise.rst``).

The varactor's card
-------------------

The netlists put the varactors on the kit's RF card finger by finger, and the fixture's C-V grid and channel sheet come from that form (see Device fit above and ``doc/varactor.rst``). On the default card (rfmode=0) the same varactor is quasi-static, with 0.0075 ohm in series at Vtune 0 and node 0.7 V, a Q of about 7,600 at 2.6 GHz, so the fixture's earlier sheets of about 29 ohm/sq described no channel at all and are no longer fitted.

Before the netlists carried the RF card, a copy of the first point's schematic with ``rfmode=1`` appended to its ng=32 varactors swung far less. The run was ``signoff sim build/rf/vco_rf.toml osc --schematic --samples 0 --corner tt_27,ss_85,ff_85 --at vtune=0,0.6,1.2`` at 01:35 UTC on 2026-12-25, where the configuration is a copy of ``signoff/vco.toml`` naming a copy of ``cells/vco_core.spice`` with ``rfmode=1`` on XMV1 and XMV2.

======  ==============  ================  ================
Corner  Vtune 0         Vtune 0.6 V       Vtune 1.2 V
======  ==============  ================  ================
tt_27   0.266 V         0.731 V           0.985 V
ss_85   0.218 V         0.732 V           0.948 V
ff_85   0.265 V         0.537 V           0.896 V
======  ==============  ================  ================

The amplitude row (at least 0.6 V) failed at Vtune 0 at all three corners with that form, whose series resistance carries the card's 22 ohm gate offset once for the whole device. The channel's RC product grows with the square of the varactor's length, so the point was re-centred with 0.3 um varactors once the netlists carried the finger form (``doc/report.rst``), and ``tests/test_varactor_card.py`` holds the committed schematic to the amplitude row at tt_27 and Vtune 0.
