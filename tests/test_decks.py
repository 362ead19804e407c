"""Filling, running and reading plain decks"""

import os
from pathlib import Path

import pytest

from tools.decks import ERROR, FIGURE, DeckError, fill, read_figures, workers

CASES = Path(__file__).parent / "cases"


def test_figure_lines_are_read_and_garbled_ones_are_not():
    assert FIGURE.match("read_v = 1.234e+00").groups() == ("read_v", "1.234e+00")
    assert FIGURE.match("read_v = 1.2.3x") is None
    assert FIGURE.match("read_v =") is None


@pytest.mark.parametrize("line", [
    "Error on line 43 or its substitute:",
    "Fatal error: detected during BSIM4v5.5.0 parameter checking for",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-20: trouble with node",
    "tran simulation(s) aborted",
    "meas tran read_v find v(atest) at=5e-07 failed!",
])
def test_simulator_errors_are_caught(line):
    assert ERROR.search(line)


@pytest.mark.parametrize("line", [
    "Warning: Pdibl2 = -0.000353666 is negative.",
    "read_v = 1.2134820000e+00",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
])
def test_ordinary_log_lines_pass(line):
    assert not ERROR.search(line)


def test_fields_are_filled():
    text = fill(CASES / "deck_fields.sp", {"side": "n", "header": "/run/header.spice", "level": 0.3})
    assert text.splitlines()[0] == "Deck with fields, side n"
    assert ".include /run/header.spice" in text
    assert "V1 a 0 0.3\n" in text
    assert "print v(topn)\n" in text
    assert "{" not in text and "}" not in text


def test_field_without_a_value_fails():
    with pytest.raises(DeckError, match="no value for level"):
        fill(CASES / "deck_fields.sp", {"side": "n", "header": "/run/header.spice"})


def test_value_without_a_field_fails():
    values = {"side": "n", "header": "/run/header.spice", "level": 0.3, "corner": "tt"}
    with pytest.raises(DeckError, match="no field for corner"):
        fill(CASES / "deck_fields.sp", values)


def test_expressions_in_braces_are_left_to_ngspice(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Deck\n.param level = {level}\nV1 a 0 {level + 0.1}\n.end\n")
    text = fill(deck, {"level": "0.450"})
    assert ".param level = 0.450" in text and "{level + 0.1}" in text


def test_missing_deck_fails(tmp_path):
    with pytest.raises(DeckError, match="missing"):
        fill(tmp_path / "absent.sp", {})


def test_figures_are_read_once_and_finite():
    assert read_figures("ron = 4.0e+01\nother = 1\n", ["ron"], "log") == {"ron": 40.0}
    with pytest.raises(DeckError, match="ron"):
        read_figures("ron = nan\n", ["ron"], "log")
    with pytest.raises(DeckError, match="ron"):
        read_figures("ron = 4.0.1\n", ["ron"], "log")


def test_parallel_runs_fit_the_processors(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {3})
    assert workers(2) == 1
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    assert workers(2) == 2


def test_no_parallel_runs_fails():
    with pytest.raises(ValueError):
        workers(0)
