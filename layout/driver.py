"""Switch driver layout"""

import klayout.db as db

from layers import CAPM, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, VIA3
from devices import IMPLANT, NFET, PFET, WELL, mos, path, rect, strap, via

LENGTH = 0.15
HALF_WIDTH = 6.4

# diffusion edges of the four rows: n rows from the bottom, p rows from the top
LOWER_N = 0.71
LOWER_P = 7.1
UPPER_N = 8.56
UPPER_P = 19.44

# met3 tracks of each tier
LOWER_TRACKS = [3.5, 4.2, 4.9, 5.6, 6.3]
UPPER_TRACKS = [13.3, 14.0, 14.7]

# the port stubs that reach both sides
# The late stub keeps 1.7 um from the on stub, because late's falling edge
# coupled on below vss while on is held low.
FOLLOW_STUB = 1.21
OFF_STUB = 10.56
ON_STUB = 17.2
LATE_STUB = 18.9
OFF_PU_STRAP = 17.44
LATE_STACK_STRAP = 19.05

# ends of the met4 climbs from the lower tier
LANDING = 9.2

# damping capacitors of the delay node and the turn-off node, above the top rail
DAMP_SIDE = 3.2
DAMP_GAP = 0.42
DAMP_RISER = 5.2
DAMP_PLATE = 0.14
DAMP_CUT = 0.2
DAMP_CUT_PITCH = 0.4
OFF_DAMP_SIDE = 3.55
OFF_DAMP_RISER = -5.7
OFF_DAMP_LEFT = -6.0

# met2 straps from the inner rails to the outer ones
VSS_STRAP = (-6.25, -5.0)
VDD_STRAP = (5.65, 6.25)

RISER = 0.26
TRACK = 0.34
FEED = 0.3
STUB = 0.34
PIN_LENGTH = 0.5

# lower tier, left to right at a pitch of 1 um
# The first column is placed so that the drain of the first follow pull-down
# lands on the axis, where it feeds the follow stub. The last three columns, the
# short's gate, stand east of the driver in the gap beside the N switch, because the
# driver has no free column. Only the phase jogs and the supply links pass over them.
# (gate, n width, nf, stripe nets, p width, nf, stripe nets)
LOWER_LEFT = -4.575
LOWER = [
    ("en", 0.84, 1, "vss gate_stack", 0.65, 1, "vdd clock_n"),
    ("clk", 0.84, 1, "gate_stack clock_n", 0.65, 1, "clock_n vdd"),
    ("clock_n", 0.84, 1, "vss clk_seq", 1.26, 1, "vdd clk_seq"),
    ("clock_n", 0.84, 1, "vss clock", 1.26, 1, "vdd clock"),
    ("track_n", 1, 1, "vss follow", 2, 1, "vdd follow_stack"),
    ("stage2", 1, 1, "follow vss", 2, 1, "follow_stack follow"),
    ("track_en", 2, 1, "vss track_stack", 1.5, 1, "vdd track_n"),
    ("clock", 2, 1, "track_stack track_n", 1.5, 1, "track_n vdd"),
    ("track_n", 2, 1, "vss track", 3, 1, "vdd track"),
    ("track", 1.5, 1, "vss stage2", 2, 1, "vdd stage2"),
    ("stage2", 2, 1, "vss stage3", 2.5, 1, "vdd stage3"),
    ("zero", 0.84, 1, "vss short_stack", 0.65, 1, "vdd short_n"),
    ("clock", 0.84, 1, "short_stack short_n", 0.65, 1, "short_n vdd"),
    ("short_n", 1, 1, "vss short", 2, 1, "vdd short"),
]

# east end of the lower tier's rails, past the short's gate
LOWER_EAST = 9.35

# top of the short's output riser, where the core takes it to the short device
SHORT_RISER_TOP = 25.0

# upper tier; the last stage (x None) is centred on the axis
UPPER = [
    (-5.865, "track_n", 1.5, 1, "vss on", 3, 1, "vdd on_stack"),
    (-4.865, "stage4", 1.5, 1, "on vss", 3, 1, "on_stack on"),
    (-3.865, "stage3", 6, 1, "vss stage4", 7, 2, "vdd stage4 vdd"),
    (-2.435, "off", 1, 1, "vss off_n", 1.5, 1, "vdd off_n"),
    (None, "stage4", 24, 6, "vss off vss off vss off vss", 16, 4, "vdd off vdd off vdd"),
    (1.715, "off_n", 2, 1, "vss off_late", 3, 1, "vdd off_late"),
    (2.715, "track", 3, 1, "vss late", 8, 2, "vdd late_stack vdd"),
    (4.145, "off_late", 3, 1, "late vss", 8, 2, "late_stack late late_stack"),
]


def device_width(nf):
    return 0.57 + nf * LENGTH + (nf - 1) * 0.28


class Column:
    """One gate input: an nfet below the channel and a pfet above it."""

    def __init__(self, cell, x, gate, n, p, n_bottom, p_top):
        self.gate = gate
        n_width, n_fingers, n_nets = n
        p_width, p_fingers, p_nets = p
        n_x = x if x is not None else -device_width(n_fingers) / 2
        p_x = x if x is not None else -device_width(p_fingers) / 2
        self.n = mos(cell, NFET, n_width, LENGTH, n_fingers, n_x, n_bottom,
                     gate="top", body="bottom")
        self.p = mos(cell, PFET, p_width, LENGTH, p_fingers, p_x, p_top - p_width / p_fingers,
                     gate="bottom", body="top", well=False)
        self.n_nets = n_nets.split()
        self.p_nets = p_nets.split()
        # The gate link sits a little left of the first stripe to clear the
        # drain riser of the same column at the corners of its pads.
        self.left = min(self.n.source[0].center().x, self.p.source[0].center().x) - 0.02

        # tie the supply stripes to their taps
        for stripe, net in zip(self.stripes(self.n), self.n_nets):
            if net == "vss":
                rect(cell, MET1, stripe.left, self.n.tap.top - 0.01, stripe.right, stripe.bottom + 0.01)
        for stripe, net in zip(self.stripes(self.p), self.p_nets):
            if net == "vdd":
                rect(cell, MET1, stripe.left, stripe.top - 0.01, stripe.right, self.p.tap.bottom + 0.01)

    @staticmethod
    def stripes(device):
        ordered = []
        for i, source in enumerate(device.source):
            ordered.append(source)
            if i < len(device.drain):
                ordered.append(device.drain[i])
        return ordered

    def stripe(self, side, index):
        return self.stripes(self.n if side == "n" else self.p)[index]

    def output(self, side):
        """The stripe of one device that carries the column's output."""
        nets = self.n_nets if side == "n" else self.p_nets
        stripes = self.stripes(self.n if side == "n" else self.p)
        supply = "vss" if side == "n" else "vdd"
        return [s for s, net in zip(stripes, nets) if net != supply][-1]


def riser(cell, x, low, high):
    rect(cell, MET2, x - RISER / 2, low, x + RISER / 2, high)


def stripe_via(cell, stripe, end):
    """Drop a via1 at one end of a met1 stripe and return its centre."""
    if end == "top":
        box = db.DBox(stripe.left, stripe.top - 0.32, stripe.right, stripe.top)
    else:
        box = db.DBox(stripe.left, stripe.bottom, stripe.right, stripe.bottom + 0.32)
    via(cell, box, MET1, MET2, joined=(MET1, MET2))
    return box.center().x, box.center().y


def bar_via(cell, bar, x):
    """Drop a via1 on a gate bar at x, stretching the bar there if needed."""
    rect(cell, MET1, min(bar.left, x - 0.16), bar.bottom, max(bar.right, x + 0.16), bar.top)
    box = db.DBox(x - 0.16, bar.bottom, x + 0.16, bar.top)
    via(cell, box, MET1, MET2, joined=(MET1, MET2))
    return x, box.center().y


def flat_via(cell, x, y, bottom, top):
    """A via stack whose pads run along a horizontal wire."""
    return via(cell, db.DBox(x - 0.01, y, x + 0.01, y), bottom, top, joined=(bottom, top))


def upright_via(cell, x, y, bottom, top):
    """A via stack whose pads run along a vertical wire."""
    return via(cell, db.DBox(x, y - 0.01, x, y + 0.01), bottom, top, joined=(bottom, top))


def route(cell, points, track=None, reach=()):
    """Join met2 points by risers, and by a met3 track when they differ in x.

    reach lists further x positions that the track must pass (met4 climbs).
    """
    columns = {}
    for x, y in points:
        columns.setdefault(round(x, 3), []).append(y)
    for x, ys in columns.items():
        if track is not None:
            ys = ys + [track]
        riser(cell, x, min(ys), max(ys))
        if track is not None:
            upright_via(cell, x, track, MET2, MET3)
    if track is not None:
        xs = list(columns) + list(reach)
        rect(cell, MET3, min(xs) - 0.165, track - TRACK / 2, max(xs) + 0.165, track + TRACK / 2)


def gate_points(cell, column, x=None):
    x = column.left if x is None else x
    return [bar_via(cell, column.n.gate[0], x), bar_via(cell, column.p.gate[0], x)]


def bridge(cell, left, right):
    """Join two facing stripes of neighbouring devices on met1."""
    low = max(left.bottom, right.bottom)
    high = min(left.top, right.top)
    middle = (low + high) / 2
    rect(cell, MET1, left.center().x, middle - 0.13, right.center().x, middle + 0.13)


def climb(cell, x, track, landing):
    """Carry a net on met4 from a lower track up to a met2 landing."""
    flat_via(cell, x, track, MET3, MET4)
    rect(cell, MET4, x - FEED / 2, track - 0.16, x + FEED / 2, landing + 0.16)
    via(cell, db.DBox(x, landing - 0.01, x, landing + 0.01), MET2, MET4, joined=(MET2, MET4))
    return x, landing


def feed(cell, x, track, stub):
    """Carry an output on met4 from its track to the axis of its stub."""
    flat_via(cell, x, track, MET3, MET4)
    path(cell, MET4, [(x, track), (x, stub), (0, stub)], FEED)
    flat_via(cell, 0, stub, MET3, MET4)


def row_layers(cell, columns, kind):
    """Merge the implants of one row and, for pfets, draw its n-well.

    Neighbouring devices of a row stand closer than the implant spacing, so
    the implant is filled between each pair up to the shorter of the two.
    """
    devices = sorted((c.n if kind == NFET else c.p for c in columns), key=lambda d: d.diffusion.left)
    left = devices[0].diffusion.left - IMPLANT
    right = max(d.diffusion.right for d in devices) + IMPLANT
    tap = devices[0].tap
    tap_implant, device_implant = (PSDM, NSDM) if kind == NFET else (NSDM, PSDM)
    rect(cell, tap_implant, left, tap.bottom - IMPLANT, right, tap.top + IMPLANT)
    for first, second in zip(devices, devices[1:]):
        if kind == NFET:
            low = tap.top + IMPLANT
            high = min(first.diffusion.top, second.diffusion.top) + IMPLANT
        else:
            low = max(first.diffusion.bottom, second.diffusion.bottom) - IMPLANT
            high = tap.bottom - IMPLANT
        rect(cell, device_implant, first.diffusion.right, low, second.diffusion.left, high)
    if kind == PFET:
        rect(cell, NWELL, left + IMPLANT - WELL, min(d.diffusion.bottom for d in devices) - WELL,
             right - IMPLANT + WELL, tap.top + WELL)


def rail(cell, low, high):
    return rect(cell, MET1, -HALF_WIDTH, low, HALF_WIDTH, high)


def stub(cell, y):
    return rect(cell, MET3, -HALF_WIDTH, y - STUB / 2, HALF_WIDTH, y + STUB / 2)


def edges(box):
    """The west and east ends of a stub that crosses the cell."""
    return [db.DBox(box.left, box.bottom, box.left + 1, box.top),
            db.DBox(box.right - 1, box.bottom, box.right, box.top)]


def via3_column(cell, x, bottom, top):
    """A column of via3 cuts on a capm plate, under a met4 strap."""
    count = int((top - bottom - 2 * DAMP_PLATE - DAMP_CUT) / DAMP_CUT_PITCH) + 1
    first = (bottom + top) / 2 - (count - 1) * DAMP_CUT_PITCH / 2 - DAMP_CUT / 2
    for k in range(count):
        y = first + k * DAMP_CUT_PITCH
        rect(cell, VIA3, x - DAMP_CUT / 2, y, x + DAMP_CUT / 2, y + DAMP_CUT)
    rect(cell, MET4, x - DAMP_CUT / 2 - 0.065, first - 0.065,
         x + DAMP_CUT / 2 + 0.065, first + (count - 1) * DAMP_CUT_PITCH + DAMP_CUT + 0.065)


def damping_capacitors(cell, rail, off_n_track, off_stub):
    """Draw the MIM capacitors from the delay node and the turn-off node to vdd.

    Both bottom plates are one met3 plate on the top rail. Each top plate climbs
    on met4 from its node's met3 wire.
    """
    bottom = rail.top + DAMP_GAP
    top = bottom + DAMP_SIDE
    middle = (bottom + top) / 2
    left, right = -DAMP_SIDE / 2, DAMP_SIDE / 2
    off_right = OFF_DAMP_LEFT + OFF_DAMP_SIDE
    rect(cell, CAPM, left, bottom, right, top)
    rect(cell, CAPM, OFF_DAMP_LEFT, bottom, off_right, bottom + OFF_DAMP_SIDE)

    # bottom plate down onto the rail
    rect(cell, MET3, OFF_DAMP_LEFT - DAMP_PLATE, rail.bottom, right + DAMP_PLATE,
         bottom + OFF_DAMP_SIDE + DAMP_PLATE)
    via(cell, db.DBox(left, rail.bottom, right, rail.top), MET1, MET3, joined=(MET1, MET2, MET3))

    # delay node: via3 column at the plate's east side, met4 over to its track
    column = right - DAMP_PLATE - DAMP_CUT / 2 - 0.05
    via3_column(cell, column, bottom, top)
    path(cell, MET4, [(column, middle), (DAMP_RISER, middle), (DAMP_RISER, off_n_track)], FEED)
    flat_via(cell, DAMP_RISER, off_n_track, MET3, MET4)

    # turn-off node: via3 column straight above its riser from the stub
    via3_column(cell, OFF_DAMP_RISER, bottom, bottom + OFF_DAMP_SIDE)
    rect(cell, MET4, OFF_DAMP_RISER - FEED / 2, off_stub, OFF_DAMP_RISER + FEED / 2, middle)
    flat_via(cell, OFF_DAMP_RISER, off_stub, MET3, MET4)


def draw_driver(layout):
    cell = layout.create_cell("taulis_driver")

    # place both tiers
    lower = [Column(cell, LOWER_LEFT + i, gate, (nw, nnf, nn), (pw, pnf, pn), LOWER_N, LOWER_P)
             for i, (gate, nw, nnf, nn, pw, pnf, pn) in enumerate(LOWER)]
    upper = [Column(cell, x, gate, (nw, nnf, nn), (pw, pnf, pn), UPPER_N, UPPER_P)
             for x, gate, nw, nnf, nn, pw, pnf, pn in UPPER]
    for columns in (lower, upper):
        row_layers(cell, columns, NFET)
        row_layers(cell, columns, PFET)

    # draw the rails over the tap rows
    vss = rail(cell, 0, lower[0].n.tap.top)
    vdd_middle = rail(cell, lower[0].p.tap.bottom, lower[0].p.tap.top)
    vss_middle = rail(cell, upper[0].n.tap.bottom, upper[0].n.tap.top)
    vdd = rail(cell, upper[0].p.tap.bottom, upper[0].p.tap.top + WELL)

    # carry the lower tier's rails on to the short's gate
    for lower_rail in (vss, vdd_middle):
        rect(cell, MET1, HALF_WIDTH - 0.2, lower_rail.bottom, LOWER_EAST, lower_rail.top)

    # tie the inner rails to the outer ones
    # The upper tier's vss carries the pull-down current of the last stage, so
    # its strap is made wide.
    for (left, right), inner, outer in ((VSS_STRAP, vss_middle, vss), (VDD_STRAP, vdd_middle, vdd)):
        rect(cell, MET2, left, min(inner.bottom, outer.bottom), right, max(inner.top, outer.top))
        for end in (inner, outer):
            via(cell, db.DBox(left, end.bottom, right, end.top), MET1, MET2, joined=(MET1, MET2))

    ports = {"vss": [(MET1, vss)], "vdd": [(MET1, vdd)]}
    a, b = lower, upper
    t1, t2, t3, t4, t5 = LOWER_TRACKS

    def right(column, side):
        return column.stripe(side, -1)

    # join the stacks and parallel drains of the lower gates
    bridge(cell, right(a[0], "n"), a[1].stripe("n", 0))
    bridge(cell, right(a[0], "p"), a[1].stripe("p", 0))
    bridge(cell, right(a[4], "n"), a[5].stripe("n", 0))
    bridge(cell, right(a[4], "p"), a[5].stripe("p", 0))
    bridge(cell, right(a[6], "n"), a[7].stripe("n", 0))
    bridge(cell, right(a[6], "p"), a[7].stripe("p", 0))

    # bring the inputs and clk_seq down to the bottom edge
    for index, name in ((0, "en"), (1, "clk"), (6, "track_en"), (11, "zero")):
        points = gate_points(cell, a[index]) + [(a[index].left, 0)]
        route(cell, points)
        x = a[index].left
        ports[name] = [(MET2, db.DBox(x - RISER / 2, 0, x + RISER / 2, PIN_LENGTH))]
    drain = a[2]
    points = [stripe_via(cell, right(drain, "n"), "top"), stripe_via(cell, right(drain, "p"), "bottom")]
    x = points[0][0]
    route(cell, points + [(x, 0)])
    ports["clk_seq"] = [(MET2, db.DBox(x - RISER / 2, 0, x + RISER / 2, PIN_LENGTH))]

    # route the lower tier
    def inverter(column):
        return [stripe_via(cell, column.output("n"), "top"),
                stripe_via(cell, column.output("p"), "bottom")]

    route(cell, [stripe_via(cell, right(a[0], "p"), "bottom"),
                 stripe_via(cell, right(a[1], "n"), "top")]
          + gate_points(cell, a[2]) + gate_points(cell, a[3]), t1)
    route(cell, inverter(a[3]) + gate_points(cell, a[7]) + gate_points(cell, a[12]), t2)

    # feed the follow stub from the drain on the axis
    follow_drain = right(a[4], "n")
    upright_via(cell, follow_drain.center().x, FOLLOW_STUB, MET1, MET3)
    route(cell, [(follow_drain.center().x, FOLLOW_STUB),
                 stripe_via(cell, right(a[5], "p"), "bottom")], t1)
    ports["follow"] = [(MET3, box) for box in edges(stub(cell, FOLLOW_STUB))]

    route(cell, [stripe_via(cell, right(a[6], "p"), "bottom"),
                 stripe_via(cell, right(a[7], "n"), "top")]
          + gate_points(cell, a[8]) + gate_points(cell, a[4]), t3, reach=[b[0].left])
    route(cell, inverter(a[8]) + gate_points(cell, a[9]), t1, reach=[b[6].left])
    route(cell, inverter(a[9]) + gate_points(cell, a[10]) + gate_points(cell, a[5]), t4)
    route(cell, inverter(a[10]), t5, reach=[b[2].left])

    # gate the short with zero and the clock
    bridge(cell, right(a[11], "n"), a[12].stripe("n", 0))
    bridge(cell, right(a[11], "p"), a[12].stripe("p", 0))
    route(cell, [stripe_via(cell, right(a[11], "p"), "bottom"),
                 stripe_via(cell, right(a[12], "n"), "top")] + gate_points(cell, a[13]), t3)

    # carry the short's output up the gap to the top of the driver
    output = inverter(a[13])
    x = output[0][0]
    route(cell, output + [(x, SHORT_RISER_TOP)])
    ports["short"] = [(MET2, db.DBox(x - RISER / 2, SHORT_RISER_TOP - PIN_LENGTH,
                                     x + RISER / 2, SHORT_RISER_TOP))]

    # climb to the upper tier
    for column, track in ((b[0], t3), (b[2], t5), (b[6], t1)):
        landing = climb(cell, column.left, track, LANDING)
        route(cell, gate_points(cell, column) + [landing])

    # join the stacks and parallel drains of the upper gates
    u1, u2, u3 = UPPER_TRACKS
    bridge(cell, right(b[0], "n"), b[1].stripe("n", 0))
    bridge(cell, right(b[0], "p"), b[1].stripe("p", 0))
    bridge(cell, right(b[6], "n"), b[7].stripe("n", 0))
    stack = [b[6].stripe("p", 1), b[7].stripe("p", 0), b[7].stripe("p", 2)]
    strap(cell, stack, LATE_STACK_STRAP - 0.15, LATE_STACK_STRAP + 0.15)

    # join the drains of the last stage on the axis
    last = b[4]
    strap(cell, last.n.drain, OFF_STUB - 0.15, OFF_STUB + 0.15)
    strap(cell, last.p.drain, OFF_PU_STRAP - 0.15, OFF_PU_STRAP + 0.15)
    upright_via(cell, 0, OFF_STUB, MET2, MET3)
    ports["off"] = [(MET3, box) for box in edges(stub(cell, OFF_STUB))]
    route(cell, [(0, OFF_STUB), (0, OFF_PU_STRAP)] + gate_points(cell, b[3]), u1)

    # route the upper tier
    last_gate = gate_points(cell, last, last.n.drain[0].center().x)
    route(cell, inverter(b[2]) + gate_points(cell, b[1]) + last_gate, u2)
    route(cell, inverter(b[3]) + gate_points(cell, b[5]), u3, reach=[DAMP_RISER])
    damping_capacitors(cell, vdd, u3, OFF_STUB)
    route(cell, inverter(b[5]) + gate_points(cell, b[7]), u1)

    # form the on and late outputs and feed their stubs on the axis
    on = [stripe_via(cell, right(b[0], "n"), "top"), stripe_via(cell, right(b[1], "p"), "bottom")]
    route(cell, on, u1)
    feed(cell, (on[0][0] + on[1][0]) / 2, u1, ON_STUB)
    ports["on"] = [(MET3, box) for box in edges(stub(cell, ON_STUB))]
    late = [stripe_via(cell, right(b[6], "n"), "top"), stripe_via(cell, b[7].stripe("p", 1), "bottom")]
    route(cell, late, u2)
    feed(cell, (late[0][0] + late[1][0]) / 2, u2, LATE_STUB)
    ports["late"] = [(MET3, box) for box in edges(stub(cell, LATE_STUB))]

    return cell, ports
