"""The tb bench's post script on written waveforms."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import tb_post
from measure.waves import WaveError, read_wrdata, sample_at

CASES = Path(__file__).parent / "cases"
PERIOD, READ, SKIP, COUNT, CYCLES = 5e-9, 4.8e-9, 8, 128, 61
ARGS = ["--period", "5e-9", "--read", "4.8e-9", "--skip", "8", "--count", "128", "--cycles", "61"]


def write_held_wave(path, periods, hd3_dbc=-50.0):
    """Staircase of held values that change at each period's start, with a third harmonic."""
    phase = 2 * np.pi * 61 / 128 * np.arange(periods)
    held = 0.6 * (np.sin(phase) + 10 ** (hd3_dbc / 20) * np.sin(3 * phase))
    time = np.repeat(np.arange(periods) * PERIOD, 2) + np.tile([0.0, PERIOD * 0.999], periods)
    values = np.repeat(held, 2)
    rows = [f"{t:.9e} {0.45 + v / 2:.9e} {0.45 - v / 2:.9e}" for t, v in zip(time, values)]
    path.write_text("time v(topp) v(topn)\n" + "\n".join(rows) + "\n")


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = tb_post.main(ARGS)
    return code, capsys.readouterr()


def test_known_third_harmonic(tmp_path, monkeypatch, capsys):
    write_held_wave(tmp_path / "tb_wave.txt", SKIP + COUNT + 1)
    code, output = run_post(tmp_path, monkeypatch, capsys)
    print(output.out)
    assert code == 0
    figures = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    assert float(figures["sfdr_db"]) == pytest.approx(50.0, abs=0.01)
    assert float(figures["held_amplitude_v"]) == pytest.approx(0.6, rel=1e-4)


def test_run_that_ends_early_fails(tmp_path, monkeypatch, capsys):
    write_held_wave(tmp_path / "tb_wave.txt", SKIP + COUNT - 3)
    code, output = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "the run covers" in output.err


def test_missing_wave_fails(tmp_path, monkeypatch, capsys):
    code, output = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "missing" in output.err


@pytest.mark.parametrize("case, message", [
    ("wave_garbled.txt", "not a row of numbers"),
    ("wave_wrong_columns.txt", "no column v(topp)"),
])
def test_garbled_wave_fails(tmp_path, monkeypatch, capsys, case, message):
    shutil.copy(CASES / case, tmp_path / "tb_wave.txt")
    code, output = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert message in output.err


def test_sample_outside_the_run_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(WaveError):
        sample_at(time, time, [0.5, 1.5])


def test_reader_keeps_column_order(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(topn) v(topp)\n0 1 2\n1 3 4\n")
    time, (top_p, top_n) = read_wrdata(path, ["v(topp)", "v(topn)"])
    assert list(top_p) == [2, 4] and list(top_n) == [1, 3]
