Design review
=============

This table carries every finding of the plan's design review, and of a second set of cases raised against the plan later, with what the project does about it and the test or run that covers it. Figures in the failing cases of the first table are the reviewers' own measurements as the plan records them. Figures from this project name the test or run that made them. Tests are named by file and function under ``tests/``. Where no test exists yet, the row says so and the part stands in ``signoff/pending``.

First review
------------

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
     - ``test_playback.py::test_step_rule_on_met1_wire`` (chosen step against a ten times smaller one on the 1 mm met1 wire, within 0.1%) and ``test_step_rule``. The wire bench logs extraction, reduction and playback time per net (``python -m osric report`` in ``.ci/run``).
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
     - Not built yet (``osric:todo:sta/*``).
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
     - W stays orthonormal, breakdown is a condition number of W^T V above 1e6, moment errors are normwise over the outputs.
     - ``test_wires.py::test_oblique_5mm_wire_at_order_12`` (every oblique model of the 5 mm met1 wire at q = 12 meets its moments, and the one built for the sink, whose W^T V has a condition number just above 1e6, is recorded as a breakdown), ``test_math.py::test_strap_tree_moment_error_is_normwise`` (a tree whose first nodes' moments are about 3e-7 of the sink's), ``test_condition_number_at_the_limit``. The 2 mm met3 wire of the original case is not in the sample yet.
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
