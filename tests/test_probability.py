import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from atrloopkey import puf  # noqa: E402
from atrloopkey.probability import outcome_probabilities  # noqa: E402
from atrloopkey.rates import FLAG  # noqa: E402

LOWER, UPPER = -6.0, 6.0


def walk_variances(n_max, jitter, gain):
    """Variance of the walk at oscillations 1 to n_max, by its recursion."""
    variances, variance = [], 0.0
    for _ in range(n_max):
        variance = gain**4 * variance + jitter**2 * (1 + gain**2)
        variances.append(variance)
    return np.array(variances)


def lower_tail(score):
    return 0.5 * math.erfc(score / math.sqrt(2))


# Known answers

@pytest.mark.parametrize("gain", [1.0, 0.98, 1.02])
def test_one_read_is_a_normal_tail(gain):
    jitter = 1.3
    sigma = math.sqrt(walk_variances(4, jitter, gain)[-1])

    # reads outside the window would decide 0 before it and 1 after it
    phases = np.tile([20.0, 20.0, 20.0, 0.0, -20.0, -20.0], (6, 1))
    phases[:, 3] = [LOWER + 7 * sigma, LOWER + 5 * sigma, -1.0, 0.5, UPPER - 4 * sigma, UPPER - 7.5 * sigma]
    probabilities = outcome_probabilities(phases, LOWER, UPPER, jitter, gain, 4, 4)

    for phase, (one, zero, flag) in zip(phases[:, 3], probabilities):
        expected_one = lower_tail((phase - LOWER) / sigma)
        expected_zero = lower_tail((UPPER - phase) / sigma)
        assert one == pytest.approx(expected_one, rel=1e-9)
        assert zero == pytest.approx(expected_zero, rel=1e-9)
        assert flag == pytest.approx(1 - expected_one - expected_zero, rel=1e-9)

    # the smallest tails, 1.3e-12 and 3.2e-14, are the first row's and the last row's
    assert probabilities[0, 0] == pytest.approx(1.28e-12, rel=0.01)
    assert probabilities[5, 1] == pytest.approx(3.19e-14, rel=0.01)


@pytest.mark.parametrize("gain", [1.0, 0.98, 1.02])
@pytest.mark.parametrize("n_min", [1, 5])
def test_two_reads_against_the_bivariate_normal(gain, n_min):
    jitter = 1.1
    variance = walk_variances(n_min, jitter, gain)[-1]
    carried = gain**2 * variance
    covariance = [[variance, carried], [carried, gain**2 * carried + jitter**2 * (1 + gain**2)]]

    for first, second in ((-3.0, 4.0), (5.5, 2.0), (0.0, -9.0), (-6.5, 6.5), (-4.0, -1.5)):
        phases = np.zeros(n_min + 1)
        phases[n_min - 1:] = first, second

        def box(low, high):
            return stats.multivariate_normal.cdf(high, [first, second], covariance, lower_limit=low)

        expected = [
            lower_tail((first - LOWER) / math.sqrt(variance)) + box([LOWER, -np.inf], [UPPER, LOWER]),
            lower_tail((UPPER - first) / math.sqrt(variance)) + box([LOWER, UPPER], [UPPER, np.inf]),
            box([LOWER, LOWER], [UPPER, UPPER]),
        ]
        probabilities = outcome_probabilities(phases, LOWER, UPPER, jitter, gain, n_min, n_min + 1)
        assert probabilities == pytest.approx(expected, abs=1e-10)


@pytest.mark.parametrize("gain", [1.0, 0.98, 1.02])
def test_against_counted_readouts(gain):
    jitter, draws = 1.5, 20000
    launch = np.array([-4.0, 3.0, 0.5, 8.0, -1.0])
    steps = np.array([1.4, -1.0, 0.3, -2.5, 0.0])
    lower = np.array([-6.0, -5.0, -7.0, -6.0, -4.0])
    upper = np.array([6.0, 7.0, 5.0, 6.0, 4.0])
    phases = puf.phase(np.arange(1, 8), launch[:, None], steps[:, None], gain)

    noise = puf.walk((len(phases), draws), 7, jitter, gain, np.random.default_rng(17))
    outcome = puf.decide(phases[:, None, :] + noise, lower[:, None], upper[:, None], 3, 7)[0]
    counted = np.stack([(outcome == 1).mean(axis=1), (outcome == 0).mean(axis=1), (outcome == FLAG).mean(axis=1)],
                       axis=-1)

    probabilities = outcome_probabilities(phases, lower, upper, jitter, gain, 3, 7)
    assert probabilities.min() > 0.03
    standard_error = np.sqrt(probabilities * (1 - probabilities) / draws)
    assert np.all(np.abs(counted - probabilities) < 4 * standard_error)


# Shapes, limits and refusals

def test_probabilities_sum_to_one():
    rng = np.random.default_rng(4)
    phases = rng.normal(0, 8, (3, 5, 7))
    lower = rng.normal(-6, 1, (3, 1))
    upper = lower + np.array([[0.0], [4.0], [13.0]])
    probabilities = outcome_probabilities(phases, lower, upper, 1.2, 1.01, 2, 6)

    assert probabilities.shape == (3, 5, 3)
    assert np.all((probabilities >= 0) & (probabilities <= 1))
    assert probabilities.sum(axis=-1) == pytest.approx(np.ones((3, 5)), abs=1e-12)

    # each bit with its own edges, as if alone
    alone = outcome_probabilities(phases[2, 4], lower[2, 0], upper[2, 0], 1.2, 1.01, 2, 6)
    assert probabilities[2, 4] == pytest.approx(alone, abs=1e-9)


def test_many_bits_in_blocks():
    rng = np.random.default_rng(6)
    phases = rng.normal(0, 8, (6000, 7))
    lower = rng.normal(-6, 1, 6000)
    upper = lower + rng.uniform(4, 12, 6000)
    probabilities = outcome_probabilities(phases, lower, upper, 1.0, 0.99, 1, 7)
    for bit in (0, 2999, 5999):
        alone = outcome_probabilities(phases[bit], lower[bit], upper[bit], 1.0, 0.99, 1, 7)
        assert probabilities[bit] == pytest.approx(alone, abs=1e-9)


def test_zero_jitter_is_the_controller_rule():
    rng = np.random.default_rng(9)

    # rounded, so that some reads lie exactly on an edge and decide nothing
    phases = rng.normal(0, 8, (400, 7)).round()
    probabilities = outcome_probabilities(phases, LOWER, UPPER, 0.0, 1.02, 3, 6)
    outcome = puf.decide(phases, LOWER, UPPER, 3, 6)[0]
    assert np.array_equal(probabilities, np.stack([outcome == 1, outcome == 0, outcome == FLAG], axis=-1))

    hand = [[-9.0, 9.0, 0.0, -6.0, 6.0, 6.5], [9.0, 0.0, 0.0, 6.0, 0.0, 0.0]]
    assert outcome_probabilities(hand, LOWER, UPPER, 0.0, 1.0, 3, 6).tolist() == [[0, 1, 0], [0, 0, 1]]


def test_small_jitter_approaches_the_controller_rule():
    rng = np.random.default_rng(10)
    phases = rng.normal(0, 8, (300, 7))
    phases[np.abs(np.abs(phases) - 6) < 1] = 0.0
    probabilities = outcome_probabilities(phases, LOWER, UPPER, 0.01, 1.02, 2, 7)
    outcome = puf.decide(phases, LOWER, UPPER, 2, 7)[0]
    expected = np.stack([outcome == 1, outcome == 0, outcome == FLAG], axis=-1)
    assert np.abs(probabilities - expected).max() < 1e-9


GOOD = dict(phases=np.zeros(7), lower=LOWER, upper=UPPER, jitter=1.0, gain=1.0, n_min=4, n_max=7)


@pytest.mark.parametrize("change", [
    {"phases": [0.0, 0.0, np.nan, 0.0, 0.0, 0.0, 0.0]},
    {"phases": [0.0, 0.0, 0.0, np.inf, 0.0, 0.0, 0.0]},
    {"phases": ["a"] * 7},
    {"phases": np.zeros((0, 7))},
    {"phases": 0.0},
    {"lower": np.nan},
    {"upper": np.inf},
    {"lower": UPPER, "upper": LOWER},
    {"lower": np.full(3, LOWER)},
    {"n_min": 0},
    {"n_min": 5, "n_max": 4},
    {"n_max": 8},
    {"n_min": 4.0},
    {"n_max": True},
    {"jitter": -0.1},
    {"jitter": np.nan},
    {"jitter": "1"},
    {"gain": 0.0},
    {"gain": -1.0},
    {"points": 1},
])
def test_refused(change):
    with pytest.raises(ValueError):
        outcome_probabilities(**{**GOOD, **change})
