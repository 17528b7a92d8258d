import sys

import klayout.db as db

from sky130 import Canvas, dbu_box, standalone

CS_FINGERS = 40
CG_FINGERS = 40           # two rows
ST_FINGERS = 100          # two rows
PITCH = 0.45
SD = 0.30                 # source and drain strip
FINGER = 2.0              # common source, the mirror's unit
WIDE = 5.0                # cascode and steering device, one width so that their split holds
BAR = 0.35                # gate bar, 0.30 off the diff
SLOTS = 14                # licons a full wide strip holds
SLOT_PITCH = (WIDE - 0.3) / (SLOTS - 1)
DRAIN_LICONS = 10         # wide strips, each contacted from its own end
SOURCE_LICONS = 10
BUS_IN = 0.75             # wide-strip buses reach this far in over the diff: two vias a pad
PAD = 0.85                # two mcons and two vias
COLUMN = 1.5              # half the drain and VDD columns' width: 8.4 mA of met1 and met2

HALF = 33.5               # the MIM's 32 um plus its plate and 0.5 clear each side
W = 2 * HALF              # cascode half, steering half
H = 42.8                  # 0.5 clear north of the plate's tabs
XC = HALF / 2
XS = HALF + XC            # steering half's centre

# damping resistor, in two halves: two licon rows a head, about 8 ohm with its contacts
RD_W = 17.5
RD_L = 0.8
# feed resistor: rcon 254.8 + l x 230.05 ohm = 1.2 kohm
RF_L = 4.11
RF_W = 1.41
RF_HEAD = 2.08

CAPM = (0.75, 6.5, 32.75, 38.5)
BANDS = 38.2              # met1 crossings from here over the VCAS and VST bands
STACKS = 41.4             # stacks up from the crossings


def insert(c, layer, region):
    c.cell.shapes(c.index[layer]).insert(region)


def box(x1, y1, x2, y2):
    return db.Region(dbu_box(x1, y1, x2, y2).to_itype(0.001))


def fingers(c, x0, y0, n, active, south_bar=True, north_bar=True, width=FINGER):
    # diff, its implant and n poly fingers; the active ones joined by gate bars with a licon each, the others
    # (dummies) stopping short of the south bar; with a bar off, fingers reach 0.30 past the diff to a
    # neighbour's bar. returns the diff's right edge
    right = x0 + n * PITCH + SD
    c.rect("diff", x0, y0, right, y0 + width)
    c.rect("nsdm", x0 - 0.135, y0 - 0.135, right + 0.135, y0 + width + 0.135)
    first = x0 + active[0] * PITCH + SD
    last = x0 + active[-1] * PITCH + SD + 0.15
    south = y0 - 0.30 - BAR
    north = y0 + width + 0.30
    for g in range(n):
        x = x0 + g * PITCH + SD
        bottom = (south if south_bar else y0 - 0.30) if g in active else y0 - 0.13
        top = north + BAR if north_bar else y0 + width + 0.30
        c.rect("poly", x, bottom, x + 0.15, top)
    for yb, on in ((south, south_bar), (north, north_bar)):
        if not on:
            continue
        c.rect("poly", first - 0.06, yb, last + 0.06, yb + BAR)
        for g in active:
            xc = x0 + g * PITCH + SD + 0.075
            c.rect("licon", xc - 0.085, yb + 0.09, xc + 0.085, yb + 0.26)
        c.rect("li", first - 0.01, yb + 0.01, last + 0.01, yb + 0.34)
        c.cuts("mcon", first - 0.01, yb + 0.01, last + 0.01, yb + 0.34)
        c.rect("npc", x0, yb - 0.01, right, yb + BAR + 0.01)
    return right


def cs_row(c, x0, y0, nets):
    # nets[k]: the half, low or high, whose met2 strip k reaches; a dummy finger at each end
    n = len(nets) - 1
    right = fingers(c, x0, y0, n, range(1, n - 1))
    north = y0 + FINGER + 0.30
    # dummy gates tied to their outer strips through li, under the gate line
    for g, side in ((0, -1), (n - 1, 1)):
        x = x0 + g * PITCH + SD
        pad = (x - 0.17, x + 0.15) if side < 0 else (x, x + 0.32)
        cut = (x - 0.12, x + 0.05) if side < 0 else (x + 0.1, x + 0.27)
        c.rect("poly", pad[0], north, pad[1], north + BAR)
        c.rect("licon", cut[0], north + 0.09, cut[1], north + 0.26)
        c.rect("li", cut[0], north + 0.01, cut[1], north + 0.34)
        xs = x0 + (0 if side < 0 else n) * PITCH
        c.rect("li", xs + 0.035, y0 + FINGER, xs + 0.265, north + 0.34)
    for k, net in enumerate(nets):
        xs = x0 + k * PITCH
        c.cuts("licon", xs + 0.065, y0 + 0.06, xs + 0.235, y0 + FINGER - 0.06)
        c.rect("li", xs + 0.065, y0 - 0.015, xs + 0.235, y0 + FINGER + 0.015)
        c.cuts("mcon", xs + 0.065, y0 + 0.05, xs + 0.235, y0 + FINGER - 0.05)
        c.rect("met1", xs, y0 + 0.05, xs + SD, y0 + FINGER - 0.05)
        # vias kept off the middle so that the ground and mid buses stand 0.6 apart
        lo, hi = (y0 + 0.14, y0 + 0.65) if net == "low" else (y0 + 1.35, y0 + 1.86)
        c.cuts("via", xs + 0.075, lo, xs + 0.225, hi)
    return right


def cascode_row(c, x0, y0, n, drain_north, south_bar=True, bare=(0, 0)):
    # drain and source strips contacted from opposite ends of the finger: their li then faces along 2 um of
    # the 5, which keeps the coupling across the cascode low, and no strip runs more than 1.3 um of diffusion
    # past its last licon. each strip's met1 pad and via sit at its contacted end, under its own bus.
    # bare: no source via whose cut falls in this x range
    right = fingers(c, x0, y0, n, range(n), south_bar=south_bar, width=WIDE)
    c.rect("lvtn", x0 - 0.18, y0 - 0.18, right + 0.18, y0 + WIDE + 0.18)
    for k in range(n + 1):
        xs = x0 + k * PITCH
        drain = k % 2 == 1
        north_end = drain == drain_north
        count = DRAIN_LICONS if drain else SOURCE_LICONS
        slots = range(SLOTS - count, SLOTS) if north_end else range(count)
        for i in slots:
            y = y0 + 0.065 + i * SLOT_PITCH
            c.rect("licon", xs + 0.065, y, xs + 0.235, y + 0.17)
        lo = max(y0 + 0.065 + slots[0] * SLOT_PITCH - 0.08, y0 - 0.015)
        hi = min(y0 + 0.065 + slots[-1] * SLOT_PITCH + 0.25, y0 + WIDE + 0.015)
        c.rect("li", xs + 0.065, lo, xs + 0.235, hi)
        m1, m2 = (y0 + WIDE - 0.05 - PAD, y0 + WIDE - 0.05) if north_end else (y0 + 0.05, y0 + 0.05 + PAD)
        c.cuts("mcon", xs + 0.065, m1 + 0.03, xs + 0.235, m2 - 0.03)
        c.rect("met1", xs, m1, xs + SD, m2)
        v1, v2 = (y0 + WIDE - BUS_IN + 0.055, m2 - 0.085) if north_end else (m1 + 0.085, y0 + BUS_IN - 0.055)
        if drain or not bare[0] < xs + 0.28 < bare[1] + 0.26:
            c.cuts("via", xs + 0.075, v1, xs + 0.225, v2)
    return right


def gate_line(c, x1, x2, yb):
    c.rect("met1", x1, yb, x2, yb + BAR)


def tap(c, x1, y1, x2, y2, cut):
    c.rect("tap", x1, y1, x2, y2)
    c.rect("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    c.cuts("licon", *cut)
    c.rect("li", x1, y1, x2, y2)


def generic_resistor(c, x1, x2, y, length):
    # current along y; returns the low and high heads' met1
    head = 0.08 + 0.51 + 0.15
    top = y + 2 * head + length
    c.rect("poly", x1, y, x2, top)
    c.rect("poly_res", x1, y + head, x2, y + head + length)
    heads = []
    for lo in (y + 0.08, top - 0.08 - 0.51):
        hi = lo + 0.51
        c.cuts("licon", x1 + 0.08, lo, x2 - 0.08, hi)
        c.rect("npc", x1 - 0.1, lo - 0.1, x2 + 0.1, hi + 0.1)
        c.rect("li", x1, lo - 0.08, x2, hi + 0.08)
        c.cuts("mcon", x1 + 0.06, lo - 0.08, x2 - 0.06, hi + 0.08)
        heads.append(c.rect("met1", x1, lo - 0.08, x2, hi + 0.08))
    return heads


def high_po_resistor(c, x, y):
    # res_high_po_1p41 along x; returns the west and east heads' met1
    length = RF_L + 2 * RF_HEAD
    c.rect("poly", x, y, x + length, y + RF_W)
    c.rect("poly_res", x + RF_HEAD, y, x + RF_HEAD + RF_L, y + RF_W)
    c.rect("rpm", x - 0.2, y - 0.2, x + length + 0.2, y + RF_W + 0.2)
    c.rect("psdm", x - 0.2, y - 0.2, x + length + 0.2, y + RF_W + 0.2)
    c.rect("npc", x - 0.095, y - 0.095, x + length + 0.095, y + RF_W + 0.095)
    heads = []
    for x1 in (x + 0.08, x + length - 2.08):
        for k in range(2):
            ys = y + 0.255 + k * 0.71
            c.rect("licon", x1, ys, x1 + 2.0, ys + 0.19)
        c.rect("li", x1 - 0.08, y + 0.175, x1 + 2.08, y + RF_W - 0.175)
        c.cuts("mcon", x1 - 0.08, y + 0.175, x1 + 2.08, y + RF_W - 0.175)
        c.rect("met1", x1 - 0.08, y + 0.115, x1 + 2.08, y + RF_W - 0.115)
        heads.append((x1 - 0.08, y + 0.115, x1 + 2.08, y + RF_W - 0.115))
    return heads


def damping(c, xc, islands, fingers):
    # damping resistor: two halves beside xc, under the band's north edge; their ground heads via up into the
    # band, their damp heads into met2 islands under the bottom plate's south extension, ground fingers between
    for x1 in (xc - 0.75 - 0.3 - RD_W / 2, xc + 0.75 + 0.3):
        x2 = x1 + RD_W / 2
        low, high = generic_resistor(c, x1, x2, 3.21, RD_L)
        c.cuts("via", low.left + 0.06, low.bottom + 0.085, low.right - 0.06, low.top - 0.085)
        count = int((RD_W / 2 - 1.2) / 3.0) + 1
        start = (x1 + x2) / 2 - (count * 1.2 + (count - 1) * 1.8) / 2
        for k in range(count):
            i1 = start + k * 3.0
            islands += box(i1, 4.8, i1 + 1.2, 6.45)
            c.cuts("via2", i1 + 0.1, 5.75, i1 + 1.1, 6.35)
            c.cuts("via", i1 + 0.06, high.bottom + 0.085, i1 + 1.14, high.top - 0.085)
            if k:
                fingers.append(i1 - 0.9)


def mim(c, x0):
    # capm in a met3 bottom plate that reaches south over the damp islands; returns the met4 top plate
    x1, y1, x2, y2 = CAPM
    x1, x2 = x1 + x0, x2 + x0
    c.rect("capm", x1, y1, x2, y2)
    c.rect("met3", x1 - 0.14, 5.65, x2 + 0.14, y2 + 0.14)
    c.cuts("via3", x1 + 0.265, y1 + 0.265, x2 - 0.265, y2 - 0.265)
    return c.rect("met4", x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2)


def ring(c, x1, x2, y1, y2, between=()):
    # substrate ties around a half's transistors
    for y in (y1, y2) + tuple(between):
        tap(c, x1, y, x2, y + 0.3, (x1 + 0.6, y, x2 - 0.6, y + 0.3))
    for x in (x1, x2 - 0.3):
        tap(c, x, y1, x + 0.3, y2 + 0.3, (x, y1 + 0.12, x + 0.3, y2 + 0.18))


def jumper(c, x0, y0, n, gap, north):
    # a row's sources under a column's gap join their neighbours on met1
    near = [x0 + k * PITCH for k in range(0, n + 1, 2) if gap[0] < x0 + k * PITCH + 0.28 < gap[1] + 0.26]
    y1, y2 = (y0 + WIDE - BUS_IN, y0 + WIDE - 0.05) if north else (y0 + 0.05, y0 + BUS_IN)
    x1, x2 = near[0] - PITCH * 6, near[-1] + PITCH * 6 + SD
    c.rect("met1", x1, y1, x2, y2)
    # and the jumper's own vias into the source bus, between the pads outside the gap
    for k in range(1, n + 1, 2):
        xs = x0 + k * PITCH
        if x1 < xs and xs + SD < x2 and not gap[0] - 0.3 < xs + 0.15 < gap[1] + 0.3:
            c.cuts("via", xs + 0.075, y1 + 0.055 + 0.03, xs + 0.225, y2 - 0.085)


def crossing(c, x1, x2, top):
    # over the VCAS and VST bands on met1, then up
    c.rect("met1", x1, BANDS, x2, STACKS)
    c.via_stack("met1", top, x1, STACKS, x2, STACKS + 0.9)


def draw(layout, labelled=False):
    c = Canvas(layout, "towba_cell")
    pins = {}

    # gate: met4 pin on the south edge, down to met1 below the ground band
    c.via_stack("met1", "met4", XC - 1.5, 0.4, XC + 1.5, 1.2)
    pins["G"] = [("met4", c.rect("met4", XC - 1.5, 0.0, XC + 1.5, 1.2))]
    gate_column = (XC - 0.75, XC + 0.75)

    # ground: met2 band and met5 strap joined by stacks
    band = c.rect("met2", 0, 1.5, W, 4.5)
    c.via_stack("met2", "met5", 0.5, 1.65, W - 0.5, 4.45)
    strap = c.rect("met5", 0, 1.3, W, 10.3)
    pins["VSS"] = [("met2", band), ("met5", strap)]

    # damping resistors of both gates, XRD beside the gate column and XRDS the same under the steering half
    islands = db.Region()
    fingers = []
    damping(c, XC, islands, fingers)
    damping(c, XS, islands, fingers)
    insert(c, "met2", islands)

    # common source, its gate fed at both bars through a met1 ring
    x0c = XC - (CS_FINGERS + 2) * PITCH / 2 - SD / 2
    y0c = 8.0
    nets = ["low"] + ["low" if k % 2 else "high" for k in range(1, CS_FINGERS + 2)] + ["low"]
    xr = cs_row(c, x0c, y0c, nets)
    ring_cs = (x0c - 0.7, xr + 0.7)
    for yb in (y0c - 0.65, y0c + FINGER + 0.3):
        gate_line(c, ring_cs[0], ring_cs[1], yb)
    c.rect("met1", ring_cs[0], y0c - 0.65, ring_cs[0] + 0.4, y0c + FINGER + 0.65)
    c.rect("met1", ring_cs[1] - 0.4, y0c - 0.65, ring_cs[1], y0c + FINGER + 0.65)
    c.rect("met1", gate_column[0], 0.4, gate_column[1], y0c - 0.3)
    column = (XC - COLUMN, XC + COLUMN)

    # ground: the band, fingers between the islands, the source half of the CS; under the steering half the
    # fingers only reach its ring
    ty1 = y0c - 1.4
    ground = box(x0c, 4.5, xr, y0c + 0.715) + box(XS - XC + x0c, 4.5, XS - XC + xr, ty1 + 0.5)
    insert(c, "met2", ground - islands.sized(300))

    # cascode: two rows of 20 sharing the middle gate bar, drains facing it and sources the outer bars, so that
    # no drain metal runs beside mid metal but a row's two buses, 3.5 apart
    half = CG_FINGERS // 2
    x0a = XC - (half * PITCH + SD) / 2
    y0a = y0c + 4.3
    y0b = y0a + WIDE + 0.95
    top = y0b + WIDE
    gap = (column[0] - 0.5, column[1] + 0.5)       # the drain column passes the upper row's source bus
    xa = cascode_row(c, x0a, y0a, half, drain_north=True)
    cascode_row(c, x0a, y0b, half, drain_north=False, south_bar=False, bare=gap)
    cg = (x0a - 0.7, xa + 0.7)
    for yb in (y0a - 0.65, y0a + WIDE + 0.3, top + 0.3):
        gate_line(c, cg[0], cg[1], yb)
    c.rect("met1", cg[0], y0a - 0.65, cg[0] + 0.4, top + 0.65)
    c.rect("met1", cg[1] - 0.4, y0a - 0.65, cg[1], top + 0.65)

    # steering device: two rows of 50 under the second MIM, level with the cascode's, drawn the same way
    per_row = ST_FINGERS // 2
    x0s = XS - (per_row * PITCH + SD) / 2
    vcolumn = (XS - COLUMN, XS + COLUMN)
    vgap = (vcolumn[0] - 0.5, vcolumn[1] + 0.5)   # the VDD column passes the upper row's source bus
    xsr = cascode_row(c, x0s, y0a, per_row, drain_north=True)
    cascode_row(c, x0s, y0b, per_row, drain_north=False, south_bar=False, bare=vgap)
    jumper(c, x0s, y0b, per_row, vgap, north=True)
    sg = (x0s - 0.7, xsr + 0.7)
    for yb in (y0a - 0.65, y0a + WIDE + 0.3, top + 0.3):
        gate_line(c, sg[0], sg[1], yb)
    c.rect("met1", sg[0], y0a - 0.65, sg[0] + 0.4, top + 0.65)
    c.rect("met1", sg[1] - 0.4, y0a - 0.65, sg[1], top + 0.65)

    # mid: the CS drains to the lower row's sources, and up both sides to the upper row's sources
    west = (cg[0], cg[0] + 0.7)
    east = (cg[1] - 0.7, cg[1])
    mid = box(x0c, y0c + 1.295, xr, y0a - 0.8)
    mid += box(west[0], y0a - 0.8, east[1], y0a + BUS_IN)
    mid += box(west[0], y0a - 0.8, west[1], top)
    mid += box(east[0], y0a - 0.8, east[1], top)
    mid += box(west[0], top - BUS_IN, gap[0], top)
    mid += box(gap[1], top - BUS_IN, east[1], top)
    # on to the steering device at both source levels of the cascode, and up its sides
    mid += box(east[0], y0a - 0.8, sg[1], y0a + BUS_IN)
    mid += box(east[0], top - BUS_IN, sg[0] + 0.7, top)
    for x1, x2 in ((sg[0], sg[0] + 0.7), (sg[1] - 0.7, sg[1])):
        mid += box(x1, y0a - 0.8, x2, top)
    mid += box(sg[0], top - BUS_IN, vgap[0], top)
    mid += box(vgap[1], top - BUS_IN, sg[1], top)
    insert(c, "met2", mid)
    pins["MID"] = [("met2", dbu_box(x0c, y0c + 1.295, xr, y0a - 0.8))]
    jumper(c, x0a, y0b, half, gap, north=True)

    # drain: one bus over both rows' drain pads and the middle bar between them, and the column that takes
    # it north
    drain = box(x0a + 0.47, y0a + WIDE - BUS_IN, xa - 0.47, y0b + BUS_IN)
    drain += box(column[0], y0a + WIDE - BUS_IN, column[1], BANDS)
    insert(c, "met2", drain)

    # VDD: the steering drains the same way
    vdd = box(vcolumn[0], y0a + WIDE - BUS_IN, vcolumn[1], BANDS)
    vdd += box(x0s + 0.47, y0a + WIDE - BUS_IN, xsr - 0.47, y0b + BUS_IN)
    insert(c, "met2", vdd)

    # substrate ties around each half's transistors, tied to the ground fingers
    ty2 = top + 1.0
    ring(c, 1.0, HALF - 1.0, ty1, ty2, between=[y0a - 1.3])
    ring(c, HALF + 1.0, W - 1.0, ty1, ty2)
    for xm in fingers:
        x1 = xm - 0.4
        c.cuts("mcon", x1, ty1, x1 + 0.8, ty1 + 0.3)
        c.rect("met1", x1, ty1 - 0.05, x1 + 0.8, ty1 + 0.35)
        c.cuts("via", x1 + 0.06, ty1 - 0.05 + 0.085, x1 + 0.74, ty1 + 0.35 - 0.085)

    # cascode gate: a trunk up each side to a tab of the top plate, the feed resistor beside the west one
    trunk = (cg[0] - 2.5, cg[0] + 0.4)          # under 3 um: no wide-metal spacing
    trunk_east = (cg[1] - 0.4, cg[1] + 2.5)
    c.via_stack("met1", "met2", trunk[0], top + 0.3, trunk[1], BANDS)
    c.via_stack("met1", "met2", trunk_east[0], top + 0.4, trunk_east[1], BANDS)
    c.rect("met1", trunk[0], top + 0.3, trunk_east[1], top + 0.65)
    rf = high_po_resistor(c, 6.0, 35.0)
    c.rect("met1", trunk[0], rf[0][1], rf[0][2], rf[0][3])
    x1, y1, x2, y2 = rf[1]
    c.cuts("via", x1 + 0.06, y1 + 0.085, x2 - 0.06, y2 - 0.085)
    c.rect("met2", x1, y1, x2, 38.5)

    # steering gate: the same, its feed from the VST band crossing the VCAS band on met1
    top_s = top + 0.3
    trunk_s = (sg[0] - 2.5, sg[0] + 0.4)
    trunk_s_east = (sg[1] - 0.4, sg[1] + 2.5)
    for x1, x2 in (trunk_s, trunk_s_east):
        c.via_stack("met1", "met2", x1, top_s, x2, BANDS)
    c.rect("met1", trunk_s[0], top_s, trunk_s_east[1], top_s + 0.35)
    rfs = high_po_resistor(c, HALF + 6.0, 35.0)
    c.rect("met1", trunk_s[0], rfs[0][1], rfs[0][2], rfs[0][3])
    x1, y1, x2, y2 = rfs[1]
    c.rect("met1", x1, y1, x2, 41.0)
    c.cuts("via", x1 + 0.06, 40.035, x2 - 0.06, 40.915)

    # vcas and vst bands under the plates' north edge; gates, drain and VDD cross them on met1
    vcas = c.rect("met2", 0, 38.5, W, 39.55)
    vst = c.rect("met2", 0, 39.95, W, 41.0)
    pins["VCAS"] = [("met2", vcas)]
    pins["VST"] = [("met2", vst)]
    for one in (column, vcolumn):
        c.via_stack("met1", "met2", one[0], BANDS - 2.0, one[1], BANDS)
    for x1, x2 in (trunk, trunk_east, trunk_s, trunk_s_east):
        crossing(c, x1, x2, "met4")
        c.rect("met4", x1, CAPM[3] - 0.2, x2, STACKS + 0.9)
    c.rect("met1", column[0], BANDS, column[1], STACKS)
    c.via_stack("met1", "met4", XC - 1.5, STACKS, XC + 1.5, H)
    pins["D"] = [("met4", c.rect("met4", XC - 1.5, STACKS, XC + 1.5, H))]
    c.rect("met1", vcolumn[0], BANDS, vcolumn[1], STACKS)
    c.via_stack("met1", "met3", XS - 1.5, STACKS, XS + 1.5, H)
    pins["VDD"] = [("met3", c.rect("met3", XS - 1.5, STACKS, XS + 1.5, H))]

    # the two MIMs
    pins["CG"] = [("met4", mim(c, 0.0))]
    pins["SG"] = [("met4", mim(c, HALF))]

    if labelled:
        c.label("met4", "G", XC, 0.6)
        c.label("met4", "D", XC, H - 0.5)
        c.label("met2", "VSS", 1.0, 3.0)
        c.label("met2", "VCAS", 1.0, 39.0)
        c.label("met2", "VST", 1.0, 40.5)
        c.label("met3", "VDD", XS, H - 0.5)
        c.label("met2", "MID", XC, y0c + 3.0)
    return c.cell, pins


if __name__ == "__main__":
    standalone(draw, sys.argv[1])
