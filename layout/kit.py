import os
import sys

PYCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

GRID = 0.005

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "psd": (14, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
PIN = {name: (LAYERS[name][0], 2) for name in METALS}
TEXT = {name: (LAYERS[name][0], 25) for name in METALS}

# cut size, cut space, enclosure used here (larger than the least the rules allow)
# large arrays need the wider cut space
CUTS = {"cont": (0.16, 0.20, 0.07), "via1": (0.19, 0.30, 0.06), "via2": (0.19, 0.30, 0.06),
        "via3": (0.19, 0.30, 0.06), "via4": (0.19, 0.30, 0.06)}
VIA_BETWEEN = {("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2",
               ("metal3", "metal4"): "via3", ("metal4", "metal5"): "via4"}


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def device(layout, kind, **params):
    """A kit PCell of SG13_dev, such as nmos, pmos, cmim, rhigh or ptap1."""
    return layout.create_cell(kind, "SG13_dev", params)


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def place(cell, child, x, y, mirror=False, angle=0):
    trans = db.DCplxTrans(1, angle, mirror, snap(x), snap(y))
    cell.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


def cuts(cell, name, x1, y1, x2, y2):
    """An array of cuts filling the box, less its enclosure, centred in it."""
    size, space, margin = CUTS[name]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * margin + space) / pitch + 1e-9))
    ny = max(1, int((y2 - y1 - 2 * margin + space) / pitch + 1e-9))
    x0 = snap((x1 + x2) / 2 - (nx * pitch - space) / 2)
    y0 = snap((y1 + y2) / 2 - (ny * pitch - space) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def via(cell, x1, y1, x2, y2, bottom, top):
    """Metal on every level from bottom to top over the box, with cuts between each pair."""
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        rect(cell, METALS[index], x1, y1, x2, y2)
    for index in range(low, high):
        cuts(cell, VIA_BETWEEN[METALS[index], METALS[index + 1]], x1, y1, x2, y2)


class Frame:
    """Draws in local coordinates through a transformation of the cell."""

    def __init__(self, cell, trans=None):
        self.cell = cell
        self.trans = trans or db.DCplxTrans()

    def moved(self, x, y, flip=False):
        return Frame(self.cell, self.trans * db.DCplxTrans(1.0, 0.0, flip, x, y))

    def box(self, x1, y1, x2, y2):
        return self.trans * db.DBox(x1, y1, x2, y2)

    def rect(self, name, x1, y1, x2, y2):
        box = self.box(x1, y1, x2, y2)
        rect(self.cell, name, box.left, box.bottom, box.right, box.top)

    def cuts(self, name, x1, y1, x2, y2):
        box = self.box(x1, y1, x2, y2)
        cuts(self.cell, name, box.left, box.bottom, box.right, box.top)

    def via(self, x1, y1, x2, y2, bottom, top):
        box = self.box(x1, y1, x2, y2)
        via(self.cell, box.left, box.bottom, box.right, box.top, bottom, top)

    def label(self, metal, text, x1, y1, x2, y2):
        box = self.box(x1, y1, x2, y2)
        label(self.cell, metal, text, box.left, box.bottom, box.right, box.top)

    def place(self, child):
        self.cell.insert(db.DCellInstArray(child.cell_index(), self.trans))

    def local_y(self, y):
        return (self.trans.inverted() * db.DPoint(0, y)).y


def label(cell, metal, text, x1, y1, x2, y2):
    """A port: pin shape and text on the metal, in the top cell."""
    layout = cell.layout()
    box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    cell.shapes(layout.layer(*PIN[metal])).insert(box)
    cell.shapes(layout.layer(*TEXT[metal])).insert(db.DText(text, db.DTrans(box.center().x, box.center().y)))
