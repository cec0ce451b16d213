Reduction and rounding
======================

The three methods share one Arnoldi basis V of K_q(A, r), with A = G^-1 C and r = G^-1 B, and every model is checked against the moments it claims when it is built (``osric/projection.py``). This note covers the two places where rounding decides what a model is worth: how the oblique model is built, and when a model counts as a breakdown and is left out at its order.

Oblique left basis
------------------

The oblique model built for an output l takes W as the orthonormal Arnoldi basis of K_q(A^T, l), whose operator is a transposed solve followed by C^T, and tests the moment form x + A dx/dt = r u with it::

    Gr = W^T V      Cr = W^T (A V)      Br = W^T r      Lr = V^T L

This is the plan's Petrov-Galerkin projection of (G, C, B) with the left basis G^-T W, which spans K_q(G^-T C^T, G^-T l): the matrices come out the same, so the model is the same in exact arithmetic. We used to take an orthonormal basis of that space itself and form W^T G V. That Gr carries the condition number of G applied to the basis, which the moment form leaves out. The columns A V are formed once per net and shared with the generalized-inverse method.

Both constructions give the same moments and poles on the hand-built tree to 1e-9 (``tests/test_math.py::test_moment_form_is_the_projection_of_the_plan``).

Rounding estimate
-----------------

A computed model starts with errors near eps cond(Gr) in its moments. Where a reduced time constant is slower than any of the network's, that error grows by their ratio at every further moment, because the slow mode's residue is set only by rounding while its contribution grows faster than the true moments. A claim that is judged against one output's moment, rather than the largest over the outputs, is larger still by the ratio of the two. So for each model we take

    rounding = eps cond(Gr) max over the claimed moments k of (g^k s_k)

where g is the model's slowest time constant over the network's (at least 1), s_k is 1 for a moment claimed at every output and the largest |m_k| over the outputs divided by the target's |m_k| for a moment claimed only at the target. The network's slowest time constant is the largest Ritz value of the congruence projection at the largest order, which lies under the true value and within 1e-9 of it on every case the review tried. A model whose estimate is above 1e-8, a hundredth of the 1e-6 moment limit, is a breakdown. It is left out at that order with the note ``rounding estimate X above 1e-08``, and its claims are not gated. The estimate reads nothing of the model's own moment error, so a wrong projection still fails the claims. With the planted fault that tests A V with V^T instead of W^T, the hand-built tree alone has oblique models that miss by up to 2.6e4 (q = 7 for tap7, estimate 4.2e-9).

The rule replaced a condition number of W^T V above 1e6. For the old basis that number missed the loss, and for the new one W^T V is Gr itself, whose condition number grows with the length of a line while its moments stay accurate.

The estimate is not a bound. On the 29,314 oblique models of the study trees below whose Gr could be inverted, the measured error was 0.76 of a first form of the estimate (without the target's scale) at the median and up to 920 times it at the 99th percentile, and the limit sits a hundred times under the moment limit to cover that spread. Its form and its limit were set while looking at the trees below, so the runs below show that the rule holds on them, not that it holds on trees it has not seen.

Models too slow to measure
--------------------------

A playback run stops at the full ramp plus 12 times the net's largest Elmore delay, and a missing measure stops the bench. A model whose slowest pole is far slower than the network's may not reach the last level it is measured at by then. Before a model is played back, its own response to each ramp is taken at the point's stop time from its matrices, through the matrix exponential of the state equation with the ramp as one more state. A model with an output short of the level is left out at that order with the note ``unsettled (sink1 reaches 0.554 of its swing by the stop time of the rise20 ramp ...)``. It is not a breakdown, so its claims still count. No model of the sample is left out this way. With the planted ``projection_transpose`` fault, the oblique models of order 1 on the 5 mm met1 wire of sky130A have a pole of 14 ns against the network's 0.77 ns. ngspice failed their slew measure, as it did on the 5 mm Metal2 wire of ihp-sg13g2, so the bench stopped and the fault was not caught on its value until this check came in.

Random-tree study
-----------------

``make trees`` (``python -m osric bench trees``) builds the 120 trees of ``tests/cases/random_trees.toml``, each from its own seed: 20 to 60 nodes, a new node hanging off one of the last four with probability 0.7, resistors drawn log-uniform from 1 Ohm to 3.16 kOhm and capacitances from 0.01 to 10 fF, sinks on every leaf and on a fifth of the other nodes (10 to 31 sinks). Every method is built at every order from 1 to 12, the oblique one for every output. The bench prints the worst claimed-moment error of each method over the models that did not break down, the breakdowns per order, and every model that misses. It fails on a miss. CI runs it.

.. list-table:: ``make trees`` on the 120 trees, 32,328 models
   :header-rows: 1

   * - code
     - oblique models missing their claims
     - worst oblique error
     - breakdowns
   * - W^T G V, condition limit 1e6 (before)
     - 20
     - 6.1e6 (``random_111``, q = 5 for s33)
     - 8964
   * - moment form and rounding estimate
     - 0
     - 2.0e-8 (``random_33``, q = 10 for s54)
     - 9406

The orthogonal and generalized-inverse models meet their claims on every tree within 3.0e-11 and 3.3e-12, and never break down there. Every breakdown is an oblique model, from 169 of 2454 at q = 2 to 1582 at q = 12.

We also ran the final rule on five families of trees from the design review: resistors from 10 mOhm to 100 kOhm with capacitances from 1e-3 to 100 fF (140 trees), 60-node chains (40), stars (40), 60-node trees with 40 sinks (20), and trees with three resistors ten thousand times larger (40). Of their models 59,506 were kept, none missing its claims, the worst at 3.7e-8. The families are not part of CI.

Routed nets
-----------

``tests/fixtures/routed_gcd/`` holds the nine nets with eight or more sinks of the gcd block of OpenROAD-flow-scripts on sky130hd, routed and extracted by OpenRCX on this machine (16 to 42 nodes, 8 to 22 sinks). Every model of every method and order on them meets its claims or breaks down, before this change and after it (``tests/test_routed.py``). OpenRCX merges short segments, so these nets are coarse and do not reach the rounding that the study shows.

Long lines
----------

On the RC lines of ``make scale`` the rule is pessimistic. At q = 12 it leaves out the oblique models of the far end and of tap8 on 10^3 nodes, and of the last three or four outputs on 10^4 and 10^5 nodes, whose measured errors lie between 3.6e-11 and 5.1e-10. Under the old rule only the far end's model broke down.

Wire bench
----------

We ran ``python -m osric bench wires`` on both kits with the code before and after this change. The rule leaves out two models that the old one kept: the hand-built tree's oblique model of order 10 for sink4 in both kits (measured error 2.0e-7, estimate 0.88), which had set ``moment_rel_err``, and on ihp-sg13g2 the oblique model of order 3 for sink2 of ``metal2_short_tree`` (measured error 1.3e-9, estimate 3.5e-4). Neither is at its net's chosen oblique order, which is 3 and 1. No chosen order, gated ratio or listed miss changed, and ``moment_rel_err`` fell from 2.0e-7 to 4.2e-10 on sky130A and 3.7e-10 on ihp-sg13g2. Of the measured delays both runs hold, 22,374 and 22,397 are identical. The other 11 and 13 are those of the hand-built tree's order-10 group, which moved by at most 0.011 ps because its models share one session's time steps and one of them left.

Where the rule cannot help
--------------------------

With resistors from 0.1 mOhm to 10 MOhm the sparse solves themselves lose the moments. On one such tree the orthogonal model of order 2 misses by 1.2e-5 while its estimate is 1e-13, and a walk of the tree for the reference moments gives the same miss, so the loss is in the Krylov basis and no rule on the projected matrices sees it. ``tests/test_trees.py::test_eleven_decades_of_resistance`` keeps the case as an expected failure. Wires span far less: the sample's resistors lie between a via cut of a few ohms and a few kilohms.
