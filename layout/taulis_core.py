"""Taulis sampling core layout"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from capacitors import draw_array  # noqa: E402
from devices import IMPLANT, NFET, WELL, mos, rect, tap_column, via  # noqa: E402
from driver import device_width, draw_driver  # noqa: E402
from layers import LABEL, MET1, MET2, MET3, MET4, NSDM  # noqa: E402
from switch import draw_switch  # noqa: E402

# block corners of the P half, west of the axis; the N half is its mirror image
DRIVER_Y = 5.0
SWITCH_ORIGIN = (-23.4, 5.0)
ARRAY_ORIGIN = (-62.565, 0.0)

# edges that face each other across the gaps
DRIVER_WEST = -6.4
SWITCH_EAST = -10.4
SWITCH_WEST = -23.4
ARRAY_EAST = -26.4

# met4 columns between switch and driver, east to west, so that no wire crosses a via
# The off column lies between on and late, to keep late's falling edge off the on wire.
JOG_COLUMNS = {"follow": -6.9, "on": -7.6, "off": -8.3, "late": -9.0}
WIRE = 0.34
COLUMN = 0.3

# supply links in the gaps
VSS_COLUMN = (-25.9, -25.5)
VDD_COLUMN = (-9.9, -9.6)

# cross-coupled hold feedthrough cancellation
# A met4 plate of each top plate lies over a met3 plate of the other side's input in the
# strip under the switches and the driver. The met3 reaches past every met4 edge, so the
# plate sees nothing else and its coupling is set by its east edge alone (0.29 fF an um).
# East edge at -18.025: 2.395 fF from inn to topp in the extraction, against 2.397 fF from
# inp to topp through the switch's own wiring. Move the edge if the switch is redrawn.
CANCEL_PLATE = (-25.2, 1.4, -18.025, 4.2)
# 0.4 um of met3 beyond the met4 keeps the plate's fringe on the input and off vss
CANCEL_MARGIN = 0.4
# 0.8 um down the gap between array and switch, 1 um clear of the input's south access
CANCEL_DROP = (-25.2, -24.4)
SEND_TRACK = (0.1, 0.5)
RECEIVE_TRACK = (1.0, 1.4)

# track ends beside the axis, and the crossover columns east of it
TRACK_END = -2.0
CROSS_DOWN = (0.1, 0.5)
CROSS_UP = (1.0, 1.5)

# top-plate short, one 10 um finger on the axis with topp west of its gate and topn east
# The finger and its gate bar need 10.54 um of the axis from 0.34 um north of the driver's
# top n-well (difftap.9), where the arrays' north edge is 9.61 um away, so the gate bar
# stands 0.93 um north of the arrays.
SHORT_WIDTH = 10.0
SHORT_LENGTH = 0.15
SHORT_SOUTH = 25.52
# gate wire from the driver's riser in the gap, met2, with a tail west of the axis
# The tail crosses topp's stripe as the wire crosses topn's, so that both couple alike.
# Magic fringes each stripe's side onto met2 up to 8 um away, so the tail runs on to the
# driver's west edge.
SHORT_RUN = (29.74, 30.0)
SHORT_TAIL = -6.5
GATE_RISER = 0.26

# held-node wires to the short, met4 over a grounded met3 shield
# Magic couples met4 edges that face each other within 8 um, so a grounded met4 strip lies
# south of each run, between it and the damp capacitors' wires.
TOP_RUN = (33.25, 33.75)
RUN_GUARD = (-26.1, 32.3, 0.0, 32.6)
TOP_DROP = -1.3
BRANCH = (33.37, 33.63)
STRIPE_REACH = -0.2
# The shield keeps 1.34 um from every capm (Magic's capm.11) and 0.4 um from the drops'
# met3 (m3.3cd). North of the bridge it leaves the axis open for the drops.
SHIELD = (-26.45, 30.6, -2.0, 35.095)
SHIELD_BRIDGE = 32.6
SHIELD_TIE = (-26.35, -25.9)

# vss tap column beside each stripe, tied to the shield's bridge
GUARD = (-1.19, 25.6, 33.0)
GUARD_TIE = (31.4, 31.8)


def moved(box, dx, dy):
    return db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)


def port(ports, name, layer, origin=(0.0, 0.0)):
    """The first access shape of a block's port on one layer, in core coordinates."""
    for shape_layer, box in ports[name]:
        if shape_layer == layer:
            return moved(box, *origin)
    raise KeyError(f"no {name} on layer {layer}")


def west_end(ports, name, layer, origin):
    shapes = [moved(box, *origin) for shape_layer, box in ports[name] if shape_layer == layer]
    return min(shapes, key=lambda box: box.left)


def east_end(ports, name, layer, origin):
    shapes = [moved(box, *origin) for shape_layer, box in ports[name] if shape_layer == layer]
    return max(shapes, key=lambda box: box.right)


def jog(half, net, driver_stub, switch_stub):
    """Join a driver stub to a switch stub through a met4 column."""
    x = JOG_COLUMNS[net]
    low_y = driver_stub.center().y
    high_y = switch_stub.center().y

    # run west from the driver on met3
    rect(half, MET3, x - WIRE / 2, low_y - WIRE / 2, driver_stub.left + 0.2, low_y + WIRE / 2)

    # climb on met4
    bottom, top = sorted((low_y, high_y))
    rect(half, MET4, x - COLUMN / 2, bottom - WIRE / 2, x + COLUMN / 2, top + WIRE / 2)
    for y in (low_y, high_y):
        via(half, db.DBox(x - COLUMN / 2, y - WIRE / 2, x + COLUMN / 2, y + WIRE / 2), MET3, MET4,
            joined=(MET3, MET4))

    # run west into the switch on met3
    rect(half, MET3, switch_stub.right - 0.2, high_y - WIRE / 2, x + WIRE / 2, high_y + WIRE / 2)


def draw_half(layout, switch, switch_ports, array, array_ports, driver_ports):
    """Draw one side: switch, array and their wiring to the driver's west edge."""
    half = layout.create_cell("taulis_core_half")
    half.insert(db.DCellInstArray(switch.cell_index(), db.DTrans(*SWITCH_ORIGIN)))
    half.insert(db.DCellInstArray(array.cell_index(), db.DTrans(*ARRAY_ORIGIN)))
    driver_origin = (0.0, DRIVER_Y)

    # join the driver phases to the switch
    for net in JOG_COLUMNS:
        driver_stub = west_end(driver_ports, net, MET3, driver_origin)
        switch_stub = east_end(switch_ports, net, MET3, SWITCH_ORIGIN)
        jog(half, net, driver_stub, switch_stub)

    # join the sampled node to the array's top plate spine
    top = port(switch_ports, "top", MET4, SWITCH_ORIGIN)
    spine = port(array_ports, "top", MET4, ARRAY_ORIGIN)
    rect(half, MET4, spine.left, top.bottom, top.right, top.top)

    # tie the switch's vss rail to the driver's and to the array's
    switch_vss = port(switch_ports, "vss", MET1, SWITCH_ORIGIN)
    driver_vss = port(driver_ports, "vss", MET1, driver_origin)
    rect(half, MET1, SWITCH_EAST - 0.2, max(switch_vss.bottom, driver_vss.bottom),
         DRIVER_WEST + 0.2, min(switch_vss.top, driver_vss.top))
    rect(half, MET1, VSS_COLUMN[0], switch_vss.bottom, SWITCH_WEST + 0.2, switch_vss.top)
    array_vss = port(array_ports, "vss", MET2, ARRAY_ORIGIN)
    rect(half, MET2, array_vss.left, array_vss.bottom, VSS_COLUMN[1], array_vss.top)
    rect(half, MET2, VSS_COLUMN[0], array_vss.bottom, VSS_COLUMN[1], switch_vss.top)
    via(half, db.DBox(VSS_COLUMN[0], switch_vss.bottom, VSS_COLUMN[1], switch_vss.top), MET1, MET2,
        joined=(MET1, MET2))

    # tie the switch's vdd rail to both vdd rails of the driver
    switch_vdd = port(switch_ports, "vdd", MET1, SWITCH_ORIGIN)
    driver_rails = [moved(box, *driver_origin) for layer, box in driver_ports["vdd"] if layer == MET1]
    rails = [switch_vdd] + driver_rails
    rect(half, MET2, VDD_COLUMN[0], min(r.bottom for r in rails), VDD_COLUMN[1], max(r.top for r in rails))
    rect(half, MET1, SWITCH_EAST - 0.2, switch_vdd.bottom, VDD_COLUMN[1], switch_vdd.top)
    for rail in driver_rails:
        rect(half, MET1, VDD_COLUMN[0], rail.bottom, DRIVER_WEST + 0.2, rail.top)
    for rail in rails:
        via(half, db.DBox(VDD_COLUMN[0], rail.bottom, VDD_COLUMN[1], rail.top), MET1, MET2,
            joined=(MET1, MET2))

    draw_canceller(half, switch_ports, top)
    north_vss = max((moved(box, *ARRAY_ORIGIN) for layer, box in array_ports["vss"] if layer == MET2),
                    key=lambda box: box.top)
    draw_short_side(half, spine, north_vss)
    return half


def draw_canceller(half, switch_ports, top):
    """Draw one side's share of the cross-coupled feedthrough cancellation."""
    west, south, east, north = CANCEL_PLATE

    # bring the top plate down through the gap beside the switch
    rect(half, MET4, CANCEL_DROP[0], south, CANCEL_DROP[1], top.bottom + 0.05)
    rect(half, MET4, west, south, east, north)

    # lay the other side's input under it and run that to the axis
    rect(half, MET3, west - CANCEL_MARGIN, RECEIVE_TRACK[0], east + CANCEL_MARGIN,
         north + CANCEL_MARGIN)
    rect(half, MET3, east, RECEIVE_TRACK[0], TRACK_END, RECEIVE_TRACK[1])

    # send this side's input to the axis from the switch's south access
    access = min((moved(box, *SWITCH_ORIGIN) for layer, box in switch_ports["in"] if layer == MET2),
                 key=lambda box: box.bottom)
    rect(half, MET2, access.left, SEND_TRACK[0], access.right, access.top)
    rect(half, MET2, access.left, SEND_TRACK[0], TRACK_END, SEND_TRACK[1])


def draw_short_side(half, spine, north_vss):
    """Draw one side's wiring of the top-plate short, which the N half mirrors."""
    # climb the spine and run over the shield to the drop beside the short
    rect(half, MET4, spine.left, spine.top - 0.1, spine.right, TOP_RUN[1])
    rect(half, MET4, spine.left, TOP_RUN[0], TOP_DROP + 0.2, TOP_RUN[1])
    via(half, db.DBox(TOP_DROP - 0.13, BRANCH[0], TOP_DROP + 0.13, BRANCH[1]), MET1, MET4,
        joined=(MET1, MET4))
    rect(half, MET1, TOP_DROP - 0.13, BRANCH[0], STRIPE_REACH, BRANCH[1])

    # shield the run from the wiring below it
    west, south, east, north = SHIELD
    rect(half, MET3, west, south, east, north)
    rect(half, MET3, east - 0.1, south, 0.0, SHIELD_BRIDGE)
    guard_west, guard_south, guard_east, guard_north = RUN_GUARD
    rect(half, MET4, guard_west, guard_south, guard_east, guard_north)
    via(half, db.DBox(guard_west + 0.2, guard_south, guard_east - 0.2, guard_north), MET3, MET4,
        joined=(MET3, MET4))

    # tie the shield to the array's north vss line
    rect(half, MET2, north_vss.right - 0.1, north_vss.bottom, SHIELD_TIE[1], north_vss.top)
    via(half, db.DBox(SHIELD_TIE[0], north_vss.bottom, SHIELD_TIE[1], north_vss.top), MET2, MET3,
        joined=(MET2, MET3))

    # guard the stripe with a vss tap column tied to the bridge
    left, bottom, top = GUARD
    column = tap_column(half, "p", left, bottom, top)
    via(half, db.DBox(column.left, GUARD_TIE[0], column.right, GUARD_TIE[1]), MET1, MET3,
        joined=(MET3,))

    # cross the stripe with the gate wire's tail
    rect(half, MET2, SHORT_TAIL, SHORT_RUN[0], 0.0, SHORT_RUN[1])


def draw_short(top, driver_ports, driver_origin):
    """Draw the top-plate short on the axis and join its gate to the driver."""
    device = mos(top, NFET, SHORT_WIDTH, SHORT_LENGTH, 1, -device_width(1) / 2, SHORT_SOUTH,
                 gate="top", body=None)

    # fill the implant down to the driver's top tap row, whose own stops 0.27 um short (nsdm.1)
    rail = port(driver_ports, "vdd", MET1, driver_origin)
    diffusion = device.diffusion
    rect(top, NSDM, diffusion.left - IMPLANT, rail.top - WELL, diffusion.right + IMPLANT,
         diffusion.bottom)

    # drop the gate down the axis to the wire from the driver
    bar = device.gate[0]
    via(top, db.DBox(-GATE_RISER / 2, bar.bottom, GATE_RISER / 2, bar.top), MET1, MET2,
        joined=(MET1, MET2))
    rect(top, MET2, -GATE_RISER / 2, SHORT_RUN[0], GATE_RISER / 2, bar.top)
    riser = port(driver_ports, "short", MET2, driver_origin)
    rect(top, MET2, 0.0, SHORT_RUN[0], riser.right, SHORT_RUN[1])


def draw_crossover(top):
    """Join each input to the other side's receive track across the axis.

    Two wires that cross on the axis cannot be mirror images, so this is the one
    place where the halves differ: inp crosses on met2 and met3, inn on met4.
    """
    # inp east on met2, then up to the N half's receive track on met3
    rect(top, MET2, TRACK_END, SEND_TRACK[0], CROSS_DOWN[1], SEND_TRACK[1])
    via(top, db.DBox(CROSS_DOWN[0], SEND_TRACK[0], CROSS_DOWN[1], SEND_TRACK[1]), MET2, MET3,
        joined=(MET2, MET3))
    rect(top, MET3, CROSS_DOWN[0], SEND_TRACK[0], CROSS_DOWN[1], RECEIVE_TRACK[1])
    rect(top, MET3, CROSS_DOWN[0], RECEIVE_TRACK[0], -TRACK_END, RECEIVE_TRACK[1])

    # inn west from the N half's send track over it on met4, down to the P half's receive track
    rect(top, MET2, CROSS_UP[0], SEND_TRACK[0], -TRACK_END, SEND_TRACK[1])
    via(top, db.DBox(CROSS_UP[0], SEND_TRACK[0], CROSS_UP[1], SEND_TRACK[1]), MET2, MET4,
        joined=(MET2, MET4))
    rect(top, MET4, CROSS_UP[0], SEND_TRACK[0], CROSS_UP[1], RECEIVE_TRACK[1])
    rect(top, MET4, TRACK_END, RECEIVE_TRACK[0], CROSS_UP[1], RECEIVE_TRACK[1])
    via(top, db.DBox(TRACK_END, RECEIVE_TRACK[0], TRACK_END + 0.5, RECEIVE_TRACK[1]), MET3, MET4,
        joined=(MET3, MET4))


def label(top, layer, box, text, mirror=False):
    centre = box.center()
    x = -centre.x if mirror else centre.x
    top.shapes(top.layout().layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(x, centre.y)))


def draw_core(layout):
    top = layout.create_cell("taulis_core")
    driver, driver_ports = draw_driver(layout)
    switch, switch_ports = draw_switch(layout)
    array, array_ports = draw_array(layout)

    # place the driver on the axis and the two halves about it
    top.insert(db.DCellInstArray(driver.cell_index(), db.DTrans(0.0, DRIVER_Y)))
    half = draw_half(layout, switch, switch_ports, array, array_ports, driver_ports)
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, 0.0, 0.0)))

    # label the shared ports
    driver_origin = (0.0, DRIVER_Y)
    for name in ("clk", "en", "track_en", "clk_seq", "zero"):
        label(top, MET2, port(driver_ports, name, MET2, driver_origin), name)
    label(top, MET1, port(driver_ports, "vdd", MET1, driver_origin), "vdd")
    label(top, MET1, port(driver_ports, "vss", MET1, driver_origin), "vss")

    # label each side's ports
    for side, mirror in (("p", False), ("n", True)):
        label(top, MET2, port(switch_ports, "in", MET2, SWITCH_ORIGIN), f"in{side}", mirror)
        label(top, MET4, port(array_ports, "top", MET4, ARRAY_ORIGIN), f"top{side}", mirror)
        for group in range(7):
            box = port(array_ports, f"b{group}", MET2, ARRAY_ORIGIN)
            label(top, MET2, box, f"bot{side}{group}", mirror)

    # cross the inputs on the axis and short the top plates there
    draw_crossover(top)
    draw_short(top, driver_ports, driver_origin)
    return top


def main(argv):
    if len(argv) != 2:
        print("usage: taulis_core.py OUTPUT.gds", file=sys.stderr)
        return 2
    out = Path(argv[1])
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_core(layout)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"taulis_core: {box.width():.2f} x {box.height():.2f} um written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
