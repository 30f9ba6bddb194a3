# Cell area estimates
import math

from bhips.layout import capacitor, rules

# Room around the fingers, buses and gate bus, measured on the drawn cells with their gate bus
# and left-end pins (bhips_nsw 49.01 x 26.00 um, bhips_psw 64.50 x 40.00 um, bhips_nsw_iso
# 173.08 x 31.40 um)
SIDE_ROOM_UM = {("nmos", False): 6.93, ("pmos", False): 7.81, ("nmos", True): 9.82}
END_ROOM_UM = {("nmos", False): 5.90, ("pmos", False): 6.90, ("nmos", True): 10.00}
LENGTH_UM = {"nmos": 0.45, "pmos": 0.40}
# The gate bus is sized for the driver's gate current, which the sizing does not know yet, so it
# counts a typical height (the drawn ones are 2.1 to 6.1 um).
GATE_BUS_UM = 5.0


def switch_box(kind, fingers, finger_um, bus_height_um=rules.MINIMUM_BUS_HEIGHT, isolated=False, gate_bus_um=GATE_BUS_UM):
    """Bounding box of a switch cell, width and height in um."""
    pitch = LENGTH_UM[kind] + rules.SOURCE_DRAIN_REGION
    strap = pitch - rules.STRAP_SPACE
    width = fingers * pitch + strap + SIDE_ROOM_UM[(kind, isolated)]
    height = finger_um + 2 * bus_height_um + END_ROOM_UM[(kind, isolated)] + gate_bus_um
    return width, height


def switch_area(kind, width_um, finger_um, bus_height_um=rules.MINIMUM_BUS_HEIGHT, isolated=False, gate_bus_um=GATE_BUS_UM):
    fingers = max(1, math.ceil(width_um / finger_um - 1e-9))
    width, height = switch_box(kind, fingers, finger_um, bus_height_um, isolated, gate_bus_um)
    return width * height


def switch_area_per_um(kind, isolated=False, finger_um=None):
    """Cell area per um of gate width for a wide switch."""
    finger_um = finger_um or (10.0 if kind == "nmos" else 20.0)
    pitch = LENGTH_UM[kind] + rules.SOURCE_DRAIN_REGION
    _, height = switch_box(kind, 1, finger_um, isolated=isolated)
    return pitch * height / finger_um


def capacitor_box(units, unit_um, columns):
    columns = min(columns, units)
    rows = math.ceil(units / columns)
    pitch = unit_um + capacitor.UNIT_GAP
    margin = 2 * capacitor.PLATE_OVERHANG
    return columns * pitch - capacitor.UNIT_GAP + margin, rows * pitch - capacitor.UNIT_GAP + margin


def capacitor_area(units, unit_um, columns):
    width, height = capacitor_box(units, unit_um, columns)
    return width * height


# stage floorplan, as bhips/layout/stage.py places the cells
SWITCH_ORDER = ("P1", "P2", "N2", "N1")
# TopMetal1 pads at the left end of each switch cell besides its two buses
SWITCH_PADS = {"P1": 2, "P2": 2, "N2": 3, "N1": 2}


def floorplan():
    from bhips.layout import stage
    return stage


def side_room():
    plan = floorplan()
    return plan.EDGE + plan.SPINE + plan.SPINE_GAP


def stage_width(spec, units, switch_boxes, decap_width_um):
    """Width of bhips_stage: the widest of the decoupling, the switch row, the C_F row and the driver."""
    plan = floorplan()
    room = side_room()
    x = room
    for name in SWITCH_ORDER:
        x += plan.CELL_GAP + plan.LANE_OFFSET + SWITCH_PADS[name] * plan.LANE_PITCH + switch_boxes[name][0]
    capacitor = spec["flying_capacitor"]
    mim_width, _ = capacitor_box(units, capacitor["unit_um"], int(capacitor["columns"]))
    blocks = spec["area"]
    beside = 2 * plan.BLOCK_GAP + blocks["precharge_box_um"][0] + blocks["divider_box_um"][0]
    if capacitor["technology"] == "mim_mos":
        # the blocks stand on the MIM array, beside the MOS band
        row = room + max(mim_width, beside) + room
    else:
        row = room + mim_width + beside + room
    return max(decap_width_um + 2 * plan.EDGE, x + room, row, room + blocks["driver_box_um"][0] + room)


def spec_units(spec):
    capacitor = spec["flying_capacitor"]
    return int(math.floor(capacitor["mim_budget_um2"] / capacitor["unit_um"] ** 2 + 1e-9))


def mos_footprint_um2(spec, mos_um2):
    """Drawn area of a MOS capacitor array of this much gate."""
    if mos_um2 <= 0:
        return 0.0
    mos = spec["mos_capacitor"]
    return mos_um2 / (mos["activ_fraction"] * mos["gate_per_activ"])


def cf_row(spec, units, mos_um2, width_um):
    """Height of the C_F row, and the MOS array's footprint, band and well outline.

    The MOS array lies under the MIM units and fills a band above them over the whole row, but for
    a notch at its top right, where the pre-charge and the divider stand."""
    plan = floorplan()
    capacitor = spec["flying_capacitor"]
    blocks = spec["area"]
    mim_width, mim_height = capacitor_box(units, capacitor["unit_um"], int(capacitor["columns"]))
    footprint = mos_footprint_um2(spec, mos_um2)
    if footprint <= 0:
        return max(mim_height, blocks["precharge_box_um"][1], blocks["divider_box_um"][1]), None

    # notch for the blocks, and the band around it
    span = width_um - 2 * side_room()
    notch = (blocks["precharge_box_um"][0] + blocks["divider_box_um"][0] + 2 * plan.BLOCK_GAP,
             max(blocks["precharge_box_um"][1], blocks["divider_box_um"][1]) + plan.BLOCK_GAP)
    under = mim_width * mim_height
    rest = max(0.0, footprint - under)
    band_height = max(notch[1], (rest + notch[0] * notch[1]) / span)
    if footprint < under:
        outline = 2 * (mim_width + footprint / mim_width)
    else:
        outline = 2 * (max(mim_width, span) + mim_height + band_height)
    block = {"footprint_um2": footprint, "band_width_um": span, "band_height_um": band_height, "notch_um": notch, "outline_um": outline}
    return mim_height + band_height, block


def mos_block(spec, mos_um2, decap_width_um=1000.0):
    """The MOS array of cf_row in a stage as wide as its decoupling."""
    plan = floorplan()
    width = max(decap_width_um + 2 * plan.EDGE, 2 * side_room() + spec["area"]["driver_box_um"][0])
    _, block = cf_row(spec, spec_units(spec), mos_um2, width)
    return block


def stage_box(spec, units, mos_um2, switch_boxes, decap_box):
    """Width and height of bhips_stage from its floorplan."""
    plan = floorplan()
    width = stage_width(spec, units, switch_boxes, decap_box[0])
    row_height = max(box[1] for box in switch_boxes.values())
    cf_height, _ = cf_row(spec, units, mos_um2, width)
    height = decap_box[1] + plan.ROW_GAP + row_height + plan.STRAP_CHANNEL + cf_height + plan.DRIVER_GAP + spec["area"]["driver_box_um"][1] + plan.TOP_MARGIN
    return width, height


def switch_activ_um2(kind, width_um, finger_um):
    fingers = max(1, math.ceil(width_um / finger_um - 1e-9))
    return fingers * (LENGTH_UM[kind] + rules.SOURCE_DRAIN_REGION) * finger_um
