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

STRAP_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")
BUS_METALS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUT_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4", "TopMetal1": "TopVia1"}


def cuts_in_row(length, size, space):
    """Cuts of one size that fit in a row of the given length."""
    if length < size:
        return 0
    return int((length - size) / (size + space) + 1e-9) + 1
