Design review
=============

This table records every failing case found in reviews of the plan, with its severity, the fix taken and the test, fault or signoff run that covers it (or, while that cover is not built, the row of ``signoff/pending`` that carries it).

Review of the plan
------------------

The ids are those of the review. O marks ordinary operation, L limits and mode changes, and B budgets.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The closed-form inductance was held only against the PCell's lEstim, which is a fixed default (33.303 pH) and not computed from w, s, d and nr_r. Reading d as the outer instead of the inner dimension gives 0.89 nH instead of 1.33 nH at w = 10 um, s = 2.1 um, d = 150 um, nr_r = 2, which shifts the band by a factor of 1.22 while every row still passes.
     - high
     - lEstim is compared only at the PCell's default geometry (w = 2 um, s = 2.1 um, d = 15.48 um, nr_r = 1) within 10%. A second calculation written apart from the first, a partial-inductance sum over the centre line of the built spiral, must agree with the closed form within 10% at the design geometry.
     - ``tests/test_inductor.py::test_closed_form_against_lestim_at_default_geometry`` and ``test_d_outer_patch_fails_lestim``, which applies ``tests/faults/inductor_d_outer.patch`` to a copy. ``tests/test_spiral.py::test_partial_sum_matches_closed_form_at_design`` and ``test_d_outer_patch_fails_against_partial_sum``.
   * - O2
     - A reference run plus one injected run per node, each with 40 ns of settling and 32 impulses 12 cycles apart, is about 840 simulated ns, or about 170 s at the plan's rate instead of 60 s. The 10 ns signoff short form holds only two impulses.
     - high
     - Signoff runs a short form of 16 phases 8 cycles apart that injects at outp and tail and takes outn by symmetry. The full 32-phase form stays in ``make check-isf``. The short form's Gamma_rms must be within 10% of the full form's at tt_27, and the budget is set from one timed pn run at ss_0 on the extracted netlist.
     - Bench ``pn`` of ``signoff/vco.toml`` (the short form), with ``minutes = 3`` against 72.5 s for one run at ss_0 (at 304c252) on the extracted netlist with the tank on the RF card, the bias network and pushing runs (``doc/timing.rst``). ``make check-isf`` fails when the short form's Gamma_rms at any net is more than 10% from the full form's at tt_27, and ``tests/test_isf.py::test_short_form_past_its_agreement_fails_either_way`` holds that gate.
   * - O3
     - Both NMOS quarter-width faults patched ``design/vco_core.toml``, but the rows are judged on the extracted netlist built from the GDS. The fault copy therefore simulated the unpatched circuit.
     - high
     - Each of the two ``[[fault]]`` entries rebuilds the schematic, the layout and the project's extraction (``make netlists layout pex``), and the CI budget counts both rebuilds.
     - Fault ``nmos_quarter_amplitude`` in ``signoff/vco.toml``, built by ``make schematic layout pex`` (``schematic`` is ``netlists`` followed by a copy into ``cells/``, so that the patched copy's schematic and extraction agree). ``tests/test_netlist.py::test_sizes_follow_design`` and ``tests/test_layout.py::test_vector_box`` hold the schematic and the drawing to the design file. Fault ``nmos_quarter_startup`` has the same patch and build.
   * - O4
     - The spiral's series R had no temperature coefficient, although the kit's aluminium parasitic resistor (Rparasitic) has TC1 = 3.53e-3 /K. With it the worst start-up corner moves from ss_0 to ss_85, which the sizing loop did not simulate.
     - medium
     - tc1 is placed on the series R in ``models/inductor2.lib`` and in ``kahtune/model/inductor.py``, citing the kit's model, so R is 0.905 of its 27 C value at 0 C and 1.205 at 85 C. ss_85 is added to the sizing corners.
     - ``tests/test_inductor.py::test_series_resistance_follows_rparasitic`` and ``test_subcircuit_matches_python`` (ngspice AC of the subcircuit at 0, 27 and 85 C, within 1%). ss_85 is one of the five corners of the search's screen and schematic stage (``doc/sizing.rst``), and signoff judges start-up at ss_85 on every run.
   * - O5
     - Sampling the tuning curve in 0.3 V steps understated the peak Kvco. For a C-V transition over 0.2 to 0.5 V the steepest chord reads 2.17 of the swing per volt against a true peak of 3.68, so Kvco squared and the front-end's penalty were 4.6 dB low.
     - medium
     - The tune bench steps Vtune by 0.2 V, finds the steepest chord and adds two points 50 mV apart there. That local slope feeds kvco_ratio, kvco_peak_mhz_v and the front-end's penalty.
     - ``tests/test_benches.py::test_peak_finder_on_tanh`` (synthetic tanh tuning curve, peak within 5%) and ``test_peak_finder_narrow_curve_just_past_tolerance``. S5 below corrects where the two points are placed.
   * - L1
     - A plain lv transmission gate cannot meet the front-end's leakage and pn_penalty rows together. A 10/10 um gate leaks 57 nA at ff_85 and has 1262 ohm at ss_0, and cutting the leakage to 10 nA raises the resistance to about 7.2 kohm, whose noise with a Kvco of 0.5 GHz/V adds -108.7 dBc/Hz, a penalty of at least 3.7 dB against -110 dBc/Hz.
     - high
     - Before any sizing, a feasibility study bounds on-resistance at ss_0 times off-current at ff_85 against the penalty and tries stacked off devices, body bias, a filter capacitor on vtune_out and a lower peak Kvco. When nothing is feasible the optimiser exits non-zero and records the least-violating point. A row shown out of reach by analysis and three recorded attempts stays printed as unmet with its best figure, and no limit moves.
     - Pad front-end, a later cell, carried by ``kahtune:cell:vtune_frontend``, ``frontend:spec:leakage`` and ``frontend:spec:pn_penalty``.
   * - L2
     - The kit models dantenna and dpantenna in reverse bias only, so with the pad at 2.2 V the clamped node follows to 2.199 V and diode_density never binds. With lf selected, 0.55 to 0.76 mA then flows into lf through the off gate.
     - high
     - The clamp is built from devices whose model holds in forward bias (the kit's ESD diodes with the project's own extraction, or MOS junctions), checked against a hand calculation at one point in the datasheet. The clamp bench prints the current into lf with the pad 1.0 V beyond either rail in both selections, and the datasheet reports it.
     - Pad front-end, carried by ``kahtune:cell:vtune_frontend`` and ``frontend:spec:diode_density``.
   * - L3
     - At a supply-limited design point the NMOS pair cut from 40 to 10 um still oscillates at 1.08 to 1.12 V against the 0.6 V limit at every corner, so the amplitude fault may not fail its row. Loop gain falls to 1.60 at ss_0 and 1.89 at ss_85, so only the start-up row catches the cut.
     - high
     - The osc bench kicks the core and reads amp_diff_v as half of the maximum minus the minimum of v(outp) - v(outn) over its window, so an oscillator that does not start prints about 0 and fails the row instead of voiding the run. If the fault still passes at the chosen point it stays listed as a miss with that reason. The design is not moved to catch it.
     - ``tests/test_benches.py::test_osc_reads_known_sine`` and ``test_osc_dead_core_reads_zero``. Fault ``nmos_quarter_amplitude`` in ``signoff/vco.toml``. At the first design point the quarter-width pair still reached 0.740 V or more at every corner on the extracted netlist, against 0.744 V for the design itself (least at ff_85, Vtune 0; the fault's run in the timed CI run of ``doc/timing.rst``), so ``vco:faults:nmos_quarter_amplitude`` stays in ``signoff/pending``. Fault ``nmos_quarter_startup`` in ``signoff/vco.toml`` is not caught either: the quarter-width pair still reads a loop gain of 2.52 or more at every corner (least at ss_85, Vtune 0), against 3.17 for the design, because the PMOS pair carries most of g_active. It stays in ``signoff/pending`` as ``vco:faults:nmos_quarter_startup``, and the design is not moved to catch it.
   * - L4
     - Magic extracts the spiral as plain TopMetal2 wire (about 90 to 200 fF), while the plan kept the spiral's shunt capacitance inside the inductor2 model where signoff does not count it. The extracted netlist could then fail signoff's half-capacitance test.
     - medium
     - ``make pex`` writes each of the spiral's two substrate branches as explicit elements, the oxide capacitance (``end_capacitance``) to an inner node and the substrate resistance (``end_resistance``) from there to vss, and instantiates inductor2 with shunt = 0, which holds the series branch only. Each capacitance is counted once.
     - ``tests/test_pex.py::test_explicit_spiral_capacitance_matches_magic`` (twice the oxide capacitance against Magic's figure for the spiral drawn alone, within 30%) and ``test_netlist_ports_inductor_and_spiral_branches``, the pex check of ``signoff run signoff/vco.toml``, and the schematic-against-extracted osc run at tt_27 in ``doc/extraction.rst``.
   * - L5
     - signoff fails a pending row under which nothing fails, so a locked drc, lvs, pex, lef or faults row would fail CI before its part exists.
     - medium
     - The project's ``signoff/pending`` leaves such rows out and restores one from the locked list only when an item under it fails, while kahtune: rows carry the unbuilt parts. The finding's second point did not hold, because the lock accepts NAME:spec:ROW/schematic beside NAME:spec:ROW.
     - Every ``signoff run signoff/vco.toml`` in ``make test``, which fails on a row that covers nothing. The faults ``tank_short`` and ``inductor_spacing`` take no pending row once they fail lvs and drc. The project writes no test of its own for signoff.
   * - B1
     - The front-end's leakage and noise rows do not close against the VCO's own Kvco. 10 nA at ff_85 allows 1.77 um per device and 11.9 kohm at ss_0, which with the example core's peak of 650 MHz/V adds -104.2 dBc/Hz, a 6.8 dB penalty against a VCO at -110 dBc/Hz. The varactor gate current (about 4.5 nA at ff_85) can spend half the leakage budget a second time.
     - high (joins L1)
     - The two cells are budgeted together. The VCO's sizing records its peak Kvco and least phase noise and may take the penalty as a constraint, and the front-end may add a low-pass after the mux (about 46 pF in the example). The leakage bench states whether the varactor gates are its load.
     - The tune bench prints ``kvco_peak_mhz_v`` for the VCO side (``tests/test_benches.py::test_peak_finder_on_tanh``). The noise, leakage and penalty benches belong to the pad front-end and are carried by ``kahtune:cell:vtune_frontend``, ``frontend:spec:pn_penalty``, ``frontend:spec:leakage`` and ``kahtune:stretch:pn_penalty``.
   * - B2
     - With a reference run and one per node, 32 impulses 12 cycles apart and the linearity repeats, an ISF run is 650 to 800 simulated ns. The simulations alone then take 34 to 40 minutes on 2 cores and the whole CI run 47 to 57 minutes, with no margin for a slower extracted netlist.
     - high (joins O2)
     - The short form of O2 shares one settled state (about 280 ns a run). The pn bench's ``minutes`` is set to its budget so that an overrun fails signoff before it fails CI. One whole ``signoff run`` is timed on a 2-core machine and each check's time is recorded in ``doc/``. Both NMOS faults count a rebuild of layout and extraction.
     - Bench ``pn`` runs the short form from one settled state, with ``minutes = 3`` set from one timed pn run at ss_0 (16.3 s on one core at 7f4f95a, 24.5 s with the bias network's runs at f4af0f2, 73.9 s with the tank on the RF card at bdc872a and 72.5 s at 304c252). The whole run on two cores, with every check's time, is in ``doc/timing.rst`` (43 min 2 s at 304c252, with the tank on the RF card).
   * - B3
     - On an ideal LC oscillator at 2.6 GHz with a 1% charge the largest phase step is 0.01 rad (0.61 ps). A 10 ps time step misreads it by up to 16%, batch ``.meas`` output cannot resolve it past 100 ns, and near a zero of Gamma the linearity ratio of a correct oscillator was 0.75.
     - medium
     - The maximum time step is T/100 or finer and crossings are read from the raw file in double precision. The linearity phases sit at the largest ``|Gamma|`` and the tolerance is stated against the largest step (``|dphi(2q) - 2 dphi(q)|`` at most ``0.1 x 2 max|dphi(q)|``).
     - ``tests/test_isf.py::test_ideal_lc_gamma_is_a_unit_cosine`` (an ideal LC oscillator built in the testbench, Gamma_rms within 3% of 0.707, first harmonic within 5% of 1 and 0.1 rad of cos(theta), linearity passing) and ``test_ideal_lc_at_a_10_ps_step_fails_the_gamma_rms_tolerance``. ``make check-isf`` runs the linearity check on the extracted core at tt_27.
   * - B4
     - Held 1.0 V beyond the rail with no series resistor, dantenna and dpantenna reach only 0.0009 to 0.0035 mA/um2 at any size, 29 to 110 times under the limit, so diode_density cannot fail with them.
     - medium (joins L2)
     - The clamp uses the kit's diodevdd and diodevss cells, repeated as instances and extracted by the project, with rppd set from the density rule at ff_85.
     - Pad front-end clamp-bench cases at ff_85 with rppd just under its bound (fails diode_density) and just over it (passes), carried by ``kahtune:cell:vtune_frontend`` and ``frontend:spec:diode_density``.

Second review
-------------

A second review of the plan raised six cases. Their status is one of fixed, already handled, not built yet, still open or wrong.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 8 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Status
     - Covered by
   * - S1
     - The start-up bench takes g_tank from a bias-off run, which measures a different tank. With the bias off the pairs' output conductance drops out of g_tank and the PMOS pair pulls the tank nodes toward vdd, so the loop gain reads high.
     - high
     - Both figures are taken with the bias on. g_active comes from the pairs' gm at the operating point, and g_tank is the measured net conductance plus g_active at the bias-on resonance.
     - fixed
     - ``benches/vco/startup.sp`` keeps the bias on for the loop gain itself and takes g_active from ports only, as half the change of the common-mode less differential conductance from bias off to bias on (``doc/phase_noise.rst``). The pairs' output conductance stays in g_tank. ``tests/test_startup.py`` holds it within 5% of the gm-based ``benches/model/loop_gain.sp`` at tt_27, and the ``startup`` row of signoff judges it at every corner.
   * - S2
     - With shunt = 0 the extracted netlist gets back only the spiral's capacitance and loses its substrate loss, so amplitude, loop gain and phase noise look better than the model says.
     - high
     - The extraction writes each substrate branch of the spiral explicitly (oxide capacitance in series with the substrate resistance, from each end to vss), and inductor2 with shunt = 0 holds the series branch only. The loss is then exact at every frequency and the model has no DC path to the substrate.
     - fixed
     - ``tests/test_inductor.py::test_shunt_zero_with_explicit_branches_matches_shunt_one`` (ngspice AC, L and Q within 0.1% at 2.6 and 1.2 GHz), ``test_shunt_zero_has_no_dc_path_to_sub``, and ``tests/test_pex.py::test_netlist_ports_inductor_and_spiral_branches``.
   * - S3
     - The mirror diode M6 is left out of the phase-noise sum, although its noise current reaches the tail multiplied by the mirror ratio, which is the ratio squared in power (400 for a 1:20 mirror).
     - high
     - Noise is also injected at the ibias node, and M6's noise with that node's Gamma is added to the sum in both ISF forms.
     - fixed, then replaced
     - The ibias injection carried M6 until the tail-gate low-pass came (T1 below), whose time constant no impulse window can hold. M6 now enters through the bias network's own ``.noise`` bench and the measured frequency pushing, with the low-pass and its resistor (``doc/phase_noise.rst``, "The bias network"). Without the low-pass the two ways agree: at tt_27 and Vtune 0.6 V the diode's share read -109.18 dBc/Hz through Gamma(ibias) (short form, the pn code of 410bb86, 2026-12-25 near 05:50 UTC) and -109.16 dBc/Hz through the pushing (full form, ``make check-isf`` at f4af0f2 with the ``[filter]`` table taken out, 2026-12-25 near 06:45 UTC).
   * - S4
     - Eq. 7 with one density per device is right only for white noise, so flicker noise has no defined place in the 1 MHz figure. Flicker is converted through the mean of Gamma, not through Gamma_rms.
     - medium
     - Each device contributes two terms, the white density times Gamma_rms squared and the flicker density at 1 MHz times the squared mean of Gamma. The trnoise sources carry the same flicker.
     - fixed
     - ``kahtune.isf.Term.power`` and ``tests/test_isf.py::test_flicker_enters_through_the_mean_only``. The trnoise sources carry each device's flicker density (``tests/test_trnoise.py``).
   * - S5
     - When the steepest point of the tuning curve falls on a 0.2 V grid step, two chords are equally steep and the midpoint pair misses the peak. A tanh centred at 0.4 V with a 0.25 V scale reads 0.854 of the true peak.
     - medium
     - The two extra points, 50 mV apart, are placed at the peak interpolated from the steepest chord and its two neighbours.
     - fixed
     - ``tests/test_benches.py::test_peak_finder_on_tanh`` (tanh centre at six points from 0.4 to 0.6 V, one full grid step, peak within 5%).
   * - S6
     - A 3 dB agreement between the ISF figure and eq. 21 lets a factor of 2 in phase noise pass unnoticed against the binding phase_noise row.
     - high
     - The ISF figure must agree within 1.5 dB at tt_27 with eq. 21 or with a recorded ``make trnoise`` run.
     - fixed at the committed point
     - The recorded ``make trnoise`` run (``doc/trnoise.txt``) reads -106.67 dBc/Hz against -106.08 dBc/Hz from the full ISF form at tt_27 and Vtune 0.6 V, within 0.59 dB, on the first point (``doc/phase_noise.rst``). At the RF-card point the sum of the tank's own sources read 1.85 dB above eq. 21 taken at the simulated carrier and peak. At the committed point ``make check-isf`` reads it 1.49 dB below (-115.55 against -114.06 dBc/Hz, on the working tree over e2d7cae at 21:24 UTC), within the 1.5 dB by 0.01 dB, and prints the figure on every CI run beside its 3 dB gate. The equation model takes the committed pairs with its 0.13 um tables (``kahtune:miss:model_lengths``), but eq. 21 at the simulated carrier needs only the conductances, whose channel term uses the committed lengths. The transient-noise run has not been repeated on the RF card.

Sizing plan, second turn
------------------------

The second review of the sizing plan found five faults. Z1 is built with the folded floorplan and Z5 with the random-sample check, each in a later release.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 7 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Status
     - Covered by
   * - Z1
     - The design vector left out the sizes that set the box at the least-area end. Under a spiral that still meets the amplitude row the one band of devices sets the width, so the mirror unit and the finger counts swing the box from 42,352 to 69,839 um2 at one spiral.
     - high
     - The mirror unit's width and length, the finger counts of the pairs and varactors and the low-pass's R and C join the vector, the floorplan may fold the core into rows or the octagon's free corners, and a walk over spirals orders by the whole box.
     - vector built, fold not built
     - ``kahtune/size/space.py`` holds all 16 sizes (``doc/sizing.rst``). ``tests/test_size_space.py`` holds the committed point as a vector of the space with its 98,012 um2 box, and the box of the review's small-coil vector (w 4 um, d 71.68 um, 6 um mirror unit, no low-pass) at 37,656 um2 against the built GDS within 1%. The folded floorplan is not built yet, so the search still sees the one-band box.
   * - Z2
     - The screen and the schematic stage read the band 3 to 4% low against the extracted netlist, and a screen margin that tightens every row drops the least-area point, which lies on a limit.
     - high
     - A signed schematic-to-extracted correction per corner and band end, seeded from the committed point's recorded runs, applied at the screen and the schematic stage and updated from every extracted run. The screen's margin relaxes its rows.
     - fixed
     - ``models/correction.toml`` (generated by ``make correction``) seeds it from the committed point's tune runs at all seven corners. ``tests/test_size_stages.py::test_first_point_top_end_is_kept_only_when_corrected`` keeps a schematic f_high of 2.7056 GHz at ff_85 (1.6% under the row) once the correction is seeded, and drops it without. ``make size`` adds the 14 pairs of every extracted run to its correction in the run folder. ``tests/test_size_screen.py`` holds a candidate just inside and one just past each relaxed limit and holds each relaxation to the model agreement's worst error.
   * - Z3
     - The schematic stage left out ff_0, the worst corner for tuning_high, so a candidate that clears the row at ff_85 by 0.3% fails at ff_0 after extraction.
     - medium
     - The schematic stage runs tt_27, ss_0, ss_85, ff_0 and ff_85.
     - fixed
     - ``tests/test_size_stages.py::test_schematic_corners_hold_ff_0``, and the screen runs the same five corners.
   * - Z4
     - With parallel jobs every job reseeds its sampler, a killed worker leaves its trial running for ever, and a study under ``build/`` can be resumed by a fault copy and replay the clean optimum.
     - medium
     - One driver owns one seeded sampler and hands fixed batches to the worker pool by ask and tell, told back in trial order. Results are cached by the snapped vector, heartbeats are on with stale trials re-enqueued, and a study records its evaluator and refuses to resume under another.
     - fixed
     - ``tests/test_size_driver.py`` (``doc/sizing.rst``, "Driver").
   * - Z5
     - The random-sample check on the extracted stage costs at least 54 CPU-hours.
     - medium
     - The 200 feasible draws are counted at the schematic stage and only those smaller than the optimum go on to extraction.
     - not built yet
     - ``kahtune:size:random_check``.

Tail low-pass, second turn
--------------------------

The review of the RC low-pass between the diode's gate and the tail's gate found three faults.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 7 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Status
     - Covered by
   * - T1
     - A corner set from the diode's share alone lets RF's own thermal noise replace the diode's, so the tail noise at 1 MHz gets worse (41.4 kohm with 10 pF is 4.8 dB worse than no filter). A phase-noise sum that benches each device with drain and source held never sees RF.
     - high
     - The filter is sized by the total noise at the tail's gate at 1 MHz (RF, the diode and the capacitor's leakage), which must not exceed the tail device's own gate-referred noise with flicker at the corner where R C^2 is least. RF's noise enters the sum through the filter, and the bias network's low-frequency path is computed from the mean of Gamma at the tail and from the measured pushing.
     - fixed
     - ``python -m kahtune.bias`` (``make bias``, in ``make test``) fails when the committed filter breaks the rule at its least-R C^2 corner. At the committed 6.0 Mohm and 7.52 pF the least R C^2 is at ff_85, where the gate network reads 0.786 of the tail's own noise (``doc/bias.txt``). ``tests/test_bias.py`` holds T1's own case at tt_27 (41.4 kohm with 10 pF reads more tail noise than no filter, the sized filter less) and the rule just past and inside 1. RF's noise is in the pn bench's sum through the bias network's ``.noise`` bench (``doc/phase_noise.rst``). The two computations of the path agree within 0.21 dB at tt_27 (``make check-isf``). The resistor's own capacitance to the substrate is spread along its length. A single long instance hides that, and the chain of instances carries it. It sets how far R can usefully be raised (``doc/report.rst``).
   * - T2
     - The corner that meets T1 has a time constant of tens of microseconds, so the benches cannot both start from power-up and fit their windows.
     - high
     - The spec benches keep starting from the DC operating point, and a power-up bench of the bias network alone (vdd and ibias ramped, at every corner, at least five time constants) reports the settling time.
     - fixed
     - ``doc/benches.rst`` states how the benches start. ``python -m kahtune.bias`` ramps vdd and ibias over 1 us, runs 20 R C beyond the ramp and reports the time to 1% at every corner: 167 us at ff_85 to 454 us at ss_0 (``doc/bias.txt``). A current that has not settled by the end fails the command. ``tests/test_bias.py`` holds the reader against a first-order case (4.6 tau) and an unsettled run.
   * - T3
     - A MOS capacitor's gate leakage through a megohm RF shifts the tail current, by up to -8.2% at ff_85 for 13 pF of NMOS capacitor with 2 Mohm.
     - medium
     - cap_cmim, or a MOS capacitor only where RF times its leakage stays at or below 0.7 mV (1% of the tail current) at every corner.
     - fixed
     - The committed filter uses cap_cmim. ``python -m kahtune.bias`` reads the drop across RF at the operating point of every corner and fails past 0.7 mV: the committed filter drops 0.451 mV at ff_85, the tail's own gate leakage, and shifts the tail current by -0.64% at ff_0 at most (``doc/bias.txt``). ``tests/test_bias.py`` holds an NMOS capacitor case just past 0.7 mV at ff_85 (0.717 mV, fails) and one just inside (0.678 mV, passes). The layout draws cap_cmim only, so a MOS capacitor is not offered by the design file.

Tank on the RF card, third turn
-------------------------------

The review of the tank on the kit's RF MOS card found six faults. R2 and R3 are built with the tank on the RF card. R6 is the phase-noise work of the point that followed, which cut the common-mode path at its sources and gain and kept the varactors on outp and outn, because the steering measurement found the path at the band's top in the pairs, where coupling does not act (``doc/report.rst``). R1, R4 and R5 concern varactors coupled through capacitors to a bias net of their own. Their checks are built and held by tests on coupled test cores, and the point itself has no such net.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 7 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Status
     - Covered by
   * - R1
     - A varactor bias at vdd overstresses the oxide (1.74 V against the kit's 1.6 V at ss_0) and forward-biases the junction every cycle, and the gate and junction currents shift the bias net by 146 to 300 mV through 5 to 20 Mohm, which no 50 ns bench sees.
     - high
     - The bias keeps every lv terminal pair within 1.6 V and the junction at most 0.3 V forward at the largest-amplitude corner, the osc bench prints both, and the DC shift is held under 20 mV or applied to the benches' start.
     - fixed for the rows, no bias net at the point
     - The osc bench prints the largest voltage across every MOS terminal pair of the core and the largest forward bias of a PMOS source or drain above its NWell, from a deck generated with the schematic, and ``make voltages`` holds both against the kit's 1.6 V and 0.3 V at every corner and Vtune of each signoff run in CI (``doc/benches.rst``). ``tests/test_voltages.py`` holds the limits just past and just inside, the worst in both orders, a missing or garbled print, and a coupled test core biased at vdd that fails both rows at ss_0 (``tests/cases/voltages_coupled_vdd.spice``). The point's varactors sit on outp and outn, so it has no bias net and no DC shift to hold.
   * - R2
     - The finger-by-finger form of the RF card adds capacitance (the varactor's Cmin 0.29 to 0.34 pF against 0.21 pF with ng=32, and the pairs 38% and 58% with pre_layout=1), and the plan blamed the band's fall on the varactor's Q.
     - high
     - The finger form is signed off because its series resistance agrees with a hand figure of channel and gate. Its capacitance is held against a hand calculation at one point, the device fit is made at pre_layout 0 and 1, the band of the ng form is reported beside the signed-off one, and the point and the sizing's correction are set again on the new card.
     - fixed
     - ``tests/test_netlist.py`` and ``tests/test_pex.py`` hold every tank device of the schematic and the extraction to one finger on the RF card with the layout's finger count. ``tests/test_varactor_card_checks.py`` holds R and C against the hand figures and the m= form against separate instances (``doc/varactor.rst``). ``make bands`` gives the ng-form and pre_layout=1 bands (``doc/bands.txt``). The re-centred point meets every row but phase noise at all seven corners on the extracted netlist (``doc/report.rst``).
   * - R3
     - The phase-noise sum took the varactors as noiseless, which at the first point reads the tank's noise about 2.8 dB low.
     - high
     - Each varactor's current noise is benched at its source and drain net, summed with that net's Gamma and named in the breakdown, and held against 4kT Re(Y) within 50% at one point.
     - fixed
     - ``tests/test_isf_noise.py::test_varactor_noise_against_four_kt_re_y`` and ``test_sum_without_one_varactor_is_lower``. In inversion the first point's 0.5 um varactor reads 1.61 times 4kT Re(Y), past the 50%, which is listed as ``kahtune:miss:varactor_noise``; the committed 0.3 um varactor reads 1.43 times.
   * - R4
     - The power-up of coupled varactors' bias nets is not benched, and settles in 0.17 to 0.68 ms, past the tail filter.
     - medium
     - The power-up bench carries CC, RB and the varactors and reports the longer settling time.
     - not built, no bias net at the point
     - The power-up bench of ``python -m kahtune.bias`` carries the tail-gate network that the point has. A bench with CC, RB and the varactors is not written, because the point does not couple its varactors.
   * - R5
     - A bias resistor sized by the lumped noise formula is too optimistic above about 3 Mohm, and its drop grows with it.
     - medium
     - RB's noise comes from ``.noise`` of the segmented chain, and its drop is held with R1's.
     - built in the pn command, not used by the point
     - The pn command carries the sources of a coupled varactor net through df/dV of that net from two settled runs and ``.noise`` of the net's own segmented network (``kahtune/bias/varactor.py``, ``kahtune/isf/slow.py``). ``tests/test_isf_slow.py`` holds RB's noise at the net against 4kT RB/(1 + (w RB C)^2) and df/dV against a second run on a coupled test core (``tests/cases/isf_coupled_core.spice``). No RB was sized, because the point has none.
   * - R6
     - Coupling the varactors does not cut the common-mode path at 1 MHz, because the coupled net's corner lies near 5 kHz.
     - high
     - The path is cut at its sources and gain (quieter bias, lower common-mode impedance, flat C-V at the band ends, less pair flicker, larger q_max), and the coupling is kept only for what it measurably gives.
     - fixed
     - ``make steer`` measures the path at the band ends (``doc/steer_rfcard.txt``, ``doc/steer.txt``) and ``make attempts`` records three attempts on their schematics (``doc/attempts``). The committed point meets phase_noise at all 21 points after extraction, worst -110.76 dBc/Hz at ff_85 and Vtune 1.2 V (``make signoff`` on the working tree over e2d7cae, 21:12 UTC), with df/dI of the tail at the top cut from -287 to -33 MHz/mA (``doc/report.rst``). Signoff judges the row on every CI run.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 8 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Status
     - Covered by
   * - C1
     - No document named the supply, output load, vtune drive and ibias noise under which the signed-off figures hold.
     - medium
     - The README and the report name the conditions.
     - fixed
     - ``doc/report.rst``, "Known limits".

Budgets that close
------------------

The first review also found four budgets that close. They need no fix, and the table names where each is held.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Budget
     - Held by
   * - -110 dBc/Hz at 3 mW and 2.6 GHz needs a figure of merit of only 173.5.
     - The fom stretch row (at least 178), carried by ``kahtune:stretch:fom``. The fom function of the equation model step must return 184.1 for 2.6 GHz, 8.2 mW and -124.9 dBc/Hz, carried by ``kahtune:model:equations``.
   * - The inductor2 keep-out reaches 30 um beyond the outer turn, so the spiral's box is (D_out + 60 um) squared and 150,000 um2 still holds an inductor up to about 5 nH beside the core.
     - ``tests/test_inductor.py::test_drawn_geometry_by_hand`` and ``tests/test_spiral.py::test_outer_dimension_and_box_match_gds`` for the PCell box, ``tests/test_layout.py::test_keepout_formula_against_pcell`` for the keep-out, ``test_design_point_box`` for the floorplan against the built GDS within 1%, and the area row of signoff.
   * - At a fixed tail voltage the stack current spreads 8.5 times from ss_0 (0.305 mA) to ff_85 (2.58 mA), so a weak-inversion tail must hold 100 mV at ss_0 and cap the current at ff.
     - The core_current row at every corner. The search's screen and schematic stage hold the tail drain at 100 mV or more at ss_0 (row ``tail_drain``, ``doc/sizing.rst``), where the committed point reads 103.4 mV on its schematic (a schematic-stage run of the committed point on 2026-12-25 near 09:20 UTC, with the code first committed at 09ddddb).
   * - ss_0 was the high-frequency corner at the bottom of the band (2.50 GHz against 2.35 GHz at ff_85), so the varactor is sized at ss_0.
     - The tuning_low row at every corner, judged by the tune bench.
