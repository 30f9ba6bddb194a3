# Layout helpers
import klayout.db as db

from .rules import CUT_BELOW, VIA_SIZE, VIA_SPACE

DBU = 0.001
GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "TopVia1": (125, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Metal5": (67, 0),
    "Metal5.text": (67, 25),
    "TopMetal1": (126, 0),
    "TopMetal1.text": (126, 25),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.text": (134, 25),
    "Metal3.text": (30, 25),
    "Metal4.text": (50, 25),
    "prBoundary": (189, 4),
}


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def to_dbu(value):
    return int(round(snap(value) / DBU))


class Canvas:
    """A cell being drawn, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, left, bottom, right, top):
        shape = db.Box(to_dbu(left), to_dbu(bottom), to_dbu(right), to_dbu(top))
        self.cell.shapes(self.layer(name)).insert(shape)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.Text(text, to_dbu(x), to_dbu(y)))

    def place(self, child, x=0.0, y=0.0):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(to_dbu(x), to_dbu(y))))

    def cuts(self, name, left, bottom, right, top, size, space):
        """Fill a box with a centred array of square cuts."""
        pitch = size + space
        columns = max(1, int((right - left - size) / pitch + 1e-9) + 1)
        rows = max(1, int((top - bottom - size) / pitch + 1e-9) + 1)
        x0 = snap((left + right - (columns - 1) * pitch - size) / 2)
        y0 = snap((bottom + top - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.box(name, x, y, x + size, y + size)
        return columns * rows

    def ring(self, name, left, bottom, right, top, width):
        """Closed rectangular ring; the box is its outer edge."""
        self.box(name, left, bottom, right, bottom + width)
        self.box(name, left, top - width, right, top)
        self.box(name, left, bottom, left + width, top)
        self.box(name, right - width, bottom, right, top)


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit's PCell {name} did not load; is KLAYOUT_PATH set to the kit's klayout folder?")
    return cell


def boxes(layout, cell, name):
    """Bounding boxes of a cell's shapes on one layer, in um."""
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    return [shape.bbox().to_dtype(DBU) for shape in cell.shapes(index).each() if not shape.is_text()]


def place_isolbox(layout, canvas, outer, clearance, well):
    """The kit's isolbox around a tap ring of the given outer edge; returns the box's inner edge."""
    inner = tuple(snap(value) for value in (outer[0] - clearance, outer[1] - clearance, outer[2] + clearance, outer[3] + clearance))
    box = pcell(
        layout,
        "isolbox",
        l=f"{snap(inner[2] - inner[0] + 2 * well):.3f}u",
        w=f"{snap(inner[3] - inner[1] + 2 * well):.3f}u",
        cont_ring="O",
    )
    canvas.place(box, inner[0], inner[1])
    return inner


def comb_strips(canvas, centres, finger, strip_metal, overhang, strap, metals, source_end, drain_end, via_end):
    """Widened Metal1 strips of a multi-finger device, each with straps stacked over it and vias along
    its finger; even strips are sources and reach down to source_end, odd ones drains up to drain_end."""
    for index, centre in enumerate(centres):
        canvas.box("Metal1", centre - strip_metal / 2, -overhang, centre + strip_metal / 2, finger + overhang)
        bottom, top = (source_end, finger) if index % 2 == 0 else (0.0, drain_end)
        for metal in metals:
            canvas.box(metal, centre - strap / 2, bottom, centre + strap / 2, top)
            canvas.cuts(CUT_BELOW[metal], centre - VIA_SIZE / 2, via_end, centre + VIA_SIZE / 2, finger - via_end, VIA_SIZE, VIA_SPACE)
