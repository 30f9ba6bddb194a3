# Resistor cells
import klayout.db as db

from .rules import RING_CLEARANCE, RING_WIDTH, VIA_SIZE, VIA_SPACE
from .shapes import Canvas, boxes, pcell, snap, to_dbu
from .switch import draw_ring

# gap between the Metal1 heads of the two rows, which holds one wire on each of Metal1 and Metal2
MIDDLE_GAP = 1.20
END_GAP = 1.00
WIRE = 0.30
PORT_WIRE = 0.60
VIA_MARGIN = 0.05


def place_resistor(layout, canvas, width, length, left, bottom, along_x=False):
    """One straight rppd of the kit's PCell with its body's lower left corner at (left, bottom), upright or
    lying along x; returns its two Metal1 terminal boxes in um, the PCell's first terminal first."""
    device = pcell(layout, "rppd", w=f"{width:.3f}u", l=f"{length:.3f}u", b=0)
    heads = sorted(boxes(layout, device, "Metal1"), key=lambda box: box.bottom)
    if len(heads) != 2:
        raise RuntimeError(f"the rppd PCell drew {len(heads)} Metal1 terminals, not 2")

    # a quarter turn puts the body at x from -length to 0
    rotation = 1 if along_x else 0
    x = snap(left + length) if along_x else snap(left)
    y = snap(bottom)
    canvas.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(rotation, False, to_dbu(x), to_dbu(y))))
    turn = db.DTrans(rotation, False, x, y)
    return [turn * head for head in heads]


def landing(canvas, head):
    """Via1 cuts in a Metal1 terminal under a Metal2 landing of the same box."""
    canvas.box("Metal2", head.left, head.bottom, head.right, head.top)
    canvas.cuts("Via1", head.left + VIA_MARGIN, head.bottom, head.right - VIA_MARGIN, head.top, VIA_SIZE, VIA_SPACE)


def middle_wire(canvas, start, end, level, metal):
    """A wire from one row's middle terminal to the other row's in the next column, through the gap between rows."""
    if metal == "Metal2":
        landing(canvas, start)
        landing(canvas, end)
    for head in (start, end):
        centre = head.center().x
        low, high = sorted((head.center().y, level))
        canvas.box(metal, centre - WIRE / 2, low, centre + WIRE / 2, high)
    canvas.box(metal, start.center().x - WIRE / 2, level - WIRE / 2, end.center().x + WIRE / 2, level + WIRE / 2)


def leg_path(rows, leg, heads):
    """Terminals joined along one leg, column by column, and the leg's two free ends.
    A unit in the top row (row 0) has its middle terminal below, one in the bottom row above."""
    placed = [(column, 0 if rows[0][column] == leg else 1) for column in range(len(rows[0]))]
    middle = {0: "lower", 1: "upper"}
    outer = {0: "upper", 1: "lower"}
    entry = outer[placed[0][1]]
    first = heads[placed[0]][entry]
    joins = []
    for (column, row), (next_column, next_row) in zip(placed, placed[1:]):
        leaving = "lower" if entry == "upper" else "upper"
        crossing = next_row != row
        if crossing and leaving != middle[row]:
            raise RuntimeError(f"leg {leg} would have to cross from column {column} to {next_column} at an outer end")
        entry = middle[next_row] if crossing else leaving
        joins.append((column, heads[(column, row)][leaving], heads[(next_column, next_row)][entry], crossing))
    last = heads[placed[-1]]["lower" if entry == "upper" else "upper"]
    return first, joins, last


def draw_divider(layout, cell, plan):
    """Two legs of equal rppd units in two common-centroid rows, dummies on every edge, a p+ tap ring."""
    canvas = Canvas(layout, cell)
    width = plan["unit_w_um"]
    length = plan["unit_l_um"]
    rows = plan["rows"]
    columns = len(rows[0])
    pitch = snap(width + plan["column_gap_um"])

    # bottom row, then the top row above the middle gap; columns -1 and columns hold dummies
    heads = {}
    for column in range(-1, columns + 1):
        lower, upper = place_resistor(layout, canvas, width, length, (column + 1) * pitch, 0.0)
        heads[(column, 1)] = {"lower": lower, "upper": upper}
    reach = upper.top - length
    top_row = snap(length + 2 * reach + MIDDLE_GAP)
    for column in range(-1, columns + 1):
        lower, upper = place_resistor(layout, canvas, width, length, (column + 1) * pitch, top_row)
        heads[(column, 0)] = {"lower": lower, "upper": upper}

    # end dummies lying along the rows
    span = plan["end_dummy_l_um"]
    ends = [
        place_resistor(layout, canvas, width, span, 0.0, snap(top_row + length + reach + END_GAP), along_x=True),
        place_resistor(layout, canvas, width, span, 0.0, snap(-reach - END_GAP - width), along_x=True),
    ]

    # tap ring
    box = cell.dbbox()
    outer = (
        snap(box.left - RING_CLEARANCE - RING_WIDTH),
        snap(box.bottom - RING_CLEARANCE - RING_WIDTH),
        snap(box.right + RING_CLEARANCE + RING_WIDTH),
        snap(box.top + RING_CLEARANCE + RING_WIDTH),
    )
    draw_ring(canvas, outer, p_type=True)

    # Both legs cross between the same two columns, one on each metal. They take turns on Metal2, whose
    # Via1 landings add about 6 Ohm to a crossing, so neither leg collects them all.
    level = snap(length + reach + MIDDLE_GAP / 2)
    free = {}
    for turn, leg in enumerate("AB"):
        first, joins, last = leg_path(rows, leg, heads)
        for column, start, end, crossing in joins:
            if crossing:
                middle_wire(canvas, start, end, level, ("Metal1", "Metal2")[(column // 2 + turn) % 2])
            else:
                canvas.box("Metal1", min(start.left, end.left), start.bottom, max(start.right, end.right), start.top)
        free[leg] = (first, last)

    # dummies tied to the ring
    inner_left = outer[0] + RING_WIDTH / 2
    inner_right = outer[2] - RING_WIDTH / 2
    for row in (0, 1):
        for head in heads[(-1, row)].values():
            canvas.box("Metal1", inner_left, head.bottom, head.right, head.top)
        for head in heads[(columns, row)].values():
            canvas.box("Metal1", head.left, head.bottom, inner_right, head.top)
    for terminals in ends:
        for head in terminals:
            if head.center().x < span / 2:
                canvas.box("Metal1", inner_left, head.bottom, head.right, head.top)
            else:
                canvas.box("Metal1", head.left, head.bottom, inner_right, head.top)

    # VSS end of leg B on the dummy beside it
    start = free["B"][0]
    dummy = heads[(-1, 1 if start.center().y < level else 0)]["lower" if start.center().y < level else "upper"]
    canvas.box("Metal1", dummy.left, start.bottom, start.right, start.top)

    # VDD up to the ring
    vdd = free["A"][0]
    landing(canvas, vdd)
    port_top = outer[3]
    canvas.box("Metal2", vdd.center().x - PORT_WIRE / 2, vdd.bottom, vdd.center().x + PORT_WIRE / 2, port_top)

    # VREF joins both legs over the right dummy column and goes up to the ring
    spine = heads[(columns, 0)]["upper"].center().x
    ends_of_legs = (free["A"][1], free["B"][1])
    for head in ends_of_legs:
        landing(canvas, head)
        canvas.box("Metal2", head.left, head.bottom, spine + PORT_WIRE / 2, head.top)
    low = min(head.bottom for head in ends_of_legs)
    canvas.box("Metal2", spine - PORT_WIRE / 2, low, spine + PORT_WIRE / 2, port_top)

    # labels on the ring's top side and its left side
    vdd_name, vss_name, vref_name = plan["ports"]
    label_y = snap(port_top - RING_WIDTH / 2)
    canvas.label("Metal2.text", vdd_name, snap(vdd.center().x), label_y)
    canvas.label("Metal2.text", vref_name, snap(spine), label_y)
    canvas.label("Metal1.text", vss_name, snap(outer[0] + RING_WIDTH / 2), snap((outer[1] + outer[3]) / 2))
