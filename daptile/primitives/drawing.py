# ----------------------------------------------------------------------------
# drawing.py: one GDS cell drawn in nanometre boxes
# ----------------------------------------------------------------------------

import klayout.db as kdb

from daptile.files import replacing
from daptile.tech import sky130


class Drawing:
    """A layout with one top cell, drawn in integer nanometres."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        self._layers = {}

    def layer(self, key):
        spec = sky130.LAYERS[key] if isinstance(key, str) else key
        if spec not in self._layers:
            self._layers[spec] = self.layout.layer(*spec)
        return self._layers[spec]

    def box(self, key, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for value in (x0, y0, x1, y1):
            if value % sky130.GRID:
                raise ValueError(f"{self.name}: {key} edge {value} nm is off the "
                                 f"{sky130.GRID} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {key} box {x0} {y0} {x1} {y1}")
        self.cell.shapes(self.layer(key)).insert(kdb.Box(x0, y0, x1, y1))

    def pin(self, metal, net, x0, y0, x1, y1):
        """A port: the pin shape and its text, both on the pin purpose."""
        self.box(metal, x0, y0, x1, y1)
        self.box(sky130.pin_layer(metal), x0, y0, x1, y1)
        self.text(sky130.pin_layer(metal), net, (x0 + x1) // 2, (y0 + y1) // 2)

    def label(self, metal, net, x, y):
        """A probe label on the label purpose, over drawn metal."""
        self.text(sky130.label_layer(metal), net, x, y)

    def text(self, spec, string, x, y):
        self.cell.shapes(self.layer(spec)).insert(kdb.Text(string, kdb.Trans(x, y)))

    def bbox(self):
        box = self.cell.bbox()
        return box.left, box.bottom, box.right, box.top

    def write(self, path):
        with replacing(path) as temporary:
            self.layout.write(temporary)
