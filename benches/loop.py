#!/usr/bin/env python3
"""Whole loop with the controller: calibration, arbiter edges, bench cases and the model's passes."""
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from atrloopkey import puf  # noqa: E402
from atrloopkey.rates import FLAG  # noqa: E402
import ngspice_run  # noqa: E402

STAGES = 32
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Calibration challenges: all straight, all crossed, and both with stage 0 flipped, so that the
# parity switch's crossed gates are timed too. Two alternating words, which time every stage
# after a neighbour of the other kind, moved no element delay by more than 0.013 ps and were
# dropped for time.
ALL_STRAIGHT = 0x00000000
ALL_CROSSED = 0xFFFFFFFF
CALIBRATION = (ALL_STRAIGHT, ALL_CROSSED, ALL_STRAIGHT ^ 1, ALL_CROSSED ^ 1)

# Each edge starts bracketed by the specification's half-width limits of 4 and 12 ps, widened
# by three decision-point sigmas of 1.5 ps, and is narrowed by every read. An edge whose bracket
# is still wider than EDGE_CLOSED is taken at EDGE_GUESS clipped into it, because the loop's
# edges have read 5 to 12 ps from zero and the middle of a wide bracket lies far inside.
EDGE_BRACKET = (-16.5, -0.5, 0.5, 16.5)
EDGE_GUESS = 9.5
EDGE_CLOSED = 4.0
SHOTS_PER_EDGE = 2

# candidate words of a shot
CANDIDATES = 200_000

# Bench cases run in a characterisation window wider than the product's, because in a narrow
# window every decided case lies within the two passes that agreement allows of any prediction.
# N_min stays at 4, since at earlier reads the launch offset sets the sign of phi(n).
CHARACTERISATION = (4, 7)

# Two words from a fixed list, the same for every instance and corner, each the one that the model
# expects to leave the dead zone nearest CASE_TARGET, with the compression that the
# loop shows on small phases (about 0.87 an oscillation, while the gain bench reads 0.975 to
# 1.025 a pass). The first sees the calibration alone, the second also the first case's reads,
# which bracket an edge.
CHOICE_LIST = [int(word) for word in np.random.default_rng(0x3C6EF372).integers(0, 2**32, size=4096, dtype=np.uint64)]
CASE_GAIN = 0.933  # 0.87 an oscillation
# The crossing aimed at lies one oscillation after N_min, half an oscillation before the middle
# of the late reads, because cases of a few ps decide later in the loop than the model expects.
CASE_TARGET = 5.0
BENCH_CASES = 2

# Cases against the launch offset, not chosen by their crossing. Each aims at a dosc of
# AGAINST_DOSC against the instance's own s, so that phi(n) keeps the sign of s for many
# oscillations, and a loop whose s reaches beyond a dead-zone edge decides against dosc. The
# calibrated dosc of such a word has missed the loop's own by up to 7 ps, so the first word
# comes from the list and each further one is a near neighbour of the last, chosen by the
# calibrated change that the last case's own dosc still needed. A flip of two bits at most
# NEIGHBOUR_SPAN apart moves the routes through the stages between them alone, and the
# calibration predicts that change to about 1.6 ps, where a pair 16 stages apart missed by
# 11 ps. The cases stop at a dosc against s of at most AGAINST_CLOSE. Every case is judged.
AGAINST_DOSC = 0.5
AGAINST_CLOSE = 1.0
AGAINST_CASES = 3
NEIGHBOUR_SPAN = 2

# At tt the same words run again in the product's readout window, for the energy of a product
# readout. Their outcomes are printed but judge no row.
PRODUCT_CORNER = "tt"

# Population mode: challenges drawn at random for every instance
POPULATION_CHALLENGES = 16

# ngspice runs of a sample at once. signoff runs eight samples side by side, and a run holds
# about 0.6 GB.
WORKERS = 2

# The measure of agreement: the larger of 15 % of the loop's passes and two passes.
AGREEMENT_SHARE = 0.15
AGREEMENT_PASSES = 2


class LoopError(Exception):
    pass


# The uic start of a timed run rings for a few ps, and at tt the array outputs, which drive the
# loop gate, dip below half the supply and come back within 10 ps. Launch follows at about
# 5.8 ns, so every crossing is taken from 100 ps on.
SETTLED = 100e-12


def bits(word):
    return [(word >> index) & 1 for index in range(STAGES)]


def parity(word):
    return bin(word).count("1") & 1


# Deck

def deck(control):
    nets = " ".join(f"v(xcore.xsor.a{k}) v(xcore.xsor.b{k})" for k in range(1, STAGES))
    return "\n".join([
        "* atrloopkey whole loop",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/spice/sor.spice",
        f".include {ROOT}/spice/core.spice",
        f".include {ROOT}/spice/ctrl.spice",
        f".include {ROOT}/benches/harness.spice",
        f".include {os.environ['PDK_ROOT']}/{STDCELLS}",
        f'.model ctrl_cosim d_cosim simulation="{ROOT}/build/cosim/puf_ctrl_cosim.so" delay=1p',
        "",
        "* The transient starts from the idle state (uic), because the operating point of the",
        "* array fails and its fallback leaves the arbiter latches between the rails.",
        f".include {ROOT}/benches/idle_reset.spice",
        "",
        ".control",
        "set num_threads=1",
        "* The controller's d_cosim instance would lower trtol from 7 to 1 for the whole circuit,",
        "* which takes about 1.4 times as long. The core's own benches run at 7.",
        "set xtrtol=7",
        "set wr_singlescale",
        "set wr_vecnames",
        "let supply = @vdd[dc]",
        "let low = supply / 10",
        "let high = supply * 9 / 10",
        control.replace("ARRAY_NETS", nets),
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


def challenge_lines(word, window=CHARACTERISATION):
    # start comes just ahead of its clock edge, so that launch follows at about 5.7 ns
    lines = [f"alterparam b{index} = {bit}" for index, bit in enumerate(bits(word))]
    lines += [f"alterparam nmin = {window[0]}", f"alterparam nmax = {window[1]}"]
    return lines + ["alterparam lead = 0.2n", "reset"]


TIMED = ("v(xcore.ina) v(xcore.inb) ARRAY_NETS v(outa) v(outb) v(xcore.gatea) v(xcore.gateb) "
         "v(q1) v(q2) v(launch)")


def timed_run(word, name, stops, step):
    """One launch of the loop stopped after the listed level crossings, waveforms written out."""
    lines = challenge_lines(word) + [f"save {TIMED}", "delete all"]
    first, *rest = stops
    lines += [f"stop when {first}", f"tran {step} 400n uic"]
    for condition in rest:
        lines += ["delete all", f"stop when {condition}", "resume"]
    lines += ["delete all", f"wrdata {name}.txt {TIMED}", "destroy all"]
    return lines


# Calibration runs end once both loop-gate outputs have started pass 4, so that every element
# of pass 2 (rising) and pass 3 (falling) is timed, the return into pass 4 too.
CALIBRATION_STOPS = ("v(xcore.ina) < $&low", "v(xcore.ina) > $&high", "v(xcore.ina) < $&low",
                     "v(xcore.ina) > $&high", "v(xcore.inb) > $&high")

# A shot ends half way through pass 3, when the arbiter has long settled on oscillation 1.
SHOT_STOPS = ("v(xcore.ina) < $&low", "v(xcore.ina) > $&high", "v(xcore.ina) < $&low",
              "v(xcore.xsor.a16) < $&low")


def simulate(folder, name, control):
    """One ngspice run in folder/name, which also takes its waveforms."""
    return ngspice_run.run(folder, name, deck("\n".join(control)), timeout=3600)


# Waveforms

def read_waves(path):
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise LoopError(f"{path.name} holds no waveform")
    names = lines[0].split()
    data = np.loadtxt(lines[1:])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise LoopError(f"{path.name}: {len(names)} names but rows of {data.shape}")
    waves = {}
    for index, name in enumerate(names[1:], start=1):
        key = re.sub(r"^v\(|\)$", "", name)
        key = re.sub(r"^xcore\.(xsor\.)?", "", key)
        waves[key] = data[:, index]
    waves["time"] = data[:, 0]
    return waves


def crossing(waves, node, level, rising, count):
    """Time of the count-th crossing of level after SETTLED, rising or falling, by linear interpolation."""
    t, v = waves["time"], waves[node]
    above = v > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    found = found[t[found] >= SETTLED]
    if len(found) < count:
        raise LoopError(f"{node} crosses {'up' if rising else 'down'} only {len(found)} times, not {count}")
    k = found[count - 1]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def node(rail, position):
    """Array node on a rail: position 0 is the loop-gate output, 32 the array output."""
    if position == 0:
        return "ina" if rail == 0 else "inb"
    if position == STAGES:
        return "outa" if rail == 0 else "outb"
    return f"{'ab'[rail]}{position}"


def column(kind, source, target, edge):
    name = "straight" if kind == 0 else "crossed"
    rails = "ab"[source] if kind == 0 else "ab"[source] + "ab"[target]
    return puf.COLUMNS.index(f"{name}_{rails}_{edge}")


def element_delays(waves, word, half):
    """Delays (ps) of every element that the run's two routes pass, as {(element, column): value}.

    Pass 2 rises through the array and pass 3 falls. Element 32 is the return element, from the
    array output through the loop gate, the return route and the parity switch to the next
    pass's input.
    """
    challenge = bits(word)
    delays = {}
    for start in (0, 1):
        rail = start
        for index in range(STAGES):
            crossed = challenge[index]
            out_rail = 1 - rail if crossed else rail
            for edge, rising, count in (("rise", True, 1), ("fall", False, 2)):
                begin = crossing(waves, node(rail, index), half, rising, count)
                end = crossing(waves, node(out_rail, index + 1), half, rising, count)
                delays[(index, column(crossed, rail, out_rail, edge))] = (end - begin) * 1e12
            rail = out_rail
        crossed = parity(word)
        back = 1 - rail if crossed else rail
        arrive_rise = crossing(waves, node(rail, STAGES), half, True, 1)
        arrive_fall = crossing(waves, node(rail, STAGES), half, False, 2)
        delays[(STAGES, column(crossed, rail, back, "rise"))] = (crossing(waves, node(back, 0), half, False, 2) - arrive_rise) * 1e12
        delays[(STAGES, column(crossed, rail, back, "fall"))] = (crossing(waves, node(back, 0), half, True, 2) - arrive_fall) * 1e12
    return delays


def loop_phase(waves, half):
    """dosc and the launch offset as the loop measures them, and the phase of oscillation 1 (ps)."""
    fall = [crossing(waves, out, half, False, 1) for out in ("outa", "outb")]
    fall2 = [crossing(waves, out, half, False, 2) for out in ("outa", "outb")]
    dosc = ((fall2[0] - fall2[1]) - (fall[0] - fall[1])) * 1e12
    phase1 = first_phase(waves, half)
    return dosc, phase1 - dosc, phase1


def read_end(waves, half):
    """q1 and q2 at the end of a run, as 0 or 1."""
    return int(waves["q1"][-1] > half), int(waves["q2"][-1] > half)


# Edge search

class Edges:
    """Brackets of the lower and upper dead-zone edges in phase, from shots at oscillation 1."""

    def __init__(self):
        self.lower = [EDGE_BRACKET[0], EDGE_BRACKET[1]]
        self.upper = [EDGE_BRACKET[2], EDGE_BRACKET[3]]
        self.shots = []

    def add(self, phase1, q1, q2):
        self.shots.append((phase1, q1, q2))
        if q1 and not q2 and phase1 < self.lower[1]:
            self.lower[0] = max(self.lower[0], phase1)
        elif q2 and not q1 and phase1 > self.upper[0]:
            self.upper[1] = min(self.upper[1], phase1)
        elif not q1 and not q2:
            if phase1 < 0:
                self.lower[1] = min(self.lower[1], phase1)
            else:
                self.upper[0] = max(self.upper[0], phase1)

    def estimate(self):
        def edge(bracket, guess):
            if bracket[1] - bracket[0] <= EDGE_CLOSED:
                return sum(bracket) / 2
            return min(max(guess, bracket[0]), bracket[1])
        return edge(self.lower, -EDGE_GUESS), edge(self.upper, EDGE_GUESS)


# Model prediction

class Calibration:
    def __init__(self, runs):
        sums = {}
        for delays in runs:
            for key, value in delays.items():
                sums.setdefault(key, []).append(value)
        self.table = np.full((STAGES + 1, len(puf.COLUMNS)), np.nan)
        for (element, col), values in sums.items():
            self.table[element, col] = np.mean(values)
        if np.isnan(self.table).any():
            missing = np.argwhere(np.isnan(self.table))
            raise LoopError(f"calibration left {len(missing)} element delays untimed, first {missing[0]}")
        self.stage = self.table[:STAGES]
        self.ret = self.table[STAGES]

    def dosc(self, words):
        challenges = np.array([bits(word) for word in words])
        return puf.dosc_table(self.stage[None], self.ret[None], challenges)[0]


def corner_gain():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in puf.CORNER_SKEW_GAIN:
        raise LoopError(f"no skew gain is known for corner {corner!r}")
    return puf.CORNER_SKEW_GAIN[corner]


def predicted_oscillations(phase1, dosc, lower, upper, gain):
    """Outcome and oscillation of the read from the noise-free phi(n) at the corner's gain.

    s comes from the case's own first phase, so that phi(1) is the loop's.
    """
    n_min, n_max = CHARACTERISATION
    offset = puf.launch_offset(phase1, dosc, gain)
    phases = puf.phase(np.arange(1, n_max + 1), offset, dosc, gain)
    outcome, read = puf.decide(phases, lower, upper, n_min, n_max)
    return outcome, read, offset


def choose(rng, score, parity_wanted):
    words = rng.integers(0, 2**32, size=CANDIDATES, dtype=np.uint64)
    words = [int(word) for word in words if parity(int(word)) == parity_wanted]
    values = score(words)
    best = int(np.argmin(values))
    return words[best]


def main(population=False):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)
    rng = np.random.default_rng(seed + 7919)
    started = time.monotonic()

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return sample(folder, rng, started, pool, population)


def sample(folder, rng, started, pool, population):
    # calibration
    def calibrate(index):
        name = f"calibration{index}"
        simulate(folder, name, timed_run(CALIBRATION[index], name, CALIBRATION_STOPS, "5p"))

    list(pool.map(calibrate, range(len(CALIBRATION))))
    half = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2
    runs, offsets, edges = [], {0: [], 1: []}, Edges()
    for index, word in enumerate(CALIBRATION):
        waves = read_waves(folder / f"calibration{index}" / f"calibration{index}.txt")
        runs.append(element_delays(waves, word, half))
        dosc, offset, phase1 = loop_phase(waves, half)
        offsets[parity(word)].append(offset)
        q1, q2 = read_end(waves, half)
        edges.add(phase1, q1, q2)
        print(f"calibration{index}_dosc_ps = {dosc:.4g}")
        print(f"calibration{index}_s_ps = {offset:.4g}")
    calibration = Calibration(runs)
    for index, word in enumerate(CALIBRATION):
        print(f"calibration{index}_model_dosc_ps = {calibration.dosc([word])[0]:.4g}")
    offset_by_parity = {key: float(np.mean(values)) for key, values in offsets.items()}
    print(f"note: calibration took {time.monotonic() - started:.0f} s")

    if population:
        population_shots(folder, edges, calibration, offset_by_parity, rng, half, started)
        cases = [int(word) for word in rng.integers(0, 2**32, size=POPULATION_CHALLENGES, dtype=np.uint64)]
        results = list(pool.map(lambda index: run_case(folder, index, cases[index], half), range(len(cases))))
        return report(folder, results, calibration, edges, started)

    # The cases against s need the calibration alone, so they run beside the bench cases.
    doscs = calibration.dosc(CHOICE_LIST)
    against_run = pool.submit(against_cases, folder, calibration, doscs, offset_by_parity, half)

    # bench cases, each chosen with every read so far
    results = []
    for index in range(BENCH_CASES):
        lower, upper = edges.estimate()
        used = [result["word"] for result in results]
        open_words = [word for word in CHOICE_LIST if word not in used]
        open_doscs = np.array([dosc for word, dosc in zip(CHOICE_LIST, doscs) if word not in used])
        word = choose_case(open_words, open_doscs, offset_by_parity, lower, upper, CASE_GAIN)
        print(f"note: case {index} chosen with edges {lower:.3g} and {upper:.3g} ps")
        results.append(run_case(folder, index, word, half))
        for phase_k, q1, q2 in results[-1]["reads"]:
            edges.add(phase_k, q1, q2)

    product = []
    if os.environ.get("SIGNOFF_CORNER", "") == PRODUCT_CORNER:
        for index, values in enumerate(results):
            product.append(product_case(folder, index, values, half))

    against, notes = against_run.result()
    for note in notes:
        print(note)

    # Every case is predicted with every read of the instance, the case's own included, since
    # only s and the arbiter's edges come from the case.
    return report(folder, results, calibration, edges, started, product, against)


def population_shots(folder, edges, calibration, offset_by_parity, rng, half, started):
    """Shots at oscillation 1 that bisect both dead-zone edges ahead of the population's cases."""
    shot = 0
    for side in (0, 1):
        for _ in range(SHOTS_PER_EDGE):
            bracket = edges.lower if side == 0 else edges.upper
            target = sum(bracket) / 2
            want = shot % 2

            def miss(words):
                return np.abs(offset_by_parity[want] + calibration.dosc(words) - target)

            word = choose(rng, miss, want)
            predicted = offset_by_parity[want] + calibration.dosc([word])[0]
            simulate(folder, f"shot{shot}", timed_run(word, f"shot{shot}", SHOT_STOPS, "10p"))
            waves = read_waves(folder / f"shot{shot}" / f"shot{shot}.txt")
            phase1 = first_phase(waves, half)
            q1, q2 = read_end(waves, half)
            edges.add(phase1, q1, q2)
            print(f"note: shot{shot} {word:#010x} phase {phase1:.3f} ps predicted {predicted:.3f} ps q1 {q1} q2 {q2}")
            shot += 1
    print(f"note: edges took {time.monotonic() - started:.0f} s in all")


def choose_case(words, doscs, offset_by_parity, lower, upper, gain=1.0):
    """The word of the list whose predicted crossing lies nearest CASE_TARGET."""
    offsets = np.array([offset_by_parity[parity(word)] for word in words])
    n = puf.crossing_oscillation(offsets, doscs, lower, upper, gain)
    return words[int(np.argmin(np.abs(n - CASE_TARGET)))]


def against_cases(folder, calibration, doscs, offset_by_parity, half):
    """Cases of a dosc against s, refined on each case's own dosc and s, and their notes."""
    word = against_case(CHOICE_LIST, doscs, offset_by_parity)
    results, notes = [], []
    for attempt in range(AGAINST_CASES):
        results.append(run_case(folder, f"_against{attempt}", word, half))
        last = results[-1]
        wanted = -np.sign(last["offset_ps"]) * AGAINST_DOSC
        step = wanted - last["dosc_ps"]
        notes.append(f"note: case_against{attempt} {word:#010x} dosc {last['dosc_ps']:.3f} ps "
                     f"s {last['offset_ps']:.3f} ps, {step:+.3f} ps from the aim")
        if 0 < -np.sign(last["offset_ps"]) * last["dosc_ps"] <= AGAINST_CLOSE:
            break
        tried = {result["word"] for result in results}
        word = neighbour(word, step, calibration, tried)
    return results, notes


def neighbour(word, step, calibration, tried=()):
    """The near two-bit neighbour of word, of the same parity, whose calibrated dosc changes nearest step."""
    flips = [word ^ (1 << first) ^ (1 << second) for first in range(STAGES)
             for second in range(first + 1, min(first + NEIGHBOUR_SPAN, STAGES - 1) + 1)]
    flips = [flip for flip in flips if flip not in tried]
    change = calibration.dosc(flips) - calibration.dosc([word])[0]
    return flips[int(np.argmin(np.abs(change - step)))]


def against_case(words, doscs, offset_by_parity):
    """The word whose calibrated dosc has the other sign than its parity's s, nearest AGAINST_DOSC."""
    offsets = np.array([offset_by_parity[parity(word)] for word in words])
    against = -np.sign(offsets) * np.asarray(doscs)
    miss = np.where(against > 0, np.abs(against - AGAINST_DOSC), np.inf)
    if not np.isfinite(miss).any():
        raise LoopError("no word of the list has a dosc against the launch offset")
    return words[int(np.argmin(miss))]


def oscillation_reads(waves, half, count):
    """(phase, q1, q2) of oscillations 1 to count, as the controller reads them.

    The phase is the rising arrival at outa less that at outb. The controller reads q1 and q2 at
    the falling edge of outa that follows, and count stops the list before the arrivals of the
    emptying loop.
    """
    reads = []
    for k in range(1, count + 1):
        rise_a = crossing(waves, "outa", half, True, k)
        rise_b = crossing(waves, "outb", half, True, k)
        read_at = crossing(waves, "outa", half, False, k + 1)
        if read_at < max(rise_a, rise_b):
            raise LoopError(f"oscillation {k} is read before both of its arrivals")
        row = int(np.searchsorted(waves["time"], read_at))
        reads.append(((rise_a - rise_b) * 1e12, int(waves["q1"][row] > half), int(waves["q2"][row] > half)))
    return reads


def first_phase(waves, half):
    """Phase of oscillation 1 (ps) in a shot, which ends before the second falling pass."""
    rise = [crossing(waves, out, half, True, 1) for out in ("outa", "outb")]
    return (rise[0] - rise[1]) * 1e12


CASE_CONTROL = """
save v(outa) v(outb) v(launch) v(start) v(q1) v(q2)
+ v(xcore.xarbiter.datawin1) v(xcore.xarbiter.clockwin1) v(xcore.xarbiter.datawin2) v(xcore.xarbiter.clockwin2)
+ v(done) v(response) v(unreliable) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) i(vdd)
let half = @vddd[dc] / 2
let level = @vddd[dc] * 0.9
delete all
stop when v(done) gt $&level
tran 10p 300n uic

* The uic start rings for a few ps and once carried launch across half the supply, so every
* edge is taken from 200 ps on, well before the start pulse.
meas tran fall_a1 when v(outa)=$&half fall=1 td=200p
meas tran fall_b1 when v(outb)=$&half fall=1 td=200p
meas tran fall_a2 when v(outa)=$&half fall=2 td=200p
meas tran fall_b2 when v(outb)=$&half fall=2 td=200p
meas tran rise_a1 when v(outa)=$&half rise=1 td=200p
meas tran rise_b1 when v(outb)=$&half rise=1 td=200p
let dosc_ps = ((fall_a2 - fall_b2) - (fall_a1 - fall_b1)) * 1e12
let offset_ps = (rise_a1 - rise_b1) * 1e12 - dosc_ps

let last = length(time) - 1
let finished = v(done)[last] gt half
let response = v(response)[last] gt half
let unreliable = v(unreliable)[last] gt half
let count = (v(count0)[last] gt half) + 2 * (v(count1)[last] gt half) + 4 * (v(count2)[last] gt half)
let count = count + 8 * (v(count3)[last] gt half) + 16 * (v(count4)[last] gt half) + 32 * (v(count5)[last] gt half)

* arbiter outputs and race nodes at launch
meas tran launch_time when v(launch)=$&half rise=1 td=200p
meas tran start_q1 find v(q1) at=launch_time
meas tran start_q2 find v(q2) at=launch_time
meas tran start_data1 find v(xcore.xarbiter.datawin1) at=launch_time
meas tran start_clock1 find v(xcore.xarbiter.clockwin1) at=launch_time
meas tran start_data2 find v(xcore.xarbiter.datawin2) at=launch_time
meas tran start_clock2 find v(xcore.xarbiter.clockwin2) at=launch_time

* Analog supply energy from the start pulse to done, so that loading the challenge into the
* gate nets counts, and from launch to done beside it
meas tran start_time when v(start)=$&half rise=1 td=200p
meas tran done_time when v(done)=$&half rise=1 td=200p
meas tran charge integ i(vdd) from=start_time to=done_time
meas tran launch_charge integ i(vdd) from=launch_time to=done_time
let energy_pj = -charge * supply * 1e12
let launch_energy_pj = -launch_charge * supply * 1e12
wrdata CASE_FILE v(outa) v(outb) v(q1) v(q2)
print dosc_ps offset_ps count response unreliable finished energy_pj launch_energy_pj
print start_q1 start_q2 start_data1 start_clock1 start_data2 start_clock2
"""

CASE_VALUES = ("dosc_ps", "offset_ps", "count", "response", "unreliable", "finished", "energy_pj",
               "launch_energy_pj", "start_q1", "start_q2", "start_data1", "start_clock1", "start_data2",
               "start_clock2")
LATCH_NODES = ("start_q1", "start_q2", "start_data1", "start_clock1", "start_data2", "start_clock2")


def number(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise LoopError(f"no {name} in the case log")
    return float(found[-1])


def run_case(folder, index, word, half, window=CHARACTERISATION):
    """One challenge from the start pulse to done, with the controller's reads of every oscillation."""
    control = CASE_CONTROL.replace("CASE_FILE", f"phase_case{index}.txt")
    text = simulate(folder, f"case{index}", challenge_lines(word, window) + [control])
    result = {name: number(text, name) for name in CASE_VALUES}
    result["word"] = word
    result["window"] = window
    count = int(result["count"]) if result["finished"] else window[1]
    result["reads"] = oscillation_reads(read_waves(folder / f"case{index}" / f"phase_case{index}.txt"), half, count)
    return result


def product_case(folder, index, values, half):
    """A bench case's word in the product's readout window.

    A case that decided at n_min ran exactly as a readout in any window that starts there, since
    the window's end enters only the controller, so its run stands for the product's.
    """
    first = puf.READOUT_WINDOW[0]
    decided = values["finished"] and not values["unreliable"]
    if first == values["window"][0] and decided and int(values["count"]) == first:
        return dict(values, window=puf.READOUT_WINDOW, shared=True)
    return run_case(folder, f"_product{index}", values["word"], half, puf.READOUT_WINDOW)


def outcome_of(values):
    """Loop outcome of a case and whether a decision has the other sign than dosc."""
    finished, unreliable, response = (bool(values[name]) for name in ("finished", "unreliable", "response"))
    decided = finished and not unreliable
    dosc = values["dosc_ps"]
    wrong = decided and ((response and dosc > 0) or (not response and dosc < 0))
    outcome = "flag" if unreliable else (str(int(response)) if finished else "none")
    return outcome, decided, wrong


def report(folder, results, calibration, edges, started, product=(), against=()):
    lower, upper = edges.estimate()
    print(f"edge_lower_ps = {lower:.4g}")
    print(f"edge_upper_ps = {upper:.4g}")
    supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    failures, late, off_rail = 0, 0, 0.0
    energies, launch_energies, excess = [], [], []
    gain = corner_gain()
    table = ["challenge,parity,dosc_ps,model_dosc_ps,model_loop_dosc_ps,s_ps,outcome,model_outcome,sign_ok,passes,"
             "model_passes,excess"]
    for index, values in enumerate(results):
        word = values["word"]
        for name in LATCH_NODES:
            level = values[name]
            off_rail = max(off_rail, min(abs(level), abs(supply - level)))

        dosc, offset = values["dosc_ps"], values["offset_ps"]
        finished = bool(values["finished"])
        loop_outcome, decided, wrong = outcome_of(values)
        count = int(values["count"])
        failures += int(not finished) + int(wrong)
        energies.append(values["energy_pj"])
        launch_energies.append(values["launch_energy_pj"])
        late += int(decided and count > CHARACTERISATION[0])

        model_dosc = calibration.dosc([word])[0]
        outcome, read, model_offset = predicted_oscillations(offset + dosc, model_dosc, lower, upper, gain)
        model_loop_dosc = float(puf.loop_dosc(model_offset, model_dosc, gain))
        loop_passes = puf.passes_to_decision(count)
        model_passes = puf.passes_to_decision(read)
        allowed = max(AGREEMENT_SHARE * loop_passes, AGREEMENT_PASSES)
        excess.append(abs(loop_passes - model_passes) - allowed)
        model_outcome = "flag" if outcome == FLAG else str(outcome)
        table.append(f"{word:#010x},{parity(word)},{dosc:.4f},{model_dosc:.4f},{model_loop_dosc:.4f},{offset:.4f},"
                     f"{loop_outcome},"
                     f"{model_outcome},{int(not wrong) if decided else ''},{loop_passes},{model_passes},"
                     f"{excess[-1]:.2f}")
        print(f"note: case{index} challenge {word:#010x} parity {parity(word)}")
        print(f"dosc_ps_case{index} = {dosc:.4g}")
        print(f"model_dosc_ps_case{index} = {model_dosc:.4g}")
        print(f"model_loop_dosc_ps_case{index} = {model_loop_dosc:.4g}")
        print(f"s_ps_case{index} = {offset:.4g}")
        print(f"passes_case{index} = {loop_passes}")
        print(f"model_passes_case{index} = {model_passes}")
        print(f"note: case{index} outcome {loop_outcome} model {model_outcome}")
        print(f"energy_pj_case{index} = {values['energy_pj']:.4g}")
        print(f"launch_energy_pj_case{index} = {values['launch_energy_pj']:.4g}")
        print("note: case{} reads {}".format(index, " ".join(f"{phase_k:.2f}:{q1}{q2}" for phase_k, q1, q2 in values["reads"])))

    (folder / "cases.csv").write_text("\n".join(table) + "\n")

    # product window, energy only
    product_energies = []
    for index, values in enumerate(product):
        loop_outcome, decided, wrong = outcome_of(values)
        sign = "other sign than dosc" if wrong else ("sign of dosc" if decided else "no decision")
        shared = ", the bench case's own run, which decided at n_min" if values.get("shared") else ""
        print(f"note: product case{index} challenge {values['word']:#010x} window {values['window'][0]} to "
              f"{values['window'][1]} outcome {loop_outcome} at oscillation {int(values['count'])}, {sign}{shared}")
        print(f"product_energy_pj_case{index} = {values['energy_pj']:.4g}")
        product_energies.append(values["energy_pj"])

    # cases against s, judged by the same rule
    against_failures = 0
    for index, values in enumerate(against):
        loop_outcome, decided, wrong = outcome_of(values)
        against_failures += int(not values["finished"]) + int(wrong)
        sign = "other sign than dosc" if wrong else ("sign of dosc" if decided else "no decision")
        print(f"note: case_against{index} challenge {values['word']:#010x} parity {parity(values['word'])} outcome "
              f"{loop_outcome} at oscillation {int(values['count'])}, {sign}")
        print(f"dosc_ps_case_against{index} = {values['dosc_ps']:.4g}")
        print(f"model_dosc_ps_case_against{index} = {calibration.dosc([values['word']])[0]:.4g}")
        print(f"s_ps_case_against{index} = {values['offset_ps']:.4g}")
        print("note: case_against{} reads {}".format(
            index, " ".join(f"{phase_k:.2f}:{q1}{q2}" for phase_k, q1, q2 in values["reads"])))
    if against:
        print(f"against_failures = {against_failures}")

    print(f"note: the whole bench took {time.monotonic() - started:.0f} s")
    print(f"late_cases = {late}")
    print(f"late_share = {late / len(results):.6g}")
    print(f"failures = {failures}")
    print(f"characterisation_energy_pj = {np.mean(energies):.6g}")
    if product_energies:
        print(f"energy_pj = {np.mean(product_energies):.6g}")
    print(f"launch_energy_pj = {np.mean(launch_energies):.6g}")
    print(f"start_off_rail_mv = {off_rail * 1e3:.6g}")
    print(f"passes_excess = {max(excess):.6g}")
    return 0


if __name__ == "__main__":
    try:
        if sys.argv[1:] not in ([], ["population"]):
            raise LoopError(f"unknown arguments {sys.argv[1:]}, only population is known")
        sys.exit(main(population=sys.argv[1:] == ["population"]))
    except (LoopError, ngspice_run.SpiceError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
