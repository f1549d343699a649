Run time
========

The CI budget is 60 minutes on a 2-core machine. The figures below come from one run of ``bash .ci/run`` in a fresh clone of main at commit f4af0f2, with ``CI=true``, an empty home folder and the process pinned to two cores with ``taskset -c 0,1``, on 2026-12-25 from 06:44 to 07:00 UTC. It ended with ``SIGNOFF OPEN`` and exit status 0.

Whole run
---------

=====================================================  ==========
Step                                                   Wall time
=====================================================  ==========
``.ci/run`` from start to end                          15 min 41 s
pytest, 571 tests and 2 expected failures              86 s
``make check-isf``                                     about 1.5 min (87 s of CPU)
``make bias``                                          8 s of CPU
``signoff run signoff/vco.toml``                       about 12 min
=====================================================  ==========

Checks of the signoff run
-------------------------

signoff prints the time of each check. Checks overlap, so the times add up to more than the run.

=======  =========  ==================================================================
Check    Time (s)   Work
=======  =========  ==================================================================
lock     0          the locked specification against the project's copies
rebuilt  0          ``cells/vco_core.spice`` and the device fit against fresh builds
drc      8          the kit's KLayout deck on ``build/gds/vco_core.gds``
lvs      8          the kit's KLayout deck and the project's netlist against the schematic
pex      8          Magic's extraction for the capacitance comparison
spec     519        63 tune, 21 osc and 30 mismatch transients, 14 start-up AC runs, 21 pn runs
faults   210        tank_short, inductor_spacing, the two NMOS quarter-width faults (each rebuilt),
                    and isf_gamma_dropped (``make check-isf`` on a clean and on a patched copy)
=======  =========  ==================================================================

One transient and one pn run
----------------------------

One osc transient of the extracted netlist (50 ns at a 2.5 ps maximum step, tt_27, Vtune 0.6 V) took 4.07 s in ngspice on one core, 0.081 s per simulated ns (``signoff sim signoff/vco.toml osc --corner tt_27 --at vtune=0.6 --samples 0 -j 1`` at eb022ea, run again with ``ngspice -b`` under ``taskset -c 0``, 2026-12-24).

One pn run at ss_0 and Vtune 0.6 V on the extracted netlist with the tail-gate low-pass took 24.5 s of wall time and 24.4 s of CPU on one core (``signoff sim signoff/vco.toml pn --corner ss_0 --at vtune=0.6 --samples 0 -j 1`` under ``taskset -c 6`` and ``/usr/bin/time``, 2026-12-25 near 06:35 UTC, with the code committed at f4af0f2). It holds the settling run of one copy (32 ns), one transient of three copies, two more settling runs for the pushing, the operating point, the bias network's ``.noise`` and DC runs and six device ``.noise`` runs. The bench's ``minutes = 1`` is its budget, about 2.5 times the timed run, so that a run that hangs fails signoff before it holds up CI. The bench's time grew from 16.3 s with the pushing runs, and ``minutes`` was kept.

With the area search
--------------------

The search added 224 tests, most of them in pytest's fast set, and the slow tests of the stages and the design vector. One run of ``bash .ci/run`` in a fresh clone of main at commit 5c7c282, with ``CI=true``, an empty home folder and ``taskset -c 4,5``, on 2026-12-25 from 10:17 to 10:41 UTC, took 23 min 49 s and ended with ``SIGNOFF OPEN`` and exit status 0. The other six cores ran ``make size`` and ``make compare`` at the same time, so the figures are high.

=====================================================  ==========
Step                                                   Wall time
=====================================================  ==========
``.ci/run`` from start to end                          23 min 49 s
pytest, 795 tests and 2 expected failures              289 s
signoff's spec check                                   703 s
signoff's faults check                                 263 s
=====================================================  ==========

``make size`` and ``make compare`` are not part of CI.

Budget
------

Of the 60 minutes about 24 are spent now. The random-sample check on the screen stage and its fault copy come with the next issues.
