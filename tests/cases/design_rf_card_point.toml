# the design point re-centred on the RF card, as committed at 03c1dd2, fixed here so that the space's area
# figures, the raised-mirror case and the tail's noise check do not move with the committed point

[source]
run = "sized outside the search, re-centred on the RF card"

[pair_n]
w_um = 80.0
l_um = 0.13
fingers = 16

[pair_p]
w_um = 120.0
l_um = 0.13
fingers = 24

# the tail is ratio fingers of the diode unit, so it asks ratio x 100 uA
[mirror]
unit_w_um = 24.0
unit_l_um = 0.5
ratio = 8

# gate_on is "vtune" (gate on vtune, source and drain on the tank) or "tank"
[varactor]
w_um = 240.0
l_um = 0.3
fingers = 48
gate_on = "vtune"

[inductor]
w_um = 8.0
s_um = 2.1
d_um = 127.0
nr_r = 5

# low-pass between the diode's gate and the tail's gate: 6.0 Mohm and 7.52 pF typical; past about
# 6 Mohm the resistor's own distributed capacitance sets its noise at 1 MHz, so the rest is bought in
# capacitance
[filter]
resistor = "rhigh"
r_w_um = 0.5
r_l_um = 71.17
r_count = 26
c_w_um = 230.0
c_l_um = 21.74
c_count = 1
