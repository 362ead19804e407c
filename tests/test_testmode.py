"""Checks inside the test-mode bench."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "tb" / "testmode.py"
spec = importlib.util.spec_from_file_location("testmode", SCRIPT)
testmode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(testmode)

ENV = {"SIGNOFF_DIR": "/run", "SIGNOFF_HEADER": "/run/header.spice",
       "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_VDD": "1.8"}


def line_of(text, start):
    """The one line of a deck that begins with start."""
    lines = [line for line in text.splitlines() if line.startswith(start)]
    assert len(lines) == 1, f"{len(lines)} lines begin with {start!r}"
    return lines[0]


def read_deck(name, side, level, delay=testmode.READ_DELAY, cal=False):
    """Text of one filled read deck."""
    values = testmode.read_values(ENV, "/run/macro.spice", "/run/fixture.spice", name, side, level, delay, cal=cal)
    return testmode.fill(ROOT / "tb" / "read.sp", values)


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


def test_macro_without_the_given_core_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt taulis_buffer vdd vss\n.ends\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(netlist)}
    with pytest.raises(testmode.BenchError, match="taulis_core"):
        testmode.write_macro(env)


@pytest.mark.parametrize("cells", ["taulis_core", "taulis_buffer"])
def test_capacitance_without_a_given_cell_fails(tmp_path, cells):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {cells} vdd vss\n.ends\n")
    env = {**ENV, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(netlist)}
    with pytest.raises(testmode.BenchError, match="gave no taulis_"):
        testmode.capacitance(env)
    assert not (tmp_path / "capacitance.sp").exists()


def test_read_of_side_n_below_mid_scale():
    text = read_deck("read_n_0.30", "n", 0.30)
    print(text)
    assert text.splitlines()[0] == "Taulis test-pin read, side n at 0.30 V"
    assert line_of(text, "Vinp ") == "Vinp inp_source 0 0.6"
    assert line_of(text, "Vinn ") == "Vinn inn_source 0 0.3"
    assert line_of(text, "Vside ") == "Vside side_source 0 1.8"
    assert line_of(text, "Vhold_exp2 ").endswith(" 1.8")
    assert line_of(text, "Vhold_exp1 ").endswith(" 1.8")
    assert line_of(text, "Vhold_exp0 ").endswith(" 0")
    assert line_of(text, "Ven ") == "Ven en_source 0 pwl(0 0 2e-08 0 2.01e-08 1.8)"
    assert line_of(text, "Iibias ") == "Iibias ibias 0 pwl(0 0 2e-08 0 2.01e-08 5u)"
    assert line_of(text, "Vstart ") == "Vstart start_source 0 pwl(0 0 1.7e-07 0 1.701e-07 1.8)"
    assert line_of(text, "tran ") == "tran 50p 5.15e-07 0 100p"
    assert line_of(text, "meas tran held_v ").startswith("meas tran held_v find v(topn) ")
    assert line_of(text, "wrdata ") == "wrdata read_n_0.30.txt v(atest) v(busy) v(topp) v(topn)"
    assert line_of(text, ".include /run/macro") == ".include /run/macro.spice"
    assert line_of(text, ".include /run/fixture") == ".include /run/fixture.spice"


def test_read_of_side_p_above_mid_scale():
    text = read_deck("read_p_0.60", "p", 0.60)
    assert line_of(text, "Vinp ") == "Vinp inp_source 0 0.6"
    assert line_of(text, "Vinn ") == "Vinn inn_source 0 0.3"
    assert line_of(text, "Vside ") == "Vside side_source 0 0"
    assert line_of(text, "meas tran held_v ").startswith("meas tran held_v find v(topp) ")


def test_startup_read_starts_earlier_and_keeps_its_own_wave():
    text = read_deck("read_startup", "p", 0.75, testmode.START_DELAY)
    assert line_of(text, "Vstart ") == "Vstart start_source 0 pwl(0 0 1.2e-07 0 1.201e-07 1.8)"
    assert line_of(text, "tran ") == "tran 50p 4.65e-07 0 100p"
    assert line_of(text, "wrdata ").startswith("wrdata read_startup.txt ")


@pytest.mark.parametrize("deck, macro", [("capacitance.sp", None), ("ibias.sp", "/run/macro.spice")])
def test_other_decks_fill_from_the_signoff_paths(deck, macro):
    text = testmode.fill(ROOT / "tb" / deck, testmode.common_values(ENV, macro=macro))
    assert "{" not in text and "}" not in text
    assert line_of(text, "Vdd ") == "Vdd vdd 0 1.8"
    assert line_of(text, ".include /run/cells") == ".include /run/cells.spice"


def test_capacitance_deck_prints_the_buffer_figures():
    text = (ROOT / "tb" / "capacitance.sp").read_text()
    printed = [line.split()[1] for line in text.splitlines() if line.startswith("print c_buffer_")]
    assert printed == testmode.BUFFER_FIGURES


def deck_results(bow_p, bow_n, startup_shift, buffer_values, cal_shift=0.0):
    """Figures of every deck, with a bow at mid-scale on each side's reads."""
    results = {}
    for side, bow in (("p", bow_p), ("n", bow_n)):
        for level in testmode.LEVELS:
            bump = bow * (1 - ((level - 0.45) / 0.3) ** 2)
            results[f"read_{side}_{level:.2f}"] = {"read_v": 0.504 + 0.946 * level + bump}
    results["read_startup"] = {"read_v": results["read_p_0.75"]["read_v"] + startup_shift}
    results["read_cal"] = {"read_v": results["read_startup"]["read_v"] + cal_shift}
    results["capacitance"] = {"c_hold_ff": 575.4, "c_hold_on_ff": 558.9,
                              **dict(zip(testmode.BUFFER_FIGURES, buffer_values))}
    results["ibias"] = {name: 1.0 + index for index, name in enumerate(testmode.IBIAS_FIGURES)}
    return results


def figures_of(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)


@pytest.mark.parametrize("bows", [(0.001, 0.002), (0.002, 0.001)])
def test_report_takes_the_worse_side(bows):
    lines = testmode.report(deck_results(*bows, 0.0, [1, 2, 3, 4, 5, 6]))
    print("\n".join(lines))
    assert figures_of(lines)["residual_mv"] == "2.0000"


@pytest.mark.parametrize("shift", [0.003, -0.003])
def test_report_first_read_error_of_either_sign(shift):
    lines = testmode.report(deck_results(0.0, 0.0, shift, [1, 2, 3, 4, 5, 6]))
    assert figures_of(lines)["first_read_error_mv"] == "3.0000"


@pytest.mark.parametrize("values", [[14.6, 17.9, 24.5, 1.36, 1.24, 1.17], [1.17, 1.24, 1.36, 24.5, 17.9, 14.6]])
def test_report_takes_the_larger_buffer_capacitance(values):
    figures = figures_of(testmode.report(deck_results(0.0, 0.0, 0.0, values)))
    assert figures["c_buffer_ff"] == "24.500"
    assert figures["c_hold_ff"] == "575.400"
    assert figures["ibias_removed_supply_ua"] == "5.0000"


@pytest.mark.parametrize("shift", [0.0005, -0.0005])
def test_report_compares_the_read_with_cal_directly(shift):
    figures = figures_of(testmode.report(deck_results(0.001, 0.0, 0.002, [1, 2, 3, 4, 5, 6], shift)))
    assert figures["cal_read_change_mv"] == "0.5000"


def test_read_with_cal_holds_cal_high():
    text = read_deck("read_cal", "p", 0.75, testmode.START_DELAY, cal=True)
    assert line_of(text, "Vcal ") == "Vcal cal_source 0 1.8"
    assert line_of(text, "wrdata ").startswith("wrdata read_cal.txt ")


def test_reads_hold_cal_low_by_default():
    text = read_deck("read_p_0.75", "p", 0.75)
    assert line_of(text, "Vcal ") == "Vcal cal_source 0 0"


def test_report_without_a_read_fails():
    results = deck_results(0.0, 0.0, 0.0, [1, 2, 3, 4, 5, 6])
    del results["read_n_0.45"]
    with pytest.raises(KeyError):
        testmode.report(results)


def test_fixture_is_written_with_the_supply(tmp_path):
    fixture = testmode.write_fixture({**ENV, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.98"})
    text = fixture.read_text()
    assert line_of(text, "Vdd ") == "Vdd vdd 0 1.98"
    assert line_of(text, "Vclk ").startswith("Vclk clk_source 0 pulse(0 1.98 ")
    assert "{" not in text
