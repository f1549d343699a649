* XM1 at the reference bias of the device fit: the diode XM2 sets 5 uA/um, and the drain sits on
* vtune at 0.6 V
.subckt vco_core outp outn vtune ibias vdd vss
XM1 vtune ibias vss vss sg13_lv_nmos w=80u l=0.13u ng=16
XM2 ibias ibias vss vss sg13_lv_nmos w=20u l=0.13u ng=4
R1 vdd outp 1k
R2 vdd outn 1k
.ends vco_core
