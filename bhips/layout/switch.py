# Power switch cells
from .rules import (
    BUS_GAP,
    BUS_METALS,
    CONTACT_SIZE,
    CONTACT_SPACE,
    CUT_BELOW,
    GATE_BAR_BOTTOM,
    GATE_CONTACT_END,
    GATE_METAL,
    IMPLANT_MARGIN,
    ISOLATION_CLEARANCE,
    ISOLATION_WELL,
    OXIDE_MARGIN,
    RING_CLEARANCE,
    RING_WIDTH,
    SOURCE_DRAIN_METAL,
    TOP_VIA_INSET,
    TOP_VIA_SIZE,
    TOP_VIA_SPACE,
    VIA_END,
    VIA_SIZE,
    VIA_SPACE,
    WELL_MARGIN,
)
from .shapes import Canvas, boxes, comb_strips, pcell, place_isolbox, snap


def draw_switch(layout, cell, plan):
    """Multi-finger hv switch with drain and source combs, buses up to TopMetal1 and a tap ring."""
    canvas = Canvas(layout, cell)
    kind = plan["device"]
    finger_width = plan["finger_w_um"]
    device = pcell(
        layout,
        "nmosHV" if kind == "sg13_hv_nmos" else "pmosHV",
        w=f"{snap(finger_width * plan['fingers']):.3f}u",
        l=f"{plan['l_um']:.3f}u",
        ng=plan["fingers"],
    )
    canvas.place(device)

    # source and drain strips of the PCell, left to right
    strips = sorted(boxes(layout, device, "Metal1"), key=lambda box: box.left)
    strips = [box for box in strips if box.height() > finger_width / 2]
    gates = sorted(boxes(layout, device, "GatPoly"), key=lambda box: box.left)
    if len(strips) != plan["fingers"] + 1 or len(gates) != plan["fingers"]:
        raise RuntimeError(f"{cell.name}: the PCell drew {len(strips)} strips and {len(gates)} gates for {plan['fingers']} fingers")
    pitch = strips[1].center().x - strips[0].center().x
    if abs(pitch - plan["pitch_um"]) > 1e-3:
        raise RuntimeError(f"{cell.name}: the PCell's pitch is {pitch:.3f} um, the plan's {plan['pitch_um']} um")

    strap = plan["strap_width_um"]
    metals = plan["strap_metals"]
    bus_height = plan["bus_height_um"]
    drain_bottom = finger_width + BUS_GAP
    drain_top = drain_bottom + bus_height
    source_top = GATE_BAR_BOTTOM - BUS_GAP
    source_bottom = source_top - bus_height
    left = snap(strips[0].center().x - strap / 2)
    right = snap(strips[-1].center().x + strap / 2)

    # widen strips and stack straps with vias along them
    centres = [strip.center().x for strip in strips]
    comb_strips(canvas, centres, finger_width, SOURCE_DRAIN_METAL, 0.0, strap, metals, source_top, drain_bottom, VIA_END)

    # drain and source buses on every metal up to TopMetal1
    for bottom, top in ((drain_bottom, drain_top), (source_bottom, source_top)):
        for metal in BUS_METALS:
            canvas.box(metal, left, bottom, right, top)
            if metal == "Metal2":
                continue
            if metal == "TopMetal1":
                canvas.cuts("TopVia1", left + TOP_VIA_INSET, bottom + TOP_VIA_INSET, right - TOP_VIA_INSET, top - TOP_VIA_INSET, TOP_VIA_SIZE, TOP_VIA_SPACE)
            else:
                canvas.cuts(CUT_BELOW[metal], left + VIA_END, bottom + VIA_END, right - VIA_END, top - VIA_END, VIA_SIZE, VIA_SPACE)

    # gate bar below the fingers
    gate_left = gates[0].left
    gate_right = gates[-1].right
    canvas.box("GatPoly", gate_left, GATE_BAR_BOTTOM, gate_right, gates[0].bottom)
    canvas.cuts("Cont", gate_left + GATE_CONTACT_END, GATE_METAL[0], gate_right - GATE_CONTACT_END, GATE_METAL[1], CONTACT_SIZE, CONTACT_SPACE)
    canvas.box("Metal1", gate_left, GATE_METAL[0], gate_right, GATE_METAL[1])

    # pSD over the PMOS gate bar
    if kind == "sg13_hv_pmos":
        implant = boxes(layout, device, "pSD")[0]
        canvas.box("pSD", implant.left, GATE_BAR_BOTTOM - IMPLANT_MARGIN, implant.right, implant.bottom)

    # tap ring
    inner_left = min(left, gate_left, device.dbbox().left) - RING_CLEARANCE
    inner_right = max(right, gate_right, device.dbbox().right) + RING_CLEARANCE
    inner_bottom = source_bottom - RING_CLEARANCE
    inner_top = drain_top + RING_CLEARANCE
    outer = (
        snap(inner_left - RING_WIDTH),
        snap(inner_bottom - RING_WIDTH),
        snap(inner_right + RING_WIDTH),
        snap(inner_top + RING_WIDTH),
    )
    draw_ring(canvas, outer, p_type=(kind == "sg13_hv_nmos"))

    # labels
    ports = plan["ports"]
    middle = snap((left + right) / 2)
    canvas.label("TopMetal1.text", ports["drain"], middle, snap((drain_bottom + drain_top) / 2))
    canvas.label("TopMetal1.text", ports["source"], middle, snap((source_bottom + source_top) / 2))
    canvas.label("Metal1.text", ports["gate"], snap((gate_left + gate_right) / 2), snap(sum(GATE_METAL) / 2))
    canvas.label("Metal1.text", ports["body"], snap(outer[0] + RING_WIDTH / 2), snap((outer[1] + outer[3]) / 2))

    # oxide and well
    edge = (outer[0] - OXIDE_MARGIN, outer[1] - OXIDE_MARGIN, outer[2] + OXIDE_MARGIN, outer[3] + OXIDE_MARGIN)
    canvas.box("ThickGateOx", *edge)
    if kind == "sg13_hv_pmos":
        canvas.box("NWell", outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN, outer[3] + WELL_MARGIN)

    # isolation box around the p-well
    if plan.get("isolated"):
        inner = place_isolbox(layout, canvas, outer, ISOLATION_CLEARANCE, ISOLATION_WELL)
        canvas.label("Metal1.text", ports["isolation"], snap(inner[0] - 0.54), snap((inner[1] + inner[3]) / 2))


def draw_ring(canvas, outer, p_type):
    """Tap ring of Activ, contacts and Metal1; p+ under pSD or n+ without it."""
    left, bottom, right, top = outer
    canvas.ring("Activ", left, bottom, right, top, RING_WIDTH)
    canvas.ring("Metal1", left, bottom, right, top, RING_WIDTH)
    if p_type:
        canvas.ring(
            "pSD",
            left - IMPLANT_MARGIN,
            bottom - IMPLANT_MARGIN,
            right + IMPLANT_MARGIN,
            top + IMPLANT_MARGIN,
            RING_WIDTH + 2 * IMPLANT_MARGIN,
        )

    # contacts along the sides, corners on the horizontal sides
    inset = (RING_WIDTH - CONTACT_SIZE) / 2
    canvas.cuts("Cont", left + inset, bottom + inset, right - inset, bottom + inset + CONTACT_SIZE, CONTACT_SIZE, CONTACT_SPACE)
    canvas.cuts("Cont", left + inset, top - inset - CONTACT_SIZE, right - inset, top - inset, CONTACT_SIZE, CONTACT_SPACE)
    side_bottom = bottom + RING_WIDTH + CONTACT_SPACE
    side_top = top - RING_WIDTH - CONTACT_SPACE
    canvas.cuts("Cont", left + inset, side_bottom, left + inset + CONTACT_SIZE, side_top, CONTACT_SIZE, CONTACT_SPACE)
    canvas.cuts("Cont", right - inset - CONTACT_SIZE, side_bottom, right - inset, side_top, CONTACT_SIZE, CONTACT_SPACE)
