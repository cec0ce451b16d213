# Three-way forks of 0.14 um branches on 0.3 um met1, off an east trunk, a north segment and a south segment whose west branch is 0.3 um
name = "layout_fork"
kit = "sky130hd"

[[segment]]
name = "trunk"
from = "root"
layer = "met1"
width_um = 0.3
length_um = 20.0
direction = "east"

[[segment]]
name = "north"
from = "trunk"
layer = "met1"
width_um = 0.14
length_um = 20.0
direction = "north"

[[segment]]
name = "south"
from = "trunk"
layer = "met1"
width_um = 0.14
length_um = 20.0
direction = "south"

[[segment]]
name = "on"
from = "trunk"
layer = "met1"
width_um = 0.14
length_um = 20.0
direction = "east"

[[segment]]
name = "west"
from = "root"
layer = "met1"
width_um = 0.3
length_um = 20.0
direction = "west"

[[segment]]
name = "rise"
from = "west"
layer = "met1"
width_um = 0.3
length_um = 20.0
direction = "north"

[[segment]]
name = "drop"
from = "west"
layer = "met1"
width_um = 0.3
length_um = 20.0
direction = "south"

[[segment]]
name = "left"
from = "rise"
layer = "met1"
width_um = 0.14
length_um = 20.0
direction = "west"

[[segment]]
name = "right"
from = "rise"
layer = "met1"
width_um = 0.14
length_um = 20.0
direction = "east"

[[segment]]
name = "up"
from = "rise"
layer = "met1"
width_um = 0.14
length_um = 20.0
direction = "north"

[[segment]]
name = "out"
from = "drop"
layer = "met1"
width_um = 0.3
length_um = 20.0
direction = "west"

[[segment]]
name = "in"
from = "drop"
layer = "met1"
width_um = 0.14
length_um = 20.0
direction = "east"

[[segment]]
name = "down"
from = "drop"
layer = "met1"
width_um = 0.14
length_um = 20.0
direction = "south"
