#!/usr/bin/env python3
"""Model bench: element Monte Carlo, skew gain, dead zone and jitter at one corner, then the population rates."""
import concurrent.futures
import dataclasses
import json
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from atrloopkey import deadzone, jitter, keystore, probability, puf, rates  # noqa: E402
import chain  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COLUMNS = puf.COLUMNS

# Monte Carlo sizes and the population
RETURN_COPIES = 40
# The return copy's edges are spaced as for a chain of four stages, because the loop gate's
# slow rising output into the return route and the parity switch takes about two stage delays.
RETURN_SPAN = 4
ARBITER_COPIES = 32
ARBITER_CHUNK = 8
INSTANCES = 256
CHALLENGES = 256
DRAWS = 8
WORKERS = 8

# Kit sections that have a mismatch twin
MISMATCH_LIBS = ("MOSlv", "MOShv", "RES", "CAP", "HBT")

# Temperatures of the flip comparison, at the typical process and supply
COLD = -40
HOT = 85

# Enrolment of a key at every process, temperature and supply
ENROLMENT = (27.0, 1.2)

# Element transients stop at most 20 ps apart. Against 2 ps steps that moves each delay by
# about 1 ps, but alike in every copy (0.06 ps rms between copies), so the spread is kept.
MC_STEP = 20e-12
GAIN_STEP = 5e-12
ARBITER_STEP = 10e-12
RAMP = 50e-12

# Gain chain: eight stages, odd parity, with stage 4 straight for the element edges
GAIN_BITS = (1, 0, 1, 1, 0, 0, 1, 1)
GAIN_SKEWS_PS = (20.0, -20.0, 5.0, -5.0)
NOISE_STAGE = 4
NOISE_COPY = 2

# Arbiter search: brackets of applied skew, ps. The last stage of a copy moves the skew at outa
# and outb by several ps from the applied one, so a copy's brackets are wide.
NOMINAL_BRACKET = (-30.0, 30.0)
MC_HALF_BRACKET = 25.0
RESOLUTION_PS = 0.1


class BenchError(RuntimeError):
    pass


# Environment and header

@dataclasses.dataclass
class Setting:
    corner: str
    process: str
    vdd: float
    vddd: float
    temp: float
    seed: int
    folder: Path
    header: Path
    netlist: Path


def environment(values):
    """The corner of this run from the SIGNOFF_ variables; a missing or garbled one is refused."""
    def need(name):
        text = values.get(f"SIGNOFF_{name}", "").strip()
        if not text:
            raise BenchError(f"SIGNOFF_{name} is not set")
        return text

    def number(name):
        text = need(name)
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"SIGNOFF_{name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"SIGNOFF_{name} is not finite: {text!r}")
        return value

    # a run without samples gets no seed and simulates with the header's seed 1
    seed_text = values.get("SIGNOFF_SEED", "").strip() or "1"
    if not re.fullmatch(r"[0-9]+", seed_text) or int(seed_text) < 1:
        raise BenchError(f"SIGNOFF_SEED is not a positive integer: {seed_text!r}")
    return Setting(corner=need("CORNER"), process=need("PROCESS"), vdd=number("VDD"), vddd=number("VDDD"),
                   temp=number("TEMP"), seed=int(seed_text), folder=Path(need("DIR")),
                   header=Path(need("HEADER")), netlist=Path(need("NETLIST")))


LIB_LINE = re.compile(r"^(\.lib\s+\S*corner(" + "|".join(MISMATCH_LIBS) + r")\.lib\s+)(\w+)$", re.I)


def header_for(text, mismatch=False, seed=None, temp=None):
    """The run's header, with the corner's mismatch sections, another seed or another temperature.

    A header without its MOSlv section, its .temp line or, where a seed is set, its seed option
    is refused, since the edit would otherwise go silently missing.
    """
    lines = []
    sections = set()
    seeded = heated = False
    for line in text.splitlines():
        words = line.strip()
        match = LIB_LINE.match(words)
        if match:
            sections.add(match.group(2).lower())
            if mismatch and not match.group(3).endswith("_mismatch"):
                line = f"{match.group(1)}{match.group(3)}_mismatch"
        if re.match(r"\.option\b", words, re.I) and seed is not None:
            line, count = re.subn(r"\bseed\s*=\s*\d+", f"seed={seed}", line)
            if count != 1:
                raise BenchError(f"the header's option line holds {count} seeds: {words!r}")
            seeded = True
        if re.match(r"\.temp\b", words, re.I):
            if heated:
                raise BenchError("the header sets the temperature twice")
            heated = True
            if temp is not None:
                line = f".temp {temp:g}"
        lines.append(line)
    if "moslv" not in sections:
        raise BenchError("the header loads no cornerMOSlv.lib section")
    if not heated:
        raise BenchError("the header has no .temp line")
    if seed is not None and not seeded:
        raise BenchError("the header has no seed option")
    return "\n".join(lines) + "\n"


# Waveforms

def crossing_times(time_points, voltage, level, directions):
    """Times at which voltage crosses level, linear between points, in the expected order.

    directions lists "rise" and "fall" for every crossing that the node must make. A node that
    crosses more or fewer times, or the other way, is refused.
    """
    time_points = np.asarray(time_points, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time_points.ndim != 1 or time_points.shape != voltage.shape or time_points.size < 2:
        raise BenchError(f"a waveform needs matching time and voltage columns, not {time_points.shape} "
                         f"and {voltage.shape}")
    if not (np.all(np.isfinite(time_points)) and np.all(np.isfinite(voltage))):
        raise BenchError("a waveform holds NaN or an infinite value")
    if np.any(np.diff(time_points) <= 0):
        raise BenchError("a waveform's time does not rise")
    above = voltage > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
        found.append(("rise" if voltage[index] > voltage[index - 1] else "fall",
                      _crossing(time_points, voltage, level, index)))
    seen = [direction for direction, _ in found]
    if seen != list(directions):
        raise BenchError(f"{len(seen)} crossings ({' '.join(seen) or 'none'}) where {' '.join(directions)} "
                         "was expected")
    return np.array([at for _, at in found])


def _crossing(time_points, voltage, level, index):
    """Crossing between points index - 1 and index, on the cubic through the four points around it.

    The transients stop up to 20 ps apart, and a straight line between two points of an edge
    misses its crossing by about 0.1 ps, differently in every copy; the cubic by a few fs.
    """
    before, after = time_points[index - 1], time_points[index]
    share = (level - voltage[index - 1]) / (voltage[index] - voltage[index - 1])
    linear = before + share * (after - before)
    window = slice(max(0, index - 2), min(len(time_points), index + 2))
    if window.stop - window.start < 4:
        return linear
    span = after - before
    coefficients = np.polyfit((time_points[window] - before) / span, voltage[window] - level, 3)
    roots = [root.real for root in np.roots(coefficients) if abs(root.imag) < 1e-9 and 0 <= root.real <= 1]
    if len(roots) != 1:
        return linear
    return before + roots[0] * span


def read_table(path):
    """wrdata columns as arrays."""
    try:
        return {name: np.array(values) for name, values in chain.read_columns(path).items()}
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


def node_times(table, node, level, directions):
    try:
        return crossing_times(table["time"], table[f"v({node})"], level, directions)
    except KeyError:
        raise BenchError(f"no v({node}) in the simulation's table") from None
    except BenchError as error:
        raise BenchError(f"{node}: {error}") from None


def check_level(table, node, expected, vdd):
    """A static net, such as a switch gate net, must sit at its rail from the start."""
    value = table[f"v({node})"][0]
    if abs(value - expected) > 0.1 * vdd:
        raise BenchError(f"{node} starts at {value:.3f} V, not at {expected:.3f} V")


# Simulation

class Runner:
    def __init__(self, setting):
        self.setting = setting
        self.header = setting.header.read_text()
        self.times = {}
        chain.spiceinit(setting.folder)

    def deck(self, title, header, body, control):
        cells = f".include {self.setting.netlist}\n"
        if not re.search(r"^\.subckt\s+sg13g2_buf_2\b", self.setting.netlist.read_text(), re.I | re.M):
            cells += f".include {STDCELLS}\n"
        return f"* {title}\n{header}{cells}{body}\n.control\n{control}.endc\n.end\n"

    def run(self, step, name, text):
        """One deck; its wall time adds to its step, since decks of a step may run side by side."""
        start_wall = time.monotonic()
        try:
            chain.run(self.setting.folder, name, text)
        except chain.ChainError as error:
            raise BenchError(str(error)) from None
        spent = self.times.setdefault(step, [None, 0.0])
        spent[1] += time.monotonic() - start_wall


def nodesets(levels):
    """.nodeset lines from (node, level in V), a few to a line."""
    entries = [f"v({node})={level:.6g}" for node, level in levels]
    return "\n".join(".nodeset " + " ".join(entries[start:start + 6]) for start in range(0, len(entries), 6))


def switch_levels(prefix, selected, vdd):
    on = vdd if selected else 0.0
    return [(f"{prefix}.sel_a", on), (f"{prefix}.sel_b", on), (f"{prefix}.selb_a", vdd - on),
            (f"{prefix}.selb_b", vdd - on)]


def stage_levels(prefix, vdd, selected=None, inputs_high=True):
    """Rest levels of a drawn stage's inner nets, named as in its extraction, with the gate nets
    when the select holds still."""
    rest = vdd if inputs_high else 0.0
    levels = [(f"{prefix}.sa", rest), (f"{prefix}.sb", rest), (f"{prefix}.xbufa_mid", vdd - rest),
              (f"{prefix}.xbufb_mid", vdd - rest)]
    if selected is not None:
        on = vdd if selected else 0.0
        levels += [(f"{prefix}.xswitch_sel_a", on), (f"{prefix}.xswitch_sel_b", on),
                   (f"{prefix}.xswitch_selb_a", vdd - on), (f"{prefix}.xswitch_selb_b", vdd - on)]
    return levels


def transient_control(vectors, stop, step, table):
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             f"save {' '.join(vectors)}", f"tran {step:.6g} {stop:.6g}", f"wrdata {table} {' '.join(vectors)}"]
    return "\n".join(lines) + "\n"


# 1. Stage Monte Carlo

STAGE_CHAINS = 25
CHAIN_STAGES = 4


def half_period(setting, stages):
    """Time for one edge to cross a chain of stages at the corner, with room to settle."""
    slow = {"ss": 1.8, "ff": 0.8}.get(setting.process, 1.0)
    return (0.35e-9 + stages * 0.15e-9) * slow


def stage_chain(stages, vdd):
    """Shaping buffers, stages under test with their selects from kit buffers, and a loading stage."""
    lines = [".subckt stagechain src sel vdd vddd vss",
             "rpa src pa 2k", "rpb src pb 2k", "cpa pa vss 0.5f", "cpb pb vss 0.5f",
             "xpreva pa a0 vdd vss dbuf", "xprevb pb b0 vdd vss dbuf"]
    levels = [("pa", vdd), ("pb", vdd), ("a0", vdd), ("b0", vdd), ("xpreva.mid", 0.0), ("xprevb.mid", 0.0)]
    for stage in range(stages):
        following = stage + 1
        lines += [f"xdrive{stage} c{stage} sel vddd vss sg13g2_buf_2",
                  f"xstage{stage} a{stage} b{stage} a{following} b{following} c{stage} vdd vss stage"]
        # the select nets change between the transients, so they get no nodeset
        levels += [(f"a{following}", vdd), (f"b{following}", vdd)] + stage_levels(f"xstage{stage}", vdd)
    end = stages
    lines += [f"xload a{end} b{end} na nb vss vdd vss stage", "cna na vss 4f", "cnb nb vss 4f",
              ".ends stagechain"]
    levels += [("na", vdd), ("nb", vdd)] + stage_levels("xload", vdd, False)
    return "\n".join(lines) + "\n", levels


def temperature_tag(temperature):
    return f"{temperature:g}".replace("-", "m")


@dataclasses.dataclass(frozen=True)
class Condition:
    temperature: float
    vdd: float
    vddd: float

    @property
    def tag(self):
        return f"{temperature_tag(self.temperature)}_{self.vdd:g}".replace(".", "p")


def conditions(setting):
    """The corner's own condition first, then the others that the model reads with its mismatch."""
    own = Condition(setting.temp, setting.vdd, setting.vddd)
    if setting.corner == "tt":
        return [own, Condition(COLD, setting.vdd, setting.vddd), Condition(HOT, setting.vdd, setting.vddd)]
    return [own, Condition(ENROLMENT[0], ENROLMENT[1], ENROLMENT[1])]


def element_control(vectors, stop, name, select, conditions):
    """Transients at each condition, first with the select low and then high, in one session.

    The circuit is read once, so every copy keeps its mismatch at every condition. The sources
    follow the supplies, which alter sets.
    """
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             f"save {' '.join(vectors)}"]
    for condition in conditions:
        tag = condition.tag
        lines += [f"option temp={condition.temperature:g}", f"alter vsup dc={condition.vdd:g}",
                  f"alter vdig dc={condition.vddd:g}",
                  f"alter {select} dc=0", f"tran {MC_STEP:.6g} {stop:.6g}",
                  f"wrdata {name}_straight_{tag}.txt {' '.join(vectors)}", "destroy all",
                  f"alter {select} dc={condition.vddd:g}", f"tran {MC_STEP:.6g} {stop:.6g}",
                  f"wrdata {name}_crossed_{tag}.txt {' '.join(vectors)}", "destroy all"]
    return "\n".join(lines) + "\n"


def stage_deck(runner, header, conditions):
    vdd = runner.setting.vdd
    half = half_period(runner.setting, CHAIN_STAGES)
    fall, rise = 0.1e-9, 0.1e-9 + half
    chain_text, chain_levels = stage_chain(CHAIN_STAGES, vdd)
    body = [".option noopiter", chain_text, "vsup vdd 0 {vdd}", "vdig vddd 0 {vddd}", "vgnd vss 0 0",
            f"vshape shape vss pwl(0 1 {fall:.6g} 1 {fall + RAMP:.6g} 0 {rise:.6g} 0 {rise + RAMP:.6g} 1)",
            "bsrc src vss v = v(shape) * v(vdd)",
            "vsel sel vss 0"]
    levels = []
    for copy in range(STAGE_CHAINS):
        body.append(f"x{copy} src sel vdd vddd vss stagechain")
        levels += [(f"x{copy}.{node}", level) for node, level in chain_levels]
    body.append(nodesets(levels))
    vectors = [f"v(x{copy}.{node})" for copy in range(STAGE_CHAINS)
               for node in [f"{side}{stage}" for stage in range(CHAIN_STAGES + 1) for side in "ab"]
               + [f"xstage{stage}.xswitch_sel_{side}" for stage in range(CHAIN_STAGES) for side in "ab"]]
    control = element_control(vectors, rise + half, "stage", "vsel", conditions)
    return runner.deck("stage Monte Carlo", header, "\n".join(body), control)


def stage_delays(folder, tag, vdd, half):
    """Eight delays (ps) of every stage under test, in the model's column order."""
    straight = read_table(folder / f"stage_straight_{tag}.txt")
    crossed = read_table(folder / f"stage_crossed_{tag}.txt")
    rows = []
    for copy in range(STAGE_CHAINS):
        for stage in range(CHAIN_STAGES):
            prefix = f"x{copy}"
            row = {}
            for table, selected, routes in ((straight, False, (("straight_a", "a", "a"), ("straight_b", "b", "b"))),
                                            (crossed, True, (("crossed_ab", "a", "b"), ("crossed_ba", "b", "a")))):
                for net in ("sel_a", "sel_b"):
                    check_level(table, f"{prefix}.xstage{stage}.xswitch_{net}", vdd if selected else 0.0, vdd)
                for name, source, sink in routes:
                    start = node_times(table, f"{prefix}.{source}{stage}", vdd / 2, ("fall", "rise"))
                    end = node_times(table, f"{prefix}.{sink}{stage + 1}", vdd / 2, ("fall", "rise"))
                    delay = (end - start) * 1e12
                    if not np.all((delay > 0) & (delay < half * 0.5e12)):
                        raise BenchError(f"chain {copy} stage {stage}: {name} delays {delay} ps lie outside "
                                         "their window")
                    row[f"{name}_fall"], row[f"{name}_rise"] = delay
            rows.append([row[column] for column in COLUMNS])
    return np.array(rows)


# 2. Return element Monte Carlo

RETURN_COPY = """\
.subckt returncopy src launch_source par_source vdd vddd vss
* last array stage, straight, its inputs shaped like a stage's outputs
rla src la 2k
rlb src lb 2k
cla la vss 0.5f
clb lb vss 0.5f
xshapea la pa vdd vss dbuf
xshapeb lb pb vdd vss dbuf
xlast pa pb outa outb vss vdd vss stage
* array output loads: the arbiter's own buffers and the controller's oscillator buffers
xisolatea outa arbitera vdd vss isobuf
xisolateb outb arbiterb vdd vss isobuf
xosca osca outa vddd vss sg13g2_buf_1
xoscb oscb outb vddd vss sg13g2_buf_1
* launch net held by one strong kit buffer, as at the controller boundary
rlaunch launch_source launch_in 200
xlaunch launch launch_in vddd vss sg13g2_buf_8
xgate outa outb launch launch gatea gateb vdd vss loopgate
* return route
croutea gatea vss 12.6f
crouteb gateb vss 12.6f
* parity switch, its select from a kit buffer
xpardrive par par_source vddd vss sg13g2_buf_2
xparity gatea gateb ina inb par vdd vss tgswitch
* first array stage as the load, and the second stage's input wire after it
xfirst ina inb fa fb vss vdd vss stage
cfa fa vss 4f
cfb fb vss 4f
.ends returncopy
"""


def return_deck(runner, header, conditions):
    vdd = runner.setting.vdd
    half = half_period(runner.setting, RETURN_SPAN)
    launch, fall = 0.1e-9, 0.1e-9 + half
    rise = fall + half
    body = [".option noopiter", RETURN_COPY, "vsup vdd 0 {vdd}", "vdig vddd 0 {vddd}", "vgnd vss 0 0",
            f"vshape shape vss pwl(0 1 {fall:.6g} 1 {fall + RAMP:.6g} 0 {rise:.6g} 0 {rise + RAMP:.6g} 1)",
            "bsrc src vss v = v(shape) * v(vdd)",
            f"vlaunchshape launch_shape vss pwl(0 0 {launch:.6g} 0 {launch + RAMP:.6g} 1)",
            "blaunch launch_source vss v = v(launch_shape) * v(vddd)",
            "vpar par_source vss 0"]
    levels = []
    for copy in range(RETURN_COPIES):
        body.append(f"x{copy} src launch_source par_source vdd vddd vss returncopy")
        prefix = f"x{copy}"
        levels += [(f"{prefix}.{node}", vdd) for node in "la lb pa pb outa outb arbitera arbiterb".split()]
        levels += [(f"{prefix}.{node}", 0.0) for node in
                   "xshapea.mid xshapeb.mid xisolatea.mid xisolateb.mid launch xlaunch.net1 gatea gateb ina inb fa "
                   "fb".split()]
        levels += stage_levels(f"{prefix}.xlast", vdd, False)
        # the first stage rests with its inputs low behind the launched gate
        levels += stage_levels(f"{prefix}.xfirst", vdd, False, inputs_high=False)
    body.append(nodesets(levels))
    vectors = [f"v(x{copy}.{node})" for copy in range(RETURN_COPIES)
               for node in ("ina", "inb", "outa", "outb", "launch", "xparity.sel_a", "xparity.sel_b")]
    control = element_control(vectors, rise + half, "return", "vpar", conditions)
    return runner.deck("return element Monte Carlo", header, "\n".join(body), control)


def return_delays(folder, tag, vdd, half):
    """Eight return delays (ps) and the launch offset s (ps) at both parities of every copy.

    s is phi(1) - dosc, the launch input's skew from launch to the route's start less the
    skew that the return adds for a rising array edge, because launch stands in for that one
    return. At par = 0 route A starts at ina, at par = 1 at inb.
    """
    straight = read_table(folder / f"return_straight_{tag}.txt")
    crossed = read_table(folder / f"return_crossed_{tag}.txt")
    rows, offsets = [], []
    for copy in range(RETURN_COPIES):
        prefix = f"x{copy}"
        row, launch_skew = {}, {}
        for table, selected, routes in ((straight, False, (("straight_a", "outa", "a"), ("straight_b", "outb", "b"))),
                                        (crossed, True, (("crossed_ab", "outa", "b"), ("crossed_ba", "outb", "a")))):
            for net in ("sel_a", "sel_b"):
                check_level(table, f"{prefix}.xparity.{net}", vdd if selected else 0.0, vdd)
            gate = {side: node_times(table, f"{prefix}.in{side}", vdd / 2, ("fall", "rise", "fall")) for side in "ab"}
            node_times(table, f"{prefix}.launch", vdd / 2, ("rise",))
            launch_skew[selected] = (gate["a"][0] - gate["b"][0]) * 1e12
            for name, source, sink in routes:
                start = node_times(table, f"{prefix}.{source}", vdd / 2, ("fall", "rise"))
                delay = (gate[sink][1:] - start) * 1e12
                if not np.all((delay > 0) & (delay < half * 0.5e12)):
                    raise BenchError(f"return copy {copy}: {name} delays {delay} ps lie outside their window")
                row[f"{name}_fall"], row[f"{name}_rise"] = delay
        rows.append([row[column] for column in COLUMNS])
        offsets.append((launch_skew[False] - (row["straight_a_rise"] - row["straight_b_rise"]),
                        -launch_skew[True] - (row["crossed_ab_rise"] - row["crossed_ba_rise"])))
    return np.array(rows), np.array(offsets)


# 3. Skew gain and the element edges of the jitter estimate

def gain_copy(bits, vdd):
    """One chain: two skewed sources, len(bits) stages, the array output loads and the return."""
    stages = len(bits)
    lines = [".subckt gaincopy srca srcb high low launch_source vdd vddd vss",
             "rsa srca pa 2k", "rsb srcb pb 2k", "cpa pa vss 0.5f", "cpb pb vss 0.5f",
             "xshapea pa a0 vdd vss dbuf", "xshapeb pb b0 vdd vss dbuf"]
    levels = [("pa", vdd), ("pb", vdd), ("a0", vdd), ("b0", vdd), ("xshapea.mid", 0.0), ("xshapeb.mid", 0.0)]
    for stage, bit in enumerate(bits):
        following = stage + 1
        lines += [f"xsel{stage} c{stage} {'high' if bit else 'low'} vddd vss sg13g2_buf_2",
                  f"xstage{stage} a{stage} b{stage} a{following} b{following} c{stage} vdd vss stage"]
        levels += [(f"a{following}", vdd), (f"b{following}", vdd), (f"c{stage}", vdd * bit),
                   (f"xsel{stage}.net1", vdd * bit)]
        levels += stage_levels(f"xstage{stage}", vdd, bit)
    parity = sum(bits) % 2
    end = stages
    lines += [f"xisolatea a{end} arbitera vdd vss isobuf", f"xisolateb b{end} arbiterb vdd vss isobuf",
              f"xosca osca a{end} vddd vss sg13g2_buf_1", f"xoscb oscb b{end} vddd vss sg13g2_buf_1",
              "rlaunch launch_source launch_in 200", "xlaunch launch launch_in vddd vss sg13g2_buf_8",
              f"xgate a{end} b{end} launch launch gatea gateb vdd vss loopgate",
              "croutea gatea vss 12.6f", "crouteb gateb vss 12.6f",
              f"xpardrive par {'high' if parity else 'low'} vddd vss sg13g2_buf_2",
              "xparity gatea gateb ina inb par vdd vss tgswitch",
              "xfirst ina inb fa fb low vdd vss stage", "cfa fa vss 4f", "cfb fb vss 4f", ".ends gaincopy"]
    levels += [("gatea", 0.0), ("gateb", 0.0), ("ina", 0.0), ("inb", 0.0), ("launch", vdd), ("fa", 0.0),
               ("fb", 0.0), ("par", vdd * parity)]
    levels += stage_levels("xfirst", vdd, False, inputs_high=False)
    levels += switch_levels("xparity", parity, vdd)
    return "\n".join(lines) + "\n", levels


# element nodes of each side, each with the node that drives it
def element_nodes(side):
    other = "b" if side == "a" else "a"
    stage = NOISE_STAGE
    parity_input = f"gate{other}" if sum(GAIN_BITS) % 2 else f"gate{side}"
    return {
        "gate": (f"gate{side}", f"{side}{len(GAIN_BITS)}"),
        "switch": (f"xstage{stage}.s{side}", f"{side}{stage}"),
        "first": (f"xstage{stage}.xbuf{side}_mid", f"xstage{stage}.s{side}"),
        "second": (f"{side}{stage + 1}", f"xstage{stage}.xbuf{side}_mid"),
        "parity": (f"in{side}", parity_input),
    }


def gain_deck(runner, header, half_period):
    vdd = runner.setting.vdd
    copy_text, copy_levels = gain_copy(GAIN_BITS, vdd)

    # The first edge waits 0.6 ns, so that the instants three transitions ahead of the loop
    # gate's slow rising output (0.43 ns a transition at ff_hot) stay inside the transient.
    fall, rise = 0.6e-9, 0.6e-9 + half_period
    body = [copy_text, "vsup vdd 0 {vdd}", "vdig vddd 0 {vddd}", "vgnd vss 0 0",
            "vhigh high vss {vddd}", "vlow low vss 0",
            "vlaunch launch_source vss {vddd}",
            f"vsrca srca vss pwl(0 {{vdd}} {fall:.6g} {{vdd}} {fall + RAMP:.6g} 0 {rise:.6g} 0 "
            f"{rise + RAMP:.6g} {{vdd}})"]
    levels = []
    for copy, skew_ps in enumerate(GAIN_SKEWS_PS):
        shift = skew_ps * 1e-12
        body.append(f"vsrcb{copy} srcb{copy} vss pwl(0 {{vdd}} {fall + shift:.6g} {{vdd}} "
                    f"{fall + shift + RAMP:.6g} 0 {rise + shift:.6g} 0 {rise + shift + RAMP:.6g} {{vdd}})")
        body.append(f"x{copy} srca srcb{copy} high low launch_source vdd vddd vss gaincopy")
        levels += [(f"x{copy}.{node}", level) for node, level in copy_levels]
    body.append(nodesets(levels))
    end = len(GAIN_BITS)
    nodes = {f"x{copy}.{node}" for copy in range(len(GAIN_SKEWS_PS))
             for node in ("a0", "b0", f"a{end}", f"b{end}", "ina", "inb")}
    nodes |= {f"x{NOISE_COPY}.{node}" for side in "ab" for pair in element_nodes(side).values() for node in pair}
    control = transient_control([f"v({node})" for node in sorted(nodes)], rise + half_period, GAIN_STEP, "gain.txt")
    return runner.deck("skew gain chain, nominal", header, "\n".join(body), control)


def skew_gains(table, vdd):
    """Gain per pass at each skew size and edge, from the chain's stages and its return.

    The gain is taken between the copies of opposite skew, so an offset common to both drops
    out. A pass is 32 stages and one return.
    """
    half = vdd / 2
    end = len(GAIN_BITS)
    crossed = sum(GAIN_BITS) % 2
    skews = []
    for copy in range(len(GAIN_SKEWS_PS)):
        prefix = f"x{copy}"
        start = {side: node_times(table, f"{prefix}.{side}0", half, ("fall", "rise")) for side in "ab"}
        out = {side: node_times(table, f"{prefix}.{side}{end}", half, ("fall", "rise")) for side in "ab"}
        back = {side: node_times(table, f"{prefix}.in{side}", half, ("rise", "fall")) for side in "ab"}
        # skew of the route launched on rail a against the one on rail b
        route_a, route_b = ("b", "a") if crossed else ("a", "b")
        skews.append(((start["a"] - start["b"]) * 1e12, (out[route_a] - out[route_b]) * 1e12,
                      (back["a"] - back["b"]) * 1e12))
    skews = np.array(skews)
    result = {}
    for size in sorted({abs(value) for value in GAIN_SKEWS_PS}):
        plus, minus = GAIN_SKEWS_PS.index(size), GAIN_SKEWS_PS.index(-size)
        span = skews[plus] - skews[minus]
        for edge, name in enumerate(("fall", "rise")):
            chain_gain = span[1][edge] / span[0][edge]
            return_gain = span[2][edge] / span[1][edge]
            if chain_gain <= 0 or return_gain <= 0:
                raise BenchError(f"the chain turns a {size:g} ps skew round ({name}): gains {chain_gain:g}, "
                                 f"{return_gain:g}")
            stage_gain = chain_gain ** (1 / end)
            result[name, size] = (stage_gain, return_gain, stage_gain ** puf.STAGES * return_gain)
    return result


def element_edges(table, vdd, instants):
    """Transition of every element node and the input and node voltages at each instant.

    Pass 2 rises at the array and pass 3 falls. The chain's falling edge is the pass 3 edge of
    the stages and, through the return, the pass 2 edge of the loop gate and the parity switch.
    """
    half = vdd / 2
    crossing = {"switch": {3: 0, 2: 1}, "first": {3: 0, 2: 1}, "second": {3: 0, 2: 1},
                "parity": {2: 0, 3: 1}, "gate": {2: 0, 3: 1}}
    edges = {f"instant_{index}": value for index, value in enumerate(instants)}
    samples = {}
    times = table["time"]
    for side in "ab":
        for element, (node, driver) in element_nodes(side).items():
            name = f"x{NOISE_COPY}.{node}"
            voltage = table[f"v({name})"]
            found = chain.crossings(list(times), list(voltage), half)
            if len(found) != 2:
                raise BenchError(f"{name} crosses half the supply {len(found)} times, not twice")
            for pass_number in (2, 3):
                middle = found[crossing[element][pass_number]]
                try:
                    transition = chain.transition(list(times), list(voltage), vdd, middle)
                except chain.ChainError as error:
                    raise BenchError(f"{name}: {error}") from None
                edges[f"transition_{element}_{side}_{pass_number}"] = transition
                at = middle + np.array(instants) * transition
                if at[0] < times[0] or at[-1] > times[-1]:
                    raise BenchError(f"the instants of {name} run past the transient")
                samples[element, side, pass_number] = (
                    np.interp(at, times, table[f"v(x{NOISE_COPY}.{driver})"]), np.interp(at, times, voltage))
    return edges, samples


# 4. Arbiter dead zone

ARBITER_COPY = """\
.subckt arbitercopy plus minus vdd vddd vss
* sources of a and b, b late by v(plus) ps on the first rising edge and v(minus) ps on the second
bsrca srca vss v = {{vdd}} * ({ramp_a})
bsrcb srcb vss v = {{vdd}} * ({ramp_b})
rsrca srca ina 2k
rsrcb srcb inb 2k
* last array stage, straight, and the arbiter's own buffers
xlast ina inb outa outb vss vdd vss stage
xisolatea outa a vdd vss isobuf
xisolateb outb b vdd vss isobuf
xdut a b q1 q2 vdd vss arbiter
* controller buffers on the array outputs and the arbiter outputs
xosca osca outa vddd vss sg13g2_buf_1
xoscb oscb outb vddd vss sg13g2_buf_1
xreada read1 q1 vddd vss sg13g2_buf_1
xreadb read2 q2 vddd vss sg13g2_buf_1
* launched loop gate, its return route and the parity switch, straight
xgate outa outb vdd vdd gatea gateb vdd vss loopgate
croutea gatea vss 12.6f
crouteb gateb vss 12.6f
xparity gatea gateb loopa loopb vss vdd vss tgswitch
.ends arbitercopy
"""


def ramp(at, width):
    return f"min(max((time - ({at})) / {width:.6g}, 0), 1)"


def arbiter_deck(runner, header, copies, brackets, rounds, scale, first_copy=0):
    """Edges of every copy by bisection, both edges in one transient.

    The first rising edge of a transient is aimed at e_plus (q1) and the second at e_minus (q2);
    a and b fall together between them. Each copy's skews are DC sources, so that a new trial
    needs no reload and every copy keeps its mismatch. Round 0 tries the outer ends of both
    brackets, where q1 and q2 must read high. The closing brackets are echoed at the end as
    bracket_N = lo1 hi1 lo2 hi2, with N the copy's index in this deck.
    """
    vdd = runner.setting.vdd
    # a q that rises takes 0.6 ns from the inputs at tt, more near an edge
    first = 0.15e-9
    settle = 1.1e-9 * scale
    down = first + settle + 0.1e-9 * scale
    # The isolation buffers fall slowly, since their pull-up into the middle node is weak (about
    # 0.55 ns at tt, longer at ss_cold), so the second edge waits for them.
    second = down + {"ss": 1.8e-9}.get(runner.setting.process, 1.2e-9) * scale
    stop = second + settle + 0.05e-9
    ramp_a = f"{ramp(first, RAMP)} - {ramp(down, RAMP)} + {ramp(second, RAMP)}"
    ramp_b = (f"{ramp(f'{first:.6g} + v(plus) * 1e-12', RAMP)} - {ramp(down, RAMP)} + "
              f"{ramp(f'{second:.6g} + v(minus) * 1e-12', RAMP)}")
    body = [ARBITER_COPY.format(ramp_a=ramp_a, ramp_b=ramp_b), "vsup vdd 0 {vdd}", "vdig vddd 0 {vddd}",
            "vgnd vss 0 0"]
    (low1, high1), (low2, high2) = brackets
    for copy in range(copies):
        body += [f"vplus{copy} plus{copy} vss {high1:.6g}", f"vminus{copy} minus{copy} vss {low2:.6g}",
                 f"x{copy} plus{copy} minus{copy} vdd vddd vss arbitercopy"]
    # Both outputs start high, a pair that no decision leaves, so an unwritten slave shows.
    body.append(".ic " + " ".join(f"v(x{copy}.q1)={{vdd}} v(x{copy}.q2)={{vdd}}" for copy in range(copies)))

    half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    reads = ((first + settle - 0.25e-9 * scale, first + settle), (second + settle - 0.25e-9 * scale, second + settle))
    lines = ["set num_threads=1",
             "save " + " ".join(f"v(x{copy}.{node})" for copy in range(copies) for node in ("outa", "outb", "q1", "q2"))]
    for copy in range(copies):
        lines += [f"let lo1_{copy} = {low1:.6g}", f"let hi1_{copy} = {high1:.6g}",
                  f"let lo2_{copy} = {low2:.6g}", f"let hi2_{copy} = {high2:.6g}",
                  f"echo \"skew_ps,q1_v,q2_v,supply_v\" > arbiter_trials_{first_copy + copy}.csv",
                  f"echo \"applied_ps,measured_ps\" > arbiter_applied_{first_copy + copy}.csv"]
    lines += ["let round = 0", f"while round < {rounds + 1}"]
    for copy in range(copies):
        lines += ["  if round = 0",
                  f"    let try1_{copy} = hi1_{copy}", f"    let try2_{copy} = lo2_{copy}",
                  "  else",
                  f"    let try1_{copy} = (lo1_{copy} + hi1_{copy}) / 2",
                  f"    let try2_{copy} = (lo2_{copy} + hi2_{copy}) / 2",
                  "  end",
                  f"  alter vplus{copy} dc = $&try1_{copy}", f"  alter vminus{copy} dc = $&try2_{copy}"]
    lines.append(f"  tran {ARBITER_STEP:.6g} {stop:.6g}")
    for copy in range(copies):
        prefix = f"x{copy}"
        for trial, (early, late) in enumerate(reads, 1):
            names = [f"ta{trial}", f"tb{trial}", f"early1_{trial}", f"late1_{trial}", f"early2_{trial}",
                     f"late2_{trial}"]
            lines += [f"  let {name} = -1" for name in names]
            lines += [f"  meas tran ta{trial} when v({prefix}.outa)={half:.6g} rise={trial}",
                      f"  meas tran tb{trial} when v({prefix}.outb)={half:.6g} rise={trial}",
                      f"  meas tran early1_{trial} find v({prefix}.q1) at={early:.6g}",
                      f"  meas tran late1_{trial} find v({prefix}.q1) at={late:.6g}",
                      f"  meas tran early2_{trial} find v({prefix}.q2) at={early:.6g}",
                      f"  meas tran late2_{trial} find v({prefix}.q2) at={late:.6g}"]
            for name in names:
                lines += [f"  if {name} < -0.5", f"    echo \"Error: {name} of arbiter copy {copy} was not read\"",
                          "    quit", "  end"]
            settled = (f"(abs(late1_{trial} - early1_{trial}) < {low:.6g}) & (abs(late2_{trial} - early2_{trial}) "
                       f"< {low:.6g}) & ((late1_{trial} < {low:.6g}) | (late1_{trial} > {high:.6g})) & "
                       f"((late2_{trial} < {low:.6g}) | (late2_{trial} > {high:.6g}))")
            bracket_low, bracket_high = (f"lo1_{copy}", f"hi1_{copy}") if trial == 1 else (f"lo2_{copy}", f"hi2_{copy}")
            output = f"late{trial}_{trial}"
            tried = f"try{trial}_{copy}"
            # q1 is high above e_plus, q2 below e_minus
            above, below = (bracket_high, bracket_low) if trial == 1 else (bracket_low, bracket_high)
            # A q still moving at the read is near its edge and steers the bracket by its late
            # level. Only settled trials are written, for the copy's measured skew.
            lines += [f"  let skew = (tb{trial} - ta{trial}) * 1e12",
                      f"  if {settled}",
                      f"    echo \"$&skew,$&late1_{trial},$&late2_{trial},{vdd:g}\" >> arbiter_trials_{first_copy + copy}.csv",
                      f"    echo \"$&{tried},$&skew\" >> arbiter_applied_{first_copy + copy}.csv",
                      "  else",
                      "    if round = 0",
                      f"      echo \"Error: arbiter copy {copy} did not settle at the end of its bracket\"",
                      "      quit",
                      "    end",
                      "  end",
                      f"  if (round = 0) & ({output} < {half:.6g})",
                      f"    echo \"Error: arbiter copy {copy} reads no q{trial} at the outer end of its bracket\"",
                      "    quit",
                      "  end",
                      f"  if {output} > {half:.6g}",
                      f"    let {above} = {tried}",
                      "  else",
                      f"    let {below} = {tried}",
                      "  end"]
    lines += ["  destroy $curplot", "  let round = round + 1", "end"]
    for copy in range(copies):
        lines.append(f"echo \"bracket_{copy} = $&lo1_{copy} $&hi1_{copy} $&lo2_{copy} $&hi2_{copy}\"")
    control = "\n".join(lines) + "\n"
    return runner.deck("arbiter dead zone", header, "\n".join(body), control)


# A copy's closing brackets as the deck echoes them, applied skew in ps. echo prints six
# digits, so bracket ends and applied skews are compared to ECHO_PS.
BRACKET_LINE = re.compile(r"bracket_(\d+) = (\S+) (\S+) (\S+) (\S+)")
ECHO_PS = 1e-3


def arbiter_brackets(path, copies):
    """Closing brackets (copies, 4) from a deck's log, refused unless every copy has exactly one."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("bracket_"):
            continue
        match = BRACKET_LINE.fullmatch(line)
        try:
            copy, values = int(match.group(1)), [float(word) for word in match.groups()[1:]]
        except (AttributeError, ValueError):
            raise BenchError(f"{path.name}: garbled bracket line {line!r}") from None
        if not 0 <= copy < copies or copy in found or not all(map(math.isfinite, values)):
            raise BenchError(f"{path.name}: garbled bracket line {line!r}")
        found[copy] = values
    missing = [copy for copy in range(copies) if copy not in found]
    if missing:
        raise BenchError(f"{path.name} has no bracket of arbiter copy {missing[0]}")
    return np.array([found[copy] for copy in range(copies)])


def arbiter_zones(folder, logs, start):
    """Dead zone of every copy from its closing brackets, with logs as (log name, copies) in copy order.

    A trial whose q still moves at its read steers the bisection but is not written, so the
    trials alone would put an edge midway to the next settled trial. Each edge is therefore the
    middle of its bracket of applied skew, taken to outa and outb by a straight line through the
    copy's settled trials, measured against applied skew. The line averages out the measured
    skew's 0.2 ps of timestep noise, and it keeps the last stage's skew gain (about 0.99 at tt),
    which a single mean offset would turn into 0.1 ps more half-width. start is the deck's first
    ((lo1, hi1), (lo2, hi2)).
    """
    brackets = np.vstack([arbiter_brackets(folder / f"{name}.log", count) for name, count in logs])
    (inner1, _), (_, inner2) = start
    zones = []
    for copy, (low1, high1, low2, high2) in enumerate(brackets):
        where = f"arbiter copy {copy}"
        width = max(high1 - low1, high2 - low2)
        if low1 > high1 or low2 > high2:
            raise BenchError(f"{where}: a bracket has its ends reversed")
        if width > RESOLUTION_PS + ECHO_PS:
            raise BenchError(f"{where}: a bracket is {width:.3g} ps wide, not closed to {RESOLUTION_PS:g} ps")
        # round 0 checked the outer ends, and an inner end that never moved has the edge beyond it
        if low1 < inner1 + ECHO_PS or high2 > inner2 - ECHO_PS:
            raise BenchError(f"{where}: an edge lies beyond the inner end of its bracket")
        if (low1 + high1) / 2 <= (low2 + high2) / 2:
            raise BenchError(f"{where}: q1 rises below the skew where q2 falls, so the outputs are swapped")

        try:
            skew, q1, q2, supply = deadzone.read_sweep(folder / f"arbiter_trials_{copy}.csv")
            high_q1 = deadzone.levels("q1", q1, supply) > 0.5
            high_q2 = deadzone.levels("q2", q2, supply) > 0.5
            applied = np.loadtxt(folder / f"arbiter_applied_{copy}.csv", delimiter=",", skiprows=1, ndmin=2)
        except deadzone.DeadZoneError as error:
            raise BenchError(f"{where}: {error}") from None
        except (OSError, ValueError) as error:
            raise BenchError(f"{where}: unreadable applied skews: {error}") from None
        if applied.shape != (len(skew), 2) or not np.allclose(applied[:, 1], skew, atol=ECHO_PS):
            raise BenchError(f"{where}: its applied skews do not match its trials")
        if np.ptp(applied[:, 0]) < 1.0:
            raise BenchError(f"{where}: its settled trials span less than 1 ps of applied skew")

        # The bisection moved hi1 to every trial with q1 high and lo2 to every one with q2 high.
        if np.any(applied[high_q1, 0] < high1 - ECHO_PS) or np.any(applied[high_q2, 0] > low2 + ECHO_PS):
            raise BenchError(f"{where}: its trials disagree with its brackets")
        slope, intercept = np.polyfit(applied[:, 0], applied[:, 1], 1)
        zones.append(deadzone.DeadZone(e_plus=float(intercept + slope * (low1 + high1) / 2),
                                       e_minus=float(intercept + slope * (low2 + high2) / 2)))
    return zones


def rounds_for(width):
    return max(1, math.ceil(math.log2(width / RESOLUTION_PS)))


# 5. Jitter

# The stage's switch and buffers sit here as their schematic cells. The drawn stage has the
# same devices and its extraction adds only capacitance, which no noise source sees.
NOISE_COPIES = """\
* loop gate with launch high, driven on its feedback input
vnzgatea nzgate_fba vss 0
vnzgateb nzgate_fbb vss 0
xnzgatea nzgate_fba vss vdd vdd nzgate_a nzgate_idlea vdd vss loopgate
xnzgateb vss nzgate_fbb vdd vdd nzgate_idleb nzgate_b vdd vss loopgate
vsgatea nzgate_a vss 0
vsgateb nzgate_b vss 0
hsgatea nzsense_gatea vss vsgatea 1
hsgateb nzsense_gateb vss vsgateb 1
* stage switch, straight
vnzswitcha nzswitch_ina vss 0
vnzswitchb nzswitch_inb vss 0
xnzswitcha nzswitch_ina vss nzswitch_a nzswitch_idlea vss vdd vss tgswitch
xnzswitchb vss nzswitch_inb nzswitch_idleb nzswitch_b vss vdd vss tgswitch
vsswitcha nzswitch_a vss 0
vsswitchb nzswitch_b vss 0
hsswitcha nzsense_switcha vss vsswitcha 1
hsswitchb nzsense_switchb vss vsswitchb 1
* parity switch, driven from a loop gate output
vnzparitya nzparity_ina vss 0
vnzparityb nzparity_inb vss 0
xnzparitya nzparity_ina vss nzparity_a nzparity_idlea vss vdd vss tgswitch
xnzparityb vss nzparity_inb nzparity_idleb nzparity_b vss vdd vss tgswitch
vsparitya nzparity_a vss 0
vsparityb nzparity_b vss 0
hsparitya nzsense_paritya vss vsparitya 1
hsparityb nzsense_parityb vss vsparityb 1
* first buffer inverter, sensed at the middle node by its name in dbuf
vnzfirsta nzfirst_ina vss 0
vnzfirstb nzfirst_inb vss 0
xnzfirsta nzfirst_ina nzfirst_outa vdd vss dbuf
xnzfirstb nzfirst_inb nzfirst_outb vdd vss dbuf
vsfirsta xnzfirsta.mid vss 0
vsfirstb xnzfirstb.mid vss 0
hsfirsta nzsense_firsta vss vsfirsta 1
hsfirstb nzsense_firstb vss vsfirstb 1
* second buffer inverter, driven on the middle node
xnzseconda vss nzsecond_a vdd vss dbuf
xnzsecondb vss nzsecond_b vdd vss dbuf
vnzseconda xnzseconda.mid vss 0
vnzsecondb xnzsecondb.mid vss 0
vsseconda nzsecond_a vss 0
vssecondb nzsecond_b vss 0
hsseconda nzsense_seconda vss vsseconda 1
hssecondb nzsense_secondb vss vssecondb 1
"""


def noise_body():
    return ("vsup vdd 0 {vdd}\nvgnd vss 0 0\n* .noise refers its input to a source with an AC value\n"
            "vref ref vss 0 ac 1\n" + NOISE_COPIES)


def noise_alters(samples, pass_number, index):
    lines = []
    for (element, side, number), (driven, held) in samples.items():
        if number == pass_number:
            lines += [f"alter vnz{element}{side} dc = {driven[index]:.6g}",
                      f"alter vs{element}{side} dc = {held[index]:.6g}"]
    return lines


def noise_deck(runner, header, samples, count):
    """.noise at the quasi-static points of every element's edge; each density goes to noise_densities.txt."""
    lines = ["set num_threads=1", "echo \"# .noise densities of the element copies, A^2/Hz\" > noise_densities.txt"]
    for pass_number in (2, 3):
        for index in range(count):
            lines += noise_alters(samples, pass_number, index)
            for element in jitter.EDGES_PER_PASS:
                for side in jitter.SIDES:
                    lines += [f"noise v(nzsense_{element}{side}) vref lin 2 1e9 2e9",
                              "let density = onoise_total^2 / 1e9",
                              f"echo \"density_{element}_{side}_{pass_number}_{index} = $&density\" >> "
                              "noise_densities.txt",
                              "destroy all"]
    return runner.deck("element noise at the edge instants", header, noise_body(), "\n".join(lines) + "\n")


# Static noise: each device's density from the inverse of ten years up, at the same instants
STATIC_LOW_HZ = 1 / (10 * 365.25 * 24 * 3600)
STATIC_SWEEP = (1e-9, 1e9, 4)  # first and last frequency, points a decade


def device_listing_deck(runner, header):
    control = ("set num_threads=1\nnoise v(nzsense_switcha) vref dec 1 1e6 1e7 1\nsetplot noise1\ndisplay\n")
    return runner.deck("device noise vectors", header, noise_body(), control)


def device_vectors(log_text):
    """The device-total noise vectors of every element copy, {(element, side): [names]}."""
    names = set(re.findall(r"^\s*(onoise_[^\s:]+)\s*:", log_text, re.M))
    vectors = {}
    for element in jitter.EDGES_PER_PASS:
        for side in jitter.SIDES:
            own = sorted(name for name in names if f".xnz{element}{side}." in name)
            # a source of a device is named after the device's total
            totals = [name for name in own if not any(name != other and name.startswith(other + "_") for other in own)]
            if not totals:
                raise BenchError(f"no device noise vectors of the {element} {side} copy in the .noise listing")
            vectors[element, side] = totals
    return vectors


def static_deck(runner, header, samples, count, vectors):
    start, stop, points = STATIC_SWEEP
    lines = ["set num_threads=1", "set appendwrite"]
    for pass_number in jitter.PASSES:
        for index in range(count):
            lines += noise_alters(samples, pass_number, index)
            for element in jitter.EDGES_PER_PASS:
                for side in jitter.SIDES:
                    names = " ".join(f'"{name}"' for name in vectors[element, side])
                    lines += [f"noise v(nzsense_{element}{side}) vref dec {points} {start:g} {stop:g} 1",
                              "setplot noise1",
                              f"wrdata static_{element}_{side}_{pass_number}.txt {names}",
                              "destroy all"]
    return runner.deck("device noise spectra at the edge instants", header, noise_body(), "\n".join(lines) + "\n")


def static_spectra(folder, vectors, count):
    """Frequencies and {(element, side, pass): {device: [instant][frequency]}} in A^2/Hz."""
    start, stop, points = STATIC_SWEEP
    length = round(math.log10(stop / start) * points) + 1
    frequencies = None
    spectra = {}
    for (element, side), names in vectors.items():
        for pass_number in jitter.PASSES:
            path = folder / f"static_{element}_{side}_{pass_number}.txt"
            try:
                data = np.loadtxt(path, ndmin=2)
            except (OSError, ValueError) as error:
                raise BenchError(f"cannot read {path.name}: {error}") from None
            if data.shape != (count * length, 2 * len(names)):
                raise BenchError(f"{path.name} has shape {data.shape}, not {(count * length, 2 * len(names))}")
            here = data[:length, 0]
            if frequencies is None:
                frequencies = here
            if not np.allclose(data[:, 0::2], np.tile(frequencies, count)[:, None], rtol=1e-6):
                raise BenchError(f"{path.name} holds another frequency grid")
            spectra[element, side, pass_number] = {
                name: (data[:, 2 * column + 1].reshape(count, length) ** 2).tolist()
                for column, name in enumerate(names)}
    return frequencies.tolist(), spectra


def static_covariances(sensitivities, frequencies, spectra, high):
    """Model covariances (ps^2) of each element's rising and falling column offsets, and of each pass."""
    raw = {}
    for element in jitter.EDGES_PER_PASS:
        for side in jitter.SIDES:
            by_pass = {number: spectra[element, side, number] for number in jitter.PASSES}
            try:
                raw[element, side] = np.array(jitter.static_covariance(
                    sensitivities, frequencies, by_pass, element, STATIC_LOW_HZ, high)) * 1e24
            except jitter.EdgeError as error:
                raise BenchError(f"static noise: {error}") from None
    # the return's rising column carries the falling edges of the gate and the parity switch,
    # which are the pass 3 edges of the estimate
    swap = np.array([[0, 1], [1, 0]])
    flicker = {
        "switch": {side: raw["switch", side] for side in jitter.SIDES},
        "buffer": {side: raw["first", side] + raw["second", side] for side in jitter.SIDES},
        "parity": {side: swap @ raw["parity", side] @ swap for side in jitter.SIDES},
        "gate": {side: swap @ raw["gate", side] @ swap for side in jitter.SIDES},
    }
    per_pass = {number: math.sqrt(sum(jitter.EDGES_PER_PASS[element] * raw[element, side][index, index]
                                      for element in jitter.EDGES_PER_PASS for side in jitter.SIDES))
                for index, number in enumerate(jitter.PASSES)}
    return {element: {side: matrix.tolist() for side, matrix in sides.items()} for element, sides in flicker.items()}, \
        per_pass


def sensitivity_table(setting, corner):
    """The committed impulse-sensitivity table of a corner, and a note when its cells differ."""
    source = ROOT / "benches" / f"chain_{corner}.txt"
    try:
        table = jitter.parse_table(source.read_text())
        cells = chain.digest(setting.netlist.read_text())
    except OSError as error:
        raise BenchError(f"cannot read {source}: {error.strerror}") from None
    except (jitter.EdgeError, chain.ChainError) as error:
        raise BenchError(f"{source.name}: {error}") from None
    if table.get("corner") != corner:
        raise BenchError(f"{source.name} was made at {table.get('corner')}, not at {corner}")
    notes = []
    # The gain must still reach the rates when a cell changes, so a table of other cells is
    # used with a note rather than stopping the bench.
    if table.get("cells") != cells:
        notes.append(f"{source.name} was made for cells {table.get('cells')} and these are {cells}, so the "
                     f"jitter uses sensitivities of other cells; run python3 benches/chain.py {corner}")
    return table, source.name, notes


# Model

def parameter_file(path, corner, temperature, stage, ret, offsets, gain, jitter_ps, zone, source, flicker=None):
    data = {
        "corner": corner, "temperature_c": temperature, "columns": list(COLUMNS),
        "stage": stage.round(4).tolist(), "return": ret.round(4).tolist(),
        "launch_offset_ps": offsets.round(4).tolist(),
        "skew_gain": gain, "jitter_ps": jitter_ps,
        "dead_zone_ps": zone["dead_zone_ps"], "decision_point_ps": zone["decision_point_ps"],
        "arbiter_edges_ps": zone["arbiter_edges_ps"].round(4).tolist(), "source": source,
    }
    if flicker is not None:
        data["flicker_ps"] = flicker
    path.write_text(json.dumps(data, indent=1) + "\n")
    try:
        return puf.load_parameters(path)
    except puf.ParameterError as error:
        raise BenchError(str(error)) from None


def dosc_sigma(parameters, seed):
    rng = np.random.default_rng(seed)
    instances = puf.draw_instances(parameters, INSTANCES, rng)
    challenges = puf.draw_challenges(CHALLENGES, rng)
    return float(np.std(puf.dosc_table(instances.stage, instances.ret, challenges)))


# Bench

class Parallel:
    """Decks of one corner run side by side, one ngspice thread each."""

    def __init__(self, runner):
        self.runner = runner
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)

    def start(self, step, name, text):
        return self.pool.submit(self.runner.run, step, name, text)

    @staticmethod
    def wait(*futures):
        for future in futures:
            future.result()


def element_results(setting, conditions):
    folder = setting.folder
    results = {}
    for condition in conditions:
        tag = condition.tag
        scaled = dataclasses.replace(setting, vdd=condition.vdd)
        stage = stage_delays(folder, tag, condition.vdd, half_period(scaled, CHAIN_STAGES))
        ret, offsets = return_delays(folder, tag, condition.vdd, half_period(scaled, RETURN_SPAN))
        results[condition] = (stage, ret, offsets)
    return results


def bench(setting):
    runner = Runner(setting)
    parallel = Parallel(runner)
    figures = {}
    notes = []
    nominal = header_for(runner.header)
    mismatch = header_for(runner.header, mismatch=True, seed=setting.seed)
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall_start = time.monotonic()

    # 1 to 4 side by side: element Monte Carlo at every condition, gain, arbiter, device listing
    own_conditions = conditions(setting)
    elements_run = [parallel.start("stage", "stage", stage_deck(runner, mismatch, own_conditions)),
                    parallel.start("return", "return", return_deck(runner, mismatch, own_conditions))]
    # The other decks run beside the element Monte Carlo, so their time scales come from the
    # process. The gain chain's leaves room for eight drawn stages (134 ps each at tt), the
    # return and three transitions after the return's last edge. The arbiter's is a little
    # above its own settling at tt.
    stage_scale = {"ss": 2.8}.get(setting.process, 1.6)
    scale = {"ss": 1.75}.get(setting.process, 1.05)
    gain_run = parallel.start("gain", "gain",
                              gain_deck(runner, nominal, stage_scale * (len(GAIN_BITS) + 4) * 0.1e-9 + 0.3e-9))
    arbiter_run = parallel.start("arbiter", "arbiter_nominal",
                                 arbiter_deck(runner, nominal, 1, (NOMINAL_BRACKET, NOMINAL_BRACKET),
                                              rounds_for(NOMINAL_BRACKET[1] - NOMINAL_BRACKET[0]), scale))
    listing_run = parallel.start("noise", "noise_devices", device_listing_deck(runner, nominal))

    # 4: arbiter Monte Carlo around the nominal edges, in chunks with their own seeds
    Parallel.wait(arbiter_run)
    center = arbiter_zones(setting.folder, [("arbiter_nominal", 1)], (NOMINAL_BRACKET, NOMINAL_BRACKET))[0]
    for copy_file in [*setting.folder.glob("arbiter_trials_*.csv"), *setting.folder.glob("arbiter_applied_*.csv")]:
        copy_file.rename(copy_file.with_name(copy_file.name.replace("arbiter_", "arbiter_nominal_")))
    brackets = ((center.e_plus - MC_HALF_BRACKET, center.e_plus + MC_HALF_BRACKET),
                (center.e_minus - MC_HALF_BRACKET, center.e_minus + MC_HALF_BRACKET))
    chunks = []
    for first in range(0, ARBITER_COPIES, ARBITER_CHUNK):
        seeded = header_for(runner.header, mismatch=True, seed=setting.seed + 7919 * (first // ARBITER_CHUNK))
        chunks.append(parallel.start("arbiter", f"arbiter_mc{first // ARBITER_CHUNK}",
                                     arbiter_deck(runner, seeded, ARBITER_CHUNK, brackets,
                                                  rounds_for(2 * MC_HALF_BRACKET), scale, first)))

    # 5: jitter and static noise at the element edges of the gain chain
    Parallel.wait(gain_run, listing_run)
    table = read_table(setting.folder / "gain.txt")
    gains = skew_gains(table, setting.vdd)
    per_pass = np.array([value[2] for value in gains.values()])
    gain = float(np.exp(np.log(per_pass).mean()))
    figures["skew_gain"] = gain
    figures["skew_gain_min"] = float(per_pass.min())
    figures["skew_gain_max"] = float(per_pass.max())
    figures["stage_gain"] = float(np.exp(np.mean([np.log(value[0]) for value in gains.values()])))
    figures["return_gain"] = float(np.exp(np.mean([np.log(value[1]) for value in gains.values()])))

    sensitivities, table_name, table_notes = sensitivity_table(setting, setting.corner)
    notes += table_notes
    instants = jitter.instants(sensitivities, "the sensitivity table")
    edges, samples = element_edges(table, setting.vdd, instants)
    vectors = device_vectors((setting.folder / "noise_devices.log").read_text())
    for stale in setting.folder.glob("static_*.txt"):
        stale.unlink()
    noise_runs = [parallel.start("noise", "noise", noise_deck(runner, nominal, samples, len(instants))),
                  parallel.start("noise", "static", static_deck(runner, nominal, samples, len(instants), vectors))]

    Parallel.wait(*elements_run)
    elements = element_results(setting, own_conditions)
    stage, ret, offsets = elements[own_conditions[0]]
    figures["stage_delay_ps"] = float(stage.mean())
    figures["stage_sigma_ps"] = float(stage.std(axis=0, ddof=1).mean())
    figures["stage_difference_sigma_ps"] = float(np.std(stage[:, 0] - stage[:, 2], ddof=1))
    figures["return_delay_ps"] = float(ret.mean())
    figures["return_sigma_ps"] = float(ret.std(axis=0, ddof=1).mean())
    figures["launch_offset_sigma_ps"] = float(np.std(offsets[:, 0], ddof=1))
    figures["launch_offset_par1_sigma_ps"] = float(np.std(offsets[:, 1], ddof=1))
    pass_ns = (puf.STAGES * stage.mean() + ret.mean()) / 1000

    Parallel.wait(*noise_runs)
    try:
        edges.update(jitter.parse((setting.folder / "noise_densities.txt").read_text()))
        pass_rise, _ = jitter.pass_jitter(edges, sensitivities, 2)
        pass_fall, _ = jitter.pass_jitter(edges, sensitivities, 3)
    except jitter.EdgeError as error:
        raise BenchError(f"jitter: {error}") from None
    jitter_ps = math.sqrt((pass_rise**2 + pass_fall**2) / 2) * 1e12
    notes.append(f"the jitter is a .noise estimate weighted by the impulse sensitivities of {table_name}")
    figures["jitter_estimate_rise_ps"] = pass_rise * 1e12
    figures["jitter_estimate_fall_ps"] = pass_fall * 1e12
    figures["jitter_estimate_ps"] = jitter_ps

    # static noise up to the inverse of the shortest readout, N_min oscillations
    readout_ns = puf.passes_to_decision(puf.N_MIN) * pass_ns
    frequencies, spectra = static_spectra(setting.folder, vectors, len(instants))
    flicker, static_pass = static_covariances(sensitivities, frequencies, spectra, 1e9 / readout_ns)
    static_ps = math.sqrt((static_pass[2] ** 2 + static_pass[3] ** 2) / 2)
    figures["static_band_high_mhz"] = 1e3 / readout_ns
    figures["static_pass_ps"] = static_ps
    notes.append(f"static noise is each device's .noise density from {STATIC_LOW_HZ:.3g} Hz (ten years) to "
                 f"{1e3 / readout_ns:.3g} MHz, the inverse of a readout to N_min, with amplitudes added over the "
                 "instants of an edge and the rising and falling edges of a device taken as moving together")

    Parallel.wait(*chunks)
    chunk_logs = [(f"arbiter_mc{first // ARBITER_CHUNK}", ARBITER_CHUNK)
                  for first in range(0, ARBITER_COPIES, ARBITER_CHUNK)]
    copy_zones = arbiter_zones(setting.folder, chunk_logs, brackets)
    # The arbiter bench takes skew as b behind a, and phi is a behind b, so the edges change
    # sign and swap, with the lower edge in phi at -e_plus.
    copy_edges = np.array([(-each.e_plus, -each.e_minus) for each in copy_zones])
    zone = {"dead_zone_ps": center.half_width, "decision_point_ps": -center.decision_point,
            "arbiter_edges_ps": copy_edges}
    figures["dead_zone_ps"] = zone["dead_zone_ps"]
    figures["decision_point_ps"] = zone["decision_point_ps"]

    # spread of the instances' dead zones, in phi
    points, widths = copy_edges.mean(axis=1), (copy_edges[:, 1] - copy_edges[:, 0]) / 2
    figures["decision_point_sigma_ps"] = float(np.std(points, ddof=1))
    figures["dead_zone_mc_mean_ps"] = float(widths.mean())
    figures["dead_zone_mc_sigma_ps"] = float(np.std(widths, ddof=1))
    figures["dead_zone_mc_point_correlation"] = float(np.corrcoef(points, widths)[0, 1])
    notes.append(f"dead_zone_ps and decision_point_ps are the nominal arbiter's, and the instances draw both edges "
                 f"from the closing brackets of {len(copy_edges)} mismatch copies, whose spread is printed as "
                 "decision_point_sigma_ps and dead_zone_mc, with decision points in phi (a behind b)")
    parallel.pool.shutdown()
    cpu_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner.times["simulation"] = [(cpu_end.ru_utime + cpu_end.ru_stime) - (cpu_start.ru_utime + cpu_start.ru_stime),
                                  time.monotonic() - wall_start]

    # model files of every condition, each with the corner's gain, dead zone, jitter and static noise
    source = (f"benches/model.py at {setting.corner}, seed {setting.seed}: {STAGE_CHAINS * CHAIN_STAGES} stages "
              f"in chains of {CHAIN_STAGES} and {RETURN_COPIES} return-element mismatch copies (launch offsets at "
              f"par 0 and 1), nominal {len(GAIN_BITS)}-stage gain chain, arbiter bisection nominal and "
              f"{ARBITER_COPIES} mismatch copies at outa and outb, .noise jitter and static noise on {table_name}")
    files = {}
    for condition in own_conditions:
        other_stage, other_ret, other_offsets = elements[condition]
        name = f"model_{setting.corner}.json" if condition == own_conditions[0] else \
            f"model_{setting.corner}_{condition.tag}.json"
        files[condition] = parameter_file(
            setting.folder / name, setting.corner, condition.temperature,
            other_stage, other_ret, np.concatenate([other_offsets[:, 0], other_offsets[:, 1]]), gain, jitter_ps,
            zone, f"{source}, elements at {condition.temperature:g} C and {condition.vdd:g} V", flicker)
    if len(own_conditions) > 1:
        notes.append("the files of the other conditions carry the skew gain, dead zone, jitter and static noise "
                     f"of {setting.temp:g} C and {setting.vdd:g} V, because those decks run at the corner only")
    start = time.process_time()
    figures.update(rates_at_corner(files[own_conditions[0]], setting.seed))
    figures["mismatch_to_jitter_model"] = figures["dosc_sigma_ps"] / 2 / jitter_ps
    figures["mismatch_to_jitter_static"] = figures["dosc_sigma_ps"] / 2 / math.hypot(jitter_ps, static_ps)

    if setting.corner == "tt":
        for condition in own_conditions[1:]:
            tag = temperature_tag(condition.temperature)
            other_stage = elements[condition][0]
            figures[f"stage_delay_{tag}c_ps"] = float(other_stage.mean())
            figures[f"stage_mismatch_correlation_{tag}c"] = float(
                np.corrcoef(stage[:, 0] - stage[:, 2], other_stage[:, 0] - other_stage[:, 2])[0, 1])
        cold, hot = puf.pair_references(files[own_conditions[1]], files[own_conditions[2]], INSTANCES, CHALLENGES,
                                        setting.seed)
        cold_below, hot_below = puf.pair_sides(files[own_conditions[1]], files[own_conditions[2]], INSTANCES,
                                               CHALLENGES, setting.seed)
        try:
            figures["temperature_flips"] = rates.temperature_flips(cold, hot)
            changed, flagged = rates.sign_changes(cold_below, hot_below, cold, hot)
        except rates.RateError as error:
            raise BenchError(str(error)) from None
        figures["temperature_sign_changes"] = changed / cold.size
        if changed:
            figures["temperature_sign_changes_flagged"] = flagged / changed
        else:
            notes.append("no bit's noise-free phase changes side between the two temperatures")
        readouts = [(files[own_conditions[0]], files[condition], condition) for condition in own_conditions[1:]]
    else:
        readouts = [(files[own_conditions[1]], files[own_conditions[0]], own_conditions[0])]
    key_figures, key_notes = key_store_figures(readouts, elements, setting.seed)
    figures.update(key_figures)
    notes += key_notes
    runner.times["population"] = [time.process_time() - start, time.process_time() - start]
    return figures, notes, runner.times


# Rates and the key store

RATE_STATES = 8      # static draws, each a key readout
RATE_DRAWS = 8       # white-noise readouts in each
KEY_BITS = 128
KEY_TARGET = 1e-9
KEY_INSTANCES = 32
KEY_CHALLENGES = 2048
KEY_STATES = 8
# start to launch and stop to done at most, five clock cycles of 5 ns
CLOCKING_NS = 25.0

# The product's code: of the codes with a repetition stage, the one of fewest response bits
# that met 1e-9 at every readout condition of tt, ss_cold and ff_hot, with each bit's exact
# probability in the product's windows (ff at 85 C and 1.32 V binds at 2.8e-10). A plain
# BCH(255,47,42) x 3 needs as many bits, but a decoder for 42 errors costs far more than one for 17.
KEY_CODE = keystore.Code(3, keystore.BCHCode(8, 17), 1)


# Windows of the sweep, (enrolment, readout), each (N_min, N_max). The product's pair is one of them.
SWEEP = (
    ((4, 6), (4, 6)),
    ((4, 5), (4, 5)),
    ((4, 4), (4, 4)),
    ((4, 4), (4, 5)),
    ((3, 3), (3, 4)),
    ((2, 2), (2, 4)),
    ((2, 2), (2, 3)),
)


def window_tag(enrolment, readout):
    return f"e{enrolment[0]}{enrolment[1]}_r{readout[0]}{readout[1]}"


def scored(parameters, seed, enrolment, readout, flicker=True):
    """Rates of one window pair against one noisy enrolment, as a key store scores them.

    The controller flags bits at enrolment and at every readout, so the flag rate is the larger
    of the share masked at enrolment and the readout flag rate.
    """
    enrolled, readouts, oscillation = puf.key_store(parameters, parameters, INSTANCES, CHALLENGES, RATE_STATES,
                                                    RATE_DRAWS, seed, flicker, enrolment, readout)
    errors, decided, flags, every = rates.enrolment_counts(enrolled, readouts)
    masked = float(np.mean(enrolled == rates.FLAG))
    readout_flags = flags.sum() / every.sum()
    figures = {"ber": errors.sum() / decided.sum(), "readout_flag_rate": readout_flags,
               "enrolment_flag_rate": masked, "flag_rate": max(masked, readout_flags),
               "mean_read": oscillation}
    return enrolled, (errors, decided, flags, every), figures


def rates_at_corner(parameters, seed):
    """The sweep of window pairs, then the product's pair against one noisy enrolment, with and
    without static noise, and against the noise-free outcome."""
    product = (puf.ENROLMENT_WINDOW, puf.READOUT_WINDOW)
    if product not in SWEEP:
        raise BenchError(f"the product's windows {product} are not among the sweep's")
    figures = {}
    try:
        for enrolment, readout in SWEEP:
            enrolled, (errors, decided, flags, every), rows = scored(parameters, seed, enrolment, readout)
            tag = window_tag(enrolment, readout)
            rows["ber_upper95"] = rates.bootstrap_upper(errors, decided, seed)
            rows["uniformity"], uniformity_sigma = rates.uniformity(enrolled)
            rows["uniqueness"], uniqueness_sigma = rates.uniqueness(enrolled)
            figures.update({f"sweep_{tag}_{name}": value for name, value in rows.items()})
            if (enrolment, readout) != product:
                continue

            figures.update({name: rows[name] for name in ("ber", "flag_rate", "readout_flag_rate",
                                                          "enrolment_flag_rate", "mean_read", "ber_upper95")})
            figures["ber_events"] = int(errors.sum())
            figures["ber_readouts"] = int(decided.sum())
            figures["flag_events"] = int(flags.sum())
            figures["flag_readouts"] = int(every.sum())
            figures["readout_flag_rate_upper95"] = rates.bootstrap_upper(flags, every, seed)
            masked = (enrolled == rates.FLAG).sum(axis=1)
            figures["enrolment_flag_rate_upper95"] = rates.bootstrap_upper(masked, np.full(len(masked), CHALLENGES),
                                                                          seed)
            figures["flag_rate_upper95"] = max(figures["readout_flag_rate_upper95"],
                                               figures["enrolment_flag_rate_upper95"])
            figures.update({"uniformity": rows["uniformity"], "uniformity_sigma": uniformity_sigma,
                            "uniqueness": rows["uniqueness"], "uniqueness_sigma": uniqueness_sigma})

        _, _, quiet = scored(parameters, seed, *product, flicker=False)
        figures["ber_no_static"] = quiet["ber"]
        figures["flag_rate_no_static"] = quiet["flag_rate"]
        references, noisy = puf.population(parameters, INSTANCES, CHALLENGES, DRAWS, seed, *puf.READOUT_WINDOW)
        figures["ber_noise_free_reference"] = rates.bit_error_rate(references, noisy)
        figures["flag_rate_noise_free_reference"] = rates.flag_rate(noisy)
        figures["reference_flag_rate"] = rates.flag_rate(references[..., None])
    except (rates.RateError, puf.ParameterError) as error:
        raise BenchError(str(error)) from None
    figures["dosc_sigma_ps"] = dosc_sigma(parameters, seed)
    rng = np.random.default_rng(seed)
    figures["static_dosc_sigma_ps"] = float(np.mean([puf.static_sigma(parameters.flicker_ps, challenge)
                                                     for challenge in puf.draw_challenges(64, rng)]))
    return figures


def readout_chances(parameters, instances, challenges, states, rng, window):
    """Probabilities (instances, challenges, states, 3) of a readout deciding 1, deciding 0 and
    flagging, each given a drawn static state, from the walk's law over the window's reads."""
    lower, upper = puf.dead_zones(parameters, instances)
    result = np.empty((len(instances), len(challenges), states, 3))
    for state in range(states):
        clean = puf.state_phases(parameters, instances, challenges, window[1], rng)
        result[:, :, state] = probability.outcome_probabilities(
            clean, lower[:, None], upper[:, None], parameters.jitter_ps, parameters.skew_gain, *window)
    return result


def key_store_figures(pairs, elements, seed):
    """The key store's code at this corner's readout conditions, enrolled at 27 C and 1.2 V.

    Each instance is enrolled once with noise in the enrolment window. Every static state of a
    readout gives each bit its probability of coming back wrong or flagged, computed exactly over
    the white noise, and the key failure is the mean over states of the exact tail over bits.
    The bench sizes its own code on every readout condition of the corner at once and prints the
    product code's failure beside it.
    """
    figures, notes, keys, timing = {}, [], [], []
    for enrolment, readout, condition in pairs:
        streams = [np.random.default_rng(child) for child in np.random.SeedSequence(seed).spawn(4)]
        instances = puf.draw_pair(enrolment, readout, KEY_INSTANCES, streams[0])
        bits = puf.draw_challenges(KEY_CHALLENGES, streams[1])
        enrolled = puf.noisy_readouts(enrolment, instances[0], bits, 1, 1, streams[2], True,
                                      *puf.ENROLMENT_WINDOW)[0][..., 0, 0]
        chances = readout_chances(readout, instances[1], bits, KEY_STATES, streams[3], puf.READOUT_WINDOW)
        # the readout time takes the mean read of one noisy readout of every bit
        _, oscillation = puf.noisy_readouts(readout, instances[1], bits, 1, 1, streams[3], True, *puf.READOUT_WINDOW)
        try:
            chance = rates.bit_failure_probabilities(enrolled, chances)
        except rates.RateError as error:
            raise BenchError(str(error)) from None
        keys.append(chance.reshape(-1, chance.shape[-1]))
        stage, ret, _ = elements[condition]
        pass_ns = (puf.STAGES * stage.mean() + ret.mean()) / 1000
        timing.append((condition, float(np.mean(enrolled == rates.FLAG)),
                       CLOCKING_NS + float(puf.passes_to_decision(oscillation)) * pass_ns))

    # every condition must meet the target, so their mean must meet target / conditions
    bits = min(each.shape[-1] for each in keys)
    # A corner with poor bits may have no code within the bits drawn, which is a result, not an error.
    try:
        code, _ = keystore.size_code(np.stack([each[:, :bits] for each in keys]), KEY_BITS, KEY_TARGET / len(keys))
        figures["key_sized_repetition"] = code.repetition
        figures["key_sized_bch_n"] = code.bch.n
        figures["key_sized_bch_k"] = code.bch.k
        figures["key_sized_bch_t"] = code.bch.t
        figures["key_sized_bch_blocks"] = code.blocks
        figures["key_sized_response_bits"] = code.response_bits
        sized = code.name
    except keystore.KeyStoreError as error:
        code, sized = None, f"none ({error})"
    figures["key_response_bits"] = KEY_CODE.response_bits
    for chance, (condition, masked, readout_ns) in zip(keys, timing):
        tag = condition.tag
        failure = keystore.key_failure(KEY_CODE, chance)
        challenges = math.ceil(KEY_CODE.response_bits / (1 - masked))
        figures[f"key_failure_{tag}"] = float(failure.mean())
        figures[f"key_failure_worst_{tag}"] = float(failure.max())
        if code is not None:
            figures[f"key_sized_failure_{tag}"] = float(keystore.key_failure(code, chance).mean())
        figures[f"bit_failure_{tag}"] = float(chance[:, :KEY_CODE.response_bits].mean())
        figures[f"key_masked_{tag}"] = masked
        figures[f"key_challenges_{tag}"] = challenges
        figures[f"key_readout_us_{tag}"] = challenges * readout_ns / 1000
    notes.append(f"key store: {KEY_CODE.name} for {KEY_BITS} bits, this corner's own sizing {sized}, on "
                 f"{KEY_INSTANCES} instances by {KEY_STATES} static states, each bit's probability of a wrong or "
                 f"flagged readout in the window {puf.READOUT_WINDOW[0]} to {puf.READOUT_WINDOW[1]} computed exactly "
                 f"over the white noise, enrolled once with noise in the window {puf.ENROLMENT_WINDOW[0]} to "
                 f"{puf.ENROLMENT_WINDOW[1]} at {ENROLMENT[0]:g} C and {ENROLMENT[1]:g} V")
    return figures, notes


def main():
    try:
        setting = environment(os.environ)
        setting.folder.mkdir(parents=True, exist_ok=True)
        figures, notes, times = bench(setting)
    except (BenchError, puf.ParameterError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for step, (cpu, wall) in times.items():
        if cpu is not None:
            print(f"cpu_{step}_s = {cpu:.1f}")
        print(f"wall_{step}_s = {wall:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
