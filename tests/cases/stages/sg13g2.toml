# Stages of the sg13g2 sample: each driver into the nets named, sg13g2_inv_1 at every sink.
# buf_8 drives every net of nets/sg13g2; the other drivers drive the 1 mm wires and the branched trees.

[[driver]]
cell = "sg13g2_buf_8"
pin = "A"
nets = ["metal2_100um", "metal2_1mm", "metal2_5mm", "metal2_fork_tree", "metal2_short_tree", "metal3_100um",
        "metal3_1mm", "metal3_5mm", "metal3_trunk_tree", "metal4_100um", "metal4_1mm", "metal4_5mm", "metal4_stem_tree"]

[[driver]]
cell = "sg13g2_inv_1"
pin = "A"
nets = ["metal2_1mm", "metal3_1mm", "metal4_1mm", "metal2_fork_tree", "metal2_short_tree", "metal3_trunk_tree",
        "metal4_stem_tree"]

[[driver]]
cell = "sg13g2_nand2_1"
pin = "A"
side = { B = 1 }
nets = ["metal2_1mm", "metal3_1mm", "metal4_1mm", "metal2_fork_tree", "metal2_short_tree", "metal3_trunk_tree",
        "metal4_stem_tree"]

[[driver]]
cell = "sg13g2_a21oi_1"
pin = "A1"
side = { A2 = 1, B1 = 0 }
nets = ["metal2_1mm", "metal3_1mm", "metal4_1mm", "metal2_fork_tree", "metal2_short_tree", "metal3_trunk_tree",
        "metal4_stem_tree"]
