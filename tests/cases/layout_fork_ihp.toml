# Three-way forks of 0.2 um branches on 0.4 um Metal2, off an east trunk, a north segment and a south segment whose west branch is 0.4 um
name = "layout_fork_ihp"
kit = "sg13g2"

[[segment]]
name = "trunk"
from = "root"
layer = "Metal2"
width_um = 0.4
length_um = 20.0
direction = "east"

[[segment]]
name = "north"
from = "trunk"
layer = "Metal2"
width_um = 0.2
length_um = 20.0
direction = "north"

[[segment]]
name = "south"
from = "trunk"
layer = "Metal2"
width_um = 0.2
length_um = 20.0
direction = "south"

[[segment]]
name = "on"
from = "trunk"
layer = "Metal2"
width_um = 0.2
length_um = 20.0
direction = "east"

[[segment]]
name = "west"
from = "root"
layer = "Metal2"
width_um = 0.4
length_um = 20.0
direction = "west"

[[segment]]
name = "rise"
from = "west"
layer = "Metal2"
width_um = 0.4
length_um = 20.0
direction = "north"

[[segment]]
name = "drop"
from = "west"
layer = "Metal2"
width_um = 0.4
length_um = 20.0
direction = "south"

[[segment]]
name = "left"
from = "rise"
layer = "Metal2"
width_um = 0.2
length_um = 20.0
direction = "west"

[[segment]]
name = "right"
from = "rise"
layer = "Metal2"
width_um = 0.2
length_um = 20.0
direction = "east"

[[segment]]
name = "up"
from = "rise"
layer = "Metal2"
width_um = 0.2
length_um = 20.0
direction = "north"

[[segment]]
name = "out"
from = "drop"
layer = "Metal2"
width_um = 0.4
length_um = 20.0
direction = "west"

[[segment]]
name = "in"
from = "drop"
layer = "Metal2"
width_um = 0.2
length_um = 20.0
direction = "east"

[[segment]]
name = "down"
from = "drop"
layer = "Metal2"
width_um = 0.2
length_um = 20.0
direction = "south"
