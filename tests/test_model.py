"""Known answers of the model"""

import json
import math
import re

import numpy as np
import pytest
from numpy.polynomial import Polynomial

from measure.spectrum import harmonic_bin
from model.bench import read_leak, read_level
from model.fit import RAMP_POINTS, quadratic_part, smooth, worst
from model.network import PERIOD, Side
from model.parameters import BlockParameters, ParameterError
from model.tone import held_tone, tone
from tools.decks import ROOT, DeckError

C_OTHER = 50e-15
C_ARRAY = 500e-15
AMPLITUDE = 0.3
CYCLES = 61
COUNT = 128


def side(ron):
    """A side whose only nonlinearity is its on-resistance."""
    return Side(
        ron=ron,
        c_other=Polynomial([C_OTHER]),
        c_array=C_ARRAY,
        r_return=40.0,
        share=Polynomial([C_ARRAY / (C_ARRAY + C_OTHER)]),
        pedestal=Polynomial([-0.04]),
        coupling=Polynomial([0.004]),
        cross=Polynomial([0.0]),
        c_total=Polynomial([C_ARRAY + C_OTHER]),
        delay=Polynomial([0.7e-9]),
        mean_delay=0.7e-9,
        leak=lambda held, given: np.zeros(np.broadcast(held, given).shape),
    )


def third_harmonic_dbc(sides):
    samples = held_tone(sides, CYCLES / (COUNT * PERIOD), AMPLITUDE, COUNT)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    return 10 * math.log10(power[harmonic_bin(3, CYCLES, COUNT)] / power[CYCLES])


def test_constant_on_resistance_gives_no_third_harmonic():
    flat = side(Polynomial([40.0]))
    assert third_harmonic_dbc({"p": flat, "n": flat}) < -150


def test_quadratic_on_resistance_gives_the_closed_form_third_harmonic():
    # r_on = R0 + R2 (v - 0.45)^2 lags the track by r_on C dv/dt, whose third harmonic
    # is R2 C A^2 omega / 4 of the tone, on each side and in the difference.
    curvature = 100.0
    quadratic = side(Polynomial([40.0 + curvature * 0.45 ** 2, -2 * curvature * 0.45, curvature]))
    omega = 2 * math.pi * CYCLES / (COUNT * PERIOD)
    expected = 20 * math.log10(curvature * (C_ARRAY + C_OTHER) * AMPLITUDE ** 2 * omega / 4)
    print(f"closed form {expected:.2f} dBc")
    assert abs(third_harmonic_dbc({"p": quadratic, "n": quadratic}) - expected) < 0.5


def test_twice_the_curvature_gives_6_db_more():
    def quadratic(curvature):
        model = side(Polynomial([40.0 + curvature * 0.45 ** 2, -2 * curvature * 0.45, curvature]))
        return third_harmonic_dbc({"p": model, "n": model})
    assert abs(quadratic(200.0) - quadratic(100.0) - 6.02) < 0.3


def test_sfdr_of_a_tone_comes_from_the_spectrum():
    quadratic = side(Polynomial([40.0 + 100 * 0.45 ** 2, -90.0, 100.0]))
    metrics = tone({"p": quadratic, "n": quadratic}, CYCLES, COUNT)
    assert metrics["spur_bin"] == harmonic_bin(3, CYCLES, COUNT)
    assert metrics["sfdr_db"] == pytest.approx(-third_harmonic_dbc({"p": quadratic, "n": quadratic}), abs=0.01)


def test_quadratic_part_of_a_known_curve():
    levels = np.linspace(0.15, 0.75, 13)
    values = 40 + 10 * (levels - 0.45) + 50 * (levels - 0.45) ** 2
    assert quadratic_part(levels, values) == pytest.approx(50 * 0.3 ** 2, rel=1e-6)
    assert quadratic_part(levels, 40 + 10 * (levels - 0.45)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("values,expected", [({"p": 1.0, "n": 2.0}, (2.0, "n")), ({"p": 2.0, "n": 1.0}, (2.0, "p"))])
def test_worst_side_is_found_in_both_orders(values, expected):
    assert worst(values) == expected


def test_smooth_holds_its_end_values_outside_the_fitted_levels():
    levels = np.linspace(0.15, 0.75, 13)
    steep = smooth(levels, 40 + 1e6 * (levels - 0.45) ** 9, 1e-9)
    assert steep(0.0) == pytest.approx(steep(0.15)) and steep(0.9) == pytest.approx(steep(0.75))
    assert steep(0.15) < 40 < steep(0.75)


def test_smooth_stops_at_the_lowest_degree_within_tolerance():
    levels = np.linspace(0.15, 0.75, 13)
    assert smooth(levels, 1 + 2 * levels, 1e-9).degree() == 1
    assert smooth(levels, 1 + 2 * levels ** 3, 1e-9).degree() == 3


def parameters_table():
    levels = [0.15 + 0.1 * step for step in range(7)]
    per_side = {
        "level_v": levels, "pedestal_v": [-0.04] * 7, "coupling": [0.004] * 7, "cross_coupling": [0.001] * 7,
        "ron_ohm": [40.0] * 7,
        "share": [0.9] * 7, "c_total_f": [5.75e-13] * 7, "ramp_rising_v": levels, "ramp_falling_v": levels,
    }
    return {
        "corner": "tt", "vdd": 1.8, "temp": 27.0, "sides": {"p": per_side, "n": dict(per_side)},
        "r_group6_ohm": 98.0, "leak_held_v": [0.15, 0.45, 0.75], "leak_input_v": [0.15, 0.45, 0.75],
        "leak_a": {"p": [[0.0] * 3] * 3, "n": [[0.0] * 3] * 3}, "noise_uv": 80.0,
    }


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters_table()))
    assert BlockParameters.load(path).sides["n"]["ron_ohm"][0] == 40.0


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="missing"):
        BlockParameters.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters_table())[:-40])
    with pytest.raises(ParameterError, match="not JSON"):
        BlockParameters.load(path)


@pytest.mark.parametrize("damage", ["short", "text", "nan", "side", "key"])
def test_incomplete_parameter_table_fails(tmp_path, damage):
    table = parameters_table()
    if damage == "short":
        table["sides"]["p"]["ron_ohm"] = table["sides"]["p"]["ron_ohm"][:-1]
    elif damage == "text":
        table["sides"]["n"]["share"][2] = "0.9"
    elif damage == "nan":
        table["noise_uv"] = float("nan")
    elif damage == "side":
        del table["sides"]["n"]
    else:
        del table["r_group6_ohm"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table))
    with pytest.raises(ParameterError):
        BlockParameters.load(path)


def test_level_readings_give_known_quantities():
    # each node moves 0.4 mV for a 100 mV step of its own input and 0.1 mV for the other's
    readings = {}
    for side, held in (("p", 0.30), ("n", 0.60)):
        base = held - 0.04
        own, other = ("inp", "inn") if side == "p" else ("inn", "inp")
        readings.update({
            f"{side}_{own}_up_before": base, f"{side}_{own}_up_after": base + 0.0004,
            f"{side}_{own}_down_before": base, f"{side}_{own}_down_after": base - 0.0004,
            f"{side}_{other}_up_before": base, f"{side}_{other}_up_after": base + 0.0001,
            f"{side}_{other}_down_before": base, f"{side}_{other}_down_after": base - 0.0001,
            f"{side}_drop_before": 0.0, f"{side}_drop_with": 0.004,
            f"{side}_return_before": base, f"{side}_return_after": base + 0.009,
            f"{side}_charge_after": base + 0.009 + 0.02,
            f"{side}_ramp_up": 0.1, f"{side}_ramp_down": 0.2,
        })
    sides = read_level(readings, 0.30)
    assert sides["p"]["level_v"] == 0.30 and sides["n"]["level_v"] == pytest.approx(0.60)
    assert sides["p"]["pedestal_v"] == pytest.approx(-0.04)
    assert sides["p"]["coupling"] == pytest.approx(0.004)
    assert sides["n"]["coupling"] == pytest.approx(0.004)
    assert sides["p"]["cross_coupling"] == pytest.approx(0.001)
    assert sides["n"]["cross_coupling"] == pytest.approx(0.001)
    assert sides["p"]["ron_ohm"] == pytest.approx(40.0)
    assert sides["p"]["share"] == pytest.approx(0.9)
    assert sides["p"]["c_total_f"] == pytest.approx(10e-15 / 0.02)
    # the N side ramps down while the P side ramps up
    assert (sides["p"]["ramp_rising_v"], sides["n"]["ramp_rising_v"]) == (0.1, 0.2)


def test_leak_log_reads_a_full_grid_only():
    # each line holds the P side at its point and the N side at the mirrored point
    lines = [f"leak: held {held} input {given} p {held * 1e-12} n {given * 1e-12}"
             for held in (0.15, 0.45, 0.75) for given in (0.15, 0.45, 0.75)]
    held, given, leak = read_leak("\n".join(lines), "log")
    assert leak["p"][2][0] == pytest.approx(0.75e-12) and leak["n"][2][0] == pytest.approx(0.75e-12)
    assert leak["n"][0][1] == pytest.approx(0.45e-12) and leak["n"][1][0] == pytest.approx(0.75e-12)
    with pytest.raises(DeckError, match="grid"):
        read_leak("\n".join(lines[:-1]), "log")
    with pytest.raises(DeckError):
        read_leak("\n".join(lines[:-1] + ["leak: held 0.75 input 0.75 p garbled n 1e-12"]), "log")


def test_ramp_points_follow_the_level_deck():
    deck = (ROOT / "tb" / "model_levels.sp").read_text()
    source = deck[deck.index("Vinp"):deck.index("Vinn")]
    pairs = re_pairs(source)
    ramp = [(time, offset) for time, offset in pairs if time >= 30e-9]
    assert np.allclose(ramp, RAMP_POINTS, rtol=1e-9, atol=1e-15)


def re_pairs(source):
    """(time, offset from the level) of the P source's pwl points."""
    text = " ".join(line.lstrip("+") for line in source.splitlines())
    body = text[text.index("pwl(") + 4:text.rindex(")")]
    tokens = re.findall(r"\{[^}]*\}|\S+", body)
    pairs = []
    for time, value in zip(tokens[0::2], tokens[1::2]):
        seconds = float(time[:-1]) * 1e-9 if time.endswith("n") else float(time)
        expression = value.strip("{}").replace(" ", "")
        offset = 0.0 if expression == "level" else float(expression.replace("level", ""))
        pairs.append((seconds, offset))
    return pairs


def test_sweep_refuses_a_missing_parameter_file(tmp_path):
    from model.sweep import main
    out = tmp_path / "sweep.csv"
    assert main([str(tmp_path / "absent.json"), "--out", str(out), "--run-name", "none"]) == 1
    assert not out.exists()


def coupled(own, cross):
    model = side(Polynomial([40.0]))
    model.coupling, model.cross = Polynomial([own]), Polynomial([cross])
    return model


def test_equal_own_and_cross_coupling_cancel_in_the_difference():
    frequency = CYCLES / (COUNT * PERIOD)
    plain = held_tone({"p": coupled(0, 0), "n": coupled(0, 0)}, frequency, AMPLITUDE, COUNT)
    own = held_tone({"p": coupled(0.004, 0), "n": coupled(0.004, 0)}, frequency, AMPLITUDE, COUNT)
    cross = held_tone({"p": coupled(0, 0.004), "n": coupled(0, 0.004)}, frequency, AMPLITUDE, COUNT)
    both = held_tone({"p": coupled(0.004, 0.004), "n": coupled(0.004, 0.004)}, frequency, AMPLITUDE, COUNT)
    assert np.max(np.abs(both - plain)) < 1e-12
    # the cross term moves the difference by exactly the opposite of the own term
    assert np.max(np.abs(own - plain)) > 1e-4
    assert np.allclose(cross - plain, -(own - plain), atol=1e-12)
