atrloopkey datasheet
====================

atrloopkey is a 32-stage arbiter PUF for the key store of an IoT radio transceiver, on IHP
SG13G2 with 1.2 V sg13_lv devices. A 32-bit challenge sets the route of two edges through 32
crossed transmission-gate switches. The array is closed into a loop, so the phase difference
that mismatch puts between the two routes grows by one step (dosc) on every oscillation, while
the noise grows only as its square root. A dead-zone arbiter decides only once the phase has
left its dead zone, and the controller holds off a decision until oscillation N_min = 4 and
flags the bit as unreliable if none has come by N_max = 6. The response and the flag feed a
code-offset key store with a repetition code inside a BCH code (Key store, below).

::

             launch (one sg13g2_buf_8)              c[31:0]
  puf_ctrl ───────────► loopgate ──ina/inb──► 32 x (tgswitch, dbuf) ──outa/outb──┬──► dbuf ──► arbiter ──q1,q2──► puf_ctrl
    ▲  ▲                   ▲                                                      │
    │  └── par ──────────┐ └──fba/fbb── tgswitch (sel = par) ◄────────────────────┤
    │                    └─────────────────────────────────────────────────────────┘
    └──────────────────── osc (outa through a kit buffer, outb loaded alike) ◄─────┘

Ports
-----

================  =========  ==========================================================
Port              Direction  Meaning
================  =========  ==========================================================
clk               in         200 MHz controller clock
rst_n             in         asynchronous reset, active low
start             in         one-cycle pulse that loads the challenge
challenge[31:0]   in         challenge, one bit for each stage (1 is crossed)
done              out        high from the end of a readout to the next start
response          out        response bit, valid with done (1 when outa led)
unreliable        out        no decision by N_max, valid with done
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
shortest loop oscillation (osc period)            4.7 ns at ff_hot
first read                                        after oscillation N_min = 4
flag                                              no decision by oscillation N_max = 6
start to done at N_max                            139.5 ns at ss_cold (limit 150 ns)
controller timing, stock flow, 5 % derate         setup slack 0.374 ns, hold slack 0.116 ns
                                                  (slow Liberty corner)
================================================  ==========================================

A new start may be given once done is high. A start during a readout is ignored, and the
challenge is registered only at a start.

Operation
---------

At rest launch is low, both loop-gate NANDs are high and the array idles high. start registers
the challenge and its parity, and one clock later launch rises. The first pass is a falling
edge. At the end of every pass the parity switch returns each edge to the route that it came
along, and the NAND inverts it for the next pass, so an oscillation is two passes. The arbiter
holds two flip-flops that sample outa against outb (q1) and outb against outa (q2) on every
rising arrival. Both stay low while the phase is inside the dead zone.

The controller reads q1 and q2 at the falling edge of osc that follows each oscillation. From
N_min on, exactly one high flip-flop is a decision, and response is q1. At N_max without one the
bit is flagged. launch is run and not stop, so the loop empties within one pass of the
decision, and the clk domain then synchronises stop, copies the held result, raises done and
only then clears run. A readout takes 2 count + 1 passes of about 3.4 ns at tt, so a bit that
decides at N_min is read in about 31 ns of oscillation and the readout ends within the next
clock cycles.

The phase after n oscillations is

    phi(n) = g^(2n) s + (dosc / 2) (1 - g^(2n)) / (1 - g)

with the launch offset s and the skew gain per pass g, which is s + n dosc at g = 1. The
between-path jitter adds a random walk of about 1.3 ps a pass at tt.

Results
-------

Sources are the schematic array (switches and buffers from their xschem schematics, the
controller boundary in SPICE, the controller through d_cosim) with the arbiter and the loop gate
from their extracted layouts (capacitance only), or the statistical model fed by those
simulations. The runs are named in the last column.

=============================  ==============  ==============================  ==========  ============================
Row                            Limit           Figure                          Source      Run
=============================  ==============  ==============================  ==========  ============================
Dead-zone half-width           4 to 12 ps      8.08 ps (tt) to 8.51 ps         extracted   CI sign-off of 1da5a63, tt,
                                                                                           ss_cold, ff_hot
Decision-point sigma           1.5 ps          1.23 ps, 30 samples             extracted   CI sign-off of 1da5a63, tt
Mismatch over jitter           at least 6      10.08 (tt), 10.33               schematic   CI sign-off of 1da5a63,
                                               (ss_cold), 9.64 (ff_hot)                    40 samples a corner
Bit-error rate                 1 %             5.1e-5 (tt), 6.5e-4 (ss_cold),  model       CI sign-off of 1da5a63,
                                               0 (ff_hot)                                  every corner
Flag rate                      10 %            2.39 % (tt), 1.20 % (ss_cold),  model       CI sign-off of 1da5a63,
                                               3.40 % (ff_hot)                             every corner
Bit-error rate (stretch)       0.1 %           6.5e-4 at ss_cold               model       as above
Temperature flips (stretch)    5 %             1.92 %, -40 C against 85 C      model       CI sign-off of 1da5a63, tt
Energy per bit                 100 pJ          41.4 pJ from start to done,     schematic   CI sign-off of 1da5a63, tt,
                                               21.3 pJ from launch                         3 samples
Latency at N_max               150 ns          139.5 ns                        schematic   CI sign-off of 1da5a63,
                                                                                           ss_cold
Whole loop, every corner       0 failures      0 of 18 cases                   schematic   CI sign-off of 1da5a63
Skew gain per pass (own)       0.97 to 1.03    0.975 to 1.025                  schematic   CI sign-off of 1da5a63
Launch offset sigma (own)      2 ps            3.09 ps (tt), 5.18 ps           schematic   CI sign-off of 1da5a63,
                                               (ss_cold), 2.02 ps (ff_hot)                 missed
Cases after N_min (own)        a third         0.50 (tt), 0.17 (ss_cold),      schematic   CI sign-off of 1da5a63,
                                               0.50 (ff_hot)                               missed at ss_cold
Model agreement                0 passes over   4.85 to 6.85 (tt), 4.85 to      model and   CI sign-off of 1da5a63,
                               the larger of   6.85 (ss_cold), 0 to 8.85       schematic   3 samples by 2 cases a
                               15 % and 2      (ff_hot)                                    corner, missed
=============================  ==============  ==============================  ==========  ============================

The model draws 256 instances by 256 challenges with 8 noise draws each from the corner's own
stage and return Monte Carlo (100 stages and 40 return elements with the kit's mismatch
sections), its measured skew gain, its arbiter dead zone and decision-point sigma (8 mismatch
copies) and its .noise jitter estimate. A bit's reference is its noise-free outcome, an error is a
decision against a decided reference, and a flag is an erasure. The jitter is a .noise estimate
weighted by impulse sensitivities, because ngspice has no periodic noise analysis. The model
takes the arbiter's edges at outa and outb, so its decision-point sigma (3.5 ps at tt over
eight copies) holds the mismatch of the arbiter's own buffers as well as the 1.23 ps of the
arbiter row, which is taken at the arbiter's inputs.

The launch offset s misses its own 2 ps row at tt and ss_cold. It holds the loop gate's launch
mismatch and the whole parity switch, and it enters every challenge of an instance alike, so
it moves bits only where dosc is small. The model carries it as measured, and the error and
flag rates above include it.

The model's passes to decision are compared with the whole loop by the loop bench in every
sign-off run, on three instances at each corner. Each instance is timed element by element in
four single passes, and the model predicts a case's dosc from that table, with only s and the
arbiter's edges taken from the loop. Both cases of an instance are chosen from a fixed list so
that the model expects them to decide near oscillation 6. The additive model misses a small
dosc by about 0.4 to 2 ps, and in the loop the phase of a small dosc grows more slowly than
dosc once past zero, most at ss_cold, where cases of 2.6 to 3.8 ps were flagged, and in one tt
case of the CI run it stalled near 5 ps. Neither the
arbiter nor the launch net causes that compression, which the gain bench on the nominal core
does not show, so the model's flag rate at ss_cold is likely low, and the agreement row is
missed (``doc/failures.rst``, ``signoff/pending``). ``make population`` compares seven of eight
instances by sixteen random challenges at ss_cold in ``doc/population.rst``.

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

   Bit-error and flag rates of the model against N_max, with N_min = 4, at each corner (model
   bench parameters, ``make plots``). Rates of 0 are drawn at 1e-5.

.. figure:: arbiter_layout.png

   Drawn arbiter, 536 um2, with the a and b halves mirrored about one axis (``make pictures``).

.. figure:: loopgate_layout.png

   Drawn loop gate, 15.8 um2 (``make pictures``).

What the port changes
---------------------

The source design ("Techniques to enhance the Reliability of delay-based Physical Unclonable
Functions", Section 3.3) used eight switches with two buffers each. We use 32 stages with one
buffer each, because the PUF needs a 32-bit challenge, and one dbuf (1.0 um and 1.48 um nMOS,
1.12 um and 2.24 um pMOS) is as wide as the 150 ns latency budget at ss_cold allows with
N_max = 10. A wider buffer adds load to the switch and time to every pass.

The arbiter's master-latch NAND pull-downs are widened (2.0 um in the data NAND and 3.9 um in
the clock NAND) and its input inverters are 0.26 um long with 2.0 um nMOS. These widths set the
dead-zone half-width near 8.5 ps, between the 4 ps that noise needs and the 12 ps that the
latency allows, and hold the decision-point sigma to 1.23 ps.

The loop is gated by two NAND gates launched low, so the first pass is a falling edge. Parity
feedback goes through one more switch of the same cell (sel = challenge parity), so each edge
returns along its own route. The controller holds the result, in place of the source's
isolation gates.

The two paths are isolated, which the source does not report. In every switch the two gates
that drive outa and the two that drive outb have gate nets of their own, each from its own
local inverters, with about 430 fF of cap_cmim on each of the four nets. With shared gate nets
the rings pulled each other into step and the eye never opened. The launch net is one net held
by a sg13g2_buf_8 at the loop gate and carries no capacitor, and the arbiter hangs on a buffer of
its own on each path.
