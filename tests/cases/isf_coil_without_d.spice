* an inductor2 instance without its inner dimension
.subckt vco_core outp outn vtune ibias vdd vss
XL1 outp outn vss inductor2 w=8u s=2.1u nr_r=5
.ends vco_core
