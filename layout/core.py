#------------------------------------------------------------------------------
# core.py  Placement and wiring of burnish_core
#------------------------------------------------------------------------------
import itertools

import klayout.db as db

#------------------------------------------------------------------------------
# Sizes (um)
#------------------------------------------------------------------------------
UNIT      = {"w": "20u", "l": "8u", "ng": 2}     # M1 and every M2 unit
DUMMY     = {"w": "10u", "l": "8u", "ng": 1}     # one unit finger
MC1       = {"w": "10u", "l": "2u", "ng": 1}
MC2       = {"w": "40u", "l": "2u", "ng": 4}
MC3       = {"w": "80u", "l": "0.5u", "ng": 8}
MP        = {"w": "24u", "l": "4u", "ng": 6}     # Mp1 and Mp2 as ABBA between two dummy fingers, 4 um each
MQ_DUMMY  = {"w": "8u", "l": "1u", "ng": 1}      # one cascode finger
MQ_PAIR   = 16.0     # W of a pair of 8 um cascode fingers
MQ_ORDER  = "ABBAABBA"                           # pairs of Mq1 (A) and Mq2 (B) fingers along the row

GAP       = 1.0      # activ to activ inside a row
ROW_PITCH = 15.5     # NMOS rows, 10 um of activ and a 5.5 um channel
TRACK     = 1.0      # Metal2 tracks in a channel
LINE      = 0.3      # Metal2 and Metal3 line width
TAP       = 0.78     # ptap1 strip width
PAD       = 0.15     # half a poly contact pad

TIE_BELOW = 3.4      # ptap1 strip under an NMOS row
TIE_ABOVE = 2.1      # ptap1 strip over the top row
BLOCK_X   = 2.03     # M1/M2 block's lower left corner, which puts the tie ring
BLOCK_Y   = 3.43     # and so the cell's outline on the origin
WELL_GAP  = 2.5      # n-well tie column to the PMOS rows


#------------------------------------------------------------------------------
# Device access
#------------------------------------------------------------------------------
def unique(boxes):
    return sorted({(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)) for b in boxes})


class Device:
    """A placed MOS PCell with its contact strips and gate fingers."""

    def __init__(self, drawing, pcell, params, x, y):
        self.drawing = drawing
        self.instance = drawing.device(pcell, params, x, y)
        self.read()

    def read(self):
        activ = max(unique(self.drawing.shapes_of(self.instance, "Activ")), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.left, self.bottom, self.right, self.top = activ
        self.strips = unique(self.drawing.shapes_of(self.instance, "Metal1"))
        self.fingers = unique(self.drawing.shapes_of(self.instance, "GatPoly"))

    def move(self, dx):
        self.instance.transform(db.DTrans(dx, 0.0))
        self.read()

    def strip_to(self, index, y, via=True):
        """Extend one source/drain strip on Metal1 to y, with a Metal1-Metal2 via there."""
        x1, bottom, x2, top = self.strips[index]
        if y > top:
            self.drawing.rect("Metal1", x1, top, x2, y)
        else:
            self.drawing.rect("Metal1", x1, y, x2, bottom)
        if via:
            self.drawing.via((x1 + x2) / 2, y)
        return (x1 + x2) / 2

    def gates_to(self, y, top="Metal2", indices=None):
        """Run the fingers' poly (all, or those indexed) to y and contact it there."""
        centres = []
        for index, (x1, bottom, x2, finger_top) in enumerate(self.fingers):
            if indices is not None and index not in indices:
                continue
            if y > finger_top:
                self.drawing.rect("GatPoly", x1, finger_top, x2, y + PAD)
            else:
                self.drawing.rect("GatPoly", x1, y - PAD, x2, bottom)
            centre = (x1 + x2) / 2
            self.drawing.via(centre, y, bottom="GatPoly", top=top)
            if top != "Metal1":
                # the stack's own Metal1 pad is under the M1.d minimum area
                self.drawing.rect("Metal1", centre - 0.145, y - 0.17, centre + 0.145, y + 0.17)
            centres.append(centre)
        return centres


def line(drawing, layer, x1, x2, y, width=LINE):
    drawing.rect(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def trunk(drawing, x, ys):
    """A vertical Metal3 line at x joining Metal2 tracks at ys."""
    drawing.rect("Metal3", x - LINE / 2, min(ys) - LINE / 2, x + LINE / 2, max(ys) + LINE / 2)
    for y in ys:
        drawing.via(x, y, bottom="Metal2", top="Metal3")


def bar(drawing, boxes, y):
    """A horizontal Metal1 bar at y across the boxes."""
    drawing.rect("Metal1", min(box[0] for box in boxes), y - 0.15, max(box[2] for box in boxes), y + 0.15)


def ptap(drawing, x1, y1, x2, y2):
    """A substrate tie strip filling the box, with its Metal1 returned."""
    instance = drawing.device("ptap1", {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"}, x1, y1)
    return unique(drawing.shapes_of(instance, "Metal1"))[0]


def ntap(drawing, x1, y1, x2, y2):
    instance = drawing.device("ntap1", {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"}, x1, y1)
    return unique(drawing.shapes_of(instance, "Metal1"))[0]


#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------
def draw(drawing):
    # M1/M2 block, three rows of dummy, three units, dummy
    rows = []
    for row in range(3):
        y = BLOCK_Y + row * ROW_PITCH
        x = BLOCK_X
        devices = []
        for slot in range(5):
            kind = "dummy" if slot in (0, 4) else ("m1" if (row, slot) == (1, 2) else "m2")
            device = Device(drawing, "nmos", DUMMY if kind == "dummy" else UNIT, x, y)
            device.kind = kind
            devices.append(device)
            x = device.right + GAP
        rows.append(devices)
    block_left = rows[0][0].left
    block_right = rows[0][-1].right

    # substrate ties: one strip under every row, one over the top row, columns at the sides
    tie_left = block_left - 2.0
    tie_right = block_right + 2.0 - TAP
    strip_ys = [devices[0].bottom - TIE_BELOW for devices in rows] + [rows[-1][0].top + TIE_ABOVE]
    tie_metal = []
    for y in strip_ys:
        tie_metal.append(ptap(drawing, tie_left + TAP + 0.5, y, tie_right - 0.5, y + TAP))
    column_bottom, column_top = strip_ys[0], strip_ys[-1] + TAP
    left = ptap(drawing, tie_left, column_bottom, tie_left + TAP, column_top)
    right = ptap(drawing, tie_right, column_bottom, tie_right + TAP, column_top)
    for metal in tie_metal:
        drawing.rect("Metal1", left[0], metal[1], metal[0] + 0.5, metal[3])
        drawing.rect("Metal1", metal[2] - 0.5, metal[1], right[2], metal[3])

    # block wiring: vbn and mid under each row, rtop over it, vss on the tie strips
    vbn_ys, mid_ys, rtop_ys = [], [], []
    for devices, tie_above in zip(rows, tie_metal[1:]):
        bottom, top = devices[0].bottom, devices[0].top
        vbn_y, mid_y, rtop_y = bottom - TRACK, bottom - 2 * TRACK, top + TRACK
        vss_y = (tie_above[1] + tie_above[3]) / 2
        for device in devices:
            if device.kind == "dummy":
                for index in range(len(device.strips)):
                    device.strip_to(index, vss_y, via=False)
                for centre in device.gates_to(rtop_y, top="Metal1"):
                    drawing.rect("Metal1", centre - 0.13, rtop_y, centre + 0.13, vss_y)
                continue
            device.gates_to(vbn_y)
            if device.kind == "m1":
                device.strip_to(1, vbn_y)
                device.strip_to(0, vss_y, via=False)
                device.strip_to(2, vss_y, via=False)
            else:
                device.strip_to(1, mid_y)
                device.strip_to(0, rtop_y)
                device.strip_to(2, rtop_y)
        vbn_ys.append(vbn_y)
        mid_ys.append(mid_y)
        rtop_ys.append(rtop_y)

    # NMOS cascodes over the right half of the block
    y = strip_ys[-1] + TIE_BELOW
    mc1 = Device(drawing, "nmos", MC1, block_right - 24.0, y)
    mc2 = Device(drawing, "nmos", MC2, mc1.right + GAP, y)
    mc3 = Device(drawing, "nmos", MC3, mc2.right + GAP, y)

    vbn_c, mid_c = y - TRACK, y - 2 * TRACK
    vbn_xs = [mc1.strip_to(0, vbn_c)]
    mid_xs = [mc2.strip_to(index, mid_c) for index in (0, 2, 4)]
    vbn_ys.append(vbn_c)
    mid_ys.append(mid_c)

    top = mc1.top
    zc_y, vcn_c, vbp_c = top + TRACK, top + 2 * TRACK, top + 3 * TRACK
    gate_xs = []
    for device in (mc1, mc2, mc3):
        gate_xs += device.gates_to(vcn_c)
    gate_xs.append(mc1.strip_to(1, vcn_c))
    zc_xs = [mc2.strip_to(index, zc_y) for index in (1, 3)]
    zc_xs += [mc3.strip_to(index, zc_y) for index in (0, 2, 4, 6, 8)]
    vbp_xs = [mc3.strip_to(index, vbp_c) for index in (1, 3, 5, 7)]
    line(drawing, "Metal2", min(zc_xs), max(zc_xs), zc_y)

    # PMOS cascodes and mirror over the left half, one n-well
    well_left = block_left
    q_y = strip_ys[-1] + TAP + 5.0

    # cascode row: dummy, Mq1 and Mq2 in runs of finger pairs, dummy
    placements = [("dummy", MQ_DUMMY)]
    for kind, run in itertools.groupby(MQ_ORDER):
        pairs = len(list(run))
        placements.append((kind, {"w": f"{MQ_PAIR * pairs:g}u", "l": "1u", "ng": 2 * pairs}))
    placements.append(("dummy", MQ_DUMMY))
    x = well_left + WELL_GAP
    row = []
    for kind, params in placements:
        device = Device(drawing, "pmos", params, x, q_y)
        device.kind = kind
        row.append(device)
        x = device.right + GAP
    dummies, cascodes = (row[0], row[-1]), row[1:-1]
    well_right = row[-1].right + WELL_GAP

    # Mp1 and Mp2 share one activ, centred over the cascodes
    row_top = row[0].top
    mp = Device(drawing, "pmos", MP, row[0].left, row_top + 3 * TRACK)
    mp.move((row[0].left + row[-1].right) / 2 - (mp.left + mp.right) / 2)

    # yp1 and yp2 on Metal2 between the rows
    yp1_y, yp2_y = row_top + TRACK, row_top + 2 * TRACK
    yp1_xs, yp2_xs = [], []
    for device in cascodes:
        sources = range(0, len(device.strips), 2)
        if device.kind == "A":
            yp1_xs += [device.strip_to(index, yp1_y) for index in sources]
        else:
            yp2_xs += [device.strip_to(index, yp2_y) for index in sources]

    # Strips of the mirror row: yp1, vdd, yp2, vdd, yp1 under fingers A B B A,
    # and so yp1 at both ends, where the end dummies have drain, gate and
    # source on yp1 and LVS drops them.
    bar_y = mp.bottom - 0.45
    yp1_xs += [mp.strip_to(index, yp1_y) for index in (1, 5)]
    yp2_xs.append(mp.strip_to(3, yp2_y))
    for finger, (outer, inner) in ((0, (0, 1)), (5, (6, 5))):
        mp.strip_to(outer, bar_y, via=False)
        mp.gates_to(bar_y, top="Metal1", indices=(finger,))
        bar(drawing, [mp.strips[outer], mp.strips[inner]], bar_y)
    line(drawing, "Metal2", min(yp1_xs), max(yp1_xs), yp1_y)
    line(drawing, "Metal2", min(yp2_xs), max(yp2_xs), yp2_y)

    # cascode gates and drains under the PMOS rows
    vbp_q, vcn_q = q_y - TRACK, q_y - 2 * TRACK
    q_vbp_xs, q_vcn_xs = [], []
    for device in cascodes:
        q_vbp_xs += device.gates_to(vbp_q)
        drains = range(1, len(device.strips), 2)
        if device.kind == "A":
            q_vcn_xs += [device.strip_to(index, vcn_q) for index in drains]
        else:
            q_vbp_xs += [device.strip_to(index, vbp_q) for index in drains]

    # mirror gates and sources over the PMOS rows
    vbp_p = mp.top + TRACK
    p_vbp_xs = mp.gates_to(vbp_p, indices=(1, 2, 3, 4))
    ntap_y = mp.top + 2.0
    vdd_metal = ntap(drawing, well_left, ntap_y, well_right, ntap_y + 1.0)
    for index in (2, 4):
        mp.strip_to(index, (vdd_metal[1] + vdd_metal[3]) / 2, via=False)
    columns = []
    for x in (well_left, well_right - 1.0):
        # nBuLay of the ntap1 PCells must keep 1.5 um apart (NBL.b)
        columns.append(ntap(drawing, x, q_y, x + 1.0, ntap_y - 2.2))
        drawing.rect("Metal1", columns[-1][0], columns[-1][3] - 0.5, columns[-1][2], vdd_metal[3])
    drawing.rect("NWell", well_left - 0.5, q_y - 0.8, well_right + 0.5, ntap_y + 1.5)

    # cascode row dummies on vdd through the tie columns
    tie_y = row_top + 0.5
    for dummy, column in zip(dummies, columns):
        for index in range(len(dummy.strips)):
            dummy.strip_to(index, tie_y, via=False)
        dummy.gates_to(tie_y, top="Metal1")
        bar(drawing, dummy.strips + [column], tie_y)

    # trunks: vbp and vcn between the PMOS and the NMOS cascodes, vbn, mid and rtop on the right
    vbp_x, vcn_x = well_right + 3.0, well_right + 4.0
    for xs, y in ((vbp_xs, vbp_c), (q_vbp_xs, vbp_q), (p_vbp_xs, vbp_p)):
        line(drawing, "Metal2", min(xs + [vbp_x]), max(xs + [vbp_x]), y)
    for xs, y in ((gate_xs, vcn_c), (q_vcn_xs, vcn_q)):
        line(drawing, "Metal2", min(xs + [vcn_x]), max(xs + [vcn_x]), y)
    trunk(drawing, vbp_x, [vbp_c, vbp_q, vbp_p])
    trunk(drawing, vcn_x, [vcn_c, vcn_q])

    vbn_x, mid_x, rtop_x = block_right + 3.0, block_right + 4.0, block_right + 5.0
    for y in vbn_ys:
        line(drawing, "Metal2", min(vbn_xs) if y == vbn_c else block_left, vbn_x, y)
    for y in mid_ys:
        line(drawing, "Metal2", min(mid_xs) if y == mid_c else block_left, mid_x, y)
    for y in rtop_ys:
        line(drawing, "Metal2", block_left, rtop_x, y)
    trunk(drawing, vbn_x, vbn_ys)
    trunk(drawing, mid_x, mid_ys)
    trunk(drawing, rtop_x, rtop_ys)

    # ports
    drawing.label("vdd", "Metal1", (well_left + well_right) / 2, (vdd_metal[1] + vdd_metal[3]) / 2)
    drawing.label("vss", "Metal1", (block_left + block_right) / 2, (tie_metal[0][1] + tie_metal[0][3]) / 2)
    drawing.label("vbp", "Metal3", vbp_x, vbp_p, size=LINE)
    drawing.label("vcn", "Metal3", vcn_x, vcn_c, size=LINE)
    drawing.label("vbn", "Metal3", vbn_x, vbn_c, size=LINE)
    drawing.label("rtop", "Metal3", rtop_x, rtop_ys[-1], size=LINE)
