#------------------------------------------------------------------------------
# startup.py  Placement and wiring of burnish_startup
#------------------------------------------------------------------------------

#------------------------------------------------------------------------------
# Floor plan (um)
#------------------------------------------------------------------------------
# The NMOS sit in a row on a ptap rail, the PMOS in one n-well above with an
# ntap rail along its top. The MIM capacitor is placed over both rows.
RAIL_X      = 0.5        # left end of the ptap rail
PTAP_LENGTH = 24.5
NTAP_X      = 0.8
NTAP_Y      = 9.3
NTAP_LENGTH = 101.2
WELL        = (0.5, 4.75, 102.3, NTAP_Y + 1.24)

REFERENCE_Y = 6.7        # Mrb, Mra and Mrd, gates on vss
SWITCHED_Y  = 8.41       # Mrc, gate on ok
PAD_Y       = 0.15       # strip contact pads above a strip's origin

SENSE_X     = 1.15       # sense riser from the copy to the reference pairs
SENSE_JOG_X = 0.6        # sense around the vdd pad of Mra
SENSE_Y     = 4.8        # sense run above the copy
VDD_JOG_X   = 1.6        # vdd of Mra over the second pair
OK_X        = 21.25      # ok riser to the gate of Mrc
OK_Y        = 4.65
VSS_X       = 24.1       # vss riser to the merged gates

STRIP_PITCH = 0.51       # 0.15 um devices stacked so that their gates merge


def pad(drawing, layer, x, y, size=0.5):
    half = size / 2
    drawing.rect(layer, x - half, y - half, x + half, y + half)


def gate_contact(drawing, x, y, reach, size=0.5):
    """A poly contact at (x, y) with a poly strap to the gate edge at reach."""
    drawing.rect("GatPoly", x - 0.15, min(y, reach), x + 0.15, max(y, reach))
    drawing.via(x, y, "GatPoly", "Metal1")
    pad(drawing, "Metal1", x, y, size)


def draw(drawing):
    wire = drawing.wire

    #--------------------------------------------------------------------------
    # Ties and well
    #--------------------------------------------------------------------------
    drawing.device("ptap1", {"w": f"{PTAP_LENGTH}u", "l": "0.78u"}, RAIL_X, 0.0)
    drawing.device("ntap1", {"w": f"{NTAP_LENGTH}u", "l": "1u"}, NTAP_X, NTAP_Y)
    drawing.rect("NWell", *WELL)
    rail_vss = 0.39
    rail_vdd = NTAP_Y + 0.5

    #--------------------------------------------------------------------------
    # NMOS row
    #--------------------------------------------------------------------------
    # sense copy: drain left, source right, gate contact below
    drawing.device("nmos", {"w": "3u", "l": "8u", "ng": 1}, 1.0, 1.4)
    gate_contact(drawing, 5.34, 1.13, 1.3)
    wire("Metal1", [(9.53, 1.5), (9.53, rail_vss)], 0.2)

    # flag pair: Mok_m below, Mok_n above, okn on the left pads
    drawing.device("nmos", {"w": "0.15u", "l": "10u", "ng": 1}, 12.0, 1.5)
    drawing.device("nmos", {"w": "0.15u", "l": "10u", "ng": 1}, 12.0, 1.5 + STRIP_PITCH)
    gate_contact(drawing, 17.37, 3.35, 2.35)
    wire("Metal1", [(12.15, 1.6), (12.15, 2.21)], 0.16)
    wire("Metal1", [(22.59, 1.65), (22.59, rail_vss)], 0.2)

    #--------------------------------------------------------------------------
    # PMOS in the n-well
    #--------------------------------------------------------------------------
    # Mok_p: ok left, vdd right
    drawing.device("pmos", {"w": "0.3u", "l": "1u", "ng": 1}, 19.0, 5.2)
    gate_contact(drawing, 19.84, 6.05, 5.6)
    wire("Metal1", [(20.53, 5.3), (20.53, rail_vdd)], 0.2)

    # injector Mi: vbp left, vss right
    drawing.device("pmos", {"w": "1u", "l": "1u", "ng": 1}, 22.0, 5.2)
    gate_contact(drawing, 22.84, 4.65, 5.1)
    wire("Metal1", [(22.15, 5.3), (22.15, 6.65)], 0.2)
    pad(drawing, "Metal1", 22.15, 6.65)
    wire("Metal1", [(23.53, 5.7), (VSS_X, 5.7)], 0.2)

    # reference stack: Mrb, Mra, Mrd and Mrc from the bottom
    # Mrc is placed one poly space above Mrd to keep its gate (ok) off the
    # merged vss gate of the other three.
    first_low = REFERENCE_Y + PAD_Y
    first_high = first_low + STRIP_PITCH
    second_low = first_high + STRIP_PITCH
    second_high = SWITCHED_Y + PAD_Y
    vss_gate = REFERENCE_Y - 0.2
    ok_gate = SWITCHED_Y + 0.56
    drawing.device("pmos", {"w": "0.15u", "l": "100u", "ng": 1}, 1.0, REFERENCE_Y)
    drawing.device("pmos", {"w": "0.15u", "l": "100u", "ng": 1}, 1.0, REFERENCE_Y + STRIP_PITCH)
    drawing.device("pmos", {"w": "0.15u", "l": "70u", "ng": 1}, 1.0, REFERENCE_Y + 2 * STRIP_PITCH)
    drawing.device("pmos", {"w": "0.15u", "l": "70u", "ng": 1}, 1.0, SWITCHED_Y)
    gate_contact(drawing, VSS_X, vss_gate, REFERENCE_Y)
    gate_contact(drawing, OK_X, ok_gate, ok_gate - 0.2, 0.3)

    # ra on the far pads of Mrb and Mra, rc on those of Mrd and Mrc
    wire("Metal1", [(101.59, first_low), (101.59, first_high)], 0.16)
    wire("Metal1", [(71.59, second_low), (71.59, second_high)], 0.16)

    # vdd from the near pads of Mra and Mrc
    wire("Metal1", [(1.15, first_high), (VDD_JOG_X, first_high), (VDD_JOG_X, rail_vdd)], 0.2)
    wire("Metal1", [(1.15, second_high), (1.15, rail_vdd)], 0.2)

    #--------------------------------------------------------------------------
    # Nets
    #--------------------------------------------------------------------------
    # vss
    wire("Metal1", [(VSS_X, rail_vss), (VSS_X, vss_gate)], 0.2)

    # sense
    wire("Metal1", [(SENSE_X, 1.5), (SENSE_X, first_low)], 0.2)
    wire("Metal1", [(SENSE_X, first_low), (SENSE_JOG_X, first_low), (SENSE_JOG_X, second_low),
                    (SENSE_X, second_low)], 0.2)
    wire("Metal1", [(SENSE_X, SENSE_Y), (18.5, SENSE_Y), (18.5, 6.05), (19.84, 6.05)], 0.3)
    wire("Metal1", [(17.37, 3.35), (17.37, SENSE_Y)], 0.2)

    # ok
    wire("Metal1", [(19.15, 5.3), (19.15, OK_Y), (22.84, OK_Y)], 0.2)
    wire("Metal1", [(22.59, 2.16), (22.59, OK_Y)], 0.2)
    wire("Metal1", [(OK_X, OK_Y), (OK_X, ok_gate)], 0.2)

    #--------------------------------------------------------------------------
    # MIM capacitor, sense on the top plate, vdd below
    #--------------------------------------------------------------------------
    drawing.device("cmim", {"w": "6u", "l": "6u"}, 4.7, 1.0)
    drawing.via(3.0, SENSE_Y, "Metal1", "TopMetal1", 2, 2)
    drawing.rect("TopMetal1", 2.18, SENSE_Y - 0.82, 5.6, SENSE_Y + 0.82)
    drawing.via(7.0, rail_vdd, "Metal1", "Metal5", 2, 2)
    drawing.rect("Metal5", 6.6, 7.0, 7.4, rail_vdd + 0.3)

    #--------------------------------------------------------------------------
    # Ports
    #--------------------------------------------------------------------------
    drawing.label("vdd", "Metal1", 50.0, rail_vdd)
    drawing.label("vss", "Metal1", 12.0, rail_vss, 0.4)
    drawing.label("vbn", "Metal1", 5.34, 1.13)
    drawing.label("vbp", "Metal1", 22.15, 6.65)
    drawing.label("ok", "Metal1", 22.84, OK_Y)
