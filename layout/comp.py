#------------------------------------------------------------------------------
# comp.py  Placement and wiring of burnish_comp
#------------------------------------------------------------------------------
import klayout.db as db

from core import Device, ntap, ptap

#------------------------------------------------------------------------------
# Sizes (um)
#------------------------------------------------------------------------------
TAIL      = {"w": "30u", "l": "10u", "ng": 3}
SWITCH    = {"w": "4u", "l": "0.5u", "ng": 1}
INPUT     = {"w": "20u", "l": "4u", "ng": 2}       # a quarter of XMip or XMin
DUMMY     = {"w": "10u", "l": "4u", "ng": 1}       # one input finger
LOAD      = {"w": "0.5u", "l": "93u", "b": 4}      # half of XRa or XRb, in series
PLATE     = {"w": "26u", "l": "26u"}
PRESET    = {"w": "4u", "l": "4u"}

GAP       = 1.0      # device to device in a row
LOGIC_GAP = 3.0      # latch block to the logic beside it
TRACK     = 0.8      # Metal2 tracks in a channel
CLEAR     = 1.0      # device edge to its first track
LINE      = 0.3      # Metal2, Metal3 and Metal4 lines
TRUNK     = 1.0      # Metal3 trunk pitch
TAP       = 0.78     # ptap1 strip height
NTAP      = 1.0      # ntap1 strip height, NBL.a
ROW_GAP   = 1.5      # channel to the next row's tie
WELL_GAP  = 3.0      # between n-wells on different nets
LOAD_GAP  = 1.2      # resistor to resistor
TAB       = 1.64     # TopMetal1 tab width, TM1.a
PLATE_GAP = 4.0

PORTS = ["vdd", "vss", "vpg", "inp", "inn", "clk", "en", "out"]

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------
# (name, pcell, sizes, gate, nets of the source/drain strips from the left)
# The latch rows are mirror images about the tail XMlt: every device left of
# it has its twin on the right at the mirrored place, with its strips in
# mirrored order.
LATCH_N = [
    ("XMq6", "nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, "q",    ("vss", "qb")),
    ("XMq5", "nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, "op",   ("qb", "vss")),
    ("XMr3", "nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, "clkb", ("vss", "da")),
    ("XMr1", "nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, "clkb", ("vss", "op")),
    ("XMl5", "nmos", {"w": "1u", "l": "0.13u", "ng": 1},   "on",   ("vss", "op")),
    ("XMl6", "nmos", {"w": "1u", "l": "0.13u", "ng": 1},   "op",   ("on", "vss")),
    ("XMr2", "nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, "clkb", ("on", "vss")),
    ("XMr4", "nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, "clkb", ("db", "vss")),
    ("XMq1", "nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, "on",   ("vss", "q")),
    ("XMq2", "nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, "qb",   ("q", "vss")),
]
LOGIC_N = [
    ("XMkn", "nmos", {"w": "1u", "l": "0.13u", "ng": 1},   "clk",  ("vss", "clkb")),
    ("XMa2", "nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, "en",   ("vss", "oa")),
    ("XMa1", "nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, "q",    ("oa", "ob")),
    ("XMon", "nmos", {"w": "1u", "l": "0.13u", "ng": 1},   "ob",   ("vss", "out")),
    ("XMen", "nmos", {"w": "1u", "l": "0.5u", "ng": 1},    "en",   ("vss", "enb")),
]
LATCH_P = [
    ("XMq8", "pmos", {"w": "1u", "l": "0.13u", "ng": 1},   "q",    ("qb", "qb1")),
    ("XMq7", "pmos", {"w": "1u", "l": "0.13u", "ng": 1},   "op",   ("qb1", "vdd")),
    ("XMl3", "pmos", {"w": "2u", "l": "0.13u", "ng": 1},   "on",   ("op", "da")),
    ("XMl1", "pmos", {"w": "8u", "l": "0.5u", "ng": 2},    "pa",   ("lt", "da", "lt")),
    ("XMlt", "pmos", {"w": "4u", "l": "0.3u", "ng": 1},    "clkb", ("vdd", "lt")),
    ("XMl2", "pmos", {"w": "8u", "l": "0.5u", "ng": 2},    "pb",   ("lt", "db", "lt")),
    ("XMl4", "pmos", {"w": "2u", "l": "0.13u", "ng": 1},   "op",   ("db", "on")),
    ("XMq3", "pmos", {"w": "1u", "l": "0.13u", "ng": 1},   "on",   ("vdd", "q1")),
    ("XMq4", "pmos", {"w": "1u", "l": "0.13u", "ng": 1},   "qb",   ("q1", "q")),
]
LOGIC_P = [
    ("XMkp", "pmos", {"w": "2u", "l": "0.13u", "ng": 1},   "clk",  ("vdd", "clkb")),
    ("XMa4", "pmos", {"w": "1u", "l": "0.13u", "ng": 1},   "en",   ("vdd", "ob")),
    ("XMa3", "pmos", {"w": "1u", "l": "0.13u", "ng": 1},   "q",    ("ob", "vdd")),
    ("XMop", "pmos", {"w": "2u", "l": "0.13u", "ng": 1},   "ob",   ("vdd", "out")),
    ("XMep", "pmos", {"w": "1u", "l": "0.5u", "ng": 1},    "en",   ("vdd", "enb")),
]
TAIL_ROW = [
    ("XMt0", "pmos", TAIL,   "vpg", ("vdd", "ts", "vdd", "ts")),
    ("XMts", "pmos", SWITCH, "enb", ("ts", "tail")),
    ("XMt1", "pmos", TAIL,   "vpg", ("ts", "vdd", "ts", "vdd")),
]


def input_row(order):
    """One row of the cross-coupled pair, a dummy at each end."""
    units = {"A": ("XMip", "inp", "pa"), "B": ("XMin", "inn", "pb")}
    row = [("dummy", "pmos", DUMMY, "tail", ("tail", "tail"))]
    for letter in order:
        name, gate, drain = units[letter]
        row.append((name, "pmos", INPUT, gate, ("tail", drain, "tail")))
    row.append(("dummy", "pmos", DUMMY, "tail", ("tail", "tail")))
    return row


def active_width(params):
    """Activ width of a MOS PCell: fingers, end contacts and inner contacts."""
    fingers, length = params["ng"], float(params["l"].rstrip("u"))
    return fingers * length + 2 * 0.34 + (fingers - 1) * 0.38


def row_width(devices):
    return sum(active_width(params) for _, _, params, _, _ in devices) + GAP * (len(devices) - 1)


#------------------------------------------------------------------------------
# Routing
#------------------------------------------------------------------------------
class Router:
    """Metal2 tracks in the channel of each row side, Metal3 trunks beside."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.ends = {}           # net -> [(y, layer)] where a trunk must reach
        self.tracks = {}         # (net, y) -> [xs]

    def track(self, net, y, x):
        self.tracks.setdefault((net, y), []).append(x)

    def reach(self, net, y, layer):
        self.ends.setdefault(net, []).append((y, layer))

    def finish(self, trunk_left, ports):
        """Draw every track, give a trunk to each net that needs one."""
        count = {}
        for net, _ in self.tracks:
            count[net] = count.get(net, 0) + 1
        trunked = [net for net in sorted(set(count) | set(self.ends))
                   if count.get(net, 0) + len(self.ends.get(net, [])) > 1 or net in ports]
        trunk_x = {net: trunk_left + index * TRUNK for index, net in enumerate(trunked)}
        for (net, y), xs in self.tracks.items():
            if net in trunk_x:
                xs = xs + [trunk_x[net]]
                self.reach(net, y, "Metal2")
            self.drawing.rect("Metal2", min(xs) - 0.145, y - LINE / 2, max(xs) + 0.145, y + LINE / 2)
        for net, x in trunk_x.items():
            ys = [y for y, _ in self.ends[net]]
            low, high = min(ys) - LINE / 2, max(max(ys) + LINE / 2, min(ys) + 0.5)     # M3.d
            self.drawing.rect("Metal3", x - LINE / 2, low, x + LINE / 2, high)
            for y, layer in self.ends[net]:
                if layer == "Metal2":
                    self.drawing.via(x, y, bottom="Metal2", top="Metal3")
                elif layer == "Metal1":
                    self.drawing.via(x, y, bottom="Metal1", top="Metal3")
                    self.drawing.rect("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)   # M2.d
                else:
                    self.drawing.via(x, y, bottom="Metal3", top="Metal4")
        return trunk_x


def place_row(drawing, devices, x, y):
    """Devices from x, left to right, with their Activ bottoms on y."""
    placed = []
    for name, pcell, params, gate, strips in devices:
        device = Device(drawing, pcell, params, x, y)
        if abs((device.right - device.left) - active_width(params)) > 1e-3 or len(device.strips) != len(strips):
            raise RuntimeError(f"{name}: the PCell is not the size expected")
        device.name, device.gate, device.nets = name, gate, strips
        placed.append(device)
        x = device.right + GAP
    return placed


def wire_row(router, placed, strip_ys, gate_ys):
    for device in placed:
        for index, net in enumerate(device.nets):
            router.track(net, strip_ys[net], device.strip_to(index, strip_ys[net]))
        for centre in device.gates_to(gate_ys[device.gate]):
            router.track(device.gate, gate_ys[device.gate], centre)


def nets_of(devices):
    strips, gates = [], []
    for _, _, _, gate, nets in devices:
        for net in nets:
            if net not in strips:
                strips.append(net)
        if gate not in gates:
            gates.append(gate)
    return strips, gates


#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------
def draw(drawing):
    router = Router(drawing)
    # (name, block on the axis, logic beside it, tie below, n-well and its tie above)
    rows = [
        ("latch_n", LATCH_N, LOGIC_N, "vss", None),
        ("latch_p", LATCH_P, LOGIC_P, None, "vdd"),
        ("tail",    TAIL_ROW, [], None, "vdd"),
        ("input_1", input_row("ABBA"), [], "tail", None),
        ("input_2", input_row("BAAB"), [], None, "tail"),
    ]
    widest = max(row_width(block) for _, block, _, _, _ in rows)
    axis = widest / 2

    #--------------------------------------------------------------------------
    # Loads: four halves stacked A B B A, each a five-segment meander on its side
    #--------------------------------------------------------------------------
    y = 0.0
    loads = []
    for _ in "ABBA":
        instance = drawing.device("rppd", LOAD, 0.0, 0.0, rotation=90)
        box = instance.dbbox()
        instance.transform(db.DTrans(axis - box.center().x, y - box.bottom))
        loads.append(sorted(drawing.shapes_of(instance, "Metal1"), key=lambda head: head.left))
        y = instance.dbbox().top + LOAD_GAP
    loads_top = y - LOAD_GAP
    loads_right = max(heads[1].right for heads in loads)

    # far heads join the halves of each resistor, A on Metal2 over B's Metal1 joint
    a1, b1, b2, a2 = (heads[0] for heads in loads)
    drawing.rect("Metal1", b1.left, b1.center().y, b1.right, b2.center().y)
    for head in (a1, a2):
        drawing.via(a1.center().x, head.center().y)
    drawing.rect("Metal2", a1.center().x - LINE / 2, a1.center().y, a1.center().x + LINE / 2, a2.center().y)

    # near heads: outputs and vss
    for heads, net in zip(loads, ("pa", "pb", "vss", "vss")):
        x, y_head = heads[1].center().x, heads[1].center().y
        drawing.via(x, y_head)
        router.track(net, y_head, x)

    #--------------------------------------------------------------------------
    # Rows: ties, strip channel, devices, gate channel
    #--------------------------------------------------------------------------
    y = loads_top + ROW_GAP
    ties, wells, extent = [], [], []
    well_bottom = None
    for _, block, logic, below, well in rows:
        devices = block + logic
        strip_nets, gate_nets = nets_of(devices)

        # the input pair's well needs a tie below as well, for LU.a
        if below == "vss":
            metal = ptap(drawing, axis - widest / 2 - 2.0, y, axis + widest / 2 + 2.0, y + TAP)
            ties.append(("vss", metal))
            y += TAP + ROW_GAP
        elif below:
            half = row_width(block) / 2 + 1.0
            ties.append((below, ntap(drawing, axis - half, y, axis + half, y + NTAP)))
            well_bottom = y - 0.5
            y += NTAP + ROW_GAP

        strip_ys = {net: y + (len(strip_nets) - 1 - index) * TRACK for index, net in enumerate(strip_nets)}
        bottom = y + (len(strip_nets) - 1) * TRACK + CLEAR
        placed = place_row(drawing, block, axis - row_width(block) / 2, bottom)
        if logic:
            placed += place_row(drawing, logic, placed[-1].right + LOGIC_GAP, bottom)
        top = max(device.top for device in placed)
        gate_ys = {net: top + CLEAR + index * TRACK for index, net in enumerate(gate_nets)}
        wire_row(router, placed, strip_ys, gate_ys)
        extent += [device.right for device in placed]
        y = top + CLEAR + (len(gate_nets) - 1) * TRACK + ROW_GAP

        # n-well with its tie row over the gate channel
        if well:
            left = min(device.left for device in placed) - 1.5
            right = max(device.right for device in placed) + 1.5
            ties.append((well, ntap(drawing, left + 0.5, y, right - 0.5, y + NTAP)))
            wells.append((left, min(well_bottom or bottom, bottom - 0.8), right, y + NTAP + 0.5))
            well_bottom = None
            y += NTAP + WELL_GAP
    for well in wells:
        drawing.rect("NWell", *well)
    rows_top = y

    #--------------------------------------------------------------------------
    # MIM plates side by side: preset, load, load, preset
    #--------------------------------------------------------------------------
    plates = [(PRESET, "q", "vss"), (PLATE, "pa", "vss"), (PLATE, "pb", "vss"), (PRESET, "qb", "vdd")]
    sizes = [float(params["w"].rstrip("u")) for params, _, _ in plates]
    x = axis - (sum(sizes) + PLATE_GAP * (len(plates) - 1)) / 2
    band_bottom = rows_top + len(plates) * 1.5 + 2.0
    band_top = band_bottom + max(sizes)
    links = []
    for index, ((params, top_net, bottom_net), size) in enumerate(zip(plates, sizes)):
        y0 = band_bottom + (max(sizes) - size) / 2
        drawing.device("cmim", params, x, y0)
        centre = x + size / 2

        # bottom plate: Metal5 tab down to a Metal4 link
        y_bottom = rows_top + 1.0 + index * 1.5
        drawing.rect("Metal5", centre - 0.5, y_bottom - 0.3, centre + 0.5, y0)
        drawing.via(centre, y_bottom, bottom="Metal4", top="Metal5")

        # top plate: TopMetal1 tab up, its via stack clear of the bottom plate
        y_top = band_top + 3.0 + index * 2.5
        drawing.rect("TopMetal1", centre - TAB / 2, y0 + size / 2, centre + TAB / 2, y_top + 0.82)
        drawing.via(centre, y_top, bottom="Metal4", top="TopMetal1", rows=2, columns=2)

        links += [(bottom_net, centre, y_bottom), (top_net, centre, y_top)]
        extent.append(x + size)
        x += size + PLATE_GAP

    #--------------------------------------------------------------------------
    # Trunks beside everything
    #--------------------------------------------------------------------------
    trunk_left = max(extent + [loads_right] + [metal[2] for _, metal in ties]) + 3.0
    for net, metal in ties:
        router.reach(net, (metal[1] + metal[3]) / 2, "Metal1")
    for net, _, y_link in links:
        router.reach(net, y_link, "Metal4")
    trunk_x = router.finish(trunk_left, PORTS)

    for net, metal in ties:
        drawing.rect("Metal1", metal[2] - 0.5, metal[1], trunk_x[net] + 0.3, metal[3])
    for net, x_link, y_link in links:
        drawing.rect("Metal4", x_link - LINE / 2, y_link - LINE / 2, trunk_x[net] + LINE / 2, y_link + LINE / 2)

    #--------------------------------------------------------------------------
    # Ports
    #--------------------------------------------------------------------------
    for net in PORTS:
        ys = [y for y, _ in router.ends[net]]
        drawing.label(net, "Metal3", trunk_x[net], (min(ys) + max(ys)) / 2, size=LINE)
