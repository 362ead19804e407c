"""Bootstrapped sampling switch"""

import klayout.db as db

from capacitors import draw_boost_capacitor
from devices import IMPLANT, NFET, PFET, mos, path, rect, snap, strap, tap, via
from layers import MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, VIA2

L = 0.15
WIDTH = 13.0
WELL_MARGIN = 0.18

# lower edge of the diffusions in each row
ROW_SAMPLE = 0.85
ROW_BOOST = 5.31
ROW_HOLD = 8.5

# west edge of each diffusion
COLUMN = {
    "sample": 0.55, "tie": 4.85, "protect": 10.44,
    "charge": 0.55, "turn_on": 2.3, "charge_on": 4.05,
    "guard": 5.45, "charge_off": 6.6, "ground": 7.9, "follow": 9.6, "pass": 10.9,
}

# horizontal tracks, bottom and top
VSS_RAIL = (0.1, 0.58)
VDD_RAIL = (10.7, 11.2)
IN_BAND = (1.0, 2.0)
TOP_BAND = (2.3, 3.75)
GATE_LINE = (4.03, 4.38)
CHARGE_TRACK = (6.2, 6.5)
FOLLOW_TRACK = (8.1, 8.4)
PASS_TRACK = (9.15, 9.45)

# vertical tracks, west and east
BOTTOM_TRUNK = (5.45, 5.85)
VSS_LINK = (7.6, 8.6)
VDD_RISER = (WIDTH - 0.65, WIDTH - 0.25)
TOP_VIA_X = 1.5

# east edge stubs on met3, centre heights
STUB = 0.33
STUB_LENGTH = 0.7
STUB_HEIGHT = {"off": 1.4, "follow": 6.3, "on": 7.0, "late": 7.665}

# boost capacitor corner; the cell is mirrored so that its top plate pad faces south
BOOST_X = 0.31
BOOST_Y = 11.3


def span(nf):
    return snap(0.57 + nf * L + (nf - 1) * 0.28)


def stripes(device):
    """Return the source and drain stripes from west to east."""
    return sorted(device.source + device.drain, key=lambda box: box.left)


def middle(box):
    return snap((box.left + box.right) / 2)


def to_tap(cell, device, indices):
    for stripe in [stripes(device)[i] for i in indices]:
        rect(cell, MET1, stripe.left, device.tap.top - 0.01, stripe.right, stripe.bottom + 0.01)


def stripe_via(cell, stripe, band, layer):
    return via(cell, db.DBox(stripe.left, band[0], stripe.right, band[1]), MET1, layer)


def bar_via(cell, bar, left, right, layer):
    return via(cell, db.DBox(left, bar.bottom, right, bar.top), MET1, layer)


def lateral_via(cell, x, y, bottom, top):
    """Stack single cuts at a point, with every pad stretched east and west."""
    return via(cell, db.DBox(x - 0.1, y - 0.05, x + 0.1, y + 0.05), bottom, top)


def via2_cut(cell, x, y):
    """Draw a lone via2 and its met2 pad under a met3 bar drawn by the caller."""
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)


def fill_implants(cell, devices, implant, tap_implant, top, bottom=None):
    """Join the implants of neighbours in a row across gaps under the implant spacing."""
    for left, right in zip(devices, devices[1:]):
        low = left.tap.top + IMPLANT if bottom is None else bottom
        rect(cell, implant, left.box.right, low, right.box.left, top)
        if left.tap:
            rect(cell, tap_implant, left.box.right, left.tap.bottom - IMPLANT, right.box.left,
                 left.tap.top + IMPLANT)


def stub(cell, name, west):
    y = STUB_HEIGHT[name]
    rect(cell, MET3, west, y - STUB / 2, WIDTH, y + STUB / 2)
    return [(MET3, db.DBox(WIDTH - STUB_LENGTH, snap(y - STUB / 2), WIDTH, snap(y + STUB / 2)))]


def gate_stub(cell, ports, net, track, hold, x, reach):
    """Join the gates of a track and hold pair and bring them out as one stub."""
    low, high = track.gate[0], hold.gate[0]
    rect(cell, MET1, low.left, low.bottom, low.right, high.top)
    y = STUB_HEIGHT[net]
    rect(cell, MET1, low.left, y - 0.13, x + reach, y + 0.13)
    lateral_via(cell, x, y, MET1, MET3)
    ports[net] = stub(cell, net, x - 0.2)


def draw_switch(layout):
    cell = layout.create_cell("taulis_switch")
    ports = {}

    # place the sampling row
    # Keep the source and drain met1 of the sampling device apart, each only over its own band,
    # because met1 stripes side by side along every finger couple the input into the held node.
    spans = {"source": (ROW_SAMPLE, IN_BAND[1] + 0.06), "drain": (TOP_BAND[0] - 0.06, TOP_BAND[1] + 0.2)}
    sample = mos(cell, NFET, 24, L, 8, x=COLUMN["sample"], y=ROW_SAMPLE, spans=spans)
    tie = mos(cell, NFET, 4, L, 2, x=COLUMN["tie"], y=ROW_SAMPLE)
    protect = mos(cell, NFET, 12, L, 4, x=COLUMN["protect"], y=ROW_SAMPLE)

    # place the boosted row in the boost_top well
    charge = mos(cell, PFET, 6, L, 2, x=COLUMN["charge"], y=ROW_BOOST, body="bottom", well=False)
    turn_on = mos(cell, PFET, 6, L, 2, x=COLUMN["turn_on"], y=ROW_BOOST, body="bottom", well=False)
    charge_on = mos(cell, PFET, 2, L, 1, x=COLUMN["charge_on"], y=ROW_BOOST, body="bottom",
                    well=False)
    rect(cell, NWELL, charge.tap.left - WELL_MARGIN, charge.tap.bottom - WELL_MARGIN,
         charge_on.tap.right + WELL_MARGIN, ROW_BOOST + 3 + WELL_MARGIN)

    # place the control row
    guard = mos(cell, NFET, 0.42, L, 1, x=COLUMN["guard"], y=ROW_BOOST)
    charge_off = mos(cell, NFET, 0.42, L, 1, x=COLUMN["charge_off"], y=ROW_BOOST)
    ground = mos(cell, NFET, 4, L, 2, x=COLUMN["ground"], y=ROW_BOOST)
    follow_track = mos(cell, NFET, 0.42, L, 1, x=COLUMN["follow"], y=ROW_BOOST)
    pass_track = mos(cell, NFET, 1, L, 1, x=COLUMN["pass"], y=ROW_BOOST)

    # place the hold devices in the vdd well above their track devices
    follow_hold = mos(cell, PFET, 0.42, L, 1, x=COLUMN["follow"], y=ROW_HOLD, gate="bottom",
                      body=None, well=False)
    pass_hold = mos(cell, PFET, 2, L, 1, x=COLUMN["pass"], y=ROW_HOLD, gate="bottom", body=None,
                    well=False)
    west, east = COLUMN["follow"], COLUMN["pass"] + span(1)
    hold_tap, _ = tap(cell, "n", west, ROW_HOLD + 2 + 0.27, east)
    rect(cell, NWELL, west - WELL_MARGIN, ROW_HOLD - 0.4, east + WELL_MARGIN,
         hold_tap.top + WELL_MARGIN)

    # join implants across the gaps
    fill_implants(cell, [sample, tie], NSDM, PSDM, ROW_SAMPLE + 2 + IMPLANT)
    fill_implants(cell, [charge, turn_on], PSDM, NSDM, ROW_BOOST + 3 + IMPLANT)
    fill_implants(cell, [turn_on, charge_on], PSDM, NSDM, ROW_BOOST + 2 + IMPLANT)
    fill_implants(cell, [guard, charge_off, ground, follow_track, pass_track], NSDM, PSDM,
                  ROW_BOOST + 0.42 + IMPLANT)
    fill_implants(cell, [follow_hold, pass_hold], PSDM, NSDM, ROW_HOLD + 0.42 + IMPLANT,
                  ROW_HOLD - IMPLANT)

    # place the boost capacitor
    boost, boost_ports = draw_boost_capacitor(layout)
    placement = db.DTrans(db.DTrans.M0, db.DVector(BOOST_X, BOOST_Y + boost.dbbox().height()))
    cell.insert(db.DCellInstArray(boost.cell_index(), placement))
    boost_pad = placement * boost_ports["boost_top"][0][1]

    # tie every substrate tap to the vss rail
    rail = rect(cell, MET1, 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    ports["vss"] = [(MET1, rail)]
    for device in (sample, tie, protect):
        rect(cell, MET1, device.tap.left, device.tap.bottom, device.tap.right, rail.top)
    rect(cell, MET1, guard.tap.left, guard.tap.bottom, pass_track.tap.right, guard.tap.top)
    rect(cell, MET1, VSS_LINK[0], rail.top - 0.01, VSS_LINK[1], guard.tap.top)
    to_tap(cell, ground, [0, 2])

    # draw the vdd rail over the hold tap
    rail = rect(cell, MET1, 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    ports["vdd"] = [(MET1, rail)]

    # join sample sources and tie drain, out at the west and south edges
    for stripe in stripes(sample)[0::2] + [stripes(tie)[1]]:
        stripe_via(cell, stripe, IN_BAND, MET2)
    rect(cell, MET2, 0, IN_BAND[0], stripes(tie)[1].right, IN_BAND[1])
    rect(cell, MET2, 0, 0, 0.45, IN_BAND[1])
    ports["in"] = [(MET2, db.DBox(0, IN_BAND[0], 0.45, IN_BAND[1])),
                   (MET2, db.DBox(0, 0, 0.45, 0.3))]

    # join sample drains, out at the west edge on met3 and met4
    for stripe in stripes(sample)[1::2]:
        stripe_via(cell, stripe, TOP_BAND, MET3)
    rect(cell, MET3, 0, TOP_BAND[0], stripes(sample)[-2].right + 0.05, TOP_BAND[1])
    via(cell, db.DBox(0.05, TOP_BAND[0] + 0.05, 0.85, TOP_BAND[1] - 0.05), MET3, MET4)
    edge = rect(cell, MET4, 0, TOP_BAND[0], 0.9, TOP_BAND[1])
    ports["top"] = [(MET3, edge.dup()), (MET4, edge)]

    # run the gate line from the sample bar to the protect drains
    bar = sample.gate[0]
    bar_via(cell, bar, bar.left, bar.right, MET2)
    line = rect(cell, MET2, bar.left, GATE_LINE[0], protect.box.left - 0.1, GATE_LINE[1])
    ports["gate"] = [(MET2, line)]
    bar = tie.gate[0]
    bar_via(cell, bar, bar.left, bar.left + 0.4, MET2)
    rect(cell, MET2, bar.left, bar.bottom - 0.03, bar.left + 0.4, line.top)
    drains = stripes(protect)[1::2]
    band = (ROW_SAMPLE + 2.1, ROW_SAMPLE + 2.7)
    strap(cell, drains, *band)
    rect(cell, MET2, line.right - 0.4, band[0], drains[-1].right, band[1])
    rect(cell, MET2, line.right - 0.4, band[0], line.right, line.top)
    drain = stripes(turn_on)[1]
    band = (ROW_BOOST + 0.05, ROW_BOOST + 0.45)
    stripe_via(cell, drain, band, MET2)
    rect(cell, MET2, drain.left, line.bottom, drain.right, band[1])

    # join protect sources, out at the east edge
    sources = stripes(protect)[0::2]
    band = (STUB_HEIGHT["off"] - 0.3, STUB_HEIGHT["off"] + 0.3)
    strap(cell, sources, *band)
    rect(cell, MET2, sources[0].left, band[0], WIDTH, band[1])
    via(cell, db.DBox(WIDTH - 0.6, band[0], WIDTH - 0.1, band[1]), MET2, MET3)
    ports["off"] = stub(cell, "off", WIDTH - STUB_LENGTH)

    # tie the protect gate to vdd along the east edge
    bar = protect.gate[0]
    rect(cell, MET1, bar.left, bar.bottom, VDD_RISER[1], bar.top)
    rect(cell, MET1, VDD_RISER[0], bar.bottom, VDD_RISER[1], VDD_RAIL[1])

    # join tie sources and run a met3 trunk to the capacitor bottom plate
    band = (ROW_SAMPLE + 1.45, ROW_SAMPLE + 1.85)
    strap(cell, stripes(tie)[0::2], *band)
    via(cell, db.DBox(BOTTOM_TRUNK[0], band[0], BOTTOM_TRUNK[1], band[1]), MET2, MET3)
    rect(cell, MET3, BOTTOM_TRUNK[0], band[0], BOTTOM_TRUNK[1], BOOST_Y + 0.6)

    # join the control row sources to the trunk on a met3 bar
    band = (ROW_BOOST + 0.03, ROW_BOOST + 0.39)
    bottoms = [stripes(charge_off)[1], stripes(ground)[1], stripes(follow_track)[1],
               stripes(pass_track)[1]]
    for stripe in bottoms:
        stripe_via(cell, stripe, band, MET2)
        via2_cut(cell, middle(stripe), (band[0] + band[1]) / 2)
    rect(cell, MET3, BOTTOM_TRUNK[0], band[0] - 0.02, bottoms[-1].right + 0.04, band[1] + 0.02)

    # tie boosted sources to their taps and run met4 to the capacitor pad
    to_tap(cell, charge, [0, 2])
    to_tap(cell, turn_on, [0, 2])
    to_tap(cell, charge_on, [1])
    taps = rect(cell, MET1, charge.tap.left, charge.tap.bottom, charge_on.tap.right,
                charge.tap.top)
    via(cell, db.DBox(TOP_VIA_X - 0.2, taps.bottom, TOP_VIA_X + 0.2, taps.top), MET1, MET4)
    y = snap((boost_pad.bottom + boost_pad.top) / 2)
    path(cell, MET4, [(TOP_VIA_X, taps.bottom + 0.1), (TOP_VIA_X, y), (middle(boost_pad), y)], 0.5)

    # join the charge bar, charge_on drain and guard drain
    bar = charge.gate[0]
    gap = (charge.box.right + turn_on.box.left) / 2
    rect(cell, MET1, bar.right - 0.1, bar.bottom, gap + 0.1, bar.top)
    rect(cell, MET1, gap - 0.1, CHARGE_TRACK[0], gap + 0.1, bar.top)
    via(cell, db.DBox(gap - 0.1, CHARGE_TRACK[0], gap + 0.1, CHARGE_TRACK[1]), MET1, MET2)
    stripe_via(cell, stripes(charge_on)[0], CHARGE_TRACK, MET2)
    target = stripes(guard)[0]
    band = (ROW_BOOST + 0.03, ROW_BOOST + 0.39)
    stripe_via(cell, target, band, MET2)
    rect(cell, MET2, gap - 0.13, CHARGE_TRACK[0], target.right, CHARGE_TRACK[1])
    rect(cell, MET2, target.left, band[0], target.right, CHARGE_TRACK[1])

    # join guard source and charge_off drain
    left, right = stripes(guard)[1], stripes(charge_off)[0]
    rect(cell, MET1, left.left, ROW_BOOST + 0.08, right.right, ROW_BOOST + 0.34)

    # tie charge drain, guard gate and hold sources to vdd
    drain = stripes(charge)[1]
    stripe_via(cell, drain, (ROW_BOOST + 2.3, ROW_BOOST + 2.7), MET2)
    rect(cell, MET2, drain.left, ROW_BOOST + 2.3, drain.right, VDD_RAIL[1] - 0.05)
    via(cell, db.DBox(drain.left, VDD_RAIL[0] + 0.05, drain.right, VDD_RAIL[1] - 0.05), MET1, MET2)
    bar = guard.gate[0]
    rect(cell, MET1, bar.left, bar.bottom, bar.right, VDD_RAIL[0] + 0.01)
    for device in (follow_hold, pass_hold):
        stripe = stripes(device)[1]
        rect(cell, MET1, stripe.left, stripe.bottom, stripe.right, VDD_RAIL[0] + 0.01)

    # join the late gates, out at the east edge
    low, high = charge_off.gate[0], ground.gate[0]
    gap = (charge_off.box.right + ground.box.left) / 2
    rect(cell, MET1, low.left, low.bottom, gap + 0.1, low.top)
    rect(cell, MET1, gap - 0.1, low.bottom, gap + 0.1, high.top)
    rect(cell, MET1, gap - 0.1, high.bottom, high.left + 0.01, high.top)
    bar_via(cell, high, high.right - 0.5, high.right, MET2)
    lateral_via(cell, high.right - 0.25, STUB_HEIGHT["late"], MET2, MET3)
    ports["late"] = stub(cell, "late", high.right - 0.5)

    # join the charge_on bar and both follow drains
    bar = charge_on.gate[0]
    bar_via(cell, bar, bar.left, bar.right, MET2)
    low, high = stripes(follow_track)[0], stripes(follow_hold)[0]
    rect(cell, MET2, bar.left, bar.bottom, bar.right, FOLLOW_TRACK[1])
    rect(cell, MET2, bar.left, FOLLOW_TRACK[0], high.right, FOLLOW_TRACK[1])
    stripe_via(cell, high, (high.bottom, high.top), MET2)
    stripe_via(cell, low, (low.bottom, low.top), MET2)
    rect(cell, MET2, low.left, low.bottom, low.right, high.top)

    # join the turn_on bar and both pass drains
    bar = turn_on.gate[0]
    bar_via(cell, bar, bar.left, bar.right, MET2)
    low, high = stripes(pass_track)[0], stripes(pass_hold)[0]
    rect(cell, MET2, bar.left, bar.bottom, bar.right, PASS_TRACK[1])
    rect(cell, MET2, bar.left, PASS_TRACK[0], high.right, PASS_TRACK[1])
    stripe_via(cell, high, PASS_TRACK, MET2)
    stripe_via(cell, low, (low.bottom, low.top), MET2)
    rect(cell, MET2, low.left, low.bottom, low.right, PASS_TRACK[1])

    # join both follow gates, out at the east edge
    # The via sits just east of the follow devices, to keep its met2 pad clear of the pass drain track.
    gate_stub(cell, ports, "follow", follow_track, follow_hold, COLUMN["follow"] + span(1) + 0.18, 0.16)

    # join both pass gates, out at the east edge
    gate_stub(cell, ports, "on", pass_track, pass_hold, COLUMN["pass"] + span(1) + 0.28, 0.2)

    return cell, ports
