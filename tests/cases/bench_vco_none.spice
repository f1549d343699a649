* a cell file with no vco_core in it
.subckt other_cell a b
R1 a b 1k
.ends other_cell
