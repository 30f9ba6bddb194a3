# Stage top cell and its router
import math
import os

import klayout.db as db

from bhips.current import Limits

from .shapes import LAYERS

DBU = 0.001
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1", "TopMetal1": "TopVia2"}

# cut size, space, enclosure below and above, from the kit's rules (V*.a/b1, TV1, TV2)
CUTS = {
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}

# least width and space of each metal; Metal2 to Metal5 pads keep the wide-line space (Mn.e)
MINIMUM_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64, "TopMetal2": 2.0}
SPACE = {"Metal1": 0.24, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24, "TopMetal1": 1.64, "TopMetal2": 5.0}
# Metal2 to Metal5 beside a line wider than 10 um with a parallel run over 10 um keep 0.6 um (Mn.f)
WIDE_SPACE = 0.6
# TopMetal2 wider than 5 um with a parallel run over 50 um keeps 5 um (TM2.bR), so every
# TopMetal2 space is drawn at 5 um.
PAD = 1.64
# a square pad of this side meets the least metal area (Mn.d)
PAD_AREA_SIDE = 0.4
JUMP = 2.0
LANE_MINIMUM = 2.0
LANDING_MAXIMUM = 9.0
GRID = 0.005
CUT_BIN = 5.0

# floorplan gaps
EDGE = 5.0
ROW_GAP = 6.0
STRAP_CHANNEL = 10.0
CELL_GAP = 8.0
LANE_PITCH_EXTRA = 5.0
RAIL_WIDTH = 12.0
RAIL_SPACE = 6.0
SPINE = 20.0
SPINE_GAP = 10.0
BLOCK_GAP = 10.0
BAR = 12.0
PIN_LENGTH = 6.0
# metal wider than 30 um needs slits (Slt.c), so wide straps are drawn as stripes
STRIPE = 25.0
STRIPE_GAP = 5.0
# the capacitor's TopMetal1 plates sit this far inside its Metal5 edge, and straps overlap them
CF_PLATE_INSET = 0.93
CF_OVERLAP = 2.0
# straps start this far inside a switch's bus, so their wide part keeps clear of the cell's own metal
BUS_OVERLAP = 1.0
MIM_MARGIN = 1.0
TOP_MARGIN = 20.0
LANE_OFFSET = 6.0
SPACE_NARROW = 2.0
LANE_PITCH = 8.0
# straps around the capacitor
TOP_STRAP = 8.0
RIGHT_STRAP = 5.0
# channel between the capacitor and the driver: the capacitor's top strap, then two rails, each
# with room for the jumpers that pass under it
DRIVER_GAP = TOP_STRAP + 2 * RAIL_WIDTH + 3 * RAIL_SPACE + 24.0
CF_START = 20.0
DRIVER_FLYING_WIDTH = 6.0
SUPPLY_WIDTH = 6.0
SIGNAL_MA = 0.5
# The divider draws under 10 uA and the driver's detectors sense SW with no more than a gate's
# current, so those branches are sized for the signal current.
BRANCH_MA = {("xdiv", "*"): SIGNAL_MA, ("xdrv", "SW"): SIGNAL_MA}
# Body and isolation pads of the switches carry only their wells' charging current, under 0.5 mA
# for N2's isolation well (0.07 fF/um2 over its cell, swung by VDD/2 twice a period).
BODY_MA = 1.0
for key in (("xp1", "VDD"), ("xp2", "CFT"), ("xn2", "CFB"), ("xn2", "CFT"), ("xn1", "VSS")):
    BRANCH_MA[key] = BODY_MA
INSTANCE = {"driver": "xdrv", "precharge": "xpre", "divider": "xdiv"}


class RouteError(RuntimeError):
    pass


def grid(value):
    return round(round(value / GRID) * GRID, 4)


def box(left, bottom, right, top):
    return db.DBox(grid(left), grid(bottom), grid(right), grid(top))


def layer_index(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


class Board:
    """The top cell being routed: its shapes by net and the placed cells' own shapes."""

    def __init__(self, layout, top, limits):
        self.layout = layout
        self.top = top
        self.limits = limits
        self.shapes = {name: [] for name in METALS}
        self.routes = {}
        self.blocked = {name: db.Region() for name in METALS}
        self.placed_cuts = {}

    def block_cell(self, placed):
        """Add a placed cell's metal to the shapes a new wire must keep clear of."""
        for name in METALS:
            index = self.layout.find_layer(*LAYERS[name])
            if index is None:
                continue
            region = db.Region(placed.cell.begin_shapes_rec(index)).transformed(placed.trans.to_itrans(DBU))
            self.blocked[name] += region
        for name in METALS:
            self.blocked[name].merge()
        for name in CUTS:
            index = self.layout.find_layer(*LAYERS[name])
            if index is None:
                continue
            placed_cuts = self.placed_cuts.setdefault(name, {})
            for shape in db.Region(placed.cell.begin_shapes_rec(index)).transformed(placed.trans.to_itrans(DBU)).each():
                corner = shape.bbox().to_dtype(DBU)
                key = (int(corner.left // CUT_BIN), int(corner.bottom // CUT_BIN))
                placed_cuts.setdefault(key, []).append((corner.left, corner.bottom))

    def record(self, net, kind, entry):
        route = self.routes.setdefault(net, {"net": net, "wires": [], "vias": []})
        route[kind].append(entry)

    def clear(self, name, shape, net, allow=()):
        """True when the box keeps its space from every other net's shape and from the cells' metal."""
        space = SPACE[name]
        for other_net, other in self.shapes[name]:
            if other_net != net and shape.enlarged(spacing(name, shape, other) - 0.002, spacing(name, shape, other) - 0.002).overlaps(other):
                return False
        # a placed cell's own plate may be wide, so its metal is kept at the wide-line space (Mn.f)
        if name in ("Metal2", "Metal3", "Metal4", "Metal5"):
            space = WIDE_SPACE
        grown = shape.enlarged(space - 0.002, space - 0.002)
        probe = db.Region(grown.to_itype(DBU))
        blocked = self.blocked[name]
        if allow:
            blocked = blocked - db.Region([allowed.to_itype(DBU) for allowed in allow])
        return probe.interacting(blocked).is_empty()

    def wire(self, name, shape, net, current, axis, allow=(), check=True):
        """A wire carrying its current along the axis; axis None is a landing pad that the current
        only crosses from the cuts below to the cuts above."""
        if check and not self.clear(name, shape, net, allow):
            raise RouteError(f"{net}: a {name} wire at {shape} comes too close to another net")
        if axis is not None:
            width = shape.height() if axis == "x" else shape.width()
            if width < MINIMUM_WIDTH[name] - 1e-6:
                raise RouteError(f"{net}: a {name} wire {width:.3f} um wide is under the least width")
            if self.limits.wire_ma(name, width) < current:
                raise RouteError(f"{net}: a {name} wire {width:.3f} um wide carries under {current:.2f} mA")
        self.top.shapes(layer_index(self.layout, name)).insert(shape)
        self.shapes[name].append((net, shape))
        if axis is None:
            return
        self.record(net, "wires", {"layer": name, "box": [shape.left, shape.bottom, shape.right, shape.top], "axis": axis, "current_ma": round(current, 3)})

    def free_cuts(self, name, area):
        """Places of a centred cut array in the area, less those that would crowd earlier cuts."""
        size, space, _, _ = CUTS[name]
        pitch = size + space
        columns = int((area.width() - size) / pitch + 1e-6) + 1 if area.width() >= size - 1e-6 else 0
        rows = int((area.height() - size) / pitch + 1e-6) + 1 if area.height() >= size - 1e-6 else 0
        x0 = grid((area.left + area.right - (columns - 1) * pitch - size) / 2)
        y0 = grid((area.bottom + area.top - (rows - 1) * pitch - size) / 2)
        placed = self.placed_cuts.get(name, {})
        free = []
        for column in range(columns):
            for row in range(rows):
                x = grid(x0 + column * pitch)
                y = grid(y0 + row * pitch)
                key = (int(x // CUT_BIN), int(y // CUT_BIN))
                near = [other for dx in (-1, 0, 1) for dy in (-1, 0, 1) for other in placed.get((key[0] + dx, key[1] + dy), [])]
                if not any(abs(other[0] - x) < pitch - 1e-6 and abs(other[1] - y) < pitch - 1e-6 for other in near):
                    free.append((x, y))
        return free

    def cuts(self, name, area, net, current):
        """A centred array of cuts filling the area, clear of earlier cuts; returns how many."""
        size = CUTS[name][0]
        free = self.free_cuts(name, area)
        if not free:
            raise RouteError(f"{net}: no {name} fits in {area}")
        if self.limits.cut_ma(name, len(free)) < current:
            raise RouteError(f"{net}: {len(free)} {name} cuts in {area} carry under {current:.2f} mA")
        index = layer_index(self.layout, name)
        placed = self.placed_cuts.setdefault(name, {})
        for x, y in free:
            placed.setdefault((int(x // CUT_BIN), int(y // CUT_BIN)), []).append((x, y))
            self.top.shapes(index).insert(db.DBox(x, y, x + size, y + size))
        count = len(free)
        if self.limits.cut_ma(name, count) < current:
            raise RouteError(f"{net}: {count} {name} cuts in {area} carry under {current:.2f} mA")
        self.record(net, "vias", {"layer": name, "box": [area.left, area.bottom, area.right, area.top], "cuts": count, "current_ma": round(current, 3)})
        return count

    def via(self, lower, shape, net, current):
        """Cuts from one metal to the next over a box that both metals cover."""
        name = CUT_ABOVE[lower]
        _, _, below, above = CUTS[name]
        inset = max(below, above)
        return self.cuts(name, shape.enlarged(-inset, -inset), net, current)


def spacing(name, first, second):
    """Space two boxes keep on a layer. TopMetal2 keeps 5 um next to any line wider than 2.5 um
    (TM2.bR), because a run of short pieces merges into one long parallel run."""
    widest = max(min(first.width(), first.height()), min(second.width(), second.height()))
    if name in ("Metal2", "Metal3", "Metal4", "Metal5"):
        return WIDE_SPACE if widest > 10.0 - 1e-6 else SPACE[name]
    if name != "TopMetal2":
        return SPACE[name]
    return 5.0 if widest > 2.5 else 2.0


def cut_side(name, current, limits):
    """Side of the least square pad whose cut array carries the current."""
    size, space, below, above = CUTS[name]
    inset = max(below, above)
    per_cut = limits.cut_ma(name, 1)
    needed = max(1, math.ceil(current / per_cut - 1e-9))
    across = math.ceil(math.sqrt(needed))
    return across * size + (across - 1) * space + 2 * inset


def load_cell(layout, gds_path):
    """Read a drawn cell into the layout and return it."""
    if not os.path.isfile(gds_path):
        raise RouteError(f"{gds_path}: no such layout; draw the cells first")
    before = {cell.name for cell in layout.each_cell()}
    layout.read(gds_path)
    added = [cell for cell in layout.each_cell() if cell.name not in before]
    tops = [cell for cell in added if cell.parent_cells() == 0]
    if len(tops) != 1:
        raise RouteError(f"{gds_path}: expected one top cell, found {len(tops)}")
    return tops[0]


class Placed:
    """A cell placed in the stage, with its pins in stage coordinates."""

    def __init__(self, layout, cell, trans, nets):
        self.layout = layout
        self.cell = cell
        self.trans = trans
        self.nets = nets
        self.pins = self.find_pins()

    @property
    def box(self):
        return self.cell.dbbox().transformed(self.trans)

    def find_pins(self):
        pins = {}
        for name in METALS:
            text = LAYERS.get(f"{name}.text")
            index = self.layout.find_layer(*LAYERS[name])
            if text is None or index is None:
                continue
            text_index = self.layout.find_layer(*text)
            if text_index is None:
                continue
            region = db.Region(self.cell.begin_shapes_rec(index)).merged()
            for shape in self.cell.shapes(text_index).each():
                if not shape.is_text():
                    continue
                point = db.Point(shape.text.x, shape.text.y)
                for polygon in region.each():
                    if polygon.inside(point):
                        pins.setdefault(shape.text.string, []).append((name, polygon.to_dtype(DBU).transformed(self.trans)))
                        break
        return pins

    def pin(self, port, layer=None):
        found = [(name, polygon) for name, polygon in self.pins.get(port, []) if layer is None or name == layer]
        if not found:
            raise RouteError(f"{self.cell.name}: no pin {port}" + (f" on {layer}" if layer else ""))
        return found[0]


def place(layout, top, cell, x, y, mirror=False):
    """Place a cell with its bounding box's lower left corner at x, y."""
    bbox = cell.dbbox()
    if mirror:
        trans = db.DCplxTrans(1.0, 0.0, True, db.DVector(x - bbox.left, y + bbox.top))
    else:
        trans = db.DCplxTrans(1.0, 0.0, False, db.DVector(x - bbox.left, y - bbox.bottom))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def via_length(name, current, width, limits):
    """Length of a strip of the given width whose cut array carries the current."""
    size, space, below, above = CUTS[name]
    inset = max(below, above)
    columns = max(1, int((width - 2 * inset - size) / (size + space) + 1e-6) + 1)
    rows = max(1, math.ceil(max(1, math.ceil(current / limits.cut_ma(name, 1) - 1e-9)) / columns))
    return rows * size + (rows - 1) * space + 2 * inset


def pad_side(names, current, limits):
    """Side of a square landing whose every cut array carries the current."""
    return max([PAD, LANE_MINIMUM] + [cut_side(name, current, limits) for name in names])


def stack_cuts(lower, upper):
    """Cut layers between two metals, lowest first."""
    start = METALS.index(lower)
    stop = METALS.index(upper)
    return [CUT_ABOVE[METALS[index]] for index in range(start, stop)]


def inside(polygon, shape):
    """True when the box lies wholly in the polygon."""
    rest = db.Region(shape.to_itype(DBU)) - db.Region(polygon.to_itype(DBU))
    return rest.is_empty()


def land(board, placed, port, net, current, near, upper="TopMetal1"):
    """A via stack from a cell's pin up to the given metal, placed on the pin as near the point as
    the cell's own metal allows; returns the pad on the upper metal. Each metal's pad is only as
    large as the cuts above and below it need, and the top pad takes a TopVia2 array."""
    layer, polygon = placed.pin(port)
    names = stack_cuts(layer, upper)
    metals = METALS[METALS.index(layer) + 1:METALS.index(upper) + 1]
    sides = {}
    for index, metal in enumerate(metals):
        needs = [cut_side(names[index], current, board.limits)]
        if index + 1 < len(names):
            needs.append(cut_side(names[index + 1], current, board.limits))
        sides[metal] = max(needs + [MINIMUM_WIDTH[metal], PAD_AREA_SIDE])
    sides[upper] = max(sides[upper], pad_side(["TopVia2"], current, board.limits))
    side = max(sides.values())
    if side > LANDING_MAXIMUM:
        raise RouteError(f"{net}: {current:.1f} mA needs a {side:.1f} um landing on {placed.cell.name}:{port}")
    bound = polygon.bbox()
    lower_inset = CUTS[names[0]][2]
    step = 0.25

    def positions(low, high):
        # centres from which the pad still covers the pin's edge
        start, stop = low - side / 2 + 0.3, high + side / 2 - 0.3
        count = int(max(0.0, stop - start) / step) + 1
        return [start + step * k for k in range(count)]

    candidates = sorted((abs(x - near.x) + abs(y - near.y), x, y)
                        for x in positions(bound.left, bound.right) for y in positions(bound.bottom, bound.top))
    for _, x, y in candidates:
        pads = {metal: box(x - sides[metal] / 2, y - sides[metal] / 2, x + sides[metal] / 2, y + sides[metal] / 2) for metal in metals}
        # the first cuts sit where the lowest pad overlaps the pin
        first = pads[metals[0]]
        common = (db.Region(first.to_itype(DBU)) & db.Region(polygon.to_itype(DBU))).merged()
        if common.count() != 1 or not list(common.each())[0].is_box():
            continue
        overlap = common.bbox().to_dtype(DBU)
        if min(overlap.width(), overlap.height()) < CUTS[names[0]][0] + 2 * lower_inset:
            continue
        inset_area = overlap.enlarged(-lower_inset, -lower_inset)
        if board.limits.cut_ma(names[0], len(board.free_cuts(names[0], inset_area))) < current:
            continue
        if not all(board.clear(metal, pads[metal], net) for metal in metals):
            continue
        board.cuts(names[0], overlap.enlarged(-lower_inset, -lower_inset), net, current)
        for metal in metals:
            board.wire(metal, pads[metal], net, current, None, check=False)
        for lower, upper_metal in zip(metals[:-1], metals[1:]):
            board.via(lower, pads[lower] & pads[upper_metal], net, current)
        return pads[upper]
    raise RouteError(f"{net}: no room to land {current:.1f} mA on {placed.cell.name}:{port} on {layer}")


def drop(board, shape, net, current, lower="TopMetal1", upper="TopMetal2"):
    """A TopMetal2 pad with TopVia2 onto a TopMetal1 box."""
    board.wire(upper, shape, net, current, None)
    board.via(lower, shape, net, current)
    return shape


def current(plan, net, instance=None):
    """RMS current of a net, or of one cell's branch of it where the cell's plan gives one."""
    for key in ((instance, net), (instance, "*")):
        if key in BRANCH_MA:
            return BRANCH_MA[key]
    if instance is not None:
        for entry in plan["instances"]:
            if entry["name"] == instance and net in entry.get("net_current_ma", {}):
                return entry["net_current_ma"][net]
    return plan["nets"][net]["rms_ma"]


def draw_stage(layout, top, plan, folder):
    """Place every cell of the stage, route the nets and label the pins; returns the routes."""
    board = Board(layout, top, Limits())
    instances = {instance["name"]: instance for instance in plan["instances"]}
    cells = {name: load_cell(layout, os.path.join(folder, f"{instance['cell']}.gds")) for name, instance in instances.items()}
    roles = {instance["role"]: instance["name"] for instance in plan["instances"] if "role" in instance}
    placed = {}

    def put(name, x, y, mirror=False):
        trans = place(layout, top, cells[name], x, y, mirror)
        placed[name] = Placed(layout, cells[name], trans, instances[name]["pins"])
        board.block_cell(placed[name])
        return placed[name]

    # decoupling along the bottom edge
    decap = put("xdec", EDGE, 0.0)
    width = decap.box.right + EDGE

    # switch row, each cell with lanes for its left pins
    row_y = decap.box.top + ROW_GAP
    x = EDGE + SPINE + SPINE_GAP
    for role in ("P1", "P2", "N2", "N1"):
        name = roles[role]
        instance = instances[name]
        mirror = instance["upper"] == "S"
        probe = Placed(layout, cells[name], db.DCplxTrans(), instance["pins"])
        pads = sum(1 for port, entries in probe.pins.items() if port not in (instance["upper"], instance["lower"])
                   for layer, _ in entries if layer == "TopMetal1")
        x += CELL_GAP + LANE_OFFSET + pads * LANE_PITCH
        put(name, x, row_y, mirror)
        x = placed[name].box.right
    row_top = max(placed[roles[role]].box.top for role in roles)

    # flying capacitor over the row, pre-charge and divider beside it
    cf = put("xcf", EDGE + SPINE + SPINE_GAP, row_top + STRAP_CHANNEL)
    precharge = put("xpre", cf.box.right + BLOCK_GAP, cf.box.bottom)
    divider = put("xdiv", precharge.box.right + BLOCK_GAP, cf.box.bottom)

    # driver above them
    driver_y = max(cf.box.top, precharge.box.top, divider.box.top) + DRIVER_GAP
    driver = put("xdrv", EDGE + SPINE + SPINE_GAP, driver_y)
    width = max(width, driver.box.right + SPINE_GAP + SPINE + EDGE, divider.box.right + SPINE_GAP + SPINE + EDGE)

    router = route(board, plan, placed, roles, width)
    router.placed = placed
    return router


def stripes_over(left, right):
    """Equal stripes across a span, none wider than the widest metal that needs no slit."""
    count = max(1, math.ceil((right - left + STRIPE_GAP) / (STRIPE + STRIPE_GAP) - 1e-9))
    while True:
        width = math.floor((right - left - (count - 1) * STRIPE_GAP) / count / GRID + 1e-6) * GRID
        stripes = [(grid(left + index * (width + STRIPE_GAP)), grid(left + index * (width + STRIPE_GAP) + width)) for index in range(count)]
        stripes[-1] = (stripes[-1][0], grid(right))
        if stripes[-1][1] - stripes[-1][0] <= STRIPE + 1e-9:
            return stripes
        count += 1


def plan_role(plan, role):
    for instance in plan["instances"]:
        if instance.get("role") == role:
            return instance
    raise RouteError(f"the plan has no switch {role}")


def plan_upper(plan, role):
    return plan_role(plan, role)["upper"]


def plan_lower(plan, role):
    return plan_role(plan, role)["lower"]


def nearest_inside(polygon, x, y, step=0.5, reach=100.0):
    """The point nearest (x, y) along the row y that lies inside the polygon."""
    for offset in [0.0] + [sign * step * k for k in range(1, int(reach / step) + 1) for sign in (1, -1)]:
        point = db.DPoint(grid(x + offset), grid(y))
        if polygon.inside(point):
            return point
    raise RouteError(f"no point of the polygon near ({x:.1f}, {y:.1f})")


def label(board, net, layer, x, y):
    board.top.shapes(layer_index(board.layout, f"{layer}.text")).insert(db.DText(net, db.DTrans(grid(x), grid(y))))


def cell_boxes(placed, layer):
    """Boxes of a placed cell's merged shapes on one layer, in stage coordinates."""
    index = placed.layout.find_layer(*LAYERS[layer])
    region = db.Region(placed.cell.begin_shapes_rec(index)).transformed(placed.trans.to_itrans(DBU)).merged()
    return [polygon.bbox().to_dtype(DBU) for polygon in region.each()]


def bus(placed, port):
    """Bounding box of a TopMetal1 bus pin."""
    layer, polygon = placed.pin(port, "TopMetal1")
    return polygon.bbox()


def pin_boxes(placed, net, layer):
    """Boxes of a placed cell's pins of one net on one layer."""
    found = []
    for port, entries in placed.pins.items():
        if placed.nets.get(port) != net:
            continue
        found += [polygon.bbox() for name, polygon in entries if name == layer]
    return found


class Router:
    """Routes of the stage: TopMetal2 lanes, TopMetal1 jogs and jumpers under the rails."""

    def __init__(self, board, plan):
        self.board = board
        self.plan = plan
        self.rails = []
        self.instance = None

    def current(self, net):
        return current(self.plan, net, self.instance)

    def width(self, net, layer="TopMetal2"):
        """Least width that carries the net's current."""
        need = self.current(net) / self.board.limits.wire_ma(layer, 1.0)
        return max(MINIMUM_WIDTH[layer], LANE_MINIMUM if layer == "TopMetal2" else PAD, math.ceil(need / 0.5) * 0.5)

    def junction(self, net, x, y, side=None, thickness=None):
        """TopVia2 between TopMetal1 and TopMetal2 around a point: a square, or a strip along x of
        the given thickness, long enough for the cuts."""
        if thickness is not None:
            length = max(JUMP, via_length("TopVia2", self.current(net), thickness, self.board.limits))
            shape = box(x - length / 2, y - thickness / 2, x + length / 2, y + thickness / 2)
        else:
            side = side or pad_side(["TopVia2"], self.current(net), self.board.limits)
            shape = box(x - side / 2, y - side / 2, x + side / 2, y + side / 2)
        self.board.wire("TopMetal1", shape, net, self.current(net), None)
        self.board.wire("TopMetal2", shape, net, self.current(net), None)
        self.board.via("TopMetal1", shape, net, self.current(net))
        return shape

    def vertical(self, net, x, bottom, top, width=None, search=60.0):
        """A TopMetal2 lane from bottom to top near x, dropping to TopMetal1 under other nets' rails;
        returns the x it took."""
        width = max(width or self.width(net), LANE_MINIMUM)
        jump = max(JUMP, via_length("TopVia2", self.current(net), width, self.board.limits))
        low, high = min(bottom, top), max(bottom, top)
        crossings = sorted((rail for rail_net, rail in self.rails if rail_net != net and rail.bottom < high and rail.top > low),
                           key=lambda rail: rail.bottom)
        for offset in [0.0] + [sign * step * 0.5 for step in range(1, int(search / 0.5) + 1) for sign in (1, -1)]:
            centre = x + offset
            # jumpers under the rails, one for rails too close for a TopMetal2 piece between them
            spans = []
            for rail in crossings:
                span = [rail.bottom - SPACE["TopMetal2"] - jump, rail.top + SPACE["TopMetal2"] + jump]
                if spans and span[0] < spans[-1][1] + SPACE["TopMetal2"]:
                    spans[-1][1] = span[1]
                else:
                    spans.append(span)
            pieces = []
            start = low
            for bottom_end, top_end in spans:
                pieces.append(("TopMetal2", start, bottom_end + jump / 2))
                pieces.append(("TopMetal1", bottom_end, top_end))
                start = top_end - jump / 2
            pieces.append(("TopMetal2", start, high))
            shapes = [(layer, box(centre - width / 2, a, centre + width / 2, b)) for layer, a, b in pieces if b > a]
            squares = [box(centre - width / 2, end - jump / 2, centre + width / 2, end + jump / 2)
                       for layer, shape in shapes if layer == "TopMetal1" for end in (shape.bottom + jump / 2, shape.top - jump / 2)]
            if all(self.board.clear(layer, shape, net) for layer, shape in shapes) and all(self.board.clear("TopMetal2", square, net) for square in squares):
                for layer, shape in shapes:
                    self.board.wire(layer, shape, net, self.current(net), "y", check=False)
                for layer, shape in shapes:
                    if layer == "TopMetal1":
                        for end in (shape.bottom + jump / 2, shape.top - jump / 2):
                            square = box(centre - width / 2, end - jump / 2, centre + width / 2, end + jump / 2)
                            self.board.wire("TopMetal2", square, net, self.current(net), None, check=False)
                            self.board.via("TopMetal1", square, net, self.current(net))
                return centre
        raise RouteError(f"{net}: no lane near x = {x:.1f} from {low:.1f} to {high:.1f}")

    def horizontal(self, net, layer, y, left, right, width=None, allow=()):
        width = width or self.width(net, layer)
        shape = box(min(left, right), y - width / 2, max(left, right), y + width / 2)
        self.board.wire(layer, shape, net, self.current(net), "x", allow=allow)
        return shape


def route(board, plan, placed, roles, width):
    """Every net of the stage, power straps first."""
    router = Router(board, plan)
    p1, p2, n2, n1 = (placed[roles[role]] for role in ("P1", "P2", "N2", "N1"))
    cf, driver, precharge, divider, decap = (placed[name] for name in ("xcf", "xdrv", "xpre", "xdiv", "xdec"))

    # rails between the capacitor row and the driver, VDD above VSS
    rail_top = driver.box.bottom - RAIL_SPACE
    vdd_rail = box(EDGE, rail_top - RAIL_WIDTH, width - EDGE - SPINE - RAIL_SPACE, rail_top)
    vss_rail = box(EDGE + SPINE + RAIL_SPACE, vdd_rail.bottom - RAIL_SPACE - RAIL_WIDTH, width - EDGE, vdd_rail.bottom - RAIL_SPACE)
    vdd_spine = box(EDGE, 0.0, EDGE + SPINE, vdd_rail.top)
    vss_spine = box(width - EDGE - SPINE, 0.0, width - EDGE, vss_rail.top)
    for net, shape, axis in (("VDD", vdd_rail, "x"), ("VSS", vss_rail, "x"), ("VDD", vdd_spine, "y"), ("VSS", vss_spine, "y")):
        board.wire("TopMetal2", shape, net, router.current(net), axis)
    router.rails += [("VDD", vdd_rail), ("VSS", vss_rail)]

    # lower straps of the switches down to the pins on the bottom edge, in stripes narrow enough to
    # need no slits, tied along the bottom edge
    lower = {}
    for role, cell in (("P1", p1), ("P2", p2), ("N2", n2), ("N1", n1)):
        lower[role] = bus(cell, plan_lower(plan, role))
    for role, net in (("P1", "VDD"), ("P2", "SW"), ("N2", "SW"), ("N1", "VSS")):
        share = plan["switches"][role]["rms_ma"]
        stripes = stripes_over(lower[role].left, lower[role].right)
        for left, right in stripes:
            shape = box(left, 0.0, right, lower[role].top)
            board.wire("TopMetal2", shape, net, share / len(stripes), "y")
            board.via("TopMetal1", shape & lower[role], net, share / len(stripes))
    bottom_bars = {
        "VDD": box(vdd_spine.left, 0.0, lower["P1"].right, BAR),
        "SW": box(lower["P2"].left, 0.0, lower["N2"].right, BAR),
        "VSS": box(lower["N1"].left, 0.0, vss_spine.right, BAR),
    }
    for net, shape in bottom_bars.items():
        board.wire("TopMetal2", shape, net, router.current(net), "x")

    # decoupling rails under the straps and spines
    for net in ("VDD", "VSS"):
        straps = db.Region()
        for strap_net, strap in board.shapes["TopMetal2"]:
            if strap_net == net:
                straps.insert(strap.to_itype(DBU))
        straps.merge()
        for rail in pin_boxes(decap, net, "TopMetal1"):
            for piece in (straps & db.Region(rail.to_itype(DBU))).each():
                area = piece.bbox().to_dtype(DBU)
                if piece.is_box() and area.width() > 2.0 and area.height() > 2.0:
                    board.via("TopMetal1", area, net, 0.0)

    # upper straps into the flying capacitor: CFT on TopMetal1, CFB on Metal5 and TopMetal1
    plate_bottom = cf.box.bottom + CF_PLATE_INSET
    # TopMetal1 stripes end inside a unit's MIM, because an edge beside it must keep 0.6 um (MIM.e)
    units = cell_boxes(cf, "MIM")
    bottom_row = [unit for unit in units if unit.bottom < cf.box.bottom + 2.0]
    for role, cell in (("P1", p1), ("P2", p2)):
        upper = bus(cell, plan_upper(plan, role))
        stripes = []
        for left, right in stripes_over(upper.left, upper.right):
            for unit in bottom_row:
                low, high = max(left, unit.left + MIM_MARGIN), min(right, unit.right - MIM_MARGIN)
                if high - low >= 2 * PAD:
                    stripes.append((grid(low), grid(high)))
        if not stripes:
            raise RouteError(f"{role}: no unit of the capacitor over its CFT bus")
        share = plan["switches"][role]["rms_ma"] / len(stripes)
        for left, right in stripes:
            board.wire("TopMetal1", box(left, upper.top - BUS_OVERLAP, right, plate_bottom + CF_OVERLAP), "CFT", share, "y", allow=[upper, cf.box])
    for role, cell in (("N2", n2), ("N1", n1)):
        upper = bus(cell, plan_upper(plan, role))
        stripes = stripes_over(upper.left, upper.right)
        share = plan["switches"][role]["rms_ma"] / len(stripes)
        for left, right in stripes:
            board.wire("Metal5", box(left, upper.top - BUS_OVERLAP, right, cf.box.bottom + CF_OVERLAP), "CFB", share, "y", allow=[upper, cf.box])
            top_metal = box(left, upper.top - BUS_OVERLAP, right, plate_bottom - SPACE["TopMetal1"])
            board.wire("TopMetal1", top_metal, "CFB", share, "y", allow=[upper])
            board.via("Metal5", box(left, upper.top, right, top_metal.top), "CFB", share)

    # labels of the power pins on the bottom edge under their switches, and of the capacitor's
    # plates between the straps of each pair of switches
    pin_x = {"VDD": lower["P1"].center().x, "SW": bottom_bars["SW"].center().x, "VSS": lower["N1"].center().x}
    for net, shape in bottom_bars.items():
        label(board, net, "TopMetal2", pin_x[net], PIN_LENGTH / 2)
    for net, layer, pair, y in (("CFT", "TopMetal1", (p1, p2), plate_bottom + 1.0), ("CFB", "Metal5", (n2, n1), cf.box.bottom + 1.0)):
        x = (pair[0].box.right + pair[1].box.left) / 2
        _, plate = cf.pin(net, layer)
        point = nearest_inside(plate, x, y)
        label(board, net, layer, point.x, point.y)

    top_edge = driver.box.top + TOP_MARGIN
    context = {"router": router, "plan": plan, "cf": cf, "driver": driver, "precharge": precharge, "divider": divider,
               "bars": bottom_bars, "plate_bottom": plate_bottom, "top_edge": top_edge,
               "vdd_rail": vdd_rail, "vss_rail": vss_rail}
    for role, cell in (("P1", p1), ("P2", p2), ("N2", n2), ("N1", n1)):
        route_pads(context, role, cell)
    route_flying(context, n2)
    route_supplies(context)
    route_signals(context)
    return router


def landing_target(context, net, port_cell, x):
    """Landing on a cell's pin for a lane arriving from below at x."""
    router = context["router"]
    cell = context[port_cell]
    return land(router.board, cell, net, net, router.current(net), db.DPoint(x, cell.box.bottom))


def reach(router, net, x, y, pad):
    """Join a lane's end at (x, y) to a TopMetal1 pad by a TopMetal1 jog. The junction is a strip as
    thick as the jog, so the two leave no notch."""
    centre = pad.center()
    thickness = min(pad.height(), max(JUMP, router.width(net, "TopMetal1")))
    strip = router.junction(net, x, y, thickness=thickness)
    if abs(centre.x - x) > 1e-6:
        router.horizontal(net, "TopMetal1", y, min(x, centre.x), max(x, centre.x), width=thickness)
    return strip


def route_pads(context, role, cell):
    """Gate, body and isolation pads at a switch's left end. Each pad reaches its own lane left of
    the cell by a TopMetal1 jog, which passes under the lanes of the other pads."""
    router = context["router"]
    plan = context["plan"]
    instance = plan_role(plan, role)
    router.instance = instance["name"]
    pads = []
    for port, entries in cell.pins.items():
        if port in (instance["upper"], instance["lower"]):
            continue
        for layer, polygon in entries:
            if layer == "TopMetal1":
                pads.append((port, cell.nets[port], polygon.bbox()))
    up = sorted((pad for pad in pads if pad[1] not in ("VDD", "VSS")), key=lambda pad: -pad[2].center().y)
    down = sorted((pad for pad in pads if pad[1] in ("VDD", "VSS")), key=lambda pad: pad[2].center().y)
    column = cell.box.left - LANE_OFFSET
    for index, (port, net, pad) in enumerate(up + down):
        width = router.width(net)
        x = column - index * LANE_PITCH
        y = pad.center().y
        thickness = min(pad.height(), max(JUMP, router.width(net, "TopMetal1")))
        router.horizontal(net, "TopMetal1", y, x, pad.right, width=thickness, allow=[pad])
        router.junction(net, x, y, thickness=thickness)
        if net in ("VDD", "VSS"):
            bar = context["bars"][net]
            if bar.left <= x - width / 2 and x + width / 2 <= bar.right:
                router.vertical(net, x, bar.top - 1.0, y, width, search=0.0)
            else:
                lane_x = router.vertical(net, x, bar.top - 5.0, y, width, search=0.0)
                router.horizontal(net, "TopMetal2", bar.top - 3.0, lane_x - width / 2, bar.left + 1.0, width=4.0)
        elif net == "CFT":
            top = context["plate_bottom"] + 6.0
            lane_x = router.vertical(net, x, y, top, width, search=0.0)
            on_plate(router, context["cf"], lane_x, top - 1.0)
        elif net == "CFB":
            top = context["plate_bottom"] - SPACE["TopMetal1"] - 3.0
            lane_x = router.vertical(net, x, y, top + 1.0, width, search=0.0)
            strap = [shape for shape_net, shape in router.board.shapes["TopMetal1"] if shape_net == "CFB" and shape.bottom < top < shape.top]
            if not strap:
                raise RouteError(f"{role}: no CFB strap to reach from its {port} pad")
            target = min(strap, key=lambda shape: abs(shape.left - lane_x))
            router.junction(net, lane_x, top)
            router.horizontal(net, "TopMetal1", top, lane_x, target.left + 1.0, width=JUMP)
        else:
            driver = context["driver"]
            pad_top = land(router.board, driver, net, net, router.current(net), db.DPoint(x, driver.box.bottom))
            lane_x = router.vertical(net, x, y, pad_top.center().y, width, search=0.0)
            reach(router, net, lane_x, pad_top.center().y, pad_top)
    router.instance = None


def on_plate(router, cf, x, y, net="CFT"):
    """A TopVia2 junction onto the capacitor's TopMetal1 plate, widened across a gap between units."""
    _, plate = cf.pin("CFT", "TopMetal1")
    side = pad_side(["TopVia2"], router.current(net), router.board.limits)
    for reach_x in (0.0, 2.5, 5.0):
        shape = box(x - side / 2 - reach_x, y - side / 2, x + side / 2 + reach_x, y + side / 2)
        if inside(plate, box(x - side / 2, y - side / 2, x + side / 2, y + side / 2)):
            break
        if not (db.Region(shape.to_itype(DBU)) & db.Region(plate.to_itype(DBU))).is_empty() and reach_x > 0:
            break
    else:
        raise RouteError(f"{net}: no capacitor plate near ({x:.1f}, {y:.1f})")
    router.board.wire("TopMetal1", shape, net, router.current(net), None, allow=[cf.box])
    core = box(x - side / 2, y - side / 2, x + side / 2, y + side / 2)
    router.board.wire("TopMetal2", core, net, router.current(net), None)
    router.board.via("TopMetal1", core, net, router.current(net))
    return core


def route_flying(context, n2):
    """The capacitor's plates to the driver and the pre-charge."""
    router = context["router"]
    board = router.board
    cf, driver, precharge = context["cf"], context["driver"], context["precharge"]

    # bottom plates along the capacitor's top edge, up to TopMetal1 clear of the top plates
    _, plates = cf.pin("CFB", "Metal5")
    edge_top = cf.box.top
    top_row = (db.Region(plates.to_itype(DBU)) & db.Region(box(cf.box.left, edge_top - 1.0, cf.box.right, edge_top).to_itype(DBU))).bbox().to_dtype(DBU)
    strap = box(top_row.left, edge_top - CF_OVERLAP, top_row.right, edge_top + TOP_STRAP)
    router.instance = "xdrv"
    board.wire("Metal5", strap, "CFB", router.current("CFB"), "y", allow=[cf.box])
    top_metal = box(strap.left, edge_top - CF_PLATE_INSET + SPACE["TopMetal1"], strap.right, strap.top)
    board.wire("TopMetal1", top_metal, "CFB", router.current("CFB"), "x")
    board.via("Metal5", top_metal, "CFB", router.current("CFB"))

    # driver's flying rails
    driver_cfb = land(board, driver, "CFB", "CFB", router.current("CFB"), db.DPoint(strap.left + 0.25 * strap.width(), driver.box.bottom))
    x = router.vertical("CFB", driver_cfb.center().x, top_metal.center().y, driver_cfb.center().y, width=DRIVER_FLYING_WIDTH)
    router.junction("CFB", x, top_metal.center().y)
    reach(router, "CFB", x, driver_cfb.center().y, driver_cfb)

    driver_cft = land(board, driver, "CFT", "CFT", router.current("CFT"), db.DPoint(strap.left + 0.6 * strap.width(), driver.box.bottom))
    start = cf.box.top - CF_START
    x = router.vertical("CFT", driver_cft.center().x, start, driver_cft.center().y, width=DRIVER_FLYING_WIDTH)
    on_plate(router, cf, x, start + 1.0)
    reach(router, "CFT", x, driver_cft.center().y, driver_cft)

    # pre-charge: top plate by TopMetal1 from the capacitor's right column
    router.instance = "xpre"
    pre_cft = land(board, precharge, "CFT", "CFT", router.current("CFT"), db.DPoint(precharge.box.left, precharge.box.bottom))
    y = pre_cft.center().y
    router.horizontal("CFT", "TopMetal1", y, cf.box.right - CF_PLATE_INSET - CF_OVERLAP - 2.0, pre_cft.right,
                      width=max(PAD, min(pre_cft.height(), router.width("CFT", "TopMetal1"))), allow=[cf.box])

    # pre-charge: bottom plate by Metal5 on the capacitor's right edge, then TopMetal1
    pre_cfb = land(board, precharge, "CFB", "CFB", router.current("CFB"), db.DPoint(precharge.box.left, precharge.box.bottom))
    y = pre_cfb.center().y
    side = max(PAD, pre_cfb.height(), router.width("CFB", "Metal5"))
    edge = box(cf.box.right - CF_OVERLAP, y - side / 2 - 2.0, cf.box.right + RIGHT_STRAP, y + side / 2 + 2.0)
    board.wire("Metal5", edge, "CFB", router.current("CFB"), "x", allow=[cf.box])
    lift = box(cf.box.right - CF_PLATE_INSET + SPACE["TopMetal1"], y - side / 2, edge.right, y + side / 2)
    board.wire("TopMetal1", lift, "CFB", router.current("CFB"), "x")
    board.via("Metal5", lift, "CFB", router.current("CFB"))
    router.horizontal("CFB", "TopMetal1", y, lift.right - 1.0, pre_cfb.right, width=side)
    router.instance = None


def route_supplies(context):
    """VDD and VSS of the driver, the pre-charge and the divider from the rails."""
    router = context["router"]
    board = router.board
    vdd_rail, vss_rail = context["vdd_rail"], context["vss_rail"]
    for cell_name, net, where in (("driver", "VDD", 0.05), ("driver", "VSS", 0.15), ("precharge", "VDD", 0.2), ("precharge", "VSS", 0.5),
                                  ("divider", "VDD", 0.0), ("divider", "VSS", 0.9)):
        cell = context[cell_name]
        router.instance = INSTANCE[cell_name]
        rail = vdd_rail if net == "VDD" else vss_rail
        near = db.DPoint(cell.box.left + where * cell.box.width(), rail.center().y)
        pad = land(board, cell, net, net, router.current(net), near)
        x = router.vertical(net, pad.center().x, rail.center().y, pad.center().y, width=SUPPLY_WIDTH)
        reach(router, net, x, pad.center().y, pad)
    router.instance = None


def route_signals(context):
    """SW to the driver's detectors, and the control pins on the top edge."""
    router = context["router"]
    board = router.board
    driver = context["driver"]
    top_edge = context["top_edge"]

    # SW from the strap over N2's lower bus
    sw_bar = context["bars"]["SW"]
    router.instance = "xdrv"
    pad = land(board, driver, "SW", "SW", SIGNAL_MA, db.DPoint(sw_bar.right, driver.box.bottom))
    x = router.vertical("SW", sw_bar.right - 10.0, sw_bar.top - 1.0, pad.center().y, width=LANE_MINIMUM, search=120.0)
    reach(router, "SW", x, pad.center().y, pad)
    router.instance = None

    # control inputs straight up to the top edge
    ends = {}
    for cell_name, net in (("driver", "PWM_A"), ("driver", "PWM_B"), ("driver", "EN"), ("precharge", "EN"), ("precharge", "KEEP"),
                           ("precharge", "VREF"), ("divider", "VREF")):
        cell = context[cell_name]
        pad = land(board, cell, net, net, SIGNAL_MA, db.DPoint(cell.box.center().x, top_edge))
        x = router.vertical(net, pad.center().x, pad.center().y, top_edge - PIN_LENGTH, width=LANE_MINIMUM, search=120.0)
        reach(router, net, x, pad.center().y, pad)
        ends.setdefault(net, []).append(x)

    # nets with two ends join on TopMetal1 under the top edge
    for net, xs in ends.items():
        y = top_edge - PIN_LENGTH - JUMP / 2
        if len(xs) > 1:
            for x in xs:
                router.junction(net, x, y)
            router.horizontal(net, "TopMetal1", y, min(xs), max(xs), width=JUMP)
        stub = box(xs[0] - LANE_MINIMUM / 2, top_edge - PIN_LENGTH - 0.5, xs[0] + LANE_MINIMUM / 2, top_edge)
        board.wire("TopMetal2", stub, net, SIGNAL_MA, "y")
        label(board, net, "TopMetal2", xs[0], top_edge - PIN_LENGTH / 2)
