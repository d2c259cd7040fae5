# ==============================================================================
# comparator.py : comparator layout drawn with klayout.db
# ==============================================================================

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Every device of analog/comparator.spice, placed by row and slot. Rows count
# from the bottom. Slot 0 is centred on the cell's axis, negative slots are
# packed to its left and positive ones to its right, drawn mirrored, so the
# devices at -n and +n are mirror images. A device at ±n is drawn twice at
# half width, at -n and +n. Devices whose fingers are of one width and that
# share a slot share one diffusion, in table order. Fingers count per drawn
# copy.

TABLE = """
name     type      w     l     fingers  d      g      s      row  slot
xin1     nfet      14    0.5   8        fp     inp    tail1  1     0
xin2     nfet      14    0.5   8        fn     inn    tail1  1     0
xtail1   nfet      2     0.15  1        tail1  clkd   vss    1    ±1

xpre1    pfet      0.5   0.25  1        fp     clkd   vdd    2    -1
xpre2    pfet      0.5   0.25  1        fn     clkd   vdd    2    +1

xhead    pfet      5     0.15  4        head   rst    vdd    3     0
xlatp1   pfet      4.5   0.15  3        outp   outn   head   3    -1
xlatp2   pfet      4.5   0.15  3        outn   outp   head   3    +1
xsetp1   pfet_lvt  1     0.35  1        setb   outp   vdd    3    -2
xrstp3   pfet_lvt  1     0.35  1        rstb   outn   vdd    3    +2
xsetp2   pfet      0.5   0.15  1        setb   clkd   vdd    3    -3
xrstp4   pfet      0.5   0.15  1        rstb   clkd   vdd    3    +3
xqp1     pfet      2     0.15  2        q      setb   vdd    3    -4
xqbp1    pfet      2     0.15  2        qb     rstb   vdd    3    +4
xqp2     pfet      1     0.15  1        q      qb     vdd    3    -5
xqbp2    pfet      1     0.15  1        qb     q      vdd    3    +5
xsip     pfet      2     0.15  2        seti   setb   vdd    3    -6
xrip     pfet      2     0.15  2        rsti   rstb   vdd    3    +6

xlatn1   nfet      2     0.15  1        outp   outn   tail2  4    -1
xlatn2   nfet      2     0.15  1        outn   outp   tail2  4    +1
xshare   nfet_lvt  2     0.15  1        outp   rst    outn   4    ±2
xmid1    nfet      4     0.3   2        outp   fp     tail2  4    -1
xmid2    nfet      4     0.3   2        outn   fn     tail2  4    +1
xkeeps1  nfet      0.42  0.15  1        outp   rst    keep   4    -4
xkeeps2  nfet      0.42  0.15  1        outn   rst    keep   4    +4
xsetn1   nfet      0.8   0.15  1        setm   outp   vss    4    -5
xrstn3   nfet      0.8   0.15  1        rstn   outn   vss    4    +5
xsetn2   nfet      1     0.15  1        setb   clkd   setm   4    -6
xrstn4   nfet      1     0.15  1        rstb   clkd   rstn   4    +6
xtail2   nfet      1.5   0.15  1        tail2  clkd   vss    4    ±7
xqn1     nfet      2     0.15  1        qm     setb   vss    4    -8
xqbn1    nfet      2     0.15  1        qbm    rstb   vss    4    +8
xqn2     nfet      2     0.15  1        q      qb     qm     4    -8
xqbn2    nfet      2     0.15  1        qb     q      qbm    4    +8
xsin     nfet      1.5   0.3   1        seti   setb   vss    4    -9
xqba     nfet      1.5   0.15  1        qb     seti   vss    4    -9
xrin     nfet      1.5   0.3   1        rsti   rstb   vss    4    +9
xqa      nfet      1.5   0.15  1        q      rsti   vss    4    +9

xkeepu   nfet      0.65  4     1        vdd    rst    keep   5     0
xkeepd   nfet      0.65  11.5  1        keep   keep   keepn  5     0
xkeepe   nfet      0.65  0.15  1        keepn  rst    vss    5     0
xbuf1n   nfet      1.3   0.15  2        clkb   clki   vss    5    -2
xbuf2n   nfet      1     0.15  2        clkd   clkb   vss    5    -3
xrstn2   nfet      1     0.15  2        rst    clkd   vss    5    -4
xrstn1   nfet      1.3   0.15  2        rst    clki   vss    5    -1

xbuf1p   pfet      0.42  0.15  1        clkb   clki   vdd    6    -1
xbuf2p   pfet      8     0.15  8        clkd   clkb   vdd    6    -2
xrstp2   pfet      2     0.15  2        rst    clkd   rstm   6    -3
xrstp1   pfet      2     0.15  2        rstm   clki   vdd    6    -4

xrclk1   res_po    0.33  10    1        clk    -      clkr   6    +1
xrclk2   res_po    0.33  9.3   1        clkr   -      clki   6    +1
"""

# Input pair finger by finger from the left: A is xin1, B is xin2 and D a
# dummy. Each AA or BB shares its drain, and the order is a common centroid
# that the mirror turns into its complement, so that the fp and fn drains
# are mirror images. Every finger has its own gate contact, so that a finger
# and its mirror image differ only in the track that they reach.

PAIR = {"A": "xin1", "B": "xin2"}
PATTERN = "DBBAAAABBAABBBBAAD"

# Nets that the mirror exchanges. The first of each pair is routed on the left.

MIRROR = {"fp": "fn", "outp": "outn", "setb": "rstb", "setm": "rstn", "q": "qb", "qm": "qbm", "seti": "rsti", "inp": "inn"}
LEFT = set(MIRROR)
MIRROR.update({right: left for left, right in list(MIRROR.items())})

# These pairs take the innermost tracks of each row, which keeps their stubs
# short.

QUIET = [("outp", "outn"), ("fp", "fn")]

# Rails and rows from the bottom. A row grows away from the rail beside it,
# and its wires run in the channel on its far side. The clock buffer's rows
# (5 and 6) sit between the input stage and the latch, so that clkd and rst
# reach both over half the height.

STACK = [("rail", "vss"), ("row", 1), ("row", 2), ("rail", "vdd"), ("row", 6), ("row", 5),
         ("rail", "vss"), ("row", 4), ("row", 3), ("rail", "vdd")]

PORTS = ["inp", "inn", "clk", "q", "qb", "vdd", "vss"]

# ------------------------------------------------------------------------------
# Layers and rules, in um
# ------------------------------------------------------------------------------

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
NPC, NSDM, PSDM, LVTN, POLYRES = (95, 20), (93, 44), (94, 20), (125, 44), (66, 13)
LI, MCON, MET1, VIA1, MET2, VIA2, MET3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5)}

DIFF_Y = 0.5        # diffusion edge from the rail's centre
GAP = 0.28          # between device outlines
STEP = 0.43         # from a diffusion column to a gate contact beside it
TRACK = 0.42        # met2 track pitch
MIDDLE = 0.72       # between the outermost tracks of two facing rows
SPINE = 0.7         # met3 spine pitch
VIA_END = 0.185     # half length of a via pad along its track
TWIST = 0.5         # crossover of a twisted pair, either side of the axis
AXIS = 1.0          # from the axis to the first device where no group sits on it
CLEAR = {6: 3.6}    # the same in rows that the input pair's spines cross
APPROACH = 1.2      # more room between a quiet pair and a spine drawn on one side only


def grid(value):
    return round(value / 0.005) * 0.005


def mirrored(net):
    return MIRROR.get(net, net)


# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------

class Device:
    def __init__(self, line):
        name, kind, w, l, fingers, d, g, s, row, slot = line.split()
        self.name, self.kind, self.d, self.g, self.s = name, kind, d, g, s
        self.w, self.l, self.fingers, self.row = float(w), float(l), int(fingers), int(row)
        self.split = slot.startswith("±")
        self.slot = int(slot.lstrip("±"))
        self.rail = "vdd" if kind.startswith("pfet") else "vss"

    def copy(self, side):
        """The copy drawn at one side of a split device, half as wide, with nets mirrored on the right."""
        twin = Device.__new__(Device)
        twin.__dict__.update(self.__dict__)
        twin.w, twin.slot = self.w / 2, side * self.slot
        if side > 0:
            twin.d, twin.g, twin.s = mirrored(self.d), mirrored(self.g), mirrored(self.s)
        return twin


DEVICES = [Device(line) for line in TABLE.strip().splitlines()[1:] if line.strip()]
BY_NAME = {device.name: device for device in DEVICES}

# groups of devices drawn in one diffusion: (row, slot): [devices]
groups = defaultdict(list)
for device in DEVICES:
    for copy in ([device.copy(-1), device.copy(+1)] if device.split else [device]):
        groups[copy.row, copy.slot].append(copy)

# a net that only one group uses, and only on diffusion, needs no contact
users = defaultdict(set)
for key, members in groups.items():
    for device in members:
        users[device.d].add(key)
        users[device.s].add(key)
        if device.g != "-":
            users[device.g].add((key, "gate"))


def internal(net, key):
    return users[net] == {key} and net not in PORTS


# ------------------------------------------------------------------------------
# Drawing a group
# ------------------------------------------------------------------------------
# Each group is drawn in its row's frame, x along the row from its left edge
# and y away from the rail, as (layer, x1, y1, x2, y2) boxes and pins
# (net, x, y where its met1 stub may start).

def contacts(x, bottom, top):
    """Licons up a diffusion column and the li strip over them; returns shapes and the top licon's bottom."""
    number = max(1, int((top - bottom - 0.29) / 0.34 + 1e-6) + 1)
    start = grid((bottom + top) / 2 - (0.34 * number - 0.17) / 2)
    shapes = [(LICON, x - 0.085, start + 0.34 * k, x + 0.085, start + 0.34 * k + 0.17) for k in range(number)]
    shapes.append((LI, x - 0.085, start - 0.085, x + 0.085, start + 0.34 * number - 0.085))
    return shapes, start + 0.34 * (number - 1)


def gate_contact(x, y, half_width=0.135):
    """Poly pad with licon, npc, li and mcon; y is the licon's bottom."""
    return [(POLY, x - half_width, y - 0.08, x + half_width, y + 0.25),
            (LICON, x - 0.085, y, x + 0.085, y + 0.17),
            (NPC, x - 0.185, y - 0.1, x + 0.185, y + 0.27),
            (LI, x - 0.165, y - 0.02, x + 0.165, y + 0.19),
            (MCON, x - 0.085, y, x + 0.085, y + 0.17)]


def strip(key, members):
    """One multi-finger device, or single-finger devices in series on one diffusion."""
    first = members[0]
    width = first.w / first.fingers
    if len(members) == 1:
        nets = [first.s if k % 2 == 0 else first.d for k in range(first.fingers + 1)]
        fingers = [(first, 0)] * first.fingers
    else:
        if any(device.w / device.fingers != width for device in members):
            sys.exit(f"comparator.py: devices in row {key[0]} slot {key[1]} must have fingers of one width")
        # start where the first device ends on a net of the second
        following = {members[1].d, members[1].s}
        ends_on_start = first.fingers % 2 == 0
        nets = [first.s if (first.s in following) == ends_on_start else first.d]
        fingers = []
        for index, device in enumerate(members):
            if nets[-1] not in (device.d, device.s):
                sys.exit(f"comparator.py: {device.name} shares no net with the device before it")
            for _ in range(device.fingers):
                nets.append(device.s if nets[-1] == device.d else device.d)
                fingers.append((device, index))
    bottom, top = DIFF_Y, DIFF_Y + width

    columns = [0.0]
    for device, _ in fingers:
        columns.append(columns[-1] + device.l + 0.28)

    # gate contacts: over a long finger, else over a rail column of the
    # device, else beside the diffusion's end
    gates, indexes = [], defaultdict(list)
    for position, (device, group) in enumerate(fingers):
        indexes[group].append(position)
    for group, positions in indexes.items():
        device = fingers[positions[0]][0]
        own = range(positions[0], positions[-1] + 2)
        shared = {positions[0]} - {0} | {positions[-1] + 1} - {len(columns) - 1}
        railed = [k for k in own if nets[k] == device.rail and k not in shared]
        if len(positions) == 1 and device.l >= 0.6:
            x = columns[positions[0]] + 0.14 + device.l / 2
        elif key[1] == 0 and len(railed) > 1:
            # a device on the axis takes a contact at each end, so that its
            # gate couples alike to both nets of a pair
            gates.append((device, positions, columns[railed[0]]))
            x = columns[railed[-1]]
        elif railed:
            x = columns[railed[0]]
        elif positions[-1] == len(fingers) - 1:
            x = columns[-1] + STEP
        elif positions[0] == 0:
            x = columns[0] - STEP
        else:
            sys.exit(f"comparator.py: no room for the gate contact of {device.name}")
        gates.append((device, positions, x))
    shift = 0.145 + max(0, -min(x for _, _, x in gates) - 0.04)
    columns = [x + shift for x in columns]
    gates = [(device, positions, x + shift) for device, positions, x in gates]

    shapes = [(DIFF, columns[0] - 0.145, bottom, columns[-1] + 0.145, top)]
    pins = []
    for net, x in zip(nets, columns):
        if internal(net, key):
            continue
        found, upper = contacts(x, bottom, top)
        shapes += found
        if net == first.rail:
            shapes.append((LI, x - 0.085, 0, x + 0.085, bottom + width / 2))
        else:
            shapes.append((MCON, x - 0.085, upper, x + 0.085, upper + 0.17))
            pins.append((net, x, upper - 0.06))
    for device, positions, x in gates:
        left = columns[positions[0]] + 0.14
        right = columns[positions[-1]] + 0.14 + device.l
        for position in positions:
            shapes.append((POLY, columns[position] + 0.14, bottom - 0.13, columns[position] + 0.14 + device.l, top + 0.16))
        shapes.append((POLY, min(left, x - 0.135), top + 0.16, max(right, x + 0.135), top + 0.49))
        shapes += gate_contact(x, top + 0.24)
        pins.append((device.g, x, top + 0.18))

    # implant up to the group's own top, clear of its gate contacts
    outline = max([columns[-1] + 0.145] + [x + 0.185 for _, _, x in gates])
    shapes.append((NSDM if first.kind.startswith("nfet") else PSDM, -GAP / 2, 0.33, outline + GAP / 2, top + 0.125))
    if first.kind.endswith("_lvt"):
        shapes.append((LVTN, columns[0] - 0.325, bottom - 0.18, columns[-1] + 0.325, top + 0.18))
    return shapes, pins, outline


def input_pair(first, second):
    """The interdigitated input pair with its dummies."""
    owners = {"A": first, "B": second}
    if (first.l, first.w / first.fingers, first.s) != (second.l, second.w / second.fingers, second.s) \
            or PATTERN.count("A") != first.fingers or PATTERN.count("B") != second.fingers:
        sys.exit("comparator.py: the input pair's table rows do not fit its finger pattern")
    tail, pitch, width = first.s, first.l + 0.3, first.w / first.fingers
    bottom = 0.8
    top = bottom + width
    columns = [0.145 + pitch * k for k in range(len(PATTERN) + 1)]
    fingers = [x + pitch / 2 for x in columns[:-1]]
    middle = len(PATTERN) // 2
    shapes = [(DIFF, columns[0] - 0.145, bottom, columns[-1] + 0.145, top),
              (LI, columns[0] - 0.085, 0.38, columns[-1] + 0.085, 0.55)]
    pins = []

    # source and drain columns; tail1 columns meet on an li bus under the pair
    for k, x in enumerate(columns):
        found, upper = contacts(x, bottom, top)
        shapes += found
        if k % 2 or k in (0, len(PATTERN)):
            shapes.append((LI, x - 0.085, 0.38, x + 0.085, bottom + width / 2))
            if k in (middle - 2, middle + 2):
                shapes.append((MCON, x - 0.085, upper, x + 0.085, upper + 0.17))
                pins.append((tail, x, upper - 0.06))
            continue
        left, right = PATTERN[k - 1], PATTERN[k]
        if left != right or left not in owners:
            sys.exit(f"comparator.py: the drain column {k} of the input pair lies between {left} and {right}")
        shapes.append((MCON, x - 0.085, upper, x + 0.085, upper + 0.17))
        pins.append((owners[left].d, x, upper - 0.06))

    # fingers, each with a contact above the diffusion; dummies tied to tail1
    for k, owner in enumerate(PATTERN):
        x = fingers[k]
        shapes += [(POLY, x - first.l / 2, bottom - 0.13, x + first.l / 2, top + 0.67),
                   (LICON, x - 0.085, top + 0.42, x + 0.085, top + 0.59),
                   (NPC, x - 0.185, top + 0.32, x + 0.185, top + 0.69)]
        if owner in owners:
            shapes += [(LI, x - 0.165, top + 0.4, x + 0.165, top + 0.61),
                       (MCON, x - 0.085, top + 0.42, x + 0.085, top + 0.59)]
            pins.append((owners[owner].g, x, top + 0.36))
        else:
            side = columns[0] if k == 0 else columns[-1]
            shapes += [(LI, min(side, x) - 0.165, top + 0.4, max(side, x) + 0.165, top + 0.61),
                       (LI, side - 0.085, top - 0.2, side + 0.085, top + 0.61)]
    shapes.append((NSDM, -GAP / 2, 0.33, columns[-1] + 0.145 + GAP / 2, top + 0.125))
    return shapes, pins, columns[-1] + 0.145


def resistor(members):
    """Poly resistors in series, one straight leg each, stacked away from the rail.

    Both legs end at one right edge, where li joins them, so both ends of
    the resistor sit on the left. The upper leg is at least 0.7 um shorter,
    so that the stub of the lower end passes clear of the upper one.
    """
    if len({device.w for device in members}) != 1 or len(members) != 2 \
            or members[0].l - members[1].l < 0.7 - 1e-6:
        sys.exit("comparator.py: a poly resistor is two legs of one width, the upper 0.7 um shorter")
    width = members[0].w
    head = 0.08 + 0.17 + 0.2           # licon in poly, then clear of the marker
    right = 2 * head + members[0].l
    pitch = width + 0.48               # mrp1 to poly
    bottom = 0.205 + 0.48              # mrp1 to the rail's tap
    shapes, pins = [], []
    for index, device in enumerate(members):
        y = bottom + pitch * index
        middle = y + width / 2
        left = right - 2 * head - device.l
        shapes += [(POLY, left, y, right, y + width),
                   (POLYRES, left + head, y, right - head, y + width)]
        for x in (left + 0.165, right - 0.165):
            shapes += [(LICON, x - 0.085, middle - 0.085, x + 0.085, middle + 0.085),
                       (NPC, x - 0.185, middle - 0.185, x + 0.185, middle + 0.185),
                       (LI, x - 0.085, middle - 0.165, x + 0.085, middle + 0.165)]
        net = device.d if index == 0 else device.s
        shapes.append((MCON, left + 0.08, middle - 0.085, left + 0.25, middle + 0.085))
        pins.append((net, left + 0.165, middle - 0.145))
    shapes.append((LI, right - 0.25, bottom + width / 2, right - 0.08, bottom + pitch + width / 2))
    return shapes, pins, right


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# A group is placed at x = offset + x, or offset + width - x on the right of
# the axis, and y = rail + direction * y.

drawn = {}           # (row, slot): (shapes, pins, width)
for key, members in groups.items():
    names = {device.name for device in members}
    if names & set(PAIR.values()):
        if names != set(PAIR.values()):
            sys.exit("comparator.py: the input pair must have its slot to itself")
        drawn[key] = input_pair(BY_NAME[PAIR["A"]], BY_NAME[PAIR["B"]])
    elif members[0].kind == "res_po":
        drawn[key] = resistor(members)
    else:
        drawn[key] = strip(key, members)

offsets = {}
for row in sorted({row for row, _ in drawn}):
    slots = sorted(slot for other, slot in drawn if other == row)
    left = right = CLEAR.get(row, AXIS)
    if 0 in slots:
        width = drawn[row, 0][2]
        offsets[row, 0] = -grid(width / 2)
        left = right = grid(width / 2) + GAP
    for slot in reversed([slot for slot in slots if slot < 0]):
        offsets[row, slot] = -left - drawn[row, slot][2]
        left += drawn[row, slot][2] + GAP
    for slot in [slot for slot in slots if slot > 0]:
        offsets[row, slot] = right
        right += drawn[row, slot][2] + GAP


def place_x(key, x):
    if key[1] > 0:
        return offsets[key] + drawn[key][2] - x
    return offsets[key] + x


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
# Pins of a row rise on met1 stubs to met2 tracks in the row's own half of
# the channel, so stubs from facing rows never meet. Nets with pins in more
# than one half, or on a rail, are joined by met3 spines. A pair of
# mirrored nets has its spines at -x and +x, and so has any net with pins on
# both sides of the axis. A net drawn on one side only, such as the clock
# buffer's, has one spine, kept outside the quiet pairs' reach. A mirrored
# pair whose pins lie on both sides of the axis takes two tracks; a quiet
# pair is twisted on the axis between them, so that each net has the same
# neighbours.

level_of, rail_levels, direction = {}, {}, {}
for index, (kind, name) in enumerate(STACK):
    if kind == "rail":
        rail_levels[index] = name
    else:
        level_of[name] = index
        direction[name] = +1 if STACK[index - 1][0] == "rail" else -1

pins_by_row = defaultdict(list)     # row: [(net, x, y from the rail)]
for key, (shapes, pins, width) in drawn.items():
    pins_by_row[key[0]] += [(net, place_x(key, x), y) for net, x, y in pins]

levels = defaultdict(set)
for row, pins in pins_by_row.items():
    for net, _, _ in pins:
        levels[net].add(level_of[row])
for level, net in rail_levels.items():
    levels[net].add(level)


def xs(net, row=None):
    return [x for other, pins in pins_by_row.items() if row in (None, other) for name, x, _ in pins if name == net]


def crossing(net, row):
    """Whether a mirrored pair has pins of each net on both sides of the axis in this row."""
    here = xs(net, row)
    return bool(here) and bool(xs(MIRROR.get(net), row)) and min(here) < 0.26 and max(here) > -0.26


# Each quiet pair is twisted in an even number of rows, where needed in a
# row in which it does not cross, and its nets take turns to cross over in
# met3, so that each carries the same crossovers.
twist_rows, first_in = defaultdict(list), {}
for left, right in QUIET:
    rows_here = sorted(row for row in pins_by_row if xs(left, row) and xs(right, row))
    crossing_rows = [row for row in rows_here if crossing(left, row)]
    if len(crossing_rows) % 2:
        crossing_rows += [next(row for row in rows_here if row not in crossing_rows)]
    for index, row in enumerate(sorted(crossing_rows)):
        twist_rows[row].append(left)
        first_in[row, left] = first_in[row, right] = left if index % 2 == 0 else right


def twisted(net, row):
    return (row, net) in first_in


# met3 blocked on the axis where a pair is twisted: [(x, lowest level, highest level)]
for row, nets in twist_rows.items():
    near = [x for net, x, _ in pins_by_row[row] if net in nets or MIRROR.get(net) in nets]
    if len(nets) > 1 or near and min(map(abs, near)) < TWIST + 0.05:
        sys.exit(f"comparator.py: row {row} needs the axis clear for the twist of {' and '.join(nets)}")
spine_places = [(side * TWIST, level_of[row], level_of[row]) for row in twist_rows for side in (-1, 1)]
spines = {}          # net: [x]
landings = {}        # (net, x): levels at which a spine that stops short lands


def landing(net, x):
    return landings.get((net, x), levels[net])


def spines_in(net, row):
    return [x for x in spines.get(net, []) if level_of[row] in landing(net, x)]

quiet_nets = {name for pair in QUIET for name in pair}
reserved = defaultdict(float)    # level: half width that the quiet pairs take


def order(net):
    """Quiet pairs first, nearest the axis, then by the number of levels joined."""
    return (net not in quiet_nets, -len(levels[net] | levels[MIRROR.get(net, net)]), net)


for net in sorted(levels, key=order):
    partner = MIRROR.get(net)
    if net in spines or len(levels[net] | levels[partner or net]) < 2:
        continue
    low = min(levels[net] | levels[partner or net])
    high = max(levels[net] | levels[partner or net])
    if net in quiet_nets:
        ideal, least, sides = SPINE / 2, SPINE / 2, (-1, 1)
    elif partner:
        ideal = max(SPINE / 2, grid(sum(map(abs, xs(net))) / max(1, len(xs(net)))))
        least, sides = SPINE / 2, (-1, 1)
    else:
        # A net with pins on both sides of the axis, or none, gets a spine
        # each side, so that it couples alike to both nets of a pair. The
        # right one reaches only as far as the net's pins on that side.
        right = [level_of[row] for row, pins in pins_by_row.items() for name, x, _ in pins if name == net and x > 0.26]
        left = [level_of[row] for row, pins in pins_by_row.items() for name, x, _ in pins if name == net and x < -0.26]
        if bool(right) == bool(left) and len(set(right)) != 1:
            ideal = max(SPINE / 2, grid(sum(map(abs, xs(net))) / max(1, len(xs(net)))))
            sides = (-1, 1)
            right_low, right_high = (min(right), max(right)) if right else (low, high)
            alone = [level for level in range(low, high + 1) if not right_low <= level <= right_high]
            least = max([reserved[level] for level in alone], default=0) + SPINE / 2
        else:
            ideal = grid(sum(xs(net)) / max(1, len(xs(net))))
            sides = (1,)
            least = max(reserved[level] for level in range(low, high + 1)) + SPINE / 2 + APPROACH
    for k in range(400):
        x = ideal + SPINE * ((k + 1) // 2) * (1 if k % 2 else -1)
        if partner or len(sides) == 1:
            ranges = [(side * x, low, high) for side in sides]
        else:
            ranges = [(-x, low, high), (x, right_low, right_high)]
        if abs(x) >= least and (x > 0 or len(sides) == 1) and \
                all(abs(place - other) >= SPINE - 1e-6 or top + 1 < lower or higher + 1 < bottom
                    for other, lower, higher in spine_places for place, bottom, top in ranges):
            break
    else:
        sys.exit(f"comparator.py: no room for the spine of {net}")
    if not partner and len(sides) == 2:
        spine_places += ranges
        spines[net] = [-x, x]
        landings[net, x] = set(right) or levels[net]
    elif partner:
        spine_places += [(-x, low, high), (x, low, high)]
        left = net if net in LEFT else partner
        spines[left], spines[partner if left == net else net] = [-x], [x]
        if net in quiet_nets:
            for level in range(low, high + 1):
                reserved[level] = max(reserved[level], x + VIA_END)
    else:
        spine_places.append((x, low, high))
        spines[net] = [x]
    if net in quiet_nets and not any(other in quiet_nets and other not in spines for other in levels):
        for row, pins in pins_by_row.items():
            near = [abs(x) + VIA_END for name, x, _ in pins if name in quiet_nets]
            reserved[level_of[row]] = max([reserved[level_of[row]]] + near)

# A net with a spine each side joins them by one full track, in the row
# where that is shortest, and runs short pieces to the nearer spine in the
# others.
bridge = {}
for net, x in landings:
    both = [row for row in pins_by_row if xs(net, row) and level_of[row] in landing(net, x)]
    if both:
        bridge[net] = min(both, key=lambda row: max(map(abs, xs(net, row))))


def pieces(net, row):
    """Spans of the track pieces of a net in a row that is not a pair's."""
    here, spines_here = xs(net, row), spines_in(net, row)
    if len(spines_here) < 2 or bridge.get(net) == row or min(map(abs, here)) < 0.26:
        span = here + spines_here
        return [(min(span) - VIA_END, max(span) + VIA_END)]
    spans = []
    for side in (-1, 1):
        span = [x for x in here if x * side > 0]
        if span:
            span.append(side * abs(spines_here[0]))
            spans.append((min(span) - VIA_END, max(span) + VIA_END))
    return spans


# Nets that must not take neighbouring tracks where they run side by side,
# so that a fast edge on one does not kick the other past a rail. setb rises
# at the start of each reset after a 1 decision and kicks outp towards the
# last decision; apart, their coupling is 0.31 fF against 0.36 fF.
APART = {frozenset(pair) for pair in [("q", "qb"), ("q", "clkd"), ("qb", "clkd"), ("q", "rst"), ("qb", "rst"),
                                       ("clki", "clkb"), ("clki", "rst"), ("clki", "rstm"), ("clkd", "setb"), ("clkd", "rstb"),
                                       ("outp", "setb"), ("outn", "rstb"), ("outp", "rstb"), ("outn", "setb")]}

# Units routed first, in this order, after the quiet pairs. The input pair
# then lies between the empty spare tracks and tail1, which moves by a few
# tenths of a volt, and clk beyond it faces clkd across the channel. With
# the pair outermost, clkd's rising edge kicked inp 0.3 mV more than inn.
FIRST = {"inn": 0, "tail1": 1}

tracks = {}          # (row, net): [(track, left, right)], 0 nearest the row
for row, pins in pins_by_row.items():
    present = sorted({net for net, _, _ in pins})
    units, quiet = [], []
    rank = {name: index for index, pair in enumerate(QUIET) for name in pair}
    for net in present:
        partner = MIRROR.get(net)
        if partner and partner in present and net > partner:
            continue
        half = VIA_END + max(map(abs, xs(net, row) + spines.get(net, []) + (xs(partner, row) if partner in present else [])))
        if partner in present and twisted(net, row):
            first = first_in[row, net]
            here = xs(first, row) + spines.get(first, [])
            inner = max([-x for x in here if x < 0] + [TWIST]) + VIA_END
            outer = max([x for x in here if x > 0] + [TWIST]) + VIA_END
            unit = [(name, offset, -extent, extent) for name in (first, MIRROR[first])
                    for offset, extent in ((0, inner), (1, outer))]
        elif partner in present and crossing(net, row):
            gap = 2 if frozenset((net, partner)) in APART else 1
            unit = [(name, offset * gap, -half, half) for offset, name in enumerate((net, partner))]
        elif partner in present:
            spans = [xs(name, row) + spines.get(name, []) for name in (net, partner)]
            unit = [(name, 0, min(span) - VIA_END, max(span) + VIA_END) for name, span in zip((net, partner), spans)]
        else:
            for left, right in pieces(net, row)[1:]:
                units.append([(net, 0, left, right)])
            unit = [(net, 0) + pieces(net, row)[0]]
        (quiet if net in rank else units).append(unit)

    # the quiet pairs innermost, then first fit, widest first; the track
    # outside a twist is kept off the axis, clear of its crossover
    occupied = defaultdict(list)
    for unit in sorted(quiet, key=lambda unit: rank[unit[0][0]]):
        base = 1 + max(occupied, default=-1)
        for name, offset, left, right in unit:
            occupied[base + offset].append((left, right, name))
            tracks.setdefault((row, name), []).append((base + offset, left, right))
        if len(unit) == 4:
            # the input stage's pair keeps one more track clear, so that
            # wires across the axis pass its crossover at the same distance
            for spare in (2, 3) if unit[0][0] in QUIET[-1] else (2,):
                occupied[base + spare].append((-TWIST - 0.8, TWIST + 0.8, ""))

    def blocked(base, unit):
        for name, offset, left, right in unit:
            for index in (base + offset - 1, base + offset, base + offset + 1):
                for start, end, other in occupied[index]:
                    overlap = left < end + 0.14 and start < right + 0.14
                    if overlap and (index == base + offset or frozenset((name, other)) in APART):
                        return True
        return False

    for unit in sorted(units, key=lambda unit: (FIRST.get(unit[0][0], len(FIRST)),
                                                -max(right - left for _, _, left, right in unit), unit[0][0])):
        base = 0
        while blocked(base, unit):
            base += 1
        for name, offset, left, right in unit:
            occupied[base + offset].append((left, right, name))
            tracks.setdefault((row, name), []).append((base + offset, left, right))


def reach(row):
    """Distance from a row's rail to its first track."""
    return max(y for _, _, y in pins_by_row[row]) + 0.2


def count(row):
    return 1 + max((entry[0] for (name, _), entries in tracks.items() if name == row for entry in entries), default=-1)


# ------------------------------------------------------------------------------
# Vertical stack
# ------------------------------------------------------------------------------
# The outermost tracks of two rows that face each other across a channel
# keep their via pads and twist crossovers apart.

rail_y, y = {}, 0.0
for index, (kind, name) in enumerate(STACK):
    if kind == "rail":
        if index:
            rising, falling = STACK[index - 2][1], STACK[index - 1][1]
            y += reach(rising) + reach(falling) + TRACK * (count(rising) + count(falling) - 2) + MIDDLE
        rail_y[index] = y
row_rail = {name: rail_y[index - 1] if direction[name] > 0 else rail_y[index + 1]
            for index, (kind, name) in enumerate(STACK) if kind == "row"}


def track_y(row, track):
    return row_rail[row] + direction[row] * (reach(row) + TRACK * track)


def track_at(row, net, x):
    """The y of the track that carries net at x: a twisted pair changes track on the axis."""
    entries = sorted(tracks[row, net])
    if twisted(net, row):
        inner, outer = entries[0][0], entries[1][0]
        return track_y(row, inner if (x < 0) == (first_in[row, net] == net) else outer)
    track = min(entries, key=lambda entry: max(entry[1] - x, x - entry[2], 0))[0]
    return track_y(row, track)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("comparator")


def draw(layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(layer, x, y, size):
    draw(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# devices
for key, (shapes, pins, width) in drawn.items():
    rail, sign = row_rail[key[0]], direction[key[0]]
    for layer, x1, y1, x2, y2 in shapes:
        draw(layer, place_x(key, x1), rail + sign * y1, place_x(key, x2), rail + sign * y2)

# stubs
for row, pins in pins_by_row.items():
    for net, x, y in pins:
        end = track_at(row, net, x)
        draw(MET1, x - 0.13, row_rail[row] + direction[row] * y, x + 0.13, end + direction[row] * 0.16)
        via(VIA1, x, end, 0.15)

# tracks; of a twisted pair, the first net crosses over in met3 and its
# partner steps across in met2 on the axis
for (row, net), entries in tracks.items():
    if not twisted(net, row):
        for track, left, right in entries:
            draw(MET2, left, track_y(row, track) - 0.13, right, track_y(row, track) + 0.13)
        continue
    (track_in, _, inner_end), (track_out, _, outer_end) = sorted(entries)
    inner, outer = track_y(row, track_in), track_y(row, track_out)
    if first_in[row, net] == net:
        draw(MET2, -inner_end, inner - 0.13, -TWIST + VIA_END, inner + 0.13)
        draw(MET2, TWIST - VIA_END, outer - 0.13, outer_end, outer + 0.13)
        for x, y in ((-TWIST, inner), (TWIST, outer)):
            via(VIA2, x, y, 0.2)
            draw(MET2, x - VIA_END, y - 0.14, x + VIA_END, y + 0.14)
        draw(MET3, -TWIST - 0.18, inner - 0.18 * direction[row], -TWIST + 0.18, outer + 0.18 * direction[row])
        draw(MET3, -TWIST - 0.18, outer - 0.18, TWIST + 0.18, outer + 0.18)
    else:
        draw(MET2, -outer_end, outer - 0.13, 0.13, outer + 0.13)
        draw(MET2, -0.13, inner - 0.13, inner_end, inner + 0.13)
        draw(MET2, -0.13, inner, 0.13, outer)


# spines, down to met1 on the rails
for net, places in spines.items():
    for x in places:
        ys = []
        for level in sorted(landing(net, x)):
            y = rail_y[level] if level in rail_levels else track_at(STACK[level][1], net, x)
            ys.append(y)
            via(VIA2, x, y, 0.2)
            draw(MET2, x - VIA_END, y - 0.14, x + VIA_END, y + 0.14)
            if level in rail_levels:
                via(VIA1, x, y, 0.15)
                draw(MET2, x - VIA_END, y - VIA_END, x + VIA_END, y + VIA_END)
        draw(MET3, x - 0.18, min(ys) - 0.18, x + 0.18, max(ys) + 0.18)

# rails, taps and wells across the whole cell, symmetric about the axis
box = cell.dbbox()
east = grid(max(-box.left, box.right) + 0.3)
west = -east
for level, net in rail_levels.items():
    y = rail_y[level]
    draw(TAP, west + 0.25, y - 0.205, east - 0.25, y + 0.205)
    draw(LI, west + 0.1, y - 0.205, east - 0.1, y + 0.205)
    draw(MET1, west, y - 0.2, east, y + 0.2)
    draw(PSDM if net == "vss" else NSDM, west, y - 0.33, east, y + 0.33)
    for k in range(int(2 * east / 0.5) - 1):
        via(LICON, west + 0.5 + 0.5 * k, y, 0.17)
        via(MCON, west + 0.5 + 0.5 * k, y, 0.17)
    if net == "vdd":
        draw(NWELL, west, y - 0.4, east, y + 0.4)
for row in row_rail:
    if {device.kind for device in DEVICES if device.row == row} & {"pfet", "pfet_lvt"}:
        height = max(shape[4] for key, (shapes, _, _) in drawn.items() if key[0] == row for shape in shapes if shape[0] == DIFF)
        draw(NWELL, west, row_rail[row], east, row_rail[row] + direction[row] * (height + 0.2))

# port labels, on the first track or the rail of each port
for net in PORTS:
    rails = [level for level, name in rail_levels.items() if name == net]
    if rails:
        cell.shapes(layout.layer(*LABEL[MET1])).insert(db.DText(net, 0, rail_y[rails[0]]))
        continue
    row = min(row for row, name in tracks if name == net)
    x = min(xs(net, row))
    cell.shapes(layout.layer(*LABEL[MET2])).insert(db.DText(net, x, track_at(row, net, x)))

# Gate contacts of neighbouring groups can face each other closer than the
# 0.27 um spacing of NPC. The rule asks for such shapes to be merged, so each
# cluster closer than that becomes its bounding box, unless the box would
# cover a diffusion contact, which NPC must not overlap.
npc = layout.layer(*NPC)
shapes_npc = db.Region(cell.shapes(npc))
diff_contacts = db.Region(cell.shapes(layout.layer(*LICON))) & db.Region(cell.shapes(layout.layer(*DIFF)))
merged = db.Region()
for polygon in shapes_npc.sized(135).merged().each():
    box = polygon.bbox().enlarged(-135, -135)
    single = shapes_npc & db.Region(polygon)
    if single.count() > 1 and not (db.Region(box) & diff_contacts.sized(90)).is_empty():
        merged += single
    else:
        merged.insert(box)
cell.shapes(npc).clear()
cell.shapes(npc).insert(merged)

# origin at the lower left
box = cell.bbox()
cell.transform(db.Trans(-box.left, -box.bottom))
out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds")
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
print(f"comparator: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um, "
      f"{sum(count(row) for row in row_rail)} tracks, {sum(map(len, spines.values()))} spines")
