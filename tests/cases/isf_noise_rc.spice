* an RC branch from outp to vss, and 1 Meg paths to vdd for DC
.subckt vco_core outp outn vtune ibias vdd vss
R1 outp mid 1k
C1 mid vss 50f
R2 vdd outp 1meg
R3 vdd outn 1meg
XM1 ibias ibias vss vss sg13_lv_nmos w=20u l=0.13u ng=4
.ends vco_core
