Run time
========

The CI budget is 60 minutes on a 2-core machine. The figures below come from one run of ``bash .ci/run`` in a fresh clone of main at commit 304c252, with ``CI=true``, an empty home folder and the process pinned to two cores with ``taskset -c 0,1``, on 2026-12-25 from 15:52:10 to 16:35:12 UTC. It ended with ``SIGNOFF OPEN`` and exit status 0. This is the first timed run with both pairs and both varactors on the kit's RF card finger by finger. For one minute of it (16:01:46 to 16:02:58 UTC) the timed pn run below ran on core 6, and no other work of the project ran on the machine.

Whole run
---------

The steps run one after the other. Their times come from the run's log and from the times at which each step wrote its output.

=====================================================  ===================================
Step                                                   Wall time
=====================================================  ===================================
``.ci/run`` from start to end                          43 min 2 s
system packages and ``make setup``                     about 40 s
pytest, 923 tests and 2 expected failures              360 s
schematic, layout and extraction                       4 s
``make check-isf``                                     4 min 43 s (283 s of CPU)
``make bias``                                          11 s (10.6 s of CPU)
device fit and ``signoff run signoff/vco.toml``        31 min 10 s (16:04:02 to 16:35:12)
``make pn-breakdown``                                  under 1 s
=====================================================  ===================================

Checks of the signoff run
-------------------------

signoff prints the time of each check.

=======  =========  ==================================================================
Check    Time (s)   Work
=======  =========  ==================================================================
lock     0          not applicable in a clone outside the shared folder
rebuilt  0          ``cells/vco_core.spice`` and the device fit against fresh builds
drc      10         the kit's KLayout deck on ``build/gds/vco_core.gds``
lvs      10         the kit's KLayout deck and the project's netlist against the schematic
pex      10         Magic's extraction for the capacitance comparison
spec     1290       the tune bench at 7 corners, 21 osc and 30 mismatch transients, 14 start-up AC runs, 21 pn runs
faults   579        tank_short, inductor_spacing, the two NMOS quarter-width faults (each rebuilt),
                    and isf_gamma_dropped (``make check-isf`` on a clean and on a patched copy)
=======  =========  ==================================================================

Against the last timed run on the default MOS card (commit f4af0f2, 15 min 41 s, spec 519 s, faults 210 s), the spec check took 2.5 times as long and the faults check 2.8 times, because the RF card's charge model and the finger form make every transient slower (one pn run went from 24.5 to 72.5 s).

An earlier run of the same kind at commit c9f793f (2026-12-25, 15:02 to 15:49 UTC, before the extraction sorted its wiring) took 46 min 26 s with ``make bands`` running on three other cores for its first ten minutes. Its spec check took 1386 s, its faults check 639 s and its LVS check 111 s.

One pn run
----------

One pn run at ss_0 and Vtune 0.6 V on the extracted netlist took 72.45 s of wall time and 72.2 s of CPU on one core (``signoff sim signoff/vco.toml pn --corner ss_0 --at vtune=0.6 --samples 0 -j 1`` under ``taskset -c 6`` and ``/usr/bin/time``, at commit 304c252 on 2026-12-25 from 16:01:46 UTC). A run of the same command at commit bdc872a took 73.9 s. The bench's ``minutes = 3`` is its budget, about 2.5 times the timed run, so that a run that hangs fails signoff before it holds up CI. The run holds the settling run of one copy, one transient of three copies, two more settling runs for the pushing, the operating point, the bias network's ``.noise`` and DC runs and the device ``.noise`` runs, the varactors' among them.

With the area search
--------------------

``make size`` and ``make compare`` are not part of CI. The run of ``bash .ci/run`` at commit 5c7c282 (2026-12-25, 10:17 to 10:41 UTC, 23 min 49 s on ``taskset -c 4,5`` while the other six cores ran ``make size`` and ``make compare``) was the first with the search's tests.

Budget
------

Of the 60 minutes about 43 are spent now, 17 are left. The signoff run takes 31 of them, and most of that is the 21 pn runs and the faults' rebuilt copies. The random-sample check on the screen stage and its fault copy come with the next issues and must fit in what is left.
