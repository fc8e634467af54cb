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
