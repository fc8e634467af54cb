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
            launch (one sg13g2_buf_8)          c[31:0]
 puf_ctrl ───────────► loopgate ──ina/inb──► 32 x stage ──outa/outb──┬──► isobuf ──► arbiter ──q1,q2──► puf_ctrl
   ▲  ▲                   ▲               (drawn: tgswitch,          │   (one on each path)
   │  │                   │                dbuf on each path)        │
   │  └── par ──────────┐ └──fba/fbb── tgswitch (sel = par) ◄────────┤
   │                    └───────────────────────────────────────────►│
   └──────────────── osc (outa through a kit buffer, outb loaded alike) ◄┘
```

The two paths must stay independent, or the rings pull each other into step and the eye never
opens. Every node that both paths touch is therefore stiff. In each tgswitch the two gates that
drive outa and the two that drive outb have gate nets of their own, each pair from its own local
inverters, with about 430 fF of cap_cmim on each of the four nets. The launch net is one net
held by a sg13g2_buf_8 at the loop gate, and the arbiter hangs on a buffer of its own on each
path so that its latches cannot kick outa and outb.

## Operation

At rest launch is low, both loop-gate NANDs are high and the array idles high. A start pulse
registers the challenge and its parity, and one clock later launch rises. The first pass is a
falling edge, the parity switch returns every edge to the route that it came along, and the NAND
inverts it for the next pass. The arbiter's two flip-flops sample outa against outb (q1) and outb
against outa (q2) on every rising arrival. The controller reads them at the falling edge of osc
that follows each oscillation. From N_min = 4 on, exactly one high flip-flop is a decision
(response = q1, outa led). At N_max = 6 without one, the bit is flagged unreliable. launch is
run and not stop, so the loop empties within one pass of the decision. The clock domain then
synchronises stop, copies the held result, raises done and only then clears run.

The challenge reaches the switches one clock (5 ns) before launch, and the local inverters
settle their gate nets to within 1 % in 4.1 ns at ss_cold.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | 200 MHz controller clock |
| rst_n | in | asynchronous reset, active low |
| start | in | one-cycle pulse that loads the challenge |
| challenge[31:0] | in | challenge, one bit for each stage |
| done | out | high from the end of a readout to the next start |
| response | out | the response bit, valid with done |
| unreliable | out | no decision by N_max, valid with done |
| count[5:0] | out | oscillation of the decision or the flag |

## Results

The figures below are from the sign-off run of the CI job on commit 9bb5b27 (`signoff run` of
the three configurations on a clean clone, 8 cores). The switch array, the buffers and the
controller boundary are simulated from their schematics, and the arbiter and the loop gate from
their extracted layouts (capacitance only). The model rows are the model bench's figures in the
same run.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Dead-zone half-width | 4 to 12 ps | 8.08 to 8.51 ps (8.08 ps at tt) | tt, ss_cold, ff_hot, extracted arbiter | met |
| Decision-point sigma | at most 1.5 ps | 1.23 ps at a and b (3.41 ps at outa and outb, printed beside it) | tt, 30 samples | met at a and b |
| Single-pass mismatch over jitter | at least 6 | 10.08 (tt), 10.33 (ss_cold), 9.64 (ff_hot) | 40 samples a corner, white jitter | met |
| Whole loop, typical | 0 failures | 0 | tt, 3 samples by 2 chosen challenges | met |
| Whole loop, every corner | 0 failures | 0 of 18 cases | 3 samples by 2 challenges at each corner | met |
| Energy per bit | at most 100 pJ | 39.5 pJ from the start pulse to done (16.8 pJ from launch) | tt, mean of 3 samples | met |
| Latency at the maximum count | at most 150 ns | 94.5 ns | ss_cold, no mismatch, N_max = 6 | met |
| Logic bench and reset test | 0 | 0 and 0 | Verilator and Icarus | met |
| Skew gain per pass (own row) | 0.97 to 1.03 | 0.975 to 1.025 | nominal core, 5 and 20 ps, every corner | met |
| Launch offset sigma (own row) | at most 2 ps | 3.09 ps (tt), 5.18 ps (ss_cold), 2.02 ps (ff_hot) | 40 samples a corner | missed, pending after three attempts |
| Latches at rail at launch (own row) | at most 10 mV | 0.080 to 0.087 mV | every loop case | met |
| Cases after N_min (own row) | at least a third | 0 (tt), 0.17 (ss_cold), 0.33 (ff_hot) | mean of 3 samples by 2 cases | met at ff_hot, missed at tt and ss_cold, pending |
| Arbiter alone (signoff/arbiter.toml) | 4 to 12 ps | 8.10 to 8.51 ps, DRC clean, LVS match, 536 um2 | extracted, every corner | SIGNOFF PASS |
| Loop gate alone (signoff/loopgate.toml) | gain 0.99 to 1.01 at 20 ps | 0.9998 to 1.0064, DRC clean, LVS match, 15.8 um2 | extracted, every corner | SIGNOFF PASS |
| Flow, routing violations | 0 | 0 | kit's stock OpenROAD flow | met |
| Flow, setup slack | at least 0 ns | 0.394 ns (slow), 0.979 ns (fast) | 5 % derate, clk 200 MHz, osc 4.7 ns | met |
| Flow, hold slack | at least 0 ns | 0.098 ns (slow), 0.160 ns (fast) | 5 % derate | met |
| Flow, derate | at least 5 % | 5 % | slow and fast Liberty | met |
| Bit-error rate (model) | at most 1 % | 0.47 % (tt), 0.78 % (ss_cold), 0.13 % (ff_hot) | 256 instances by 256 challenges, one noisy enrolment, 8 static states by 8 readouts | met |
| Flag rate (model) | at most 10 % | 4.51 % (tt), 2.57 % (ss_cold), 6.33 % (ff_hot) | same population | met |
| Bit-error rate, stretch (model) | at most 0.1 % | 0.78 % at ss_cold | same population | missed, printed |
| Temperature flips, stretch (model) | at most 5 % | 1.06 % | tt, the same instances at -40 C and 85 C | met |
| Model agreement | excess at most 0 passes | -2 to 2 (tt), -2 to 0 (ss_cold), -2 to 2 (ff_hot) | loop bench, 3 samples by 2 chosen cases a corner | met at ss_cold, missed by one oscillation at tt and ff_hot, pending after three attempts |

The model rows read the same in `signoff sim signoff/atrloopkey.toml model --corner C`. The model
bench (`benches/model.py`) simulates 25 chains of four stages and 40 return elements with the
kit's mismatch sections, at the corner and at the enrolment condition of its process (27 C and
1.2 V, and -40 C and 85 C at tt), an eight-stage nominal gain chain, the arbiter (nominal and 32
mismatch copies, found by bisection at outa and outb) and the .noise of every element, white at
1 to 2 GHz and per device from the inverse of ten years up. Its decks run side by side, one
ngspice thread each. It writes the parameters to `model_C.json` and draws the population with
`model/atrloopkey`. The rates count against one noisy enrolment with its flagged bits masked,
with static noise drawn afresh for each key readout, and the bench prints beside them the event
counts, a 95 % bootstrap bound over instances, the rates without static noise and against the
noise-free outcome, uniformity and uniqueness.

| Model figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bit-error rate (95 % bound) | 0.47 % (0.49 %) | 0.78 % (0.82 %) | 0.13 % (0.14 %) |
| Errors, of readouts of unmasked bits | 18,766 of 4.01 million | 31,764 of 4.09 million | 5,105 of 3.93 million |
| Flag rate (95 % bound) | 4.51 % (4.62 %) | 2.57 % (2.64 %) | 6.33 % (6.48 %) |
| Bit-error rate without static noise | 7.9e-5 | 7.8e-4 | 5.1e-7 |
| Bit-error rate against the noise-free outcome, white noise only | 1.9e-6 | 7.1e-5 | 0 |
| Static part of dosc, sigma | 1.43 ps | 2.22 ps | 0.96 ps |
| Mismatch over jitter, white and static (white alone) | 7.61 (9.44) | 8.70 (10.49) | 8.06 (10.17) |
| Uniformity | 0.502 | 0.494 | 0.504 |
| Uniqueness | 0.496 | 0.494 | 0.499 |

The key store is a repetition code of three inside three blocks of BCH(127,50,13), 1143
response bits for a 128-bit key, about 1200 challenges with the masked ones. Enrolled at 27 C
and 1.2 V and read at each process's extremes, a key fails with a probability of 6.1e-10 at ff,
85 C and 1.32 V, where 5.8 % of the enrolled bits come back wrong or flagged, and the estimate
reads 0 at the other extremes (tt at -40 C and 85 C, ss at -40 C and 1.08 V). Reading a key
takes 57 to 91 us. `doc/datasheet.rst` gives the sizing and its bound.

`make population` runs eight instances by sixteen random challenges at ss_cold through the
calibrated loop bench and types out `doc/population.rst`. `doc/datasheet.rst` is the datasheet.

Five planted faults are patches that the sign-off applies to a copy. Each must fail its row.

| Patch | Kind | Fault | Row that catches it |
|---|---|---|---|
| tests/faults/arbiter_race_pulldown_narrow.patch | circuit, drawn arbiter | race-latch clock pull-down drawn 1.3 um narrow | dead_zone (signoff/arbiter.toml) |
| tests/faults/tgswitch_gate_nets_joined.patch | circuit, switch schematic | outb gates on the gate nets of outa, gate-net capacitors 1.7 um square | LVS of the drawn stage (signoff/stage.toml), which holds the switch as it should be |
| tests/faults/stage_capacitor_left_out.patch | layout | the stage's capacitor on selb_b left out | stage_skew_gain (signoff/stage.toml), 0.949 at ss_cold |
| tests/faults/loopgate_no_substrate_tie.patch | layout | substrate tie of the loop gate left out | LU.b of the rule script (signoff/loopgate.toml) |
| tests/faults/ctrl_holdoff_off_by_one.patch | logic | hold-off compares with > in place of >=, so no decision at N_min | logic_bench |

The jitter in the ratio row is an estimate from .noise, weighted by each element's impulse
sensitivity, because ngspice has no periodic noise analysis and its devices are silent in
transient. A seeded transient run of a short chain of drawn stages read 0.76 to 1.02 of the
estimate (0.77 and 0.76 at tt, 0.92 and 1.00 at ss_cold, 1.01 and 1.02 at ff_hot, one seed each,
`doc/jitter_check.rst`). The same check at tt with seeds 2, 3 and 4, run apart from the document, read 0.96 to 1.08. The corner crossings are in `doc/crossings.rst`, the design failures
met on the way in `doc/failures.rst`, and every row and part that is not met or not built in
`signoff/pending`.

The CI job on 9bb5b27 took 43.4 minutes of wall time and 286 CPU-minutes on 8 cores (GNU
time of `.ci/run` on a clean clone, with nothing else on the machine). That is within the 60 minutes aimed at. In it the sign-off's spec check took 36.5 minutes and its faults 5.0. The calibrated loop bench is the largest part, its nine samples taking 15 to 24 minutes of one thread each, then the 120 single-pass runs and the model bench, which runs its decks side by side and takes 10 to 13 CPU-minutes a corner (its fault as much again). With N_max = 6 a flagged case ends after 13 passes in place of 21, which paid for the model bench's 32 arbiter copies and static-noise sweeps. The earlier CI run of 80d133d, at N_max = 10, took 58.2 minutes and 361 CPU-minutes.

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
with stage 0 flipped), all in one ngspice session. It then picks two challenges from a fixed list
of 4096. The first is the one that the calibrated additive model (`model/atrloopkey/puf.py`, at
the corner's skew gain) expects to leave the dead zone nearest the middle of N_min and N_max,
and the second aims half an oscillation before N_max with the compression that the loop shows
on small phases. Each runs from the start pulse to done. The bench prints, per case, the step
dosc and the launch offset s in ps, the model's dosc, the loop's and the model's passes to
decision and the energy, and then the failures, the mean energy, the largest distance of the
latches from a rail at launch, the share of cases that decide after N_min and the largest excess
of the passes over the agreement. It ends with the verdict of each loop row on the two samples.
The same bench runs in CI on three samples at every corner. `make loop` is the same bench at tt on two samples. In the CI run of 9bb5b27 the tt samples met every loop row but model_agreement (one sample 2 passes over) and loop_late (no tt case decided after N_min), both listed in `signoff/pending`, so `signoff sim` and `make` end with an error there when those rows miss.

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
