#!/usr/bin/env python3
"""Jitter estimate and mismatch-to-jitter ratios from the single-pass run."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from atrloopkey import jitter  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    edges = folder / "singlepass_edges.txt"
    try:
        values = jitter.parse(edges.read_text())
        result = jitter.figures(values)
    except (OSError, jitter.EdgeError) as error:
        print(f"singlepass_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
