"""Drawing helpers shared by the layout scripts: kit PCells as plain cells, wires, vias and pins."""
import os
import pathlib
import sys

import klayout.db as db

KIT_PYTHON = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopVia2": (133, 0),
    "Metal3.text": (30, 25), "TopMetal2.text": (134, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut, space, enclosure by the lower and by the upper metal (um)
CUTS = {
    "Via1": (0.19, 0.29, 0.05, 0.05), "Via2": (0.19, 0.29, 0.05, 0.05), "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05), "TopVia1": (0.42, 0.42, 0.1, 0.42), "TopVia2": (0.9, 1.06, 0.5, 0.5),
}
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
PIN = 2.0
GRID = 0.005
TRACK = 0.5


def snap(value):
    """The nearest point of the 5 nm drawing grid."""
    return round(value / GRID) * GRID


def box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.cells = {}

    def device(self, key, pcell, params):
        """A static copy of one kit PCell, made alone in its own layout."""
        if key not in self.cells:
            scratch = db.Layout()
            scratch.dbu = self.layout.dbu
            made = scratch.create_cell(pcell, "SG13_dev", params)
            if made is None:
                raise SystemExit(f"the kit has no PCell {pcell}")
            cell = self.layout.create_cell(key)
            cell.copy_tree(made)
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, flip=False):
        turn = db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y)) * turn))

    def rect(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(box(snap(x0), snap(y0), snap(x1), snap(y1)))

    def via(self, name, x0, y0, x1, y1, side=None):
        """An array of cuts in a box, with both metals drawn over it.

        side narrows the enclosure left and right to the rule's least (0.01 um
        of Metal1 on Via1), for a via on a MOS finger's Metal1.
        """
        cut, space, below, above = CUTS[name]
        level = VIAS.index(name)
        area = box(x0, y0, x1, y1)
        self.rect(METALS[level], area.left, area.bottom, area.right, area.top)
        self.rect(METALS[level + 1], area.left, area.bottom, area.right, area.top)
        margin = max(below, above)
        columns = int((area.width() - 2 * (margin if side is None else side) + space) // (cut + space) + 1e-9)
        rows = int((area.height() - 2 * margin + space) // (cut + space) + 1e-9)
        if columns < 1 or rows < 1:
            raise SystemExit(f"{name} does not fit in {area}")
        left = snap(area.center().x - (columns * cut + (columns - 1) * space) / 2)
        bottom = snap(area.center().y - (rows * cut + (rows - 1) * space) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (cut + space), bottom + j * (cut + space)
                self.rect(name, x, y, x + cut, y + cut)

    def stack(self, lower, upper, x0, y0, x1, y1):
        """Cuts from metal lower up to metal upper in one box."""
        for level in range(METALS.index(lower), METALS.index(upper)):
            self.via(VIAS[level], x0, y0, x1, y1)

    def pin(self, net, lower, x, y):
        """A labelled pin on TopMetal2, stacked down to the net's metal."""
        half = PIN / 2
        self.stack(lower, "TopMetal2", x - half, y - half, x + half, y + half)
        self.label(net, x, y)

    def label(self, net, x, y, layer="TopMetal2"):
        self.top.shapes(self.layers[f"{layer}.text"]).insert(db.DText(net, db.DTrans(x, y)))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        self.layout.write(str(path), options)


def shapes(d, cell, layer):
    """The boxes of one layer of a kit cell, in um."""
    return [polygon.bbox().to_dtype(d.layout.dbu) for polygon in db.Region(cell.begin_shapes_rec(d.layers[layer])).each()]


class Npn:
    """An npn13G2 of nx emitters placed with its emitters centred on (x, y).

    Unflipped, its collector strip faces up and its base strip down. c and b are
    the Metal1 strips, e the Metal2 plate over the emitters.
    """

    def __init__(self, d, nx, x, y, flip=False):
        cell = d.device(f"npn13G2_nx{nx}", "npn13G2", {"Nx": nx})
        strips = sorted(shapes(d, cell, "Metal1"), key=lambda b: b.center().y)
        plate = shapes(d, cell, "Metal2")[0]
        middle = plate.center().x
        d.place(cell, x - middle, y, flip=flip)
        sign = -1 if flip else 1

        def moved(b):
            return box(b.left - middle + x, y + sign * b.bottom, b.right - middle + x, y + sign * b.top)
        self.c, self.b, self.e = moved(strips[-1]), moved(strips[0]), moved(plate)
        self.outline = moved(cell.dbbox())
        self.x, self.y = x, y


def riser(d, strip, direction, reach=1.7):
    """Metal1 out of a strip's middle and Via1 at its end: returns the Metal2 end (x, y)."""
    x = strip.center().x
    edge = strip.top if direction > 0 else strip.bottom
    far = edge + direction * reach
    d.rect("Metal1", x - 0.5, strip.center().y, x + 0.5, far)
    d.via("Via1", x - 0.45, far - direction * 0.55, x + 0.45, far)
    return x, far - direction * 0.55


def legs(plate, width=0.6):
    """The x spans of two Metal2 legs at the ends of an emitter plate."""
    return [(plate.left, plate.left + width), (plate.right - width, plate.right)]


def track(d, y, x0, x1, layer="Metal3", width=TRACK):
    d.rect(layer, x0, y - width / 2, x1, y + width / 2)


def tap(d, x, y):
    """A substrate tie, the kit's ptap1 of 1 um, centred on (x, y)."""
    d.place(d.device("ptap1", "ptap1", {"w": "1u", "l": "1u"}), x - 0.5, y - 0.5)


def mos(d, key, w, l, ng):
    cell = d.device(key, "nmos", {"w": w, "l": l, "ng": ng})
    return cell, sorted(shapes(d, cell, "Metal1"), key=lambda b: b.left), shapes(d, cell, "GatPoly")


def moved(b, x, y):
    return box(b.left + x, b.bottom + y, b.right + x, b.top + y)


class Resistor:
    """A straight rppd with its body's lower left corner on (x, y).

    low and high are the Metal1 heads below and above the body, outline the
    cell's extent (its EXTBlock).
    """

    def __init__(self, d, w, l, x, y):
        cell = d.device(f"rppd_w{w}_l{l}", "rppd", {"w": w, "l": l, "b": 0})
        d.place(cell, x, y)
        self.low, self.high = [moved(b, x, y) for b in sorted(shapes(d, cell, "Metal1"), key=lambda b: b.bottom)]
        self.outline = moved(cell.dbbox(), x, y)


class Mim:
    """A cmim with its MIM's lower left corner on (x, y).

    bottom is the Metal5 plate, top the TopMetal1 over the top plate; the
    schematic names the top plate first.
    """

    def __init__(self, d, w, l, x, y):
        cell = d.device(f"cmim_w{w}_l{l}", "cmim", {"w": w, "l": l})
        d.place(cell, x, y)
        self.bottom = moved(shapes(d, cell, "Metal5")[0], x, y)
        self.top = moved(shapes(d, cell, "TopMetal1")[0], x, y)
