# atrloopkey

atrloopkey is an arbiter PUF with a 32-bit challenge for the key store of an IoT radio
transceiver, on IHP SG13G2 with 1.2 V sg13_lv devices. It ports the eye-opening oscillation
arbiter of "Techniques to enhance the Reliability of delay-based Physical Unclonable Functions"
(Section 3.3). The two challenge-switched delay paths are closed into a loop, so the phase
difference that mismatch creates grows by the same step on every oscillation while noise grows
only as its square root. A dead-zone arbiter refuses to decide until the difference has left the
noise region, and a small controller counts oscillations, holds off early decisions and flags a
bit that never decides.

```
            launch (one kit buffer)              c[31:0]
 puf_ctrl ───────────► loopgate ──ina/inb──► 32 x (tgswitch, dbuf on each path) ──outa/outb──┬──► arbiter ──q1,q2──► puf_ctrl
   ▲  ▲                   ▲                                                                     │
   │  └── par ──────────┐ └──────fba/fbb────────── tgswitch (sel = par) ◄──────────────────────┤
   │                    └─────────────────────────────────────────────────────────────────────►│
   └───────────────────────────────── osc (outa through a kit buffer, outb loaded alike) ◄─────┘
```

## Operation

At rest launch is low, both loop-gate NANDs are high and the array idles high. A start pulse
registers the challenge and its parity, and one clock later launch rises. The first pass is a
falling edge, the parity switch returns every edge to the route that it came along, and the NAND
inverts it for the next pass. The arbiter's two flip-flops sample outa against outb (q1) and outb
against outa (q2) on every rising arrival. The controller reads them at the falling edge of osc
that follows each oscillation. From N_min = 4 on, exactly one high flip-flop is a decision
(response = q1, outa led). At N_max = 10 without one, the bit is flagged unreliable. launch is
run and not stop, so the loop empties within one pass of the decision. The clock domain then
synchronises stop, copies the held result, raises done and only then clears run.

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

Every figure below is from the schematics, in the sign-off run of the CI job (`signoff run
signoff/atrloopkey.toml` on a clean clone, 8 cores). Nothing is drawn or extracted yet.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| Dead-zone half-width | 4 to 12 ps | 5.67 to 7.30 ps (6.60 ps at tt) | ss_cold, ff_hot, tt | met on the schematic, extraction pending |
| Decision-point sigma | at most 1.5 ps | 1.25 ps | tt, 30 samples | met |
| Single-pass mismatch over jitter | at least 6 | 3.14 (worst), up to 4.40 | tt, 40 samples a corner | missed, pending |
| Whole loop, typical | 0 failures | 0 | tt, 3 samples by 2 challenges | met |
| Whole loop, every corner | 0 failures | 2 in one ss_cold sample (1, 2, 1 over the three) | ss_cold | missed, pending |
| Energy per bit | at most 100 pJ | 20.5 pJ | tt, mean of 3 samples | met |
| Latency at the maximum count | at most 150 ns | 144.5 ns | ss_cold, no mismatch | met |
| Logic bench and reset test | 0 | 0 and 0 | Verilator and Icarus | met |
| Model rows and flow rows | | not built | | pending |

The jitter in the ratio row is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient. The loop misses at ss_cold and the ratio row
misses because the two paths couple through the shared select nets of every switch stage, which
pulls their edges together. `doc/failures.rst` has the measurements and the fix that a run of the
open array confirmed. `signoff/pending` lists every row and part that is not met or not built.

The CI job took 30.6 minutes of wall time and 203 CPU-minutes on 8 cores. One pass of the whole
loop takes about 23 s of one thread at tt (a loop sample with both challenges flagged, 42
passes, took 16 minutes), and a loop sample takes 8 to 16 minutes at any corner, so the loop bench
has 60 minutes. The 120 single-pass runs take 45 s each and the 33 arbiter runs 36 s each.

## Set-up

The project needs the machine's `signoff` command (its sign-off), ngspice 45 with libngspice and
vlnggen, xschem, Verilator, Icarus Verilog, Python 3 and the IHP SG13G2 kit under PDK_ROOT
(default /opt/pdk). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make loop       # builds everything and runs the whole loop at typical, three mismatch samples
bash .ci/run    # installs the Python packages, builds, runs pytest and the whole sign-off
```

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols (tgswitch, dbuf, arbiter, loopgate) |
| spice/ | SPICE levels above them: sor (typed out by sor.py), core, and the controller boundary ctrl |
| rtl/ | puf_ctrl and its d_cosim wrapper |
| benches/ | ngspice decks and scripts that signoff runs |
| model/ | Python package: dead-zone extractor and jitter arithmetic |
| tests/ | pytest tests, logic benches (tests/rtl), inputs (tests/cases) and planted faults (tests/faults) |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review and design failures |
