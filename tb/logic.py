"""Taulis logic block benches"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("taulis_sequencer.sv", "taulis_zero.sv", "taulis_logic.sv")]

BENCHES = [
    ("sequencer_tb", "bench_failures"),
    ("sequencer_reset_tb", "reset_unknown_bits"),
]

FIGURE = re.compile(r"^([a-z_]+) = (\d+)$")


class BenchError(RuntimeError):
    """A compile or run that failed, or a figure that can't be read."""


def work_folder(given):
    if given:
        return Path(given).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    raise BenchError("no work folder: SIGNOFF_DIR is not set and none was given")


def run(command, folder):
    """Run a tool, echo what it prints, and return that text."""
    print("+ " + " ".join(str(part) for part in command), flush=True)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} could not start: {error}") from error
    text = result.stdout + result.stderr
    print(text, end="", flush=True)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return text


def read_figure(text, name):
    """The one value printed under name, as an integer."""
    values = []
    for line in text.splitlines():
        if line.strip().startswith(name):
            match = FIGURE.match(line.strip())
            if not match or match.group(1) != name:
                raise BenchError(f"unreadable line: {line.strip()}")
            values.append(int(match.group(2)))
    if len(values) != 1:
        raise BenchError(f"{name} printed {len(values)} times, not once")
    return values[0]


def run_bench(bench, figure, folder):
    program = folder / f"{bench}.vvp"
    run(["iverilog", "-g2012", "-I", ROOT / "tb", "-o", program, "-s", bench, ROOT / "tb" / f"{bench}.sv", *RTL], folder)
    return read_figure(run(["vvp", "-n", program], folder), figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="work folder when run by hand")
    parser.add_argument("--strict", action="store_true", help="exit 1 when a figure is above zero")
    args = parser.parse_args(argv)

    try:
        folder = work_folder(args.folder)
        folder.mkdir(parents=True, exist_ok=True)
        figures = {figure: run_bench(bench, figure, folder) for bench, figure in BENCHES}
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # Repeat the figures at the end of the log
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    if args.strict and any(figures.values()):
        print("logic: a logic block bench failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
