* two inductor2 instances in one cell
.subckt vco_core outp outn vtune ibias vdd vss
XL1 outp outn vss inductor2 w=8u s=2.1u d=152u nr_r=5
XL2 outp outn vss inductor2 w=8u s=2.1u d=152u nr_r=5
.ends vco_core
