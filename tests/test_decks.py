"""Filling and reading plain decks"""

import pytest

from tools.decks import DeckError, fill, read_figures

ENV = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}


def write_deck(folder):
    deck = folder / "tb" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("Title of the deck\n.include ../ip/taulis_core.spice\n.include loads.spice\n"
                    ".param level = 0.45\nV1 a 0 {level}\n.end\n")
    return deck


def test_fill_takes_sign_off_cells_and_the_given_level(tmp_path, monkeypatch):
    monkeypatch.setattr("tools.decks.ROOT", tmp_path)
    text = fill(write_deck(tmp_path), ENV, {"level": "0.750"})
    lines = text.splitlines()
    assert lines[:3] == ["Title of the deck", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param level = 0.750" in lines
    assert not any("taulis_core" in line for line in lines)
    assert f".include {tmp_path / 'tb' / 'loads.spice'}" in lines


def test_fill_refuses_a_parameter_the_deck_lacks(tmp_path, monkeypatch):
    monkeypatch.setattr("tools.decks.ROOT", tmp_path)
    with pytest.raises(DeckError, match="slope"):
        fill(write_deck(tmp_path), ENV, {"level": "0.75", "slope": "1"})


def test_fill_refuses_a_missing_deck(tmp_path):
    with pytest.raises(DeckError, match="missing"):
        fill(tmp_path / "absent.sp", ENV)


def test_figures_are_read_once_and_finite():
    assert read_figures("ron = 4.0e+01\nother = 1\n", ["ron"], "log") == {"ron": 40.0}
    with pytest.raises(DeckError, match="ron"):
        read_figures("ron = nan\n", ["ron"], "log")
    with pytest.raises(DeckError, match="ron"):
        read_figures("ron = 4.0.1\n", ["ron"], "log")
