#!/usr/bin/env python3
"""Impulse sensitivities of the loop's elements on a short nominal chain, one table per corner."""
import argparse
import hashlib
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHAIN = ROOT / "benches" / "chain.spice"
CELLS = ("tgswitch", "dbuf", "stage", "isobuf", "loopgate", "arbiter")

# Instants along each edge, in 10-90 % transitions of the element's node from its 50 % crossing.
# The singlepass deck holds the same list.
INSTANTS = (-3.0, -2.5, -2.0, -1.5, -1.25, -1.0, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0)

# Each element's node on both paths, and for a switch the node on its far side. A switch's
# channel noise moves charge from that node to its output, so its charge goes in between them.
# Nets inside the drawn stage are reached by their flattened names (xstage1.sa), because ngspice
# joins a top-level node of that name to the net of the instance.
ELEMENTS = {
    "gate": {"a": ("gatea", None), "b": ("gateb", None)},
    "switch": {"a": ("xstage1.sa", "a1"), "b": ("xstage1.sb", "b1")},
    "first": {"a": ("xstage1.xbufa_mid", None), "b": ("xstage1.xbufb_mid", None)},
    "second": {"a": ("a2", None), "b": ("b2", None)},
    "parity": {"a": ("ina", "gateb"), "b": ("inb", "gatea")},
}

PASSES = (2, 3)
PROBE = ("a3", "b3")

# The loop gate's a half drives path b through the crossed parity switch. Its sensitivity is
# taken against its own path, so that the sign follows the direction of its edge as for every
# other element.
CROSSED = {"gate"}

# Drive: src rises on even edges, which is a falling pass at the array (pass 3). The edges are
# far apart, so that the window of one edge (three transitions either side of its crossing, and
# the parity switch's rising output takes 0.7 ns at ss_cold) ends before the next edge starts.
FIRST_EDGE = 400e-12
HALF_PERIOD = 4.0e-9
RAMP = 50e-12
SETTLE_EDGES = 6

# Differential charge, +q on path a and -q on path b at the same instant. The crossing terms of
# second order cancel in the skew, and the skew of the nominal chain is zero without it.
CHARGE = 0.1e-15
PULSE = 1e-12


class ChainError(RuntimeError):
    pass


def corner_table(name):
    limits = tomllib.loads((ROOT / "signoff" / "atrloopkey.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise ChainError(f"no corner {name} in the limits")


def header(name):
    """Model and corner lines as signoff writes them for a nominal run."""
    corner = corner_table(name)
    options = tomllib.loads((ROOT / "signoff" / "atrloopkey.toml").read_text())["spice"]["options"]
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    sections = {
        "MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner.get('res', 'typ')}",
        "CAP": f"cap_{corner.get('cap', 'typ')}", "HBT": f"hbt_{corner.get('hbt', 'typ')}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".option seed=1 {options}", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n", corner


def cell_lines(given):
    """A signoff run's cells.spice, the only place where the drawn stage comes as its extraction."""
    path = Path(given)
    if not path.is_file():
        raise ChainError(f"{path} is missing; make jitter-check writes it with a nominal single-pass run")
    return path.read_text() + "\n"


def digest(text):
    """Fingerprint of the cells' device lines, the same for xschem's netlists and signoff's copy."""
    bodies = {}
    name = None
    for line in text.splitlines():
        words = line.strip().lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1] if words[1] in CELLS else None
            if name:
                bodies[name] = []
        if name:
            bodies[name].append(" ".join(words[:1] if words[0] == ".ends" else words))
        if words[0] == ".ends":
            name = None
    missing = [cell for cell in CELLS if cell not in bodies]
    if missing:
        raise ChainError(f"no {', '.join(missing)} in the netlist")
    return hashlib.sha256("\n".join(line for cell in CELLS for line in bodies[cell]).encode()).hexdigest()[:16]


def spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted((pdk / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, deck):
    """Run one deck in its folder; any ngspice error is fatal."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    trouble = [line for line in (done.stdout + done.stderr).splitlines()
               if re.search(r"^\s*(error|fatal)\b|timestep too small|aborted|no such vector", line, re.I)]
    if done.returncode != 0 or trouble:
        raise ChainError(f"ngspice failed on {path}: {trouble[:3] or done.returncode}")


def read_columns(path):
    """wrdata with one time column and named vectors."""
    lines = path.read_text().splitlines()
    if not lines:
        raise ChainError(f"{path} is empty")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(names):
            raise ChainError(f"{path}: unparsed line {line!r}")
        for name, word in zip(names, words):
            columns[name].append(float(word))
    return columns


def crossings(time, voltage, level):
    """Every crossing of level, linear between points."""
    found = []
    for index in range(1, len(time)):
        low, high = voltage[index - 1], voltage[index]
        if (low - level) * (high - level) < 0 or (high == level and low != level):
            found.append(time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1]))
    return found


def edge_crossing(time, voltage, level, edge):
    """Crossing of level on a node by the edge-th source edge; every edge crosses every node once."""
    found = crossings(time, voltage, level)
    if len(found) <= edge:
        raise ChainError(f"{len(found)} crossings of {level:.3g} V, edge {edge} wanted")
    return found[edge]


def transition(time, voltage, vdd, middle):
    """10-90 % time of the transition around one 50 % crossing."""
    ends = []
    for level in (0.1 * vdd, 0.9 * vdd):
        found = crossings(time, voltage, level)
        if not found:
            raise ChainError(f"no crossing of {level:.3g} V")
        ends.append(min(found, key=lambda at: abs(at - middle)))
    if not min(ends) < middle < max(ends):
        raise ChainError(f"transition around {middle * 1e9:.4f} ns does not bracket its middle")
    return max(ends) - min(ends)


def edge_time(edge):
    return FIRST_EDGE + edge * HALF_PERIOD


def pass_of(edge):
    return 3 if edge % 2 == 0 else 2


def deck(head, cells, body, control):
    return f"* chain of the loop\n{head}{cells}.include {CHAIN}\n{body}\n.control\n{control}\n.endc\n.end\n"


def source_line(edges):
    stop = edge_time(edges) + HALF_PERIOD
    width = HALF_PERIOD - RAMP
    line = f"vsrc src vss pulse(0 {{vdd}} {FIRST_EDGE - RAMP / 2:.6g} {RAMP:.6g} {RAMP:.6g} {width:.6g} {2 * HALF_PERIOD:.6g})"
    return line, stop


def transient_control(vectors, stop, table):
    """Control block of one chain transient that writes the probed nodes to a table."""
    return (f"set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"save {vectors}\ntran 2p {stop:.6g} 0 10p\nwrdata {table} {vectors}\n")


def nominal(folder, head, cells, vdd):
    """50 % crossing and 10-90 % transition of every element node on a settled rising and falling pass."""
    edges = SETTLE_EDGES + 2
    line, stop = source_line(edges)
    nodes = sorted({node for sides in ELEMENTS.values() for node, _ in sides.values()} | set(PROBE))
    vectors = " ".join(f"v({node})" for node in nodes)
    run(folder, "nominal", deck(head, cells, line, transient_control(vectors, stop, "nominal.txt")))
    columns = read_columns(folder / "nominal.txt")
    time = columns["time"]
    timing = {}
    for pass_number, edge in ((3, SETTLE_EDGES), (2, SETTLE_EDGES + 1)):
        for element, sides in ELEMENTS.items():
            for side, (node, _) in sides.items():
                voltage = columns[f"v({node})"]
                middle = edge_crossing(time, voltage, vdd / 2, edge)
                timing[element, side, pass_number] = (middle - edge_time(edge), transition(time, voltage, vdd, middle))
        ta = edge_crossing(time, columns[f"v({PROBE[0]})"], vdd / 2, edge)
        tb = edge_crossing(time, columns[f"v({PROBE[1]})"], vdd / 2, edge)
        timing["skew", pass_number] = ta - tb
    for element, sides in ELEMENTS.items():
        for side in sides:
            for this, following in ((2, 3), (3, 2)):
                middle, length = timing[element, side, this]
                next_middle, next_length = timing[element, side, following]
                end = middle + INSTANTS[-1] * length
                start = HALF_PERIOD + next_middle + INSTANTS[0] * next_length
                if end >= start:
                    raise ChainError(f"the window of {element} {side} runs into the next edge; lengthen HALF_PERIOD")
    return timing


def slots():
    """Every element, instant and pass gets one edge of its own, after the settling edges.

    Two edges go without charge and show the numerical floor of the skew."""
    plan = [(SETTLE_EDGES, None, 3, None), (SETTLE_EDGES + 1, None, 2, None)]
    edge = SETTLE_EDGES + 2
    for element in ELEMENTS:
        for index in range(len(INSTANTS)):
            for pass_number in (3, 2):
                plan.append((edge, element, pass_number, index))
                edge += 1
    return plan


def injection_sources(plan, timing):
    """One current source for each element and path, a triangle of charge CHARGE on each slot."""
    points = {(element, side): [] for element in ELEMENTS for side in "ab"}
    peak = CHARGE / PULSE
    for edge, element, pass_number, index in plan:
        if element is None:
            continue
        for side, sign in (("a", 1), ("b", -1)):
            middle, transition = timing[element, side, pass_number]
            at = edge_time(edge) + middle + INSTANTS[index] * transition
            points[element, side].append((at, sign * peak))
    lines = []
    for (element, side), pulses in points.items():
        node, far = ELEMENTS[element][side]
        values = ["0 0"]
        for at, amplitude in sorted(pulses):
            values.append(f"{at - PULSE:.6e} 0 {at:.6e} {amplitude:.6e} {at + PULSE:.6e} 0")
        lines.append(f"iinj{element}{side} {far or 'vss'} {node} pwl({' '.join(values)})")
    return lines


def sensitivities(folder, head, cells, vdd, timing):
    plan = slots()
    line, stop = source_line(plan[-1][0] + 2)
    body = "\n".join([line] + injection_sources(plan, timing))
    vectors = " ".join(f"v({node})" for node in PROBE)
    run(folder, "injected", deck(head, cells, body, transient_control(vectors, stop, "injected.txt")))
    columns = read_columns(folder / "injected.txt")
    time = columns["time"]
    found = [crossings(time, columns[f"v({node})"], vdd / 2) for node in PROBE]
    if min(map(len, found)) <= plan[-1][0]:
        raise ChainError(f"{[len(each) for each in found]} crossings at the probes, {plan[-1][0] + 1} edges driven")
    gamma = {}
    floor = []
    for edge, element, pass_number, index in plan:
        skew = found[0][edge] - found[1][edge] - timing["skew", pass_number]
        if element is None:
            floor.append(skew)
        else:
            sign = -1 if element in CROSSED else 1
            gamma[element, pass_number, index] = sign * skew / (2 * CHARGE)
    return gamma, floor


def table(corner, cells, timing, gamma, floor):
    lines = [f"# impulse sensitivities of the skew at {PROBE[0]} and {PROBE[1]}, nominal chain at {corner}",
             "# generated by benches/chain.py, do not edit",
             f"corner = {corner}", f"cells = {digest(cells)}", f"charge_fc = {CHARGE * 1e15:g}"]
    floor_ps = max(abs(value) for value in floor) * 1e12 if floor else math.nan
    lines.append(f"floor_ps = {floor_ps:.6g}")
    lines += [f"instant_{index} = {value:g}" for index, value in enumerate(INSTANTS)]
    for element in ELEMENTS:
        for pass_number in PASSES:
            lines.append(f"transition_{element}_{pass_number} = {timing[element, 'a', pass_number][1]:.6e}")
            for index in range(len(INSTANTS)):
                lines.append(f"gamma_{element}_{pass_number}_{index} = {gamma[element, pass_number, index]:.6e}")
    return "\n".join(lines) + "\n"


def make_table(corner, work, given):
    folder = work / corner
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    head, table_of_corner = header(corner)
    cells = cell_lines(given)
    timing = nominal(folder, head, cells, table_of_corner["vdd"])
    gamma, floor = sensitivities(folder, head, cells, table_of_corner["vdd"], timing)
    return table(corner, cells, timing, gamma, floor)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--work", default=str(ROOT / "build" / "chain"))
    parser.add_argument("--cells", required=True, help="cells.spice of a signoff run")
    arguments = parser.parse_args()
    for corner in arguments.corners:
        try:
            text = make_table(corner, Path(arguments.work), arguments.cells)
        except ChainError as error:
            print(f"chain: {corner}: {error}", file=sys.stderr)
            return 1
        (ROOT / "benches" / f"chain_{corner}.txt").write_text(text)
        print(f"chain: wrote benches/chain_{corner}.txt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
