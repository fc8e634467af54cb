# atrloopkey

atrloopkey is an arbiter PUF with a 32-bit challenge for the key store of an IoT radio
transceiver, on IHP SG13G2 with 1.2 V sg13_lv devices. It ports the eye-opening oscillation
arbiter of "Techniques to enhance the Reliability of delay-based Physical Unclonable Functions"
(Section 3.3). The two challenge-switched delay paths are closed into a loop, so the phase
difference that mismatch creates grows by the same step on every oscillation while noise grows
only as its square root. A dead-zone arbiter refuses to decide until the difference has left the
noise region, and a small controller counts oscillations, holds off early decisions and flags a
bit that never decides. The response bits and their flags feed a code-offset key store with a
repetition code inside a BCH code, which `model/atrloopkey/keystore.py` sizes and implements.

```
            launch (one sg13g2_buf_8)        par                 c[31:0]
 puf_ctrl ───────────► loopgate ──gatea/gateb──► tgswitch ──ina/inb──► 32 x stage ──outa/outb──┬──► isobuf ──► arbiter ──q1,q2──► puf_ctrl
   ▲                      ▲      (return route)  (sel = par)           (drawn: tgswitch,       │   (one on each path)
   │                      │                                             dbuf on each path)     │
   │                      └────────────────────────────────────────────────────────────────────┤
   └──────────────── osc (outa through a kit buffer, outb loaded alike) ◄──────────────────────┘
```

The two paths must stay independent, or the rings pull each other into step and the eye never
opens. Every node that both paths touch is therefore stiff. In each tgswitch the two gates that
drive outa and the two that drive outb have gate nets of their own, each pair from its own local
inverters, with about 430 fF of cap_cmim on each of the four nets. The launch net is one net
held by a sg13g2_buf_8 at the loop gate, and the arbiter hangs on a buffer of its own on each
path so that its latches cannot kick outa and outb.

## Operation

At rest launch is low, both loop-gate NANDs are high and the array idles high. A start pulse
registers the challenge, its parity and the window n_min to n_max, and one clock later launch
rises. The first pass is a falling edge. The parity switch at the head of the array undoes an
odd number of crossings, so every edge returns to the NAND of the route that it came along, and
the NAND inverts it for the next pass. The launched edge passes the parity switch and the
return route as every later edge does, so only the NAND's launch input against its feedback
input sets the launch offset s. The arbiter's two flip-flops sample
outa against outb (q1) and outb against outa (q2) on every rising arrival. The controller reads
them at the falling edge of osc that follows each oscillation. From n_min on, exactly one high
flip-flop is a decision (response = q1, outa led). At n_max without one, the bit is flagged
unreliable. launch is run and not stop, so the loop empties within one pass of the decision.
The clock domain then synchronises stop, copies the held result, raises done and only then
clears run.

The window is an input because of the static noise, which grows with n like the mismatch, so
beyond the read that takes the white noise out of the dead zone every further read is only one
more chance for a bit to cross. The product enrols and reads with n_min = n_max = 4, a single
read at oscillation 4, chosen on the model's sweep of windows at every corner
(`doc/failures.rst`, Window of a readout). Characterisation uses a wider window (4 to 7 in the
loop bench). A window with n_min above n_max, or either at zero, is refused: done rises in the
clock after start with unreliable set and count zero, and launch never rises.

The challenge reaches the switches one clock (5 ns) before launch, and the local inverters
settle their gate nets to within 1 % in 4.1 ns at ss_cold.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | 200 MHz controller clock |
| rst_n | in | asynchronous reset, active low |
| start | in | one-cycle pulse that loads the challenge |
| challenge[31:0] | in | challenge, one bit for each stage |
| n_min[2:0] | in | first oscillation that may decide, 1 to 7, registered at start |
| n_max[2:0] | in | last oscillation read before the flag, n_min to 7, registered at start |
| done | out | high from the end of a readout to the next start |
| response | out | the response bit, valid with done |
| unreliable | out | no decision by n_max, or a refused window, valid with done |
| count[5:0] | out | oscillation of the decision or the flag |

## Results

The figures below are from the sign-off benches on the code of commit 618b5e2: `signoff run` of
the arbiter, loop gate and stage configurations, and every bench of `signoff/atrloopkey.toml` at
its corners and samples (`signoff run` and `signoff sim`), on 8 cores. The rows of the whole loop
(typical, every corner, against s, energy, latches, cases after N_min and the model agreement)
are from the CI sign-off run of 83837ad, on the same circuit, where every loop run sets trtol to
7. The 32 stages of the switch array, the arbiter and the loop gate are simulated from their extracted layouts (capacitance
only), and the parity switch, the isolation buffers and the controller boundary from their
schematics. The model rows are the model bench's figures, in the product's windows (enrolment
and readout at oscillation 4 alone).

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Dead-zone half-width | 4 to 12 ps | 8.17 to 9.10 ps (8.32 ps at tt) | tt, ss_cold, ff_hot, extracted arbiter behind the drawn last stage | met |
| Decision-point sigma | at most 1.5 ps | 1.37 ps at outa and outb | tt, 30 samples, decision point midway between the q1 and q2 edges of the dead zone | met |
| Single-pass mismatch over jitter | at least 6 | 13.57 (tt), 14.48 (ss_cold), 13.51 (ff_hot) | 40 samples a corner, white jitter | met |
| Whole loop, typical | 0 failures | 0 | tt, 3 samples by 2 chosen challenges | met |
| Whole loop, every corner | 0 failures | 0 of 18 cases | 3 samples by 2 challenges at each corner, each chosen by the model to leave the dead zone near oscillation 5, window 4 to 7 | met |
| Whole loop against s (own row) | 0 failures | 0 of 21 cases | 3 samples at each corner, up to 3 cases aimed at a dosc of 0.5 ps against s | met |
| Energy per bit | at most 100 pJ | 41.0 pJ from the start pulse to done | tt, product window, mean of 3 samples by 2 challenges | met |
| Latency at the maximum count | at most 150 ns | 134.5 ns | ss_cold, no mismatch, flag at count 7 | met |
| Logic bench and reset test | 0 | 0 and 0 | Verilator and Icarus, every window and every refused one | met |
| Skew gain per pass (own row) | 0.97 to 1.03 | 0.9792 to 1.0266 (tt), 0.9513 to 1.0227 (ss_cold), 0.9855 to 1.0250 (ff_hot) | nominal core, 5 and 20 ps, every corner | largest met, smallest missed at ss_cold, pending |
| Launch offset sigma (own row) | at most 2 ps | 1.82 ps (tt), 3.56 ps (ss_cold), 1.09 ps (ff_hot) | 40 samples a corner | missed at ss_cold, pending |
| Latches at rail at launch (own row) | at most 10 mV | 0.084 to 0.088 mV | every loop case | met |
| Cases after N_min (own row) | at least a third | 0 (tt), 0 (ss_cold), 0.17 (ff_hot) | mean of 3 samples by 2 cases, window 4 to 7 | missed at every corner, pending after three attempts |
| Arbiter alone (signoff/arbiter.toml) | 4 to 12 ps | 8.16 to 9.10 ps, DRC clean, LVS match, 536 um2 | extracted, behind the drawn stage, every corner | SIGNOFF PASS |
| Loop gate alone (signoff/loopgate.toml) | gain 0.99 to 1.01 at 20 ps | 0.9977 to 1.0008, DRC clean, LVS match, 36.8 um2 | extracted, every corner | SIGNOFF PASS |
| Stage alone (signoff/stage.toml) | gain 0.99 to 1.01 through eight stages at 20 ps | 0.9985 to 1.0040, DRC clean, LVS match, 1401 um2 drawn, 1355 um2 at its pitch | extracted, every corner | SIGNOFF PASS |
| Flow, routing violations | 0 | 0 | kit's stock OpenROAD flow | met |
| Flow, setup slack | at least 0 ns | 0.405 ns (slow), 0.982 ns (fast) | 5 % derate, clk 200 MHz, osc 4.7 ns, a bound below the shortest osc period, 6.28 ns at ff_hot (gain bench on 6efcd8e) | met |
| Flow, hold slack | at least 0 ns | 0.282 ns (slow), 0.157 ns (fast) | 5 % derate | met |
| Flow, derate | at least 5 % | 5 % | slow and fast Liberty | met |
| Bit-error rate (model) | at most 1 % | 0.25 % (tt), 0.49 % (ss_cold), 0.07 % (ff_hot) | enrolled and read at the same corner, 256 instances by 256 challenges, one noisy enrolment, 8 static states by 8 readouts | met |
| Flag rate (model) | at most 10 % | 5.24 % (tt), 3.19 % (ss_cold), 7.57 % (ff_hot) | same population, enrolled and read at the same corner, the larger of enrolment and readout flags | met |
| Bit-error rate, stretch (model) | at most 0.1 % | 0.49 % at ss_cold | same population, enrolled and read at the same corner | missed, printed |
| Temperature flips, stretch (model) | at most 5 % | 0.83 % | tt, the same instances at -40 C and 85 C, noise-free outcomes | met |
| Model agreement | excess at most 0 passes | -2 to 1.75 (tt), -2 to 3.75 (ss_cold), -2 to 1.75 (ff_hot) | loop bench, 3 samples by 2 chosen cases a corner, window 4 to 7 | missed at every corner, pending after three attempts |

The window was chosen on the model bench's sweep of enrolment and readout windows at every
corner. Each cell gives the bit-error rate with its 95 % bound, then the readout flags and the
share masked at enrolment (model bench on 618b5e2).

| Enrolment, readout | tt | ss_cold | ff_hot |
|---|---|---|---|
| 4 to 6, 4 to 6 | 0.65 % (0.69), 3.1 %, 3.3 % | 0.93 % (0.98), 1.9 %, 1.8 % | 0.34 % (0.36), 4.7 %, 4.7 % |
| 4 to 5, 4 to 5 | 0.44 % (0.47), 3.9 %, 4.0 % | 0.74 % (0.79), 2.4 %, 2.3 % | 0.18 % (0.20), 5.8 %, 5.8 % |
| **4 alone, 4 alone (product)** | 0.25 % (0.27), 5.1 %, 5.2 % | 0.49 % (0.52), 3.2 %, 3.2 % | 0.07 % (0.08), 7.5 %, 7.6 % |
| 4 alone, 4 to 5 | 0.34 % (0.36), 3.9 %, 5.2 % | 0.60 % (0.63), 2.4 %, 3.2 % | 0.11 % (0.13), 5.8 %, 7.6 % |
| 3 alone, 3 to 4 | 0.15 % (0.16), 5.1 %, 7.2 % | 0.41 % (0.45), 3.0 %, 4.2 % | 0.03 % (0.04), 7.5 %, 10.2 % |
| 2 alone, 2 to 4 | 0.07 % (0.08), 5.1 %, 10.9 % | 0.28 % (0.30), 3.0 %, 6.4 % | 0.01 % (0.01), 7.5 %, 15.7 % |
| 2 alone, 2 to 3 | 0.04 % (0.05), 7.0 %, 10.9 % | 0.20 % (0.22), 4.1 %, 6.4 % | 0.00 % (0.01), 10.3 %, 15.7 % |

ss_cold binds the errors and ff_hot the flags. "4 alone, 4 alone" keeps both with margin at
every corner. No pair reaches the stretch row of 0.1 % at ss_cold (`doc/failures.rst`, Window
of a readout).

The drawn stage (`layout/stage.tcl`, picture in `doc/stage_layout.png`) is 77.0 um wide at a
pitch of 17.6 um, 1355 um2 at its pitch. Thirty-two of them abut into two folded half-columns
of sixteen, 157 by 282 um, and with an end strip of 30 um for the parity switch, the isolation
buffers, the arbiter and the loop gate the core's floorplan is about 157 by 312 um (49,000 um2).
The core itself is not drawn, so its turn and return loads are figured from that floorplan
(`doc/datasheet.rst`, Floorplan).

The model rows read the same in `signoff sim signoff/atrloopkey.toml model --corner C`. The model
bench (`benches/model.py`) simulates 25 chains of four stages and 40 return elements with the
kit's mismatch sections, at the corner and at the enrolment condition of its process (27 C and
1.2 V, and -40 C and 85 C at tt), an eight-stage nominal gain chain, the arbiter (nominal and 32
mismatch copies, each found by bisection at outa and outb) and the .noise of every element,
white at 1 to 2 GHz and per device from the inverse of ten years up. Its decks run side by
side, one ngspice thread each. It writes the parameters to `model_C.json` and draws the
population with `model/atrloopkey`, each instance with both dead-zone edges drawn from the
copies' joint spread. The rates count against one noisy enrolment with its flagged bits
masked, with static noise drawn afresh for each key readout, and the bench prints beside them
the event counts, a 95 % bootstrap bound over instances, the rates without static noise and
against the noise-free outcome, uniformity and uniqueness.

| Model figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bit-error rate (95 % bound) | 0.25 % (0.27 %) | 0.49 % (0.52 %) | 0.07 % (0.08 %) |
| Errors, of readouts of unmasked bits | 9,890 of 3.97 million | 19,828 of 4.06 million | 2,583 of 3.88 million |
| Flag rate, the larger of enrolment and readout (95 % bound) | 5.24 % (5.41 %) | 3.19 % (3.32 %) | 7.57 % (7.81 %) |
| Readout flags, share masked at enrolment | 5.15 %, 5.24 % | 3.19 %, 3.19 % | 7.51 %, 7.57 % |
| Bit-error rate without static noise | 4.0e-5 | 4.0e-4 | 5.2e-7 |
| Bit-error rate against the noise-free outcome, white noise only | 0 | 3.4e-5 | 0 |
| Static part of dosc, sigma | 1.68 ps | 2.80 ps | 1.17 ps |
| White jitter a pass | 1.42 ps | 2.49 ps | 0.94 ps |
| Mismatch over jitter, white and static (white alone) | 8.64 (10.94) | 9.88 (12.31) | 8.37 (10.73) |
| Decision-point sigma of the 32 arbiter copies, at outa and outb | 1.66 ps | 2.36 ps | 1.23 ps |
| Half-width of the copies, mean and sigma (nominal) | 8.68 and 1.13 ps (8.72 ps) | 9.76 and 1.56 ps (9.41 ps) | 8.47 and 0.92 ps (8.46 ps) |
| Uniformity | 0.522 | 0.522 | 0.521 |
| Uniqueness | 0.494 | 0.494 | 0.495 |

The rows and this table enrol and read each bit at the same corner. Against an enrolment at 27 C
and 1.2 V, as the key store enrols, a bit comes back wrong or flagged with a probability of
6.29 % at ss, -40 C and 1.08 V and 6.35 % at ff, 85 C and 1.32 V (model bench on 6efcd8e, the
key-store table of `doc/datasheet.rst`), and the key store's code is sized on those.

A temperature flip is a bit decided at both -40 C and 85 C with opposite noise-free responses.
A bit flagged at either temperature is not counted. The noise-free phase at oscillation 4
changes side of the decision point between the two temperatures for 4.01 % of the bits,
4.9 times the flips, and 79 % of those are flagged at either temperature (model bench at
tt on 6efcd8e).

The drawn stage is slower than the schematic array with its old wire loads (130 ps a stage at
tt and 218 ps at ss_cold in the model bench, against 104 and 169 ps), so the jitter and the
static noise of a pass grew with it. The model's arbiter copies take their edges from their
bisection brackets and carry the loop gate and its route on outa and outb, as the arbiter bench
does. Their decision-point sigma reads 1.66 ps at tt against the arbiter bench's 1.37 ps over 30
samples, about one spread of a sigma over 30 samples above it (`doc/failures.rst`, Arbiter
copies that dropped unsettled trials).

The key store is a repetition code of three inside one BCH(255,131,17), 765 response bits for a
128-bit key, 802 to 814 challenges with the masked ones. Enrolled at 27 C and 1.2 V and read at
each process's extremes, each bit's probability of a wrong or flagged readout is computed
exactly over the white noise in each static state, and the key failure is 7.0e-11 at ss, -40 C
and 1.08 V (the binding condition), 6.9e-21 at ff, 85 C and 1.32 V and below 1e-36 at tt (model
bench on 618b5e2, 32 instances by 2048 challenges by 8 static states). Reading a key takes 43 to
73 us. `doc/datasheet.rst` gives the table.

`make population` runs eight instances by sixteen random challenges at ss_cold through the
calibrated loop bench and types out `doc/population.rst`. It was last run on the schematic
array, where 2 of its 128 cases decided against the sign of their dosc, and not on the drawn
core. On the drawn core the cases whose challenge the model did not choose for its crossing are
the ones of the row loop_against_offset. `doc/datasheet.rst` is the datasheet.

Five planted faults are patches that the sign-off applies to a copy. Each must fail its row.

| Patch | Kind | Fault | Row that catches it |
|---|---|---|---|
| tests/faults/arbiter_race_pulldown_narrow.patch | circuit, drawn arbiter | race-latch clock pull-down drawn 1.3 um narrow | dead_zone (signoff/arbiter.toml) |
| tests/faults/tgswitch_gate_nets_joined.patch | circuit, switch schematic | outb gates on the gate nets of outa, gate-net capacitors 1.7 um square | LVS of the drawn stage (signoff/stage.toml), which holds the switch as it should be |
| tests/faults/stage_capacitor_left_out.patch | layout | the stage's capacitor on selb_b left out | stage_skew_gain (signoff/stage.toml), 0.949 at ss_cold |
| tests/faults/loopgate_no_substrate_tie.patch | layout | substrate tie of the loop gate left out | LU.b of the rule script (signoff/loopgate.toml) |
| tests/faults/ctrl_holdoff_off_by_one.patch | logic | hold-off compares with > in place of >=, so no decision at n_min | logic_bench |

The jitter in the ratio row is an estimate from .noise, weighted by each element's impulse
sensitivity, because ngspice has no periodic noise analysis and its devices are silent in
transient. A seeded transient run of a short chain of drawn stages read 0.76 to 1.02 of the
estimate on the core with the parity switch on the return route (0.77 and 0.76 at tt, 0.92 and
1.00 at ss_cold, 1.01 and 1.02 at ff_hot, one seed each, `doc/jitter_check.rst`), and 0.96 to
1.08 at tt with seeds 2, 3 and 4. On the chain of 618b5e2 it ran at tt and ss_cold, apart from
the document, and read 0.96 and 1.21 at tt and 0.84 and 1.02 at ss_cold (rising and falling
pass). It was stopped before ff_hot, so the document still holds the earlier run. The corner crossings are in `doc/crossings.rst`, the design failures
met on the way in `doc/failures.rst`, and every row and part that is not met or not built in
`signoff/pending`.

The CI job on 83837ad took 117 minutes of wall time and 743 CPU-minutes on 8 cores (GNU time
of `.ci/run` on a clean clone, with nothing else on the machine), and the sign-off's spec check
took 111 minutes of it. The CI job has two hours. The loop bench is the largest part (its nine
samples from 27 to 61 minutes each, two ngspice runs at a time), then the 120 single passes
(20 minutes on the eight cores), the model bench and the gain bench. The gain bench started
last, when the loop samples had freed their slots, and ran its six launch skews one after
another for about half an hour at ss_cold. Since then it runs its four gating skews (5 and 20 ps of
either sign) side by side (`benches/gain.py` on the deck `benches/gain.sp`), and the 1 ps
skews, which were printed only, are gone. A product readout at tt also reuses its bench case
when that case decided at n_min, since the run is then the same. With these changes the CI job
on 84b54c5 took 95.5 minutes of wall time and 719 CPU-minutes, its spec check 90 minutes, with
every figure of the loop bench as on 83837ad.

## Set-up

The project needs the machine's `signoff` command (its sign-off), ngspice 45 with libngspice and
vlnggen, xschem, Magic, Verilator, Icarus Verilog, Python 3 with the klayout module and the IHP
SG13G2 kit under PDK_ROOT (default /opt/pdk). Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make loop       # builds everything and runs the whole loop at typical on two mismatch samples
bash .ci/run    # installs the Python packages, builds, runs pytest, the rule script and the sign-off
```

`make loop` runs the loop bench (`benches/loop.py`) at tt on two mismatch samples. For each
sample it first times every element of the array and the return, on both rails, rising and
falling, in single passes at four calibration challenges (all straight, all crossed, and both
with stage 0 flipped). It then picks two challenges from a fixed list
of 4096, each the one that the calibrated additive model (`model/atrloopkey/puf.py`) expects to
leave the dead zone nearest oscillation 5 of the characterisation window (n_min 4 to n_max 7), with
the compression that the loop shows on small phases. Each runs from the start pulse to done in
that window, and at tt the same two challenges run again in the product's window (4 alone) for
the energy of a product readout, except a case that decided at oscillation 4, whose run is the
product readout itself. Up to three more cases on each sample are not chosen by their
crossing. They aim at a dosc of 0.5 ps against the sample's own launch offset s, where phi(n)
keeps the sign of s longest, the first from the list and each further one a two-bit neighbour
of the last, chosen on the calibrated change that the last case's own dosc still needed. They
are judged by the same sign rule in the row loop_against_offset. They need the calibration
alone, so they run beside the bench cases. A sample runs two ngspice runs at once, each in a
folder of its own, and each run sets trtol back to ngspice's default of 7, which the
controller's d_cosim instance would otherwise lower to 1 for the whole circuit. The bench
prints, per case, the step dosc and the launch offset
s in ps, the model's dosc, the loop's and the model's passes to decision (the model at the
corner's skew gain) and the energy, and then the failures, the mean energy of the product
readouts, the largest distance of the latches from a rail at launch, the share of cases that
decide after n_min and the largest excess of the passes over the agreement. It ends with the
verdict of each loop row on the two samples. The same bench runs in CI on three samples at every
corner. loop_late and model_agreement are listed in `signoff/pending`, so `signoff sim` and
`make loop` end with an error when either misses.

Other targets run outside CI: `make population` (about 1.5 hours on 8 cores), `make plots` (the datasheet curves, about 100 CPU-minutes), `make flow` (the controller through the flow alone), `make crossings` (the corner crossings and their gain at a 1 ps step, about 20 minutes on 4
cores and then 25 to 40 minutes of one core for each crossing), `make jitter-check` (the seeded transient check of the jitter estimate) and `make
pictures` (the layout plots in `doc/`).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols (tgswitch, dbuf, isobuf, arbiter, loopgate) |
| layout/ | Magic scripts of the drawn stage, arbiter and loop gate, the rule script and the plot script |
| spice/ | SPICE levels above the cells: stage (the drawn stage's schematic), sor (typed out by sor.py), core, and the controller boundary ctrl |
| rtl/ | puf_ctrl and its d_cosim wrapper |
| benches/ | ngspice decks and scripts that signoff runs, and their generators |
| model/ | Python package: dead-zone extractor, jitter and static-noise arithmetic, the additive delay and phase model, error and flag rates against a noisy enrolment, the key store's code |
| tests/ | pytest tests, logic benches (tests/rtl), inputs (tests/cases) and planted faults (tests/faults) |
| signoff/ | configurations (atrloopkey, stage, arbiter, loopgate, crossings, population), locked limits and the pending list |
| doc/ | datasheet and its plots (plots.py), design review, design failures, population run, crossings, jitter check |
