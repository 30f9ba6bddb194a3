# Power switch cells
from .rules import (
    BUS_GAP,
    BUS_METALS,
    BUS_TOP_VIA_SPACE,
    CONTACT_SIZE,
    CONTACT_SPACE,
    CUT_BELOW,
    GATE_BAR_BOTTOM,
    GATE_BUS_TOP,
    GATE_CONTACT_END,
    GATE_METAL,
    GATE_STACK_CUTS,
    IMPLANT_MARGIN,
    ISOLATION_CLEARANCE,
    ISOLATION_PAD,
    ISOLATION_RING_CENTRE,
    ISOLATION_WELL,
    MINIMUM_BUS_LENGTH,
    OXIDE_MARGIN,
    PIN_CLEARANCE,
    PIN_SIDE,
    PIN_SPACE,
    RING_CLEARANCE,
    RING_PIN_VIAS,
    RING_WIDTH,
    SOURCE_DRAIN_METAL,
    TOP_VIA_INSET,
    TOP_VIA_SIZE,
    TOP_VIA_SPACE,
    VIA_END,
    VIA_SIZE,
    VIA_SPACE,
    WELL_MARGIN,
    stack_height,
)
from .shapes import Canvas, boxes, comb_strips, pcell, place_isolbox, snap

STACK_METALS = ("Metal1", "Metal2", "Metal3")
RING_PIN_METALS = ("Metal1", "Metal2", "Metal3", "Metal4")


def draw_switch(layout, cell, plan):
    """Multi-finger hv switch with drain and source combs, buses up to TopMetal1, a gate bus on
    Metal4 and Metal5, a tap ring and TopMetal1 pins for gate, body and isolation at the left end."""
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

    # drain bus, fingers, gate bus and source bus, top to bottom
    strap = plan["strap_width_um"]
    metals = plan["strap_metals"]
    bus_height = plan["bus_height_um"]
    drain_bottom = finger_width + BUS_GAP
    drain_top = drain_bottom + bus_height
    gate_top = GATE_BUS_TOP
    gate_bottom = snap(gate_top - plan["gate_bus_height_um"])
    source_top = snap(gate_bottom - BUS_GAP)
    source_bottom = snap(source_top - bus_height)
    left = snap(strips[0].center().x - strap / 2)
    right = snap(strips[-1].center().x + strap / 2)
    short = max(0.0, MINIMUM_BUS_LENGTH - (right - left))
    left, right = snap(left - short / 2), snap(right + short / 2)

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
                canvas.cuts("TopVia1", left + TOP_VIA_INSET, bottom + TOP_VIA_INSET, right - TOP_VIA_INSET, top - TOP_VIA_INSET, TOP_VIA_SIZE, BUS_TOP_VIA_SPACE)
            else:
                canvas.cuts(CUT_BELOW[metal], left + VIA_END, bottom + VIA_END, right - VIA_END, top - VIA_END, VIA_SIZE, VIA_SPACE)

    # gate bar below the fingers
    gate_left = gates[0].left
    gate_right = gates[-1].right
    canvas.box("GatPoly", gate_left, GATE_BAR_BOTTOM, gate_right, gates[0].bottom)
    canvas.cuts("Cont", gate_left + GATE_CONTACT_END, GATE_METAL[0], gate_right - GATE_CONTACT_END, GATE_METAL[1], CONTACT_SIZE, CONTACT_SPACE)
    canvas.box("Metal1", gate_left, GATE_METAL[0], gate_right, GATE_METAL[1])

    # gate stacks over the drain strips
    stack_bottom = snap(GATE_METAL[1] - stack_height(plan["gate_stack_cuts"]["Via1"]))
    if stack_bottom < gate_bottom:
        raise RuntimeError(f"{cell.name}: the gate stacks reach {stack_bottom} um, below the gate bus at {gate_bottom} um")
    stacks = 0
    for centre in centres[1::2]:
        stack_left = snap(centre - VIA_SIZE / 2 - VIA_END)
        stack_right = snap(centre + VIA_SIZE / 2 + VIA_END)
        for metal in STACK_METALS:
            canvas.box(metal, stack_left, stack_bottom, stack_right, GATE_METAL[1])
        for layer in GATE_STACK_CUTS:
            drawn = canvas.cuts(layer, stack_left + VIA_END, stack_bottom + VIA_END, stack_right - VIA_END, GATE_METAL[1] - VIA_END, VIA_SIZE, VIA_SPACE)
            if drawn != plan["gate_stack_cuts"][layer]:
                raise RuntimeError(f"{cell.name}: {drawn} {layer} drawn in a gate stack, the plan has {plan['gate_stack_cuts'][layer]}")
        stacks += 1
    if stacks != plan["gate_stacks"]:
        raise RuntimeError(f"{cell.name}: {stacks} gate stacks drawn, the plan has {plan['gate_stacks']}")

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
    canvas.label("Metal1.text", ports["body"], snap(outer[0] + RING_WIDTH / 2), snap((outer[1] + outer[3]) / 2))

    # oxide and well
    edge = (outer[0] - OXIDE_MARGIN, outer[1] - OXIDE_MARGIN, outer[2] + OXIDE_MARGIN, outer[3] + OXIDE_MARGIN)
    canvas.box("ThickGateOx", *edge)
    if kind == "sg13_hv_pmos":
        canvas.box("NWell", outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN, outer[3] + WELL_MARGIN)

    # isolation box around the p-well
    isolation = None
    if plan.get("isolated"):
        isolation = place_isolbox(layout, canvas, outer, ISOLATION_CLEARANCE, ISOLATION_WELL)

    # gate pin, the gate bus run out to it over the ring
    pin_right = snap(left - PIN_CLEARANCE)
    pin_width, pin_height = plan["gate_pin_um"]
    middle = (gate_bottom + gate_top) / 2
    pin = (snap(pin_right - pin_width), snap(middle - pin_height / 2), pin_right, snap(middle + pin_height / 2))
    gate_end = max(right, gate_right)
    for metal in plan["gate_bus_metals"]:
        canvas.box(metal, pin[0], gate_bottom, gate_end, gate_top)
        canvas.box(metal, *pin)
    canvas.box("TopMetal1", *pin)
    drawn = {
        "Via4": canvas.cuts("Via4", pin[0] + VIA_END, pin[1] + VIA_END, pin[2] - VIA_END, pin[3] - VIA_END, VIA_SIZE, VIA_SPACE),
        "TopVia1": canvas.cuts("TopVia1", pin[0] + TOP_VIA_INSET, pin[1] + TOP_VIA_INSET, pin[2] - TOP_VIA_INSET, pin[3] - TOP_VIA_INSET, TOP_VIA_SIZE, TOP_VIA_SPACE),
    }
    if drawn != plan["gate_pin_cuts"]:
        raise RuntimeError(f"{cell.name}: {drawn} drawn under the gate pin, the plan has {plan['gate_pin_cuts']}")
    canvas.cuts("Via4", pin[2] + VIA_SPACE, gate_bottom + VIA_END, gate_end - VIA_END, gate_top - VIA_END, VIA_SIZE, VIA_SPACE)
    canvas.label("TopMetal1.text", ports["gate"], snap((pin[0] + pin[2]) / 2), snap(middle))

    # body pin above the gate pin, from the ring's left side
    bottom = snap(pin[3] + PIN_SPACE)
    ring_side = (outer[0], outer[1] + RING_WIDTH, outer[0] + RING_WIDTH, outer[3] - RING_WIDTH)
    draw_ring_pin(canvas, cell.name, ports["body"], ring_side, RING_WIDTH, pin_right, bottom, plan["ring_pin_cuts"])

    # isolation pin above that, from the isolbox's contact ring
    if isolation:
        bottom = snap(bottom + PIN_SIDE + PIN_SPACE)
        centre = snap(isolation[0] - ISOLATION_RING_CENTRE)
        ring_side = (snap(centre - ISOLATION_PAD / 2), isolation[1], snap(centre + ISOLATION_PAD / 2), isolation[3])
        draw_ring_pin(canvas, cell.name, ports["isolation"], ring_side, ISOLATION_PAD, pin_right, bottom, plan["ring_pin_cuts"])


def draw_ring_pin(canvas, name, net, side, width, pin_right, pin_bottom, cuts):
    """A TopMetal1 pin left of the switch, fed by a via stack from the Metal1 of one side of a ring."""
    pin = (snap(pin_right - PIN_SIDE), pin_bottom, pin_right, snap(pin_bottom + PIN_SIDE))

    # stack on the ring, level with the pin
    height = stack_height(cuts["Via1"])
    bottom = snap((pin[1] + pin[3] - height) / 2)
    top = snap(bottom + height)
    if bottom < side[1] or top > side[3]:
        raise RuntimeError(f"{name}: the {net} pin at {bottom} to {top} um is off its ring, {side[1]} to {side[3]} um")
    left = snap((side[0] + side[2] - width) / 2)
    right = snap(left + width)
    for metal in RING_PIN_METALS:
        canvas.box(metal, left, bottom, right, top)
    for layer in RING_PIN_VIAS:
        drawn = canvas.cuts(layer, left + VIA_END, bottom + VIA_END, right - VIA_END, top - VIA_END, VIA_SIZE, VIA_SPACE)
        if drawn != cuts[layer]:
            raise RuntimeError(f"{name}: {drawn} {layer} drawn under the {net} pin, the plan has {cuts[layer]}")

    # Metal5 across to the pin
    canvas.box("Metal5", min(pin[0], left), pin[1], max(pin[2], right), pin[3])
    canvas.box("TopMetal1", *pin)
    drawn = canvas.cuts("TopVia1", pin[0] + TOP_VIA_INSET, pin[1] + TOP_VIA_INSET, pin[2] - TOP_VIA_INSET, pin[3] - TOP_VIA_INSET, TOP_VIA_SIZE, TOP_VIA_SPACE)
    if drawn != cuts["TopVia1"]:
        raise RuntimeError(f"{name}: {drawn} TopVia1 drawn under the {net} pin, the plan has {cuts['TopVia1']}")
    canvas.label("TopMetal1.text", net, snap((pin[0] + pin[2]) / 2), snap((pin[1] + pin[3]) / 2))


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
