"""Taulis macro views"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MACRO = "taulis"
LOGIC = "taulis_logic"
KIT_DEVICE = "sky130_fd_pr__"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice"

DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
LEF_DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
SUPPLIES = {"vdd": "power", "vss": "ground"}


class ViewError(RuntimeError):
    """A view that is missing, can't be read or disagrees with another."""


# SPICE

def spice_lines(text):
    """Logical lines, with continuations joined and inline comments cut."""
    lines = []
    statement = None
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.startswith("*"):
            line = line.split("$")[0].rstrip()

        # Continue the last statement, across any comment lines between
        if line.startswith("+"):
            if statement is None:
                raise ViewError("a continuation line has no statement to continue")
            lines[statement] += " " + line[1:].strip()
            continue
        lines.append(line)
        if line and not line.startswith("*"):
            statement = len(lines) - 1
    return lines


def subckt_ports(text, name):
    """Ports of one subcircuit in order, each with its direction from PININFO."""
    lines = spice_lines(text)
    start = [index for index, line in enumerate(lines)
             if line.lower().startswith(".subckt ") and line.split()[1] == name]
    if len(start) != 1:
        raise ViewError(f"subcircuit {name} is defined {len(start)} times")
    header = lines[start[0]].split()
    ports = [token for token in header[2:] if "=" not in token]
    if len(set(ports)) != len(ports):
        raise ViewError(f"{name} names a port twice")

    directions = {}
    for line in lines[start[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        if not line.upper().startswith("*.PININFO"):
            continue
        for entry in line.split()[1:]:
            match = re.fullmatch(r"([^:\s]+):([IOB])", entry)
            if not match:
                raise ViewError(f"unreadable PININFO entry {entry!r}")
            port, letter = match.groups()
            if port in directions:
                raise ViewError(f"PININFO gives {port} twice")
            directions[port] = DIRECTIONS[letter]
    else:
        raise ViewError(f"{name} has no .ends")

    extra = sorted(set(directions) - set(ports))
    if extra:
        raise ViewError(f"PININFO names {', '.join(extra)}, which {name} does not have")
    return [(port, directions.get(port)) for port in ports]


def read_spice_ports(path, name=MACRO):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path} is missing")
    ports = subckt_ports(path.read_text(), name)
    undirected = [port for port, direction in ports if direction is None]
    if undirected:
        raise ViewError(f"{path}: no PININFO direction for {', '.join(undirected)}")
    return ports


# Verilog

def read_verilog_ports(path, name=MACRO):
    """Ports of an ANSI-style module header in order, each with its direction."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path} is missing")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    headers = re.findall(rf"\bmodule\s+{name}\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, flags=re.S)
    if len(headers) != 1:
        raise ViewError(f"{path}: module {name} has {len(headers)} headers")

    ports = []
    direction = None
    for entry in headers[0].split(","):
        words = entry.split()
        if not words:
            raise ViewError(f"{path}: empty entry in the port list of {name}")
        if words[0] in ("input", "output", "inout"):
            direction = words.pop(0)
            if words and words[0] in ("wire", "logic", "tri", "reg"):
                words.pop(0)
        if direction is None:
            raise ViewError(f"{path}: port list of {name} is not in ANSI style")
        if len(words) != 1 or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", words[0]):
            raise ViewError(f"{path}: can't read port entry {entry.strip()!r} (scalar ports only)")
        ports.append((words[0], direction))
    if len({port for port, _ in ports}) != len(ports):
        raise ViewError(f"{path}: {name} names a port twice")
    return ports


# LEF

@dataclass
class Pin:
    direction: str = None
    use: str = None
    rects: list = field(default_factory=list)


@dataclass
class Abstract:
    name: str
    boundary: tuple
    pins: dict
    obstructions: list


def lef_tokens(text):
    text = re.sub(r"#[^\n]*", " ", text)
    return re.findall(r'"[^"]*"|;|[^\s;]+', text)


def read_statement(tokens, index):
    """Tokens up to the next semicolon, and the index after it."""
    end = index
    while end < len(tokens) and tokens[end] != ";":
        end += 1
    if end == len(tokens):
        raise ViewError(f"LEF statement {' '.join(tokens[index:index + 4])} has no end")
    return tokens[index:end], end + 1


def read_geometry(tokens, index, block):
    """LAYER and RECT records up to END, as (layer, x1, y1, x2, y2)."""
    rects = []
    layer = None
    while True:
        if index >= len(tokens):
            raise ViewError(f"LEF {block} block has no END")
        if tokens[index] == "END":
            return rects, index + 1
        statement, index = read_statement(tokens, index)
        keyword = statement[0]
        if keyword == "LAYER":
            layer = statement[1]
        elif keyword in ("RECT", "POLYGON"):
            numbers = statement[1:]
            if numbers and numbers[0] == "MASK":
                numbers = numbers[2:]
            try:
                values = [float(value) for value in numbers]
            except ValueError as error:
                raise ViewError(f"unreadable LEF {keyword}: {' '.join(statement)}") from error
            if layer is None or len(values) < 4 or len(values) % 2:
                raise ViewError(f"unreadable LEF {keyword}: {' '.join(statement)}")
            # Keep a polygon as its bounding box
            xs, ys = values[0::2], values[1::2]
            rects.append((layer, min(xs), min(ys), max(xs), max(ys)))
        else:
            raise ViewError(f"unexpected LEF statement in {block}: {' '.join(statement)}")


def read_lef(path, name=MACRO):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path} is missing")
    tokens = lef_tokens(path.read_text())
    starts = [index for index in range(len(tokens) - 1) if tokens[index] == "MACRO" and tokens[index + 1] == name]
    if len(starts) != 1:
        raise ViewError(f"{path}: macro {name} is defined {len(starts)} times")

    index = starts[0] + 2
    origin = (0.0, 0.0)
    size = None
    pins = {}
    obstructions = []
    while True:
        if index >= len(tokens):
            raise ViewError(f"{path}: macro {name} has no END")
        keyword = tokens[index]
        if tokens[index:index + 2] == ["END", name]:
            break
        if keyword == "PIN":
            pin_name = tokens[index + 1]
            if pin_name in pins:
                raise ViewError(f"{path}: pin {pin_name} is defined twice")
            pin = pins[pin_name] = Pin()
            index += 2
            while not (tokens[index:index + 2] == ["END", pin_name]):
                if index >= len(tokens):
                    raise ViewError(f"{path}: pin {pin_name} has no END")
                if tokens[index] == "PORT":
                    rects, index = read_geometry(tokens, index + 1, f"PORT of {pin_name}")
                    pin.rects += rects
                    continue
                statement, index = read_statement(tokens, index)
                if statement[0] == "DIRECTION":
                    pin.direction = LEF_DIRECTIONS.get(statement[1], statement[1].lower())
                elif statement[0] == "USE":
                    pin.use = statement[1].lower()
            index += 2
        elif keyword == "OBS":
            rects, index = read_geometry(tokens, index + 1, "OBS")
            obstructions += rects
        else:
            statement, index = read_statement(tokens, index)
            try:
                if keyword == "ORIGIN":
                    origin = (float(statement[1]), float(statement[2]))
                elif keyword == "SIZE":
                    size = (float(statement[1]), float(statement[3]))
            except (IndexError, ValueError) as error:
                raise ViewError(f"{path}: unreadable {' '.join(statement)}") from error
    if size is None:
        raise ViewError(f"{path}: macro {name} has no SIZE")
    left, bottom = -origin[0], -origin[1]
    return Abstract(name, (left, bottom, left + size[0], bottom + size[1]), pins, obstructions)


def read_lef_ports(path, name=MACRO):
    abstract = read_lef(path, name)
    undirected = [pin for pin, value in abstract.pins.items() if value.direction is None]
    if undirected:
        raise ViewError(f"{path}: no DIRECTION for {', '.join(undirected)}")
    return [(pin, value.direction) for pin, value in abstract.pins.items()]


# Agreement of the three views

def compare_ports(verilog, spice, lef):
    """Every disagreement between the port lists, as sentences."""
    views = {"Verilog": dict(verilog), "SPICE": dict(spice), "LEF": dict(lef)}
    problems = []
    for port in sorted(set().union(*views.values())):
        missing = [view for view, ports in views.items() if port not in ports]
        if missing:
            problems.append(f"{port} is missing from the {' and '.join(missing)} view")
            continue
        directions = {view: ports[port] for view, ports in views.items()}
        if len(set(directions.values())) > 1:
            found = ", ".join(f"{direction} in {view}" for view, direction in directions.items())
            problems.append(f"{port} differs in direction: {found}")
    if not problems and [port for port, _ in verilog] != [port for port, _ in spice]:
        problems.append("the Verilog view orders its ports unlike the SPICE netlist")
    return problems


def check_views(folder):
    folder = Path(folder)
    ports = {
        "verilog": read_verilog_ports(folder / f"{MACRO}.v"),
        "spice": read_spice_ports(folder / f"{MACRO}.spice"),
        "lef": read_lef_ports(folder / f"{MACRO}.lef"),
    }
    return ports, compare_ports(ports["verilog"], ports["spice"], ports["lef"])


# SPICE netlist for LVS

def inline(path, seen=()):
    """A netlist file's lines with every .include replaced by the file it names."""
    path = Path(path).resolve()
    if path in seen:
        raise ViewError(f"{path} includes itself")
    if not path.is_file():
        raise ViewError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            name = line.split(None, 1)[1].strip().strip("'\"")
            lines += inline(path.parent / name, seen + (path,))
        elif words and words[0].lower() == ".lib":
            raise ViewError(f"{path}: a .lib call has no place in the netlist for LVS")
        else:
            lines.append(line)
    return lines


def kit_cells():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ViewError("PDK_ROOT is not set, so the kit's standard cells can't be looked up")
    folder = Path(pdk) / KIT_CELLS
    cells = {}
    for path in sorted(folder.glob("*.spice")):
        for header in re.findall(r"^\.subckt\s+(.*)$", path.read_text(), flags=re.M | re.I):
            words = header.split()
            cells[words[0]] = [word for word in words[1:] if "=" not in word]
    if not cells:
        raise ViewError(f"no standard cells found in {folder}")
    return cells


def check_netlist(lines, cells):
    """Definitions and instances that an LVS run could not resolve."""
    problems = []
    definitions = {}
    body = spice_lines("\n".join(lines))
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[1] in definitions:
                problems.append(f"{words[1]} is defined twice")
            definitions[words[1]] = [word for word in words[2:] if "=" not in word]
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].upper()
        if kind == "A":
            problems.append(f"{words[0]} is an XSPICE instance, which LVS can't match")
        elif kind == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                problems.append(f"{words[0]} names no subcircuit")
                continue
            target = nodes.pop()
            ports = definitions.get(target, cells.get(target))
            if ports is None:
                if not target.startswith(KIT_DEVICE):
                    problems.append(f"{words[0]} instantiates {target}, which is neither defined nor in the kit")
            elif len(nodes) != len(ports):
                problems.append(f"{words[0]} gives {len(nodes)} nodes to {target}, which has {len(ports)} ports")
    if LOGIC not in definitions:
        problems.append(f"{LOGIC} is not defined")
    return problems


def build_netlist(top, logic, out):
    top_lines = inline(top)
    logic_lines = inline(logic)
    lines = ["* Taulis track-and-hold macro, netlist for LVS"] + top_lines[1:]
    lines += ["", f"* logic block, routed standard cells from {Path(logic).name}"] + logic_lines
    problems = check_netlist(lines, kit_cells())
    if problems:
        raise ViewError("the netlist for LVS is incomplete: " + "; ".join(problems))
    subckt_ports("\n".join(lines), MACRO)
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="write the macro's netlist for LVS")
    netlist.add_argument("top", type=Path, help="the macro's netlist, ip/taulis.spice")
    netlist.add_argument("logic", type=Path, help="the logic block's netlist from the flow")
    netlist.add_argument("out", type=Path)
    check = commands.add_parser("check", help="check that the views carry the same ports")
    check.add_argument("folder", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            build_netlist(args.top, args.logic, args.out)
            print(f"views: netlist for LVS written to {args.out}")
            return 0
        ports, problems = check_views(args.folder)
    except ViewError as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"views: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"views: {len(ports['spice'])} ports agree in the Verilog view, the SPICE netlist and the LEF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
