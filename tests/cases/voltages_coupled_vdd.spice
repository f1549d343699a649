* vco_core with its varactors (264/0.3 um in 48 fingers) on their own nets vp and vn, coupled to the tank
* through 5.2 pF of cap_cmim and biased from vdd through 5.0 Mohm of rhigh in ten pieces, and the tail at
* 14 times the diode (1.4 mA) so that the core swings about 1 V differential at ss_0
.subckt vco_core outp outn vtune ibias vdd vss

* cross-coupled pairs
XM1 outp outn tail vss sg13_lv_nmos w=5u l=0.13u ng=1 m=16 as=1.1375p ad=0.95p ps=6.705u pd=5.38u rfmode=1
XM2 outn outp tail vss sg13_lv_nmos w=5u l=0.13u ng=1 m=16 as=1.1375p ad=0.95p ps=6.705u pd=5.38u rfmode=1
XM3 outp outn vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=24 as=1.075p ad=0.95p ps=6.26333u pd=5.38u rfmode=1
XM4 outn outp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=24 as=1.075p ad=0.95p ps=6.26333u pd=5.38u rfmode=1

* bias mirror
XM5 tail tail_gate vss vss sg13_lv_nmos w=336u l=0.5u ng=14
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
XMV1 vp vtune vp vdd sg13_lv_pmos w=5.5u l=0.3u ng=1 m=48 as=1.11375p ad=1.045p ps=6.36333u pd=5.88u rfmode=1
XMV2 vn vtune vn vdd sg13_lv_pmos w=5.5u l=0.3u ng=1 m=48 as=1.11375p ad=1.045p ps=6.36333u pd=5.88u rfmode=1

* coupling
XCC1 outp vp cap_cmim w=58.8u l=58.8u
XCC2 outn vn cap_cmim w=58.8u l=58.8u

* varactor bias
XRB1_1 vp rb1_1 vss rhigh w=0.5u l=154.3u b=0
XRB1_2 rb1_1 rb1_2 vss rhigh w=0.5u l=154.3u b=0
XRB1_3 rb1_2 rb1_3 vss rhigh w=0.5u l=154.3u b=0
XRB1_4 rb1_3 rb1_4 vss rhigh w=0.5u l=154.3u b=0
XRB1_5 rb1_4 rb1_5 vss rhigh w=0.5u l=154.3u b=0
XRB1_6 rb1_5 rb1_6 vss rhigh w=0.5u l=154.3u b=0
XRB1_7 rb1_6 rb1_7 vss rhigh w=0.5u l=154.3u b=0
XRB1_8 rb1_7 rb1_8 vss rhigh w=0.5u l=154.3u b=0
XRB1_9 rb1_8 rb1_9 vss rhigh w=0.5u l=154.3u b=0
XRB1_10 rb1_9 vdd vss rhigh w=0.5u l=154.3u b=0
XRB2_1 vn rb2_1 vss rhigh w=0.5u l=154.3u b=0
XRB2_2 rb2_1 rb2_2 vss rhigh w=0.5u l=154.3u b=0
XRB2_3 rb2_2 rb2_3 vss rhigh w=0.5u l=154.3u b=0
XRB2_4 rb2_3 rb2_4 vss rhigh w=0.5u l=154.3u b=0
XRB2_5 rb2_4 rb2_5 vss rhigh w=0.5u l=154.3u b=0
XRB2_6 rb2_5 rb2_6 vss rhigh w=0.5u l=154.3u b=0
XRB2_7 rb2_6 rb2_7 vss rhigh w=0.5u l=154.3u b=0
XRB2_8 rb2_7 rb2_8 vss rhigh w=0.5u l=154.3u b=0
XRB2_9 rb2_8 rb2_9 vss rhigh w=0.5u l=154.3u b=0
XRB2_10 rb2_9 vdd vss rhigh w=0.5u l=154.3u b=0

* tank
XL1 outp outn vss inductor2 w=8u s=2.1u d=127u nr_r=5
.ends vco_core
