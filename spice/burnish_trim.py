#!/usr/bin/env python3
#------------------------------------------------------------------------------
# burnish_trim.py  Generator of the 7-bit rppd trim array
#------------------------------------------------------------------------------
from pathlib import Path

#------------------------------------------------------------------------------
# Design values
#------------------------------------------------------------------------------
RNOM       = 67.4e3      # Ohm, core resistance for 1 uA at tt, 27 C
BITS       = 7
FIXED_RNOM = 0.6         # fixed part over Rnom

RSH        = 260.0       # Ohm/sq, rppd typical sheet
RZ_SPEC    = 35e-6       # Ohm.m, rppd head resistance times width, per end
W_DELTA    = 0.006e-6    # m, rppd width bias in the model
UNIT_W     = 3.0e-6      # m, rppd unit width
GRID       = 5e-9        # m, drawing grid

# The MSB switch is one 4 um finger (about 190 Ohm at tt), so switch Ron is
# about 0.7 % of each segment and its code-dependent Vgs moves a step by
# well under 0.1 LSB. Ron follows the gate drive, which is the supply, so the
# fingers are twice the width that linearity alone needs: the on switches
# then move the core current by about 0.07 % between 1.08 and 1.32 V.
SWITCH_W   = 4.0e-6      # m, finger width of every bypass switch
SWITCH_L   = 0.13e-6     # m
INV_NW     = 0.5e-6      # m
INV_PW     = 1.0e-6      # m
INV_L      = 0.13e-6     # m

STEPS      = 2**BITS - 1
LSB        = RNOM / STEPS
UNITS      = round(FIXED_RNOM * RNOM / LSB)    # units in the fixed part


def unit_length(lsb=LSB, width=UNIT_W):
    """rppd length that makes one unit exactly one LSB, heads included."""
    body = lsb - 2 * RZ_SPEC / width
    length = body * (width + W_DELTA) / RSH
    return round(length / GRID) * GRID


def unit_ohm(length, width=UNIT_W):
    return RSH * length / (width + W_DELTA) + 2 * RZ_SPEC / width


def um(value):
    return f"{value * 1e6:.4g}u"


#------------------------------------------------------------------------------
# Array placement
#------------------------------------------------------------------------------
ROWS       = 7
COLUMNS    = 29          # units a row, without the dummy at each end
DUMMY      = "dummy"


def segments():
    """Segment names, units and (upper, lower) nodes, fixed part first."""
    table = [("f", UNITS, "rtop", f"b{BITS - 1}")]
    for bit in reversed(range(BITS)):
        table.append((f"b{bit}", 2**bit, f"b{bit}", "vss" if bit == 0 else f"b{bit - 1}"))
    return table


def placement():
    """Segment and chain order of every array position, rows from the bottom.

    Every row is a list of (segment, order) from left to right, with a dummy at
    both ends. Order 0 is the unit on the segment's upper node, as in netlist().
    """
    table = segments()
    if ROWS * COLUMNS != sum(units for _, units, _, _ in table):
        raise ValueError("array size does not match the unit count")
    centre = ((ROWS - 1) / 2, (COLUMNS - 1) / 2)
    grid = [[None] * COLUMNS for _ in range(ROWS)]

    # The single LSB unit takes the centre and every other segment takes
    # point-symmetric pairs, so that each centroid is the array's centre.
    single = [name for name, units, _, _ in table if units % 2]
    if len(single) != 1 or ROWS % 2 == 0 or COLUMNS % 2 == 0:
        raise ValueError("common centroid needs one odd segment and an odd array")
    grid[ROWS // 2][COLUMNS // 2] = single[0]

    def radius(position):
        row, column = position
        return ((row - centre[0]) / ROWS) ** 2 + ((column - centre[1]) / COLUMNS) ** 2

    pairs = sorted((position for position in
                    ((row, column) for row in range(ROWS) for column in range(COLUMNS))
                    if position < (ROWS - 1 - position[0], COLUMNS - 1 - position[1])),
                   key=lambda position: (radius(position), position))

    # pairs from the centre outwards, each to the segment furthest behind its
    # share, so that every segment spans the same spread of radii
    quota = {name: units // 2 for name, units, _, _ in table}
    taken = {name: 0 for name in quota}
    for count, (row, column) in enumerate(pairs, 1):
        name = max(quota, key=lambda key: (count * quota[key] / len(pairs) - taken[key], quota[key]))
        taken[name] += 1
        grid[row][column] = grid[ROWS - 1 - row][COLUMNS - 1 - column] = name

    # series order along each segment: rows upwards, alternate directions
    order = {}
    for name, _, _, _ in table:
        index = 0
        rows = [row for row in range(ROWS) if name in grid[row]]
        for turn, row in enumerate(rows):
            columns = [column for column in range(COLUMNS) if grid[row][column] == name]
            for column in columns if turn % 2 == 0 else reversed(columns):
                order[row, column] = index
                index += 1

    return [[(DUMMY, None)] + [(grid[row][column], order[row, column]) for column in range(COLUMNS)]
            + [(DUMMY, None)] for row in range(ROWS)]


#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------
def netlist():
    length = unit_length()
    sigma = 1.5 / (UNIT_W * length * 1e12) ** 0.5
    unit = f"rppd w={um(UNIT_W)} l={um(length)}"
    lines = [
        "*" + "-" * 78,
        "* burnish_trim.spice  7-bit trim array, generated by spice/burnish_trim.py",
        "*" + "-" * 78,
        "",
        ".subckt burnish_trim vdd vss rtop t0 t1 t2 t3 t4 t5 t6",
        "",
        f"* Rnom {RNOM / 1e3:g} kOhm, LSB {LSB:.1f} Ohm. The unit is {unit_ohm(length):.1f} Ohm at typical with",
        f"* its heads, and its {UNIT_W * length * 1e12:.1f} um2 give {sigma:.2f}% sheet mismatch sigma.",
    ]

    # fixed part under rtop, then the segments in series, MSB first and LSB on vss
    for name, units, top, base in segments():
        if name == "f":
            lines += ["", f"* fixed part, {units} units ({units / STEPS:.3f} Rnom)"]
        else:
            lines += ["", f"* bit {name[1:]} segment, {units} unit{'s' if units > 1 else ''}"]
        upper = top
        for index in range(units):
            lower = base if index == units - 1 else (f"f{index + 1}" if name == "f" else f"{name}u{index + 1}")
            label = f"XRf{index:<4d}" if name == "f" else f"XR{name}u{index:<3d}"
            lines.append(f"{label} {upper:<6s} {lower:<6s} vss  {unit}  $ unit")
            upper = lower

    # bypass switches
    lines += [
        "",
        "* bypass switches",
        "* Every switch is made of equal fingers and halves its width per bit up, so",
        "* its Ron (and leakage) is a fixed fraction of its segment and cancels from",
        "* every step. Gate tunnelling current of an on switch flows down through",
        "* the segments below it, so the LSB switch, widest and leakiest, sits on",
        "* vss and each switch only sees segments smaller than its own.",
    ]
    for bit in range(BITS):
        fingers = 2 ** (BITS - 1 - bit)
        top = f"b{bit}"
        base = "vss" if bit == 0 else f"b{bit - 1}"
        lines.append(
            f"XMs{bit}  {top:<4s} g{bit}  {base:<4s} vss  sg13_lv_nmos "
            f"w={um(fingers * SWITCH_W):<7s} l={um(SWITCH_L)} ng={fingers:<3d}"
            f"$ {fingers} finger{'s' if fingers > 1 else ''} of {um(SWITCH_W)}, Ron in step with {2**bit} LSB"
        )

    # gate drivers
    lines += [
        "",
        "* gate drivers, bit high turns its switch off",
    ]
    for bit in range(BITS):
        lines.append(
            f"XMn{bit}  g{bit}  t{bit}  vss  vss  sg13_lv_nmos w={um(INV_NW)} l={um(INV_L)} ng=1  "
            "$ holds the switch gate on vss"
        )
        lines.append(
            f"XMp{bit}  g{bit}  t{bit}  vdd  vdd  sg13_lv_pmos w={um(INV_PW)} l={um(INV_L)} ng=1  "
            "$ charges the widest gate, 0.6 pF, in about 10 ns"
        )

    lines += ["", ".ends burnish_trim"]
    return lines


def write():
    path = Path(__file__).with_suffix(".spice")
    path.write_text("\n".join(netlist()) + "\n")


if __name__ == "__main__":
    write()
