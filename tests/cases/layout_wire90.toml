# Shortest straight met1 wire that still takes eight taps
name = "layout_wire90"
kit = "sky130hd"

[[segment]]
name = "trunk"
from = "root"
layer = "met1"
width_um = 0.14
length_um = 90.0
direction = "east"
