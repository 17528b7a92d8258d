import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "rpm": (86, 20),
}

LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# cut size, cut spacing, enclosure by the layer below and by the layer above
CUTS = {
    "licon": (0.17, 0.17, 0.08, 0.08),
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.2, 0.2, 0.085, 0.065),
    "via3": (0.2, 0.2, 0.09, 0.065),
    "via4": (0.8, 0.8, 0.19, 0.31),
}

STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2",
               ("met3", "met4"): "via3", ("met4", "met5"): "via4"}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def dbu_box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


class Canvas:
    """A cell being drawn, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(dbu_box(x1, y1, x2, y2))
        return dbu_box(x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        number = self.layout.layer(*LABELS[layer])
        self.cell.shapes(number).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def cuts(self, cut, x1, y1, x2, y2):
        """As many cuts as fit, centred, in the box that the upper and lower layers share."""
        size, space, _, _ = CUTS[cut]
        pitch = size + space
        columns = max(1, int(math.floor((x2 - x1 - size) / pitch + 1e-9)) + 1)
        rows = max(1, int(math.floor((y2 - y1 - size) / pitch + 1e-9)) + 1)
        x0 = snap((x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2)
        y0 = snap((y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.rect(cut, x, y, x + size, y + size)
        return columns * rows

    def via_stack(self, bottom, top, x1, y1, x2, y2):
        """Metal on every layer from bottom to top over the box, with cuts between, each enclosed as the rules ask."""
        low = STACK.index(bottom)
        high = STACK.index(top)
        for position in range(low, high + 1):
            self.rect(STACK[position], x1, y1, x2, y2)
        for position in range(low, high):
            cut = CUT_BETWEEN[(STACK[position], STACK[position + 1])]
            _, _, below, above = CUTS[cut]
            margin = max(below, above)
            self.cuts(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin)

    def place(self, child, x, y, mirror_x=False):
        trans = db.DTrans(db.DTrans.M0 if mirror_x else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(child.cell_index(), trans))


def write(layout, top, path):
    layout.dbu = 0.001
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)


def tap_ring(canvas, x1, y1, x2, y2, width, implant):
    """A tap ring whose outer edge is the box, with licon, li, mcon and met1 all round; returns the met1 sides
    (left, bottom, right, top). implant is psdm for a p-tap, nsdm for an n-tap; the caller draws any nwell."""
    c = canvas
    sides = [(x1, y1, x1 + width, y2), (x1, y1, x2, y1 + width), (x2 - width, y1, x2, y2), (x1, y2 - width, x2, y2)]
    metal = []
    for k, (a, b, d, e) in enumerate(sides):
        c.rect("tap", a, b, d, e)
        c.rect(implant, a - 0.125, b - 0.125, d + 0.125, e + 0.125)
        c.rect("li", a, b, d, e)
        metal.append(c.rect("met1", a, b, d, e))
        # cuts on the bottom and top sides stop short of the corners, which the left and right sides hold
        inner = (a, b, d, e) if k % 2 == 0 else (x1 + width + 0.2, b, x2 - width - 0.2, e)
        c.cuts("licon", inner[0] + 0.12, inner[1] + 0.12, inner[2] - 0.12, inner[3] - 0.12)
        c.cuts("mcon", inner[0] + 0.06, inner[1] + 0.06, inner[2] - 0.06, inner[3] - 0.06)
    return metal


def standalone(draw, path):
    """A block drawn labelled as its own top cell, for a block-level DRC and LVS run."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell, _ = draw(layout, labelled=True)
    write(layout, cell, path)
