# Wire and via current check

import argparse
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from bhips.current import LIMITS_PATH, Limits

RULES = """\
strips: every source and drain strip of a switch is followed from its Metal1 to
the bus it reaches. Its capacity is that of a stack entered from below: each
metal level passes the smaller of what the cuts under it pass and its own wire
plus what the levels above take, and the Metal1 strip itself carries no current
along the finger, because its contacts and Via1 cuts are spread along it. A strap
width is the narrowest cross-section of the strap from the far end of the finger
to the bus. An inner strip carries 2 I / n and an edge strip I / n of the switch
current I on n fingers.

buses: the drain and source buses are the TopMetal1 shapes under the D and S
labels. Each must carry I along its narrowest cross-section on all its metals
in parallel (a stack entered on Metal2), and every cut array from Metal2 up to
TopMetal1 must carry I on its own, because the ports are on TopMetal1.

gate: the gate feed is traced from the gate label down to GatPoly. Its metals
carry the gate current in parallel from the pin to the farthest stack, as a
stack entered at the pin, and every cut layer of the gate net carries it on its
own. Each stack (a Metal2 piece of the gate net) carries the share of the
fingers nearest to it, and the Metal1 bar from a stack to its farthest finger
on each side carries the share of the fingers on that side.

routes: a routed wire passes when the drawn metal covers its whole box and the
box width across its axis carries its current. A via array passes when the cuts
inside its box, each within the metal below and above, carry its current.

The limits per um of wire and per cut are read from the limits file (--limits).
"""

# GDS layer, datatype of drawn shapes
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# Pin and text datatypes of the metals, where labels sit
LABEL_DATATYPES = (2, 25)

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
CUT_BELOW = dict(zip(METALS, CUTS))
CUT_METALS = {cut: (METALS[index - 1] if index else None, METALS[index]) for index, cut in enumerate(CUTS)}

STRAP_METALS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
BUS_METALS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
SHOWN_FAILURES = 10

# Plan key of the gate current
GATE_CURRENT = "gate_current_ma"

SWITCH_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
                 "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1")


class Failure(Exception):
    pass


def read_plan(path):
    if not os.path.isfile(path):
        raise Failure(f"FAIL {path}: no such plan")
    try:
        plan = json.loads(Path(path).read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise Failure(f"FAIL {path}: not valid JSON ({error})")
    if not isinstance(plan, dict) or not isinstance(plan.get("cell"), str):
        raise Failure(f"FAIL {path}: no cell name")
    return plan


def read_limits(path):
    if not os.path.isfile(path):
        raise Failure(f"FAIL {path}: no such limits file")
    try:
        limits = Limits(path)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise Failure(f"FAIL {path}: not valid TOML ({error})")
    except KeyError as error:
        raise Failure(f"FAIL {path}: no [{error.args[0]}] table")
    for layer in limits.wires:
        rule = limits.wires[layer]
        if not all(isinstance(rule.get(key), (int, float)) for key in ("narrow_um", "narrow_ma", "ma_per_um")):
            raise Failure(f"FAIL {path}: wire.{layer} needs narrow_um, narrow_ma and ma_per_um")
    for layer, value in limits.cuts.items():
        if not isinstance(value, (int, float)) or value <= 0:
            raise Failure(f"FAIL {path}: cut.{layer} must be a positive number")
    return limits


def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise Failure(f"FAIL {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = re.sub(r",? in file$", "", str(error).split(path)[0].rstrip(" :,"))
        raise Failure(f"FAIL {path}: cannot read as GDS ({reason})")
    cell = layout.cell(cell_name)
    if cell is None:
        raise Failure(f"FAIL {path}: no cell named {cell_name}")
    if cell.bbox().empty():
        raise Failure(f"FAIL {path}: cell {cell_name} has no shapes")
    return layout, cell


class Drawing:
    """Flat, merged layers of one cell, read when first asked for."""

    def __init__(self, layout, cell, path):
        self.layout = layout
        self.cell = cell
        self.path = path
        self.dbu = layout.dbu
        self.regions = {}

    def region(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*LAYERS[name])
            if index is None:
                raise Failure(f"FAIL {self.cell.name}: no {name} layer ({LAYERS[name][0]}/{LAYERS[name][1]}) in {self.path}")
            self.regions[name] = db.Region(self.cell.begin_shapes_rec(index)).merged()
        return self.regions[name]

    def labels(self, metal):
        number = LAYERS[metal][0]
        found = []
        for datatype in LABEL_DATATYPES:
            index = self.layout.find_layer(number, datatype)
            if index is not None:
                found.extend(db.Texts(self.cell.begin_shapes_rec(index)).each())
        return found

    def um(self, value):
        return value * self.dbu

    def to_dbu(self, value):
        return int(round(value / self.dbu))


def manhattan(region, where):
    for polygon in region.each():
        for edge in polygon.each_edge():
            if edge.dx() != 0 and edge.dy() != 0:
                raise Failure(f"{where}: a slanted edge at {edge}, the width can't be measured")


def narrowest(region, box, axis):
    """Least cross-section of the region inside the box, across the given axis of current, in dbu."""
    clipped = (region & db.Region(box)).merged()
    if clipped.is_empty():
        return 0
    if axis == "x":
        low, high = box.left, box.right
    else:
        low, high = box.bottom, box.top
    stops = {low, high}
    for edge in clipped.edges().each():
        for point in (edge.p1, edge.p2):
            coordinate = point.x if axis == "x" else point.y
            if low < coordinate < high:
                stops.add(coordinate)
    stops = sorted(stops)

    # Cross-section is constant between vertices of Manhattan shapes
    least = None
    for start, end in zip(stops, stops[1:]):
        if axis == "x":
            slab = db.Box(start, box.bottom, end, box.top)
        else:
            slab = db.Box(box.left, start, box.right, end)
        width = (clipped & db.Region(slab)).area() / (end - start)
        least = width if least is None else min(least, width)
    return least or 0


def stack(levels):
    """Current a stack passes when it is entered from below; levels are (cut_ma, wire_ma), bottom first."""
    above = 0.0
    for cut, wire in reversed(levels):
        above = min(cut, wire + above)
    return above


def trace(drawing, metal, point):
    """Shapes of the net under a point of a metal, per layer from GatPoly to TopMetal1, merged."""
    layers = ("GatPoly",) + tuple(name for pair in zip(CUTS[:6], METALS[:6]) for name in pair)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(drawing.layout, drawing.cell, []))
    regions = {}
    for name in layers:
        index = drawing.layout.find_layer(*LAYERS[name])
        if index is None:
            raise Failure(f"FAIL {drawing.cell.name}: no {name} layer ({LAYERS[name][0]}/{LAYERS[name][1]}) in {drawing.path}")
        regions[name] = l2n.make_layer(index, name)
        l2n.connect(regions[name])
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(regions[lower], regions[upper])
    l2n.extract_netlist()
    net = l2n.probe_net(regions[metal], point)
    if net is None:
        return None
    return {name: l2n.shapes_of_net(net, region, True).merged() for name, region in regions.items()}


def wire_ma(limits, metal, width_um):
    if width_um <= 0:
        return 0.0
    return limits.wire_ma(metal, width_um)


def fingers(count):
    return f"{count} finger" if count == 1 else f"{count} fingers"


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


class Part:
    """One measured wire, strip, bus or via array with its capacity and current."""

    def __init__(self, name, capacity, current, details, note=""):
        self.name = name
        self.capacity = capacity
        self.current = current
        self.details = details
        self.note = note

    @property
    def margin(self):
        if self.current <= 0:
            return math.inf
        return self.capacity / self.current

    def passes(self):
        return self.capacity >= self.current - 1e-9

    def text(self):
        return f"{self.name}: capacity {self.capacity:.3f} mA, current {self.current:.3f} mA"

    def failure(self, cell):
        text = f"FAIL {cell}: {self.name} carries {self.current:.3f} mA, over its capacity of {self.capacity:.3f} mA"
        if self.note:
            text += f" ({self.note})"
        return text


def worst(parts):
    """Part with the least capacity against its current; the first of equals."""
    least = None
    for part in parts:
        if least is None or part.margin < least.margin:
            least = part
    return least


class SwitchCheck:
    def __init__(self, drawing, plan, limits):
        self.drawing = drawing
        self.plan = plan
        self.limits = limits
        self.name = plan["cell"]

    def where(self):
        return f"FAIL {self.name}"

    def box_um(self, box):
        d = self.drawing
        return f"({d.um(box.left):.3f}, {d.um(box.bottom):.3f})-({d.um(box.right):.3f}, {d.um(box.top):.3f}) um"

    def plan_values(self):
        current = self.plan.get("current_ma")
        fingers = self.plan.get("fingers")
        ports = self.plan.get("ports")
        if not number(current) or current <= 0:
            raise Failure(f"{self.where()}: the plan has no positive current_ma")
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise Failure(f"{self.where()}: the plan has no whole number of fingers")
        if not isinstance(ports, dict) or not all(isinstance(ports.get(role), str) for role in ("drain", "source", "gate")):
            raise Failure(f"{self.where()}: the plan names no drain, source and gate ports")
        return current, fingers, ports

    def regions(self):
        d = self.drawing
        for name in SWITCH_LAYERS:
            d.region(name)

        # Source and drain regions, left to right
        channels = (d.region("Activ") & d.region("GatPoly")).merged()
        device = d.region("Activ").overlapping(channels)
        pieces = (device - d.region("GatPoly")).merged()
        regions = sorted((polygon.bbox() for polygon in pieces.each()), key=lambda box: box.center().x)
        return channels.count(), regions

    def bus(self, role, port):
        d = self.drawing
        metal = d.region("TopMetal1")
        labels = [label for label in d.labels("TopMetal1") if label.string == port]
        if not labels:
            raise Failure(f"{self.where()}: no {role} bus, no TopMetal1 label {port}")
        shapes = db.Region()
        for label in labels:
            point = db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))
            under = metal.overlapping(point)
            if under.is_empty():
                raise Failure(f"{self.where()}: the {role} label {port} sits on no TopMetal1")
            shapes += under
        shapes = shapes.merged()
        if shapes.count() != 1:
            raise Failure(f"{self.where()}: the {role} label {port} sits on {shapes.count()} TopMetal1 shapes, expected one bus")
        return shapes.bbox()

    def run(self, log):
        d = self.drawing
        current, fingers, ports = self.plan_values()
        channel_count, regions = self.regions()
        if channel_count != fingers or len(regions) != fingers + 1:
            raise Failure(f"{self.where()}: {channel_count} channels and {len(regions)} source and drain regions "
                          f"in the GDS, the plan has {fingers} fingers")
        for box in regions:
            if box.height() <= box.width():
                raise Failure(f"{self.where()}: the source or drain region at {self.box_um(box)} is not a vertical finger")
        buses = {role: self.bus(role, ports[role]) for role in ("drain", "source")}
        top = max(box.top for box in regions)
        bottom = min(box.bottom for box in regions)
        for role, band in buses.items():
            if band.bottom < top and band.top > bottom:
                raise Failure(f"{self.where()}: the {role} bus at {self.box_um(band)} is beside the fingers, not above or below")

        strips = [self.strip(index, regions, buses, current, fingers) for index in range(len(regions))]
        parts = [self.bus_part(role, ports[role], band, current) for role, band in buses.items()]
        feed, stacks, bars = self.gate_parts(ports)
        parts.append(feed)

        least = worst(strips)
        log(f"current: {self.name} {len(strips)} strips, worst {least.text()}")
        log(f"current:     {least.details}")
        for part in parts:
            log(f"current: {self.name} {part.text()}")
            log(f"current:     {part.details}")
        for kind, group in (("gate stacks", stacks), ("gate bar runs", bars)):
            if group:
                least = worst(group)
                log(f"current: {self.name} {len(group)} {kind}, worst {least.text()}")
                log(f"current:     {least.details}")
        return [part.failure(self.name) for part in strips + parts + stacks + bars if not part.passes()]

    def window(self, index, regions):
        # Columns end halfway to the next strip
        centres = [box.center().x for box in regions]
        pitch = centres[1] - centres[0] if len(centres) > 1 else regions[0].width() * 2
        left = (centres[index - 1] + centres[index]) // 2 if index > 0 else centres[index] - pitch // 2
        right = (centres[index] + centres[index + 1]) // 2 if index + 1 < len(centres) else centres[index] + pitch // 2
        return left, right

    def strip(self, index, regions, buses, current, fingers):
        d = self.drawing
        region = regions[index]
        x = d.um(region.center().x)
        metal1 = d.region("Metal1").overlapping(db.Region(region))
        if metal1.is_empty():
            raise Failure(f"{self.where()}: no Metal1 over the source or drain region at x {x:.3f} um")
        others = db.Region()
        for other_index, other in enumerate(regions):
            if other_index != index:
                others.insert(other)
        if not metal1.overlapping(others).is_empty():
            raise Failure(f"{self.where()}: the Metal1 strip at x {x:.3f} um also covers another source or drain region")
        left, right = self.window(index, regions)

        # Bus that the straps over this strip reach
        reached = {}
        for role, band in buses.items():
            column = db.Box(left, min(region.bottom, band.bottom), right, max(region.top, band.top))
            pieces = {}
            for metal in STRAP_METALS:
                piece = (d.region(metal) & db.Region(column)).overlapping(metal1).overlapping(db.Region(band))
                if not piece.is_empty():
                    pieces[metal] = piece
            if pieces:
                reached[role] = pieces
        if len(reached) != 1:
            if not reached:
                raise Failure(f"{self.where()}: the strip at x {x:.3f} um reaches no bus on any metal")
            raise Failure(f"{self.where()}: the strip at x {x:.3f} um reaches both buses")
        role, pieces = next(iter(reached.items()))
        band = buses[role]

        # Straps from the far end of the finger to the bus
        if band.bottom >= region.top:
            span = db.Box(left, region.bottom, right, band.bottom)
        else:
            span = db.Box(left, band.top, right, region.top)
        span_region = db.Region(span)
        widths = {}
        for metal, piece in pieces.items():
            manhattan(piece, f"{self.where()}: {metal} strap at x {x:.3f} um")
            widths[metal] = d.um(narrowest(piece, span, "y"))

        # Cuts along the strip
        counts = {"Cont": d.region("Cont").inside(metal1 & db.Region(region)).count()}
        below = metal1
        for metal in STRAP_METALS:
            cut = CUT_BELOW[metal]
            above = pieces.get(metal, db.Region())
            if below.is_empty() or above.is_empty():
                counts[cut] = 0
            else:
                counts[cut] = d.region(cut).inside(below & above & span_region).count()
            below = above

        levels = [(self.limits.cut_ma("Cont", counts["Cont"]), 0.0)]
        wires = {}
        for metal in STRAP_METALS:
            wires[metal] = wire_ma(self.limits, metal, widths.get(metal, 0.0))
            levels.append((self.limits.cut_ma(CUT_BELOW[metal], counts[CUT_BELOW[metal]]), wires[metal]))
        capacity = stack(levels)

        # Edge strips collect one finger
        share = 1.0 if index in (0, fingers) else 2.0
        strip_current = current * share / fingers

        details = [f"Cont {counts['Cont']} cuts {self.limits.cut_ma('Cont', counts['Cont']):.3f} mA"]
        cut_off = []
        for metal in STRAP_METALS:
            cut = CUT_BELOW[metal]
            if metal not in pieces and counts[cut] == 0:
                continue
            details.append(f"{cut} {counts[cut]} cuts {self.limits.cut_ma(cut, counts[cut]):.3f} mA")
            if metal in pieces:
                details.append(f"{metal} {widths[metal]:.3f} um {wires[metal]:.3f} mA")
                if counts[cut] == 0:
                    cut_off.append(f"the {metal} strap has no {cut} cuts under it")
        name = f"strip {index} ({role}) at x {x:.3f} um"
        return Part(name, capacity, strip_current, ", ".join(details), ", ".join(cut_off))

    def bus_part(self, role, port, band, current):
        d = self.drawing
        band_region = db.Region(band)
        pieces = {}
        widths = {}
        for metal in BUS_METALS:
            pieces[metal] = d.region(metal) & band_region
            manhattan(pieces[metal], f"{self.where()}: {metal} of the {role} bus")
            widths[metal] = d.um(narrowest(pieces[metal], band, "x"))

        levels = []
        cuts = {}
        for lower, metal in zip(BUS_METALS, BUS_METALS[1:]):
            cut = CUT_BELOW[metal]
            joint = pieces[lower] & pieces[metal]
            cuts[cut] = d.region(cut).inside(joint).count() if not joint.is_empty() else 0
        levels.append((math.inf, wire_ma(self.limits, BUS_METALS[0], widths[BUS_METALS[0]])))
        for metal in BUS_METALS[1:]:
            cut = CUT_BELOW[metal]
            levels.append((self.limits.cut_ma(cut, cuts[cut]), wire_ma(self.limits, metal, widths[metal])))
        wires = stack(levels)
        chain = min(self.limits.cut_ma(cut, count) for cut, count in cuts.items())
        capacity = min(wires, chain)

        details = [f"wires {wires:.3f} mA, cuts up to TopMetal1 {chain:.3f} mA"]
        for metal in BUS_METALS:
            if metal != BUS_METALS[0]:
                cut = CUT_BELOW[metal]
                details.append(f"{cut} {cuts[cut]} cuts")
            details.append(f"{metal} {widths[metal]:.3f} um")
        empty = [metal for metal in BUS_METALS if widths[metal] <= 0]
        note = f"no {', '.join(empty)} along the whole bus" if empty else ""
        return Part(f"{role} bus {port}", capacity, current, ", ".join(details), note)


    def gate_parts(self, ports):
        d = self.drawing
        current = self.plan.get(GATE_CURRENT)
        if not number(current) or current <= 0:
            raise Failure(f"{self.where()}: the plan has no positive {GATE_CURRENT}")
        port = ports["gate"]

        # Gate label on the highest metal that holds one
        for metal in reversed(METALS[:6]):
            labels = [label for label in d.labels(metal) if label.string == port]
            if labels:
                break
        else:
            raise Failure(f"{self.where()}: no gate label {port} on any metal")
        if len(labels) > 1:
            raise Failure(f"{self.where()}: {len(labels)} gate labels {port} on {metal}, expected one")
        label = labels[0]
        point = db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)
        pad = d.region(metal).overlapping(db.Region(point))
        if pad.is_empty():
            raise Failure(f"{self.where()}: the gate label {port} sits on no {metal}")
        net = trace(d, metal, db.Point(label.x, label.y))
        if net is None or net["GatPoly"].is_empty():
            raise Failure(f"{self.where()}: the gate label {port} on {metal} reaches no GatPoly")

        # Feed from the pad to the farthest stack, or along the contacts when there is none
        chain = METALS[:METALS.index(metal) + 1]
        far = net["Via1"] if not net["Via1"].is_empty() else net["Cont"]
        if far.is_empty():
            raise Failure(f"{self.where()}: the gate net of {port} has no Cont")
        extent = far.bbox()
        pad_box = pad.bbox()
        left = min(pad_box.right, extent.left)
        right = max(pad_box.left, extent.right)
        cell_box = d.cell.bbox()
        span = db.Box(left, cell_box.bottom, max(right, left + 1), cell_box.top)

        # Stack from the port down, and every cut layer on its own
        widths = {}
        counts = {}
        for name in chain:
            manhattan(net[name], f"{self.where()}: {name} of the gate feed")
            widths[name] = d.um(narrowest(net[name], span, "x"))
            counts[CUT_BELOW[name]] = net[CUT_BELOW[name]].count()
        levels = [(math.inf, wire_ma(self.limits, metal, widths[metal]))]
        for upper, lower in zip(reversed(chain), list(reversed(chain))[1:]):
            cut = CUT_BELOW[upper]
            levels.append((self.limits.cut_ma(cut, counts[cut]), wire_ma(self.limits, lower, widths[lower])))
        wires = stack(levels)
        cuts = min(self.limits.cut_ma(cut, count) for cut, count in counts.items())
        capacity = min(wires, cuts)

        details = [f"wires {wires:.3f} mA, cuts {cuts:.3f} mA, along {d.um(span.width()):.3f} um"]
        for name in reversed(chain):
            details.append(f"{name} {widths[name]:.3f} um")
            cut = CUT_BELOW[name]
            details.append(f"{cut} {counts[cut]} cuts")
        missing = [cut for cut, count in counts.items() if count == 0]
        note = f"no {', '.join(missing)} cuts on the gate net" if missing else ""
        feed = Part(f"gate feed {port} from {metal}", capacity, current, ", ".join(details), note)
        if metal == "Metal1":
            return feed, [], []
        stacks, bars = self.gate_stacks(net, chain, current)
        return feed, stacks, bars

    def gate_stacks(self, net, chain, current):
        """Every stack from the gate bus down to Metal1 against the fingers nearest to it, and the
        Metal1 bar from each stack out to its farthest finger."""
        d = self.drawing
        channels = sorted((polygon.bbox() for polygon in (d.region("Activ") & d.region("GatPoly")).merged().each()),
                          key=lambda box: box.center().x)
        per_finger = current / len(channels)

        # Stacks are the Metal2 pieces of the gate net, with the cuts in their footprint
        footprints = sorted((polygon.bbox() for polygon in net["Metal2"].each()), key=lambda box: box.center().x)
        if not footprints:
            raise Failure(f"{self.where()}: the gate net has no Metal2 stack down to its Metal1")
        cuts = [CUT_BELOW[metal] for metal in chain[1:] if metal in ("Metal2", "Metal3", "Metal4")]
        centres = [box.center().x for box in footprints]
        fed = [[] for _ in footprints]
        for channel in channels:
            nearest = min(range(len(centres)), key=lambda index: abs(centres[index] - channel.center().x))
            fed[nearest].append(channel)

        stacks = []
        bars = []
        metal1 = net["Metal1"]
        cell_box = d.cell.bbox()
        for index, footprint in enumerate(footprints):
            x = d.um(footprint.center().x)
            counts = {cut: net[cut].inside(db.Region(footprint)).count() for cut in cuts}
            capacity = min(self.limits.cut_ma(cut, count) for cut, count in counts.items())
            details = ", ".join(f"{cut} {count} cuts" for cut, count in counts.items())
            empty = [cut for cut, count in counts.items() if count == 0]
            note = f"no {', '.join(empty)} in the stack" if empty else ""
            stacks.append(Part(f"gate stack {index} at x {x:.3f} um", capacity, per_finger * len(fed[index]),
                               f"{details}, feeds {fingers(len(fed[index]))}", note))

            # Metal1 bar to the fingers on each side
            centre = footprint.center().x
            for side, group in (("left", [box for box in fed[index] if box.center().x < centre]),
                                ("right", [box for box in fed[index] if box.center().x >= centre])):
                if not group:
                    continue
                if side == "left":
                    run = db.Box(min(box.left for box in group), cell_box.bottom, centre, cell_box.top)
                else:
                    run = db.Box(centre, cell_box.bottom, max(box.right for box in group), cell_box.top)
                width = d.um(narrowest(metal1, run, "x"))
                capacity = wire_ma(self.limits, "Metal1", width)
                bars.append(Part(f"gate bar {side} of stack {index} at x {x:.3f} um", capacity,
                                 per_finger * len(group), f"Metal1 {width:.3f} um over {d.um(run.width()):.3f} um, "
                                 f"feeds {fingers(len(group))}"))
        return stacks, bars


class RouteCheck:
    def __init__(self, drawing, plan, limits):
        self.drawing = drawing
        self.plan = plan
        self.limits = limits
        self.name = plan["cell"]

    def where(self, text=""):
        return f"FAIL {self.name}: {text}" if text else f"FAIL {self.name}"

    def box(self, entry, label):
        box = entry.get("box")
        if not isinstance(box, list) or len(box) != 4 or not all(number(value) for value in box):
            raise Failure(self.where(f"{label} has no box of four numbers"))
        x1, y1, x2, y2 = (self.drawing.to_dbu(value) for value in box)
        if x2 <= x1 or y2 <= y1:
            raise Failure(self.where(f"{label} box {box} is empty or reversed"))
        return db.Box(x1, y1, x2, y2)

    def current(self, entry, label):
        value = entry.get("current_ma")
        if not number(value) or value < 0:
            raise Failure(self.where(f"{label} has no current_ma"))
        return value

    def layer(self, entry, label, table, kind):
        layer = entry.get("layer")
        if layer not in table or layer not in LAYERS:
            raise Failure(self.where(f"{label} layer {layer!r} is not a {kind} with a current limit"))
        return layer

    def wire(self, net, number_, entry):
        label = f"route {net} wire {number_}"
        if not isinstance(entry, dict):
            raise Failure(self.where(f"{label} is not a table"))
        layer = self.layer(entry, label, self.limits.wires, "metal")
        box = self.box(entry, label)
        axis = entry.get("axis")
        if axis not in ("x", "y"):
            raise Failure(self.where(f"{label} axis must be 'x' or 'y', not {axis!r}"))
        current = self.current(entry, label)

        d = self.drawing
        bare = (db.Region(box) - d.region(layer)).merged()
        width = d.um(box.height() if axis == "x" else box.width())
        capacity = wire_ma(self.limits, layer, width)
        name = f"{label} on {layer} {self.span(box)}"
        if not bare.is_empty():
            gap = bare.bbox()
            return Part(name, 0.0, current, f"{layer} {width:.3f} um", f"{layer} is missing over {self.span(gap)}")
        return Part(name, capacity, current, f"{layer} {width:.3f} um across {axis}, {capacity:.3f} mA")

    def via(self, net, number_, entry):
        label = f"route {net} via array {number_}"
        if not isinstance(entry, dict):
            raise Failure(self.where(f"{label} is not a table"))
        layer = self.layer(entry, label, self.limits.cuts, "cut")
        below, above = CUT_METALS[layer]
        if below is None:
            raise Failure(self.where(f"{label} layer {layer} is not a via between metals"))
        box = self.box(entry, label)
        current = self.current(entry, label)

        d = self.drawing
        cuts = d.region(layer).inside(db.Region(box))
        landed = cuts.inside(d.region(below)).inside(d.region(above))
        count = landed.count()
        capacity = self.limits.cut_ma(layer, count)
        note = ""
        if landed.count() < cuts.count():
            note = f"{cuts.count() - count} of {cuts.count()} cuts lack {below} or {above}"
        name = f"{label} on {layer} {self.span(box)}"
        return Part(name, capacity, current, f"{layer} {count} cuts, {capacity:.3f} mA", note)

    def span(self, box):
        d = self.drawing
        return f"({d.um(box.left):.3f}, {d.um(box.bottom):.3f})-({d.um(box.right):.3f}, {d.um(box.top):.3f})"

    def run(self, log):
        routes = self.plan.get("routes")
        if not isinstance(routes, list) or not routes:
            raise Failure(self.where("the plan has no list of routes"))
        wires = []
        vias = []
        for index, route in enumerate(routes):
            if not isinstance(route, dict) or not isinstance(route.get("net"), str):
                raise Failure(self.where(f"route {index} has no net name"))
            net = route["net"]
            for key in ("current_ma", "peak_ma"):
                if not number(route.get(key)) or route[key] < 0:
                    raise Failure(self.where(f"route {net} has no {key}"))
            route_wires = route.get("wires")
            route_vias = route.get("vias")
            if not isinstance(route_wires, list) or not isinstance(route_vias, list):
                raise Failure(self.where(f"route {net} needs lists of wires and vias"))
            if not route_wires and not route_vias:
                raise Failure(self.where(f"route {net} has no wires and no vias"))
            wires.extend(self.wire(net, number_, entry) for number_, entry in enumerate(route_wires))
            vias.extend(self.via(net, number_, entry) for number_, entry in enumerate(route_vias))

        log(f"current: {self.name} {len(routes)} routes, {len(wires)} wires, {len(vias)} via arrays")
        for kind, parts in (("wire", wires), ("via array", vias)):
            least = worst(parts)
            if least is not None:
                log(f"current: {self.name} worst {kind}, {least.text()}")
                log(f"current:     {least.details}")
        return [part.failure(self.name) for part in wires + vias if not part.passes()]


def check_cell(cell, build, limits, log=print):
    """Problems of one cell from build/layout/CELL.json and build/gds/CELL.gds."""
    plan_path = os.path.join(build, "layout", f"{cell}.json")
    gds_path = os.path.join(build, "gds", f"{cell}.gds")
    log(f"current: {cell} from {gds_path} and {plan_path}")
    try:
        plan = read_plan(plan_path)
        if plan["cell"] != cell:
            raise Failure(f"FAIL {plan_path}: the plan is for {plan['cell']}, not {cell}")
        layout, top = read_layout(gds_path, cell)
        drawing = Drawing(layout, top, gds_path)
        checks = []
        if plan.get("kind") == "switch":
            checks.append(SwitchCheck(drawing, plan, limits))
        if "routes" in plan:
            checks.append(RouteCheck(drawing, plan, limits))
        if not checks:
            raise Failure(f"FAIL {cell}: the plan is neither a switch nor has routes, nothing to check")
        problems = []
        for check in checks:
            problems.extend(check.run(log))
    except Failure as failure:
        problems = [str(failure)]

    # Print the first failures, count the rest
    for problem in problems[:SHOWN_FAILURES]:
        log(problem)
    if len(problems) > SHOWN_FAILURES:
        log(f"FAIL {cell}: {len(problems) - SHOWN_FAILURES} more failures like these")
    log(f"current: {cell} {'FAIL' if problems else 'PASS'}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m bhips.checks.current",
        description="Hold every drawn strap, bus, routed wire and via array of a cell to the current it carries.",
        epilog=RULES,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--build", default="build", help="folder with layout/CELL.json and gds/CELL.gds (default build)")
    parser.add_argument("--limits", default=str(LIMITS_PATH), help="current limits per um of wire and per cut")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    arguments = parser.parse_args(argv)

    try:
        limits = read_limits(arguments.limits)
    except Failure as failure:
        print(failure)
        print(f"current: 0 of {len(arguments.cells)} cells pass")
        return 1

    failed = 0
    for cell in arguments.cells:
        if check_cell(cell, arguments.build, limits):
            failed += 1
    print(f"current: {len(arguments.cells) - failed} of {len(arguments.cells)} cells pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
