* the first design point's varactor on the RF card finger by finger, 164 um in 32 fingers of 0.5 um
.subckt vco_core outp outn vtune ibias vdd vss
XMV1 outp vtune outp vdd sg13_lv_pmos w=5.125u l=0.5u ng=1 m=32 as=1.06984p ad=0.97375p ps=6.18313u pd=5.505u rfmode=1
.ends vco_core
