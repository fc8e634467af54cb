#!/usr/bin/env python3
"""Jitter estimate and mismatch-to-jitter ratios from the single-pass run."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from atrloopkey import jitter  # noqa: E402
import chain  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    source = ROOT / "benches" / f"chain_{corner}.txt"
    try:
        edges = jitter.parse((folder / "singlepass_edges.txt").read_text())
        table = jitter.parse_table(source.read_text())
        cells = chain.digest((folder / "cells.spice").read_text())
        if table.get("cells") != cells or table.get("corner") != corner:
            raise jitter.EdgeError(f"{source.name} was made for cells {table.get('cells')} at {table.get('corner')}, "
                                   f"this run has cells {cells} at {corner}; run python3 benches/chain.py {corner}")
        result = jitter.figures(edges, table)
    except (OSError, jitter.EdgeError, chain.ChainError) as error:
        print(f"singlepass_post: {error}", file=sys.stderr)
        return 1
    print(f"note: the jitter is a .noise estimate weighted by the impulse sensitivities of {source.name}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
