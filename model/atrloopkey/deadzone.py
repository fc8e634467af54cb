"""Dead-zone edges of the arbiter from a sweep of the skew between its inputs."""

import csv
import dataclasses
import math

import numpy as np

# A level between these shares of the supply is an output that had not settled.
LOW = 0.1
HIGH = 0.9

# skew (ps) below which two trials may disagree
NOISE = 0.2

LOGIC_HEADER = ["skew_ps", "q1", "q2"]
VOLTS_HEADER = ["skew_ps", "q1_v", "q2_v", "supply_v"]


class DeadZoneError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class DeadZone:
    e_plus: float
    e_minus: float

    @property
    def half_width(self):
        return (self.e_plus - self.e_minus) / 2

    @property
    def decision_point(self):
        return (self.e_plus + self.e_minus) / 2


def _numbers(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise DeadZoneError(f"{name} holds a value that is not a number") from None
    if array.ndim != 1:
        raise DeadZoneError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise DeadZoneError(f"{name} holds NaN or an infinite value")
    return array


def levels(name, values, supply=None):
    """Share of the supply for each point, refused where an output was not settled."""
    array = _numbers(name, values)
    if supply is not None:
        if not (isinstance(supply, (int, float)) and math.isfinite(supply) and supply > 0):
            raise DeadZoneError(f"supply must be a positive number, not {supply!r}")
        array = array / supply
    if np.any(array < -LOW) or np.any(array > 1 + LOW):
        raise DeadZoneError(f"{name} lies outside the supply range")
    unsettled = (array > LOW) & (array < HIGH)
    if np.any(unsettled):
        raise DeadZoneError(f"{name} is between {LOW:.0%} and {HIGH:.0%} of the supply at {int(unsettled.sum())} points")
    return array


def _crossing(skew, level, low, high):
    """Skew at half level between a low point and a high point."""
    return skew[low] + (0.5 - level[low]) / (level[high] - level[low]) * (skew[high] - skew[low])


def edges(skew, q1, q2, supply=None):
    """Find e_plus and e_minus (ps), each at half level between the points that bracket it.

    Skew is t(b) - t(a), positive when a leads. q1 is high above e_plus and q2 below e_minus,
    given as logic levels or as voltages with their supply.
    """
    skew = _numbers("skew", skew)
    if skew.size == 0:
        raise DeadZoneError("the sweep is empty")
    one = levels("q1", q1, supply)
    two = levels("q2", q2, supply)
    if not (skew.size == one.size == two.size):
        raise DeadZoneError(f"skew, q1 and q2 have {skew.size}, {one.size} and {two.size} points")

    order = np.argsort(skew, kind="stable")
    skew, one, two = skew[order], one[order], two[order]
    high1, high2 = one > 0.5, two > 0.5
    if np.any(high1 & high2):
        raise DeadZoneError(f"q1 and q2 are both high at {skew[high1 & high2][0]:g} ps")
    if not high1.any() or not high2.any():
        raise DeadZoneError("the sweep does not reach both edges: q1 or q2 is never high")

    # Swapped outputs show as q1 high only below every point where q2 is high.
    if skew[high1].max() < skew[high2].min():
        raise DeadZoneError("q1 and q2 are swapped: q1 is high at negative skew and q2 at positive skew")

    e_plus = _edge("q1", skew, one, high1, rising=True)
    e_minus = _edge("q2", skew, two, high2, rising=False)
    return e_plus, e_minus


def _edge(name, skew, level, high, rising):
    """The one change of an output along the sorted sweep.

    Two trials closer than the simulator resolves skew may disagree, so an inversion of up
    to NOISE between the last point on one side and the first on the other is taken as the
    edge at its middle. A wider one is refused.
    """
    before, after = (~high, high) if rising else (high, ~high)
    edge_name = "e_plus" if rising else "e_minus"
    last_before = np.flatnonzero(before)[-1]
    first_after = np.flatnonzero(after)[0]
    if skew[last_before] - skew[first_after] > NOISE:
        raise DeadZoneError(f"{name} does not {'rise' if rising else 'fall'} once with skew")
    if not before[0] or not after[-1]:
        raise DeadZoneError(f"the sweep does not bracket {edge_name}")
    if skew[last_before] >= skew[first_after]:
        return (skew[last_before] + skew[first_after]) / 2
    return _crossing(skew, level, last_before if rising else first_after, first_after if rising else last_before)


def dead_zone(skew, q1, q2, supply=None):
    return DeadZone(*edges(skew, q1, q2, supply))


def read_sweep(path):
    """Read a sweep file: skew_ps,q1,q2 in logic levels, or skew_ps,q1_v,q2_v,supply_v."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise DeadZoneError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise DeadZoneError(f"{path} is empty")
    header = [word.strip() for word in rows[0]]
    if header not in (LOGIC_HEADER, VOLTS_HEADER):
        raise DeadZoneError(f"{path} starts with {','.join(header)!r}, not a sweep header")
    table = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise DeadZoneError(f"{path} line {number} has {len(row)} fields, not {len(header)}")
        try:
            table.append([float(word) for word in row])
        except ValueError:
            raise DeadZoneError(f"{path} line {number} holds a field that is not a number") from None
    if not table:
        raise DeadZoneError(f"{path} holds no sweep points")
    data = np.array(table)
    supply = None
    if header == VOLTS_HEADER:
        supplies = data[:, 3]
        if not np.all(np.isfinite(supplies)) or np.ptp(supplies) > 1e-6 * abs(supplies[0]):
            raise DeadZoneError(f"{path} gives more than one supply")
        supply = float(supplies[0])
    return data[:, 0], data[:, 1], data[:, 2], supply
