# the design point as it stood before the tail-gate low-pass, without a [filter] table; its netlist
# is tests/cases/filter_none.spice and its box 308.90 x 323.79 um

[source]
run = "sized outside the search"

[pair_n]
w_um = 60.0
l_um = 0.13
fingers = 12

[pair_p]
w_um = 160.0
l_um = 0.13
fingers = 32

# the tail is ratio fingers of the diode unit, so it asks ratio x 100 uA
[mirror]
unit_w_um = 24.0
unit_l_um = 0.5
ratio = 8

# gate_on is "vtune" (gate on vtune, source and drain on the tank) or "tank"
[varactor]
w_um = 164.0
l_um = 0.5
fingers = 32
gate_on = "vtune"

[inductor]
w_um = 8.0
s_um = 2.1
d_um = 152.0
nr_r = 5
