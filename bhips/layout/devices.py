# Cells drawn from a device list
import dataclasses
import math

import klayout.db as db

from bhips.current import Limits

from . import rules
from .plan import PlanError, body, check_plan, device_current, segments
from .shapes import Canvas, boxes, comb_strips, pcell, place_isolbox, snap, to_dbu
from .switch import draw_ring

METAL3_TEXT = (30, 25)


@dataclasses.dataclass
class Pin:
    """A vertical wire from a device or tap to the net's track; depth grows away from the channel."""

    net: str
    left: float
    right: float
    depth: float
    current: float = 0.0
    row: str = ""

    @property
    def width(self):
        return snap(self.right - self.left)


@dataclasses.dataclass
class Tile:
    """One device with its strips joined, drawn with the channel above it."""

    name: str
    cell: object
    left: float
    right: float
    bottom: float
    top: float
    pins: list

    @property
    def width(self):
        return snap(self.right - self.left)


@dataclasses.dataclass
class Group:
    """The devices of one type in one domain, inside their tap ring."""

    domain: str
    row: str
    tiles: list
    body: str
    isolation: str = ""
    left: float = 0.0
    resistors: bool = False

    @property
    def margin(self):
        if self.row == "top":
            return rules.WELL_MARGIN
        if self.isolation:
            return rules.ISOLATION_CLEARANCE + rules.ISOLATION_WELL
        if self.resistors:
            return rules.IMPLANT_MARGIN
        return max(rules.IMPLANT_MARGIN, rules.OXIDE_MARGIN)

    @property
    def inner_width(self):
        return snap(sum(tile.width for tile in self.tiles) + rules.TILE_GAP * (len(self.tiles) - 1) + 2 * rules.RING_CLEARANCE)

    @property
    def outer_width(self):
        return snap(self.inner_width + 2 * (rules.RING_WIDTH + self.margin))

    @property
    def depth(self):
        """Depth of the inner edge of the ring's far side."""
        return snap(max(tile.top - tile.bottom for tile in self.tiles) + rules.RING_CLEARANCE)

    @property
    def ring_left(self):
        return snap(self.left + self.margin)


def ceil_grid(value, grid=0.005):
    return round(math.ceil(value / grid - 1e-9) * grid, 3)


def floor_grid(value, grid=0.005):
    return round(math.floor(value / grid + 1e-9) * grid, 3)


def pieces(left, total):
    """Side by side wires, none wider than WIDE_WIRE, of at least total width in all."""
    count = max(1, math.ceil(total / rules.WIDE_WIRE - 1e-9))
    width = ceil_grid(total / count)
    return [(snap(left + index * (width + rules.WIRE_SPACE)), snap(left + index * (width + rules.WIRE_SPACE) + width)) for index in range(count)]


def wire_width(limits, metal, current, minimum):
    if current <= limits.wire_ma(metal, minimum):
        return minimum
    return max(minimum, ceil_grid(current / limits.wires[metal]["ma_per_um"]))


def share(spans, current):
    total = sum(right - left for left, right in spans)
    return [current * (right - left) / total for left, right in spans]


def draw_tile(layout, plan, device, limits):
    name = device["name"]
    kind = device["device"]
    fingers = device["fingers"]
    finger = round(device["w_um"] / fingers, 3)
    cell = layout.create_cell(f"tile_{name}")
    canvas = Canvas(layout, cell)
    transistor = pcell(layout, rules.DEVICE_KINDS[kind], w=f"{snap(finger * fingers):.3f}u", l=f"{device['l_um']:.3f}u", ng=fingers)
    canvas.place(transistor)

    # source and drain strips and gates of the PCell
    strips = sorted((box for box in boxes(layout, transistor, "Metal1") if box.height() > finger / 2 - 1e-6), key=lambda box: box.left)
    gates = sorted(boxes(layout, transistor, "GatPoly"), key=lambda box: box.left)
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise PlanError(f"{name}: the PCell drew {len(strips)} strips and {len(gates)} gates for {fingers} fingers")
    centres = [snap(strip.center().x) for strip in strips]
    pitch = centres[1] - centres[0]
    strap = min(rules.DEVICE_STRAP_MAXIMUM, floor_grid(pitch - rules.STRAP_SPACE))

    # strip current against straps and vias, straps stacked from Metal2 up
    drain_ma = source_ma = device_current(plan, device)
    strip_ma = drain_ma * (2.0 / fingers if fingers > 1 else 1.0)
    per_strap = limits.wire_ma("Metal2", strap)
    stack = max(1, math.ceil(strip_ma / per_strap - 1e-9))
    if stack > len(rules.BAR_METALS):
        raise PlanError(f"{name}: {strip_ma:.2f} mA a strip needs {stack} metals of {strap} um; use more fingers")
    strap_metals = rules.BAR_METALS[:stack]
    end = rules.VIA_END if finger >= 2 * rules.VIA_END + rules.VIA_SIZE else rules.SHORT_VIA_END
    vias = rules.cuts_in_row(finger - 2 * end, rules.VIA_SIZE, rules.VIA_SPACE)
    if limits.cut_ma("Via1", vias) < strip_ma:
        raise PlanError(f"{name}: {vias} vias along a {finger} um finger carry under {strip_ma:.2f} mA")

    # source bar on the far side, stacked when Metal2 alone grows tall
    per_um = limits.wires["Metal2"]["ma_per_um"]
    bar_metals = strap_metals
    if source_ma / per_um > rules.MINIMUM_BUS_HEIGHT:
        bar_metals = rules.BAR_METALS
    bar_height = max(rules.LIGHT_BAR, ceil_grid(source_ma / sum(limits.wires[metal]["ma_per_um"] for metal in bar_metals)))
    source_top = -rules.SOURCE_BAR_GAP
    source_bottom = snap(source_top - bar_height)

    # source pieces leftwards from the first strip, drain pieces rightwards from the second
    source_width = max(strap, wire_width(limits, "Metal2", source_ma, strap))
    first_right = snap(centres[0] + strap / 2)
    source_spans = pieces(0.0, source_width)
    shift = first_right - source_spans[-1][1]
    source_spans = [(snap(left + shift), snap(right + shift)) for left, right in source_spans]
    drain_left = snap(centres[1] - strap / 2)
    drain_span = snap(centres[-1 if fingers % 2 else -2] + strap / 2 - drain_left)
    drain_spans = pieces(drain_left, max(drain_span, wire_width(limits, "Metal2", drain_ma, strap)))
    drain_right = drain_spans[-1][1]
    drain_bottom = snap(finger - rules.GATE_BAR_BOTTOM + rules.DRAIN_BAR_GAP)
    drain_top = snap(drain_bottom + rules.LIGHT_BAR)

    # widen strips, vias along them, straps to the bars; a short strip overhangs its finger for Metal1's minimum area
    overhang = snap(max(0.0, rules.STRIP_MINIMUM_LENGTH - finger) / 2)
    comb_strips(canvas, centres, finger, rules.STRIP_METAL, overhang, strap, strap_metals, source_bottom, drain_top, end)

    # bars
    last_right = snap(centres[-1] + strap / 2)
    canvas.box("Metal2", source_spans[0][0], source_bottom, last_right, source_top)
    for metal in bar_metals[1:]:
        canvas.box(metal, centres[0] - strap / 2, source_bottom, last_right, source_top)
        canvas.cuts(rules.CUT_BELOW[metal], centres[0] - strap / 2 + rules.VIA_END, source_bottom + rules.VIA_END,
                    last_right - rules.VIA_END, source_top - rules.VIA_END, rules.VIA_SIZE, rules.VIA_SPACE)
    for metal in strap_metals:
        canvas.box(metal, drain_left, drain_bottom, drain_right, drain_top)
        if metal != "Metal2":
            canvas.cuts(rules.CUT_BELOW[metal], drain_left + rules.VIA_END, drain_bottom + rules.VIA_END,
                        drain_right - rules.VIA_END, drain_top - rules.VIA_END, rules.VIA_SIZE, rules.VIA_SPACE)

    # gate bar on the channel side, strap and via to the gate pin
    gate_left = gates[0].left
    gate_right = gates[-1].right
    bar_top = snap(finger - rules.GATE_BAR_BOTTOM)
    strap_bottom = snap(finger - rules.GATE_METAL[1])
    strap_top = snap(finger - rules.GATE_METAL[0])
    pin_left = snap(drain_right + rules.WIRE_SPACE)
    pin_right = snap(pin_left + rules.LIGHT_WIRE)
    canvas.box("GatPoly", gate_left, gates[0].top, gate_right, bar_top)
    canvas.cuts("Cont", gate_left + rules.GATE_CONTACT_END, strap_bottom, gate_right - rules.GATE_CONTACT_END, strap_top, rules.CONTACT_SIZE, rules.CONTACT_SPACE)
    canvas.box("Metal1", gate_left, strap_bottom, max(gate_right, pin_right), strap_top)
    canvas.cuts("Via1", pin_left, strap_bottom, pin_right, strap_top, rules.VIA_SIZE, rules.VIA_SPACE)

    # pSD over the PMOS gate bar
    if kind == "sg13_hv_pmos":
        implant = boxes(layout, transistor, "pSD")[0]
        canvas.box("pSD", implant.left, implant.top - rules.IMPLANT_MARGIN, implant.right, bar_top + rules.IMPLANT_MARGIN)

    pins = [Pin(device["source"], left, right, source_bottom, current) for (left, right), current in zip(source_spans, share(source_spans, source_ma))]
    pins += [Pin(device["drain"], left, right, drain_bottom, current) for (left, right), current in zip(drain_spans, share(drain_spans, drain_ma))]
    pins.append(Pin(device["gate"], pin_left, pin_right, strap_bottom))
    outline = transistor.dbbox()
    return Tile(
        name=name,
        cell=cell,
        left=snap(min(source_spans[0][0], outline.left)),
        right=snap(max(pin_right, outline.right)),
        bottom=snap(min(source_bottom, outline.bottom)),
        top=drain_top,
        pins=pins,
    )


def draw_resistor_tile(layout, plan, device, limits):
    """Straight segments side by side, joined in series by Metal1 jumpers at alternate ends; plus on the first segment's
    near end, minus on the last one's near end or, for an odd count, beside its far end."""
    name = device["name"]
    count = device["segments"]
    width = device["w_um"]
    cell = layout.create_cell(f"tile_{name}")
    canvas = Canvas(layout, cell)
    segment = pcell(layout, rules.RESISTOR_KINDS[device["device"]], w=f"{width:.3f}u", l=f"{device['l_um']:.3f}u", b=0)
    pitch = snap(width + rules.RESISTOR_SPACE)
    for index in range(count):
        canvas.place(segment, index * pitch)

    # contact heads of the PCell, the far one below the body and the near one above it
    heads = sorted(boxes(layout, segment, "Metal1"), key=lambda box: box.bottom)
    if len(heads) != 2:
        raise PlanError(f"{name}: the rppd PCell drew {len(heads)} Metal1 heads, not 2")
    far, near = heads
    current = device_current(plan, device)
    height = wire_width(limits, "Metal1", current, snap(near.height()))

    def outward(head, grown):
        """A head's Metal1 grown away from the body to the given height."""
        if head is near:
            return snap(head.bottom), snap(head.bottom + grown)
        return snap(head.top - grown), snap(head.top)

    # jumpers, the first at the far end, each labelled with its inner net so the extracted netlist keeps the name
    for index, joined in enumerate(segments(device)[:-1]):
        head = far if index % 2 == 0 else near
        bottom, top = outward(head, height)
        left, right = snap(index * pitch + head.left), snap((index + 1) * pitch + head.right)
        canvas.box("Metal1", left, bottom, right, top)
        canvas.label("Metal1.text", joined["minus"], snap((left + right) / 2), snap((bottom + top) / 2))

    # pins, each on a Metal1 landing that holds the Via1 cuts for its current
    pin_width = wire_width(limits, "Metal2", current, rules.LIGHT_WIRE)
    columns = rules.cuts_in_row(pin_width, rules.VIA_SIZE, rules.VIA_SPACE)
    rows = max(1, math.ceil(math.ceil(current / limits.cut_ma("Via1") - 1e-9) / columns))
    landing = max(height, snap(rows * (rules.VIA_SIZE + rules.VIA_SPACE) - rules.VIA_SPACE + (near.height() - rules.VIA_SIZE)))

    def pin(net, head, offset, left):
        right = snap(left + pin_width)
        bottom, top = outward(head, landing)
        canvas.box("Metal1", min(left, offset + head.left), bottom, max(right, offset + head.right), top)
        cuts = canvas.cuts("Via1", left, bottom, right, top, rules.VIA_SIZE, rules.VIA_SPACE)
        if limits.cut_ma("Via1", cuts) < current - 1e-9:
            raise PlanError(f"{name}: {cuts} Via1 cuts on its {net} pin carry under {current:.2f} mA")
        return Pin(net, left, right, bottom, current)

    last = snap((count - 1) * pitch)
    pins = [pin(device["plus"], near, 0.0, snap((width - pin_width) / 2))]
    if count % 2 == 0:
        pins.append(pin(device["minus"], near, last, snap(last + (width - pin_width) / 2)))
    else:
        pins.append(pin(device["minus"], far, last, snap(last + far.right + rules.WIRE_SPACE)))
    outline = segment.dbbox()
    return Tile(
        name=name,
        cell=cell,
        left=snap(outline.left),
        right=snap(max(last + outline.right, pins[-1].right)),
        bottom=snap(min(outline.bottom, outward(far, landing)[0])),
        top=snap(max(outline.top, outward(near, landing)[1])),
        pins=pins,
    )


class Row:
    """Depth away from the channel to y; the bottom row hangs below base, the top row stands above it."""

    def __init__(self, name, base=0.0):
        self.name = name
        self.base = base

    def y(self, depth):
        return snap(self.base - depth if self.name == "bottom" else self.base + depth)

    def box(self, left, near, right, far):
        low, high = sorted((self.y(near), self.y(far)))
        return (snap(left), low, snap(right), high)


def make_groups(layout, plan, limits):
    domains = plan["domains"]
    columns = []
    for domain in domains:
        column = []
        for row, kinds in (("bottom", {"sg13_hv_nmos"}), ("bottom", set(rules.RESISTOR_KINDS)), ("top", {"sg13_hv_pmos"})):
            devices = [device for device in plan["devices"] if device["domain"] == domain and device["device"] in kinds]
            if not devices:
                continue
            resistors = devices[0]["device"] in rules.RESISTOR_KINDS
            drawer = draw_resistor_tile if resistors else draw_tile
            tiles = [drawer(layout, plan, device, limits) for device in devices]
            isolation = domains[domain].get("isolation", "") if row == "bottom" else ""
            column.append(Group(domain, row, tiles, body(devices[0], domains), isolation, resistors=resistors))
        if column:
            columns.append(column)

    # columns left to right; in a row, a column's groups side by side from its left edge
    left = 0.0
    for column in columns:
        ends = {}
        for group in column:
            group.left = ends.get(group.row, left)
            ends[group.row] = snap(group.left + group.outer_width + rules.DOMAIN_GAP)
        left = max(ends.values())
    return [group for column in columns for group in column]


def group_pins(group):
    """Pins of a group's tiles and taps, with x in the cell and depth from the channel-side line."""
    pins = []
    x = snap(group.ring_left + rules.RING_WIDTH + rules.RING_CLEARANCE)
    for tile in group.tiles:
        offset = snap(x - tile.left)
        for pin in tile.pins:
            pins.append(Pin(pin.net, snap(pin.left + offset), snap(pin.right + offset), snap(tile.top - pin.depth), pin.current, group.row))
        x = snap(x + tile.width + rules.TILE_GAP)

    # tap ring pin at the channel-side corner
    tap_left = snap(group.ring_left + (rules.RING_WIDTH - rules.TAP_PIN) / 2)
    pins.append(Pin(group.body, tap_left, snap(tap_left + rules.TAP_PIN), -rules.RING_CLEARANCE, 0.0, group.row))

    # isolation ring pin at the isolbox's corner
    if group.isolation:
        centre = snap(group.ring_left - rules.ISOLATION_CLEARANCE - rules.ISOLATION_RING_CENTRE)
        depth = snap(-(rules.RING_CLEARANCE + rules.RING_WIDTH + rules.ISOLATION_CLEARANCE + rules.ISOLATION_RING_CENTRE) + rules.ISOLATION_PAD / 2)
        pins.append(Pin(group.isolation, snap(centre - rules.LIGHT_WIRE / 2), snap(centre + rules.LIGHT_WIRE / 2), depth, 0.0, group.row))
    return pins


def draw_group(layout, canvas, group, row):
    # tiles, the top row's mirrored
    x = snap(group.ring_left + rules.RING_WIDTH + rules.RING_CLEARANCE)
    for tile in group.tiles:
        offset = snap(x - tile.left)
        if row.name == "bottom":
            transform = db.Trans(db.Trans.R0, to_dbu(offset), to_dbu(row.base - tile.top))
        else:
            transform = db.Trans(db.Trans.M0, to_dbu(offset), to_dbu(row.base + tile.top))
        canvas.cell.insert(db.CellInstArray(tile.cell.cell_index(), transform))
        x = snap(x + tile.width + rules.TILE_GAP)

    # tap ring, oxide and well
    inner_right = snap(group.ring_left + rules.RING_WIDTH + group.inner_width)
    outer = row.box(group.ring_left, -rules.RING_CLEARANCE - rules.RING_WIDTH, inner_right + rules.RING_WIDTH, group.depth + rules.RING_WIDTH)
    draw_ring(canvas, outer, p_type=(group.row == "bottom"))
    if not group.resistors:
        canvas.box("ThickGateOx", outer[0] - rules.OXIDE_MARGIN, outer[1] - rules.OXIDE_MARGIN, outer[2] + rules.OXIDE_MARGIN, outer[3] + rules.OXIDE_MARGIN)
    if group.row == "top":
        canvas.box("NWell", outer[0] - rules.WELL_MARGIN, outer[1] - rules.WELL_MARGIN, outer[2] + rules.WELL_MARGIN, outer[3] + rules.WELL_MARGIN)

    # via from the ring to its pin
    near = row.box(group.ring_left, -rules.RING_CLEARANCE - rules.RING_WIDTH, group.ring_left + rules.RING_WIDTH, -rules.RING_CLEARANCE)
    canvas.cuts("Via1", near[0] + rules.CUT_MARGIN, near[1] + rules.VIA_END, near[2] - rules.CUT_MARGIN, near[3] - rules.VIA_END, rules.VIA_SIZE, rules.VIA_SPACE)

    # isolbox around the p-well, a pad and via at its corner
    if group.isolation:
        inner = place_isolbox(layout, canvas, outer, rules.ISOLATION_CLEARANCE, rules.ISOLATION_WELL)
        x = snap(inner[0] - rules.ISOLATION_RING_CENTRE)
        y = snap(inner[3] + rules.ISOLATION_RING_CENTRE)
        half = rules.ISOLATION_PAD / 2
        canvas.box("Metal1", x - half, y - half, x + half, y + half)
        canvas.cuts("Via1", x - rules.VIA_SIZE / 2, y - rules.VIA_SIZE / 2, x + rules.VIA_SIZE / 2, y + rules.VIA_SIZE / 2, rules.VIA_SIZE, rules.VIA_SPACE)
    return outer


def outer_reach(group):
    """How far past the channel-side line the group's ring, well or isolbox reaches."""
    return snap(rules.RING_CLEARANCE + rules.RING_WIDTH + group.margin)


def cut_span(limits, pin):
    """Height of a landing or track that holds the cuts for a pin's current, all cut layers alike."""
    columns = rules.cuts_in_row(pin.width - 2 * rules.CUT_MARGIN, rules.VIA_SIZE, rules.VIA_SPACE)
    rows = math.ceil(math.ceil(pin.current / limits.cut_ma("Via2") - 1e-9) / columns)
    return ceil_grid(max(1, rows) * (rules.VIA_SIZE + rules.VIA_SPACE) - rules.VIA_SPACE + 2 * rules.CUT_MARGIN)


def assign_tracks(plan, pins, limits):
    """Left-edge packing of the nets' intervals; a heavy net or a port has a track of its own.
    Port tracks reach past every pin on the left, where nothing of the cell lies above Metal3, so
    the level above can land a via stack on them."""
    spans = {}
    for pin in pins:
        left, right = spans.get(pin.net, (pin.left, pin.right))
        spans[pin.net] = (min(left, pin.left), max(right, pin.right))
    reach = snap(min(pin.left for pin in pins) - rules.PORT_REACH)
    for port in plan["ports"]:
        if port in spans:
            spans[port] = (reach, spans[port][1])
    heavy, light = [], []
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
        if right - left < rules.TRACK_MINIMUM_LENGTH:
            right = snap(left + rules.TRACK_MINIMUM_LENGTH)
        current = plan.get("net_current_ma", {}).get(net, 0.0)
        height = max([wire_width(limits, "Metal3", current, rules.LIGHT_WIRE)] + [cut_span(limits, pin) for pin in pins if pin.net == net])
        if net in plan["ports"]:
            height = max(height, rules.PORT_TRACK)
        if height > rules.LIGHT_WIRE or net in plan["ports"]:
            heavy.append({"nets": [(net, left, right)], "height": height})
            continue
        for track in light:
            if track["nets"][-1][2] + rules.TRACK_END_SPACE <= left:
                track["nets"].append((net, left, right))
                break
        else:
            light.append({"nets": [(net, left, right)], "height": height})
    return heavy + light


def draw_devices(layout, cell, plan):
    """Two rows of hv devices, PMOS above NMOS, a domain to a column, joined on Metal3 tracks in the channel between them."""
    plan = check_plan(plan)
    canvas = Canvas(layout, cell)
    limits = Limits()
    groups = make_groups(layout, plan, limits)
    pins = [pin for group in groups for pin in group_pins(group)]

    # tracks from the channel's bottom edge up
    bottom_reach = max((outer_reach(group) for group in groups if group.row == "bottom"), default=0.0)
    top_reach = max((outer_reach(group) for group in groups if group.row == "top"), default=0.0)
    tracks = assign_tracks(plan, pins, limits)
    y = snap(bottom_reach + rules.CHANNEL_MARGIN)
    placed = {}
    for index, track in enumerate(tracks):
        track["bottom"] = y
        track["top"] = snap(y + track["height"])
        for net, left, right in track["nets"]:
            placed[net] = (left, track["bottom"], right, track["top"])
            canvas.box("Metal3", left, track["bottom"], right, track["top"])
        following = tracks[index + 1]["height"] if index + 1 < len(tracks) else 0.0
        wide = max(track["height"], following) > rules.WIDE_WIRE
        y = snap(track["top"] + (rules.WIDE_TRACK_SPACE if wide else rules.TRACK_SPACE))
    channel_top = tracks[-1]["top"]

    # landing band above the channel, tall enough for the heaviest top pin's cuts
    landing = max([rules.LIGHT_LANDING] + [cut_span(limits, pin) for pin in pins if pin.row == "top"])
    landing_bottom = snap(channel_top + rules.LANDING_GAP)
    landing_top = snap(landing_bottom + landing)
    top_base = snap(max(landing_top + rules.CHANNEL_MARGIN, bottom_reach + rules.ROW_GAP) + top_reach)
    rows = {"bottom": Row("bottom"), "top": Row("top", top_base)}

    # groups
    for group in groups:
        draw_group(layout, canvas, group, rows[group.row])

    # pins down or up to their tracks
    for pin in pins:
        left, track_bottom, right, track_top = placed[pin.net]
        start = rows[pin.row].y(pin.depth)
        if pin.row == "bottom":
            canvas.box("Metal2", pin.left, start, pin.right, track_top)
            cut = "Via2"
        else:
            canvas.box("Metal2", pin.left, landing_bottom, pin.right, start)
            canvas.box("Metal3", pin.left, landing_bottom, pin.right, landing_top)
            canvas.box("Metal4", pin.left, track_bottom, pin.right, landing_top)
            for name in ("Via2", "Via3"):
                count = canvas.cuts(name, pin.left + rules.CUT_MARGIN, landing_bottom + rules.CUT_MARGIN, pin.right - rules.CUT_MARGIN,
                                    landing_top - rules.CUT_MARGIN, rules.VIA_SIZE, rules.VIA_SPACE)
                check_cuts(limits, name, count, pin)
            cut = "Via3"
        count = canvas.cuts(cut, pin.left + rules.CUT_MARGIN, track_bottom + rules.CUT_MARGIN, pin.right - rules.CUT_MARGIN,
                            track_top - rules.CUT_MARGIN, rules.VIA_SIZE, rules.VIA_SPACE)
        check_cuts(limits, cut, count, pin)

    # port labels on the tracks
    for port in plan["ports"]:
        left, bottom, right, top = placed[port]
        cell.shapes(layout.layer(*METAL3_TEXT)).insert(db.Text(port, to_dbu((left + right) / 2), to_dbu((bottom + top) / 2)))

    devices = len(plan["devices"])
    box = cell.dbbox()
    print(f"draw: {devices} devices in {len(groups)} groups, {len(tracks)} tracks, {box.width():.1f} x {box.height():.1f} um")


def check_cuts(limits, name, count, pin):
    if limits.cut_ma(name, count) < pin.current - 1e-9:
        raise PlanError(f"{pin.net}: {count} {name} cuts of a {pin.width} um pin carry under {pin.current:.2f} mA")
