"""The stress bench's post script on written waveforms."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import stress_post

CASES = Path(__file__).parent / "cases"
VDD, PERIOD, PS = 1.8, 5e-9, 1e-12


def ramp(points, periods=2):
    """Piecewise-linear wave on a 1 ps grid over the periods, from (ps, V) breakpoints."""
    grid = np.arange(0, periods * PERIOD / PS + 1) * PS
    times, values = zip(*[(time * PS, value) for time, value in points])
    return np.interp(grid, times, values)


def repeated(kinds, pick):
    """Breakpoints that pick gives for each period's kind and index, one period after another."""
    period_ps = PERIOD / PS
    points = []
    for index, kind in enumerate(kinds):
        points += [(time + index * period_ps, value) for time, value in pick(kind, index)]
    return ramp(points, len(kinds))


def stepped(kinds, level):
    """A logic input that the sequencer changes at 2 ns of the period before the one it controls."""
    grid = np.arange(0, len(kinds) * PERIOD / PS + 1) * PS
    controlled = np.minimum(((grid + 3e-9) // PERIOD).astype(int), len(kinds) - 1)
    return np.array([level(kinds[index]) for index in controlled])


def waves(on_rise=330, gate_p_fall=(400, 440), gate_n_fall=(410, 470), bottom=(-0.05, -0.08), gate_falls=True,
          kinds=("track", "track"), runt=False, short_pulses=True, short_in_track=False):
    """Known phases: clock through vdd/2 at 50 ps (rise) and 1550 ps (fall) of each period.

    A period of kind zero or hold has track_en low, and zero is high in a zero period.
    """
    high, low = VDD, 0.0
    on_rises = on_rise if isinstance(on_rise, (list, tuple)) else [on_rise] * len(kinds)
    still = [(0, low), (5000, low)]

    def phase(track, hold=still):
        return lambda kind, index: track(index) if kind == "track" else hold

    clock = repeated(kinds, lambda kind, index: [(0, low), (100, high), (1500, high), (1600, low), (5000, low)])
    off = repeated(kinds, phase(lambda index: [(0, low), (250, low), (350, high), (1900, high), (1950, low)],
                                [(0, low), (250, low), (350, high), (400, low)] if runt else still))
    on = repeated(kinds, phase(lambda index: [(0, low), (on_rises[index] - 50, low), (on_rises[index] + 50, high),
                                              (1700, high), (1800, low)]))
    follow = repeated(kinds, phase(lambda index: [(0, low), (250, low), (350, high), (1650, high), (1750, low)]))
    late = repeated(kinds, phase(lambda index: [(0, high), (200, high), (300, low), (2100, low), (2200, high)],
                                 [(0, high), (5000, high)]))
    gates = []
    for start, stop in (gate_p_fall, gate_n_fall):
        rise = [(0, 0.0), (300, 0.0), (400, 0.36), (600, 2.4)]
        track = rise + [(1550 + start, 2.4), (1550 + stop, 0.0)] if gate_falls else rise + [(5000, 2.4)]
        gates.append(repeated(kinds, phase(lambda index: track)))
    pulse = [(0, low), (150, low), (250, high), (1600, high), (1700, low), (5000, low)]
    short = repeated(kinds, lambda kind, index: pulse if (kind == "zero" and short_pulses)
                     or (kind == "track" and short_in_track) else still)
    bottom_p = ramp([(0, 0.0), (2500, bottom[0]), (2600, 0.0)], len(kinds))
    bottom_n = ramp([(0, 0.0), (7500, bottom[1]), (7600, 0.0)], len(kinds))
    constant = np.full_like(clock, 0.45)
    columns = {"supply": np.full_like(clock, VDD), "clock": clock, "phase_off": off, "phase_on": on,
               "phase_follow": follow, "phase_late": late, "gate_p": gates[0], "gate_n": gates[1],
               "input_p": constant, "input_n": constant, "top_p": constant, "top_n": constant,
               "bottom_p": bottom_p, "bottom_n": bottom_n,
               "track_enable": stepped(kinds, lambda kind: high if kind == "track" else low),
               "zero_input": stepped(kinds, lambda kind: high if kind == "zero" else low),
               "short_gate": short}
    return columns


def write(path, columns):
    names = stress_post.COLUMNS
    time = np.arange(columns["clock"].size) * PS
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *(columns[name] for name in names))]
    path.write_text("time " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = stress_post.main([])
    output = capsys.readouterr()
    print(output.out, output.err)
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in output.out.splitlines() if " = " in line)}
    return code, figures, output


def test_known_phases_and_edges(tmp_path, monkeypatch, capsys):
    write(tmp_path / "stress_wave.txt", waves())
    code, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0
    expected = {
        "boost_bottom_min_mv": -80.0,
        # on 30 ps after off, follow 50 ps and late 100 ps ahead of the gates at 0.18 V
        "on_rise_margin_ps": 30.0,
        "follow_rise_margin_ps": 50.0,
        "late_fall_margin_ps": 100.0,
        # on through 0.9 V at 200 ps, gate p at 90% of 2.4 V at 404 ps
        "on_fall_margin_ps": 204.0,
        # late through 0.9 V at 600 ps, gate n at 10% at 464 ps
        "late_rise_margin_ps": 136.0,
        "gate_fall_ps": 48.0,
        # gate n through 0.9 V at 447.5 ps and through 0.45 V at 458.75 ps, after the clock at 1550 ps
        "aperture_delay_ps": 447.5,
        "off_delay_ps": 458.75,
    }
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.02), name


def test_worst_side_in_either_order(tmp_path, monkeypatch, capsys):
    write(tmp_path / "stress_wave.txt", waves())
    _, first, _ = run_post(tmp_path, monkeypatch, capsys)
    write(tmp_path / "stress_wave.txt", waves(gate_p_fall=(410, 470), gate_n_fall=(400, 440), bottom=(-0.08, -0.05)))
    _, second, _ = run_post(tmp_path, monkeypatch, capsys)
    assert second == pytest.approx(first)


def test_broken_order_is_negative(tmp_path, monkeypatch, capsys):
    write(tmp_path / "stress_wave.txt", waves(on_rise=270))
    code, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["on_rise_margin_ps"] == pytest.approx(-30.0, abs=0.02)


def test_gate_that_never_falls_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "stress_wave.txt", waves(gate_falls=False))
    code, figures, output = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "does not fall" in output.err


def test_missing_wave_fails(tmp_path, monkeypatch, capsys):
    code, figures, output = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "missing" in output.err


@pytest.mark.parametrize("case, message", [
    ("stress_wave_garbled.txt", "not a row of numbers"),
    ("wave_wrong_columns.txt", "no column supply"),
])
def test_garbled_wave_fails(tmp_path, monkeypatch, capsys, case, message):
    shutil.copy(CASES / case, tmp_path / "stress_wave.txt")
    code, figures, output = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert message in output.err


def test_period_with_no_track_leaves_the_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "stress_wave.txt", waves())
    _, tracks, _ = run_post(tmp_path, monkeypatch, capsys)
    for kind in ("zero", "hold"):
        write(tmp_path / "stress_wave.txt", waves(kinds=("track", kind, "track")))
        code, figures, output = run_post(tmp_path, monkeypatch, capsys)
        assert code == 0
        assert figures == pytest.approx(tracks)
        zeros = 1 if kind == "zero" else 0
        assert f"2 with a track and 1 with track_en low, of which {zeros} zero-input" in output.out


def test_track_after_a_zero_input_period_is_read(tmp_path, monkeypatch, capsys):
    write(tmp_path / "stress_wave.txt", waves(kinds=("track", "zero", "track"), on_rise=[330, 330, 270]))
    code, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["on_rise_margin_ps"] == pytest.approx(-30.0, abs=0.02)


@pytest.mark.parametrize("options, message", [
    ({"runt": True}, "phase_off rises in the period at 5.050 ns, where track_en is low"),
    ({"short_pulses": False}, "short does not rise"),
    ({"short_in_track": True}, "short rises in the period at 0.050 ns, which has a track"),
    ({"kinds": ("zero", "zero", "zero")}, "no period has a track"),
])
def test_period_that_breaks_its_kind_fails(tmp_path, monkeypatch, capsys, options, message):
    write(tmp_path / "stress_wave.txt", waves(**{"kinds": ("track", "zero", "track"), **options}))
    code, figures, output = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert message in output.err
