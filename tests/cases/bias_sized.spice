* the sized low-pass, 8 Mohm of rhigh with 5 pF of cap_cmim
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
XRF1 ibias rf1 vss rhigh w=0.5u l=309u
XRF2 rf1 rf2 vss rhigh w=0.5u l=309u
XRF3 rf2 rf3 vss rhigh w=0.5u l=309u
XRF4 rf3 rf4 vss rhigh w=0.5u l=309u
XRF5 rf4 rf5 vss rhigh w=0.5u l=309u
XRF6 rf5 rf6 vss rhigh w=0.5u l=309u
XRF7 rf6 rf7 vss rhigh w=0.5u l=309u
XRF8 rf7 tail_gate vss rhigh w=0.5u l=309u
XCF1 tail_gate vss cap_cmim w=40.8u l=40.8u
XCF2 tail_gate vss cap_cmim w=40.8u l=40.8u

* varactors
XMV1 outp vtune outp vdd sg13_lv_pmos w=164u l=0.5u ng=32
XMV2 outn vtune outn vdd sg13_lv_pmos w=164u l=0.5u ng=32

* tank
XL1 outp outn vss inductor2 w=8u s=2.1u d=152u nr_r=5
.ends vco_core
