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


def uniform(noise=1e-23, transition=50e-12, current=1e-4):
    values = {"skew1_ps": 2.0, "skew_pass2_ps": 10.0, "skew_pass3_ps": -8.0, "pass_ns": 3.5}
    for element in jitter.EDGES_PER_PASS:
        for side in jitter.SIDES:
            for pass_number in jitter.PASSES:
                key = f"{element}_{side}_{pass_number}"
                values[f"transition_{key}"] = transition
                values[f"current_{key}"] = jitter.CURRENT_SIGN[pass_number][element] * current
                values[f"noise_{key}"] = noise
    return values


def as_text(values):
    return "".join(f"{name} = {value!r}\n" for name, value in values.items())


def test_edge_by_hand():
    # sqrt(1e-23 * 50e-12 / 2) / 100e-6 = 0.158 ps
    assert jitter.edge_sigma(1e-23, 50e-12, -1e-4) == pytest.approx(0.158114e-12, rel=1e-5)


def test_uniform_pass():
    # 98 edges on each of two paths: sqrt(196) * 0.158 ps
    result = jitter.figures(uniform())
    assert result["jitter_estimate_ps"] == pytest.approx(2.21359, rel=1e-5)
    assert result["mismatch_to_jitter"] == pytest.approx(4.51754, rel=1e-5)
    assert result["mismatch_to_jitter_pass3"] == pytest.approx(-3.61403, rel=1e-5)
    assert result["jitter_share_switch_pct"] == pytest.approx(3200 / 98, rel=1e-6)
    assert result["jitter_share_gate_pct"] == pytest.approx(100 / 98, rel=1e-6)


def test_scaling():
    base = jitter.figures(uniform())["jitter_estimate_ps"]
    assert jitter.figures(uniform(current=2e-4))["jitter_estimate_ps"] == pytest.approx(base / 2)
    assert jitter.figures(uniform(noise=4e-23))["jitter_estimate_ps"] == pytest.approx(base * 2)
    assert jitter.figures(uniform(transition=200e-12))["jitter_estimate_ps"] == pytest.approx(base * 2)


def test_one_element_counts_per_edge():
    values = uniform()
    values["noise_switch_a_2"] = 4e-23
    expected = math.sqrt((196 + 32 * 3) * 2.5e-26) * 1e12
    assert jitter.figures(values)["jitter_estimate_ps"] == pytest.approx(expected, rel=1e-6)


def test_passes_are_separate():
    values = uniform()
    values["transition_first_b_3"] = 200e-12
    result = jitter.figures(values)
    assert result["jitter_estimate_ps"] == pytest.approx(2.21359, rel=1e-5)
    assert result["jitter_estimate_pass3_ps"] > result["jitter_estimate_ps"]


def test_swapped_edge_refused():
    values = uniform()
    values["current_first_a_2"] = -values["current_first_a_2"]
    with pytest.raises(jitter.EdgeError, match="wrong sign"):
        jitter.figures(values)


@pytest.mark.parametrize("name", ["noise_gate_b_3", "transition_parity_a_2", "current_second_b_2", "pass_ns"])
def test_missing_refused(name):
    values = uniform()
    del values[name]
    with pytest.raises(jitter.EdgeError, match=name):
        jitter.figures(values)


@pytest.mark.parametrize("text", ["", "skew1_ps = 2.0\nskew1_ps = 3.0\n", "noise = nan\n", "noise = 1e-23 A\n", "garbage\n"])
def test_garbled_refused(text):
    with pytest.raises(jitter.EdgeError):
        jitter.figures(jitter.parse(text))


def test_zero_current_refused():
    values = uniform()
    values["current_gate_a_2"] = 0.0
    with pytest.raises(jitter.EdgeError):
        jitter.figures(values)


def test_bench_case():
    # tt, seed 1: switch edges carry most of the pass
    result = jitter.figures(jitter.parse((CASES / "jitter_tt_seed1.txt").read_text()))
    assert result["jitter_estimate_ps"] == pytest.approx(2.63606, rel=1e-4)
    assert result["mismatch_to_jitter"] == pytest.approx(7.37 / 2.63606, rel=1e-4)
    assert max(result, key=lambda name: result[name] if name.startswith("jitter_share") else -1) == "jitter_share_switch_pct"


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    (tmp_path / "singlepass_edges.txt").write_text(as_text(uniform()))
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    assert "mismatch_to_jitter = 4.51754" in run.stdout


def test_post_fails_on_garbled(tmp_path):
    (tmp_path / "singlepass_edges.txt").write_text((CASES / "jitter_garbled.txt").read_text())
    assert run_post(tmp_path).returncode != 0


def test_post_fails_without_edges(tmp_path):
    assert run_post(tmp_path).returncode != 0
