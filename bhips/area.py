# Cell area estimates
import math

from bhips.layout import capacitor, rules

# Room around the fingers and buses, measured on the drawn first cells
# (bhips_nsw 46.54 x 20.70 um, bhips_psw 53.54 x 31.70 um, bhips_nsw_iso 50.64 x 24.80 um).
SIDE_ROOM_UM = {("nmos", False): 4.46, ("pmos", False): 6.21, ("nmos", True): 8.56}
END_ROOM_UM = {("nmos", False): 6.70, ("pmos", False): 7.70, ("nmos", True): 10.80}
LENGTH_UM = {"nmos": 0.45, "pmos": 0.40}


def switch_box(kind, fingers, finger_um, bus_height_um=rules.MINIMUM_BUS_HEIGHT, isolated=False):
    """Bounding box of a switch cell, width and height in um."""
    pitch = LENGTH_UM[kind] + rules.SOURCE_DRAIN_REGION
    strap = pitch - rules.STRAP_SPACE
    width = fingers * pitch + strap + SIDE_ROOM_UM[(kind, isolated)]
    height = finger_um + 2 * bus_height_um + END_ROOM_UM[(kind, isolated)]
    return width, height


def switch_area(kind, width_um, finger_um, bus_height_um=rules.MINIMUM_BUS_HEIGHT, isolated=False):
    fingers = max(1, math.ceil(width_um / finger_um - 1e-9))
    width, height = switch_box(kind, fingers, finger_um, bus_height_um, isolated)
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
