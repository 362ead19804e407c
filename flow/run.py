"""Taulis logic block place and route"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
STAGE = "sky130hd/taulis_logic/base"

# Time the routed block one corner a session, as sign-off does
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

TIMING_SCRIPT = """\
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")


class FlowError(RuntimeError):
    """A flow step that failed or a report that can't be read."""


def work_folder(given):
    if given:
        return Path(given).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    return ROOT / "build" / "flow"


def environment():
    missing = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        raise FlowError(f"not set: {', '.join(missing)}")
    env = dict(os.environ)
    # Keep yosys-abc's temporary path short, because abc hangs on a long one
    env["TMPDIR"] = "/tmp"
    return env


def run_logged(command, folder, log, env):
    """Run a command into a log file, and fail with the log's tail."""
    print("+ " + " ".join(str(part) for part in command), flush=True)
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), flush=True)
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def parse_slacks(text):
    """Setup and hold slack from one session's report_worst_slack lines."""
    found = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"worst {kind} slack reported twice")
        try:
            found[kind] = float(value)
        except ValueError as error:
            raise FlowError(f"unreadable slack: {line.strip()}") from error
        # An infinite slack means that no path was timed
        if not math.isfinite(found[kind]):
            raise FlowError(f"no timed path: {line.strip()}")
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise FlowError(f"no worst {' or '.join(missing)} slack in the report")
    return found["max"], found["min"]


def worst_slacks(corner_slacks):
    """The smallest setup and hold slack over all corners."""
    if not corner_slacks:
        raise FlowError("no corner was timed")
    setup = min(slacks[0] for slacks in corner_slacks.values())
    hold = min(slacks[1] for slacks in corner_slacks.values())
    return setup, hold


def route_violations(metrics_path):
    """The detailed router's final violation count from its metrics file."""
    try:
        metrics = json.loads(Path(metrics_path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"no route metrics: {error}") from error
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"no violation count in {metrics_path}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="work folder, build/flow by default")
    parser.add_argument("--strict", action="store_true", help="exit 1 on a negative slack or a violation")
    args = parser.parse_args(argv)

    try:
        env = environment()
        work = work_folder(args.folder)
        work.mkdir(parents=True, exist_ok=True)
        print(f"flow: work folder {work}", flush=True)

        # Clear an earlier run, then go from synthesis to the filled layout
        make = ["make", "-f", Path(env["FLOW_HOME"]) / "Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
                f"WORK_HOME={work}"]
        run_logged(make + ["clean_all"], work, work / "clean.log", env)
        began = time.monotonic()
        run_logged(make, work, work / "flow.log", env)
        print(f"flow: finished in {time.monotonic() - began:.0f} s", flush=True)

        # Time each corner on the extracted layout
        results = work / "results" / STAGE
        script = work / "final_timing.tcl"
        script.write_text(TIMING_SCRIPT)
        corner_slacks = {}
        for corner, liberty in CORNERS.items():
            env_corner = dict(env, TIMING_ODB=str(results / "6_final.odb"),
                              TIMING_LIBERTY=str(Path(env["PDK_ROOT"]) / LIBERTY / liberty),
                              TIMING_SDC=str(FLOW / "constraint.sdc"), TIMING_SPEF=str(results / "6_final.spef"))
            text = run_logged(["openroad", "-exit", "-no_init", script], work, work / f"timing_{corner}.log", env_corner)
            corner_slacks[corner] = parse_slacks(text)
            print(f"flow: {corner} setup {corner_slacks[corner][0]:.4f} ns, hold {corner_slacks[corner][1]:.4f} ns",
                  flush=True)

        setup, hold = worst_slacks(corner_slacks)
        violations = route_violations(work / "logs" / STAGE / "5_2_route.json")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    if args.strict and (setup < 0 or hold < 0 or violations > 0):
        print("flow: the routed logic block misses its timing or has violations", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
