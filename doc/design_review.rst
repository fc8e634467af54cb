Design review
=============

The plan was reviewed before any circuit was designed, by reading and by arithmetic on the kit's
Liberty tables and mismatch parameters. A second reading of the plan and the specification added
three cases (R1 to R3). Nothing in either was simulated. A second round (13 to 21) read the
first whole loop, whose sign-off run showed that the two rings lock, and the plan's change for
it. A third round (22 to 35) read the built loop, its model and its figures, and then the plan
that followed from it. A fourth round (36 to 46) read the drawn stage's sign-off run, the model
bench's own files and a sweep of the controller's window. Row 47 came from a run of the whole
loop outside the benches, row 48 from a reading of the documents against the benches'
figures, and row 49 from a CI job that ran out of time. The table keeps each failing case, the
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
     - ``benches/loop.py`` prints dosc and s for every case (rows loop_typical, loop_corners).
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
     - One odd and one even challenge in ``benches/harness.py``. ``benches/loop.py`` reads the
       edges inside the loop from phi(1) of its calibration runs and every read of its cases, of
       both parities (row model_agreement at every corner in CI), and ``make population`` adds
       shots at chosen phi(1).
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
     - ``benches/loop.py``.
   * - 8
     - The latency budget left out bridge and capture delays.
     - minor
     - 1 ps bridges and 25 ns of clocking in the budget.
     - ``benches/latency.sp`` (row latency_max_count).
   * - 9
     - Latency at N_max = 16 exceeded 150 ns at ss_cold.
     - serious
     - N_max = 10 at first, with stage sizes held to the latency budget. N_max is now 6, for the
       bit-error rate against a noisy enrolment (22, 23), which leaves latency room.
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
     - ``benches/singlepass.sp``, and the model bench ``benches/model.py``, whose rates read
       each corner's own jitter estimate (rows bit_error_rate, flag_rate).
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
     - ``benches/loop.py`` in the CI loop bench at every corner. It picks both cases of an
       instance from a fixed list of 4096 words by a fixed rule, each the one whose crossing of
       the dead-zone edge the model puts nearest oscillation 6, the second also using the first
       case's reads, and prints the share of late cases. Row loop_late fails at a corner where
       fewer than a third of the cases decide late.
   * - R3
     - dosc / 2 over its jitter is not the single-pass ratio, and correlated rise and fall
       mismatch inflates it.
     - minor
     - The figure is the skew added by pass 2 alone over the one-pass jitter, with the same ratio
       printed for pass 3.
     - ``benches/singlepass.sp``.
   * - 13
     - The two rings lock through the gate nets that every switch shares between its paths. Pass 2
       and pass 3 added skews with a correlation of -0.97 at tt and -0.9999 at ss_cold, so dosc
       had a sigma of 2.0 and 0.17 ps and the ss_cold decisions followed the launch offset.
     - serious
     - Each output's pair of gates has its own gate nets from its own local inverters, with about
       430 fF of cap_cmim on each of the four nets. The arbiter hangs on buffers of its own.
     - ``benches/gain.sp`` (rows skew_gain_min and skew_gain_max), mismatch_to_jitter and
       loop_corners.
   * - 14
     - The jitter estimate charged a switch's channel noise into its node for a whole transition,
       although the node follows its input through R C, and read about twice an
       impulse-sensitivity check.
     - serious
     - Each element's .noise density is weighted by its impulse sensitivity along the edge, taken
       once a corner on a short nominal chain, with known-answer tests and a seeded transient
       check outside CI.
     - ``model/atrloopkey/isf.py`` with ``tests/test_isf.py``, ``benches/chain.py``, the
       ``jitter-check`` target and ``doc/jitter_check.rst``.
   * - 15
     - The loop's operating point failed and fell back to a transient, which can leave the arbiter
       latches between the rails at launch.
     - serious
     - The loop and latency decks start from the idle state with ``uic`` (``benches/idle.py``).
     - Row loop_start (arbiter outputs and race nodes within 10 mV of a rail at launch).
   * - 16
     - The new decoupling capacitors would start undefined in the single-pass bench, which
       launches at 300 ps.
     - minor
     - Initial conditions for every gate net and the inner plate of its capacitor.
     - ``benches/idle_mixed.spice``, included by the single-pass and gain decks.
   * - 17
     - Decoupling the launch net would slow its ramp and turn NAND mismatch into launch offset.
     - serious
     - The launch net carries no capacitor and is held by one sg13g2_buf_8 at the loop gate's
       axis, because each feedback edge kicks it through its NAND.
     - Row launch_offset_sigma (singlepass), met at tt and ff_hot and still missed and pending at
       ss_cold, where the NAND's feedback input and the skew gain's pull add to s, and the loop
       gate's own row in ``signoff/loopgate.toml``.
   * - 18
     - A skew-gain window of 0.9 to 1.1 lets the count at n = 10 fall to 4.4 steps.
     - serious
     - The window is 0.97 to 1.03 at 5 and 20 ps of either sign, every pass and corner. The 1 ps
       gains are printed only.
     - ``benches/gain.sp``.
   * - 19
     - A gain bench on the open array misses the loop gate, the launch net and the arbiter.
     - serious
     - The gain bench runs the whole nominal core with the extracted loop gate and arbiter, and
       the loop gate has its own gain row with unequal feedback edges.
     - ``benches/gain.sp`` and ``benches/loopgate.sp``.
   * - 20
     - Calibration at all-straight and all-crossed challenges never times the parity switch's
       crossed gates.
     - serious
     - Calibration challenges with stage 0 flipped as well.
     - ``benches/loop.py`` times every element on both rails, rising and falling, in single
       passes at all straight, all crossed and both with stage 0 flipped, in the CI loop bench
       at every corner (row model_agreement) and in ``make population``.
   * - 21
     - The isolated switch and the calibration break the CPU budget.
     - serious
     - The switch was timed in the whole loop first and each bench's minutes were set from it.
       Sensitivities are taken once a corner.
     - The CI times in ``README.md``. The calibrated loop bench runs in CI, its four calibration
       words two at a time.
   * - 22
     - The bit-error rate was taken against the noise-free outcome, so a bit whose reference
       flags could never err, while a key store enrols each bit with one noisy readout.
     - serious
     - The reference is one noisy readout at the same corner with its flagged bits masked. The
       rate counts later readouts of unmasked bits that decide against it, and the flag rate
       counts flagged readouts. The noise-free figure, the event counts and a 95 % bootstrap
       bound over instances are printed beside it.
     - ``benches/model.py`` (rows bit_error_rate, flag_rate), ``tests/test_noisy_population.py``.
   * - 23
     - Flicker noise was left out, although the devices' 1/f corners of a few MHz lie far above
       the inverse of a readout, so that noise is an offset of dosc for the whole readout.
     - serious
     - .noise at the same quasi-static points from the inverse of ten years to the inverse of a
       readout to N_min, per device, enters as a static offset of every element's rising and
       falling delay, drawn once for the enrolment and once for each key readout. The rates are
       printed with and without it.
     - ``benches/model.py`` (static_pass_ps, ber_no_static), ``tests/test_static_noise.py``.
   * - 24
     - The energy row left out loading the challenge into the gate-net capacitors.
     - serious
     - Energy is integrated from the start pulse to done, with the launch-to-done part printed
       beside it.
     - ``benches/loop.py`` (row energy_per_bit).
   * - 25
     - The decision point was measured behind the isolation buffers, where their mismatch does
       not show.
     - serious
     - The arbiter bench and the model's 32 arbiter copies read the decision point at outa and
       outb, behind the drawn last stage, and the isolation buffers are a cell of their own
       (``isobuf``). Three attempts at its size brought the sigma from 3.41 to 1.60 ps with a
       schematic last stage, and with the drawn last stage driving outa it reads 1.28 ps
       (``doc/failures.rst``, Decision point at the ends of the paths).
     - ``benches/arbiter.sp`` (decision_point_sigma, with the figure at a and b printed beside
       it), ``benches/model.py`` (decision_point_sigma_ps).
   * - 26
     - The wire load of sor.py does not fit a stage that carries four 17 um capacitors.
     - serious
     - The stage is drawn (``layout/stage.tcl``, 17.6 um pitch, 77.0 um wide) and every bench
       simulates its extraction in place of the wire loads. One stage takes 134 ps at tt
       extracted, against 97 ps on the schematic with the old loads.
     - ``signoff/stage.toml`` (DRC, LVS, its own skew-gain row and the layout fault),
       the latency bench at ss_cold (latency_max_count).
   * - 27
     - The agreement predicted at g = 1 and the documents understated its dosc miss.
     - serious
     - The prediction goes through ``model/atrloopkey`` at the corner's skew gain, with s taken
       from the case's own first phase. The miss of the calibrated dosc and of the dosc that the
       loop reads at that gain are both given for the population's cases.
     - ``benches/loop.py`` (row model_agreement), ``doc/population.rst``,
       ``tests/test_loop_bench.py``.
   * - 28
     - model_agreement was never judged in CI, and no population case decided after N_min.
     - serious
     - The calibration words run inside the CI loop bench at every corner. The first case of
       each instance is the one of a fixed list of 4096 that the model expects to leave the
       dead zone nearest the middle of N_min and N_max, and the second aims half an oscillation
       before N_max with the compression that the loop shows.
     - ``benches/loop.py`` (rows model_agreement, loop_late).
   * - 29
     - The model's tests did not pin the random walk or a population rate.
     - minor
     - A test of the walk's covariance, which independent draws of the same spread fail, and
       known-answer population tests against the normal tail.
     - ``tests/test_noisy_population.py``.
   * - 30
     - Nothing sized the error correction.
     - serious
     - ``model/atrloopkey/keystore.py``: code-offset helper data for a 128-bit key with a
       repetition code inside a BCH code, sized for one failure in a billion keys.
     - ``benches/model.py`` (key_* figures), ``tests/test_keystore.py``.
   * - 31
     - The calibrated agreement bench did not fit the CI budget as built.
     - serious
     - Each calibration word stops at its passes, a loop sample runs two ngspice runs at once,
       and the model bench runs its decks side by side. The CI time is recorded.
     - The CI times in ``README.md``.
   * - 32
     - The error correction would have been sized on the bit-error rate alone, at one
       condition, with independent bits.
     - serious
     - The code is sized on the probability that a bit decided at enrolment comes back wrong or
       flagged, a flag counting as a whole error. Enrolment is at 27 C and 1.2 V, readout at the
       process's extremes with noise, and the key failure is averaged over drawn static states
       with an exact Poisson-binomial tail over the bits given each state.
     - ``benches/model.py`` (key_* figures), ``tests/test_keystore.py``.
   * - 33
     - A straight column of drawn stages leaves a long return wire behind the parity switch.
     - serious
     - Two folded half-columns of sixteen, with the turn (80 um, 11.2 fF on each path) and the
       return (90 um, 12.6 fF on each of gatea and gateb) figured from the drawn stage's width and
       pitch. The core itself is not drawn, so these two loads are Metal3 arithmetic.
     - ``spice/sor.py``, ``spice/core.spice``, the latency and gain benches.
   * - 34
     - Moving the decision point before the buffers are resized would leave a met row unmet.
     - serious
     - The row moved to outa and outb in the same change as the resized buffers and the drawn
       last stage that drives them, so it never stood unmet in between.
     - ``benches/arbiter.sp`` (decision_point_sigma).
   * - 35
     - The static offset could be summed in power over the instants of an edge and still pass
       its tests.
     - serious
     - For each device G(f) is the sum over instants of gamma_i sqrt(S_i(f)) w_i, the variance
       is the integral of G squared, and devices add in power. A DC current on the node must
       shift the crossing by I times the sum of gamma_i w_i.
     - ``tests/test_static_noise.py``.
   * - 36
     - The model bench's arbiter copies dropped the trials that had not settled at their read, so
       the extractor put an edge midway across the gap to the next settled trial (tt copy 2 read
       e_minus = -23.07 ps where its bracket closed near -10.2 ps).
     - serious
     - A copy's edges are the middles of its bisection brackets at outa and outb. The
       decision-point sigma of the copies reads 1.09 ps at tt against the arbiter bench's 1.28 ps.
     - ``tests/test_model_bench.py`` (unsettled trials beside an edge), the model bench's
       decision_point_sigma_ps.
   * - 37
     - Every instance of the model had the nominal half-width, while the copies spread it with a
       sigma of 1.4 ps at tt and 1.9 ps at ss_cold.
     - serious
     - Both edges of each instance are drawn from the copies' mean and covariance. The
       dead_zone row stays nominal, and the bench prints the copies' spread beside it.
     - ``tests/test_puf.py`` and ``tests/test_noisy_population.py`` (joint law, the spread in the
       tail), rows bit_error_rate and flag_rate.
   * - 38
     - Static noise grows with n like the signal, so every further read is a further chance to
       err, and the window 4 to 6 read 1.01 % at ss_cold.
     - serious
     - n_min and n_max are inputs of each readout, and the product's pair is chosen on the model
       bench's sweep at every corner: enrolment and readout both at 4 alone.
     - The sweep printed by the model bench, rows bit_error_rate and flag_rate (0.47 % at
       ss_cold and 7.65 % at ff_hot in the CI sign-off run of f22cb8c), the logic bench.
   * - 39
     - In a narrow product window every decided case lies within the two passes that agreement
       allows, so the row could not fail.
     - serious
     - The loop bench's chosen cases run in a characterisation window of 4 to 7, and the
       product window's cases run at tt for the energy row only.
     - ``benches/loop.py`` (rows model_agreement, loop_late, energy_per_bit). In the CI
       sign-off run of f22cb8c the row failed at ss_cold and ff_hot (1.75 passes), so it can
       fail, and it stays pending after three attempts.
   * - 40
     - The one-way crossing of the drawn stage adds a nominal offset that the gain rows read as
       gain.
     - serious
     - Not done here. Neighbouring stages abutted with the crossing turned over, with the offset
       and the gain between the cases printed by the gain bench.
     - Open, rows skew_gain_min and skew_gain_max in ``signoff/pending``.
   * - 41
     - The key failure rested on counts of 64 readouts a bit, which read 0 or a floored bound and
       cannot show one failure in a billion.
     - serious
     - Each bit's probability of a wrong or flagged readout comes from a forward recursion of the
       walk's density over the window's reads, and the key failure is the exact tail over them.
     - ``tests/test_probability.py``, the model bench's key_failure figures.
   * - 42
     - The dead zone has almost no margin at a slow, hot, low-supply corner (11.74 ps at ss,
       85 C and 1.08 V).
     - serious
     - Not done here. The dead zone is to be centred over supply and temperature.
     - ``make crossings`` (dead_zone at the crossings, met there at 11.74 ps), open for margin.
   * - 43
     - The flag row would have left out the flags of a stricter enrolment.
     - serious
     - flag_rate is the larger of the share masked at enrolment and the readout flag rate, and
       both are printed.
     - The model bench's flag_rate, enrolment_flag_rate and readout_flag_rate.
   * - 44
     - A characterisation window from 1 or 2 would let the launch offset set the sign of a
       decision in a correct design.
     - serious
     - The characterisation window starts at 4.
     - ``benches/loop.py`` (rows loop_typical and loop_corners).
   * - 45
     - An unturned stage in a drawn core would not move the core's gain row.
     - serious
     - Not done here. The core's layout fault is to be a longer return wire on one path.
     - Open, with the drawn core, which is not built yet.
   * - 46
     - Turning the crossing over leaves ff_hot at the edge of skew_gain_max.
     - serious
     - Not done here. The stage's own gain is to be lowered until the offset-free gain at
       ff_hot is about 1.015.
     - Open, rows skew_gain_max and crossings_gain in ``signoff/pending``.
   * - 47
     - At ss_cold the loop decided with s, not dosc, once s passed a dead-zone edge against a
       small dosc.
     - serious
     - Parity switch ahead of the array, route on the loop-gate outputs, 0.5 um loop-gate
       devices.
     - Row loop_against_offset.
   * - 48
     - Read as errors against an enrolment at 27 C and 1.2 V, the rate rows would size the error
       correction about ten times too weak.
     - serious
     - The rows say that they enrol and read at the same corner, and the datasheet gives each
       bit's chance of a wrong or flagged readout against 27 C and 1.2 V.
     - The model bench's bit_failure figures.
   * - 49
     - The CI job ran past two hours, because each loop sample ran its eight to ten launches one
       after another.
     - serious
     - Two ngspice runs a loop sample at once with the cases against s beside the bench cases,
       trtol 7 in every loop run as in the core's own benches, and the gain bench's skews side
       by side.
     - The CI times in ``README.md``.
