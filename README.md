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
            launch (one sg13g2_buf_8)            c[31:0]
 puf_ctrl ───────────► loopgate ──ina/inb──► 32 x (tgswitch, dbuf on each path) ──outa/outb──┬──► dbuf ──► arbiter ──q1,q2──► puf_ctrl
   ▲  ▲                   ▲                                                                     │   (one on each path)
   │  └── par ──────────┐ └──────fba/fbb────────── tgswitch (sel = par) ◄──────────────────────┤
   │                    └─────────────────────────────────────────────────────────────────────►│
   └───────────────────────────────── osc (outa through a kit buffer, outb loaded alike) ◄─────┘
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

The figures below are from the sign-off run of the CI job on commit 1da5a63 (`signoff run` of
the three configurations on a clean clone, 8 cores). The switch array, the buffers and the
controller boundary are simulated from their schematics, and the arbiter and the loop gate from
their extracted layouts (capacitance only). The model rows are the model bench's figures in the
same run.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Dead-zone half-width | 4 to 12 ps | 8.08 to 8.51 ps (8.08 ps at tt) | tt, ss_cold, ff_hot, extracted arbiter | met |
| Decision-point sigma | at most 1.5 ps | 1.23 ps | tt, 30 samples | met |
| Single-pass mismatch over jitter | at least 6 | 10.08 (tt), 10.33 (ss_cold), 9.64 (ff_hot) | 40 samples a corner | met |
| Whole loop, typical | 0 failures | 0 | tt, 3 samples by 2 chosen challenges | met |
| Whole loop, every corner | 0 failures | 0 | 3 samples by 2 challenges at each corner | met |
| Energy per bit | at most 100 pJ | 41.4 pJ from the start pulse to done (21.3 pJ from launch) | tt, mean of 3 samples | met |
| Latency at the maximum count | at most 150 ns | 139.5 ns | ss_cold, no mismatch | met |
| Logic bench and reset test | 0 | 0 and 0 | Verilator and Icarus | met |
| Skew gain per pass (own row) | 0.97 to 1.03 | 0.975 to 1.025 | nominal core, 5 and 20 ps, every corner | met |
| Launch offset sigma (own row) | at most 2 ps | 3.09 ps (tt), 5.18 ps (ss_cold), 2.02 ps (ff_hot) | 40 samples a corner | missed, pending after three attempts |
| Latches at rail at launch (own row) | at most 10 mV | 0.080 to 0.087 mV | every loop case | met |
| Cases after N_min (own row) | at least a third | 0.50 (tt), 0.17 (ss_cold), 0.50 (ff_hot) | mean of 3 samples by 2 cases | missed at ss_cold, pending |
| Arbiter alone (signoff/arbiter.toml) | 4 to 12 ps | 8.10 to 8.51 ps, DRC clean, LVS match, 536 um2 | extracted, every corner | SIGNOFF PASS |
| Loop gate alone (signoff/loopgate.toml) | gain 0.99 to 1.01 at 20 ps | 0.9998 to 1.0064, DRC clean, LVS match, 15.8 um2 | extracted, every corner | SIGNOFF PASS |
| Flow, routing violations | 0 | 0 | kit's stock OpenROAD flow | met |
| Flow, setup slack | at least 0 ns | 0.374 ns (slow), 0.974 ns (fast) | 5 % derate, clk 200 MHz, osc 4.7 ns | met |
| Flow, hold slack | at least 0 ns | 0.116 ns (slow), 0.164 ns (fast) | 5 % derate | met |
| Flow, derate | at least 5 % | 5 % | slow and fast Liberty | met |
| Bit-error rate (model) | at most 1 % | 5.1e-5 (tt), 6.5e-4 (ss_cold), 0 (ff_hot) | 256 instances by 256 challenges, 8 noise draws | met |
| Flag rate (model) | at most 10 % | 2.39 % (tt), 1.20 % (ss_cold), 3.40 % (ff_hot) | same population | met |
| Bit-error rate, stretch (model) | at most 0.1 % | 6.5e-4 at ss_cold | same population | met |
| Temperature flips, stretch (model) | at most 5 % | 1.92 % | tt, the same instances at -40 C and 85 C | met |
| Model agreement | excess at most 0 passes | 4.85 to 6.85 (tt), 4.85 to 6.85 (ss_cold), 0 to 8.85 (ff_hot) | loop bench, 3 samples by 2 chosen cases a corner (third attempt) | missed, pending after three attempts |

The model rows read the same in `signoff sim signoff/atrloopkey.toml model --corner C`. The model
bench (`benches/model.py`) simulates 25 chains of four stages and 40
return elements with the kit's mismatch sections, an eight-stage nominal gain chain, the arbiter
(nominal and eight mismatch copies, found by bisection) and the .noise jitter of every element,
writes the parameters to `model_C.json` and draws the population with `model/atrloopkey`. It
takes 8.5 CPU-minutes at tt, where the element runs repeat at -40 C and 85 C, and about 6 at the
other corners. `make population` runs eight instances by sixteen random challenges at ss_cold
through the calibrated loop bench and types out `doc/population.rst`. `doc/datasheet.rst` is the
datasheet.

Four planted faults are patches that the sign-off applies to a copy. Each must fail its row.

| Patch | Kind | Fault | Row that catches it |
|---|---|---|---|
| tests/faults/arbiter_race_pulldown_narrow.patch | circuit, drawn arbiter | race-latch clock pull-down drawn 1.3 um narrow | dead_zone (signoff/arbiter.toml) |
| tests/faults/tgswitch_gate_nets_joined.patch | circuit, switch schematic | outb gates on the gate nets of outa, gate-net capacitors 1.7 um square | flag_rate, 13.9 to 22.3 % at every corner |
| tests/faults/loopgate_no_substrate_tie.patch | layout | substrate tie of the loop gate left out | LU.b of the rule script (signoff/loopgate.toml) |
| tests/faults/ctrl_holdoff_off_by_one.patch | logic | hold-off compares with > in place of >=, so no decision at N_min | logic_bench |

The jitter in the ratio row is an estimate from .noise, weighted by each element's impulse
sensitivity, because ngspice has no periodic noise analysis and its devices are silent in
transient. A seeded transient run of a short chain agreed with it within 0.87 to 1.10 on an
earlier sizing of the switch (`doc/jitter_check.rst` names the cells), and has not been repeated
on the final one. The corner crossings are in `doc/crossings.rst`, the design failures
met on the way in `doc/failures.rst`, and every row and part that is not met or not built in
`signoff/pending`.

The CI job on 1da5a63 took 54.6 minutes of wall time and 330 CPU-minutes on 8 cores (GNU time
of `.ci/run` on a clean clone, with nothing else on the machine). A second clean-clone run on
80d133d printed the same figures in 58.2 minutes and 361 CPU-minutes. Both are within 60
minutes but over the 35 minutes and 240 CPU-minutes aimed at, so a 2-core machine would need
about 3 hours, more than CI's two. In the first run the sign-off's spec check took 44.6 minutes
and its faults 7.4 minutes. The calibrated loop bench is the largest part, 152 CPU-minutes
over its nine samples (13 to 21 minutes of one thread each, of which the four calibration words
take 4.6 to 6.1 minutes), then the 120 single-pass runs and the model bench, which adds about
20 CPU-minutes over the three corners and its fault as much again. One pass of the whole loop
takes about 27 s of one thread at tt (a loop case of 9 passes took 261 s, with the 20 ns before
launch) and 25 s at ss_cold (the latency run, 21 passes in 517 s).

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
of 4096, each the one that the calibrated additive model (`model/atrloopkey/puf.py`) expects to
leave the dead zone nearest oscillation 6, and runs each from the start pulse to done. It prints,
per case, the step dosc and the launch offset s in ps, the model's dosc, the loop's and the
model's passes to decision and the energy, and then the failures, the mean energy, the largest
distance of the latches from a rail at launch, the share of cases that decide after N_min and the
largest excess of the passes over the agreement. It ends with the verdict of each loop row on the
two samples. The same bench runs in CI on three samples at every corner. On a clean clone of
80d133d `make loop` took 16.6 minutes on 2 cores and met every loop row but model_agreement
(4.85 and 5.15 passes over, listed in `signoff/pending`), so `signoff sim` and `make` end with
an error there.

Other targets run outside CI: `make population` (about 2 hours on 8 cores), `make plots` (the datasheet curves, about 100 CPU-minutes), `make flow` (the controller through the flow alone), `make crossings` (the corner crossings, about 40 minutes on 4
cores), `make jitter-check` (the seeded transient check of the jitter estimate) and `make
pictures` (the layout plots in `doc/`).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols (tgswitch, dbuf, arbiter, loopgate) |
| layout/ | Magic scripts of the drawn arbiter and loop gate, the rule script and the plot script |
| spice/ | SPICE levels above the cells: sor (typed out by sor.py), core, and the controller boundary ctrl |
| rtl/ | puf_ctrl and its d_cosim wrapper |
| benches/ | ngspice decks and scripts that signoff runs, and their generators |
| model/ | Python package: dead-zone extractor, jitter arithmetic, the additive delay and phase model, error and flag rates |
| tests/ | pytest tests, logic benches (tests/rtl), inputs (tests/cases) and planted faults (tests/faults) |
| signoff/ | configurations (atrloopkey, arbiter, loopgate, crossings, population), locked limits and the pending list |
| doc/ | datasheet and its plots (plots.py), design review, design failures, population run, crossings, jitter check |
