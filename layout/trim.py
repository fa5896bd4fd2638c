#------------------------------------------------------------------------------
# trim.py  Placement and wiring of burnish_trim
#------------------------------------------------------------------------------


def draw(drawing):
    raise NotImplementedError("burnish_trim is not drawn yet")
