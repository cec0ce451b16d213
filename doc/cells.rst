Driver cells and their Liberty
==============================

``python -m osric characterise --kit KIT`` (``make lib`` for both kits in one process) characterises the kit's cells at its typical corner in ngspice and writes one library, ``build/lib/KIT/CORNER.lib``. Signoff then reads that library, simulates its tables again on and between grid points, runs its logic check and compares the tables with the kit's own. The cells so far are the buffers that drive the stages, the inverters that receive them, the multi-input drivers of release 2 and a NAND2 per kit, which Yosys needs before ABC will map onto a library.

.. list-table:: Cells and corners
   :header-rows: 1

   * - kit
     - corner
     - cells
     - netlist
     - device models
   * - sky130A
     - tt_025C_1v80
     - sky130_fd_sc_hd__buf_8, __inv_2, __nand2_1, __o2bb2ai_2 (__mux2i_4 is left out, see What signoff found)
     - ``libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``
     - the files of section ``tt`` of ``libs.tech/combined/sky130.lib.spice``
   * - ihp-sg13g2
     - typ_1p20V_25C
     - sg13g2_buf_8, sg13g2_inv_1, sg13g2_nand2_1, sg13g2_a21oi_1
     - ``libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice``
     - the files of section ``mos_tt`` of ``libs.tech/ngspice/models/cornerMOSlv.lib``, with the kit's OSDI files loaded in the run folder's ``.spiceinit``

Cell copies and the cache
-------------------------

Each run copies every cell's subcircuit out of the kit netlist into ``build/cells/KIT/CELL.sp`` before any session starts, through a temporary file and a rename, and every deck includes that copy, never the kit file. Written while sessions ran, a copy could be read half written. A deck names the copy by a path relative to its run folder, so the deck text is the same in every checkout. The cache key of a point is the SHA-256 of the point's deck text, the ngspice version, the run's ``.spiceinit`` and the bytes of every file the deck reads. Those files are found by following the deck's ``.include`` lines through the files they name, and they hold the cell copy and the OSDI files too. A changed cell copy therefore gives new keys, although the deck that includes it reads the same.

Decks
-----

The decks are Jinja2 templates in ``osric/cells/templates/``. An arc session holds the cell between a PWL source on the related pin and a capacitor on the output, with the supplies at the header's nominal voltage and the temperature at its nominal temperature. The input ramp runs from 0 to 100% in transition times the derate over the difference of the slew thresholds, which is the transition of the Liberty header's convention. Each output edge is a transient of its own, from the DC state before its input ramp: edge a with the related pin rising and edge b with it falling, both ramps starting at 10 ps. A longer quiet start would cost time points at a fast output's maximum step and change nothing. Delay runs from the input's crossing of the input threshold to the output's crossing of the output threshold (50% in both kits), and transition between the slew thresholds (20% and 80%), divided by ``slew_derate_from_library`` (1 in both kits). The session loops over its points in a ``.control`` block with ``alterparam`` and ``reset``, so the models are read once.

A deck never names a model library by its ``.lib`` line, because ngspice then parses every section of the file, which took 7 to 10 s a session on sky130A. It holds the lines of the corner's section instead, in their order: the ``.param`` lines as written and each ``.include`` with its absolute path, a nested ``.lib`` line expanded in place. A sky130A logic session now takes 0.3 s. A section that cannot be found stops the run with its name and file. ``tests/test_sections.py`` runs the inverter of each kit both ways and gets the same leakage to every printed digit, from the same files, and expands the slow and fast sections of both kits as well.

ngspice chooses the steps itself (``.options method=gear reltol=1e-4 chgtol=1e-18 trtol=1``) under a maximum step. The input's PWL corners are breakpoints that ngspice lands on, so the ramp needs no step of its own. For each edge, a first run over a generous window (the ramp, then 200 ps, four ramps and 20 kOhm times the load) finds the output's delay and transition. The measured run then takes a maximum step of 0.0675 of that transition, and its window ends eight times the larger of the transition and half the delay after the later of the input ramp's end and the output's crossing. The half delay stands for the cell's inner stages. In sky130_fd_sc_hd__buf_8 at light loads the small first stage settles long after the strong output stage has switched, and a window of eight output transitions (80 ps at 5 ps and 0.5 fF) left the falling edge's internal energy 12% to 18% short of a window four times as long. A negative delay, where the output crosses before the input (a slow ramp into a cell that switches early), leaves the transition alone to set the window (``tests/test_measure.py::test_negative_delay_keeps_the_window_of_its_transition``). It runs once more, at 0.0675 of its own transition, when that transition calls for a step under 0.075, because the probe can read a fast edge long at light loads. After the run, each window must still hold half of that measured span after the crossing, and a point whose window ends earlier stops the characterisation with the point named. Running the edges apart lets each take the step of its own transition, where one run would take the shorter of the two for both. A missing or failed measure stops the characterisation with the cell, pin, point and measure named, and so does an output that never moves, once its doubled windows have run out.

The charge tolerance matters at light loads. ngspice's default ``chgtol`` of 1e-14 C is a floor under the charge that sets each capacitor's error tolerance, and it lies far above the charge of a 0.5 fF load (6e-16 C at 1.2 V). Under it the error control never cut a step at light loads, and the run rested on its maximum step alone. With the slowest ramp into the lightest load the output follows the cell's transfer curve, which bends near 50%. At a maximum step of 0.045 of the transition, sg13g2_a21oi_1's B1 (A1=1, A2=0) at 2507 ps and 0.5 fF came out 1.00 ps (0.73%) late against a tenth of the step, with 14.8 ps steps over a 306 ps transition, and sky130_fd_sc_hd__mux2i_4's A1 (A0=1, S=1) at 1500 ps 0.79 ps late. The error was the same to four digits at ``reltol`` 1e-4 and 1e-5 and fell as the square of the step. With ``chgtol=1e-18`` (a six-hundredth of that load's charge) and ``trtol=1`` (the truncation-error estimate taken as it stands, where the default of 7 takes it seven times looser) ngspice shortens its steps where the curve bends. The same a21oi point then comes within 0.25 ps (0.18%) of a run at a thirtieth of the step with ``reltol=1e-6``, at the old maximum step, and the maximum step could grow from 0.05 to 0.075 of the transition. At 0.075 the point stands 0.21 ps off a thirtieth of the step, against 0.68 ps (a ratio of 0.97 of its bound) with ``trtol`` left at 7, which is why both settings change. On the code of d3b81ab with only these settings changed, the eight cells of the lists took 2.90 million time points and 1,070 core-seconds of sessions, against 2.75 million and 949 before, and their worst step ratio was 0.59 (a maximum step of 0.1 of the transition reached 0.84, and 0.05 cost 31% more time points). At ``chgtol=1e-20`` the step check's fine run of sg13g2_buf_8 at 5 ps and 0.5 fF stopped on a time step too small at the ramp's first corner. Under the default tolerances a tenth of the transition was not enough in the design review (DR29). ``python -m osric bench steps`` holds the rule to a run at a tenth of the step with ``reltol=1e-5`` (see Step check).

The first run's window holds an output of up to about 12 kOhm. Cells at drive 1 whose output rises through a series pMOS stack or an XOR stage are weaker, and at 5 ps and 34.6 fF one such sky130A cell had not reached 80% when its 0.93 ns window ended. A first run whose output has not crossed its far slew threshold (80% rising, 20% falling) by the end of its window runs again over a window twice as long, with a step twice as long, up to six times (64 times the first window). An output still short of the threshold then stops the characterisation with the cell, pin, side state, point and last window named. The largest-load probes follow the same rule. The doubling is counted, and each cell's log line says how many first runs needed it. The rule is tested on our own cell (``tests/cases/cells/weak_inverter.sp``), sg13g2_inv_1 behind 200 kOhm. At 5 ps and 10 fF its window is doubled three times, and both transitions lie within 2% of ln(4) R C = 2.77 ns (``tests/test_measure.py::test_weak_output_doubles_its_probe_window``). Behind 2 MOhm at 20 fF the output reaches 80% after about 64 ns, past 64 first windows of 0.66 ns, and the run stops (``test_output_past_the_last_doubled_window_stops_the_run``). An ordinary cell keeps its first window (``test_probe_of_an_ordinary_cell_keeps_its_first_window``).

Each charge window for the internal energy opens one step before its ramp, or at the run's start, in the quiet time. The leakage taken off the energy is the mean supply current over the last quarter of the span after the crossing.

The characteriser runs its sessions side by side, at most one a core (``--jobs``), each in its own run folder with one ngspice thread. The cells of both kits run at once, each cell's arcs, pin capacitances and leakage at once, and a round of an arc is split into sessions of at most 32 points, at least one a worker. ``make lib`` starts one process for both kits, so ``make -j2`` cannot double the workers. The largest load of an arc is found from probe runs over the loads 0.5 fF times powers of two. The two loads that bracket the target are then measured as grid points, and the bracket moves by one load when the measured transitions do not bracket it.

Function
--------

The function comes from a DC run over every input vector, twice, with a 1 MOhm pull to each rail on the output. An output that follows the pull floats at that vector. Every cell so far drives every vector. The function is the least sum of products over the vectors that read 1, so the inverted inputs of sky130_fd_sc_hd__o2bb2ai_2 need nothing special.

.. list-table:: Functions from the DC runs
   :header-rows: 1

   * - cell
     - function
   * - sky130_fd_sc_hd__buf_8, sg13g2_buf_8
     - ``A``
   * - sky130_fd_sc_hd__inv_2, sg13g2_inv_1
     - ``!A``
   * - sky130_fd_sc_hd__nand2_1, sg13g2_nand2_1
     - ``!A | !B``
   * - sky130_fd_sc_hd__mux2i_4
     - ``(!A0&!S) | (!A1&S)``
   * - sky130_fd_sc_hd__o2bb2ai_2
     - ``(!B1&!B2) | (A1_N&A2_N)``
   * - sg13g2_a21oi_1
     - ``(!A1&!B1) | (!A2&!B1)``

Side states and when groups
---------------------------

A related pin moves the output only in some states of the other inputs. We take these side states from the truth table: every state in which flipping the pin takes the output from one driven level to the other. The pin's sense in each state is the direction of that move. Where all states agree the pin is positive or negative unate, and where they do not (mux2i_4's S) it is non-unate, which we write as a group of each sense (below). No other state is ever simulated, because it would give no output edge and the session would stop on a failed measure. A simulated state that gives no edge in the predicted direction still stops the characterisation with the cell, pin, state and point named.

.. list-table:: Side states per related pin
   :header-rows: 1

   * - cell
     - pin
     - side states
   * - sg13g2_a21oi_1
     - A1, A2
     - one (the other A high, B1 low)
   * - sg13g2_a21oi_1
     - B1
     - three (``!A1&!A2``, ``!A1&A2``, ``A1&!A2``)
   * - sky130_fd_sc_hd__mux2i_4
     - A0, A1
     - two (S selects the pin, the other data input at 0 or 1)
   * - sky130_fd_sc_hd__mux2i_4
     - S
     - two, negative in ``!A0&A1`` and positive in ``A0&!A1``
   * - sky130_fd_sc_hd__o2bb2ai_2
     - every pin
     - three
   * - NAND2 cells
     - A, B
     - one

Every side state of a pin is screened at five points of the pin's first grid. These are its four corners (the first and the last transition with the first and the last load) and its middle (the fifth transition and the fifth load of eight). All five are grid points, and the grid takes their runs from the cache. Each state runs five points instead of one. The grid's loads end at the least of the states' largest loads. The states of one sense form a group. Where any delay or transition of two states of a group differs by more than 2.5% of the larger at any of the five points, every state of the group runs the whole grid and gets a ``timing`` group of its own with its ``when`` condition. Otherwise the grid runs, for each output edge, the state that has the largest delay of that edge at the most points, one state or two. Where states tie on the count, the one with the larger delay summed over the five points runs, and where the sums are equal too, the first in the order of the input vectors.

We used to screen at the middle alone, which misses states whose order changes across the grid. The two states of sg13g2_mux2_1's A0 agree at the middle, but at 5 ps and 1.38 fF the state A1=1 is 5.9% slower than A1=0, because the internal node of the side input loads the output stage at light loads. With the middle point alone, its table failed signoff's 5% check. The split share is half of that bound, because two states can differ more between the screen points than at them.

Each sense then has a ``timing`` group without ``when`` that holds, at each grid point, the largest delay and the largest transition over the states of its group that ran. Taking each figure on its own matters. The state with the largest rising delay can change across the grid. In a first version that took all figures from that state, mux2i_4's S had a rising transition that jumped from 48 ps to 94 ps between two rows, and the grid still missed by 16 times the bound after three rounds. Refinement follows every table that is written.

A select pin therefore gets two groups without ``when``, one ``positive_unate`` and one ``negative_unate``, as the kit's own library has them, and never one ``non_unate`` group. OpenSTA times both input edges of a ``non_unate`` group by the same table and takes the worst of all groups without ``when``, so a single group holding the slower state of each output edge made S rising to Y falling on mux2i_4 193.5 ps in OpenSTA against 79.8 ps in ngspice at 100 ps and 20 fF (design review row RD1).

Each pin has one ``internal_power`` group, the largest energy of each output edge over every state that ran, which all its groups without ``when`` carry alike.

Tables
------

Each arc has ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` over input transition (index_1) and output load (index_2), and ``rise_power`` and ``fall_power`` over the same grid. The grid starts at 8 x 8, log-spaced from 5 ps to the header's ``default_max_transition`` and from 0.5 fF to the load at which the slower output edge reaches that transition with the slowest input, the least over the pin's side states. That load comes from one session over 0.5 fF times powers of two, interpolated in log between the two loads that bracket it.

A round of refinement looks at every middle point between two neighbours along either axis, at the geometric middle of their index values. The grid predicts the interpolation error there from the curvature of the three grid points on either side (the exact error of a quadratic through them), in units of max(2.5%, 1 ps), half of signoff's bound in both terms. Only middles predicted at more than half the bound are run. On the first rounds of the four cells of release 1, with every middle run, each middle that missed had been predicted at 1.37 times the bound or more, and no middle predicted under half the bound missed by more than 0.55 of it. Where a run differs from the bilinear interpolation of the table by more than the bound, the middle becomes a new row or column, and its runs become its values. At most three rounds are run. An arc whose last round still misses, run or predicted, stops the characterisation with the cell and arc named. A smooth table costs its 64 grid points and nothing more. The prediction cannot see a bend that lies wholly between two grid points and leaves its neighbours straight. Signoff's arcs check, which simulates points between ours, is the gate for such a case.

.. list-table:: Grids of ``make lib`` in the clean-clone CI run of 8a138b6, one row a related pin
   :header-rows: 1

   * - cell
     - pin
     - side states, run
     - ``when`` groups
     - grid
     - rounds
     - grid points
     - largest load
     - worst miss of the middles run
   * - sky130_fd_sc_hd__buf_8
     - A
     - 1, 1
     - 0
     - 10 x 9
     - 2
     - 130
     - 1137 fF
     - 0.94
   * - sky130_fd_sc_hd__inv_2
     - A
     - 1, 1
     - 0
     - 11 x 14
     - 2
     - 218
     - 280.5 fF
     - 0.99
   * - sky130_fd_sc_hd__nand2_1
     - A
     - 1, 1
     - 0
     - 12 x 12
     - 2
     - 179
     - 140 fF
     - 0.98
   * - sky130_fd_sc_hd__nand2_1
     - B
     - 1, 1
     - 0
     - 12 x 12
     - 2
     - 174
     - 139.5 fF
     - 0.88
   * - sky130_fd_sc_hd__o2bb2ai_2
     - A1_N
     - 3, 3
     - 3
     - 10 x 8
     - 2
     - 100
     - 281.3 fF
     - 0.79
   * - sky130_fd_sc_hd__o2bb2ai_2
     - A2_N
     - 3, 3
     - 3
     - 10 x 8
     - 2
     - 107
     - 281.1 fF
     - 0.83
   * - sky130_fd_sc_hd__o2bb2ai_2
     - B1
     - 3, 3
     - 3
     - 11 x 8
     - 2
     - 128
     - 138.6 fF
     - 0.94
   * - sky130_fd_sc_hd__o2bb2ai_2
     - B2
     - 3, 3
     - 3
     - 12 x 12
     - 2
     - 174
     - 138.2 fF
     - 0.96
   * - sg13g2_buf_8
     - A
     - 1, 1
     - 0
     - 11 x 10
     - 2
     - 135
     - 4996 fF
     - 0.96
   * - sg13g2_inv_1
     - A
     - 1, 1
     - 0
     - 12 x 12
     - 2
     - 205
     - 605.5 fF
     - 0.99
   * - sg13g2_nand2_1
     - A
     - 1, 1
     - 0
     - 13 x 12
     - 2
     - 179
     - 447 fF
     - 0.78
   * - sg13g2_nand2_1
     - B
     - 1, 1
     - 0
     - 12 x 11
     - 2
     - 156
     - 449.7 fF
     - 0.98
   * - sg13g2_a21oi_1
     - A1
     - 1, 1
     - 0
     - 13 x 8
     - 2
     - 135
     - 300.5 fF
     - 0.98
   * - sg13g2_a21oi_1
     - A2
     - 1, 1
     - 0
     - 11 x 8
     - 2
     - 115
     - 299.6 fF
     - 1.00
   * - sg13g2_a21oi_1
     - B1
     - 3, 3
     - 3
     - 13 x 11
     - 2
     - 170
     - 297.1 fF
     - 0.91

A grid point costs one run of each edge in each side state that the grid runs, so the composite grid of a pin costs its points times its states. The clean-clone CI run of 8a138b6 (``taskset -c 0,1``, empty HOME and cache, only PATH, HOME, PDK_ROOT and CI in the environment) ran the eight cells of the written libraries at once on two workers, and the step took 5.9 minutes (353 s).

.. list-table:: ngspice work per cell in that run
   :header-rows: 1

   * - cell
     - sessions
     - edge runs
     - mean time points a run
     - seconds an edge run
     - session seconds
   * - sky130_fd_sc_hd__buf_8
     - 14
     - 264
     - 643
     - 0.165
     - 45
   * - sky130_fd_sc_hd__inv_2
     - 14
     - 440
     - 349
     - 0.036
     - 17
   * - sky130_fd_sc_hd__nand2_1
     - 26
     - 714
     - 338
     - 0.038
     - 29
   * - sky130_fd_sc_hd__o2bb2ai_2
     - 138
     - 3102
     - 488
     - 0.140
     - 436
   * - sg13g2_buf_8
     - 14
     - 274
     - 530
     - 0.073
     - 20
   * - sg13g2_inv_1
     - 14
     - 414
     - 302
     - 0.029
     - 12
   * - sg13g2_nand2_1
     - 26
     - 678
     - 311
     - 0.052
     - 36
   * - sg13g2_a21oi_1
     - 60
     - 1540
     - 320
     - 0.069
     - 107

The cells share the two workers, so a cell's wall time says little, and the session seconds (sessions times their mean) are its cost. sky130_fd_sc_hd__o2bb2ai_2 takes 62% of the 702 session seconds, through its 12 side-state grids. No probe of these cells needed a doubled window. Against the run of 846067d, under the old step rule, the runs take up to 9% more time points (o2bb2ai_2 488 against 447, a21oi_1 320 against 293), and the session seconds came out lower, 702 against 831. Run side by side on one machine (see Decks), the rule cost 13% more session seconds. With the code of c67c277, run alone on one core with an empty cache beside 26efc62 on another core of this machine, sky130_fd_sc_hd__buf_8 took 88.3 s against 396.4 s, 4.5 times faster.

The five-point screen costs no edge runs of its own in these cells. Every pin with several states of one sense now splits, so each screen point is a grid point of a state that runs the grid, and the grid takes it from the cache. The split at 2.5% added o2bb2ai_2's third state of B1 and B2 to their grids, 620 edge runs (3102 against 2482 with the one-point screen at 5%), about 87 session seconds at this run's 0.140 s a run, or 0.7 minutes on two workers. sky130_fd_sc_hd__mux2i_4, which the e2da117 run characterised in 2092 edge runs, is left out of the library (see What signoff found).

The last column is the worst miss of the last round of refinement, in units of max(2.5%, 1 ps), so 1 is refinement's bound. It is taken over the middles along one axis, between two neighbouring grid points at a grid value of the other axis: the miss of a run where refinement ran the middle, and the predicted miss, at most half the bound, where it did not. So every figure above 0.5 in the column is a run. Other points between grid points, such as the centre of a grid cell, are neither run nor predicted, and can miss by more: sky130_fd_sc_hd__inv_2's ``cell_fall`` misses by more than refinement's bound at the centre of a cell of its last transition interval, in a run of grid-cell centres on the code of 7424493 outside the benches. Signoff's arcs check simulates points between ours and holds them to its own bound. The characterisation log still calls this figure the worst miss between points.

Pins, leakage and energy
------------------------

Input pin capacitance is the charge that the input source delivers over a rising and over a falling edge, divided by the swing, with 50 ps and 5 fF and every other input at 0. In that state a pin of a series stack cannot switch its stack, so the output or the stack's inner node stays still and no Miller charge flows, and it draws less charge than in a state where it switches the stack, as it does in a timed path. In the written libraries these are nand2_1 A and B in both kits, sky130_fd_sc_hd__o2bb2ai_2 A1_N and A2_N, and sg13g2_a21oi_1 A1 and A2. The list comes from a run of this measure in every state of the other inputs on the code of 7424493, outside the benches. A path through such a pin is timed fast, and the timed-paths row of ``signoff/pending`` says where the written sky130hd library already misses the specification's bound. ``rise_capacitance`` and ``fall_capacitance`` are the two, and ``capacitance`` the larger. Each charge window opens 50 ps before its ramp, in the quiet time, because a window opening on the ramp's first corner lost part of ngspice's first step there and read a plain 4 fF capacitor as 3.992 fF on the falling edge. A second deck measures the same charge through a 0 V source in series with the pin (``tests/test_cells.py::test_capacitance_against_sense_source``). The two read the same branch, so they agree to 1e-6. That checks the sign and the branch of the measure, not the device model. The scale of the measure is checked by hand on a subcircuit that holds only a 4 fF capacitor on its input (``tests/test_measure.py::test_capacitance_of_a_plain_capacitor``, both decks, both edges within 1% of 4 fF and within 1e-3 of each other), and leakage on a subcircuit of two resistors, whose power is V^2/R per source (``test_leakage_of_resistors``).

Leakage is the power that every source delivers per input state, from a DC operating point. The sources at 0 V deliver none. The leakage taken off the internal energy is a mean supply current over the quiet end of each edge's window, because a sample at one time point rang with the integration. On ihp-sg13g2 the input held high carries gate current into the cell (21 pA for sg13g2_inv_1, 25 pW), which the kit's tables count too, so we count it. ``cell_leakage_power`` is the mean of the states.

Internal energy per edge is the supply energy over the edge's window less the load's C V^2 where the supply charges the load, less leakage times the window. The energy of a falling output can be negative: the rising input pushes charge back into the supply through the gate-to-supply capacitance (-3.78 fJ for sky130_fd_sc_hd__inv_2 at 50 ps and 5 fF). The sum of the two edges is positive.

Liberty
-------

``osric/liberty/`` reads the kit library's header with liberty-parser, from the text before the first cell group: units, thresholds, derate, nominal process, voltage and temperature, operating conditions and defaults. The cell tables of the kit library are never read. The ``voltage_map`` keeps the kit's entries and adds ``VDD`` at the nominal voltage and ``VSS`` at 0 where they are missing, because OpenSTA looks the supply up by the name ``VDD``. A Jinja2 template writes the library with Liberty's own names, one ``lu_table_template`` per table size, because ABC crashed on a template without an index. Each table carries its own index. The first line names the command and the commit that made the file. ``lib/KIT/CORNER.lib`` holds a copy of each library as it was written by that command.

Every output pin carries ``max_capacitance``, the largest load of its tables. That is the load at which the slower output edge reaches ``default_max_transition`` with the slowest input (see Tables), and any load past it would be extrapolated. A cell with several arcs takes the least of their largest loads to keep every arc's tables inside the limit. The value is written with the six digits of the table index and reads the same as the last ``index_2`` entry (4.998 pF for sg13g2_buf_8 in ``lib/``). A cell without an arc, or an arc whose tables do not share one load axis, stops the writer with the cell named.

The header's ``default_max_capacitance`` is copied from the kit as it stands. The IHP header gives 0.3 pF, although our tables for sg13g2_buf_8 reach 4.998 pF, and the sky130A header gives none. OpenSTA 3.1.0 (``sta`` on PATH) checks our pins against their own ``max_capacitance`` and does not fall back on the default. With the pin attribute taken out of the library it reported no capacitance check at all, even for a 25 pF load on the IHP header. Note that ``report_check_types -max_capacitance -violators`` compares the slack with zero to within 1 fF, so a load less than 1 fF past the limit is not listed. The tests in ``tests/test_liberty.py`` therefore run their tables out to 2500 fF and place the loads 0.1% (2.5 fF) either side of the limit.

Yosys and OpenSTA
-----------------

``python -m osric bench mapping --kit KIT`` (``make mapping``, run by CI after ``make lib``) has Yosys map ``tests/cases/mapping/mux_aoi.v``, a 4-bit two-way multiplexer beside an and-or-invert term, onto the library we wrote (``read_liberty -lib``, ``synth``, ``abc -liberty``), and fails on any cell that the library does not define, any Yosys internal cell left over, or any warning. ABC refuses a library of two cell classes, which is why each kit carries a NAND2. OpenSTA then links ``every_cell_KIT.v``, a hand-written netlist that instantiates every cell of the library once, and every library cell must be among its instances. Yosys mapped the design onto 3 sky130_fd_sc_hd__inv_2 and 14 sky130_fd_sc_hd__nand2_1, and onto sg13g2_a21oi_1, sg13g2_inv_1 and 12 sg13g2_nand2_1 (libraries of 50bb731). It never picked sky130_fd_sc_hd__mux2i_4 or __o2bb2ai_2, so the link of the hand-written netlist is what shows that OpenSTA takes them. The netlist holds one instance of each cell of the written library, so mux2i_4 has none while it is left out (see What signoff found).

Yosys hands ABC its script as ``source TMPDIR/yosys-abc-XXXXXX/abc.script`` through a pipe, and ABC echoes the line through readline. Where TERM is unset, empty or ``dumb``, as under cron or in a container without a terminal, readline scrolls a line wider than 80 columns sideways, and Yosys then waits on ABC's output until the bench's 120 s time-out. That happened with a TMPDIR of 36 characters or more, which every run folder under a build folder has. The bench therefore gives Yosys and OpenSTA ``TERM=dumb`` and ``COLUMNS=8192``, whatever the caller has, and readline takes that width when it writes to a pipe. ``tests/test_mapping.py::test_bench_maps_whatever_terminal_the_caller_has`` runs the bench with TERM removed, empty, ``dumb`` and ``xterm`` into a build folder whose path is over 80 characters.

What signoff found
------------------

.. list-table:: Signoff in the clean-clone CI run of 8a138b6
   :header-rows: 1

   * - kit
     - logic
     - liberty
     - arcs
     - median error against the kit's tables
   * - sky130A
     - 4 of 4
     - 16 of 17, the missing sky130_fd_sc_hd__mux2i_4 listed
     - 186 of 186
     - 11.7% of 7012 entries (at most 25%), sky130_fd_sc_hd__buf_8 furthest at 16.6%
   * - ihp-sg13g2
     - 4 of 4
     - 16 of 16
     - 104 of 104
     - 5.0% of 3768 entries, sg13g2_buf_8 furthest at 7.34%

Our tables run faster than the kits'. The kits' tables were probably made from extracted netlists, while signoff and we simulate the plain ones. Signoff's limit is on each kit's median over all its cells, and the specification bounds each cell's median as well, at 25% for a plain netlist. ``python -m osric median --kit KIT`` (``make median``, run by CI after signoff) reads signoff's ``models/reference.CORNER.csv`` and fails when a cell of the written library is over that bound. It takes each entry's error as signoff does, |ours - kit| over |kit|, over the cell's delay and transition entries.

.. list-table:: Median error of each cell against the kit's tables, ``make median`` in the clean-clone CI run of 8a138b6
   :header-rows: 1

   * - cell
     - median
     - entries
   * - sky130_fd_sc_hd__buf_8
     - 16.62%
     - 324
   * - sky130_fd_sc_hd__inv_2
     - 5.93%
     - 560
   * - sky130_fd_sc_hd__nand2_1
     - 6.15%
     - 1056
   * - sky130_fd_sc_hd__o2bb2ai_2
     - 12.49%
     - 5072
   * - sg13g2_buf_8
     - 7.34%
     - 288
   * - sg13g2_inv_1
     - 6.34%
     - 360
   * - sg13g2_nand2_1
     - 4.86%
     - 800
   * - sg13g2_a21oi_1
     - 4.30%
     - 2320

sky130_fd_sc_hd__mux2i_4 stood at 25.19% over 3808 entries in the clean-clone CI run of e2da117 and again with the code of 1503a8b, and at 25.17% under the step rule of 8a138b6 (the code of 89c71b5 in a copy whose pending list wrote the cell, judged by ``signoff run --only reference,arcs,liberty,logic``, which passed its 258 arcs items, and ``python -m osric median``), so it is left out of the written library. It stands in ``signoff/pending`` under signoff's key for a missing cell, ``sky130hd:liberty:sky130_fd_sc_hd__mux2i_4/tt_025C_1v80/present``, with that median, which is why signoff's verdict on sky130hd is OPEN and not PASS. ``make lib`` and the step check leave out every cell that such a row names, and ``python -m osric characterise --kit sky130hd --cell sky130_fd_sc_hd__mux2i_4`` characterises it again. The split of side states at 2.5% took sky130_fd_sc_hd__o2bb2ai_2 from 15.68% in the run of e2da117 to 12.49%, because its B1 and B2 now carry a ``when`` group for each state.

The planted fault ``doubled_length`` doubles the channel length of sg13g2_buf_8's output nMOS in the cell copy, and its ``build`` characterises the kit again in signoff's copy, so the damaged copy is what gets simulated. Signoff caught it in the run of 846067d on the leakage of A, 1142 pW in the table against 561.2 pW in ngspice. The fault ``arcs_swapped`` has the Liberty writer swap ``cell_rise`` and ``cell_fall`` on sky130_fd_sc_hd__o2bb2ai_2, whose rising and falling delays differ, and its ``build`` writes the library again in signoff's copy, from the cache. It moved there from mux2i_4 when that cell was left out. Signoff catches it on A1_N's falling delay at 11.29 ps and 46.05 fF, which the table then gives as 225.1 ps against 197.4 ps in ngspice.

Step check
----------

``python -m osric bench steps --kit KIT`` (``make steps`` for both kits, run by CI) runs every related pin at the four corners and the middle of its first 8 x 8 grid three times, in every side state that the grid runs: as the characteriser runs it, over the same windows at a tenth of each edge's maximum step with ``reltol=1e-5``, and at its own step over windows that reach twice as far past the crossing. The fine run keeps ngspice's default ``chgtol`` and ``trtol``, so that it rests on its own small step and not on the error control that it checks. At the characteriser's tolerances and ``reltol=1e-5`` it stopped on a step too small at the ramp's first corner in strong IHP cells outside our lists (sg13g2_inv_8 at 5 ps and 0.5 fF, ``tests/test_steps.py::test_strong_inverter_passes_at_our_step_and_windows``). Delay and transition must agree within max(0.5%, 0.2 ps). Internal energy must agree within 0.5% of its size plus the load's C V^2, because at a large load it is the small remainder of the supply energy less C V^2. The bench prints each cell's worst figure of each kind and check in units of its bound, with the point, and fails past 1. ``tests/test_steps.py::test_coarse_step_fails_the_check`` shows that a maximum step of half the output transition under ngspice's default tolerances fails the step check, and ``test_short_windows_fail_the_check`` that windows of two transitions fail the window check. A figure past its bound passes only while ``signoff/pending`` lists it as ``osric:steps:CELL/KIND_CHECK`` with a reason that begins with its measured ratio (``ratio 1.47: ...``). It fails when it comes out more than 5% worse than that ratio, and a listed figure back within its bound fails too, so that its row is removed.

The multi-input cells miss in one way, and it stands on the list. At 5 ps and 0.5 fF the internal energy of an edge through a series stack keeps growing with the window, because the stack's inner node charges below threshold long after the output has settled. For sg13g2_a21oi_1's A1 the falling energy grows by 0.068 fJ when the window doubles and by 0.23 fJ at 64 windows, against 0.12 fJ measured and a bound of 0.0042 fJ, so no window settles it. sky130_fd_sc_hd__mux2i_4 was the worst case in the run of e2da117, with A0's falling energy (A1 and S low) growing by 0.48 fJ when the window doubled, a quarter of the 1.88 fJ written, because the branch of the mux that S has turned off keeps charging its inner nodes. It is now left out of the library, and its rows with it. The slow ramp into the lightest load, where the delay stood up to 1 ps (0.73%) off a tenth of the step, now passes under the charge tolerance described above, and so does sg13g2_a21oi_1's internal energy at 5 ps and 0.5 fF against a tenth of the step (ratio 1.10 before). Signoff's arcs check passes these cells, whose bound is 5% or 2 ps.

.. list-table:: ``make steps`` in the clean-clone CI run of 8a138b6, worst bound ratio per cell and check over every side state that a grid runs (* listed in ``signoff/pending``)
   :header-rows: 1

   * - cell
     - step: delay
     - step: transition
     - step: energy
     - window: energy
   * - sky130_fd_sc_hd__buf_8
     - 0.075 (A, 5 ps, 1137 fF)
     - 0.25 (A, 5 ps, 1137 fF)
     - 0.095 (A, 1500 ps, 1137 fF)
     - 0.095 (A, 5 ps, 0.5 fF)
   * - sky130_fd_sc_hd__inv_2
     - 0.08 (A, 5 ps, 280.5 fF)
     - 0.4 (A, 86.6 ps, 11.84 fF)
     - 0.12 (A, 1500 ps, 0.5 fF)
     - 0.093 (A, 5 ps, 0.5 fF)
   * - sky130_fd_sc_hd__nand2_1
     - 0.33 (B, A=1, 1500 ps, 0.5 fF)
     - 0.49 (B, A=1, 1500 ps, 139.5 fF)
     - 0.17 (B, A=1, 1500 ps, 0.5 fF)
     - 1.4* (B, A=1, 5 ps, 0.5 fF)
   * - sky130_fd_sc_hd__o2bb2ai_2
     - 0.35 (B1, A1_N=0 A2_N=0 B2=0, 1500 ps, 0.5 fF)
     - 0.43 (B2, A1_N=0 A2_N=0 B1=0, 1500 ps, 138.2 fF)
     - 0.24 (B2, A1_N=0 A2_N=1 B1=0, 5 ps, 0.5 fF)
     - 12* (B2, A1_N=0 A2_N=1 B1=0, 5 ps, 0.5 fF)
   * - sg13g2_buf_8
     - 0.13 (A, 5 ps, 4996 fF)
     - 0.36 (A, 112 ps, 49.98 fF)
     - 0.097 (A, 2507 ps, 4996 fF)
     - 0.011 (A, 5 ps, 0.5 fF)
   * - sg13g2_inv_1
     - 0.18 (A, 5 ps, 605.5 fF)
     - 0.59 (A, 2507 ps, 605.5 fF)
     - 0.1 (A, 5 ps, 0.5 fF)
     - 0.00093 (A, 5 ps, 0.5 fF)
   * - sg13g2_nand2_1
     - 0.15 (B, A=1, 2507 ps, 0.5 fF)
     - 0.53 (A, B=1, 2507 ps, 0.5 fF)
     - 0.14 (B, A=1, 112 ps, 14.99 fF)
     - 2.6* (B, A=1, 5 ps, 0.5 fF)
   * - sg13g2_a21oi_1
     - 0.28 (B1, A1=1 A2=0, 2507 ps, 0.5 fF)
     - 0.59 (B1, A1=0 A2=1, 2507 ps, 297.1 fF)
     - 0.44 (A1, A2=1 B1=0, 5 ps, 0.5 fF)
     - 15* (A1, A2=1 B1=0, 5 ps, 0.5 fF)

Delay and transition do not move at all when the windows grow, because the run takes the same steps through the edge.

Budget
------

The plan set CI a budget of 60 minutes on 2 cores with an empty cache. The clean-clone CI run of commit e197f51 (``taskset -c 0,1 bash .ci/run`` under ``env -i`` with PATH, an empty HOME, PDK_ROOT and CI alone, nothing else running on the machine) took 21.3 minutes (1279 s) and exited 0, with the stage bench added. The clean-clone run of 8a138b6 took 17.0 minutes (1018 s). The run of 91d79de, with the same step rule but the fine run and ``compose`` of rows RV1 and RV2 not yet mended, took 22.8 minutes (1370 s) while a review helper ran ngspice on four other cores of the machine, and its characterisation took 9.6 minutes. The steps of e197f51, against the plan's lines, with the runs of c67c277, 4954cb1, 846067d and 8a138b6 beside them:

.. list-table:: CI on 2 cores, clean clones of c67c277, 4954cb1, 846067d, 8a138b6 and e197f51
   :header-rows: 1

   * - step
     - plan
     - c67c277
     - 4954cb1
     - 846067d
     - 8a138b6
     - e197f51
   * - install and unit tests
     - 4 min
     - 2.6 min (931 tests)
     - 3.5 min (1030 tests and 2 expected failures)
     - 1.9 min (1159 tests and 2 expected failures)
     - 2.4 min (1222 tests and 2 expected failures)
     - 2.6 min (1350 tests and 2 expected failures)
   * - wire report, both kits, Magic included
     - 6 min
     - 6.5 min, over the line
     - 6.9 min, over the line
     - 4.6 min
     - 4.8 min
     - 4.4 min
   * - scale bench at 10^4 nodes and random-tree study
     - 1 min
     - 0.9 min
     - 1.1 min
     - 0.4 min
     - 0.5 min
     - 0.5 min
   * - characterisation at the typical corner
     - 21 min for 10 cells with CCS tables, and the corner sample
     - 1.5 min for 4 cells on two workers
     - 14.7 min for 9 cells on two workers (15.8 min in the run of 25568a6, same code)
     - 7.0 min for 8 cells on two workers, mux2i_4 left out
     - 5.9 min for the same 8 cells, the step rule of row ST1
     - 7.9 min for the same 8 cells, same code
   * - step check, both kits
     - 4 min
     - 0.6 min
     - 3.2 min, every state that a grid runs
     - 1.5 min
     - 0.8 min
     - 1.1 min
   * - Yosys mapping and OpenSTA link, both kits
     -
     - not built
     - 4 s
     - 2 s
     - 2 s
     - 3 s
   * - signoff of signoff/sky130hd.toml, with 4 faults
     - 11 min for all configurations
     - 3.1 min, 3 faults
     - 3.0 min
     - 1.8 min
     - 1.4 min
     - 1.9 min, with the stage bench
   * - signoff of signoff/sg13g2.toml, with 4 faults
     -
     - 3.1 min
     - 3.4 min
     - 2.2 min
     - 1.2 min
     - 1.9 min, with the stage bench
   * - median gate, both kits
     -
     - not built
     - not built
     - under 1 s
     - under 1 s
     - 3 s
   * - stages and timed paths
     - 8 min
     - not built
     - not built
     - not built
     - not built
     - 1.0 min for the 68 stages of both kits (``make stages``), no timed paths

The wire report was over its 6-minute line in the runs of 9dce441, c67c277 and 4954cb1, the last of which shared the machine with other jobs on its other cores. It took 3.7 and 4.6 minutes in the runs of 649c980 and 846067d, with no change to the wire bench since 4954cb1, so its row ``osric:todo:budget/wire_report`` is taken off ``signoff/pending``. In the run of 9dce441 each net took 7 to 22 s of playback in its 37 sessions, and the fork nets took 15 s each.

Characterisation of the eight cells took 7.9 minutes in the run of e197f51, whose characterisation runs the same decks as 8a138b6, 5.9 minutes in the run of 8a138b6, 7.0 minutes in that of 846067d and 6.1 minutes in that of 649c980, against 14.7 and 15.8 minutes for nine cells at 4954cb1 and 25568a6. Most of the difference is sky130_fd_sc_hd__mux2i_4, which is left out of the library, and part of it is the machine, whose edge runs were faster in the later runs (0.165 s in 8a138b6, 0.225 s in 846067d and e197f51, against 0.34 s for sky130_fd_sc_hd__buf_8's 264 runs). The step rule of row ST1 costs up to 9% more time points a run and, side by side on one machine, 13% more session seconds (see Decks). The five-point screen costs no edge runs of its own, and the split at 2.5% added 620 edge runs of o2bb2ai_2, about 0.7 minutes (see Tables). The row ``osric:todo:budget/characterisation`` stands until sky130_fd_sc_hd__ebufn_2, the CCS tables and the corner sample are built and measured against the 21-minute line.
