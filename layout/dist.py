#------------------------------------------------------------------------------
# dist.py  Placement and wiring of burnish_dist
#------------------------------------------------------------------------------
import re
from pathlib import Path

import klayout.db as db

from core import GAP, LINE, PAD, TRACK, Device, line, ntap, ptap, trunk

#------------------------------------------------------------------------------
# Sizes (um)
#------------------------------------------------------------------------------
NETLIST = Path(__file__).resolve().parents[1] / "spice" / "burnish_dist.spice"


def netlist_width(name):
    """W of one device of the distribution's netlist, as its PCell takes it.

    LVS matches sizes within 1 %, so a width drawn apart from the netlist
    can pass it while the replica stands 0.8 % off.
    """
    found = re.search(rf"^{name}\s.*?\bw=(\S+)", NETLIST.read_text(), re.M)
    if not found:
        raise ValueError(f"no {name} with a width in {NETLIST}")
    return found[1]


MIRROR        = {"w": "42u", "l": "14u", "ng": 3}
REPLICA       = {"w": netlist_width("XMr"), "l": "14u", "ng": 3}
MIRROR_DUMMY  = {"w": "14u", "l": "14u", "ng": 1}       # one mirror finger
FINGER        = {"l": "100u", "ng": 1}                  # band finger, its width from the netlist
CASCODE       = {"w": "20u", "l": "1u", "ng": 2}
CASCODE_DUMMY = {"w": "10u", "l": "1u", "ng": 1}       # one cascode finger

MIRROR_WIDTH        = 43.44     # activ of the PCells above
MIRROR_DUMMY_WIDTH  = 14.68
CASCODE_WIDTH       = 3.06
CASCODE_DUMMY_WIDTH = 1.68
FINGER_WIDTH        = 100.68

STUB       = 0.5      # widest poly stub to a gate contact
RAIL       = 1.0      # ntap rail height
EDGE       = 1.5      # left edge of the devices
TRUNK_GAP  = 3.0      # well edge to the first trunk, last trunk to the NMOS ties
PAD_HEIGHT = 0.6      # Metal1 pad of an output label

#------------------------------------------------------------------------------
# Mirror array
#------------------------------------------------------------------------------
# Point-symmetric about the array's centre: master under replica, and every
# branch opposite its partner (B0 and B7, B1 and B6, B2 and B5, B3 and B4).
ARRAY = [
    ["B4", "B5", "M", "B6", "B7"],      # lower row
    ["B0", "B1", "R", "B2", "B3"],      # upper row
]


def mirror(name):
    """Size, gate, drain, cascode gate and cascode drain of one mirror device."""
    if name == "M":
        return MIRROR, "vpg", "mm", "vcp", "vpg"
    if name == "R":
        return REPLICA, "vpg", "mr", "vcp", "rs"
    branch = name[1:]
    return MIRROR, "vbg", f"mb{branch}", "vcp", f"out{branch}"


#------------------------------------------------------------------------------
# Bias and switch rows
#------------------------------------------------------------------------------
# name, size, nets of the source/drain strips from the left, gate
PMOS_ROW = [
    ("XMbp",  {"w": "2u", "l": "10u", "ng": 1},     ["vcp", "vdd"],                 "vcp"),
    ("XMtd",  {"w": "5u", "l": "10u", "ng": 1},     ["vpt", "vdd"],                 "vpt"),
    ("XMsg",  {"w": "4u", "l": "0.5u", "ng": 2},    ["vss", "rs", "vss"],           "en"),
    ("XMfup", {"w": "0.5u", "l": "0.5u", "ng": 1},  ["pin", "fu"],                  "upb"),
    ("XMfug", {"w": "0.5u", "l": "0.5u", "ng": 1},  ["fu", "vss"],                  "up"),
    ("XMfdp", {"w": "0.5u", "l": "0.5u", "ng": 1},  ["fe", "fd"],                   "down"),
    ("XMfdg", {"w": "0.5u", "l": "0.5u", "ng": 1},  ["fd", "vss"],                  "downb"),
    ("XMq0p", {"w": "0.5u", "l": "0.5u", "ng": 1},  ["fe", "q0"],                   "band0"),
    ("XMq0s", {"w": "0.5u", "l": "0.5u", "ng": 1},  ["q0", "vss"],                  "band0b"),
    ("XMq1p", {"w": "0.5u", "l": "0.5u", "ng": 1},  ["fe", "q1"],                   "band1"),
    ("XMq1s", {"w": "0.5u", "l": "0.5u", "ng": 1},  ["q1", "vss"],                  "band1b"),
    ("XMq2p", {"w": "0.5u", "l": "0.5u", "ng": 1},  ["fe", "q2"],                   "band2"),
    ("XMq2s", {"w": "0.5u", "l": "0.5u", "ng": 1},  ["q2", "vss"],                  "band2b"),
    ("XMq3p", {"w": "0.5u", "l": "0.5u", "ng": 1},  ["fe", "q3"],                   "band3"),
    ("XMq3s", {"w": "0.5u", "l": "0.5u", "ng": 1},  ["q3", "vss"],                  "band3b"),
    ("XMfde", {"w": "0.5u", "l": "0.5u", "ng": 1},  ["pin", "fe"],                  "enb"),
    ("XMfds", {"w": "0.5u", "l": "0.5u", "ng": 1},  ["fe", "vss"],                  "en"),
    ("XMip",  {"w": "1u", "l": "0.5u", "ng": 1},    ["enb", "vdd"],                 "en"),
    ("XMup",  {"w": "1u", "l": "0.5u", "ng": 1},    ["upb", "vdd"],                 "up"),
    ("XMdp",  {"w": "1u", "l": "0.5u", "ng": 1},    ["downb", "vdd"],               "down"),
    ("XMk0p", {"w": "1u", "l": "0.5u", "ng": 1},    ["band0b", "vdd"],              "band0"),
    ("XMk1p", {"w": "1u", "l": "0.5u", "ng": 1},    ["band1b", "vdd"],              "band1"),
    ("XMk2p", {"w": "1u", "l": "0.5u", "ng": 1},    ["band2b", "vdd"],              "band2"),
    ("XMk3p", {"w": "1u", "l": "0.5u", "ng": 1},    ["band3b", "vdd"],              "band3"),
    ("XMhp",  {"w": "1u", "l": "0.13u", "ng": 1},   ["holdb", "vdd"],               "hold"),
    ("XMjp",  {"w": "2u", "l": "0.13u", "ng": 1},   ["vbg", "vpg"],                 "hold"),
]
NMOS_ROW = [
    ("XMn",   {"w": "20u", "l": "8u", "ng": 2},     ["mret", "xn", "mret"],         "vbn"),
    ("XMnc",  {"w": "10u", "l": "2u", "ng": 1},     ["xn", "zn"],                   "vcn"),
    ("XMnd",  {"w": "40u", "l": "0.5u", "ng": 4},   ["zn", "vpg", "zn", "vpg", "zn"], "vcn"),
    ("XMbn",  {"w": "10u", "l": "8u", "ng": 1},     ["xb", "vss"],                  "vbn"),
    ("XMbnc", {"w": "5u", "l": "2u", "ng": 1},      ["vcp", "xb"],                  "vcn"),
    ("XMtn",  {"w": "5u", "l": "8u", "ng": 1},      ["vss", "xt"],                  "vbn"),
    ("XMtc",  {"w": "2.5u", "l": "2u", "ng": 1},    ["xt", "vpt"],                  "vcn"),
    ("XMsp",  {"w": "1u", "l": "1u", "ng": 1},      ["pin", "rs"],                  "en"),
    ("XMin",  {"w": "1u", "l": "0.5u", "ng": 1},    ["enb", "vss"],                 "en"),
    ("XMun",  {"w": "1u", "l": "0.5u", "ng": 1},    ["upb", "vss"],                 "up"),
    ("XMdn",  {"w": "1u", "l": "0.5u", "ng": 1},    ["downb", "vss"],               "down"),
    ("XMk0n", {"w": "1u", "l": "0.5u", "ng": 1},    ["band0b", "vss"],              "band0"),
    ("XMk1n", {"w": "1u", "l": "0.5u", "ng": 1},    ["band1b", "vss"],              "band1"),
    ("XMk2n", {"w": "1u", "l": "0.5u", "ng": 1},    ["band2b", "vss"],              "band2"),
    ("XMk3n", {"w": "1u", "l": "0.5u", "ng": 1},    ["band3b", "vss"],              "band3"),
    ("XMhn",  {"w": "1u", "l": "0.13u", "ng": 1},   ["holdb", "vss"],               "hold"),
    ("XMjn",  {"w": "2u", "l": "0.13u", "ng": 1},   ["vbg", "vpg"],                 "holdb"),
]

# Nets that switch in a tracking step keep a static track between them and
# vpg or vbg. Beside them the first drawing coupled 5 to 10 fF onto the
# branch gates and moved the branches by 0.36 % at a wake.
BAND_NETS       = ["band0", "band1", "band2", "band3"]
BANDB_NETS      = ["band0b", "band1b", "band2b", "band3b"]
PIECE_NETS      = ["q0", "q1", "q2", "q3"]
PMOS_STRIP_NETS = (["vpg", "vbg", "vcp", "vpt", "holdb", "vss", "rs", "pin", "fu", "fe", "fd", "enb",
                    "upb", "downb"] + PIECE_NETS + BANDB_NETS)
PMOS_GATE_NETS  = ["en", "up", "down", "enb", "upb", "downb"] + BAND_NETS + BANDB_NETS + ["hold", "vpt", "vcp"]
NMOS_STRIP_NETS = (["mret", "xn", "zn", "vpg", "xb", "vbg", "vcp", "xt", "vpt", "holdb", "rs", "pin",
                    "enb", "upb", "downb"] + BANDB_NETS)
NMOS_GATE_NETS  = ["vbn", "vcn", "hold", "holdb", "en", "up", "down"] + BAND_NETS
TOP_NETS        = ["vpg", "vcp", "rs"]
NMOS_TIES       = ["XMn", "XMbn", "XMtn", "XMsp", "XMk0n", "XMhn"]   # a tie column before each
TRUNK_NETS      = (["vdd", "vpg", "vbg", "vcp", "vpt", "hold", "holdb", "rs", "pin", "fu", "fd", "en", "enb",
                    "up", "upb", "down", "downb"] + [net for pair in zip(BAND_NETS, BANDB_NETS) for net in pair]
                   + PIECE_NETS + ["vss"])

#------------------------------------------------------------------------------
# Finger block
#------------------------------------------------------------------------------
# Single fingers of 100 um length, two a row: name and drain net. Each
# takes its source from the column's outer vdd spine and gives its drain at
# the inner end.
FINGERS = [
    (("XMq0", "q0"), ("XMq1", "q1")),
    (("XMq2", "q2"), ("XMq3", "q3")),
    (("XMfd", "fd"), ("XMfu", "fu")),
]
SPINE_GAP = 1.0       # finger activ to the outer vdd spine


#------------------------------------------------------------------------------
# Channels
#------------------------------------------------------------------------------
class Channel:
    """Metal2 tracks, one a net, from y upwards; supplies end on Metal1 rails."""

    def __init__(self, drawing, y, nets, rails=None):
        self.drawing = drawing
        self.y = {net: y + index * TRACK for index, net in enumerate(nets)}
        self.xs = {net: [] for net in nets}
        self.rails = rails or {}

    def strip(self, device, index, net):
        if net in self.rails:
            device.strip_to(index, self.rails[net], via=False)
        else:
            self.xs[net].append(device.strip_to(index, self.y[net]))

    def gates(self, device, net):
        """Contact every finger of a small device on the net's track through a narrow stub."""
        y = self.y[net]
        for x1, bottom, x2, top in device.fingers:
            centre, half = (x1 + x2) / 2, min(x2 - x1, STUB) / 2
            if y > top:
                self.drawing.rect("GatPoly", centre - half, top, centre + half, y + PAD)
            else:
                self.drawing.rect("GatPoly", centre - half, y - PAD, centre + half, bottom)
            self.drawing.via(centre, y, bottom="GatPoly", top="Metal2")
            self.drawing.rect("Metal1", centre - 0.145, y - 0.17, centre + 0.145, y + 0.17)
            self.xs[net].append(centre)

    def wide_gates(self, device, net):
        """Contact every finger over its whole length, as the mirrors are."""
        self.xs[net] += device.gates_to(self.y[net])

    def draw(self, trunks):
        """Draw the tracks, those of trunk nets out to their trunk; returns net to y of the trunk nets."""
        joined = {}
        for net, xs in self.xs.items():
            if net in trunks:
                xs = xs + [trunks[net]]
                joined[net] = self.y[net]
            if len(xs) > 1:
                line(self.drawing, "Metal2", min(xs), max(xs), self.y[net])
        return joined


def row(drawing, pcell, entries, x, y, below, above):
    """Small devices side by side from x, strips down to below, gates up to above."""
    for _, params, nets, gate in entries:
        device = Device(drawing, pcell, params, x, y)
        for index, net in enumerate(nets):
            below.strip(device, index, net)
        above.gates(device, gate)
        x = device.right + GAP
    return x - GAP


def stack_via(drawing, x, y):
    """Metal1 to Metal3 with the middle pad grown to the Metal2 minimum area."""
    drawing.via(x, y, bottom="Metal1", top="Metal3")
    drawing.rect("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def output_pad(drawing, net, x, y):
    drawing.rect("Metal1", x - 0.15, y - PAD_HEIGHT / 2, x + 0.15, y + PAD_HEIGHT / 2)
    drawing.label(net, "Metal1", x, y, size=0.3)


def finger_block(drawing, left, right, rail, trunks, trunk_ys):
    """Draw the fingers over the rail at y `rail` between x `left` and
    `right`; returns the top rail's Metal1."""
    centre = (left + right) / 2
    columns = (centre - GAP / 2 - FINGER_WIDTH, centre + GAP / 2)
    spines = (columns[0] - SPINE_GAP - 0.3, columns[1] + FINGER_WIDTH + SPINE_GAP)
    y = rail + RAIL + 1.5
    for fingers in FINGERS:
        placed = []
        for column, (name, _) in enumerate(fingers):
            device = Device(drawing, "pmos", {**FINGER, "w": netlist_width(name)}, columns[column], y)
            device.instance.transform(db.DTrans(0.0, y - device.bottom))
            device.read()
            placed.append(device)

        # The drain tracks lie between two vdd tracks, one parting them from
        # the row's vpg track and one from the gates of the row above.
        # Unshielded, a drain track under the next row coupled 4 to 6 fF
        # onto vpg.
        drains = [net for _, net in fingers]
        nets = ["vpg", "shield"] + drains + ["cover"]
        channel = Channel(drawing, max(device.top for device in placed) + 1.2, nets)
        for column, device in enumerate(placed):
            outer, inner = (0, 1) if column == 0 else (1, 0)
            channel.wide_gates(device, "vpg")
            x1, y1, x2, y2 = device.strips[outer]
            spine = spines[column]
            drawing.rect("Metal1", min(x1, spine), (y1 + y2) / 2 - 0.15, max(x2, spine + 0.6), (y1 + y2) / 2 + 0.15)
            channel.strip(device, inner, drains[column])
        for shield in ("shield", "cover"):
            shield_y = channel.y[shield]
            channel.xs[shield] = [spines[0] + 0.3, trunks["vdd"]]
            for spine in spines:
                drawing.via(spine + 0.3, shield_y)
            drawing.via(trunks["vdd"], shield_y, bottom="Metal2", top="Metal3")
            trunk_ys["vdd"].append(shield_y)
        for net, track_y in channel.draw(trunks).items():
            trunk_ys[net].append(track_y)
        y = channel.y[nets[-1]] + 1.2

    # a tie rail on top, held with the one below by the outer vdd spines
    top = ntap(drawing, spines[0], y, spines[1] + 0.6, y + RAIL)
    for spine in spines:
        drawing.rect("Metal1", spine, rail, spine + 0.6, top[3])
    return top


#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------
def draw(drawing):
    trunk_ys = {net: [] for net in TRUNK_NETS}
    array_left = EDGE
    array_right = array_left + 2 * MIRROR_DUMMY_WIDTH + 5 * MIRROR_WIDTH + 6 * GAP
    centre = (array_left + array_right) / 2
    well_right = array_right + 1.0
    trunks = {net: well_right + TRUNK_GAP + index * TRACK for index, net in enumerate(TRUNK_NETS)}

    #--------------------------------------------------------------------------
    # Vertical plan, bottom up
    #--------------------------------------------------------------------------
    rail_bottom = 0.0
    pmos_strips = rail_bottom + RAIL + 1.0
    pmos_y = pmos_strips + len(PMOS_STRIP_NETS) * TRACK + 0.5
    pmos_gates = pmos_y + 3.0
    rail_low = pmos_gates + len(PMOS_GATE_NETS) * TRACK
    gates_low = rail_low + RAIL + 1.0                      # lower row's gates
    lower_y = gates_low + 2 * TRACK + 0.5
    drains_low = lower_y + 15.0                            # lower row's drains
    gates_high = drains_low + TRACK
    upper_y = gates_high + 2 * TRACK + 0.5
    drains_high = upper_y + 15.2
    rail_middle = drains_high + 1.0
    cascode_tracks = rail_middle + RAIL + 1.0
    cascode_y = cascode_tracks + 10 * TRACK

    # The NMOS tracks beside the trunks lie between the upper row's gate
    # tracks and the cascode row's, which end on the same trunks. Their ties
    # are kept under 40 um apart, so the row's middle is within LU.b's reach.
    nmos_strips = gates_high + 2 * TRACK
    tie_low = nmos_strips - 1.25
    nmos_y = nmos_strips + len(NMOS_STRIP_NETS) * TRACK + 0.5
    nmos_gates = nmos_y + 10.5
    tie_high = nmos_gates + len(NMOS_GATE_NETS) * TRACK

    cascode_gates = max(cascode_y + 11.0, tie_high)
    outputs_y = cascode_gates + len(TOP_NETS) * TRACK
    rail_top = outputs_y + 1.0
    rails = [rail_bottom, rail_low, rail_middle, rail_top]

    #--------------------------------------------------------------------------
    # Well and its ties
    #--------------------------------------------------------------------------
    for y in rails:
        metal = ntap(drawing, array_left - 0.7, y, array_right + 0.5, y + RAIL)
        middle = (metal[1] + metal[3]) / 2
        drawing.rect("Metal1", metal[2] - 0.5, metal[1], trunks["vdd"] + 0.3, metal[3])
        stack_via(drawing, trunks["vdd"], middle)
        trunk_ys["vdd"].append(middle)
    vdd_low, vdd_middle, vdd_top = (y + RAIL / 2 for y in rails[1:])

    # finger stacks over the top rail, their own rail on top
    block = finger_block(drawing, array_left, array_right, rail_top, trunks, trunk_ys)
    middle = (block[1] + block[3]) / 2
    drawing.rect("Metal1", block[2] - 0.5, block[1], trunks["vdd"] + 0.3, block[3])
    stack_via(drawing, trunks["vdd"], middle)
    trunk_ys["vdd"].append(middle)
    drawing.rect("NWell", 0.0, rail_bottom - 0.5, well_right, block[3] + 0.5 + RAIL / 2)

    #--------------------------------------------------------------------------
    # Mirror array
    #--------------------------------------------------------------------------
    lower_gates = Channel(drawing, gates_low, ["vpg", "vbg"])
    upper_gates = Channel(drawing, gates_high, ["vpg", "vbg"])
    risers = {}
    for level, (members, y) in enumerate(zip(ARRAY, (lower_y, upper_y))):
        gates = (lower_gates, upper_gates)[level]
        source_y = vdd_low if level == 0 else vdd_middle
        drain_y = drains_low if level == 0 else drains_high
        x = array_left
        for slot in range(7):
            if slot in (0, 6):
                dummy = Device(drawing, "pmos", MIRROR_DUMMY, x, y)
                contact_y = gates_low if level == 0 else drains_high
                for index in range(len(dummy.strips)):
                    dummy.strip_to(index, source_y, via=False)
                for finger in dummy.gates_to(contact_y, top="Metal1"):
                    drawing.rect("Metal1", finger - 0.13, contact_y, finger + 0.13, source_y)
                x = dummy.right + GAP
                continue

            name = members[slot - 1]
            size, gate, drain, _, _ = mirror(name)
            device = Device(drawing, "pmos", size, x, y)
            for index in (0, 2):
                device.strip_to(index, source_y, via=False)
            xs = [device.strip_to(index, drain_y) for index in (1, 3)]
            line(drawing, "Metal2", xs[0], xs[1], drain_y)
            riser_x = xs[0] if level == 0 else xs[1]
            stack_via(drawing, riser_x, drain_y)
            risers[drain] = (riser_x, drain_y)
            gates.wide_gates(device, gate)
            x = device.right + GAP

    for channel in (lower_gates, upper_gates):
        for net, y in channel.draw(trunks).items():
            trunk_ys[net].append(y)

    #--------------------------------------------------------------------------
    # Cascode row
    #--------------------------------------------------------------------------
    # Cascodes in the order of their mirrors' risers, so that master and
    # replica sit side by side at the centre.
    order = sorted(risers, key=lambda drain: risers[drain][0])
    names = {mirror(name)[2]: name for members in ARRAY for name in members}
    outer_first = sorted(order, key=lambda drain: -abs(risers[drain][0] - centre))
    tracks = Channel(drawing, cascode_tracks, outer_first)
    cascode_top = Channel(drawing, cascode_gates, TOP_NETS)
    row_width = 2 * CASCODE_DUMMY_WIDTH + 10 * CASCODE_WIDTH + 11 * GAP
    x = centre - row_width / 2
    for slot in range(12):
        if slot in (0, 11):
            dummy = Device(drawing, "pmos", CASCODE_DUMMY, x, cascode_y)
            for index in range(len(dummy.strips)):
                dummy.strip_to(index, vdd_middle, via=False)
            for finger in dummy.gates_to(rail_middle + RAIL + 0.5, top="Metal1"):
                drawing.rect("Metal1", finger - 0.13, rail_middle + RAIL + 0.5, finger + 0.13, vdd_middle)
            x = dummy.right + GAP
            continue

        drain = order[slot - 1]
        _, _, _, gate, output = mirror(names[drain])
        device = Device(drawing, "pmos", CASCODE, x, cascode_y)
        for index in (0, 2):
            tracks.strip(device, index, drain)
        cascode_top.wide_gates(device, gate)
        if output in TOP_NETS:
            cascode_top.strip(device, 1, output)
        else:
            output_pad(drawing, output, device.strip_to(1, outputs_y, via=False), outputs_y)
        x = device.right + GAP

    for drain, (riser_x, y) in risers.items():
        top = tracks.y[drain]
        drawing.rect("Metal3", riser_x - LINE / 2, y - LINE / 2, riser_x + LINE / 2, top + LINE / 2)
        drawing.via(riser_x, top, bottom="Metal2", top="Metal3")
        tracks.xs[drain].append(riser_x)
    tracks.draw({})
    for net, y in cascode_top.draw(trunks).items():
        trunk_ys[net].append(y)

    #--------------------------------------------------------------------------
    # Cascode bias load, tail diode, ground steering, inverters and hold, PMOS
    #--------------------------------------------------------------------------
    below = Channel(drawing, pmos_strips, PMOS_STRIP_NETS, rails={"vdd": rail_bottom + RAIL / 2})
    above = Channel(drawing, pmos_gates, PMOS_GATE_NETS)
    row(drawing, "pmos", PMOS_ROW, array_left, pmos_y, below, above)
    for channel in (below, above):
        for net, y in channel.draw(trunks).items():
            trunk_ys[net].append(y)

    #--------------------------------------------------------------------------
    # NMOS copy, bias legs, pin switch and inverters, beside the trunks
    #--------------------------------------------------------------------------
    nmos_left = trunks[TRUNK_NETS[-1]] + TRUNK_GAP
    vss_low = tie_low + 0.39
    below = Channel(drawing, nmos_strips, NMOS_STRIP_NETS, rails={"vss": vss_low})
    above = Channel(drawing, nmos_gates, NMOS_GATE_NETS)
    # The small devices sit 20 um above the lower rail and over 20 um under
    # the upper one, so tie columns stand among them every few devices.
    names = [entry[0] for entry in NMOS_ROW]
    cuts = [names.index(name) for name in NMOS_TIES] + [len(NMOS_ROW)]
    x = nmos_left
    columns_x = []
    for start, stop in zip(cuts, cuts[1:]):
        columns_x.append(x + 1.0)
        x += 1.0 + 0.78 + 2.0
        x = row(drawing, "nmos", NMOS_ROW[start:stop], x, nmos_y, below, above) + GAP
    nmos_right = x - GAP
    for channel in (below, above):
        for net, y in channel.draw(trunks).items():
            trunk_ys[net].append(y)

    # substrate ties: rails under and over the row, a column at its right end
    column_x = nmos_right + 2.0
    low = ptap(drawing, nmos_left, tie_low, column_x - 0.5, tie_low + 0.78)
    high = ptap(drawing, nmos_left, tie_high, column_x - 0.5, tie_high + 0.78)
    column = ptap(drawing, column_x, tie_low, column_x + 0.78, tie_high + 0.78)
    for metal in (low, high):
        drawing.rect("Metal1", metal[2] - 0.5, metal[1], column[2], metal[3])
    for x in columns_x:
        metal = ptap(drawing, x, tie_low + 0.78, x + 0.78, tie_high)
        drawing.rect("Metal1", metal[0], low[1], metal[2], high[3])

    # The PMOS row's ground switches reach the tie rail through the vss trunk.
    drawing.rect("Metal1", trunks["vss"] - 0.3, low[1], low[0] + 0.5, low[3])
    stack_via(drawing, trunks["vss"], vss_low)
    trunk_ys["vss"].append(vss_low)

    #--------------------------------------------------------------------------
    # Trunks
    #--------------------------------------------------------------------------
    for net in TRUNK_NETS:
        if net != "vdd":
            trunk(drawing, trunks[net], trunk_ys[net])
    ys = trunk_ys["vdd"]
    drawing.rect("Metal3", trunks["vdd"] - LINE / 2, min(ys) - LINE / 2, trunks["vdd"] + LINE / 2, max(ys) + LINE / 2)

    #--------------------------------------------------------------------------
    # Ports
    #--------------------------------------------------------------------------
    drawing.label("vdd", "Metal1", centre, vdd_top)
    drawing.label("vss", "Metal1", (nmos_left + column_x) / 2, vss_low, size=0.4)
    for net in ["vpg", "vcp", "vpt", "en", "up", "down", "hold"] + BAND_NETS:
        drawing.label(net, "Metal3", trunks[net], max(trunk_ys[net]), size=LINE)
    for channel, net in ((above, "vbn"), (above, "vcn"), (below, "mret"), (below, "pin")):
        drawing.label(net, "Metal2", min(channel.xs[net]), channel.y[net], size=LINE)
