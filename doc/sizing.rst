Area search
===========

``make size`` searches for the vco_core of least area that meets every binding row of ``signoff/vco.limits.toml``. Area is the box that the layout's floorplan function gives for a design vector, so it is known without simulation, and the search is a least-cost problem under constraints that are expensive to evaluate. Each candidate passes a cheap screen on the equation model before it is simulated, and only the candidates that pass the schematic stage, least area first, are laid out, extracted and simulated at all seven corners. The design file is written only for a candidate that passes that last stage.

The design file
---------------

``design/vco_core.toml`` is read and written by ``kahtune/design.py`` alone, which the netlist generator, the layout, the extraction, the model and the search import. It checks every entry before anything is built: the type of each value, its sign, the kit's 5 nm grid for every length and every finger width (w over the finger count), 10 nm for the inductor's w and d (the inductor2 PCell halves them before it puts them on the grid), the kit's least finger width, even finger counts for the devices that the layout splits in two, the inductor's least w and s and its least inner dimension, and the low-pass's resistor and capacitor rules. An unknown table or entry is refused. A missing, garbled or off-grid file stops ``make netlists``, ``make layout``, ``make pex`` and ``make size`` with a message that names the file and the entry, and nothing is written.

The ``[source]`` table names the run that wrote the file (``run``, and from the search also ``method``, ``seed``, ``evaluations`` and ``commit``). The committed file was sized outside the search and holds ``run = "sized outside the search, re-centred on the RF card"``. The writer checks the table, reads its own text back and compares it, and replaces the file in one rename, so that a failed write leaves the old file as it was.

Design vector
-------------

The vector holds every size that the layout draws (``kahtune/size/space.py``). Each coordinate of the unit cube maps to its range and is put on its step. The vector is then moved onto what the layout can draw: each split device keeps whole fingers of at least 1.2 um (room for a source and a drain strap) on the 5 nm grid, dropping fingers where the width is too small for them, and the coil's d is raised to the PCell's least inner dimension on the 10 nm grid.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Entry
     - Least
     - Most
     - Step
     - Note
   * - ``mirror.ratio``
     - 2
     - 12
     - 1
     - tail fingers of the diode unit
   * - ``mirror.unit_w_um``
     - 1.2
     - 30
     - 0.005
     -
   * - ``mirror.unit_l_um``
     - 0.3
     - 1.0
     - 0.005
     -
   * - ``pair_n.w_um``, ``pair_n.fingers``
     - 10, 2
     - 120, 48
     - 0.005, 2
     - L is 0.13 um
   * - ``pair_p.w_um``, ``pair_p.fingers``
     - 20, 2
     - 320, 96
     - 0.005, 2
     - L is 0.13 um
   * - ``varactor.w_um``, ``varactor.l_um``, ``varactor.fingers``
     - 20, 0.3, 2
     - 320, 1.0, 96
     - 0.005, 0.005, 2
     - gate on vtune
   * - ``filter.r_count``
     - 0
     - 40
     - 1
     - rhigh segments of 0.5 x 71.17 um (231 kohm each), 0 for no low-pass
   * - ``filter.c_l_um``
     - 1.14
     - 24.45
     - 0.005
     - one cap_cmim 230 um wide
   * - ``inductor.w_um``, ``inductor.s_um``
     - 2, 2.1
     - 12, 5
     - 0.01, 0.005
     -
   * - ``inductor.d_um``, ``inductor.nr_r``
     - 20, 1
     - 250, 6
     - 0.01, 1
     - d at or above the PCell's least inner dimension

Both pairs keep one channel length of 0.13 um because eq. 11 as printed takes one and the device fit holds the pairs at that length. The model takes each pair's own length in eq. 11 and in the channel conductance of eq. 21, and reads every other figure of a pair from the 0.13 um tables. The mirror card of the device fit was fitted at 0.5 um, so the screen reads other mirror lengths with the 0.5 um figures and leaves the decision to the schematic stage. The varactor's C-V is fitted at 0.3 and 1 um and the model refuses a varactor length outside them (``doc/model.rst``). The committed point, sized outside the search for the phase-noise row (``doc/report.rst``), is not a vector of this space: its pairs are 0.22 and 0.18 um long, its mirror is 1:24 of 48/2.0 um units and its varactor 344 um wide (``kahtune:miss:search_space``). The former RF-card point (``tests/cases/design_rf_card_point.toml``) is one, with a floorplan box of 99,385 um2 in the present layout, which ``tests/test_size_space.py`` holds.

The floorplan still places every device in one band under the spiral (``doc/layout.rst``), so at the least-area end the band sets the width. A floorplan that folds the core into rows is not built yet, so the search sees the one-band box.

Stages
------

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Stage
     - Runs
     - Judges
   * - screen
     - the equation model at tt_27, ss_0, ss_85, ff_0 and ff_85 and at Vtune 0, 0.6 and 1.2 V, 0.33 s for the committed point on one core (a run at 09ddddb's code on 2026-12-25 near 09:00 UTC)
     - every row, each limit widened as below, the band ends shifted by the correction
   * - schematic
     - the start-up loop gain and the tail-drain operating point, the osc bench, and the short ISF form of the pn bench at Vtune 0 and 1.2 V, at the same five corners, through ``signoff sim --schematic`` in the candidate's own run folder, cheapest first, stopping at the first bench with a failing row
     - tuning_low and tuning_high (from the osc bench at the two ends of Vtune, shifted by the correction), amplitude, core_current, startup, tail_drain (at least 100 mV at ss_0) and phase_noise
   * - extracted
     - layout, the project's extraction, then the tune bench on the schematic and the extracted netlist at all seven corners, the start-up bench, the osc bench, 30 mismatch samples at tt_27 and mid-band, and the pn bench at the three Vtune points, through ``signoff sim`` on the extracted netlist
     - every binding row with its own limit, area included

The tune bench's f_low and f_high are the osc bench's frequency at Vtune 0 and 1.2 V (1.9375 and 2.6671 GHz at ff_0 on the first point's schematic both ways, from ``signoff sim signoff/vco.toml osc --schematic`` on 2026-12-25 near 09:45 UTC against the schematic figures of ``models/correction.toml``, and held by a slow test at ss_85), and the osc bench costs a third as much, so the schematic stage reads the band ends there. A tuning curve that turned back inside the range would be seen only at the extracted stage, which runs the tune bench.

The screen only filters, so each limit is widened by the worst error of the equation model in the direction that would drop a good point, from the model agreement at commit 94a1c9d on the re-centred point (``doc/model_agreement.txt``). Where the model errs only the other way the widening is 5% (3% at the band ends). A test holds each widening to the recorded errors. The screen reads the model with the tank devices' capacitance at the schematic's pre_layout=1, the form that ``make agreement`` holds against the schematic, and shifts its band ends by the correction below, as the schematic stage does. From commit 9fc29cd to c05b36c it read them at pre_layout=0, without the layout's wiring, and with the shift on top it put the committed point's f_low at ss_0 at 2.81 GHz (``kahtune.model.vco.evaluate`` with the committed fixture and seed at commit c05b36c, run on 2026-12-25 near 17:30 UTC; 2.36 GHz at pre_layout=1) and dropped the signed-off point; ``tests/test_size_screen.py`` now holds the committed point to passing the screen with the committed seed.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Row
     - Widened by
     - Recorded error of the model
   * - tuning_low
     - 3%
     - f_low reads up to 1.4% high
   * - tuning_high
     - 3%
     - f_high reads 0.7 to 2.5% high, the safe way
   * - amplitude
     - 40%
     - reads up to 39.1% low
   * - core_current
     - 5%
     - reads 4.5 to 12.5% low, the safe way
   * - startup
     - 5%
     - loop gain reads 4.2 to 18.5% high, the safe way
   * - tail_drain
     - 5%
     - v_tail reads up to 16.5% high, the safe way, and 1.1% low at ss_0
   * - phase_noise
     - 1.7 dB
     - at pre_layout=0 the model's own eq. 21 reads the tank's own sources 1.61 dB above the ISF sum at tt_27 and Vtune 0.6 V (``make check-isf`` over 9fc29cd); at pre_layout=1, which the screen reads, it reads them 0.12 dB below (-111.14 dBc/Hz in ``make agreement`` at 94a1c9d against -111.02 dBc/Hz in ``make check-isf`` at 304c252), the safe way, and the 1.7 dB was kept

The amplitude's widening is past the 20% that ``make agreement`` takes as the most that the screen can absorb, so the screen passes more of the space than it should there. That miss of the model is listed as ``kahtune:miss:model_amplitude``. The band top's miss of the first point (4.5 to 7.1% high) is within the 3% on the re-centred point.

The model reads the phase noise at the band ends about 10 dB better than the pn bench, because eq. 21 does not carry the bias network's noise through the tank's common mode (``doc/phase_noise.rst``), so the screen passes many candidates that the schematic stage then drops on phase noise.

One schematic evaluation of the committed point took 587 CPU-s with the tune bench and the pn bench at three Vtune points (build 0.2 s, start-up 4.7 s, osc 64.7 s, tune 202.5 s, pn 314.5 s), in a run of the stage's first form on two cores on 2026-12-25 near 09:20 UTC, with the code that was first committed at 09ddddb. The stage as built leaves the tune bench to the extracted stage and runs pn at two points. On the committed point it took 325 CPU-s with one ngspice run at a time (build 0.3 s, start-up 6.3 s, osc 84.0 s, pn 234.4 s, at commit 5c7c282 on 2026-12-25 near 10:55 UTC) and stopped at phase_noise, -99.84 dBc/Hz at ff_85 and Vtune 1.2 V. One extracted evaluation of the committed point in the same series of runs took 1441 CPU-s (tune with its schematic copy 627 s, mismatch 178 s, osc 118 s, pn 507 s), and its figures equal CI's (tuning_high 2.7721 GHz at ff_0, worst phase noise -99.515 dBc/Hz at ff_85 and Vtune 1.2 V).

Correction
----------

The extracted netlist oscillates 9.8 to 10.7% higher than the schematic at the re-centred point (``make correction`` at commit 94a1c9d on 2026-12-25 at 14:57 UTC, whose header also records a local change, the agreement report that the run before it wrote; 2.4 to 4.4% on the first point, with the tank on the default card), because the schematic carries the kit's pre_layout=1, whose allowance for the gate edges lowers the band by 13 to 15% on the RF card (``doc/bands.txt``), and the extraction adds the wiring back only in part. The schematic's band ends are therefore shifted before they are judged, at the screen and at the schematic stage. The shift is signed and kept for each corner and band end as extracted over schematic less one. It is the mean of a seed pair and of every pair that an extracted run adds, pass or fail. The seed is ``models/correction.toml``, the committed point's tune bench on its schematic and its extracted netlist at all seven corners, generated by ``make correction`` (``python -m kahtune.size.correction``) and named there with its run. ``make size`` keeps the seed and its own pairs in ``build/size/correction.toml`` and starts from that file when it is there.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - f_low shift
     - f_high shift
   * - tt_27
     - +4.03%
     - +3.25%
   * - ss_0
     - +3.49%
     - +2.64%
   * - ss_85
     - +3.52%
     - +2.45%
   * - ff_0
     - +4.43%
     - +3.94%
   * - ff_85
     - +3.83%
     - +3.78%

The first point's own case stands as a test: a schematic f_high of 2.7056 GHz at ff_85, 1.6% under the row, is kept by the schematic stage once the seed is applied and dropped without it.

Methods
-------

Every method minimises the area under the constraints, takes a seed and a count of evaluations, and works on the unit cube of the space (``kahtune/size/methods.py``).

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Method
     - Search
   * - ``optuna``
     - TPE with its constraints set on each trial, ten random trials first, and the constant liar so that a batch can be asked before any of it is told
   * - ``pymoo``
     - pymoo's genetic algorithm with its own constraint handling, a population of 16, in ask-and-tell form
   * - ``archive``
     - the heuristic of "Optimizing LC VCO Performances Through a Heuristic", section 4: random vectors into a sorted archive of ten (passing points first by area, then the others by their total violation), stopped after 200 draws in a row that leave the archive unchanged
   * - ``random``
     - uniform draws, the floor

A method of the project's own that walks the candidates in order of their box was not built.

Driver
------

One driver process owns one seeded method (``kahtune/size/driver.py``). It asks a batch of eight, evaluates the batch in a pool of ``-j`` worker processes, each trial in a run folder of its own with one ngspice thread a run, and tells the batch back in trial order, so that a seed gives the same study on any number of workers. The batch size does not follow ``-j``. The budget counts evaluations of the top stage, so a candidate stopped by the screen is told to the method but does not count, and all trials are capped at 50 times the budget so that every run ends by count. A vector that was already evaluated in the study is told its stored outcome and is not evaluated again.

Every trial is stored in Optuna storage, SQLite in ``build/size/study`` by default. ``--storage URL`` lets several machines share one study through a database, where each batch is queued and each driver takes its trials one at a time, and a driver stops once the study holds its count. A driver writes a heartbeat every 60 s, and a trial whose holder has been silent for 600 s, or whose holder on the same machine has died, is failed and queued again, at most twice. A study records its evaluator (the stage, the digests of the limits file, the device fit, the benches and the signoff configuration), the method, the seed, the batch and the names of the space, and refuses to resume under any other. An interrupted run resumes from its storage: the method is made again with its seed, asked again, checked against the stored proposals and told the stored outcomes, so no trial runs twice.

make size
---------

``make size`` runs ``python -m kahtune.size`` with the options in ``SIZE_FLAGS``.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Option
     - Default
     - Meaning
   * - ``--method``
     - ``optuna``
     - one of the methods above
   * - ``--seed``
     - 1
     -
   * - ``--budget``
     - 60
     - evaluations of the top stage
   * - ``--verify``
     - 2
     - candidates taken on to the extracted stage, least area first
   * - ``--stage``
     - ``schematic``
     - ``screen`` searches on the model alone and runs no ngspice
   * - ``-j``
     - the machine's cores
     - ngspice runs at once
   * - ``--storage``
     - SQLite in the run folder
     - an Optuna storage URL
   * - ``--out``, ``--design``
     - ``build/size``, ``design/vco_core.toml``
     - the run folder and the file written for a passing candidate

It prints a progress line at every evaluation (evaluations of the budget, the least passing area, the candidates that the screen stopped and those that passed the stage) and one at each extracted run, and writes ``build/size/report.txt``: the search's settings and counts, the candidates least area first, the extracted runs with each row's worst reading and margin, the correction after the run, and the result. The exit status is 0 when the design file was written and 1 when no candidate passed the extracted stage. In that case the report names the candidate nearest to passing and the rows that it missed, and the design file is left as it was. Bad input (an unknown method, a count that is not a whole number, a missing fixture, limits or correction file) stops the run with a message and status 2 before anything is written.

The default run
---------------

The default ``make size`` (optuna, seed 1, 60 schematic evaluations, ``SIZE_FLAGS="-j 2"`` under ``taskset -c 6,7``) ran at commit 5c7c282 on 2026-12-25 from 10:11 to 10:48 UTC: 37 min 9 s of wall time on two cores, 3266 CPU-s in the search's own process tree. ``doc/size_report.txt`` is its ``build/size/report.txt``, copied unedited. Of 306 candidates the screen stopped 246, and none of the 60 schematic evaluations passed, so no candidate reached the extracted stage and the design file was left as it was.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - First failing row at the schematic stage
     - Candidates
     - Where
   * - tuning_high
     - 39
     - ff_0, 2.40 to 2.71 GHz after the correction
   * - tail_drain
     - 18
     - ss_0, 11 to 99.6 mV
   * - amplitude
     - 3
     - ff_85 at Vtune 0, 0.52 to 0.55 V

No candidate reached the pn bench. The schematic evaluations spanned 118,673 to 170,881 um2, all larger than the then committed first point's 106,120 um2. The screen passes candidates whose band top misses at ff_0 because the model then read f_high 4.5 to 7.1% high on the first point (then listed as ``kahtune:miss:model_f_high``), and candidates whose tail drain misses at ss_0 because it reads v_tail up to 16% high. The candidate nearest to passing (trial 281, 157,777 um2) missed tail_drain by 0.41% and was never run further. The search is therefore built and runs within an hour on two cores, but its default budget does not find a point that passes the schematic stage, let alone one smaller than the committed point, and the phase-noise row stays in ``signoff/pending``.

Method comparison
-----------------

``make compare`` runs every method on the screen stage with seeds 1 to 5 and 400 evaluations each, and writes the evaluations that each run needed to reach the least passing area that any run found (``doc/compare.txt``, which names its run). It is a benchmark, not a test.

The run at commit 6eff537 on 2026-12-25 (1642 s on four workers) gave the same table as an earlier run at 09ddddb, so the comparison repeats. Only one run reached the least screen-passing area of 75,301 um2 (optuna, seed 4, after 249 evaluations), so the count to reach it separates nothing else. The median least area of the five seeds ranks the methods: optuna 88,822 um2, pymoo 95,239, archive and random 99,356. The archive draws the same vectors as random search with the same seed and only adds its stop, which did not fire within 400 draws at a stale count of 200, so the two rows agree. None of these areas has been simulated, and the screen passes candidates that the schematic stage drops (see "The default run" above). The tests hold each method on a synthetic case with a known least area (``tests/cases/size_synthetic.toml``, 42.25 at width 6, length 6, four fingers and spacing 0.5): random and archive reach it within 310 evaluations, optuna within 60 and pymoo within 40, at the seeds the tests name.
