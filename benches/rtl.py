#!/usr/bin/env python3
"""Controller logic bench: Verilator testbench, Icarus reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "puf_ctrl.sv"
WRAPPER = ROOT / "rtl" / "puf_ctrl_cosim.sv"
TESTS = ROOT / "tests" / "rtl"

MIN_CHECKS = 10000


class BenchError(Exception):
    pass


def run(command, cwd, timeout=600):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"timed out: {' '.join(map(str, command))}") from error
    return result


def figure(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"'{name}' missing or repeated in the simulation log")
    return int(found[0])


def show_failures(text):
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)


def lint(work):
    failures = 0
    for top, sources in (("puf_ctrl", [RTL]), ("puf_ctrl_cosim", [WRAPPER, RTL])):
        result = run(["verilator", "--lint-only", "-Wall", "--top-module", top,
                      *map(str, sources)], work)
        if result.returncode != 0:
            print(result.stderr, file=sys.stderr)
            failures += 1
    return failures


def verilator_bench(work):
    folder = work / "verilator"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    build = run(["verilator", "--binary", "--timing", "--timescale", "1ns/1fs",
                 "-Wno-ZERODLY", "--top-module", "puf_ctrl_tb",
                 "--Mdir", "obj", "-o", "puf_ctrl_tb",
                 str(RTL), str(TESTS / "loop_model.sv"), str(TESTS / "puf_ctrl_tb.sv")],
                folder)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"Verilator build failed, see {folder / 'build.log'}")

    sim = run([str(folder / "obj" / "puf_ctrl_tb")], folder)
    (folder / "sim.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"Verilator bench stopped with code {sim.returncode}")
    show_failures(sim.stdout)
    if figure(sim.stdout, "checks") < MIN_CHECKS:
        raise BenchError("Verilator bench ran too few checks")
    return figure(sim.stdout, "bench failures")


def icarus_reset(work):
    folder = work / "icarus_reset"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    build = run(["iverilog", "-g2012", "-o", "reset.vvp", "-s", "puf_ctrl_reset_tb",
                 str(RTL), str(TESTS / "loop_model.sv"), str(TESTS / "puf_ctrl_reset_tb.sv")],
                folder)
    if build.returncode != 0:
        raise BenchError(f"Icarus build failed:\n{build.stderr}")

    sim = run(["vvp", "-n", "reset.vvp"], folder)
    (folder / "sim.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"Icarus reset test stopped with code {sim.returncode}")
    show_failures(sim.stdout)
    return figure(sim.stdout, "reset failures"), figure(sim.stdout, "reset_unknowns")


def main():
    missing = [tool for tool in ("verilator", "iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        print(f"rtl: missing {', '.join(missing)}", file=sys.stderr)
        return 2

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        failures = lint(work)
        failures += verilator_bench(work)
        reset_failures, unknowns = icarus_reset(work)
    except BenchError as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures + reset_failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
