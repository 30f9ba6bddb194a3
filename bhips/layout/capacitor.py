# Flying capacitor array
from .shapes import Canvas, pcell, snap

UNIT_GAP = 3.0
PLATE_OVERHANG = 0.6
TOP_PLATE_INSET = 0.33
STRAP_FRACTION = 0.5


def draw_capacitor(layout, cell, plan):
    """Array of equal cap_cmim units, top plates joined on TopMetal1 and bottom plates on Metal5."""
    canvas = Canvas(layout, cell)
    unit = plan["unit_um"]
    count = plan["units"]
    columns = plan["columns"]
    pitch = unit + UNIT_GAP
    device = pcell(layout, "cmim", w=f"{unit:.3f}u", l=f"{unit:.3f}u")

    sites = [(index % columns, index // columns) for index in range(count)]
    for column, row in sites:
        canvas.place(device, column * pitch, row * pitch)

    # straps to the right and upper neighbours
    strap_low = snap(unit * (0.5 - STRAP_FRACTION / 2))
    strap_high = snap(unit * (0.5 + STRAP_FRACTION / 2))
    occupied = set(sites)
    for column, row in sites:
        x = column * pitch
        y = row * pitch
        if (column + 1, row) in occupied:
            canvas.box("Metal5", x + unit + PLATE_OVERHANG, y + strap_low, x + pitch - PLATE_OVERHANG, y + strap_high)
            canvas.box("TopMetal1", x + unit - TOP_PLATE_INSET, y + strap_low, x + pitch + TOP_PLATE_INSET, y + strap_high)
        if (column, row + 1) in occupied:
            canvas.box("Metal5", x + strap_low, y + unit + PLATE_OVERHANG, x + strap_high, y + pitch - PLATE_OVERHANG)
            canvas.box("TopMetal1", x + strap_low, y + unit - TOP_PLATE_INSET, x + strap_high, y + pitch + TOP_PLATE_INSET)

    # labels in the first gap, clear of MIM
    ports = plan["ports"]
    canvas.label("TopMetal1.text", ports["top"], snap(unit + UNIT_GAP / 2), snap(unit / 2 + 1.0))
    canvas.label("Metal5.text", ports["bottom"], snap(unit / 2), snap(unit + UNIT_GAP / 2))
