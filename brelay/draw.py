import math

import klayout.db as db

from . import tech


def to_dbu(value):
    return int(round(value / tech.DBU))


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, layer):
        return self.layout.layer(*layer)

    def box(self, layer, x0, y0, x1, y1):
        box = db.Box(to_dbu(min(x0, x1)), to_dbu(min(y0, y1)), to_dbu(max(x0, x1)), to_dbu(max(y0, y1)))
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(tech.LABEL_OF[layer])).insert(db.Text(text, db.Trans(to_dbu(x), to_dbu(y))))

    def place(self, child, dx=0.0, dy=0.0):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(to_dbu(dx), to_dbu(dy))))

    def bbox(self, *layers):
        region = db.Region()
        for layer in layers:
            region += db.Region(self.cell.begin_shapes_rec(self.layer(layer)))
        box = region.bbox()
        return tuple(value * tech.DBU for value in (box.left, box.bottom, box.right, box.top))


def cuts(start, stop, size, space):
    """Centres of as many cuts as fit between start and stop, spread from the middle."""
    count = int(math.floor((stop - start + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = snap(start + (stop - start - span) / 2 + size / 2)
    return [round(first + i * (size + space), 6) for i in range(count)]


def snap(value):
    return round(value / tech.GRID) * tech.GRID


def grow(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


class Flipped:
    """A drawing seen upside down: every box is mirrored about y = 0."""

    def __init__(self, drawing):
        self.drawing = drawing

    def box(self, layer, x0, y0, x1, y1):
        return self.drawing.box(layer, x0, -y0, x1, -y1)
