import sys

import klayout.db as db

import towba_bias
import towba_cell
import towba_decap
import towba_termination
from sky130 import Canvas, write

# left half from the line end inwards, right half from the middle outwards
LEFT = [("xc3", "GL3", "DL1"), ("xc2", "GL2", "DL2"), ("xc1", "GL1", "DL3")]
RIGHT = [("xc4", "GR1", "DR3"), ("xc5", "GR2", "DR2"), ("xc6", "GR3", "DR1")]
PROBED = {"xc1": ["MID", "SG"], "xc2": ["SG"], "xc3": ["MID", "CG", "SG"], "xc4": ["SG"], "xc5": ["SG"],
          "xc6": ["MID", "CG", "SG"]}

CAP = 100.0             # VB and VDD decoupling, 20 pF a plate
VCAS_CAP = 70.0
DIVIDER_CAP = 16.0      # the bias's divider node, below the VB strap
SLOT = CAP + 2.0        # decap cell with its bottom-plate margin
SLOT_GAP = 2.0
STRAP = 5.0             # VB and VDD straps, met3
BIAS_GAP = 6.0          # cells to bias, room for the VCAS and VST bridges
CENTRE = 76.0           # the row's and the bias's middle: the VCAS plate above and the divider's below must fit
TERM_GAP = 4.0          # terminations to cells and straps
BANK_GAP = 6.0          # banks to terminations, room for the rings' ground stacks
STACK = 3.0             # via stacks up to the met5 ground


def box_of(pins, net, layer):
    return next(one for name, one in pins[net] if name == layer)


def moved(box, x, y, mirror=False):
    if mirror:
        box = db.DBox(box.left, -box.top, box.right, -box.bottom)
    return box.moved(db.DVector(x, y))


def pin(c, layer, box, text):
    """A copy of the pin's metal in the top cell, where its label must stand."""
    c.rect(layer, box.left, box.bottom, box.right, box.top)
    c.label(layer, text, box.center().x, box.center().y)


def ground_stack(c, bottom, x, y):
    """A via stack from bottom up to the met5 ground plane, centred at (x, y)."""
    c.via_stack(bottom, "met5", x - STACK / 2, y - STACK / 2, x + STACK / 2, y + STACK / 2)


def draw(layout):
    c = Canvas(layout, "towba_core")
    cell, cell_pins = towba_cell.draw(layout)
    bias, bias_pins = towba_bias.draw(layout)
    term, term_pins = towba_termination.draw(layout)
    plates = {size: towba_decap.draw(layout, f"towba_decap_{size:g}", size, size, met5=True)
              for size in (CAP, VCAS_CAP, DIVIDER_CAP)}
    cw, ch = cell.dbbox().width(), cell.dbbox().height()
    bw, bh = bias.dbbox().width(), bias.dbbox().height()
    tw = term.dbbox().width()
    bank = 2 * SLOT + SLOT_GAP
    height = bank

    # the row and the bias on one middle, the straps clear of the taller, the VCAS plate above in the middle
    bands = {net: box_of(cell_pins, net, "met2") for net in ("VCAS", "VST")}
    span = max(ch, bh)
    row_y = CENTRE - ch / 2
    row_top = row_y + ch
    term_x = bank + BANK_GAP
    cells_x = term_x + tw + TERM_GAP
    bias_x = cells_x + 3 * cw + BIAS_GAP
    right_x = bias_x + bw + BIAS_GAP
    width = right_x + 3 * cw + TERM_GAP + tw + BANK_GAP + bank
    mid = width / 2
    vb_y = CENTRE - span / 2 - 2 * TERM_GAP - STRAP      # room for the bias's ground stack
    vdd_y = CENTRE + span / 2 + TERM_GAP

    # cells
    slots = {}
    for k, (name, gate, drain) in enumerate(LEFT):
        slots[name] = (cells_x + k * cw, gate, drain)
    for k, (name, gate, drain) in enumerate(RIGHT):
        slots[name] = (right_x + k * cw, gate, drain)
    for name, (x, gate, drain) in slots.items():
        c.place(cell, x, row_y)
        g = moved(box_of(cell_pins, "G", "met4"), x, row_y)
        d = moved(box_of(cell_pins, "D", "met4"), x, row_y)
        pin(c, "met4", g, gate)
        pin(c, "met4", d, drain)
        # VDD up to the strap
        v = moved(box_of(cell_pins, "VDD", "met3"), x, row_y)
        c.rect("met3", v.left, v.bottom, v.right, vdd_y + 1.0)
        for net in PROBED.get(name, []):
            layer, one = cell_pins[net][0]
            pin(c, layer, moved(one, x, row_y), f"{name}_{net.lower()}")

    # bias in the middle
    bias_y = CENTRE - bh / 2
    c.place(bias, bias_x, bias_y)
    spine = {net: moved(box_of(bias_pins, net, "met3"), bias_x, bias_y)
             for net in ("IREF", "GLO", "EN", "DIVIDER", "VB", "VCAS", "VST", "VDD", "OFF", "HOLD")}
    pin(c, "met3", spine["OFF"], "xbias_off")
    pin(c, "met3", spine["HOLD"], "xbias_hold")

    # VCAS and VST: the bands of both halves meet their bias spines, bridging over the bias on met4
    left_end = cells_x + 3 * cw
    for net, one in bands.items():
        band = moved(one, 0, row_y)
        # the stacks keep 1.2 um from the cells' MIM bottom plates
        c.rect("met2", left_end - 0.5, band.bottom, left_end + 4.0, band.top)
        c.via_stack("met2", "met4", left_end + 2.0, band.bottom, left_end + 4.0, band.top)
        c.rect("met2", right_x - 4.0, band.bottom, right_x + 0.5, band.top)
        c.via_stack("met2", "met4", right_x - 4.0, band.bottom, right_x - 2.0, band.top)
        c.rect("met4", left_end + 2.0, band.bottom, right_x - 2.0, band.top)
        c.via_stack("met3", "met4", spine[net].left, band.bottom, spine[net].right, band.top)
        c.label("met4", net, left_end + 3.0, band.center().y)

    # VB: the spine down to the strap, which reaches both gate terminations and the VB plates
    c.rect("met3", spine["VB"].left, vb_y, spine["VB"].right, spine["VB"].bottom + 0.5)
    c.rect("met3", bank - 1.0, vb_y, width - bank + 1.0, vb_y + STRAP)
    c.label("met3", "VB", spine["VB"].center().x, vb_y + STRAP / 2)

    # IREF, GLO and EN out to the south edge on met4, over the VB strap; 2 um of stack gives IREF's
    # 1.15 mA five via3 cuts
    for net in ("IREF", "GLO", "EN"):
        line = spine[net]
        c.via_stack("met3", "met4", line.left, line.bottom, line.right, line.bottom + 2.0)
        c.rect("met4", line.left, 0, line.right, line.bottom + 2.0)
        c.label("met4", net, line.center().x, 0.5)

    # the divider node's MIM below the VB strap, right of EN, reached on met4 at its top margin
    small, _ = plates[DIVIDER_CAP]
    span = DIVIDER_CAP + 2.0
    divider = spine["DIVIDER"]
    cap_x, cap_y = spine["EN"].right + 0.3, vb_y - 2.0 - span
    c.place(small, cap_x, cap_y)
    c.via_stack("met3", "met4", divider.left, divider.bottom, divider.right, divider.bottom + 1.0)
    c.rect("met4", divider.left, cap_y + span - 0.8, divider.right, divider.bottom + 1.0)
    c.via_stack("met3", "met4", divider.left, cap_y + span - 0.8, divider.right, cap_y + span - 0.2)
    pin(c, "met3", divider, "DIVIDER")

    # bias ground, down past the spines to a stack
    ground = moved(box_of(bias_pins, "VSS", "met2"), bias_x, bias_y)
    pad = db.DBox(ground.left, ground.bottom - STACK - 1.0, ground.left + STACK, ground.top)
    c.rect("met2", pad.left, pad.bottom, ground.right, ground.top)
    ground_stack(c, "met2", pad.left + STACK / 2, pad.bottom + STACK / 2)

    # VDD strap, with the bias's spine up to it
    c.rect("met3", bank - 1.0, vdd_y, width - bank + 1.0, vdd_y + STRAP)
    c.rect("met3", spine["VDD"].left, spine["VDD"].top - 0.5, spine["VDD"].right, vdd_y + STRAP)
    c.label("met3", "VDD", mid, vdd_y + STRAP / 2)

    # terminations: gate ones above the VB strap with B down, drain ones below the VDD strap with B up
    a_box, b_box = box_of(term_pins, "A", "met2"), box_of(term_pins, "B", "met2")
    for x, gate_name, drain_name in ((term_x, "GTL", "DTL"), (width - bank - BANK_GAP - tw, "GTR", "DTR")):
        gy = vb_y + STRAP
        c.place(term, x, gy)
        b = moved(b_box, x, gy)
        c.rect("met3", b.left, vb_y, b.right, b.top)
        c.cuts("via2", b.left + 0.1, b.bottom + 0.1, b.right - 0.1, b.top - 0.1)
        pin(c, "met2", moved(a_box, x, gy), gate_name)
        dy = vdd_y
        c.place(term, x, dy, mirror_x=True)
        b = moved(b_box, x, dy, mirror=True)
        c.rect("met3", b.left, b.bottom, b.right, vdd_y + STRAP)
        c.cuts("via2", b.left + 0.1, b.bottom + 0.1, b.right - 0.1, b.top - 0.1)
        pin(c, "met2", moved(a_box, x, dy, mirror=True), drain_name)
        sides = [one for layer, one in term_pins["VSS"] if layer == "met2"]
        outer, toward = (sides[0], -1) if x < mid else (sides[-1], 1)
        for y, mirror in ((gy, False), (dy, True)):
            ring = moved(outer, x, y, mirror)
            edge = ring.left if toward < 0 else ring.right
            far = edge + toward * (BANK_GAP - 1.0)
            c.rect("met2", min(edge, far), ring.center().y - STACK / 2, max(edge, far), ring.center().y + STACK / 2)
            ground_stack(c, "met2", (edge + far) / 2, ring.center().y)

    # banks: two VB plates side by side below, one VDD plate above next to the row
    cap, _ = plates[CAP]
    for left in (0.0, width - bank):
        c.place(cap, left, 0)
        c.place(cap, left + SLOT + SLOT_GAP, 0)
        c.rect("met3", left + SLOT - 1.0, SLOT / 2 - 10, left + SLOT + SLOT_GAP + 1.0, SLOT / 2 + 10)
        c.place(cap, left + (SLOT + SLOT_GAP if left == 0 else 0), SLOT + SLOT_GAP)

    # VCAS plate over the bias, above the VDD strap, reached over the strap on met4
    small, _ = plates[VCAS_CAP]
    span = VCAS_CAP + 2.0
    plate_y = vdd_y + STRAP + 2.0
    c.place(small, spine["VCAS"].center().x - span / 2, plate_y)
    # from the spine's top, above the bands' bridges
    up = spine["VCAS"]
    c.via_stack("met3", "met4", up.left, up.top - 1.0, up.right, up.top)
    c.rect("met4", up.left, up.top - 1.0, up.right, plate_y + 0.8)
    c.via_stack("met3", "met4", up.left, plate_y + 0.2, up.right, plate_y + 0.8)

    # one ground plane on met5 over everything
    c.rect("met5", 0, 0, width, height)
    c.label("met5", "VSS", mid, 1.0)
    return c.cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout)
    write(layout, top, sys.argv[1])
