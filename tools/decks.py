"""Plain decks run by command benches"""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FIELD = re.compile(r"\{(\w+)\}")

# A tran that stops early can still leave measures on its first part, so its log lines
# fail the run as an error does.
ERROR = re.compile(r"^\s*(Error|Fatal)|failed!\s*$|Timestep too small|simulation\(s\) aborted", re.I)


class DeckError(RuntimeError):
    """A deck that can't be filled or run, or a figure that can't be read."""


def workers(most):
    """Runs to start at once, at most the given count and the processors this process may use."""
    if most < 1:
        raise ValueError(f"{most} parallel runs")
    return min(most, len(os.sched_getaffinity(0)))


def signoff_environment(names=("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")):
    """The sign-off variables that a command bench needs."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DeckError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def subckt_names(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def given_cells(env, needed):
    """Cells that sign-off gives, failing when one of those needed is not among them."""
    given = subckt_names(Path(env["SIGNOFF_NETLIST"]).read_text())
    missing = sorted(set(needed) - given)
    if missing:
        raise DeckError(f"sign-off gave no {', '.join(missing)}; list it among the bench's cells")
    return given


def common_values(env, **more):
    """Sign-off paths and supply that every deck takes, and any other fields given."""
    return {
        "header": env["SIGNOFF_HEADER"],
        "netlist": env["SIGNOFF_NETLIST"],
        "loads": TB / "loads.spice",
        "vdd": env["SIGNOFF_VDD"],
        **{name: value for name, value in more.items() if value is not None},
    }


def fill(deck, values):
    """Text of a plain deck with each {field} replaced by its value.

    An expression in braces, such as {level + 0.1}, is left to ngspice.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise DeckError(f"{deck} is missing")
    text = deck.read_text()
    named = set(FIELD.findall(text))
    unfilled = sorted(named - values.keys())
    if unfilled:
        raise DeckError(f"{deck.name}: no value for {', '.join(unfilled)}")
    unused = sorted(values.keys() - named)
    if unused:
        raise DeckError(f"{deck.name}: no field for {', '.join(unused)}")
    return FIELD.sub(lambda match: str(values[match.group(1)]), text)


def run(name, text, folder, wanted):
    """Run one deck in the folder and return the named figures that it prints."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in result.stdout.splitlines() if ERROR.search(line)]
    if errors:
        raise DeckError(f"{name}: {errors[0].strip()} (see {log})")
    figures = read_figures(result.stdout, wanted, f"{name} ({log})")
    print(f"{name}: " + ", ".join(f"{key} {figures[key]:.6g}" for key in wanted), flush=True)
    return figures


def read_figures(output, wanted, source):
    """The named figures of a deck's output, each finite."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in wanted:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DeckError(f"{source}: '{line.strip()}' is not a figure") from None
    missing = [key for key in wanted if key not in figures or not math.isfinite(figures[key])]
    if missing:
        raise DeckError(f"{source}: no {', '.join(missing)}")
    return figures
