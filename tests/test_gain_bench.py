import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gain  # noqa: E402


def output(index, gains, skew=5.0, pass_ns=4.57):
    lines = [f"launch_skew_ps_case{index} = {skew}"]
    lines += [f"{name}_case{index} = {value}" for name, value in zip(gain.GAINS, gains)]
    lines += [f"pass_ns_case{index} = {pass_ns}"]
    return "\n".join(["Circuit: gain"] + lines + ["Total analysis time (seconds) = 12.3"])


@pytest.fixture
def deck_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    monkeypatch.setenv("PDK_ROOT", "/kit")


def test_skews_come_from_the_deck():
    assert gain.skews(gain.DECK.read_text()) == [5, -5, 20, -20]


def test_case_deck_keeps_one_skew_and_its_number(deck_environment):
    text = gain.DECK.read_text()
    deck = gain.case_deck(text, 2, 20)
    assert "foreach skew_ps 20\n" in deck
    assert "foreach skew_ps 5 -5 20 -20" not in deck
    assert "let index = 2\n" in deck
    assert "let held = vector(4)\n" in deck
    assert "$ROOT" not in deck and "$PDK_ROOT" not in deck
    assert deck.splitlines()[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]


def test_case_deck_refuses_a_deck_without_its_index(deck_environment):
    text = gain.DECK.read_text().replace("let index = 0\n", "")
    with pytest.raises(gain.GainError):
        gain.case_deck(text, 1, -5)


def test_figures_of_a_case_are_read_by_number():
    values = gain.case_figures(output(3, [0.98, 1.01, 0.97, 1.02]), 3)
    assert values["gain_fall3"] == 0.97
    assert values["pass_ns"] == 4.57


def test_figures_refuse_a_missing_or_doubled_line():
    text = output(1, [0.98, 1.01, 0.97, 1.02])
    with pytest.raises(gain.GainError):
        gain.case_figures(text.replace("gain_rise2_case1 = 1.01\n", ""), 1)
    with pytest.raises(gain.GainError):
        gain.case_figures(text + "\ngain_rise4_case1 = 1.5", 1)
    with pytest.raises(gain.GainError):
        gain.case_figures(text, 0)


def test_extremes_over_every_pass_in_either_order():
    first = gain.case_figures(output(0, [0.98, 1.01, 0.951, 1.02]), 0)
    second = gain.case_figures(output(1, [1.03, 0.99, 0.97, 1.0]), 1)
    assert gain.extremes([first, second]) == (0.951, 1.03)
    assert gain.extremes([second, first]) == (0.951, 1.03)


def test_extremes_refuse_no_cases():
    with pytest.raises(gain.GainError):
        gain.extremes([])
