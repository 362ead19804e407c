"""Checks inside the test-mode bench."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tb" / "testmode.py"
spec = importlib.util.spec_from_file_location("testmode", SCRIPT)
testmode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(testmode)


def test_hold_of_64_cycles_passes():
    testmode.check_hold("read", {"held_start": 100e-9, "held_end": 100e-9 + 64 * 5e-9})


@pytest.mark.parametrize("cycles", [32, 33, 63, 65, 128])
def test_hold_of_other_length_fails(cycles):
    with pytest.raises(testmode.BenchError, match="not 64"):
        testmode.check_hold("read", {"held_start": 100e-9, "held_end": 100e-9 + cycles * 5e-9})


def test_swapped_hold_edges_fail():
    with pytest.raises(testmode.BenchError):
        testmode.check_hold("read", {"held_start": 100e-9 + 64 * 5e-9, "held_end": 100e-9})


def test_missing_signoff_variables_fail(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    with pytest.raises(testmode.BenchError, match="SIGNOFF_HEADER"):
        testmode.environment()


def test_figure_lines_are_read_and_garbled_ones_are_not():
    assert testmode.FIGURE.match("read_v = 1.234e+00").groups() == ("read_v", "1.234e+00")
    assert testmode.FIGURE.match("read_v = 1.2.3x") is None
    assert testmode.FIGURE.match("read_v =") is None


def test_macro_without_the_given_core_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt taulis_buffer vdd vss\n.ends\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(netlist)}
    with pytest.raises(testmode.BenchError, match="taulis_core"):
        testmode.write_macro(env)
