"""Taulis test buffer layout"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from devices import (BAR_GAP, BAR_HEIGHT, IMPLANT, NFET, PFET, TAP_GAP, TAP_HEIGHT, WELL,  # noqa: E402
                     mos, rect, strap, tap, via)
from driver import bar_via, bridge, riser, stripe_via, upright_via  # noqa: E402
from layers import LABEL, LVTN, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM  # noqa: E402


def span(nf, length):
    return 0.57 + nf * length + (nf - 1) * 0.28


SWITCH_L = 0.15
BAR = BAR_GAP + BAR_HEIGHT
# The kit grows a low-threshold gate by 0.18 um into its LVTN marker (Magic's LVTN layer).
LVTN_MARGIN = 0.18
# difftap.3: diffusions of neighbouring devices keep 0.27 um apart
DIFF_SPACE = 0.27
# nwell.2a: wells of different nets keep 1.27 um apart
WELL_SPACE = 1.27
# difftap.9: n diffusion keeps 0.34 um from an n-well
NDIFF_TO_WELL = 0.34
# difftap.10: a p tap keeps 0.13 um from an n-well
PTAP_TO_WELL = 0.13
# m1.2 and m3.2: met1 keeps 0.14 um apart, met3 0.3 um
MET1_SPACE = 0.14
MET3_SPACE = 0.3
# npc.2: the npc of two facing gate bars, 0.05 um past each bar, keeps 0.27 um apart
NPC_SPACE = 0.27
BAR_SPACE = NPC_SPACE + 2 * 0.05 + 0.03

# analog row of 10 um pfet fingers, its vdd tap on the south edge inside its well
FINGER_B = 10.0
VDD_TAP = WELL
ROW_B = VDD_TAP + TAP_HEIGHT + TAP_GAP
BAR_B = ROW_B + FINGER_B + BAR
VDD_RAIL = (0.0, 0.6)

# logic pfets on their tap over the analog row's gate bars, logic nfets under the vss tap
# The pre-charge gating's 2 um pfets and 4 um nfets share columns and set the height.
LOGIC_TAP = BAR_B + MET1_SPACE
ROW_P = LOGIC_TAP + TAP_HEIGHT + TAP_GAP
ROW_N_TOP = ROW_P + 2 + BAR + BAR_SPACE + BAR + 4
VSS_TAP = ROW_N_TOP + TAP_GAP
HEIGHT = VSS_TAP + TAP_HEIGHT + IMPLANT
VSS_RAIL = (VSS_TAP - 0.1, HEIGHT)

# the follower's own tap, under the vss tap by the p tap's spacing to its well
FOLLOWER_TAP = VSS_TAP - PTAP_TO_WELL - WELL - TAP_HEIGHT - 0.05

# west edges: analog row from the west end, switch nfets beside the logic, logic columns
WIDTHS_B = [span(6, 0.5), span(4, 0.35), span(2, 0.5), span(8, 0.35), span(4, 0.35), span(6, 0.5)]
SOURCE_X = -(sum(WIDTHS_B) + (len(WIDTHS_B) - 1) * DIFF_SPACE) / 2
COLUMN_PITCH = 1.0
COLUMNS = 13
FIRST_COLUMN = -(COLUMNS * COLUMN_PITCH - (COLUMN_PITCH - span(1, SWITCH_L))) / 2
ROW_A_GATE = FIRST_COLUMN - WELL - NDIFF_TO_WELL - span(1, SWITCH_L)
ROW_A_OFF = ROW_A_GATE - COLUMN_PITCH

# met2 straps in the analog row, met3 tracks over it and among the logic columns
TRACK = 0.34
# A strap is as tall as a via1 pad, so that no pad leaves a notch beside a riser.
STRAP = 0.32
ATEST_STRAP = (ROW_B + FINGER_B - 1.14, ROW_B + FINGER_B - 1.14 + STRAP)
SOURCE_STRAP = (ATEST_STRAP[0] - 0.7, ATEST_STRAP[0] - 0.7 + STRAP)
# The bias track lies over the analog row's gate bars, so that a via stack reaches each source's.
BIAS_TRACK = (BAR_B - 0.33, BAR_B + 0.07)
IBIAS_TRACK = (BIAS_TRACK[1] + MET3_SPACE, BIAS_TRACK[1] + MET3_SPACE + TRACK)
BIAS_OFF_TRACK = ROW_N_TOP - 1 - BAR + 0.135
EN_TRACK = BIAS_OFF_TRACK - 1.0
LOCAL_TRACK = EN_TRACK - 0.8
PRE_TRACK = ROW_N_TOP - 4 - BAR - BAR_SPACE / 2

# vertical wires
TOP_WIRE = 0.4
IBIAS_RISER = -0.215
ATEST_RISER = 1.5
VDD_JUMPERS = ((0, (-1.915, -1.085)), (8, (3.085, 3.915)))
PIN_LENGTH = 0.5

# logic columns: gate, nfet (width, stripe nets) and pfet (width, stripe nets), west to east
SIDE_COLUMNS = [
    ("sel_off", (0.42, "vss sel_on"), (1, "vdd sel_on")),
    ("en", (1, "vss sel_mid"), (1, "vdd sel_off")),
    ("sel", (1, "sel_mid sel_off"), (1, "sel_off vdd")),
]
CENTRE_COLUMNS = [
    ("en", (1, "vss bias_mid"), (1, "vdd bias_off")),
    ("buf_en", (1, "bias_mid bias_off"), (1, "bias_off vdd")),
    ("bias_off", (0.42, "vss bias_on"), (1, "vdd bias_on")),
    ("bias_on", (1, "ibias bias"), (1, "vdd bias")),
    ("bias_off", None, (1, "ibias bias")),
    ("en", (4, "vss pre_mid"), (2, "vdd pre_off")),
    ("pre", (4, "pre_mid pre_off"), (2, "pre_off vdd")),
]


def stripes(device):
    return sorted(device.source + device.drain, key=lambda box: box.left)


def centre_x(box):
    return (box.left + box.right) / 2


def to_rail(cell, stripe, rail):
    """Run a met1 stripe on to a rail or tap bar above or below it."""
    if rail.bottom > stripe.top:
        rect(cell, MET1, stripe.left, stripe.top - 0.01, stripe.right, rail.bottom + 0.01)
    else:
        rect(cell, MET1, stripe.left, rail.top - 0.01, stripe.right, stripe.bottom + 0.01)


def lvtn(cell, device):
    box = device.diffusion
    rect(cell, LVTN, box.left - LVTN_MARGIN, box.bottom - LVTN_MARGIN,
         box.right + LVTN_MARGIN, box.top + LVTN_MARGIN)


def stack(cell, x, y, bottom, top, joined=()):
    """A via stack centred on a point, its pads running along a horizontal wire."""
    return via(cell, db.DBox(x - 0.16, y - 0.13, x + 0.16, y + 0.13), bottom, top, joined)


def track(cell, y, west, east):
    return rect(cell, MET3, west - 0.165, y - TRACK / 2, east + 0.165, y + TRACK / 2)


class Column:
    """One logic gate input: an nfet hanging from the vss tap and a pfet standing on the logic tap."""

    def __init__(self, cell, x, n, p):
        self.x = x
        self.link = x + 0.125
        self.n = self.p = None
        if n:
            width, nets = n
            self.n = mos(cell, NFET, width, SWITCH_L, 1, x, ROW_N_TOP - width, gate="bottom", body=None)
            self.n_nets = nets.split()
        if p:
            width, nets = p
            self.p = mos(cell, PFET, width, SWITCH_L, 1, x, ROW_P, gate="top", body=None, well=False)
            self.p_nets = nets.split()

    def stripe(self, side, net):
        device, nets = (self.n, self.n_nets) if side == "n" else (self.p, self.p_nets)
        return stripes(device)[nets.index(net)]

    def supplies(self, cell, vss_tap, vdd_tap):
        """Tie the supply stripes to their taps."""
        if self.n and "vss" in self.n_nets:
            to_rail(cell, self.stripe("n", "vss"), vss_tap)
        if self.p and "vdd" in self.p_nets:
            to_rail(cell, self.stripe("p", "vdd"), vdd_tap)

    def gate_link(self, cell, low=None, high=None):
        """Join the gate bars on a met2 riser, stretched to low and high if given."""
        points = []
        if self.n:
            points.append(bar_via(cell, self.n.gate[0], self.link)[1])
        if self.p:
            points.append(bar_via(cell, self.p.gate[0], self.link)[1])
        points += [y for y in (low, high) if y is not None]
        riser(cell, self.link, min(points), max(points))


def columns(cell, specs, first):
    return [Column(cell, first + i * COLUMN_PITCH, n, p) for i, (_, n, p) in enumerate(specs)]


def join(cell, column_a, net_a, column_b, net_b, side):
    bridge(cell, column_a.stripe(side, net_a), column_b.stripe(side, net_b))


def output(cell, column, net, y, low=None, sides="np", track=True):
    """Run a met2 riser from the channel end of a column's output stripes to a track at y."""
    points = []
    if "n" in sides and column.n and net in column.n_nets:
        stripe = column.stripe("n", net)
        points.append(stripe_via(cell, stripe, "bottom")[1])
    if "p" in sides and column.p and net in column.p_nets:
        stripe = column.stripe("p", net)
        points.append(stripe_via(cell, stripe, "top")[1])
    x = centre_x(stripe)
    points += [y] + ([low] if low is not None else [])
    riser(cell, x, min(points), max(points))
    if track:
        upright_via(cell, x, y, MET2, MET3)
    return x


def draw_half(layout):
    """Draw the P side: follower, source, off device, transmission gate and select gating."""
    half = layout.create_cell("taulis_buffer_half")

    # place the source and the transmission gate's pfet in the analog row
    source = mos(half, PFET, 60, 0.5, 6, SOURCE_X, ROW_B, gate="top", body=None, well=False)
    gate_x = SOURCE_X + span(6, 0.5) + DIFF_SPACE
    gate_p = mos(half, PFET, 40, 0.35, 4, gate_x, ROW_B, gate="top", body=None, well=False)
    lvtn(half, gate_p)

    # place the follower in its own well under the vss tap
    follower_y = FOLLOWER_TAP - TAP_GAP - 6
    follower = mos(half, PFET, 12, 0.5, 2, SOURCE_X, follower_y, gate="bottom", body="top")
    lvtn(half, follower)
    assert follower.well.bottom - (ROW_B + FINGER_B + WELL) >= WELL_SPACE

    # place the off device and the transmission gate's nfet under the vss tap
    off = mos(half, NFET, 1, SWITCH_L, 1, ROW_A_OFF, ROW_N_TOP - 1, gate="bottom", body=None)
    gate_n = mos(half, NFET, 4, SWITCH_L, 1, ROW_A_GATE, ROW_N_TOP - 4, gate="bottom", body=None)

    # place the select gating
    logic = columns(half, SIDE_COLUMNS, FIRST_COLUMN)
    inverter, enable, select = logic
    join(half, enable, "sel_mid", select, "sel_mid", "n")
    join(half, enable, "sel_off", select, "sel_off", "p")

    # tie sources to vdd and the logic's supply stripes to their taps
    vdd_rail = db.DBox(SOURCE_X, VDD_RAIL[0], 0, VDD_RAIL[1])
    vss_tap = db.DBox(SOURCE_X, VSS_TAP, 0, VSS_TAP + TAP_HEIGHT)
    logic_tap = db.DBox(FIRST_COLUMN, LOGIC_TAP, 0, LOGIC_TAP + TAP_HEIGHT)
    for stripe in stripes(source)[0::2]:
        to_rail(half, stripe, vdd_rail)
    for column in logic:
        column.supplies(half, vss_tap, logic_tap)
    to_rail(half, stripes(off)[1], vss_tap)

    # join the follower's source, drain and gate
    for stripe in stripes(follower)[0::2]:
        to_rail(half, stripe, follower.tap)
    drain = stripes(follower)[1]
    x, y = stripe_via(half, drain, "top")
    riser(half, x, y, VSS_RAIL[0] + 0.2)
    via(half, db.DBox(drain.left, VSS_RAIL[0] + 0.05, drain.right, VSS_RAIL[0] + 0.37), MET1, MET2)

    # join the source node in the analog row and under the vss tap
    strap(half, stripes(source)[1::2] + stripes(gate_p)[1::2], *SOURCE_STRAP)
    row_a = (FOLLOWER_TAP, FOLLOWER_TAP + TAP_HEIGHT)
    tap_via = db.DBox(follower.tap.right - 0.45, row_a[0], follower.tap.right - 0.05, row_a[1])
    via(half, tap_via, MET1, MET2)
    strap(half, [stripes(off)[0], stripes(gate_n)[0]], *row_a)
    rect(half, MET2, tap_via.left, row_a[0], stripes(gate_n)[0].right, row_a[1])
    riser(half, (follower.well.right + ROW_A_OFF) / 2, SOURCE_STRAP[0], row_a[1])

    # join atest from the transmission gate's pfet to its nfet
    atest = stripes(gate_n)[1]
    strap(half, stripes(gate_p)[0::2], *ATEST_STRAP)
    rect(half, MET2, atest.left, ATEST_STRAP[0], 0, ATEST_STRAP[1])
    x, y = stripe_via(half, atest, "bottom")
    riser(half, x, ATEST_STRAP[0], y)

    # carry the mirror gate to the source on the bias track
    bar = source.gate[0]
    x = bar.right - 0.4
    stack(half, x, (bar.bottom + bar.top) / 2, MET1, MET3, joined=(MET3,))
    rect(half, MET3, x - 0.2, BIAS_TRACK[0], 0, BIAS_TRACK[1])

    # carry bias_off to the off device's gate
    bar = off.gate[0]
    x = centre_x(bar)
    stack(half, x, BIAS_OFF_TRACK, MET1, MET3, joined=(MET3,))
    track(half, BIAS_OFF_TRACK, x, 0)

    # form sel_off and send it to the transmission gate's pfet
    inverter.gate_link(half)
    enable.gate_link(half, EN_TRACK)
    select.gate_link(half, high=HEIGHT)
    upright_via(half, inverter.link, LOCAL_TRACK, MET2, MET3)
    upright_via(half, enable.link, EN_TRACK, MET2, MET3)
    drop = output(half, enable, "sel_off", LOCAL_TRACK, low=(gate_p.gate[0].bottom + gate_p.gate[0].top) / 2)
    bar_via(half, gate_p.gate[0], drop)
    east = output(half, select, "sel_off", LOCAL_TRACK, sides="n")
    track(half, LOCAL_TRACK, inverter.link, east)
    track(half, EN_TRACK, enable.link, 0)

    # send sel_on to the transmission gate's nfet
    bar = gate_n.gate[0]
    x = output(half, inverter, "sel_on", (bar.bottom + bar.top) / 2, track=False)
    rect(half, MET1, bar.left, bar.bottom, x + 0.16, bar.top)
    via(half, db.DBox(x - 0.16, bar.bottom, x + 0.16, bar.top), MET1, MET2)

    # bring the held node in from the west edge on met4
    bar = follower.gate[0]
    y = (bar.bottom + bar.top) / 2
    x = bar.left + 0.25
    stack(half, x, y, MET1, MET4, joined=(MET4,))
    pin = rect(half, MET4, SOURCE_X - WELL, y - TOP_WIRE / 2, x + 0.2, y + TOP_WIRE / 2)

    ports = {"top": pin, "sel": db.DBox(select.link - 0.13, HEIGHT - PIN_LENGTH, select.link + 0.13, HEIGHT)}
    return half, ports, logic


def draw_centre(top):
    """Draw the shared devices on the axis: reference, pre-charge and the bias and pre gating."""
    ref_x = -(span(2, 0.5) + DIFF_SPACE + span(8, 0.35)) / 2
    ref = mos(top, PFET, 20, 0.5, 2, ref_x, ROW_B, gate="top", body=None, well=False)
    pre = mos(top, PFET, 80, 0.35, 8, ref_x + span(2, 0.5) + DIFF_SPACE, ROW_B, gate="top", body=None,
              well=False)
    logic = columns(top, CENTRE_COLUMNS, FIRST_COLUMN + 3 * COLUMN_PITCH)
    enable, buffer, inverter, switch, switch_p, pre_enable, pre_gate = logic
    join(top, enable, "bias_mid", buffer, "bias_mid", "n")
    join(top, enable, "bias_off", buffer, "bias_off", "p")
    join(top, pre_enable, "pre_mid", pre_gate, "pre_mid", "n")
    join(top, pre_enable, "pre_off", pre_gate, "pre_off", "p")

    # tie sources to vdd and the logic's supply stripes to their taps
    vdd_rail = db.DBox(ref.box.left, VDD_RAIL[0], pre.box.right, VDD_RAIL[1])
    vss_tap = db.DBox(ref.box.left, VSS_TAP, pre.box.right, VSS_TAP + TAP_HEIGHT)
    logic_tap = db.DBox(ref.box.left, LOGIC_TAP, pre.box.right, LOGIC_TAP + TAP_HEIGHT)
    for device in (ref, pre):
        for stripe in stripes(device)[0::2]:
            to_rail(top, stripe, vdd_rail)
    for column in logic:
        column.supplies(top, vss_tap, logic_tap)

    # tie the logic tap to the pre-charge sources
    # Each landing spans the supply stripes of the pfets beside it, so that its pad leaves no notch.
    for index, (west, east) in VDD_JUMPERS:
        stripe = stripes(pre)[index]
        x, y = stripe_via(top, stripe, "top")
        riser(top, x, y, LOGIC_TAP + TAP_HEIGHT)
        via(top, db.DBox(west, LOGIC_TAP, east, LOGIC_TAP + TAP_HEIGHT), MET1, MET2, joined=(MET1, MET2))
        rect(top, MET2, min(west, x - 0.13), LOGIC_TAP, max(east, x + 0.13), LOGIC_TAP + TAP_HEIGHT)

    # join the pre-charge drains to atest and run atest up to its pin on met4
    strap(top, stripes(pre)[1::2], *ATEST_STRAP)
    middle = (ATEST_STRAP[0] + ATEST_STRAP[1]) / 2
    stack(top, ATEST_RISER, middle, MET2, MET4, joined=(MET2, MET4))
    pin_y = HEIGHT - 0.5
    rect(top, MET4, ATEST_RISER - 0.2, middle, ATEST_RISER + 0.2, pin_y + 0.2)
    stack(top, ATEST_RISER, pin_y, MET2, MET4, joined=(MET2, MET4))
    riser(top, ATEST_RISER, pin_y, HEIGHT)

    # join the reference diode's gate and drain, and carry ibias to the switches
    bar = ref.gate[0]
    drain = stripes(ref)[1]
    rect(top, MET1, drain.left, drain.top - 0.01, drain.right, bar.bottom + 0.01)
    x = centre_x(drain)
    bar_via(top, bar, x)
    riser(top, x, (bar.bottom + bar.top) / 2, IBIAS_TRACK[1])
    ibias_y = (IBIAS_TRACK[0] + IBIAS_TRACK[1]) / 2
    upright_via(top, x, ibias_y, MET2, MET3)
    sw_ibias = stripe_via(top, switch_p.stripe("p", "ibias"), "bottom")
    riser(top, sw_ibias[0], ibias_y, sw_ibias[1])
    upright_via(top, sw_ibias[0], ibias_y, MET2, MET3)
    rect(top, MET3, x - 0.2, IBIAS_TRACK[0], sw_ibias[0] + 0.2, IBIAS_TRACK[1])

    # run ibias up to its pin on met4, where the switch's nfet meets it
    stack(top, IBIAS_RISER, ibias_y, MET3, MET4, joined=(MET3, MET4))
    pin_y = HEIGHT - 0.4
    rect(top, MET4, IBIAS_RISER - 0.2, ibias_y, IBIAS_RISER + 0.2, pin_y + 0.2)
    stack(top, IBIAS_RISER, pin_y, MET2, MET4, joined=(MET2, MET4))
    x, y = stripe_via(top, switch.stripe("n", "ibias"), "top")
    riser(top, x, y, HEIGHT)

    # form bias_off and bias_on
    enable.gate_link(top, EN_TRACK, HEIGHT)
    upright_via(top, enable.link, EN_TRACK, MET2, MET3)
    buffer.gate_link(top, high=HEIGHT)
    west = output(top, enable, "bias_off", BIAS_OFF_TRACK)
    output(top, buffer, "bias_off", BIAS_OFF_TRACK, sides="n")
    inverter.gate_link(top)
    upright_via(top, inverter.link, BIAS_OFF_TRACK, MET2, MET3)
    switch_p.gate_link(top, high=BIAS_OFF_TRACK)
    upright_via(top, switch_p.link, BIAS_OFF_TRACK, MET2, MET3)
    track(top, BIAS_OFF_TRACK, west, 0)
    on = output(top, inverter, "bias_on", LOCAL_TRACK)
    switch.gate_link(top)
    upright_via(top, switch.link, LOCAL_TRACK, MET2, MET3)
    track(top, LOCAL_TRACK, on, switch.link)

    # send bias to the sources on the bias track
    bias_y = (BIAS_TRACK[0] + BIAS_TRACK[1]) / 2
    output(top, switch, "bias", bias_y, low=bias_y)
    x, y = stripe_via(top, switch_p.stripe("p", "bias"), "bottom")
    riser(top, x, bias_y, y)
    upright_via(top, x, bias_y, MET2, MET3)

    # form pre_off and send it to the pre-charge gate
    pre_enable.gate_link(top, high=EN_TRACK)
    upright_via(top, pre_enable.link, EN_TRACK, MET2, MET3)
    pre_gate.gate_link(top, high=HEIGHT)
    bar = pre.gate[0]
    drop = output(top, pre_enable, "pre_off", PRE_TRACK, low=(bar.bottom + bar.top) / 2)
    bar_via(top, bar, drop)
    east = output(top, pre_gate, "pre_off", PRE_TRACK, sides="n")
    track(top, PRE_TRACK, drop, east)

    ports = {}
    for name, column in (("en", enable), ("buf_en", buffer), ("pre", pre_gate)):
        ports[name] = db.DBox(column.link - 0.13, HEIGHT - PIN_LENGTH, column.link + 0.13, HEIGHT)
    ports["atest"] = db.DBox(ATEST_RISER - 0.13, HEIGHT - PIN_LENGTH, ATEST_RISER + 0.13, HEIGHT)
    ports["ibias"] = db.DBox(switch.stripe("n", "ibias").left, HEIGHT - PIN_LENGTH,
                             switch.stripe("n", "ibias").right, HEIGHT)
    return logic, ports


def draw_rows(top, edge, logic):
    """Draw the taps, rails, wells and implants that run across both halves."""
    inner = edge - WELL

    # analog row: vdd tap and rail, well and implant
    tap(top, "n", -inner, VDD_TAP, inner)
    vdd = rect(top, MET1, -edge, VDD_RAIL[0], edge, VDD_RAIL[1])
    rect(top, NWELL, -edge, 0, edge, ROW_B + FINGER_B + WELL)
    rect(top, PSDM, -inner - IMPLANT, ROW_B - IMPLANT, inner + IMPLANT, ROW_B + FINGER_B + IMPLANT)

    # logic pfets: tap, implant and the well joined to the analog row's
    west, east = FIRST_COLUMN, -FIRST_COLUMN
    tap(top, "n", west, LOGIC_TAP, east)
    p_top = max(c.p.diffusion.top for c in logic if c.p)
    rect(top, NWELL, west - WELL, ROW_B + FINGER_B, east + WELL, p_top + WELL)
    rect(top, PSDM, west - IMPLANT, ROW_P - IMPLANT, east + IMPLANT, p_top + IMPLANT)

    # nfets under the vss tap: implant, tap and rail
    n_west = ROW_A_OFF
    n_bottom = min(c.n.diffusion.bottom for c in logic if c.n)
    rect(top, NSDM, n_west - IMPLANT, n_bottom - IMPLANT, -n_west + IMPLANT, ROW_N_TOP + IMPLANT)
    tap(top, "p", -inner, VSS_TAP, inner)
    vss = rect(top, MET1, -edge, VSS_RAIL[0], edge, VSS_RAIL[1])
    return vdd, vss


def label(top, layer, box, text):
    centre = box.center()
    top.shapes(top.layout().layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(centre.x, centre.y)))


def mirrored(box):
    return db.DBox(-box.right, box.bottom, -box.left, box.top)


def draw_buffer(layout):
    top = layout.create_cell("taulis_buffer")
    half, half_ports, side_logic = draw_half(layout)
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, 0.0, 0.0)))
    logic, ports = draw_centre(top)
    edge = -SOURCE_X + WELL
    vdd, vss = draw_rows(top, edge, side_logic + logic)

    # label every port on its metal
    label(top, MET1, vdd, "vdd")
    label(top, MET1, vss, "vss")
    label(top, MET4, half_ports["top"], "topp")
    label(top, MET4, mirrored(half_ports["top"]), "topn")
    label(top, MET2, half_ports["sel"], "sel_p")
    label(top, MET2, mirrored(half_ports["sel"]), "sel_n")
    for name, box in ports.items():
        label(top, MET2, box, name)
    return top


def main(argv):
    if len(argv) != 2:
        print("usage: taulis_buffer.py OUTPUT.gds", file=sys.stderr)
        return 2
    out = Path(argv[1])
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_buffer(layout)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"taulis_buffer: {box.width():.2f} x {box.height():.2f} um written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
