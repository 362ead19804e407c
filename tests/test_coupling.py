"""Input-to-top-plate coupling"""

from pathlib import Path

import pytest

from tools.coupling import CouplingError, couplings, main, mirrored, shared_couplings

CASES = Path(__file__).parent / "cases"


def test_known_netlist():
    figures = couplings((CASES / "coupling.spice").read_text(), "macro")
    assert figures["own_p_ff"] == pytest.approx(2.0)
    assert figures["cross_p_ff"] == pytest.approx(1.75)
    assert figures["own_n_ff"] == pytest.approx(3.0)
    assert figures["cross_n_ff"] == pytest.approx(2.0)


def test_shared_nets_beside_both_plates():
    shared = shared_couplings((CASES / "coupling.spice").read_text(), "macro")
    assert shared == {"off": (pytest.approx(0.25), pytest.approx(0.25)),
                      "short": (0.0, pytest.approx(0.5))}


def test_side_nets_mirrored():
    assert mirrored("botp3") == "botn3"
    assert mirrored("xswitch_n_boost") == "xswitch_p_boost"
    assert mirrored("inn") == "inp"
    assert mirrored("xdriver_clock_n") == "xdriver_clock_n"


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
