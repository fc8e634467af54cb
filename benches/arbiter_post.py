#!/usr/bin/env python3
"""Dead-zone figures from the trial points of the arbiter testbench."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from atrloopkey import deadzone  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        zone = deadzone.dead_zone(*deadzone.read_sweep(folder / "arbiter_trials.csv"))
    except deadzone.DeadZoneError as error:
        print(f"arbiter_post: {error}", file=sys.stderr)
        return 1
    figures = {"dead_zone_ps": zone.half_width, "decision_point_ps": zone.decision_point,
               "edge_plus_ps": zone.e_plus, "edge_minus_ps": zone.e_minus}
    for name, value in figures.items():
        # adding zero turns a rounded -0.0 into 0.0
        print(f"{name} = {round(value, 4) + 0.0:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
