"""Taulis macro layout"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import rect, via  # noqa: E402
from layers import LABEL, MET1, MET2, MET3, MET4, PIN  # noqa: E402
from taulis_core import SHIELD as CORE_SHIELD  # noqa: E402

# Coordinates are the core's own, with the axis of symmetry at x = 0 and the core's south
# edge at y = 0, until the finished macro is moved to the origin.

# south edge, which faces the SAR, and the length of each pin from its edge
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

# The held node leaves south 0.16 um west of the spine, as far as the nearest dummy's met4
# allows (m4.2), and a vss met3 shield lies between it and the feedthrough cancellation's
# met3 plate, 0.4 um from the plate because it is wider than 3 um (m3.3cd). Both keep the
# other input's plate from coupling to this held node, which added 0.059 fF of cross
# coupling (0.025 fF of own) and undid the cancellation's balance.
TOP_PIN = (-27.16, -26.56)
SHIELD = (-26.3, -26.0)
SHIELD_TOP = 6.0
ARRAY_VSS_SOUTH = (0.05, 0.35)

# the P switch's input access, met2, which the core runs down to this level
INPUT = (-23.4, -22.95)
INPUT_BOTTOM = 0.1

# the driver's port stubs, met2, on its south edge
DRIVER_SOUTH = 5.0
STUBS = {"en": -4.45, "clk": -3.45, "clk_seq": -2.0, "track_en": 1.55, "zero": 6.55}
STUB = 0.26

# The clock and enable pins leave southward, dropping to met1 above the input tracks,
# which run east on met2 and met3 between y = 0.1 and 1.4.
PIN_DROP = 1.9

# Inner wires leave the driver on met1 under its south rail and climb the gap between the
# P switch and the driver on met2, between the met4 columns of the driver's phases. zero
# runs between track_en and en on met1 and climbs beside the driver, both narrow, because
# only 0.55 um lies between track_en and en and 0.32 um between clk_seq and the driver.
GAP_TRACKS = {"track_en": (-8.65, 2.55), "en": (-7.95, 3.4), "clk_seq": (-7.25, 4.25), "zero": (-6.75, 2.975)}
WIRE = 0.3
NARROW = {"zero": 0.14}

# Inner wires turn west above the switch, each at its own height so that none crosses
# another, and run north beside the buffer. zero's turn lies under the core's shield and its
# climb furthest from the P array's held-node wire.
TURNS = {"track_en": (31.0, -24.6), "en": (31.7, -23.9), "clk_seq": (32.4, -23.2), "zero": (33.1, -22.5)}

# the driver's vdd rail, met1, and the gap column that feeds it from the north
VDD_RAIL = (24.71, 25.18)
VDD_FEED = (-8.9, -6.55)

# the arrays' vss bus along the core's top edge, met2
ARRAY_VSS = (34.78, 35.08)
VSS_TAPS = [-60.0, -53.0, -46.0, -39.0, -32.0]

# supply bars north of the core, met3, kept 1.34 um from the arrays' capm (Magic's capm.11)
SOUTH_VSS = (36.1, 38.1)

# The core's vss met3 shield over its held-node wires ends 1 um short of the vss bar, where
# the inner wires climb beside the P array's held-node wire. A vss patch closes the gap.
CLIMB_EAST = -21.8
SOUTH_VDD = (38.7, 40.7)
BAR_END = 62.5

# top-plate wires over the vss bar, which shields them from the inner wires below, with a
# vss met4 strip on their north side, where the inner wires climb past the bar's edge
TOP_RUN = (36.8, 37.4)
TOP_GUARD = (37.7, 38.1)
TOP_CLIMB = (-14.6, -14.0)
TOP_WIRE = 0.6

# test buffer on the axis above the bars
BUFFER_ORIGIN = (0.0, 41.5)
RAIL_JOG = (-13.5, -12.7)

# channel between the buffer and the sequencer: supply bars, then one met3 track a signal
NORTH_VSS = (62.3, 63.9)
NORTH_VDD = (64.5, 66.1)
TRACK_FIRST = 66.9
TRACK_PITCH = 0.7
TRACKS = ["clk_seq", "en", "track_en", "zero", "buf_en", "pre", "sel_p", "sel_n"]

# sequencer's routed block west of the axis, so that ibias and atest pass it on the east
SEQUENCER_ORIGIN = (-62.5, 73.0)
SEQUENCER_SIZE = 60.0
SEQUENCER_PINS = {"hold_exp[2]": "hold_exp2", "hold_exp[1]": "hold_exp1", "hold_exp[0]": "hold_exp0"}

# supply straps on met4, the macro's power pins, at both ends of the macro
STRAPS = {"vss": (60.5, 62.5), "vdd": (58.0, 60.0)}
STRAP_WEST_TOP = 72.5

BLOCK_LAYERS = {68: MET1, 69: MET2, 71: MET4}


def mirror(box):
    return db.DBox(-box.right, box.bottom, -box.left, box.top)


def moved(box, dx, dy):
    return db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)


def both(cell, layer, box):
    """Draw a box and its mirror image about the axis."""
    rect(cell, layer, box.left, box.bottom, box.right, box.top)
    rect(cell, layer, -box.right, box.bottom, -box.left, box.top)


def pin(cell, layer, box, text):
    """Draw a pin shape over box and label it."""
    cell.shapes(cell.layout().layer(*PIN[layer])).insert(box)
    centre = box.center()
    label = db.DText(text, db.DTrans(centre.x, centre.y))
    cell.shapes(cell.layout().layer(*LABEL[layer])).insert(label)


def edge_pin(cell, layer, box, text, edge):
    """Draw a pin where a wire meets the macro's south or north edge."""
    if edge == "south":
        end = db.DBox(box.left, box.bottom, box.right, box.bottom + PIN_LENGTH)
    else:
        end = db.DBox(box.left, box.top - PIN_LENGTH, box.right, box.top)
    pin(cell, layer, end, text)


def shape_under(layout, top, number, point):
    """The pin shape under a label, or else the largest shape of its metal there."""
    for datatype in (16, 20):
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        under = []
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            box = shapes.shape().dbbox().transformed(shapes.dtrans())
            if box.contains(point):
                under.append(box)
            shapes.next()
        if under:
            return max(under, key=lambda box: box.area())
    raise SystemExit(f"label at {point} lies on no metal")


def read_block(layout, path):
    """Read a drawn block into the macro, with its pins and labels taken off.

    Returns the block's top cell and its ports as {name: [(layer, box)]}, from its
    labels and the pin shapes or metal under them. The macro labels only its own
    ports, so that the blocks' inner ports do not become the macro's.
    """
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(str(path), options)
    tops = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
    if len(tops) != 1:
        raise SystemExit(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]

    # find each label's pin shape, or else the metal under it
    ports = {}
    for number, layer in BLOCK_LAYERS.items():
        labels = layout.find_layer(number, 5)
        if labels is None:
            continue
        for text in top.shapes(labels).each():
            if not text.is_text():
                continue
            point = db.DPoint(text.dtext.x, text.dtext.y)
            ports.setdefault(text.text_string, []).append((layer, shape_under(layout, top, number, point)))

    # take off every label and pin shape of the block
    cells = [top.cell_index()] + list(top.called_cells())
    for info in [layout.get_info(index) for index in layout.layer_indexes()]:
        if info.datatype in (5, 16):
            index = layout.find_layer(info)
            for cell_index in cells:
                layout.cell(cell_index).shapes(index).clear()
    return top, ports


def port(ports, name, layer):
    found = [box for shape_layer, box in ports.get(name, []) if shape_layer == layer]
    if not found:
        raise SystemExit(f"no port {name} on layer {layer}")
    return found[0]


def draw_south_pins(top):
    """Bring the bottom plates, the held nodes, the inputs, clk and en to the south edge."""
    for group, (left, bottom) in COLLECTORS.items():
        box = db.DBox(left, SOUTH, left + COLLECTOR, bottom + 0.2)
        both(top, MET1, box)
        edge_pin(top, MET1, box, f"botp{group}", "south")
        edge_pin(top, MET1, mirror(box), f"botn{group}", "south")

    box = db.DBox(TOP_PIN[0], SOUTH, TOP_PIN[1], SPINE_BOTTOM + 0.4)
    both(top, MET4, box)
    edge_pin(top, MET4, box, "topp", "south")
    edge_pin(top, MET4, mirror(box), "topn", "south")

    # shield it from the cancellation's plate, tied to the arrays' vss bus
    both(top, MET3, db.DBox(SHIELD[0], SOUTH, SHIELD[1], SHIELD_TOP))
    tie = db.DBox(SHIELD[0], ARRAY_VSS_SOUTH[0], SHIELD[1], ARRAY_VSS_SOUTH[1])
    via(top, tie, MET2, MET3, joined=(MET2, MET3))
    via(top, mirror(tie), MET2, MET3, joined=(MET2, MET3))

    box = db.DBox(INPUT[0], SOUTH, INPUT[1], INPUT_BOTTOM + 0.4)
    both(top, MET2, box)
    edge_pin(top, MET2, box, "inp", "south")
    edge_pin(top, MET2, mirror(box), "inn", "south")

    for name in ("clk", "en"):
        x = STUBS[name]
        rect(top, MET2, x - STUB / 2, PIN_DROP - 0.2, x + STUB / 2, DRIVER_SOUTH + 0.2)
        via(top, db.DBox(x - STUB / 2, PIN_DROP - 0.2, x + STUB / 2, PIN_DROP + 0.2), MET1, MET2,
            joined=(MET1, MET2))
        box = rect(top, MET1, x - STUB / 2, SOUTH, x + STUB / 2, PIN_DROP + 0.2)
        edge_pin(top, MET1, box, name, "south")


def draw_inner_wires(top, track_y):
    """Take en, clk_seq, track_en and zero from the driver up the P gap to their channel tracks."""
    for name, (x, y) in GAP_TRACKS.items():
        stub = STUBS[name]
        width = NARROW.get(name, WIRE)

        # drop from the stub to met1 under the driver's rail
        if name != "en":
            rect(top, MET2, stub - STUB / 2, y - WIRE / 2, stub + STUB / 2, DRIVER_SOUTH + 0.2)
        via(top, db.DBox(stub - STUB / 2, y - WIRE / 2, stub + STUB / 2, y + WIRE / 2), MET1, MET2,
            joined=(MET1, MET2))

        # run west on met1 and climb the gap on met2
        rect(top, MET1, x - WIRE / 2, y - width / 2, stub + STUB / 2, y + width / 2)
        foot = db.DBox(x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
        if name in NARROW:
            # one cut with its wider enclosure along the wire, to keep clear of both neighbours
            foot = db.DBox(x - 0.16, y - 0.075, x + 0.16, y + 0.075)
        via(top, foot, MET1, MET2, joined=(MET1, MET2))
        turn, west = TURNS[name]
        rect(top, MET2, x - width / 2, y - WIRE / 2, x + width / 2, turn + WIRE / 2)

        # turn west above the switch and climb beside the buffer to the channel
        rect(top, MET2, west - WIRE / 2, turn - WIRE / 2, x + WIRE / 2, turn + WIRE / 2)
        rect(top, MET2, west - WIRE / 2, turn - WIRE / 2, west + WIRE / 2, track_y[name] + WIRE / 2)


def feed(top, layer, span, start, bar):
    """Run a column on both sides from start to a met3 supply bar and drop it onto the bar."""
    left, right = span
    both(top, layer, db.DBox(left, min(start, bar[0]), right, max(start, bar[1]) - 0.1))
    tap = db.DBox(left, bar[0] + 0.2, right, bar[1] - 0.2)
    joined = (MET1, MET2, MET3) if layer == MET1 else (MET2, MET3)
    via(top, tap, layer, MET3, joined=joined)
    via(top, mirror(tap), layer, MET3, joined=joined)


def draw_south_supplies(top):
    """Draw the supply bars north of the core and tie the core to them."""
    rect(top, MET3, -BAR_END, SOUTH_VSS[0], BAR_END, SOUTH_VSS[1])
    rect(top, MET3, -BAR_END, SOUTH_VDD[0], BAR_END, SOUTH_VDD[1])

    # close the gap between the core's shield and the vss bar over the inner wires' climb
    west, _, _, shield_top = CORE_SHIELD
    both(top, MET3, db.DBox(west, shield_top - 0.1, CLIMB_EAST, SOUTH_VSS[0] + 0.1))

    # vss from both arrays' buses along the core's top edge
    for x in VSS_TAPS:
        feed(top, MET2, (x - 0.3, x + 0.3), ARRAY_VSS[0], SOUTH_VSS)

    # vdd from the driver's rail up both gaps
    feed(top, MET1, VDD_FEED, VDD_RAIL[0], SOUTH_VDD)


def draw_buffer(top, buffer, ports):
    """Place the buffer, join its held-node inputs and tie its rails to the bars."""
    dx, dy = BUFFER_ORIGIN
    top.insert(db.DCellInstArray(buffer.cell_index(), db.DTrans(dx, dy)))

    # held nodes from each spine over the vss bar, up beside the buffer and into its side
    entry = moved(port(ports, "topp", MET4), dx, dy)
    y = entry.center().y
    both(top, MET4, db.DBox(SPINE[0], SPINE_TOP - 0.4, SPINE[1], TOP_RUN[1]))
    both(top, MET4, db.DBox(SPINE[0], TOP_RUN[0], TOP_CLIMB[1], TOP_RUN[1]))
    both(top, MET4, db.DBox(TOP_CLIMB[0], TOP_RUN[0], TOP_CLIMB[1], y + TOP_WIRE / 2))
    both(top, MET4, db.DBox(TOP_CLIMB[0], y - TOP_WIRE / 2, entry.left + 0.2, y + TOP_WIRE / 2))
    guard = db.DBox(SPINE[0], TOP_GUARD[0], TOP_CLIMB[0] - 0.3, TOP_GUARD[1])
    both(top, MET4, guard)
    via(top, guard, MET3, MET4, joined=(MET3, MET4))
    via(top, mirror(guard), MET3, MET4, joined=(MET3, MET4))

    # vdd rail down to the south bar, vss rail up to the north bar
    for name, bar in (("vdd", SOUTH_VDD), ("vss", NORTH_VSS)):
        rail = moved(port(ports, name, MET1), dx, dy)
        both(top, MET1, db.DBox(RAIL_JOG[0], rail.bottom, rail.left + 0.5, rail.top))
        feed(top, MET1, RAIL_JOG, rail.bottom if bar[0] > rail.top else rail.top, bar)


def draw_sequencer(top, sequencer, ports):
    """Place the routed sequencer and extend its supply stripes to the north bars."""
    dx, dy = SEQUENCER_ORIGIN
    top.insert(db.DCellInstArray(sequencer.cell_index(), db.DTrans(dx, dy)))
    placed = {name: [(layer, moved(box, dx, dy)) for layer, box in shapes] for name, shapes in ports.items()}

    # labelled stripes down to their bars, and each a power pin over its whole length
    for name, bar in (("VDD", NORTH_VDD), ("VSS", NORTH_VSS)):
        stripes = {(box.left, box.right) for layer, box in placed[name] if layer == MET4}
        for left, right in stripes:
            rect(top, MET4, left, bar[0], right, dy + 0.3)
            via(top, db.DBox(left, bar[0] + 0.2, right, bar[1] - 0.2), MET3, MET4, joined=(MET3, MET4))
            pin(top, MET4, db.DBox(left, bar[0], right, dy + SEQUENCER_SIZE), name.lower())
    return placed


def track(top, y, xs):
    """Run one channel track on met3 between the x of its ends, with a via2 at each."""
    rect(top, MET3, min(xs) - WIRE / 2, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2)
    for x in xs:
        via(top, db.DBox(x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2), MET2, MET3,
            joined=(MET2, MET3))


def draw_channel(top, buffer_ports, sequencer_ports, track_y):
    """Join the sequencer to the driver's wires and to the buffer, and draw the north bars."""
    rect(top, MET3, -BAR_END, NORTH_VSS[0], BAR_END, NORTH_VSS[1])
    rect(top, MET3, -BAR_END, NORTH_VDD[0], BAR_END, NORTH_VDD[1])
    dx, dy = BUFFER_ORIGIN

    for name in TRACKS:
        y = track_y[name]
        pin_box = next(box for layer, box in sequencer_ports[name] if layer == MET2)
        xs = [pin_box.center().x]

        # up to the sequencer's pin, covering it on the drawing layer
        rect(top, MET2, pin_box.left, y - WIRE / 2, pin_box.right, pin_box.top)
        if name in TURNS:
            xs.append(TURNS[name][1])
        if name in ("en", "buf_en", "pre", "sel_p", "sel_n"):
            target = moved(port(buffer_ports, name, MET2), dx, dy)
            rect(top, MET2, target.left, target.bottom, target.right, y + WIRE / 2)
            xs.append(target.center().x)
        track(top, y, xs)


def draw_tester_pins(top, buffer_ports, sequencer_ports, north):
    """Label the sequencer's tester pins and bring ibias and atest to the north edge."""
    for name, shapes in sequencer_ports.items():
        for layer, box in shapes:
            if layer == MET2 and box.top > north - 1.0:
                rect(top, MET2, box.left, box.bottom, box.right, box.top)
                edge_pin(top, MET2, box, SEQUENCER_PINS.get(name, name), "north")
    dx, dy = BUFFER_ORIGIN
    for name in ("ibias", "atest"):
        start = moved(port(buffer_ports, name, MET2), dx, dy)
        box = rect(top, MET2, start.left, start.bottom, start.right, north)
        edge_pin(top, MET2, box, name, "north")


def draw_straps(top, north):
    """Draw the supply straps at both ends of the macro, each a power pin."""
    for name, (left, right) in STRAPS.items():
        east = db.DBox(left, SOUTH_VSS[0], right, north)
        west = mirror(db.DBox(left, SOUTH_VSS[0], right, STRAP_WEST_TOP))
        bars = (SOUTH_VSS, NORTH_VSS) if name == "vss" else (SOUTH_VDD, NORTH_VDD)
        for box in (east, west):
            rect(top, MET4, box.left, box.bottom, box.right, box.top)
            for bar in bars:
                via(top, db.DBox(box.left, bar[0] + 0.2, box.right, bar[1] - 0.2), MET3, MET4,
                    joined=(MET3, MET4))
            pin(top, MET4, box, name)


def draw_macro(layout, core_gds, buffer_gds, sequencer_gds):
    top = layout.create_cell("taulis")
    core, _ = read_block(layout, core_gds)
    buffer, buffer_ports = read_block(layout, buffer_gds)
    sequencer, sequencer_ports = read_block(layout, sequencer_gds)
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))

    track_y = {name: TRACK_FIRST + index * TRACK_PITCH for index, name in enumerate(TRACKS)}
    north = SEQUENCER_ORIGIN[1] + SEQUENCER_SIZE
    draw_south_pins(top)
    draw_inner_wires(top, track_y)
    draw_south_supplies(top)
    draw_buffer(top, buffer, buffer_ports)
    placed = draw_sequencer(top, sequencer, sequencer_ports)
    draw_channel(top, buffer_ports, placed, track_y)
    draw_tester_pins(top, buffer_ports, placed, north)
    draw_straps(top, north)

    # move the macro's lower left corner to the origin
    box = top.dbbox()
    top.transform(db.DTrans(-box.left, -box.bottom))
    return top


def main(argv):
    if len(argv) != 5:
        print("usage: taulis.py CORE.gds BUFFER.gds SEQUENCER.gds OUTPUT.gds", file=sys.stderr)
        return 2
    core_gds, buffer_gds, sequencer_gds, out = (Path(arg) for arg in argv[1:])
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_macro(layout, core_gds, buffer_gds, sequencer_gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"taulis: {box.width():.2f} x {box.height():.2f} um written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
