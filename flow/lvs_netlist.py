"""Taulis logic block LVS netlist from the routed design"""

import argparse
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
STAGE = "sky130hd/taulis_logic/base"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TOP = ROOT / "ip" / "taulis.spice"
SUBCKT = "taulis_logic"

# The flow's supply nets and the macro's names for them
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

BUS_BIT = re.compile(r"\[(\d+)\]")
ODD = re.compile(r"[^A-Za-z0-9_./:]")


class NetlistError(RuntimeError):
    """A netlist that can't be read or converted."""


def logical_lines(text, where):
    """SPICE lines with their continuations joined, comments and blank lines dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{where}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def read_library(text):
    """Each kit cell's pins in order and its number of devices."""
    cells = {}
    current = None
    for number, line in logical_lines(text, "cell library"):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"cell library:{number}: .subckt inside {current}")
            current = words[1]
            cells[current] = {"pins": words[2:], "devices": 0}
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            cells[current]["devices"] += 1
    if not cells:
        raise NetlistError("no cell in the cell library")
    return cells


def read_ports(text, instance="Xlogic"):
    """The port order of the logic block's instance in the macro's netlist."""
    for _, line in logical_lines(text, "macro netlist"):
        words = line.split()
        if words[0].lower() == instance.lower():
            if words[-1] != SUBCKT:
                raise NetlistError(f"{instance} is a {words[-1]}, not a {SUBCKT}")
            return words[1:-1]
    raise NetlistError(f"no instance {instance} in the macro netlist")


def read_cdl(text):
    """The routed block's name, ports and cell instances from OpenROAD's CDL."""
    name = None
    ports = None
    instances = []
    ended = False
    for number, line in logical_lines(text, "routed netlist"):
        words = line.split()
        keyword = words[0].lower()
        if ended:
            raise NetlistError(f"routed netlist:{number}: text after .ENDS")
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"routed netlist:{number}: a second .SUBCKT")
            if len(words) < 2:
                raise NetlistError(f"routed netlist:{number}: .SUBCKT with no name")
            name, ports = words[1], words[2:]
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(f"routed netlist:{number}: .ENDS before .SUBCKT")
            ended = True
        elif keyword.startswith("x") and name is not None:
            if len(words) < 3:
                raise NetlistError(f"routed netlist:{number}: instance with no pins: {line}")
            instances.append((number, words[0], words[1:-1], words[-1]))
        else:
            raise NetlistError(f"routed netlist:{number}: unparsed line: {line}")
    if name is None:
        raise NetlistError("routed netlist: no .SUBCKT")
    if not ended:
        raise NetlistError("routed netlist: no .ENDS, the netlist is cut short")
    return name, ports, instances


def spice_name(name):
    """A net or instance name with bus bits flattened (hold_exp[2] is hold_exp2)."""
    if name in SUPPLIES:
        return SUPPLIES[name]

    # Yosys names carry $ and brackets, which SPICE readers take apart
    return ODD.sub("_", BUS_BIT.sub(r"\1", name.replace("\\", "")))


def convert(cdl_text, library, ports, source):
    """The LVS netlist's text and the cells left out, by kit cell."""
    _, cdl_ports, instances = read_cdl(cdl_text)

    # Check the ports against the macro's instance
    renamed = [spice_name(port) for port in cdl_ports]
    if len(set(renamed)) != len(renamed):
        raise NetlistError("routed netlist: a port is listed twice")
    missing = [port for port in ports if port not in renamed]
    extra = [port for port in renamed if port not in ports]
    if missing or extra:
        raise NetlistError(f"routed netlist ports differ from {SUBCKT}'s: missing {missing}, extra {extra}")

    # Check each cell and keep those with devices
    kept = []
    left_out = Counter()
    names = set()
    nets = {}
    used = set()
    for number, instance, pins, master in instances:
        if master not in library:
            raise NetlistError(f"routed netlist:{number}: {master} is not a cell of the kit")
        cell = library[master]
        if len(pins) != len(cell["pins"]):
            raise NetlistError(f"routed netlist:{number}: {instance} has {len(pins)} pins, "
                               f"{master} has {len(cell['pins'])}")
        if spice_name(instance) in names:
            raise NetlistError(f"routed netlist:{number}: {instance} is placed twice")
        names.add(spice_name(instance))
        for pin, net in zip(cell["pins"], pins):
            if pin in SUPPLY_PINS and net != SUPPLY_PINS[pin]:
                raise NetlistError(f"routed netlist:{number}: {instance} has {pin} on {net}, "
                                   f"not on {SUPPLY_PINS[pin]}")
        if cell["devices"] == 0:
            left_out[master] += 1
            continue

        # Give each net one SPICE name, and refuse two nets that would share it
        for net in pins:
            plain = spice_name(net)
            if nets.setdefault(plain, net) != net:
                raise NetlistError(f"routed netlist: {net} and {nets[plain]} would both be {plain}")
            used.add(plain)
        kept.append((spice_name(instance), [spice_name(net) for net in pins], master))

    if not kept:
        raise NetlistError("routed netlist: no cell with devices")
    idle = [port for port in ports if port not in used]
    if idle:
        raise NetlistError(f"routed netlist: no cell is on port {', '.join(idle)}")

    # Write the subcircuit in the macro's port order
    lines = ["* Taulis logic block, routed standard cells for LVS",
             f"* Written by flow/lvs_netlist.py from {source}, {len(kept)} cells."]
    if left_out:
        lines.append("* Cells with no devices are left out: "
                     + ", ".join(f"{master} ({count})" for master, count in sorted(left_out.items())) + ".")
    lines.append(f".subckt {SUBCKT} " + " ".join(ports))
    for instance, pins, master in kept:
        lines.append(" ".join([instance] + pins + [master]))
    lines.append(f".ends {SUBCKT}")
    return "\n".join(lines) + "\n", left_out


def write_cdl(odb, library_path, cdl, log):
    """Run OpenROAD on the routed database to write its CDL."""
    env = dict(os.environ, LVS_ODB=str(odb), LVS_CELLS=str(library_path), LVS_CDL=str(cdl))
    command = ["openroad", "-exit", "-no_init", str(FLOW / "lvs_netlist.tcl")]
    print("+ " + " ".join(command), flush=True)
    cdl.unlink(missing_ok=True)
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, env=env, stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        raise NetlistError(f"openroad could not start: {error}") from error
    if result.returncode != 0 or not cdl.is_file():
        raise NetlistError(f"openroad wrote no CDL (exit {result.returncode}), see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "flow"),
                        help="the flow's work folder, build/flow by default")
    args = parser.parse_args(argv)

    try:
        if not os.environ.get("PDK_ROOT"):
            raise NetlistError("not set: PDK_ROOT")
        work = Path(args.folder).resolve()
        odb = work / "results" / STAGE / "6_final.odb"
        if not odb.is_file():
            raise NetlistError(f"no routed design: {odb}")
        library_path = Path(os.environ["PDK_ROOT"]) / CELLS

        # Write the CDL, then convert it
        cdl = work / f"{SUBCKT}.cdl"
        write_cdl(odb, library_path, cdl, work / "lvs_netlist.log")
        library = read_library(library_path.read_text())
        ports = read_ports(TOP.read_text())
        try:
            source = odb.relative_to(ROOT)
        except ValueError:
            source = odb
        text, left_out = convert(cdl.read_text(), library, ports, source)
    except (NetlistError, OSError) as error:
        print(f"lvs_netlist: {error}", file=sys.stderr)
        return 1

    output = work / f"{SUBCKT}.spice"
    output.write_text(text)
    cells = sum(1 for line in text.splitlines() if line.startswith("X"))
    print(f"lvs_netlist: {cells} cells in {output}", flush=True)
    for master, count in sorted(left_out.items()):
        print(f"lvs_netlist: left out {count} {master}, which holds no devices", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
