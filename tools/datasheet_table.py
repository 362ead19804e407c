"""Datasheet characteristics table"""

import argparse
import csv
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"

# Every macro bench runs the extracted core and buffer, which sign-off labels "configured"
# in a configuration of kind models. Runs from before the buffer was drawn are labelled
# "schematic", because the buffer had no layout.
SOURCES = {
    ("taulis", "schematic"): "extracted core, buffer schematic",
    ("taulis", "configured"): "extracted core and buffer",
    ("taulis_core", "layout"): "extracted core",
    ("taulis_core", "schematic"): "core schematic",
    ("taulis_buffer", "layout"): "extracted buffer",
    ("taulis_macro", "layout"): "extracted macro, sequencer as its routed cells",
}
BENCH_SOURCES = {"model": "model", "logic": "sequencer RTL", "flow": "sequencer, routed by the stock flow"}
STATUS_WORDS = ("not measured", "measured", "met", "missed")


class TableError(ValueError):
    """An input that the datasheet can't be built from."""


@dataclasses.dataclass
class Spec:
    name: str
    figure: str
    about: str
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    corners: list = ()
    project: bool = False


@dataclasses.dataclass
class Config:
    name: str
    corners: list
    specs: list


@dataclasses.dataclass
class Point:
    where: str
    value: float
    unit: str
    netlist: str



def sentence_case(text):
    """Text with its first letter raised, unless its first word is a symbol such as kT/C."""
    first = text.split(" ", 1)[0]
    if any(letter.isupper() for letter in first[1:]):
        return text
    return text[:1].upper() + text[1:]

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def load_config(path, root="."):
    """Corners and [[spec]] rows of a sign-off configuration, its included limits first."""
    path = Path(path)
    data = read_toml(path)
    include = data.get("include", [])
    parts = [(read_toml(Path(root) / name), False) for name in ([include] if isinstance(include, str) else include)]
    parts.append((data, True))

    corners, specs = [], []
    for part, own in parts:
        corners += [corner["name"] for corner in part.get("corner", [])]
        for entry in part.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise TableError(f"{path}: a [[spec]] row without a name or figure")
            specs.append(Spec(
                name=entry["name"], figure=entry["figure"], about=entry.get("about", entry["name"]),
                unit=entry.get("unit", ""), min=entry.get("min"), max=entry.get("max"),
                stretch=entry.get("stretch", False), corners=entry.get("corners", []),
                project=own and bool(include)))
    if not corners:
        raise TableError(f"{path} and its includes name no corner")
    return Config(name=data.get("name", path.stem), corners=corners, specs=specs)


def read_values(path):
    """Points of each row in a values.csv that sign-off wrote."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise TableError(f"{path}: the header is not {','.join(VALUES_HEADER)}")

    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise TableError(f"{path}:{number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value) or not name or not where:
            raise TableError(f"{path}:{number}: '{','.join(fields)}' is not a figure")
        rows.setdefault(name, []).append(Point(where, value, unit, netlist))
    return rows


def read_status(path):
    """Status of each row of a sign-off table.md, by its about text."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise TableError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise TableError(f"{path}: the table has no Row or Status column")

    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: '{line}' has {len(cells)} cells, not {len(header)}")
        status[cells[header.index("Row")]] = cells[header.index("Status")]
    return status


def status_word(text):
    """Short status of a row: met, missed, measured or not measured, and whether it is a stretch row."""
    word = next((word for word in STATUS_WORDS if text.startswith(word)), None)
    if word is None:
        raise TableError(f"unknown status '{text}'")
    return word + " (stretch)" * text.endswith("(stretch)")


def summarize(points, typical=TYPICAL):
    """Least value, value at the typical corner alone (or None) and greatest value."""
    if not points:
        raise TableError("a row with no points has no range")
    values = [point.value for point in points]
    at_typical = [point.value for point in points if point.where == typical]
    if len(at_typical) > 1:
        raise TableError(f"{len(at_typical)} values at {typical}")
    return min(values), at_typical[0] if at_typical else None, max(values)


def limit_text(spec):
    if spec.min is not None and spec.max is not None:
        text = f"{spec.min:g} to {spec.max:g}"
    elif spec.min is not None:
        text = f"at least {spec.min:g}"
    elif spec.max is not None:
        text = f"at most {spec.max:g}"
    else:
        text = "none"
    return text + " (stretch)" * spec.stretch


def number(value):
    return "" if value is None else f"{value:.4g}"


def conditions(spec, points, corners):
    """Corners or conditions where the row ran, or where it is meant to run."""
    places = list(dict.fromkeys(point.where for point in points)) or list(spec.corners) or corners
    if sorted(places) == sorted(corners):
        return "all corners"
    return "; ".join(places)


def source(spec, points, config):
    bench = spec.figure.split(".")[0]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    names = []
    for point in points:
        if (config, point.netlist) not in SOURCES:
            raise TableError(f"row {spec.name}: unknown netlist '{point.netlist}' in {config}")
        names.append(SOURCES[(config, point.netlist)])
    return "; ".join(dict.fromkeys(names))


def table_rows(config, values, status):
    """One row of cells for each [[spec]] of one configuration."""
    rows = []
    for spec in config.specs:
        points = values.pop(spec.name, [])
        units = {point.unit for point in points}
        if units - {spec.unit}:
            raise TableError(f"row {spec.name}: values in {', '.join(sorted(units))}, the row is in '{spec.unit}'")
        if spec.about not in status:
            raise TableError(f"row {spec.name}: '{spec.about}' is not in the sign-off table")

        low, typical, high = summarize(points) if points else (None, None, None)
        word = status_word(status[spec.about])
        if not points and not word.startswith("not measured"):
            raise TableError(f"row {spec.name}: sign-off says '{word}' but gave no value")
        rows.append({
            "project": spec.project,
            "cells": [
                sentence_case(spec.about) + " (project row)" * spec.project,
                limit_text(spec), number(low), number(typical), number(high), spec.unit,
                conditions(spec, points, config.corners), source(spec, points, config.name), word,
            ],
        })
    if values:
        raise TableError(f"values of {', '.join(sorted(values))} belong to no [[spec]] row of {config.name}")
    return rows


def render(rows, run_name):
    header = ["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Conditions", "Source", "Status", "Run"]
    lines = [
        ".. Generated by tools/datasheet_table.py. Rerun it rather than editing this file.",
        "",
        ".. The datasheet's plot captions name the run through this substitution.",
        "",
        f".. |run| replace:: {run_name}",
        "",
        "The table below is generated by tools/datasheet_table.py from the sign-off values",
        f"of the {run_name}. Min and Max are taken over the corners where a row ran,",
        f"and Typ is the value at {TYPICAL} alone.",
        "",
        ".. list-table:: Electrical characteristics",
        "   :header-rows: 1",
        "   :widths: 30 10 7 7 7 5 14 14 9 10",
        "",
    ]
    for cells in [header] + [row["cells"] + [run_name] for row in rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def build(run, configs, run_name, root="."):
    rows = []
    for path in configs:
        config = load_config(path, root)
        folder = Path(run) / config.name / "spec"
        print(f"datasheet_table: {config.name}, {len(config.specs)} rows, values from {folder}", flush=True)
        rows += table_rows(config, read_values(folder / "values.csv"), read_status(folder / "table.md"))

    # put the limits files' rows ahead of the project rows
    rows.sort(key=lambda row: row["project"])
    return render(rows, run_name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a sign-off run, for example build/signoff")
    parser.add_argument("--run-name", required=True, help="run named in the table, for example 'CI run of commit 39ceaa9'")
    parser.add_argument("--root", type=Path, default=Path("."), help="project root, where included limits files are found")
    parser.add_argument("--config", nargs="+", default=["signoff/taulis.toml", "signoff/taulis_core.toml",
                                                          "signoff/taulis_buffer.toml", "signoff/taulis_macro.toml"])
    parser.add_argument("--out", type=Path, default=Path("doc/characteristics.rst"))
    args = parser.parse_args(argv)

    try:
        text = build(args.run, args.config, args.run_name, args.root)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"datasheet_table: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
