import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from atrloopkey import jitter  # noqa: E402

CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "singlepass_post.py"

GRID = (-1.0, 0.0, 1.0, 2.0)
# 98 edges on each of two paths
EDGES = 2 * sum(jitter.EDGES_PER_PASS.values())


def uniform(density=2e-23, gamma=5e3, transition=50e-12):
    """Edges and a sensitivity table with one density and one sensitivity everywhere."""
    edges = {"skew1_ps": 2.0, "skew_pass2_ps": 10.0, "skew_pass3_ps": -8.0, "pass_ns": 3.5}
    table = {"corner": "tt", "cells": "0123456789abcdef"}
    for index, value in enumerate(GRID):
        edges[f"instant_{index}"] = value
        table[f"instant_{index}"] = value
    for element in jitter.EDGES_PER_PASS:
        for pass_number in jitter.PASSES:
            sign = -1 if jitter.RISING[pass_number][element] else 1
            table[f"transition_{element}_{pass_number}"] = transition
            for index in range(len(GRID)):
                table[f"gamma_{element}_{pass_number}_{index}"] = sign * gamma
            for side in jitter.SIDES:
                edges[f"transition_{element}_{side}_{pass_number}"] = transition
                for index in range(len(GRID)):
                    edges[f"density_{element}_{side}_{pass_number}_{index}"] = density
    return edges, table


def edge_by_hand(density=2e-23, gamma=5e3, transition=50e-12):
    # three trapezoid intervals of one transition each
    return math.sqrt(density / 2 * gamma**2 * 3 * transition)


def as_text(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_uniform_pass():
    result = jitter.figures(*uniform())
    expected = math.sqrt(EDGES) * edge_by_hand()
    assert result["jitter_estimate_ps"] == pytest.approx(expected * 1e12, rel=1e-9)
    assert result["mismatch_to_jitter"] == pytest.approx(10.0 / (expected * 1e12), rel=1e-9)
    assert result["mismatch_to_jitter_pass3"] == pytest.approx(-8.0 / (expected * 1e12), rel=1e-9)
    assert result["jitter_share_switch_pct"] == pytest.approx(3200 / 98, rel=1e-9)
    assert result["jitter_share_gate_pct"] == pytest.approx(100 / 98, rel=1e-9)
    assert result["jitter_switch_ps"] == pytest.approx(math.sqrt(64) * edge_by_hand() * 1e12, rel=1e-9)


def test_factor_of_two_shows():
    base = jitter.figures(*uniform())["jitter_estimate_ps"]
    assert jitter.figures(*uniform(density=4e-23))["jitter_estimate_ps"] == pytest.approx(base * math.sqrt(2))
    assert jitter.figures(*uniform(gamma=10e3))["jitter_estimate_ps"] == pytest.approx(base * 2)
    assert jitter.figures(*uniform(transition=100e-12))["jitter_estimate_ps"] == pytest.approx(base * math.sqrt(2))


def test_one_element_counts_per_edge():
    edges, table = uniform()
    for index in range(len(GRID)):
        edges[f"density_switch_a_2_{index}"] = 8e-23
    expected = math.sqrt(EDGES + 32 * 3) * edge_by_hand()
    assert jitter.figures(edges, table)["jitter_estimate_ps"] == pytest.approx(expected * 1e12, rel=1e-9)


def test_passes_are_separate():
    edges, table = uniform()
    for index in range(len(GRID)):
        table[f"gamma_first_3_{index}"] = -20e3
    result = jitter.figures(edges, table)
    assert result["jitter_estimate_ps"] == pytest.approx(math.sqrt(EDGES) * edge_by_hand() * 1e12, rel=1e-9)
    assert result["jitter_estimate_pass3_ps"] > result["jitter_estimate_ps"]


def test_wrong_sign_refused():
    edges, table = uniform()
    for index in range(len(GRID)):
        table[f"gamma_first_2_{index}"] *= -1
    with pytest.raises(jitter.EdgeError, match="wrong sign"):
        jitter.figures(edges, table)


def test_other_circuit_refused():
    edges, table = uniform()
    edges["transition_second_b_3"] = 150e-12
    with pytest.raises(jitter.EdgeError, match="another circuit"):
        jitter.figures(edges, table)


def test_other_instants_refused():
    edges, table = uniform()
    edges["instant_2"] = 1.5
    with pytest.raises(jitter.EdgeError, match="instants"):
        jitter.figures(edges, table)


@pytest.mark.parametrize("name", ["density_gate_b_3_2", "transition_parity_a_2", "pass_ns", "skew_pass2_ps"])
def test_missing_in_edges_refused(name):
    edges, table = uniform()
    del edges[name]
    with pytest.raises(jitter.EdgeError, match=name):
        jitter.figures(edges, table)


@pytest.mark.parametrize("name", ["gamma_second_3_1", "transition_switch_2"])
def test_missing_in_table_refused(name):
    edges, table = uniform()
    del table[name]
    with pytest.raises(jitter.EdgeError, match=name):
        jitter.figures(edges, table)


def test_missing_element_refused():
    edges, table = uniform()
    for name in [name for name in edges if name.startswith("density_parity_")]:
        del edges[name]
    with pytest.raises(jitter.EdgeError, match="density_parity"):
        jitter.figures(edges, table)


@pytest.mark.parametrize("value", [-2e-23, 0.0])
def test_bad_density_refused(value):
    edges, table = uniform()
    edges["density_second_a_3_1"] = value
    with pytest.raises(jitter.EdgeError, match="positive"):
        jitter.figures(edges, table)


@pytest.mark.parametrize("text", ["", "skew1_ps = 2.0\nskew1_ps = 3.0\n", "density = nan\n", "density = 1e-23 A\n",
                                  "garbage\n", "cells = 1dd5\n"])
def test_garbled_refused(text):
    with pytest.raises(jitter.EdgeError):
        jitter.figures(jitter.parse(text), uniform()[1])


def test_table_words():
    table = jitter.parse_table("# comment\ncorner = tt\ncells = 1dd54323dda009b4\ninstant_0 = -1\n")
    assert table == {"corner": "tt", "cells": "1dd54323dda009b4", "instant_0": -1.0}


def test_bench_case():
    # tt, nominal transient and its own chain table: switches no longer dominate
    edges = jitter.parse((CASES / "jitter_edges_tt.txt").read_text())
    table = jitter.parse_table((CASES / "jitter_chain_tt.txt").read_text())
    result = jitter.figures(edges, table)
    assert 0.2 < result["jitter_estimate_ps"] < 2.0
    assert result["jitter_share_switch_pct"] < 60
    assert sum(result[f"jitter_share_{element}_pct"] for element in jitter.EDGES_PER_PASS) == pytest.approx(100)


def test_bench_case_return_directions():
    # The parity switch drives the array and the loop gate drives the parity switch, so both
    # nodes rise with the array in pass 2 and fall in pass 3.
    table = jitter.parse_table((CASES / "jitter_chain_tt.txt").read_text())
    count = len(jitter.instants(table, "the table"))
    for element in ("gate", "parity"):
        rising = sum(table[f"gamma_{element}_2_{index}"] for index in range(count))
        falling = sum(table[f"gamma_{element}_3_{index}"] for index in range(count))
        assert rising < 0 < falling
        assert jitter.RISING[2][element] and not jitter.RISING[3][element]


def test_bench_case_garbled():
    with pytest.raises(jitter.EdgeError):
        jitter.parse((CASES / "jitter_garbled.txt").read_text())


def run_post(folder, corner="tt"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner)
    return subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)


def test_post_fails_on_garbled(tmp_path):
    (tmp_path / "singlepass_edges.txt").write_text((CASES / "jitter_garbled.txt").read_text())
    (tmp_path / "cells.spice").write_text("")
    assert run_post(tmp_path).returncode != 0


def test_post_fails_without_edges(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_post_fails_without_table(tmp_path):
    (tmp_path / "singlepass_edges.txt").write_text(as_text(uniform()[0]))
    (tmp_path / "cells.spice").write_text(".subckt dbuf in out vdd vss\nXM1 mid in vdd vdd p\n.ends\n")
    run = run_post(tmp_path, corner="nowhere")
    assert run.returncode != 0
    assert "chain_nowhere" in run.stderr


def test_cells_digest_matches_signoff_copy():
    sys.path.insert(0, str(ROOT / "benches"))
    import chain

    others = "".join(f".subckt {cell} a b\nXM1 a b a a sg13_lv_nmos w=1u l=0.13u\n.ends {cell}\n"
                     for cell in ("loopgate", "arbiter", "tgswitch", "stage", "isobuf"))
    xschem = ("** sch_path: /work/main/cells/dbuf.sch\n.subckt dbuf in out vdd vss\n*.PININFO in:I out:O vdd:B vss:B\n"
              "XM1 mid in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1\n.ends\n")
    copy = ".subckt dbuf in out vdd vss\nXM1 mid in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1\n.ends dbuf\n"
    assert chain.digest(xschem + others) == chain.digest(others + copy)
    assert chain.digest(copy + others) != chain.digest(copy.replace("w=1.12u", "w=1.2u") + others)
    with pytest.raises(chain.ChainError, match="dbuf"):
        chain.digest(others)
