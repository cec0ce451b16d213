Stages and OpenSTA's delay calculators
======================================

A stage is one driver cell of our library, one drawn net of the wire sample and the kit's inverter at every sink. We run it in ngspice with the driver's and the receivers' transistors and every resistor and capacitor of the extracted tree, and we time the same stage in OpenSTA with our Liberty, a Verilog netlist and our SPEF under each delay calculator that the installed sta lists. Beside them stands the Elmore baseline. Every difference is a finding, ranked by its bound ratio. These are OpenSTA's errors, reported to the designer, and not gates of the project.

The sample
----------

The stages of each kit are fixed in ``tests/cases/stages/KIT.toml``. Each ``[[driver]]`` names the cell, its related pin, the level of every side input and the nets it drives.

.. list-table::
   :header-rows: 1

   * - driver
     - related pin and side inputs
     - nets
   * - sky130_fd_sc_hd__buf_8, sg13g2_buf_8
     - A
     - all thirteen drawn nets of the kit
   * - sky130_fd_sc_hd__inv_2, sg13g2_inv_1
     - A
     - the three 1 mm wires and the four branched trees
   * - sky130_fd_sc_hd__nand2_1, sg13g2_nand2_1
     - A, with B = 1
     - the same seven nets
   * - sky130_fd_sc_hd__o2bb2ai_2
     - A1_N, with A2_N = B1 = B2 = 1
     - the same seven nets
   * - sg13g2_a21oi_1
     - A1, with A2 = 1 and B1 = 0
     - the same seven nets

That gives 34 stages a kit. sky130_fd_sc_hd__mux2i_4 is not in our written library (see ``doc/cells.rst``), so it drives no stage. The bench checks each driver against our Liberty before it runs anything: the pin must be an input, the side inputs must be exactly the others, the output must follow the pin under the stated levels (by the cell's ``function``), and exactly one timing group of the pin may hold under them. That group is the one whose ``when`` is true, or the group without ``when`` where the cell has no state-dependent group for the pin. Its timing sense must agree with the function.

Each stage runs at two input transitions from that group's table: the second value of ``index_1`` (near the fastest) and the middle one, ``index_1[(n - 1) // 2]``. Both lie on the table's grid, so OpenSTA's lookup does not interpolate in transition. On sky130A they are 11.29 ps with 130.2 ps (195.6 ps for inv_2), and on ihp-sg13g2 12.15 ps with 272.2 ps for buf_8 and 174.6 ps for the others.

The ngspice deck
----------------

One session per stage (``osric/spice/templates/stage.sp.j2``) includes the model section of the corner, the cell copies of the driver and the receiver from ``build/cells/KIT/``, and the tree. The driver's related pin gets an ideal ramp, each side input a DC source at its level, and each input edge at each transition is a run of its own, four runs a session. The deck holds its stage as named copies, each with its own driver, network and receivers on the one input. Today there is one copy, the full tree. Port models of our reduced networks will be further copies of the same session, so that they share its time steps.

Each run measures the driver pin and every sink: the delay from the input's threshold crossing to the node's output threshold, and the transition between the slew thresholds over ``slew_derate_from_library``, as a Liberty transition. Every measure must be there. A missing one stops the bench with the stage, the node and the run named, so a run that ends too early can never read as a fast stage.

The run's times come from our Liberty, read at the total load (tree plus the receivers' pin capacitance of the sink edge):

* The maximum step is 0.075 of the driver's output transition there (the characteriser's share), under ``method=gear``, ``reltol=1e-4``, ``chgtol=1e-18`` and ``trtol=1`` as in every arc run.
* The run stops after the ramp (from 10 ps), the driver's table delay, three of its output transitions and twelve Elmore delays of the slowest sink. The wire bench's stop of the ramp plus twelve Elmore delays alone ended before a weak driver's sink switched.

The test ``tests/test_stages.py::test_stage_against_a_ten_times_smaller_step`` holds buf_8 into 1 mm of met1 to a run at a tenth of the step, every delay and slew of the four runs within max(0.5%, 0.2 ps). For this note every stage of both samples was also run at a tenth of the step, on the code of e197f51, by a script that is not in the repository. The worst difference was 0.29 of that bound on sky130A (buf_8 into met2_5mm, the driver pin's falling slew at 130.2 ps) and 0.39 on ihp-sg13g2 (buf_8 into metal4_5mm, the driver pin's falling slew at 272.2 ps). CI does not repeat that run.

The session goes through the characteriser's cache, whose key covers the deck text and every file it reads. One core took 0.90 s for buf_8 into met1_100um and 2.43 s into met1_5mm on sky130A, and 0.50 s and 1.16 s for buf_8 into metal2_100um and metal2_5mm on ihp-sg13g2, each from an empty cache (``taskset -c 0``, code of e197f51). Per kit that is 34 sessions of at most this length and 476 sta processes of about 0.1 s each, under 4 core-minutes for both kits and well under the plan's 8-minute line on 2 cores. In the clean-clone CI run of e197f51, ``make stages`` took 58 s for both kits, 31 s for sky130A and 22 s for ihp-sg13g2 by the report's own clock.

OpenSTA
-------

``osric/sta/timing.py`` writes each stage's Verilog and SPEF (``osric/spef.py``) and runs two sta processes per calculator, each in a folder of its own under ``build/stages/KIT/STAGE/CALCULATOR/``. Both scripts read the Liberty, netlist and SPEF, set ``set_cmd_units -time ps -capacitance fF`` (our libraries count time in ns, and a transition of 50 would otherwise be read as 50 ns), set ``set_case_analysis`` on every side port to the sample's level, and select the calculator. For prima, ``sta::set_prima_reduce_order`` would follow ``set_delay_calculator``, because it is a silent no-op before it. The bench leaves prima at OpenSTA's own order.

* The first process runs only ``report_checks -unconstrained -from drive_in`` with ``-rise_through`` and ``-fall_through`` at every receiver pin, at both transitions, with ``-fields {slew cap input_pins}``. Each sink edge is paired with the ngspice run in which the sink moves the same way. A plain ``-through`` reports only the edge that makes the receiver's output later. The arrival at the receiver pin and its slew are the comparison. A non-zero exit of this process is a failure of the calculator on that stage, recorded with its exit status.
* The second runs only ``report_dcalc`` of the driver's arc. Its Pi model, effective capacitance, table value and slew go into the finding as its breakdown. It exits 139 on every stage under ccs_ceff, and that exit is a note on the finding and no failure.

The calculators come from ``sta::delay_calc_names`` at run time: arnoldi, ccs_ceff, dmp_ceff_elmore, dmp_ceff_two_pole, lumped_cap, prima and unit in the installed sta. A calculator whose printed numbers on a stage and sink edge equal dmp_ceff_elmore's to every digit (six decimals of a ps), over every sink and both transitions, has fallen back to it there. That stage edge is counted and kept out of the calculator's findings. Our libraries hold no CCS tables yet, so prima and ccs_ceff fall back on every stage.

The Elmore baseline
-------------------

For each sink the baseline is the driver's table delay (``cell_rise`` or ``cell_fall`` of the group above) at the transition and the total load, plus the sink's Elmore delay in the tree with the receivers' pin capacitance of that edge at every sink. It has no slew. Past the table's last load the lookup goes straight on from its last interval, as OpenSTA's does.

Findings and the report
-----------------------

A finding holds the net, the driver, the calculator, the sink edge, the sink, the input transition, the delay and slew of OpenSTA (or the baseline's delay) and of ngspice, and the bound ratio, which is the larger of the delay's and the slew's \|error\| / max(5% of ngspice, 2 ps). ``osric/findings.py`` ranks them, largest first. A finding has a place for its remedy, which a later change will fill.

``make stages`` prints per kit the histograms of the signed delay and slew error per calculator and sink edge, the worst and median of each stage's worst bound ratio with the share of stages within bound, the stage edges that fell back and the failed calculators, and the first 25 findings with their breakdowns. It writes ``stage_delay_error.png`` and ``stage_slew_error.png`` under ``build/stages/KIT/``. ``python -m osric bench stages --kit KIT`` prints the same figures as ``name = value`` lines for signoff, whose rows hold only the count of stages (34), the nets left out (none) and the count of calculators (7).

What the stages show
--------------------

The figures below are from the stage report of the clean-clone CI run of e197f51 (``make stages``) and its ``build/stages/KIT/results.json``. The run of 7965e81 printed the same histograms and table. Each cell gives the worst and the median stage bound ratio over the 34 stages and the share of stages within bound.

.. list-table::
   :header-rows: 1

   * - calculator, sink edge
     - sky130A
     - ihp-sg13g2
   * - dmp_ceff_elmore, rise
     - 20.5, 1.04, 0.47
     - 3.71, 0.754, 0.68
   * - dmp_ceff_elmore, fall
     - 6.37, 1.08, 0.50
     - 4.98, 0.463, 0.65
   * - dmp_ceff_two_pole, rise
     - 20.5, 1.30, 0.38
     - 4.18, 0.822, 0.59
   * - dmp_ceff_two_pole, fall
     - 6.37, 1.46, 0.47
     - 3.26, 0.469, 0.59
   * - arnoldi, rise
     - 21.8, 0.591, 0.59
     - 3.02, 0.397, 0.68
   * - arnoldi, fall
     - 7.30, 2.31, 0.32
     - 3.67, 0.803, 0.56
   * - lumped_cap, rise
     - 21.7, 1.22, 0.41
     - 13.2, 0.675, 0.59
   * - lumped_cap, fall
     - 16.1, 1.90, 0.38
     - 14.4, 0.653, 0.59
   * - unit, either edge
     - 20, 20, 0
     - 20, 20, 0
   * - Elmore baseline, rise (delay only)
     - 7.36, 0.419, 0.74
     - 6.85, 1.02, 0.44
   * - Elmore baseline, fall (delay only)
     - 7.62, 1.38, 0.35
     - 7.41, 1.30, 0.41

prima and ccs_ceff fell back on all 68 stage edges of each kit. No calculator failed.

* **Wires under dmp_ceff_elmore.** On buf_8 the delay to the sink is within 5.1% on every net of both kits, and the slew errs most on the 5 mm wires. At 11.29 ps into met1_5mm the rising sink is -5.0% in delay and +19.3% in slew, and the falling sink +24.6% in slew. On ihp-sg13g2 the falling sinks of the 5 mm wires are +24.8% to +24.9% in slew. The 1 mm met1 wire is -2.1% in delay and -2.0% in slew on the rising sink at 11.29 ps.
* **Slews of a multi-input driver.** Every calculator gives o2bb2ai_2 a sink slew about twice ngspice's, 202.5 ps against 100.0 ps into met1_short_tree at 11.29 ps on the rising sink, while its delay is within 1%. OpenSTA sets the driver pin's slew to the largest over all of the cell's arcs, and the arcs from the cased side inputs still count. A probe with ``report_slews`` on the stage's files (not part of the bench) gave ``driver/Y ^ 93.31:202.47``, and 202.4 ps is the arc from B1 falling at an input slew of 0, which case analysis rules out. The A1_N arc's own slew is 94.4 ps (``report_dcalc``). A timer would carry this slew into the receiver's delay.
* **Weak drivers on short trees.** On the falling sink of the 90 um fork trees, dmp_ceff_elmore is 13% to 16% slow for inv_1, nand2_1 and a21oi_1 on ihp-sg13g2, and 11% to 12% for inv_2 and nand2_1 on sky130A.
* **The Elmore baseline.** It overestimates the 5 mm wires by 35% to 38% on sky130A's met1 and met2 and by 27% to 37% on ihp-sg13g2, as the first moment of a distributed line does.
* **unit** gives every arc 1 ps and no slew, so its bound ratio is 20 everywhere.

Not built yet
-------------

Port models of our reduced networks inside the stage, the remedy of each finding, timed paths and the CCS tables that would let prima and ccs_ceff really run are rows of ``signoff/pending``. The stages run at the typical corner only.
