"""Taulis macro layout"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import rect, via  # noqa: E402
from layers import LABEL, MET1, MET2, MET3, MET4, PIN  # noqa: E402

# Coordinates are the core's own, with the axis of symmetry at x = 0 and the core's south
# edge at y = 0, until the finished macro is moved to the origin.

# south edge, which faces the SAR, and the length of each pin from the edge
SOUTH = -3.0
PIN_LENGTH = 0.5

# bottom-plate collectors of the P array, met1, west edge and the lowest point of each
COLLECTORS = {6: (-30.68, 0.505), 5: (-30.28, 0.955), 4: (-29.88, 1.405), 3: (-29.48, 1.855),
              2: (-29.08, 2.305), 1: (-28.68, 2.755), 0: (-28.28, 3.205)}
COLLECTOR = 0.26

# top-plate spine of the P array, met4
SPINE = (-27.0, -26.4)
SPINE_BOTTOM = 6.565
SPINE_TOP = 28.565

# the P switch's input access, met2, which the core runs down to this level
INPUT = (-23.4, -22.95)
INPUT_BOTTOM = 0.1

# the driver's port stubs, met2, on its south edge
DRIVER_SOUTH = 5.0
STUBS = {"en": -4.45, "clk": -3.45, "clk_seq": -2.0, "track_en": 1.55}
STUB = 0.26

# The clock and enable pins leave southward, dropping to met1 above the input tracks,
# which run east on met2 and met3 between y = 0.1 and 1.4.
PIN_DROP = 1.9

# Inner wires leave the driver on met1 under its south rail and climb the gap between the
# P switch and the driver on met2, between the met4 columns of the driver's phases.
GAP_TRACKS = {"track_en": (-8.65, 2.55), "en": (-7.95, 3.4), "clk_seq": (-7.25, 4.25)}
WIRE = 0.3

# the driver's vdd rail, met1, and the gap column that feeds it from the north
VDD_RAIL = (24.71, 25.18)
VDD_FEED = (-6.95, -6.55)

# core top edge, the array's vss bus along it (met2), and the capm clearance of met3
CORE_TOP = 35.13
ARRAY_VSS = (34.78, 35.08)
ARRAY_SPAN = (-62.515, -26.4)
VSS_TAPS = [-60.0, -53.0, -46.0, -39.0, -32.0]

# supply bars north of the core, met3, kept 1.34 um from the arrays' capm (Magic's capm.11)
VSS_BAR = (36.1, 38.1)
VDD_BAR = (38.7, 40.7)
BAR_END = 62.5

# Inner wires turn west above the switch, each at its own height so that none crosses
# another, and run north beside the buffer.
TURNS = {"track_en": (31.0, -24.6), "en": (31.7, -23.9), "clk_seq": (32.4, -23.2)}

# top-plate wire over the vss bar, which shields it from the inner wires that cross below
TOP_WIRE = 0.6
TOP_RUN = (36.8, 37.4)


def mirror(box):
    return db.DBox(-box.right, box.bottom, -box.left, box.top)


def both(cell, layer, box):
    """Draw a box and its mirror image about the axis."""
    rect(cell, layer, box.left, box.bottom, box.right, box.top)
    rect(cell, layer, -box.right, box.bottom, -box.left, box.top)


def label(cell, layer, box, text):
    centre = box.center()
    cell.shapes(cell.layout().layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(centre.x, centre.y)))


def pin(cell, layer, box, text):
    """Draw and label a pin where a wire meets the macro's south edge."""
    end = db.DBox(box.left, box.bottom, box.right, box.bottom + min(PIN_LENGTH, box.height()))
    cell.shapes(cell.layout().layer(*PIN[layer])).insert(end)
    label(cell, layer, end, text)


def read_block(layout, path):
    """Read a drawn block's GDS into the macro and return its top cell."""
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(str(path), options)
    tops = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
    if len(tops) != 1:
        raise SystemExit(f"{path}: expected one top cell, found {len(tops)}")
    return tops[0]


def draw_south_pins(top):
    """Bring the bottom plates, the held nodes, the inputs, clk and en to the south edge."""
    for group, (left, bottom) in COLLECTORS.items():
        box = db.DBox(left, SOUTH, left + COLLECTOR, bottom + 0.2)
        both(top, MET1, box)
        pin(top, MET1, box, f"botp{group}")
        pin(top, MET1, mirror(box), f"botn{group}")

    box = db.DBox(SPINE[0], SOUTH, SPINE[1], SPINE_BOTTOM + 0.4)
    both(top, MET4, box)
    pin(top, MET4, box, "topp")
    pin(top, MET4, mirror(box), "topn")

    box = db.DBox(INPUT[0], SOUTH, INPUT[1], INPUT_BOTTOM + 0.4)
    both(top, MET2, box)
    pin(top, MET2, box, "inp")
    pin(top, MET2, mirror(box), "inn")

    for name in ("clk", "en"):
        x = STUBS[name]
        rect(top, MET2, x - STUB / 2, PIN_DROP - 0.2, x + STUB / 2, DRIVER_SOUTH + 0.2)
        via(top, db.DBox(x - STUB / 2, PIN_DROP - 0.2, x + STUB / 2, PIN_DROP + 0.2), MET1, MET2,
            joined=(MET1, MET2))
        box = rect(top, MET1, x - STUB / 2, SOUTH, x + STUB / 2, PIN_DROP + 0.2)
        pin(top, MET1, box, name)


def draw_inner_wires(top):
    """Take en, clk_seq and track_en from the driver up the P gap and west under the bars."""
    for name, (x, y) in GAP_TRACKS.items():
        stub = STUBS[name]
        # drop from the stub to met1 under the driver's rail
        if name != "en":
            rect(top, MET2, stub - STUB / 2, y - WIRE / 2, stub + STUB / 2, DRIVER_SOUTH + 0.2)
        via(top, db.DBox(stub - STUB / 2, y - WIRE / 2, stub + STUB / 2, y + WIRE / 2), MET1, MET2,
            joined=(MET1, MET2))

        # run west on met1 and climb the gap on met2
        rect(top, MET1, x - WIRE / 2, y - WIRE / 2, stub + STUB / 2, y + WIRE / 2)
        via(top, db.DBox(x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2), MET1, MET2,
            joined=(MET1, MET2))
        turn, west = TURNS[name]
        rect(top, MET2, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, turn + WIRE / 2)

        # turn west above the switch and run north across the bars
        rect(top, MET2, west - WIRE / 2, turn - WIRE / 2, x + WIRE / 2, turn + WIRE / 2)
        rect(top, MET2, west - WIRE / 2, turn - WIRE / 2, west + WIRE / 2, VDD_BAR[1] + 1.0)


def draw_supplies(top):
    """Draw the supply bars north of the core and tie the core to them."""
    vss = rect(top, MET3, -BAR_END, VSS_BAR[0], BAR_END, VSS_BAR[1])
    vdd = rect(top, MET3, -BAR_END, VDD_BAR[0], BAR_END, VDD_BAR[1])

    # vss from both arrays' buses along the core's top edge
    for x in VSS_TAPS:
        box = db.DBox(x - 0.3, ARRAY_VSS[0], x + 0.3, VSS_BAR[1] - 0.1)
        both(top, MET2, box)
        tap = db.DBox(x - 0.3, VSS_BAR[0] + 0.2, x + 0.3, VSS_BAR[1] - 0.2)
        via(top, tap, MET2, MET3, joined=(MET2, MET3))
        via(top, mirror(tap), MET2, MET3, joined=(MET2, MET3))

    # vdd from the driver's rail up both gaps
    box = db.DBox(VDD_FEED[0], VDD_RAIL[0], VDD_FEED[1], VDD_BAR[1] - 0.1)
    both(top, MET1, box)
    tap = db.DBox(VDD_FEED[0], VDD_BAR[0] + 0.2, VDD_FEED[1], VDD_BAR[1] - 0.2)
    via(top, tap, MET1, MET3, joined=(MET1, MET2, MET3))
    via(top, mirror(tap), MET1, MET3, joined=(MET1, MET2, MET3))
    return vdd, vss


def draw_top_wires(top, entry_x):
    """Run each held node from its spine over the vss bar towards the buffer."""
    box = db.DBox(SPINE[0], SPINE_TOP - 0.4, SPINE[1], TOP_RUN[1])
    both(top, MET4, box)
    box = db.DBox(SPINE[0], TOP_RUN[0], entry_x, TOP_RUN[1])
    both(top, MET4, box)


def draw_macro(layout, core_gds):
    top = layout.create_cell("taulis")
    core = read_block(layout, core_gds)
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))

    draw_south_pins(top)
    draw_inner_wires(top)
    draw_supplies(top)
    draw_top_wires(top, -20.0)
    return top


def main(argv):
    if len(argv) != 3:
        print("usage: taulis.py CORE.gds OUTPUT.gds", file=sys.stderr)
        return 2
    core_gds, out = Path(argv[1]), Path(argv[2])
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_macro(layout, core_gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"taulis: {box.width():.2f} x {box.height():.2f} um written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
