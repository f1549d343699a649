# the first design point's varactor and the point of the hand checks in doc/varactor.rst, kept apart from
# design/vco_core.toml so that the checks stay with the size the document gives
[varactor]
w_um = 164.0
l_um = 0.5
fingers = 32

[point]
corner = "tt_27"
bulk = 1.2
vtune = 0.0
node = 1.2
carrier_hz = 2.6e9
cv_hz = 1e7
cv_nodes = [1.2, 0.6]
vtune_step = 0.05
