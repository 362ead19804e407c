"""Checks of the macro's views and of their readers."""

import shutil
import subprocess
from pathlib import Path

import pytest

from tools import views
from conftest import load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "views"
BUILT = ROOT / "build" / "views"
LOGIC_SOURCES = [str(ROOT / "rtl" / name) for name in ("taulis_sequencer.sv", "taulis_zero.sv", "taulis_logic.sv")]


lef_writer = load("lef_writer", ROOT / "layout" / "lef.py")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed, so this check can't run"
    return path


# Agreement of the three views

def test_consistent_set_agrees():
    ports, problems = views.check_views(CASES / "consistent")
    assert problems == []
    assert [name for name, _ in ports["spice"]] == ["vdd", "vss", "inp", "topp", "botp0", "clk", "busy", "cal"]
    assert dict(ports["lef"])["busy"] == "output"
    assert dict(ports["verilog"])["cal"] == "input"


@pytest.mark.parametrize("case, problem", [
    ("missing_verilog", "busy is missing from the Verilog view"),
    ("missing_spice", "botp0 is missing from the SPICE view"),
    ("missing_lef", "clk is missing from the LEF view"),
    ("direction_swapped", "clk differs in direction: input in Verilog, input in SPICE, output in LEF"),
])
def test_disagreement_is_found(case, problem):
    _, problems = views.check_views(CASES / case)
    assert problems == [problem]


def test_port_order_is_compared():
    ports = [("a", "input"), ("b", "output")]
    problems = views.compare_ports(ports[::-1], ports, ports)
    assert problems == ["the Verilog view orders its ports unlike the SPICE netlist"]


def test_missing_view_fails(tmp_path):
    for name in ("taulis.v", "taulis.spice"):
        shutil.copy(CASES / "consistent" / name, tmp_path / name)
    with pytest.raises(views.ViewError, match="taulis.lef is missing"):
        views.check_views(tmp_path)


def test_vector_port_is_refused(tmp_path):
    path = tmp_path / "taulis.v"
    path.write_text("module taulis (input wire [2:0] hold_exp, output wire busy);\nendmodule\n")
    with pytest.raises(views.ViewError, match="scalar ports only"):
        views.read_verilog_ports(path)


def test_port_without_pininfo_fails(tmp_path):
    path = tmp_path / "taulis.spice"
    path.write_text("* netlist\n.subckt taulis a b\n*.PININFO a:I\n.ends\n")
    with pytest.raises(views.ViewError, match="no PININFO direction for b"):
        views.read_spice_ports(path)


def test_pin_without_direction_fails(tmp_path):
    text = (CASES / "consistent" / "taulis.lef").read_text().replace("    DIRECTION OUTPUT ;\n", "", 1)
    path = tmp_path / "taulis.lef"
    path.write_text(text)
    with pytest.raises(views.ViewError, match="no DIRECTION for topp"):
        views.read_lef_ports(path)


# Source of the Verilog view

def test_verilog_view_follows_the_netlist():
    assert views.read_verilog_ports(ROOT / "rtl" / "taulis.sv") == views.read_spice_ports(ROOT / "ip" / "taulis.spice")


def test_verilog_view_compiles(tmp_path):
    sources = [str(ROOT / "rtl" / "taulis.sv")] + LOGIC_SOURCES
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(tmp_path / "view.vvp"), "-s", "taulis", *sources], check=True)
    script = f"read_slang {' '.join(sources)} --top taulis; hierarchy -check -top taulis"
    subprocess.run([tool("yosys"), "-q", "-p", script], check=True)


def test_sar_simulation_sees_the_logic_block(tmp_path):
    sources = [str(CASES / "view_tb.sv"), str(ROOT / "rtl" / "taulis.sv")] + LOGIC_SOURCES
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(tmp_path / "view_tb.vvp"), "-s", "view_tb", *sources],
                   check=True)
    result = subprocess.run([tool("vvp"), "-n", str(tmp_path / "view_tb.vvp")], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    assert "view_failures = 0" in result.stdout.splitlines()


# Netlist for LVS

def test_netlist_takes_the_routed_logic_block(tmp_path):
    out = tmp_path / "taulis.spice"
    views.build_netlist(ROOT / "ip" / "taulis.spice", CASES / "logic_cells.spice", out)
    text = out.read_text()
    assert text.startswith("* Taulis track-and-hold macro")
    assert ".include" not in text
    for name in ("taulis_switch", "taulis_driver", "taulis_array", "taulis_core", "taulis_buffer", "taulis_logic"):
        assert f".subckt {name} " in text
    assert views.read_spice_ports(out) == views.read_spice_ports(ROOT / "ip" / "taulis.spice")


def test_netlist_refuses_the_cosimulation_view(tmp_path):
    with pytest.raises(views.ViewError, match="XSPICE"):
        views.build_netlist(ROOT / "ip" / "taulis.spice", ROOT / "ip" / "taulis_logic.spice", tmp_path / "out.spice")


def test_netlist_refuses_an_unknown_cell(tmp_path):
    logic = tmp_path / "logic.spice"
    logic.write_text((CASES / "logic_cells.spice").read_text().replace("sky130_fd_sc_hd__inv_1", "inverter"))
    with pytest.raises(views.ViewError, match="instantiates inverter"):
        views.build_netlist(ROOT / "ip" / "taulis.spice", logic, tmp_path / "out.spice")


def test_netlist_counts_the_nodes_of_a_kit_cell(tmp_path):
    logic = tmp_path / "logic.spice"
    logic.write_text((CASES / "logic_cells.spice").read_text().replace("vdd vdd busy", "vdd vdd busy busy_n"))
    with pytest.raises(views.ViewError, match="gives 7 nodes to sky130_fd_sc_hd__inv_1, which has 6 ports"):
        views.build_netlist(ROOT / "ip" / "taulis.spice", logic, tmp_path / "out.spice")


# Abstract

def test_abstract_problems_are_found():
    ports = [("vdd", "inout"), ("inp", "input"), ("topp", "output"), ("clk", "input"), ("busy", "output"),
             ("atest", "output")]
    _, problems = lef_writer.check_abstract(CASES / "lef_access.lef", "taulis", ports, ["vdd", "inp", "topp", "clk",
                                                                                          "busy", "extra"])
    assert problems == [
        "label extra is no port of the netlist",
        "port atest has no pin",
        "busy is input signal, not output signal",
        "the abstract has met5 at [-10.0, 0.0, 10.0, 20.0]",
        "vdd has pin shapes on met1, not on met4 alone",
        "topp has no shape on the macro's edge that a router can reach from outside",
        "clk lies under an obstruction on met2 at [-2.0, 0.0, -1.8, 1.0]",
        "busy lies under an obstruction on met2 at [2.0, 0.0, 2.2, 1.0]",
        "busy has no shape on the macro's edge that a router can reach from outside",
    ]


# Built views

def test_built_views_agree():
    ports, problems = views.check_views(BUILT)
    assert problems == []
    assert ports["spice"] == views.read_spice_ports(ROOT / "ip" / "taulis.spice")
