"""Run time of each bench"""

import os

import pytest

from tools.bench_times import main, run_seconds


def write(path, stamp):
    path.write_text("x\n")
    os.utime(path, (stamp, stamp))


def test_span_of_a_run_folder(tmp_path):
    write(tmp_path / "run.sp", 1000.0)
    write(tmp_path / "run.log", 1012.5)
    assert run_seconds(tmp_path) == pytest.approx(12.5)


def test_links_to_older_files_are_left_out(tmp_path):
    built = tmp_path / "taulis_sequencer.vvp"
    write(built, 100.0)
    run = tmp_path / "run"
    run.mkdir()
    write(run / "run.sp", 1000.0)
    write(run / "run.log", 1006.0)
    (run / "cosim1").symlink_to(built)
    os.utime(run / "cosim1", (1000.0, 1000.0), follow_symlinks=False)
    assert run_seconds(run) == pytest.approx(6.0)


def test_empty_run_folder_fails(tmp_path):
    bench = tmp_path / "spec" / "pedestal" / "tt"
    bench.mkdir(parents=True)
    assert main([str(tmp_path / "spec")]) == 1


def test_missing_spec_folder_fails(tmp_path):
    assert main([str(tmp_path / "nothing")]) == 1
