"""Jitter of one pass around the loop, estimated from .noise of its elements."""

import math
import re

# edges of one element type that one pass crosses on one path
EDGES_PER_PASS = {"gate": 1, "switch": 32, "first": 32, "second": 32, "parity": 1}

# sign of the switching current at the array nodes, pass 2 rising and pass 3 falling
CURRENT_SIGN = {
    2: {"gate": 1, "switch": 1, "first": -1, "second": 1, "parity": -1},
    3: {"gate": -1, "switch": -1, "first": 1, "second": -1, "parity": 1},
}

SIDES = ("a", "b")
PASSES = (2, 3)
SKEWS = ("skew1_ps", "skew_pass2_ps", "skew_pass3_ps", "pass_ns")

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class EdgeError(ValueError):
    pass


def parse(text):
    """Name = value lines into a dict; any other line, a repeat or a non-number is an error."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise EdgeError(f"line {number} is not 'name = value': {line!r}")
        name, text_value = match.groups()
        if name in values:
            raise EdgeError(f"{name} is given twice")
        try:
            value = float(text_value)
        except ValueError:
            raise EdgeError(f"{name} is not a number: {text_value!r}") from None
        if not math.isfinite(value):
            raise EdgeError(f"{name} is not finite: {text_value}")
        values[name] = value
    return values


def required_names():
    names = list(SKEWS)
    for element in EDGES_PER_PASS:
        for side in SIDES:
            for pass_number in PASSES:
                key = f"{element}_{side}_{pass_number}"
                names += [f"transition_{key}", f"current_{key}", f"noise_{key}"]
    return names


def edge_sigma(noise, transition, current):
    """Timing error (s) of one edge from its noise density (A^2/Hz), transition (s), current (A).

    The element's white noise current flows into its node for the transition time, so the
    charge error has a variance of noise * transition / 2 and moves the crossing by charge
    over the switching current. This is a first-order estimate.
    """
    if noise <= 0 or transition <= 0 or current == 0:
        raise EdgeError(f"edge needs positive noise and transition and a current: {noise}, {transition}, {current}")
    return math.sqrt(noise * transition / 2) / abs(current)


def pass_jitter(values, pass_number):
    """Sigma (s) of the difference between the paths over one pass, and each element's share."""
    missing = [name for name in required_names() if name not in values]
    if missing:
        raise EdgeError("missing: " + ", ".join(missing))
    variance = {element: 0.0 for element in EDGES_PER_PASS}
    for element, count in EDGES_PER_PASS.items():
        for side in SIDES:
            key = f"{element}_{side}_{pass_number}"
            current = values[f"current_{key}"]
            if current * CURRENT_SIGN[pass_number][element] <= 0:
                raise EdgeError(f"current_{key} = {current} has the wrong sign for this edge")
            sigma = edge_sigma(values[f"noise_{key}"], values[f"transition_{key}"], current)
            variance[element] += count * sigma**2
    total = sum(variance.values())
    shares = {element: part / total for element, part in variance.items()}
    return math.sqrt(total), shares


def figures(values):
    """The bench's figures: jitter per pass, the ratios and each element's share of pass 2."""
    jitter2, shares2 = pass_jitter(values, 2)
    jitter3, _ = pass_jitter(values, 3)
    if values["pass_ns"] <= 0:
        raise EdgeError(f"pass_ns = {values['pass_ns']} is not positive")
    result = {
        "jitter_estimate_ps": jitter2 * 1e12,
        "jitter_estimate_pass3_ps": jitter3 * 1e12,
        "mismatch_to_jitter": values["skew_pass2_ps"] / (jitter2 * 1e12),
        "mismatch_to_jitter_pass3": values["skew_pass3_ps"] / (jitter3 * 1e12),
    }
    for element, share in shares2.items():
        result[f"jitter_share_{element}_pct"] = share * 100
    return result
