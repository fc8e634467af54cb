Design failures
===============

Each note gives what failed, the cause and the fix. Figures name the run that made them.

Stage too slow at ss_cold
-------------------------

The first stage (transmission gates of 0.5 um, both dbuf inverters at 1.12 um pMOS and 1.0 um
nMOS) took 184 ps at ss_cold with the wire loads of ``spice/sor.py``, against the plan's budget of
147 ps, so 25 passes at N_max = 12 could not fit the 150 ns latency limit. The plan's figure came
from the kit's Liberty tables without wire loads, and the two inverters of equal size left the
second one too weak for the switch pair that it drives. The second inverter was widened to the
kit's inv_2 size and the gates' pMOS to 0.7 um, which brought the stage to 169 ps in a sweep of
eight stages at ss, 1.08 V and -40 C (schematic, plain ngspice). That still allows only 21 passes,
so N_max is 10.

Operating point lost at ss_cold
-------------------------------

At ss, 1.08 V and -40 C the operating point of the whole loop failed ("Transient op failed,
timestep too small") while tt at -40 C and ss at 27 C converged. Leakage at the cold slow corner
is too small to define the idle nodes of the array and the latches. A shunt of 10 GOhm on every
node (``rshunt=1e10`` in the simulator options of ``signoff/atrloopkey.toml``) restores the
operating point. Its time constant with a few fF is microseconds, so it does not move a delay.
The single-pass bench starts its transient from ``.ic`` levels with ``uic`` instead, because one
of its mismatch samples at ss_cold still failed with Newton producing NaN.

The two paths couple through the select nets
---------------------------------------------

The loop did not open its eye. In the single-pass bench (tt, 40 samples) one rising pass and
one falling pass each gave a skew sigma near 8 ps, but with a correlation of -0.97, so dosc (their
sum) had a sigma of only 2 ps and the launch offset s decided many bits. At ss_cold dosc fell to a
sigma of 0.3 ps. The skew that entered the open array (tt, no mismatch) came out as follows:

============  =========================  ================================================
Input skew    Shared select nets (now)   Select nets per output with 54 fF MIM on each
============  =========================  ================================================
4.9 ps        0.3 ps                     4.9 ps
20.1 ps       1.8 ps                     20.6 ps
60.0 ps       73.8 ps                    not run
============  =========================  ================================================

Every tgswitch drives all four gates from one local select inverter and the challenge line. An
edge on one path kicks the shared gate nets through the gate capacitance of its conducting gate
and through the overlap of the gate that is off, and that changes the drive of the other path's
gate within the same few picoseconds. The two edges therefore pull together while they are
close and push apart beyond about 40 ps. Runs of the open array with other select nets showed
the two mechanisms apart:

- Shared nets with MIM decoupling (37 fF or 100 fF each) and a stronger local inverter turned the
  compression into an expansion of 1.2 to 1.35 times per pass.
- Separate gate nets for the two gates that feed outa and the two that feed outb, each pair from
  its own local inverters, compressed 20 ps to 5.8 ps without decoupling and 20 ps to 18.3 ps
  with 24 fF.
- The same with 54 fF (6 um by 6 um cap_cmim) on each of the four nets carried the skew within
  3 %, as the table shows.

Separate gate nets for each output's pair of gates, each pair from its own local inverters, went
into ``cells/tgswitch.sch``. On the whole nominal core (``benches/gain.sp``, 5 ps of launch skew,
ss_cold, plain ngspice on the signoff deck with the switch sizes changed and the arbiter cut off
the outputs) the gain per pass still fell well short of 1 with 54 fF, and the size of the local
inverters mattered more than expected:

======================================  ===================  ===================
Gate nets of each output                 falling passes       rising passes
======================================  ===================  ===================
54 fF, inverters 0.4/0.6 um              0.89 to 0.90         0.77 to 0.78
54 fF, inverters 3/6 um                  0.79                 0.81
150 fF, inverters 1/2 um                 0.96                 0.91
150 fF, inverters 0.4/0.6 um             0.99                 0.95
150 fF, and 150 fF on sel                0.98 to 0.99         0.95
150 fF, first inverter 0.3/0.3 um        0.99                 0.95
300 fF, inverters 1/2 um                 0.99                 0.97
300 fF, inverters 0.4/0.6 um             1.00                 0.98
1.35 pF, inverters 1/2 um                1.00                 0.99
======================================  ===================  ===================

A capacitor on the shared select line did not help, so the coupling runs through the overlap of
the gate that is off and not along the challenge line. Wide local inverters made it worse at the
same capacitance.

Gate nets that settle too slowly
--------------------------------

The first choice, 300 fF with inverters of 0.4/0.6 um, failed in the loop at ss_cold (loop bench,
two samples): one sample launched with 447 ps of skew after the first pass and another decided
against its dosc. The controller applies the challenge one clock (5 ns) before launch, and the two
inverters in series behind 300 fF took about 10 ns to bring the far net to 90 % at ss_cold (a
single switch in plain ngspice). The gates that should be off were still half on at launch and
mixed the two paths. Settling to 99 % of the supply took, at ss_cold:

=========================  =================  =================
Local inverters             290 fF on a net    430 fF on a net
=========================  =================  =================
0.4/0.6 um                  over 10 ns         over 10 ns
1/2 um                      4.2 ns             6.2 ns
1.5/3 um                    2.8 ns             4.1 ns
=========================  =================  =================

The switch now has inverters of 1.5/3 um and a 17 um by 17 um cap_cmim (about 430 fF) on each of
its four gate nets. That settles within the clock at ss_cold and keeps the gain per pass within
the window (table above), at the cost of about 1,160 um2 of MIM in every stage, which sits above
the stage's transistors.

The arbiter pushes a late rising edge back
-------------------------------------------

With the gate nets made very stiff (1.35 pF), the rising passes of the nominal core still gained
1.11 and 1.24 at ss_cold against 0.99 with the arbiter cut off the outputs. The arbiter's latches
kick their inputs as they resolve, and outa and outb were those inputs. These two runs came from
a sizing script that also resized devices M9 to M16 of the arbiter by mistake, so they show the
mechanism but not its size for the arbiter as drawn. The arbiter now hangs on a dbuf of its own
on each path (``spice/core.spice``), the arbiter bench drives it in the same way, and the gain
bench shows the rising passes within the window.

The launch net carries one path's edge into the other
------------------------------------------------------

The loop gate's own row (gain from fba and fbb to ina and inb with unequal edges, extracted)
read 1.0173 at ss_cold with the launch held by a sg13g2_buf_2, against a limit of 1.01. Each
feedback edge pulls the shared launch net by about 8 mV through the gate of its NAND's launch
transistor, which weakens the other NAND. With a sg13g2_buf_8 the same row reads 1.0065, so the
controller's launch output now goes through a sg13g2_buf_8 at the loop gate.

Launch offset above its own limit
---------------------------------

The own row launch_offset_sigma holds the sigma of s (skew after pass 1 less the skew added by
pass 3) to 2 ps. The single-pass bench read 3.2 ps at tt, 5.3 ps at ss_cold and 2.2 ps at ff_hot
over four samples a corner (``signoff sim ... singlepass --samples 4``, schematic switch array
with the extracted loop gate and arbiter). The plan counted only the loop gate's launch input and
the launch buffer in s, but pass 3 also runs through the feedback input of the NAND and through
the parity switch, which pass 1 skips, so their mismatch is in s too. The CI sign-off run read
3.05 ps at tt, 5.20 ps at ss_cold and 1.98 ps at ff_hot over 40 samples. Three attempts are
recorded, all on the four ss_cold samples in plain ngspice on the signoff decks:

=============================================  ===============================  =====
Change                                          s of the four samples (ps)       sigma
=============================================  ===============================  =====
none                                            2.21, -3.17, -1.55, 8.81         5.3
loop-gate nMOS 2.96 um instead of 0.74 um       2.81, -1.84, -2.59, 10.16        5.8
parity switch gates four times wider            0.73, -5.43, -2.17, 2.95         3.6
both of the above, loop-gate pMOS wider too     0.47, -4.04, -3.56, 4.16         3.8
=============================================  ===============================  =====

None reached 2 ps and none went into the design. The row stays in ``signoff/pending``.

Launch offset with the drawn stage
----------------------------------

With the drawn stage and the folded array's return route, the sigma of s over 40 samples grew
from 3.09 to 6.72 ps at tt, from 5.18 to 11.48 ps at ss_cold and from 2.02 to 4.20 ps at ff_hot
(CI sign-off run of 847a439). The return route is 12.6 fF where it was 5 fF, so the parity
switch, a schematic tgswitch, drives about two and a half times the wire that it drove, and the
model bench's return element (parity switch, route and loop gate) reads a delay sigma of
4.35 ps at tt. That is the likely cause, though no run with the old route on the drawn array
has tested it. The parity switch now sits ahead of the array (Decisions that follow the launch
offset, below).

Controller dropped a start that followed done
---------------------------------------------

A first controller took start only while run was low. run clears one clock after done, so a
start on the clock edge after done was lost (10 failures in the logic bench). start is now taken
when the controller is not armed and either run is low or done is high, run drops for that cycle,
and the stop synchroniser is held clear while run is low so that an old stop cannot capture a
result in the next run.

d_cosim ports wider than 32 bits
--------------------------------

The ngspice shim that connects Verilator to d_cosim moves port bits with a 32-bit shift, so a
38-bit input vector mapped bit 37 onto bit 5. The wrapper ``rtl/puf_ctrl_cosim.sv`` therefore
keeps every vector within 32 bits (control[5:0] and challenge[31:0] in, status[10:0] and
sel[31:0] out) and lists them in the order of Verilator's width classes.

Arbiter master as a gated latch
-------------------------------

The first flip-flop followed the source with a gated D-latch master (data NAND against an
inverted clock). Its setup time was 31.6 ps at tt and 52.6 ps at ss_cold, far above the dead zone
that the loop needs, because it was set by a race between a falling and a rising path. The
master now decides in a cross-coupled NAND2 latch in which data races clock, each side entering
through the same inverter and input NAND. The clock-side pull-down (3.9 um) is wider than the
data side (2.0 um), and that ratio sets the dead zone: 6.60 ps at tt, 5.67 ps at ss_cold and
7.30 ps at ff_hot (arbiter bench, schematic, plain ngspice with the options of the sign-off).

A race latch of NAND3 gates left both race nodes near 0.55 V for 500 to 700 ps at ss_cold, where
both device types sit near threshold, so early reads came back unsettled. NAND2 race gates and
reads at 2.7 ns and 2.9 ns, which must agree, fixed it.

Decision-point sigma above its limit
------------------------------------

With minimum input inverters the decision point had a sigma of 1.50 ps over 30 seeds at tt. The
inverter that turns each ramp into a latch input carried most of it. A long-channel input
inverter with a heavy nMOS (2.0 um by 0.26 um, pMOS 0.6 um by 0.26 um) and wider race pull-downs
brought it to 1.25 ps over the same seeds (schematic). About 0.5 to 0.8 ps of that comes from the
driving dbufs and loads, which change the edge shape of a against b.

Decision point at the ends of the paths
---------------------------------------

Taken at outa and outb, where the two paths end, the decision point read 3.41 ps over the arbiter
bench's 30 tt samples in the CI sign-off run of 9bb5b27, against 1.23 ps at the arbiter's own
inputs. The isolation buffers were plain dbufs of minimum size, and their mismatch and the slope
of outa into them added about 3.2 ps. Each attempt below replaced them by a buffer of its own
(``isobuf``), ran the arbiter bench at tt with the same seeds and read the sigma at outa and outb
(schematic buffers, extracted arbiter), some of them on the first 26 or 27 samples only.

==========================================================  =========
Buffer (first pMOS/nMOS, second pMOS/nMOS, W/L in um)       Sigma
==========================================================  =========
dbuf, the baseline                                          3.41
1. widened at minimum length, 8/1.12 and 8/1.0              1.73
1. widened at minimum length, 12 um                         1.71
1. 6/2.24 and 9/1.48                                        1.75
2. L = 0.26 um, 1.0/8.0 and 8.0/1.0                         1.60
2. L = 0.4 um                                               1.70
2. L = 0.6 um, W = 12 um                                    1.83
3. trip point balanced, two sizings                         2.05, 2.29
3. stronger second inverter, two sizings                    1.8, 1.8
==========================================================  =========

In those runs the last stage was a schematic dbuf fed straight through 2 kohm. The difference
between the figure at outa and outb and the one at a and b stayed at 1.0 to 1.1 ps for every size
tried, and with 1 kohm sources in place of the last stage the figure fell to 1.24 ps, so about
0.55 ps came from the slope of outa and not from the buffers. The product carries the best buffer
(pMOS 1.0 um and nMOS 8.0 um into the middle node, pMOS 8.0 um and nMOS 1.0 um out, all at
0.26 um). Once the bench drove outa and outb through the drawn last stage, as the core does (its
switch in front of the buffer and its extracted wiring on outa), the same buffer read 1.28 ps at
outa and outb and 1.03 ps at a and b over the 30 tt samples (``signoff sim
signoff/atrloopkey.toml arbiter --corner tt --samples 30``), so the row is met there. The model
bench's 32 arbiter copies, the same circuit without the parity switch and the loop gate on outa,
read 1.57 ps at tt with brackets of 15 ps and 2.26 ps with brackets of 25 ps (CI sign-off run of
847a439), so the narrow brackets had clipped the copies whose edges lay outside them. Why the
copies read so far above the bench's 30 samples has not been found. The model carries its own
figure into the rates, and the disagreement stands in ``signoff/pending``.

The buffer passes a rising edge quickly and a falling one slowly, about 0.55 ns at tt. The
arbiter decides on rising edges only and the next rising edge at its inputs comes a whole
oscillation later, so the slow fall costs no latency. The model bench's arbiter deck had left
only 0.6 ns between the falling and the second rising edge and read no decision at all at tt,
so the gap is now 1.26 ns at tt and ff_hot and 3.15 ns at ss_cold. Its 32 mismatch copies now
carry the drawn last stage in front of the buffers, whose mismatch moves the skew at outa and
outb by up to about 10 ps from the applied one. At ss_cold one copy's bracket of 15 ps about the
nominal edge then ended 3 ps outside that copy's edge, where the latch took over 1.2 ns to
settle, and the bench stopped. The brackets are now 25 ps about the nominal edges, in the same
nine rounds of bisection.

Stage drawn with its capacitors
-------------------------------

The stage (switch, four 17 um gate-net capacitors, a buffer on each path) is drawn by
``layout/stage.tcl`` at a pitch of 17.6 um and a width of 77.0 um. Extracted, one stage takes
134 ps at tt where its schematic with the old wire loads took 97 ps. The extraction puts 3.96 fF
on each input, 3.0 fF on each switch output, 2.6 fF on each output and 13.4 and 14.7 fF of
wiring on the select nets, which is the load that the wire capacitors of ``spice/sor.py`` had
left out.

Magic's extraction couples wires up to 8 um apart (its halo), so the wires of the two paths
see each other across the axis of the stage. The crossing inputs run on tracks of their own with alike
neighbours, and a supply line runs between the two paths where they lie side by side. The
stage's own row reads 1.0034 at tt, 0.9985 at ss_cold and 1.0040 at ff_hot (``signoff run
signoff/stage.toml``, extracted), and with one gate-net capacitor left out, the planted layout
fault, it reads 0.949 at ss_cold.

Skew gain of the drawn core
---------------------------

With the drawn stage the gain bench misses both of its rows. The largest gain per pass reads
1.0328 at tt and 1.0365 at ff_hot and the smallest 0.9654 at ss_cold (``signoff sim
signoff/atrloopkey.toml gain --corner C``, extracted stage, gains of each pass and case):

========  ===============  ===============  ===============  ===============
Corner    +5 ps, pass 1    -5 ps, pass 1    +20 ps, pass 1   -20 ps, pass 1
========  ===============  ===============  ===============  ===============
tt        1.0328           1.0069           1.0148           1.0075
ss_cold   1.0203           0.9771           1.0043           0.9910
ff_hot    1.0365           1.0179           1.0272           1.0223
========  ===============  ===============  ===============  ===============

Two things add up. The cases of opposite sign differ, which a gain does not do, so the drawn
nominal core has an offset of about 0.05 ps a pass at tt and ff_hot and 0.1 ps at ss_cold. On a
5 ps skew that is 1 to 2 %, and the row takes every case alone. The mean of a pair, the gain
itself, is 1.01 to 1.03 at tt and ff_hot, about 1.3 to 1.6 % above the schematic array's, and the
stage's own row accounts for that (1.0034 at tt and 1.0040 at ff_hot over eight stages, so 1.3
and 1.6 % over 32). The paths of the stage are mirror images, but the two inputs cross the axis
on tracks of their own at different heights, which is where the offset can come from. The
levers are the stage's crossing (equal tracks for both inputs) and its coupling between the
paths, and both mean a new drawing, new extraction and new chain tables. No attempt has been
made yet, and both rows stand in ``signoff/pending`` with these figures.

Switch fault once the stage is drawn
------------------------------------

The planted switch fault (outb's gates on outa's gate nets) was caught by the flag rate while the
array was simulated from the switch schematic. With the stage drawn, the array comes from the
stage's extraction, so the patched schematic reaches only the parity switch, and the drawn stage
no longer matches its schematic. Its extraction then names the nets by position, and the model
bench on the patched copy stopped on a missing net (``signoff sim signoff/atrloopkey.toml model
--corner tt`` in a patched copy), which is a crash and no catch. The fault is now judged by the
stage's LVS in ``signoff/stage.toml``, which is where a designer's edit of the switch schematic
apart from the drawn stage shows.

Arbiter bench
-------------

- The kit's buf_1 has the pin order X, A, so the load buffer first drove q1.
- Numerical noise of about 0.05 to 0.1 ps on the measured skew could land a trial outside its
  bracket and stall the bisection (2 of 30 samples at ff_hot). An edge is now closed when that
  happens, and the deck fails if a bracket ends wider than 0.3 ps.
- A 10 ps step overstated the half-width by 0.35 ps. The bench runs at 3 ps, within 0.1 ps of a
  1 ps run.

Loop bench sign check
---------------------

The first sign check in ``benches/loop.sp`` counted no failure at ss_cold, where three of six
decisions had the other sign. ngspice's ``not`` takes the whole rest of an expression, so
``failures + not finished + wrong_sign`` summed nothing, and ``not response and (dosc lt 0)``
flagged every decision of 0. The check is now written with products and differences of 0 and 1.

Model prediction of the loop's passes
-------------------------------------

The first run of ``make agreement`` (two samples at tt) timed every element in four calibration
single passes. The element delays of two runs agreed within 0.044 ps (sigma), and each run's own
elements summed to its measured dosc within 0.001 ps, but the table averaged over the four runs
missed the calibration challenges' own dosc by 0.2 to 0.7 ps, and the shots missed their
predicted phase by 0.2 to 2.5 ps. The late cases that the model picked (about 1 to 2.4 ps of
dosc) then came out with half the predicted dosc and ended in the flag, so one sample read
passes_excess 6.85 and the other had no decision after N_min. The cause is most likely that an
element's delay depends on the skew between the rails at that stage, which the additive model
leaves out and which is of the size of the small dosc that a late case needs. One sample took
about 30 minutes, so the bench stays outside CI and the row stays pending after this first
attempt.

The second attempt looked at where the table misses. Eight single passes of one tt sample
(the four calibration words, both alternating words and two random words) were timed at a 5 ps
and at a 1 ps step. The same element read 0.10 ps rms apart in two challenges at either step,
so the spread is in the circuit and not in the time step, and summed over the 66 elements of a
pass pair it leaves the model's dosc about 0.5 to 1 ps off. The 1 ps step moved every element by
0.27 ps alike, which drops out of dosc. Two changes followed in ``benches/loop.py``. The
calibration also times both alternating words (0x55555555 and 0xaaaaaaaa), so every element
is averaged over neighbours of both kinds. A late case must cross the dead-zone edge on the far
side from s, which needs about twice the dosc and halves the share of the model's error. The
second run of ``make agreement`` (tt, two samples, 38 minutes on 2 cores, 51 CPU-minutes)
read passes_excess 0 on both samples, with three of the four cases deciding after N_min and the
measured dosc within -13 to +55 % of the model's. The row stays pending, because the bench
takes about 25 CPU-minutes a sample at tt and runs outside CI.

The third attempt moved the calibrated bench into the CI loop bench, on three samples at
every corner. The calibration is back to the four words that time the parity switch's crossed
gates (all straight, all crossed and both with stage 0 flipped), all in one ngspice session,
because the alternating words had moved no element delay by more than 0.013 ps and cost about
2.5 CPU-minutes a sample. Both bench cases are now chosen from a fixed list of 4096 words, each
the one whose crossing of the dead-zone edge is predicted nearest oscillation 6, the second
also seeing the first case's reads. The choice predicts with a compression of 0.87 an
oscillation (below), and takes an edge that no read has bracketed to within 4 ps at 9.5 ps
from zero, because the middle of the first brackets lay 4 to 5 ps inside the loop's edges and
sent the choice to words that decided at once. Single-corner runs of the bench with three
samples each (``signoff sim signoff/atrloopkey.toml loop --corner C --samples 3``, schematic
array) read late shares of 0.5 on each ff_hot sample, and passes_excess of 0, 1.45 and 5.45
there. The model's dosc still misses a small dosc by about 0.4 to 2 ps, as in the first two
attempts, and a late case is one with a small dosc, so the row is missed at every corner. It
stays pending after three attempts with the figures of the CI run (``signoff/pending``). The
skew dependence of the element delays is the next lever.

The CI run of 1da5a63 (sign-off loop bench, three samples a corner, schematic array) read
passes_excess 4.85, 5.15 and 6.85 at tt, 4.85, 6.85 and 4.85 at ss_cold, and 0, 5.15 and 8.85
at ff_hot. The late shares were 0.5 at tt and ff_hot and 0.17 at ss_cold, where loop_late is
missed. Six of the 18 cases were flagged, one ss_cold case decided against the model's
outcome, and none failed. Both ff_hot cases of sample 3 grew by about 0.5 ps an oscillation,
where the model expected a decision near oscillation 6, so the model's dosc was too large there.

After the third attempt the prediction moved into ``model/atrloopkey`` at the corner's skew gain,
with s taken from the case's own first phase, the first case of each instance is now the one
that the model expects nearest the middle of N_min and N_max, and N_max is 6 (below). The CI
run of 9bb5b27 read passes_excess 2, 0 and -2 at tt, -2, -2 and 0 at ss_cold and 2, -2 and -2 at
ff_hot, so the row is met at ss_cold and one oscillation over at tt and ff_hot. Of the 18 cases
8 were flagged, 7 of them where the model expected a decision, and the late shares fell to 0 at
tt and 0.17 at ss_cold (0.33 at ff_hot), because the window after N_min is two oscillations
and the small-dosc cases that it needs are those that the loop compresses.

Phase compression in the loop
-----------------------------

In the loop bench the phase of a case with a dosc of a few ps grows by less than its dosc once
it has passed about zero, and often stops short of the dead-zone edge. At ss_cold (sample 3,
0x464d11ce, s = -7.0 ps) a case with a dosc of 2.8 ps read -4.20, -1.79, 0.71, 1.44, 2.26, 3.40,
3.72, 4.85, 5.26 and 5.97 ps and was flagged. In two runs of three ss_cold samples four cases of
2.6 to 3.8 ps were flagged and one of 3.2 ps decided at oscillation 7. At tt a case of 1.6 ps
(sample 2, 0x071a5b16) stopped near 7.3 ps, while at ff_hot a case of 0.84 ps (sample 1,
0x5b3bc937) grew by 0.9 to 1.2 ps an oscillation and decided at oscillation 8. Cases of 10 ps
and more grow by their dosc within 1 to 3 ps. The CI run of 1da5a63 showed it at tt as well
(sample 3, 0x62dacda7): -0.97, 0.34, 1.49, 2.71, 3.95, 4.60, 4.81, 4.86, 5.11 and 5.26 ps,
flagged, the step falling from 1.2 ps to 0.05 ps past 4 ps. At ss_cold (sample 2, 0x36ca11ea)
a case stalled between 4.3 and 5.8 ps, and a falling case (sample 1, 0x0f13b980) slowed from
1.8 to 0.2 ps a step past -3 ps, both flagged. The gain bench, on the nominal core, reads 0.975 to 1.025 a pass at 5 and 20 ps of launch skew, so it does not see
this. The same ss_cold case was run again with the arbiter's inputs tied low and with the two
loop-gate launch inputs on separate nets (one an ideal copy of the other): the phases read
-3.77 to 5.61 ps and -4.40 to 6.34 ps, the same shape. So neither the arbiter's kick nor the
shared launch net causes it, and it lies in the array, where each element's delay depends on
the skew that it carries (the -0.26 ps per ps regression of the population's misses). The model
bench carries the corner's gain from the nominal core, so its flag rate at ss_cold is likely
low. This is open. The corner's gain in the loop bench's prediction did not reduce the
population's dosc miss (below), so the compression is still outside the model, and it is listed
with model_agreement in ``signoff/pending``.

Arbiter trials in the model bench
---------------------------------

The model bench finds each arbiter copy's edges by bisection at a 10 ps step. Under mismatch
two trials 0.2 ps apart near an edge came out in the other order of measured skew, and the
dead-zone extractor refused the copy. The measured skew carries about 0.2 ps of time-step
noise, while the applied skew is exact. Each trial is now placed at its applied skew plus the
copy's mean difference between measured and applied skew.

Population run at ss_cold
-------------------------

``make population`` ran eight instances by sixteen random challenges at ss_cold with N_max = 6
(``doc/population.rst``), eight simulations at once, in 88 minutes on 8 cores and 575
CPU-minutes, at most 2.5 GB each. All 128 cases came to done. 125 decided, one of them after
N_min, and 3 were flagged. Two decisions went against the sign of their dosc, both with a small
dosc and s of the other sign, which is the launch offset deciding a bit, as the missed
launch_offset_sigma row allows. Eight outcomes and seven pass counts differ from the model.
The calibrated dosc missed the loop's by 3.76 ps rms and by up to 9.43 ps. Carried through the
corner's skew gain (0.9828 at ss_cold) into what the loop reads from its first two falling
arrivals, the miss is 3.83 ps rms and up to 9.46 ps, so the gain of the nominal core explains
none of it. A regression of the miss on s and the model's dosc leaves 3.27 ps rms of it (on the
earlier seven instances), so it is neither a linear skew dependence of the element delays nor
the pass's gain, and it stays open with model_agreement.

Bit errors against a noisy enrolment with static noise
------------------------------------------------------

Scored as a key store scores them, the model's bit-error rate missed its 1 % row. The model now
enrols every bit with one noisy readout and masks the bits that flag then, and it adds the
devices' noise below the inverse of a readout's time (flicker, integrated from the inverse of ten
years) as a static offset of every element's delay, drawn afresh for each key readout. With
N_max = 10 the model bench (256 instances by 256 challenges, eight static states of eight
readouts each) read:

========  ==================  =============  ====================  ==========================
Corner    Bit-error rate      Flag rate      Without static noise  Against noise-free outcome
========  ==================  =============  ====================  ==========================
tt        1.08 %              2.45 %         5.4e-4                3.6e-5
ss_cold   1.38 %              1.23 %         2.5e-3                5.7e-4
ff_hot    0.63 %              3.45 %         3.2e-5                0
========  ==================  =============  ====================  ==========================

The static part of dosc reads 1.43 ps at tt and 2.22 ps at ss_cold under a random challenge, of
the size of the white walk over a few oscillations, and it grows with n like mismatch, so no
count of oscillations averages it out. A bit whose dosc lies within about 2 ps of zero reads
either way from one readout to the next. The cure is to flag such bits rather than decide
them, which a lower N_max does, since a bit then needs a larger dosc to leave the dead zone in
time. The attempts ran the model on the bench's parameter files (128 instances by 256
challenges, same static states and readouts), and the last one through the whole bench:

======================================  ========================  ===========================
Attempt                                 Bit-error rate            Flag rate
                                        (tt, ss_cold, ff_hot)     (tt, ss_cold, ff_hot)
======================================  ========================  ===========================
1. N_max = 8                            0.77, 1.06, 0.36 %        3.20, 1.72, 4.59 %
   dead zone 12 ps at N_max = 10        0.58, 0.98 % (tt, ss)     3.57, 1.89 %
   static variance halved, N_max = 10   0.57, 0.92 % (tt, ss)     2.42, 1.21 %
2. N_max = 6, model bench               0.47, 0.78, 0.13 %        4.51, 2.57, 6.33 %
======================================  ========================  ===========================

N_max = 6 meets both rows at every corner, with the flag rate well under its 10 % and the
latency shorter (13 passes at most in place of 21). A wider dead zone would need a redrawn
arbiter and a halved static variance about twice the device area, and neither alone meets the
row at ss_cold. The controller's NMAX, the model's N_MAX and the logic bench then used 6. The
window has since become an input of each readout (Window of a readout, below).

Case choice above unit gain
---------------------------

A tt run of the loop bench (``signoff sim signoff/atrloopkey.toml loop --corner tt --samples 2``)
took as its first case, meant to decide near the middle of N_min and N_max, a challenge of
-31 ps that decided at N_min. ``crossing_oscillation`` took a phase to leave the dead zone only
while it ran towards its limit, which holds below unit gain, and at tt (g = 1.0028) and ff_hot
(g = 1.0174) it returned no crossing for any word, so the choice fell on the first word of the
list. Above unit gain the phase runs away from its limit, and the crossing is now taken in
whichever direction the phase moves. A test checks the crossing against phi(n) at gains below
and above one.

Window of a readout
-------------------

On the drawn stage the model bench read a bit-error rate of 1.012 % at ss_cold against 1 %, in
the window N_min = 4 to N_max = 6 (CI sign-off run of b1afb64), and 0.13 % on the same population
without static noise. The static part of dosc grows with n like mismatch, so once the white
noise has carried a bit out of the dead zone, every further read only gives it one more chance
to cross to the wrong side. A narrower window and an enrolment stricter than the readout lower
the rate, and the flags rise, most at ff_hot, where the same dead zone in ps is widest against
the mismatch.

The controller therefore takes n_min and n_max as inputs of each readout, and the model bench
sweeps window pairs at every corner. The table is that sweep in the model bench runs at each
corner (``signoff sim signoff/atrloopkey.toml model --corner C``, 256 instances by 256
challenges, 8 static states by 8 readouts, each instance's two edges drawn from the 32 arbiter
copies) in the CI sign-off run of f22cb8c, the same as the runs at each corner while designing. Each
cell gives the bit-error rate with its 95 % bound, then the readout flags and the share masked
at enrolment.

===================  ==============================  ==============================  ==============================
Enrolment, readout   tt                              ss_cold                         ff_hot
===================  ==============================  ==============================  ==============================
4 to 6, 4 to 6       0.60 % (0.64), 3.1 %, 3.2 %     0.97 % (1.02), 1.7 %, 1.8 %     0.26 % (0.29), 4.7 %, 4.8 %
4 to 5, 4 to 5       0.39 % (0.42), 3.9 %, 3.9 %     0.71 % (0.75), 2.3 %, 2.2 %     0.14 % (0.16), 5.9 %, 5.9 %
4 alone, 4 alone     0.21 % (0.23), 5.2 %, 5.2 %     0.47 % (0.50), 3.1 %, 3.1 %     0.06 % (0.06), 7.6 %, 7.6 %
4 alone, 4 to 5      0.28 % (0.31), 3.9 %, 5.2 %     0.59 % (0.62), 2.3 %, 3.1 %     0.09 % (0.10), 5.9 %, 7.6 %
3 alone, 3 to 4      0.15 % (0.17), 5.1 %, 6.9 %     0.42 % (0.45), 2.9 %, 4.2 %     0.03 % (0.03), 7.5 %, 10.3 %
2 alone, 2 to 4      0.10 % (0.12), 4.9 %, 10.8 %    0.38 % (0.42), 2.6 %, 6.1 %     0.01 % (0.01), 7.5 %, 15.7 %
2 alone, 2 to 3      0.05 % (0.05), 6.9 %, 10.8 %    0.25 % (0.27), 3.8 %, 6.1 %     0.00 % (0.00), 10.3 %, 15.7 %
===================  ==============================  ==============================  ==============================

The flag row takes the larger of the share masked at enrolment and the readout flags, because
the controller flags bits at both, so an enrolment at 2 or 3 alone flags more than 10 % of the
bits at ff_hot. ss_cold binds the errors and ff_hot the flags. We chose "4 alone, 4 alone": 0.47
% of errors at ss_cold (bound 0.50 %) and 7.6 % of flags at ff_hot, with margin on both rows and
the shortest readout of the pairs that keep their flags within 8 %. It beat "4 alone, 4 to 5",
which has the same enrolment flags but 0.59 % of errors at ss_cold, "4 to 5, 4 to 5" at 0.71 %,
and "3 alone, 3 to 4", whose 0.42 % comes with 10.3 % of bits masked at ff_hot.

The stretch row (0.1 %) is out of reach with one fixed window. The static part of dosc is 5.2 %
(tt), 4.4 % (ss_cold) and 5.6 % (ff_hot) of the dosc sigma, the same share at every corner, so
a narrower window trades errors for flags alike everywhere. Even a window chosen for each corner
from the measured loop period would take at ss_cold at best "2 alone, 2 to 3" of the sweep,
0.25 %, and no pair of the sweep reaches 0.1 % there.

Cases in the characterisation window
------------------------------------

With the product reading once at oscillation 4, every decided case lies within the two passes
that model_agreement allows of any prediction, so the loop bench's chosen cases now run in a
characterisation window of 4 to 7, and the product's window only at tt, for the energy. Three
attempts at the choice are recorded here, each a tt run of the loop bench on three samples
(``signoff sim signoff/atrloopkey.toml loop --corner tt``, drawn stage).

The first chose its first case at the corner's skew gain and its second with the loop's
compression of 0.87 an oscillation, both aimed at a crossing at 5.5, the middle of the late
reads. It read no failure, passes_excess -2 to 1.75 and no case after N_min, with phases of a
few ps again stalling near 7 to 9 ps.

The second chose both cases with the compression, again at 5.5. It read no failure,
passes_excess -2, 1.75 and 1.75 and one late case in six (0.17). Three cases flagged where the
model expected a decision at oscillation 5 or 6, and none decided earlier than expected. The
model's dosc of those three was 1.77, 2.86 and 3.07 ps against -0.20, 1.96 and 2.58 ps measured
over the first passes, and their phases then grew by 0.3 to 1.8 ps an oscillation (sample 2,
0x8d49c7f9, s = -5.77 ps, read -3.19, -1.80, 0.02, 0.87, 2.14, 2.62 and 2.94 ps). The other
three decided at the read that the model expected.

The third aims at a crossing at oscillation 5, because a case of a few ps decides later in the
loop than the model expects and a larger dosc is compressed less. It ran as the CI sign-off run
of f22cb8c at every corner. At tt both rows were met, passes_excess -0.25, 0 and 0 and a late
share of 0.33. At ss_cold and ff_hot passes_excess read -2 to 1.75 and the late share 0.17. In
each of the two misses one case flagged where the model expected oscillation 5, with a model
dosc of -2.33 ps against 0.22 ps measured (ss_cold, sample 3, 0x1bbd0fbc, read -1.21 to 2.39 ps
over seven oscillations) and 2.49 ps against 1.01 ps (ff_hot, sample 3, 0x75539f57, read 0.97
to 8.84 ps). In ss_cold sample 1 the calibration read s at 13.3 to 18.9 ps, beyond the
dead-zone edge, so no word of the list had a crossing after N_min, and the choice fell on the
first two words of the list, which decided at oscillation 4. The launch offset (pending) thus
costs that sample both of its late cases.

After three attempts both rows stay pending with this run's figures. The model's dosc still
misses a small dosc by up to 2.6 ps, and a late case needs a small dosc.

Arbiter copies that dropped unsettled trials
--------------------------------------------

The model bench's 32 arbiter copies read a decision-point sigma of 2.26 ps at tt and 2.96 ps at
ss_cold at outa and outb (CI sign-off run of 847a439), against 1.28 ps over the arbiter bench's
30 tt samples. Each copy's bisection steered its bracket by every trial's late level, settled or
not, but only the settled trials went to the dead-zone extractor. Where the trials beside an
edge had not settled at their read, the extractor put the edge midway across the gap to the next
settled trial. Copy 2 at tt closed q2's edge between -9.12 and -9.03 ps applied, but read
e_minus = -23.07 ps, and four of the 32 tt copies read -21.5 to -23.5 ps.

A copy's edges are now the middles of its bisection brackets, carried to outa and outb by a
straight line through its settled trials (the skew at outa and outb grows 0.985 to 0.994 times
as fast as the applied one, so a single mean offset made every half-width about 0.1 ps wide).
A test has unsettled trials beside an edge, which the old extractor put 12 ps away. The arbiter
bench itself stops on a trial that is still settling at its reads (2.7 and 2.9 ns), so it never
had this fault. With the brackets the copies read 1.09 ps at tt, 1.92 ps at ss_cold and 0.80 ps
at ff_hot (model bench in the CI sign-off run of f22cb8c). The tt figure lies 0.19 ps under the
arbiter bench's 1.28 ps, which is within the spread of a sigma over 30 and 32 samples (about
13 %), so the gap is closed.

Each instance of the model now draws both of its edges from the copies' joint spread, in place
of the nominal half-width about a drawn decision point. The half-width of the copies has a sigma
of 1.37 ps at tt, 1.94 ps at ss_cold and 1.09 ps at ff_hot, and five ss_cold copies read above
12 ps. The dead_zone row stays nominal, and the bench prints the copies' spread beside it.

Key failure from counted readouts
---------------------------------

The key store's failure rested on each bit's count of wrong or flagged readouts in 64 white-noise
readouts of each static state. At ss, -40 C and 1.08 V no bit was seen wrong in its 64 readouts
at the key's margin, so the estimate read 0, and with every bit held at 0.5 / 65 or more the
bound read 2.6e-8 (CI sign-off run of 847a439), and neither could show one failure in a billion
keys. Given its static state, a bit's reads are the walk's values at the window's oscillations,
jointly Gaussian, so ``model/atrloopkey/probability.py`` now computes the probability of each
outcome by a forward recursion of the walk's density over the reads, with normal tails at the
edges. It agrees with counts of 20,000 draws within their binomial spread, with the closed-form
tail on a window of one read, and with scipy's bivariate normal on two reads to 1e-10.

The key store was re-sized on the exact probabilities in the product's windows, by
``keystore.size_code`` on the bits of all three corners together in a sizing run outside the
benches, to a repetition code of three inside one BCH(255,131,17), 765 response bits in place
of 1143. Its key failure is 2.8e-10 at ff, 85 C and 1.32 V, which binds, 6.6e-13 at ss, -40 C
and 1.08 V, and below 1e-27 at tt (model bench in the CI sign-off run of f22cb8c, 32 instances
by 2048 challenges by 8 static states). The repetition code of three inside three
BCH(127,50,13), the code before, read 1.5e-15 at ff_hot in that sizing run.

Decisions that follow the launch offset
---------------------------------------

A run of the whole loop at ss_cold outside the benches (a deck that placed the controller
boundary ahead of the core, so that its mismatch sample 2 differs from the bench's, challenge
0xC8E4135F, window 4 to 7) returned 1 at count 4 while its own dosc read +3.45 ps. Its rising
phase read -11.9, -8.5, -5.1, -1.8 and +1.5 ps at oscillations 1 to 5, so s was about -15 ps,
and that instance's q1 edge lay at +0.5 ps at the arbiter's own pins. The decision followed s
and not dosc. That run was not repeated here. The loop bench had never run such a case, because
it chooses each challenge to leave the dead zone near oscillation 5, which needs a dosc large
against s.

The cause is the launched edge's route. With the parity switch on the return route, the
launched edge skipped the parity switch, the 12.6 fF route that it drove and the loop gate's
feedback input, so all three were in s, and s had a sigma of 11.48 ps at ss_cold (single-pass
bench, 40 samples) against a dead-zone half-width of about 9.1 ps. At a read at oscillation 4,
phi(4) = s + 4 dosc keeps the sign of s for every challenge whose dosc lies against s and is
smaller than a quarter of the amount by which s passes the edge.

The loop bench now runs up to three more cases on every instance, aimed at a dosc of 0.5 ps
against the instance's own s, and judges them by the rule of loop_corners in the own row
loop_against_offset (``benches/loop.py``). On the design before the change it did not show the
fault: the nine cases of three ss_cold samples (``signoff sim signoff/atrloopkey.toml loop
--corner ss_cold --samples 3``, run with up to four cases, of which the fourth had not finished
when the run timed out on a loaded machine) read 0 failures. Only sample 1 had s beyond an edge
(12.8 to 13.1 ps against edges guessed at 9.5 ps), where a failure needs the loop's own dosc
within about 0.9 ps of zero against s, and its cases read +2.54, -1.23 and -1.17 ps, so two of
them flagged at count 7. The row therefore guards the fault only where a case comes that close,
and it stays as a row.

The fix moves the parity switch between the loop gate and the array and hangs the return route
on the loop gate's outputs, so that the launched edge passes both as every later edge does and
s holds only the loop gate's launch input against its feedback input. That input then sees the
slow edge of outa, so its devices are 0.5 um long. The steps were measured on copies of the end
of the array (last stage, its loads, the loop gate, the parity switch and the first stage) with
the kit's mismatch sections, 8 to 16 copies in one deck at ss_cold, in a script outside the
benches, and the decision point by the arbiter bench at tt over 30 samples:

=============================================================  ================  ===============
Change                                                         sigma of s,       Decision-point
                                                               ss_cold           sigma, tt
=============================================================  ================  ===============
parity switch on the route (the design before)                 11.48 ps (40      1.28 ps
                                                               samples)
parity switch ahead of the array, loop gate as drawn            6.7 ps           not run
as above, loop gate 2.96/4.48 um by 0.5 um, route on outa       1.9 ps           1.69 ps
route on the loop gate outputs                                  2.1 ps           1.51 ps
loop gate pMOS 2.24 um (the design now)                         2.0 ps           1.37 ps
=============================================================  ================  ===============

Wider loop-gate devices at 0.13 um did little (2.96/4.48 um read 4.7 ps with the parity switch
as a full stage ahead of the array), while 0.5 um and 1 um lengths read 2.0 to 2.5 ps, so the
threshold mismatch of the feedback input against the slow edge of outa is the term. With the
route on outa the loop gate's input and the route slowed outa enough that the isolation
buffers' mismatch lifted the decision point over its 1.5 ps row, which the route on the gate
outputs and the narrower pMOS undo. The rising edge of the parity switch's output now takes
0.7 ns at ss_cold, so the impulse-sensitivity chain spaces its edges 4 ns apart.

On the new core the array outputs drive the loop gate directly, and at tt and ff_hot they dip
below half the supply for a few ps after the uic start of a timed run. The loop bench counted
that dip as the first rising arrival, so its calibration read the same first phase (-0.39 ps)
for every word of a tt sample and its element table missed by up to 38 ps there. It now takes
the crossings of a timed run from 100 ps on, as the case runs did from 200 ps.

With the fix the single-pass bench reads s at 1.82 ps (tt), 3.56 ps (ss_cold) and 1.09 ps
(ff_hot) over 40 samples, where a fit on the skew after pass 2 leaves 1.29, 2.04 and 0.94 ps to
the gate. The largest s of the 40 ss_cold samples reads 8.8 ps with a skew of -93 ps after pass
2, and 3.2 ps once the fit's skew-gain term is taken out. The loop bench on 618b5e2
(``signoff sim signoff/atrloopkey.toml loop`` at tt, ss_cold and ff_hot, 3 samples each) read
0 failures in the 18 chosen cases and in the 24 cases against s, with s of -2.4 to 3.1 ps in
those cases. Each of them flagged at count 7 or decided with the sign of its dosc, and all
thirteen whose dosc came within 1 ps of zero flagged. The arbiter itself is unchanged, and its copies'
half-width has a sigma of 1.56 ps at ss_cold about a mean of 9.76 ps (model bench), against an
s sigma of 2.04 ps once the skew gain's part is taken out. launch_offset_sigma stays pending at
ss_cold.
