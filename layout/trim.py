#------------------------------------------------------------------------------
# trim.py  Placement and wiring of burnish_trim
#------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

GENERATOR = Path(__file__).resolve().parent.parent / "spice" / "burnish_trim.py"

#------------------------------------------------------------------------------
# Sizes (um)
#------------------------------------------------------------------------------
PITCH_X    = 4.0       # unit to unit in a row
HEAD_LOW   = -0.43     # unit heads, Metal1, from the PCell origin
HEAD_HIGH  = 0.3
TRACK      = 0.5       # Metal2 tracks in a channel
LINE       = 0.2       # Metal2 and Metal3 line width
STUB       = 0.3       # Metal1 from a head to its track
HALF_GAP   = 0.6       # between the two halves of a channel
HEAD_GAP   = 0.45      # head to the first track
ZONE_PITCH = 0.6       # Metal3 links beside the array
BUS_PITCH  = 0.7
BUS_LINE   = 0.3
RAIL       = 0.6       # Metal1 over a tie row
TAP        = 0.78

GRID       = 0.005     # drawing grid
NTAP_PITCH = 3.0       # nBuLay of neighbouring ntap1 cells 1.5 um apart (NBL.b)

SWITCH_GAP = 3.0       # between bypass switches
FINGER     = 0.51      # finger pitch of the kit's MOS
STRIP      = 0.15      # centre of the first source/drain strip


def load_generator():
    spec = importlib.util.spec_from_file_location("burnish_trim", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


#------------------------------------------------------------------------------
# Chains
#------------------------------------------------------------------------------
def chains(grid, names):
    """Units of every segment in series order, as (row, column)."""
    found = {name: {} for name in names}
    for row, units in enumerate(grid):
        for column, (name, order) in enumerate(units):
            if name in found:
                found[name][order] = (row, column)
    result = {}
    for name, units in found.items():
        if sorted(units) != list(range(len(units))):
            raise ValueError(f"segment {name} has a gap in its order")
        result[name] = [units[order] for order in range(len(units))]
    return result


def runs(chain):
    """Metal2 runs of one chain, in series order.

    A run is (row, side, start, end): side is the 'bottom' or 'top' head of
    the row's units, start and end are columns or a zone ('left', 'right').
    The chain enters every row at the bottom of its first unit and crosses the
    row in one direction, turning at each row, so that no two runs on one
    track overlap. Consecutive rows are joined on Metal3 in a zone.
    """
    rows = []
    for row, column in chain:
        if not rows or rows[-1][0] != row:
            rows.append((row, []))
        rows[-1][1].append(column)

    result = []
    for turn, (row, columns) in enumerate(rows):
        forward = turn % 2 == 0
        if columns != sorted(set(columns), reverse=not forward):
            raise ValueError(f"chain does not cross row {row} in one direction")
        if turn and row <= rows[turn - 1][0]:
            raise ValueError("chain does not go up the array")
        near, far = ("left", "right") if forward else ("right", "left")
        result.append((row, "bottom", near, columns[0]))
        side = "top"
        for first, second in zip(columns, columns[1:]):
            result.append((row, side, first, second))
            side = "bottom" if side == "top" else "top"
        result.append((row, side, columns[-1], far))
    return result


#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------
def snap(value):
    return round(value / GRID) * GRID


def draw(drawing):
    def place(pcell, params, x, y):
        return drawing.device(pcell, params, snap(x), snap(y))

    def rect(layer, x1, y1, x2, y2):
        drawing.rect(layer, snap(x1), snap(y1), snap(x2), snap(y2))

    def via(x, y, bottom, top):
        drawing.via(snap(x), snap(y), bottom, top)
        if (bottom, top) == ("Metal1", "Metal3"):
            rect("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)      # M2.d, area of the middle pad

    def ties(kind, x, y, count, vertical=False):
        drawing.ties(kind, snap(x), snap(y), count, pitch=NTAP_PITCH if kind == "ntap1" else 2.0, vertical=vertical)

    generator = load_generator()
    grid = generator.placement()
    table = generator.segments()
    names = [name for name, _, _, _ in table]
    nodes = [upper for _, _, upper, _ in table]            # rtop, b6 .. b0
    unit = {"w": generator.um(generator.UNIT_W), "l": generator.um(generator.unit_length()), "b": 0}
    unit_width = generator.UNIT_W * 1e6
    unit_length = generator.unit_length() * 1e6
    head_top = unit_length + 0.13                          # top head, lower edge
    rows_count, positions = len(grid), len(grid[0])

    chain_of = chains(grid, names)
    plan = {name: runs(chain_of[name]) for name in names}

    # tracks of every channel half, one a segment
    halves = {}
    for name in names:
        for row, side, _, _ in plan[name]:
            members = halves.setdefault((row, side), [])
            if name not in members:
                members.append(name)
    for members in halves.values():
        members.sort(key=names.index)

    # zones: Metal3 verticals beside the array, two a segment and side
    x_first = 0.0                                          # origin of column 1
    x_last = x_first + (positions - 3) * PITCH_X           # origin of the last active column
    zone = {}
    for index, name in enumerate(names):
        for slot in (0, 1):
            zone["left", name, slot] = x_first - 0.5 - (2 * index + slot) * ZONE_PITCH
            zone["right", name, slot] = x_last + unit_width + 0.5 + (2 * index + slot) * ZONE_PITCH
    zone_left = min(value for key, value in zone.items() if key[0] == "left")
    zone_right = max(value for key, value in zone.items() if key[0] == "right")
    ring_left = zone_left - 1.5 - TAP
    ring_right = zone_right + 1.5

    def column_x(column):
        return x_first + (column - 1) * PITCH_X

    #--------------------------------------------------------------------------
    # Vertical plan, bottom up
    #--------------------------------------------------------------------------
    y_ring = 0.0
    y_ntap = y_ring + TAP + 1.6
    y_pmos = y_ntap + 1.0 + 1.0
    y_nmos = y_pmos + 2.5
    y_rail = y_nmos + 1.8
    y_switch = y_rail + 2.0
    y_bus = [y_switch + 6.0 + index * BUS_PITCH for index in range(len(nodes))]
    y_edge = y_bus[-1] + 1.2                               # tie row under the array

    y_row, y_track = [], {}
    y = y_edge + TAP + 0.5
    for row in range(rows_count):
        bottom = halves.get((row, "bottom"), [])
        for index, name in enumerate(bottom):
            y_track[row, "bottom", name] = y + index * TRACK
        y_row.append(y + max(len(bottom) - 1, 0) * TRACK + HEAD_GAP - HEAD_LOW)
        y = y_row[-1] + head_top + HEAD_HIGH + HEAD_GAP
        top = halves.get((row, "top"), [])
        for index, name in enumerate(top):
            y_track[row, "top", name] = y + index * TRACK
        y += max(len(top) - 1, 0) * TRACK + HALF_GAP
    y_top = y - HALF_GAP + 0.6

    #--------------------------------------------------------------------------
    # Resistor array
    #--------------------------------------------------------------------------
    for row in range(rows_count):
        for column in range(positions):
            place("rppd", unit, column_x(column), y_row[row])

    # dummies, both heads on the tie ring
    for row in range(rows_count):
        for column, edge in ((0, ring_left + TAP / 2), (positions - 1, ring_right + TAP / 2)):
            x = column_x(column)
            for low in (HEAD_LOW, head_top):
                rect("Metal1", min(edge, x + 0.02), y_row[row] + low,
                     max(edge, x + unit_width - 0.02), y_row[row] + low + HEAD_HIGH)

    def terminal(row, column, side, y):
        """Metal1 stub from a unit's head down or up to its track."""
        x = column_x(column) + unit_width / 2
        y_head = y_row[row] + (HEAD_LOW + HEAD_HIGH / 2 if side == "bottom" else head_top + HEAD_HIGH / 2)
        rect("Metal1", x - STUB / 2, min(y, y_head), x + STUB / 2, max(y, y_head))
        via(x, y, "Metal1", "Metal2")
        return x

    def drop(x, y, node):
        """Metal3 from a zone down to a bus line, or to the tie row for vss."""
        reach = y_edge + TAP / 2 if node == "vss" else y_bus[nodes.index(node)]
        rect("Metal3", x - LINE / 2, reach, x + LINE / 2, y)
        via(x, reach, "Metal1" if node == "vss" else "Metal2", "Metal3")

    # series chains
    for name, _, upper, lower in table:
        segment_runs = plan[name]
        for index, (row, side, start, end) in enumerate(segment_runs):
            y = y_track[row, side, name]
            ends = []
            for point in (start, end):
                if point in ("left", "right"):
                    x = zone[point, name, 1 if index == len(segment_runs) - 1 else 0]
                    via(x, y, "Metal2", "Metal3")
                    ends.append(x)
                else:
                    ends.append(terminal(row, point, side, y))
            rect("Metal2", min(ends) - 0.145, y - LINE / 2, max(ends) + 0.145, y + LINE / 2)

            if index == 0:
                drop(ends[0], y, upper)
            elif index == len(segment_runs) - 1:
                drop(ends[1], y, lower)
            if end in ("left", "right") and index < len(segment_runs) - 1:
                following = segment_runs[index + 1]
                y_next = y_track[following[0], following[1], name]
                x = ends[1]
                rect("Metal3", x - LINE / 2, min(y, y_next), x + LINE / 2, max(y, y_next))

    #--------------------------------------------------------------------------
    # Bus lines under the array
    #--------------------------------------------------------------------------
    for node, y in zip(nodes, y_bus):
        rect("Metal2", zone_left - 0.3, y - BUS_LINE / 2, zone_right + 0.3, y + BUS_LINE / 2)
    drawing.label("rtop", "Metal2", snap(zone_right), snap(y_bus[0]), size=0.2)

    #--------------------------------------------------------------------------
    # Bypass switches and drivers
    #--------------------------------------------------------------------------
    bits = generator.BITS
    finger_w = generator.SWITCH_W * 1e6
    widths = [2 ** (bits - 1 - bit) * FINGER + 0.3 for bit in reversed(range(bits))]
    total = sum(widths) + SWITCH_GAP * (bits - 1)
    x = (x_first + x_last + unit_width) / 2 - total / 2
    for bit, width in zip(reversed(range(bits)), widths):
        x = snap(x)
        fingers = 2 ** (bits - 1 - bit)
        place("nmos", {"w": generator.um(fingers * generator.SWITCH_W),
                       "l": generator.um(generator.SWITCH_L), "ng": fingers}, x, y_switch)
        upper = f"b{bit}"
        lower = "vss" if bit == 0 else f"b{bit - 1}"

        # source and drain strips to their bars
        strips = [x + STRIP + index * FINGER for index in range(fingers + 1)]
        y_source, y_drain = y_switch + 0.25, y_switch + finger_w - 0.25
        for index, strip in enumerate(strips):
            via(strip, y_drain if index % 2 else y_source, "Metal1", "Metal2")
        x_source, x_drain, x_gate = x - 0.3, x + width + 0.3, x - 0.9
        rect("Metal2", x_source - 0.145, y_source - 0.15, strips[-1] + 0.145, y_source + 0.15)
        rect("Metal2", strips[1] - 0.145, y_drain - 0.15, x_drain + 0.145, y_drain + 0.15)

        # gate bar over the finger ends
        y_gate = y_switch + finger_w + 0.6
        gates = [x + 0.34 + index * FINGER for index in range(fingers)]
        for gate in gates:
            rect("GatPoly", gate, y_switch + finger_w, gate + 0.13, y_gate + 0.15)
            rect("Cont", gate - 0.015, y_gate - 0.08, gate + 0.145, y_gate + 0.08)
        rect("GatPoly", x_gate - 0.3, y_gate - 0.15, gates[-1] + 0.215, y_gate + 0.15)
        rect("Metal1", x_gate - 0.3, y_gate - 0.13, gates[-1] + 0.13 + 0.05, y_gate + 0.13)

        # risers to the bus lines
        for riser, y_from, node in ((x_source, y_source, lower), (x_drain, y_drain, upper)):
            via(riser, y_from, "Metal2", "Metal3")
            if node == "vss":
                reach = y_edge + TAP / 2
                via(riser, reach, "Metal1", "Metal3")
            else:
                reach = y_bus[nodes.index(node)]
                via(riser, reach, "Metal2", "Metal3")
            rect("Metal3", riser - LINE / 2, y_from, riser + LINE / 2, reach)

        # inverter under the switch, its output at x_gate
        x_driver = x_gate - 0.66
        place("nmos", {"w": generator.um(generator.INV_NW), "l": generator.um(generator.INV_L), "ng": 1},
              x_driver, y_nmos)
        place("pmos", {"w": generator.um(generator.INV_PW), "l": generator.um(generator.INV_L), "ng": 1},
              x_driver, y_pmos)
        nmos_w = generator.INV_NW * 1e6
        pmos_w = generator.INV_PW * 1e6
        rect("GatPoly", x_driver + 0.34, y_pmos + pmos_w, x_driver + 0.47, y_nmos)
        rect("Metal1", x_driver + 0.58, y_pmos + pmos_w / 2, x_driver + 0.74, y_nmos + nmos_w / 2)
        y_out = (y_pmos + pmos_w + y_nmos) / 2
        via(x_gate, y_out, "Metal1", "Metal3")
        via(x_gate, y_gate, "Metal1", "Metal3")
        rect("Metal3", x_gate - LINE / 2, y_out, x_gate + LINE / 2, y_gate)

        # input contact above the NMOS gate
        x_in, y_in = x_driver + 0.405, y_nmos + nmos_w + 0.34
        rect("GatPoly", x_in - 0.15, y_nmos + nmos_w + 0.1, x_in + 0.15, y_in + 0.16)
        rect("Cont", x_in - 0.08, y_in - 0.08, x_in + 0.08, y_in + 0.08)
        rect("Metal1", x_in - 0.13, y_in - 0.13, x_in + 0.13, y_in + 0.23)
        drawing.label(f"t{bit}", "Metal1", snap(x_in), snap(y_in + 0.05), size=0.2)

        # sources to the rails
        x_rail = x_driver - 0.35
        rect("Metal1", x_rail - 0.15, y_nmos + 0.1, x_driver + 0.23, y_nmos + 0.4)
        rect("Metal1", x_rail - 0.15, y_nmos + 0.1, x_rail + 0.15, y_rail + TAP / 2)
        rect("Metal1", x_rail - 0.15, y_pmos + 0.35, x_driver + 0.23, y_pmos + 0.65)
        rect("Metal1", x_rail - 0.15, y_ntap + 0.5, x_rail + 0.15, y_pmos + 0.65)

        x += width + SWITCH_GAP

    # n-well of the PMOS drivers
    rect("NWell", ring_left + TAP + 1.0, y_ntap - 0.5, ring_right - 1.0, y_pmos + pmos_w + 0.6)

    #--------------------------------------------------------------------------
    # Ties
    #--------------------------------------------------------------------------
    def tie_row(kind, y, x1, x2, size):
        pitch = NTAP_PITCH if kind == "ntap1" else 2.0
        ties(kind, x1, y, int((x2 - x1 - size) // pitch) + 1)
        rect("Metal1", x1, y + (size - RAIL) / 2, x2, y + (size + RAIL) / 2)

    rows_of_ties = (y_ring, y_rail, y_edge, y_top)
    for y in rows_of_ties:
        tie_row("ptap1", y, ring_left, ring_right + TAP, TAP)
    for x_side in (ring_left, ring_right):
        for low, high in zip(rows_of_ties, rows_of_ties[1:]):
            count = int((high - low - TAP - 1.0) // 2.0)
            if count > 0:
                ties("ptap1", x_side, (low + high - (count - 1) * 2.0 - TAP) / 2, count, vertical=True)
        rect("Metal1", x_side + (TAP - RAIL) / 2, y_ring, x_side + (TAP + RAIL) / 2, y_top + TAP)
    tie_row("ntap1", y_ntap, ring_left + TAP + 1.6, ring_right - 1.6, 1.0)

    #--------------------------------------------------------------------------
    # Ports
    #--------------------------------------------------------------------------
    drawing.label("vss", "Metal1", snap(ring_left + TAP / 2), snap(y_ring + TAP / 2), size=0.2)
    drawing.label("vdd", "Metal1", snap(ring_left + TAP + 2.1), snap(y_ntap + 0.5), size=0.2)
