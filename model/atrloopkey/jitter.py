"""Jitter of one pass around the loop, from .noise densities weighted by impulse sensitivity."""

import math
import re

from . import isf

# edges of one element type that one pass crosses on one path
EDGES_PER_PASS = {"gate": 1, "switch": 32, "first": 32, "second": 32, "parity": 1}

# direction of each element's node, pass 2 rising and pass 3 falling at the array
RISING = {
    2: {"gate": True, "switch": True, "first": False, "second": True, "parity": True},
    3: {"gate": False, "switch": False, "first": True, "second": False, "parity": False},
}

SIDES = ("a", "b")
PASSES = (2, 3)
SKEWS = ("skew1_ps", "skew_pass2_ps", "skew_pass3_ps", "pass_ns")
WORDS = ("corner", "cells")

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class EdgeError(ValueError):
    pass


def parse(text, words=()):
    """Name = value lines into a dict; any other line, a repeat or a non-number is an error.

    Lines starting with # are comments, and the names in words keep their value as text.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise EdgeError(f"line {number} is not 'name = value': {line!r}")
        name, text_value = match.groups()
        if name in values:
            raise EdgeError(f"{name} is given twice")
        if name in words:
            values[name] = text_value
            continue
        try:
            value = float(text_value)
        except ValueError:
            raise EdgeError(f"{name} is not a number: {text_value!r}") from None
        if not math.isfinite(value):
            raise EdgeError(f"{name} is not finite: {text_value}")
        values[name] = value
    if not values:
        raise EdgeError("no values")
    return values


def parse_table(text):
    return parse(text, WORDS)


def instants(values, what):
    found = []
    while f"instant_{len(found)}" in values:
        found.append(values[f"instant_{len(found)}"])
    if len(found) < 3:
        raise EdgeError(f"{what} gives {len(found)} instants")
    return found


def need(values, name, what):
    if name not in values:
        raise EdgeError(f"{what} is missing {name}")
    return values[name]


def element_variance(edges, table, element, side, pass_number):
    """Variance (s^2) of the path difference from one element of one path over one pass."""
    grid = instants(table, "the sensitivity table")
    transition = need(table, f"transition_{element}_{pass_number}", "the sensitivity table")
    own = need(edges, f"transition_{element}_{side}_{pass_number}", "the edges")
    if not 0.5 < own / transition < 2:
        raise EdgeError(f"{element} {side} pass {pass_number}: transition {own:.3g} s against {transition:.3g} s "
                        "in the sensitivity table, which belongs to another circuit")
    gamma = [need(table, f"gamma_{element}_{pass_number}_{index}", "the sensitivity table") for index in range(len(grid))]
    if (sum(gamma) < 0) != RISING[pass_number][element]:
        raise EdgeError(f"gamma_{element}_{pass_number} has the wrong sign for this edge")
    density = [need(edges, f"density_{element}_{side}_{pass_number}_{index}", "the edges") for index in range(len(grid))]
    times = [value * transition for value in grid]
    try:
        return EDGES_PER_PASS[element] * isf.crossing_variance(times, density, gamma)
    except isf.SensitivityError as error:
        raise EdgeError(f"{element} {side} pass {pass_number}: {error}") from None


def pass_jitter(edges, table, pass_number):
    """Sigma (s) of the difference between the paths over one pass, and each element's variance."""
    if instants(edges, "the edges") != instants(table, "the sensitivity table"):
        raise EdgeError("the edges and the sensitivity table have different instants")
    variance = {element: 0.0 for element in EDGES_PER_PASS}
    for element in EDGES_PER_PASS:
        for side in SIDES:
            variance[element] += element_variance(edges, table, element, side, pass_number)
    return math.sqrt(sum(variance.values())), variance


def figures(edges, table):
    """The bench's figures: jitter per pass, the ratios and each element's part of pass 2."""
    for name in SKEWS:
        need(edges, name, "the edges")
    if edges["pass_ns"] <= 0:
        raise EdgeError(f"pass_ns = {edges['pass_ns']} is not positive")
    jitter2, variance2 = pass_jitter(edges, table, 2)
    jitter3, _ = pass_jitter(edges, table, 3)
    result = {
        "jitter_estimate_ps": jitter2 * 1e12,
        "jitter_estimate_pass3_ps": jitter3 * 1e12,
        "mismatch_to_jitter": edges["skew_pass2_ps"] / (jitter2 * 1e12),
        "mismatch_to_jitter_pass3": edges["skew_pass3_ps"] / (jitter3 * 1e12),
    }
    for element, part in variance2.items():
        result[f"jitter_{element}_ps"] = math.sqrt(part) * 1e12
        result[f"jitter_share_{element}_pct"] = part / jitter2**2 * 100
    return result


# Static noise: the part of each device's density below the inverse of a readout's time

def static_amplitudes(table, spectra, element, pass_number):
    """G(f) of every device of one element at one edge, from spectra {device: [instant][frequency]}."""
    grid = instants(table, "the sensitivity table")
    transition = need(table, f"transition_{element}_{pass_number}", "the sensitivity table")
    gamma = [need(table, f"gamma_{element}_{pass_number}_{index}", "the sensitivity table") for index in range(len(grid))]
    times = [value * transition for value in grid]
    if not spectra:
        raise EdgeError(f"{element} pass {pass_number} has no device spectra")
    try:
        return {device: isf.static_amplitude(times, rows, gamma) for device, rows in spectra.items()}
    except isf.SensitivityError as error:
        raise EdgeError(f"{element} pass {pass_number}: {error}") from None


def static_covariance(table, frequencies, spectra, element, low, high):
    """2 by 2 covariance (s^2) of one element's static offsets at its pass 2 and pass 3 edges.

    spectra maps each pass to {device: [instant][frequency]} of the same element copy.
    """
    amplitudes = {number: static_amplitudes(table, spectra[number], element, number) for number in PASSES}
    try:
        return [[isf.static_covariance(frequencies, amplitudes[first], amplitudes[second], low, high)
                 for second in PASSES] for first in PASSES]
    except isf.SensitivityError as error:
        raise EdgeError(f"{element}: {error}") from None
