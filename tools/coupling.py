"""Top-plate coupling from an extracted netlist"""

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

# nets that belong to one side, and their names on the other
SIDE_NAMES = {"inp": "inn", "topp": "topn", "gatep": "gaten"}
SIDE_PREFIXES = {"botp": "botn"}
SIDE_INFIXES = {"_p_": "_n_"}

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


def capacitances(text, cell):
    """Capacitance between each pair of nets of one subcircuit, in fF."""
    inside = False
    found = False
    total = {}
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
        pair = frozenset((words[1].lower(), words[2].lower()))
        total[pair] = total.get(pair, 0.0) + farads(words[3]) * 1e15
    if not found:
        raise CouplingError(f"no subcircuit {cell}")
    return total


def couplings(text, cell):
    """Capacitance between each input and each top plate of one subcircuit, in fF."""
    total = capacitances(text, cell)
    return {name: total.get(frozenset(pair), 0.0) for name, pair in PAIRS.items()}


def mirrored(net):
    """The name of a net on the other side, or the net itself if both sides share it."""
    for names in (SIDE_NAMES, {n: p for p, n in SIDE_NAMES.items()}):
        if net in names:
            return names[net]
    for p, n in SIDE_PREFIXES.items():
        for this, other in ((p, n), (n, p)):
            if net.startswith(this):
                return other + net[len(this):]
    for p, n in SIDE_INFIXES.items():
        for this, other in ((p, n), (n, p)):
            if this in net:
                return net.replace(this, other)
    return net


def shared_couplings(text, cell):
    """Coupling of topp and of topn to each net that both sides share, in fF.

    Only nets that couple to a top plate are listed. A shared net that couples to one
    top plate more than to the other puts its edges into the held difference.
    """
    total = capacitances(text, cell)
    nets = {net for pair in total for net in pair if mirrored(net) == net}
    figures = {}
    for net in sorted(nets):
        topp = total.get(frozenset(("topp", net)), 0.0)
        topn = total.get(frozenset(("topn", net)), 0.0)
        if topp or topn:
            figures[net] = (topp, topn)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", required=True, help="subcircuit to read")
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
        figures = couplings(text, args.cell.lower())
        shared = shared_couplings(text, args.cell.lower())
    except (OSError, CouplingError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1

    print(f"coupling: {args.cell} from {args.netlist}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for side in ("p", "n"):
        print(f"difference_{side}_ff = {figures[f'own_{side}_ff'] - figures[f'cross_{side}_ff']:.4f}")

    # shared nets, each beside both top plates
    for net, (topp, topn) in shared.items():
        print(f"shared {net}: topp {topp:.4f} topn {topn:.4f} difference {topp - topn:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
