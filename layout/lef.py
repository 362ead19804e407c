"""Taulis LEF abstract from the layout, written by Magic"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.views import SUPPLIES, ViewError, read_lef, read_spice_ports  # noqa: E402

SCRIPT = ROOT / "layout" / "lef.tcl"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
SUPPLY_LAYER = "met4"
FORBIDDEN_LAYER = "met5"
METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
DRAWING, PIN = 20, 16
# LEF coordinates are printed to 5 nm at worst
TOLERANCE = 0.003


def magic_classes(ports):
    classes = {name: direction for name, direction in ports}
    uses = {name: SUPPLIES.get(name, "signal") for name, _ in ports}
    return classes, uses


def run_magic(gds, cell, out, ports, log):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ViewError("PDK_ROOT is not set")
    classes, uses = magic_classes(ports)
    env = dict(os.environ, LEF_GDS=str(Path(gds).resolve()), LEF_CELL=cell, LEF_OUT=str(Path(out).resolve()),
               LEF_CLASSES=" ".join(f"{name} {value}" for name, value in classes.items()),
               LEF_USES=" ".join(f"{name} {value}" for name, value in uses.items()))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(Path(pdk) / MAGICRC), str(SCRIPT)]
    print("+ " + " ".join(command), flush=True)
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=Path(out).resolve().parent, env=env, stdin=subprocess.DEVNULL,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    labels = [line.split()[2] for line in text.splitlines() if line.startswith("lef: port ")]
    if result.returncode != 0 or "lef: written" not in text or not Path(out).is_file():
        print("\n".join(text.splitlines()[-20:]))
        raise ViewError(f"Magic wrote no LEF (exit {result.returncode}), see {log}")
    return labels


# Geometry

def overlaps(first, second):
    return (min(first[2], second[2]) - max(first[0], second[0]) > TOLERANCE
            and min(first[3], second[3]) - max(first[1], second[1]) > TOLERANCE)


def edge_sides(rect, boundary):
    """Sides of the macro that a rectangle reaches, with its access segment on each."""
    left, bottom, right, top = boundary
    sides = []
    if abs(rect[0] - left) < TOLERANCE:
        sides.append(("west", (left, rect[1], left, rect[3])))
    if abs(rect[2] - right) < TOLERANCE:
        sides.append(("east", (right, rect[1], right, rect[3])))
    if abs(rect[1] - bottom) < TOLERANCE:
        sides.append(("south", (rect[0], bottom, rect[2], bottom)))
    if abs(rect[3] - top) < TOLERANCE:
        sides.append(("north", (rect[0], top, rect[2], top)))
    return sides


def blocks(obstruction, segment):
    """Whether an obstruction touches more than a point of an access segment."""
    x1, y1, x2, y2 = segment
    if x1 == x2:
        return obstruction[0] - TOLERANCE <= x1 <= obstruction[2] + TOLERANCE and \
            min(obstruction[3], y2) - max(obstruction[1], y1) > TOLERANCE
    return obstruction[1] - TOLERANCE <= y1 <= obstruction[3] + TOLERANCE and \
        min(obstruction[2], x2) - max(obstruction[0], x1) > TOLERANCE


def strap_shapes(gds, cell, name):
    """The drawn metal under each label of a supply, by layer, in um."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ViewError(f"{gds} has no cell {cell}")
    found = []
    for number, metal in METALS.items():
        drawn = db.Region()
        for datatype in (DRAWING, PIN):
            index = layout.find_layer(number, datatype)
            if index is not None:
                drawn += db.Region(top.begin_shapes_rec(index))
        drawn.merge()
        for index in layout.layer_indexes():
            if layout.get_info(index).layer != number:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                if shape.text_string != name:
                    continue
                point = shape.text_trans.disp
                probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                found.append((metal, drawn.interacting(probe)))
    return found, layout.dbu


def supply_problems(gds, cell, name, pin):
    import klayout.db as db

    problems = []
    shapes, dbu = strap_shapes(gds, cell, name)
    if not shapes:
        return [f"{name} has no label in {cell}"]
    covered = db.Region()
    for layer, *rect in pin.rects:
        if layer == SUPPLY_LAYER:
            covered.insert(db.DBox(*rect).to_itype(dbu))
    for metal, strap in shapes:
        if metal != SUPPLY_LAYER:
            problems.append(f"{name} is labelled on {metal}, not on a {SUPPLY_LAYER} strap")
            continue
        if strap.is_empty():
            problems.append(f"{name}'s label lies on no {SUPPLY_LAYER}")
            continue
        left_out = strap - covered
        if not left_out.is_empty():
            problems.append(f"{name}'s pin leaves {left_out.area() * dbu * dbu:.2f} of {strap.area() * dbu * dbu:.2f} um2 "
                            f"of its {SUPPLY_LAYER} strap out, first at {left_out.bbox().to_dtype(dbu)}")
    return problems


def check_abstract(lef, cell, ports, labels):
    """Everything that keeps the abstract from serving the flow, as sentences."""
    abstract = read_lef(lef, cell)
    classes, uses = magic_classes(ports)
    problems = []

    # match the pins to the netlist's ports
    for name in sorted(set(labels) - set(classes)):
        problems.append(f"label {name} is no port of the netlist")
    for name in sorted(set(classes) - set(abstract.pins)):
        problems.append(f"port {name} has no pin")
    for name, pin in abstract.pins.items():
        if name in classes and (pin.direction, pin.use) != (classes[name], uses[name]):
            problems.append(f"{name} is {pin.direction} {pin.use}, not {classes[name]} {uses[name]}")

    # keep the flow's grid layer clear
    for layer, *rect in abstract.obstructions + [rect for pin in abstract.pins.values() for rect in pin.rects]:
        if layer == FORBIDDEN_LAYER:
            problems.append(f"the abstract has {FORBIDDEN_LAYER} at {rect}")
            break

    for name, pin in abstract.pins.items():
        if not pin.rects:
            problems.append(f"{name} has no shape")
            continue
        covered = [(layer, rect) for layer, *rect in pin.rects
                   for obs_layer, *obstruction in abstract.obstructions
                   if obs_layer == layer and overlaps(rect, obstruction)]
        if covered:
            problems.append(f"{name} lies under an obstruction on {covered[0][0]} at {covered[0][1]}")

        # require whole met4 straps for supplies and an edge access for signals
        if name in SUPPLIES:
            layers = sorted({layer for layer, *_ in pin.rects})
            if layers != [SUPPLY_LAYER]:
                problems.append(f"{name} has pin shapes on {', '.join(layers)}, not on {SUPPLY_LAYER} alone")
            continue
        reachable = False
        for layer, *rect in pin.rects:
            for _, segment in edge_sides(rect, abstract.boundary):
                if not any(obs_layer == layer and blocks(obstruction, segment)
                           for obs_layer, *obstruction in abstract.obstructions):
                    reachable = True
        if not reachable:
            problems.append(f"{name} has no shape on the macro's edge that a router can reach from outside")
    return abstract, problems


def summary(abstract):
    layers = {}
    for name, pin in abstract.pins.items():
        for layer in {layer for layer, *_ in pin.rects}:
            layers.setdefault(layer, []).append(name)
    left, bottom, right, top = abstract.boundary
    print(f"lef: {abstract.name} {right - left:.3f} x {top - bottom:.3f} um, {len(abstract.pins)} pins")
    for layer in sorted(layers):
        print(f"lef: pins on {layer}: {' '.join(layers[layer])}")
    obstructed = sorted({layer for layer, *_ in abstract.obstructions})
    print(f"lef: obstructions on {', '.join(obstructed) or 'no layer'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("out", type=Path, help="the LEF to write")
    parser.add_argument("--cell", default="taulis", help="top cell, taulis by default")
    parser.add_argument("--netlist", type=Path, default=ROOT / "ip" / "taulis.spice",
                        help="netlist whose PININFO gives the directions, ip/taulis.spice by default")
    parser.add_argument("--subckt", help="subcircuit in the netlist, the top cell's name by default")
    parser.add_argument("--log", type=Path, help="Magic's transcript, beside the LEF by default")
    args = parser.parse_args(argv)

    rejected = args.out.with_name(args.out.name + ".rejected")
    try:
        ports = read_spice_ports(args.netlist, args.subckt or args.cell)
        if not args.gds.is_file():
            raise ViewError(f"{args.gds} is missing")
        args.out.parent.mkdir(parents=True, exist_ok=True)
        for stale in (args.out, rejected):
            stale.unlink(missing_ok=True)
        labels = run_magic(args.gds, args.cell, args.out, ports, args.log or args.out.with_suffix(".magic.log"))
        print(f"lef: Magic made {len(set(labels))} ports of the labels of {args.cell}", flush=True)
        abstract, problems = check_abstract(args.out, args.cell, ports, labels)
        for name in SUPPLIES:
            if name in abstract.pins:
                problems += supply_problems(args.gds, args.cell, name, abstract.pins[name])
    except ViewError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1

    summary(abstract)
    if problems:
        args.out.rename(rejected)
        for problem in problems:
            print(f"lef: {problem}", file=sys.stderr)
        print(f"lef: {len(problems)} problems, abstract kept as {rejected}", file=sys.stderr)
        return 1
    print(f"lef: {args.out} written, every pin reachable")
    return 0


if __name__ == "__main__":
    sys.exit(main())
