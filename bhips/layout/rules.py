# Switch cell geometry
SOURCE_DRAIN_REGION = 0.38
SOURCE_DRAIN_METAL = 0.26
STRAP_SPACE = 0.25
VIA_SIZE = 0.19
VIA_SPACE = 0.29
VIA_END = 0.10
TOP_VIA_SIZE = 0.42
TOP_VIA_SPACE = 0.42
TOP_VIA_INSET = 0.45
CONTACT_SIZE = 0.16
CONTACT_SPACE = 0.24
GATE_BAR_BOTTOM = -1.30
GATE_METAL = (-1.15, -0.85)
BUS_GAP = 0.60
MINIMUM_BUS_HEIGHT = 2.00
RING_CLEARANCE = 1.00
GATE_CONTACT_END = 0.07
RING_WIDTH = 0.60
IMPLANT_MARGIN = 0.20
OXIDE_MARGIN = 0.50
WELL_MARGIN = 1.00
ISOLATION_CLEARANCE = 1.50
ISOLATION_WELL = 1.05

STRAP_METALS = ("Metal2", "Metal3")
BUS_METALS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUT_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4", "TopMetal1": "TopVia1"}

# A bus is at least this long, so that TopMetal1 is wide enough and the stage can land TopVia2 on it.
MINIMUM_BUS_LENGTH = 2.00
# Switch buses are drawn taller than their current needs, for more rows of bus vias. Vias
# are most of the extracted wiring once the stage lands TopVia2 along a bus.
SWITCH_BUS_MINIMUM = 4.00
# Magic reads TopVia1 cuts 0.42 um apart as one contact and ties it to the bus at a single
# point, so the buses space them wider and every cut keeps its own place in the extraction.
BUS_TOP_VIA_SPACE = 0.46

# Gate bus and its stacks
GATE_BUS_METALS = ("Metal4", "Metal5")
GATE_STACK_CUTS = ("Via1", "Via2", "Via3")
GATE_BUS_TOP = -0.50
GATE_BUS_MINIMUM = 1.00

# TopMetal1 pins left of the tap ring, kept apart by more than TM1.b (1.64 um)
PIN_CLEARANCE = 1.70
PIN_SPACE = 1.70
PIN_SIDE = 2.20
RING_PIN_CUTS = 3
RING_PIN_VIAS = ("Via1", "Via2", "Via3", "Via4")


def cuts_in_row(length, size, space):
    """Cuts of one size that fit in a row of the given length."""
    if length < size:
        return 0
    return int((length - size) / (size + space) + 1e-9) + 1


def stack_height(rows):
    """Height of a column of via cuts with the metal ends around it."""
    return round(rows * VIA_SIZE + (rows - 1) * VIA_SPACE + 2 * VIA_END, 3)


# Device list cell geometry
DEVICE_KINDS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
DEVICE_MINIMUM_LENGTH = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.40}
DEVICE_MAXIMUM_LENGTH = 10.0
FINGER_RANGE = (0.30, 20.0)
MAXIMUM_FINGERS = 200

# Saturation current a um of gate width can pass, rounded up from the ff corner of
# data/sg13g2_devices.json; a terminal never carries more than its device can drive.
DRIVE_MA_PER_UM = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.15}

DEVICE_STRAP_MAXIMUM = 0.80
STRIP_METAL = 0.26
STRIP_MINIMUM_LENGTH = 0.36
SHORT_VIA_END = 0.05
SOURCE_BAR_GAP = 0.50
DRAIN_BAR_GAP = 0.30
LIGHT_WIRE = 0.30
LIGHT_BAR = 0.60
WIRE_SPACE = 0.30
# Wires are cut into pieces no wider than this, so no part of them is wide metal (Mn.f).
WIDE_WIRE = 9.00
BAR_METALS = ("Metal2", "Metal3", "Metal4")
TILE_GAP = 1.00
TAP_PIN = 0.40
CUT_MARGIN = 0.05
LIGHT_LANDING = 0.60
LANDING_GAP = 0.60
TRACK_SPACE = 0.30
WIDE_TRACK_SPACE = 0.60
TRACK_END_SPACE = 0.60
TRACK_MINIMUM_LENGTH = 1.00
CHANNEL_MARGIN = 1.00
ROW_GAP = 4.00
DOMAIN_GAP = 4.00
ISOLATION_RING_CENTRE = 0.54
ISOLATION_PAD = 0.39

# Resistors of a device list cell
RESISTOR_KINDS = {"rppd": "rppd"}
RESISTOR_MINIMUM_WIDTH = 0.50
RESISTOR_MINIMUM_LENGTH = 0.50
# Longer resistors are split into segments, so a row stays short.
RESISTOR_MAXIMUM_LENGTH = 100.0
MAXIMUM_SEGMENTS = 100
# Poly gap between segments; their pSD, SalBlock and EXTBlock then overlap and leave no notch (EXTB.b, Sal.b).
RESISTOR_SPACE = 0.30
# The kit's ipspec for rppd, 1.2e3 A/m of width.
RESISTOR_MA_PER_UM = 1.2
