Reduction cost
==============

G and C of a net stay sparse from ``osric/mna.py`` through the reduction. G is factored once by ``splu``, every Krylov vector is one sparse product and one pair of triangular solves, and the projections form G V and C V as sparse times a thin dense basis. The cost therefore grows with the node count, where a dense G and C grew with its square.

``make scale`` (``python -m osric bench scale``) measures this on RC lines that stand for one 5 mm wire of 4.5 kOhm and 800 fF, cut into 10^3, 10^4 and 10^5 segments whose resistances and capacitances are drawn from 0.5 to 1.5 times their even share (seed 2026). Each line has eight taps and a sink at its far end, and is reduced at q = 12 by the orthogonal and generalized-inverse methods and by the oblique method once for each of its nine outputs. Each size runs in a process of its own, pinned to one core with one BLAS thread. The bench prints the time from building the tree to the last checked model, the peak resident memory (Linux's ``VmHWM``, interpreter and libraries included, with the peak after the imports as ``baseline_mib``) and the worst claimed-moment error over the models that did not break down. It fails when that error exceeds 1e-6, the limit of the wire bench.

.. list-table:: ``make scale`` on this machine, one core
   :header-rows: 1

   * - nodes
     - time
     - peak memory
     - worst claimed moment
   * - 10^3
     - 0.13 s
     - 63 MiB
     - 1.6e-10
   * - 10^4
     - 0.41 s
     - 81 MiB
     - 2.1e-9
   * - 10^5
     - 4.7 s
     - 254 MiB
     - 8.2e-10

The figure to reach was 10^5 nodes in 10 s and 1 GiB. Before G and C were kept sparse, 10^4 nodes took 24 s and 1.6 GiB. CI runs the 10^4 line.

The worst moment error is at least 400 times under the limit, set by the oblique model of tap6 on 10^3 nodes and by the orthogonal model on the longer lines. Before the rounding rule of ``doc/reduction.rst`` it grew to 1.0e-7 at 10^5 nodes. At q = 12 the oblique models of the outputs farthest from the driver break down by the rounding estimate of ``doc/reduction.rst``: those of the far end and tap8 on 10^3 nodes, of tap7 onwards on 10^4 and of tap6 onwards on 10^5. The bench prints each as left out with its estimate. Their measured errors lie between 3.6e-11 and 5.1e-10, so the rule is pessimistic on a long line.
