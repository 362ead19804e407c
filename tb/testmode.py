"""Taulis test-pin reads"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.fit import two_point_residual  # noqa: E402
from tools.capacitance import BUFFER_FIGURES, capacitance  # noqa: E402
from tools.decks import ROOT, TB, common_values, fill, given_cells, signoff_environment, subckt_names, workers  # noqa: E402
from tools.decks import DeckError as BenchError  # noqa: E402
from tools.decks import run as run_deck  # noqa: E402

LEVELS = [0.15, 0.30, 0.45, 0.60, 0.75]
MID_SCALE = 0.45
PERIOD = 5e-9
HOLD_EXP = 6

# Raise en, test_en and ibias together at this time, after the sequencer's reset.
VALID = 20e-9
EDGE = 100e-12

# Minimum delay from en, test_en and ibias valid to start. The mirror gate must fall
# from vdd at the tester's 5 uA and the followers' sources must rise by about 1.2 V
# before the sample, because a source still moving in the hold kicks the held node.
START_DELAY = 100e-9

# The ordinary reads wait longer, so that the start-up read has a settled reference.
READ_DELAY = 150e-9

READ_FIGURES = ["held_start", "held_end", "read_v", "held_v"]
IBIAS_FIGURES = ["ibias_early_pin_v", "ibias_early_supply_ua", "ibias_late_pin_v",
                 "ibias_late_supply_ua", "ibias_removed_supply_ua"]

def inline(path, given, sequencer):
    """Text of a SPICE file with its includes inlined, less the cells sign-off gives."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if not match:
            lines.append(line.replace("$ROOT/build/rtl/taulis_logic.vvp", sequencer))
            continue
        child = (path.parent / match.group(1)).resolve()
        defined = subckt_names(child.read_text())
        if defined and defined <= given:
            lines.append(f"* {child.name}: given by sign-off")
            continue
        lines.append(inline(child, given, sequencer))
    return "\n".join(lines)


def write_macro(env):
    """Write the macro with sign-off's leaf cells into the run folder."""
    # Stop when sign-off does not give the core and the buffer, because an inlined schematic
    # would run without its wiring while the report calls it extracted.
    given = given_cells(env, ["taulis_core", "taulis_buffer"])

    run = Path(env["SIGNOFF_DIR"])
    vvp = ROOT / "build" / "rtl" / "taulis_logic.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing (make rtl)")

    # Link the sequencer into the run folder, because ngspice lowers the case of the path.
    link = run / "taulis_logic.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)

    # add the sequencer's co-simulation view, which the macro's netlist leaves out
    text = "\n".join(inline(ROOT / "ip" / name, given, "taulis_logic.vvp")
                     for name in ("taulis.spice", "taulis_logic.spice"))
    macro = run / "macro.spice"
    macro.write_text(text + "\n")
    return macro


def write_fixture(env):
    """Write the macro's fixture with the supply filled in into the run folder."""
    # Fill vdd as the decks do, because ngspice's own parameter can differ from it in the last bit.
    fixture = Path(env["SIGNOFF_DIR"]) / "fixture.spice"
    fixture.write_text(fill(TB / "fixture.spice", {"vdd": env["SIGNOFF_VDD"]}))
    return fixture


def read_values(env, macro, fixture, name, side, level, delay, cal=False):
    """Fields of one test-mode read of one side at k = 6 from a discharged pin."""
    other = 2 * MID_SCALE - level
    level_p, level_n = (level, other) if side == "p" else (other, level)
    vdd = env["SIGNOFF_VDD"]
    start = VALID + delay
    return {
        **common_values(env, macro=macro, fixture=fixture),
        "name": name,
        "side": side,
        "level": f"{level:.2f}",
        "level_p": f"{level_p:.4g}",
        "level_n": f"{level_n:.4g}",
        "side_pin": vdd if side == "n" else 0,
        "cal_pin": vdd if cal else 0,
        "hold_exp2": vdd if HOLD_EXP & 4 else 0,
        "hold_exp1": vdd if HOLD_EXP & 2 else 0,
        "hold_exp0": vdd if HOLD_EXP & 1 else 0,
        "valid": f"{VALID:.4g}",
        "valid_end": f"{VALID + EDGE:.4g}",
        "start": f"{start:.4g}",
        "start_end": f"{start + EDGE:.4g}",
        "stop": f"{start + (2 ** HOLD_EXP + 5) * PERIOD:.4g}",
    }


def run(name, text, env, wanted):
    """Run one filled deck in the run folder and return the figures it prints."""
    return run_deck(name, text, env["SIGNOFF_DIR"], wanted)


def check_hold(name, figures):
    """Fail a read whose hold is not 2^k cycles, as a sequencer fault would make it."""
    length = (figures["held_end"] - figures["held_start"]) / PERIOD
    if abs(length - 2 ** HOLD_EXP) > 0.2:
        raise BenchError(f"{name}: hold of {length:.2f} cycles, not {2 ** HOLD_EXP}")


def report(results):
    """Lines of the bench's figures from the figures of every deck."""
    lines = []

    # Fit each side through its end points
    worst = 0.0
    for side in ("p", "n"):
        reads = [results[f"read_{side}_{level:.2f}"]["read_v"] for level in LEVELS]
        residual, gain, offset = two_point_residual(LEVELS, reads)
        lines.append(f"side {side}: gain {gain:.4f}, offset {offset * 1e3:.1f} mV, residual {residual * 1e3:.3f} mV")
        worst = max(worst, residual)
    lines.append(f"residual_mv = {worst * 1e3:.4f}")

    # Compare the start-up read with the settled read of the same level
    settled = results[f"read_p_{LEVELS[-1]:.2f}"]["read_v"]
    first = results["read_startup"]["read_v"]
    lines.append(f"first_read_error_mv = {abs(first - settled) * 1e3:.4f}")
    lines.append(f"start_delay_ns = {START_DELAY * 1e9:.0f}")

    # Compare the read with cal held high directly with the same read with cal low
    cal_change = abs(results["read_cal"]["read_v"] - first)
    lines.append(f"cal_read_change_mv = {cal_change * 1e3:.4f}")

    # Add the capacitance and bias figures
    figures = results["capacitance"]
    lines.append(f"c_hold_ff = {figures['c_hold_ff']:.3f}")
    lines.append(f"c_hold_on_ff = {figures['c_hold_on_ff']:.3f}")
    lines.append(f"c_buffer_ff = {max(figures[name] for name in BUFFER_FIGURES):.3f}")
    lines += [f"{key} = {results['ibias'][key]:.4f}" for key in IBIAS_FIGURES]
    return lines


def environment():
    """The sign-off variables this bench needs."""
    return signoff_environment()


def main():
    env = environment()
    macro = write_macro(env)
    fixture = write_fixture(env)

    # Fill every deck before the first run
    jobs = {}
    reads = [(f"read_{side}_{level:.2f}", side, level, READ_DELAY) for side in ("p", "n") for level in LEVELS]
    reads.append(("read_startup", "p", LEVELS[-1], START_DELAY))
    for name, side, level, delay in reads:
        text = fill(TB / "read.sp", read_values(env, macro, fixture, name, side, level, delay))
        jobs[name] = (run, name, text, env, READ_FIGURES)
    # The start-up read again with cal held high from the start
    text = fill(TB / "read.sp", read_values(env, macro, fixture, "read_cal", "p", LEVELS[-1], START_DELAY, cal=True))
    jobs["read_cal"] = (run, "read_cal", text, env, READ_FIGURES)
    jobs["capacitance"] = (capacitance, env)
    jobs["ibias"] = (run, "ibias", fill(TB / "ibias.sp", common_values(env, macro=macro)), env, IBIAS_FIGURES)
    print(f"testmode: {len(jobs)} decks at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}", flush=True)

    # Run two simulations at a time, one on a single processor
    with ThreadPoolExecutor(max_workers=workers(2)) as pool:
        futures = {name: pool.submit(*job) for name, job in jobs.items()}
        results = {}
        failures = []
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except BenchError as error:
                failures.append(str(error))
    for name, figures in results.items():
        if name.startswith("read_"):
            try:
                check_hold(name, figures)
            except BenchError as error:
                failures.append(str(error))
    if failures:
        for failure in failures:
            print(f"testmode: {failure}", file=sys.stderr)
        return 1

    for line in report(results):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"testmode: {error}", file=sys.stderr)
        sys.exit(1)
