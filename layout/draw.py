# Drawing primitives of the layout scripts

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One top cell on the kit's layers, and the shapes every block draws."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def pcell(self, name, x, y, mirror=False, **params):
        """A kit PCell with its origin at (x, y), mirrored about the y axis if asked."""
        values = {key: (f"{value:g}u" if key in ("w", "l") else value) for key, value in params.items()}
        cell = self.layout.create_cell(name, "SG13_dev", values)
        trans = db.DTrans(snap(x), snap(y)) * (db.DTrans.M90 if mirror else db.DTrans.R0)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def via(self, x, y, low, high, ends=True):
        """Cuts from metal low up to metal high at (x, y), with pads between; ends draws pads on low and high too.

        Snap the centre before the edges, or an off-grid centre gives cuts 5 nm too wide or narrow."""
        first, last = METALS.index(low), METALS.index(high)
        x, y = snap(x), snap(y)
        for level in range(first, last):
            cut = 0.42 if CUTS[level] == "topvia1" else 0.19
            self.rect(CUTS[level], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
        for level in range(first, last + 1):
            if level in (first, last) and not ends:
                continue
            metal = METALS[level]
            half = {"m1": 0.2, "m5": 0.31 if last == 5 else 0.2, "tm1": 0.82}.get(metal, 0.2)
            self.rect(metal, x - half, y - half, x + half, y + half)

    def label(self, net, metal, x, y):
        """A port or a probed net: its name on the metal's label layer, over a small pin shape inside the metal."""
        number = LAYERS[metal][0]
        x, y = snap(x), snap(y)
        self.top.shapes(self.layout.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(net, x, y))
