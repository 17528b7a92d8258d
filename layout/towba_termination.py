import sys

from sky130 import Canvas, standalone, tap_ring

STRIPS = 4          # 400 ohm each, 100 ohm in parallel
DUMMIES = 1         # each side, both ends on VSS
W = 2.85            # kit width of res_high_po_2p85
L = 2.27            # marker length
HEAD = 2.08
SLOT = (0.19, 2.0)  # poly contact slots, 0.71 apart, 0.08 from the poly's end
SLOT_PITCH = 0.71
GAP = 0.5           # between strips
TAP = 0.5           # ring width
TAP_GAP = 0.6       # ring to poly; 0.40 failed poly.9


def strip(c, x, y):
    """One resistor strip from (x, y) up; returns its head boxes (bottom, top)."""
    length = 2 * HEAD + L
    c.rect("poly", x, y, x + W, y + length)
    c.rect("poly_res", x, y + HEAD, x + W, y + HEAD + L)
    heads = []
    for bottom in (y, y + HEAD + L):
        heads.append(c.rect("li", x, bottom, x + W, bottom + HEAD))
        c.rect("met1", x, bottom, x + W, bottom + HEAD)
        c.cuts("mcon", x + 0.06, bottom + 0.06, x + W - 0.06, bottom + HEAD - 0.06)
    slots = int((W - 0.5 - SLOT[0]) / SLOT_PITCH + 1e-9) + 1
    first = x + (W - (slots - 1) * SLOT_PITCH - SLOT[0]) / 2
    for k in range(slots):
        sx = first + k * SLOT_PITCH
        c.rect("licon", sx, y + 0.08, sx + SLOT[0], y + 0.08 + SLOT[1])
        c.rect("licon", sx, y + length - 0.08 - SLOT[1], sx + SLOT[0], y + length - 0.08)
    return heads


def draw(layout, labelled=False):
    """Four res_high_po strips in parallel between A (top ends) and B (bottom ends), in a p-tap ring on VSS."""
    c = Canvas(layout, "towba_termination")
    count = STRIPS + 2 * DUMMIES
    pitch = W + GAP
    x0 = y0 = 0.125 + TAP + TAP_GAP
    length = 2 * HEAD + L
    width = 2 * x0 + count * W + (count - 1) * GAP
    height = 2 * y0 + length
    ring = tap_ring(c, 0.125, 0.125, width - 0.125, height - 0.125, TAP, "psdm")
    c.rect("psdm", 0, 0, width, height)
    c.rect("rpm", x0 - 0.2, y0 - 0.2, width - x0 + 0.2, height - y0 + 0.2)
    c.rect("npc", x0 - 0.095, y0 - 0.095, width - x0 + 0.095, height - y0 + 0.095)
    heads = [strip(c, x0 + k * pitch, y0) for k in range(count)]
    # dummies: both heads on the ring
    for k in list(range(DUMMIES)) + list(range(count - DUMMIES, count)):
        for head in heads[k]:
            side = ring[0] if k < DUMMIES else ring[2]
            c.rect("met1", min(side.left, head.left), head.bottom, max(side.right, head.right), head.top)
    live = heads[DUMMIES:count - DUMMIES]
    left, right = live[0][0].left, live[-1][0].right
    pins = {"VSS": [("met1", box) for box in ring]}
    for name, end, edge in (("B", 0, 0.0), ("A", 1, height)):
        head = live[0][end]
        c.rect("met1", left, head.bottom, right, head.top)
        for one in live:
            c.cuts("via", one[end].left + 0.1, head.bottom + 0.1, one[end].right - 0.1, head.top - 0.1)
        bar = c.rect("met2", left, min(edge, head.bottom), right, max(edge, head.top))
        pins[name] = [("met2", bar)]
    # VSS also on met2 down the ring's sides
    for side in (ring[0], ring[2]):
        pins["VSS"].append(("met2", c.rect("met2", side.left, side.bottom, side.right, side.top)))
        c.cuts("via", side.left + 0.1, side.bottom + 0.1, side.right - 0.1, side.top - 0.1)
    if labelled:
        for name in ("A", "B"):
            box = pins[name][0][1]
            c.label("met2", name, box.center().x, box.center().y)
        c.label("met1", "VSS", ring[0].center().x, ring[0].center().y)
    return c.cell, pins


if __name__ == "__main__":
    standalone(draw, sys.argv[1])
