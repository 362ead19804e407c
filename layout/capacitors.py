"""Sampling arrays and boost capacitor"""

import klayout.db as db

from devices import rect
from layers import CAPM, MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3

# group of each unit, north row first, seen from above with the switch to the east
PLACEMENT = """
6 5 6 5 6 5 6 5
5 6 4 6 4 6 5 6
6 4 6 3 6 3 6 5
5 6 2 6 0 6 4 6
6 4 6 1 6 2 6 5
5 6 3 6 3 6 4 6
6 5 6 4 6 4 6 5
5 6 5 6 5 6 5 6
"""

GROUPS = ["b6", "b5", "b4", "b3", "b2", "b1", "b0"]
UNITS = {"b6": 32, "b5": 16, "b4": 8, "b3": 4, "b2": 2, "b1": 1, "b0": 1}

# unit geometry
UNIT = 1.85
HALF = UNIT / 2
PITCH = 3.6
POSITIONS = 10
PLATE = 0.14

# cuts next to a capm edge, as distances from that edge
# Magic grows a via2 by 0.04 um before checking its 0.1 um capm spacing, so the cut sits 0.14 um out.
# Any further out and a unit's tab comes closer than 1.34 um to the next capm (Magic's capm.11).
CUT = 0.2
VIA2_OUT = 0.14
VIA3_OUT = 0.15
VIA3_IN = 0.15
VIA2_MET3 = 0.065
VIA3_MET3 = 0.09
VIA2_MET2 = 0.085
VIA3_MET4 = 0.065
VIA1_SIZE = 0.15
VIA1_END = 0.085

# bus and strap widths
TRACK = 0.28
TRACK_PITCH = 0.45
COLLECTOR = 0.26
COLLECTOR_PITCH = 0.4
STUB_PITCH = 0.45
STRAP = 0.4
STUB = 2 * VIA3_MET4 + CUT
SPINE = 0.6
VSS_LINE = 0.3

# dummy tab, via2 and via3 side by side along the capm edge
DUMMY_VIA2 = -0.25
DUMMY_VIA3 = 0.25
TAB = VIA3_OUT + CUT + VIA3_MET3

ORIGIN = HALF + TAB

# collectors under the east dummy column and stubs in the south dummy row, from their centres
COLLECTOR_START = -1.75
STUB_START = -0.7

# boost capacitor
BOOST = 12.1
BOOST_VIA_PITCH = 0.4
BOOST_STRAP = 0.4
BOOST_PAD = 1.0


def grid():
    rows = [line.split() for line in PLACEMENT.strip().splitlines()]
    table = {}
    for row, line in enumerate(reversed(rows)):
        for column, digit in enumerate(line):
            table[column, row] = "b" + digit
    return table


def check_placement(table):
    for group, count in UNITS.items():
        assert sum(1 for g in table.values() if g == group) == count, group
    for (column, row), group in table.items():
        partner = table[7 - column, 7 - row]
        if group in ("b1", "b0"):
            assert {group, partner} == {"b1", "b0"}
            assert column in (3, 4) and row == column
        else:
            assert partner == group, (column, row)


PLAN = grid()
check_placement(PLAN)


def centre(column, row):
    return ORIGIN + column * PITCH, ORIGIN + row * PITCH


def box(cell, layer, x1, y1, x2, y2):
    return rect(cell, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def side_box(cx, cy, side, u1, u2, v1, v2):
    """Box beside a unit's capm edge, u along the edge and v outward from it."""
    if side == "north":
        return cx + u1, cy + HALF + v1, cx + u2, cy + HALF + v2
    if side == "south":
        return cx + u1, cy - HALF - v1, cx + u2, cy - HALF - v2
    if side == "east":
        return cx + HALF + v1, cy + u1, cx + HALF + v2, cy + u2
    return cx - HALF - v1, cy + u1, cx - HALF - v2, cy + u2


def draw_plates(cell, cx, cy):
    box(cell, CAPM, cx - HALF, cy - HALF, cx + HALF, cy + HALF)
    box(cell, MET3, cx - HALF - PLATE, cy - HALF - PLATE, cx + HALF + PLATE, cy + HALF + PLATE)


def strap_side(row):
    return "north" if row % 2 == 1 else "south"


def top_via_box(column, row):
    """Return the top-plate via3 of an active unit (column and row 1 to 8)."""
    cx, cy = centre(column, row)
    return db.DBox(*side_box(cx, cy, strap_side(row), -CUT / 2, CUT / 2,
                             -VIA3_IN - CUT, -VIA3_IN))


def draw_unit(cell, column, row, track_offset):
    cx, cy = centre(column, row)
    draw_plates(cell, cx, cy)

    # bottom plate down to its group track
    u1, u2 = track_offset - CUT / 2, track_offset + CUT / 2
    box(cell, VIA2, *side_box(cx, cy, "east", u1, u2, VIA2_OUT, VIA2_OUT + CUT))
    box(cell, MET3, *side_box(cx, cy, "east", u1 - VIA2_MET3, u2 + VIA2_MET3,
                              0, VIA2_OUT + CUT + VIA2_MET3))

    # top plate up to the row strap
    side = strap_side(row)
    cell.shapes(cell.layout().layer(*VIA3)).insert(top_via_box(column, row))
    reach = PITCH / 2 - HALF + STRAP / 2
    box(cell, MET4, *side_box(cx, cy, side, -STUB / 2, STUB / 2,
                              -VIA3_IN - CUT - VIA3_MET4, reach))


def draw_dummy(cell, column, row, side):
    cx, cy = centre(column, row)
    draw_plates(cell, cx, cy)

    # tab with via2 to the vss line and via3 for the top-plate jumper
    box(cell, MET3, *side_box(cx, cy, side, DUMMY_VIA2 - CUT / 2 - VIA2_MET3,
                              DUMMY_VIA3 + CUT / 2 + VIA3_MET3, 0, TAB))
    box(cell, VIA2, *side_box(cx, cy, side, DUMMY_VIA2 - CUT / 2, DUMMY_VIA2 + CUT / 2,
                              VIA2_OUT, VIA2_OUT + CUT))
    box(cell, VIA3, *side_box(cx, cy, side, DUMMY_VIA3 - CUT / 2, DUMMY_VIA3 + CUT / 2,
                              VIA3_OUT, VIA3_OUT + CUT))

    # short the top plate to the tab
    box(cell, VIA3, *side_box(cx, cy, side, DUMMY_VIA3 - CUT / 2, DUMMY_VIA3 + CUT / 2,
                              -VIA3_IN - CUT, -VIA3_IN))
    box(cell, MET4, *side_box(cx, cy, side, DUMMY_VIA3 - STUB / 2, DUMMY_VIA3 + STUB / 2,
                              -VIA3_IN - CUT - VIA3_MET4, VIA3_OUT + CUT + VIA3_MET4))


def dummy_side(column, row):
    if row == 0:
        return "south"
    if row == POSITIONS - 1:
        return "north"
    return "west" if column == 0 else "east"


def via1(cell, x, y):
    half = VIA1_SIZE / 2
    box(cell, VIA1, x - half, y - half, x + half, y + half)


def draw_array(layout):
    cell = layout.create_cell("taulis_array")
    last = POSITIONS - 1
    x_last, _ = centre(last, 0)
    east = x_last + PITCH / 2 + SPINE
    collector_x = {g: x_last + COLLECTOR_START + k * COLLECTOR_PITCH for k, g in enumerate(GROUPS)}
    stub_y = {g: ORIGIN + STUB_START + k * STUB_PITCH for k, g in enumerate(GROUPS)}
    track_ends = {g: [] for g in GROUPS}

    # active units and their row tracks
    for row in range(1, last):
        members = {}
        for column in range(1, last):
            members.setdefault(PLAN[column - 1, row - 1], []).append(column)
        present = [g for g in GROUPS if g in members]
        _, cy = centre(0, row)
        for k, group in enumerate(present):
            offset = (k - (len(present) - 1) / 2) * TRACK_PITCH
            for column in members[group]:
                draw_unit(cell, column, row, offset)
            y = cy + offset
            x_start = centre(members[group][0], row)[0] + HALF + VIA2_OUT - VIA2_MET2
            x_end = collector_x[group] + VIA1_SIZE / 2 + VIA1_END
            box(cell, MET2, x_start, y - TRACK / 2, x_end, y + TRACK / 2)
            via1(cell, collector_x[group], y)
            track_ends[group].append(y)

    # collectors and east stubs, one per group
    ports = {}
    for group in GROUPS:
        x, y = collector_x[group], stub_y[group]
        top = max(track_ends[group])
        reach = VIA1_SIZE / 2 + VIA1_END
        box(cell, MET1, x - COLLECTOR / 2, y - reach, x + COLLECTOR / 2, top + reach)
        via1(cell, x, y)
        stub = box(cell, MET2, x - reach, y - TRACK / 2, east, y + TRACK / 2)
        ports[group] = [(MET2, stub)]

    # dummy ring
    for column in range(POSITIONS):
        for row in range(POSITIONS):
            if column in (0, last) or row in (0, last):
                draw_dummy(cell, column, row, dummy_side(column, row))

    # vss lines under the dummy tabs
    line = HALF + VIA2_OUT + CUT / 2
    west = ORIGIN - line
    south = ORIGIN - line
    north = centre(0, last)[1] + line
    half = VSS_LINE / 2
    box(cell, MET2, west - half, south - half, east, south + half)
    box(cell, MET2, west - half, north - half, east, north + half)
    box(cell, MET2, west - half, south - half, west + half, north + half)
    east_line = x_last + line
    lowest = centre(0, 1)[1] + DUMMY_VIA2 - CUT / 2 - VIA2_MET2
    box(cell, MET2, east_line - half, lowest, east_line + half, north + half)
    ports["vss"] = [
        (MET2, db.DBox(east - SPINE, south - half, east, south + half)),
        (MET2, db.DBox(east - SPINE, north - half, east, north + half)),
    ]

    # top straps between row pairs and the east spine
    strap_rows = range(1, last, 2)
    x_first = centre(1, 0)[0] - STRAP / 2
    strap_y = [centre(0, row)[1] + PITCH / 2 for row in strap_rows]
    for y in strap_y:
        box(cell, MET4, x_first, y - STRAP / 2, east, y + STRAP / 2)
    spine = box(cell, MET4, east - SPINE, strap_y[0] - STRAP / 2, east, strap_y[-1] + STRAP / 2)
    ports["top"] = [(MET4, spine)]

    return cell, ports


def draw_boost_capacitor(layout):
    cell = layout.create_cell("taulis_boost")

    # plates, with the bottom plate widened south for its via2 row
    left = PLATE
    bottom = VIA2_OUT + CUT + VIA2_MET2
    right, top = left + BOOST, bottom + BOOST
    box(cell, CAPM, left, bottom, right, top)
    box(cell, MET3, 0, bottom - VIA2_OUT - CUT - VIA2_MET3, right + PLATE, top + PLATE)

    # bottom plate down to a met2 strip along the south edge
    count = int((BOOST - CUT) / BOOST_VIA_PITCH) + 1
    first = left + (BOOST - (count - 1) * BOOST_VIA_PITCH - CUT) / 2
    for k in range(count):
        x = first + k * BOOST_VIA_PITCH
        box(cell, VIA2, x, bottom - VIA2_OUT - CUT, x + CUT, bottom - VIA2_OUT)
    strip = box(cell, MET2, 0, 0, right + PLATE, bottom - VIA2_OUT + VIA2_MET2)

    # top plate through a via3 column to a met4 strap and pad at the north edge
    middle = (left + right) / 2
    first = bottom + (BOOST - (count - 1) * BOOST_VIA_PITCH - CUT) / 2
    for k in range(count):
        y = first + k * BOOST_VIA_PITCH
        box(cell, VIA3, middle - CUT / 2, y, middle + CUT / 2, y + CUT)
    edge = top + PLATE + BOOST_PAD / 2
    box(cell, MET4, middle - BOOST_STRAP / 2, first - VIA3_MET4,
        middle + BOOST_STRAP / 2, edge)
    pad = box(cell, MET4, middle - BOOST_PAD / 2, edge - BOOST_PAD / 2,
              middle + BOOST_PAD / 2, edge)

    return cell, {"boost_top": [(MET4, pad)], "boost_bottom": [(MET2, strip)]}
