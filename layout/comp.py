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
INPUT     = {"w": "10u", "l": "4u", "ng": 1}       # a quarter of XMip or XMin
DUMMY     = {"w": "10u", "l": "4u", "ng": 1}       # one input finger
LOAD      = {"w": "0.5u", "l": "93u", "b": 4}      # half of XRa or XRb, in series
PLATE     = {"w": "26u", "l": "26u"}
PRESET    = {"w": "4u", "l": "4u"}

GAP       = 1.0      # device to device in a row
LOGIC_GAP = 3.0      # latch block to the logic beside it
LINK_GAP  = 2.5      # latch rows apart, room for the q and qb links
TRACK     = 0.8      # Metal2 tracks in a channel
CLEAR     = 1.0      # device edge to its first track
LINE      = 0.3      # Metal2, Metal3 and Metal4 lines
TRUNK     = 1.0      # Metal3 trunk pitch
RISER     = 0.8      # Metal3 riser pitch inside the latch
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
    ("XMlt", "pmos", {"w": "4u", "l": "0.3u", "ng": 2},    "clkb", ("lt", "vdd", "lt")),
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


#------------------------------------------------------------------------------
# Latch wiring
#------------------------------------------------------------------------------
# Each net of a mirrored pair has its own side, and where it reaches a gate on
# the other side it does so through a second riser there, joined to its own
# by a Metal4 link. The pair then shares every Metal2 level, one on each
# half, and the two sides see the same wires.
TWINS = {"op": "on", "da": "db", "qb": "q", "qb1": "q1", "pa": "pb"}
TWINS.update({right: left for left, right in list(TWINS.items())})
LEFT_NETS = {"op", "da", "qb", "qb1", "pa"}
SHARED    = {"vss", "vdd", "clkb", "lt"}       # nets that span both halves
# The logic reads q through a route of its own ("q/out"), with a trunk beside.

# Metal3 riser of each left route, from the axis; the right routes mirror them
RISERS = {"q/x": -8.4, "qb": -7.6, "op": -5.2, "da": -4.4, "on/x": -2.8, "pa": -2.0}

# Metal4 links between a net's own riser and its riser on the other side:
# op and on over the PMOS row, where every device it crosses is 2 um tall,
# q and qb in the gap between the latch rows.
PMOS_LINKS = {"op": 0.5, "on": 1.3}          # above the PMOS Activ bottom
GAP_LINKS  = {"q": 0.8, "qb": 1.6}           # above the last NMOS gate level


def route_of(net, side):
    """Route of a net on one half: its own, or its riser on the other side."""
    if net not in TWINS or side is None:
        return net
    own = "L" if net in LEFT_NETS else "R"
    return net if side == own else net + "/x"


def twin_route(route):
    net, _, part = route.partition("/")
    if net in SHARED:
        return route
    if net not in TWINS or part not in ("", "x"):
        return None
    return TWINS[net] + ("/x" if part else "")


def riser_x(route, axis):
    if route in RISERS:
        return axis + RISERS[route]
    twin = twin_route(route)
    return axis - RISERS[twin] if twin in RISERS else None


def sides(block):
    """L, R or None (on the axis) for each device of a mirrored block."""
    half = len(block) // 2
    return ["L" if index < half else "R" if index >= len(block) - half else None for index in range(len(block))]


def input_row(order):
    """One row of the cross-coupled pair, a dummy at each end."""
    units = {"A": ("XMip", "inp", "pa"), "B": ("XMin", "inn", "pb")}
    row = [("dummy", "pmos", DUMMY, "tail", ("tail", "tail"))]
    for index, letter in enumerate(order):
        name, gate, drain = units[letter]
        strips = ("tail", drain) if index < len(order) / 2 else (drain, "tail")
        row.append((name, "pmos", INPUT, gate, strips))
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
    """Metal2 tracks in the channel of each row side, Metal3 trunks beside,
    Metal3 risers at fixed places inside the latch."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.ends = {}           # route -> [(y, layer)] where a trunk or riser must reach
        self.tracks = {}         # (route, y) -> [xs]
        self.risers = {}         # route -> x

    def track(self, route, y, x):
        self.tracks.setdefault((route, y), []).append(x)

    def reach(self, route, y, layer):
        self.ends.setdefault(route, []).append((y, layer))

    def balance(self, axis, left, right, levels):
        """Mirror the latch's Metal2 about the axis: a route takes its twin's
        places, mirrored, and a shared net spans the whole latch."""
        before = {key: list(xs) for key, xs in self.tracks.items() if key[1] in levels}
        for (route, y), xs in before.items():
            twin = twin_route(route)
            if twin is None:
                continue
            if route.partition("/")[0] in SHARED and route != "lt":
                self.tracks[(route, y)] += [left, right]
                continue
            mirrored = [min(max(2 * axis - x, left), right) for x in before.get((twin, y), [])]
            self.tracks[(route, y)] += mirrored

    def finish(self, trunk_left, ports):
        """Draw every track, give a trunk to each net that needs one."""
        count = {}
        for route, _ in self.tracks:
            count[route] = count.get(route, 0) + 1
        trunked = [route for route in sorted(set(count) | set(self.ends))
                   if route not in self.risers
                   and (count.get(route, 0) + len(self.ends.get(route, [])) > 1 or route in ports)]
        trunk_x = {route: trunk_left + index * TRUNK for index, route in enumerate(trunked)}
        trunk_x.update(self.risers)
        for (route, y), xs in self.tracks.items():
            if route in trunk_x:
                xs = xs + [trunk_x[route]]
                self.reach(route, y, "Metal2")
            left, right = min(xs) - 0.145, max(xs) + 0.145
            stretch = max(0.0, 0.5 - (right - left)) / 2                                # M2.d
            self.drawing.rect("Metal2", left - stretch, y - LINE / 2, right + stretch, y + LINE / 2)
        for route, x in trunk_x.items():
            ys = [y for y, _ in self.ends[route]]
            low, high = min(ys) - LINE / 2, max(max(ys) + LINE / 2, min(ys) + 0.5)     # M3.d
            self.drawing.rect("Metal3", x - LINE / 2, low, x + LINE / 2, high)
            for y, layer in self.ends[route]:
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


def routes_of(block, logic, mirrored):
    """Strip and gate routes of each device: the net, or on a mirrored block
    the net's route on the device's half. The logic reads q on its own trunk."""
    routes = []
    for (_, _, _, gate, nets), side in zip(block, sides(block) if mirrored else [None] * len(block)):
        routes.append(([route_of(net, side) for net in nets], route_of(gate, side)))
    for _, _, _, gate, nets in logic:
        routes.append((list(nets), "q/out" if gate == "q" else gate))
    return routes


def level(route, mirrored=True):
    """Metal2 level of a route, on a mirrored block shared with its twin."""
    twin = twin_route(route) if mirrored else None
    return min(route, twin) if twin else route


def levels_of(routes, mirrored):
    strips, gates = [], []
    for strip_routes, gate in routes:
        for route in strip_routes:
            if level(route, mirrored) not in strips:
                strips.append(level(route, mirrored))
        if level(gate, mirrored) not in gates:
            gates.append(level(gate, mirrored))
    return strips, gates


def wire_row(router, placed, routes, strip_ys, gate_ys, mirrored):
    for device, (strip_routes, gate) in zip(placed, routes):
        for index, route in enumerate(strip_routes):
            y = strip_ys[level(route, mirrored)]
            router.track(route, y, device.strip_to(index, y))
        y = gate_ys[level(gate, mirrored)]
        for centre in device.gates_to(y):
            router.track(gate, y, centre)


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
    latch_half = max(row_width(LATCH_N), row_width(LATCH_P)) / 2 + 0.5
    latch_left, latch_right = axis - latch_half, axis + latch_half
    for route in RISERS:
        router.risers[route] = riser_x(route, axis)
        router.risers[twin_route(route)] = riser_x(twin_route(route), axis)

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
    latch_levels, link_ys = set(), {}
    well_bottom = None
    for name, block, logic, below, well in rows:
        mirrored = name.startswith("latch")
        routes = routes_of(block, logic, mirrored)
        strip_levels, gate_levels = levels_of(routes, mirrored)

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

        strip_ys = {key: y + (len(strip_levels) - 1 - index) * TRACK for index, key in enumerate(strip_levels)}
        bottom = y + (len(strip_levels) - 1) * TRACK + CLEAR
        placed = place_row(drawing, block, axis - row_width(block) / 2, bottom)
        if logic:
            placed += place_row(drawing, logic, latch_right + LOGIC_GAP, bottom)
        top = max(device.top for device in placed)
        gate_ys = {key: top + CLEAR + index * TRACK for index, key in enumerate(gate_levels)}
        wire_row(router, placed, routes, strip_ys, gate_ys, mirrored)
        extent += [device.right for device in placed]
        y = top + CLEAR + (len(gate_levels) - 1) * TRACK

        if mirrored:
            latch_levels |= set(strip_ys.values()) | set(gate_ys.values())

        # q leaves for the logic on its strip level, and balance() runs qb as far the other way
        if name == "latch_n":
            router.track("q", strip_ys[level("q")], latch_right)
            router.track("q/out", strip_ys[level("q")], latch_right)
            link_ys.update({route: y + height for route, height in GAP_LINKS.items()})
            y += LINK_GAP - ROW_GAP
        if name == "latch_p":
            link_ys.update({route: bottom + height for route, height in PMOS_LINKS.items()})
        y += ROW_GAP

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
    # MIM plates: the two loads about the axis, the preset beyond them
    #--------------------------------------------------------------------------
    # (sizes, top plate, bottom plate, left edge, top link level)
    load_size, preset_size = float(PLATE["w"].rstrip("u")), float(PRESET["w"].rstrip("u"))
    plates = [(PLATE,  "pa",    "vss", axis - PLATE_GAP / 2 - load_size, 0),
              (PLATE,  "pb",    "vss", axis + PLATE_GAP / 2,             0),
              (PRESET, "q/out", "vss", axis + PLATE_GAP * 1.5 + load_size, 1)]
    band_bottom = rows_top + len(plates) * 1.5 + 2.0
    band_top = band_bottom + load_size
    links = []
    for index, (params, top_net, bottom_net, x, top_level) in enumerate(plates):
        size = float(params["w"].rstrip("u"))
        y0 = band_bottom + (load_size - size) / 2
        drawing.device("cmim", params, x, y0)
        centre = x + size / 2

        # bottom plate: Metal5 tab down to a Metal4 link
        y_bottom = rows_top + 1.0 + index * 1.5
        drawing.rect("Metal5", centre - 0.5, y_bottom - 0.3, centre + 0.5, y0)
        drawing.via(centre, y_bottom, bottom="Metal4", top="Metal5")

        # top plate: TopMetal1 tab up, its via stack clear of the bottom plate
        y_top = band_top + 3.0 + top_level * 2.5
        drawing.rect("TopMetal1", centre - TAB / 2, y0 + size / 2, centre + TAB / 2, y_top + 0.82)
        drawing.via(centre, y_top, bottom="Metal4", top="TopMetal1", rows=2, columns=2)

        links += [(bottom_net, centre, y_bottom), (top_net, centre, y_top)]
        extent.append(x + size)

    #--------------------------------------------------------------------------
    # Trunks beside everything
    #--------------------------------------------------------------------------
    trunk_left = max(extent + [loads_right] + [metal[2] for _, metal in ties]) + 3.0
    for net, metal in ties:
        router.reach(net, (metal[1] + metal[3]) / 2, "Metal1")
    for net, _, y_link in links:
        router.reach(net, y_link, "Metal4")
    for route, y_link in link_ys.items():
        router.reach(route, y_link, "Metal4")
        router.reach(route + "/x", y_link, "Metal4")
    router.balance(axis, latch_left, latch_right, latch_levels)
    trunk_x = router.finish(trunk_left, PORTS)

    for net, metal in ties:
        drawing.rect("Metal1", metal[2] - 0.5, metal[1], trunk_x[net] + 0.3, metal[3])
    for net, x_link, y_link in links:
        drawing.rect("Metal4", min(x_link, trunk_x[net]) - LINE / 2, y_link - LINE / 2,
                     max(x_link, trunk_x[net]) + LINE / 2, y_link + LINE / 2)
    for route, y_link in link_ys.items():
        x_own, x_other = trunk_x[route], trunk_x[route + "/x"]
        drawing.rect("Metal4", min(x_own, x_other) - LINE / 2, y_link - LINE / 2,
                     max(x_own, x_other) + LINE / 2, y_link + LINE / 2)

    #--------------------------------------------------------------------------
    # Ports
    #--------------------------------------------------------------------------
    for net in PORTS:
        ys = [y for y, _ in router.ends[net]]
        drawing.label(net, "Metal3", trunk_x[net], (min(ys) + max(ys)) / 2, size=LINE)
