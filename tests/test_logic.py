"""Checks of the sequencer bench and flow readers."""

import subprocess
import sys
from pathlib import Path

import pytest

from conftest import load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


logic = load("logic", ROOT / "tb" / "logic.py")
flow = load("flow_run", ROOT / "flow" / "run.py")


# Bench figures

def test_figure_is_read_from_a_transcript():
    text = (CASES / "logic_transcript.txt").read_text()
    assert logic.read_figure(text, "bench_failures") == 3


def test_figure_missing_from_a_cut_transcript_fails():
    text = (CASES / "logic_transcript_cut.txt").read_text()
    with pytest.raises(logic.BenchError, match="0 times"):
        logic.read_figure(text, "bench_failures")


def test_garbled_figure_fails():
    text = (CASES / "logic_transcript_garbled.txt").read_text()
    with pytest.raises(logic.BenchError, match="unreadable"):
        logic.read_figure(text, "bench_failures")


def test_figure_printed_twice_fails():
    with pytest.raises(logic.BenchError, match="2 times"):
        logic.read_figure("bench_failures = 0\nbench_failures = 4\n", "bench_failures")


def test_negative_count_fails():
    with pytest.raises(logic.BenchError, match="unreadable"):
        logic.read_figure("reset_unknown_bits = -2\n", "reset_unknown_bits")


def test_tool_that_fails_or_is_missing_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="exited with 1"):
        logic.run(["false"], tmp_path)
    with pytest.raises(logic.BenchError, match="could not start"):
        logic.run(["taulis-no-such-tool"], tmp_path)


def test_no_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(logic.BenchError, match="SIGNOFF_DIR"):
        logic.work_folder(None)


@pytest.mark.parametrize("figures", [(3, 0), (0, 5)])
def test_strict_run_fails_on_either_figure(monkeypatch, tmp_path, capsys, figures):
    values = dict(zip(["bench_failures", "reset_unknown_bits"], figures))
    monkeypatch.setattr(logic, "run_bench", lambda bench, figure, folder: values[figure])
    assert logic.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert f"bench_failures = {figures[0]}" in printed
    assert f"reset_unknown_bits = {figures[1]}" in printed
    assert logic.main([str(tmp_path), "--strict"]) == 1


def test_benches_pass_on_the_rtl(tmp_path):
    print("running both sequencer benches in Icarus")
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "logic.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "bench_failures = 0" in result.stdout
    assert "reset_unknown_bits = 0" in result.stdout


# Flow reports

def test_slacks_are_read_with_their_sign():
    assert flow.parse_slacks((CASES / "flow_timing_slow.log").read_text()) == (-0.68, 0.1467)


def test_slacks_are_read_in_either_line_order():
    assert flow.parse_slacks((CASES / "flow_timing_fast.log").read_text()) == (1.5012, 0.0942)


@pytest.mark.parametrize("case, message", [
    ("flow_timing_no_hold.log", "no worst min"),
    ("flow_timing_garbled.log", "unreadable"),
    ("flow_timing_unconstrained.log", "no timed path"),
])
def test_bad_timing_report_fails(case, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_slacks((CASES / case).read_text())


def test_slack_reported_twice_fails():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.parse_slacks("worst slack max 0.5\nworst slack min 0.2\nworst slack max -0.1\n")


def test_worst_slacks_in_both_orders():
    slow = flow.parse_slacks((CASES / "flow_timing_slow.log").read_text())
    fast = flow.parse_slacks((CASES / "flow_timing_fast.log").read_text())
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == (-0.68, 0.0942)
    assert flow.worst_slacks({"fast": fast, "slow": slow}) == (-0.68, 0.0942)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


def test_route_violations_are_the_final_count():
    assert flow.route_violations(CASES / "flow_route_clean.json") == 0
    assert flow.route_violations(CASES / "flow_route_dirty.json") == 3


@pytest.mark.parametrize("case", ["flow_route_no_count.json", "flow_route_garbled.json", "flow_route_missing.json"])
def test_bad_route_metrics_fail(case):
    with pytest.raises(flow.FlowError):
        flow.route_violations(CASES / case)


def test_flow_without_its_kit_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.environment()
