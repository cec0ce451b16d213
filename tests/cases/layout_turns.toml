# Turns of every kind on one layer and through vias, after a 2 um wide met1 start
name = "layout_turns"
kit = "sky130hd"

[[segment]]
name = "a"
from = "root"
layer = "met1"
width_um = 2.0
length_um = 20.0
direction = "east"

[[segment]]
name = "b"
from = "a"
layer = "met1"
width_um = 0.14
length_um = 20.0
direction = "east"

[[segment]]
name = "c"
from = "b"
layer = "met1"
width_um = 0.14
length_um = 20.0
direction = "north"

[[segment]]
name = "d"
from = "c"
layer = "met1"
width_um = 0.14
length_um = 20.0
direction = "east"

[[segment]]
name = "e"
from = "d"
layer = "met2"
width_um = 0.14
length_um = 20.0
direction = "south"

[[segment]]
name = "f"
from = "e"
layer = "met2"
width_um = 0.14
length_um = 20.0
direction = "east"

[[segment]]
name = "h"
from = "a"
layer = "met1"
width_um = 0.14
length_um = 20.0
direction = "north"

[[segment]]
name = "r"
from = "h"
layer = "met2"
width_um = 0.14
length_um = 10.0
direction = "east"

[[segment]]
name = "k"
from = "f"
layer = "met3"
width_um = 0.3
length_um = 20.0
direction = "north"

[[segment]]
name = "m"
from = "k"
layer = "met3"
width_um = 0.3
length_um = 20.0
direction = "east"

[[segment]]
name = "n"
from = "m"
layer = "met1"
width_um = 0.14
length_um = 20.0
direction = "south"

[[segment]]
name = "p"
from = "n"
layer = "met1"
width_um = 0.14
length_um = 20.0
direction = "east"
