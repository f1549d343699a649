* noise densities of resistors between held nets, with a diode so that ibias has a path to vss
.subckt vco_core outp outn vtune ibias vdd vss
R1 outp outn 2k
R2 vdd outp 5k
R3 outn vss 10k
XM1 ibias ibias vss vss sg13_lv_nmos w=20u l=0.13u ng=4
.ends vco_core
