# ==============================================================================
# cdac.py : one side of the capacitor array drawn with klayout.db
# ==============================================================================

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# 32 columns of 16 units. Bits 8 to 5 own whole columns, placed in mirror
# pairs about the centre, so each is centred in both axes. The two centre
# columns hold bit 4 and the small bits, and B is A turned by 180 degrees,
# with the dummy unit in place of bit 0. Rows count from the bottom, columns
# from the left.

PAIRS = [8, 7, 8, 6, 8, 7, 8, 5, 8, 7, 8, 6, 8, 7, 8]   # outward from the centre pair
ROWS = 16
COLUMN_A = "4 4 4 4 4 4 4 4 0 3 3 3 3 2 2 1".split()
TWIN = {"0": "bdum"}

# Bottom-plate route of each stretch of the centre columns: the first row of
# a stretch and the channel that it reaches. A channel is (gap, side, depth):
# the gap left of A ("left"), between A and B ("centre") or right of B
# ("right"), the column it lies beside, and 0 for the channel nearest that
# column. A channel runs from its stub down to the buses, so a deeper one
# only serves rows above the top of every shallower one beside it. The
# stretch that starts at row 0 runs down its own column.

ROUTES_A = {8: ("left", "A", 0), 9: ("centre", "A", 0), 13: ("left", "A", 1), 15: ("centre", "A", 1)}
ROUTES_B = {1: ("right", "B", 0), 3: ("centre", "B", 0), 7: ("right", "B", 1), 8: ("centre", "B", 1)}

BUSES = ["b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bdum"]
PORTS = ["top"] + BUSES

# ------------------------------------------------------------------------------
# Layers and rules, in um
# ------------------------------------------------------------------------------

MET2, VIA2, MET3, VIA3, MET4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
LABEL = {MET3: (70, 5), MET4: (71, 5)}

UNIT = 2.0          # capm side
PLATE = 1.14        # half width of a unit's met3 plate
PITCH = 3.5         # unit pitch where no channel runs between columns
CLEAR = 1.4         # capm to any met3 it does not sit on (Magic capm.11, 1.34)
CHANNEL = 0.4       # channel and stub width
SPACE = 0.4         # between channels
LINK = 0.3          # met3 link between plates of one bit, at the plate edges
STRAP = 0.4         # met4 top-plate strap over each column
BUS = 0.6           # met4 top-plate bus above the last row
OUTER = 0.55        # ring plate beyond its capm, outwards, for the landing via
STRIP = 1.0         # column route below the ring
RAIL = 0.8          # met2 bus width
RAIL_PITCH = 1.6
BELOW = 2.0         # from the bottom ring's plates to the first bus
EDGE = 1.0          # from the last bus to the bottom edge


def grid(value):
    return round(value / 0.005) * 0.005


# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

def channels_in(gap):
    routes = [route for route in list(ROUTES_A.values()) + list(ROUTES_B.values()) if route[0] == gap]
    return {side: 1 + max([depth for _, where, depth in routes if where == side], default=-1) for side in "AB"}


def gap_width(gap):
    """capm to capm across a gap, with room for its channels."""
    count = sum(channels_in(gap).values())
    if not count:
        return PITCH - UNIT
    return 2 * CLEAR + count * CHANNEL + (count - 1) * SPACE


net_of = {}         # (column, row): net of the unit's bottom plate
names = [f"b{bit}" for bit in reversed(PAIRS)] + ["A", "B"] + [f"b{bit}" for bit in PAIRS]
for column, name in enumerate(names):
    for row in range(ROWS):
        if name == "A":
            net_of[column, row] = "b" + COLUMN_A[row]
        elif name == "B":
            bit = COLUMN_A[ROWS - 1 - row]
            net_of[column, row] = TWIN.get(bit, "b" + bit)
        else:
            net_of[column, row] = name
CENTRE_A, CENTRE_B = names.index("A"), names.index("B")

counts = defaultdict(int)
for net in net_of.values():
    counts[net] += 1
wanted = {f"b{bit}": 1 << bit for bit in range(9)} | {"bdum": 1}
if counts != wanted:
    sys.exit(f"cdac.py: units by net {dict(counts)} differ from the schematic's {wanted}")
COLUMNS = len(names)

# column centres, with the ring's columns at -1 and COLUMNS
column_x = {-1: 0.0}
for column in range(COLUMNS + 1):
    gap = {CENTRE_A: "left", CENTRE_B: "centre", CENTRE_B + 1: "right"}.get(column)
    column_x[column] = column_x[column - 1] + UNIT + (gap_width(gap) if gap else PITCH - UNIT)
row_y = {row: PITCH * (row + 1) for row in range(-1, ROWS + 1)}


def channel_x(gap, side, depth):
    """Centre of a channel: counted from the capm edge of the column it serves."""
    column = CENTRE_A if side == "A" else CENTRE_B
    toward = {("left", "A"): -1, ("centre", "A"): 1, ("centre", "B"): -1, ("right", "B"): 1}[gap, side]
    edge = column_x[column] + toward * UNIT / 2
    return grid(edge + toward * (CLEAR + CHANNEL / 2 + depth * (CHANNEL + SPACE)))


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("cdac")


def draw(layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(layer, x, y):
    draw(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def label(layer, text, x, y):
    cell.shapes(layout.layer(*LABEL[layer])).insert(db.DText(text, x, y))


def capacitor(x, y):
    """capm and its two contacts to met4 on the column's axis."""
    draw(CAPM, x - UNIT / 2, y - UNIT / 2, x + UNIT / 2, y + UNIT / 2)
    for dy in (-0.2, 0.2):
        via(VIA3, x, y + dy)


def plate(x, y):
    draw(MET3, x - PLATE, y - PLATE, x + PLATE, y + PLATE)


def shorted(x, y, dx, dy):
    """A ring unit whose capm is tied to its own plate through a via pair beside it, outwards."""
    capacitor(x, y)
    reach = UNIT / 2 + 0.3
    landing = (x + dx * reach, y + dy * reach)
    for offset in (-0.2, 0.2):
        via(VIA3, landing[0] + abs(dy) * offset, landing[1] + abs(dx) * offset)
    draw(MET4, min(x, landing[0]) - 0.4, min(y, landing[1]) - 0.4, max(x, landing[0]) + 0.4, max(y, landing[1]) + 0.4)


# units and their plates
for (column, row), net in net_of.items():
    x, y = column_x[column], row_y[row]
    capacitor(x, y)
    plate(x, y)

# links between vertical neighbours of one net
for (column, row), net in net_of.items():
    if row + 1 < ROWS and net_of[column, row + 1] == net:
        x, y = column_x[column], row_y[row]
        for side in (-1, 1):
            draw(MET3, x + side * PLATE, y + PLATE, x + side * (PLATE - LINK), row_y[row + 1] - PLATE)

# top-plate straps and bus
top_bus_y = (row_y[ROWS - 1] + row_y[ROWS]) / 2
for column in range(COLUMNS):
    x = column_x[column]
    draw(MET4, x - STRAP / 2, row_y[0] - 0.4, x + STRAP / 2, top_bus_y)
draw(MET4, column_x[0] - STRAP / 2, top_bus_y - BUS / 2, column_x[COLUMNS - 1] + STRAP / 2, top_bus_y + BUS / 2)

# ------------------------------------------------------------------------------
# Ring of shorted units
# ------------------------------------------------------------------------------
# The top row and the side columns sit on one met3 band, wired to bdum. The
# band is open over the centre gap, where the top plate leaves the array.
# Each unit of the bottom row sits on its column's route and is shorted to
# that bit, so the routes leave the array without a crossing.

left, right = column_x[-1], column_x[COLUMNS]
bottom, top_row = row_y[-1], row_y[ROWS]
middle = (column_x[CENTRE_A] + column_x[CENTRE_B]) / 2
opening = (column_x[CENTRE_A] + PLATE, column_x[CENTRE_B] - PLATE)

outward = UNIT / 2 + OUTER
for column in range(-1, COLUMNS + 1):
    x = column_x[column]
    shorted(x, top_row, 0, 1)
    shorted(x, bottom, 0, -1)
    if 0 <= column < COLUMNS:
        plate(x, bottom)
        draw(MET3, x - PLATE, bottom - outward, x + PLATE, bottom)
        for side in (-1, 1):
            draw(MET3, x + side * PLATE, bottom + PLATE, x + side * (PLATE - LINK), row_y[0] - PLATE)
for row in range(ROWS):
    shorted(left, row_y[row], -1, 0)
    shorted(right, row_y[row], 1, 0)

draw(MET3, left - PLATE, top_row - PLATE, opening[0], top_row + outward)
draw(MET3, opening[1], top_row - PLATE, right + PLATE, top_row + outward)
for x, side in ((left, -1), (right, 1)):
    draw(MET3, x + side * outward, bottom - outward, x - side * PLATE, top_row + outward)

# ------------------------------------------------------------------------------
# Bottom-plate routes and buses
# ------------------------------------------------------------------------------
# Every route runs down to its met2 bus. One route of each net goes on to the
# bottom edge, where its port is labelled.

bus_y = {net: bottom - outward - BELOW - RAIL_PITCH * index for index, net in enumerate(BUSES)}
floor = bus_y[BUSES[-1]] - RAIL / 2 - EDGE
verticals = defaultdict(list)   # net: [(x, half width)]

for column in range(COLUMNS):
    x = column_x[column]
    verticals[net_of[column, 0]].append((x, STRIP / 2))
for x, side in ((left, -1), (right, 1)):
    verticals["bdum"].append((x + side * (outward - 0.5), 0.5))

for column, routes in ((CENTRE_A, ROUTES_A), (CENTRE_B, ROUTES_B)):
    for row, (gap, side, depth) in routes.items():
        x, y = channel_x(gap, side, depth), row_y[row]
        near = column_x[column] + (PLATE if x > column_x[column] else -PLATE)
        draw(MET3, near, y - CHANNEL / 2, x, y + CHANNEL / 2)
        draw(MET3, x - CHANNEL / 2, bottom - outward, x + CHANNEL / 2, y + CHANNEL / 2)
        verticals[net_of[column, row]].append((x, CHANNEL / 2))

for net, places in verticals.items():
    y = bus_y[net]
    exit_x = min(places, key=lambda place: abs(place[0] - middle))[0]
    xs = [x for x, _ in places]
    draw(MET2, min(xs) - 0.4, y - RAIL / 2, max(xs) + 0.4, y + RAIL / 2)
    for x, half in places:
        end = floor if x == exit_x else y - RAIL / 2
        draw(MET3, x - half, bottom - outward, x + half, end)
        count = max(1, int((2 * half - 0.2) / 0.4 + 1e-6))
        for k in range(count):
            for dy in (-0.2, 0.2):
                via(VIA2, x + (k - (count - 1) / 2) * 0.4, y + dy)
    label(MET3, net, exit_x, floor + 0.2)

# top plate out through the ring's opening to the top edge
ceiling = top_row + outward
draw(MET4, middle - BUS / 2, top_bus_y, middle + BUS / 2, ceiling)
label(MET4, "top", middle, ceiling - 0.2)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

box = cell.bbox()
cell.transform(db.Trans(-box.left, -box.bottom))
out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/cdac.gds")
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
units = len(net_of)
print(f"cdac: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um, {units} units, "
      f"{2 * (COLUMNS + 2) + 2 * ROWS} ring units")
