#------------------------------------------------------------------------------
# core.py  Placement and wiring of burnish_core
#------------------------------------------------------------------------------


def draw(drawing):
    raise NotImplementedError("burnish_core is not drawn yet")
