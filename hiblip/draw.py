"""Rectangles, contact arrays and labels on a klayout.db cell, in nanometres."""

import klayout.db as kdb

from hiblip import tech


class Drawing:
    def __init__(self, name, layout=None):
        if layout is None:
            layout = kdb.Layout()
            layout.dbu = tech.DBU_UM
        self.layout = layout
        self.cell = self.layout.create_cell(name)
        self.name = name
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            number, datatype = tech.LAYERS[name]
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layer(layer)).insert(kdb.Box(x0, y0, x1, y1))

    def place(self, other, trans):
        """Copy another drawing of the same layout into this cell, flat, under trans."""
        self.cell.insert(kdb.CellInstArray(other.cell.cell_index(), trans))
        self.cell.flatten(True)
        for name in other._index:
            self.layer(name)

    def region(self, layer, region):
        self.cell.shapes(self.layer(layer)).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer + "_label")).insert(kdb.Text(text, kdb.Trans(x, y)))

    def bbox(self, layers=None):
        box = kdb.Box()
        for name in layers or self._index:
            if name in self._index:
                box += self.cell.bbox_per_layer(self._index[name])
        return box

    def merge(self):
        for index in self._index.values():
            shapes = self.cell.shapes(index)
            region = kdb.Region(shapes)
            if region.is_empty():
                continue
            region.merge()
            shapes.clear()
            shapes.insert(region)

    def write(self, path):
        self.layout.write(str(path))


def cut_positions(start, stop, size, space, margin):
    """Centres of the cuts that fit in [start + margin, stop - margin], centred."""
    room = stop - start - 2 * margin
    count = (room + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + margin + (room - used) // 2
    first -= first % tech.GRID
    return [first + size // 2 + index * (size + space) for index in range(count)]


def cut_row(drawing, layer, size, space, x0, x1, y_centre, margin=0):
    """A horizontal row of square cuts between x0 and x1."""
    half = size // 2
    xs = cut_positions(x0, x1, size, space, margin)
    for x in xs:
        drawing.box(layer, x - half, y_centre - half, x + half, y_centre + half)
    return xs


def cut_column(drawing, layer, size, space, x_centre, y0, y1, margin=0):
    """A vertical column of square cuts between y0 and y1."""
    half = size // 2
    ys = cut_positions(y0, y1, size, space, margin)
    for y in ys:
        drawing.box(layer, x_centre - half, y - half, x_centre + half, y + half)
    return ys
