"""Bit-error, flag and temperature-flip rates of a population of readouts."""

import numpy as np

# outcome of a readout that reached N_max without a decision
FLAG = -1
OUTCOMES = (0, 1, FLAG)


class RateError(ValueError):
    pass


def outcomes(name, values):
    """Array of readout outcomes, refused when empty, not numeric, NaN or not 0, 1 or FLAG."""
    try:
        array = np.asarray(values)
    except (TypeError, ValueError):
        raise RateError(f"{name} is not a rectangular array") from None
    if array.dtype.kind not in "biuf":
        raise RateError(f"{name} holds values that are not numbers ({array.dtype})")
    if array.size == 0:
        raise RateError(f"{name} is empty")
    if array.dtype.kind == "f" and np.isnan(array).any():
        raise RateError(f"{name} holds NaN")
    strange = ~np.isin(array, OUTCOMES)
    if strange.any():
        raise RateError(f"{name} holds {array[strange].flat[0]!r}, which is neither 0, 1 nor FLAG ({FLAG})")
    return array


def bit_error_rate(references, readouts):
    """Share of all readouts that decide against a decided reference.

    readouts has the shape of references plus a last axis of noise draws. A flagged
    readout is an erasure, and a readout of a flagged reference cannot err.
    """
    references = outcomes("references", references)
    readouts = outcomes("readouts", readouts)
    if readouts.ndim != references.ndim + 1 or readouts.shape[:-1] != references.shape:
        raise RateError(
            f"readouts have shape {readouts.shape}, not that of references {references.shape} plus a draw axis")
    decided = (references != FLAG)[..., None]
    against = (readouts != FLAG) & decided & (readouts != references[..., None])
    return int(against.sum()) / readouts.size


def flag_rate(readouts):
    """Share of all readouts that are flagged."""
    readouts = outcomes("readouts", readouts)
    return int((readouts == FLAG).sum()) / readouts.size


def temperature_flips(cold_references, hot_references):
    """Share of all bits whose two references are both decided and differ."""
    cold = outcomes("cold references", cold_references)
    hot = outcomes("hot references", hot_references)
    if cold.shape != hot.shape:
        raise RateError(f"cold references have shape {cold.shape} and hot references {hot.shape}")
    flips = (cold != FLAG) & (hot != FLAG) & (cold != hot)
    return int(flips.sum()) / cold.size


def sign_changes(cold_below, hot_below, cold_references, hot_references):
    """Bits whose noise-free phase lies on opposite sides of the decision point at the two
    temperatures, and how many of those are flagged at either."""
    cold = outcomes("cold references", cold_references)
    hot = outcomes("hot references", hot_references)
    cold_below = np.asarray(cold_below, dtype=bool)
    hot_below = np.asarray(hot_below, dtype=bool)
    if not cold.shape == hot.shape == cold_below.shape == hot_below.shape:
        raise RateError(f"references {cold.shape} and {hot.shape} and sides {cold_below.shape} and "
                        f"{hot_below.shape} differ in shape")
    changed = cold_below != hot_below
    flagged = changed & ((cold == FLAG) | (hot == FLAG))
    return int(changed.sum()), int(flagged.sum())


# Rates against one noisy enrolment, as a key store scores them

def _enrolment_and_readouts(enrolled, readouts):
    enrolled = outcomes("enrolled outcomes", enrolled)
    readouts = outcomes("readouts", readouts)
    if enrolled.ndim != 2:
        raise RateError(f"enrolled outcomes must be (instances, challenges), not {enrolled.shape}")
    if readouts.shape[:2] != enrolled.shape or readouts.ndim < 3:
        raise RateError(f"readouts have shape {readouts.shape}, not {enrolled.shape} plus readout axes")
    return enrolled, readouts.reshape(*enrolled.shape, -1)


def enrolment_counts(enrolled, readouts):
    """Per instance: readouts against a decided enrolment, readouts of decided bits, flagged readouts, all readouts.

    A bit that flags at enrolment is masked and never read again, so its readouts count in
    neither the errors nor their denominator. Every readout counts in the flag rate.
    """
    enrolled, readouts = _enrolment_and_readouts(enrolled, readouts)
    decided = (enrolled != FLAG)[..., None]
    against = decided & (readouts != FLAG) & (readouts != enrolled[..., None])
    flagged = readouts == FLAG
    per_instance = readouts.shape[1] * readouts.shape[2]
    return (against.sum(axis=(1, 2)), np.broadcast_to(decided, readouts.shape).sum(axis=(1, 2)),
            flagged.sum(axis=(1, 2)), np.full(len(enrolled), per_instance))


def bootstrap_upper(events, trials, seed=1, resamples=2000, level=0.95):
    """Upper bound of sum(events) / sum(trials) at the level, by resampling instances with replacement."""
    events = np.asarray(events, dtype=float)
    trials = np.asarray(trials, dtype=float)
    if events.ndim != 1 or events.shape != trials.shape or events.size < 2:
        raise RateError("the bootstrap needs two or more instances of events and trials")
    if np.any(trials <= 0) or np.any(events < 0) or np.any(events > trials):
        raise RateError("every instance needs trials, and events between zero and its trials")
    if not 0 < level < 1:
        raise RateError(f"the level must lie between 0 and 1, not {level}")
    rng = np.random.default_rng(seed)
    picks = rng.integers(0, events.size, size=(resamples, events.size))
    return float(np.quantile(events[picks].sum(axis=1) / trials[picks].sum(axis=1), level))


def uniformity(enrolled):
    """Mean over instances of the share of ones among decided bits, and the spread across instances."""
    enrolled = outcomes("enrolled outcomes", enrolled)
    decided = enrolled != FLAG
    count = decided.sum(axis=1)
    if np.any(count == 0):
        raise RateError("an instance decided no bit")
    share = ((enrolled == 1) & decided).sum(axis=1) / count
    return float(share.mean()), float(share.std(ddof=1)) if len(share) > 1 else 0.0


def uniqueness(enrolled):
    """Mean fractional Hamming distance between every pair of instances, over bits decided in both."""
    enrolled = outcomes("enrolled outcomes", enrolled)
    if enrolled.ndim != 2 or len(enrolled) < 2:
        raise RateError("uniqueness needs two or more instances")
    decided = (enrolled != FLAG).astype(float)
    ones = ((enrolled == 1) & (enrolled != FLAG)).astype(float)
    zeros = decided - ones
    both = decided @ decided.T
    differ = ones @ zeros.T + zeros @ ones.T
    pairs = np.triu_indices(len(enrolled), k=1)
    if np.any(both[pairs] == 0):
        raise RateError("a pair of instances shares no decided bit")
    distance = differ[pairs] / both[pairs]
    return float(distance.mean()), float(distance.std(ddof=1))


def bit_failure_probabilities(enrolled, outcome_probabilities, bits=None):
    """P(readout wrong or flagged) of each unmasked bit, (instances, states, bits).

    outcome_probabilities is (instances, challenges, states, 3), the probabilities of a readout
    deciding 1, deciding 0 and flagging, for example from probability.outcome_probabilities.
    Each instance contributes its first unmasked bits in challenge order, as many as the
    instance with the fewest has, or bits.
    """
    enrolled = outcomes("enrolled outcomes", enrolled)
    try:
        chances = np.asarray(outcome_probabilities, dtype=float)
    except (TypeError, ValueError):
        raise RateError("the outcome probabilities are not a rectangular array of numbers") from None
    if chances.ndim != 4 or chances.shape[:2] != enrolled.shape or chances.shape[3] != 3:
        raise RateError(f"outcome probabilities must be (instances, challenges, states, 3) of {enrolled.shape}, "
                        f"not {chances.shape}")
    if not np.isfinite(chances).all() or (chances < 0).any() or (chances > 1 + 1e-9).any():
        raise RateError("an outcome probability is not a number between 0 and 1")
    if not np.allclose(chances.sum(axis=3), 1, atol=1e-6):
        raise RateError("the outcome probabilities of a readout do not sum to 1")
    decided = enrolled != FLAG
    available = int(decided.sum(axis=1).min())
    wanted = available if bits is None else bits
    if wanted < 1 or wanted > available:
        raise RateError(f"an instance has {available} unmasked bits, so {wanted} cannot be taken")

    # a bit enrolled as 1 fails on a 0 or a flag, one enrolled as 0 on a 1 or a flag
    other = np.where(enrolled == 1, 1, 0)
    bad = np.take_along_axis(chances, other[:, :, None, None], axis=3)[..., 0] + chances[..., 2]
    bad = np.minimum(bad, 1.0)
    result = np.empty((len(enrolled), chances.shape[2], wanted))
    for instance in range(len(enrolled)):
        result[instance] = bad[instance, decided[instance]][:wanted].T
    return result
