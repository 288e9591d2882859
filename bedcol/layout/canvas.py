# ==================================================================
# canvas.py  Kit layers, rules and shapes in nanometres
# ==================================================================

import klayout.db as db

from bedcol import BedcolError

DBU = 0.001


class Rules:
    """The kit's rule table, read in whole nanometres."""

    def __init__(self, kit):
        if "rules" not in kit:
            raise BedcolError(f"kit {kit.get('name')} has no design rules yet")
        self._values = kit["rules"]

    def __getattr__(self, name):
        try:
            return round(self._values[name] / DBU)
        except KeyError:
            raise BedcolError(f"the kit's rule table has no '{name}'") from None

    def microns(self, name):
        return self._values[name]


def nm(microns):
    return round(microns / DBU)


def snap(value, grid=5):
    return grid * round(value / grid)


class Canvas:
    def __init__(self, kit, name):
        self.rules = Rules(kit)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self._layers = {key: self.layout.layer(*pair) for key, pair in kit["layers"].items()}
        self._labels = {key: self.layout.layer(*pair) for key, pair in kit["labels"].items()}

    def box(self, layer, left, bottom, right, top):
        if left >= right or bottom >= top:
            raise ValueError(f"empty {layer} box ({left}, {bottom}, {right}, {top})")
        self.cell.shapes(self._layers[layer]).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x - half + size, y - half + size)

    def label(self, layer, text, x, y):
        self.cell.shapes(self._labels[layer]).insert(db.Text(text, db.Trans(db.Vector(x, y))))

    def region(self, layer):
        return db.Region(self.cell.shapes(self._layers[layer]))

    def write(self, path):
        self.layout.write(str(path))
