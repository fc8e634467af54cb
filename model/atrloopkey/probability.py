"""Outcome probabilities of one readout under white noise, by a forward recursion of the walk's density."""

import functools
import math
import numbers

import numpy as np
from numpy.polynomial import legendre
from scipy import special

from . import puf
from .rates import FLAG

POINTS = 16

# The grid of a read covers only this many sigmas of the unconditional walk around the
# noise-free phase, because the surviving density never exceeds the unconditional one.
SPREAD = 9.0

# Gauss-Legendre nodes for every step sigma that the widest grid spans, and nodes added to them
NODES_PER_SIGMA = 1.6
NODES_ADDED = 12

# surviving mass below which a bit is dropped from the recursion
NEGLIGIBLE = 1e-20

# bytes of one block's kernel
BLOCK_BYTES = 4 * 2**20


def walk_sigma(n, jitter, gain):
    """sigma of the walk at oscillation n, jitter sqrt((1 + g^2) (1 + g^4 + ... + g^(4 (n - 1))))."""
    n = np.asarray(n, dtype=float)
    if gain == 1:
        series = n
    else:
        log_gain = 4 * math.log(gain)
        series = np.expm1(n * log_gain) / math.expm1(log_gain)
    return jitter * np.sqrt((1 + gain * gain) * series)


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    return int(value)


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _table(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a table of numbers") from None
    if not np.isfinite(array).all():
        raise ValueError(f"{name} holds NaN or an infinite value")
    return array


def _interval(lower, upper, centre, deviation):
    start = np.maximum(lower, centre - SPREAD * deviation)
    width = np.clip(np.minimum(upper, centre + SPREAD * deviation) - start, 0, None)
    return start, width


@functools.lru_cache(maxsize=None)
def _rule(points):
    """Gauss-Legendre nodes and weights on [0, 1]."""
    nodes, weights = legendre.leggauss(points)
    return (nodes + 1) / 2, weights / 2


def _step(mass, source, target, workspace):
    """sum over i of mass_i exp(-(target_j - source_i)^2 / 2) for every bit, (bits, nodes)."""
    bits, points = mass.shape
    kernel = workspace[:bits * points * points].reshape(bits, points, points)
    np.subtract(target[:, None, :], source[:, :, None], out=kernel)
    np.square(kernel, out=kernel)

    # clipped so that exp never takes its slow path to subnormal results
    np.minimum(kernel, 1400, out=kernel)
    kernel *= -0.5
    np.exp(kernel, out=kernel)
    return np.einsum("bi,bij->bj", mass, kernel)


def _block(phases, lower, upper, sigma, deviations, squared_gain, points, workspace):
    """(bits, 3) probabilities of one block, phases (bits, reads) from n_min on and edges (bits,)."""
    starts, widths = _interval(lower[:, None], upper[:, None], phases, deviations)
    nodes, weights = _rule(points)

    centre = phases[:, 0]
    one = special.ndtr((lower - centre) / deviations[0])
    zero = special.ndtr((centre - upper) / deviations[0])
    flag = np.zeros(len(phases))

    # surviving mass at each node, density times quadrature weight
    start, width = starts[:, 0], widths[:, 0]
    standard = (start[:, None] + width[:, None] * nodes - centre[:, None]) / deviations[0]
    mass = width[:, None] * weights * np.exp(-0.5 * standard**2) / (deviations[0] * math.sqrt(2 * math.pi))
    alive = np.arange(len(phases))

    for read in range(1, phases.shape[1]):
        kept = mass.sum(axis=-1) > NEGLIGIBLE
        alive, mass = alive[kept], mass[kept]
        if not alive.size:
            break
        low, high = lower[alive], upper[alive]
        centre, start, width = phases[alive, read - 1], starts[alive, read - 1], widths[alive, read - 1]
        following = phases[alive, read]
        next_start, next_width = starts[alive, read], widths[alive, read]

        # exits from the mean of the next read at each node
        mean = following + squared_gain * (start - centre)
        stretch = (squared_gain * width / sigma)[:, None] * nodes
        one[alive] += np.einsum("bi,bi->b", mass, special.ndtr((low - mean)[:, None] / sigma - stretch))
        zero[alive] += np.einsum("bi,bi->b", mass, special.ndtr((mean - high)[:, None] / sigma + stretch))

        # Gaussian step from node to node
        target = ((next_start - mean) / sigma)[:, None] + (next_width / sigma)[:, None] * nodes
        mass = _step(mass, stretch, target, workspace)
        mass *= weights * (next_width / (sigma * math.sqrt(2 * math.pi)))[:, None]

    flag[alive] = mass.sum(axis=-1)
    return np.stack([one, zero, flag], axis=-1)


def outcome_probabilities(phases, lower, upper, jitter, gain, n_min, n_max, points=POINTS):
    """P(decide 1), P(decide 0) and P(flag) of one readout, (..., 3), from phases (..., n_max or more).

    phases[..., k] is the noise-free phase at oscillation k + 1 with mismatch and static offsets
    in it, and lower and upper broadcast to phases.shape[:-1]. The noise is the walk of
    puf.walk and the rule that of puf.decide. The first read of the window takes normal tails of
    the walk's closed-form sigma. The density that survives it is carried on a Gauss-Legendre
    grid of each bit's own inside its dead zone, and each later read takes its exits as normal
    tails of the step (sigma jitter sqrt(1 + g^2)) from every node.

    The grid takes max(points, 1.6 w + 12) nodes, where w is the widest grid in step sigmas,
    so that what later reads add is good to 1e-9 absolute. Probabilities from the first read
    keep the relative accuracy of ndtr, to within the 1e-9 of the final normalisation, so that
    one of 1e-12 holds to 1e-9 of itself. Cutting the grid at 9 sigma of the walk and dropping
    bits whose surviving mass is below 1e-20 moves no probability by more than about 1e-18.
    Zero jitter gives 0 and 1 exactly as puf.decide.
    """
    n_min = _count("n_min", n_min)
    n_max = _count("n_max", n_max)
    points = _count("points", points)
    jitter = _real("jitter", jitter)
    gain = _real("gain", gain)
    phases = _table("phases", phases)
    lower = _table("lower", lower)
    upper = _table("upper", upper)

    if phases.ndim == 0 or phases.size == 0:
        raise ValueError(f"phases of shape {phases.shape} hold no bit's oscillations")
    if not 1 <= n_min <= n_max <= phases.shape[-1]:
        raise ValueError(f"need 1 <= n_min <= n_max <= {phases.shape[-1]}, not {n_min} and {n_max}")
    if jitter < 0:
        raise ValueError(f"jitter is negative: {jitter:g}")
    if gain <= 0:
        raise ValueError(f"the skew gain must be positive, not {gain:g}")
    if points < 2:
        raise ValueError(f"points must be 2 or more, not {points}")
    shape = phases.shape[:-1]
    try:
        lower, upper = (np.broadcast_to(edge, shape) for edge in (lower, upper))
    except ValueError:
        raise ValueError(f"edges of shapes {lower.shape} and {upper.shape} do not fit phases {phases.shape}") from None
    if np.any(lower > upper):
        raise ValueError("a lower edge lies above its upper edge")

    phases = phases[..., :n_max].reshape(-1, n_max)
    lower = lower.reshape(-1)
    upper = upper.reshape(-1)
    result = np.zeros((len(phases), 3))

    # without noise the controller's own rule
    if jitter == 0:
        outcome = puf.decide(phases, lower, upper, n_min, n_max)[0]
        result[:, 0] = outcome == 1
        result[:, 1] = outcome == 0
        result[:, 2] = outcome == FLAG
        return result.reshape(*shape, 3)

    sigma = jitter * math.sqrt(1 + gain * gain)
    deviations = walk_sigma(np.arange(n_min, n_max + 1), jitter, gain)
    phases = phases[:, n_min - 1:]

    # more nodes where the widest grid spans more step sigmas than points resolve
    widest = _interval(lower[:, None], upper[:, None], phases, deviations)[1].max()
    points = max(points, math.ceil(NODES_PER_SIGMA * widest / sigma) + NODES_ADDED)

    block = max(1, BLOCK_BYTES // (8 * points * points))
    workspace = np.empty(min(block, len(phases)) * points * points)
    for begin in range(0, len(phases), block):
        part = slice(begin, begin + block)
        result[part] = _block(phases[part], lower[part], upper[part], sigma, deviations, gain * gain, points,
                              workspace)

    # the quadrature leaves the sum off one by its own small error
    result /= result.sum(axis=-1, keepdims=True)
    return result.reshape(*shape, 3)
