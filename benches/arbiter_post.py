#!/usr/bin/env python3
"""Dead-zone figures from the trial points of the arbiter testbench."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from atrloopkey import deadzone  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # skew at outa and outb ahead of the isolation buffers, then at the arbiter's own inputs
    figures = {}
    for trials, suffix in (("arbiter_trials.csv", ""), ("arbiter_trials_inputs.csv", "_inputs")):
        try:
            zone = deadzone.dead_zone(*deadzone.read_sweep(folder / trials))
        except deadzone.DeadZoneError as error:
            print(f"arbiter_post: {trials}: {error}", file=sys.stderr)
            return 1
        figures |= {f"dead_zone{suffix}_ps": zone.half_width, f"decision_point{suffix}_ps": zone.decision_point,
                    f"edge_plus{suffix}_ps": zone.e_plus, f"edge_minus{suffix}_ps": zone.e_minus}

    for name, value in figures.items():
        # adding zero turns a rounded -0.0 into 0.0
        print(f"{name} = {round(value, 4) + 0.0:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
