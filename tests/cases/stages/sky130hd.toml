# Stages of the sky130hd sample: each driver into the nets named, sky130_fd_sc_hd__inv_2 at every sink.
# buf_8 drives every net of nets/sky130hd; the other drivers drive the 1 mm wires and the branched trees.

[[driver]]
cell = "sky130_fd_sc_hd__buf_8"
pin = "A"
nets = ["met1_100um", "met1_1mm", "met1_5mm", "met1_fork_tree", "met1_short_tree", "met2_100um", "met2_1mm",
        "met2_5mm", "met2_trunk_tree", "met3_100um", "met3_1mm", "met3_5mm", "met3_stem_tree"]

[[driver]]
cell = "sky130_fd_sc_hd__inv_2"
pin = "A"
nets = ["met1_1mm", "met2_1mm", "met3_1mm", "met1_fork_tree", "met1_short_tree", "met2_trunk_tree", "met3_stem_tree"]

[[driver]]
cell = "sky130_fd_sc_hd__nand2_1"
pin = "A"
side = { B = 1 }
nets = ["met1_1mm", "met2_1mm", "met3_1mm", "met1_fork_tree", "met1_short_tree", "met2_trunk_tree", "met3_stem_tree"]

# A1_N with the other inputs high, the state whose `when` group is not the slowest of A1_N
[[driver]]
cell = "sky130_fd_sc_hd__o2bb2ai_2"
pin = "A1_N"
side = { A2_N = 1, B1 = 1, B2 = 1 }
nets = ["met1_1mm", "met2_1mm", "met3_1mm", "met1_fork_tree", "met1_short_tree", "met2_trunk_tree", "met3_stem_tree"]
