# Turns of every kind on one layer and through vias, after a 2 um wide Metal2 start
name = "layout_turns_ihp"
kit = "sg13g2"

[[segment]]
name = "a"
from = "root"
layer = "Metal2"
width_um = 2.0
length_um = 20.0
direction = "east"

[[segment]]
name = "b"
from = "a"
layer = "Metal2"
width_um = 0.2
length_um = 20.0
direction = "east"

[[segment]]
name = "c"
from = "b"
layer = "Metal2"
width_um = 0.2
length_um = 20.0
direction = "north"

[[segment]]
name = "d"
from = "c"
layer = "Metal2"
width_um = 0.2
length_um = 20.0
direction = "east"

[[segment]]
name = "e"
from = "d"
layer = "Metal3"
width_um = 0.2
length_um = 20.0
direction = "south"

[[segment]]
name = "f"
from = "e"
layer = "Metal3"
width_um = 0.2
length_um = 20.0
direction = "east"

[[segment]]
name = "h"
from = "a"
layer = "Metal2"
width_um = 0.2
length_um = 20.0
direction = "north"

[[segment]]
name = "r"
from = "h"
layer = "Metal3"
width_um = 0.2
length_um = 10.0
direction = "east"

[[segment]]
name = "k"
from = "f"
layer = "Metal4"
width_um = 0.2
length_um = 20.0
direction = "north"

[[segment]]
name = "m"
from = "k"
layer = "Metal4"
width_um = 0.2
length_um = 20.0
direction = "east"

[[segment]]
name = "n"
from = "m"
layer = "Metal2"
width_um = 0.2
length_um = 20.0
direction = "south"

[[segment]]
name = "p"
from = "n"
layer = "Metal2"
width_um = 0.2
length_um = 20.0
direction = "east"
