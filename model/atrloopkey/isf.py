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


def log_integral(frequencies, density, low, high):
    """Integral of a density over [low, high], each interval taken as a power law between its ends."""
    frequencies = [float(value) for value in frequencies]
    density = [float(value) for value in density]
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise SensitivityError(f"{len(frequencies)} frequencies and {len(density)} densities")
    if not 0 < low < high:
        raise SensitivityError(f"the band {low:g} to {high:g} Hz is empty")
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise SensitivityError(f"the sweep {frequencies[0]:g} to {frequencies[-1]:g} Hz does not span "
                               f"{low:g} to {high:g} Hz")
    for earlier, later in zip(frequencies, frequencies[1:]):
        if not later > earlier > 0:
            raise SensitivityError(f"frequencies must rise strictly: {earlier} then {later}")
    for value in density:
        if not math.isfinite(value) or value < 0:
            raise SensitivityError(f"density must be finite and not negative: {value}")

    def value_at(frequency, start, end, y_start, y_end):
        if y_start == 0 or y_end == 0:
            return y_start + (y_end - y_start) * (frequency - start) / (end - start)
        slope = math.log(y_end / y_start) / math.log(end / start)
        return y_start * (frequency / start) ** slope

    total = 0.0
    for start, end, y_start, y_end in zip(frequencies, frequencies[1:], density, density[1:]):
        lower, upper = max(start, low), min(end, high)
        if upper <= lower:
            continue
        y_lower = value_at(lower, start, end, y_start, y_end)
        y_upper = value_at(upper, start, end, y_start, y_end)
        if y_lower == 0 or y_upper == 0:
            total += (y_lower + y_upper) / 2 * (upper - lower)
            continue
        slope = math.log(y_upper / y_lower) / math.log(upper / lower)
        if abs(slope + 1) < 1e-9:
            total += y_lower * lower * math.log(upper / lower)
        else:
            total += (y_upper * upper - y_lower * lower) / (slope + 1)
    return total


def static_amplitude(times, spectra, gamma):
    """G(f) of one device, sum over instants of gamma_i sqrt(S_i(f)) w_i, in s per root hertz.

    Noise below the inverse of a readout's time is constant over an edge, so the instants add in
    amplitude. spectra[i][k] is the one-sided density (A^2/Hz) at instant i and frequency k.
    """
    if len(spectra) != len(times) or len(gamma) != len(times):
        raise SensitivityError(f"{len(times)} instants, {len(spectra)} spectra, {len(gamma)} sensitivities")
    weights = trapezoid_weights(times)
    points = {len(row) for row in spectra}
    if len(points) != 1:
        raise SensitivityError("the spectra of the instants have different lengths")
    amplitude = [0.0] * points.pop()
    for weight, row, sensitivity in zip(weights, spectra, gamma):
        for index, density in enumerate(row):
            if not math.isfinite(density) or density < 0:
                raise SensitivityError(f"density must be finite and not negative: {density}")
            amplitude[index] += sensitivity * math.sqrt(density) * weight
    return amplitude


def static_covariance(frequencies, devices_first, devices_second, low, high):
    """Covariance (s^2) of two crossings' static offsets from the same devices' G(f).

    devices_first and devices_second map a device to its G(f) at each edge. Devices add in power,
    and each device's two edges are taken as moving together, the larger of the two signs for a
    delay that sums them.
    """
    if set(devices_first) != set(devices_second):
        raise SensitivityError("the two edges are driven by different devices")
    total = 0.0
    for device, first in devices_first.items():
        product = [abs(a) * abs(b) for a, b in zip(first, devices_second[device])]
        total += log_integral(frequencies, product, low, high)
    return total
