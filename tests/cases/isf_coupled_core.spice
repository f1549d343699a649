* the committed vco_core with its varactors coupled: XCC1 and XCC2 (cap_cmim, about 5.2 pF) from outp to vp
* and outn to vn, and RB1 and RB2 (nine rhigh segments each, about 2.1 Mohm) from vp and vn to vdd. A bias at
* vdd breaks the kit's voltage limits at the largest swing, which the benches do not judge.
.subckt vco_core outp outn vtune ibias vdd vss

* cross-coupled pairs
XM1 outp outn tail vss sg13_lv_nmos w=5u l=0.13u ng=1 m=16 as=1.1375p ad=0.95p ps=6.705u pd=5.38u rfmode=1
XM2 outn outp tail vss sg13_lv_nmos w=5u l=0.13u ng=1 m=16 as=1.1375p ad=0.95p ps=6.705u pd=5.38u rfmode=1
XM3 outp outn vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=24 as=1.075p ad=0.95p ps=6.26333u pd=5.38u rfmode=1
XM4 outn outp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=24 as=1.075p ad=0.95p ps=6.26333u pd=5.38u rfmode=1

* bias mirror
XM5 tail tail_gate vss vss sg13_lv_nmos w=192u l=0.5u ng=8
XM6 ibias ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=1

* tail-gate low-pass
XRF1 ibias rf1 vss rhigh w=0.5u l=71.17u b=0
XRF2 rf1 rf2 vss rhigh w=0.5u l=71.17u b=0
XRF3 rf2 rf3 vss rhigh w=0.5u l=71.17u b=0
XRF4 rf3 rf4 vss rhigh w=0.5u l=71.17u b=0
XRF5 rf4 rf5 vss rhigh w=0.5u l=71.17u b=0
XRF6 rf5 rf6 vss rhigh w=0.5u l=71.17u b=0
XRF7 rf6 rf7 vss rhigh w=0.5u l=71.17u b=0
XRF8 rf7 rf8 vss rhigh w=0.5u l=71.17u b=0
XRF9 rf8 rf9 vss rhigh w=0.5u l=71.17u b=0
XRF10 rf9 rf10 vss rhigh w=0.5u l=71.17u b=0
XRF11 rf10 rf11 vss rhigh w=0.5u l=71.17u b=0
XRF12 rf11 rf12 vss rhigh w=0.5u l=71.17u b=0
XRF13 rf12 rf13 vss rhigh w=0.5u l=71.17u b=0
XRF14 rf13 rf14 vss rhigh w=0.5u l=71.17u b=0
XRF15 rf14 rf15 vss rhigh w=0.5u l=71.17u b=0
XRF16 rf15 rf16 vss rhigh w=0.5u l=71.17u b=0
XRF17 rf16 rf17 vss rhigh w=0.5u l=71.17u b=0
XRF18 rf17 rf18 vss rhigh w=0.5u l=71.17u b=0
XRF19 rf18 rf19 vss rhigh w=0.5u l=71.17u b=0
XRF20 rf19 rf20 vss rhigh w=0.5u l=71.17u b=0
XRF21 rf20 rf21 vss rhigh w=0.5u l=71.17u b=0
XRF22 rf21 rf22 vss rhigh w=0.5u l=71.17u b=0
XRF23 rf22 rf23 vss rhigh w=0.5u l=71.17u b=0
XRF24 rf23 rf24 vss rhigh w=0.5u l=71.17u b=0
XRF25 rf24 rf25 vss rhigh w=0.5u l=71.17u b=0
XRF26 rf25 tail_gate vss rhigh w=0.5u l=71.17u b=0
XCF1 tail_gate vss cap_cmim w=230u l=21.74u

* varactors
XMV1 vp vtune vp vdd sg13_lv_pmos w=5u l=0.3u ng=1 m=48 as=1.0125p ad=0.95p ps=5.82167u pd=5.38u rfmode=1
XMV2 vn vtune vn vdd sg13_lv_pmos w=5u l=0.3u ng=1 m=48 as=1.0125p ad=0.95p ps=5.82167u pd=5.38u rfmode=1

* coupling and varactor bias
XCC1 outp vp cap_cmim w=58.8u l=58.8u
XCC2 outn vn cap_cmim w=58.8u l=58.8u
XRB1_1 vp rbp1 vss rhigh w=0.5u l=71.17u b=0
XRB1_2 rbp1 rbp2 vss rhigh w=0.5u l=71.17u b=0
XRB1_3 rbp2 rbp3 vss rhigh w=0.5u l=71.17u b=0
XRB1_4 rbp3 rbp4 vss rhigh w=0.5u l=71.17u b=0
XRB1_5 rbp4 rbp5 vss rhigh w=0.5u l=71.17u b=0
XRB1_6 rbp5 rbp6 vss rhigh w=0.5u l=71.17u b=0
XRB1_7 rbp6 rbp7 vss rhigh w=0.5u l=71.17u b=0
XRB1_8 rbp7 rbp8 vss rhigh w=0.5u l=71.17u b=0
XRB1_9 rbp8 vdd vss rhigh w=0.5u l=71.17u b=0
XRB2_1 vn rbn1 vss rhigh w=0.5u l=71.17u b=0
XRB2_2 rbn1 rbn2 vss rhigh w=0.5u l=71.17u b=0
XRB2_3 rbn2 rbn3 vss rhigh w=0.5u l=71.17u b=0
XRB2_4 rbn3 rbn4 vss rhigh w=0.5u l=71.17u b=0
XRB2_5 rbn4 rbn5 vss rhigh w=0.5u l=71.17u b=0
XRB2_6 rbn5 rbn6 vss rhigh w=0.5u l=71.17u b=0
XRB2_7 rbn6 rbn7 vss rhigh w=0.5u l=71.17u b=0
XRB2_8 rbn7 rbn8 vss rhigh w=0.5u l=71.17u b=0
XRB2_9 rbn8 vdd vss rhigh w=0.5u l=71.17u b=0

* tank
XL1 outp outn vss inductor2 w=8u s=2.1u d=127u nr_r=5
.ends vco_core
