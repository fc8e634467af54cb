import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from atrloopkey import isf  # noqa: E402

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
TEMPERATURE = 300.0

# a known answer holds to 2 %, so an estimate off by a factor of 2 in variance cannot pass
TOLERANCE = 0.02


def agrees(variance, sigma):
    return abs(math.sqrt(variance) / sigma - 1) < TOLERANCE


def resistor_charging(resistance, capacitance, supply, steps_per_tau=400, taus=15):
    """Instants, density and sensitivity of a resistor charging a capacitor, crossing at supply/2.

    A charge put on the node decays with tau = R C, so at the crossing it is still
    exp(-(t_cross - t) / tau) of its step q / C, and the crossing moves by minus that over the slew.
    After the crossing the charge no longer matters.
    """
    tau = resistance * capacitance
    crossing = tau * math.log(2)
    slew = supply / (2 * tau)
    times, gamma = [], []
    step = tau / steps_per_tau
    for index in range(-taus * steps_per_tau, steps_per_tau + 1):
        at = crossing + index * step
        times.append(at)
        gamma.append(-math.exp(-(crossing - at) / tau) / (capacitance * slew) if at <= crossing else 0.0)
    density = [4 * BOLTZMANN * TEMPERATURE / resistance] * len(times)
    return times, density, gamma, slew


def current_slewing(current, crossing, points=101):
    """A current source charging a capacitor from the start to a crossing T later.

    Every coulomb before the crossing moves it by 1/I, and the shot noise density is 2 q I."""
    times = [crossing * index / (points - 1) for index in range(points)]
    gamma = [-1 / current] * points
    density = [2 * ELECTRON * current] * points
    return times, density, gamma


@pytest.mark.parametrize("resistance, capacitance", [(10e3, 6e-15), (2e3, 20e-15), (50e3, 2e-15)])
def test_resistor_gives_kt_over_c(resistance, capacitance):
    times, density, gamma, slew = resistor_charging(resistance, capacitance, 1.2)
    expected = math.sqrt(BOLTZMANN * TEMPERATURE / capacitance) / slew
    assert agrees(isf.crossing_variance(times, density, gamma), expected)


def test_switch_node_figure():
    # 6 fF with a 40 ps edge: sqrt(kT/C) / slew is about 0.035 ps
    capacitance = 6e-15
    tau = 40e-12 / math.log(9)
    times, density, gamma, slew = resistor_charging(tau / capacitance, capacitance, 1.2)
    sigma = math.sqrt(isf.crossing_variance(times, density, gamma))
    assert sigma == pytest.approx(0.0348e-12, rel=0.02)


@pytest.mark.parametrize("current, crossing", [(100e-6, 50e-12), (20e-6, 200e-12)])
def test_current_source_gives_integrated_charge(current, crossing):
    times, density, gamma = current_slewing(current, crossing)
    expected = math.sqrt(ELECTRON * current * crossing) / current
    variance = isf.crossing_variance(times, density, gamma)
    assert variance == pytest.approx(expected**2, rel=1e-9)
    assert agrees(variance, expected)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_factor_of_two_fails(scale):
    times, density, gamma, slew = resistor_charging(10e3, 6e-15, 1.2)
    expected = math.sqrt(BOLTZMANN * TEMPERATURE / 6e-15) / slew
    assert not agrees(scale * isf.crossing_variance(times, density, gamma), expected)
    times, density, gamma = current_slewing(100e-6, 50e-12)
    expected = math.sqrt(ELECTRON * 100e-6 * 50e-12) / 100e-6
    assert not agrees(isf.crossing_variance(times, [scale * value for value in density], gamma), expected)


def test_late_charge_counts_nothing():
    times, density, gamma = current_slewing(100e-6, 50e-12)
    later = [value + 60e-12 for value in times]
    both = isf.crossing_variance(times + later, density * 2, gamma + [0.0] * len(later))
    # the zero tail only adds the trapezoid's half interval at the joint
    assert both == pytest.approx(isf.crossing_variance(times, density, gamma), rel=0.02)


@pytest.mark.parametrize("field, index, value", [
    ("density", 5, -1e-24), ("density", 5, 0.0), ("density", 5, math.nan),
    ("gamma", 3, math.inf), ("times", 4, math.nan), ("times", 4, 0.0),
])
def test_bad_point_refused(field, index, value):
    times, density, gamma = current_slewing(100e-6, 50e-12)
    arrays = {"times": times, "density": density, "gamma": gamma}
    arrays[field][index] = value
    with pytest.raises(isf.SensitivityError):
        isf.crossing_variance(arrays["times"], arrays["density"], arrays["gamma"])


def test_short_or_unequal_refused():
    times, density, gamma = current_slewing(100e-6, 50e-12)
    with pytest.raises(isf.SensitivityError):
        isf.crossing_variance(times, density[:-1], gamma)
    with pytest.raises(isf.SensitivityError):
        isf.crossing_variance(times[:2], density[:2], gamma[:2])


def test_window_edges():
    assert isf.window_edges([0.1, 1.0, -2.0, 0.2]) == (0.05, 0.1)
    with pytest.raises(isf.SensitivityError):
        isf.window_edges([0.0, 0.0, 0.0])
