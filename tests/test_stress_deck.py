"""Generator of the stress deck."""

import re
import subprocess

import numpy as np
import pytest

from measure import stress_post
from tools import stress_deck

CELLS = stress_deck.subcircuits(stress_deck.ROOT / "ip")


def test_committed_deck_is_current():
    assert stress_deck.DECK.read_text() == stress_deck.deck()


@pytest.mark.parametrize("net, node", [
    ("in", "inp"),
    ("vss", "0"),
    ("vdd", "vdd"),
    ("gate", "xcore.gatep"),
    ("boost_top", "xcore.xswitch_p.boost_top"),
])
def test_nets_resolve_up_the_hierarchy(net, node):
    assert stress_deck.resolve(CELLS, ["xcore", "xswitch_p"], net) == node


@pytest.mark.parametrize("net, node", [
    ("short", "xcore.short"),
    ("topp", "topp"),
    ("vss", "0"),
])
def test_core_nets_resolve_to_the_bench(net, node):
    assert stress_deck.resolve(CELLS, ["xcore"], net) == node


def test_short_device_is_watched():
    lines, names, _ = stress_deck.peaks(CELLS)
    assert ("core", "core_short_gs") in names and ("core", "core_short_gd") in names
    assert "let s_core_short_gs = vecmax(abs(v(xcore.short) - v(topn)))" in lines
    assert "let s_core_short_gd = vecmax(abs(v(xcore.short) - v(topp)))" in lines


def test_every_device_of_the_watched_blocks_is_taken():
    _, names, _ = stress_deck.peaks(CELLS)
    for block, path in stress_deck.WATCHED:
        model = stress_deck.chain(CELLS, path)[-1][0]
        devices = {device[1:] for device, _ in CELLS[model]["devices"]}
        taken = {re.sub(rf"^{block}_|_g[sd]$", "", name) for owner, name in names if owner == block}
        assert taken == devices


@pytest.mark.parametrize("first, second, name", [(1.5, 2.1, "b"), (2.1, 1.5, "a")])
def test_worst_device_in_either_order(tmp_path, first, second, name):
    deck = "\n".join([
        "stress pick test", "Vdd vdd 0 1.8", "Rload vdd 0 1k", ".control",
        f"let s_a = {first}", f"let s_b = {second}",
        *stress_deck.worst([("block", "a"), ("block", "b")]),
        "let stress_margin_mv = (@vdd[dc] - worst_v) * 1e3", "print stress_margin_mv",
        "let peak_mv_$worst = worst_v * 1e3", "print peak_mv_$worst", ".endc", ".end", ""])
    (tmp_path / "pick.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pick.sp"], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout)
    assert re.search(r"stress_margin_mv = -3\.0+e\+02", result.stdout)
    assert re.search(rf"peak_mv_{name} = 2\.10*e\+03", result.stdout)


def test_written_waves_are_the_post_scripts_columns():
    text = stress_deck.deck()
    assert [name for name, _ in stress_deck.WAVES] == stress_post.COLUMNS
    assert f"wrdata {stress_deck.WAVE_FILE} " + " ".join(stress_post.COLUMNS) in text
    saved = re.search(r"^save (.*)$", text, re.M)[1].split()
    for _, node in stress_deck.WAVES:
        assert stress_deck.voltage(node) in saved


def test_zero_input_periods_as_the_logic_drives_them(tmp_path):
    text = stress_deck.deck()
    sources = text[text.index("* timing, in each 5 ns period"):text.index("Rzero zero_source zero 50")]
    stop = stress_deck.PERIODS * 5
    assert f"tran 5p {stop}n 0 5p" in text
    assert max(stress_deck.ZERO_PERIODS.values()) < stress_deck.PERIODS - 1

    # simulate the sources alone and read them in the track and late in the hold of each period
    deck = "\n".join([
        "zero-input sources", ".param vdd = 1.8", sources, "Rzero zero_source zero 50",
        "Rtrack_load track_en 0 1meg", "Rzero_load zero 0 1meg", ".control", f"tran 10p {stop}n",
        "set wr_singlescale", "set wr_vecnames", "wrdata sources.txt v(track_en) v(zero)", ".endc", ".end", ""])
    (tmp_path / "sources.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sources.sp"], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    data = np.loadtxt(tmp_path / "sources.txt", skiprows=1)
    zeros = set(stress_deck.ZERO_PERIODS.values())
    for period in range(stress_deck.PERIODS):
        for offset, controlled in ((1e-9, period), (4e-9, period + 1)):
            instant = period * 5e-9 + offset
            track_en = np.interp(instant, data[:, 0], data[:, 1])
            zero = np.interp(instant, data[:, 0], data[:, 2])
            expected = (0.0, 1.8) if controlled in zeros else (1.8, 0.0)
            print(f"period {period} at {instant * 1e9:.1f} ns: track_en {track_en:.3f} V, zero {zero:.3f} V")
            assert (track_en, zero) == pytest.approx(expected, abs=0.01)
