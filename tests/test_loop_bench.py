import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from atrloopkey import puf  # noqa: E402

HALF = 0.6
STEP = 1e-12


def square(time, edges, start_high=True):
    """A 0 to 1.2 V wave with 20 ps linear ramps centred on the given edge times."""
    level = np.full_like(time, 1.2 if start_high else 0.0)
    high = start_high
    for edge in edges:
        ramp = np.clip((time - edge) / 20e-12 + 0.5, 0, 1)
        level = np.where(time >= edge - 10e-12, 1.2 * (1 - ramp) if high else 1.2 * ramp, level)
        high = not high
    return level


def waves_for(phases, reads, period=1e-9):
    """outa and outb of a loop whose rising arrival k is phases[k - 1] ps apart, and q1, q2 after each."""
    time = np.arange(0, period * (2 * len(phases) + 3), STEP)
    edges_a, edges_b = [], []
    for k in range(len(phases) + 2):
        fall = 0.2e-9 + 2 * k * period
        rise = fall + period
        edges_a += [fall, rise]
        shift = -phases[k] * 1e-12 if k < len(phases) else 0.0
        edges_b += [fall, rise + shift]
    q1 = np.zeros_like(time)
    q2 = np.zeros_like(time)
    for k, (one, two) in enumerate(reads):
        after = time >= edges_a[2 * k + 1] + 50e-12
        q1 = np.where(after, 1.2 * one, q1)
        q2 = np.where(after, 1.2 * two, q2)
    return {"time": time, "outa": square(time, edges_a), "outb": square(time, edges_b), "q1": q1, "q2": q2}


def test_reads_give_phase_and_latches():
    phases = [2.0, 4.5, 7.0, 9.5]
    latches = [(0, 0), (0, 0), (0, 0), (0, 1)]
    reads = loop.oscillation_reads(waves_for(phases, latches), HALF, 4)
    assert [(one, two) for _, one, two in reads] == latches
    assert np.allclose([phase for phase, *_ in reads], phases, atol=0.05)


def test_reads_sign_follows_outa_behind_outb():
    # outb arrives first, so outa is behind and the phase is positive
    reads = loop.oscillation_reads(waves_for([-3.0, 6.0], [(1, 0), (0, 1)]), HALF, 2)
    assert reads[0][0] == pytest.approx(-3.0, abs=0.05)
    assert reads[1][0] == pytest.approx(6.0, abs=0.05)
    assert reads[0][1:] == (1, 0) and reads[1][1:] == (0, 1)


def test_reads_stop_at_the_count():
    reads = loop.oscillation_reads(waves_for([1.0, 2.0, 3.0], [(0, 0)] * 3), HALF, 2)
    assert len(reads) == 2


def test_reads_refuse_a_missing_arrival():
    waves = waves_for([1.0, 2.0], [(0, 0)] * 2)
    with pytest.raises(loop.LoopError):
        loop.oscillation_reads(waves, HALF, 5)


def test_crossing_skips_the_ringing_start():
    # outa dips below half the supply in the first 10 ps, then rises for real at 1 ns
    time = np.arange(0, 2e-9, STEP)
    level = np.where(time < 10e-12, 0.5, np.where(time < 1e-9, 1.2, 1.2))
    level = np.where((time >= 0.5e-9) & (time < 1e-9), 0.0, level)
    waves = {"time": time, "outa": level}
    assert loop.crossing(waves, "outa", HALF, True, 1) == pytest.approx(1e-9, abs=2 * STEP)
    assert loop.crossing(waves, "outa", HALF, False, 1) == pytest.approx(0.5e-9, abs=2 * STEP)
    with pytest.raises(loop.LoopError):
        loop.crossing(waves, "outa", HALF, True, 2)


def test_crossing_oscillation_known_answers():
    # s = 2, dosc = 1, upper edge 9: leaves at n = 7; negative dosc leaves through the lower edge
    assert puf.crossing_oscillation(2.0, 1.0, -8.0, 9.0) == pytest.approx(7.0)
    assert puf.crossing_oscillation(2.0, -2.5, -8.0, 9.0) == pytest.approx(4.0)
    # s already outside
    assert puf.crossing_oscillation(10.0, -1.0, -8.0, 9.0) == 0.0
    assert puf.crossing_oscillation(0.0, 0.0, -8.0, 9.0) == np.inf


def test_choice_takes_the_middle_in_either_order():
    offsets = {0: 1.0, 1: -1.0}
    # parity 0 words; crossings at (9 - 1) / dosc, the target is 5
    words = [0x3, 0x5, 0x6]
    doscs = np.array([8.0 / 5.0, 8.0 / 2.0, 8.0 / 9.5])
    assert loop.choose_case(words, doscs, offsets, -9.0, 9.0) == 0x3
    assert loop.choose_case(words[::-1], doscs[::-1], offsets, -9.0, 9.0) == 0x3


def test_choice_uses_the_offset_of_its_parity():
    # the same dosc crosses at 5 with s = 1 (even word) and at 6.25 with s = -1 (odd word)
    offsets = {0: 1.0, 1: -1.0}
    words = [0x1, 0x3]
    doscs = np.array([8.0 / 5.0, 8.0 / 5.0])
    assert loop.choose_case(words, doscs, offsets, -9.0, 9.0) == 0x3
    assert loop.choose_case(words[::-1], doscs[::-1], offsets, -9.0, 9.0) == 0x3


def test_against_case_takes_the_other_sign_in_either_order():
    # s = 10 ps for even words, so only negative doscs lie against it
    offsets = {0: 10.0, 1: -10.0}
    words = [0x3, 0x5, 0x6, 0x9]
    doscs = np.array([0.6, -4.0, -0.6, -1.9])
    assert loop.against_case(words, doscs, offsets) == 0x6
    assert loop.against_case(words[::-1], doscs[::-1], offsets) == 0x6


def test_against_case_uses_the_offset_of_its_parity():
    # the same dosc lies against s of one parity and with s of the other
    offsets = {0: 10.0, 1: -10.0}
    words = [0x3, 0x1]
    doscs = np.array([-0.5, -0.5])
    assert loop.against_case(words, doscs, offsets) == 0x3
    offsets = {0: -10.0, 1: 10.0}
    assert loop.against_case(words, doscs, offsets) == 0x1


def test_against_case_refuses_a_list_with_no_word_against():
    with pytest.raises(loop.LoopError):
        loop.against_case([0x3, 0x5], np.array([1.0, 2.0]), {0: 10.0, 1: -10.0})


class Additive:
    """Calibration stand-in whose dosc is the sum of the word's set bits times their index."""

    def dosc(self, words):
        return np.array([float(sum(index for index in range(32) if (word >> index) & 1)) for word in words])


def test_neighbour_takes_the_nearest_change_of_either_sign():
    # only bits 0 and 1 of 0 add 1, only bits 1 and 2 of 0x6 take away 3
    assert loop.neighbour(0x0, 1.2, Additive()) == 0x3
    assert loop.neighbour(0x6, -3.0, Additive()) == 0x0


def test_neighbour_keeps_the_parity_and_skips_tried_words():
    # bits 2 and 3 add 5, then bits 1 and 3 add 4 ahead of bits 2 and 4 with 6
    word = loop.neighbour(0x0, 5.0, Additive(), tried={0xC})
    assert word == 0xA
    assert loop.parity(word) == 0


def test_neighbour_flips_only_near_bits():
    # neighbours one apart add odd sums and two apart even ones, and 0x21 (bits 0 and 5) is
    # never offered for 5
    flipped = [loop.neighbour(0x0, step, Additive()) for step in (1.0, 3.0, 4.0, 5.0, 61.0, 60.0)]
    assert flipped == [0x3, 0x6, 0xA, 0xC, 0xC0000000, 0xA0000000]


def test_crossing_with_gain_lands_on_the_edge():
    # the model's own phase at the predicted crossing is the edge, from either side
    for offset, dosc, edge in ((1.0, 2.0, 9.0), (-2.0, -1.8, -8.0), (3.0, -2.5, -8.0)):
        n = float(puf.crossing_oscillation(offset, dosc, -8.0, 9.0, 0.922))
        assert puf.phase(n, offset, dosc, 0.922) == pytest.approx(edge, abs=1e-9)


def test_crossing_with_gain_never_when_the_limit_stays_inside():
    # phi_inf = 1 / (2 * 0.078) = 6.4 ps, inside the upper edge of 9 ps
    assert puf.crossing_oscillation(0.0, 1.0, -8.0, 9.0, 0.922) == np.inf
    assert puf.crossing_oscillation(0.0, 1.0, -8.0, 9.0) == pytest.approx(9.0)


def test_edges_take_the_guess_until_a_bracket_closes():
    edges = loop.Edges()
    assert edges.estimate() == (-loop.EDGE_GUESS, loop.EDGE_GUESS)
    # a decision at 8.9 ps caps the upper edge, a read inside at -10 pushes the lower one out
    edges.add(8.9, 0, 1)
    edges.add(-10.0, 0, 0)
    assert edges.estimate() == (pytest.approx(-10.0), pytest.approx(8.9))
    # inside at 7.0 and decided at 8.9 close the upper bracket to its middle
    edges.add(7.0, 0, 0)
    assert edges.estimate()[1] == pytest.approx(7.95)


# Prediction at the corner's gain

@pytest.mark.parametrize("gain", [1.0, 0.9828, 1.0174])
def test_launch_offset_gives_the_first_phase(gain):
    offset = puf.launch_offset(5.3, -2.1, gain)
    assert puf.phase(1, offset, -2.1, gain) == pytest.approx(5.3)


@pytest.mark.parametrize("gain", [1.0, 0.95, 1.03])
def test_loop_dosc_follows_the_passes(gain):
    # half of dosc a pass, each pass carrying the skew before it by the gain
    s, dosc = 4.0, 6.0
    fall1 = gain * s + dosc / 2
    rise1 = gain * fall1 + dosc / 2
    fall2 = gain * rise1 + dosc / 2
    assert puf.loop_dosc(s, dosc, gain) == pytest.approx(fall2 - fall1)
    assert puf.phase(1, s, dosc, gain) == pytest.approx(rise1)


def test_prediction_needs_a_known_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    with pytest.raises(loop.LoopError):
        loop.corner_gain()
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert loop.corner_gain() == puf.CORNER_SKEW_GAIN["ss_cold"]


@pytest.mark.parametrize("gain", [0.98, 1.0028, 1.0174])
@pytest.mark.parametrize("s, dosc", [(2.0, 1.5), (-3.0, -2.2), (4.0, -1.8)])
def test_crossing_at_any_gain_meets_the_phase(gain, s, dosc):
    lower, upper = -9.0, 9.5
    n = float(puf.crossing_oscillation(s, dosc, lower, upper, gain))
    assert np.isfinite(n) and n > 0
    edge = upper if puf.phase(n + 1, s, dosc, gain) > s else lower
    assert puf.phase(n, s, dosc, gain) == pytest.approx(edge, abs=1e-9)


def case_values(count, finished=1.0, unreliable=0.0):
    return {"word": 0x1234, "window": loop.CHARACTERISATION, "count": float(count), "finished": finished,
            "unreliable": unreliable, "response": 1.0, "energy_pj": 40.0}


@pytest.mark.parametrize("count, unreliable, shared", [(4, 0.0, True), (5, 0.0, False), (4, 1.0, False),
                                                       (7, 1.0, False)])
def test_product_readout_shares_only_a_decision_at_n_min(monkeypatch, count, unreliable, shared):
    runs = []
    monkeypatch.setattr(loop, "run_case", lambda folder, index, word, half, window: runs.append(window) or {"run": True})
    result = loop.product_case(Path("."), 0, case_values(count, unreliable=unreliable), HALF)
    if shared:
        assert runs == [] and result["window"] == puf.READOUT_WINDOW and result["energy_pj"] == 40.0
    else:
        assert runs == [puf.READOUT_WINDOW] and result == {"run": True}


def test_product_readout_runs_when_the_case_did_not_finish(monkeypatch):
    runs = []
    monkeypatch.setattr(loop, "run_case", lambda folder, index, word, half, window: runs.append(window) or {})
    loop.product_case(Path("."), 1, case_values(4, finished=0.0), HALF)
    assert runs == [puf.READOUT_WINDOW]
