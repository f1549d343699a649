Run time
========

The CI budget is 60 minutes on a 2-core machine. The figures below come from one run of ``bash .ci/run`` in a fresh clone of main at commit 7f4f95a, with ``CI=true``, an empty home folder and the process pinned to two cores with ``taskset -c 0,1``, on 2026-12-25 from 03:50 to 04:01 UTC. It ended with ``SIGNOFF OPEN`` and exit status 0.

Whole run
---------

=====================================================  ==========
Step                                                   Wall time
=====================================================  ==========
``.ci/run`` from start to end                          10 min 50 s
pytest, 434 tests and 2 expected failures              89 s
``make check-isf``                                     about 1 min (59 s of CPU)
``signoff run signoff/vco.toml``                       about 7 min
=====================================================  ==========

Checks of the signoff run
-------------------------

signoff prints the time of each check. Checks overlap, so the times add up to more than the run.

=======  =========  ==================================================================
Check    Time (s)   Work
=======  =========  ==================================================================
lock     0          the locked specification against the project's copies
rebuilt  0          ``cells/vco_core.spice`` and the device fit against fresh builds
drc      9          the kit's KLayout deck on ``build/gds/vco_core.gds``
lvs      9          the kit's KLayout deck and the project's netlist against the schematic
pex      9          Magic's extraction for the capacitance comparison
spec     314        63 tune, 21 osc and 30 mismatch transients, 14 start-up AC runs, 21 pn runs
faults   149        tank_short, inductor_spacing, the two NMOS quarter-width faults (each rebuilt),
                    and isf_gamma_dropped (``make check-isf`` on a clean and on a patched copy)
=======  =========  ==================================================================

One transient and one pn run
----------------------------

One osc transient of the extracted netlist (50 ns at a 2.5 ps maximum step, tt_27, Vtune 0.6 V) took 4.07 s in ngspice on one core, 0.081 s per simulated ns (``signoff sim signoff/vco.toml osc --corner tt_27 --at vtune=0.6 --samples 0 -j 1`` at eb022ea, run again with ``ngspice -b`` under ``taskset -c 0``, 2026-12-24).

One pn run at ss_0 and Vtune 0.6 V on the extracted netlist took 16.3 s of wall time on one core (``signoff sim signoff/vco.toml pn --corner ss_0 --at vtune=0.6 --samples 0 -j 1`` under ``taskset -c 3``, 2026-12-25 at 02:56 UTC, with the bench as committed at 7f4f95a). It holds the settling run of one copy (32 ns) and one transient of four copies (about 81 ns), the operating point and seven ``.noise`` runs. The bench's ``minutes = 1`` is its budget: about four times the timed run, so that a machine of half the speed still passes and a run that hangs fails signoff before it holds up CI.

Budget
------

Of the 60 minutes about 11 are spent now. The tail-gate low-pass adds a power-up bench of the bias network at every corner, and the area search adds the screen-stage random-sample check and one fault copy.
