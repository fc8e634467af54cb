import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

HEADER = """\
* tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4 rshunt=1e10
.temp 27
.param vdd=1.2
"""

ENVIRONMENT = {
    "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_VDDD": "1.08",
    "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": "", "SIGNOFF_DIR": "/tmp/run", "SIGNOFF_HEADER": "/tmp/run/header.spice",
    "SIGNOFF_NETLIST": "/tmp/run/cells.spice",
}


# Header edits

def test_mismatch_sections_and_seed():
    text = model.header_for(HEADER, mismatch=True, seed=7)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert "cornerMOShv.lib mos_tt_mismatch\n" in text
    assert "cornerRES.lib res_typ_mismatch\n" in text
    assert "cornerCAP.lib cap_typ_mismatch\n" in text
    assert "cornerHBT.lib hbt_typ_mismatch\n" in text
    # the diodes have no mismatch section
    assert "cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 method=gear" in text


def test_nominal_header_is_unchanged():
    assert model.header_for(HEADER) == HEADER


def test_temperature_is_replaced():
    text = model.header_for(HEADER, temp=-40)
    assert ".temp -40\n" in text and ".temp 27" not in text


def test_mismatch_is_not_added_twice():
    once = model.header_for(HEADER, mismatch=True)
    assert model.header_for(once, mismatch=True) == once


@pytest.mark.parametrize("broken, words", [
    (HEADER.replace("cornerMOSlv.lib mos_tt\n", ""), "MOSlv"),
    (HEADER.replace(".temp 27\n", ""), ".temp"),
    (HEADER + ".temp 85\n", "twice"),
])
def test_header_refused(broken, words):
    with pytest.raises(model.BenchError, match=words):
        model.header_for(broken, mismatch=True)


def test_header_without_seed_refused():
    with pytest.raises(model.BenchError, match="seed"):
        model.header_for(HEADER.replace("seed=1 ", ""), seed=3)


# Environment

def test_environment_reads_the_corner():
    setting = model.environment(ENVIRONMENT)
    assert setting.corner == "ss_cold" and setting.process == "ss"
    assert setting.vdd == 1.08 and setting.temp == -40
    # a run without samples simulates with the header's seed
    assert setting.seed == 1


def test_environment_takes_a_sample_seed():
    assert model.environment(dict(ENVIRONMENT, SIGNOFF_SEED="12")).seed == 12


@pytest.mark.parametrize("name, value, words", [
    ("SIGNOFF_VDD", "", "not set"),
    ("SIGNOFF_VDD", "1.2V", "not a number"),
    ("SIGNOFF_TEMP", "nan", "not finite"),
    ("SIGNOFF_SEED", "2.5", "positive integer"),
    ("SIGNOFF_SEED", "0", "positive integer"),
    ("SIGNOFF_CORNER", " ", "not set"),
])
def test_environment_refused(name, value, words):
    with pytest.raises(model.BenchError, match=words):
        model.environment(dict(ENVIRONMENT, **{name: value}))


# Crossings

def edge_wave(count=200):
    time = np.linspace(0, 2e-9, count)
    # falls at 0.5 ns and rises at 1.5 ns, 100 ps 0-100 % ramps
    voltage = np.interp(time, [0, 0.45e-9, 0.55e-9, 1.45e-9, 1.55e-9, 2e-9], [1.2, 1.2, 0, 0, 1.2, 1.2])
    return time, voltage


def test_crossings_of_known_edges():
    time, voltage = edge_wave()
    fall, rise = model.crossing_times(time, voltage, 0.6, ("fall", "rise"))
    assert fall == pytest.approx(0.5e-9, abs=1e-15)
    assert rise == pytest.approx(1.5e-9, abs=1e-15)


def test_cubic_crossing_of_a_sampled_curve():
    # A tanh edge (10-90 % in 110 ps) sampled every 20 ps, with its 50 % crossing at 503 ps.
    # A straight line between the two points around it misses by 0.09 ps.
    time = np.arange(0, 1.2e-9, 20e-12)
    voltage = 0.6 * (1 - np.tanh((time - 503e-12) / 50e-12))
    (fall,) = model.crossing_times(time, voltage, 0.6, ("fall",))
    assert fall == pytest.approx(503e-12, abs=0.03e-12)


@pytest.mark.parametrize("directions", [("fall",), ("fall", "rise", "fall"), ("rise", "fall"), ()])
def test_crossings_in_another_order_refused(directions):
    time, voltage = edge_wave()
    with pytest.raises(model.BenchError, match="crossings"):
        model.crossing_times(time, voltage, 0.6, directions)


def test_glitch_refused():
    time, voltage = edge_wave()
    voltage = voltage.copy()
    voltage[20] = 0.1
    with pytest.raises(model.BenchError, match="4 crossings"):
        model.crossing_times(time, voltage, 0.6, ("fall", "rise"))


@pytest.mark.parametrize("change", ["nan", "short", "backwards"])
def test_garbled_waveform_refused(change):
    time, voltage = edge_wave()
    time, voltage = time.copy(), voltage.copy()
    if change == "nan":
        voltage[50] = np.nan
    elif change == "short":
        voltage = voltage[:-1]
    else:
        time[10], time[11] = time[11], time[10]
    with pytest.raises(model.BenchError):
        model.crossing_times(time, voltage, 0.6, ("fall", "rise"))


def test_static_net_must_start_at_its_rail():
    table = {"v(x0.sel_a)": np.array([1.15, 1.2])}
    model.check_level(table, "x0.sel_a", 1.2, 1.2)
    with pytest.raises(model.BenchError, match="starts at"):
        model.check_level({"v(x0.sel_a)": np.array([0.6, 1.2])}, "x0.sel_a", 1.2, 1.2)


# Arbiter brackets

MC_START = ((-15.0, 35.0), (-35.0, 15.0))


def bisection(edges, start=MC_START, offset=-1.1, unsettled_ps=0.0, gain=1.0):
    """Rows (applied, measured, q1, q2) of the settled trials and the closing bracket of one copy,
    as the deck runs it, for edges (e_plus, e_minus) in applied skew. A trial within unsettled_ps
    of its own edge has not settled at its read and is left out of the rows."""
    (low1, high1), (low2, high2) = start
    rows = []
    for number in range(model.rounds_for(start[0][1] - start[0][0]) + 1):
        tries = (high1, low2) if number == 0 else ((low1 + high1) / 2, (low2 + high2) / 2)
        for trial, tried in enumerate(tries, 1):
            tried = float(f"{tried:.6g}")
            q1, q2 = tried > edges[0], tried < edges[1]
            if abs(tried - edges[trial - 1]) > unsettled_ps:
                rows.append((tried, gain * tried + offset, q1, q2))
            if trial == 1:
                low1, high1 = (low1, tried) if q1 else (tried, high1)
            else:
                low2, high2 = (tried, high2) if q2 else (low2, tried)
    return rows, (low1, high1, low2, high2)


def write_copy(folder, copy, rows):
    trials = ["skew_ps,q1_v,q2_v,supply_v"] + [f"{measured:.6g},{1.2 * q1},{1.2 * q2},1.2"
                                                for _, measured, q1, q2 in rows]
    (folder / f"arbiter_trials_{copy}.csv").write_text("\n".join(trials) + "\n")
    applied = ["applied_ps,measured_ps"] + [f"{tried:.6g},{measured:.6g}" for tried, measured, _, _ in rows]
    (folder / f"arbiter_applied_{copy}.csv").write_text("\n".join(applied) + "\n")


def bracket_line(copy, bracket):
    return f"bracket_{copy} = " + " ".join(f"{value:.6g}" for value in bracket)


def write_log(folder, name, lines):
    (folder / f"{name}.log").write_text("\n".join(["Circuit: * arbiter dead zone", *lines, ""]))


def test_edge_from_its_bracket_where_the_trials_had_not_settled(tmp_path):
    # q2's edge at -9.075 applied: every trial within 2 ps of it was still moving at its read
    rows, bracket = bisection((9.0, -9.075), unsettled_ps=2.0)
    assert bracket[3] - bracket[2] < model.RESOLUTION_PS
    write_copy(tmp_path, 0, rows)
    write_log(tmp_path, "arbiter_mc0", [bracket_line(0, bracket)])
    zone, = model.arbiter_zones(tmp_path, [("arbiter_mc0", 1)], MC_START)
    assert zone.e_minus == pytest.approx(-9.075 - 1.1, abs=0.06)
    assert zone.e_plus == pytest.approx(9.0 - 1.1, abs=0.06)

    # the settled trials alone put the edge several ps away
    applied = np.array([row[0] for row in rows])
    trials = model.deadzone.dead_zone(applied - 1.1, [row[2] for row in rows], [row[3] for row in rows])
    assert abs(trials.e_minus - zone.e_minus) > 3.0


def test_nominal_copy_from_its_bracket(tmp_path):
    start = (model.NOMINAL_BRACKET, model.NOMINAL_BRACKET)
    rows, bracket = bisection((8.4, -9.6), start, offset=0.3, unsettled_ps=0.5)
    write_copy(tmp_path, 0, rows)
    write_log(tmp_path, "arbiter_nominal", [bracket_line(0, bracket)])
    zone, = model.arbiter_zones(tmp_path, [("arbiter_nominal", 1)], start)
    assert zone.half_width == pytest.approx(9.0, abs=0.04)
    assert zone.decision_point == pytest.approx(-0.6 + 0.3, abs=0.04)


def test_edges_keep_the_skew_gain_of_the_last_stage(tmp_path):
    rows, (low1, high1, low2, high2) = bisection((9.0, -9.0), offset=0.5, gain=0.99)
    write_copy(tmp_path, 0, rows)
    write_log(tmp_path, "arbiter_mc0", [bracket_line(0, (low1, high1, low2, high2))])
    zone, = model.arbiter_zones(tmp_path, [("arbiter_mc0", 1)], MC_START)
    assert zone.e_plus == pytest.approx(0.99 * (low1 + high1) / 2 + 0.5, abs=2e-3)
    assert zone.e_minus == pytest.approx(0.99 * (low2 + high2) / 2 + 0.5, abs=2e-3)
    assert zone.half_width == pytest.approx(0.99 * 9.0, abs=0.05)


def test_copies_follow_their_logs(tmp_path):
    # two decks of two copies each, with the index local to each deck
    edges = [(9.0, -9.0), (10.0, -8.0), (7.5, -11.0), (8.0, -8.5)]
    for copy, pair in enumerate(edges):
        rows, bracket = bisection(pair, offset=-0.5 * copy)
        write_copy(tmp_path, copy, rows)
        edges[copy] = bracket
    write_log(tmp_path, "arbiter_mc0", [bracket_line(1, edges[1]), bracket_line(0, edges[0])])
    write_log(tmp_path, "arbiter_mc1", [bracket_line(0, edges[2]), bracket_line(1, edges[3])])
    zones = model.arbiter_zones(tmp_path, [("arbiter_mc0", 2), ("arbiter_mc1", 2)], MC_START)
    assert [zone.e_plus for zone in zones] == pytest.approx([9.0, 9.5, 6.5, 6.5], abs=0.06)
    assert [zone.e_minus for zone in zones] == pytest.approx([-9.0, -8.5, -12.0, -10.0], abs=0.06)


def copy_with_log(folder, line=None, edges=(9.0, -9.0), start=MC_START):
    rows, bracket = bisection(edges, start)
    write_copy(folder, 0, rows)
    write_log(folder, "arbiter_mc0", [bracket_line(0, bracket) if line is None else line])
    return rows, bracket


@pytest.mark.parametrize("line, words", [
    ("", "no bracket of arbiter copy 0"),
    ("bracket_1 = 8.9 9.0 -9.1 -9.0", "garbled"),
    ("bracket_0 = 8.9 9.0 -9.1", "garbled"),
    ("bracket_0 = 8.9 nan -9.1 -9.0", "garbled"),
    ("bracket_0 = 8.9 9.0 -9.1 -9.O", "garbled"),
    ("bracket_x = 8.9 9.0 -9.1 -9.0", "garbled"),
    ("bracket_0 = 8.9 9.0 -9.1 -9.0\nbracket_0 = 8.9 9.0 -9.1 -9.0", "garbled"),
])
def test_missing_or_garbled_bracket_refused(tmp_path, line, words):
    copy_with_log(tmp_path, line)
    with pytest.raises(model.BenchError, match=words):
        model.arbiter_zones(tmp_path, [("arbiter_mc0", 1)], MC_START)


def test_missing_log_refused(tmp_path):
    copy_with_log(tmp_path)
    with pytest.raises(model.BenchError, match="cannot read"):
        model.arbiter_zones(tmp_path, [("arbiter_mc1", 1)], MC_START)


def test_open_bracket_refused(tmp_path):
    _, (low1, high1, low2, high2) = copy_with_log(tmp_path)
    write_log(tmp_path, "arbiter_mc0", [bracket_line(0, (low1 - 0.2, high1, low2, high2))])
    with pytest.raises(model.BenchError, match="not closed"):
        model.arbiter_zones(tmp_path, [("arbiter_mc0", 1)], MC_START)


def test_edge_beyond_the_bracket_refused(tmp_path):
    # q1 high at every trial: the bisection closes on the inner end of q1's bracket
    copy_with_log(tmp_path, edges=(-20.0, -25.0))
    with pytest.raises(model.BenchError, match="beyond"):
        model.arbiter_zones(tmp_path, [("arbiter_mc0", 1)], MC_START)


def test_trials_of_another_copy_refused(tmp_path):
    _, bracket = copy_with_log(tmp_path)
    rows, _ = bisection((11.0, -7.0))
    write_copy(tmp_path, 0, rows)
    with pytest.raises(model.BenchError, match="disagree"):
        model.arbiter_zones(tmp_path, [("arbiter_mc0", 1)], MC_START)


def test_trials_without_their_applied_skews_refused(tmp_path):
    rows, _ = copy_with_log(tmp_path)
    applied = (tmp_path / "arbiter_applied_0.csv").read_text().splitlines()
    (tmp_path / "arbiter_applied_0.csv").write_text("\n".join(applied[:-1]) + "\n")
    with pytest.raises(model.BenchError, match="applied"):
        model.arbiter_zones(tmp_path, [("arbiter_mc0", 1)], MC_START)


# Parameter file

def copy_edges(count, seed=3):
    rng = np.random.default_rng(seed)
    points, widths = 1.1 * rng.standard_normal(count), 9.0 + 1.4 * rng.standard_normal(count)
    return np.column_stack([points - widths, points + widths])


def written_parameters(path, edges):
    rng = np.random.default_rng(1)
    zone = {"dead_zone_ps": 9.2, "decision_point_ps": 0.4, "arbiter_edges_ps": edges}
    return model.parameter_file(path, "tt", 27.0, 100 + rng.standard_normal((12, 8)),
                                150 + rng.standard_normal((12, 8)), rng.standard_normal(24), 1.003, 0.6, zone,
                                "test set")


def test_parameter_file_carries_the_copies(tmp_path):
    edges = copy_edges(32)
    parameters = written_parameters(tmp_path / "model_tt.json", edges)
    assert parameters.arbiter_edges_ps == pytest.approx(edges, abs=1e-4)
    assert parameters.dead_zone_ps == 9.2 and parameters.decision_point_ps == 0.4


def test_parameter_file_with_too_few_copies_refused(tmp_path):
    with pytest.raises(model.BenchError, match="fewer than 30"):
        written_parameters(tmp_path / "model_tt.json", copy_edges(29))
