Design review
=============

The plan was reviewed before any circuit was designed, by reading and by arithmetic on the kit's
Liberty tables and mismatch parameters. A second reading of the plan and the specification added
three cases (R1 to R3). Nothing in either was simulated. The table keeps each failing case, the
fix that the design carries, and the run or test that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A separate single-pass reference could not stop the loop in time, so it counted the falling
       pass twice and a correct circuit failed the sign check in about half of the six cases.
     - serious
     - No single-pass mode. dosc is the change in skew between the first two falling arrivals at
       outa and outb in the same run, and the single-pass difference is dosc / 2.
     - ``benches/loop.sp`` prints dosc and s for every case (rows loop_typical, loop_corners).
   * - 2
     - The stop cleared its own result before done, or relaunched the loop.
     - serious
     - launch = run and not stop. Only run low resets the osc domain. The clk domain
       synchronises stop, copies the result, raises done and then clears run.
     - ``rtl/puf_ctrl.sv``, the loop rows, and the logic bench ``benches/rtl.py``.
   * - 3
     - An arbiter bench driven by a bare NAND gave faster edges than the loop and added loop-gate
       mismatch to the decision point.
     - serious
     - a and b are driven by dbufs with the core's loads, and skew is taken at the 50 % crossings
       of a and b.
     - ``benches/arbiter.sp`` (rows dead_zone, decision_point_sigma).
   * - 4
     - With odd parity the launch offset changes sign, so edges read for even parity mirror about
       phi(1).
     - minor
     - The arbiter's edges in the loop are read from the measured phi(1).
     - One odd and one even challenge in ``benches/harness.py``. The edge search inside the loop
       comes with the model (row model_agreement, pending).
   * - 5
     - The ratio row divided a rise and fall average by the jitter of one pass.
     - minor
     - The ratio is taken pass by pass (see R3).
     - ``benches/singlepass.sp`` (row mismatch_to_jitter).
   * - 6
     - XSPICE defaults of 1 ns made the controller slower than one pass and turned buffer
       mismatch into launch offset.
     - serious
     - Bridges and d_cosim get 1 ps delays, 50 ps ramps and levels from vddd.
     - ``spice/ctrl.spice``. The loop bench prints s at every corner.
   * - 7
     - The sign reference contained the launch offset s.
     - serious
     - As for 1. s = phi(1) - dosc is printed and kept apart.
     - ``benches/loop.sp``.
   * - 8
     - The latency budget left out bridge and capture delays.
     - minor
     - 1 ps bridges and 25 ns of clocking in the budget.
     - ``benches/latency.sp`` (row latency_max_count).
   * - 9
     - Latency at N_max = 16 exceeded 150 ns at ss_cold.
     - serious
     - N_max = 10, with stage sizes held to the latency budget.
     - ``benches/latency.sp``.
   * - 10
     - CI did not fit its time.
     - serious
     - Transients stop at done, the arbiter edge search is bounded by count, and the time of one
       pass sets each bench's minutes.
     - CI time recorded in ``README.md``.
   * - 11
     - The dead zone had almost no margin at the extreme corners.
     - serious
     - The master latch races like gates with like edges, centred near 6.7 ps at tt and sized on
       ss_cold and ff_hot schematic runs.
     - ``benches/arbiter.sp`` at every corner (row dead_zone).
   * - 12
     - The jitter was underbudgeted.
     - minor
     - Budgets use the jitter between the two paths, N_max is lowered, and a flag is an erasure,
       never an error.
     - ``benches/singlepass.sp``. The model rows are pending.
   * - R1
     - Two routed launch outputs of the controller could skew by 20 ps, which decides about 12 %
       of bits with the sign of the layout, and no bench saw it.
     - serious
     - puf_ctrl has one launch output and one kit buffer. Its net is split at the loop gate. The
       core keeps launcha and launchb only so that a bench can skew them.
     - ``rtl/puf_ctrl.sv``, ``spice/ctrl.spice``, ``benches/harness.py``.
   * - R2
     - The model-agreement row passes almost whatever the model predicts, because most cases
       decide at N_min.
     - serious
     - The model must predict each case's dosc from that instance's stage delays measured under
       other challenges, and the bench must hold cases that decide well after N_min.
     - Not built yet. Listed in ``signoff/pending`` under the model.
   * - R3
     - dosc / 2 over its jitter is not the single-pass ratio, and correlated rise and fall
       mismatch inflates it.
     - minor
     - The figure is the skew added by pass 2 alone over the one-pass jitter, with the same ratio
       printed for pass 3.
     - ``benches/singlepass.sp``.
