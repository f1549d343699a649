* the varactor XMV1 has a garbled width
.subckt vco_core outp outn vtune ibias vdd vss
XM1 ibias ibias vss vss sg13_lv_nmos w=20u l=0.13u ng=4
XMV1 outp vtune outp vdd sg13_lv_pmos w=5.1.25u l=0.5u ng=1 m=32 rfmode=1
R1 vdd outp 1k
R2 outp vss 1k
.ends vco_core
