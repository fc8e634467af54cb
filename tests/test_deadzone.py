import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from atrloopkey import deadzone  # noqa: E402

CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "arbiter_post.py"

# The logic sweeps step 0.5 ps between the edges, so an edge is found to within 0.25 ps.
TOLERANCE = 0.25


def zone_of(name):
    return deadzone.dead_zone(*deadzone.read_sweep(CASES / name))


@pytest.mark.parametrize("name, plus, minus", [
    ("deadzone_plus5_minus8.csv", 5.0, -8.0),
    ("deadzone_minus5_plus8.csv", 8.0, -5.0),
])
def test_known_edges(name, plus, minus):
    zone = zone_of(name)
    assert zone.e_plus == pytest.approx(plus, abs=TOLERANCE)
    assert zone.e_minus == pytest.approx(minus, abs=TOLERANCE)
    assert zone.half_width == pytest.approx(6.5, abs=TOLERANCE)


def test_decision_point_sign():
    assert zone_of("deadzone_plus5_minus8.csv").decision_point == pytest.approx(-1.5, abs=TOLERANCE)
    assert zone_of("deadzone_minus5_plus8.csv").decision_point == pytest.approx(1.5, abs=TOLERANCE)


def test_twice_the_dead_zone():
    ratio = zone_of("deadzone_double.csv").half_width / zone_of("deadzone_plus5_minus8.csv").half_width
    assert ratio == pytest.approx(2.0, rel=0.02)


def test_bench_trials_in_volts():
    # bisection points as the testbench writes them, edges +6.9 and -6.3 ps
    zone = zone_of("deadzone_volts.csv")
    assert zone.e_plus == pytest.approx(6.9, abs=0.1)
    assert zone.e_minus == pytest.approx(-6.3, abs=0.1)
    assert zone.half_width == pytest.approx(6.6, abs=0.1)


def test_close_trials_that_disagree():
    # q1 high at 6.25 ps and low at 6.3 ps, q2 low at -7.0 ps and high at -6.95 ps
    zone = zone_of("deadzone_noisy.csv")
    assert zone.e_plus == pytest.approx(6.275, abs=0.01)
    assert zone.e_minus == pytest.approx(-6.975, abs=0.01)


def test_swapped_outputs_refused():
    with pytest.raises(deadzone.DeadZoneError, match="swapped"):
        zone_of("deadzone_swapped.csv")


@pytest.mark.parametrize("name", [
    "deadzone_empty.csv",
    "deadzone_truncated.csv",
    "deadzone_garbled.csv",
    "deadzone_unbracketed.csv",
    "deadzone_both_high.csv",
    "deadzone_unsettled.csv",
    "deadzone_nonmonotonic.csv",
    "deadzone_missing.csv",
])
def test_bad_files_refused(name):
    with pytest.raises(deadzone.DeadZoneError):
        zone_of(name)


@pytest.mark.parametrize("skew, q1, q2", [
    ([], [], []),
    ([-10.0, 0.0, 10.0], [0, 0, 1], [1, 0]),
    ([-10.0, np.nan, 10.0], [0, 0, 1], [1, 0, 0]),
    ([-10.0, 0.0, 10.0], [0, "high", 1], [1, 0, 0]),
    ([-10.0, 0.0, 10.0], [0, 1, 1], [1, 1, 0]),
])
def test_bad_arrays_refused(skew, q1, q2):
    with pytest.raises(deadzone.DeadZoneError):
        deadzone.dead_zone(skew, q1, q2)


def test_voltage_beyond_supply_refused():
    with pytest.raises(deadzone.DeadZoneError, match="supply range"):
        deadzone.dead_zone([-10.0, 0.0, 10.0], [0.0, 0.0, 1.2], [1.2, 0.0, 0.0], supply=0.9)


def run_post(tmp_path, case, inputs=None):
    (tmp_path / "arbiter_trials.csv").write_text((CASES / case).read_text())
    if inputs is not False:
        (tmp_path / "arbiter_trials_inputs.csv").write_text((CASES / (inputs or case)).read_text())
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})


def test_post_prints_figures(tmp_path):
    done = run_post(tmp_path, "deadzone_volts.csv")
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["dead_zone_ps"]) == pytest.approx(6.6, abs=0.1)
    assert float(figures["decision_point_ps"]) == pytest.approx(0.3, abs=0.1)


def test_post_fails_on_garbled_trials(tmp_path):
    done = run_post(tmp_path, "deadzone_garbled.csv")
    assert done.returncode != 0
    assert "dead_zone_ps" not in done.stdout


def test_post_needs_the_trials_at_the_arbiter_inputs(tmp_path):
    done = run_post(tmp_path, "deadzone_volts.csv", inputs=False)
    assert done.returncode == 1
    assert "arbiter_trials_inputs.csv" in done.stderr
