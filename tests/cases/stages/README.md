# Stage cases

`sky130hd.toml` and `sg13g2.toml` are the stage samples that `python -m osric bench stages` runs: each
driver, its related pin, the levels of its side inputs and the nets it drives.

The OpenSTA stage tests (tests/test_timing.py) read three files of this folder. The two RC trees
are copies of `build/nets/sky130hd/met1_1mm/met1_1mm.rctree.json` and
`build/nets/sky130hd/met1_fork_tree/met1_fork_tree.rctree.json`, as the drawing step wrote them.
`sky130hd_stage_cells.lib` holds buf_8, inv_2 and o2bb2ai_2 cut from our own sky130hd Liberty by
`cut_liberty.py`, with the library header unchanged and only the timing groups that the tests use.
