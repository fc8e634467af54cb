import itertools
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from atrloopkey.keystore import (  # noqa: E402
    BCHCode, Code, KeyStoreError, binomial_tail, enrol, key_failure, poisson_binomial,
    poisson_binomial_tail, probabilities, reconstruct, repetition_failure, size_code)

# textbook (n, k, t) of narrow-sense primitive BCH codes
KNOWN_CODES = [
    (31, 26, 1), (31, 21, 2), (31, 16, 3), (63, 45, 3), (127, 64, 10),
    (255, 139, 15), (255, 131, 18), (511, 259, 30), (1023, 1013, 1),
]


def code_for_key(repetition, m, t, key_bits=128):
    bch = BCHCode(m, t)
    return Code(repetition, bch, math.ceil(key_bits / bch.k))


# Error counts

def test_binomial_tail_by_hand():
    n, p, t = 10, 0.1, 2
    by_hand = sum(math.comb(n, k) * p**k * (1 - p)**(n - k) for k in range(t + 1, n + 1))
    assert binomial_tail(n, p, t) == pytest.approx(by_hand, rel=1e-12)


def test_poisson_binomial_equal_probabilities():
    pmf = poisson_binomial(np.full(20, 0.07))
    np.testing.assert_allclose(pmf, stats.binom.pmf(np.arange(21), 20, 0.07), rtol=1e-9, atol=0)


def test_poisson_binomial_by_enumeration():
    p = np.array([0.01, 0.3, 0.05, 0.2, 0.49, 0.0, 0.12, 0.4])
    expected = np.zeros(len(p) + 1)
    for outcome in itertools.product((0, 1), repeat=len(p)):
        errs = np.array(outcome, dtype=bool)
        expected[errs.sum()] += np.prod(np.where(errs, p, 1 - p))
    np.testing.assert_allclose(poisson_binomial(p), expected, rtol=1e-12, atol=1e-300)


@pytest.mark.parametrize("t", [8, 18])
def test_tiny_tail_keeps_precision(t):
    tail = poisson_binomial_tail(np.full(255, 1e-3), t)
    assert 0 < tail < 1e-10
    assert tail == pytest.approx(stats.binom.sf(t, 255, 1e-3), rel=1e-6)


def test_batched_tail():
    p = np.random.default_rng(4).uniform(0, 0.2, (3, 4, 50))
    tails = poisson_binomial_tail(p, 5)
    assert tails.shape == (3, 4)
    for index in np.ndindex(3, 4):
        assert tails[index] == pytest.approx(poisson_binomial_tail(p[index], 5), rel=1e-14)
    assert poisson_binomial(p).shape == (3, 4, 51)


def test_tail_beyond_every_bit_is_zero():
    assert poisson_binomial_tail(np.full(5, 0.1), 5) == 0


def test_three_copies():
    p = np.array([1e-4, 0.01, 0.2, 0.45])
    np.testing.assert_allclose(repetition_failure(np.repeat(p[:, None], 3, axis=1)), 3 * p**2 - 2 * p**3,
                               rtol=1e-12)
    a, b, c = 0.1, 0.2, 0.3
    assert repetition_failure([a, b, c]) == pytest.approx(a * b + a * c + b * c - 2 * a * b * c, rel=1e-12)


def test_single_copy_is_the_bit():
    assert repetition_failure([[0.03], [0.2]]) == pytest.approx([0.03, 0.2], rel=1e-15)


# BCH code

@pytest.mark.parametrize("n, k, t", KNOWN_CODES)
def test_known_dimensions(n, k, t):
    code = BCHCode(round(math.log2(n + 1)), t)
    assert (code.n, code.k, code.t) == (n, k, t)
    assert len(code.generator) == n - k + 1 and code.generator[0] == 1 and code.generator[-1] == 1

    # g(x) divides x^n + 1
    remainder = (1 << n) | 1
    divisor = int("".join(str(bit) for bit in code.generator[::-1]), 2)
    while remainder.bit_length() >= divisor.bit_length():
        remainder ^= divisor << (remainder.bit_length() - divisor.bit_length())
    assert remainder == 0


def test_hamming_generator_is_the_primitive_polynomial():
    assert BCHCode(5, 1).generator.tolist() == [1, 0, 1, 0, 0, 1]


@pytest.mark.parametrize("m, t", [(4, 1), (11, 1), (5, 0), (5, 16), (6, 1.0), (True, 1)])
def test_refused_codes(m, t):
    with pytest.raises(KeyStoreError):
        BCHCode(m, t)


def test_systematic_encoding():
    code = BCHCode(6, 3)
    message = np.random.default_rng(2).integers(0, 2, code.k)
    word = code.encode(message)
    assert word.dtype == np.uint8 and word.shape == (63,)
    assert (word[code.n - code.k:] == message).all()
    decoded, corrected = code.decode(word)
    assert corrected == 0 and (decoded == word).all()


@pytest.mark.parametrize("m, t, trials", [(5, 3, 100), (7, 10, 100), (8, 18, 100)])
def test_corrects_up_to_t_errors(m, t, trials):
    code = BCHCode(m, t)
    rng = np.random.default_rng(10 + m)
    for _ in range(trials):
        word = code.encode(rng.integers(0, 2, code.k))
        count = int(rng.integers(1, t + 1))
        received = word.copy()
        received[rng.choice(code.n, count, replace=False)] ^= 1
        decoded, corrected = code.decode(received)
        assert corrected == count
        assert (decoded == word).all()


def check_beyond_t(code, word, received):
    """True when the decoder refuses the word, False when it lands on another codeword."""
    try:
        decoded, corrected = code.decode(received)
    except KeyStoreError:
        return True
    assert not (decoded == word).all()
    assert corrected <= code.t and (decoded != received).sum() == corrected
    assert code.decode(decoded)[1] == 0
    return False


def test_many_errors_raise_or_miscorrect():
    code = BCHCode(7, 5)
    rng = np.random.default_rng(7)
    refused = 0
    for _ in range(100):
        word = code.encode(rng.integers(0, 2, code.k))
        received = word.copy()
        received[rng.choice(code.n, int(rng.integers(code.t + 1, 4 * code.t)), replace=False)] ^= 1
        refused += check_beyond_t(code, word, received)
    assert refused > 50


def test_hamming_code_miscorrects_two_errors():
    # every word lies within one bit of a codeword of the perfect Hamming code
    code = BCHCode(5, 1)
    rng = np.random.default_rng(8)
    for _ in range(50):
        word = code.encode(rng.integers(0, 2, code.k))
        received = word.copy()
        received[rng.choice(code.n, 2, replace=False)] ^= 1
        assert not check_beyond_t(code, word, received)


@pytest.mark.parametrize("bits", [np.zeros(30), np.full(31, 2), np.array(["0"] * 31), [[0] * 31]])
def test_garbled_words(bits):
    with pytest.raises(KeyStoreError):
        BCHCode(5, 3).decode(bits)


# Helper data

def test_code_size_and_name():
    code = code_for_key(3, 8, 18)
    assert (code.blocks, code.response_bits) == (1, 765)
    assert code.name == "repetition 3 inside BCH(255,131,18) x 1"
    assert code_for_key(1, 6, 3).name == "BCH(63,45,3) x 3"
    with pytest.raises(KeyStoreError):
        Code(2, BCHCode(6, 3), 3)
    with pytest.raises(KeyStoreError):
        Code(3, BCHCode(6, 3), 0)


def spread_errors(code, response, rng):
    """Response with r // 2 errors in a third of the groups and r errors in t groups of each block."""
    noisy = response.copy().reshape(code.blocks, code.bch.n, code.repetition)
    for block in noisy:
        groups = rng.permutation(code.bch.n)
        for group in groups[:code.bch.n // 3]:
            block[group, rng.choice(code.repetition, code.repetition // 2, replace=False)] ^= 1
        for group in groups[code.bch.n // 3:code.bch.n // 3 + code.bch.t]:
            block[group] ^= 1
    return noisy.reshape(-1)


@pytest.mark.parametrize("repetition, m, t", [(3, 6, 3), (1, 7, 10), (5, 5, 3)])
def test_enrol_and_reconstruct(repetition, m, t):
    code = code_for_key(repetition, m, t)
    rng = np.random.default_rng(21)
    response = rng.integers(0, 2, code.response_bits).astype(np.uint8)
    key, helper = enrol(code, response, 128, rng)
    assert key.shape == (128,) and helper.dtype == np.uint8 and helper.shape == response.shape

    noisy = spread_errors(code, response, rng)
    assert (noisy != response).sum() > 0
    assert (reconstruct(code, noisy, helper, 128) == key).all()


def test_enrolment_follows_the_seed():
    code = code_for_key(3, 6, 3)
    response = np.zeros(code.response_bits, dtype=np.uint8)
    first = enrol(code, response, 128, np.random.default_rng(5))
    second = enrol(code, response, 128, np.random.default_rng(5))
    assert all((a == b).all() for a, b in zip(first, second))


def test_garbled_helper_data():
    code = code_for_key(3, 6, 3)
    response = np.random.default_rng(8).integers(0, 2, code.response_bits)
    key, helper = enrol(code, response, 128, np.random.default_rng(9))

    wrong_value = helper.copy()
    wrong_value[4] = 2
    for garbled in (helper[:-1], wrong_value, helper.astype(str), np.append(helper, 0), [helper, helper]):
        with pytest.raises(KeyStoreError):
            reconstruct(code, response, garbled, 128)
    with pytest.raises(KeyStoreError):
        reconstruct(code, response[:-3], helper, 128)
    for key_bits in (0, -1, 136):
        with pytest.raises(KeyStoreError):
            reconstruct(code, response, helper, key_bits)


def test_corrupted_helper_data_is_not_taken_for_the_key():
    code = code_for_key(3, 6, 3)
    rng = np.random.default_rng(12)
    response = rng.integers(0, 2, code.response_bits)
    key, helper = enrol(code, response, 128, rng)
    for _ in range(20):
        corrupted = helper.copy().reshape(-1, 3)
        corrupted[rng.choice(len(corrupted), 40, replace=False)] ^= 1
        try:
            assert not (reconstruct(code, response, corrupted.reshape(-1), 128) == key).all()
        except KeyStoreError:
            pass


def test_miscorrected_padding_is_refused():
    # two errors on the padding of the last Hamming block decode to a third error, so the padding stays set
    code = code_for_key(1, 5, 1)
    assert (code.blocks, code.blocks * code.bch.k - 128) == (5, 2)
    response = np.zeros(code.response_bits, dtype=np.uint8)
    key, helper = enrol(code, response, 128, np.random.default_rng(3))
    helper[[4 * 31 + 29, 4 * 31 + 30]] ^= 1
    with pytest.raises(KeyStoreError, match="padding"):
        reconstruct(code, response, helper, 128)


def test_refused_enrolment():
    code = code_for_key(3, 6, 3)
    response = np.zeros(code.response_bits, dtype=np.uint8)
    rng = np.random.default_rng(1)
    for key_bits in (0, -4, 200):
        with pytest.raises(KeyStoreError):
            enrol(code, response, key_bits, rng)
    with pytest.raises(KeyStoreError):
        enrol(code, response[1:], 128, rng)
    with pytest.raises(KeyStoreError):
        enrol(code, np.full(code.response_bits, 3), 128, rng)
    with pytest.raises(KeyStoreError):
        enrol(code, response, 128, 1)


# Refusals of probabilities

@pytest.mark.parametrize("values", [
    [0.5], [0.1, 0.7], [], np.array(["0.1", "0.2"]), [[0.1], [0.1, 0.2]], [0.1, float("nan")],
    [float("inf")], [-0.01], [True, False], [0.1, None],
])
def test_refused_probabilities(values):
    with pytest.raises(KeyStoreError):
        probabilities("p", values)


def test_accepted_probabilities():
    array = probabilities("p", [[0, 0.25], [0.4999, 1e-12]])
    assert array.dtype == float and array.shape == (2, 2)


def test_refusals_reach_the_callers():
    with pytest.raises(KeyStoreError):
        binomial_tail(10, 0.5, 2)
    with pytest.raises(KeyStoreError):
        binomial_tail(0, 0.1, 2)
    with pytest.raises(KeyStoreError):
        binomial_tail(10, 0.1, -1)
    with pytest.raises(KeyStoreError):
        poisson_binomial_tail([0.1, float("nan")], 1)
    with pytest.raises(KeyStoreError):
        poisson_binomial(0.1)
    with pytest.raises(KeyStoreError):
        repetition_failure(np.full((4, 2), 0.1))
    with pytest.raises(KeyStoreError):
        key_failure(code_for_key(1, 6, 3), np.full(100, 0.01))


# Sizing

def test_key_failure_known_answers():
    p = 1e-3
    single = key_failure(code_for_key(1, 8, 18), np.full(300, p))
    assert single == pytest.approx(stats.binom.sf(18, 255, p), rel=1e-6)

    p = 0.02
    inner = 3 * p**2 - 2 * p**3
    blocks = key_failure(code_for_key(3, 5, 3), np.full(800, p))
    assert blocks == pytest.approx(1 - (1 - stats.binom.sf(3, 31, inner))**8, rel=1e-9)


def test_key_failure_batched():
    code = code_for_key(3, 6, 3)
    p = np.random.default_rng(3).uniform(0, 0.05, (2, 3, code.response_bits + 10))
    failures = key_failure(code, p)
    assert failures.shape == (2, 3)
    assert failures[1, 2] == pytest.approx(key_failure(code, p[1, 2]), rel=1e-14)


def test_size_code_at_constant_probability():
    p = np.full((2, 1024), 1e-3)
    target = 1e-9
    code, failure = size_code(p, target=target)
    assert failure <= target
    assert key_failure(code, p).mean() == pytest.approx(failure, rel=1e-12)
    assert key_failure(code, p).mean() <= target

    smaller = code_for_key(code.repetition, code.bch.m, code.bch.t - 1)
    assert key_failure(smaller, p).mean() > target

    # no code of fewer response bits meets the target
    for repetition, m in itertools.product((1, 3, 5), range(5, 11)):
        for t in range(1, (2**m - 2) // 2 + 1):
            other = code_for_key(repetition, m, t)
            if other.response_bits >= code.response_bits:
                break
            assert key_failure(other, p).mean() > target


def test_size_code_refusals():
    with pytest.raises(KeyStoreError, match="best reaches"):
        size_code(np.full((2, 400), 0.3))
    with pytest.raises(KeyStoreError, match="too few"):
        size_code(np.full(100, 1e-3))
    with pytest.raises(KeyStoreError):
        size_code(np.full(400, 1e-3), repetitions=(2,))
    with pytest.raises(KeyStoreError):
        size_code(np.full(400, 1e-3), lengths=(4,))
    with pytest.raises(KeyStoreError):
        size_code(np.full(400, 1e-3), target=0)
    with pytest.raises(KeyStoreError):
        size_code(np.full(400, 1e-3), key_bits=0)


def test_single_bits_may_err_more_often_than_not():
    p = [0.7] + [0.01] * 30
    assert 0 < poisson_binomial_tail(p, 1) < 1
    with pytest.raises(KeyStoreError):
        poisson_binomial_tail([0.7, 0.4], 1)
    with pytest.raises(KeyStoreError):
        poisson_binomial_tail([0.2, 1.2], 1)
