* a small low-pass, 41.4 kohm of rhigh with 10 pF of cap_cmim
.subckt vco_core outp outn vtune ibias vdd vss

* cross-coupled pairs
XM1 outp outn tail vss sg13_lv_nmos w=60u l=0.13u ng=12
XM2 outn outp tail vss sg13_lv_nmos w=60u l=0.13u ng=12
XM3 outp outn vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32
XM4 outn outp vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32

* bias mirror
XM5 tail tail_gate vss vss sg13_lv_nmos w=192u l=0.5u ng=8
XM6 ibias ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=1

* bias low-pass
XRF1 ibias tail_gate vss rhigh w=0.5u l=12.7u
XCF1 tail_gate vss cap_cmim w=40.8u l=40.8u
XCF2 tail_gate vss cap_cmim w=40.8u l=40.8u
XCF3 tail_gate vss cap_cmim w=40.8u l=40.8u
XCF4 tail_gate vss cap_cmim w=40.8u l=40.8u

* varactors
XMV1 outp vtune outp vdd sg13_lv_pmos w=164u l=0.5u ng=32
XMV2 outn vtune outn vdd sg13_lv_pmos w=164u l=0.5u ng=32

* tank
XL1 outp outn vss inductor2 w=8u s=2.1u d=152u nr_r=5
.ends vco_core
