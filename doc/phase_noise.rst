Start-up and phase noise
========================

Two benches judge the rows of the VCO core that the transient benches cannot: the start-up loop gain (bench ``startup``, a plain deck) and the phase noise at 1 MHz (bench ``pn``, the command ``python -m kahtune.isf``). Both run on the extracted netlist at every corner of the specification. The figures of the first design point are in ``doc/report.rst``.

Start-up loop gain
------------------

``benches/vco/startup.sp`` drives the tank nodes with unit AC currents, differentially and in common mode, and reads the real part of each node's admittance at f_res, the frequency where the bias-on differential admittance is real. The cross-coupled pairs add +gm to a node in common mode and -gm in differential mode, while their output conductance and the varactors load both modes alike. Per node:

* g_active = ((G_cm - G_dm) with the bias on - (G_cm - G_dm) with bias and supply off) / 2
* g_tank = G_dm with the bias on + g_active
* loop_gain = g_active / g_tank

The bias-off difference removes the coil, which loads the differential mode only. The supply goes off with the bias because the tail alone still leaks 6 uA at ff_85, which leaves the pairs enough gm to read the loop gain 5% high. In the common-mode run the tail is held at AC ground by a 1 uF bench capacitor on the labelled net ``tail``, because the tail otherwise degenerates the NMOS pair and the loop gain reads several times too high. In the terms of "Optimizing LC VCO Performances Through a Heuristic", section 4.2.1, g_active is (gm_n + gm_p)/2 of eq. 11, g_tank is ((gds_n + gds_p) + g_v + g_L)/2 of eq. 12 with the pairs' gds for lambda I/2, and the limit of 2 is alpha_min of eq. 10. g_active and g_tank are printed as these differential figures, the node values over 2.

A bench that took g_tank from the bias-off run alone would leave out the pairs' output conductance. On the schematic at tt_27 it read 4.41 at Vtune 0 and 8.18 at Vtune 1.2 V against 3.63 and 5.64 from the pairs' gm (ngspice runs of the schematic at a22cb91 on 2026-12-25 near 02:20 UTC, with hand-written decks that are not kept). The second calculation is ``benches/model/loop_gain.sp``, which reads the pairs' gm by device name and so runs on the schematic only. ``tests/test_startup.py`` holds the two within 5% at tt_27. Run at every corner and both tuning voltages on the schematic (``signoff sim`` of both decks with ``--schematic``, 2026-12-25 near 02:40 UTC, before commit 4f066a5), they agreed within 0.03%, and the leakage figure of 6 uA comes from the same runs.

Phase noise by the impulse-sensitivity function
-----------------------------------------------

The phase noise is eq. 7 of the same paper, with one-sided densities::

    L(f_off) = 1 / (8 pi^2 f_off^2 q_max^2) * sum over sources of (S_white Gamma_rms^2 + S_flicker(f_off) Gamma_dc^2)

The sources of the core itself (the pairs, the varactors, the coil and its substrate) enter through the Gamma of the nets they join. The bias network (the tail device, the mirror diode and the tail-gate low-pass) enters once, through the tail, as described under "The bias network" below, and a varactor net coupled to the tank through a capacitor enters through its own slow path ("Coupled varactor nets" below). A source on any other net without a Gamma stops the bench with a message that names the net and its sources (for example ``net vx carries XMV1, passive_vx_vss, with no Gamma and on no slow path``), so that no source is dropped from the sum.

A charge dq injected into a net at phase theta moves the oscillator's phase by Gamma(theta) dq / q_max. The definitions are written once in ``kahtune/isf``:

==============  ================================================================================================
Quantity        Definition
==============  ================================================================================================
phase           0 at the rising zero crossing of v(outp) - v(outn), so an ideal LC has Gamma = cos(theta)
q_max           the node's capacitance times its peak, C_node V_peak, single-ended. C_node = 1/(w0^2 L_node), and a
                node of the differential tank sees half the coil (L_node = L_diff/2) and half the differential peak,
                so q_max also equals C_diff times the differential peak.
Gamma           the phase step times q_max over the injected charge, positive for an advance
source          a noise current from one net to another (a MOS drain to its source, a varactor's tank net to
                its gate), whose Gamma is Gamma(to) - Gamma(from). A source between outp and outn is a
                differential noise current.
white, flicker  the source's density at the carrier, and its excess over that density at the offset
==============  ================================================================================================

A charge injected at outp alone is half differential and half common mode, so a perfectly linear tank would give it Gamma = cos(theta)/2 (Gamma_rms 0.354), and the coil across the tank sees Gamma_outp - Gamma_outn = cos(theta). q_max cancels from L, and only sets the size of the impulses and the scale of the reported Gamma.

Impulses
~~~~~~~~

One settling run of a single copy (30 ns from the DC operating point with the kick of the osc bench) gives the period, a rising crossing, the peak and the mean voltage of the tail over the last three cycles. One transient then carries the reference copy and one copy for each injected net, all in one netlist from the same operating point, so every copy is integrated on one time grid and is identical to the reference until its first impulse. Each copy receives triangular charge impulses of 1% of q_max, 2% of a period wide, at successive phases of the cycle, one every few cycles. The maximum time step is T/100. The crossings are read from the raw file in double precision, each from a cubic through its four nearest samples. The phase of a copy is followed crossing by crossing, and the step of an impulse is the phase change over the last rising and falling crossings before the next impulse. The phase that an impulse met is read from the copy's own crossings, because the steps build up over a run. The period is read from the crossings of the last ten cycles only, because the first nanoseconds from the operating point hold spurious crossings near zero difference.

==============  ==========================  ==============================  ====================================
Form            Phases and spacing          Nets injected                   Used by
==============  ==========================  ==============================  ====================================
short           16, 8 cycles apart          outp, tail; outn is outp        bench ``pn`` of signoff
                                            shifted by half a cycle
full            32, 12 cycles apart         outp, outn, tail                ``make check-isf``
==============  ==========================  ==============================  ====================================

The full form also checks linearity: the three phases of largest ``|Gamma|`` at each net are injected again with the charge and with twice the charge, and ``|dphi(2q) - 2 dphi(q)|`` must stay within a tenth of twice the net's largest step.

Noise sources
~~~~~~~~~~~~~

Each MOS device of the core is benched alone with its gate, source and bulk held at their operating-point voltages and its drain held through a 0 V source, whose current a unit-gain CCVS turns into the output of ``.noise``. A varactor has its drain and source on one tank net (outp or outn). It is benched in the same way with its gate and bulk held, and the 0 V source then carries the whole noise current into that net. Its source runs from the tank net to the gate on vtune, a supply, so it is weighted with the Gamma of its own tank net, white through Gamma_rms^2 as for every other device. The varactor's noise is that of its series loss and rises as f^2, so its density at the offset lies far below the carrier's and it has no flicker part. A device with all four terminals on one net (a shorted dummy) carries no noise current and is left out. Any other device that cannot be benched stops the run.

On the kit's RF card at tt_27, with its tank net at 0.6 V and its bulk at 1.2 V, the committed varactor (164 um at L = 0.5 um, 32 fingers) reads 1.24e-22 A^2/Hz at 2.6 GHz with Vtune = 0 V, where an ac run of the same line gives Re(Y) = 4.64 mS and 4kT Re(Y) = 7.69e-23 A^2/Hz. In depletion (Vtune = 1.2 V) the two agree within 0.1%. The excess in inversion is the card's induced gate noise, which its admittance does not carry. The sum takes the benched density, and the difference stays open as ``kahtune:miss:varactor_noise``. The figures were read from the run folders of a pytest run of ``tests/test_isf_noise.py`` on the working tree over commit bb5ee1a, 2026-12-25.

The passive part of the core (coil, spiral substrate branches, wiring) is run alone with every outer net held, and its short-circuit noise currents and their cross-spectrum are split into a source across the tank and one from each tank net to vss. The densities are those of the DC operating point. The swing of the pairs through triode and cut-off over a cycle is not carried, nor is the pairs' induced gate noise, which flows into their held gates.

The bias network
~~~~~~~~~~~~~~~~

The bias network is found in the netlist from the device between tail and vss: its gate net, and every element reached from there through devices and resistors without passing a rail (the mirror diode, the RF chain, CF and their wiring). A wiring capacitor from a network net to any other net is kept as a load with that net held. The network is benched alone, with ibias from an ideal 100 uA source and the tail's drain held at the mean tail voltage of the settled run, and ``.noise`` gives the tail's short-circuit current density with every element's contribution (``set sqrnoise`` and the per-device totals of ngspice). The contributions must add up to the total within 1e-6.

Three kinds of term come from that bench:

=======================  ==============================================================================
Term                     Weight in eq. 7
=======================  ==============================================================================
tail device, own         its density at the offset times the mean of Gamma at the tail, squared
gate network             each element's density at the offset times (2 pi q_max df/dI)^2, where df/dI
                         is the measured pushing below
tail at the harmonics    the tail device's density at the carrier times Gamma_rms^2 - Gamma_dc^2 at the tail
=======================  ==============================================================================

The gate network reaches the core as a slow change of the tail's gate, as the pushing runs do, so it goes through the pushing. The tail device's own noise is a current in parallel with the tail, as an impulse at the tail is, so it goes through Gamma. The rest of the tail's Gamma power (its components at the carrier's harmonics) carries the tail's white noise near those harmonics. Each element of the bias network is counted once, and no impulse is injected at ibias or at the tail's gate, whose responses outlast any bench window once the low-pass is there.

The pushing comes from two settled runs (as the settling run above) at ibias 95 and 105 uA, and the short-circuit tail current of the bias network at the same two currents with the drain held as in the noise bench. df/dI is the change of frequency over the change of that current. The bench prints it against the core current too (the supply's less ibias), which is the figure of the second tail review.

Coupled varactor nets
~~~~~~~~~~~~~~~~~~~~~

Where a varactor's drain and source sit on a net of their own (vp, vn) that a capacitor joins to a tank node and resistors bias, that net is a slow path of the same kind. The net is found from the varactor. Every element reached from it through resistors, up to the rails, vtune and ibias, belongs to its bias network, and varactor nets that share a bias path (a common divider) form one network. A varactor net without a capacitor to the tank is no slow path. No impulse is injected at these nets, because a charge there moves the net's dc level, which settles through the bias resistor over microseconds.

Two settled runs with a dc current out of and into the net give the frequency and the net's mean voltage over the last three cycles. The current is sized from the net's dc resistance to its bias so that the mean moves by about 5 mV each way, and df/dV is the change of frequency over the change of that mean. The same runs give the net's fundamental over its tank node's (the part in phase), which is the capacitive divider d.

The bias network is then run alone with every outer net held at its operating point, which puts the tank at ground for a slow change. ``.noise`` of the sum over the network's nets of df/dV times v(net) gives the frequency noise S_f at the offset in Hz^2/Hz, with every element's part, so that a noise voltage that two nets share adds with its sign.

=======================  ==============================================================================
Term                     Weight in eq. 7
=======================  ==============================================================================
bias network element     its part of S_f times (2 pi q_max)^2, which reads as S_f / (2 f_off^2), as
                         the tail network's density through 2 pi q_max df/dI does
source on a coupled net  its density at the carrier times Gamma_rms^2 - Gamma_dc^2 of d times the Gamma
                         of its tank node (a varactor, the bias chain's branch at the carrier)
=======================  ==============================================================================

The sources on a coupled net leave out their density at the offset, which S_f already holds. Both the noise bench and the divider use the dc operating point and the settled swing of the benches, so the slow shift of the net's dc level by the varactor's gate and junction currents through the bias resistor is not carried.

``tests/test_isf_slow.py`` runs the pn path on a case of the committed core with its varactors coupled through 5.2 pF of cap_cmim and biased by nine rhigh segments to vdd, at tt_27 and Vtune 0.6 V. The figures here come from that test's functions, called by a Python script that is not kept, on the working tree over commit eb1ab5e on 2026-12-25 from 19:12 to 19:14 UTC. The carrier read 2.1528 GHz and the sum -114.16 dBc/Hz. df/dV of vp read -274.0 MHz/V, against -275.6 MHz/V from two settled runs of a copy of the case with the far end of RB1 moved by -+5 mV, and the divider read 0.808. RB1's part of the noise at vp read 4.90e-18 V^2/Hz at 1 MHz, against 4.87e-18 V^2/Hz from 4kT RB / (1 + (w RB C)^2) with RB = 2.077 Mohm from a dc run of the chain alone and C = 6.446 pF from an ac run of XCC1 and XMV1 alone at 1 MHz. Each bias chain's term read -127.3 dBc/Hz (4.8% of the sum). The test holds the two RB figures within 20% and the two df/dV figures within 10%.


Steering at the band ends
~~~~~~~~~~~~~~~~~~~~~~~~~

``make steer`` (``python -m kahtune.isf.steer``) measures, at Vtune 0 and 1.2 V at tt_27, ss_0 and ff_85, how the tank's common mode reaches the frequency, and splits the pn bench's sum by the lever that acts on each part. It runs any netlist (``--netlist``), so ``make attempts`` uses it on the schematic of each design of ``design/attempts``. Each point takes the pn bench's evaluation and four more settled runs of the pn bench's oscillator:

===========  =====================================================================================
Run          Change
===========  =====================================================================================
base         none
up, down     a dc current of +-10 uA into each tank node (20 uA into the common mode each way)
loaded       a 3 kohm resistor across outp and outn
===========  =====================================================================================

The report gives, for each point:

==================  ==========================================================================================
Column              Meaning
==================  ==========================================================================================
df/dVcm             change of frequency over change of the mean common mode between up and down
Zcm                 change of the mean common mode over the 40 uA between up and down
df/dIcm             change of frequency over the same 40 uA
df/dItail           df/dI of the tail's short-circuit current, from the pn bench's pushing runs
at held A, df/dA    the two slopes of f(Vcm, A) that fit the changes of frequency, common mode and differential
                    peak of up against down and of loaded against base
==================  ==========================================================================================

The common-mode runs move the amplitude too, so df/dVcm holds both paths, and the loaded run, which drops the amplitude at nearly the same common mode, tells them apart. The split fails when the two runs move the common mode and the amplitude in nearly one ratio. The lever shares group the breakdown: the bias network (the tail's own noise, RF, the diode and CF, and the tail at the harmonics), the PMOS and NMOS pairs' flicker and white noise, the varactors, and the coil with the wiring. ``tests/test_isf_steer.py`` holds the slopes and the split on made-up runs with known slopes, with the runs swapped, and the grouping of every kind of share.

``make check-isf``
~~~~~~~~~~~~~~~~~~

``make check-isf`` runs the full and the short form on the extracted netlist at tt_27 and Vtune 0.6 V from one settled state, with the linearity check, the noise sources and the pushing runs, and writes ``build/isf/check/check.txt``. The report gives the sum by device and by kind (white through Gamma_rms, flicker through the mean of Gamma, the bias path and the tail at the harmonics), each with its level and share. It computes the bias network's whole low-frequency density twice, through the mean of Gamma at the tail and through the pushing, against the target of 1.5 dB, and it reads df/dI a third way, from two settled runs with a dc current of 20 uA into and out of the tail, which is Gamma's mean without the impulses. Eq. 21 counts the white noise of the coil, the varactors and the pairs only, so it is held against the ISF sum of the same sources (the sources on outp and outn, and on coupled varactor nets where there are any, white only). Eq. 21 is taken with the equation model's conductances at the carrier and differential peak of the simulated oscillator, because its shape goes as the fourth power of the carrier over the square of the peak at one inductance, and the model, evaluated as extracted (pre_layout=0) but without the layout's wiring and the spiral's substrate branches, reads the carrier of the extracted netlist about 15% high (3.1135 against 2.7116 GHz at tt_27 and Vtune 0.6 V). At the committed point that alone would move eq. 21 by 2.4 dB. The model's own eq. 21 is printed beside it. In one run of ``make check-isf`` on the working tree over commit 9fc29cd, with this gate's code, on 2026-12-25 at 14:32 UTC, the tank's sources summed to -111.02 dBc/Hz against -112.87 dBc/Hz from eq. 21 at the simulated carrier and peak (+1.85 dB; the model's own eq. 21 read -109.41 dBc/Hz), and the same run on a copy with ``isf_gamma_dropped`` applied read +6.21 dB and failed. Before this change the gate took the model's own eq. 21, and on the RF card that left the fault at about +2.8 dB, inside the 3 dB gate, so the fault was not caught. The check fails when that sum and eq. 21 differ by more than 3 dB, when the short form's Gamma_rms at any net is more than 10% from the full form's, or when a net fails the linearity check. The 1.5 dB target of the second review is reported, and is listed in ``signoff/pending`` while it is not met (as ``kahtune:isf:eq21``). At the committed point the check read -1.49 dB (on the working tree over e2d7cae at 21:24 UTC), so the row is off the list, by 0.01 dB. The fault ``isf_gamma_dropped`` (``tests/faults/isf_gamma_dropped.patch``, which takes every white density at full weight) must make the check fail, and signoff plants it in a copy on every run.

The pn bench writes the same breakdown into its run folder at every point (``breakdown.txt``). ``make pn-breakdown`` reads signoff's table of values after ``signoff run``, picks the point where the pn bench read the highest phase noise and prints that point's breakdown into ``build/isf/worst.txt``. ``make test`` runs it after signoff.

Transient noise
~~~~~~~~~~~~~~~

``make trnoise`` is the second simulation of the figure. It runs the extracted core at tt_27 and Vtune 0.6 V for 90 us after 40 ns of start-up, with a ``trnoise`` current source in parallel with each noise source of the sum, sized to the same white and flicker densities. A source of rms value NA and sample time NT has a one-sided white density of 2 NA^2 NT, and its 1/f part a density of NAMP^2 / (pi f). ``tests/test_trnoise.py`` holds both in short ngspice runs. Every source uses one NT of 10 ps, the maximum step is 10 ps and reltol is 1e-4, because with the sources at zero the default reltol of 1e-3 alone reads a phase random walk of -110 dBc/Hz at 1 MHz. The phase is read at the rising zero crossings of v(outp) - v(outn) against the mean period, and L(1 MHz) is S_phi/2 averaged over 17 Hann segments of 10 us and the bins from 0.8 to 1.4 MHz.

ngspice 45 seeds the trnoise generator from its process id and ignores the seed options, so each transient-noise run is started in a new PID namespace (``unshare --map-root-user --pid --fork``), where that id is always 1, and runs repeat exactly.

The committed report ``doc/trnoise.txt`` is the run of 2026-12-25 from 03:32 to 05:04 UTC (92.1 CPU minutes), made from the working tree before the ISF code was committed in 7f4f95a, as its commit line records, on the point without the tail-gate low-pass and before the varactors were summed. It has not been repeated with the low-pass or with the varactors' sources, which ``make trnoise`` now sizes from the same list as every other source. It reads -106.67 dBc/Hz with an uncertainty of 0.52 dB (one sigma, from the averages), against -106.08 dBc/Hz from the full ISF form of ``make check-isf`` at the same point (CI run at 7f4f95a). The two agree within 0.59 dB, inside the 1.5 dB of the second review. Both use the same densities of the DC operating point, so the agreement holds the Gamma extraction and the sum, not the densities, which ``tests/test_isf_noise.py`` holds against hand figures. Scaled to 1 MHz, S_phi f^2 / 2 is flat at -109.0 to -109.5 dBc/Hz from 11 to 88 MHz and rises below, to -107.0 dBc/Hz at 1.4 to 2.8 MHz, so part of the 1 MHz figure is upconverted flicker noise.
