import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
from atrloopkey import puf, rates  # noqa: E402
from atrloopkey.rates import FLAG  # noqa: E402
from test_puf import arbiter_copies, parameter_data  # noqa: E402


def within_binomial(count, trials, probability, sigmas=4.0):
    spread = math.sqrt(trials * probability * (1 - probability))
    return abs(count - trials * probability) <= sigmas * spread + 1


# Random walk between oscillations

def walk_covariance_holds(noise, gain, jitter):
    """cov(n1, n2) = g^(2 (n2 - n1)) var(n1) for every pair, within 3 % of var(n2)."""
    covariance = np.cov(noise, rowvar=False)
    for first in range(noise.shape[1]):
        variance = jitter ** 2 * sum(gain ** (2 * k) for k in range(2 * (first + 1)))
        for second in range(first, noise.shape[1]):
            expected = gain ** (2 * (second - first)) * variance
            if abs(covariance[first, second] - expected) > 0.03 * covariance[second, second]:
                return False
    return True


@pytest.mark.parametrize("gain", [1.0, 0.97, 1.02])
def test_walk_covariance(gain):
    noise = puf.walk((60000,), 10, 0.8, gain, np.random.default_rng(3))
    assert walk_covariance_holds(noise, gain, 0.8)


def test_independent_draws_fail_the_walk_test():
    noise = puf.walk((60000,), 10, 0.8, 0.97, np.random.default_rng(3))
    independent = np.random.default_rng(4).standard_normal(noise.shape) * noise.std(axis=0)
    assert not walk_covariance_holds(independent, 0.97, 0.8)


# Known answers against the normal tail

def uniform_elements(spread_s=0.0, jitter=0.0, rows=12):
    """Equal delays in every column, so dosc is zero, with s drawn around zero."""
    data = parameter_data(rows=rows, jitter=jitter)
    data["stage"] = [[100.0] * 8] * rows
    data["return"] = [[150.0] * 8] * rows
    offsets = np.random.default_rng(9).standard_normal(rows)
    offsets = (offsets - offsets.mean()) / offsets.std(ddof=1) * spread_s
    data["launch_offset_ps"] = offsets.tolist()
    data["arbiter_edges_ps"] = [[-8.0, 8.0]] * 32
    return puf.parameters_from(data)


def test_mismatch_flags_follow_the_normal_tail():
    parameters = uniform_elements(spread_s=5.0)
    instances = puf.draw_instances(parameters, 4000, np.random.default_rng(1))
    outcome = puf.references(parameters, instances, puf.word_bits([0x1234]))
    expected = stats.norm.cdf(8.0 / 5.0) - stats.norm.cdf(-8.0 / 5.0)
    assert within_binomial(int((outcome == FLAG).sum()), 4000, expected)
    assert within_binomial(int((outcome == 1).sum()), 4000, stats.norm.cdf(-8.0 / 5.0))


def test_half_width_spread_reaches_the_tail():
    # s of 5 ps against a half-width of N(8, 2) ps: a bit reads 1 when 5 z1 < -(8 + 2 z2)
    parameters = dataclasses.replace(uniform_elements(spread_s=5.0),
                                     arbiter_edges_ps=arbiter_copies(point_sigma=0.0, width_sigma=2.0))
    instances = puf.draw_instances(parameters, 20000, np.random.default_rng(1))
    outcome = puf.references(parameters, instances, puf.word_bits([0x1234]))
    ones = int((outcome == 1).sum())
    assert within_binomial(ones, 20000, stats.norm.cdf(-8.0 / math.hypot(5.0, 2.0)))
    assert not within_binomial(ones, 20000, stats.norm.cdf(-8.0 / 5.0))


def test_noise_flags_follow_the_normal_tail():
    # s = 0 and dosc = 0, read once at oscillation 1: phi(1) is the walk's first value
    parameters = uniform_elements(spread_s=0.0, jitter=6.0)
    instances = puf.draw_instances(parameters, 50, np.random.default_rng(1))
    readouts, read = puf.noisy_readouts(parameters, instances, puf.word_bits(np.arange(40)), 2, 10,
                                        np.random.default_rng(2), flicker=False, n_min=1, n_max=1)
    sigma = 6.0 * math.sqrt(2)
    expected = stats.norm.cdf(8.0 / sigma) - stats.norm.cdf(-8.0 / sigma)
    assert within_binomial(int((readouts == FLAG).sum()), readouts.size, expected)
    assert read == 1.0


# Static offsets

def flicker_set(switch=0.04, buffer=0.09, parity=0.02, gate=0.05, correlation=0.5):
    def matrix(variance):
        return [[variance, correlation * variance], [correlation * variance, variance]]
    return {"switch": {side: matrix(switch) for side in "ab"}, "buffer": {side: matrix(buffer) for side in "ab"},
            "parity": {side: matrix(parity) for side in "ab"}, "gate": {side: matrix(gate) for side in "ab"}}


def test_static_offsets_share_their_buffer():
    stage, ret = puf.flicker_offsets(flicker_set(), 200000, np.random.default_rng(5))
    columns = list(puf.COLUMNS)
    first = stage[:, 7]
    covariance = np.cov(first, rowvar=False)
    rise, fall = columns.index("straight_a_rise"), columns.index("straight_a_fall")
    assert covariance[rise, rise] == pytest.approx(0.13, rel=0.02)
    assert covariance[rise, fall] == pytest.approx(0.065, rel=0.04)
    # crossed_ba drives rail a through the same buffer, straight_b another one
    assert covariance[rise, columns.index("crossed_ba_rise")] == pytest.approx(0.09, rel=0.04)
    assert abs(covariance[rise, columns.index("straight_b_rise")]) < 0.003
    assert np.cov(ret, rowvar=False)[rise, rise] == pytest.approx(0.07, rel=0.02)
    # the return's crossed_ab enters on rail a through the same gate half as straight_a
    returns = np.cov(ret, rowvar=False)
    assert returns[rise, columns.index("crossed_ab_rise")] == pytest.approx(0.05, rel=0.04)
    assert abs(returns[rise, columns.index("crossed_ba_rise")]) < 0.003
    # stages are independent
    assert abs(np.cov(stage[:, 3, rise], stage[:, 4, rise])[0, 1]) < 0.003


def test_static_sigma_matches_draws():
    flicker = flicker_set()
    challenge = puf.word_bits(0x9ABC1234)
    stage, ret = puf.flicker_offsets(flicker, 40000, np.random.default_rng(6))
    zero_stage, zero_ret = np.zeros((1, 32, 8)), np.zeros((1, 8))
    shift = puf.dosc(stage, ret, challenge) - puf.dosc(zero_stage, zero_ret, challenge)
    assert np.std(shift) == pytest.approx(puf.static_sigma(flicker, challenge), rel=0.02)


def test_refused_flicker():
    data = parameter_data()
    data["flicker_ps"] = flicker_set()
    puf.parameters_from(data)
    data["flicker_ps"]["gate"]["a"] = [[1.0, 2.0], [2.0, 1.0]]
    with pytest.raises(puf.ParameterError, match="not a covariance"):
        puf.parameters_from(data)
    del data["flicker_ps"]["gate"]
    with pytest.raises(puf.ParameterError, match="must hold"):
        puf.parameters_from(data)


def test_readouts_need_flicker_when_asked():
    parameters = uniform_elements(spread_s=3.0, jitter=1.0)
    with pytest.raises(puf.ParameterError, match="flicker"):
        puf.key_store(parameters, parameters, 8, 8, 1, 1, 1, flicker=True)


# Rates against one noisy enrolment

def test_enrolment_counts():
    enrolled = np.array([[1, 0, FLAG], [0, 0, 1]])
    readouts = np.array([[[1, 0], [1, FLAG], [0, 1]], [[0, 0], [0, 0], [FLAG, 0]]])
    errors, decided, flags, every = rates.enrolment_counts(enrolled, readouts[..., None, :])
    assert errors.tolist() == [2, 1]
    assert decided.tolist() == [4, 6]
    assert flags.tolist() == [1, 1]
    assert every.tolist() == [6, 6]


def test_noisy_enrolment_errs_more_than_the_noise_free_one():
    data = parameter_data(jitter=1.5)
    data["flicker_ps"] = flicker_set()
    parameters = puf.parameters_from(data)
    enrolled, readouts, _ = puf.key_store(parameters, parameters, 64, 128, 2, 4, 1, flicker=False)
    errors, decided, _, _ = rates.enrolment_counts(enrolled, readouts)
    references, noisy = puf.population(parameters, 64, 128, 8, 1)
    assert errors.sum() / decided.sum() > rates.bit_error_rate(references, noisy)


def test_bootstrap_bound():
    errors = np.array([0, 1, 2, 0, 5, 1, 0, 3])
    trials = np.full(8, 1000)
    upper = rates.bootstrap_upper(errors, trials)
    assert upper > errors.sum() / trials.sum()
    assert upper == rates.bootstrap_upper(errors, trials)
    with pytest.raises(rates.RateError):
        rates.bootstrap_upper(errors, trials - 999)
    with pytest.raises(rates.RateError):
        rates.bootstrap_upper([1], [10])


def test_uniformity_and_uniqueness():
    enrolled = np.array([[1, 1, 0, 0], [1, 0, 1, 0], [0, 1, 1, FLAG]])
    mean, _ = rates.uniformity(enrolled)
    assert mean == pytest.approx((0.5 + 0.5 + 2 / 3) / 3)
    distance, _ = rates.uniqueness(enrolled)
    assert distance == pytest.approx((0.5 + 2 / 3 + 2 / 3) / 3)


def test_bit_failure_probabilities():
    enrolled = np.array([[1, FLAG, 0], [0, 1, 1]])
    # probabilities of 1, 0 and the flag for each readout, one static state
    chances = np.array([[[[0.5, 0.3, 0.2]], [[0.1, 0.1, 0.8]], [[0.6, 0.3, 0.1]]],
                        [[[0.0, 1.0, 0.0]], [[0.9, 0.05, 0.05]], [[0.25, 0.7, 0.05]]]])
    probability = rates.bit_failure_probabilities(enrolled, chances)
    assert probability.shape == (2, 1, 2)
    assert probability[0, 0] == pytest.approx([0.5, 0.7])
    assert probability[1, 0] == pytest.approx([0.0, 0.1])
    with pytest.raises(rates.RateError):
        rates.bit_failure_probabilities(enrolled, chances, bits=3)


@pytest.mark.parametrize("change", ["sum", "negative", "shape", "nan"])
def test_bit_failure_probabilities_refuse_garbled(change):
    enrolled = np.array([[1, 0], [0, 1]])
    chances = np.full((2, 2, 1, 3), 1 / 3)
    if change == "sum":
        chances[0, 0, 0] = (0.5, 0.5, 0.5)
    elif change == "negative":
        chances[0, 0, 0] = (-0.1, 0.6, 0.5)
    elif change == "shape":
        chances = chances[..., :2]
    else:
        chances[1, 1, 0, 2] = np.nan
    with pytest.raises(rates.RateError):
        rates.bit_failure_probabilities(enrolled, chances)
