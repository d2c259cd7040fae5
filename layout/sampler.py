# ==============================================================================
# sampler.py : sampler layout drawn with klayout.db
# ==============================================================================

import heapq
import math
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules, in um
# ------------------------------------------------------------------------------

NWELL, DNWELL, DIFF, TAP, POLY, LICON = (64, 20), (64, 18), (65, 20), (65, 44), (66, 20), (66, 44)
NPC, NSDM, PSDM, LVTN, POLYRES, RPM = (95, 20), (93, 44), (94, 20), (125, 44), (66, 13), (86, 20)
LI, MCON, MET1, VIA1, MET2, VIA2, MET3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4, CAPM = (70, 44), (71, 20), (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5)}

G = 0.46            # routing grid, and the pitch of contacted diffusion columns
RAIL_GAP = 0.5      # diffusion edge from the centre of its row's rail
PLATE = 0.14        # met3 around capm
PLATE_CLEAR = 1.2   # any other met3 from a bottom plate
RING_IN, RING_OUT = 1.03, 0.4   # nwell ring over the deep n-well edge
WELL_DIFF = 0.34    # n+ diffusion, or a tap, from a well edge


def grid(value):
    return round(value / 0.005) * 0.005


def at(index):
    return grid(index * G)


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------
# The P half is drawn left of the centre line and mirrored into the N half
# with its nets renamed. The clock-phase and tracking logic on the centre
# line is drawn once.

MIRROR = {"vinp": "vinn", "topp": "topn", "trackp4": "trackn4", "trackp2": "trackn2", "gatep": "gaten",
          "basep": "basen", "bootp": "bootn", "pgp": "pgn", "qp": "qn", "pdp": "pdn", "pup": "pun", "midp": "midn"}
SHARED = ["sample", "phi", "phib", "hold", "holdb", "off", "vdd", "vss"]
INTERNAL = {"pdp", "pup", "trm"}
PORTS = ["vinp", "vinn", "topp", "topn", "trackp4", "trackp2", "trackn4", "trackn2", "tracking", "sample", "vdd", "vss"]


def mirrored(net):
    return MIRROR.get(net, net)


class Artwork:
    """Boxes by layer, and the metal of each net that the router must respect."""

    def __init__(self):
        self.boxes = []                  # (layer, x1, y1, x2, y2)
        self.metal = defaultdict(list)   # net: [(layer, x1, y1, x2, y2)]
        self.pins = defaultdict(list)       # net: [[(layer, ix, iy)]], each group already joined
        self.landings = defaultdict(list)   # net: [[met2 nodes under one bottom plate]]

    def box(self, layer, x1, y1, x2, y2, net=None):
        shape = (layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.boxes.append(shape)
        if net and layer in (MET1, MET2, MET3):
            self.metal[net].append(shape)

    def pad(self, net, x, y, layer=MET1):
        """An mcon and met1 pad on a grid node, which the router reaches."""
        if layer == MET1:
            self.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            self.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)
        self.pins[net].append([(layer, round(x / G), round(y / G))])

    def mirror(self, rename):
        twin = Artwork()
        for layer, x1, y1, x2, y2 in self.boxes:
            twin.boxes.append((layer, -x2, y1, -x1, y2))
        for net, shapes in self.metal.items():
            twin.metal[rename(net)] = [(layer, -x2, y1, -x1, y2) for layer, x1, y1, x2, y2 in shapes]
        for net, groups in self.pins.items():
            twin.pins[rename(net)] = [[(layer, -ix, iy) for layer, ix, iy in group] for group in groups]
        for net, groups in self.landings.items():
            twin.landings[rename(net)] = [[(layer, -ix, iy) for layer, ix, iy in group] for group in groups]
        return twin

    def add(self, other):
        self.boxes += other.boxes
        for net, shapes in other.metal.items():
            self.metal[net] += shapes
        for net, pins in other.pins.items():
            self.pins[net] += pins
        for net, pins in other.landings.items():
            self.landings[net] += pins

    def moved(self, columns):
        """The same artwork moved along x by whole grid columns."""
        dx = at(columns)
        twin = Artwork()
        twin.boxes = [(layer, x1 + dx, y1, x2 + dx, y2) for layer, x1, y1, x2, y2 in self.boxes]
        for net, shapes in self.metal.items():
            twin.metal[net] = [(layer, x1 + dx, y1, x2 + dx, y2) for layer, x1, y1, x2, y2 in shapes]
        for net, groups in self.pins.items():
            twin.pins[net] = [[(layer, ix + columns, iy) for layer, ix, iy in group] for group in groups]
        for net, groups in self.landings.items():
            twin.landings[net] = [[(layer, ix + columns, iy) for layer, ix, iy in group] for group in groups]
        return twin


# ------------------------------------------------------------------------------
# Transistor strips
# ------------------------------------------------------------------------------
# A strip is one diffusion with vertical fingers, its columns on the grid.
# seq alternates column nets and gate nets: "vss g:hold basep g:hold vss".
# Orientation "up" has the rail below the diffusion and the pins and gate
# contacts above it; "down" is the same turned over. A column on the rail
# net reaches the rail in li. Pins sit on the far end of each column, or on
# the rail side where named in near. Each run of fingers with one gate net
# gets a poly bar and one contact: at the middle of a longer run, and for a
# single finger on its outer side, so that neighbouring bars keep apart.

def strip(art, kind, w, l, seq, ix0, orient, rail_y, rail_net, near=(), local_rail=False):
    tokens = seq.split()
    columns = tokens[0::2]
    gates = [token[2:] for token in tokens[1::2]]
    pitch = at(math.ceil((l + 0.28) / G - 1e-6))
    xs = [at(ix0) + pitch * k for k in range(len(columns))]
    s = 1 if orient == "up" else -1
    if s > 0:
        pin_y = at(math.ceil((rail_y + RAIL_GAP + w - 0.145) / G - 1e-6))
    else:
        pin_y = at(math.floor((rail_y - RAIL_GAP - w + 0.145) / G + 1e-6))
    far = pin_y + s * 0.14
    near_edge = far - s * w
    near_y = at(math.ceil((min(near_edge, far) + 0.145) / G - 1e-6)) if s > 0 else at(math.floor((max(near_edge, far) - 0.145) / G + 1e-6))
    gate_y = pin_y + s * G
    lo, hi = min(near_edge, far), max(near_edge, far)
    nmos = kind.startswith("nfet")

    art.box(DIFF, xs[0] - 0.145, lo, xs[-1] + 0.145, hi)
    count = int((w - 0.29) / 0.34 + 1e-6) + 1
    centres = [far - s * (0.145 + 0.34 * k) for k in range(count)]
    centres[0] = pin_y
    if count > 1:
        centres[-1] = near_edge + s * 0.145
    for net, x in zip(columns, xs):
        if net in INTERNAL:
            continue
        for y in centres:
            art.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        art.box(LI, x - 0.085, min(centres) - 0.17, x + 0.085, max(centres) + 0.17)
        if net == rail_net:
            art.box(LI, x - 0.085, rail_y, x + 0.085, (lo + hi) / 2)
        elif net in near:
            art.pad(net, x, near_y)
        else:
            art.pad(net, x, pin_y)

    # fingers and their gate runs
    fingers = [x + pitch / 2 for x in xs[:-1]]
    for x in fingers:
        art.box(POLY, x - l / 2, near_edge - s * 0.13, x + l / 2, far + s * 0.15)
    runs = []
    for index, net in enumerate(gates):
        if runs and runs[-1][0] == net:
            runs[-1][2] = index
        else:
            runs.append([net, index, index])
    contacts = []
    for net, first, last in runs:
        if first == last:
            choice = first if first == 0 else first + 1
        else:
            choice = (first + last + 1) // 2
        cx = xs[choice]
        left = min(fingers[first] - l / 2, cx - 0.135)
        right = max(fingers[last] + l / 2, cx + 0.135)
        art.box(POLY, left, far + s * 0.15, right, far + s * 0.49)
        art.box(LICON, cx - 0.085, gate_y - 0.085, cx + 0.085, gate_y + 0.085)
        art.box(LI, cx - 0.165, gate_y - 0.105, cx + 0.165, gate_y + 0.105)
        art.pad(net, cx, gate_y)
        contacts.append(cx)
    # npc encloses each poly licon by 0.1 um on every side (licon.15): 0.105
    # beyond the licon's far edge, at far + 0.405
    art.box(NPC, min(contacts) - 0.185, far + s * 0.13, max(contacts) + 0.185, far + s * 0.51)

    # implant, threshold and well
    implant = NSDM if nmos else PSDM
    start = rail_y + s * 0.33 if rail_y is not None and not local_rail else near_edge - s * 0.125
    art.box(implant, xs[0] - 0.27, start, xs[-1] + 0.27, far + s * 0.125)
    if kind.endswith("_lvt"):
        art.box(LVTN, xs[0] - 0.325, lo - 0.18, xs[-1] + 0.325, hi + 0.18)
    if local_rail:
        tap_implant = PSDM if nmos else NSDM
        x1, x2 = xs[0] - 0.145, xs[-1] + 0.145
        rail(art, rail_net, rail_y, x1, x2, tap_implant, well=False)
    if not nmos:
        art.box(NWELL, xs[0] - 0.325, far + s * 0.18, xs[-1] + 0.325,
                rail_y + s * (0.4 if not local_rail else -0.4) if rail_y is not None else near_edge - s * 0.18)
    return {"pin_y": pin_y, "gate_y": gate_y, "xs": xs, "far": far, "near": near_edge}


def rail(art, net, y, x1, x2, implant, well):
    """A tap strip with li and met1 on a grid row; every node on it is a pin of net."""
    art.box(TAP, x1, y - 0.205, x2, y + 0.205)
    art.box(LI, x1 + 0.0, y - 0.205, x2, y + 0.205)
    art.box(implant, x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    first = math.ceil((x1 + 0.2) / G)
    last = math.floor((x2 - 0.2) / G)
    group = []
    for k in range(first, last + 1):
        x = at(k)
        art.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        art.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        group.append((MET1, k, round(y / G)))
    art.pins[net].append(group)
    art.box(MET1, at(first) - 0.13, y - 0.16, at(last) + 0.13, y + 0.16, net)
    if well:
        art.box(NWELL, x1 - 0.45, y - 0.45, x2 + 0.45, y + 0.45)


# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

def resistor(art, x0, y, length, end_a, end_b):
    """sky130_fd_pr__res_high_po, 0.35 um wide, laid along x with a contact head at each end.

    A resistor off the grid has each head led down in li to a pad on the
    grid row below.
    """
    head = 2.08
    total = 2 * head + length
    art.box(POLY, x0, y - 0.175, x0 + total, y + 0.175)
    art.box(POLYRES, x0 + head, y - 0.175, x0 + head + length, y + 0.175)
    art.box(RPM, x0 - 0.2, y - 0.635, x0 + total + 0.2, y + 0.635)
    art.box(PSDM, x0 - 0.11, y - 0.285, x0 + total + 0.11, y + 0.285)
    art.box(NPC, x0 - 0.095, y - 0.27, x0 + total + 0.095, y + 0.27)
    # each head's licon runs from the body to 0.08 um short of the poly's end
    # (poly encloses it by 0.08, licon.8 asks 0.05), so npc encloses it by 0.175
    for start, net in ((x0, end_a), (x0 + total - head, end_b)):
        left, right = (start + 0.08, start + head) if start == x0 else (start, start + head - 0.08)
        art.box(LICON, left, y - 0.095, right, y + 0.095)
        art.box(LI, left - 0.08, y - 0.175, right + 0.08, y + 0.175)
        middle = at(round((start + head / 2 + 0.04) / G))
        row = at(math.floor(y / G + 1e-6))
        if row < y - 1e-6:
            art.box(LI, middle - 0.17, row - 0.17, middle + 0.17, y)
        art.pad(net, middle, row)


def capacitors(art, caps, y0, plate_net, landing_row):
    """MIM capacitors side by side on one met3 plate, each top plate led down on met4.

    caps: [(top net, size, x of capm's left edge, tab column)]. The plate
    reaches below the capms to a landing row of via2 nodes, and each met4 tab
    lands on met3 and met2 at a node far enough below the plate.
    """
    x1 = min(x for _, _, x, _ in caps) - PLATE
    x2 = max(x + size for _, size, x, _ in caps) + PLATE
    top = max(y0 + size for _, size, _, _ in caps) + PLATE
    bottom = at(landing_row) - 0.165
    art.box(MET3, x1, bottom, x2, top, plate_net)
    art.landings[plate_net].append([(MET2, k, landing_row) for k in range(math.ceil((x1 + 0.2) / G), math.floor((x2 - 0.2) / G) + 1)])
    tab_y = bottom - PLATE_CLEAR - 0.3
    tab_row = math.floor(tab_y / G)
    for net, size, x, column in caps:
        art.box(CAPM, x, y0, x + size, y0 + size)
        art.box(MET4, x + 0.2, y0 + 0.2, x + size - 0.2, y0 + size - 0.2)
        n = int((size - 0.8 - 0.2) / 0.4) + 1
        for i in range(n):
            for j in range(n):
                vx, vy = x + 0.4 + 0.4 * i, y0 + 0.4 + 0.4 * j
                art.box(VIA3, vx, vy, vx + 0.2, vy + 0.2)
        tab(art, net, at(column), at(tab_row), at(column), y0 + 0.2)
    return x1, bottom, x2, top


def tab(art, net, x, y, from_x, from_y):
    """met4 from a point of a top plate, across and then down, to a via stack at a grid node."""
    art.box(MET4, min(from_x, x) - 0.2, from_y - 0.2, max(from_x, x) + 0.2, from_y + 0.2)
    art.box(MET4, x - 0.2, min(y, from_y) - 0.2, x + 0.2, max(y, from_y) + 0.2)
    art.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    art.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25, net)
    art.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    art.box(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185, net)
    art.pins[net].append([(MET2, round(x / G), round(y / G))])


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Rows from the bottom: the vss rail, NMOS, a channel with the clock and
# tracking delay resistors, PMOS, and the vdd rail. Above the vdd rail sit the
# deep n-well of xofp1 and xofn1, each in its own p-well, and the clock, midp
# and tracking load capacitors. The switch, its boost PMOS in their own n-well
# on bootp, and the boost capacitor sit at the outer end of each half, so that
# topp and topn leave at the bottom edge toward the arrays, and vinp and vinn
# arrive at the top edge. The tracking switches of bits 4 and 2 sit just
# above the switch, on a short gate net, and their drains leave at the
# bottom edge beside topp.
# The half is drawn in its own coordinates below and then moved out by
# HALF_SHIFT columns, which leaves room on the centre line for the tracking
# logic.

RAIL_A = 0.0                  # vss
RAIL_B = at(19)               # vdd
ISLAND = at(9)                # bootp tap
HALF_SHIFT = 4                # columns, half and bank moved out from the centre
HOLE_RAIL = at(29)            # midp tap in the p-well
CAP_Y = 10.84                 # bottom of the load capacitors
CAP_LANDING = 23              # via2 row under their plates
BOOST = (-35.0, 1.8, 13.0)    # xcbp: left, bottom, size
BOOST_LANDING = 3

half = Artwork()

# NMOS row, from the centre outward
strip(half, "nfet", 2, 0.15, "vss g:off midp g:off vss", -16, "up", RAIL_A, "vss")
strip(half, "nfet_lvt", 2, 0.15, "vdd g:phib pgp", -19, "up", RAIL_A, "vss")
strip(half, "nfet", 1, 0.15, "qp g:gatep pgp", -22, "up", RAIL_A, "vss")
strip(half, "nfet", 2, 0.15, "basep g:sample pdp g:phi pgp", -26, "up", RAIL_A, "vss")
strip(half, "nfet", 2, 0.15, "vss g:hold basep g:hold vss g:hold basep g:hold vss", -32, "up", RAIL_A, "vss")
strip(half, "nfet", 0.42, 0.5, "vinp g:gatep basep", -36, "up", RAIL_A, "vss")

# switch: topp columns reach down, toward the array
strip(half, "nfet", 2, 0.15, "vinp g:gatep topp g:gatep vinp g:gatep topp g:gatep vinp g:gatep topp g:gatep vinp g:gatep topp",
      -45, "up", RAIL_A, "vss", near=("topp",))

# tracking switches, in the channel over the switch
# Their body is the substrate, tied at the vss rail below. The rail rows
# passed here only place the strips and draw no tap.
strip(half, "nfet", 1, 0.15, "trackp4 g:gatep vinp", -37, "down", at(12), "vss")
strip(half, "nfet", 0.42, 0.15, "vinp g:gatep trackp2", -34, "down", at(11), "vss")

# PMOS row
strip(half, "pfet", 2, 0.15, "vdd g:off midp", -13, "down", RAIL_B, "vdd")
strip(half, "pfet", 2, 0.15, "vdd g:phi pup g:holdb pgp", -17, "down", RAIL_B, "vdd")
strip(half, "pfet", 1, 0.15, "basep g:phib qp", -21, "down", RAIL_B, "vdd")

# boost PMOS in their own n-well, tied to bootp
strip(half, "pfet", 2, 0.15, "vdd g:gatep bootp g:pgp gatep g:pgp bootp", -45, "up", ISLAND, "bootp", local_rail=True)

# xofp1 in its p-well, tied to midp. Its fingers are drawn in pairs around
# a shared source, so that each drain is an outer column of its own. The
# drains then have the area and perimeter of the schematic's single finger,
# whose junction to midp holds gatep - midp within 1.95 V as midp falls;
# with shared drains that junction is half as large and the drop reached
# 1.97 V at ss.
pairs = [strip(half, "nfet_lvt", 2, 0.15, "gatep g:vdd midp g:vdd gatep", first, "down", HOLE_RAIL, "midp")
         for first in (-5, -9, -13, -17)]
hole = {"xs": [pairs[-1]["xs"][0], pairs[0]["xs"][-1]], "far": pairs[0]["far"]}
rail(half, "midp", HOLE_RAIL, hole["xs"][0] - 0.145, hole["xs"][-1] + 0.145, PSDM, well=False)

# boost capacitor: plate on basep, reached from below; top plate led to the bootp tap
left, bottom, size = BOOST
half.box(CAPM, left, bottom, left + size, bottom + size)
plate_bottom = at(BOOST_LANDING) - 0.165
half.box(MET3, left - PLATE, plate_bottom, left + size + PLATE, bottom + size + PLATE, "basep")
half.landings["basep"].append([(MET2, k, BOOST_LANDING) for k in range(math.ceil((left + 0.2) / G), math.floor((left + size - 0.2) / G) + 1)])
half.box(MET4, left + 0.2, bottom + 0.2, left + size - 0.2, bottom + size - 0.2)
for i in range(int((size - 1.0) / 0.4) + 1):
    for j in range(int((size - 1.0) / 0.4) + 1):
        half.box(VIA3, left + 0.4 + 0.4 * i, bottom + 0.4 + 0.4 * j, left + 0.6 + 0.4 * i, bottom + 0.6 + 0.4 * j)
tab(half, "bootp", at(-44), RAIL_B, left + size - 0.3, RAIL_B)

# ports at the edges
half.pins["topp"].append([(MET2, -41, -1)])
half.pins["trackp4"].append([(MET2, -39, -1)])
half.pins["trackp2"].append([(MET2, -37, -1)])
half.pins["vinp"].append([(MET2, -46, 33)])

half = half.moved(-HALF_SHIFT)
hole["xs"] = [x - at(HALF_SHIFT) for x in hole["xs"]]
other = half.mirror(mirrored)

# clock-phase logic on the centre line
centre = Artwork()
strip(centre, "nfet", 1, 0.15, "phib g:sample_in vss g:phib phi", -9, "up", RAIL_A, "vss")
strip(centre, "nfet", 0.42, 0.15, "vss g:phi dly", -5, "up", RAIL_A, "vss")
strip(centre, "nfet", 1, 0.15, "vss g:dly phid g:dly vss g:phid hold g:phid vss g:hold holdb g:hold vss", -2, "up", RAIL_A, "vss")
strip(centre, "nfet", 1, 0.15, "off g:sample_in vss g:phi off", 6, "up", RAIL_A, "vss")
strip(centre, "pfet", 2, 0.15, "phib g:sample_in vdd g:phib phi", -10, "down", RAIL_B, "vdd")
strip(centre, "pfet", 0.84, 0.15, "vdd g:phi dly", -6, "down", RAIL_B, "vdd")
strip(centre, "pfet", 2, 0.15, "vdd g:dly phid g:dly vdd g:phid hold g:phid vdd g:hold holdb g:hold vdd", -3, "down", RAIL_B, "vdd")
strip(centre, "pfet", 2, 0.15, "vdd g:sample_in offm g:phi off g:phi offm g:sample_in vdd", 5, "down", RAIL_B, "vdd")
resistor(centre, -5.83, at(7), 7.5, "sample", "sample_in")

# tracking logic: nor(sample_in, hdl) beside the sample_in end of the clock
# resistor, and its inverter on the other side
strip(centre, "nfet", 1, 0.15, "trkb g:sample_in vss g:hdl trkb", 12, "up", RAIL_A, "vss")
strip(centre, "pfet", 0.42, 0.15, "vdd g:sample_in trm g:hdl trkb", 12, "down", RAIL_B, "vdd")
strip(centre, "nfet", 1, 0.15, "tracking g:trkb vss g:trkb tracking", -14, "up", RAIL_A, "vss")
strip(centre, "pfet", 2, 0.15, "vdd g:trkb tracking", -14, "down", RAIL_B, "vdd")

# The holdb delay resistor runs along the channel above the clock resistor,
# with its hdl end near the nor, and stops short of the tracking switches.
# It sits between grid rows: Magic widens its resistor mask to 1.27 um and
# wants 0.4 um from there to other poly, which leaves only this height
# between the gates of the NMOS and PMOS rows of the halves.
resistor(centre, -16.2, 4.37, 25, "holdb", "hdl")

plate = capacitors(centre, [("trkb", 2, -8.68, -16), ("phid", 4, -5.84, -7), ("off", 3, -1.0, 2),
                            ("phib", 2, 2.84, 9), ("hdl", 3, 5.68, 14)], CAP_Y, "vss", CAP_LANDING)
centre.pins["sample"].append([(MET2, 0, -1)])
centre.pins["tracking"].append([(MET2, -2, -1)])

# load capacitors beside the deep n-well, moved out with the half and mirrored
bank = Artwork()
bank_plate = capacitors(bank, [("phi", 4, -20.52, -40), ("dly", 4, -15.68, -30), ("midp", 3, -10.84, -20)], CAP_Y, "vss", CAP_LANDING)
bank = bank.moved(-HALF_SHIFT)
centre.add(bank)
centre.add(bank.mirror(lambda net: {"phi": "hold", "dly": "holdb", "midp": "midn"}.get(net, net)))

# Bottom plates closer than 1.2 um must be one, so the bank plates are
# joined to the centre plate.
inner = bank_plate[2] - at(HALF_SHIFT)
centre.box(MET3, inner, plate[1], -inner, plate[3], "vss")

# deep n-well under both p-wells, its ring merged with the vdd rail's n-well
hole_x1, hole_x2 = hole["xs"][0] - 0.145 - WELL_DIFF, hole["xs"][-1] + 0.145 + WELL_DIFF
hole_y1 = hole["far"] - WELL_DIFF
hole_y2 = HOLE_RAIL + 0.205 + WELL_DIFF
deep = db.DBox(hole_x1 - RING_IN, hole_y1 - RING_IN, -hole_x1 + RING_IN, hole_y2 + RING_IN)
centre.box(DNWELL, deep.left, deep.bottom, deep.right, deep.top)
ring = db.Region(db.Box(db.DBox(deep.left - RING_OUT, deep.bottom - RING_OUT, deep.right + RING_OUT, deep.top + RING_OUT).to_itype(0.001)))
for sign in (1, -1):
    x1, x2 = sorted((sign * hole_x1, sign * hole_x2))
    ring -= db.Region(db.Box(db.DBox(x1, hole_y1, x2, hole_y2).to_itype(0.001)))

# rails across the cell
span = BOOST[0] - at(HALF_SHIFT) - PLATE - 0.3
rails = Artwork()
rail(rails, "vss", RAIL_A, span, -span, PSDM, well=False)
rail(rails, "vdd", RAIL_B, at(-22 - HALF_SHIFT) - 0.3, at(22 + HALF_SHIFT) + 0.3, NSDM, well=True)
centre.add(rails)

art = Artwork()
art.add(half)
art.add(other)
art.add(centre)


# ------------------------------------------------------------------------------
# Router
# ------------------------------------------------------------------------------
# A maze router on the grid: met1 and met2 on every node, met3 on every
# second node both ways. A node is free for a net when a via pad there keeps
# its spacing from all metal of other nets. Bottom plates keep met3 of every
# net out to PLATE_CLEAR. The P half is routed first with each path mirrored
# at once, so that both halves get the same wiring; its clock nets meet their
# mirror images on the centre line, where the logic then joins them.

LAYERS = (MET1, MET2, MET3)
SPACE = {MET1: 0.14, MET2: 0.14, MET3: 0.3}
PAD = {MET1: (0.13, 0.16), MET2: (0.16, 0.13), MET3: (0.165, 0.165)}
VIA2_PAD = (0.14, 0.185)
STEP = {MET1: (1.5, 1.0), MET2: (1.0, 1.5), MET3: (0.8, 0.8)}
VIA_COST = 2.0
EXTENT = (-80 - HALF_SHIFT, 80 + HALF_SHIFT, -2, 34)

blocked = {}
via2_blocked = {}


class Unroutable(Exception):
    def __init__(self, net):
        super().__init__(net)
        self.net = net


def block(net, shape, everyone=False):
    """Marks the nodes near a shape. Near met3 and via2 pads, which are larger
    than the grid allows beside each other, the shape's own net is kept out
    too, unless the node lies on the shape."""
    layer, x1, y1, x2, y2 = shape
    maps = [(blocked[layer], PAD[layer], SPACE[layer], layer == MET3)]
    if layer == MET2:
        maps.append((via2_blocked, VIA2_PAD, SPACE[MET2], True))
    if everyone:
        maps = [(blocked[MET3], PAD[MET3], PLATE_CLEAR, True)]
    for table, (half_x, half_y), space, strict in maps:
        mx, my = half_x + space, half_y + space
        for ix in range(math.floor((x1 - mx) / G), math.ceil((x2 + mx) / G) + 1):
            for iy in range(math.floor((y1 - my) / G), math.ceil((y2 + my) / G) + 1):
                x, y = ix * G, iy * G
                if x1 - mx + 1e-6 < x < x2 + mx - 1e-6 and y1 - my + 1e-6 < y < y2 + my - 1e-6:
                    inside = x1 - 1e-6 <= x <= x2 + 1e-6 and y1 - 1e-6 <= y <= y2 + 1e-6
                    if everyone:
                        table[ix, iy].add("*")
                    elif strict and not inside:
                        table[ix, iy].add(("near", net))
                    else:
                        table[ix, iy].add(net)


def free(net, node):
    layer, ix, iy = node
    if not (EXTENT[0] <= ix <= EXTENT[1] and EXTENT[2] <= iy <= EXTENT[3]):
        return False
    if layer == MET3 and (ix % 2 or iy % 2):
        return False
    return not (blocked[layer].get((ix, iy), set()) - {net})


def via2_free(net, ix, iy):
    return not (via2_blocked.get((ix, iy), set()) - {net})


def neighbours(node):
    layer, ix, iy = node
    step = 2 if layer == MET3 else 1
    horizontal, vertical = STEP[layer]
    for dx, dy, cost in ((step, 0, horizontal), (-step, 0, horizontal), (0, step, vertical), (0, -step, vertical)):
        yield (layer, ix + dx, iy + dy), cost * step
    index = LAYERS.index(layer)
    for other in LAYERS[max(0, index - 1):index + 2]:
        if other != layer:
            yield (other, ix, iy), VIA_COST


def search(net, sources, targets, allowed):
    """Cheapest path from any source node to any target node."""
    xs = [ix for _, ix, _ in targets]
    ys = [iy for _, _, iy in targets]
    box = (min(xs), max(xs), min(ys), max(ys))

    def guess(node):
        _, ix, iy = node
        return 0.8 * (max(box[0] - ix, 0, ix - box[1]) + max(box[2] - iy, 0, iy - box[3]))

    queue = [(guess(node), 0.0, node) for node in sources]
    heapq.heapify(queue)
    cost = {node: 0.0 for node in sources}
    came = {}
    while queue:
        _, spent, node = heapq.heappop(queue)
        if spent > cost.get(node, 1e18):
            continue
        if node in targets:
            path = [node]
            while path[-1] in came:
                path.append(came[path[-1]])
            return path[::-1]
        for following, step in neighbours(node):
            if {node[0], following[0]} == {MET2, MET3} and not via2_free(net, node[1], node[2]):
                continue
            if not allowed(following):
                continue
            total = spent + step
            if total < cost.get(following, 1e18):
                cost[following] = total
                came[following] = node
                heapq.heappush(queue, (total + guess(following), total, following))
    return None


def draw_path(art, net, path):
    for a, b in zip(path, path[1:]):
        if a[0] == b[0]:
            half_width = 0.15 if a[0] == MET3 else 0.07
            x1, x2 = sorted((at(a[1]), at(b[1])))
            y1, y2 = sorted((at(a[2]), at(b[2])))
            art.box(a[0], x1 - half_width, y1 - half_width, x2 + half_width, y2 + half_width, net)
        else:
            x, y = at(a[1]), at(a[2])
            lower, upper = sorted((a[0], b[0]), key=LAYERS.index)
            if lower == MET1:
                art.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                art.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)
                art.box(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13, net)
            else:
                art.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                art.box(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185, net)
                art.box(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165, net)


def land(art, net, node):
    """A via2 from a met2 node up to the bottom plate above it."""
    x, y = at(node[1]), at(node[2])
    art.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    art.box(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185, net)


def connect(art, net, groups, landings, allowed, join_axis=False):
    """Joins the groups of a net, then its landing row and, if asked, the centre line."""
    shapes_before = len(art.boxes)
    groups = [set(group) for group in groups if group]
    if not groups:
        return []
    tree = set(groups[0])
    pending = groups[1:]
    routed = []
    goals = [("group", group) for group in pending]
    for group in landings:
        goals.append(("landing", set(node for node in group if via2_free(net, node[1], node[2]))))
    if join_axis:
        goals.append(("axis", None))
    for kind, group in goals:
        if kind == "axis":
            if any(ix == 0 for _, ix, _ in tree):
                continue
            group = {(layer, 0, iy) for layer in (MET1, MET2) for iy in range(EXTENT[2], EXTENT[3] + 1)
                     if free(net, (layer, 0, iy))}
        if kind == "group" and group & tree:
            tree |= group
            continue
        path = search(net, tree, group, allowed)
        if path is None:
            raise Unroutable(net)
        routed.append(path)
        tree |= set(path) | (group if kind == "group" else set())
        if kind == "landing":
            land(art, net, path[-1])
    for path in routed:
        draw_path(art, net, path)
    for shape in art.boxes[shapes_before:]:
        if shape[0] in LAYERS:
            block(net, shape)
    return routed


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def mirror_node(node):
    return (node[0], -node[1], node[2])


def mirrored_path(path):
    return [mirror_node(node) for node in path]


rail_groups = {net: groups for net, groups in rails.pins.items()}
trees = defaultdict(set)
base = art


def route_half(net, groups, landings, axis_nodes=None):
    """Routes a net of the P half with every step checked and drawn in the N half too."""
    twin = mirrored(net)

    def allowed(node):
        return node[1] <= 0 and free(net, node) and free(twin, mirror_node(node))

    if axis_nodes:
        groups = groups + [axis_nodes]
    paths = connect(art, net, groups, landings, allowed)
    image = Artwork()
    for path in paths:
        draw_path(image, twin, mirrored_path(path))
    ends = {node for group in landings for node in group}
    for path in paths:
        if path[-1] in ends:
            land(image, twin, mirror_node(path[-1]))
    art.add(image)
    for shape in image.boxes:
        if shape[0] in LAYERS:
            block(twin, shape)
    for path in paths:
        trees[net] |= set(path)
        trees[twin] |= set(mirrored_path(path))


def route_centre(net, groups, landings, join_axis=False):
    paths = connect(art, net, groups, landings, lambda node: free(net, node), join_axis)
    for path in paths:
        trees[net] |= set(path)


def route_all(orders):
    """Routes every net from a clean start, in the order given."""
    global art, blocked, via2_blocked, trees
    art = Artwork()
    art.add(base)
    blocked = {layer: defaultdict(set) for layer in LAYERS}
    via2_blocked = defaultdict(set)
    trees = defaultdict(set)
    for net, shapes in art.metal.items():
        for shape in shapes:
            block(net, shape, everyone=shape[0] == MET3 and shape[3] - shape[1] > 2)
    for net, groups in art.pins.items():
        for group in groups:
            for layer, ix, iy in group:
                blocked[layer][ix, iy].add(net)

    # P-half nets first, then the logic, whose clock nets reach the centre
    # line, then the P half's clock pins to those nodes on the centre line
    for net in orders["local"]:
        route_half(net, list(half.pins.get(net, [])) + list(centre.pins.get(net, [])), half.landings.get(net, []))
    for net in orders["centre"]:
        route_centre(net, list(centre.pins.get(net, [])), centre.landings.get(net, []), join_axis=net in SHARED)
    for net in orders["clock"]:
        axis = {node for node in trees[net] | {n for g in centre.pins.get(net, []) for n in g} if node[1] == 0}
        route_half(net, list(half.pins.get(net, [])), [], axis_nodes=axis)
    for net in ("vdd", "vss"):
        route_half(net, list(half.pins.get(net, [])) + rail_groups[net], half.landings.get(net, []))
        route_centre(net, list(centre.pins.get(net, [])) + rail_groups[net], centre.landings.get(net, []))


# A net that finds no way moves to the front of its list, and all is routed
# again.
orders = {"local": ["topp", "trackp4", "trackp2", "vinp", "gatep", "bootp", "basep", "pgp", "qp", "midp"],
          "centre": ["sample_in", "dly", "phid", "offm", "phib", "phi", "hold", "holdb", "off", "sample",
                     "hdl", "trkb", "tracking"],
          "clock": ["phi", "phib", "hold", "holdb", "off", "sample"]}
failed = None
for attempt in range(40):
    try:
        route_all(orders)
        break
    except Unroutable as failure:
        failed = failure.net
        for order in orders.values():
            if failed in order:
                order.remove(failed)
                order.insert(0, failed)
else:
    sys.exit(f"sampler.py: no routing found, last failed on {failed}")


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("sampler")
for layer, x1, y1, x2, y2 in art.boxes:
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
cell.shapes(layout.layer(*NWELL)).insert(ring)

# n-wells of one net closer than their 1.27 um spacing are joined
wells = layout.layer(*NWELL)
joined = db.Region(cell.shapes(wells)).merged().sized(640).sized(-640)
cell.shapes(wells).clear()
cell.shapes(wells).insert(joined)
for layer in (NSDM, PSDM, LVTN, MET1, MET2, MET3, MET4, LI, DIFF):
    index = layout.layer(*layer)
    merged = db.Region(cell.shapes(index)).merged()
    if layer in (NSDM, PSDM, LVTN):
        merged = merged.sized(200).sized(-200)
    cell.shapes(index).clear()
    cell.shapes(index).insert(merged)

# port labels
for net in PORTS:
    if net in ("vdd", "vss"):
        layer, ix, iy = rail_groups[net][0][0]
    else:
        layer, ix, iy = (half.pins.get(net) or other.pins.get(net) or centre.pins.get(net))[-1][0]
    cell.shapes(layout.layer(*LABEL[layer])).insert(db.DText(net, at(ix), at(iy)))

# Gate contacts of neighbouring strips can face each other closer than the
# 0.27 um spacing of NPC, which asks for such shapes to be merged.
npc = layout.layer(*NPC)
shapes_npc = db.Region(cell.shapes(npc))
merged = shapes_npc.sized(135).merged().sized(-135)
cell.shapes(npc).clear()
cell.shapes(npc).insert(merged)

# The kit's periphery rule licon.15 (npc encloses every poly licon by 0.1 um)
# is not in the deck that sign-off runs, so the drawing refuses to break it.
poly_licon = db.Region(cell.begin_shapes_rec(layout.layer(*LICON))) & db.Region(cell.begin_shapes_rec(layout.layer(*POLY)))
short = merged.enclosing_check(poly_licon, round(0.1 / layout.dbu))
bare = poly_licon - merged
if not short.is_empty() or not bare.is_empty():
    places = [str(pair.second.bbox().center().to_dtype(layout.dbu)) for pair in short.each()]
    places += [str(polygon.bbox().center().to_dtype(layout.dbu)) for polygon in bare.each()]
    sys.exit(f"sampler: npc encloses {len(places)} poly licons by less than 0.1 um (licon.15), at {', '.join(places[:4])}")

box = cell.dbbox()
out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sampler.gds")
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
print(f"sampler: {box.width():.2f} x {box.height():.2f} um, routed at attempt {attempt + 1}")
