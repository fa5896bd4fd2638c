#!/usr/bin/env python3
#------------------------------------------------------------------------------
# burnish_layout.py  Drawing of the analog blocks
#------------------------------------------------------------------------------
import os
import sys
import tempfile
from pathlib import Path

KLAYOUT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db          # noqa: E402

# The kit's PCell library writes and removes fixed file names in the temporary
# folder while it loads, so two drawings at once collide. Each run loads it in
# a folder of its own.
PCELL_TEMP = tempfile.TemporaryDirectory(prefix="burnish-pcell-")
tempfile.tempdir = PCELL_TEMP.name
import sg13g2_pycell_lib         # noqa: E402,F401  registers the SG13_dev library
tempfile.tempdir = None

#------------------------------------------------------------------------------
# Layers (number, datatype)
#------------------------------------------------------------------------------
LAYERS = {
    "Activ":    (1, 0),
    "GatPoly":  (5, 0),
    "Cont":     (6, 0),
    "nSD":      (7, 0),
    "Metal1":   (8, 0),
    "pSD":      (14, 0),
    "Via1":     (19, 0),
    "Metal2":   (10, 0),
    "Via2":     (29, 0),
    "Metal3":   (30, 0),
    "Via3":     (49, 0),
    "Metal4":   (50, 0),
    "Via4":     (66, 0),
    "Metal5":   (67, 0),
    "TopVia1":  (125, 0),
    "TopMetal1": (126, 0),
    "NWell":    (31, 0),
    "EXTBlock": (111, 0),
}
PIN, TEXT = 2, 25                # datatypes of a metal's pin and label shapes

DBU = 0.001                      # um


def um(value):
    """Database units from um."""
    return int(round(value / DBU))


#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------
class Drawing:
    """One top cell of the kit's PCells and the wires drawn between them."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    # devices
    def device(self, pcell, params, x, y, rotation=0, mirror=False):
        """Place one PCell of SG13_dev with its origin at (x, y) um."""
        cell = self.layout.create_cell(pcell, "SG13_dev", {key: value for key, value in params.items()})
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {pcell}")
        transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
        return self.top.insert(db.DCellInstArray(cell.cell_index(), transform))

    def shapes_of(self, instance, name, datatype=None):
        """Boxes (um) of one layer of a placed device, in top-cell coordinates."""
        layer = self.layer(name, datatype)
        boxes = []
        iterator = instance.cell.begin_shapes_rec(layer)
        while not iterator.at_end():
            shape = iterator.shape()
            box = shape.dbox.transformed(iterator.dtrans()) if shape.is_box() or shape.is_polygon() else None
            if box is not None:
                boxes.append(box.transformed(instance.dcplx_trans))
            iterator.next()
        return boxes

    # wires
    def rect(self, name, x1, y1, x2, y2, datatype=None):
        self.top.shapes(self.layer(name, datatype)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, name, points, width):
        """A Manhattan path of the given width (um) through the points."""
        path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
        self.top.shapes(self.layer(name)).insert(path)

    def via(self, x, y, bottom="Metal1", top="Metal2", rows=1, columns=1):
        """A via stack centred on (x, y), from the kit's via_stack PCell."""
        return self.device("via_stack", {"b_layer": bottom, "t_layer": top,
                                         "vn_rows": rows, "vn_columns": columns}, x, y)

    # ties and labels
    def ties(self, kind, x, y, count, pitch=2.0, vertical=False):
        """A row of substrate (ptap1) or well (ntap1) ties from (x, y)."""
        for index in range(count):
            dx, dy = (0, index * pitch) if vertical else (index * pitch, 0)
            self.device(kind, {"w": "0.78u", "l": "0.78u"} if kind == "ptap1" else {"w": "1u", "l": "1u"},
                        x + dx, y + dy)

    def label(self, net, name, x, y, size=0.5):
        """A port: pin shape and text on a metal, in the top cell."""
        half = size / 2
        self.rect(name, x - half, y - half, x + half, y + half, PIN)
        self.top.shapes(self.layer(name, TEXT)).insert(db.DText(net, db.DTrans(x, y)))
        self.top.shapes(self.layer(name, PIN)).insert(db.DText(net, db.DTrans(x, y)))

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------
def cells():
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import comp
    import core
    import dist
    import startup
    import trim
    return {"burnish_core": core.draw, "burnish_startup": startup.draw, "burnish_trim": trim.draw,
            "burnish_dist": dist.draw, "burnish_comp": comp.draw}


def main(argv):
    if not argv:
        print("usage: burnish_layout.py OUTDIR [CELL ...]", file=sys.stderr)
        return 2
    drawers = cells()
    wanted = argv[1:] or list(drawers)
    unknown = [name for name in wanted if name not in drawers]
    if unknown:
        print(f"burnish_layout: no drawing for {' '.join(unknown)}", file=sys.stderr)
        return 2
    for name in wanted:
        drawing = Drawing(name)
        drawers[name](drawing)
        print(f"{name}: {drawing.write(argv[0])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
