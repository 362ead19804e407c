"""Taulis test-pin reads"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.fit import two_point_residual  # noqa: E402

LEVELS = [0.15, 0.30, 0.45, 0.60, 0.75]
MID_SCALE = 0.45
PERIOD = 5e-9
HOLD_EXP = 6

# Raise en, test_en and ibias together at this time, after the sequencer's reset.
VALID = 20e-9

# Minimum delay from en, test_en and ibias valid to start. The mirror gate must fall
# from vdd at the tester's 5 uA and the followers' sources must rise by about 1.2 V
# before the sample, because a source still moving in the hold kicks the held node.
START_DELAY = 100e-9

# The ordinary reads wait longer, so that the start-up read has a settled reference.
READ_DELAY = 150e-9

# DAC driver stand-ins on both arrays' bottom plates
DAC_LOAD = [
    "Xdacp botp6 botp5 botp4 botp3 botp2 botp1 botp0 vdd 0 taulis_dac_load",
    "Xdacn botn6 botn5 botn4 botn3 botn2 botn1 botn0 vdd 0 taulis_dac_load",
]

# Macro with the comparator load and the DAC driver stand-ins, then the control preamble
MACRO = [
    "Xdut vdd 0 inp inn topp topn botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn6 botn5 botn4 botn3 botn2 botn1 botn0",
    "+ clk en test_en start side hold_exp2 hold_exp1 hold_exp0 rst_n busy ibias atest taulis",
    "Xcmp topp topn vcmp vcmp_bias 0 taulis_cmp_load",
    *DAC_LOAD,
    "",
    ".control",
    "set num_threads=1",
    "set numdgt=10",
]

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(RuntimeError):
    """A simulation that failed or a figure that can't be read."""


def environment():
    """The sign-off variables this bench needs."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def subckt_names(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def inline(path, given, sequencer):
    """Text of a SPICE file with its includes inlined, less the cells sign-off gives."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if not match:
            lines.append(line.replace("$ROOT/build/rtl/taulis_sequencer.vvp", sequencer))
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
    # Stop when sign-off does not give the core, because the inlined schematic core would
    # run without its wiring while the report calls it extracted.
    given = subckt_names(Path(env["SIGNOFF_NETLIST"]).read_text())
    if "taulis_core" not in given:
        raise BenchError("sign-off gave no taulis_core; list it among the bench's cells")

    run = Path(env["SIGNOFF_DIR"])
    vvp = ROOT / "build" / "rtl" / "taulis_sequencer.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} is missing (make rtl)")

    # Link the sequencer into the run folder, because ngspice lowers the case of the path.
    link = run / "taulis_sequencer.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)

    text = inline(ROOT / "ip" / "taulis.spice", given, "taulis_sequencer.vvp")
    macro = run / "macro.spice"
    macro.write_text(text + "\n")
    return macro


def header(title, env, macro):
    return "\n".join([
        title,
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {macro}" if macro else "",
        f".include {ROOT / 'tb' / 'loads.spice'}",
        "",
        "* supplies",
        "Vdd vdd 0 {vdd}",
        "Vcmp vcmp 0 1.8",
        "Vcmp_bias vcmp_bias 0 0.6",
        "",
    ])


def step(name, time, high, low=0.0):
    """A PWL source through 50 ohm that steps from low to high at time."""
    if time is None:
        return f"V{name} {name}_source 0 {low}\nR{name} {name}_source {name} 50\n"
    return (f"V{name} {name}_source 0 pwl(0 {low} {time:.4g} {low} {time + 100e-12:.4g} {high})\n"
            f"R{name} {name}_source {name} 50\n")


def read_deck(env, macro, side, level, delay):
    """One test-mode read of one side at k = 6 from a discharged pin."""
    other = 2 * MID_SCALE - level
    level_p, level_n = (level, other) if side == "p" else (other, level)
    start = VALID + delay
    stop = start + (2 ** HOLD_EXP + 5) * PERIOD
    vdd = env["SIGNOFF_VDD"]
    return "\n".join([
        header(f"Taulis test-pin read, side {side} at {level:.2f} V", env, macro),
        "* inputs through 50 ohm",
        f"Vinp inp_source 0 {level_p}",
        "Rinp inp_source inp 50",
        f"Vinn inn_source 0 {level_n}",
        "Rinn inn_source inn 50",
        "Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 1.4n 5n)",
        "Rclk clk_source clk 50",
        step("en", VALID, vdd),
        step("test_en", VALID, vdd),
        step("rst_n", None, vdd, vdd),
        step("start", start, vdd),
        step("side", None, vdd, vdd if side == "n" else 0),
        step("hold_exp2", None, vdd, vdd if HOLD_EXP & 4 else 0),
        step("hold_exp1", None, vdd, vdd if HOLD_EXP & 2 else 0),
        step("hold_exp0", None, vdd, vdd if HOLD_EXP & 1 else 0),
        "",
        "* tester: bias sink and pin load",
        f"Iibias ibias 0 pwl(0 0 {VALID:.4g} 0 {VALID + 100e-12:.4g} 5u)",
        "Ctester atest 0 5p",
        ".ic v(atest)=0",
        "",
        *MACRO,
        "save v(atest) v(busy) v(topp) v(topn)",
        f"tran 50p {stop:.4g}",
        "",
        "* read the pin 1 ns before the gate opens, one cycle before busy falls",
        "meas tran held_start when v(busy)=0.8 rise=last",
        "meas tran held_end when v(busy)=0.8 fall=last",
        f"let read_time = held_end - {PERIOD + 1e-9:.4g}",
        "meas tran read_v find v(atest) at=$&read_time",
        f"meas tran held_v find v(top{side}) at=$&read_time",
        "print held_start",
        "print held_end",
        "print read_v",
        "print held_v",
        ".endc",
        ".end",
        "",
    ])


def capacitance_deck(env):
    """AC runs of the held node in hold and of the buffer's input, buffer off and on."""
    vdd = env["SIGNOFF_VDD"]
    ip = ROOT / "ip"
    core = inline(ip / "taulis_core.spice", subckt_names(Path(env["SIGNOFF_NETLIST"]).read_text()), "")
    core_file = Path(env["SIGNOFF_DIR"]) / "core.spice"
    core_file.write_text(core + "\n")
    return "\n".join([
        header("Taulis held-node and buffer input capacitance", env, None),
        f".include {core_file}",
        "",
        "* core in hold with the clock low, buffer controls from the bench",
        "Vclk clk 0 0",
        "Ven en 0 {vdd}",
        "Vtrack track_en 0 {vdd}",
        "Vinp inp 0 0.45",
        "Vinn inn 0 0.45",
        "Vbuf_en buf_en 0 0",
        "Vlow low 0 0",
        "Iibias ibias 0 5u",
        "Ctester atest 0 5p",
        "Xcore vdd 0 inp inn topp topn botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn6 botn5 botn4 botn3 botn2 botn1 botn0 clk en track_en clk_seq taulis_core",
        "Xbuffer vdd 0 topp topn ibias atest en buf_en low low low taulis_buffer",
        "Xcmp topp topn vcmp vcmp_bias 0 taulis_cmp_load",
        *DAC_LOAD,
        "",
        "* held node: biased through 1 Gohm, driven by a unit AC current",
        "Vhold hold_bias 0 0.45",
        "Rhold_p hold_bias topp 1g",
        "Rhold_n hold_bias topn 1g",
        "Iprobe 0 topp dc 0 ac 1",
        "",
        "* buffer alone, input driven by a unit AC voltage",
        "Vin_alone in_alone 0 0.45 ac 1",
        "Vbuf_alone buf_alone 0 0",
        "Iibias_alone ibias_alone 0 5u",
        "Xalone vdd 0 in_alone topn_alone ibias_alone atest_alone en buf_alone low low low taulis_buffer",
        "Vtopn_alone topn_alone 0 0.45",
        "Catest_alone atest_alone 0 5p",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "let omega = 2 * pi * 1e6",
        "",
        "* held node, buffer off then on",
        "ac lin 1 1meg 1meg",
        "let c_hold_ff = imag(1 / v(topp)) / omega * 1e15",
        "print c_hold_ff",
        f"alter vbuf_en dc = {vdd}",
        "ac lin 1 1meg 1meg",
        "let c_hold_on_ff = imag(1 / v(topp)) / omega * 1e15",
        "print c_hold_on_ff",
        "",
        "* buffer input over the range, off then on",
        *buffer_runs(vdd),
        ".endc",
        ".end",
        "",
    ])


def buffer_runs(vdd):
    """Control lines that print the buffer's input capacitance in each state and level."""
    lines = []
    for state, control in (("off", 0), ("on", vdd)):
        lines.append(f"alter vbuf_alone dc = {control}")
        for level in LEVELS[::2]:
            name = f"c_buffer_{state}_{round(level * 100):03d}"
            lines += [
                f"alter vin_alone dc = {level}",
                "ac lin 1 1meg 1meg",
                f"let {name} = imag(-i(vin_alone)) / omega * 1e15",
                f"print {name}",
            ]
    return lines


def buffer_names():
    return [f"c_buffer_{state}_{round(level * 100):03d}" for state in ("off", "on") for level in LEVELS[::2]]


def ibias_deck(env, macro):
    """Bias applied before test_en rises and kept after it falls, clock stopped to measure."""
    vdd = float(env["SIGNOFF_VDD"])

    # Run the clock only where the sequencer must see test_en change.
    bursts = [(0, 40e-9), (100e-9, 140e-9), (200e-9, 240e-9)]
    points = [(0.0, 0.0)]
    for begin, end in bursts:
        points.append((begin, 0.0))
        time = begin
        while time < end:
            points += [(time + 100e-12, vdd), (time + 1.5e-9, vdd), (time + 1.6e-9, 0.0), (time + PERIOD, 0.0)]
            time += PERIOD
    clock = " ".join(f"{t:.5g} {v:.4g}" for t, v in points)

    return "\n".join([
        header("Taulis bias applied before test mode and kept after it", env, macro),
        "Vinp inp_source 0 0.75",
        "Rinp inp_source inp 50",
        "Vinn inn_source 0 0.15",
        "Rinn inn_source inn 50",
        f"Vclk clk_source 0 pwl({clock})",
        "Rclk clk_source clk 50",
        step("en", None, vdd, vdd),
        "Vrst rst_source 0 pwl(0 0 10n 0 10.1n {vdd})",
        "Rrst rst_source rst_n 50",
        "Vtest test_source 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0)",
        "Rtest test_source test_en 50",
        step("start", None, vdd, 0),
        step("side", None, vdd, 0),
        step("hold_exp2", None, vdd, 0),
        step("hold_exp1", None, vdd, 0),
        step("hold_exp0", None, vdd, 0),
        "",
        "* tester: bias from 50 ns to 350 ns",
        "Iibias ibias 0 pwl(0 0 50n 0 50.1n 5u 350n 5u 350.1n 0)",
        "Ctester atest 0 5p",
        "",
        *MACRO,
        "save v(ibias) v(atest) vdd#branch",
        "tran 100p 450n",
        "",
        "* early: bias on, test_en low, clock stopped",
        "meas tran ibias_early_pin_v min v(ibias) from=70n to=95n",
        "meas tran early_current avg vdd#branch from=70n to=95n",
        "let ibias_early_supply_ua = abs(early_current) * 1e6",
        "",
        "* late: bias kept after test_en fell, clock stopped",
        "meas tran ibias_late_pin_v min v(ibias) from=300n to=345n",
        "meas tran late_current avg vdd#branch from=300n to=345n",
        "let ibias_late_supply_ua = abs(late_current) * 1e6",
        "",
        "* after the bias is removed",
        "meas tran idle_current avg vdd#branch from=400n to=445n",
        "let ibias_removed_supply_ua = abs(idle_current) * 1e6",
        "",
        "print ibias_early_pin_v",
        "print ibias_early_supply_ua",
        "print ibias_late_pin_v",
        "print ibias_late_supply_ua",
        "print ibias_removed_supply_ua",
        ".endc",
        ".end",
        "",
    ])


def run(name, text, env, wanted):
    """Run one deck and return the figures it echoes."""
    run_dir = Path(env["SIGNOFF_DIR"])
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in result.stdout.splitlines()
              if re.match(r"^\s*Error", line) or line.rstrip().endswith("failed!")]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()} (see {log})")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in wanted:
            figures[match.group(1)] = float(match.group(2))
    missing = [key for key in wanted if key not in figures or not math.isfinite(figures[key])]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in {log}")
    print(f"{name}: " + ", ".join(f"{key} {figures[key]:.6g}" for key in wanted), flush=True)
    return figures


def check_hold(name, figures):
    """Fail a read whose hold is not 2^k cycles, as a sequencer fault would make it."""
    length = (figures["held_end"] - figures["held_start"]) / PERIOD
    if abs(length - 2 ** HOLD_EXP) > 0.2:
        raise BenchError(f"{name}: hold of {length:.2f} cycles, not {2 ** HOLD_EXP}")


def main():
    env = environment()
    macro = write_macro(env)
    read_figures = ["held_start", "held_end", "read_v", "held_v"]

    # Queue every deck, two simulations at a time
    jobs = {}
    for side in ("p", "n"):
        for level in LEVELS:
            jobs[f"read_{side}_{level:.2f}"] = (read_deck(env, macro, side, level, READ_DELAY), read_figures)
    jobs["read_startup"] = (read_deck(env, macro, "p", LEVELS[-1], START_DELAY), read_figures)
    jobs["capacitance"] = (capacitance_deck(env), ["c_hold_ff", "c_hold_on_ff", *buffer_names()])
    jobs["ibias"] = (ibias_deck(env, macro), ["ibias_early_pin_v", "ibias_early_supply_ua",
                                              "ibias_late_pin_v", "ibias_late_supply_ua",
                                              "ibias_removed_supply_ua"])
    print(f"testmode: {len(jobs)} decks at {os.environ.get('SIGNOFF_CORNER', 'unknown corner')}", flush=True)

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, name, text, env, wanted) for name, (text, wanted) in jobs.items()}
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

    # Fit each side through its end points
    worst = 0.0
    for side in ("p", "n"):
        reads = [results[f"read_{side}_{level:.2f}"]["read_v"] for level in LEVELS]
        residual, gain, offset = two_point_residual(LEVELS, reads)
        print(f"side {side}: gain {gain:.4f}, offset {offset * 1e3:.1f} mV, residual {residual * 1e3:.3f} mV")
        worst = max(worst, residual)
    print(f"residual_mv = {worst * 1e3:.4f}")

    # Compare the start-up read with the settled read of the same level
    settled = results[f"read_p_{LEVELS[-1]:.2f}"]["read_v"]
    first = results["read_startup"]["read_v"]
    print(f"first_read_error_mv = {abs(first - settled) * 1e3:.4f}")
    print(f"start_delay_ns = {START_DELAY * 1e9:.0f}")

    capacitance = results["capacitance"]
    print(f"c_hold_ff = {capacitance['c_hold_ff']:.3f}")
    print(f"c_hold_on_ff = {capacitance['c_hold_on_ff']:.3f}")
    print(f"c_buffer_ff = {max(capacitance[name] for name in buffer_names()):.3f}")
    for key, value in results["ibias"].items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"testmode: {error}", file=sys.stderr)
        sys.exit(1)
