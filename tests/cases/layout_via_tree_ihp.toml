# A 100 um Metal4 stem with a Metal2 branch through a Via3 and Via2 stack and a Metal3 branch through a Via3
name = "layout_via_tree_ihp"
kit = "sg13g2"

[[segment]]
name = "stem"
from = "root"
layer = "Metal4"
width_um = 0.4
length_um = 100.0
direction = "east"

[[segment]]
name = "up"
from = "stem"
layer = "Metal2"
width_um = 0.2
length_um = 50.0
direction = "north"

[[segment]]
name = "down"
from = "stem"
layer = "Metal3"
width_um = 0.3
length_um = 60.0
direction = "south"
