"""Model bench"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model.fit import COMMON_MODE, HALF_RANGE, FitError, fit, quadratic_part, worst
from model.parameters import SIDES, BlockParameters, ParameterError
from model.tone import tone
from tools.capacitance import BUFFER_FIGURES, capacitance
from tools.decks import ROOT, TB, DeckError, common_values, fill, run, signoff_environment, workers

LEVELS = [round(0.15 + 0.05 * step, 2) for step in range(13)]
WORKERS = 4

# tb condition: 61 cycles in 128 samples, full scale
CYCLES = 61
COUNT = 128

# droop condition: a 32-cycle hold, the input moved across the full range
DROOP_HOLD = 32 * 5e-9

# readings and probe sizes of the level deck, in the order of its periods
STEPS = [f"{source}_{direction}_{when}" for source in ("inp", "inn") for direction in ("up", "down")
         for when in ("before", "after")]
LEVEL_READINGS = STEPS + ["drop_before", "drop_with", "return_before", "return_after", "charge_after",
                          "ramp_up", "ramp_down"]
INPUT_STEP = 0.1
PROBE_CURRENT = 100e-6
RETURN_STEP = 10e-3
PROBE_CHARGE = 10e-15

LEAK_LINE = re.compile(r"^leak: held (\S+) input (\S+) p (\S+) n (\S+)\s*$")


def level_deck(env, level):
    return fill(TB / "model_levels.sp", common_values(env, level=f"{level:.3f}", other=f"{2 * COMMON_MODE - level:.3f}"))


def coupling(reading, source):
    """Held-node step for a step of one input, from its steps up and down."""
    step_up = reading[f"{source}_up_after"] - reading[f"{source}_up_before"]
    step_down = reading[f"{source}_down_after"] - reading[f"{source}_down_before"]
    return (step_up - step_down) / (2 * INPUT_STEP)


def read_level(figures, level):
    """Per-side quantities of one level run."""
    sides = {}
    for side in SIDES:
        reading = {name: figures[f"{side}_{name}"] for name in LEVEL_READINGS}
        held_level = level if side == "p" else 2 * COMMON_MODE - level
        own, other = ("inp", "inn") if side == "p" else ("inn", "inp")
        sides[side] = {
            "level_v": held_level,
            "pedestal_v": np.mean([reading[name] for name in STEPS if name.endswith("before")]) - held_level,
            "coupling": coupling(reading, own),
            "cross_coupling": coupling(reading, other),
            "ron_ohm": (reading["drop_with"] - reading["drop_before"]) / PROBE_CURRENT,
            "share": (reading["return_after"] - reading["return_before"]) / RETURN_STEP,
            "c_total_f": PROBE_CHARGE / (reading["charge_after"] - reading["return_after"]),
            # the N side ramps down while the P side ramps up
            "ramp_rising_v": reading["ramp_up" if side == "p" else "ramp_down"],
            "ramp_falling_v": reading["ramp_down" if side == "p" else "ramp_up"],
        }
    return sides


def read_leak(output, source):
    """Leakage grid of both sides from the leak deck's log."""
    grid = {}
    for line in output.splitlines():
        match = LEAK_LINE.match(line.strip())
        if match:
            try:
                held, given, leak_p, leak_n = (float(value) for value in match.groups())
            except ValueError:
                raise DeckError(f"{source}: '{line.strip()}' is not a line of numbers") from None
            # the N side's line is at the P side's point mirrored about the common mode
            grid[("p", held, given)] = leak_p
            grid[("n", round(2 * COMMON_MODE - held, 6), round(2 * COMMON_MODE - given, 6))] = leak_n
    held_levels = sorted({held for side, held, _ in grid if side == "p"})
    input_levels = sorted({given for side, _, given in grid if side == "p"})
    if len(grid) != 18 or len(held_levels) != 3 or len(input_levels) != 3:
        raise DeckError(f"{source}: {len(grid) // 2} leakage points, not a 3 x 3 grid")
    try:
        leak = {side: [[grid[(side, held, given)] for given in input_levels] for held in held_levels]
                for side in SIDES}
    except KeyError as missing:
        raise DeckError(f"{source}: no mirrored leakage point {missing}") from None
    return held_levels, input_levels, leak


def measure(env):
    """Run every block deck at this corner and gather the parameters."""
    folder = Path(env["SIGNOFF_DIR"])
    wanted = [f"{side}_{name}" for side in SIDES for name in LEVEL_READINGS]
    jobs = {f"levels_{level:.2f}": (level_deck(env, level), wanted) for level in LEVELS}
    jobs["leak"] = (fill(TB / "model_leak.sp", common_values(env)), ["r_group6"])
    print(f"model: {len(jobs)} block decks at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}", flush=True)

    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=workers(WORKERS)) as pool:
        futures = {name: pool.submit(run, name, text, folder, wanted) for name, (text, wanted) in jobs.items()}
        futures["capacitance"] = pool.submit(capacitance, env)
        for name, future in futures.items():
            try:
                results[name] = future.result()
                print(f"model: {name} done", flush=True)
            except DeckError as error:
                failures.append(str(error))
    if failures:
        raise DeckError("; ".join(failures))

    sides = {side: {} for side in SIDES}
    for level in LEVELS:
        for side, values in read_level(results[f"levels_{level:.2f}"], level).items():
            for name, value in values.items():
                sides[side].setdefault(name, []).append(value)
    held_levels, input_levels, leak = read_leak((folder / "leak.log").read_text(), folder / "leak.log")

    # noise of the tracking network at mid-scale, with the measured capacitances
    middle = LEVELS.index(COMMON_MODE)
    c_total = np.mean([sides[side]["c_total_f"][middle] for side in SIDES])
    share = np.mean([sides[side]["share"][middle] for side in SIDES])
    switch = sampling_device()
    values = common_values(env, **switch, c_array=f"{share * c_total:.5g}", c_other=f"{(1 - share) * c_total:.5g}")
    del values["netlist"]
    noise = run("noise", fill(TB / "model_noise.sp", values), folder, ["noise_uv"])

    return BlockParameters(
        corner=os.environ.get("SIGNOFF_CORNER", ""),
        vdd=float(env["SIGNOFF_VDD"]),
        temp=float(os.environ.get("SIGNOFF_TEMP", "nan")),
        sides=sides,
        r_group6_ohm=results["leak"]["r_group6"],
        leak_held_v=held_levels,
        leak_input_v=input_levels,
        leak_a=leak,
        noise_uv=noise["noise_uv"],
        c_buffer_ff=max(results["capacitance"][name] for name in BUFFER_FIGURES),
        c_hold_on_ff=results["capacitance"]["c_hold_on_ff"],
    )


def sampling_device():
    """Width, length and fingers of the sampling device, from the switch's netlist."""
    path = ROOT / "ip" / "taulis_switch.spice"
    for line in path.read_text().splitlines():
        if line.lower().startswith("xsample "):
            sizes = dict(re.findall(r"\b(w|l|nf)=([0-9.eE+-]+)", line))
            if set(sizes) == {"w", "l", "nf"}:
                return {"width": sizes["w"], "length": sizes["l"], "fingers": sizes["nf"]}
    raise DeckError(f"{path} has no Xsample line with w, l and nf")


def summary(parameters, model):
    """Figures of the fitted model, each in the unit of its name."""
    figures = {}
    metrics = tone(model.sides, CYCLES, COUNT)
    figures["sfdr_db"] = metrics["sfdr_db"]
    figures["spur_bin"] = metrics["spur_bin"]

    levels = {side: np.array(parameters.sides[side]["level_v"]) for side in SIDES}
    ron = {side: np.array(parameters.sides[side]["ron_ohm"]) for side in SIDES}
    figures["ron_ohm"] = np.mean([model.sides[side].ron(COMMON_MODE) for side in SIDES])
    figures["ron_quadratic_ohm"], quadratic_side = worst({side: quadratic_part(levels[side], ron[side]) for side in SIDES})
    figures["ron_spread_ohm"], _ = worst({side: np.ptp(ron[side]) for side in SIDES})

    middle = {side: model.sides[side] for side in SIDES}
    figures["c_hold_ff"] = np.mean([middle[side].c_total(COMMON_MODE) for side in SIDES]) * 1e15
    figures["c_array_ff"] = np.mean([middle[side].c_array for side in SIDES]) * 1e15
    figures["c_hold_on_ff"] = parameters.c_hold_on_ff
    figures["c_buffer_ff"] = parameters.c_buffer_ff
    figures["c_other_ff"] = np.mean([middle[side].c_other(COMMON_MODE) for side in SIDES]) * 1e15
    figures["r_return_ohm"] = middle["p"].r_return
    figures["bottom_share"] = np.mean([middle[side].share(COMMON_MODE) for side in SIDES])
    figures["pedestal_mv"] = np.mean([middle[side].pedestal(COMMON_MODE) for side in SIDES]) * 1e3
    figures["hold_coupling_pct"] = np.mean([middle[side].coupling(COMMON_MODE) for side in SIDES]) * 100
    figures["cross_coupling_pct"] = np.mean([middle[side].cross(COMMON_MODE) for side in SIDES]) * 100
    figures["delay_ps"] = np.mean([middle[side].mean_delay for side in SIDES]) * 1e12
    figures["delay_spread_ps"], _ = worst({side: np.ptp(middle[side].delay(levels[side])) * 1e12 for side in SIDES})

    # droop: held at one end of the range, input at the other, the other input mirrored
    droops = {}
    for side in SIDES:
        for held_level in (COMMON_MODE - HALF_RANGE, COMMON_MODE + HALF_RANGE):
            given = 2 * COMMON_MODE - held_level
            side_model = middle[side]
            step = (side_model.coupling(held_level) - side_model.cross(held_level)) * (given - held_level)
            leak = float(np.squeeze(side_model.leak(held_level, given))) * DROOP_HOLD / side_model.c_total(held_level)
            droops[f"{side} at {held_level:.2f} V"] = abs(step + leak)
    figures["droop_mv"], droop_case = worst(droops)
    figures["droop_mv"] *= 1e3

    figures["noise_estimate_uv"] = parameters.noise_uv
    figures["noise_estimate_diff_uv"] = parameters.noise_uv * np.sqrt(2)
    notes = [f"on-resistance's quadratic part is worst on side {quadratic_side}",
             f"droop is worst for side {droop_case}"]
    return figures, notes


def main():
    env = signoff_environment()
    folder = Path(env["SIGNOFF_DIR"])
    parameters = measure(env)
    parameters.check("measured parameters")
    parameters.save(folder / "model_parameters.json")
    print(f"model: parameters in {folder / 'model_parameters.json'}", flush=True)

    model = fit(parameters)
    for side in SIDES:
        degrees = ", ".join(f"{name} {getattr(model.sides[side], name).degree()}"
                            for name in ("ron", "c_other", "share", "pedestal", "coupling", "cross", "delay"))
        print(f"model: side {side} fitted with degrees {degrees}")
    figures, notes = summary(parameters, model)
    for note in notes:
        print(f"model: {note}")
    print("model: noise_estimate_uv and noise_estimate_diff_uv are estimates from .noise of the tracking network")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DeckError, ParameterError, FitError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
