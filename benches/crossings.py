#!/usr/bin/env python3
"""Writes doc/crossings.rst from the values of a crossings run (signoff sim signoff/crossings.toml)."""
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = {
    "dead_zone": (4, 12),
    "loopgate_gain": (0.99, 1.01),
    "skew_gain_min": (0.97, None),
    "skew_gain_max": (None, 1.03),
}
CORNERS = {
    "ss_cold_typical_passives": "ss, 1.08 V, -40 C, typical passives",
    "ff_hot_low_supply": "ff, 1.08 V, 85 C, bcs passives",
    "ss_fast_passives": "ss, 1.2 V, 27 C, bcs passives",
    "ff_slow_passives": "ff, 1.2 V, 27 C, wcs passives",
}


def verdict(row, values):
    low, high = LIMITS[row]
    if (low is not None and min(values) < low) or (high is not None and max(values) > high):
        return "missed"
    return "met"


def shown(values):
    if min(values) == max(values):
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def main():
    values = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/crossings/spec/values.csv")
    table = {}
    with values.open() as handle:
        for record in csv.DictReader(handle):
            table.setdefault((record["row"], record["where"]), []).append(float(record["value"]))
    missing = [(row, corner) for row in LIMITS for corner in CORNERS if (row, corner) not in table]
    if missing:
        print(f"crossings: no value for {missing}", file=sys.stderr)
        return 1
    lines = [
        "Corner crossings",
        "================",
        "",
        "Each block's shortest bench was run once where supply, temperature and process pull apart,",
        "and where the passives sit at the opposite corner to the transistors (``make crossings``,",
        "``signoff/crossings.toml``, schematic switch array with the extracted arbiter and loop gate,",
        "no mismatch). The limits are those of the sign-off rows. The loop gate's figure spans its",
        "four edges. The gain bench steps at 4 ps, which reads a gain within 0.005 of a 1 ps step at",
        "tt, so a miss by less than that is inside the bench's own error.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
    ]
    for row in LIMITS:
        lines.append(f"     - {row}")
    for corner, label in CORNERS.items():
        lines.append(f"   * - {label}")
        for row in LIMITS:
            values = table[(row, corner)]
            lines.append(f"     - {shown(values)} ({verdict(row, values)})")
    (ROOT / "doc/crossings.rst").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
