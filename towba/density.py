import importlib.util
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from towba.errors import MeasurementError, Parser, report

# the kit's average-current limits at Tj = 90 C (DCCURRENTDENSITY AVERAGE); it gives li1 and licon none
LIMITS_SOURCE = "the technology LEF of the SkyWater sky130_fd_sc_hd standard cell library, nominal corner"
CUT_LIMIT_MA = {"mcon": 0.36, "via": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}
METAL_LIMIT_MA_PER_UM = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8, "met5": 10.17}
# the same file's RMS limits (ACCURRENTDENSITY RMS), stated and not held
RMS_LIMIT_MA_PER_UM = {"met1": 6.1, "met2": 6.1, "met3": 14.9, "met4": 14.9, "met5": 22.34}

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_BETWEEN = {"mcon": ("li", "met1"), "via": ("met1", "met2"), "via2": ("met2", "met3"),
               "via3": ("met3", "met4"), "via4": ("met4", "met5")}
NEIGHBOUR = 0.12        # a finger's channel to the li of the strips beside it


def kit_layers():
    """The GDS layer and label numbers of the layout scripts' own tables (layout/sky130.py)."""
    path = Path(__file__).resolve().parents[1] / "layout" / "sky130.py"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    spec = importlib.util.spec_from_file_location("towba_sky130_layers", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return dict(module.LAYERS), dict(module.LABELS)


LAYERS, LABEL_LAYERS = kit_layers()


@dataclass(frozen=True)
class Seed:
    """A point on a drawn shape of the net, in um of the top cell."""
    layer: str
    x: float
    y: float


@dataclass(frozen=True)
class Current:
    """share times the named current of the table; per_finger, that times the fingers that the shape feeds."""
    name: str
    share: float = 1.0
    per_finger: bool = False


@dataclass(frozen=True)
class Taps:
    """Where the current enters or leaves a bus or column along its length: the net's crossings on a cut
    layer with a cut in box, or the given points. A cut line carries the taps on its far side from feed,
    a coordinate along the flow in um."""
    feed: float
    box: db.DBox = None
    cut: str = "via"
    points: tuple = ()


@dataclass(frozen=True)
class Cuts:
    """Every crossing of the net on a cut layer with a cut in box, each against the current."""
    name: str
    cut: str
    net: Seed
    box: db.DBox
    current: Current


@dataclass(frozen=True)
class Metal:
    """The net's merged shapes on a metal layer inside box, swept by cut lines across flow ("x" or "y",
    the current's direction); with each, every merged shape on its own (finger pads)."""
    name: str
    layer: str
    net: Seed
    box: db.DBox
    flow: str
    current: Current
    taps: Taps = None
    each: bool = False


@dataclass(frozen=True)
class Strips:
    """The net's li strips inside box, reported with their licons as drawn: li1 and licon have no limit."""
    name: str
    net: Seed
    box: db.DBox
    current: Current


@dataclass(frozen=True)
class Row:
    name: str
    layer: str
    limit: float        # mA; None where the kit states none
    current: float      # mA
    ratio: float        # limit over current; inf with no current, None with no limit
    drawn: str


@dataclass
class Crossing:
    cut: str
    count: int
    box: db.DBox
    lower: db.Polygon
    centres: list


def inside_point(polygon):
    """A point inside a polygon: the centre of its largest trapezoid."""
    pieces = polygon.decompose_trapezoids()
    largest = max(pieces, key=lambda piece: piece.area())
    return largest.bbox().center()


class Drawing:
    """A GDS file's top cell, flattened, with the kit's metal stack connected from li up to met5."""

    def __init__(self, path, top=None):
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise MeasurementError(f"{path}: not readable as GDS ({' '.join(str(error).split())})") from None
        if top is None:
            tops = list(self.layout.top_cells())
            if len(tops) != 1:
                raise MeasurementError(f"{path}: {len(tops)} top cells; name one")
            self.top = tops[0]
        else:
            self.top = self.layout.cell(top)
            if self.top is None:
                raise MeasurementError(f"{path}: no cell {top}")
        if self.top.bbox().empty():
            raise MeasurementError(f"{path}: the cell {self.top.name} holds no shapes")
        self.dbu = self.layout.dbu
        self.placements = [(instance.cell.name, instance.dbbox()) for instance in self.top.each_inst()]
        self.texts = self.top_labels()
        # flat: a net inside a placed cell would otherwise come back in that cell's coordinates
        self.top.flatten(True)
        self.present = set()
        self.indexes = {}
        for name, (number, datatype) in LAYERS.items():
            index = self.layout.find_layer(number, datatype)
            if index is None:
                index = self.layout.layer(number, datatype)
            elif not self.top.begin_shapes_rec(index).at_end():
                self.present.add(name)
            self.indexes[name] = index
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        regions = {name: self.l2n.make_layer(self.indexes[name], name) for name in METALS + list(CUT_BETWEEN)}
        regions["capm"] = self.l2n.make_layer(self.indexes["capm"], "capm")
        # via3 over capm joins the MIM's top plate to met4, not the met3 bottom plate under it
        regions["via3"] = regions["via3"] - regions["capm"]
        self.l2n.register(regions["via3"], "via3_plain")
        self.connected = regions
        for name in METALS:
            self.l2n.connect(regions[name])
        for cut, (below, above) in CUT_BETWEEN.items():
            self.l2n.connect(regions[cut])
            self.l2n.connect(regions[below], regions[cut])
            self.l2n.connect(regions[cut], regions[above])
        self.l2n.extract_netlist()
        self.flat = {}
        self.nets = {}
        self.finger_count = {}
        self.strip_net = {}

    def need(self, layer, what):
        if layer not in LAYERS:
            raise MeasurementError(f"{what}: no layer {layer}")
        if layer not in self.present:
            number, datatype = LAYERS[layer]
            raise MeasurementError(f"{what}: {self.path} has no {layer} ({number}/{datatype}) shapes")

    def ibox(self, box):
        return box.to_itype(self.dbu)

    def dbox(self, box):
        return box.to_dtype(self.dbu)

    def net(self, seed, what):
        self.need(seed.layer, what)
        if seed not in self.nets:
            net = self.l2n.probe_net(self.connected[seed.layer], db.DPoint(seed.x, seed.y))
            if net is None:
                raise MeasurementError(f"{what}: no {seed.layer} shape at ({seed.x:g}, {seed.y:g})")
            self.nets[seed] = net
        return self.nets[seed]

    def shapes(self, seed, layer, what):
        """The net's shapes on a layer, merged, in database units."""
        net = self.net(seed, what)
        key = (seed, layer)
        if key not in self.flat:
            self.flat[key] = self.l2n.shapes_of_net(net, self.connected[layer], True).merged()
        return self.flat[key]

    def layer(self, name):
        """Every shape on a layer, merged."""
        key = (None, name)
        if key not in self.flat:
            self.flat[key] = db.Region(self.top.begin_shapes_rec(self.indexes[name])).merged()
        return self.flat[key]

    def labels(self):
        """Text labels of the top cell, not of the cells placed in it: text -> (metal, x, y) in um."""
        return dict(self.texts)

    def top_labels(self):
        found = {}
        for metal, (number, datatype) in LABEL_LAYERS.items():
            index = self.layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    text = shape.dtext
                    found[text.string] = (metal, text.x, text.y)
        return found

    def crossings(self, seed, cut, box, what):
        """The net's crossings on a cut layer with a cut in box: the cuts grouped by the pair of merged
        shapes, one below and one above, that they join."""
        self.need(cut, what)
        below, above = CUT_BETWEEN[cut]
        window = db.Region(self.ibox(box))
        cuts = self.shapes(seed, cut, what)
        inside = cuts.interacting(window)
        if inside.is_empty():
            return []
        lower = self.shapes(seed, below, what).interacting(inside)
        upper = self.shapes(seed, above, what).interacting(inside)
        found = []
        for polygon in lower.each():
            joined = cuts.interacting(db.Region(polygon))
            for top in upper.interacting(joined).each():
                group = joined.interacting(db.Region(top))
                if not group.interacting(window).is_empty():
                    centres = [self.dbox(one.bbox()).center() for one in group.each()]
                    found.append(Crossing(cut, group.count(), self.dbox(group.bbox()), polygon, centres))
        return found

    def strips(self, seed, box, what):
        """The net's li shapes whose centres lie in box."""
        region = self.shapes(seed, "li", what)
        return [polygon for polygon in region.each() if self.ibox(box).contains(polygon.bbox().center())]

    def net_of(self, polygon):
        """The net of an li shape, by its cluster."""
        key = polygon.bbox()
        if key not in self.strip_net:
            point = inside_point(polygon)
            net = self.l2n.probe_net(self.connected["li"], db.Point(point.x, point.y))
            self.strip_net[key] = None if net is None else net.cluster_id
        return self.strip_net[key]

    def channels(self):
        if "channels" not in self.flat:
            self.need("poly", "fingers")
            self.need("diff", "fingers")
            self.flat["channels"] = (self.layer("poly") & self.layer("diff")).merged()
        return self.flat["channels"]

    def fingers(self, strip):
        """The fingers that an li strip serves: the channels beside it whose strips on the two sides are on
        different nets (a dummy's are tied together)."""
        key = strip.bbox()
        if key not in self.finger_count:
            channels = self.channels()
            reach = int(round(NEIGHBOUR / self.dbu))
            li = self.layer("li")
            count = 0
            for channel in channels.interacting(db.Region(strip).sized(reach)).each():
                sides = li.interacting(db.Region(channel).sized(reach))
                nets = {self.net_of(side) for side in sides.each()}
                if len(nets) > 1 or sides.count() < 2:
                    count += 1
            self.finger_count[key] = count
        return self.finger_count[key]

    def fed(self, seed, layer, polygon, what):
        """The fingers whose current passes through a shape of the net on li or met1."""
        if layer == "li":
            return self.fingers(polygon)
        if layer != "met1":
            raise MeasurementError(f"{what}: fingers are counted from li or met1, not {layer}")
        contacts = self.shapes(seed, "mcon", what).interacting(db.Region(polygon))
        return sum(self.fingers(strip) for strip in self.shapes(seed, "li", what).interacting(contacts).each())


def amount(currents, current, what):
    if current.name not in currents:
        raise MeasurementError(f"{what}: no current {current.name!r} in the table")
    value = currents[current.name] * current.share
    if not math.isfinite(value) or value < 0:
        raise MeasurementError(f"{what}: current {value} mA")
    return value


def ratio_of(limit, current):
    return math.inf if current == 0 else limit / current


def judge_cuts(drawing, section, currents):
    found = drawing.crossings(section.net, section.cut, section.box, section.name)
    if not found:
        raise MeasurementError(f"{section.name}: no {section.cut} crossing of the net in the box")
    value = amount(currents, section.current, section.name)
    below = CUT_BETWEEN[section.cut][0]
    judged = []
    for crossing in found:
        weight = drawing.fed(section.net, below, crossing.lower, section.name) if section.current.per_finger else 1
        limit = crossing.count * CUT_LIMIT_MA[section.cut]
        judged.append((ratio_of(limit, value * weight), limit, value * weight, crossing))
    ratio, limit, current, crossing = min(judged, key=lambda one: one[0])
    where = crossing.box.center()
    drawn = f"{crossing.count} cut{'s' if crossing.count != 1 else ''} at ({where.x:.2f}, {where.y:.2f})"
    if len(found) > 1:
        drawn = f"{len(found)} crossings, least {drawn}"
    return Row(section.name, section.cut, limit, current, ratio, drawn)


class CurrentAt:
    """The current that a cut line carries: fixed, or the weighted taps on its far side from the feed."""

    def __init__(self, value, feed=None, taps=()):
        self.value = value
        self.feed = feed
        self.taps = list(taps)

    def __call__(self, at):
        if self.feed is None:
            return self.value
        if at > self.feed:
            return self.value * sum(weight for position, weight in self.taps if position > at)
        return self.value * sum(weight for position, weight in self.taps if position < at)


def tap_list(drawing, section, axis):
    taps = section.taps
    if taps.points:
        return [(point[0] if axis == "x" else point[1], 1) for point in taps.points]
    found = drawing.crossings(section.net, taps.cut, taps.box, section.name)
    if not found:
        raise MeasurementError(f"{section.name}: no {taps.cut} taps of the net in the tap box")
    below = CUT_BETWEEN[taps.cut][0]
    listed = []
    # a crossing's weight shared among its cuts, so that a jumper between two halves feeds both
    for crossing in found:
        weight = drawing.fed(section.net, below, crossing.lower, section.name) if section.current.per_finger else 1
        for centre in crossing.centres:
            if taps.box.contains(centre):
                listed.append((centre.x if axis == "x" else centre.y, weight / crossing.count))
    return listed


def sweep(drawing, part, box, axis, current_at, what):
    """The least ratio of width to current over cut lines across the part, one line between each pair of
    neighbouring breakpoints (its vertices and the taps): (ratio, width um, current mA, line at um)."""
    pick = (lambda point: point.x) if axis == "x" else (lambda point: point.y)
    extent = part.bbox()
    low, high = (extent.left, extent.right) if axis == "x" else (extent.bottom, extent.top)
    breaks = {pick(point) for polygon in part.each() for point in polygon.each_point_hull()}
    for position, _ in current_at.taps:
        tap = int(round(position / drawing.dbu))
        if low < tap < high:
            breaks.add(tap)
    breaks = sorted(breaks)
    best = None
    for a, b in zip(breaks, breaks[1:]):
        line = (a + b) // 2
        cutter = db.Box(line, box.bottom, line + 1, box.top) if axis == "x" else db.Box(box.left, line, box.right, line + 1)
        width = (part & db.Region(cutter)).area() * drawing.dbu
        at = (line + 0.5) * drawing.dbu
        current = current_at(at)
        if width == 0:
            if current > 0:
                raise MeasurementError(f"{what}: the metal breaks at {axis} = {at:.3f} um")
            continue
        candidate = (ratio_of(width, current), width, current, at)
        if best is None or candidate[0] < best[0]:
            best = candidate
    if best is None:
        raise MeasurementError(f"{what}: no cut line crosses the metal")
    return best


def judge_metal(drawing, section, currents):
    axis = section.flow
    if axis not in ("x", "y"):
        raise MeasurementError(f"{section.name}: flow {axis!r} is neither x nor y")
    if section.layer not in METAL_LIMIT_MA_PER_UM:
        raise MeasurementError(f"{section.name}: {section.layer} is not a metal with a limit")
    drawing.need(section.layer, section.name)
    box = drawing.ibox(section.box)
    region = drawing.shapes(section.net, section.layer, section.name) & db.Region(box)
    if region.is_empty():
        raise MeasurementError(f"{section.name}: no {section.layer} of the net in the box")
    value = amount(currents, section.current, section.name)
    results = []
    if section.each:
        for polygon in region.each():
            weight = drawing.fed(section.net, section.layer, polygon, section.name) \
                if section.current.per_finger else 1
            results.append(sweep(drawing, db.Region(polygon), box, axis, CurrentAt(value * weight), section.name))
    else:
        if section.taps is not None:
            current_at = CurrentAt(value, section.taps.feed, tap_list(drawing, section, axis))
        elif section.current.per_finger:
            raise MeasurementError(f"{section.name}: a current per finger needs taps or each")
        else:
            current_at = CurrentAt(value)
        results.append(sweep(drawing, region, box, axis, current_at, section.name))
    ratio, width, current, at = min(results, key=lambda result: result[0])
    limit = METAL_LIMIT_MA_PER_UM[section.layer]
    drawn = f"{width:.3f} um at {axis} = {at:.2f}"
    if section.each:
        drawn = f"{len(results)} shapes, least {drawn}"
    return Row(section.name, section.layer, width * limit, current, ratio * limit, drawn)


def judge_strips(drawing, section, currents):
    drawing.need("li", section.name)
    strips = drawing.strips(section.net, section.box, section.name)
    if not strips:
        raise MeasurementError(f"{section.name}: no li strips of the net in the box")
    drawing.need("licon", section.name)
    drawing.need("diff", section.name)
    contacts = drawing.layer("licon") & drawing.layer("diff")
    counts = [contacts.interacting(db.Region(strip)).count() for strip in strips]
    value = amount(currents, section.current, section.name)
    weights = [drawing.fingers(strip) if section.current.per_finger else 1 for strip in strips]
    spread = f"{min(counts)}" if min(counts) == max(counts) else f"{min(counts)} to {max(counts)}"
    drawn = f"{len(strips)} strip{'s' if len(strips) != 1 else ''}, {spread} licons each; no limit in the kit"
    return Row(section.name, "li", None, value * max(weights), None, drawn)


JUDGES = {Cuts: judge_cuts, Metal: judge_metal, Strips: judge_strips}


def judge(drawing, sections, currents):
    """Each section against the current that crosses it: the rows (name, layer, limit mA, current mA,
    ratio, as drawn) and the least ratio with its section's name."""
    if not sections:
        raise MeasurementError("no sections to judge")
    rows = [JUDGES[type(section)](drawing, section, currents) for section in sections]
    return rows, least(rows)


def least(rows):
    """The least ratio among the rows that carry a current against a limit, and its section's name."""
    held = [row for row in rows if row.ratio is not None and math.isfinite(row.ratio)]
    if not held:
        raise MeasurementError("no section carries a current against a limit")
    row = min(held, key=lambda one: one.ratio)
    return row.ratio, row.name


def extent(drawing, seed, layer, box, what):
    """The bounding box in um of the net's shapes on a layer inside box."""
    drawing.need(layer, what)
    region = drawing.shapes(seed, layer, what) & db.Region(drawing.ibox(box))
    if region.is_empty():
        raise MeasurementError(f"{what}: no {layer} of the net in {box}")
    return drawing.dbox(region.bbox())


def crossing_box(drawing, seed, cut, box, what):
    """The bounding box of the net's crossings on a cut layer with a cut in box."""
    found = drawing.crossings(seed, cut, box, what)
    if not found:
        raise MeasurementError(f"{what}: no {cut} crossing of the net in {box}")
    union = db.DBox()
    for crossing in found:
        union += crossing.box
    return union


def device(drawing, seed, box, what):
    """The bounding box of the diff under the net's li strips inside box, with the strips' overhang."""
    drawing.need("diff", what)
    strips = drawing.shapes(seed, "li", what) & db.Region(drawing.ibox(box))
    diff = (drawing.layer("diff") & db.Region(drawing.ibox(box))).interacting(strips)
    if diff.is_empty():
        raise MeasurementError(f"{what}: no diff under the net's li strips in {box}")
    return grown(drawing.dbox(diff.bbox()), 0.1, 0.1)


def grown(box, dx, dy=0.0):
    return db.DBox(box.left - dx, box.bottom - dy, box.right + dx, box.top + dy)


def fingers_in(drawing, seed, box, what):
    """The fingers that the net's strips inside box serve."""
    strips = drawing.strips(seed, box, what)
    total = sum(drawing.fingers(strip) for strip in strips)
    if total == 0:
        raise MeasurementError(f"{what}: the net's strips in {box} serve no finger")
    return total


def strip_rows(drawing, seed, box, what):
    """The net's li strips inside box in rows, from the bottom up: each row's bounding box."""
    strips = sorted(drawing.strips(seed, box, what), key=lambda strip: strip.bbox().center().y)
    if not strips:
        raise MeasurementError(f"{what}: no li strips of the net in {box}")
    rows, gap = [], 1.0 / drawing.dbu
    for strip in strips:
        if rows and strip.bbox().center().y - rows[-1][-1].bbox().center().y < gap:
            rows[-1].append(strip)
        else:
            rows.append([strip])
    boxes = []
    for row in rows:
        union = db.Box()
        for strip in row:
            union += strip.bbox()
        boxes.append(drawing.dbox(union))
    return boxes


def widest_band(drawing, seed, layer, what):
    """The y range of the net's widest horizontal run on a layer: a strap."""
    region = drawing.shapes(seed, layer, what)
    box = region.bbox()
    levels = sorted({point.y for polygon in region.each() for point in polygon.each_point_hull()})
    widths = []
    for a, b in zip(levels, levels[1:]):
        line = (a + b) // 2
        widths.append(((region & db.Region(db.Box(box.left, line, box.right, line + 1))).area(), a, b))
    if not widths:
        raise MeasurementError(f"{what}: no {layer} of the net")
    widest = max(width for width, _, _ in widths)
    band = [(a, b) for width, a, b in widths if width >= widest / 2]
    return min(a for a, _ in band) * drawing.dbu, max(b for _, b in band) * drawing.dbu


def instance_at(drawing, x, y, what):
    """The name and bounding box of the cell placed in the top cell at a point."""
    point = db.DPoint(x, y)
    for name, box in drawing.placements:
        if box.contains(point):
            return name, box
    raise MeasurementError(f"{what}: no cell placed at ({x:g}, {y:g})")


def pads(prefix, seed, box, current, via=True):
    """A device's contacted strips on one net: the via and mcon crossings, each met1 pad, the li strips."""
    found = [Cuts(f"{prefix} pads: via", "via", seed, box, current)] if via else []
    return found + [Cuts(f"{prefix} pads: mcon", "mcon", seed, box, current),
                    Metal(f"{prefix} pads: met1", "met1", seed, box, "y", current, each=True),
                    Strips(f"{prefix} strips: li", seed, box, current)]


def device_path(drawing, prefix, seed, device_box, cell, stack_cut, whole, finger):
    """A device's buses and met2 column up through one via row under the bands and a met1 column to the
    via stack of its pin, the stack being the net's stack_cut crossings in the cell."""
    stack = crossing_box(drawing, seed, stack_cut, cell, prefix)
    under = grown(stack, 0.5, 0.5)
    # the row ends below every cut of the pin's stack, whose via may reach lower than its upper cuts
    bottom = min([stack.bottom] + [found.box.bottom for found in drawing.crossings(seed, "via", under, prefix)])
    row = db.DBox(cell.left, device_box.top, cell.right, bottom - 0.01)
    crossing = crossing_box(drawing, seed, "via", row, prefix)
    column = extent(drawing, seed, "met2", db.DBox(cell.left, device_box.top, cell.right, crossing.top), prefix)
    sections = []
    if stack_cut == "via3":
        sections += [Cuts(f"{prefix}: via3 under the pin", "via3", seed, stack, whole),
                     Metal(f"{prefix}: met3 under the pin", "met3", seed, under, "y", whole)]
    sections += [Cuts(f"{prefix}: via2 under the pin", "via2", seed, stack, whole),
                 Metal(f"{prefix}: met2 under the pin", "met2", seed, under, "y", whole),
                 Cuts(f"{prefix}: via under the pin", "via", seed, stack, whole),
                 Metal(f"{prefix}: met1 from the via row to the pin", "met1", seed,
                       db.DBox(under.left, device_box.top, under.right, under.top), "y", whole),
                 Cuts(f"{prefix}: via row under the VCAS and VST bands", "via", seed, row, whole),
                 Metal(f"{prefix}: met2 column", "met2", seed,
                       db.DBox(column.left, device_box.bottom, column.right, crossing.top), "y", finger,
                       taps=Taps(feed=crossing.top, box=device_box))]
    for k, band in enumerate(strip_rows(drawing, seed, device_box, prefix), 1):
        sections.append(Metal(f"{prefix}: met2 bus of row {k}", "met2", seed,
                              db.DBox(device_box.left - 1.0, band.bottom, device_box.right + 1.0, band.top), "x",
                              finger, taps=Taps(feed=column.center().x, box=band)))
    return sections, stack, column


def cell_sections(drawing, labels, cell_name, cell):
    """Cell 3's paths: its drain, the steering device's VDD, MID and its ground."""
    drain, mid, vdd, ground = (Seed(*labels[text]) for text in ("DL1", "xc3_mid", "VDD", "VSS"))
    cascode = device(drawing, drain, cell, "cell 3 cascode")
    steering = device(drawing, vdd, cell, "cell 3 steering device")
    cs = device(drawing, ground, cell, "cell 3 common source")
    per_cascode = Current("drain", 1 / fingers_in(drawing, drain, cascode, "cell 3 cascode"), True)
    per_steering = Current("steering", 1 / fingers_in(drawing, vdd, steering, "cell 3 steering device"), True)
    per_cs = Current("finger", 1, True)
    split = (cascode.right + steering.left) / 2
    sections = []

    # drain, from pin D down to the cascode's drain strips
    pin = extent(drawing, drain, "met4", cell, "cell 3 pin D")
    sections.append(Metal("cell 3 drain: met4 pin D", "met4", drain, pin, "y", Current("drain")))
    found, _, drain_column = device_path(drawing, "cell 3 drain", drain, cascode, cell, "via3", Current("drain"),
                                         per_cascode)
    sections += found + pads("cell 3 cascode drain", drain, cascode, per_cascode)

    # the steering device's VDD, from its drain strips up to the met3 pin and on to the strap
    found, stack, _ = device_path(drawing, "cell 3 steering VDD", vdd, steering, cell, "via2",
                                  Current("steering"), per_steering)
    sections += found + pads("cell 3 steering drain", vdd, steering, per_steering)
    strap = widest_band(drawing, vdd, "met3", "VDD strap")
    sections.append(Metal("cell 3 steering VDD: met3 pin up to the strap", "met3", vdd,
                          db.DBox(stack.left - 0.5, stack.bottom, stack.right + 0.5, strap[0]), "y",
                          Current("steering")))

    # MID, from the common source's drains to the cascode's and the steering device's sources
    sections += pads("cell 3 CS drain", mid, cs, per_cs)
    sections += [Metal("cell 3 MID: met2 over the CS", "met2", mid,
                       db.DBox(cell.left, cs.top, split, cascode.bottom), "y", Current("cell")),
                 Metal("cell 3 MID: met2 up the cascode half", "met2", mid,
                       db.DBox(cell.left, cascode.bottom, split, cascode.top), "y", per_cascode,
                       taps=Taps(feed=cascode.bottom, box=cascode))]
    # the rows above the lowest take their sources' current along a bus from its outer ends
    gap = drain_column.center().x
    for k, band in enumerate(strip_rows(drawing, mid, cascode, "cell 3 MID")[1:], 2):
        sections += [Metal(f"cell 3 MID: met2 source bus of row {k}, west", "met2", mid,
                           db.DBox(cell.left, band.bottom, gap, band.top), "x", per_cascode,
                           taps=Taps(feed=cell.left, box=db.DBox(band.left, band.bottom, gap, band.top))),
                     Metal(f"cell 3 MID: met2 source bus of row {k}, east", "met2", mid,
                           db.DBox(gap, band.bottom, split, band.top), "x", per_cascode,
                           taps=Taps(feed=split, box=db.DBox(gap, band.bottom, band.right, band.top)))]
    sections += [Metal("cell 3 MID: met2 across to the steering half", "met2", mid,
                       db.DBox(cascode.right, cell.bottom, steering.left, cell.top), "x", Current("steering")),
                 Metal("cell 3 MID: met2 up the steering half", "met2", mid,
                       db.DBox(split, cascode.bottom, cell.right, steering.top), "y", per_steering,
                       taps=Taps(feed=cascode.bottom, box=steering))]
    sections += pads("cell 3 cascode source", mid, cascode, per_cascode)
    sections += pads("cell 3 steering source", mid, steering, per_steering)

    # ground, from the common source's sources down to met5
    sections += pads("cell 3 CS source", ground, cs, per_cs)
    ground_stack = crossing_box(drawing, ground, "via4", cell, "cell 3 ground")
    source_vias = crossing_box(drawing, ground, "via", cs, "cell 3 ground")
    sections.append(Metal("cell 3 ground: met2 under the CS", "met2", ground,
                          db.DBox(cs.left, ground_stack.top, cs.right, source_vias.bottom), "y", Current("cell")))
    for cut in ("via2", "via3", "via4"):
        sections.append(Cuts(f"cell 3 ground: {cut} up to met5", cut, ground, ground_stack, Current("cell")))

    # the VDD strap, fed at its label, each cell's steering current joining it at the cell's VDD stack
    joins = tuple((crossing_box(drawing, vdd, "via2", box, "VDD strap").center().x, 0.0)
                  for name, box in drawing.placements if name == cell_name)
    top = drawing.dbox(drawing.top.bbox())
    sections.append(Metal("VDD strap: met3", "met3", vdd, db.DBox(top.left, strap[0], top.right, strap[1]), "x",
                          Current("steering"), taps=Taps(feed=vdd.x, points=joins)))
    return sections, fingers_in(drawing, mid, cs, "cell 3 common source")


def bias_sections(drawing, labels, bias):
    """The bias's IREF from its pin to the replica cascode's drains, X, and the replica's ground."""
    iref, ground = Seed(*labels["IREF"]), Seed(*labels["VSS"])
    whole = drawing.dbox(drawing.top.bbox())
    pin = extent(drawing, iref, "met4", whole, "bias IREF")
    spine = extent(drawing, iref, "met3", whole, "bias IREF")
    islands = [drawing.dbox(polygon.bbox()) for polygon in
               (drawing.layer("diff") & db.Region(drawing.ibox(bias))).each()]
    if not islands:
        raise MeasurementError(f"{drawing.path}: no diff in the bias")
    # the replica is the lowest row; its cascode, the island with the most IREF strips
    replica = grown(min(islands, key=lambda island: island.bottom), 0.1, 0.1)
    mirror = grown(max(islands, key=lambda island: len(drawing.strips(iref, grown(island, 0.1, 0.1), "bias"))),
                   0.1, 0.1)
    iref_net = drawing.net(iref, "bias IREF").cluster_id
    ground_net = drawing.net(ground, "bias ground").cluster_id
    x = None
    for polygon in (drawing.layer("li") & db.Region(drawing.ibox(replica))).each():
        point = inside_point(polygon)
        seed = Seed("li", point.x * drawing.dbu, point.y * drawing.dbu)
        if drawing.net(seed, "bias X").cluster_id not in (iref_net, ground_net):
            x = seed
            break
    if x is None:
        raise MeasurementError(f"{drawing.path}: the replica has no strip off ground and IREF")
    per_replica = Current("iref", 1 / fingers_in(drawing, x, replica, "bias replica"), True)
    per_mirror = Current("iref", 1 / fingers_in(drawing, iref, mirror, "bias replica cascode"), True)
    current = Current("iref")
    track = extent(drawing, iref, "met2", db.DBox(mirror.left, mirror.bottom, spine.right, mirror.top), "bias IREF")
    sections = [Metal("bias IREF: met4 from the pin", "met4", iref, pin, "y", current),
                Cuts("bias IREF: via3 to its spine", "via3", iref, pin, current),
                Metal("bias IREF: met3 spine", "met3", iref, spine, "y", current),
                Cuts("bias IREF: via2 from the spine to the replica cascode's track", "via2", iref,
                     db.DBox(spine.left, track.bottom, spine.right, track.top), current),
                Metal("bias IREF: met2 track to the replica cascode", "met2", iref,
                      db.DBox(mirror.left, track.bottom, spine.right, track.top), "x", per_mirror,
                      taps=Taps(feed=spine.center().x, box=mirror))]
    sections += pads("bias IREF: replica cascode drain", iref, mirror, per_mirror)

    x_spine = extent(drawing, x, "met3", bias, "bias X")
    sections += [Metal("bias X: met3 spine", "met3", x, x_spine, "y", current),
                 Cuts("bias X: via2 between the spine and the tracks", "via2", x, x_spine, current)]
    for name, island, share in (("the replica", replica, per_replica), ("the replica cascode", mirror, per_mirror)):
        band = extent(drawing, x, "met2", db.DBox(island.left, island.bottom, x_spine.right, island.top), "bias X")
        sections.append(Metal(f"bias X: met2 track to {name}", "met2", x,
                              db.DBox(island.left, band.bottom, x_spine.right, band.top), "x", share,
                              taps=Taps(feed=x_spine.center().x, box=island)))
    sections += pads("bias X: replica drain", x, replica, per_replica)
    sections += pads("bias X: replica cascode source", x, mirror, per_mirror)

    # the replica's sources run down on met1 into the ring, whose vias take them to the VSS pin
    sections += pads("bias ground: replica source", ground, replica, per_replica, via=False)
    near = db.DBox(bias.left - 10.0, bias.bottom - 10.0, bias.right, bias.bottom + 1.0)
    stack = crossing_box(drawing, ground, "via4", near, "bias ground")
    sections += [Cuts("bias ground: via from the ring to the VSS pin", "via", ground,
                      db.DBox(replica.left, bias.bottom, replica.right, replica.bottom), current),
                 Metal("bias ground: met2 VSS pin to its stack", "met2", ground,
                       db.DBox(stack.left, stack.bottom, replica.right, replica.bottom), "x", current)]
    for cut in ("via2", "via3", "via4"):
        sections.append(Cuts(f"bias ground: {cut} up to met5", cut, ground, stack, current))
    return sections


def core_sections(drawing):
    """The DC paths of cell 3 and the bias in the drawn core, found from the top cell's labels and the nets
    they name: cell 3 is the cell placed under the DL1 label, the bias the one under xbias_off. Returns
    the sections, cell 3's bounding box and its common source's finger count."""
    labels = drawing.labels()
    for text in ("DL1", "xc3_mid", "VDD", "VSS", "IREF", "xbias_off"):
        if text not in labels:
            raise MeasurementError(f"{drawing.path}: no label {text} in the top cell")
    cell_name, cell = instance_at(drawing, *labels["DL1"][1:], "cell 3")
    sections, cs_fingers = cell_sections(drawing, labels, cell_name, cell)
    _, bias = instance_at(drawing, *labels["xbias_off"][1:], "bias")
    sections += bias_sections(drawing, labels, bias)
    return sections, cell, cs_fingers


RUN_FIGURES = ("cell3_drain_ma", "drain_sum_ma", "steering_sum_ma")
NUMBER = r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?"


def run_currents(folder):
    """The mean currents that the compression bench printed in a run folder's run.log, in mA."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text(encoding="latin-1")
    found = {}
    for name in RUN_FIGURES:
        matches = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})(?=\s|$)", text, re.MULTILINE)
        if len(matches) != 1:
            raise MeasurementError(f"{path}: {len(matches)} values of {name}")
        found[name] = float(matches[0])
    if found["drain_sum_ma"] <= 0:
        raise MeasurementError(f"{path}: drain_sum_ma is {found['drain_sum_ma']}")
    return found


def currents_table(arguments, cs_fingers):
    """The named currents of the sections, and the lines that say where they came from."""
    notes = []
    drain = arguments.cell_ma
    steering = arguments.steering_ma
    if arguments.run:
        run = run_currents(arguments.run)
        if drain is None:
            drain = run["cell3_drain_ma"]
            notes.append(f"cell 3's drain current from {arguments.run}: the mean over the compression window")
        if steering is None:
            # the core joins every cell's VDD on one strap: cell 3's own share is scaled from the six cells'
            steering = drain * max(run["steering_sum_ma"], 0.0) / run["drain_sum_ma"]
            notes.append("cell 3's steering current estimated as its drain current times the six steering "
                         "devices' sum over the six drains")
    if drain is None:
        raise MeasurementError("give --cell-ma or --run")
    steering = 0.0 if steering is None else steering
    finger = arguments.finger_ma if arguments.finger_ma is not None else (drain + steering) / cs_fingers
    table = {"drain": drain, "steering": steering, "cell": drain + steering, "finger": finger,
             "iref": arguments.iref_ma}
    for name, value in table.items():
        if not math.isfinite(value) or value < 0:
            raise MeasurementError(f"current {name} is {value} mA")
    return table, notes


def number_text(value):
    if value is None:
        return "none"
    if math.isinf(value):
        return "no current"
    return f"{value:.3g}"


def print_table(rows):
    print("| section | layer | limit (mA) | current (mA) | ratio | as drawn |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row.name} | {row.layer} | {number_text(row.limit)} | {row.current:.3g} | "
              f"{number_text(row.ratio)} | {row.drawn} |")


def parser():
    top = Parser(prog="python -m towba.density",
                 description="Current density of cell 3's and the bias's DC paths in the drawn core")
    top.add_argument("gds")
    top.add_argument("--cell-ma", type=float, metavar="MA", help="cell 3's mean drain current, at pin D")
    top.add_argument("--finger-ma", type=float, metavar="MA",
                     help="one common-source finger's current; the cell's current over its fingers if left out")
    top.add_argument("--steering-ma", type=float, metavar="MA", help="cell 3's steering device's VDD current; 0 if left out")
    top.add_argument("--iref-ma", type=float, default=1.15, metavar="MA", help="the bias's reference current")
    top.add_argument("--run", metavar="DIR", help="a compression run folder whose run.log gives the currents")
    return top


def main(argv=None):
    def work():
        arguments = parser().parse_args(argv)
        drawing = Drawing(arguments.gds)
        sections, cell, cs_fingers = core_sections(drawing)
        currents, notes = currents_table(arguments, cs_fingers)
        rows, (ratio, name) = judge(drawing, sections, currents)
        print(f"average limits at 90 C from {LIMITS_SOURCE}; li1 and licon have none there; its RMS limits (mA/um: "
              + ", ".join(f"{layer} {value:g}" for layer, value in RMS_LIMIT_MA_PER_UM.items())
              + ") are stated, not held")
        print(f"cell 3 placed at ({cell.left:g}, {cell.bottom:g}); currents (mA): "
              + ", ".join(f"{key} {value:.4g}" for key, value in currents.items()))
        for note in notes:
            print(note)
        print_table(rows)
        print(f"least ratio at: {name}")
        return {"density_ratio_min": ratio}

    return report(work)


if __name__ == "__main__":
    sys.exit(main())
