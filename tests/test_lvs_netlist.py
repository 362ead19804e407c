"""Checks of the logic block's LVS netlist writer."""

import os
from pathlib import Path

import pytest

from conftest import load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

MACRO_PORTS = ("vdd vss clk_seq rst_n en test_en start side hold_exp2 hold_exp1 hold_exp0 cal "
               "busy track_en buf_en pre sel_p sel_n zero").split()


lvs = load("lvs_netlist", ROOT / "flow" / "lvs_netlist.py")


@pytest.fixture(scope="module")
def library():
    # The kit's own cell netlists give the pin orders, so a machine without them fails here
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    path = Path(os.environ["PDK_ROOT"]) / lvs.CELLS
    assert path.is_file(), f"no kit cell netlists at {path}"
    return lvs.read_library(path.read_text())


def convert(text, library):
    return lvs.convert(text, library, MACRO_PORTS, "tests/cases/lvs_routed.cdl")


# Ports and kit cells

def test_ports_follow_the_macro_instance():
    assert lvs.read_ports((ROOT / "ip" / "taulis.spice").read_text()) == MACRO_PORTS


def test_instance_of_another_subcircuit_fails():
    with pytest.raises(lvs.NetlistError, match="not a taulis_logic"):
        lvs.read_ports("Xlogic vdd vss a b taulis_core\n")
    with pytest.raises(lvs.NetlistError, match="no instance"):
        lvs.read_ports("Xcore vdd vss a b taulis_core\n")


def test_kit_cells_give_pins_and_devices(library):
    assert library["sky130_fd_sc_hd__dfrtn_1"]["pins"] == ["CLK_N", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert library["sky130_fd_sc_hd__decap_4"]["devices"] == 2
    assert library["sky130_fd_sc_hd__diode_2"]["devices"] == 1
    assert library["sky130_fd_sc_hd__tapvpwrvgnd_1"]["devices"] == 0
    assert library["sky130_fd_sc_hd__fill_1"]["devices"] == 0


# Known answer

def test_routed_netlist_gives_the_known_answer(library):
    text, left_out = convert((CASES / "lvs_routed.cdl").read_text(), library)
    assert text == (CASES / "lvs_routed_expected.spice").read_text()
    assert left_out == {"sky130_fd_sc_hd__fill_1": 2, "sky130_fd_sc_hd__tapvpwrvgnd_1": 1}


def test_answer_keeps_decap_and_diode_with_their_supplies(library):
    text, _ = convert((CASES / "lvs_routed.cdl").read_text(), library)
    lines = text.splitlines()
    assert lines[3].split()[2:] == MACRO_PORTS
    assert "XDECAP_2_7 vss vss vdd vdd sky130_fd_sc_hd__decap_4" in lines
    assert "XANTENNA_1 hold_exp1 vss vss vdd vdd sky130_fd_sc_hd__diode_2" in lines
    assert "Xzero_request.zero__DFF_NN0_ clk_seq cal rst_n vss vss vdd vdd _004_ sky130_fd_sc_hd__dfrtn_1" in lines
    assert not any("fill_1" in line or "tapvpwrvgnd" in line for line in lines if line.startswith("X"))


# Inputs that must fail

def test_netlist_cut_short_fails(library):
    with pytest.raises(lvs.NetlistError, match="no .ENDS"):
        convert((CASES / "lvs_routed_cut.cdl").read_text(), library)


def test_instance_short_of_a_pin_fails(library):
    with pytest.raises(lvs.NetlistError, match="X_11_ has 8 pins, sky130_fd_sc_hd__nor4_1 has 9"):
        convert((CASES / "lvs_routed_garbled.cdl").read_text(), library)


@pytest.mark.parametrize("old, new, message", [
    ("Xoutput1 _003_ VSS VSS VDD VDD", "Xoutput1 _003_ VSS VSS VSS VDD", "VPB on VSS"),
    ("Xoutput2 _002_ VSS VSS VDD", "Xoutput2 _002_ VDD VSS VDD", "VGND on VDD"),
    ("sky130_fd_sc_hd__nor4_1", "sky130_fd_sc_hd__nor4_7", "not a cell of the kit"),
    ("+ track_en zero VSS VDD", "+ zero VSS VDD", r"missing \['track_en'\]"),
    ("+ track_en zero VSS VDD", "+ track_en zero VSS VDD spare", r"extra \['spare'\]"),
    ("Xoutput7 _004_ VSS VSS VDD VDD zero", "Xoutput7 _004_ VSS VSS VDD VDD _003_", "no cell is on port zero"),
    ("Xoutput6 count\\[3\\] VSS VSS VDD VDD sel_n", "Xoutput6 count\\[3\\] VSS VSS VDD VDD _004_", "no cell is on port sel_n"),
    ("XDECAP_2_7 VSS", "Xoutput5 VSS", "placed twice"),
    ("_002_ sky130_fd_sc_hd__nor4_1", "count3 sky130_fd_sc_hd__nor4_1", "would both be count3"),
    ("XFILLER_0_9", "RFILLER_0_9", "unparsed line"),
    (".ENDS taulis_logic", ".ENDS taulis_logic\n.SUBCKT spare a b", "text after .ENDS"),
])
def test_damaged_netlist_fails(library, old, new, message):
    text = (CASES / "lvs_routed.cdl").read_text()
    assert old in text
    with pytest.raises(lvs.NetlistError, match=message):
        convert(text.replace(old, new, 1), library)


def test_missing_routed_design_fails(tmp_path, capsys):
    assert lvs.main([str(tmp_path)]) == 1
    assert "no routed design" in capsys.readouterr().err
