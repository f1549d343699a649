* behavioural vco_core for the bench tests: a phase integrator driving a sine
* frequency follows bench_f0 + bench_span*tanh((vtune - bench_centre)/bench_scale)
.subckt vco_core outp outn vtune ibias vdd vss
Bphase vss phase I = u(time - 1e-15)*6.283185307179586*(bench_f0 + bench_span*tanh((v(vtune) - bench_centre)/bench_scale))
Cphase phase vss 1
Rphase phase vss 1e15
Bp outp vss V = 0.6 + bench_amp/2*sin(v(phase))
Bn outn vss V = 0.6 - bench_amp/2*sin(v(phase))
Rload vdd vss {1.2/bench_load}
Rbias ibias vss 1k
* inner nets of the schematic that the osc bench probes, held still
Btail tail vss V = 0.2
Bgate tail_gate vss V = 0.45
.ends vco_core
