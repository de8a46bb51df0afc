# Drawing helpers shared by the layout scripts: layers, the grid, and a top cell with its shapes
import klayout.db as db

# Layers
GATPOLY, CONT, ACTIV, PSD, THICK_OXIDE, MIM = (5, 0), (6, 0), (1, 0), (14, 0), (44, 0), (36, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
# cut above each metal: layer, size, space, enclosure by both metals
CUT = {1: ((19, 0), 0.19, 0.29, 0.05), 2: ((29, 0), 0.19, 0.29, 0.05), 3: ((49, 0), 0.19, 0.29, 0.05),
       4: ((66, 0), 0.19, 0.29, 0.05), 5: ((125, 0), 0.42, 0.42, 0.42), 6: ((133, 0), 0.9, 1.06, 0.5)}
M1, M2, M3, M4, M5, TM1, TM2 = range(1, 8)


def grid(value):
    return round(value / 0.005) * 0.005


def kit_layout():
    """An empty layout on the kit's 1 nm grid, with the technology its PCells need."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


class Sheet:
    """One top cell of a layout and the shapes drawn into it."""

    def __init__(self, layout, name):
        self.layout = layout
        self.top = layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.top.shapes(self.layout.layer(*layer)).insert(box)
        return box

    def metal(self, level, x1, y1, x2, y2):
        return self.rect(METAL[level], x1, y1, x2, y2)

    def cuts(self, level, x1, y1, x2, y2):
        layer, size, space, margin = CUT[level]
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        columns = int((x2 - x1 - 2 * margin + space + 1e-6) // (size + space))
        rows = int((y2 - y1 - 2 * margin + space + 1e-6) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for a cut above metal {level} in ({x1}, {y1}; {x2}, {y2})")
        left = grid((x1 + x2 - columns * size - (columns - 1) * space) / 2)
        bottom = grid((y1 + y2 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * (size + space), bottom + row * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, low, high):
        """Metal low to metal high over one box, with full cut arrays between."""
        for level in range(low, high + 1):
            self.metal(level, x1, y1, x2, y2)
        for level in range(low, high):
            self.cuts(level, x1, y1, x2, y2)
        return db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))

    def pin(self, net, level, x1, y1, x2, y2):
        number = METAL[level][0]
        self.metal(level, x1, y1, x2, y2)
        self.rect((number, 2), x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(net, grid((x1 + x2) / 2), grid((y1 + y2) / 2)))

    def device(self, name, params, x=0.0, y=0.0, rotation=0, left=None, right=None, bottom=None, top_side=None):
        return Device(self, name, params, x, y, rotation, left, right, bottom, top_side)


class Device:
    """One PCell of SG13_dev in the top cell, placed by its origin (x, y) or by the sides of its extent."""

    def __init__(self, sheet, name, params, x, y, rotation, left, right, bottom, top_side):
        layout = sheet.layout
        values = {key: (f"{value:g}u" if isinstance(value, float) else value) for key, value in params.items()}
        self.layout = layout
        self.cell = layout.create_cell(name, "SG13_dev", values)
        turned = db.DCplxTrans(1, rotation, False, 0, 0) * self.cell.dbbox()
        x = x if left is None else left - turned.left
        x = x if right is None else right - turned.right
        y = y if bottom is None else bottom - turned.bottom
        y = y if top_side is None else top_side - turned.top
        self.trans = db.DCplxTrans(1, rotation, False, grid(x), grid(y))
        sheet.top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))

    def boxes(self, layer):
        found = []
        shapes = self.cell.begin_shapes_rec(self.layout.layer(*layer))
        while not shapes.at_end():
            found.append(self.trans * shapes.dtrans() * shapes.shape().dbbox())
            shapes.next()
        return sorted(found, key=lambda box: (box.center().y, box.center().x))

    def bbox(self):
        return self.trans * self.cell.dbbox()
