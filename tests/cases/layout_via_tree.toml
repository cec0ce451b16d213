# A 100 um met3 stem with a met1 branch through a via2 and via1 stack and a met2 branch through a via2
name = "layout_via_tree"
kit = "sky130hd"

[[segment]]
name = "stem"
from = "root"
layer = "met3"
width_um = 0.3
length_um = 100.0
direction = "east"

[[segment]]
name = "up"
from = "stem"
layer = "met1"
width_um = 0.14
length_um = 50.0
direction = "north"

[[segment]]
name = "down"
from = "stem"
layer = "met2"
width_um = 0.14
length_um = 60.0
direction = "south"
