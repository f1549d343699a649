Run time
========

The CI budget is 60 minutes on a 2-core machine. The figures below come from one run of ``bash .ci/run`` in a fresh clone of main at commit bb80325, with ``CI=true``, an empty home folder and the process pinned to two cores with ``taskset -c 0,1``, on 2026-12-25 from 21:37:06 to 22:03:20 UTC. It ended with ``SIGNOFF OPEN`` and exit status 0, with only the fault nmos_quarter_amplitude open. For one minute of it (21:38:37 to 21:39:15 UTC) the timed pn run below ran on core 7, and no other work of the project ran on cores 0 and 1.

Whole run
---------

The steps run one after the other. Their times come from the run's log and from the times at which each step wrote its output.

=====================================================  ===================================
Step                                                   Wall time
=====================================================  ===================================
``.ci/run`` from start to end                          26 min 14 s
system packages and ``make setup``                     about 30 s
pytest, 1074 tests and 9 expected failures             366 s
schematic, layout and extraction                       4 s
``make check-isf``                                     2 min 28 s (146 s of CPU)
``make bias``                                          5 s (4.5 s of CPU)
device fit and ``signoff run signoff/vco.toml``        17 min 2 s (21:46:17 to 22:03:19)
``make voltages`` and ``make pn-breakdown``            under 1 s
=====================================================  ===================================

Checks of the signoff run
-------------------------

signoff prints the time of each check.

=======  =========  ==================================================================
Check    Time (s)   Work
=======  =========  ==================================================================
lock     0          the project's pending rows and locked files against the shared lock
rebuilt  0          ``cells/vco_core.spice``, ``benches/vco/osc.sp`` and the device fit against fresh builds
drc      14         the kit's KLayout deck on ``build/gds/vco_core.gds``
lvs      7          the kit's KLayout deck and the project's netlist against the schematic
pex      7          Magic's extraction for the capacitance comparison
spec     708        the tune bench at 7 corners, 21 osc and 30 mismatch transients, 14 start-up AC runs, 21 pn runs
faults   305        tank_short, inductor_spacing, the two NMOS quarter-width faults (each rebuilt),
                    and isf_gamma_dropped (``make check-isf`` on a clean and on a patched copy)
=======  =========  ==================================================================

Against the timed run at the RF-card point (commit 304c252, 43 min 2 s, spec 1290 s, faults 579 s), the spec check took 0.55 times as long and the faults check 0.53 times. The committed point has no tail-gate low-pass, so the pn command's noise benches lost the 26 resistors of RF, and one pn run went from 72.5 to 37.9 s.

One pn run
----------

One pn run at ss_0 and Vtune 0.6 V on the extracted netlist took 37.90 s of wall time and 37.7 s of CPU on one core (``signoff sim signoff/vco.toml pn --corner ss_0 --at vtune=0.6 --samples 0 -j 1`` under ``taskset -c 7`` and ``/usr/bin/time``, on the working tree over bb80325 on 2026-12-25 from 21:38:37 UTC). The bench's ``minutes = 3`` is its budget, about 4.7 times the timed run, so that a run that hangs fails signoff before it holds up CI. The run holds the settling run of one copy, one transient of three copies, two more settling runs for the pushing, the operating point, the bias network's ``.noise`` and DC runs and the device ``.noise`` runs, the varactors' among them.

With the area search
--------------------

``make size`` and ``make compare`` are not part of CI. The run of ``bash .ci/run`` at commit 5c7c282 (2026-12-25, 10:17 to 10:41 UTC, 23 min 49 s on ``taskset -c 4,5`` while the other six cores ran ``make size`` and ``make compare``) was the first with the search's tests.

Budget
------

Of the 60 minutes about 26 are spent now, 34 are left. The signoff run takes 17 of them, and most of that is the 21 pn runs and the faults' rebuilt copies. The random-sample check on the screen stage and its fault copy come with the next issues and must fit in what is left.
