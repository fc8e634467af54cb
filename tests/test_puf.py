import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from atrloopkey import puf  # noqa: E402
from atrloopkey.rates import FLAG, bit_error_rate, flag_rate, sign_changes, temperature_flips  # noqa: E402

# Hand-made table: straight delays are the same in every stage, crossed_ab grows by 1 ps a stage
BASE = np.array([100.0, 101.0, 102.0, 103.0, 110.0, 111.0, 112.0, 113.0])
STAGE = np.tile(BASE, (32, 1))
STAGE[:, 4] += np.arange(32)
STAGE[:, 5] += np.arange(32)
RETURN = np.array([150.0, 151.0, 152.0, 153.0, 160.0, 161.0, 162.0, 163.0])

STRAIGHT = [0] * 32
CROSSED = [1] * 32
ODD = [1, 0, 0, 0, 0, 1, 1] + [0] * 25


def arbiter_copies(count=32, seed=7, point_sigma=1.2, width_sigma=1.0, correlation=0.5):
    """Edges (lower, upper) of arbiter copies around a half-width of 8 ps, with exactly the given
    sigmas and correlation of decision point and half-width."""
    normals = np.random.default_rng(seed).standard_normal((count, 2))
    normals = (normals - normals.mean(axis=0)) @ np.linalg.inv(np.linalg.cholesky(np.cov(normals, rowvar=False))).T
    points = point_sigma * normals[:, 0]
    widths = 8.0 + width_sigma * (correlation * normals[:, 0] + math.sqrt(1 - correlation**2) * normals[:, 1])
    return np.column_stack([points - widths, points + widths])


def parameter_data(rows=12, seed=5, jitter=0.6):
    """A typical-corner-like parameter set, all of it valid."""
    rng = np.random.default_rng(seed)
    return {
        "corner": "tt", "temperature_c": 27, "columns": list(puf.COLUMNS),
        "stage": (100 + 2 * rng.standard_normal((rows, 8))).tolist(),
        "return": (150 + 2 * rng.standard_normal((rows, 8))).tolist(),
        "launch_offset_ps": (3 * rng.standard_normal(rows)).tolist(),
        "skew_gain": 1.0, "jitter_ps": jitter, "dead_zone_ps": 8.0,
        "decision_point_ps": 0.0, "arbiter_edges_ps": arbiter_copies().tolist(),
        "source": "test set",
    }


def written(tmp_path, data):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    return path


# Routes

def test_all_straight():
    # 32 straight elements on each rail and the straight return element
    assert puf.route_delays(STAGE, RETURN, STRAIGHT) == (
        32 * 100 + 150, 32 * 101 + 151, 32 * 102 + 152, 32 * 103 + 153)


def test_all_crossed():
    # Even parity, so route A starts on a and crosses a to b at the even stages (0 + 2 + ... + 30 = 240)
    # and b to a at the odd ones (1 + 3 + ... + 31 = 256). Route B does the opposite.
    a_rise = 16 * 110 + 240 + 16 * 112 + 150
    a_fall = 16 * 111 + 240 + 16 * 113 + 151
    b_rise = 16 * 112 + 16 * 110 + 256 + 152
    b_fall = 16 * 113 + 16 * 111 + 256 + 153
    assert puf.route_delays(STAGE, RETURN, CROSSED) == (a_rise, a_fall, b_rise, b_fall)
    assert puf.dosc(STAGE, RETURN, CROSSED) == (a_rise - b_rise) + (a_fall - b_fall) == -36


def test_odd_parity():
    # c0, c5 and c6 set. Route A starts on b: crossed b-a at 0, straight a at 1 to 4,
    # crossed a-b at 5, crossed b-a at 6, straight a at 7 to 31, crossed return a-b.
    a_rise = 112 + 4 * 100 + (110 + 5) + 112 + 25 * 100 + 160
    a_fall = 113 + 4 * 101 + (111 + 5) + 113 + 25 * 101 + 161
    # Route B starts on a: crossed a-b at 0, straight b, crossed b-a at 5, crossed a-b at 6,
    # straight b, crossed return b-a.
    b_rise = 110 + 4 * 102 + 112 + (110 + 6) + 25 * 102 + 162
    b_fall = 111 + 4 * 103 + 113 + (111 + 6) + 25 * 103 + 163
    assert puf.route_delays(STAGE, RETURN, ODD) == (a_rise, a_fall, b_rise, b_fall) == (3399, 3432, 3458, 3491)
    assert puf.dosc(STAGE, RETURN, ODD) == -118


def test_dosc_table_matches_routes():
    rng = np.random.default_rng(3)
    stage = 100 + 2 * rng.standard_normal((5, 32, 8))
    ret = 150 + 2 * rng.standard_normal((5, 8))
    challenges = puf.word_bits(rng.integers(0, 2**32, size=7, dtype=np.uint64))
    expected = puf.dosc(stage[:, None], ret[:, None], challenges[None])
    assert puf.dosc_table(stage, ret, challenges) == pytest.approx(expected, abs=1e-9)


def test_word_bits():
    assert puf.word_bits(0x80000005).tolist() == [1, 0, 1] + [0] * 28 + [1]


@pytest.mark.parametrize("challenge", [[0] * 31, [0] * 31 + [2], [0] * 31 + [0.5]])
def test_bad_challenge(challenge):
    with pytest.raises(ValueError):
        puf.route_delays(STAGE, RETURN, challenge)


# Phase and noise

def test_phase_at_unit_gain():
    n = np.arange(1, 11)
    assert np.array_equal(puf.phase(n, -2.5, 3.7, 1.0), -2.5 + n * 3.7)


@pytest.mark.parametrize("gain", [0.98, 1.02])
def test_phase_against_passes(gain):
    s, step = 2.0, -3.0
    skew = s
    for n in range(1, 11):
        for _ in range(2):
            skew = gain * skew + step / 2
        assert puf.phase(n, s, step, gain) == pytest.approx(skew, rel=1e-12)


def test_count_at_ten():
    # steps of dosc counted at n = 10
    assert puf.phase(10, 0.0, 1.0, 0.98) == pytest.approx(8.31, abs=0.005)
    assert puf.phase(10, 0.0, 1.0, 0.9) == pytest.approx(4.39, abs=0.005)


@pytest.mark.parametrize("gain", [1.0, 0.98])
def test_walk_sigma(gain):
    noise = puf.walk((40000,), 10, 0.6, gain, np.random.default_rng(11))
    for n in (1, 4, 10):
        # 0.6 sqrt(2 n) at unit gain
        expected = 0.6 * math.sqrt(sum(gain ** (2 * k) for k in range(2 * n)))
        assert noise[:, n - 1].std() == pytest.approx(expected, rel=0.02)


# Controller

EDGES = (-8.0, 8.0)


def phases_with(reads):
    phases = np.zeros(12)
    for n, value in reads.items():
        phases[n - 1] = value
    return phases


@pytest.mark.parametrize("reads, outcome, n", [
    ({4: -9.0}, 1, 4),
    ({1: 20.0, 2: 20.0, 3: 20.0, 4: -20.0}, 1, 4),
    ({4: 9.0, 5: -9.0}, 0, 4),
    ({7: 8.5}, 0, 7),
    ({10: -8.5}, 1, 10),
    ({11: 20.0}, FLAG, 10),
    ({3: -20.0, 6: -8.0, 9: 8.0}, FLAG, 10),
])
def test_decide(reads, outcome, n):
    assert puf.decide(phases_with(reads), *EDGES, n_max=10) == (outcome, n)


def test_decide_vectorised():
    phases = np.stack([phases_with({5: 9.0}), phases_with({}), phases_with({10: -9.0})])
    outcome, n = puf.decide(phases, np.full(3, -8.0), np.full(3, 8.0), n_max=10)
    assert outcome.tolist() == [0, FLAG, 1]
    assert n.tolist() == [5, 10, 10]


def test_decide_other_limits():
    phases = phases_with({2: -9.0, 8: 9.0})
    assert puf.decide(phases, *EDGES, n_min=2, n_max=6) == (1, 2)
    assert puf.decide(phases, *EDGES, n_min=3, n_max=6) == (FLAG, 6)
    assert puf.passes_to_decision(4) == 9


def test_decide_refuses_short_phases():
    with pytest.raises(ValueError):
        puf.decide(np.zeros(puf.N_MAX - 1), *EDGES)
    with pytest.raises(ValueError):
        puf.decide(np.zeros(9), *EDGES, n_max=10)


def test_decide_at_the_controller_limits():
    assert (puf.N_MIN, puf.N_MAX) == puf.READOUT_WINDOW == (4, 4)
    assert puf.decide(phases_with({4: 9.0}), *EDGES) == (0, 4)
    assert puf.decide(phases_with({3: 9.0, 5: 9.0}), *EDGES) == (FLAG, 4)
    assert puf.decide(phases_with({6: 9.0}), *EDGES, n_min=4, n_max=6) == (0, 6)
    assert puf.decide(phases_with({7: 9.0}), *EDGES, n_min=4, n_max=6) == (FLAG, 6)


# Parameter files

def test_load(tmp_path):
    parameters = puf.load_parameters(written(tmp_path, parameter_data()))
    assert parameters.stage.shape == (12, 8)
    assert parameters.dead_zone_ps == 8.0


def spoil(data, key, value):
    data = dict(data)
    if value is None:
        del data[key]
    else:
        data[key] = value
    return data


@pytest.mark.parametrize("key, value, message", [
    ("jitter_ps", None, "missing jitter_ps"),
    ("return", None, "missing return"),
    ("columns", list(reversed(puf.COLUMNS)), "columns"),
    ("columns", list(puf.COLUMNS[:7]), "columns"),
    ("skew_gain", float("nan"), "not finite"),
    ("stage", [[float("nan")] + [100.0] * 7] + [[100.0] * 8] * 11, "NaN"),
    ("launch_offset_ps", [float("nan")] * 12, "NaN"),
    ("stage", [[100.0] * 8] * 7, "fewer than 8"),
    ("return", [[150.0] * 8] * 11 + [[150.0] * 7 + [0.0]], "not positive"),
    ("stage", [[100.0] * 7] * 12, "shape"),
    ("arbiter_edges_ps", None, "missing arbiter_edges_ps"),
    ("arbiter_edges_ps", [[-8.0, 8.0]] * 29, "fewer than 30"),
    ("arbiter_edges_ps", [[-8.0, 8.0, 0.0]] * 32, "shape"),
    ("arbiter_edges_ps", [-8.0, 8.0] * 32, "shape"),
    ("arbiter_edges_ps", [[-8.0, 8.0]] * 31 + [[float("nan"), 8.0]], "NaN"),
    ("arbiter_edges_ps", [[-8.0, 8.0]] * 31 + [[-8.0, "eight"]], "not a table"),
    ("arbiter_edges_ps", [[-8.0, 8.0]] * 31 + [[1.0, -1.0]], "copy 31 has its lower edge above"),
])
def test_refused_file(tmp_path, key, value, message):
    data = spoil(parameter_data(), key, value)
    with pytest.raises(puf.ParameterError, match=message):
        puf.load_parameters(written(tmp_path, data))


def test_refused_text(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameter_data())[:-40])
    with pytest.raises(puf.ParameterError, match="not JSON"):
        puf.load_parameters(path)


# Population

def test_population_without_jitter():
    parameters = puf.parameters_from(parameter_data(jitter=0.0))
    references, readouts = puf.population(parameters, instances=32, challenges=32, draws=4, seed=2)
    assert references.shape == (32, 32) and readouts.shape == (32, 32, 4)
    assert np.array_equal(readouts, np.repeat(references[..., None], 4, axis=-1))
    assert bit_error_rate(references, readouts) == 0
    assert {0, 1} <= set(np.unique(references).tolist())


def test_population_is_seeded():
    parameters = puf.parameters_from(parameter_data(jitter=3.0))
    first = puf.population(parameters, instances=16, challenges=16, draws=4, seed=4)
    second = puf.population(parameters, instances=16, challenges=16, draws=4, seed=4)
    assert all(np.array_equal(one, two) for one, two in zip(first, second))
    assert 0 < bit_error_rate(*first) < 0.2
    assert 0 <= flag_rate(first[1]) < 0.2


def test_instances_follow_monte_carlo():
    parameters = puf.parameters_from(parameter_data())
    drawn = puf.draw_instances(parameters, 4000, np.random.default_rng(8))
    rows = drawn.stage.reshape(-1, 8)
    assert rows.mean(axis=0) == pytest.approx(parameters.stage.mean(axis=0), abs=0.05)
    assert np.cov(rows, rowvar=False) == pytest.approx(np.cov(parameters.stage, rowvar=False), abs=0.15)
    assert drawn.ret.std(axis=0) == pytest.approx(parameters.ret.std(axis=0, ddof=1), rel=0.05)
    assert drawn.launch_offset_ps.std() == pytest.approx(parameters.launch_offset_ps.std(ddof=1), rel=0.05)


def test_edges_follow_the_copies():
    parameters = puf.parameters_from(parameter_data())
    drawn = puf.draw_instances(parameters, 20000, np.random.default_rng(8))
    lower, upper = puf.dead_zones(parameters, drawn)
    points, widths = (lower + upper) / 2, (upper - lower) / 2
    assert points.mean() == pytest.approx(0.0, abs=0.03)
    assert points.std() == pytest.approx(1.2, rel=0.03)
    assert widths.mean() == pytest.approx(8.0, abs=0.03)
    assert widths.std() == pytest.approx(1.0, rel=0.03)
    assert np.corrcoef(points, widths)[0, 1] == pytest.approx(0.5, abs=0.03)


def test_edges_without_spread_are_the_copies():
    data = parameter_data()
    data["arbiter_edges_ps"] = [[-7.0, 9.0]] * 30
    drawn = puf.draw_instances(puf.parameters_from(data), 50, np.random.default_rng(2))
    assert np.all(drawn.lower_ps == -7.0) and np.all(drawn.upper_ps == 9.0)


def test_edges_drawn_the_wrong_way_round_refused():
    # half-widths of 0 to 2 ps: a normal law with their mean and sigma goes below zero
    data = parameter_data()
    widths = np.linspace(0.0, 2.0, 32)
    data["arbiter_edges_ps"] = np.column_stack([-widths, widths]).tolist()
    parameters = puf.parameters_from(data)
    with pytest.raises(puf.ParameterError, match="lower edge .* above its upper edge"):
        puf.draw_instances(parameters, 1000, np.random.default_rng(3))


def test_pair_keeps_mismatch():
    # every delay 5 ps slower when hot: each route gains the same, so no bit may flip
    cold_data = parameter_data()
    hot_data = dict(cold_data, temperature_c=85,
                    stage=(np.array(cold_data["stage"]) + 5).tolist(),
                    **{"return": (np.array(cold_data["return"]) + 5).tolist()})
    cold = puf.parameters_from(cold_data)
    hot = puf.parameters_from(hot_data)

    cold_instances, hot_instances = puf.draw_pair(cold, hot, 8, np.random.default_rng(6))
    assert hot_instances.stage - cold_instances.stage == pytest.approx(np.full((8, 32, 8), 5.0), abs=1e-6)
    assert np.array_equal(hot_instances.launch_offset_ps, cold_instances.launch_offset_ps)
    assert np.array_equal(hot_instances.lower_ps, cold_instances.lower_ps)
    assert np.array_equal(hot_instances.upper_ps, cold_instances.upper_ps)

    cold_references, hot_references = puf.pair_references(cold, hot, instances=32, challenges=32, seed=3)
    assert temperature_flips(cold_references, hot_references) == 0
    assert np.array_equal(cold_references, hot_references)

    # hot instances drawn on their own flip about half of the decided bits
    alone = puf.draw_instances(hot, 32, np.random.default_rng(9))
    apart = puf.population(hot, instances=alone, challenges=32, draws=1, seed=3)[0]
    assert temperature_flips(cold_references, apart) > 0.2


def test_sides_follow_the_references():
    cold = puf.parameters_from(parameter_data())
    hot_data = parameter_data(seed=8)
    hot = puf.parameters_from(dict(hot_data, temperature_c=85))
    cold_references, hot_references = puf.pair_references(cold, hot, instances=16, challenges=64, seed=3)
    cold_below, hot_below = puf.pair_sides(cold, hot, instances=16, challenges=64, seed=3)

    # a bit read as 1 lies below its lower edge, one read as 0 above its upper edge
    for references, below in ((cold_references, cold_below), (hot_references, hot_below)):
        assert below[references == 1].all()
        assert not below[references == 0].any()

    changed, flagged = sign_changes(cold_below, hot_below, cold_references, hot_references)
    flips = temperature_flips(cold_references, hot_references) * cold_references.size
    # every flip changes side, and a bit that changes side is either a flip or flagged
    assert changed == round(flips) + flagged
    assert changed > flagged > 0

    assert sign_changes(cold_below, cold_below, cold_references, hot_references) == (0, 0)


def test_pair_rows_must_match():
    cold = puf.parameters_from(parameter_data(rows=12))
    hot = puf.parameters_from(parameter_data(rows=10))
    with pytest.raises(puf.ParameterError, match="pair"):
        puf.draw_pair(cold, hot, 4, np.random.default_rng(1))
