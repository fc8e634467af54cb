#!/usr/bin/env python3
"""Seeded transient-noise check of the jitter estimate on the nominal chain."""
import argparse
import math
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from atrloopkey import isf, jitter  # noqa: E402
import chain  # noqa: E402

# element inputs on the chain, for the .noise copies
INPUTS = {
    "gate": {"a": "outa", "b": "outb"},
    "switch": {"a": "a1", "b": "b1"},
    "first": {"a": "xstage1.sa", "b": "xstage1.sb"},
    "second": {"a": "xstage1.xbufa_mid", "b": "xstage1.xbufb_mid"},
    "parity": {"a": "gateb", "b": "gatea"},
}

# Sample time of the random sources, well below the time constant of the fastest node, and
# the number of noisy edges of each pass.
SAMPLE = 4e-12
EDGES = 50

# Densities are scaled up for the transient so that the skew stands well above the
# simulator's timing floor. The measured sigma is scaled back by the root of the factor.
SCALE = 16.0


def interpolate(time, voltage, at):
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    fraction = (at - time[low]) / (time[high] - time[low])
    return voltage[low] + fraction * (voltage[high] - voltage[low])


def snap(time):
    """Envelope corners go half a picosecond off the random sources' grid of SAMPLE.

    A corner that falls within a rounding error of a random step gave 'timestep too small'
    at ff_hot."""
    return (math.floor(time / 1e-12) + 0.5) * 1e-12


def copies():
    """The .noise copies of the single-pass deck, so that both read the same elements."""
    text = (ROOT / "benches" / "singlepass.sp").read_text()
    start, end = text.index("\n.else\n"), text.index("\n.endif\n")
    return text[start + len("\n.else\n"):end]


def biases(folder, head, cells, vdd):
    """Input and node of every element at every instant of a settled edge of the nominal chain."""
    nodes = {node for sides in chain.ELEMENTS.values() for node, _ in sides.values()}
    nodes |= {node for sides in INPUTS.values() for node in sides.values()}
    vectors = " ".join(f"v({node})" for node in sorted(nodes))
    line, stop = chain.source_line(chain.SETTLE_EDGES + 2)
    control = (f"set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
               f"save {vectors}\ntran 2p {stop:.6g} 0 10p\nwrdata bias.txt {vectors}\n")
    chain.run(folder, "bias", chain.deck(head, cells, line, control))
    columns = chain.read_columns(folder / "bias.txt")
    time = columns["time"]
    timing, levels = {}, {}
    for pass_number, edge in ((3, chain.SETTLE_EDGES), (2, chain.SETTLE_EDGES + 1)):
        for element, sides in chain.ELEMENTS.items():
            for side, (node, _) in sides.items():
                voltage = columns[f"v({node})"]
                middle = chain.edge_crossing(time, voltage, vdd / 2, edge)
                transition = chain.transition(time, voltage, vdd, middle)
                timing[element, side, pass_number] = (middle - chain.edge_time(edge), transition)
                for index, instant in enumerate(chain.INSTANTS):
                    at = middle + instant * transition
                    levels[element, side, pass_number, index] = (
                        interpolate(time, columns[f"v({INPUTS[element][side]})"], at), interpolate(time, voltage, at))
    return timing, levels


def densities(folder, head, cells, levels):
    """One-sided current noise density of every element at every instant, from .noise on the copies."""
    lines = ["set num_threads=1", "set edges = densities.txt", "echo \"# densities\" > $edges"]
    for pass_number in chain.PASSES:
        for index in range(len(chain.INSTANTS)):
            for element in chain.ELEMENTS:
                for side in "ab":
                    source, node = levels[element, side, pass_number, index]
                    lines.append(f"alter vnz{element}{side} dc = {source:.9g}")
                    lines.append(f"alter vs{element}{side} dc = {node:.9g}")
            for element in chain.ELEMENTS:
                for side in "ab":
                    lines.append(f"noise v(nzsense_{element}{side}) vref lin 2 1e9 2e9")
                    lines.append("let density = onoise_total^2 / 1e9")
                    lines.append(f"echo \"density_{element}_{side}_{pass_number}_{index} = $&density\" >> $edges")
    deck = (f"* noise copies\n{head}{cells}{copies()}\n"
            f".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    (folder / "densities.txt").unlink(missing_ok=True)
    chain.run(folder, "densities", deck)
    return jitter.parse((folder / "densities.txt").read_text())


def estimate(table, found):
    """Variance (s^2) of the skew at the probe from each of the chain's elements, for each pass."""
    result = {}
    for pass_number in chain.PASSES:
        result[pass_number] = {}
        for element in chain.ELEMENTS:
            transition = table[f"transition_{element}_{pass_number}"]
            times = [instant * transition for instant in chain.INSTANTS]
            gamma = [table[f"gamma_{element}_{pass_number}_{index}"] for index in range(len(chain.INSTANTS))]
            variance = 0.0
            for side in "ab":
                density = [found[f"density_{element}_{side}_{pass_number}_{index}"] for index in range(len(chain.INSTANTS))]
                variance += isf.crossing_variance(times, density, gamma)
            result[pass_number][element] = variance
    return result


def noisy(folder, head, cells, vdd, timing, found):
    """Skew at the probe over many edges with seeded random currents on every element node."""
    first = chain.SETTLE_EDGES
    last = first + 2 * EDGES
    line, stop = chain.source_line(last + 2)
    body = [line]
    for element, sides in chain.ELEMENTS.items():
        for side, (node, far) in sides.items():
            points = ["0 0"]
            previous = 0.0
            for edge in range(first, last):
                pass_number = chain.pass_of(edge)
                middle, transition = timing[element, side, pass_number]
                base = chain.edge_time(edge) + middle
                times = [snap(base + instant * transition) for instant in chain.INSTANTS]
                values = [math.sqrt(SCALE * found[f"density_{element}_{side}_{pass_number}_{index}"] / (2 * SAMPLE))
                          for index in range(len(times))]
                if times[0] - SAMPLE <= previous:
                    raise chain.ChainError(f"the windows of {element} {side} overlap at edge {edge}")
                previous = times[-1] + SAMPLE
                points.append(f"{times[0] - SAMPLE:.6e} 0")
                points += [f"{at:.6e} {value:.6e}" for at, value in zip(times, values)]
                points.append(f"{times[-1] + SAMPLE:.6e} 0")
            body.append(f"venv{element}{side} env{element}{side} 0 pwl({' '.join(points)})")
            body.append(f"vrnd{element}{side} rnd{element}{side} 0 trrandom(2 {SAMPLE:g} 0 1 0)")
            body.append(f"bnz{element}{side} {far or 'vss'} {node} i = v(env{element}{side}) * v(rnd{element}{side})")
    vectors = " ".join(f"v({node})" for node in chain.PROBE)
    control = (f"set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
               f"save {vectors}\ntran {SAMPLE:g} {stop:.6g} 0 {SAMPLE:g}\nwrdata noisy.txt {vectors}\n")
    chain.run(folder, "noisy", chain.deck(head, cells, "\n".join(body), control))
    columns = chain.read_columns(folder / "noisy.txt")
    found_a = chain.crossings(columns["time"], columns[f"v({chain.PROBE[0]})"], vdd / 2)
    found_b = chain.crossings(columns["time"], columns[f"v({chain.PROBE[1]})"], vdd / 2)
    if min(len(found_a), len(found_b)) < last:
        raise chain.ChainError(f"{len(found_a)} and {len(found_b)} crossings at the probes, {last} wanted")
    skews = {pass_number: [] for pass_number in chain.PASSES}
    for edge in range(first, last):
        skews[chain.pass_of(edge)].append(found_a[edge] - found_b[edge])
    return {pass_number: statistics.stdev(values) / math.sqrt(SCALE) for pass_number, values in skews.items()}


def check(corner, work, given):
    folder = work / corner
    folder.mkdir(parents=True, exist_ok=True)
    chain.spiceinit(folder)
    head, settings = chain.header(corner)
    cells = chain.cell_lines(given)
    table = jitter.parse_table((ROOT / "benches" / f"chain_{corner}.txt").read_text())
    if table["cells"] != chain.digest(cells):
        raise chain.ChainError(f"benches/chain_{corner}.txt belongs to other cells; run python3 benches/chain.py {corner}")
    vdd = settings["vdd"]
    timing, levels = biases(folder, head, cells, vdd)
    found = densities(folder, head, cells, levels)
    expected = estimate(table, found)
    measured = noisy(folder, head, cells, vdd, timing, found)
    return expected, measured


def rst_table(header, rows):
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def document(corners, work):
    """doc/jitter_check.rst from the results of each corner."""
    sigmas, shares = [], []
    digests = []
    for corner in corners:
        result = jitter.parse_table((work / f"{corner}.txt").read_text())
        if result["cells"] not in digests:
            digests.append(result["cells"])
        for pass_number, edge in ((2, "rising"), (3, "falling")):
            estimate_ps = result[f"estimate_pass{pass_number}_ps"]
            transient_ps = result[f"transient_pass{pass_number}_ps"]
            sigmas.append((corner, f"{pass_number} ({edge})", f"{estimate_ps:.3f}", f"{transient_ps:.3f}",
                           f"{transient_ps / estimate_ps:.2f}"))
            shares.append((corner, f"{pass_number} ({edge})")
                          + tuple(f"{result[f'share_{element}_pass{pass_number}_pct']:.1f}" for element in chain.ELEMENTS))
    text = TEXT.format(cells=", ".join(digests), edges=EDGES, error=100 / math.sqrt(2 * EDGES),
                       sample=SAMPLE * 1e12, scale=SCALE, root=math.sqrt(SCALE),
                       sigmas=rst_table(("Corner", "Pass", "Estimate (ps)", "Transient (ps)", "Ratio"), sigmas),
                       shares=rst_table(("Corner", "Pass") + tuple(f"{element} (%)" for element in chain.ELEMENTS), shares))
    (ROOT / "doc" / "jitter_check.rst").write_text(text)


TEXT = """Jitter estimate check
=====================

.. This file is generated by benches/jitter_check.py (make jitter-check). Edit the generator.

The single-pass bench estimates the jitter of one pass from .noise, because the kit's devices
are silent in a transient. Each element's white current-noise density at a series of instants
along its edge is weighted by the impulse sensitivity of the skew between the paths at those
instants, and the variance is the sum over the instants of (S / 2) gamma^2 dt. The sensitivities
come from the nominal chain of benches/chain.spice, where a charge of +0.1 fC on one path and
-0.1 fC on the other is put on an element's node at one instant of each edge (benches/chain.py,
tables benches/chain_*.txt). The chain is built as the core. The last array stage drives the
launched loop gate, the arbiter behind its two isolation buffers and the controller's
oscillator buffers. The loop gate drives 12.6 fF of return route on each path into the crossed
parity switch, and the parity switch drives four array stages. Every array
stage is the drawn stage, and the wiring inside and between stages comes with its extraction.

This check runs the same chain again with a seeded random current (ngspice trrandom, gaussian,
held for {sample:g} ps) on every element node of both paths: the loop gate output (gatea), the
parity switch output (ina), and in stage 1 the switch output (xstage1.sa), the middle node of
the buffer (xstage1.xbufa_mid) and the stage output (a2). Each current follows the element's own .noise
density along its edge, so the transient sees the noise that the estimate assumes, and nothing
outside the instants of the estimate. The densities are scaled by {scale:g} to lift the skew
above the simulator's timing floor, and the measured sigma is divided by {root:g}. We drive
{edges} rising and {edges} falling passes through the chain and take the sigma of the skew
between a3 and b3 at vdd/2 for each.

Both figures are from the cells of a nominal single-pass run at tt. The loop gate, the arbiter
and the stages are their capacitance-only extraction, while the parity switch, the shaping and
isolation buffers and the .noise copies of the elements are schematic netlists. The kit's
nominal models are used at each corner, without mismatch. The figures were made by the steps
of ``make jitter-check``, each corner in a process of its own, on the cells with digest
{cells} (benches/chain.py).
The estimate is the sum over the chain's ten element nodes, each counted once.

{sigmas}

The transient sigma of {edges} edges carries a statistical error of about {error:.0f} %. A ratio near 1
shows that the sensitivities, the factor of 2 between a one-sided density and the charge
variance, and the sum over the instants agree with a direct simulation. It does not test the
.noise densities themselves, which the transient takes from the estimate.

Each element's share of the estimated variance, both paths together, is given below. These
shares hold for the chain's single stage. The single-pass bench weights the stage elements by
the 32 stages of the array.

{shares}
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--work", default=str(ROOT / "build" / "jitter_check"))
    parser.add_argument("--cells", required=True, help="cells.spice of a signoff run, as for benches/chain.py")
    parser.add_argument("--document", action="store_true", help="write doc/jitter_check.rst from earlier results")
    arguments = parser.parse_args()
    work = Path(arguments.work)
    try:
        if arguments.document:
            document(arguments.corners, work)
            return 0
        for corner in arguments.corners:
            parts, measured = check(corner, work, arguments.cells)
            lines = [f"cells = {chain.digest(chain.cell_lines(arguments.cells))}"]
            for pass_number in chain.PASSES:
                total = sum(parts[pass_number].values())
                expected = math.sqrt(total)
                lines.append(f"estimate_pass{pass_number}_ps = {expected * 1e12:.6g}")
                lines.append(f"transient_pass{pass_number}_ps = {measured[pass_number] * 1e12:.6g}")
                lines += [f"share_{element}_pass{pass_number}_pct = {part / total * 100:.6g}"
                          for element, part in parts[pass_number].items()]
                print(f"{corner} pass {pass_number}: estimate {expected * 1e12:.4f} ps, "
                      f"transient {measured[pass_number] * 1e12:.4f} ps, ratio {measured[pass_number] / expected:.3f}, "
                      + ", ".join(f"{element} {part / total * 100:.1f} %" for element, part in parts[pass_number].items()))
            (work / f"{corner}.txt").write_text("\n".join(lines) + "\n")
    except (chain.ChainError, jitter.EdgeError, isf.SensitivityError, OSError, KeyError) as error:
        print(f"jitter_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
