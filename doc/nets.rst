Nets, vias and extraction
=========================

Every net of the sample is drawn from its spec in ``nets/KIT/`` by a Magic script, extracted with ``extresist``, and read back into an RC tree only after its resistors and capacitance agree with the drawing. This note covers what the drawing holds, how we check Magic's numbers, and how the SPEF of each net is read back by OpenSTA.

The sample
----------

Each kit has the hand-built tree of ``tests/cases/`` and thirteen drawn nets.

.. list-table::
   :header-rows: 1

   * - net
     - sky130A
     - ihp-sg13g2
   * - straight wires of 100 um, 1 mm and 5 mm
     - met1 and met2 at 0.14 um, met3 at 0.3 um
     - Metal2, Metal3 and Metal4 at 0.2 um
   * - stem tree
     - ``met3_stem_tree``: 300 um met3 stem, met1 branches of 200 and 700 um
     - ``metal4_stem_tree``: 300 um Metal4 stem, Metal2 branches of 200 and 700 um
   * - trunk tree
     - ``met2_trunk_tree``: met2 trunk of 0.28, 0.28 and 0.2 um with branches on met1 and met3
     - ``metal3_trunk_tree``: Metal3 trunk of 0.4, 0.4 and 0.3 um with branches on Metal2 and Metal4
   * - short tree, 95 um in all
     - ``met1_short_tree``: 40 um met1 trunk, a 30 um met1 branch straight on and a 25 um met2 branch
     - ``metal2_short_tree``: 40 um Metal2 trunk, a 30 um Metal2 branch straight on and a 25 um Metal3 branch
   * - three-way fork, 90 um in all
     - ``met1_fork_tree``: 30 um met1 trunk of 0.3 um, 20 um met1 branches of 0.14 um to the north and straight on and of 0.2 um to the south
     - ``metal2_fork_tree``: 30 um Metal2 trunk of 0.4 um, 20 um Metal2 branches of 0.2 um to the north and straight on and of 0.3 um to the south

Nodes
-----

Nodes are labelled every 10 um along a segment of 100 um or more, whose length must then be a multiple of 10 um. A shorter segment is cut into ten equal pieces, so its length must be a multiple of 0.1 um and a 20 um wire gets a node every 2 um. Most nets of a routed block are shorter than 100 um, and at the 10 um pitch a wire under 90 um had too few nodes for its eight taps. Segments of 100 um or more keep the old pitch, so the figures of the long wires did not move.

A piece must be longer than its wire is wide and than half the width of the segment it leaves, because the first piece starts at the parent's edge. A segment that changes layer also needs room for its via in the first piece (see below). Where ten pieces are too short for that, the segment takes the largest count under ten that still divides its length on the 10 nm grid (eight pieces of 2.5 um on a 20 um wire 2 um wide), and a segment with no such count is refused with the reason. A net still needs eight nodes off the root and the sinks for its taps, so a 20 um wire 2 um wide, with eight pieces, is refused. A node is named after its segment and its distance from the segment's start in um, with ``p`` for the decimal point (``trunk_2p5``). The delays of a net under 100 um are a fraction of a picosecond, far under the 2 ps floor of the bound ratio, so such a net tests drawing, extraction and playback rather than the reduction.

A sink is normally a segment end without a child. Trees read from elsewhere may put a sink on any node but the root, as a receiver pin does where the route passes through it.

Vias
----

A segment on another layer than its parent changes layer in the middle of its first piece, 5 um from the junction at the 10 um node pitch and half a pitch on a short segment. A stub on the parent's layer, as wide as the parent, runs from the junction to a via stack, and the segment's own layer leaves the stack on the far side. We put the via there and not on the junction because Magic's ``extresist`` adds a node of its own under a stack that sits on a labelled node (an unlabelled ``root.n0`` between the stack and the branches). A label placed on the lower pad took that node's place on sky130A but not on ihp-sg13g2. With the stack inside a piece, its resistance lies inside one resistor between two of our labels in both kits.

Each layer of the stack gets a square pad. Its half size is the largest of half the via's minimum width plus the via's surround on that layer, half the square root of the layer's minimum area, and half the width of a wire entering it, all read from the DRC section of the kit's Magic tech file. Each via is drawn at its minimum width, which holds one cut. On sky130A the stack from met3 to met1 has pads of 0.49, 0.37 and 0.32 um (met3's pad is set by its 0.24 um^2 minimum area) around a via2 of 0.28 um and a via1 of 0.26 um.

A branch on the same layer may not be wider than the segment it leaves, because the step between them leaves a notch that breaks the spacing rule. Boxes of different segments may not overlap on one layer or cross on two. A via pad must end before the first node. A pad wider than its stub must also lie at least the parent layer's spacing (the tech file's ``spacing`` rule of the layer to itself) from the parent's edge, because the notch between them is checked like any other gap. At the 10 um pitch that gap is several microns, but half a pitch into a short segment it is not. A met1 child off a 0.28 um met2 trunk on sky130A gets its ten pieces from 8.8 um on (0.14 um gap), and at 8.7 um it takes six, because with ten the gap of 0.135 um was a met2.2 error in Magic. At most two segments leave the root, in opposite directions, because the driver point has no width to join them. Every node label is a point at the node's centre. A label drawn across the wire let ``extresist`` put its node at one end of the label, and a child leaving to that side then got a node of its own.

Extraction checks
-----------------

Every resistor that Magic writes must lie within 2% of the drawn estimate, which is sheet resistance times squares along the piece plus one cut of each via crossed. The stub and the wire count at their widths, and each pad counts as a square plate from the via's centre to its edge. The contact resistance per cut is the tech file's ``contact`` value (4.5 Ohm for via1 and 3.41 Ohm for via2 on sky130A, 9 Ohm for Via2 and Via3 on ihp-sg13g2).

Where a segment ends, the squares follow the rectangles that ``extresist`` cuts the metal into. Magic stores each layer as maximal horizontal strips, and ``extresist`` splits every concave corner the short way. It then works out each rectangle along its longer side, and every point on one line across the rectangle becomes the same node. Magic's node at a segment's end is therefore the whole line across the segment's end square (the square as wide as the segment around the end label), and where Magic writes it on that line has no bearing on the resistors. In most cases the segment keeps its end square in its own rectangle. A branch to either side then starts at the segment's edge, and a branch straight on crosses half the end square at the segment's width before its own width begins. A branch that turns east or west off a north or south segment and is as wide as it on the same layer is the exception, and a via stub is always that wide. Its strip holds the end square, so the segment's last piece stops at the square's edge, the branches east and west run through the square from its centre line, and a branch straight on starts at the square's edge.

For example, a 0.3 um met1 trunk that runs east and ends in 0.14 um branches to the north, to the south and straight on stays one 0.3 um rectangle up to its end. With 2 um pieces, its last piece counts 6.67 squares, the branches north and south 13.21 squares each ((2 - 0.15) / 0.14), and the branch straight on half a square more.

We used to count every branch from the segment's centre line and move its start by the distance of Magic's node from the label along the branch. That works while a single branch leaves to the side, but at a three-way fork Magic wrote the trunk's node on one edge, and the branch on the other side came out a whole trunk width too long. Off a 0.3 um met1 trunk, a 0.2 um branch to the south with 10 um pieces was drawn at 6.344 Ohm against Magic's 6.156 Ohm (3.0%), and off a 0.4 um Metal2 trunk on ihp-sg13g2 the same branch missed by 3.9%. The via stubs on the far side of the two stem trees carried the same error under the limit, 0.36% on ``met3_stem_tree`` and 0.39% on ``metal4_stem_tree``.

Counted from the rectangles, every resistor of the sample lies within 4e-6 of its estimate, via pieces included (``extraction_res_rel_err`` of ``python -m osric bench wires --jobs 3`` is 3.9e-6 on sky130A and 2.8e-6 on ihp-sg13g2), and so does every resistor of the layout cases in ``tests/cases/``. We also drew a fork at the end of a 20 um segment in each of the four directions in both kits, with 15 sets of branches (one to three narrower branches, branches as wide as the segment, and branches that change layer), and all 120 nets agreed within 2e-6 (a scratch sweep through ``osric.layout.build_net``, not kept in the project). ``tests/cases/layout_fork*.toml`` hold three forks per kit (off an east trunk, off a north segment, and off a south segment whose west branch is as wide as it), and ``tests/test_layout.py`` checks each of their junction pieces against squares counted by hand. A node more than half the widest wire away from its label is an error of shape, and a via pad that reaches into an end square held by a branch is refused when the net is planned.

Magic prints one lumped capacitance per net. We spread it over the pieces from their drawn area and perimeter on each layer, half of each piece's share on either end. The shares must add up to Magic's printed total within 1e-4. Per layer, the drawn area and perimeter times the layer's coefficients must also agree within 1e-4 of the net's total with the same product of the area and perimeter that the ``.ext`` node line gives for that layer's resist class. A net that fails either check, or whose network has another shape than the drawing (other nodes, or a resistor between nodes that are not neighbours), is left out of the bench and printed as ``osric:miss:KIT/NET/extraction`` with its reason, and the row ``extraction_checks`` fails until ``signoff/pending`` lists it. A listed net is matched by name only, so it stays hidden whatever it fails on later. A missing tool, a Magic error or a DRC error stops the bench.

Each drawing and extraction runs in a fresh folder of its own under ``build/nets/KIT/``, which is renamed whole to ``NAME@DIGEST`` once the tree, the agreement figures (or the extraction failure) and a record of the inputs are written. ``build/nets/KIT/NAME`` is a symbolic link to that folder and is replaced atomically, so the wire and stage benches, which signoff starts side by side in one build folder, always find a complete ``NAME/NAME.rctree.json``. The digest covers the spec's bytes, the kit's Magic rc file, the tech file that ``osric/kits.py`` names with the files it includes, the code and templates of ``osric/layout`` and ``magic --version``. A net whose digest folder exists is read back and not drawn. The files that the rc file sources through Tcl are not in the digest. A stored record that is garbled stops the bench with its path, and its folder must be removed by hand, because a reader may still be inside it.

Magic's capacitance model
-------------------------

Area times ``defaultareacap`` plus perimeter times ``defaultperimeter`` is exact for a straight wire but not for a via. Magic 8.3 takes three amounts off, even where the shielding conductor belongs to the same net, and ``osric/layout/capacitance.py`` reproduces them on our rectangles.

#. The area of an upper layer over the union of the lower layers, times the upper layer's area capacitance.
#. For each exposed edge, and for each lower layer on its own, the perimeter capacitance times the edge length times F(far) - F(near) over the stretches of that layer along the outward normal. F(d) = 0.6366 atan(0.02 A d), with A the edge layer's area capacitance and d in um.
#. Where a shape of the edge's own layer faces it at a gap b within the side halo (``sidehalo``, 8 um in both kits), the perimeter capacitance times the length times 1 - F(b). The search for lower layers then stops at b.

Each cut goes to the piece that owns the edge or area. On every net of the sample the shares then match Magic's total within 3.6e-6 on sky130A and 1.3e-6 on ihp-sg13g2 (the figure ``extraction_cap_rel_err`` of ``python -m osric bench wires``), and every resistor lies within 4e-6 of its estimate (``extraction_res_rel_err``). Without the cuts the four trees missed Magic's total by 2.4e-4 to 3.3e-4. ``tests/test_capacitance.py`` checks each cut against a hand calculation.

SPEF read-back
--------------

``osric/spef.py`` writes each tree as SPEF (``*T_UNIT 1 PS``, ``*C_UNIT 1 FF``, ``*R_UNIT 1 KOHM``) with a Verilog netlist of the kit's buf_8 driving the net and the kit's receiver inverter at each sink. The root's capacitance sits on the driver pin and each sink's on its receiver pin. One sta process per kit reads the kit's Liberty once, then links each net, reads its SPEF, prints the net's wire capacitance in fF and the Elmore delay from the driver to every receiver on each edge, and checks that the driver is annotated. OpenSTA loads each receiver with its pin capacitance for the edge (the top of the edge's range where the Liberty gives one, as for a late delay), so we add the same at the sinks of our tree walk. The wire bench prints the worst relative difference from the tree's total capacitance (``spef_cap_rel_err``) and from our Elmore delays (``spef_elmore_rel_err``), each at most 1e-4, and the count of OpenSTA's warnings and errors (``spef_warnings``, none allowed). The differences left on the sample, about 1e-7, come from OpenSTA's single-precision arithmetic. The fault ``spef_cap_unit`` declares picofarads over the same numbers and reads back about 999 times too much, and ``spef_res_unit`` declares Ohm over kOhm and gives Elmore delays 0.999 short.

Playback cost
-------------

The maximum step is a fiftieth of the shorter of the full ramp and the largest of the net's Elmore delay, 2 ps and 1% of the full ramp. The last term is new. Without it a 100 um wire, whose Elmore delay is 0.4 ps, took 62,600 steps at the 1500 ps ramp (0.65 s a session), and 41 s of playback a net on 4 cores. On that wire the delay and slew of the full network at tap1, tap8 and the sink agree to five digits between the new step and one of 0.004 ps at the 200, 500 and 1500 ps ramps (``tests/test_playback.py::test_step_rule_against_a_ten_times_smaller_step`` holds the full network and a reduced model to 0.1% of a ten times smaller step).

The oblique method builds one model per output. The models of one order share one ngspice session, each measuring its own output, so a net takes 37 sessions instead of about 130. A lone model keeps the deck text it had before. The models of a group share their time steps, so their measures move a little. On the sky130A bench every gated figure stayed the same to six digits, and the largest change we saw was 0.0015 ps in an oblique delay on ``met1_1mm`` (a seen delay ratio of 0.0033 became 0.00405).
