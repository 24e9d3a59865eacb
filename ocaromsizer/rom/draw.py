"""Drawing helpers over klayout.db"""

import klayout.db as db


class DrawError(ValueError):
    pass


class Canvas:
    """A layout cell drawn in nm on the kit's grid."""

    def __init__(self, layout, kit, name):
        self.layout = layout
        self.kit = kit
        self.cell = layout.create_cell(name)
        self.grid = kit.rule("grid")

    def _index(self, layer):
        spec = self.kit.layer(layer)
        return self.layout.layer(spec.layer, spec.datatype)

    def _check(self, *values):
        for value in values:
            if value % self.grid:
                raise DrawError(f"{self.cell.name}: {value} nm is off the {self.grid} nm grid")

    def box(self, layer, x1, y1, x2, y2):
        self._check(x1, y1, x2, y2)
        if x2 <= x1 or y2 <= y1:
            raise DrawError(f"{self.cell.name}: empty {layer} box {(x1, y1, x2, y2)}")
        self.cell.shapes(self._index(layer)).insert(db.Box(x1, y1, x2, y2))

    def label(self, metal, text, x, y):
        self._check(x, y)
        spec = self.kit.labels[metal]
        index = self.layout.layer(spec.layer, spec.datatype)
        self.cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))

    def place(self, child, x, y, mirror_y=False, mirror_x=False):
        self._check(x, y)
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), placement(x, y, mirror_y, mirror_x)))


def placement(x, y, mirror_y=False, mirror_x=False):
    """The transformation of a child placed at (x, y), mirrored as Canvas.place mirrors it."""
    # Mirror about the x axis so that two rows share the source line, about the y axis so that two columns do
    rotation = {
        (False, False): db.Trans.R0,
        (False, True): db.Trans.M0,
        (True, False): db.Trans.M90,
        (True, True): db.Trans.R180,
    }[(mirror_x, mirror_y)]
    return db.Trans(rotation, x, y)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout
