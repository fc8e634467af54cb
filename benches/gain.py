#!/usr/bin/env python3
"""Gain bench: benches/gain.sp with each launch skew in an ngspice run of its own, side by side."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import ngspice_run

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "gain.sp"
FIGURES = ("launch_skew_ps", "gain_fall1", "gain_rise2", "gain_fall3", "gain_rise4", "pass_ns")
GAINS = ("gain_fall1", "gain_rise2", "gain_fall3", "gain_rise4")


class GainError(Exception):
    pass


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise GainError(f"{DECK.name} holds {text.count(old)} copies of {old!r}, not one")
    return text.replace(old, new)


def skews(text):
    found = re.findall(r"^foreach skew_ps ([-\d ]+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise GainError(f"{DECK.name} holds {len(found)} skew lists, not one")
    return [int(value) for value in found[0].split()]


def case_deck(text, index, skew):
    """The deck with its skew list cut to one case, numbered as in the whole list."""
    body = text.split("\n", 1)[1]
    body = replace_once(body, f"foreach skew_ps {' '.join(str(value) for value in skews(text))}\n",
                        f"foreach skew_ps {skew}\n")
    body = replace_once(body, "let index = 0\n", f"let index = {index}\n")
    body = replace_once(body, "let held = vector(16)\n", "let held = vector(4)\n")
    body = body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    return "\n".join([f"* gain case {index}, launch skew {skew} ps",
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      body])


def run(folder, index, text, skew):
    return ngspice_run.run(folder, f"case{index}", case_deck(text, index, skew), timeout=2700)


def case_figures(output, index):
    """The figures that one case prints, by name without the case number."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}_case{index} = (\S+)$", output, re.MULTILINE)
        if len(found) != 1:
            raise GainError(f"case {index} prints {name} {len(found)} times, not once")
        values[name] = float(found[0])
    return values


def extremes(cases):
    gains = [case[name] for case in cases for name in GAINS]
    if not gains:
        raise GainError("no case printed a gain")
    return min(gains), max(gains)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    text = DECK.read_text()
    values = skews(text)
    with ThreadPoolExecutor(max_workers=len(values)) as pool:
        outputs = list(pool.map(lambda index: run(folder, index, text, values[index]), range(len(values))))
    cases = [case_figures(output, index) for index, output in enumerate(outputs)]
    for index, case in enumerate(cases):
        for name in FIGURES:
            print(f"{name}_case{index} = {case[name]:.6g}")
    low, high = extremes(cases)
    print(f"gain_min = {low:.6g}")
    print(f"gain_max = {high:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (GainError, ngspice_run.SpiceError, OSError, KeyError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"gain: {error}", file=sys.stderr)
        sys.exit(1)
