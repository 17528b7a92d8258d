import sys

import klayout.db as db

from sky130 import Canvas, write

EDGE = 1.0          # bottom plate met3 past the capm, where BOT is reached
PLATE_IN = 0.2      # met4 top plate inside the capm
CAPM_VIA3 = 0.14    # capm around via3
MET4_VIA3 = 0.065   # met4 around via3
MET5_MIN = 2.0     # met5 at least 1.6 wide and 4 um2


def draw(layout, name, w, l, labelled=False, met5=False):
    """One cap_mim_m3_1 of w x l um: TOP on the met4 plate (and met5 if asked), BOT on the met3 margin."""
    c = Canvas(layout, name)
    width, height = w + 2 * EDGE, l + 2 * EDGE
    c.rect("met3", 0, 0, width, height)
    c.rect("capm", EDGE, EDGE, EDGE + w, EDGE + l)
    top = c.rect("met4", EDGE + PLATE_IN, EDGE + PLATE_IN, EDGE + w - PLATE_IN, EDGE + l - PLATE_IN)
    inset = max(CAPM_VIA3, PLATE_IN + MET4_VIA3)
    x1, y1, x2, y2 = EDGE + inset, EDGE + inset, EDGE + w - inset, EDGE + l - inset
    pins = {"TOP": [("met4", top)],
            "BOT": [("met3", db.DBox(0, 0, EDGE, height)), ("met3", db.DBox(width - EDGE, 0, width, height)),
                    ("met3", db.DBox(0, 0, width, EDGE)), ("met3", db.DBox(0, height - EDGE, width, height))]}
    if not met5:
        c.cuts("via3", x1, y1, x2, y2)
    else:
        # Magic reads a via4 stacked on the MIM's via3 as a broken contact, so they take turns in columns
        x, stripes = x1, 0
        while x + 2.3 <= top.right - 0.31 + 1e-9:
            c.cuts("via3", x, y1, x + 1.2, y2)
            c.cuts("via4", x + 1.5, top.bottom + 0.31, x + 2.3, top.top - 0.31)
            x, stripes = x + 2.6, stripes + 1
        if x + 1.2 <= x2:
            c.cuts("via3", x, y1, x + 1.2, y2)
        if not stripes or top.height() < MET5_MIN:
            raise ValueError("too small a plate for met5")
        pins["TOP"].append(("met5", c.rect("met5", top.left, top.bottom, top.right, top.top)))
    if labelled:
        c.label("met4", "TOP", top.center().x, top.center().y)
        c.label("met3", "BOT", EDGE / 2, height / 2)
    return c.cell, pins


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    w, l = (float(v) for v in sys.argv[2:4]) if len(sys.argv) > 3 else (100.0, 100.0)
    cell, _ = draw(layout, sys.argv[4] if len(sys.argv) > 4 else "towba_decap", w, l, labelled=True)
    write(layout, cell, sys.argv[1])
