"""Input-to-top-plate coupling"""

from pathlib import Path

import pytest

from tools.coupling import CouplingError, couplings, main

CASES = Path(__file__).parent / "cases"


def test_known_netlist():
    figures = couplings((CASES / "coupling.spice").read_text(), "macro")
    assert figures["own_p_ff"] == pytest.approx(2.0)
    assert figures["cross_p_ff"] == pytest.approx(1.75)
    assert figures["own_n_ff"] == pytest.approx(3.0)
    assert figures["cross_n_ff"] == pytest.approx(2.0)


def test_other_subcircuit_left_out():
    figures = couplings((CASES / "coupling.spice").read_text(), "other")
    assert figures["own_p_ff"] == pytest.approx(9.0)
    assert figures["cross_p_ff"] == 0.0


def test_missing_subcircuit_fails():
    with pytest.raises(CouplingError):
        couplings((CASES / "coupling.spice").read_text(), "taulis")


def test_garbled_value_fails():
    with pytest.raises(CouplingError):
        couplings(".subckt macro inp topp\nC1 inp topp lots\n.ends\n", "macro")


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), "--cell", "macro"]) == 1
