# a design file whose [pair_n] header is not closed

[source]
run = "sized outside the search"

[pair_n
w_um = 60.0
l_um = 0.13
fingers = 12
