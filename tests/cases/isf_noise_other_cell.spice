* a netlist without vco_core
.subckt vco_tank outp outn vss
XL1 outp outn vss inductor2 w=8u s=2.1u d=152u nr_r=5
.ends vco_tank
