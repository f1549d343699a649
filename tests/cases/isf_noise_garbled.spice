* XM3 has lost its source terminal
.subckt vco_core outp outn vtune ibias vdd vss
XM1 outp outn tail vss sg13_lv_nmos w=60u l=0.13u ng=12
XM2 outn outp tail vss sg13_lv_nmos w=60u l=0.13u ng=12
XM3 outp outn vdd sg13_lv_pmos w=160u l=0.13u ng=32
XM5 tail ibias vss vss sg13_lv_nmos w=192u l=0.5u ng=8
XM6 ibias ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=1
.ends vco_core
