import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from atrloopkey.rates import (  # noqa: E402
    FLAG, RateError, bit_error_rate, flag_rate, temperature_flips)


def known_population():
    """100 bits by 10 draws: 7 errors, 3 flags, and 5 decisions against a flagged reference."""
    references = np.ones((50, 2), dtype=int)
    references[0, 0] = FLAG
    readouts = np.repeat(references[..., None], 10, axis=-1)
    readouts[0, 0, :5] = 0
    readouts[0, 0, 5:] = 1
    for index in range(1, 8):
        readouts[index, 1, 3] = 0
    readouts[10, 0, 0] = FLAG
    readouts[20, 1, 9] = FLAG
    readouts[30, 0, 4] = FLAG
    return references, readouts


def test_known_distance():
    references, readouts = known_population()
    assert bit_error_rate(references, readouts) == 7 / 1000
    assert flag_rate(readouts) == 3 / 1000


def test_zero_reference_errors():
    # the same distance with every decided reference at 0
    references, readouts = known_population()
    references = np.where(references == FLAG, FLAG, 1 - references)
    readouts = np.where(readouts == FLAG, FLAG, 1 - readouts)
    assert bit_error_rate(references, readouts) == 7 / 1000


def test_no_errors_and_all_flags():
    references = np.array([[0, 1], [1, FLAG]])
    assert bit_error_rate(references, np.repeat(references[..., None], 4, axis=-1)) == 0
    assert flag_rate(np.full((2, 2, 4), FLAG)) == 1


def test_temperature_flips_both_orders():
    cold = np.zeros((40, 25), dtype=int)
    hot = np.zeros((40, 25), dtype=int)
    hot.flat[:13] = 1

    # differing but flagged at one temperature, flagged at both, agreeing at 1
    cold.flat[100:104] = FLAG
    hot.flat[100:104] = 1
    cold.flat[200:204] = 1
    hot.flat[200:204] = FLAG
    cold.flat[300:302] = FLAG
    hot.flat[300:302] = FLAG
    cold.flat[400:410] = 1
    hot.flat[400:410] = 1

    assert temperature_flips(cold, hot) == 13 / 1000
    assert temperature_flips(hot, cold) == 13 / 1000


GOOD = np.array([[0, 1], [FLAG, 1]])
REFUSED = {
    "empty": np.zeros((0, 2), dtype=int),
    "NaN": np.array([[0.0, np.nan], [1.0, 1.0]]),
    "two": np.array([[0, 2], [1, 1]]),
    "half": np.array([[0, 0.5], [1, 1]]),
    "text": np.array([["0", "1"], ["1", "1"]]),
    "ragged": [[0, 1], [1]],
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused_references(case):
    with pytest.raises(RateError):
        bit_error_rate(REFUSED[case], np.zeros((2, 2, 3), dtype=int))
    with pytest.raises(RateError):
        temperature_flips(REFUSED[case], GOOD)
    with pytest.raises(RateError):
        temperature_flips(GOOD, REFUSED[case])


def spoiled(value, dtype=float):
    readouts = np.zeros((2, 2, 3), dtype=dtype)
    readouts[1, 0, 2] = value
    return readouts


REFUSED_READOUTS = {
    "empty": np.zeros((2, 2, 0), dtype=int),
    "NaN": spoiled(np.nan),
    "two": spoiled(2, int),
    "minus two": spoiled(-2, int),
    "half": spoiled(0.5),
    "text": spoiled("1", "U1"),
    "ragged": [[[0, 1], [1]], [[0], [1]]],
}


@pytest.mark.parametrize("case", sorted(REFUSED_READOUTS))
def test_refused_readouts(case):
    with pytest.raises(RateError):
        bit_error_rate(GOOD, REFUSED_READOUTS[case])
    with pytest.raises(RateError):
        flag_rate(REFUSED_READOUTS[case])


@pytest.mark.parametrize("shape", [(2, 2), (2, 3, 4), (3, 2, 4), (2, 2, 4, 1)])
def test_readouts_of_wrong_shape(shape):
    with pytest.raises(RateError, match="draw axis"):
        bit_error_rate(GOOD, np.zeros(shape, dtype=int))


def test_references_of_unequal_shape():
    with pytest.raises(RateError, match="shape"):
        temperature_flips(GOOD, np.zeros((2, 3), dtype=int))
