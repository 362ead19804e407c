"""Input-to-top-plate coupling from an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

PAIRS = {
    "own_p_ff": ("inp", "topp"),
    "own_n_ff": ("inn", "topn"),
    "cross_p_ff": ("inn", "topp"),
    "cross_n_ff": ("inp", "topn"),
}

VALUE = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class CouplingError(RuntimeError):
    """An extracted netlist that can't be read."""


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise CouplingError(f"unreadable capacitance {text}")
    number, suffix = match.groups()
    suffix = suffix.lower()[:1]
    if suffix not in SCALE:
        raise CouplingError(f"unknown unit in {text}")
    return float(number) * SCALE[suffix]


def couplings(text, cell):
    """Capacitance between each input and each top plate of one subcircuit, in fF."""
    inside = False
    found = False
    total = {pair: 0.0 for pair in PAIRS.values()}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = found = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise CouplingError(f"unreadable capacitor: {line}")
        nets = (words[1].lower(), words[2].lower())
        for pair in total:
            if set(nets) == set(pair):
                total[pair] += farads(words[3]) * 1e15
    if not found:
        raise CouplingError(f"no subcircuit {cell}")
    return {name: total[pair] for name, pair in PAIRS.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", required=True, help="subcircuit to read")
    args = parser.parse_args(argv)
    try:
        figures = couplings(args.netlist.read_text(), args.cell.lower())
    except (OSError, CouplingError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1

    print(f"coupling: {args.cell} from {args.netlist}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for side in ("p", "n"):
        print(f"difference_{side}_ff = {figures[f'own_{side}_ff'] - figures[f'cross_{side}_ff']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
