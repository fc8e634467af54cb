"""Code-offset helper data of the key store, a repetition code inside a BCH code, and its sizing."""

import dataclasses
import functools
import itertools
import math

import numpy as np
from scipy import stats

# primitive polynomial of GF(2^m) for each m, bit i the coefficient of x^i
PRIMITIVE = {
    5: 0b100101,
    6: 0b1000011,
    7: 0b10001001,
    8: 0b100011101,
    9: 0b1000010001,
    10: 0b10000001001,
}


class KeyStoreError(ValueError):
    pass


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise KeyStoreError(f"{name} must be an integer of at least {least}, not {value!r}")
    return int(value)


def _array(name, values):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError):
        raise KeyStoreError(f"{name} is not a rectangular array") from None
    if array.dtype.kind not in "biuf":
        raise KeyStoreError(f"{name} holds values that are not numbers ({array.dtype})")
    if array.size == 0:
        raise KeyStoreError(f"{name} is empty")
    return array


def _finite_floats(name, values):
    array = _array(name, values)
    if array.dtype.kind == "b":
        raise KeyStoreError(f"{name} holds booleans, not probabilities")
    array = array.astype(float)
    if not np.isfinite(array).all():
        raise KeyStoreError(f"{name} holds NaN or an infinite value")
    if (array < 0).any():
        raise KeyStoreError(f"{name} holds a negative probability, {array[array < 0].flat[0]:g}")
    return array


def probabilities(name, values):
    """Bit error probabilities as floats, refused unless every one is finite and in [0, 0.5)."""
    array = _finite_floats(name, values)
    if (array >= 0.5).any():
        raise KeyStoreError(
            f"{name} holds {array[array >= 0.5].flat[0]:g}, and a bit that errs half the time or more carries no key")
    return array


def bit_probabilities(name, values):
    """Error probabilities of single bits, each in [0, 1], refused when they err half the time on average.

    A bit read under one static state may well come back wrong more often than not, so only
    the mean over the bits is bounded.
    """
    array = _finite_floats(name, values)
    if (array > 1).any():
        raise KeyStoreError(f"{name} holds a probability above 1")
    if array.mean() >= 0.5:
        raise KeyStoreError(f"{name} errs {array.mean():g} of the time on average, which carries no key")
    return array


def _bit_axis(name, values):
    array = bit_probabilities(name, values)
    if array.ndim == 0:
        raise KeyStoreError(f"{name} needs a last axis of bits")
    return array


def _bits(name, values, length):
    array = _array(name, values)
    if array.shape != (length,):
        raise KeyStoreError(f"{name} has shape {array.shape}, not ({length},)")
    if not np.isin(array, (0, 1)).all():
        raise KeyStoreError(f"{name} holds a value that is neither 0 nor 1")
    return array.astype(np.uint8)


# Error counts

def binomial_tail(n, p, t):
    """P(X > t) for X ~ Binomial(n, p)."""
    n = _count("n", n, 1)
    t = _count("t", t, 0)
    return stats.binom.sf(t, n, probabilities("p", p))[()]


def _counts(p):
    """Poisson-binomial distribution with the count first, (n + 1, ...), one bit at a time.

    The count axis is kept first so that every step works on contiguous blocks of the batch,
    which is several times faster than working along the last axis.
    """
    bits = np.ascontiguousarray(np.moveaxis(p, -1, 0))
    pmf = np.zeros((len(bits) + 1,) + bits.shape[1:])
    pmf[0] = 1
    for index, error in enumerate(bits):
        shifted = pmf[:index + 1] * error
        pmf[:index + 1] *= 1 - error
        pmf[1:index + 2] += shifted
    return pmf


def _upper_tails(pmf):
    """P(X > t) for t = 0 to n - 1 from _counts, each summed from X = n down.

    A tail near 1 can round above it, so the tails are clipped at 1.
    """
    return np.minimum(np.cumsum(pmf[:0:-1], axis=0)[::-1], 1)


def _tail(p, t):
    if t >= p.shape[-1]:
        return np.zeros(p.shape[:-1])
    return _upper_tails(_counts(p))[t]


def poisson_binomial(p):
    """Distribution (..., n + 1) of the error count of n independent bits of probabilities p (..., n)."""
    return np.ascontiguousarray(np.moveaxis(_counts(_bit_axis("p", p)), 0, -1))


def poisson_binomial_tail(p, t):
    """P(X > t) of the error count of the bits on the last axis of p."""
    p = _bit_axis("p", p)
    return _tail(p, _count("t", t, 0))[()]


def repetition_failure(p):
    """Probability that the majority of r copies (..., r) is wrong, r odd."""
    p = _bit_axis("p", p)
    copies = p.shape[-1]
    if copies % 2 == 0:
        raise KeyStoreError(f"a repetition code needs an odd number of copies, not {copies}")
    return _tail(p, copies // 2)[()]


def _combined(failures):
    """Probability that any of the independent blocks on the last axis fails."""
    # adding zero turns -0.0 into 0.0
    with np.errstate(divide="ignore"):
        return -np.expm1(np.log1p(-failures).sum(axis=-1)) + 0.0


# GF(2^m) and binary polynomials as ints

@functools.lru_cache(maxsize=None)
def _field(m):
    """exp and log tables of GF(2^m), elements as ints."""
    n = 2**m - 1
    exp = np.zeros(n, dtype=np.int64)
    log = np.zeros(n + 1, dtype=np.int64)
    value = 1
    for power in range(n):
        exp[power] = value
        log[value] = power
        value <<= 1
        if value >> m:
            value ^= PRIMITIVE[m]
    exp.setflags(write=False)
    log.setflags(write=False)
    return exp, log


def _carryless(a, b):
    product = 0
    while b:
        if b & 1:
            product ^= a
        a <<= 1
        b >>= 1
    return product


def _remainder(value, divisor):
    degree = divisor.bit_length() - 1
    while value.bit_length() > degree:
        value ^= divisor << (value.bit_length() - 1 - degree)
    return value


def _coset(power, n):
    coset = set()
    while power not in coset:
        coset.add(power)
        power = 2 * power % n
    return frozenset(coset)


@functools.lru_cache(maxsize=None)
def _minimal_polynomial(m, coset):
    """Product of (x + alpha^j) over the coset, whose coefficients all lie in GF(2)."""
    exp, log = _field(m)
    n = 2**m - 1
    coefficients = [1]
    for power in sorted(coset):
        scaled = [0 if c == 0 else int(exp[(log[c] + power) % n]) for c in coefficients]
        coefficients = [a ^ b for a, b in zip([0] + coefficients, scaled + [0])]
    return sum(c << degree for degree, c in enumerate(coefficients))


def _generator(m, t):
    n = 2**m - 1
    covered = set()
    generator = 1
    for power in range(1, min(2 * t, n) + 1):
        power %= n
        if power not in covered:
            coset = _coset(power, n)
            covered |= coset
            generator = _carryless(generator, _minimal_polynomial(m, coset))
    return generator


def _int_of(bits):
    return int.from_bytes(np.packbits(bits, bitorder="little").tobytes(), "little")


def _bits_of(value, length):
    octets = np.frombuffer(value.to_bytes((length + 7) // 8, "little"), dtype=np.uint8)
    return np.unpackbits(octets, bitorder="little")[:length].copy()


# BCH code

class BCHCode:
    """Narrow-sense binary primitive BCH code of length 2^m - 1 designed to correct t errors."""

    def __init__(self, m, t):
        m = _count("m", m, 1)
        if m not in PRIMITIVE:
            raise KeyStoreError(f"m must lie from {min(PRIMITIVE)} to {max(PRIMITIVE)}, not {m}")
        self.m = m
        self.n = 2**m - 1
        self.t = _count("t", t, 1)
        self._polynomial = _generator(m, self.t)
        self.k = self.n - (self._polynomial.bit_length() - 1)
        if self.k < 1:
            raise KeyStoreError(f"a BCH code of length {self.n} designed for {self.t} errors has no message bits")
        self.generator = _bits_of(self._polynomial, self.n - self.k + 1)
        self._exp, self._log = _field(m)

    def __repr__(self):
        return f"BCH({self.n},{self.k},{self.t})"

    def __eq__(self, other):
        return isinstance(other, BCHCode) and (self.m, self.t) == (other.m, other.t)

    def __hash__(self):
        return hash((self.m, self.t))

    def encode(self, message_bits):
        """Systematic codeword: parity in bits 0 to n - k - 1, message in the top k bits."""
        message = _bits("message", message_bits, self.k)
        shifted = _int_of(message) << (self.n - self.k)
        return _bits_of(shifted ^ _remainder(shifted, self._polynomial), self.n)

    def decode(self, received_bits):
        """Corrected codeword and the number of errors corrected, refused beyond what the syndrome allows."""
        word = _bits("received word", received_bits, self.n)
        syndromes = self._syndromes(word)
        if not syndromes.any():
            return word, 0

        locator, errors = self._berlekamp_massey([int(s) for s in syndromes])
        positions = self._chien(locator)
        if errors > self.t or len(locator) - 1 != errors or len(positions) != errors:
            raise KeyStoreError(
                f"{self!r} cannot correct this word, its error locator has degree {len(locator) - 1} "
                f"and {len(positions)} roots")
        word[positions] ^= 1
        return word, errors

    def _syndromes(self, word):
        """S_1 to S_2t, the received polynomial at alpha^1 to alpha^2t."""
        powers = np.arange(1, 2 * self.t + 1)
        terms = self._exp[np.outer(powers, np.flatnonzero(word)) % self.n]
        return np.bitwise_xor.reduce(terms, axis=1)

    def _multiply(self, a, b):
        if a == 0 or b == 0:
            return 0
        return int(self._exp[(self._log[a] + self._log[b]) % self.n])

    def _berlekamp_massey(self, syndromes):
        """Error locator (coefficients, lowest first) and the length of its shift register."""
        locator, previous = [1], [1]
        length, shift, inverse = 0, 1, 1
        for step, syndrome in enumerate(syndromes):
            discrepancy = syndrome
            for degree in range(1, min(length, len(locator) - 1) + 1):
                discrepancy ^= self._multiply(locator[degree], syndromes[step - degree])
            if discrepancy == 0:
                shift += 1
                continue

            factor = self._multiply(discrepancy, inverse)
            update = [0] * shift + [self._multiply(factor, c) for c in previous]
            corrected = [a ^ b for a, b in itertools.zip_longest(locator, update, fillvalue=0)]
            if 2 * length <= step:
                previous, length, shift = locator, step + 1 - length, 1
                inverse = int(self._exp[-self._log[discrepancy] % self.n])
            else:
                shift += 1
            locator = corrected

        while len(locator) > 1 and locator[-1] == 0:
            locator.pop()
        return locator, length

    def _chien(self, locator):
        """Error positions i, where the locator vanishes at alpha^-i."""
        positions = np.arange(self.n)
        total = np.zeros(self.n, dtype=np.int64)
        for degree, coefficient in enumerate(locator):
            if coefficient:
                total ^= self._exp[(self._log[coefficient] - degree * positions) % self.n]
        return np.flatnonzero(total == 0)


@functools.lru_cache(maxsize=None)
def _bch(m, t):
    return BCHCode(m, t)


# Helper data

@dataclasses.dataclass
class Code:
    """BCH blocks whose every bit is repeated r times, with the block count of one key."""

    repetition: int
    bch: BCHCode
    blocks: int

    def __post_init__(self):
        self.repetition = _count("the repetition length", self.repetition, 1)
        if self.repetition % 2 == 0:
            raise KeyStoreError(f"the repetition length must be odd, not {self.repetition}")
        if not isinstance(self.bch, BCHCode):
            raise KeyStoreError(f"bch must be a BCHCode, not {self.bch!r}")
        self.blocks = _count("blocks", self.blocks, 1)

    @property
    def response_bits(self):
        return self.blocks * self.bch.n * self.repetition

    @property
    def name(self):
        outer = f"{self.bch!r} x {self.blocks}"
        return outer if self.repetition == 1 else f"repetition {self.repetition} inside {outer}"


def _key_bits(code, key_bits):
    if not isinstance(code, Code):
        raise KeyStoreError(f"code must be a Code, not {code!r}")
    key_bits = _count("key_bits", key_bits, 1)
    if key_bits > code.blocks * code.bch.k:
        raise KeyStoreError(f"{code.name} holds {code.blocks * code.bch.k} key bits, not {key_bits}")
    return key_bits


def enrol(code, response_bits, key_bits, rng):
    """Random key and its helper data, the repeated codewords of the key XOR the response."""
    key_bits = _key_bits(code, key_bits)
    response = _bits("response bits", response_bits, code.response_bits)
    if not isinstance(rng, np.random.Generator):
        raise KeyStoreError(f"rng must be a numpy Generator, not {rng!r}")

    key = rng.integers(0, 2, key_bits, dtype=np.uint8)
    padded = np.zeros(code.blocks * code.bch.k, dtype=np.uint8)
    padded[:key_bits] = key
    codewords = np.concatenate([code.bch.encode(block) for block in padded.reshape(code.blocks, -1)])
    return key, np.repeat(codewords, code.repetition) ^ response


def reconstruct(code, response_bits, helper, key_bits):
    """Key from a fresh readout of the response bits and the helper data of its enrolment."""
    key_bits = _key_bits(code, key_bits)
    response = _bits("response bits", response_bits, code.response_bits)
    helper = _bits("helper data", helper, code.response_bits)

    copies = (response ^ helper).reshape(-1, code.repetition)
    inner = (copies.sum(axis=1) > code.repetition // 2).astype(np.uint8)
    messages = []
    for index, block in enumerate(inner.reshape(code.blocks, code.bch.n)):
        try:
            word, _ = code.bch.decode(block)
        except KeyStoreError as error:
            raise KeyStoreError(f"block {index}: {error}") from None
        messages.append(word[code.bch.n - code.bch.k:])

    # A padding bit that decodes to 1 shows a miscorrected block, the one check the key has.
    padded = np.concatenate(messages)
    if padded[key_bits:].any():
        raise KeyStoreError(f"{code.name} decoded to a key whose zero padding is not zero")
    return padded[:key_bits]


# Sizing

def key_failure(code, p):
    """Probability (...,) that a key fails, from the error probabilities (..., bits) of the response bits it uses."""
    if not isinstance(code, Code):
        raise KeyStoreError(f"code must be a Code, not {code!r}")
    p = _bit_axis("p", p)
    if p.shape[-1] < code.response_bits:
        raise KeyStoreError(f"{code.name} uses {code.response_bits} response bits, and p holds {p.shape[-1]}")

    copies = p[..., :code.response_bits].reshape(p.shape[:-1] + (code.blocks, code.bch.n, code.repetition))
    inner = _tail(copies, code.repetition // 2)
    return _combined(_tail(inner, code.bch.t))[()]


def _trials(p, repetition, m, key_bits):
    """Code and mean key failure for t = 1, 2, ... at one r and m, while p (states, bits) holds the bits."""
    n = 2**m - 1
    tails = []
    for t in range(1, (n - 1) // 2 + 1):
        bch = _bch(m, t)
        code = Code(repetition, bch, math.ceil(key_bits / bch.k))
        if code.response_bits > p.shape[-1]:
            return

        # distributions of the earlier blocks do not change as blocks are added
        while len(tails) < code.blocks:
            start = len(tails) * n * repetition
            copies = p[:, start:start + n * repetition].reshape(len(p), n, repetition)
            tails.append(_upper_tails(_counts(_tail(copies, repetition // 2))))
        failures = np.stack([tail[t] for tail in tails[:code.blocks]], axis=-1)
        yield code, float(_combined(failures).mean())


def size_code(p, key_bits=128, target=1e-9, repetitions=(1, 3, 5, 7, 9, 11), lengths=(5, 6, 7, 8, 9, 10)):
    """Code of fewest response bits whose mean key failure over the leading axes of p meets target.

    Returns (code, failure). Codes that need more bits than p holds are not tried.
    """
    p = _bit_axis("p", p)
    key_bits = _count("key_bits", key_bits, 1)
    if isinstance(target, bool) or not isinstance(target, (int, float, np.integer, np.floating)) or not 0 < target < 1:
        raise KeyStoreError(f"target must be a probability between 0 and 1, not {target!r}")
    for repetition in repetitions:
        if _count("a repetition length", repetition, 1) % 2 == 0:
            raise KeyStoreError(f"a repetition length must be odd, not {repetition}")
    for m in lengths:
        if _count("m", m, 1) not in PRIMITIVE:
            raise KeyStoreError(f"m must lie from {min(PRIMITIVE)} to {max(PRIMITIVE)}, not {m}")
    available = p.shape[-1]
    p = p.reshape(-1, available)

    # k is at most n - m, which bounds the response bits of each r and m from below
    def fewest(repetition, m):
        n = 2**m - 1
        return repetition * n * math.ceil(key_bits / (n - m))

    candidates = sorted((fewest(r, m), int(r), int(m)) for r in set(repetitions) for m in set(lengths))
    best, lowest = None, math.inf
    for bound, repetition, m in candidates:
        if bound > available or (best is not None and bound >= best[0].response_bits):
            continue
        for code, failure in _trials(p, repetition, m, key_bits):
            if best is not None and code.response_bits >= best[0].response_bits:
                break
            lowest = min(lowest, failure)
            if failure <= target:
                best = code, failure
                break

    if best is None:
        if lowest == math.inf:
            raise KeyStoreError(f"p holds {available} bits per state, too few for any code tried")
        raise KeyStoreError(f"no code tried reaches a key failure of {target:g}, the best reaches {lowest:.3g}")
    return best
