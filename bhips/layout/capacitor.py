# Flying capacitor array
import math

import klayout.db as db

from . import rules
from .shapes import Canvas, boxes, pcell, snap, to_dbu

UNIT_GAP = 3.0
PLATE_OVERHANG = 0.6
TOP_PLATE_INSET = 0.33
STRAP_FRACTION = 0.5

# MOS capacitor: an sg13_hv_pmos with its n-well, source and drain on CFT and its gate on CFB
MOS_DEVICE = "sg13_hv_pmos"
MOS_FINGERS = 10
MOS_FINGER_UM = 10.0
MOS_LENGTH_UM = 5.0
MOS_GATE_UM2 = MOS_FINGERS * MOS_FINGER_UM * MOS_LENGTH_UM
# the pmosHV PCell's Activ: a pitch of the length and one contact region a finger, and 0.30 um past the last
MOS_ACTIV_UM = (round(MOS_FINGERS * (MOS_LENGTH_UM + rules.SOURCE_DRAIN_REGION) + 0.30, 3), MOS_FINGER_UM)

# Unit cell of the MOS array, its n-well and thick oxide over the whole cell, so an array is one well.
# The well encloses the Activ by 0.62 um (NW.c1), which sets the width. The height puts the drawn
# area between Activ at 64 % (under AFil.g3's 65 %) and gate at 0.64 x 0.91 of it (the specification's
# footprint), with room for an n-tap row below the device and a poly gate bar above it.
WELL_MARGIN = 0.62
UNIT_CELL_UM = (round(MOS_ACTIV_UM[0] + 2 * WELL_MARGIN, 3), 15.48)
ACTIV_Y = 2.00
TAP_UM = (1.00, 0.60)
TAP_GAP = 0.45
TAPS = 3
GATE_BAR = (0.18, 1.30)
GATE_METAL = (0.50, 1.30)

# unit cell wiring, y from the cell's bottom edge, x from its left edge; every metal covers under 60 %
# of the cell, the kit's global maximum (Mn.k), so that the array adds no metal density rule to the stage
RAIL_SPACE = 0.30
METAL2_CFT = (RAIL_SPACE, 4.90)
METAL2_CFB = (10.60, UNIT_CELL_UM[1] - RAIL_SPACE)
METAL4_CFT = (RAIL_SPACE, 7.90)
METAL4_CFB = (9.60, UNIT_CELL_UM[1] - RAIL_SPACE)
LINE_WIDTH = 14.00
LINE_CFT = 4.00
LINE_CFB = 31.00
CUT_INSET = 0.10

# CFT side strips beside the MIM array: TopMetal1 at TM1.b from the top plates (their least inset), Metal5 at the wide
# metal space (Mn.f, 0.60 um) from the bottom plates
STRIP_TOP_METAL = 2.50
STRIP_TOP_GAP = round(1.64 - TOP_PLATE_INSET, 3)
STRIP_METAL5_GAP = round(0.60 + PLATE_OVERHANG, 3)
SIDE = round(STRIP_TOP_GAP + STRIP_TOP_METAL, 3)
TOP_VIA_ENCLOSURE = 0.42

# Magic's typical sheet and cut resistances of the kit (Ohm/sq, Ohm a cut), for the wiring estimate
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088, "TopMetal1": 0.018}
CUT_OHM = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}


def cuts_in_box(left, bottom, right, top, size=rules.VIA_SIZE, space=rules.VIA_SPACE, inset=CUT_INSET):
    """Columns and rows of square cuts that fit in a box with an inset on every side."""
    return (rules.cuts_in_row(right - left - 2 * inset, size, space), rules.cuts_in_row(top - bottom - 2 * inset, size, space))


def unit_figures():
    """Activ, gate and cut counts of one unit cell of the MOS array."""
    width, height = UNIT_CELL_UM
    activ = MOS_ACTIV_UM[0] * MOS_ACTIV_UM[1] + TAPS * TAP_UM[0] * TAP_UM[1]
    via2 = {net: math.prod(cuts_in_box(0.0, low, LINE_WIDTH, high)) for net, (low, high) in (("CFT", METAL2_CFT), ("CFB", METAL2_CFB))}
    via3 = {net: math.prod(cuts_in_box(0.0, low, LINE_WIDTH, high)) for net, (low, high) in (("CFT", METAL4_CFT), ("CFB", METAL4_CFB))}
    bar_top = ACTIV_Y - TAP_GAP
    via1_cft = rules.cuts_in_row(width - 2 * CUT_INSET, rules.VIA_SIZE, rules.VIA_SPACE) * cuts_in_box(0, bar_top - TAP_UM[1], 1, bar_top)[1]
    gate = (ACTIV_Y + MOS_ACTIV_UM[1] + GATE_METAL[0], ACTIV_Y + MOS_ACTIV_UM[1] + GATE_METAL[1])
    via1_cfb = rules.cuts_in_row(width - 2 * CUT_INSET, rules.VIA_SIZE, rules.VIA_SPACE) * cuts_in_box(0, gate[0], 1, gate[1], inset=0.05)[1]
    return {
        "area_um2": round(width * height, 4),
        "activ_um2": round(activ, 4),
        "activ_fraction": round(activ / (width * height), 4),
        "gate_um2": MOS_GATE_UM2,
        "gate_fraction": round(MOS_GATE_UM2 / (width * height), 4),
        "via1_cuts": {"CFT": via1_cft, "CFB": via1_cfb},
        "via2_cuts": via2,
        "via3_cuts": via3,
    }


def mim_origin(mos):
    """Lower left corner of the first MIM unit: with the MOS array, right of the left CFT strip with its
    Metal5 on the cell's bottom edge; without, at the origin as before."""
    return (SIDE, PLATE_OVERHANG) if mos else (0.0, 0.0)


def mim_sites(plan):
    columns = plan["columns"]
    return [(index % columns, index // columns) for index in range(plan["units"])]


def draw_mim(canvas, plan, origin):
    """Array of equal cap_cmim units, top plates joined on TopMetal1 and bottom plates on Metal5."""
    layout = canvas.layout
    unit = plan["unit_um"]
    pitch = unit + UNIT_GAP
    device = pcell(layout, "cmim", w=f"{unit:.3f}u", l=f"{unit:.3f}u")
    x0, y0 = origin
    inset = top_plate_inset(layout, device)

    sites = mim_sites(plan)
    for column, row in sites:
        canvas.place(device, x0 + column * pitch, y0 + row * pitch)

    # straps to the right and upper neighbours
    strap_low = snap(unit * (0.5 - STRAP_FRACTION / 2))
    strap_high = snap(unit * (0.5 + STRAP_FRACTION / 2))
    occupied = set(sites)
    for column, row in sites:
        x = x0 + column * pitch
        y = y0 + row * pitch
        if (column + 1, row) in occupied:
            canvas.box("Metal5", x + unit + PLATE_OVERHANG, y + strap_low, x + pitch - PLATE_OVERHANG, y + strap_high)
            canvas.box("TopMetal1", x + unit - inset, y + strap_low, x + pitch + inset, y + strap_high)
        if (column, row + 1) in occupied:
            canvas.box("Metal5", x + strap_low, y + unit + PLATE_OVERHANG, x + strap_high, y + pitch - PLATE_OVERHANG)
            canvas.box("TopMetal1", x + strap_low, y + unit - inset, x + strap_high, y + pitch + inset)
    return inset


def top_plate_inset(layout, device):
    """How far the cmim PCell draws its TopMetal1 inside the MIM: 0.33 um for a 75 um unit, more for
    units whose Vmim grid ends further in."""
    plates = boxes(layout, device, "TopMetal1")
    if len(plates) != 1:
        raise RuntimeError(f"the cmim PCell drew {len(plates)} TopMetal1 plates")
    return snap(plates[0].left)


def draw_capacitor(layout, cell, plan):
    """The MIM array alone, or over and beside the MOS array when the plan has one."""
    canvas = Canvas(layout, cell)
    mos = plan.get("mos")
    origin = mim_origin(mos)
    unit = plan["unit_um"]
    inset = draw_mim(canvas, plan, origin)
    if mos:
        draw_mos(layout, canvas, plan, inset)

    # labels in the first gap, clear of MIM; with one column or row, on the CFT strip or a plate's overhang
    ports = plan["ports"]
    x0, y0 = origin
    top = (x0 + unit + UNIT_GAP / 2, y0 + unit / 2 + 1.0)
    if mos and plan["columns"] == 1:
        top = (sum(mos["strips"][0]["top_metal_um"]) / 2, y0 + unit / 2)
    bottom = (x0 + unit / 2, y0 + unit + UNIT_GAP / 2)
    if mos and plan["rows"] == 1:
        bottom = (x0 + unit / 2, y0 - PLATE_OVERHANG / 2)
    canvas.label("TopMetal1.text", ports["top"], snap(top[0]), snap(top[1]))
    canvas.label("Metal5.text", ports["bottom"], snap(bottom[0]), snap(bottom[1]))


def draw_unit_cell(layout, mos):
    """One MOS capacitor with its well, n-taps and wiring from Metal1 to Metal4."""
    cell = layout.create_cell(f"{mos['cell_prefix']}_mos")
    canvas = Canvas(layout, cell)
    width, height = UNIT_CELL_UM
    device = pcell(layout, "pmosHV", w=f"{MOS_FINGERS * MOS_FINGER_UM:.3f}u", l=f"{MOS_LENGTH_UM:.3f}u", ng=MOS_FINGERS)
    canvas.place(device, WELL_MARGIN, ACTIV_Y)

    # the PCell against the plan
    activ = [box for box in boxes(layout, device, "Activ") if box.height() > MOS_FINGER_UM / 2]
    strips = sorted((box for box in boxes(layout, device, "Metal1") if box.height() > MOS_FINGER_UM / 2), key=lambda box: box.left)
    gates = sorted(boxes(layout, device, "GatPoly"), key=lambda box: box.left)
    if len(activ) != 1 or abs(activ[0].width() - MOS_ACTIV_UM[0]) > 1e-3 or abs(activ[0].height() - MOS_ACTIV_UM[1]) > 1e-3:
        raise RuntimeError(f"the pmosHV PCell's Activ is not {MOS_ACTIV_UM[0]} x {MOS_ACTIV_UM[1]} um")
    if len(strips) != MOS_FINGERS + 1 or len(gates) != MOS_FINGERS:
        raise RuntimeError(f"the pmosHV PCell drew {len(strips)} strips and {len(gates)} gates for {MOS_FINGERS} fingers")

    # well and thick oxide over the whole cell
    canvas.box("NWell", 0.0, 0.0, width, height)
    canvas.box("ThickGateOx", 0.0, 0.0, width, height)

    # n-taps under a Metal1 bar that joins the source and drain strips, all on CFT
    bar = (snap(ACTIV_Y - TAP_GAP - TAP_UM[1]), snap(ACTIV_Y - TAP_GAP))
    taps = bar
    for index in range(TAPS):
        centre = snap(WELL_MARGIN + MOS_ACTIV_UM[0] * (2 * index + 1) / (2 * TAPS))
        left, right = snap(centre - TAP_UM[0] / 2), snap(centre + TAP_UM[0] / 2)
        canvas.box("Activ", left, taps[0], right, taps[1])
        canvas.cuts("Cont", left + 0.07, taps[0] + 0.07, right - 0.07, taps[1] - 0.07, rules.CONTACT_SIZE, rules.CONTACT_SPACE)
    canvas.box("Metal1", 0.0, bar[0], width, bar[1])
    for strip in strips:
        canvas.box("Metal1", WELL_MARGIN + strip.left, bar[1] - 0.1, WELL_MARGIN + strip.right, ACTIV_Y + 0.1)

    # poly bar over the gates' far ends, contacted to a Metal1 bar on CFB
    top = ACTIV_Y + MOS_ACTIV_UM[1]
    gate_left, gate_right = snap(WELL_MARGIN + gates[0].left), snap(WELL_MARGIN + gates[-1].right)
    canvas.box("GatPoly", gate_left, top + GATE_BAR[0], gate_right, top + GATE_BAR[1])
    gate_metal = (snap(top + GATE_METAL[0]), snap(top + GATE_METAL[1]))
    middle = (gate_metal[0] + gate_metal[1]) / 2
    canvas.cuts("Cont", gate_left + rules.GATE_CONTACT_END, middle - rules.CONTACT_SIZE / 2, gate_right - rules.GATE_CONTACT_END,
                middle + rules.CONTACT_SIZE / 2, rules.CONTACT_SIZE, rules.CONTACT_SPACE)
    canvas.box("Metal1", 0.0, gate_metal[0], width, gate_metal[1])

    # Via1 up to the Metal2 rails
    canvas.cuts("Via1", CUT_INSET, bar[0] + CUT_INSET, width - CUT_INSET, bar[1] - CUT_INSET, rules.VIA_SIZE, rules.VIA_SPACE)
    canvas.cuts("Via1", CUT_INSET, gate_metal[0] + 0.05, width - CUT_INSET, gate_metal[1] - 0.05, rules.VIA_SIZE, rules.VIA_SPACE)

    # rails on Metal2 and Metal4, lines on Metal3, cuts where a net's line crosses its rails
    rails = {"Metal2": {"CFT": METAL2_CFT, "CFB": METAL2_CFB}, "Metal4": {"CFT": METAL4_CFT}}
    lines = {"CFT": LINE_CFT, "CFB": LINE_CFB}
    for metal, nets in rails.items():
        for low, high in nets.values():
            canvas.box(metal, 0.0, low, width, high)
    for net, left in lines.items():
        canvas.box("Metal3", left, 0.0, left + LINE_WIDTH, height)
        canvas.cuts("Via2", left + CUT_INSET, rails["Metal2"][net][0] + CUT_INSET, left + LINE_WIDTH - CUT_INSET, rails["Metal2"][net][1] - CUT_INSET,
                    rules.VIA_SIZE, rules.VIA_SPACE)
    canvas.box("Metal4", LINE_CFB, METAL4_CFB[0], LINE_CFB + LINE_WIDTH, METAL4_CFB[1])
    for left, (low, high) in ((LINE_CFT, METAL4_CFT), (LINE_CFB, METAL4_CFB)):
        canvas.cuts("Via3", left + CUT_INSET, low + CUT_INSET, left + LINE_WIDTH - CUT_INSET, high - CUT_INSET, rules.VIA_SIZE, rules.VIA_SPACE)

    # the kit's PCell drawn into the unit cell, so the layout keeps no PCell variant by name
    for instance in list(cell.each_inst()):
        instance.flatten()
    return cell


def via_cell(layout, name, width, height, size=rules.VIA_SIZE, space=rules.VIA_SPACE, layer="Via4", inset=CUT_INSET):
    """A block of cuts, placed where a rail or pad lies under Metal5."""
    cell = layout.create_cell(name)
    Canvas(layout, cell).cuts(layer, inset, inset, width - inset, height - inset, size, space)
    return cell


def place_array(canvas, cell, x, y, columns, rows):
    if columns <= 0 or rows <= 0:
        return
    width, height = UNIT_CELL_UM
    canvas.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(to_dbu(x), to_dbu(y)), db.Vector(to_dbu(width), 0),
                                        db.Vector(0, to_dbu(height)), columns, rows))


def draw_mos(layout, canvas, plan, inset):
    """The MOS arrays under the MIM and in the band above it, the CFT strips beside the MIM and Via4 up to
    the bottom plates."""
    mos = plan["mos"]
    unit = draw_unit_cell(layout, {**mos, "cell_prefix": plan["cell"]})
    width, height = UNIT_CELL_UM
    for block in (mos["under"], mos["band"]):
        x, y = block["origin_um"]
        full = block["devices"] // block["columns"] if block["columns"] else 0
        place_array(canvas, unit, x, y, block["columns"], full)
        place_array(canvas, unit, x, snap(y + full * height), block["devices"] - full * block["columns"], 1)

    # CFT strips: TopMetal1 over Metal5, TopVia1 between, straps to the top plates, Via4 down to the rails;
    # TopVia1 spaced as on the switch buses, so that Magic keeps every cut in its place
    pitch = plan["unit_um"] + UNIT_GAP
    x0, y0 = mim_origin(True)
    strap_low = snap(plan["unit_um"] * (0.5 - STRAP_FRACTION / 2))
    strap_high = snap(plan["unit_um"] * (0.5 + STRAP_FRACTION / 2))
    rails = rail_rows(mos)
    for strip in mos["strips"]:
        left, right = strip["top_metal_um"]
        metal5 = strip["metal5_um"]
        bottom, top = strip["y_um"]
        canvas.box("TopMetal1", left, bottom, right, top)
        canvas.box("Metal5", metal5[0], bottom, metal5[1], top)
        drawn = canvas.cuts("TopVia1", left + TOP_VIA_ENCLOSURE, bottom + TOP_VIA_ENCLOSURE, right - TOP_VIA_ENCLOSURE, top - TOP_VIA_ENCLOSURE,
                            rules.TOP_VIA_SIZE, rules.BUS_TOP_VIA_SPACE)
        if drawn != strip["top_via_cuts"]:
            raise RuntimeError(f"{drawn} TopVia1 drawn in the {strip['side']} strip, the plan has {strip['top_via_cuts']}")
        for row in strip["rows"]:
            y = y0 + row * pitch
            if strip["side"] == "left":
                canvas.box("TopMetal1", left, y + strap_low, x0 + inset + 1.0, y + strap_high)
            else:
                x = x0 + (plan["columns"] - 1) * pitch
                canvas.box("TopMetal1", x + plan["unit_um"] - inset - 1.0, y + strap_low, right, y + strap_high)
        strip_via = via_cell(layout, f"{plan['cell']}_via4_{strip['side']}", snap(metal5[1] - metal5[0]), snap(METAL4_CFT[1] - METAL4_CFT[0]))
        cuts = 0
        for rail_bottom in rails:
            if bottom <= rail_bottom + METAL4_CFT[0] and rail_bottom + METAL4_CFT[1] <= top:
                canvas.place(strip_via, metal5[0], rail_bottom + METAL4_CFT[0])
                cuts += strip["via4_per_rail"]
        if cuts != strip["via4_cuts"]:
            raise RuntimeError(f"{cuts} Via4 drawn under the {strip['side']} strip, the plan has {strip['via4_cuts']}")

    # Via4 from the CFB pads up to the bottom plates over them
    blocks = {}
    placed = 0
    for left, bottom, right, top, cuts, _ in pad_sites(plan):
        size = (snap(right - left), snap(top - bottom))
        if size not in blocks:
            blocks[size] = via_cell(layout, f"{plan['cell']}_via4_{len(blocks)}", *size)
        canvas.place(blocks[size], left, bottom)
        placed += cuts
    if placed != mos["via4_pad_cuts"]:
        raise RuntimeError(f"{placed} Via4 drawn on the CFB pads, the plan has {mos['via4_pad_cuts']}")


def rail_rows(mos):
    """Bottom edges of the under-MIM rows that hold a device at the cell's left edge."""
    under = mos["under"]
    rows = math.ceil(under["devices"] / under["columns"] - 1e-9) if under["columns"] else 0
    return [snap(under["origin_um"][1] + row * UNIT_CELL_UM[1]) for row in range(rows)]


def unit_sites(block):
    """Lower left corners of the unit cells of a block, row by row."""
    width, height = UNIT_CELL_UM
    x0, y0 = block["origin_um"]
    return [(snap(x0 + (index % block["columns"]) * width), snap(y0 + (index // block["columns"]) * height)) for index in range(block["devices"])]


def plates(plan):
    """Bottom plates of the MIM units with the Metal5 straps between them, as boxes in um."""
    unit = plan["unit_um"]
    pitch = unit + UNIT_GAP
    x0, y0 = mim_origin(True)
    result = []
    for column, row in mim_sites(plan):
        x = x0 + column * pitch
        y = y0 + row * pitch
        result.append((x - PLATE_OVERHANG, y - PLATE_OVERHANG, x + unit + PLATE_OVERHANG, y + unit + PLATE_OVERHANG))
    return result


def pad_sites(plan):
    """Boxes of Via4 from the CFB pads of the under-MIM array to the bottom plates over them, where a
    pad and a plate overlap enough for a cut: (left, bottom, right, top, cuts, unit cell's corner)."""
    found = []
    plate_boxes = plates(plan)
    for x, y in unit_sites(plan["mos"]["under"]):
        pad = (x + LINE_CFB, y + METAL4_CFB[0], x + LINE_CFB + LINE_WIDTH, y + METAL4_CFB[1])
        for plate in plate_boxes:
            box = (snap(max(pad[0], plate[0])), snap(max(pad[1], plate[1])), snap(min(pad[2], plate[2])), snap(min(pad[3], plate[3])))
            cuts = math.prod(cuts_in_box(*box)) if box[2] > box[0] and box[3] > box[1] else 0
            if cuts:
                found.append((*box, cuts, (x, y)))
    return found


def wiring_estimate(plan):
    """Series resistance of the MOS part's wiring from sheet and cut resistances, in Ohm.

    Every device draws an equal share of the current. Each net is a grid of the unit cells, joined
    sideways by its Metal2 and Metal4 rails and up and down by its Metal3 line, fed at the CFT strips'
    Via4 or at the CFB pads' Via4. The figure is the grid's loss over the current squared, with each
    device's own cuts from Metal1 to Metal3 added."""
    import numpy
    from scipy.sparse import lil_matrix
    from scipy.sparse.linalg import spsolve

    mos = plan["mos"]
    width, height = UNIT_CELL_UM
    unit = mos["unit"]
    sites = [(x, y) for block in (mos["under"], mos["band"]) for x, y in unit_sites(block)]
    index = {site: number for number, site in enumerate(sites)}
    count = len(sites)

    def sideways(rails):
        sheet = 1.0 / sum((high - low) / height / SHEET_OHM[metal] for metal, (low, high) in rails)
        return sheet * width / height

    up = SHEET_OHM["Metal3"] * height / LINE_WIDTH
    nets = {
        "CFT": {"sideways": sideways([("Metal2", METAL2_CFT), ("Metal4", METAL4_CFT)]), "feeds": {}},
        "CFB": {"sideways": sideways([("Metal2", METAL2_CFB)]), "feeds": {}},
    }

    # CFT from the strips' Via4 and TopVia1, CFB through the pads' Via4 and Via3
    rails = rail_rows(mos)
    for strip in mos["strips"]:
        used = [rail for rail in rails if strip["y_um"][0] <= rail + METAL4_CFT[0] and rail + METAL4_CFT[1] <= strip["y_um"][1]]
        if strip["side"] == "right":
            used = used[:strip["via4_cuts"] // strip["via4_per_rail"]] if strip["via4_per_rail"] else []
        for rail in used:
            x = 0.0 if strip["side"] == "left" else snap((mos["under"]["columns"] - 1) * width)
            share = CUT_OHM["Via4"] / strip["via4_per_rail"] + CUT_OHM["TopVia1"] / strip["top_via_cuts"] * len(used)
            nets["CFT"]["feeds"][index[(snap(x), rail)]] = share
    pads = {}
    for *_, cuts, site in pad_sites(plan):
        pads[site] = pads.get(site, 0) + cuts
    for site, cuts in pads.items():
        nets["CFB"]["feeds"][index[site]] = CUT_OHM["Via4"] / cuts + CUT_OHM["Via3"] / unit["via3_cuts"]["CFB"]

    result = {}
    for net, grid in nets.items():
        if not grid["feeds"]:
            raise ValueError(f"{plan['cell']}: no {net} feed to the MOS array")
        conductance = lil_matrix((count, count))
        edges = []
        for (x, y), number in index.items():
            for neighbour, resistance in (((snap(x + width), y), grid["sideways"]), ((x, snap(y + height)), up)):
                other = index.get(neighbour)
                if other is not None:
                    edges.append((number, other, resistance))
        for one, other, resistance in edges:
            conductance[one, one] += 1.0 / resistance
            conductance[other, other] += 1.0 / resistance
            conductance[one, other] -= 1.0 / resistance
            conductance[other, one] -= 1.0 / resistance
        for number, resistance in grid["feeds"].items():
            conductance[number, number] += 1.0 / resistance
        sink = numpy.full(count, 1.0 / count)
        voltage = spsolve(conductance.tocsr(), sink)
        # the loss of a unit current: the feed and grid loss, V . I, and each device's own cuts
        own = sum(CUT_OHM[layer] / unit[f"{layer.lower()}_cuts"][net] for layer in ("Via1", "Via2")) / count
        result[net] = round(float(voltage @ sink) + own, 5)
    result["total"] = round(result["CFT"] + result["CFB"], 5)
    return result
