# ----------------------------------------------------------------------
# drawing.py: layout database helpers in micrometres
# ----------------------------------------------------------------------

import klayout.db as db

from . import rules


class Library:
    """One klayout.db layout holding every cell that a build draws."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = rules.DBU
        self.layers = {name: self.layout.layer(*pair) for name, pair in rules.LAYERS.items()}
        self.owner = {}

    def cell(self, name, owner):
        """A new cell, or the one already drawn under that name."""
        index = self.layout.cell_by_name(name) if self.layout.has_cell(name) else None
        if index is not None:
            return self.layout.cell(index), False
        cell = self.layout.create_cell(name)
        self.owner[name] = owner
        return cell, True

    def box(self, cell, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        cell.shapes(self.layers[layer]).insert(db.Box(to_dbu(x0), to_dbu(y0), to_dbu(x1), to_dbu(y1)))

    def centred(self, cell, layer, x, y, width, height):
        self.box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layers[layer + "_label"]).insert(db.Text(text, db.Trans(to_dbu(x), to_dbu(y))))

    def place(self, parent, child, x, y):
        parent.insert(db.CellInstArray(child.cell_index(), db.Trans(to_dbu(x), to_dbu(y))))

    def array(self, parent, child, x, y, count_x, pitch_x, count_y=1, pitch_y=0.0):
        """Arrayed reference, so that a row of contacts costs one record."""
        if count_x < 1 or count_y < 1:
            owner = self.owner.get(parent.name, parent.name)
            raise DrawError(f"{owner}: no {child.name} fits in {parent.name} "
                            f"at ({x:.3f}, {y:.3f}) um, {count_x} x {count_y}")
        parent.insert(db.CellInstArray(
            child.cell_index(), db.Trans(to_dbu(x), to_dbu(y)),
            db.Vector(to_dbu(pitch_x), 0), db.Vector(0, to_dbu(pitch_y)),
            count_x, count_y))


class DrawError(Exception):
    pass


def to_dbu(value):
    return int(round(value / rules.DBU))


def fit(span, size, pitch):
    """Number of features of a size at a pitch that fit in a span, and the first offset."""
    # Counted in grid steps, because a span that equals the size exactly
    # can come out a rounding error short in floating point.
    span, size, pitch = (round(value / rules.GRID) for value in (span, size, pitch))
    if span < size:
        return 0, 0.0
    count = (span - size) // pitch + 1
    spare = span - ((count - 1) * pitch + size)
    return count, rules.snap(spare // 2 * rules.GRID)
