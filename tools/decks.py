"""Plain decks run by command benches"""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.I)
PARAMETER = re.compile(r"^\s*\.param\s+([a-z_][a-z0-9_]*)\s*=", re.I)


class DeckError(RuntimeError):
    """A deck that can't be filled or run, or a figure that can't be read."""


def signoff_environment(names=("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")):
    """The sign-off variables that a command bench needs."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DeckError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def fill(path, env, parameters=None, given=()):
    """Text of a plain deck under tb/ for one run.

    The deck's includes of ip/ become sign-off's header and cells, other includes get
    absolute paths, and each named .param line takes the given value.
    """
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path} is missing")
    parameters = dict(parameters or {})
    lines = path.read_text().splitlines()
    if not lines:
        raise DeckError(f"{path} is empty")

    filled = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    filled += [f".include {Path(extra).resolve()}" for extra in given]
    used = set()
    for line in lines[1:]:
        include = INCLUDE.match(line)
        if include:
            target = (path.parent / include.group(1)).resolve()
            if target.parent == ROOT / "ip":
                continue
            filled.append(f".include {target}")
            continue
        parameter = PARAMETER.match(line)
        if parameter and parameter.group(1).lower() in parameters:
            name = parameter.group(1).lower()
            filled.append(f".param {name} = {parameters[name]}")
            used.add(name)
            continue
        filled.append(line)

    unused = sorted(set(parameters) - used)
    if unused:
        raise DeckError(f"{path.name} has no .param line for {', '.join(unused)}")
    return "\n".join(filled) + "\n"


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
    errors = [line for line in result.stdout.splitlines()
              if re.match(r"^\s*Error", line) or line.rstrip().endswith("failed!")]
    if errors:
        raise DeckError(f"{name}: {errors[0].strip()} (see {log})")
    return read_figures(result.stdout, wanted, f"{name} ({log})")


def read_figures(output, wanted, source):
    """The named figures of a deck's output, each once and finite."""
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
