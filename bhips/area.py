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
