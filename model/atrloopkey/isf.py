"""Timing variance of a crossing from white current noise weighted by impulse sensitivity."""

import math


class SensitivityError(ValueError):
    pass


def trapezoid_weights(times):
    """Interval that each instant stands for, half the span to each neighbour."""
    if len(times) < 3:
        raise SensitivityError(f"need at least three instants, got {len(times)}")
    for earlier, later in zip(times, times[1:]):
        if not later > earlier:
            raise SensitivityError(f"instants must rise strictly: {earlier} then {later}")
    weights = [(times[1] - times[0]) / 2]
    weights += [(later - earlier) / 2 for earlier, later in zip(times, times[2:])]
    weights.append((times[-1] - times[-2]) / 2)
    return weights


def crossing_variance(times, density, gamma):
    """Variance (s^2) of a crossing under white current noise along an edge.

    times (s) are the instants, density (A^2/Hz) the one-sided noise density of the current
    into the node at each instant, and gamma (s/C) the shift of the crossing per coulomb put
    on the node at that instant. White noise of one-sided density S carries a charge of
    variance S / 2 per second, so each instant adds (S / 2) gamma^2 dt.
    """
    if not len(times) == len(density) == len(gamma):
        raise SensitivityError(f"{len(times)} instants, {len(density)} densities, {len(gamma)} sensitivities")
    for name, values in (("instant", times), ("density", density), ("sensitivity", gamma)):
        for value in values:
            if not math.isfinite(value):
                raise SensitivityError(f"{name} is not finite: {value}")
    for value in density:
        if value <= 0:
            raise SensitivityError(f"density must be positive: {value}")
    weights = trapezoid_weights(times)
    return sum(weight * noise / 2 * sensitivity**2 for weight, noise, sensitivity in zip(weights, density, gamma))


def window_edges(gamma):
    """Sensitivity at the first and last instant over the peak, to show that the window holds the edge."""
    peak = max(abs(value) for value in gamma)
    if peak == 0:
        raise SensitivityError("sensitivity is zero at every instant")
    return abs(gamma[0]) / peak, abs(gamma[-1]) / peak
