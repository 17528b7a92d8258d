import sys

import klayout.db as db

from sky130 import Canvas, standalone, tap_ring

# replica XMR (R): the cells' 2 um finger; its cascode XMRC (C) and steering device XMRS (M): low-vt 2 um fingers
# power-down: the inverter XMIN (I) and XMIP (P), the pull-down XMPR (D) and the divider's cut XMS (S)
R_FINGERS = 8
C_FINGERS = 28
M_FINGERS = 70
S_FINGERS = 40
V_FINGERS = 40
N_W = 2.0
DEVICES = {"R": ("X", "IREF", "VSS"), "C": ("IREF", "VCAS", "X"), "M": ("IREF", "VST", "X"),  # drain, gate, source
           "I": ("OFF", "EN", "VSS"), "D": ("IREF", "OFF", "VSS"),
           "S": ("DIVIDER", "OFF", "VDD"), "P": ("OFF", "EN", "VDD"),
           # steering gate: the NAND XGN1, XGN2 (A, B), XGP1, XGP2 (G, E); the inverter XSN, XSP (N, Q); the
           # follower's pair XOP1, XOP2 (1, 2), mirror XOP3, XOP4 (3, 4), tail switch XOS (O) and upper cut XOC (V);
           # the pull-down XPD (Z)
           "A": ("HOLD", "GLO", "GS"), "B": ("GS", "EN", "VSS"), "G": ("HOLD", "GLO", "VDD"),
           "E": ("HOLD", "EN", "VDD"), "N": ("STEER", "HOLD", "VSS"), "Q": ("STEER", "HOLD", "VDD"),
           "1": ("D1", "VCAS", "TAIL"), "2": ("VST", "VST", "TAIL"), "3": ("D1", "D1", "VDDO"),
           "4": ("VST", "D1", "VDDO"), "O": ("TSW", "STEER", "VSS"), "V": ("VDDO", "HOLD", "VDD"),
           "Z": ("VST", "HOLD", "VSS")}
# bottom to top: kind, gate length, islands and, if not N_W, the finger's width; a row may hold several islands
# XMRS over three rows, 14 beside XMRC and 28 in each of two more, and the follower's pair over two; a p-tap
# strip on VSS above the replica's rows, so that no n diffusion in the middle of the bias lies 15 um or more
# from a p-tap (LU.2)
ROWS = [("n", 0.15, ["R" * R_FINGERS]), ("lvt", 0.15, ["C" * C_FINGERS + "M" * 14]),
        ("lvt", 0.15, ["M" * 28]), ("lvt", 0.15, ["M" * (M_FINGERS - 42)]), ("ptap",),
        ("n", 1.0, ["I", "D", "B"]), ("n", 1.0, ["A", "N"]), ("n", 1.0, ["1" * 5 + "2" * 4]),
        ("n", 1.0, ["1" * 4 + "2" * 4]), ("n", 1.0, ["OO"]),
        ("n", 6.0, ["Z"], 1.0),
        ("p", 0.35, ["S" * S_FINGERS, "P"]), ("p", 0.35, ["V" * V_FINGERS, "Q"]), ("p", 0.35, ["GE"]),
        ("plvt", 1.0, ["3" * 8 + "4" * 8], 4.0)]
# res_high_po banks, bottom to top: kit width, dummy strips each side, and the resistors in series along the
# bank as segment length, segments and ends; the strips of a bank are joined at alternate ends
# XRA and XRB in near-equal strips, so that their ratio rests on counts
BANKS = [(5.73, 0, [(0.8, 1, ("IREF", "VB"))]),             # XRVB
         (0.35, 1, [(8.5, 6, ("IREF", "VCAS")),             # XRA, 51 um
                    (8.425, 4, ("VCAS", "DIVIDER"))]),      # XRB, 33.7 um
         (0.35, 1, [(2.35, 2, ("TAIL", "TSW"))])]           # XRT, 4.7 um
# met3 spines, left to right after the inner nets; VCAS last, so that its met2 band to the right-hand cells
# crosses no other net's track
PINS = ["IREF", "GLO", "EN", "DIVIDER", "VB", "VDD", "VST", "VCAS"]
UP = ["VB", "VDD", "VST", "VCAS"]                                # up to the top edge
DOWN = ["IREF", "GLO", "EN", "DIVIDER", "VB", "VST", "VCAS"]     # down to the bottom edge
PROBED = ["OFF", "HOLD"]                                         # inner nets whose spines the core labels

SD = 0.30           # source and drain strips
BAR = (0.30, 0.70)  # gate bar, from the diff's edge
ISLAND_GAP = 1.0
ROW_GAP = 0.8
RES_GAP = 1.4       # rpm apart by 0.84 or more
STRIP_GAP = 0.4     # strips of a bank, under one rpm
RING = 0.5
CLEAR = 1.0         # ring to its contents
WELL = 0.5          # nwell past the pfet diff and its tap
TAP_GAP = 0.4       # top gate bar to the n-tap
TAP_H = 0.6
PTAP_W = 20.0      # the p-tap strip's least length
SPINE_W, SPINE_GAP = 0.6, 0.6
# the reference's 1.15 mA crosses from each track to its spine through three via2 cuts, 1.44 mA
WIDE_SPINES = {"IREF": 1.4, "X": 1.4}
HEAD, SLOT_PITCH = 2.08, 0.71


def island_nets(fingers):
    """Strip and gate nets of an island; neighbouring fingers share a strip, and a dummy at each end is tied
    on all three terminals to its end strip, so LVS drops it."""
    for start in (2, 0):
        strips = [DEVICES[fingers[0]][start]]
        for key in fingers:
            drain, _, source = DEVICES[key]
            if strips[-1] not in (drain, source):
                break
            strips.append(source if strips[-1] == drain else drain)
        else:
            gates = [DEVICES[key][1] for key in fingers]
            return [strips[0]] + strips + [strips[-1]], [strips[0]] + gates + [strips[-1]]
    raise ValueError(f"no strip order fits the fingers {fingers}")


def row(c, x, y, w, l, islands, kind, sink=None):
    """Islands of fingers side by side; returns the met2 tracks {net: [y1, y2, x_left]} and the row's right edge.
    sink (net, y) takes that net's strips down on met1 to y, past the bottom gate bars."""
    pitch = SD + l
    pad = max(l, 0.4)
    layouts = [island_nets(fingers) for fingers in islands]
    routed = []
    for strips, gates in layouts:
        for k, net in enumerate(gates):
            if not (strips[k] == net == strips[k + 1]) and net not in routed:
                routed.append(net)
    if len(routed) > 2:
        raise ValueError(f"more gate nets than sides: {routed}")
    side_of = dict(zip(routed, ("top", "bottom")))
    if sink and len(routed) > 1:
        raise ValueError("a row that sinks a net down has room for gate bars on top only")
    bar_y = {"top": (y + w + BAR[0], y + w + BAR[1]), "bottom": (y - BAR[1], y - BAR[0])}
    through = {net for net in routed if any(net in strips for strips, _ in layouts)}
    diff_nets = []
    for strips, _ in layouts:
        for net in strips:
            if net not in through and net not in diff_nets and (not sink or net != sink[0]):
                diff_nets.append(net)
    band = min(1.0, (w - 0.2 - 0.2 * (len(diff_nets) - 1)) / max(1, len(diff_nets)))
    tracks = {net: [y + 0.1 + k * (band + 0.2), y + 0.1 + k * (band + 0.2) + band, 1e9] for k, net in enumerate(diff_nets)}
    for net, side in side_of.items():
        tracks[net] = [*bar_y[side], 1e9]
    x0, bars = x, {"top": [], "bottom": []}
    for strips, gates in layouts:
        n = len(gates)
        c.rect("diff", x0, y, x0 + n * pitch + SD, y + w)
        strip_x = [x0 + k * pitch for k in range(n + 1)]
        sides = []
        for k, net in enumerate(gates):
            if net in side_of:
                sides.append(side_of[net])
            else:
                neighbour = gates[k + 1] if k == 0 else gates[k - 1]
                sides.append("bottom" if side_of.get(neighbour, "top") == "top" else "top")
        met1 = {}
        for k, net in enumerate(strips):
            sx = strip_x[k]
            c.rect("li", sx + 0.065, y - 0.015, sx + 0.235, y + w + 0.015)
            c.cuts("licon", sx + 0.065, y + 0.06, sx + 0.235, y + w - 0.06)
            c.cuts("mcon", sx + 0.065, y + 0.06, sx + 0.235, y + w - 0.06)
            lo, hi = y, y + w
            if sink and net == sink[0]:
                lo = sink[1]
            if net in through:
                lo, hi = (lo, bar_y["top"][1]) if side_of[net] == "top" else (bar_y["bottom"][0], hi)
            met1[k] = c.rect("met1", sx + 0.005, lo, sx + 0.295, hi)
            if net in diff_nets:
                y1, y2, _ = tracks[net]
                c.cuts("via", sx + 0.075, y1 + 0.085, sx + 0.225, y2 - 0.085)
                tracks[net][2] = min(tracks[net][2], sx - 0.2)
        k = 0
        while k < n:
            end = k
            while end + 1 < n and gates[end + 1] == gates[k] and sides[end + 1] == sides[k]:
                end += 1
            side, net = sides[k], gates[k]
            b1, b2 = bar_y[side]
            left, right = strip_x[k] + SD + l / 2 - pad / 2, strip_x[end] + SD + l / 2 + pad / 2
            for g in range(k, end + 1):
                gx = strip_x[g] + SD
                c.rect("poly", gx, b1 if side == "bottom" else y - 0.13, gx + l, b2 if side == "top" else y + w + 0.13)
            bar = c.rect("poly", left, b1, right, b2)
            c.cuts("licon", left + 0.08, b1, right - 0.08, b2)
            bars[side].append(bar)
            if net in side_of:
                c.rect("li", left, b1, right, b2)
                c.cuts("mcon", left + 0.06, b1, right - 0.06, b2)
                joined = [met1[s] for s in range(k, end + 2) if strips[s] == net]
                m1 = c.rect("met1", min([left] + [m.left for m in joined]), b1, max([right] + [m.right for m in joined]), b2)
                c.cuts("via", left + 0.085, b1 + 0.085, right - 0.085, b2 - 0.085)
                tracks[net][2] = min(tracks[net][2], m1.left)
            else:
                # a dummy: its pad joins the end strip's li
                s = k if k == 0 else k + 1
                sx = strip_x[s]
                c.rect("li", min(left, sx + 0.065), b1, max(right, sx + 0.235), b2)
                c.rect("li", sx + 0.065, min(b1, y), sx + 0.235, max(b2, y + w))
            k = end + 1
        x0 += n * pitch + SD + ISLAND_GAP
    right = x0 - ISLAND_GAP
    c.rect("psdm" if kind in ("p", "plvt") else "nsdm", x - 0.135, y - 0.135, right + 0.135, y + w + 0.135)
    if kind in ("lvt", "plvt"):
        c.rect("lvtn", x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)
    for side, found in bars.items():
        if found:
            b1, b2 = bar_y[side]
            c.rect("npc", min(b.left for b in found) - 0.1, b1 - 0.02, max(b.right for b in found) + 0.1, b2 + 0.02)
    return tracks, right


def bank(c, x, y, width, dummies, resistors):
    """res_high_po strips lying along x, stacked up from (x, y) under one implant, each resistor's segments
    in series with the next's: strip k enters at its right head if k is even, at its left if odd, and
    leaves at the other, where met1 joins it to the next strip. Returns the met2 tracks of the ends and
    junctions, the dummies' heads, the right edge and the top."""
    lengths = [length for length, segments, _ in resistors for _ in range(segments)]
    strips = [lengths[0]] * dummies + lengths + [lengths[-1]] * dummies
    pitch = width + STRIP_GAP
    heads = []
    for k, length in enumerate(strips):
        sy = y + k * pitch
        total = 2 * HEAD + length
        c.rect("poly", x, sy, x + total, sy + width)
        c.rect("poly_res", x + HEAD, sy, x + HEAD + length, sy + width)
        slots = int((width - 0.5 - 0.19) / SLOT_PITCH + 1e-9) + 1
        first = sy + (width - (slots - 1) * SLOT_PITCH - 0.19) / 2
        pair = []
        for side, hx in enumerate((x, x + HEAD + length)):
            for s in range(slots):
                ly = first + s * SLOT_PITCH
                c.rect("licon", hx + (0.08 if side == 0 else 0.0), ly, hx + HEAD - (0.0 if side == 0 else 0.08), ly + 0.19)
            c.rect("li", hx, sy, hx + HEAD, sy + width)
            c.cuts("mcon", hx + 0.06, sy + 0.06, hx + HEAD - 0.06, sy + width - 0.06)
            pair.append(c.rect("met1", hx, sy, hx + HEAD, sy + width))
        heads.append(pair)
    top = y + len(strips) * pitch - STRIP_GAP
    right = x + 2 * HEAD + max(strips)
    c.rect("rpm", x - 0.2, y - 0.2, right + 0.2, top + 0.2)
    c.rect("psdm", x - 0.2, y - 0.2, right + 0.2, top + 0.2)
    c.rect("npc", x - 0.095, y - 0.095, right + 0.095, top + 0.095)

    live = heads[dummies:len(heads) - dummies]
    enter = [(k + 1) % 2 for k in range(len(live))]   # the head each strip enters at: 0 left, 1 right
    for k in range(len(live) - 1):
        a, b = live[k][1 - enter[k]], live[k + 1][enter[k + 1]]
        c.rect("met1", min(a.left, b.left), a.bottom, max(a.right, b.right), b.top)
    # ends: the first strip's entry, the junctions between resistors, the last strip's exit
    taps, k = [(resistors[0][2][0], [live[0][enter[0]]])], 0
    for _, segments, (_, net) in resistors[:-1]:
        k += segments
        taps.append((net, [live[k - 1][1 - enter[k - 1]], live[k][enter[k]]]))
    taps.append((resistors[-1][2][1], [live[-1][1 - enter[-1]]]))
    tracks = []
    for n, (net, boxes) in enumerate(taps):
        head = boxes[0]
        y1, y2 = min(b.bottom for b in boxes), max(b.top for b in boxes)
        if len(live) == 1:
            # one strip: the left end's track runs above the right end's, over the right head
            band = max(0.4, min(2.0, (width - 0.6) / 2))
            y1, y2 = (y2 - 0.05 - band, y2 - 0.05) if n == 1 else (y1 + 0.05, y1 + 0.05 + band)
        c.cuts("via", head.left + 0.1, y1 + 0.085, head.right - 0.1, y2 - 0.085)
        tracks.append((net, y1, y2, head.left + 0.05))
    dummy_heads = heads[:dummies] + heads[len(heads) - dummies:]
    return tracks, dummy_heads, right, top


def tap_strip(c, x1, x2, y, implant):
    """A tap strip on its metal, from x1 to x2 above y: an n-tap in a well (implant nsdm) or a p-tap on the
    substrate (psdm); returns the met1."""
    c.rect("tap", x1, y, x2, y + TAP_H)
    c.rect(implant, x1 - 0.125, y - 0.125, x2 + 0.125, y + TAP_H + 0.125)
    c.rect("li", x1, y, x2, y + TAP_H)
    c.cuts("licon", x1 + 0.12, y + 0.12, x2 - 0.12, y + TAP_H - 0.12)
    c.cuts("mcon", x1 + 0.06, y + 0.06, x2 - 0.06, y + TAP_H - 0.06)
    return c.rect("met1", x1, y, x2, y + TAP_H)


def draw(layout, labelled=False):
    """The bias in a p-tap ring on VSS, the pfets in an n-well of their own on VDD, with a met3 spine at the right
    for each net that leaves a row or resistor. Pins: IREF, EN, DIVIDER, VB, VDD and VCAS on their met3 spines,
    which reach the top edge (VB, VDD, VCAS) or the bottom edge (the others, and VB and VCAS); OFF on its spine;
    VSS on met2 along the bottom edge."""
    c = Canvas(layout, "towba_bias")
    tracks, dummies, y, width, well = [], [], BAR[1], 0.0, None
    for k, (kind, *spec) in enumerate(ROWS):
        if kind == "ptap":
            tap = tap_strip(c, 0.0, max(width, PTAP_W), y - BAR[1] + TAP_GAP, "psdm")
            c.cuts("via", tap.left + 0.1, tap.bottom + 0.085, tap.right - 0.1, tap.top - 0.085)
            tracks.append(("VSS", tap.bottom, tap.top, tap.left))
            y = tap.top + TAP_GAP + BAR[1] + ROW_GAP
            continue
        l, islands, *finger = spec
        w = finger[0] if finger else N_W
        # the replica's sources go straight down to the ring, under the VSS pin
        found, right = row(c, 0.0, y, w, l, islands, kind, ("VSS", -CLEAR - RING / 2) if k == 0 else None)
        tracks += [(net, *band) for net, band in found.items()]
        width = max(width, right)
        top = y + w + BAR[1]
        if kind in ("p", "plvt"):
            tap_y = top + TAP_GAP
            tap = tap_strip(c, 0.0, right, tap_y, "nsdm")
            c.cuts("via", tap.left + 0.1, tap.bottom + 0.085, tap.right - 0.1, tap.top - 0.085)
            tracks.append(("VDD", tap.bottom, tap.top, tap.left))
            # one well for neighbouring rows
            c.rect("nwell", -WELL, y - WELL if well is None else well, right + WELL, tap.top + WELL)
            well = tap.top + WELL
            top = tap.top + WELL - BAR[1]
        else:
            well = None
        y = top + BAR[1] + ROW_GAP
    y += 1.2 - BAR[1] - ROW_GAP
    for r_w, count, resistors in BANKS:
        found, heads, right, top = bank(c, 0.0, y, r_w, count, resistors)
        tracks += found
        dummies += heads
        width = max(width, right)
        y = top + RES_GAP
    top = y - RES_GAP

    ring = tap_ring(c, -CLEAR - RING, -CLEAR - RING, width + CLEAR + RING, top + CLEAR + RING, RING, "psdm")
    # dummy strips, both heads on the ring
    for left, right in dummies:
        c.rect("met1", ring[0].left, left.bottom, left.right, left.top)
        c.rect("met1", right.left, right.bottom, ring[2].right, right.top)
    nets = []
    for net, *_ in tracks:
        if net != "VSS" and net not in nets:
            nets.append(net)
    nets = [net for net in nets if net not in PINS] + [net for net in PINS if net in nets]
    spine_w = {net: WIDE_SPINES.get(net, SPINE_W) for net in nets}
    spine_x, x = {}, ring[2].right + 0.8
    for net in nets:
        spine_x[net] = x
        x += spine_w[net] + SPINE_GAP
    extent = {}
    for net, y1, y2, left in tracks:
        if net == "VSS":
            c.rect("met2", left, y1, ring[2].right, y2)
            c.cuts("via", ring[2].left + 0.085, y1 + 0.085, ring[2].right - 0.085, y2 - 0.085)
            continue
        sx = spine_x[net]
        c.rect("met2", left, y1, sx + spine_w[net], y2)
        c.via_stack("met2", "met3", sx, y1, sx + spine_w[net], y2)
        lo, hi = extent.get(net, (y1, y2))
        extent[net] = (min(lo, y1), max(hi, y2))

    box = c.cell.dbbox()
    bottom = ring[1]
    vss = c.rect("met2", bottom.left, box.bottom, bottom.right, bottom.top)
    c.cuts("via", bottom.left + 0.085, bottom.bottom + 0.085, bottom.right - 0.085, bottom.top - 0.085)
    pins = {"VSS": [("met2", vss)]}
    for net in nets:
        lo, hi = extent[net]
        lo = box.bottom if net in DOWN else lo
        hi = box.top if net in UP else hi
        spine = c.rect("met3", spine_x[net], lo, spine_x[net] + spine_w[net], hi)
        if net in PINS or net in PROBED:
            pins[net] = [("met3", spine)]

    # origin at the lower left
    shift = db.DTrans(-box.left, -box.bottom)
    c.cell.transform(shift)
    pins = {net: [(layer, shift * one) for layer, one in shapes] for net, shapes in pins.items()}
    if labelled:
        for net, shapes in pins.items():
            layer, one = shapes[0]
            c.label(layer, net, one.center().x, one.center().y)
    return c.cell, pins


if __name__ == "__main__":
    standalone(draw, sys.argv[1])
