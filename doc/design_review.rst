Design review
=============

These tables carry every finding of the plan's design review and of the reviews and cases raised later, with what the project does about it and the test or run that covers it. Figures in the failing cases of the first table are the reviewers' own measurements as the plan records them. Figures from this project name the test or run that made them. Tests are named by file and function under ``tests/``. Where no test exists yet, the row says so and the part stands in ``signoff/pending``.

First review
------------

The plan's design review came in rounds. Rows DR1 to DR22 are its first two, on the wires and the driver cells. Rows DR23 to DR27 come from its round on stages and OpenSTA (whose other two findings are SR2 and SR3 below), and DR28 to DR32 from its round on characterisation throughput and corners.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - DR1
     - serious
     - A maximum step of a fiftieth of the least Elmore delay needs about 197,000 steps on a 1 mm met1 wire at a 1500 ps ramp, and hours on a 20 um wire.
     - The step is a fiftieth of the shorter of the full ramp and max(largest Elmore delay, 2 ps). Outputs are transconductance sums into 1 Ohm, a deck carries only measured outputs, one session runs all ramps of a model, and only one falling run per net checks the mirror.
     - ``test_playback.py::test_step_rule_against_a_ten_times_smaller_step`` (the chosen step against a ten times smaller one within 0.1%, for the full network and an orthogonal model of order 2, on the 1 mm met1 wire and on the 100 um met1 wire, where the floor of 1% of the ramp from NR4 sets the step) and ``test_step_rule``. The wire bench logs extraction, reduction and playback time per net (``python -m osric report`` in ``.ci/run``).
   * - DR2
     - serious
     - The per-segment resistance check fails every segment with a via unless contact resistance is added, and the capacitance shares cannot meet 1e-9 against Magic's six printed digits.
     - Contact resistance per via cut from the tech file, and capacitance shares within 1e-4 of Magic's total and of the ``.ext`` per-layer area and perimeter.
     - ``test_layout.py::test_via_case_passes`` (a met3 stem with met1 and met2 branches on sky130A, and a Metal4 stem with Metal2 and Metal3 branches on ihp-sg13g2, each resistor with its vias within 2% and the shares within 1e-4), ``test_planted_resistance_error_fails`` (5% on the resistor through a via stack), ``test_planted_capacitance_error_fails`` (1e-3 on Magic's total), ``test_resistance_limit``, ``test_capacitance_limit`` and ``test_layer_geometry_limit`` (just past and just under each limit), ``test_draw_and_extract_via_tree`` (both kits through Magic). The wire bench leaves out a net that fails and gates the count of such nets that ``signoff/pending`` does not list (row ``extraction_checks``).
   * - DR3
     - serious
     - A reduced model that draws no current from its input makes buf_8 see no load (39% low at every order).
     - A stage model is a port drawing i = g_root u - (V^T B)^T z, with receiver pin capacitance at the sinks.
     - Not built yet (``osric:todo:stage/port_model``).
   * - DR4
     - serious
     - ``report_dcalc`` prints nothing for a wire arc and crashes under ccs_ceff, so one sta process for all calculators dies.
     - Wire numbers from ``report_checks``, one sta process per calculator, a crash recorded as a miss, identical results flagged.
     - ``tests/test_timing.py::test_report_dcalc_crash_under_ccs_ceff_is_a_note`` (report_dcalc under ccs_ceff exits 139 and comes back as a note), ``test_sta_exit_is_the_calculators_failure`` (a stand-in sta exiting 1 and on signal 11), ``tests/test_stages.py::test_a_failed_calculator_is_recorded_and_left_out_of_the_findings``. ``python -m osric bench stages`` times every stage under all seven calculators that ``sta::delay_calc_names`` lists, and the stage report lists fallbacks and failed calculators by name (``make stages`` in ``.ci/run``).
   * - DR5
     - serious
     - Release 1 read no SPEF in OpenSTA, so the SPEF fault had nothing to fail.
     - The wire bench reads each SPEF back in OpenSTA and prints the capacitance error and the warning count.
     - The ``spef_cap_unit`` fault in both configurations fails ``spec:spef_capacitance`` on its value (about 999). ``test_spef.py`` reads a hand-built tree back through OpenSTA on both kits and compares the wire capacitance with its total summed by hand (40.0 fF within 1e-6), and fails on a missing sta, a garbled or missing report line and an unannotated driver.
   * - DR6
     - serious
     - Choosing the order at the sinks alone gave q = 2 on a 5 mm met1 wire whose taps 1 mm from the driver needed q = 5 (unseen ratio 12.8).
     - Odd taps are seen with the sinks; even taps, and the sinks at the unseen ramps, are unseen.
     - ``test_playback.py::test_point_sets`` and the order-choice tests. A 5 mm wire on each of the three layers of both kits is in the sample, and ``python -m osric report`` prints the chosen order and the seen and unseen ratios of every net and method.
   * - DR7
     - serious
     - Rescaling W to W^T V = I hid the conditioning and cost up to 3e-4 in the moments, and per-node relative errors blew up near the driver.
     - W stays orthonormal and moment errors are normwise over the outputs. Breakdown was a condition number of W^T V above 1e6, and is now the rounding estimate of rows FV1 and FV2, with W orthonormal in the moment form.
     - ``test_wires.py::test_oblique_5mm_wire_at_order_12`` (every oblique model of the 5 mm met1 wire at q = 12 whose rounding estimate is within the limit meets its moments, and the one built for the sink is recorded as a breakdown), ``test_math.py::test_strap_tree_moment_error_is_normwise`` (a tree whose first nodes' moments are about 3e-7 of the sink's), ``test_rounding_rule_at_the_limit``. The 2 mm met3 wire of the original case is not in the sample yet.
   * - DR8
     - serious
     - A failed moment claim stopped the run, so the projection_transpose fault crashed the bench, which is no catch.
     - Checks never stop a run; the bench prints the worst value of each check and the net, method and order that set it.
     - The ``projection_transpose`` fault in both configurations, run by ``signoff run`` in ``.ci/run``. It fails ``spec:claimed_moments`` on its value.
   * - DR9
     - serious
     - Reading the sky130 models takes about 7 s a deck, so a deck per grid point makes characterisation take 89 minutes.
     - One session per arc and refinement round.
     - Not built yet (``osric:todo:cell/*``).
   * - DR10
     - serious
     - The budget had no line for stages and timed paths.
     - Budget lines for them, stages at the typical corner only.
     - The CI log times every step. Stage budgets are not built yet.
   * - DR11
     - minor
     - The sinks were never measured at the unseen ramps.
     - The sinks at 50, 500 and 1500 ps are unseen points.
     - ``test_playback.py::test_point_sets``.
   * - DR12
     - minor
     - A remedy order in our own model does not change what OpenSTA reports.
     - For prima, the least ``sta::set_prima_reduce_order``; our order beside it.
     - Not built yet (``osric:todo:stage/remedy``).
   * - DR13
     - minor
     - Unstable oblique orders on the pending list would block every release.
     - Unstable and broken-down orders are counted in the report and its histograms; only a net and method with no usable order is a listed miss.
     - ``test_wires.py::test_unstable_oblique_orders_of_the_stem_tree``: on the sky130A tree (``met3_stem_tree``) the oblique models of order 4 built for tap2, tap6 and sink2 have a pole in the right half plane while every model of order 2 is usable. In the wire bench that tree and its ihp-sg13g2 counterpart (``metal4_stem_tree``) choose an oblique order of 2 and are not misses, and the report counts their unstable orders.
   * - DR14
     - minor
     - The ebufn_2 disable arc has no 50% crossing.
     - The disable measure follows signoff's deck for that arc.
     - Not built yet (``osric:todo:cell/sky130_fd_sc_hd__ebufn_2``).
   * - DR15
     - minor
     - Refinement at 2.5% alone added rows for 0.11 ps errors.
     - Refine where the error exceeds max(2.5%, 1 ps).
     - Not built yet (``osric:todo:cell/*``).
   * - DR16
     - serious
     - prima and ccs_ceff fall back to dmp_ceff_elmore without CCS tables and a VDD supply, which neither kit ships.
     - Our libraries carry CCS driver tables and ``voltage_map``; a short-net check proves the CCS path ran.
     - Not built yet (``osric:todo:cell/ccs``).
   * - DR17
     - serious
     - Yosys stops with "Library with only 2 cell classes cannot be used" on a library of buf_8 and an inverter, and ABC aborts on the multi-input drivers alone.
     - NAND2 support cells in both kits, with the mapping test.
     - ``python -m osric bench mapping --kit KIT`` (``make mapping``, run by CI after ``make lib``) maps ``tests/cases/mapping/mux_aoi.v`` (a 4-bit two-way multiplexer and an and-or-invert term) onto each library we write and fails on any cell the library does not define, and OpenSTA links ``every_cell_KIT.v``, a hand-written netlist of every cell of the library. ``tests/test_mapping.py::test_committed_sample_maps_the_design`` (both samples in ``lib/``), ``test_library_of_two_cell_classes_is_refused``, ``test_design_maps_onto_three_library_cells``, the garbled, truncated and missing library cases and the foreign-cell cases of the same file. ``tests/test_liberty.py::test_abc_maps_a_design_onto_the_library`` maps an and-or design onto a hand-made library of an inverter, a NAND2 and a buffer.
   * - DR18
     - serious
     - The sky130 header maps no ``VDD``, and the IHP header has no voltage_map, so OpenSTA's ccs_ceff fails and prima falls back.
     - The library keeps the kit's voltage_map entries and adds ``VDD`` at the nominal voltage and ``VSS`` at 0 where missing.
     - ``tests/test_liberty.py::test_opensta_reads_the_library_cleanly_and_finds_vdd`` and ``test_opensta_sees_no_vdd_without_our_entry`` (each kit's header, ``sta::liberty_supply_exists VDD``), ``test_sky130_header_keeps_its_supplies_and_adds_vdd``, ``test_ihp_header_gets_vdd_and_vss_from_nom_voltage``.
   * - DR19
     - serious
     - A fault that damages only the cell copy left the deck text and the model files alone, so every point hit the cache and the fault was not caught.
     - The cache key covers the bytes of every file the deck reads, the cell copy included. The ``doubled_length`` fault's ``build`` characterises the kit again in signoff's copy.
     - ``tests/test_cells.py::test_changed_copy_changes_the_key``, ``test_deck_files_cover_models_and_copy``. The ``doubled_length`` fault in the ihp-sg13g2 signoff configuration.
   * - DR20
     - serious
     - Side states in which the related pin cannot move the output give no crossing, and the session stops.
     - Only side states in which the DC function lets the pin move the output are simulated.
     - ``osric/cells/characterise.py`` (``side_states``, ``plan_pin``). ``tests/test_characterise.py::test_side_states_of_an_and_or_invert``, ``test_side_states_of_a_select_pin_have_both_senses``, ``test_floating_output_is_no_side_state``, ``test_plan_screens_every_state_once_at_five_grid_points``, ``test_when_split_just_past_and_just_under_two_and_a_half_percent``, ``test_slowest_state_of_each_edge_at_most_points_in_both_orders``, ``test_plain_group_holds_the_largest_figures_at_each_point``. ``tests/test_cells.py::test_side_states_from_the_kits_cells`` (DC runs of sg13g2_a21oi_1 and sky130_fd_sc_hd__mux2i_4), ``test_state_in_which_the_pin_cannot_move_the_output_fails`` and ``test_side_state_against_ten_times_smaller``.
   * - DR21
     - serious
     - ebufn_2's disabled output sits at 0.45 V or 1.35 V in DC, so a function from DC reads a driven level.
     - Each vector runs with a 1 MOhm pull to each rail; an output that follows the pull floats.
     - The pulls are in the logic deck, and ``tests/test_cells.py::test_function_of_each_cell`` finds the nine cells driven at every vector. ebufn_2 itself is not built yet (``osric:todo:cell/sky130_fd_sc_hd__ebufn_2``).
   * - DR22
     - minor
     - Pin capacitance by charge over swing (4.11 fF for inv_2) cannot be judged by a tolerance on summed device capacitance.
     - A second deck measures the same charge through a series sense source.
     - ``tests/test_cells.py::test_capacitance_against_sense_source`` (sg13g2_inv_1 within 1%). Both decks read the same branch, so this catches a wrong sign, branch or swing, not a wrong device model.
   * - DR23
     - serious
     - ``report_checks -through SINK`` reports only the edge that makes the receiver's output later, so a falling sink was compared with ngspice's rising run.
     - Each sink is reported with ``-rise_through`` and ``-fall_through``, each against the ngspice run of the same sink edge.
     - ``tests/test_timing.py::test_sink_numbers_match_the_report_read_by_hand`` (both edges of one sink read from a captured report against the same numbers written into the test), ``test_broken_path_names_stage_calculator_and_sink`` (a missing sink line fails), and the bench's pairing by sink edge in ``tests/test_stages.py::test_a_result_equal_to_every_digit_falls_back_and_one_digit_off_does_not``.
   * - DR24
     - serious
     - ``report_dcalc`` on a cell arc crashes under ccs_ceff, so a crash counted as a miss would make ccs_ceff a miss everywhere.
     - One sta process for ``report_checks`` and another for ``report_dcalc``, whose crash is a note on the finding.
     - ``tests/test_timing.py::test_report_dcalc_crash_under_ccs_ceff_is_a_note`` (the crash of the second process leaves the first one's numbers), and the stage report of both kits, where every ccs_ceff finding would carry the note.
   * - DR25
     - serious
     - A stop time of the full ramp plus 12 Elmore delays ends a stage's run before a weak driver's sink switches.
     - Decks with transistors add the driver's delay and three output transitions from our Liberty, and a missing measure stays an error.
     - ``tests/test_stages.py::test_run_times_by_hand`` (stop and step of each run by hand) and ``test_a_run_that_stops_before_the_sink_settles_fails`` (a stop without the Elmore and transition terms fails on a named measure).
   * - DR26
     - serious
     - OpenSTA takes the CCS path only inside the ``output_current`` axes, so past them ccs_ceff and prima give dmp_ceff_elmore's numbers without a word.
     - The CCS axes reach past the sample's largest load and transition, and a result equal to dmp_ceff_elmore's to every digit is marked as fallen back.
     - The marking: ``tests/test_timing.py::test_fallen_back_needs_every_printed_digit`` and ``tests/test_stages.py::test_a_result_equal_to_every_digit_falls_back_and_one_digit_off_does_not`` (a calculator equal to every printed digit is marked per stage and edge and kept out of the findings, one that differs in the last printed digit is not). Our libraries have no CCS tables yet, so prima and ccs_ceff fall back on every stage and edge of both kits (stage report in ``.ci/run``). The CCS axes are not built yet (``osric:todo:cell/ccs``).
   * - DR27
     - serious
     - One session per stage costs about 1,000 core-seconds for the sky130A stages.
     - One session per driver holds all its stages, both edges and every port-model order.
     - Replaced by DR35 below.
   * - DR28
     - serious
     - The characterisation line assumed about 2,000 runs a kit at 0.1 s, but an arc that gains no row cost 176 runs and a grid 251 to 469. At 1500 ps and 0.5 fF sky130_fd_sc_hd__buf_8's point held 30 ns of simulation.
     - Each edge is a run of its own, with its ramp from 10 ps, and its window ends eight times the larger of the output transition and half the delay after the later of its input ramp's end and its output's crossing, all from the probe run. Windows of eight output transitions alone were tried first and left the falling edge's internal energy of sky130_fd_sc_hd__buf_8 12% to 18% short at light loads, where the small first stage settles long after the output, so the half delay stands for the inner stages (within 0.08% of windows four times as long on both buffers' grids). A between-point is run only where the grid's own curvature predicts half the refinement bound or more, which every middle that missed on the first rounds of the four cells had passed (the least at 1.37). The largest load is searched with probe runs and only its bracket is measured. Sessions run side by side on one worker a core, in one process for both kits, and decks include the files of their model section instead of the ``.lib`` line.
     - ``tests/test_measure.py::test_window_against_the_output_settling``, ``test_window_exactly_at_the_limit``, ``test_window_by_hand`` (the delay or the transition setting it) (each edge, both orders of the transitions, just past, at and inside the limit), ``tests/test_steps.py::test_short_windows_fail_the_check`` and the window check of ``make steps`` in CI, ``test_cells.py::test_bracket_moves_when_the_probes_were_off`` (probes 25% short and 150% long), ``test_table.py::test_bilinear_surface_runs_no_between_point`` (64 runs on 8 x 8), ``test_bend_gets_its_row_and_column_in_the_interval_of_the_knee``, ``test_screen_just_past_and_under``, ``test_prediction_by_hand_on_a_quadratic``, ``test_characterise.py::test_points_are_split_into_sessions``, ``test_measure.py::test_sessions_wait_for_a_job_slot``, ``tests/test_sections.py`` (both kits' sections against the ``.lib`` line, the same files and the same leakage at every printed digit). The times are in ``doc/cells.rst``.
   * - DR29
     - serious
     - A maximum step of a tenth of the shorter output transition missed the check against a ten times smaller step (sky130_fd_sc_hd__inv_2 at 1500 ps and 281 fF, a rising transition 4.3 ps long against a 3.86 ps bound).
     - ngspice's truncation-error control (``method=gear``, ``reltol=1e-4``) under a maximum step of 0.045 of the edge's output transition from the probe run, run again at 0.045 of the measured one when that is over a twentieth, and no step from the input ramp. ``python -m osric bench steps`` holds every arc at the corners and the middle of its first grid to a run at a tenth of that step with ``reltol=1e-5``, within max(0.5%, 0.2 ps), and CI runs it for both kits.
     - ``tests/test_measure.py::test_refined_step_is_checked`` (1.001, 1.0 and 0.999 of the share, on either edge), ``test_step_share_of_the_input_ramp_is_no_rule``, ``tests/test_cells.py::test_point_against_the_old_fine_step_rule`` (one inverter a kit within 0.5%), ``test_step_against_ten_times_smaller``, ``tests/test_steps.py::test_coarse_step_fails_the_check`` (half a transition fails the check), ``test_inverter_passes_at_our_step``, and ``make steps`` in CI.
   * - DR30
     - serious
     - Signoff runs a configuration's benches once per corner, side by side in one build folder, so three corners ran the wire bench three times at once.
     - The slow and fast libraries go into a second configuration per kit, with its cells and no benches.
     - Not built yet: the corner libraries stand in ``signoff/pending`` (``osric:todo:corner/*``). Both kits' slow and fast model sections resolve already (``tests/test_sections.py::test_slow_and_fast_sections``).
   * - DR31
     - minor
     - A stage row with ``corners = ["tt"]`` fails, because signoff names corners by their library names.
     - Rows name the configuration's typical corner (``tt_025C_1v80``, ``typ_1p20V_25C``).
     - The stage rows of ``signoff/sky130hd.toml`` and ``signoff/sg13g2.toml`` (``stages``, ``stage_nets_left_out``, ``stage_calculators``) name them, and ``signoff validate`` reads both files. The bench stops with an error at any other corner that ``SIGNOFF_CORNER`` names.
   * - DR32
     - minor
     - ``prepare()`` rewrote the cell copy for every corner, and from six threads one session read an empty copy.
     - Every cell is copied once, before any session starts, through a temporary file and a rename.
     - ``tests/test_characterise.py::test_every_copy_is_written_before_any_cell_runs``. The ``doubled_length`` fault's patch follows the new copy step.
   * - DR35
     - serious
     - One session per driver puts hundreds of stage copies into one transient, each at the finest step of the lightest stage up to the stop of the heaviest, about 19 minutes of one core for buf_8.
     - One session per stage, its network and later its port models as copies sharing one time scale, each input edge a run of its own. The stage line is set from one driver's sessions on the shortest and the longest net.
     - ``tests/test_stages.py::test_stage_against_a_ten_times_smaller_step`` (buf_8 into 1 mm of met1, every delay and slew of the four runs within max(0.5%, 0.2 ps) of a tenth of the step). The deck takes copies by name (``stage_deck``), one copy today. Session times of buf_8 into the shortest and the longest net are in ``doc/stages.rst``.
   * - DR38
     - serious
     - The wire bench deleted each net's Magic files and drew it again, so a stage bench started beside it in one build folder could find no ``rctree.json``, and two benches drawing one net ran Magic in one folder.
     - Every net is drawn and extracted in a fresh folder, renamed whole to a folder named by the digest of its inputs, and the net's place is a symbolic link to it, replaced atomically. A net is drawn again only when that digest changes. Both benches call ``osric.layout.build_net``.
     - ``tests/test_drawing.py`` (two threads and two processes drawing one net at once, one digest folder and no Magic run in it; a reader that keeps opening the tree while the net is redrawn after a spec change never misses the file; an unchanged net runs no Magic; a stored extraction failure is raised again).
   * - DR44
     - serious
     - Without case analysis OpenSTA takes the slowest ``when`` group while ngspice runs one state, so a stage through o2bb2ai_2 shows the state's difference as a calculator error.
     - Side inputs are tied to the sample's stated levels in the deck, and the sta scripts set ``set_case_analysis`` on the same ports.
     - ``tests/test_timing.py::test_case_analysis_picks_the_when_group`` (o2bb2ai_2 A1_N into a fork tree with A2_N = B1 = B2 = 1 under dmp_ceff_elmore), ``tests/test_stages.py::test_arc_takes_the_group_whose_when_holds`` (the Elmore baseline and the run times read the same group).

Second review
-------------

These cases were raised by reading the plan and the specification. The oblique case was then reproduced by the wire bench.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - SR1
     - serious
     - An unstable oblique model at an unseen tap dropped out of the gate, which then passed on the remaining outputs. The wire bench shows exactly this on both 1 mm wires, where the q = 3 model built for tap6 is unstable while the seen outputs choose q = 3.
     - An order needs a usable model and a measured value at every seen output. An unseen output with no usable model at the chosen order makes the net and method a miss, whose gated delay and slew figures have no finite value, so both oblique rows fail until the pair is listed.
     - ``test_playback.py::test_unseen_output_without_model_is_a_miss``, ``test_missing_seen_point_blocks_order``. The two 1 mm wires stand in ``signoff/pending`` as ``osric:miss`` rows.
   * - SR2
     - serious
     - The remedy search ended at our own port-model order, which the designer cannot set in OpenSTA, so a buffer was almost never offered.
     - The port-model order is information only. Whenever no OpenSTA setting brings a finding within bound, the buffer is tried, and offered only if the repeated runs are within bound.
     - Not built yet; the rule is written into ``osric:todo:stage/remedy``.
   * - SR3
     - serious
     - Eliminating the root drops its grounded capacitance from the port model, so the driver sees 75% of a 20 um wire at any order.
     - The root's capacitance is a real capacitor at the port model's driver pin. A test checks that the first moment of Y equals the tree's total capacitance plus the receiver pins.
     - Not built yet; the rule is written into ``osric:todo:stage/port_model``. In release 1 the ideal source drives the root, so its capacitor carries no delay.

Third review: release 1 nets and SPEF
-------------------------------------

The vias, the extraction checks, the capacitance model, the SPEF read-back and a new step floor were put to one reviewer who had the plan, the issue and the proposed changes. The reviewer worked cases in Magic, ngspice and OpenSTA on this machine. The first three rows were found while building, before the review. Every finding is accepted and fixed, except where the last column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - NB1
     - serious
     - A via stack on a labelled junction makes Magic's ``extresist`` add a node of its own (``root.n0``) between the stack and the branches of a met3 stem with two met1 branches, in both kits. A label on the lower pad took its place on sky130A but not on ihp-sg13g2.
     - A layer change sits in the middle of the child's first piece, with a stub on the parent's layer, so that the stack lies inside one resistor between two labels.
     - ``test_layout.py::test_via_case_passes`` and ``test_draw_and_extract_via_tree`` in both kits.
   * - NB2
     - serious
     - A 0.5 um stub beside a 0.3 um sibling on Metal3 left a notch that Magic flags as a Metal3 spacing error (M3.b).
     - The stub keeps the parent's width, and a child on the parent's layer may not be wider than its parent.
     - ``test_layout.py::test_spec_rejects_wider_child_on_the_same_layer``. Every net of the sample draws with no DRC error.
   * - NB3
     - serious
     - Area and perimeter times the layer coefficients miss Magic's total by 2.4e-4 to 3.3e-4 on the four trees of the sample, and by up to 7.5e-4 on a single via stack between two 100 um wires, above the 1e-4 check, because Magic takes off the area of an upper layer over a lower one and fringe that lands on a lower layer or faces the same layer, even on one net.
     - ``osric/layout/capacitance.py`` takes the same three amounts off each piece (see ``doc/nets.rst``). Every net of the sample then matches Magic's total within 3.6e-6.
     - ``test_capacitance.py`` (each cut against a hand calculation, the nearest facing shape in either order, the halo just past and just under), ``test_layout.py::test_capacitance_limit``.
   * - NR1
     - serious
     - A label drawn across the wire puts extresist's node at one end of it. Where a vertical segment has a child going east, Magic adds ``root.n0`` at the corner, in both kits (north then east, and south then east, on one layer and through a via).
     - Node labels are points at the node centre.
     - ``test_layout.py::test_turns_and_widths_extract_as_drawn`` draws every turn on one layer and through vias in both kits.
   * - NR2
     - serious
     - The resistance estimate was off by 5% to 20% where a narrow child leaves a wide parent on one layer (0.14 um from 2 um met1, 9.3% low) and at wide U-turns (20%).
     - A straight child counts the parent's end at the parent's width. Squares were counted from where Magic placed each node along the piece, which at a turn or branch is the edge of the corner, not its centre. Away from vias the estimate was then exact on every case of the review, and across a via stack within 1.5%. Row CR2 replaced the node positions with the rectangles that ``extresist`` cuts, after a three-way fork missed.
     - ``test_layout.py::test_turns_and_widths_extract_as_drawn`` (1e-4 away from vias and 1% across them, and 1e-4 on every piece since row CR2), ``test_resistance_limit``.
   * - NR3
     - serious
     - OpenSTA read a SPEF with ``*R_UNIT 1 OHM`` over values in kOhm, or with every resistor 1000 times too large, with no warning and the same capacitance, so a resistance error had no row to fail.
     - The read-back prints OpenSTA's Elmore delay from the driver to every receiver on each edge, and the wire bench compares it with our tree walk under the receiver's pin capacitance of that edge (``spef_elmore_rel_err``, at most 1e-4).
     - ``test_spef.py::test_elmore_by_hand``, the OpenSTA read-back of a hand-summed tree in both kits, and the fault ``spef_res_unit`` in both configurations, which fails ``spec:spef_elmore`` on its value (0.999).
   * - NR4
     - serious
     - With the old step rule a 100 um wire took 62,600 steps at the 1500 ps ramp and 41 s of playback on 4 cores. With the 1% floor alone the wire bench of both kits still took 6.8 minutes on 2 cores, against the 5-minute line.
     - The step floor is also 1% of the full ramp, and the oblique models of one order share one session. The reviewer's other proposal, a floor of 10% of the ramp, was not taken, because the measured time is now within the line.
     - The wire bench time per kit in the CI log. Measured with both changes on 2 cores (``taskset -c 6,7 python -m osric bench wires``, empty cache): 166 s for sky130A and 151 s for ihp-sg13g2, of which extraction took 26 s and 23 s. The CI log gives the same split for its own run.
   * - NR5
     - minor
     - A net whose extracted network has another shape stopped the whole kit's bench, so a fault run would fail by a crash.
     - Shape mismatches are listed per net like value mismatches. A missing tool, a Magic error or a DRC error still stops the bench.
     - ``test_bench.py`` tests of the listing and its rows.
   * - NR6
     - minor
     - A listed extraction miss hides its net whatever it later fails on, no figure shows that a branched net on several layers was benched, and nets left out were missing from the ranking.
     - The figure ``branched_multilayer_nets`` is gated at 2 per kit, and a net left out ranks first with an infinite ratio. The listed row is still matched by name only, as every ``osric:miss`` row is.
     - ``test_findings.py::test_a_net_left_out_by_extraction_ranks_first``. Matching by name only stays as it is.
   * - NR7
     - minor
     - A parent wider than about 5 um with a child on another layer gave an internal error about overlapping boxes.
     - Such a spec is refused with its reason.
     - ``test_layout.py::test_parent_too_wide_for_the_via``.
   * - NR8
     - minor
     - Two segments leaving the root at right angles were refused as an overlap, with no reason given.
     - At most two segments may leave the root, in opposite directions, and the message says so.
     - ``test_layout.py::test_segments_from_the_root_go_in_opposite_directions``.
   * - NR9
     - minor
     - OpenSTA ignores the ``*D_NET`` total, so a wrong one passes.
     - The total is written from the same sum as the ``*CAP`` entries.
     - ``test_spef.py::test_d_net_total_is_the_sum_of_the_caps``.

Fourth review: set-up, short nets, inner sinks, reduction cost and the cache
----------------------------------------------------------------------------

Five faults were found by running the landed code as a new user would and by feeding it nets from outside the sample. They are the rows FR1 to FR5. The proposed fixes were then put to one reviewer who had the plan, the five cases and the proposed design, and who drew, extracted, reduced and played back cases on this machine. The reviewer's findings are the rows FN1 to FN5. Every finding is accepted and fixed, except where the last column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - FR1
     - serious
     - On a clean clone the README's ``python -m osric report`` stopped with ``ModuleNotFoundError: No module named 'scipy'``, because the install line was a third step in the prose.
     - ``make report`` and ``make test`` build ``.venv`` with the pinned packages when it is missing or older than ``pyproject.toml``, and check that ngspice, Magic, OpenSTA, Yosys and signoff are on PATH and that ``PDK_ROOT`` is set, naming what is missing. ``.ci/run`` calls ``make test``, ``make report``, ``make scale`` and ``make signoff``.
     - ``.ci/run`` on a clean clone with an empty HOME and no ``.venv``.
   * - FR2
     - serious
     - A straight 80 um met1 wire was refused with ``7 nodes lie off the root and the sinks, too few for 8 taps``, so most nets of a routed block were refused.
     - A segment under 100 um is cut into ten pieces, or into fewer where its width, the parent's half width or its via needs longer ones. Segments of 100 um or more keep the 10 um pitch, so the figures of the sample's long wires did not move. A short tree of 95 um joins each kit's sample (``met1_short_tree``, ``metal2_short_tree``).
     - ``test_playback.py::test_short_wire_draws_extracts_and_plays_back`` (20 and 80 um in both kits through Magic and ngspice, the delay at a 1500 ps ramp against the Elmore delay), ``test_layout.py::test_node_pitch``, ``test_short_wire_gets_ten_nodes_and_eight_taps``, ``test_node_names_off_a_whole_micron``, ``test_short_child_of_a_wide_parent``, ``test_spec_rejects`` (lengths off the 0.1 um and 10 um grids). The layout cases were drawn again at the new pitch by ``tests/cases/make_layout_cases.py``.
   * - FR3
     - serious
     - ``RCTree`` refused a receiver pin on a node that the route passes through (``sink 'sink6' at node 'n31' is not a leaf``), on a routed net from a real block.
     - A sink may sit on any node but the root. The leaf rule had no physical reason.
     - ``test_math.py::test_sink_on_an_inner_node_by_hand`` (Elmore delays 41, 50 and 60.5 ps by hand, every method's claims at q = 1 to 3), ``test_playback.py::test_sink_on_an_inner_node_plays_back`` (the full network and an orthogonal model against an integration), ``test_spef.py::test_opensta_reads_a_receiver_on_an_inner_node``, ``test_math.py::test_sink_on_an_unknown_node_is_named``.
   * - FR4
     - serious
     - ``Reducer`` turned G and C into dense matrices. An RC line of 10^4 nodes took 24 s and 1.6 GiB to reduce by all three methods at q = 12 on one core (``osric/scale.py`` run against the code before the change), and 10^5 nodes could not be reduced.
     - G and C stay sparse through the Arnoldi products, the projections and the generalized-inverse columns. ``python -m osric bench scale`` (``make scale``) reports time, peak memory and the worst claimed-moment error per size, and fails above 1e-6. On one core 10^5 nodes take 4.5 s and 246 MiB (``make scale`` on this machine), against the figure of 10 s and 1 GiB. The wire bench of the code before these repairs, run beside the new one on both kits, gave the same measured delay on every point of every net that both hold. The one gated figure that moved was ``moment_rel_err``, from 2.08e-7 to 2.03e-7 (the hand-built tree's oblique model of order 10 for sink4), by the rounding of the sparse products.
     - ``tests/test_scale.py``, ``test_cli.py::test_scale_bench_prints_figures_and_fails_on_a_bad_size``. CI runs ``make scale NODES=10000`` and prints the figures.
   * - FR5
     - serious
     - One cache entry overwritten with ``garbage{`` stopped the bench with ``Expecting value: line 1 column 1 (char 0)``, naming no file.
     - An entry that is not JSON, has other outputs or holds a value that is not two finite numbers is reported on stderr with its path, removed and run again. Nothing else in the cache is touched. Measures come back in point order, whichever came from the cache.
     - ``test_playback.py::test_unreadable_cache_entry_is_removed`` (garbled, empty, a missing or an unknown output, NaN, one number, text, not an object), ``test_bench_runs_again_over_unreadable_entries`` (the hand-built tree's figures equal those of a clean run, and every other entry is unchanged byte for byte).
   * - FN1
     - serious
     - The scale bench read ``ru_maxrss``, which a child started from a large parent inherits. A child that allocates nothing under a 1.5 GiB parent reported 1514 MiB, and the memory test failed in the full suite.
     - The peak is Linux's ``VmHWM`` from ``/proc/self/status``, which starts afresh at exec. A missing or garbled status is an error.
     - ``test_scale.py::test_peak_memory_against_a_known_allocation`` (256 MiB seen from a child of a parent that holds 512 MiB), ``test_peak_memory_by_hand``, ``test_peak_memory_from_a_garbled_status``.
   * - FN2
     - serious
     - With the via half a pitch into a short child, the lower pad came nearer to the parent's edge than the parent layer's spacing (an 8 um met1 child off a 0.28 um met2 trunk, a 9 um Metal2 child off a Metal4 stem). The plan passed and Magic found 4 DRC errors (met2.2, M4.b), which stopped the whole bench.
     - A pad wider than its stub must lie at least the parent layer's spacing from the parent's edge (0.14 um for met2, 0.21 um for Metal4, from the tech file's DRC section). A short segment whose via does not fit a tenth of its length takes fewer, longer pieces, and is refused with the reason when no count fits.
     - ``test_layout.py::test_short_child_that_changes_layer`` and ``test_short_child_that_changes_layer_draws`` (8.8 um takes ten pieces and 8.7 um six on sky130A, 10 um ten and 9.9 um nine on ihp-sg13g2, each drawn clean and extracted), ``test_via_pad_must_fit_in_the_first_piece``, ``test_child_with_fewer_pieces_for_its_via``, ``test_child_too_short_for_its_via``.
   * - FN3
     - serious
     - The Makefile built ``.venv``, but signoff runs ``python -m osric``, which resolved to a Python without SciPy. make also runs recipes with ``/bin/sh``, which cannot ``source``.
     - ``make signoff`` puts ``.venv/bin`` first on signoff's PATH. Every recipe calls the environment's programs by path.
     - ``.ci/run`` calls only make targets, as the README writes them.
   * - FN4
     - minor
     - At q = 12 the oblique model built for the far end of the scale bench's RC line always breaks down (condition number of W^T V 1.29e6 to 1.3e6), so the moment figure never covers the sink and did not say so.
     - Every left-out model is printed with its reason. The model is a breakdown by the same rule as in the wire bench, so its claims are not gated.
     - ``test_scale.py::test_child_run_reports_every_model`` (the sink's oblique model is left out at 10^3 nodes, by the rule of row FV1), ``test_moment_limit``.
   * - FN5
     - minor
     - ``Cache.put`` renames without an fsync, so an entry can reach the disk empty when a machine stops.
     - Not taken. Such an entry now costs one rerun of its point, while an fsync on each of some 2,400 writes per kit would cost more than the rare rerun.
     - An empty entry is run again in ``test_playback.py::test_unreadable_cache_entry_is_removed``.

Fifth review: oblique rounding and the bench's gates under mutation
-------------------------------------------------------------------

Two weaknesses of the wire bench's own checks came in as one issue, with a routed net from a real block and a mutation run of the landed code. They are the rows MV1 and MV2. The routed net of MV1 is not in the project, so random trees stand in for it. The proposed fix of MV1, a left basis in the moment form and a rounding estimate as the breakdown rule, was put to one reviewer who had the plan, the issue and the proposal. The reviewer ran it beside the old code in a copy on this machine, on random trees of seven families, the sample's sky130A nets and the scale bench's lines, with planted faults and 50-digit checks. The reviewer did not run pytest, ngspice or signoff. The findings are the rows FV1 to FV5. Row FV6 was found afterwards by signoff in the clean-clone CI run, and its fix was not put to a reviewer. The method is described in ``doc/reduction.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - row
     - severity
     - failing case
     - fix
     - test or run
   * - MV1
     - serious
     - On a routed net of 33 nodes and 16 sinks, the oblique model of order 12 built for one sink missed its claims at the other outputs by up to 1.02e-6, while the condition number of W^T V was 1.3e4, far under the breakdown limit of 1e6. On the 120 trees of ``tests/cases/random_trees.toml`` the old code kept 20 oblique models that missed, the worst by 6.1e6 (``random_111``, q = 5 for s33).
     - The oblique left basis is orthonormal in the moment form, so Gr = W^T V without G in it. A model whose rounding estimate eps cond(Gr) max over the claims of g^k s_k is above 1e-8 is a breakdown, where g is the model's slowest time constant over the network's and s_k the scale of a target-only claim. The condition limit on W^T V is gone. On the 120 trees no kept model misses, the worst at 2.0e-8, with 9406 breakdowns against 8964.
     - ``make trees`` in CI prints the breakdowns per order and fails on a miss. ``test_trees.py`` (the tree generator and its ranges, a refused study file, the verdict just past the moment limit, the worst pick in both orders, a method that always broke down, a small study counted), ``test_math.py::test_rounding_estimate_by_hand``, ``test_rounding_estimate_takes_the_worst_claim`` and ``test_rounding_estimate_takes_the_slowest_pole`` (both orders), ``test_rounding_estimate_never_shrinks_for_fast_poles``, ``test_rounding_rule_at_the_limit`` (cond(Gr) either side of the limit), ``test_slowest_time_constant_of_a_two_node_line_by_hand``, ``test_moment_form_is_the_projection_of_the_plan``, ``test_routed.py`` (nine routed nets of the gcd block). The ``projection_transpose`` fault, moved to the new Cr line, in both signoff configurations.
   * - MV2
     - serious
     - Five single-site mutants passed the whole suite and would pass signoff: the PSD check taking the largest ratio, every slew figure printed as 0.0, the orders cut to 1 ... 10, a numerically singular Cr not marked as a breakdown, and the MNA shape check accepting one matrix of the wrong size.
     - The bench's checks and its reduction loop are functions of their own (``new_checks``, ``reduce_net``), so tests reach them without ngspice. A method whose every net is a listed miss prints inf for its delay and slew figures, not 0.0, so nothing to gate cannot pass.
     - ``test_bench.py::test_psd_check_keeps_the_least_ratio`` and ``test_other_checks_keep_the_largest_value`` (both orders), ``test_figures_take_the_worst_delay_and_slew_of_every_method`` (both orders), ``test_listed_miss_is_left_out_of_the_figures``, ``test_method_with_only_listed_misses_has_no_passing_figure``, ``test_reduction_loop_builds_every_method_at_every_order``, ``test_math.py::test_numerically_singular_capacitance_is_a_breakdown`` (Cr of condition number 2/eps and 1/(2 eps), whose poles stay finite), ``test_mna_refuses_one_matrix_of_the_wrong_size`` (G alone, C alone). Each mutant, applied to a scratch copy of commit b1bbf34, fails the whole suite (2, 4, 1, 1 and 2 tests, in the order above). Sixteen further single-site mutants of the rounding estimate, the left basis and the study (a swapped max or min, a lost scale, the old start vector or operator, Br with V, a cut order range, a weakened verdict) each fail ``test_math.py``, ``test_trees.py``, ``test_bench.py``, ``test_routed.py`` and ``test_scale.py`` on a scratch copy. That list of mutants is not kept in the project.
   * - FV1
     - serious
     - With the new basis, W^T V is Gr, whose condition number grows with a line's length while its moments stay accurate (7.5e8 for the far end of the 10^5-node line, against 1.3e6 for the old basis). Under the 1e6 limit the 5 mm met1 wire lost its oblique models of order 12 from tap6 to the sink, all within 4e-10 of their claims, and the sky130A bench's breakdowns went from 3 to 51.
     - The separate condition limit is dropped. The rounding estimate holds cond(Gr) and is the only rule. At q = 12 it leaves out 2, 3 and 4 of the 11 models of the 10^3, 10^4 and 10^5-node lines (the old rule left out one), the far end's only on the 5 mm wire, and 4 and 5 models on the sky130A and ihp-sg13g2 benches (3 before). The reviewer's other proposal, equilibrating Gr before its condition number, was not taken: on six families of random trees it kept 0.7% more models and raised the worst kept error from 3.7e-8 to 3.7e-7.
     - ``test_scale.py::test_child_run_reports_every_model`` (the far end is left out at 10^3 nodes, and nothing nearer than tap7), ``test_wires.py::test_oblique_5mm_wire_at_order_12`` (every model within the estimate meets its claims, the far end's is left out).
   * - FV2
     - serious
     - The first form of the estimate, eps cond(Gr) g^(q-1), kept a model that missed. With resistors from 10 mOhm to 100 kOhm, the oblique model of order 3 for a sink next to the driver missed by 1.15e-6 on its target-only claims m_3 ... m_5, which are judged against the target's own moments, 3e-13 to 2e-17 of the net's largest. Its estimate was under 1e-8.
     - Each claim carries its scale: 1 for a moment claimed at every output, the largest moment over the outputs divided by the target's for a target-only claim. The estimate of that model is 8.1e6. On five families of the review (resistors from 10 mOhm to 100 kOhm, 60-node chains, stars, 40 sinks, three huge resistors), 59,506 models are kept and none misses. The scale was added after this miss was seen.
     - ``test_trees.py::test_target_with_tiny_moments_is_a_breakdown`` (the same tree, its miss, and the estimate without the scale under the limit), ``test_math.py::test_rounding_rule_at_the_limit_through_a_small_target_moment``.
   * - FV3
     - minor
     - With resistors from 0.1 mOhm to 10 MOhm the sparse solves lose the moments themselves. On one tree the orthogonal model of order 2 misses by 1.2e-5 with an estimate of 1e-13, and by 1.3e-5 against reference moments from a walk of the tree, so the basis is off and no rule on the projected matrices sees it.
     - Not fixed. Such spans lie far outside a wire, whose resistors run from a via cut of a few ohms to a few kilohms, and the study's own span (1 Ohm to 3.16 kOhm) is stated with it. The case is kept as an expected failure.
     - ``test_trees.py::test_eleven_decades_of_resistance``, marked xfail (strict), so it fails CI the day it passes.
   * - FV4
     - minor
     - On RC lines whose resistors spread over six decades, orthogonal models already miss their claims (1.0e-6 at 10^3 nodes, 2.1e-6 at 10^4), and the estimate breaks them down from order 2, which is right. On the plain 10^5-node line the orthogonal model of order 12 has an estimate of 3.7e-9, 2.7 times under the limit.
     - No change. ``make scale`` prints every left-out model with its estimate, so a line whose orthogonal model breaks down shows there.
     - ``make scale NODES=10000`` in CI.
   * - FV5
     - minor
     - Details of the rule: the order in g^k must be the model's real order after deflation; a NaN compared with the limit must not pass; the network's time constant depends on the reducer's largest order; the note must say which rule fired; ``breakdown_models`` is printed but not gated.
     - The claims come from the model's real order. The test is ``not estimate <= limit``, so NaN is a breakdown. A reducer of a smaller largest order has a smaller Ritz value, so the estimate only grows. The note reads ``rounding estimate X above 1e-08``. The breakdown count stays a printed figure, and the study prints it per order.
     - ``test_math.py::test_rounding_rule_at_the_limit`` (the note), ``test_check_refuses_a_model_without_time_constant``, ``test_bench.py::test_reduction_loop_builds_every_method_at_every_order`` (orthogonal and generalized-inverse models at every order of the hand-built tree).
   * - FV6
     - serious
     - Found by the clean-clone CI run after the change, not by the reviewer. With the ``projection_transpose`` fault planted, the oblique models of order 1 on the 5 mm met1 wire of sky130A have a pole of 14 ns against the network's 0.77 ns. ngspice failed their slew measure inside the 12 Elmore delays of the run, as it did on the 5 mm Metal2 wire of ihp-sg13g2. The bench stopped on the missing measure, and signoff recorded the fault as not caught, because a crash is no catch. The old construction's faulty models had settled in time.
     - Before playback each model's own response to each ramp is taken at the stop time from its matrices. A model with an output short of the last measured level is left out at that order as ``unsettled``, and its claims still count, so the fault fails ``claimed_moments`` on its value. A missing measure of a model that is played back is still an error. No model of the sample is left out by this check.
     - ``test_playback.py::test_one_pole_that_ends_the_window_short_of_the_slew_level`` (a pole either side of the one that ends the window at 0.8, against the closed form of a ramp response), ``test_every_point_must_settle`` (both orders of the points), ``test_bench.py::test_model_too_slow_to_measure_is_left_out_and_its_claims_still_count``. The ``projection_transpose`` fault in both signoff configurations.

Repairs on landed main 26efc62
------------------------------

Four weaknesses of the landed code came in as one issue, each with the case that shows it. They are the rows CR1 to CR4. The fixes stay inside the plan, so no reviewer was run on them. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - row
     - severity
     - failing case
     - fix
     - test or run
   * - CR1
     - serious
     - On a clean clone on an AMD EPYC host, whose NumPy runs OpenBLAS 0.3.31 with its Haswell kernel, ``make test`` failed in ``test_math.py::test_claimed_moments_on_hand_tree[oblique]``. The oblique model of order 10 for sink4 missed its claims by 1.76e-6. The product marks that model as a breakdown (rounding estimate 0.878 against the 1e-8 limit) and claims nothing for it, but the test held every stable model to its claims. Forcing OpenBLAS's kernel on this machine (``OPENBLAS_CORETYPE``) gave the same failure with the Haswell, Sandybridge, Zen and Prescott kernels, and with Prescott ``test_trees.py::test_target_with_tiny_moments_is_a_breakdown`` failed too, because it asserted that its broken-down model misses (6.6e-7 there, 1.15e-6 with the SkylakeX kernel).
     - The tests hold the product's rule. A model that is not a breakdown meets its claims, and a model that misses is a breakdown. ``test_claimed_moments_on_hand_tree`` also asserts that the model for sink4 is a breakdown, that some model is kept at every order, and that the congruence and generalized-inverse models never break down (their estimates stay under 1e-10). ``test_target_with_tiny_moments_is_a_breakdown`` no longer asserts the miss, and ``test_strap_tree_moment_error_is_normwise`` judges only the models that claim and asserts that none breaks down (estimates up to 2.8e-9). CI prints the BLAS library, version, kernel and thread count under NumPy and SciPy (threadpoolctl).
     - The numerical test files (``test_math.py``, ``test_trees.py``, ``test_routed.py``, ``test_scale.py``, ``test_bench.py``, ``test_findings.py``, ``test_table.py``, ``test_wires.py``) pass with each of twelve OpenBLAS kernels (SkylakeX, Haswell, Zen, Sandybridge, Prescott, Nehalem, Core2, Atom, Bulldozer, Excavator, Cooperlake, SapphireRapids) at 1, 2 and 8 threads, and with NumPy's AVX512, AVX2 and SSE4 paths turned off (``NPY_DISABLE_CPU_FEATURES``). The rounding estimates that the tests compare with the limit came out the same to three digits with the SkylakeX, Haswell and Prescott kernels, the nearest being 1.1e-8 (the 5 mm wire's far end, a breakdown) and 6.9e-9 (its tap8, kept). Processors other than x86-64 were not available, so those were not run. The probe script is not kept in the project.
   * - CR2
     - serious
     - A met1 net whose 0.3 um trunk ends in three narrower branches on the same layer (north, south and straight on) failed the extraction check. The first piece of the 0.2 um south branch was 6.156 Ohm in Magic against 6.344 Ohm drawn (3.0%, against the 2% limit), and the same shape on Metal2 of ihp-sg13g2 missed by 3.9%. The estimate counted each branch from the trunk's centre line and moved its start by the distance of Magic's node from the label, and Magic wrote the trunk's end node on its north edge.
     - The estimate follows the rectangles that ``extresist`` cuts the metal into. A segment's end square stays in the segment's rectangle, except where a branch as wide as the segment turns east or west off a north or south segment (a via stub always is that wide), and Magic's node is the whole line across that square. Branches along the rectangle count half the square at the segment's width, branches across it start at its edge, and the node positions no longer enter the estimate. A via pad that would reach into an end square held by a branch is refused when the net is planned. The method is in ``doc/nets.rst``. ``met1_fork_tree`` and ``metal2_fork_tree`` join the sample.
     - ``test_layout.py::test_fork_case_passes`` and ``test_fork_pieces_by_hand`` (26 junction pieces of ``tests/cases/layout_fork*.toml``, three forks per kit, each estimate against squares counted by hand to 1e-9 and against Magic to 1e-4), ``test_fork_resistance_limit`` (1.0205 and 0.9795 of the estimate fail, 1.0195 and 0.9805 pass), ``test_draw_and_extract_fork`` (both kits through Magic), ``test_end_square_must_clear_the_via_pad``. With the old estimate the new tests fail on five junction pieces per kit, by up to 14% (sky130A) and 18% (ihp-sg13g2). ``python -m osric bench wires --jobs 3`` on both kits: 14 nets each, no extraction miss, ``extraction_res_rel_err`` 3.9e-6 (sky130A) and 2.8e-6 (ihp-sg13g2) against 3.6e-3 and 3.9e-3 before, set then by the far via stubs of the two stem trees. No method misses on the fork nets.
   * - CR3
     - serious
     - Our libraries carried no ``max_capacitance`` on output pins, so OpenSTA checked no capacitance limit on our cells. sg13g2_buf_8 of our library driving 10 pF, twice the largest load of its tables, gave only a slew violation in ``report_check_types -max_capacitance``, and a load past the tables was extrapolated without a word.
     - Each output pin gets ``max_capacitance``, the least over its arcs of the largest load of the arc's tables, which is where the slower edge reaches the header's ``default_max_transition``. It is written with the digits of the table index. A cell with no arc, or an arc whose tables do not share one load axis, stops the writer with the cell named.
     - ``test_liberty.py::test_max_capacitance_is_the_last_load_by_hand`` (4996.54321 fF written as 4.99654 pF on both kits' headers, worked by hand), ``test_max_capacitance_is_the_least_of_the_arcs`` (both orders), ``test_cell_without_arc_has_no_max_capacitance``, ``test_load_axis_that_disagrees_within_an_arc_is_refused``, ``test_opensta_checks_max_capacitance_just_under_and_past`` (a 2.5 pF limit in each kit's header: 2.4975 pF is met, 2.5025 pF violates at ``u1/X``), ``test_opensta_checks_no_capacitance_without_our_max_capacitance`` (25 pF gives no capacitance check without the attribute). OpenSTA does not list a violation within 1 fF of the limit, so the test tables reach 2500 fF.
   * - CR4
     - serious
     - The CI script that keeps accuracy gates off ``signoff/pending`` had no test, and refused only rows naming a locked row. A row naming ``spef_elmore``, one of our own accuracy rows, or signoff's ``arcs`` or ``reference`` check passed it.
     - ``python -m osric pending`` (``osric/pending.py``) replaces it. A row is refused when its NAME covers a configuration, or one variant of it, and it names signoff's ``arcs`` or ``reference`` check, a locked ``[[spec]]`` row of an included ``*.limits.toml``, or one of our own ``[[spec]]`` rows whose ``max`` bounds a figure named ``*_err``, ``*_error`` or ``*_ratio``, with wildcards anywhere in the key. Rows that bound a count may stand. A missing or garbled configuration, limits or pending file and a row that is not ``NAME:CHECK[:ITEM]`` with a reason fail. The wire bench reads its ``osric:miss`` rows through the same parser, so a garbled row stops it too.
     - ``tests/test_pending.py``: the project's own list passes, a row naming each kind (a locked row, an item under it, an accuracy row, ``arcs``, ``reference``, a narrowed variant) is refused, wildcard rows covering one are refused, count rows and our own ``osric:`` rows stand, the refused row is found first and last in the list, and a garbled limits file, a row without a figure, a missing pending file, missing limits files, a missing include and unparsed rows fail, and a limits file that no configuration includes is guarded under its own name. ``test_bench.py::test_pending_row_without_reason_fails``. ``.ci/run`` runs it after signoff.

Mutation runs on landed main 860e422
------------------------------------

Single-site mutants of four groups of modules, each run against the test files of its modules, left survivors. The issue that brought them listed each one. They are the rows MT1 to MT4, and MT5 holds the weaknesses of the product that the new tests found. The fixes stay inside the plan, so no reviewer was run on them. No limit was changed.

Every mutant is kept in ``tests/mutants/mutants.toml``, whose first lines say that each entry is a deliberate test bug. ``.venv/bin/python tests/mutants/run_mutants.py --jobs 3`` applies each one to its own scratch copy of the work tree and runs the whole suite there. A mutant counts as killed only when pytest reports a failed test. A clean run, a crash of pytest, a suite still running after 30 minutes or an ``old`` text that is not found exactly once is reported as not killed, except for the entries that give the reason why they are equivalent to the original. CI does not run it, because the whole list took about 30 minutes with ``--jobs 3`` on this machine's 8 cores. The run of the committed list on 6557828 killed 49 of its 53 mutants, and the other 4 are the equivalent ones (``cache_entry_type_test_inverted`` was run again alone after its text was brought up to date with the new cache check). The step and window rules were then rebuilt for characterisation throughput (DR28, DR29), so their mutants were rewritten for the new code and three were added (the settling time from the earlier of ramp end and crossing, the window without the inner stages' half delay, and the step rule held on either edge only). The 18 mutants of ``measure.py`` and ``decks.py`` then in the list were run again on the whole suite of bf3603a and the tests that followed it, and all 18 were killed, one of them (``settle_at_limit_refused``) only after ``test_window_exactly_at_the_limit`` was added back. The three mutants of the settling rule were run once more on the whole suite after the rule took in the delay, and all three were killed. Last, the whole list of 56 was run on the whole suite of c67c277: 52 were killed, and the 4 that survived are the equivalent ones.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - row
     - severity
     - failing case
     - fix
     - test or run
   * - MT1
     - serious
     - Sixteen real survivors of 40 mutants of the characteriser (seed 2027). The capacitance decks share the line that turns charge into fF, so changing ``/ vdd`` into ``* vdd`` on the falling edge went unseen, and so did a wrong sign or scale of the leakage power. The finer-step rerun, the settle rule, the output-level margins, the function's minimisation, the cache entry check, a two-point axis and the writer's checks of a value and an area had no case at or past their limits.
     - Tests only, apart from the function's cover (MT5).
     - ``tests/test_measure.py``: ``test_capacitance_of_a_plain_capacitor`` (a subcircuit with 4 fF on its input through both capacitance decks, each edge within 1% of 4 fF), ``test_leakage_of_resistors`` (1 MOhm across the supply and 2 MOhm from the input to ground, 1440 nW and 2160 nW by hand), ``test_refined_step_is_checked`` (1.001, 1.0 and 0.999 of the limit, on either edge), ``test_window_against_the_output_settling`` and ``test_window_exactly_at_the_limit`` (both edges, both orders of the transitions), ``test_levels_exactly_at_the_margins``, ``test_level_just_past_the_margin_is_refused``, ``test_cache_entry_with_the_names_asked_for_or_more``, ``test_bad_cache_entry_is_dropped``. ``tests/test_function.py`` on hand truth tables of and-or, and-or-invert, a two-way multiplexer and three-state outputs in several pin orders, each result evaluated over every vector and held to the least cover, and every table of 0, 1 and z over three pins. ``test_table.py::test_log_axis_of_two_points_is_its_ends``. ``test_liberty.py::test_bad_figure_of_a_cell_is_refused_with_its_name`` (a negative, a NaN and an infinite capacitance, a zero, negative, NaN and infinite area, a NaN delay, an infinite energy, each alone).
   * - MT2
     - serious
     - Ten survivors of 36 mutants of the extraction and the SPEF (seed 2028). The total capacitance in fF had no case whose ``cscale`` is not 1, so multiplying and dividing by it gave the same. A label off in one axis only, a missing scale or style line alone, a missing or extra label alone and the three extraction limits at equality had no case. Three mutants of ``capacitance.py`` survive because they are equivalent.
     - Tests only. ``tests/cases/layout_wire90_cscale.ext`` is the extracted wire90 file with its scale line changed to ``scale 1000 4 500000`` and its node value written in units of 4 aF, as its header says. The equivalent mutants stand in the list with their reasons: both ends of an abutting or facing shape are always among the cuts of an edge, so no piece's middle lies on one, and an extra cut splits a piece into two with the same shapes beyond, so the amounts add up to the same total. Two mutants that do change the cuts (an abutment or a far end that no longer cuts the edge) were added and are killed.
     - ``tests/test_layout.py``: ``test_total_capacitance_by_hand_with_cscale``, ``test_extract_net_total_by_hand_with_cscale``, ``test_rnode_off_its_label_in_one_axis``, ``test_ext_needs_scale_and_style``, ``test_labels_must_match_the_plan``, ``test_resistance_exactly_at_the_limit``, ``test_total_capacitance_exactly_at_the_limit``, ``test_layer_capacitance_exactly_at_the_limit``. Each limit case makes the compared figures equal in binary (a tolerance of 1/64 on a piece of exactly 0.15625 Ohm, a total of 8 fF) and is run just past as well. ``tests/test_capacitance.py``: ``test_lower_wire_starting_at_the_halo``, ``test_shape_beyond_the_halo_leaves_the_edge_whole``, ``test_lower_wire_along_part_of_the_edge``, ``test_edge_past_an_abutment_keeps_its_fringe``, and gaps of 7999 and 8000 nm in ``test_same_layer_edge_blocks_within_the_halo``.
   * - MT3
     - serious
     - Eleven survivors of 24 mutants of the report (seed 2029). ``report.bin_index``, ``text_report`` and ``plot`` had no test of their own, and the compare module's rule that a bound ratio of exactly 1 is within bound, and that the first of two equal worst points is kept, had no case.
     - Tests only.
     - ``tests/test_report.py``: ``test_bin_at_each_edge`` (every edge just under, at and just over, and exactly 1 within bound), ``test_histogram_rows_per_method_and_order`` and ``test_chosen_orders_worst_nets_and_misses`` on a hand-made summary of two nets, ``test_plot_writes_one_png_per_measure_into_a_new_folder``. ``tests/test_bench.py``: ``test_unseen_ratio_of_exactly_one_is_within_bound``, ``test_unseen_ratio_just_over_one_misses``, ``test_unseen_points_at_the_bound_floor_keep_the_chosen_order``, ``test_equal_worst_ratios_keep_the_first_point``, ``test_worst_ratios_keep_the_larger_in_either_order``.
   * - MT4
     - serious
     - Seventeen survivors of 60 mutants of the reduction and the random-tree study (seed 2030). A claimed moment whose scale is zero, a slowest time constant of zero, a Krylov vector exactly at the deflation limit, the node count that the study prints and each limit of its spec had no case. Two mutants looked equivalent: the symmetric part of Gr without its transpose, and the last allowed core for the scale bench's child instead of the first.
     - Tests only. The symmetric part is told apart by a case, because the least over largest eigenvalue of a matrix must not depend on which triangle carries its asymmetry. The core choice stands as equivalent, because the child needs one core and one BLAS thread and no figure depends on which core it is.
     - ``tests/test_math.py``: ``test_claim_on_a_moment_of_zero``, ``test_slowest_time_constant_must_be_positive``, ``test_slowest_time_constant_takes_the_largest`` (both orders), ``test_arnoldi_deflation_exactly_at_the_limit`` (norms exact in binary, one ulp either side), ``test_psd_ratio_of_a_slightly_unsymmetric_matrix`` (the matrix and its transpose). ``tests/test_trees.py``: ``test_spec_accepts_values_at_the_limits`` (a seed of 0, 3 nodes, shares of 0 and 1), ``test_spec_refuses_values_past_the_limits`` (a range from 0, a share just over 1, an integer or a string as a pair, and others), ``test_study_counts_the_root_among_the_nodes``.
   * - MT5
     - moderate
     - The new tests found four weaknesses. The function's greedy cover gave ``(A1&A0) | (!S&A0) | (S&A1)`` for a two-way multiplexer whose select is the first pin, 3 products where 2 suffice, and a broken merge could loop for ever. A truth table missing a vector, or holding a level other than 0, 1 or z, gave ``0`` without a word. A plain 4 fF capacitor read 3.992 fF on its falling edge, because the charge window opened on the ramp's first corner and lost part of ngspice's first step there. A ``results.json`` read back with ``--from-results`` whose ratio was text, or whose net had no ratios, stopped the report with a bare ``TypeError`` or ``KeyError``. A cache entry that is a JSON list was dropped as lacking a measure.
     - The cover takes the essential primes and then the least set of the rest by count and then literals, and the merging runs at most one round per input. The function and the three-state condition check the truth table first and name the cell. Each charge window of the capacitance deck opens 50 ps before its ramp, so the Liberty samples were written again (``fall_capacitance`` up by 0.07% to 0.11%). ``report.read_summary`` checks the parts of the summary that the report reads and names the file, the net and the row. The cache names the missing measure or says the entry is not a JSON object.
     - ``test_function.py::test_function_of_a_hand_cell_is_right_and_minimal`` (the multiplexer in both pin orders), ``test_fewest_literals_among_covers_of_one_product``, ``test_incomplete_or_garbled_truth_table_is_refused``, ``test_measure.py::test_capacitance_of_a_plain_capacitor`` (both edges within 1e-3 of each other), ``test_report.py::test_damaged_summary_is_refused_by_net``, ``test_missing_or_garbled_results_file``, ``test_summary_read_back_gives_the_same_report``, ``test_measure.py::test_bad_cache_entry_is_dropped``. The arc deck's charge windows for the internal energy open on the input ramp's corner in the same way. Their loss was not measured, and those windows are rebuilt when the arc windows follow the output.

Review of the release 2 drivers
-------------------------------

One helper, given the plan and the issue, hunted faults in the side states, the ``when`` groups, the step check over them, the kit-file cache and the mapping bench. It worked after the first commit of the change (50bb731, samples f96c957), not before it. It ran state sweeps in ngspice, OpenSTA and Yosys on the committed libraries and the step check on every state, and found the faults of rows RD1 to RD4. It ran all three states of sky130_fd_sc_hd__o2bb2ai_2's B1 and B2, the two pins with several states that run unsplit, at nine points of each grid, and the table was within 0.01 ps of the slowest state there. OpenSTA's ``report_edges`` gave the ``when`` strings as meant (``A0*!A1``), and the kit folders held no links that would let the kit-file cache take a build file. These three were the only cases it ran beyond the faults, so they show no more than themselves.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - row
     - severity
     - failing case
     - fix
     - test or run
   * - RD1
     - serious
     - OpenSTA timed sky130_fd_sc_hd__mux2i_4's S rising to Y falling at 193.5 ps, against 79.8 ps in ngspice (100 ps, 20 fF, no case analysis), and S falling to Y rising at 215.2 ps against 174.6 ps. The group without ``when`` was ``non_unate``, holding the slower state of each output edge, and OpenSTA times both input edges of such a group by the same table. Signoff passed it, because a group without ``when`` that has ``when`` twins may lie anywhere within the states' range.
     - The states of each sense form a group. Each sense gets a group without ``when`` holding the largest figures of its own states, so a select pin has a ``positive_unate`` and a ``negative_unate`` group, as the kit's library has. ``when`` groups split within a sense only. Every group without ``when`` of a pin carries the same energies, the largest over all its states, for its one ``internal_power``, and the writer refuses a pin whose groups differ there. The writer's check for a second group keys on pin, ``when`` and sense.
     - ``tests/test_liberty.py::test_opensta_times_each_edge_of_a_select_pin_by_its_own_group`` (OpenSTA gives 35 ps for S rising and 22 ps for S falling to Y rising, where a ``non_unate`` group gives 35 ps to both), ``test_groups_of_both_senses_share_one_internal_power``, ``test_groups_without_when_whose_energies_differ_are_refused``. ``tests/test_characterise.py::test_select_pin_gets_a_group_of_each_sense``, ``test_sense_groups_of_an_and_or_invert_and_a_select_pin``. ``signoff run signoff/sky130hd.toml --only logic,liberty,arcs,reference``: arcs 210 of 210.
   * - RD2
     - serious
     - ``make steps`` checked one side state a pin, while every state's figures are written. sky130_fd_sc_hd__mux2i_4's A0 with A1 and S low, which it never ran, has an energy step ratio of 3.3 and an energy window ratio of 23.9, against the 0.80 and 4.90 that the bench reported. A listed row passed at any size: a delay step ratio of 500 passed a row whose reason said 1.47.
     - The step check runs every state that the pin's grid runs. A row's reason must begin with its measured ratio (``ratio N``), and a figure more than 5% worse than that fails. The rows of ``signoff/pending`` were measured again on every state.
     - ``tests/test_steps.py::test_every_state_that_the_grid_runs_is_checked``, ``test_listed_figure_may_not_grow_past_its_ratio`` (1.5749 passes and 1.5751 fails against ratio 1.5), ``test_garbled_listing_fails`` (no ratio, a ratio in words).
   * - RD3
     - minor
     - Yosys 0.69 keeps converted libraries in ``$TMPDIR/yosys-liberty-scl-cache-UID``, keyed by the file's path and its mtime in whole seconds. A good library mapped at one path and then rewritten there without the NAND2 ``function``, with the old mtime kept, mapped again from the cached copy and passed.
     - Every Yosys and OpenSTA run of the mapping bench gets a fresh ``TMPDIR`` under its run folder, and a log line that says Yosys used a cached library is a complaint.
     - ``tests/test_mapping.py::test_library_rewritten_at_the_same_path_is_read_again`` (fails with the old code), ``test_same_library_maps_twice``. The first clean-clone CI run of the fix (25568a6) stopped in ``make mapping``, because a ``TMPDIR`` relative to the project's root reached Yosys running in the run folder. It is made absolute, and ``test_bench_maps_into_a_relative_build_folder`` runs the bench from a root with ``--build build`` (it fails with the relative folder).
   * - RD4
     - minor
     - The library's comment called ``max_capacitance`` the largest load of the output's tables. It is the least over the arcs of their largest loads: sky130_fd_sc_hd__o2bb2ai_2 has 0.1381 pF, while its A1_N and A2_N tables reach 0.281 pF.
     - The comment says so. The kit-file cache, which the helper found untested, now takes only files inside a kit's own folder under ``$PDK_ROOT``, so that a build folder under ``$PDK_ROOT`` is read every time.
     - ``tests/test_cells.py::test_kit_files_are_read_once_and_others_every_time``.

Repairs at review of e2da117
----------------------------

Cells of both kits outside our lists were run through the landed characteriser and judged by signoff, which found the faults of rows DR33 and DR34. Row DR40 came from reading signoff's reference table of the clean-clone CI run of e2da117 against the specification. All three were put into the plan by its fifth review round, so the fixes stay inside it and no further reviewer was run on them. No limit was changed.

After the fixes, 17 cells outside our lists were characterised from a copy of the work tree that became 1503a8b and judged by ``signoff run --only logic,liberty,arcs,reference`` in scratch configurations. These were sky130_fd_sc_hd__nor3_1, __nor4_1, __xor2_1, __xnor2_1, __mux2_1, __a21oi_2, __o21ai_0, __and3_4, __nand3b_1 and __a2111oi_0, and sg13g2_mux2_1, sg13g2_xor2_1, sg13g2_nor3_1, sg13g2_a22oi_1, sg13g2_or2_2, sg13g2_xnor2_1 and sg13g2_nor4_1. Every one characterised and passed all four checks, 519 arcs items on sky130A and 381 on ihp-sg13g2, and every cell's median against the kit's tables was within 25% (the furthest sky130_fd_sc_hd__mux2_1 at 17.45% and sg13g2_xnor2_1 at 5.25%). The review of e2da117 did not name the cells it ran, so these lists may differ from its own.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - row
     - severity
     - failing case
     - fix
     - test or run
   * - DR33
     - serious
     - The probe window (200 ps, four ramps and 20 kOhm times the load) holds an output of up to about 12 kOhm. Drive-1 cells with a series pull-up or an XOR output stage, three in sky130A and one in ihp-sg13g2, stopped the characterisation on their first grid rows, for example at 5 ps and 34.6 fF, where the window ended at 0.93 ns and the rising output crossed 80% at 0.98 ns.
     - A probe edge whose output has not crossed its far slew threshold by the end of its run (``vecmax`` or ``vecmin`` of the output against 80% or 20%) runs again with its window and its step doubled, at most six times, inside the session's ``.control`` loop. The largest-load probes take the same loop. Past the sixth doubling the session prints the window and stops, and the characterisation stops with the cell, pin, side state, point, threshold and window named. The session prints each edge's count, and each cell's log line gives the number of probes that needed a doubled window. An output that never moves (a broken cell copy, a state that cannot move the output) now stops on this rule instead of a failed measure.
     - ``tests/test_measure.py::test_weak_output_doubles_its_probe_window`` (our cell ``tests/cases/cells/weak_inverter.sp``, sg13g2_inv_1 behind 200 kOhm, at 5 ps and 10 fF, as a grid point and as a largest-load probe: three doublings, both transitions within 2% of ln(4) R C = 2.77 ns by hand, measured 2.782 ns and 2.793 ns), ``test_output_past_the_last_doubled_window_stops_the_run`` (behind 2 MOhm at 20 fF the output needs 64 ns, past 64 first windows of 0.66 ns and within 128, and the message is checked whole), ``test_probe_of_an_ordinary_cell_keeps_its_first_window`` (sg13g2_inv_1 at its fastest and slowest corner: no doubling, first window as before), ``test_garbled_window_line_fails``. ``tests/test_cells.py::test_output_that_never_moves_names_cell_pin_point_and_measure``, ``test_state_in_which_the_pin_cannot_move_the_output_fails``, ``test_failed_measure_names_the_measure_and_its_figure``. Mutants ``probe_doubles_once_more``, ``probe_window_never_grows``, ``falling_output_short_the_wrong_way`` and ``unsettled_probe_left_to_the_parser`` are killed by these tests. In the run of the 17 cells above, the weak ones doubled their windows: sky130_fd_sc_hd__a2111oi_0 on 200 probes, __nor4_1 on 58, __nor3_1 on 31, __o21ai_0 on 19, __xor2_1 on 17, __xnor2_1 on 9 and sg13g2_nor4_1 on 1. None of our own nine cells needed it.
   * - DR34
     - serious
     - Side states were compared at the middle of the first grid only. sg13g2_mux2_1's two states of A0 agree there, so only A1=0 S=0 ran, and signoff's arcs check failed the cell: A0 falling at 5 ps and 1.38 fF was 94.36 ps in the table against 100.3 ps for A1=1 S=0 (-5.9%).
     - Every side state is screened at the four corners and the middle of the pin's first grid, one session a state. Where two states of a sense differ by more than 2.5% of the larger in any delay or transition at any of the five points, every state runs the whole grid with its ``when`` group. Otherwise, for each output edge, the state that is slowest at the most points runs, a tie going to the larger delay summed over the five points and then to the first state.
     - ``tests/test_characterise.py::test_plan_screens_every_state_once_at_five_grid_points``, ``test_plan_splits_states_that_differ_at_a_corner_only`` (3% at one corner splits, 2% does not), ``test_when_split_just_past_and_just_under_two_and_a_half_percent`` (0.9749 and 0.9751 of each figure at each of the five points, both orders), ``test_state_slowest_at_one_corner_only_does_not_run``, ``test_slowest_state_of_each_edge_at_most_points_in_both_orders``, ``test_tie_of_points_goes_to_the_larger_sum_of_delays``, ``test_tie_of_points_and_sums_goes_to_the_first_state``. Mutants ``split_share_of_the_bound``, ``screen_at_the_middle_only`` and ``slowest_state_last_on_a_tie`` are killed. In the run of the 17 cells above, sg13g2_mux2_1's A0 and A1 each split into two ``when`` groups, and signoff gave A0 falling at 5 ps and 1.384 fF as 100.3 ps in the table against 94.4 to 100.3 ps in ngspice over the states. Of our own cells, sky130_fd_sc_hd__o2bb2ai_2's B1 and B2 now split as well (3102 arc runs against 2482).
   * - DR40
     - serious
     - The specification bounds each driver's median against the kit's tables at 25% (plain netlist), and signoff gates only the library's median. sky130_fd_sc_hd__mux2i_4 stood at 25.19% over 3808 entries in the clean-clone CI run of e2da117, while the library stood at 17.5%, so a driver past its bound was written and passed CI.
     - ``python -m osric median --kit KIT`` (``make median``, run by CI after signoff) reads signoff's ``models/reference.CORNER.csv`` and fails when a cell of the written library has a median error over 25% over its delay and transition entries, when a library cell has no entry, or when the table is missing or garbled. A cell that misses is left out of the written library by a row under signoff's key for a missing cell, ``NAME:liberty:CELL/CORNER/present``, with its measured median, and ``make lib`` and the step check skip every cell so listed. ``python -m osric pending`` refuses a row that names the gate. sky130_fd_sc_hd__mux2i_4 still stood at 25.19% with the code of 1503a8b, so it is left out and ``arcs_swapped`` moved to sky130_fd_sc_hd__o2bb2ai_2, whose rising and falling delays differ.
     - ``tests/test_median.py`` (a hand calculation of two cells' medians, 25.01% and 24.99% and exactly 25%, the failing cell first and last, an even count, constraint rows left out, and a missing, empty, headless, short, garbled or non-numeric table and a library cell absent from it, each of which fails), ``tests/test_characterise.py::test_listed_cell_is_left_out_of_the_library``, ``test_other_rows_leave_every_cell_in``, ``test_left_out_cell_that_is_not_ours_is_refused``, ``test_missing_or_garbled_pending_list_fails``, ``tests/test_pending.py::test_row_naming_the_median_gate_is_refused``, ``test_left_out_cell_may_stand_under_the_key_of_a_missing_cell``, ``tests/test_liberty.py::test_arcs_swapped_fault_swaps_rise_and_fall_of_o2bb2ai_2_only``.

Repairs at review of e2da117: the step rule, the terminal and the benches
-------------------------------------------------------------------------

The items of the second repair issue are rows ST1 to ST5. The step rule of ST1 changes what the plan says of the step (ngspice's error control now sets the steps at light loads), so one helper, given the plan, the issue and the proposed rule in a scratch work tree of d3b81ab, hunted faults in it before the rule was committed. Its findings are rows RV1 to RV3. It ran the step check's five points in every state that each grid runs on cells outside our lists and at the slow and fast corners, which are not configured in the project, by adding them to a copy of the kit-cell list. None of it ran a whole characterisation at a corner other than the typical one. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - row
     - severity
     - failing case
     - fix
     - test or run
   * - ST1
     - serious
     - The step check missed our own bound at the slowest ramp into the lightest load: sg13g2_a21oi_1's B1 (A1=1, A2=0) at 2507 ps and 0.5 fF had a delay 1.00 ps (0.73%) off a run at a tenth of the step (ratio 1.47), and sky130_fd_sc_hd__mux2i_4's A1 (A0=1, S=1) at 1500 ps 0.79 ps (ratio 3.97). The error did not change between ``reltol`` 1e-4 and 1e-5 and fell as the square of the step, because ngspice's default ``chgtol`` (1e-14 C) lies far above the charge of a 0.5 fF load and its error control never cut a step there.
     - ``chgtol=1e-18`` and ``trtol=1`` on every arc run, and a maximum step of 0.0675 of the probe's transition, run again when the measured transition calls for a step under 0.075 (0.045 and 0.05 before), as the method notes describe under Decks.
     - ``tests/test_cells.py::test_slow_ramp_into_the_lightest_load_against_ten_times_smaller`` (both points, each figure within max(0.5%, 0.2 ps) of a tenth of the step), the mutant ``charge_tolerance_of_ngspice_default``, and ``make steps`` in CI. Both delay rows and sg13g2_a21oi_1's energy step row are off ``signoff/pending``.
   * - ST2
     - serious
     - With TERM unset, empty or ``dumb``, ``make test`` hung in ten mapping tests until the 120 s time-out. yosys-abc echoes Yosys's ``source TMPDIR/yosys-abc-XXXXXX/abc.script`` through readline, which on such a terminal scrolls a line wider than 80 columns sideways, and Yosys waited on ABC's output. A TMPDIR of 36 characters or more did it (35 mapped, 36 hung, with Yosys 0.69).
     - Yosys and OpenSTA get ``TERM=dumb`` and ``COLUMNS=8192`` whatever the caller has, beside their own TMPDIR.
     - ``tests/test_mapping.py::test_bench_maps_whatever_terminal_the_caller_has`` (TERM removed, empty, ``dumb`` and ``xterm``, a build folder over 80 characters; the first three fail without the fix), ``test_tools_get_their_own_terminal_and_temporary_folder``, the mutant ``yosys_takes_the_callers_terminal``. The clean-clone CI run of 91d79de ran ``.ci/run`` under ``env -i`` with PATH, HOME, PDK_ROOT and CI alone, and ``make test`` passed there.
   * - ST3
     - minor
     - The mapping bench lived in ``osric/liberty/`` and imported the characteriser's kit cells, the one import of the package from a lower layer back up.
     - The benches that signoff and CI call (wires, scale, trees, steps, mapping and the median gate) are modules of ``osric/benches/``. Each imports what it runs, and only the command line imports them.
     - ``tests/test_package.py`` (no module outside ``osric/benches/`` but ``__main__`` imports a bench, and no module under ``osric/liberty/`` imports ``osric.cells``).
   * - ST4
     - minor
     - The step check converted the header's maximum transition with ``/ 1e-12``, and ``* 1e-12`` passed every test.
     - One conversion, ``LibraryHeader.max_transition_ps``, for the characteriser and the step check.
     - ``tests/test_liberty.py::test_units_of_the_kit_headers`` (1500 ps and 2507.4 ps from 1.5 and 2.5074 in 1ns), ``test_units_of_a_header_in_ps_ff_and_uw`` (900 ps), ``tests/test_steps.py::test_grids_reach_the_headers_maximum_transition_in_ps``, the mutants ``max_transition_times_a_picosecond`` and ``step_check_grid_in_library_units``.
   * - ST5
     - minor
     - Four mutants survived: a derate of exactly 0 and a capacitance unit of size 0 taken by the header reader, a top group other than ``library`` with one argument taken, and a read-back word that is not a number raising a bare ValueError.
     - None needed in the product. The tests now hold each case.
     - ``tests/test_liberty.py::test_bad_value_names_file_and_key`` (derate 0, unit ``(0, ff)``), ``test_top_group_that_is_not_one_library_is_refused`` (``celllib (hand)``, two arguments, none), ``tests/test_spef.py::test_bad_report_fails`` (``late`` and ``early`` in an Elmore line, the message naming the log and the net). Each of the four mutants fails its test file.
   * - RV1
     - serious
     - The step check's fine run at the characteriser's new tolerances and ``reltol=1e-5`` stopped on strong IHP cells outside our lists: sg13g2_inv_8 at 5 ps and 0.5 fF on "Timestep too small; time = 1e-11" at the ramp's first corner, sg13g2_inv_16 not done after 600 s, and sg13g2_inv_16 and sg13g2_buf_16 at fast_1p32V_m40C too. The characteriser's own runs at ``reltol=1e-4`` ran clean on these cells at every divisor of the step from 1 to 20.
     - The fine run keeps ngspice's default ``chgtol`` and ``trtol``, so that it rests on its own tenth of the step and not on the error control under test. Against a run at a hundredth of the step with ``reltol=1e-6`` the fine run stood within 0.06 of the bound at six of the worst points that the helper took.
     - ``tests/test_steps.py::test_strong_inverter_passes_at_our_step_and_windows`` (sg13g2_inv_8 at the five points), the mutant ``fine_run_at_the_characterisers_tolerances``.
   * - RV2
     - serious
     - ngspice's ``compose`` reads ``values 1.28e-10 -7.2e-11`` as one value, the difference, so a negative delay shortened an edge's window by half its size and the quiet window with it. At ff_n40C_1v95 sky130_fd_sc_hd__nor3_1's C and __a21oi_2's B1 at 1500 ps and 0.5 fF stopped the characterisation on the settling check. The fault is older than the new rule, which only took away the slack of a probe that read the transition long.
     - Every value of a ``compose`` line stands in parentheses.
     - ``tests/test_measure.py::test_negative_delay_keeps_the_window_of_its_transition`` on our cell ``tests/cases/cells/early_inverter.sp`` (sg13g2_inv_1 with its input shifted up by 0.25 V, a delay of about -260 ps at 1000 ps, failing before the fix at the typical corner), the mutant ``compose_takes_a_negative_delay_as_a_difference``.
   * - RV3
     - minor
     - A scratch script run as ``python SCRIPT`` from a work tree imports the package of the project's own checkout, into which the environment was installed in editable mode, not the tree's.
     - Nothing in the project. The variants of the rule were run with ``python -m osric``, which takes the tree's package, and the figures in the method notes come from runs of the tree that they name.
     - None.

The helper's step checks passed, every delay and transition within its bound, on sky130_fd_sc_hd__nor3_1, __xor2_1, __mux2_1, __a21oi_2, __and3_4, __o21ai_0, __mux2i_4, __dlygate4sd3_1, __clkdlybuf4s50_1, __xnor3_1, __mux4_1, __inv_1 and __a2111oi_0 at tt_025C_1v80 (worst 0.596), on six of them at ss_100C_1v60 (0.544) and at ff_n40C_1v95 but for the two pins of RV2 (0.531), and on sg13g2_mux2_1, sg13g2_xor2_1, sg13g2_nor4_1, sg13g2_or2_2, sg13g2_dlygate4sd3_1, sg13g2_xnor2_1, sg13g2_a221oi_1 and sg13g2_nand3_1 at typ_1p20V_25C (0.554) and five IHP cells at the slow and fast corners (0.554 and 0.602). Those runs used the fine run of the proposed rule, before RV1 and RV2 were fixed. It did not try three-state cells, IHP cells above drive 2 but inv_8 and inv_16, or the cost of the new cells.

The eleven mutants that this change added or rewrote, and the nine whose files moved to ``osric/benches/``, were run on the whole suite of 08f571c with ``tests/mutants/run_mutants.py --jobs 4``. Nineteen were killed, and ``last_allowed_core`` survived as the equivalent that its entry names. The rest of the list was not run again.

Stages and OpenSTA
------------------

Rows SG1 to SG4 were found while the stage bench was built and run on both kits, and SG5 came in as an issue against 7424493. The mutants of the change (``tests/mutants/mutants.toml``, section stages) were run on the whole suite of the working tree after 7965e81: nine of ten were killed, and ``stage_finding_ratio_of_the_delay_alone`` survived until ``test_finding_ratio_is_the_larger_of_delay_and_slew_in_either_order`` was added, which kills it (run on ``tests/test_stages.py`` and ``tests/test_findings.py`` only).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - row
     - severity
     - failing case
     - fix
     - test or run
   * - SG1
     - finding
     - OpenSTA gives a multi-input driver's output pin the largest slew over all of the cell's arcs, the arcs from cased side inputs included. o2bb2ai_2 (A1_N, with A2_N = B1 = B2 = 1) into met1_short_tree at 11.29 ps has a rising sink slew of 202.5 ps under dmp_ceff_elmore against 100.0 ps in ngspice, while the A1_N arc's own slew is 94.4 ps. A probe with ``report_slews`` on the stage's files gave ``driver/Y ^ 93.31:202.47``, and 202.4 ps is the arc from B1 falling at an input slew of 0.
     - None in our design: it is OpenSTA's behaviour under case analysis, and the stage report shows it as a finding with the arc's own slew in its breakdown (``doc/stages.rst``). ``set_disable_timing`` on the side arcs lowered it to 124.7 ps in a probe, because the other ``when`` groups of A1_N still count, so the bench does not use it.
     - The stage report of both kits in ``.ci/run``. The cut Liberty of ``tests/cases/stages/`` holds only the A1_N arcs of o2bb2ai_2, so no unit test shows the effect.
   * - SG2
     - minor
     - Under prima and arnoldi ``report_dcalc`` prints a lookup at the lumped load (131.7 ps on buf_8 into 1 mm of met1) and not the delay they time with (110.4 and 105.4 ps), so the finding's breakdown read as the calculator's own.
     - A breakdown whose delay differs from ``report_checks``' cell delay by more than 0.1 ps says what ``report_checks`` timed.
     - ``tests/test_stages.py::test_a_breakdown_whose_delay_is_not_the_timed_one_says_so``.
   * - SG3
     - serious
     - Signoff reads a command bench's figures by their name without the bench's prefix, so the clean-clone CI run of 7965e81 failed the three stage rows of both configurations on "no line 'stages = number' was printed".
     - The stage bench prints ``stages = 34`` and not ``stages.stages = 34``.
     - ``tests/test_stages.py::test_figures_are_named_as_signoff_reads_them``, and ``signoff run signoff/sky130hd.toml --only spec`` (20 of 20 items).
   * - SG4
     - minor
     - Axes read from a library in ns came out as 130.20000000000002 ps, and the sta scripts set that transition.
     - The Liberty reader rounds every converted value to 12 significant digits.
     - ``tests/test_stages.py::test_library_in_ps_and_ff`` (11.29 ps and 130.2 ps from 0.01129 and 0.1302 ns).
   * - SG5
     - serious
     - Pin capacitance is taken with other inputs at 0, where series-stack pins draw no Miller charge; a sky130hd path through nand2_1 A into o2bb2ai_2 A2_N misses the path bound.
     - None yet.
     - None; the timed-paths pending row.
