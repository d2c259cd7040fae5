# ==============================================================================
# dac_driver.py : bottom-plate driver layout drawn with klayout.db
# ==============================================================================

import math
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# From the bottom: the input resistors, snaked, with the node loads above
# them in met3 and capm; the logic as one row of shared-gate islands between
# the vdd and vss rails; the output stage, xpd and xmid (with xpark and
# xgnd where tracking drives the cell) up from vss and xpu down from vref in
# its own well. out leaves on met3 at the top edge, towards
# the array, and set, bit and tracking on met2 at the bottom. Pins rise on met1
# stubs to met2 tracks in the channel beside their row, and nets that reach
# two channels are joined by met3 spines.

# Logic islands from the left. Each column lists the P and the N net of a
# source or drain, a gate sits between two columns, and a shared net on one
# column is a met1 strap across the channel. None is a node that needs no
# contact, and CUT a column that the side's diffusion does not reach, so a
# gate beside it is drawn on the other side alone. A side names its device
# once for each finger. Neighbouring gates of one net share a contact. The
# gate contact of an outer gate goes on the island's end column if that has
# no stub, or else on a free slot beyond the end.

# The nor sits on the left, above xpd, so that ngate, whose slow rise sets
# when the largest step starts, is the shortest net.

# The input resistors' inner ends are filter outputs of tens of kohm, so
# either of them coupled to the other takes its edge. They may not be
# neighbouring gates, and their spines and tracking's keep QUIET apart.
FILTERED = ["set_in", "bit_in"]
APART = FILTERED + ["tracking"]

# Where tracking drives the cell, its inverter sits between the nand and the
# bit inverter, so that the contacts of set_in, tracking and bit_in follow
# one another from the left and no track of the three passes the contacts
# of another.

CUT = "cut"

# name, P devices, N devices, columns (P net, N net), gates
NOR = ("nor", ("xgnp1", "xgnp2"), ("xgnn1", "xgnn2"),
       [("vdd", "ngate"), ("gnm", "vss"), ("ngate", "ngate")], ["setb", "bitb"])
NAND = ("nand", ("xgpp1", "xgpp2"), ("xgpn1", "xgpn2"),
        [("vdd", "pgate"), ("pgate", None), ("vdd", "vss")], ["set_in", "bitb"])
INVSET = ("invset", ("xsbp",), ("xsbn",), [("setb", "setb"), ("vdd", "vss")], ["set_in"])
INVBIT = ("invbit", ("xbbp",), ("xbbn",), [("vdd", "vss"), ("bitb", "bitb")], ["bit_in"])
INVHELD = ("invheld", ("xhp",), ("xhn",), [("vdd", "vss"), ("held", "held")], ["tracking"])

# Cells by what the plate does while tracking is high: parked (mode 0),
# released to track the input (1) or grounded (2)
MODES = {"": 0, "track": 1, "ground": 2}
ISLANDS = {
    0: [NOR, INVSET, NAND, INVBIT],
    1: [NOR, INVSET, NAND, INVHELD, INVBIT],
    2: [NOR, INVSET, NAND, INVHELD, INVBIT],
}

# Schematic nets that the layout draws: (drain, gate, source, body) of each
# transistor, and the terminals of each resistor and capacitor
COMMON = {
    "xgpp2": ("pgate", "bitb", "vdd", "vdd"), "xgpn2": ("gpm", "bitb", "vss", "vss"),
    "xgnp1": ("gnm", "setb", "vdd", "vdd"), "xgnp2": ("ngate", "bitb", "gnm", "vdd"),
    "xgnn1": ("ngate", "setb", "vss", "vss"), "xgnn2": ("ngate", "bitb", "vss", "vss"),
    "xpu": ("out", "pgate", "vref", "vref"), "xpd": ("out", "ngate", "vss", "vss"),
    "xmid": ("out", "setb", "vrefmid", "vss"),
    "xrset": ("set", "set_in", "vss"), "xrbit": ("bit", "bit_in", "vss"),
    "xldbb": ("bitb", "vss"), "xldgn": ("gnm", "vss"), "xldng": ("ngate", "vss"),
}
SET_DIRECT = {
    "xsbp": ("setb", "set_in", "vdd", "vdd"), "xsbn": ("setb", "set_in", "vss", "vss"),
    "xgpp1": ("pgate", "set_in", "vdd", "vdd"), "xgpn1": ("pgate", "set_in", "gpm", "vss"),
}
BITB_INVERTER = {"xbbp": ("bitb", "bit_in", "vdd", "vdd"), "xbbn": ("bitb", "bit_in", "vss", "vss")}
SERIES_PARK = {
    "xhp": ("held", "tracking", "vdd", "vdd"), "xhn": ("held", "tracking", "vss", "vss"),
    "xmid": ("mm", "setb", "vrefmid", "vss"), "xpark": ("out", "held", "mm", "vss"),
    "xldhd": ("held", "vss"), "xldpg": ("pgate", "vss"),
}
GROUND = {"xgnd": ("out", "tracking", "vss", "vss")}
TOPOLOGY = {
    0: COMMON | SET_DIRECT | BITB_INVERTER,
    1: COMMON | SET_DIRECT | BITB_INVERTER | SERIES_PARK,
    2: COMMON | SET_DIRECT | BITB_INVERTER | SERIES_PARK | GROUND,
}

# Tracks of the logic channel from the vdd side. The tracks of set_in,
# tracking and bit_in do not overlap along x, so they may be neighbours.
# held keeps away from setb, which rises at the end of a conversion as the
# plate lifts held through xpark, and lies beside ngate, which falls then.
LOGIC_TRACKS = {
    0: ["set_in", "bit_in", "setb", "bitb", "pgate", "gnm", "ngate"],
    1: ["set_in", "bit_in", "tracking", "setb", "bitb", "pgate", "gnm", "ngate", "held"],
}
LOGIC_TRACKS[2] = LOGIC_TRACKS[1]

# Tracks of the output channel from the vss side. The D row reaches no
# higher than out and the U row no lower, so stubs of the two rows at one x
# never meet.
OUTPUT_TRACKS = {
    0: ["ngate", "setb", "vrefmid", "out", "pgate"],
    1: ["held", "ngate", "setb", "mm", "vrefmid", "out", "pgate"],
    2: ["held", "ngate", "setb", "tracking", "mm", "vrefmid", "out", "pgate"],
}

LOADS = ["xldbb", "xldgn", "xldng"]

# ------------------------------------------------------------------------------
# Layers and rules, in um
# ------------------------------------------------------------------------------

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
NPC, NSDM, PSDM, LVTN, POLYRES, RPM = (95, 20), (93, 44), (94, 20), (125, 44), (66, 13), (86, 20)
LI, MCON, MET1, VIA1, MET2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

PITCH = 0.43        # source/drain columns at l = 0.15
DIFF_Y = 0.5        # diffusion edge from the rail's centre
TRACK = 0.42        # met2 track pitch
MIDDLE = 0.72       # between the facing tracks of the output rows
REACH = 0.85        # from a diffusion edge to the first track, past a gate bar
LANE = 0.7          # met3 spine and met4 strap pitch
QUIET = 2.0         # between the spines of the filter outputs
VIA_END = 0.185     # half length of a via pad along its track
FINGER = 4.0        # widest finger of an output device
MARGIN = 0.6        # from the cell's left edge to the first column

STRIPE = 0.35       # res_high_po width
STRIPE_PITCH = 0.83 # stripes 0.48 apart, as the kit's snake
HEAD = 2.08         # poly from a resistor end to the edge of its contact
CORNER = 0.5        # squares that Magic counts for each corner of a bend

CAP_SPACE = 0.84    # capm to capm
CAP_METAL = 0.14    # met3 around capm
CAP_CLEAR = 1.4     # capm to met3 it does not sit on (Magic capm.11, 1.34)


def grid(value):
    return round(value / 0.005) * 0.005


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

class Device:
    def __init__(self, words):
        self.name = words[0]
        values = dict(word.split("=", 1) for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        self.model, self.nets = nets[-1], tuple(nets[:-1])
        self.w, self.l = float(values["w"]), float(values["l"])


def read(cell_name, mode):
    path = ROOT / "analog" / f"{cell_name}.spice"
    if not path.exists():
        sys.exit(f"dac_driver.py: no netlist {path.name}")
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            devices[words[0]] = Device(words)
    if {name: device.nets for name, device in devices.items()} != TOPOLOGY[mode]:
        sys.exit(f"dac_driver.py: {path.name} is not wired as the layout draws a mode {mode} cell")
    for name, device in devices.items():
        if "fet" in device.model and device.l != 0.15:
            sys.exit(f"dac_driver.py: {name} has l = {device.l}, the layout draws 0.15")
        if "cap" in device.model and device.w != device.l:
            sys.exit(f"dac_driver.py: {name} is {device.w} x {device.l} um, the layout draws a square")
    return devices


def fingers(width, widest):
    """(count, finger width on the 5 nm grid) within 0.5 % of width, fingers no wider than widest."""
    count = max(1, math.ceil(width / widest - 1e-9))
    while abs(grid(width / count) * count / width - 1) > 0.005:
        count += 1
    return count, grid(width / count)


suffix = sys.argv[1] if len(sys.argv) > 1 else "256"
cell_name = f"dac_driver_{suffix}"
kind = suffix.rpartition("_")[0]
if kind not in MODES:
    sys.exit(f"dac_driver.py: no driver kind {kind!r}")
mode = MODES[kind]
DEVICES = read(cell_name, mode)
islands = ISLANDS[mode]
logic_tracks = LOGIC_TRACKS[mode]
output_tracks = OUTPUT_TRACKS[mode]



def finger_width(side):
    return DEVICES[side[0]].w / side.count(side[0])


# An island draws one finger width a side, so every device on a side must
# be a whole number of those fingers.
for _, p_devices, n_devices, _, _ in islands:
    for side in (p_devices, n_devices):
        for device in side:
            if abs(DEVICES[device].w - finger_width(side) * side.count(device)) > 1e-9:
                sys.exit(f"dac_driver.py: {device} is not {side.count(device)} finger(s) of {side[0]}'s width")

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(cell_name)


def draw(layer, x1, y1, x2, y2):
    box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    cell.shapes(layout.layer(*layer)).insert(box)


def via(layer, x, y, size):
    draw(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    cell.shapes(layout.layer(*LABEL[layer])).insert(db.DText(text, grid(x), grid(y)))


def slot_x(slot):
    return grid(MARGIN + PITCH * slot)


class Frame:
    """A row's frame: y measured from its rail's centre, away from the rail."""

    def __init__(self, rail, sign):
        self.rail, self.sign = rail, sign

    def y(self, local):
        return self.rail + self.sign * local

    def draw(self, layer, x1, y1, x2, y2):
        draw(layer, x1, self.y(y1), x2, self.y(y2))


def column(frame, x, width, rail_net, net):
    """Contacts up one source or drain column; returns the near end of its met1, or None on the rail."""
    count = max(1, int((width - 0.29) / 0.34 + 1e-6) + 1)
    start = grid(DIFF_Y + width / 2 - (0.34 * count - 0.17) / 2)
    for k in range(count):
        frame.draw(LICON, x - 0.085, start + 0.34 * k, x + 0.085, start + 0.34 * k + 0.17)
    low, high = start - 0.085, start + 0.34 * (count - 1) + 0.255
    frame.draw(LI, x - 0.085, low, x + 0.085, high)
    cuts = max(1, int((high - low - 0.17 - 0.1) / 0.36 + 1e-6) + 1)
    first = grid((low + high) / 2 - (0.36 * (cuts - 1) + 0.17) / 2)
    for k in range(cuts):
        frame.draw(MCON, x - 0.085, first + 0.36 * k, x + 0.085, first + 0.36 * k + 0.17)
    top = first + 0.36 * (cuts - 1) + 0.23
    if net == rail_net:
        frame.draw(LI, x - 0.085, 0, x + 0.085, low + 0.1)
        frame.draw(MET1, x - 0.13, 0, x + 0.13, top)
        return None
    frame.draw(MET1, x - 0.13, first - 0.06, x + 0.13, top)
    return first - 0.06


def gate_contact(x, y):
    """Poly pad with licon, npc, li and mcon; y is the licon's lower edge."""
    draw(POLY, x - 0.135, y - 0.08, x + 0.135, y + 0.25)
    draw(LICON, x - 0.085, y, x + 0.085, y + 0.17)
    draw(NPC, x - 0.185, y - 0.1, x + 0.185, y + 0.27)
    draw(LI, x - 0.165, y - 0.02, x + 0.165, y + 0.19)
    draw(MCON, x - 0.085, y, x + 0.085, y + 0.17)


pins = defaultdict(list)     # channel: [(net, x, y span that its met1 must cover)]

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
# Slots along x are columns of the 0.43 um pitch. An island keeps two slots
# from the last, and one more for each gate contact between them.

rail_nets = ("vdd", "vss", None, CUT)
logic_slots, slot, previous_pad = {}, 0, False
for name, _, _, columns, gates in islands:
    if len(set(gates) & set(FILTERED)) > 1:
        sys.exit(f"dac_driver.py: island {name} has two filter outputs side by side")
    free = [k for k, (p_net, n_net) in enumerate(columns) if p_net in rail_nets and n_net in rail_nets]
    ends = (0, len(columns) - 1)
    pads = []
    for index, net in enumerate(gates):
        if index and gates[index - 1] == net:
            pads.append(pads[-1])
            continue
        group_end = index
        while group_end + 1 < len(gates) and gates[group_end + 1] == net:
            group_end += 1
        at_end = [k for k in (index, group_end + 1) if k in free and k in ends]
        if at_end:
            pads.append((at_end[0], net))
        elif index == 0 or group_end == len(gates) - 1:
            pads.append((-1 if index == 0 else len(columns), net))
        else:
            sys.exit(f"dac_driver.py: inner gate {net} of island {name} has no free end column")
    left = any(pad < 0 for pad, _ in pads)
    start = slot + (1 if left else 0)
    if slot:
        start = max(start, last + 2 + left + previous_pad)
    logic_slots[name] = (start, pads)
    last = start + len(columns) - 1
    previous_pad = any(pad >= len(columns) for pad, _ in pads)
    slot = last + (2 if previous_pad else 1)
logic_right = slot_x(slot - 1) + 0.145

wide_p = max(finger_width(p_devices) for _, p_devices, _, _, _ in islands)
wide_n = max(finger_width(n_devices) for _, _, n_devices, _, _ in islands)

# ------------------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------------------
# xpd's and xpu's gate contacts sit on their gate bars over the source
# columns, which run to the rails. xmid's sources are vrefmid, so its gate
# bar is contacted beyond both ends.
#
# In a mode 2 cell xgnd continues xpd's diffusion as fingers of xpd's width
# on its own gate bar, sharing xpd's last column where that is out. Its
# contacts sit over the vss columns like xpd's.
#
# Where tracking drives the cell, xmid runs from vrefmid to mm and xpark
# from mm to out beside it, each with its gate bar contacted beyond both
# ends, four slots apart so that the facing contacts keep their spacing.

output = {}
for name in ("xpd", "xmid", "xpu") + (("xpark",) if mode else ()):
    output[name] = fingers(DEVICES[name].w, FINGER)
pd_count, pd_width = output["xpd"]
mid_count, mid_width = output["xmid"]
pu_count, pu_width = output["xpu"]
gnd_start, gnd_count = pd_count, 0
if mode == 2:
    gnd_count = max(1, round(DEVICES["xgnd"].w / pd_width))
    if abs(gnd_count * pd_width / DEVICES["xgnd"].w - 1) > 0.005:
        sys.exit("dac_driver.py: xgnd is not a whole number of xpd's fingers")
    gnd_start = pd_count if pd_count % 2 else pd_count + 2
d_end = gnd_start + gnd_count
mid_start = d_end + 3 + (d_end + 3) % 2
park_start, park_count, park_width = mid_start + mid_count + 4, 0, 0
if mode:
    park_count, park_width = output["xpark"]
row_d_slots = (park_start + park_count if mode else mid_start + mid_count) + 1
pu_start = 0
output_right = max(slot_x(row_d_slots) + 0.3, slot_x(pu_start + pu_count) + 0.145)

# ------------------------------------------------------------------------------
# Lanes
# ------------------------------------------------------------------------------
# Spines and the node loads' landings take lanes 0.7 um apart, each as near
# the mean of its net's pins as the lanes taken before it allow, the nets
# whose delay counts most first.


def channel_pins():
    """{net: [x]} of the stubs that the logic raises into its channel and the output rows into theirs."""
    found = defaultdict(list)
    for name, _, _, columns, gates in islands:
        start, pads = logic_slots[name]
        for k, nets in enumerate(columns):
            for net in set(nets) - {None, CUT, "vdd", "vss"}:
                found[net].append(slot_x(start + k))
        for pad, net in dict.fromkeys(pads):
            found[net].append(slot_x(start + pad))
    found["ngate"] += [slot_x(k) for k in range(0, pd_count + 1, 2)]
    found["pgate"] += [slot_x(pu_start + k) for k in range(0, pu_count + 1, 2)]
    found["setb"] += [slot_x(mid_start - 1), slot_x(mid_start + mid_count + 1)]
    if mode:
        found["held"] += [slot_x(park_start - 1), slot_x(park_start + park_count + 1)]
    return found


def nearest_free(ideal, taken, apart=(), distance=QUIET):
    for k in range(400):
        x = grid(ideal + 0.05 * ((k + 1) // 2) * (1 if k % 2 else -1))
        if x >= 0.4 - 1e-6 and all(abs(x - other) >= LANE - 1e-6 for other in taken) \
                and all(abs(x - other) >= distance - 1e-6 for other in apart):
            return x
    sys.exit("dac_driver.py: no free lane")


# The filter outputs' spines keep apart. A falling set_in coupled into
# bit_in pulls it below ground, and xbbp's Vgs past 1.95 V at ff.
#
# tracking's spine rises at its logic contact, between the set_in and
# bit_in contacts, and is placed before bit_in's so that neither logic track
# passes the other's contact. The spine runs on to xgnd's track in mode 2.
# xgnd's contacts are left out of its mean, which would pull the spine left
# of set_in's and stretch its logic track along set_in's.
pin_xs = channel_pins()
lanes = {}
filter_order = ["set_in", "tracking", "bit_in"] if mode else ["set_in", "bit_in"]
for net in ["ngate"] + filter_order + ["pgate", "setb"] + (["held"] if mode else []) + ["gnm", "bitb"]:
    apart = [lanes[other] for other in APART if other in lanes] if net in APART else []
    distance = QUIET
    # bitb's load lands two lanes or more from held's: held rises as
    # tracking falls, and parallel met4 of the two loads kicks bitb over vdd
    # while bit_in, a filter output, takes tracking's edge.
    if net == "bitb" and mode:
        apart, distance = [lanes["held"]], 2 * LANE
    lanes[net] = nearest_free(sum(pin_xs[net]) / len(pin_xs[net]), lanes.values(), apart, distance)

# The loads sit in a row in the order of their landings, each as near its
# landing as the capm spacing allows. A top plate that lands elsewhere jogs
# on met4 above the resistors, at a level that keeps the jogs from crossing.
loads = LOADS + (["xldhd", "xldpg"] if mode else [])
sizes = {name: DEVICES[name].w for name in loads}
landing_of = {name: lanes[DEVICES[name].nets[0]] for name in loads}
row = sorted(loads, key=lambda name: landing_of[name])
load_x, edge = {}, 0.8 - CAP_SPACE
for name in row:
    load_x[name] = grid(max(landing_of[name], edge + CAP_SPACE + sizes[name] / 2))
    edge = load_x[name] + sizes[name] / 2
movers = [name for name in row if load_x[name] != landing_of[name]]
jog_level = {}
for direction in (-1, 1):
    group = [name for name in movers if (landing_of[name] - load_x[name]) * direction > 0]
    for k, name in enumerate(group if direction < 0 else reversed(group)):
        jog_level[name] = k

plate_left = min(load_x[name] - sizes[name] / 2 for name in row) - CAP_METAL
lanes["vss"] = grid(max(edge + CAP_METAL + 0.3, max(lanes.values()) + LANE))
plate_right = grid(lanes["vss"] + 0.5)
row_height = max(sizes[name] for name in row)
plate_height = row_height + 2 * CAP_METAL

# out leaves from the drain column farthest from the pgate spine, the one
# spine that passes its track
drains = [slot_x(slot) for slot in range(1, max(pd_count, pu_count) + 1, 2)]
out_x = max(drains, key=lambda x: abs(x - lanes["pgate"]))
if abs(out_x - lanes["pgate"]) < 0.88:
    sys.exit("dac_driver.py: no room for out beside the pgate spine")

width = grid(max(logic_right + 0.4, output_right + 0.3, plate_right, max(lanes.values()) + 0.6) + 0.3)

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
# Each resistor is a snake of vertical stripes 0.83 um apart, its first end
# at the bottom and an odd count of stripes, so its last end is near the
# top. A short one is a single stripe and ends lower. Magic measures the
# centre line and counts each corner square as half a square, and reports
# l with the 0.16 um of contact overlap added back, so l is the centre line
# from contact edge to contact edge. The last stripe is cut where that
# equals the schematic's l.
#
# The set resistor is drawn mirrored, so the two driven ends lie side by
# side and set_in and bit_in start at the far ends. Where the cell has a
# tracking pin, the bit resistor stands one stripe pitch further off and
# tracking rises on met2 in the gap, beside the driven ends and far from the
# filter outputs. The block then moves as far as the cell allows towards
# putting the gap under tracking's lane, which keeps tracking's jog short
# and clear of the inner ends' risers.

# device, driven end, inner end, mirrored, empty stripe pitches before it
RESISTORS = [("xrset", "set", "set_in", True, 0), ("xrbit", "bit", "bit_in", False, 1 if mode else 0)]


def snake_length(count, height, end):
    """Magic's l of a snake of count stripes in [0, height], its last stripe ending at end."""
    if count == 1:
        return end - 2 * HEAD
    first = height - STRIPE - HEAD
    middle = (count - 2) * (height - 2 * STRIPE)
    final = end - HEAD - STRIPE
    return first + middle + final + (count - 1) * (STRIPE_PITCH - STRIPE + 2 * CORNER * STRIPE)


def snake(target, height):
    """(stripes, end of the last stripe) for a resistor of l = target in a block of this height."""
    for count in range(1, 200, 2):
        end = target - snake_length(count, height, 0) if count > 1 else target + 2 * HEAD
        if count == 1 and end <= height:
            return count, grid(end)
        if count > 1 and end <= height and end - HEAD - STRIPE >= 0.3:
            return count, grid(end)
    return None


def fitted(target, height):
    """(stripes, end, stripe height) of the tallest snake that fits under height."""
    lower = int(round((height - plate_height - 1.0) / 0.1)) if mode else 0
    for step in range(lower + 1):
        found = snake(target, grid(height - 0.1 * step))
        if found:
            return found + (grid(height - 0.1 * step),)
    return None


# The block takes the least height that keeps it within the width of the
# rest, or else the least area. In a cell with a tracking pin, a snake that
# cannot fill the block's height takes the tallest stripes below it that
# work. The mode 0 cells keep full-height snakes, which leaves their
# verified layouts unchanged.
targets = [DEVICES[device].l for device, _, _, _, _ in RESISTORS]
spacers = sum(gap for _, _, _, _, gap in RESISTORS)
best = None
for step in range(400):
    height = grid(plate_height + 1.0 + 0.1 * step)
    snakes = [fitted(target, height) for target in targets]
    if None in snakes:
        continue
    resistor_width = (sum(count for count, _, _ in snakes) + spacers) * STRIPE_PITCH - 0.48
    area = max(width, resistor_width + 0.9) * height
    if resistor_width + 0.9 <= width:
        best = (0, height, snakes, resistor_width)
        break
    if best is None or area < best[0] - 1e-6:
        best = (area, height, snakes, resistor_width)
if best is None:
    sys.exit("dac_driver.py: no snake fits")
_, height, snakes, resistor_width = best
width = grid(max(width, resistor_width + 0.9))

# ------------------------------------------------------------------------------
# Vertical stack
# ------------------------------------------------------------------------------

block_bottom = 1.0
block_top = block_bottom + height
jog_nets = (["tracking"] if mode else []) + [inner for _, _, inner, _, _ in RESISTORS]
jog_y = [block_top + 0.7, block_top + 1.3, block_top + 1.9][:len(jog_nets)]
jog_of = dict(zip(jog_nets, jog_y))
vdd_y = grid(jog_y[-1] + 1.2)
p_top = vdd_y + DIFF_Y + wide_p
logic_track_y = {net: grid(p_top + REACH + TRACK * k) for k, net in enumerate(logic_tracks)}
gate_row = grid(p_top + REACH + TRACK * (len(logic_tracks) / 2 - 0.5) - 0.085)
n_bottom = logic_track_y[logic_tracks[-1]] + REACH
vss_y = grid(n_bottom + wide_n + DIFF_Y)
d_top = vss_y + DIFF_Y + max(pd_width, mid_width, park_width)
output_track_y = {net: grid(d_top + REACH + TRACK * k) for k, net in enumerate(output_tracks[:-1])}
output_track_y[output_tracks[-1]] = grid(output_track_y[output_tracks[-2]] + MIDDLE)
u_bottom = output_track_y["pgate"] + REACH
vref_y = grid(u_bottom + pu_width + DIFF_Y)
top_edge = vref_y + 1.0

logic_p = Frame(vdd_y, +1)
logic_n = Frame(vss_y, -1)
row_d = Frame(vss_y, +1)
row_u = Frame(vref_y, -1)

# ------------------------------------------------------------------------------
# Logic islands
# ------------------------------------------------------------------------------

for name, p_devices, n_devices, columns, gates in islands:
    start, pads = logic_slots[name]
    xs = [slot_x(start + k) for k in range(len(columns))]
    p_width = grid(finger_width(p_devices))
    n_width = grid(finger_width(n_devices))
    for frame, side, size, rail_net in ((logic_p, 0, p_width, "vdd"), (logic_n, 1, n_width, "vss")):
        reach = [k for k, nets in enumerate(columns) if nets[side] != CUT]
        frame.draw(DIFF, xs[reach[0]] - 0.145, DIFF_Y, xs[reach[-1]] + 0.145, DIFF_Y + size)
        for x, nets in zip(xs, columns):
            if nets[side] in (None, CUT):
                continue
            near = column(frame, x, size, rail_net, nets[side])
            if near is not None:
                pins["logic"].append((nets[side], x, frame.y(near), frame.y(near)))
    for index, net in enumerate(gates):
        x = xs[index] + 0.14
        pad, _ = pads[index]
        pad_x = xs[0] - PITCH if pad < 0 else slot_x(start + pad)
        present = [CUT not in (columns[index][side], columns[index + 1][side]) for side in (0, 1)]
        low = logic_p.y(DIFF_Y - 0.13) if present[0] else gate_row - 0.08
        high = logic_n.y(DIFF_Y - 0.13) if present[1] else gate_row + 0.25
        draw(POLY, x, low, x + 0.15, high)
        draw(POLY, min(x, pad_x - 0.135), gate_row - 0.08, max(x + 0.15, pad_x + 0.135), gate_row + 0.25)
        if index and pads[index] == pads[index - 1]:
            continue
        gate_contact(pad_x, gate_row)
        pins["logic"].append((net, pad_x, gate_row - 0.06, gate_row + 0.23))

# ------------------------------------------------------------------------------
# Output devices
# ------------------------------------------------------------------------------


def output_device(frame, start, count, size, source, drain, gate, rail_net, end_pads, lvt=False, shared=False):
    """Fingers from slot start; a shared first column is another device's and is not drawn again."""
    xs = [slot_x(start + k) for k in range(count + 1)]
    frame.draw(DIFF, xs[0] - 0.145, DIFF_Y, xs[-1] + 0.145, DIFF_Y + size)
    top = DIFF_Y + size
    on_rail = []
    for k, x in enumerate(xs):
        net = source if k % 2 == 0 else drain
        if net == rail_net:
            on_rail.append(x)
        if shared and k == 0:
            continue
        near = column(frame, x, size, rail_net, net)
        if near is not None:
            pins["output"].append((net, x, frame.y(near), frame.y(near)))
    for k in range(count):
        frame.draw(POLY, xs[k] + 0.14, DIFF_Y - 0.13, xs[k] + 0.29, top + 0.16)
    pads = [xs[0] - PITCH, xs[-1] + PITCH] if end_pads else on_rail
    frame.draw(POLY, min(xs[0] + 0.14, min(pads) - 0.135), top + 0.16, max(xs[-1] - 0.14, max(pads) + 0.135), top + 0.49)
    for x in pads:
        low, high = sorted((frame.y(top + 0.24), frame.y(top + 0.41)))
        gate_contact(x, low)
        pins["output"].append((gate, x, low - 0.06, low + 0.23))
    if lvt:
        frame.draw(LVTN, xs[0] - 0.325, DIFF_Y - 0.18, xs[-1] + 0.325, top + 0.18)


output_device(row_d, 0, pd_count, pd_width, "vss", "out", "ngate", "vss", False)
if gnd_count:
    first, second = ("vss", "out") if gnd_start % 2 == 0 else ("out", "vss")
    output_device(row_d, gnd_start, gnd_count, pd_width, first, second, "tracking", "vss", False,
                  shared=gnd_start == pd_count)
output_device(row_d, mid_start, mid_count, mid_width, "vrefmid", "mm" if mode else "out", "setb", "vss", True, lvt=True)
if mode:
    output_device(row_d, park_start, park_count, park_width, "mm", "out", "held", "vss", True, lvt=True)
output_device(row_u, pu_start, pu_count, pu_width, "vref", "out", "pgate", "vref", False)

# ------------------------------------------------------------------------------
# Tracks, stubs and spines
# ------------------------------------------------------------------------------

track_of = {"logic": logic_track_y, "output": output_track_y}
spans = defaultdict(list)    # (channel, net): x of every via on the track
for channel, found in pins.items():
    for net, x, first, second in found:
        end = track_of[channel][net]
        low, high = min(first, end - 0.16), max(second, end + 0.16)
        if high - low < 0.4:
            low, high = (low, low + 0.4) if end > first else (high - 0.4, high)
        draw(MET1, x - 0.13, low, x + 0.13, high)
        via(VIA1, x, end, 0.15)
        spans[channel, net].append(x)


def spine(net, x, low, high):
    draw(MET3, x - 0.18, low - 0.18, x + 0.18, high + 0.18)


def land(x, y):
    """via2 from a met2 track up to met3."""
    via(VIA2, x, y, 0.2)
    draw(MET2, x - VIA_END, y - 0.14, x + VIA_END, y + 0.14)


for net in ("setb", "pgate", "ngate") + (("held",) if mode else ()):
    x = lanes[net]
    spans["logic", net].append(x)
    spans["output", net].append(x)
    land(x, logic_track_y[net])
    land(x, output_track_y[net])
    spine(net, x, logic_track_y[net], output_track_y[net])

# out leaves on met3 from its track to the top edge
spans["output", "out"].append(out_x)
for dx in (-0.2, 0.2):
    via(VIA2, out_x + dx, output_track_y["out"], 0.2)
draw(MET2, out_x - 0.4, output_track_y["out"] - 0.14, out_x + 0.4, output_track_y["out"] + 0.14)
draw(MET3, out_x - 0.4, output_track_y["out"] - 0.2, out_x + 0.4, top_edge)
label(MET3, "out", out_x, top_edge - 0.3)

# vrefmid runs the whole width, so that the level above can reach it from either side
spans["output", "vrefmid"] += [0.2, width - 0.2]

label(MET2, "vrefmid", 0.3, output_track_y["vrefmid"])

# ------------------------------------------------------------------------------
# Rails, taps and wells
# ------------------------------------------------------------------------------

for y, net in ((vdd_y, "vdd"), (vss_y, "vss"), (vref_y, "vref")):
    draw(TAP, 0.25, y - 0.205, width - 0.25, y + 0.205)
    draw(LI, 0.1, y - 0.205, width - 0.1, y + 0.205)
    draw(MET1, 0, y - 0.2, width, y + 0.2)
    draw(PSDM if net == "vss" else NSDM, 0, y - 0.33, width, y + 0.33)
    for k in range(int((width - 1.0) / 0.5) + 1):
        via(LICON, 0.5 + 0.5 * k, y, 0.17)
        via(MCON, 0.5 + 0.5 * k, y, 0.17)
    label(MET1, net, 0.3, y)

draw(NWELL, 0, vdd_y - 0.4, width, p_top + 0.2)
draw(NWELL, 0, u_bottom - 0.2, width, vref_y + 0.4)
draw(PSDM, 0, vdd_y + 0.33, width, p_top + 0.125)
draw(NSDM, 0, n_bottom - 0.125, width, vss_y - 0.33)
draw(NSDM, 0, vss_y + 0.33, width, d_top + 0.125)
draw(PSDM, 0, u_bottom - 0.125, width, vref_y - 0.33)

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------


def resistor_head(x, low):
    """Contact of a resistor end: a 0.19 x 2.0 licon, li, mcons and met1, as the kit's PCell."""
    draw(LICON, x + 0.08, low + 0.08, x + 0.27, low + 2.08)
    draw(LI, x, low, x + STRIPE, low + 2.16)
    for k in range(6):
        draw(MCON, x + 0.09, low + 0.095 + 0.36 * k, x + 0.26, low + 0.265 + 0.36 * k)
    draw(MET1, x + 0.05, low + 0.03, x + 0.30, low + 2.135)


resistor_left = grid((width - resistor_width) / 2)
if mode:
    gap_offset = STRIPE_PITCH * snakes[0][0] + STRIPE / 2
    resistor_left = grid(min(max(lanes["tracking"] - gap_offset, 0.45), width - 0.45 - resistor_width))
ends = {}
index = 0
for (count, end, stripe_height), (_, net, inner, mirrored, gap) in zip(snakes, RESISTORS):
    bottom, top = block_bottom, block_bottom + stripe_height
    index += gap
    xs = [resistor_left + STRIPE_PITCH * (index + k) for k in range(count)]
    xs = xs[::-1] if mirrored else xs
    index += count
    for k, x in enumerate(xs):
        high = top if k < count - 1 else bottom + end
        draw(POLY, x, bottom, x + STRIPE, high)
        body_low = bottom + HEAD if k == 0 else bottom
        body_high = high - HEAD if k == count - 1 else high
        draw(POLYRES, x, body_low, x + STRIPE, body_high)
        if k < count - 1:
            y = top - STRIPE if k % 2 == 0 else bottom
            left, right = min(x, xs[k + 1]), max(x, xs[k + 1]) + STRIPE
            draw(POLY, left, y, right, y + STRIPE)
            draw(POLYRES, left, y, right, y + STRIPE)
    resistor_head(xs[0], bottom)
    resistor_head(xs[-1], bottom + end - 2.16)
    ends[net] = (xs[0] + STRIPE / 2, bottom)
    ends[inner] = (xs[-1] + STRIPE / 2, bottom + end)

poly_box = db.DBox(resistor_left, block_bottom, resistor_left + resistor_width, block_top)
draw(PSDM, poly_box.left - 0.11, poly_box.bottom - 0.11, poly_box.right + 0.11, poly_box.top + 0.11)
draw(NPC, poly_box.left - 0.095, poly_box.bottom - 0.095, poly_box.right + 0.095, poly_box.top + 0.095)
draw(RPM, poly_box.left - 0.2, poly_box.bottom - 0.2, poly_box.right + 0.2, poly_box.top + 0.2)

# outer ends down to the bottom edge on met2
for _, net, _, _, _ in RESISTORS:
    x, y = ends[net]
    for k in range(3):
        via(VIA1, x, y + 0.4 + 0.5 * k, 0.15)
    draw(MET1, x - 0.15, y + 0.2, x + 0.15, y + 1.6)
    draw(MET2, x - 0.2, 0, x + 0.2, y + 1.6)
    label(MET2, net, x, 0.3)


def climb(net, x, jog):
    """Across on met2 from x to the net's lane and up its spine on met3."""
    lane = lanes[net]
    draw(MET2, min(x, lane) - VIA_END, jog - 0.14, max(x, lane) + VIA_END, jog + 0.14)
    land(lane, jog)
    spans["logic", net].append(lane)
    land(lane, logic_track_y[net])
    end = logic_track_y[net]
    if net in output_track_y:
        spans["output", net].append(lane)
        land(lane, output_track_y[net])
        end = output_track_y[net]
    spine(net, lane, jog, end)


# tracking up the gap from the bottom edge on met2
if mode:
    x = grid(resistor_left + gap_offset)
    jog = jog_of["tracking"]
    if not ends["set_in"][0] < min(x, lanes["tracking"]) <= max(x, lanes["tracking"]) < ends["bit_in"][0]:
        sys.exit("dac_driver.py: tracking's jog would cross an inner end's riser")
    draw(MET2, x - 0.2, 0, x + 0.2, jog + 0.14)
    label(MET2, "tracking", x, 0.3)
    climb("tracking", x, jog)

# inner ends up on met1
for _, _, net, _, _ in RESISTORS:
    x, y = ends[net]
    jog = jog_of[net]
    draw(MET1, x - 0.13, y - 1.0, x + 0.13, jog + 0.16)
    via(VIA1, x, jog, 0.15)
    climb(net, x, jog)

# ------------------------------------------------------------------------------
# Node loads
# ------------------------------------------------------------------------------
# One met3 plate at vss under the capacitors, below the spines' start by
# the capm clearance. Each top plate rises on met4 to its net's lane.


def capacitor(name, x, y):
    """capm with its via3 array and the met4 over it."""
    size = sizes[name]
    draw(CAPM, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    count = int((size - 0.48) / 0.4) + 1
    offset = (count - 1) * 0.4 / 2
    for i in range(count):
        for j in range(count):
            via(VIA3, x - offset + 0.4 * i, y - offset + 0.4 * j, 0.2)
    draw(MET4, x - offset - 0.2, y - offset - 0.2, x + offset + 0.2, y + offset + 0.2)


plate_top = grid(min(jog_y[0] - 0.18 - CAP_CLEAR + CAP_METAL, block_top))
plate_bottom = plate_top - plate_height
middle = plate_top - CAP_METAL - row_height / 2
draw(MET3, plate_left, plate_bottom, plate_right, plate_top)
for name in loads:
    net, x = DEVICES[name].nets[0], load_x[name]
    capacitor(name, x, middle)
    lane, landing = landing_of[name], logic_track_y[net]
    turn = block_top + 0.3 + LANE * jog_level.get(name, 0)
    draw(MET4, x - 0.2, middle, x + 0.2, turn + 0.2)
    draw(MET4, min(x, lane) - 0.2, turn - 0.2, max(x, lane) + 0.2, turn + 0.2)
    draw(MET4, lane - 0.2, turn - 0.2, lane + 0.2, landing + 0.2)
    via(VIA3, lane, landing, 0.2)
    draw(MET3, lane - 0.2, landing - 0.35, lane + 0.2, landing + 0.35)
    if net not in ("ngate", "held", "pgate"):
        land(lane, landing)
        spans["logic", net].append(lane)

# plate to the vss rail on met4
x = lanes["vss"]
for dy in (-0.3, 0.3):
    via(VIA3, x, middle + dy, 0.2)
draw(MET4, x - 0.2, middle - 0.5, x + 0.2, vss_y + 0.2)
via(VIA3, x, vss_y, 0.2)
draw(MET3, x - 0.2, vss_y - 0.35, x + 0.2, vss_y + 0.35)
via(VIA2, x, vss_y, 0.2)
draw(MET2, x - 0.185, vss_y - 0.14, x + 0.185, vss_y + 0.14)
via(VIA1, x, vss_y, 0.15)

for (channel, net), xs in spans.items():
    y = track_of[channel][net]
    draw(MET2, min(xs) - VIA_END, y - 0.13, max(xs) + VIA_END, y + 0.13)

# ------------------------------------------------------------------------------
# Gate contact implant blocks
# ------------------------------------------------------------------------------
# Gate contacts in one row closer than the 0.27 um NPC spacing are merged.

npc = layout.layer(*NPC)
shapes = db.Region(cell.shapes(npc))
cell.shapes(npc).clear()
cell.shapes(npc).insert(shapes.sized(135).merged().sized(-135))

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

out = Path(sys.argv[2] if len(sys.argv) > 2 else f"build/layout/{cell_name}.gds")
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
box = cell.dbbox()
print(f"{cell_name}: {box.width():.2f} x {box.height():.2f} um, xpu {pu_count} x {pu_width}, "
      f"xpd {pd_count} x {pd_width}, " + (f"xgnd {gnd_count} x {pd_width}, " if gnd_count else "") +
      f"xmid {mid_count} x {mid_width}, resistor stripes {[count for count, _, _ in snakes]}")
