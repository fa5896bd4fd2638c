#------------------------------------------------------------------------------
# startup.py  Placement and wiring of burnish_startup
#------------------------------------------------------------------------------


def draw(drawing):
    raise NotImplementedError("burnish_startup is not drawn yet")
