"""MOS devices and vias"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from layers import (DIFF, LI1, LICON, MCON, MET1, MET2, MET3, MET4, NPC,
                    NSDM, NWELL, POLY, PSDM, TAP, VIA1, VIA2, VIA3)

GRID = 0.005

NFET = "nfet_01v8"
PFET = "pfet_01v8"

# contacts and their spacings
CONTACT = 0.17
CONTACT_SPACE = 0.17
MCON_SPACE = 0.19
CONTACT_TO_GATE = 0.055
DIFF_ENCLOSURE = 0.06
TAP_ENCLOSURE = 0.12
LI_ENCLOSURE = 0.08
MCON_ENCLOSURE = 0.06

# transistor geometry
SD_WIDTH = CONTACT + 2 * CONTACT_TO_GATE
END_WIDTH = DIFF_ENCLOSURE + CONTACT + CONTACT_TO_GATE
STRIPE_WIDTH = 0.26
POLY_ENDCAP = 0.13
BAR_HEIGHT = 0.27
BAR_GAP = 0.22
TAP_HEIGHT = 0.29
TAP_GAP = 0.27
TAP_BAR_GAP = 0.19
IMPLANT = 0.125
WELL = 0.18
GATE_METAL = 0.26
MIN_STRIPE = 0.36

STACK = [LI1, MET1, MET2, MET3, MET4]

# cut, size, spacing, and the enclosure below and above as (all round, one direction)
CUTS = {
    LI1: (MCON, 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    MET1: (VIA1, 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    MET2: (VIA2, 0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    MET3: (VIA3, 0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
}

MIN_AREA = {LI1: 0.0561, MET1: 0.083, MET2: 0.0676, MET3: 0.24, MET4: 0.24}
MIN_WIDTH = {LI1: 0.17, MET1: 0.14, MET2: 0.14, MET3: 0.3, MET4: 0.3}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, left, bottom, right, top):
    box = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
    cell.shapes(cell.layout().layer(*layer)).insert(box)
    return box


def add(cell, layer, box):
    return rect(cell, layer, box.left, box.bottom, box.right, box.top)


def path(cell, layer, points, width):
    """Draw a Manhattan wire whose ends reach half a width past the points."""
    points = [db.DPoint(snap(x), snap(y)) for x, y in points]
    shape = db.DPath(points, width, width / 2, width / 2).polygon()
    cell.shapes(cell.layout().layer(*layer)).insert(shape)
    return shape.bbox()


def cuts(start, end, size, space, margin=0.0):
    """Return the lower edges of a centred row of cuts, at least one."""
    room = end - start - 2 * margin
    count = max(1, int(math.floor((room + space) / (size + space) + 1e-6)))
    span = count * size + (count - 1) * space
    first = snap(start + (end - start - span) / 2)
    return [snap(first + i * (size + space)) for i in range(count)]


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return db.DBox(box.left - dx, box.bottom - dy, box.right + dx, box.top + dy)


def at_least(box, side):
    """Widen a box about its centre to a minimum side in both directions."""
    dx = max(0.0, (side - box.width()) / 2)
    dy = max(0.0, (side - box.height()) / 2)
    return db.DBox(snap(box.left - dx), snap(box.bottom - dy),
                   snap(box.right + dx), snap(box.top + dy))


def via(cell, box, bottom, top, joined=()):
    """Stack vias from layer bottom to layer top over box.

    Every level gets as many cuts as fit in box (at least one, centred). The
    larger enclosure is taken along the longer side of box, and each pad is
    lengthened that way to its minimum area, except on the layers in joined,
    which the caller extends into a larger wire. Returns the pad of each layer.
    """
    low = STACK.index(bottom)
    high = STACK.index(top)
    along_x = box.width() > box.height()
    pads = {layer: box.dup() for layer in STACK[low:high + 1]}
    for level in range(low, high):
        below, above = STACK[level], STACK[level + 1]
        cut, size, space, enclose_below, enclose_above = CUTS[below]
        side = max(enclose_below[0], enclose_above[0])
        end = max(enclose_below[1], enclose_above[1])
        columns = cuts(box.left, box.right, size, space, end if along_x else side)
        rows = cuts(box.bottom, box.top, size, space, side if along_x else end)
        for x in columns:
            for y in rows:
                rect(cell, cut, x, y, x + size, y + size)
        array = db.DBox(columns[0], rows[0], columns[-1] + size, rows[-1] + size)
        for layer, (around, along) in ((below, enclose_below), (above, enclose_above)):
            pads[layer] += grow(array, along, around) if along_x else grow(array, around, along)
    for layer, pad in pads.items():
        pad = at_least(pad, MIN_WIDTH[layer])
        area = pad.width() * pad.height()
        if area < MIN_AREA[layer] and layer not in joined:
            extra = (MIN_AREA[layer] / area - 1) / 2
            pad = grow(pad, pad.width() * extra, 0) if along_x else grow(pad, 0, pad.height() * extra)
            pad = grow(pad, GRID, 0) if along_x else grow(pad, 0, GRID)
        pads[layer] = add(cell, layer, pad)
    return pads


def via_at(cell, x, y, bottom, top, joined=()):
    """Stack single vias centred on a point."""
    return via(cell, db.DBox(x, y, x, y), bottom, top, joined)


@dataclass
class Mos:
    source: list = field(default_factory=list)
    drain: list = field(default_factory=list)
    gate: list = field(default_factory=list)
    tap: db.DBox = None
    well: db.DBox = None
    box: db.DBox = None
    diffusion: db.DBox = None


def tap(cell, kind, left, bottom, right, well=False):
    """Draw a body tap row contacted up to met1; kind is "p" or "n".

    Returns the met1 bar and, for an n tap with well=True, its own n-well.
    """
    top = bottom + TAP_HEIGHT
    rect(cell, TAP, left, bottom, right, top)
    add(cell, PSDM if kind == "p" else NSDM,
        grow(db.DBox(left, bottom, right, top), IMPLANT))

    # contact the row
    y = snap(bottom + (TAP_HEIGHT - CONTACT) / 2)
    columns = cuts(left, right, CONTACT, CONTACT_SPACE, TAP_ENCLOSURE)
    for x in columns:
        rect(cell, LICON, x, y, x + CONTACT, y + CONTACT)
    li = rect(cell, LI1, columns[0] - LI_ENCLOSURE, y,
              columns[-1] + CONTACT + LI_ENCLOSURE, y + CONTACT)
    for x in cuts(li.left, li.right, CONTACT, MCON_SPACE):
        rect(cell, MCON, x, y, x + CONTACT, y + CONTACT)
    metal = rect(cell, MET1, left, bottom, right, top)

    nwell = None
    if well:
        nwell = rect(cell, NWELL, left - WELL, bottom - WELL, right + WELL, top + WELL)
    return metal, nwell


def tap_column(cell, kind, left, bottom, top):
    """Draw a vertical body tap strip contacted up to met1; kind is "p" or "n"."""
    right = left + TAP_HEIGHT
    rect(cell, TAP, left, bottom, right, top)
    add(cell, PSDM if kind == "p" else NSDM, grow(db.DBox(left, bottom, right, top), IMPLANT))

    # contact the strip
    x = snap(left + (TAP_HEIGHT - CONTACT) / 2)
    rows = cuts(bottom, top, CONTACT, CONTACT_SPACE, TAP_ENCLOSURE)
    for y in rows:
        rect(cell, LICON, x, y, x + CONTACT, y + CONTACT)
    li = rect(cell, LI1, x, rows[0] - LI_ENCLOSURE, x + CONTACT, rows[-1] + CONTACT + LI_ENCLOSURE)
    for y in cuts(li.bottom, li.top, CONTACT, MCON_SPACE):
        rect(cell, MCON, x, y, x + CONTACT, y + CONTACT)
    return rect(cell, MET1, left, bottom, right, top)


def stripe_span(rows, enclosure):
    """Bottom and top of a stripe over a column of contacts, at least MIN_STRIPE long."""
    low = rows[0] - enclosure
    high = rows[-1] + CONTACT + enclosure
    if high - low < MIN_STRIPE:
        low, high = (low + high - MIN_STRIPE) / 2, (low + high + MIN_STRIPE) / 2
    return low, high


def mos(cell, kind, w, l, nf=1, x=0.0, y=0.0, gate="top", body="bottom", well=True, spans=None):
    """Draw a transistor with vertical gates and nf fingers of w / nf each.

    (x, y) is the lower left corner of the diffusion. Stripes alternate from
    source on the left, so an even nf has sources on both outer stripes.
    gate is "top", "bottom" or "both" for the poly bars that join the
    fingers, body is "top", "bottom" or None for the tap row, and well=False
    leaves the n-well of a pfet to the caller. spans, if given, maps "source"
    and "drain" to the (bottom, top) range that their met1 may cover, so that
    the two kinds of stripe need not run side by side on met1.
    """
    finger = snap(w / nf)
    pitch = snap(l + SD_WIDTH)
    width = snap(2 * END_WIDTH + nf * l + (nf - 1) * SD_WIDTH)
    right = x + width
    top = y + finger
    device = Mos()

    # diffusion and implant
    diffusion = rect(cell, DIFF, x, y, right, top)
    device.diffusion = diffusion
    implant = grow(diffusion, IMPLANT)

    # source and drain stripes
    rows = cuts(y, top, CONTACT, CONTACT_SPACE, DIFF_ENCLOSURE)
    for stripe in range(nf + 1):
        centre = x + END_WIDTH - CONTACT_TO_GATE - CONTACT / 2 + stripe * pitch
        left = snap(centre - CONTACT / 2)
        for row in rows:
            rect(cell, LICON, left, row, left + CONTACT, row + CONTACT)
        low, high = stripe_span(rows, LI_ENCLOSURE)
        li = rect(cell, LI1, left, low, left + CONTACT, high)
        contacts = cuts(li.bottom, li.top, CONTACT, MCON_SPACE)
        if spans:
            low, high = spans["drain" if stripe % 2 else "source"]
            contacts = [row for row in contacts if row >= low and row + CONTACT <= high]
        for row in contacts:
            rect(cell, MCON, left, row, left + CONTACT, row + CONTACT)
        low, high = stripe_span(contacts, MCON_ENCLOSURE)
        metal = rect(cell, MET1, centre - STRIPE_WIDTH / 2, low,
                     centre + STRIPE_WIDTH / 2, high)
        (device.drain if stripe % 2 else device.source).append(metal)

    # gate fingers and their bars
    sides = {"top": ["top"], "bottom": ["bottom"], "both": ["top", "bottom"]}[gate]
    fingers = [snap(x + END_WIDTH + i * pitch) for i in range(nf)]
    poly_low = y - POLY_ENDCAP
    poly_high = top + POLY_ENDCAP
    extent = diffusion.dup()
    for side in sides:
        if side == "top":
            bar = snap(top + BAR_GAP)
            poly_high = bar + BAR_HEIGHT
        else:
            bar = snap(y - BAR_GAP - BAR_HEIGHT)
            poly_low = bar
        contact_y = bar + (BAR_HEIGHT - CONTACT) / 2
        contacts = [snap(f + l / 2 - CONTACT / 2) for f in fingers]
        for left in contacts:
            rect(cell, LICON, left, contact_y, left + CONTACT, contact_y + CONTACT)
        first, last = contacts[0], contacts[-1] + CONTACT
        extent += rect(cell, POLY, min(first - LI_ENCLOSURE, fingers[0]), bar,
                       max(last + LI_ENCLOSURE, fingers[-1] + l), bar + BAR_HEIGHT)
        extent += rect(cell, NPC, first - 0.1, contact_y - 0.1, last + 0.1,
                       contact_y + CONTACT + 0.1)
        li = db.DBox(first - LI_ENCLOSURE, contact_y, last + LI_ENCLOSURE, contact_y + CONTACT)
        if li.width() < MIN_STRIPE:
            li = grow(li, (MIN_STRIPE - li.width()) / 2, 0)
        li = add(cell, LI1, li)
        mcons = cuts(li.left, li.right, CONTACT, MCON_SPACE)
        for left in mcons:
            rect(cell, MCON, left, contact_y, left + CONTACT, contact_y + CONTACT)
        centre = contact_y + CONTACT / 2
        metal = db.DBox(mcons[0] - MCON_ENCLOSURE, centre - GATE_METAL / 2,
                        mcons[-1] + CONTACT + MCON_ENCLOSURE, centre + GATE_METAL / 2)
        if metal.width() < MIN_STRIPE:
            metal = grow(metal, (MIN_STRIPE - metal.width()) / 2, 0)
        device.gate.append(add(cell, MET1, metal))
    for left in fingers:
        rect(cell, POLY, left, poly_low, left + l, poly_high)

    # body tap
    # The implants of device and tap abut only where no gate bar lies between
    # them, to keep the tap implant off the poly contacts.
    body_kind = "p" if kind == NFET else "n"
    if body == "top":
        if "top" in sides:
            bottom = poly_high + TAP_BAR_GAP
        else:
            bottom = top + TAP_GAP
            implant.top = bottom - IMPLANT
    elif body == "bottom":
        if "bottom" in sides:
            bottom = poly_low - TAP_BAR_GAP - TAP_HEIGHT
        else:
            bottom = y - TAP_GAP - TAP_HEIGHT
            implant.bottom = bottom + TAP_HEIGHT + IMPLANT
    if body:
        device.tap, _ = tap(cell, body_kind, x, snap(bottom), right)
        extent += grow(device.tap, IMPLANT)
    add(cell, NSDM if kind == NFET else PSDM, implant)
    extent += implant

    # n-well
    if kind == PFET and well:
        area = diffusion.dup()
        if device.tap:
            area += device.tap
        device.well = add(cell, NWELL, grow(area, WELL))
        extent += device.well

    device.box = db.DBox(snap(extent.left), snap(extent.bottom),
                         snap(extent.right), snap(extent.top))
    return device


def strap(cell, stripes, bottom, top, layer=MET2):
    """Join met1 stripes with a horizontal bar from bottom to top on met2.

    Each stripe gets one via1 column; the bar spans the outer stripes.
    """
    for stripe in stripes:
        via(cell, db.DBox(stripe.left, bottom, stripe.right, top), MET1, layer)
    left = min(s.left for s in stripes)
    right = max(s.right for s in stripes)
    return rect(cell, layer, left, bottom, right, top)
