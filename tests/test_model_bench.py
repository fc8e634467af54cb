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


# Arbiter trials

def write_trials(folder, applied, measured, q1, q2):
    rows = ["skew_ps,q1_v,q2_v,supply_v"] + [f"{skew},{one},{two},1.2" for skew, one, two in zip(measured, q1, q2)]
    (folder / "arbiter_trials_0.csv").write_text("\n".join(rows) + "\n")
    rows = ["applied_ps,measured_ps"] + [f"{first},{second}" for first, second in zip(applied, measured)]
    (folder / "arbiter_applied_0.csv").write_text("\n".join(rows) + "\n")


def test_trials_ordered_by_applied_skew(tmp_path):
    # q2 edge near -8 ps: the two trials at -8.1 and -7.9 applied read -7.6 and -7.8 measured
    applied = np.array([-20.0, -8.1, -7.9, 0.0, 7.9, 8.1, 20.0])
    measured = applied + 1.0 + np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    measured[1], measured[2] = -6.6, -6.8
    q2 = np.array([1.2, 1.2, 0.0, 0.0, 0.0, 0.0, 0.0])
    q1 = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 1.2, 1.2])
    write_trials(tmp_path, applied, measured, q1, q2)
    zone, = model.arbiter_zones(tmp_path, 1)
    offset = np.mean(measured - applied)
    assert zone.e_minus == pytest.approx(-8.0 + offset, abs=1e-9)
    assert zone.e_plus == pytest.approx(8.0 + offset, abs=1e-9)


def test_trials_without_their_applied_skews_refused(tmp_path):
    applied = np.array([-20.0, -8.1, -7.9, 0.0, 7.9, 8.1, 20.0])
    q2 = np.array([1.2, 1.2, 0.0, 0.0, 0.0, 0.0, 0.0])
    q1 = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 1.2, 1.2])
    write_trials(tmp_path, applied[:-1], applied, q1, q2)
    with pytest.raises(model.BenchError, match="applied"):
        model.arbiter_zones(tmp_path, 1)
