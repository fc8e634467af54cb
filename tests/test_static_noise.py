import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from atrloopkey import isf, jitter  # noqa: E402

TEN_YEARS_HZ = 1 / (10 * 365.25 * 24 * 3600)


def sweep(points=4, start=1e-9, stop=1e9):
    decades = round(math.log10(stop / start))
    return [start * 10 ** (index / points) for index in range(decades * points + 1)]


# Band integral

def test_flicker_integral():
    frequencies = sweep()
    density = [2e-20 / frequency for frequency in frequencies]
    low, high = TEN_YEARS_HZ, 3e7
    assert isf.log_integral(frequencies, density, low, high) == pytest.approx(2e-20 * math.log(high / low), rel=1e-9)


def test_white_integral():
    frequencies = sweep()
    assert isf.log_integral(frequencies, [4e-24] * len(frequencies), 1e3, 2e7) == pytest.approx(4e-24 * (2e7 - 1e3))


def test_power_law_integral():
    frequencies = sweep(points=2)
    density = [frequency ** -1.3 for frequency in frequencies]
    low, high = 1e-3, 1e5
    exact = (high ** -0.3 - low ** -0.3) / -0.3
    assert isf.log_integral(frequencies, density, low, high) == pytest.approx(exact, rel=1e-9)


@pytest.mark.parametrize("low, high", [(1e-10, 1e7), (1e-9, 2e9), (5.0, 5.0)])
def test_band_outside_sweep(low, high):
    with pytest.raises(isf.SensitivityError):
        isf.log_integral(sweep(), [1.0] * len(sweep()), low, high)


def test_negative_density():
    frequencies = sweep()
    with pytest.raises(isf.SensitivityError):
        isf.log_integral(frequencies, [-1.0] + [1.0] * (len(frequencies) - 1), 1e-6, 1e6)


# Amplitudes over an edge

TIMES = [index * 4e-12 for index in range(11)]
GAMMA = [-2e14 * math.sin(math.pi * (index + 0.5) / 11) for index in range(11)]


def test_dc_current_shifts_by_sum_of_gamma():
    # A current I held on the node puts I w_i on it at every instant, so the crossing moves by
    # I sum(gamma_i w_i). A flat density I^2 over a 1 Hz band stands for it.
    current = 3e-9
    spectra = [[current ** 2, current ** 2] for _ in TIMES]
    amplitude = isf.static_amplitude(TIMES, spectra, GAMMA)
    variance = isf.static_covariance([1.0, 2.0], {"m1": amplitude}, {"m1": amplitude}, 1.0, 2.0)
    weights = isf.trapezoid_weights(TIMES)
    shift = current * sum(gamma * weight for gamma, weight in zip(GAMMA, weights))
    assert math.sqrt(variance) == pytest.approx(abs(shift), rel=1e-12)

    # the same charges summed in power give a far smaller figure
    power = current ** 2 * sum((gamma * weight) ** 2 for gamma, weight in zip(GAMMA, weights))
    assert variance > 5 * power


def test_devices_add_in_power():
    spectra = [[1e-20, 1e-20] for _ in TIMES]
    one = isf.static_amplitude(TIMES, spectra, GAMMA)
    single = isf.static_covariance([1.0, 2.0], {"m1": one}, {"m1": one}, 1.0, 2.0)
    both = isf.static_covariance([1.0, 2.0], {"m1": one, "m2": one}, {"m1": one, "m2": one}, 1.0, 2.0)
    assert both == pytest.approx(2 * single)


def test_edges_of_other_devices():
    amplitude = isf.static_amplitude(TIMES, [[1e-20, 1e-20] for _ in TIMES], GAMMA)
    with pytest.raises(isf.SensitivityError):
        isf.static_covariance([1.0, 2.0], {"m1": amplitude}, {"m2": amplitude}, 1.0, 2.0)


def test_spectra_of_unequal_length():
    with pytest.raises(isf.SensitivityError):
        isf.static_amplitude(TIMES, [[1.0, 1.0]] * 10 + [[1.0]], GAMMA)


# An element through the sensitivity table

def table(gamma_scale=1.0):
    values = {f"instant_{index}": -1 + 0.2 * index for index in range(11)}
    for number, sign in ((2, -1), (3, 1)):
        values[f"transition_switch_{number}"] = 40e-12
        for index in range(11):
            values[f"gamma_switch_{number}_{index}"] = sign * gamma_scale * 1e14
    return values


def test_element_covariance_of_two_edges():
    frequencies = sweep(points=2)
    density = [1e-22 / frequency for frequency in frequencies]
    spectra = {number: {"m1": [density] * 11} for number in jitter.PASSES}
    matrix = jitter.static_covariance(table(), frequencies, spectra, "switch", TEN_YEARS_HZ, 3e7)
    window = 40e-12 * 2.0
    expected = (1e14 * window) ** 2 * 1e-22 * math.log(3e7 / TEN_YEARS_HZ)
    assert matrix[0][0] == pytest.approx(expected, rel=1e-6)
    assert matrix[1][1] == pytest.approx(expected, rel=1e-6)
    # both edges of a device move together
    assert matrix[0][1] == pytest.approx(expected, rel=1e-6)


def test_element_without_spectra():
    with pytest.raises(jitter.EdgeError):
        jitter.static_covariance(table(), sweep(), {2: {}, 3: {}}, "switch", TEN_YEARS_HZ, 3e7)
