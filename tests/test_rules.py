"""Tests for layout/rules.py on small layouts drawn here, each limit from both sides."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "top2": (134, 0)}


def draw(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, (left, bottom, right, top) in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True)
    counts = {rule: int(count) for rule, count
              in re.findall(r"^(\S+): (\d+) violations$", result.stdout, re.M)}
    return result.returncode, counts, result.stdout + result.stderr


def check(tmp_path, shapes):
    return run(draw(tmp_path / "cell.gds", shapes))


# substrate tie

def tie(x=0.0, y=0.0, contact=True):
    shapes = [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]
    if contact:
        shapes.append((CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    return shapes


@pytest.mark.parametrize("reach, violations", [(19.9, 0), (20.1, 1)])
def test_latchup_straight(tmp_path, reach, violations):
    nplus = (ACTIV, (1 + reach - 0.5, 0, 1 + reach, 1))
    code, counts, _ = check(tmp_path, tie() + [nplus])
    assert counts["LU.b"] == violations
    assert code == (1 if violations else 0)


@pytest.mark.parametrize("far_x, violations", [(14.0, 0), (14.3, 1)])
def test_latchup_diagonal(tmp_path, far_x, violations):
    # far corners at 19.90 and 20.11 um from the tie's corner
    far_y = 14.14
    nplus = (ACTIV, (1 + far_x - 0.3, 1 + far_y - 0.3, 1 + far_x, 1 + far_y))
    _, counts, _ = check(tmp_path, tie() + [nplus])
    assert counts["LU.b"] == violations


def test_latchup_strip_partly_out_of_reach(tmp_path):
    nplus = (ACTIV, (2, 0, 1 + 20.5, 1))
    _, counts, output = check(tmp_path, tie() + [nplus])
    assert counts["LU.b"] == 1
    assert "(21.000, 0.000) to (21.500, 1.000)" in output


def test_latchup_ignores_n_active_in_nwell(tmp_path):
    shapes = tie() + [(NWELL, (29, -1, 33, 2)), (ACTIV, (30, 0, 32, 1))]
    code, counts, _ = check(tmp_path, shapes)
    assert counts["LU.b"] == 0
    assert code == 0


def test_latchup_tie_needs_contact(tmp_path):
    _, counts, _ = check(tmp_path, tie(contact=False) + [(ACTIV, (3, 0, 4, 1))])
    assert counts["LU.b"] == 1


def test_latchup_tie_in_nwell_does_not_count(tmp_path):
    shapes = tie() + [(NWELL, (-0.5, -0.5, 1.5, 1.5)), (ACTIV, (3, 0, 4, 1))]
    _, counts, _ = check(tmp_path, shapes)
    assert counts["LU.b"] == 1


# wide-metal spacing

def pair(layer, width, space, run, narrow):
    """A wide line and a narrow neighbour that runs beside it for run um."""
    length = run + 2
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, 1, width + space + narrow, 1 + run))]


SPACING_CASES = [
    # rule, metal, narrow width, wide width, space, run, violations
    ("M1.e", 1, 0.16, 0.31, 0.21, 1.1, 1),
    ("M1.e", 1, 0.16, 0.31, 0.23, 1.1, 0),
    ("M1.e", 1, 0.16, 0.29, 0.21, 1.1, 0),
    ("M1.e", 1, 0.16, 0.31, 0.21, 0.9, 0),
    ("M1.f", 1, 0.16, 10.1, 0.59, 10.1, 1),
    ("M1.f", 1, 0.16, 10.1, 0.61, 10.1, 0),
    ("M1.f", 1, 0.16, 9.9, 0.59, 10.1, 0),
    ("M1.f", 1, 0.16, 10.1, 0.59, 9.9, 0),
    ("M2.e", 2, 0.2, 0.40, 0.23, 1.1, 1),
    ("M2.e", 2, 0.2, 0.40, 0.25, 1.1, 0),
    ("M2.e", 2, 0.2, 0.38, 0.23, 1.1, 0),
    ("M2.e", 2, 0.2, 0.40, 0.23, 0.9, 0),
    ("M5.e", 5, 0.2, 0.40, 0.23, 1.1, 1),
    ("M5.e", 5, 0.2, 0.38, 0.23, 1.1, 0),
    ("M3.f", 3, 0.2, 10.1, 0.59, 10.1, 1),
    ("M3.f", 3, 0.2, 10.1, 0.61, 10.1, 0),
    ("M3.f", 3, 0.2, 9.9, 0.59, 10.1, 0),
    ("M4.f", 4, 0.2, 10.1, 0.59, 9.9, 0),
    ("M4.f", 4, 0.2, 10.1, 0.59, 10.1, 1),
    ("TM2.bR", "top2", 2.0, 5.1, 4.9, 50.1, 1),
    ("TM2.bR", "top2", 2.0, 5.1, 5.1, 50.1, 0),
    ("TM2.bR", "top2", 2.0, 4.9, 4.9, 50.1, 0),
    ("TM2.bR", "top2", 2.0, 5.1, 4.9, 49.9, 0),
]


@pytest.mark.parametrize("rule, metal, narrow, width, space, run, violations", SPACING_CASES)
def test_wide_spacing(tmp_path, rule, metal, narrow, width, space, run, violations):
    code, counts, output = check(tmp_path, pair(METAL[metal], width, space, run, narrow))
    assert counts[rule] == violations, output
    if violations:
        assert code == 1
        assert f"{rule}: " in output


def test_wide_spacing_on_another_layer_is_not_measured(tmp_path):
    shapes = [(METAL[1], (0, 0, 0.31, 3.1)), (METAL[2], (0.52, 1, 0.72, 2.1))]
    code, counts, _ = check(tmp_path, shapes)
    assert sum(counts.values()) == 0
    assert code == 0


# files

def test_every_layout_is_checked(tmp_path):
    clean = draw(tmp_path / "clean.gds", tie())
    faulty = draw(tmp_path / "faulty.gds", pair(METAL[1], 0.31, 0.21, 1.1, 0.16))
    code, counts, output = run(clean, faulty)
    assert code == 1
    assert counts["M1.e"] == 1
    assert "2 layouts" in output


def test_missing_layout(tmp_path):
    code, _, output = run(tmp_path / "absent.gds")
    assert code == 2
    assert "no such layout" in output


def test_garbled_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    code, _, output = run(path)
    assert code == 2
    assert "cannot read" in output


def test_truncated_layout(tmp_path):
    whole = draw(tmp_path / "whole.gds", tie()).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, _, output = run(path)
    assert code == 2
    assert "cannot read" in output


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code, _, output = run(draw(tmp_path / "cell.gds", tie()))
    assert code == 2
    assert "kit rule decks not found" in output
