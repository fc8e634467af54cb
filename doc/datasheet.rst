atrloopkey datasheet
====================

atrloopkey is a 32-stage arbiter PUF for the key store of an IoT radio transceiver, on IHP
SG13G2 with 1.2 V sg13_lv devices. A 32-bit challenge sets the route of two edges through 32
crossed transmission-gate switches. The array is closed into a loop, so the phase difference
that mismatch puts between the two routes grows by one step (dosc) on every oscillation, while
the noise grows only as its square root. A dead-zone arbiter decides only once the phase has
left its dead zone, and the controller holds off a decision until oscillation n_min and flags
the bit as unreliable if none has come by n_max. Both are inputs of each readout, and the
product enrols and reads with a single read at oscillation 4. The response and the flag feed a
code-offset key store with a repetition code inside a BCH code (Key store, below).

::

             launch (one sg13g2_buf_8)        par                 c[31:0]
  puf_ctrl ───────────► loopgate ──gatea/gateb──► tgswitch ──ina/inb──► 32 x stage ──outa/outb──┬──► isobuf ──► arbiter ──q1,q2──► puf_ctrl
    ▲                      ▲      (return route)  (sel = par)           (drawn: tgswitch,       │
    │                      │                                             dbuf on each path)     │
    │                      └────────────────────────────────────────────────────────────────────┤
    └──────────────────── osc (outa through a kit buffer, outb loaded alike) ◄──────────────────┘

Ports
-----

================  =========  ==========================================================
Port              Direction  Meaning
================  =========  ==========================================================
clk               in         200 MHz controller clock
rst_n             in         asynchronous reset, active low
start             in         one-cycle pulse that loads the challenge
challenge[31:0]   in         challenge, one bit for each stage (1 is crossed)
n_min[2:0]        in         first oscillation that may decide, 1 to 7, registered at start
n_max[2:0]        in         last oscillation read before the flag, n_min to 7, registered
                             at start
done              out        high from the end of a readout to the next start
response          out        response bit, valid with done (1 when outa led)
unreliable        out        no decision by n_max, or a refused window, valid with done
count[5:0]        out        oscillation of the decision or of the flag
vdd               supply     analog core, 1.08 to 1.32 V
vddd              supply     kit standard cells of the controller boundary
vss               supply     ground
================  =========  ==========================================================

Timing
------

================================================  ==========================================
Parameter                                         Value
================================================  ==========================================
clk period                                        5 ns
start to launch                                   one clk cycle, the challenge settles in
                                                  4.1 ns at ss_cold
shortest loop oscillation (osc period)            6.28 ns at ff_hot, two passes of the
                                                  nominal core (gain bench on 6efcd8e), the
                                                  SDC's 4.7 ns a bound below it
first read                                        after oscillation n_min (4 in the product)
flag                                              no decision by oscillation n_max (4 in the
                                                  product)
start to done at n_max = 7                        134.5 ns at ss_cold (limit 150 ns)
refused window, start to done                     two clk cycles, no launch
controller timing, stock flow, 5 % derate         setup slack 0.405 ns (slow Liberty corner),
                                                  hold slack 0.157 ns (fast Liberty corner)
================================================  ==========================================

A new start may be given once done is high. A start during a readout is ignored, and the
challenge and the window are registered only at a start. A window with n_min above n_max, or
either at zero, is refused: done rises with unreliable set and count zero, and the loop is
never launched.

Operation
---------

At rest launch is low, both loop-gate NANDs are high and the array idles high. start registers
the challenge and its parity, and one clock later launch rises. The first pass is a falling
edge. The parity switch at the head of the array undoes an odd number of crossings, so at the
end of every pass each edge returns to the NAND of the route that it came along, and the NAND
inverts it for the next pass. An oscillation is two passes. The arbiter
holds two flip-flops that sample outa against outb (q1) and outb against outa (q2) on every
rising arrival. Both stay low while the phase is inside the dead zone.

The controller reads q1 and q2 at the falling edge of osc that follows each oscillation. From
n_min on, exactly one high flip-flop is a decision, and response is q1. At n_max without one the
bit is flagged. launch is run and not stop, so the loop empties within one pass of the
decision, and the clk domain then synchronises stop, copies the held result, raises done and
only then clears run. A readout takes 2 count + 1 passes of about 4.6 ns at tt, so a product
readout at oscillation 4 takes about 41 ns of oscillation and ends within the next clock cycles.

The window is an input because of the static noise. Noise below the inverse of a readout's time
stays put over the readout and grows with n like the mismatch, so once the white noise has
carried a bit out of the dead zone, every further read is only one more chance for it to cross.
A key store can therefore enrol in a stricter window than it reads in, and characterisation
uses a wider one. The product's pair was chosen on the model's sweep (Window, below).

The phase after n oscillations is

    phi(n) = g^(2n) s + (dosc / 2) (1 - g^(2n)) / (1 - g)

with the launch offset s and the skew gain per pass g, which is s + n dosc at g = 1. The
between-path jitter adds a random walk of about 1.4 ps a pass at tt.

Results
-------

Sources are the array of 32 drawn stages, the arbiter and the loop gate from their extracted
layouts (capacitance only), the parity switch, the isolation buffers and the controller
boundary from their schematics (the controller through d_cosim), or the statistical model fed
by those simulations. Every figure is from the sign-off benches on the code of 618b5e2, apart
from those that name 6efcd8e, which are from single benches on that code with the same circuit,
and the whole-loop rows (energy, every corner, against s, cases after N_min and the model
agreement), which are from the CI sign-off run of 83837ad on the same circuit, where every loop
run sets trtol to 7.

===============================  ================  ================================  ============  ==============================
Row                              Limit             Figure                            Source        Conditions
===============================  ================  ================================  ============  ==============================
Dead-zone half-width             4 to 12 ps        8.17 to 9.10 ps (8.32 ps at tt)   extracted     tt, ss_cold, ff_hot
Decision-point sigma             1.5 ps            1.37 ps at outa and outb          extracted     tt, 30 samples, decision
                                                                                                   point midway between the q1
                                                                                                   and q2 edges of the dead zone
Mismatch over jitter             at least 6        13.57 (tt), 14.48 (ss_cold),      extracted     40 samples a corner, white
                                                   13.51 (ff_hot)                                  jitter
Bit-error rate                   1 %               0.25 % (tt), 0.49 % (ss_cold),    model         enrolled and read at the
                                                   0.07 % (ff_hot)                                 same corner, noisy
                                                                                                   enrolment, static noise,
                                                                                                   product windows
Flag rate                        10 %              5.24 % (tt), 3.19 % (ss_cold),    model         as above, the larger of
                                                   7.57 % (ff_hot)                                 enrolment and readout
Bit-error rate (stretch)         0.1 %             0.49 % at ss_cold, missed         model         as above
Temperature flips (stretch)      5 %               0.83 %, -40 C against 85 C        model         tt, noise-free outcomes
Energy per bit                   100 pJ            41.0 pJ from start to done        extracted     tt, product window, 3
                                                                                                   samples by 2 cases
Latency at the largest count     150 ns            134.5 ns, flag at count 7         extracted     ss_cold
Whole loop, every corner         0 failures        0 of 18 cases                     extracted     3 samples by 2 cases,
                                                                                                   each chosen by the model
                                                                                                   to leave the dead zone
                                                                                                   near oscillation 5,
                                                                                                   window 4 to 7
Whole loop against s (own)       0 failures        0 of 21 cases                     extracted     3 samples a corner, up to
                                                                                                   3 cases each aimed at a
                                                                                                   dosc of 0.5 ps against s
Skew gain per pass (own)         0.97 to 1.03      0.9513 (ss_cold) to 1.0266 (tt)   extracted     every corner, missed at
                                                                                                   ss_cold
Launch offset sigma (own)        2 ps              1.82 ps (tt), 3.56 ps             extracted     40 samples a corner, missed
                                                   (ss_cold), 1.09 ps (ff_hot)                     at ss_cold
Cases after N_min (own)          a third           0 (tt), 0 (ss_cold), 0.17         extracted     3 samples by 2 cases,
                                                   (ff_hot)                                        missed at every corner
Model agreement                  0 passes over     -2 to 1.75 (tt), -2 to 3.75       model and     3 samples by 2 cases a
                                 the larger of     (ss_cold), -2 to 1.75 (ff_hot)    extracted     corner, missed at every
                                 15 % and 2                                                        corner
Stage alone (own)                gain 0.99 to      0.9985 to 1.0040 through eight    extracted     every corner
                                 1.01 at 20 ps     stages
===============================  ================  ================================  ============  ==============================

The model draws 256 instances by 256 challenges from the corner's own stage and return Monte
Carlo (100 stages and 40 return elements with the kit's mismatch sections), its measured skew
gain, its arbiter and its .noise noise. Each instance draws both dead-zone edges from the joint
spread of 32 mismatch copies of the arbiter, each found by bisection at outa and outb so that
the isolation buffers' mismatch is in them. Each bit is enrolled once with noise in the
enrolment window and masked when that readout flags, as a key store does. It is then read in
the readout window in eight static states with eight readouts each. An error is a decision
against a decided enrolment, and a flag is an erasure. The flag rate is the larger of the share
masked at enrolment and the share of readouts flagged.

The noise has two parts. The white part, from the .noise density at 1 to 2 GHz weighted by
impulse sensitivities, is a random walk of one step a pass. The part below the inverse of a
readout to N_min, integrated per device from the inverse of ten years, stays put for a whole
readout, so it is a static offset of every element's rising and falling delay. It adds in
amplitude over the instants of an edge, and the two edges of a device are taken as moving
together. The static part of dosc reads 1.68 ps (tt), 2.80 ps (ss_cold) and 1.17 ps (ff_hot)
under a random challenge. Against the white jitter of 1.42, 2.49 and 0.94 ps a pass it is the
larger term over a readout, because it grows with n like mismatch.

=======================================  ==============  ==============  ==============
Model figure (model bench)               tt              ss_cold         ff_hot
=======================================  ==============  ==============  ==============
bit-error rate                           0.25 %          0.49 %          0.07 %
errors, of readouts of unmasked bits     9,890 of 3.97   19,828 of 4.06  2,583 of 3.88
                                         million         million         million
95 % bound, bootstrap over instances     0.27 %          0.52 %          0.08 %
flag rate (95 % bound)                   5.24 (5.41) %   3.19 (3.32) %   7.57 (7.81) %
readout flags                            5.15 %          3.19 %          7.51 %
masked at enrolment                      5.24 %          3.19 %          7.57 %
bit-error rate without static noise      4.0e-5          4.0e-4          5.2e-7
bit-error rate against the noise-free    0               3.4e-5          0
outcome, white noise only
static part of dosc, sigma               1.68 ps         2.80 ps         1.17 ps
mismatch over jitter, white and static   8.64            9.88            8.37
(10.94, 12.31, 10.73 on white alone)
uniformity (sigma over instances)        0.522 (0.101)   0.522 (0.086)   0.521 (0.108)
uniqueness (sigma over pairs)            0.494 (0.071)   0.494 (0.068)   0.495 (0.075)
decision-point sigma at outa and outb,   1.66 ps         2.36 ps         1.23 ps
32 arbiter copies
half-width of the copies, mean (sigma)   8.68 (1.13) ps  9.76 (1.56) ps  8.47 (0.92) ps
nominal half-width                       8.72 ps         9.41 ps         8.46 ps
=======================================  ==============  ==============  ==============

The rows and this table enrol and read each bit at the same corner. Against an enrolment at 27 C
and 1.2 V, as the key store enrols, a bit comes back wrong or flagged with the probabilities of
the key-store table below, 6.29 % at ss, -40 C and 1.08 V and 6.35 % at ff, 85 C and 1.32 V, and
the code is sized on those.

A temperature flip is a bit decided at both -40 C and 85 C with opposite noise-free responses.
A bit flagged at either temperature is not counted. The noise-free phase at oscillation 4
changes side of the decision point between the two temperatures for 4.01 % of the bits,
4.9 times the flips, and 79 % of those are flagged at either temperature (model bench at
tt on 6efcd8e).

Window
------

The product enrols and reads each bit with n_min = n_max = 4, one read at oscillation 4. The
model bench sweeps seven pairs of enrolment and readout windows at every corner, and the table
gives the bit-error rate (95 % bound), the readout flags and the share masked at enrolment from
the model bench on 618b5e2.

===================  ==============================  ==============================  ==============================
Enrolment, readout   tt                              ss_cold                         ff_hot
===================  ==============================  ==============================  ==============================
4 to 6, 4 to 6       0.65 % (0.69), 3.1 %, 3.3 %     0.93 % (0.98), 1.9 %, 1.8 %     0.34 % (0.36), 4.7 %, 4.7 %
4 to 5, 4 to 5       0.44 % (0.47), 3.9 %, 4.0 %     0.74 % (0.79), 2.4 %, 2.3 %     0.18 % (0.20), 5.8 %, 5.8 %
4 alone, 4 alone     0.25 % (0.27), 5.1 %, 5.2 %     0.49 % (0.52), 3.2 %, 3.2 %     0.07 % (0.08), 7.5 %, 7.6 %
4 alone, 4 to 5      0.34 % (0.36), 3.9 %, 5.2 %     0.60 % (0.63), 2.4 %, 3.2 %     0.11 % (0.13), 5.8 %, 7.6 %
3 alone, 3 to 4      0.15 % (0.16), 5.1 %, 7.2 %     0.41 % (0.45), 3.0 %, 4.2 %     0.03 % (0.04), 7.5 %, 10.2 %
2 alone, 2 to 4      0.07 % (0.08), 5.1 %, 10.9 %    0.28 % (0.30), 3.0 %, 6.4 %     0.01 % (0.01), 7.5 %, 15.7 %
2 alone, 2 to 3      0.04 % (0.05), 7.0 %, 10.9 %    0.20 % (0.22), 4.1 %, 6.4 %     0.00 % (0.01), 10.3 %, 15.7 %
===================  ==============================  ==============================  ==============================

A wider window gives a bit whose static offset pushes it towards the other side more reads to
cross, so the errors fall as the window narrows, while the flags rise, most at ff_hot, where the
same dead zone in ps is widest against the mismatch. ss_cold binds the errors and ff_hot the
flags. "4 alone, 4 alone" keeps both with margin at every corner. "4 alone, 4 to 5" flags fewer
bits at a readout but errs more at ss_cold, and the narrower pairs mask more than 10 % of the
bits at ff_hot. No pair reaches the stretch row of 0.1 % at ss_cold, because the static part of
dosc is about 5 % of its sigma at every corner (``doc/failures.rst``, Window of a readout).

The launch offset s holds only the loop gate's launch input against its feedback input, since
the launched edge passes the parity switch and the return route like every later edge. Its
own 2 ps row reads 1.82 ps at tt and 1.09 ps at ff_hot, and misses at ss_cold with 3.56 ps.
The single-pass bench takes s as the skew after pass 1 less the skew that pass 3 adds, which
also holds the skew gain's pull on the skew after pass 2. Over the 40 ss_cold samples s
follows 0.45 ps - 0.055 times that skew with a residual of 2.04 ps, the gate's own part, and
the residual is 1.29 ps at tt and 0.94 ps at ff_hot. s enters every challenge of an instance
alike, so it moves bits only where dosc is small. The model carries it as measured, and the
error and flag rates above include it.

The model's passes to decision are compared with the whole loop by the loop bench in every
sign-off run, on three instances at each corner. Each instance is timed element by element in
four single passes, and the model predicts a case's dosc from that table at the corner's skew
gain, with only s and the arbiter's edges taken from the loop. The cases run in a
characterisation window of 4 to 7, each the one of a fixed list of 4096 that the model expects
to leave the dead zone nearest oscillation 5, with the compression that the loop shows on small
phases. In the CI run of 83837ad the excess read -2 to 1.75 passes at tt, -2 to 3.75 at ss_cold
and -2 to 1.75 at ff_hot. Four of the eighteen cases flagged where the model expected a decision,
with a loop dosc of 0.19 to 1.07 ps in size where the calibration gave 2.6 to 3.2 ps, and one
decided at oscillation 4 against the model's outcome, with a loop dosc of 3.71 ps where the
calibration gave -3.27 ps. No case decided after N_min at tt or ss_cold, and 0.17 of them did at
ff_hot. A case of a few ps still grows more
slowly in the loop than its dosc once past zero (``doc/failures.rst``, Phase compression in the
loop, Cases in the characterisation window). Beside them every instance runs up to three cases
aimed at a dosc of 0.5 ps against its own s, for the sign rule alone (``doc/failures.rst``,
Decisions that follow the launch offset). All 21 of them either flagged (13) or decided with
the sign of their dosc (8). ``make population`` compares eight instances by sixteen random
challenges at ss_cold in ``doc/population.rst``. It was last run on the schematic array, where 2 of its 128
cases decided against the sign of their dosc, and not on the drawn core.

Key store
---------

The key store keeps a 128-bit key as code-offset helper data. At enrolment the response bits
of as many challenges as the code needs are read once, the bits that flag are masked, and a
random key is encoded and XORed onto the unmasked bits. At every later readout the same bits are
read again, a flag counting as a wrong bit, and the key is decoded. The code is a repetition
code of three inside one BCH(255,131,17), 765 response bits. ``model/atrloopkey/keystore.py``
holds the encoder, the Berlekamp-Massey decoder and the sizing.

Each instance is enrolled once with noise at 27 C and 1.2 V in the product's enrolment window
and read at each process's extremes in its readout window, the same instances in both (32
instances by 2048 challenges by 8 static states). Given a static state, a bit's reads are the
walk's values at the window's oscillations, jointly Gaussian, so ``model/atrloopkey/
probability.py`` gives the probability of each outcome by a forward recursion of the walk's
density over the reads. The bits of a key share their static state, so the key failure is the
mean over states of the exact Poisson-binomial tail over bits given each state.

=========================  ==============  ==========  ================  ==============  ==============
Readout                    Bit wrong or    Challenges  Readout of a key  Key failure     Worst of the
                           flagged (mean)                                (mean)          32 instances
=========================  ==============  ==========  ================  ==============  ==============
tt, -40 C, 1.2 V           3.79 %          805         52 us             4.4e-37         1.1e-34
tt, 85 C, 1.2 V            3.47 %          805         53 us             2.5e-50         6.4e-48
ss, -40 C, 1.08 V          6.29 %          802         73 us             7.0e-11         1.8e-8
ff, 85 C, 1.32 V           6.35 %          814         43 us             6.9e-21         1.7e-18
=========================  ==============  ==========  ================  ==============  ==============

The table is from the model bench on 6efcd8e, whose other figures read as on 618b5e2. A bit's
chance is against its own decided enrolment, over the first 765 unmasked bits of each instance.
Challenges count the ones masked at enrolment. ss at -40 C and 1.08 V binds. The readout of a
key is its challenges times the mean readout, 25 ns of clocking and 2 n + 1 passes.

Curves
------

.. figure:: dead_zone.png

   Arbiter outputs against the skew of b behind a, extracted arbiter, tt (trials of the arbiter
   bench, ``make plots``).

.. figure:: loop_phase.png

   Phase of outa behind outb at each oscillation up to the decision, schematic array with the
   extracted arbiter and loop gate, tt, three samples by two challenges (loop bench, ``make
   plots``).

.. figure:: rates_nmax.png

   Bit-error and flag rates of the model against n_max, with enrolment and readout both in the
   window 4 to n_max, at each corner, the flag rate the larger of enrolment and readout (model
   bench parameter files of the CI sign-off run of f22cb8c, the core with the parity switch on
   the return route, not drawn again since, ``doc/plots.py --model``, 128 instances by 256
   challenges, so the figures at 4 differ from the bench's 256 instances).

.. figure:: arbiter_layout.png

   Drawn arbiter, 536 um2, with the a and b halves mirrored about one axis (``make pictures``).

.. figure:: loopgate_layout.png

   Drawn loop gate, 36.8 um2 (``make pictures``).

.. figure:: stage_layout.png

   Drawn stage, 77.0 um by 17.6 um (1355 um2 at its pitch), with the switch on the axis, path a's
   buffer and gate-net capacitors on the left and path b's mirrored on the right
   (``make pictures``).

Floorplan
---------

The stage is drawn by ``layout/stage.tcl`` with its four 17 um cap_cmim gate-net capacitors,
two on each side of the axis. Thirty-two stages abut into two half-columns of sixteen, each
16 x 17.6 um = 282 um tall and 77 um wide, folded so that the array ends beside its start.
The two half-columns stand 80 um apart, so the turn at the top is 80 um of Metal3 on each path
(11.2 fF). The loop gate sits under the last stage, and the return from its outputs to the
parity switch under the first stage is about 90 um (12.6 fF on each of gatea and gateb). Those
two loads are figured from the stage's drawn width and pitch and stand in ``spice/core.spice``
and ``spice/sor.py``, since the core itself is not drawn.

=====================================  ==============================================
Block                                  Area
=====================================  ==============================================
stage                                  1355 um2 at its pitch (77.0 by 17.6 um)
switch array, 32 stages                43,400 um2 (two half-columns of 77 by 282 um)
arbiter                                536 um2 (58.3 by 9.2 um)
loop gate                              36.8 um2 (4.60 by 7.99 um)
core floorplan                         about 49,000 um2 (157 by 312 um)
=====================================  ==============================================

The core floorplan puts the end block in a strip of 30 um under the two half-columns. The parity
switch takes one stage slot there under the first stage (it is the same switch with its four
capacitors, not drawn on its own yet), and the arbiter, the isolation buffers and the loop gate
take a row of 9.2 um under the last stage.

What the port changes
---------------------

The source design ("Techniques to enhance the Reliability of delay-based Physical Unclonable
Functions", Section 3.3) used eight switches with two buffers each. We use 32 stages with one
buffer each, because the PUF needs a 32-bit challenge, and one dbuf (1.0 um and 1.48 um nMOS,
1.12 um and 2.24 um pMOS) is as wide as the 150 ns latency budget at ss_cold allowed with
a read at oscillation 10. A wider buffer adds load to the switch and time to every pass. The
window is now an input of at most 7 oscillations, and the product reads once at 4, for the
bit-error rate. The drawn stage's extracted loads take 134 ps a stage at tt in place of 97 ps,
and the latency at n_max = 7 reads 134.5 ns at ss_cold against 150 ns (latency bench on
618b5e2, extracted stage).

The arbiter's master-latch NAND pull-downs are widened (2.0 um in the data NAND and 3.9 um in
the clock NAND) and its input inverters are 0.26 um long with 2.0 um nMOS. These widths set the
dead-zone half-width near 8.5 ps, between the 4 ps that noise needs and the 12 ps that the
latency allows, and hold the decision-point sigma at the arbiter's own inputs to about 1.0 ps.

The loop is gated by two NAND gates launched low, so the first pass is a falling edge. Each
edge returns along its own route through one more switch of the same cell (sel = challenge
parity), which sits between the loop gate and the array. There the launched edge passes it and
the return route as every later edge does, so the launch offset s holds only the NAND's launch
input against its feedback input. The NAND's devices are 0.5 um long (nMOS 2.96 um, pMOS
2.24 um) to keep that mismatch small, and its narrow pMOS keeps the load on outa and outb light
for the arbiter's isolation buffers. The controller holds the result, in place of the source's
isolation gates.

The two paths are isolated, which the source does not report. In every switch the two gates
that drive outa and the two that drive outb have gate nets of their own, each from its own
local inverters, with about 430 fF of cap_cmim on each of the four nets. With shared gate nets
the rings pulled each other into step and the eye never opened. The launch net is one net held
by a sg13g2_buf_8 at the loop gate and carries no capacitor, and the arbiter hangs on a buffer of
its own on each path (isobuf: 1.0 um pMOS and 8.0 um nMOS into its middle node, 8.0 um pMOS
and 1.0 um nMOS out, all 0.26 um long, which read lower than both minimum length and 0.4 um).
The strong pull-down and pull-up pass the rising edge that the arbiter decides on quickly,
while the weak ones let the falling edge take about 0.55 ns at tt, which no decision waits for. With it the
decision point reads 1.37 ps at outa and outb, the ends of the paths, over 30 tt samples.
