Run time
========

The CI budget is 60 minutes on a 2-core machine. The figures below come from one run of ``bash .ci/run`` in a fresh clone of main at commit eb022ea, with ``CI=true``, an empty home folder and the process pinned to two cores with ``taskset -c 0,1``, on 2026-12-24 from 22:49 to 22:55 UTC. It ended with ``SIGNOFF OPEN`` and exit status 0.

Whole run
---------

=====================================================  ==========
Step                                                   Wall time
=====================================================  ==========
``.ci/run`` from start to end                          5 min 30 s
pytest, 180 tests                                      26 s
``make netlists layout pex``                           about 10 s
``signoff run signoff/vco.toml``                       about 4 min
=====================================================  ==========

Checks of the signoff run
-------------------------

signoff prints the time of each check. Checks overlap, so the times add up to more than the run.

=======  =========  ==================================================================
Check    Time (s)   Work
=======  =========  ==================================================================
lock     0.1        the locked specification against the project's copies
rebuilt  0.0        ``cells/vco_core.spice`` against the fresh netlist
drc      10.9       the kit's KLayout deck on ``build/gds/vco_core.gds``
lvs      11.3       the kit's KLayout deck and the project's netlist against the schematic
pex      11.8       Magic's extraction for the capacitance comparison
spec     177.3      63 tune transients, 21 osc transients, 30 mismatch transients
faults   88.6       tank_short, inductor_spacing and nmos_quarter_amplitude, each rebuilt
=======  =========  ==================================================================

One transient
-------------

One osc transient of the extracted netlist (50 ns at a 2.5 ps maximum step, tt_27, Vtune 0.6 V) took 4.07 s in ngspice on one core, 0.081 s per simulated ns. The deck was the one that ``signoff sim signoff/vco.toml osc --corner tt_27 --at vtune=0.6 --samples 0 -j 1`` wrote into the same clone, run again with ``ngspice -b`` under ``taskset -c 0`` on 2026-12-24. The plan allowed 0.2 s per simulated ns.

Budget
------

The equation model's step added the device fit (``make fit-fresh``, seven corners) and its tests, so pytest now runs 336 tests and two expected failures. In the same kind of run at commit 1dec906 on 2026-12-25 the fit took 6.5 s, pytest 40 s and the whole of ``.ci/run`` 389 s, ending with ``SIGNOFF OPEN`` and exit status 0.

Of the 60 minutes, about 7 are spent now. The start-up and phase-noise benches will add 14 loop-gain runs, 21 ISF runs of about 280 simulated ns (about 23 s each at the rate above, about 4 minutes on two cores), a second NMOS fault with its rebuild and the ISF fault. The pn bench's ``minutes`` limit will be set from one timed pn run at ss_0 on the extracted netlist when that bench exists.
