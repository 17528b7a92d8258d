import importlib.util
import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from towba.errors import MeasurementError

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
        """Text labels of the top cell: text -> (metal, x, y) in um."""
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

