* a cell without its coil
.subckt vco_core outp outn vtune ibias vdd vss
XM1 outp outn tail vss sg13_lv_nmos w=60u l=0.13u ng=12
.ends vco_core
