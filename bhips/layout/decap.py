# Decoupling capacitor cell
from .rules import (
    CONTACT_SIZE,
    CONTACT_SPACE,
    CUT_BELOW,
    GATE_BAR_BOTTOM,
    GATE_CONTACT_END,
    GATE_METAL,
    IMPLANT_MARGIN,
    OXIDE_MARGIN,
    RING_CLEARANCE,
    RING_WIDTH,
    SOURCE_DRAIN_METAL,
    TOP_VIA_SIZE,
    TOP_VIA_SPACE,
    VIA_END,
    VIA_SIZE,
    VIA_SPACE,
)
from .shapes import Canvas, boxes, pcell, snap
from .switch import draw_ring

STACK_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")
STACK_METAL = 0.62
STACK_END = 0.10
TOP_VIA_END = 0.20
TOP_METAL_ENCLOSURE = 0.42
LINK_HEIGHT = 0.60


def draw_decap(layout, cell, plan):
    """Rows of hv NMOS capacitors with gates on VDD and source, drain and body on VSS, in a ladder of p+ taps,
    under alternating TopMetal1 rails."""
    canvas = Canvas(layout, cell)
    width = plan["width_um"]
    height = plan["height_um"]
    finger = plan["finger_w_um"]
    fingers = plan["fingers"]
    device = pcell(layout, "nmosHV", w=f"{snap(finger * fingers):.3f}u", l=f"{plan['l_um']:.3f}u", ng=fingers)

    # the PCell's strips and gates against the plan
    strips = sorted((box for box in boxes(layout, device, "Metal1") if box.height() > finger / 2), key=lambda box: box.left)
    gates = sorted(boxes(layout, device, "GatPoly"), key=lambda box: box.left)
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"{cell.name}: the PCell drew {len(strips)} strips and {len(gates)} gates for {fingers} fingers")
    pitch = strips[1].center().x - strips[0].center().x
    if abs(pitch - plan["pitch_um"]) > 1e-3:
        raise RuntimeError(f"{cell.name}: the PCell's pitch is {pitch:.3f} um, the plan's {plan['pitch_um']} um")
    activ = max(box.right for box in boxes(layout, device, "Activ"))
    if abs(activ - plan["activ_um"]) > 1e-3:
        raise RuntimeError(f"{cell.name}: the PCell's Activ is {activ:.3f} um wide, the plan's {plan['activ_um']} um")

    left = plan["device_x_um"]
    centres = [snap(left + strip.center().x) for strip in strips]
    gate_left = snap(left + gates[0].left)
    gate_right = snap(left + gates[-1].right)
    rails = {net: [rail for rail in plan["rails"] if rail["net"] == net] for net in plan["ports"]}

    for index, bottom in enumerate(plan["row_bottoms_um"]):
        canvas.place(device, left, bottom)
        middle = bottom + finger / 2
        band = (snap(middle - plan["via_band_um"] / 2), snap(middle + plan["via_band_um"] / 2))
        vss = rails["VSS"][index]
        if not (vss["bottom"] + TOP_METAL_ENCLOSURE <= band[0] and band[1] <= vss["top"] - TOP_METAL_ENCLOSURE):
            raise RuntimeError(f"{cell.name}: the via band of row {index} is not inside its VSS rail")

        # widened source and drain strips, each with a via stack to its VSS rail
        for centre in centres:
            canvas.box("Metal1", centre - SOURCE_DRAIN_METAL / 2, bottom, centre + SOURCE_DRAIN_METAL / 2, bottom + finger)
            via_stack(canvas, centre - STACK_METAL / 2, band[0], centre + STACK_METAL / 2, band[1], vertical=True)

        # gate bars below and above the fingers, each with a via stack to its VDD rail
        cap = -gates[0].bottom
        for sense, edge in ((1, bottom), (-1, bottom + finger)):
            gate_bar(canvas, gate_left, gate_right, edge, sense, cap, plan["gate_bar"])

        # outer strips tied to the tap ring
        ring_inner = OXIDE_MARGIN + RING_WIDTH
        canvas.box("Metal1", ring_inner - RING_WIDTH / 2, middle - LINK_HEIGHT / 2, centres[0] + SOURCE_DRAIN_METAL / 2, middle + LINK_HEIGHT / 2)
        canvas.box("Metal1", centres[-1] - SOURCE_DRAIN_METAL / 2, middle - LINK_HEIGHT / 2, width - ring_inner + RING_WIDTH / 2, middle + LINK_HEIGHT / 2)

    # ladder of p+ taps: the ring and a bar between each pair of rows
    outer = (OXIDE_MARGIN, OXIDE_MARGIN, snap(width - OXIDE_MARGIN), snap(height - OXIDE_MARGIN))
    draw_ring(canvas, outer, p_type=True)
    canvas.label("Metal1.text", "VSS", snap(outer[0] + RING_WIDTH / 2), snap(height / 2))
    inset = (RING_WIDTH - CONTACT_SIZE) / 2
    for bottom in plan["row_bottoms_um"][:-1]:
        low = snap(bottom + finger - GATE_BAR_BOTTOM + RING_CLEARANCE)
        high = snap(low + RING_WIDTH)
        canvas.box("Activ", outer[0], low, outer[2], high)
        canvas.box("Metal1", outer[0], low, outer[2], high)
        canvas.box("pSD", outer[0] - IMPLANT_MARGIN, low - IMPLANT_MARGIN, outer[2] + IMPLANT_MARGIN, high + IMPLANT_MARGIN)
        canvas.cuts("Cont", outer[0] + RING_WIDTH + CONTACT_SPACE, low + inset, outer[2] - RING_WIDTH - CONTACT_SPACE, high - inset, CONTACT_SIZE, CONTACT_SPACE)

    # thick oxide over the whole cell
    canvas.box("ThickGateOx", 0.0, 0.0, width, height)

    # rails with a label each
    for rail in plan["rails"]:
        canvas.box("TopMetal1", 0.0, rail["bottom"], width, rail["top"])
        canvas.label("TopMetal1.text", rail["net"], snap(width / 2), snap((rail["bottom"] + rail["top"]) / 2))


def via_stack(canvas, left, bottom, right, top, vertical):
    """Metal2 to Metal5 over a Metal1 strip (vertical) or bar, a line of cuts on every level and TopVia1 into TopMetal1."""
    if vertical:
        centre = (left + right) / 2
        for metal in STACK_METALS:
            canvas.box(metal, left, bottom - STACK_END, right, top + STACK_END)
            canvas.cuts(CUT_BELOW[metal], centre - VIA_SIZE / 2, bottom, centre + VIA_SIZE / 2, top, VIA_SIZE, VIA_SPACE)
        canvas.cuts("TopVia1", centre - TOP_VIA_SIZE / 2, bottom, centre + TOP_VIA_SIZE / 2, top, TOP_VIA_SIZE, TOP_VIA_SPACE)
        return
    centre = (bottom + top) / 2
    for metal in STACK_METALS:
        canvas.box(metal, left, bottom, right, top)
        canvas.cuts(CUT_BELOW[metal], left + VIA_END, centre - VIA_SIZE / 2, right - VIA_END, centre + VIA_SIZE / 2, VIA_SIZE, VIA_SPACE)
    canvas.cuts("TopVia1", left + TOP_VIA_END, centre - TOP_VIA_SIZE / 2, right - TOP_VIA_END, centre + TOP_VIA_SIZE / 2, TOP_VIA_SIZE, TOP_VIA_SPACE)


def gate_bar(canvas, gate_left, gate_right, edge, sense, cap, bar):
    """Poly bar joining the gates at one end of a row, contacted to Metal1 and stacked up to TopMetal1.
    Offsets are those of the bar below the row (negative); sense -1 mirrors them above the row's upper edge."""
    def span(low, high):
        return tuple(sorted((snap(edge + sense * low), snap(edge + sense * high))))

    poly = span(GATE_BAR_BOTTOM, -cap)
    metal = span(*GATE_METAL)
    stack = span(bar["bar_bottom_um"], bar["bar_top_um"])
    canvas.box("GatPoly", gate_left, poly[0], gate_right, poly[1])
    canvas.cuts("Cont", gate_left + GATE_CONTACT_END, metal[0], gate_right - GATE_CONTACT_END, metal[1], CONTACT_SIZE, CONTACT_SPACE)
    canvas.box("Metal1", gate_left, metal[0], gate_right, metal[1])
    via_stack(canvas, gate_left, stack[0], gate_right, stack[1], vertical=False)
