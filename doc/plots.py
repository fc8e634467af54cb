#!/usr/bin/env python3
"""Draws the datasheet's curves from the folders of a sign-off run."""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from atrloopkey import puf, rates  # noqa: E402

SIZE = (4.2, 2.8)


def dead_zone(trials, target):
    rows = list(csv.DictReader(trials.open()))
    if not rows:
        raise SystemExit(f"{trials}: no trials")
    skew = np.array([float(row["skew_ps"]) for row in rows])
    order = np.argsort(skew)
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label in (("q1_v", "q1"), ("q2_v", "q2")):
        axes.plot(skew[order], np.array([float(row[name]) for row in rows])[order], ".-", label=label)
    axes.set_xlim(-30, 30)
    axes.set_xlabel("skew of b behind a (ps)")
    axes.set_ylabel("output (V)")
    axes.legend(loc="center right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def rising_times(path, column):
    data = np.loadtxt(path, skiprows=1)
    time, value = data[:, 0], data[:, column]
    half = value.max() / 2
    index = np.nonzero((value[:-1] <= half) & (value[1:] > half))[0]
    return time[index] + (half - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def phases(folders, target):
    figure, axes = plt.subplots(figsize=SIZE)
    count = 0
    for folder in folders:
        for case in sorted(folder.glob("case*/phase_case*.txt")):
            rise_a = rising_times(case, 1)
            rise_b = rising_times(case, 2)
            # the arrival after the decision comes from the emptying loop
            n = min(len(rise_a), len(rise_b)) - 1
            if n < 1:
                continue
            axes.plot(np.arange(1, n + 1), (rise_a[:n] - rise_b[:n]) * 1e12, ".-", linewidth=0.8)
            count += 1
    if not count:
        raise SystemExit("no loop case waveforms found")
    axes.axvline(puf.N_MIN, color="grey", linestyle=":")
    axes.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.set_xlabel("oscillation")
    axes.set_ylabel("phase, outa behind outb (ps)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def rates_against_nmax(files, target):
    # against one noisy enrolment with static noise, as the model bench scores them, on half its
    # instances to keep the plot quick
    figure, axes = plt.subplots(figsize=SIZE)
    limits = range(puf.N_MIN, puf.LARGEST_COUNT + 1)
    for path in files:
        parameters = puf.load_parameters(path)
        ber, flags = [], []
        for n_max in limits:
            # enrolment and readouts in the same window, N_min to n_max
            window = (puf.N_MIN, n_max)
            enrolled, readouts, _ = puf.key_store(parameters, parameters, 128, 256, 8, 8, 1, True, window, window)
            errors, decided, flagged, every = rates.enrolment_counts(enrolled, readouts)
            ber.append(errors.sum() / decided.sum())
            flags.append(max(flagged.sum() / every.sum(), np.mean(enrolled == rates.FLAG)))
        line, = axes.semilogy(limits, np.maximum(flags, 1e-5), "-", label=f"flag {parameters.corner}")
        axes.semilogy(limits, np.maximum(ber, 1e-5), "--", color=line.get_color(), label=f"error {parameters.corner}")
    axes.set_xlabel("N_max")
    axes.set_ylabel("rate (floor 1e-5)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--arbiter", type=Path, help="run folder of the arbiter bench at tt")
    parser.add_argument("--loop", type=Path, help="bench folder of the loop runs")
    parser.add_argument("--model", type=Path, nargs="+", help="run folders of the model bench, named by corner")
    arguments = parser.parse_args()
    if not (arguments.arbiter or arguments.loop or arguments.model):
        raise SystemExit("nothing to plot: give --arbiter, --loop or --model")
    if arguments.arbiter:
        dead_zone(arguments.arbiter / "arbiter_trials.csv", ROOT / "doc" / "dead_zone.png")
    if arguments.loop:
        phases(sorted(path for path in arguments.loop.iterdir() if path.is_dir()), ROOT / "doc" / "loop_phase.png")
    if arguments.model:
        files = [folder / f"model_{folder.name}.json" for folder in arguments.model]
        for path in files:
            if not path.exists():
                raise SystemExit(f"no {path}")
        rates_against_nmax(files, ROOT / "doc" / "rates_nmax.png")


if __name__ == "__main__":
    main()
