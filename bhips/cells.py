# Cell plans from sizes
import json
import math
import tomllib
from pathlib import Path

import jinja2

from bhips import driver
from bhips.current import Limits
from bhips.errors import BhipsError
from bhips.records import read_json
from bhips.layout import capacitor as geometry
from bhips.layout import rules

MIM_DEVICE_AREA_UM2 = 5625.0
MIM_TOTAL_AREA_UM2 = 174800.0
MINIMUM_LENGTH_UM = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.40}
MINIMUM_FINGER_UM = 0.30
FINGER_GRID_NM = 10
SWITCH_KEYS = {"device", "w_um", "l_um", "finger_w_um", "current_ma", "gate_current_ma", "isolated"}
CAPACITOR_KEYS = {"units", "unit_um", "columns"}
MOS_KEYS = {"mos_um2", "band_width_um", "current_ma"}
# the specification's [mos_capacitor] footprint: Activ over the array's drawn area, gate over Activ
MOS_ACTIV_FRACTION = 0.64
MOS_GATE_PER_ACTIV = 0.91
# RMS current of the switches on C_F at the drawn MIM over MOS point, when the sizes name none
CF_CURRENT_MA = 60.0

SWITCH_PORTS = {
    "sg13_hv_nmos": {"drain": "D", "gate": "G", "source": "S", "body": "VSS"},
    "sg13_hv_pmos": {"drain": "D", "gate": "G", "source": "S", "body": "B"},
}
ISOLATED_PORTS = {"drain": "D", "gate": "G", "source": "S", "body": "B", "isolation": "ISO"}
CAPACITOR_PORTS = {"top": "CFT", "bottom": "CFB"}
PORT_ORDER = ("drain", "gate", "source", "body", "isolation", "top", "bottom")

# Keys of a switch plan, build/layout/CELL.json
SWITCH_PLAN = {
    "cell": "cell name",
    "kind": "switch",
    "device": "kit device",
    "w_um": "gate width",
    "l_um": "gate length",
    "finger_w_um": "finger width",
    "fingers": "number of fingers",
    "isolated": "NMOS in an isolated p-well",
    "ports": "port of each role",
    "current_ma": "RMS current of drain and source",
    "pitch_um": "finger pitch",
    "strip_current_ma": "current of an inner strip, which collects two fingers",
    "strap_width_um": "width of the straps over a strip",
    "strap_metals": "metals of the straps, Metal2 up",
    "strap_capacity_ma": "current the straps of one strip may carry",
    "bus_height_um": "height of the drain and source buses",
    "bus_capacity_ma": "current a bus may carry along its metals, Metal2 to TopMetal1",
    "bus_cut_capacity_ma": "current the weaker via array of a bus may carry",
    "gate_current_ma": "RMS gate current, from the driver plan or the sizes file",
    "gate_bus_metals": "metals of the gate bus",
    "gate_bus_height_um": "height of the gate bus",
    "gate_bus_capacity_ma": "current the gate bus may carry at its pin end",
    "gate_stacks": "via stacks from the gate bus to the poly bar, one in every gap between source straps",
    "gate_stack_current_ma": "current of one stack, the share of the two fingers beside it",
    "gate_stack_cuts": "cuts of each via layer in one stack",
    "gate_stack_capacity_ma": "current one stack may carry",
    "gate_bar_current_ma": "current of the Metal1 bar from a stack to one gate",
    "gate_contacts": "contacts from the Metal1 bar to the poly bar",
    "gate_contact_capacity_ma": "current those contacts may carry",
    "gate_pin_um": "width and height of the gate pin on TopMetal1",
    "gate_pin_cuts": "Via4 and TopVia1 cuts under the gate pin",
    "gate_pin_capacity_ma": "current those cuts may carry, Via4 taking only the share of Metal4",
    "ring_pin_cuts": "cuts of each via layer from a ring's Metal1 up to its pin",
}


class SizeError(BhipsError, ValueError):
    pass


def read_sizes(path):
    """Cell sizes from a TOML file or from the "cells" table of build/stage.json."""
    path = Path(path)
    if path.suffix == ".json":
        data = read_json(path, SizeError, "no such sizes file")
        if not isinstance(data, dict) or not isinstance(data.get("cells"), dict):
            raise SizeError(f"{path}: no cells table")
        return with_gate_currents(path, data["cells"])
    if not path.is_file():
        raise SizeError(f"{path}: no such sizes file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not valid TOML ({error})") from None


def with_gate_currents(stage_path, sizes):
    """The stage's cell sizes, each switch with the current of its gate net from the driver plan."""
    stage, devices = driver.load(stage_path)
    currents = driver.plan(stage, devices)["net_current_ma"]
    nets = {entry.get("cell"): driver.GATE_NET[name] for name, entry in stage["switches"].items()}
    result = {}
    for name, entry in sizes.items():
        if isinstance(entry, dict) and "device" in entry:
            if name not in nets or nets[name] not in currents:
                raise SizeError(f"{stage_path}: no gate net of {name} in the driver plan")
            entry = {**entry, "gate_current_ma": currents[nets[name]]}
        result[name] = entry
    return result


def switch_plan(name, sizes):
    unknown = set(sizes) - SWITCH_KEYS
    if unknown:
        raise SizeError(f"{name}: unknown keys {sorted(unknown)}")
    device = sizes.get("device")
    if device not in MINIMUM_LENGTH_UM:
        raise SizeError(f"{name}: device must be one of {sorted(MINIMUM_LENGTH_UM)}, not {device!r}")
    for key in ("w_um", "l_um", "finger_w_um", "current_ma", "gate_current_ma"):
        if not isinstance(sizes.get(key), (int, float)) or isinstance(sizes[key], bool) or sizes[key] <= 0:
            raise SizeError(f"{name}: {key} must be a positive number")

    # finger width on the 10 nm grid
    finger_nm = sizes["finger_w_um"] * 1000
    if abs(finger_nm - round(finger_nm / FINGER_GRID_NM) * FINGER_GRID_NM) > 1e-6:
        raise SizeError(f"{name}: finger width {sizes['finger_w_um']} um is not a multiple of 10 nm")
    if sizes["finger_w_um"] < MINIMUM_FINGER_UM:
        raise SizeError(f"{name}: finger width {sizes['finger_w_um']} um is under {MINIMUM_FINGER_UM} um")
    if sizes["l_um"] < MINIMUM_LENGTH_UM[device] - 1e-9:
        raise SizeError(f"{name}: length {sizes['l_um']} um is under {MINIMUM_LENGTH_UM[device]} um")
    fingers = sizes["w_um"] / sizes["finger_w_um"]
    if abs(fingers - round(fingers)) > 1e-6:
        raise SizeError(f"{name}: width {sizes['w_um']} um is not a whole number of {sizes['finger_w_um']} um fingers")

    isolated = bool(sizes.get("isolated", False))
    if isolated and device != "sg13_hv_nmos":
        raise SizeError(f"{name}: only an NMOS switch can sit in an isolated p-well")
    straps = strap_plan(name, sizes["l_um"], sizes["finger_w_um"], int(round(fingers)), sizes["current_ma"])
    gate = gate_plan(name, sizes["l_um"], int(round(fingers)), sizes["gate_current_ma"])
    plan = {
        "cell": name,
        "kind": "switch",
        "device": device,
        "w_um": round(sizes["w_um"], 3),
        "l_um": round(sizes["l_um"], 3),
        "finger_w_um": round(sizes["finger_w_um"], 3),
        "fingers": int(round(fingers)),
        "isolated": isolated,
        "ports": ISOLATED_PORTS if isolated else SWITCH_PORTS[device],
        **straps,
        **gate,
    }
    check_gate(plan)
    return plan


def floor_grid(value, grid=0.005):
    return round(math.floor(value / grid + 1e-9) * grid, 3)


def ceil_grid(value, grid=0.005):
    return round(math.ceil(value / grid - 1e-9) * grid, 3)


def strap_plan(name, length, finger_width, fingers, current_ma, limits=None):
    """Metal over the fingers and on the buses for the switch's current."""
    limits = limits or Limits()
    pitch = round(length + rules.SOURCE_DRAIN_REGION, 3)
    width = floor_grid(pitch - rules.STRAP_SPACE)

    # an inner strip collects two fingers
    strip_ma = current_ma * (2.0 / fingers if fingers > 1 else 1.0)
    per_metal = limits.wire_ma("Metal2", width)
    metals = max(1, math.ceil(strip_ma / per_metal - 1e-9))
    if metals > len(rules.STRAP_METALS):
        raise SizeError(f"{name}: {strip_ma:.2f} mA a strip needs {metals} metals of {width} um; use more fingers")

    # cuts along a strip
    vias = rules.cuts_in_row(finger_width - 2 * rules.VIA_END, rules.VIA_SIZE, rules.VIA_SPACE)
    if limits.cut_ma("Via1", vias) < strip_ma:
        raise SizeError(f"{name}: {vias} vias along a {finger_width} um finger carry under {strip_ma:.2f} mA")

    # buses on every metal from Metal2 to TopMetal1
    per_um = sum(limits.wire_ma(metal, 1.0) for metal in rules.BUS_METALS)
    height = max(rules.MINIMUM_BUS_HEIGHT, rules.SWITCH_BUS_MINIMUM, ceil_grid(current_ma / per_um, 0.1))
    bus_length = max(rules.MINIMUM_BUS_LENGTH, fingers * pitch + width)
    columns = rules.cuts_in_row(bus_length - 2 * rules.VIA_END, rules.VIA_SIZE, rules.VIA_SPACE)
    rows = rules.cuts_in_row(height - 2 * rules.VIA_END, rules.VIA_SIZE, rules.VIA_SPACE)
    top_columns = rules.cuts_in_row(bus_length - 2 * rules.TOP_VIA_INSET, rules.TOP_VIA_SIZE, rules.BUS_TOP_VIA_SPACE)
    top_rows = rules.cuts_in_row(height - 2 * rules.TOP_VIA_INSET, rules.TOP_VIA_SIZE, rules.BUS_TOP_VIA_SPACE)
    bus_cut_ma = min(limits.cut_ma("Via2", columns * rows), limits.cut_ma("TopVia1", top_columns * top_rows))
    if bus_cut_ma < current_ma:
        raise SizeError(f"{name}: the bus vias carry {bus_cut_ma:.1f} mA, under {current_ma} mA")

    return {
        "current_ma": current_ma,
        "pitch_um": pitch,
        "strip_current_ma": round(strip_ma, 4),
        "strap_width_um": width,
        "strap_metals": list(rules.STRAP_METALS[:metals]),
        "strap_capacity_ma": round(per_metal * metals, 4),
        "bus_height_um": height,
        "bus_capacity_ma": round(sum(limits.wire_ma(metal, height) for metal in rules.BUS_METALS), 3),
        "bus_cut_capacity_ma": round(bus_cut_ma, 3),
    }


def gate_plan(name, length, fingers, gate_current_ma, limits=None):
    """Gate bus on Metal4 and Metal5, its stacks down to the poly bar and its pin, sized for the
    gate current; check_gate holds the figures to their limits."""
    limits = limits or Limits()
    pitch = round(length + rules.SOURCE_DRAIN_REGION, 3)

    # stacks, each feeding the two fingers of its gap
    stacks = math.ceil(fingers / 2)
    stack_ma = gate_current_ma * min(2, fingers) / fingers
    per_cut = min(limits.cut_ma(layer) for layer in rules.GATE_STACK_CUTS)
    rows = max(1, math.ceil(stack_ma / per_cut - 1e-9))

    # contacts along the poly bar
    span = (fingers - 1) * pitch + length - 2 * rules.GATE_CONTACT_END
    contacts = rules.cuts_in_row(span, rules.CONTACT_SIZE, rules.CONTACT_SPACE)

    # bus for the whole current at the pin end, and over the stacks
    per_um = sum(limits.wire_ma(metal, 1.0) for metal in rules.GATE_BUS_METALS)
    cover = ceil_grid(rules.GATE_BUS_TOP - rules.GATE_METAL[1] + rules.stack_height(rows), 0.1)
    height = max(rules.GATE_BUS_MINIMUM, cover, ceil_grid(gate_current_ma / per_um, 0.1))
    capacity = sum(limits.wire_ma(metal, height) for metal in rules.GATE_BUS_METALS)

    # pin as tall as the bus, wide enough for TopVia1 to take the whole current
    pin_height = max(rules.PIN_SIDE, height)
    top_rows = rules.cuts_in_row(pin_height - 2 * rules.TOP_VIA_INSET, rules.TOP_VIA_SIZE, rules.TOP_VIA_SPACE)
    top_columns = math.ceil(math.ceil(gate_current_ma / limits.cut_ma("TopVia1") - 1e-9) / top_rows)
    pin_width = max(rules.PIN_SIDE, ceil_grid(top_columns * (rules.TOP_VIA_SIZE + rules.TOP_VIA_SPACE) - rules.TOP_VIA_SPACE + 2 * rules.TOP_VIA_INSET))
    top_vias = pin_cuts(pin_width, pin_height, rules.TOP_VIA_INSET, rules.TOP_VIA_SIZE, rules.TOP_VIA_SPACE)
    vias = pin_cuts(pin_width, pin_height, rules.VIA_END, rules.VIA_SIZE, rules.VIA_SPACE)
    metal4_share = limits.wire_ma("Metal4", height) / capacity

    return {
        "gate_current_ma": gate_current_ma,
        "gate_bus_metals": list(rules.GATE_BUS_METALS),
        "gate_bus_height_um": height,
        "gate_bus_capacity_ma": round(capacity, 3),
        "gate_stacks": stacks,
        "gate_stack_current_ma": round(stack_ma, 4),
        "gate_stack_cuts": {layer: rows for layer in rules.GATE_STACK_CUTS},
        "gate_stack_capacity_ma": round(per_cut * rows, 3),
        "gate_bar_current_ma": round(gate_current_ma / fingers, 4),
        "gate_contacts": contacts,
        "gate_contact_capacity_ma": round(limits.cut_ma("Cont", contacts), 3),
        "gate_pin_um": [pin_width, pin_height],
        "gate_pin_cuts": {"Via4": vias, "TopVia1": top_vias},
        "gate_pin_capacity_ma": round(min(limits.cut_ma("TopVia1", top_vias), limits.cut_ma("Via4", vias) / metal4_share), 3),
        "ring_pin_cuts": {**{layer: rules.RING_PIN_CUTS for layer in rules.RING_PIN_VIAS},
                          "TopVia1": pin_cuts(rules.PIN_SIDE, rules.PIN_SIDE, rules.TOP_VIA_INSET, rules.TOP_VIA_SIZE, rules.TOP_VIA_SPACE)},
    }


def pin_cuts(width, height, inset, size, space):
    return rules.cuts_in_row(width - 2 * inset, size, space) * rules.cuts_in_row(height - 2 * inset, size, space)


def check_gate(plan, limits=None):
    """The gate figures of a switch plan against its gate current; a shortfall raises SizeError."""
    limits = limits or Limits()
    name = plan["cell"]
    current = plan["gate_current_ma"]
    fingers = plan["fingers"]

    # bus at its pin end
    height = plan["gate_bus_height_um"]
    capacity = sum(limits.wire_ma(metal, height) for metal in plan["gate_bus_metals"])
    if capacity < current - 1e-9:
        raise SizeError(f"{name}: a {height} um gate bus on {', '.join(plan['gate_bus_metals'])} carries {capacity:.2f} mA, under {current} mA")

    # a stack in every gap, each for the two fingers beside it
    gaps = math.ceil(fingers / 2)
    if plan["gate_stacks"] < gaps:
        raise SizeError(f"{name}: {plan['gate_stacks']} gate stacks for {gaps} gaps between source straps")
    share = current * min(2, fingers) / fingers
    for layer in rules.GATE_STACK_CUTS:
        cuts = plan["gate_stack_cuts"].get(layer, 0)
        if limits.cut_ma(layer, cuts) < share - 1e-9:
            raise SizeError(f"{name}: {cuts} {layer} in a gate stack carry under {share:.3f} mA")

    # Metal1 bar from a stack to each of its gates, and the contacts to the poly bar
    bar_width = round(rules.GATE_METAL[1] - rules.GATE_METAL[0], 3)
    if current / fingers > limits.wire_ma("Metal1", bar_width) + 1e-9:
        raise SizeError(f"{name}: the {bar_width} um Metal1 gate bar carries {current / fingers:.3f} mA to a gate, "
                        f"over {limits.wire_ma('Metal1', bar_width)} mA; use more fingers")
    if limits.cut_ma("Cont", plan["gate_contacts"]) < current - 1e-9:
        raise SizeError(f"{name}: {plan['gate_contacts']} gate contacts carry under {current} mA; use more fingers")

    # pin, Metal4 bringing its share up through Via4
    if limits.cut_ma("TopVia1", plan["gate_pin_cuts"]["TopVia1"]) < current - 1e-9:
        raise SizeError(f"{name}: {plan['gate_pin_cuts']['TopVia1']} TopVia1 under the gate pin carry under {current} mA")
    metal4_ma = current * limits.wire_ma("Metal4", height) / capacity
    if limits.cut_ma("Via4", plan["gate_pin_cuts"]["Via4"]) < metal4_ma - 1e-9:
        raise SizeError(f"{name}: {plan['gate_pin_cuts']['Via4']} Via4 under the gate pin carry under {metal4_ma:.2f} mA")


def capacitor_plan(name, sizes):
    unknown = set(sizes) - CAPACITOR_KEYS - MOS_KEYS
    if unknown:
        raise SizeError(f"{name}: unknown keys {sorted(unknown)}")
    for key in CAPACITOR_KEYS:
        if not isinstance(sizes.get(key), (int, float)) or sizes[key] <= 0:
            raise SizeError(f"{name}: {key} must be a positive number")
    units = sizes["units"]
    unit = sizes["unit_um"]
    if unit * unit > MIM_DEVICE_AREA_UM2 + 1e-9:
        raise SizeError(f"{name}: a {unit} um unit is over the {MIM_DEVICE_AREA_UM2:.0f} um2 a MIM device may have")
    if units * unit * unit > MIM_TOTAL_AREA_UM2 + 1e-9:
        raise SizeError(f"{name}: {units} units hold {units * unit * unit:.0f} um2 of MIM, over the {MIM_TOTAL_AREA_UM2:.0f} um2 budget")
    plan = {
        "cell": name,
        "kind": "capacitor",
        "units": int(units),
        "unit_um": round(unit, 3),
        "columns": int(min(sizes["columns"], units)),
        "rows": int(math.ceil(units / min(sizes["columns"], units))),
        "ports": CAPACITOR_PORTS,
    }
    if set(sizes) & MOS_KEYS:
        plan["mos"] = mos_plan(name, plan, sizes)
    return plan


def positive(name, sizes, key):
    value = sizes.get(key)
    if key not in sizes:
        raise SizeError(f"{name}: a MIM over MOS capacitor needs {key}")
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise SizeError(f"{name}: {key} must be a positive number, not {value!r}")
    return float(value)


def mos_plan(name, plan, sizes, limits=None):
    """MOS capacitors under the MIM array and in a band above it, and the CFT strips beside the MIM."""
    limits = limits or Limits()
    mos_um2 = positive(name, sizes, "mos_um2")
    band_width = positive(name, sizes, "band_width_um")
    current = positive(name, sizes, "current_ma") if "current_ma" in sizes else CF_CURRENT_MA
    width, height = geometry.UNIT_CELL_UM
    unit = geometry.unit_figures()

    # whole devices within the specification's footprint
    devices = math.ceil(mos_um2 / geometry.MOS_GATE_UM2 - 1e-9)
    footprint = devices * unit["area_um2"]
    limit = mos_um2 / (MOS_ACTIV_FRACTION * MOS_GATE_PER_ACTIV)
    if footprint > limit + 1e-6:
        raise SizeError(f"{name}: {devices} devices take {footprint:.0f} um2, over the {limit:.0f} um2 the specification's footprint allows "
                        f"for {mos_um2:.0f} um2 of gate; use a multiple of {geometry.MOS_GATE_UM2:.0f} um2")

    # MIM array right of the left strip, its Metal5 on the cell's bottom edge
    pitch = plan["unit_um"] + geometry.UNIT_GAP
    x0, y0 = geometry.mim_origin(True)
    mim_right = x0 + plan["columns"] * pitch - geometry.UNIT_GAP
    mim_top = y0 + plan["rows"] * pitch - geometry.UNIT_GAP + geometry.PLATE_OVERHANG
    full_rows = plan["units"] // plan["columns"]

    # under the MIM and the right strip, then the band from the left edge up
    columns = math.ceil((mim_right + geometry.SIDE) / width - 1e-9)
    rows = math.ceil(mim_top / height - 1e-9)
    under = min(devices, columns * rows)
    band = devices - under
    band_columns = int(math.floor(band_width / width + 1e-9))
    if band and band_columns < 1:
        raise SizeError(f"{name}: a band {band_width} um wide holds no {width} um unit cell")
    band_rows = math.ceil(band / band_columns - 1e-9) if band else 0
    under_rows = math.ceil(under / columns - 1e-9)
    band_y = round(rows * height, 3)

    # CFT strips, each alone sized for the whole current
    left_rows = list(range(plan["rows"]))
    right_rows = list(range(full_rows))
    rails = [round(row * height, 3) for row in range(under_rows)]
    strips = []
    for side, strip_rows in (("left", left_rows), ("right", right_rows)):
        if side == "left":
            top_metal = (0.0, geometry.STRIP_TOP_METAL)
            metal5 = (0.0, round(x0 - geometry.STRIP_METAL5_GAP, 3))
        else:
            top_metal = (round(mim_right + geometry.STRIP_TOP_GAP, 3), round(mim_right + geometry.SIDE, 3))
            metal5 = (round(mim_right + geometry.STRIP_METAL5_GAP, 3), round(mim_right + geometry.SIDE, 3))
        top = round(y0 + len(strip_rows) * pitch - geometry.UNIT_GAP + geometry.PLATE_OVERHANG, 3)
        inner = (top_metal[1] - top_metal[0] - 2 * geometry.TOP_VIA_ENCLOSURE, top - 2 * geometry.TOP_VIA_ENCLOSURE)
        top_vias = math.prod(rules.cuts_in_row(length, rules.TOP_VIA_SIZE, rules.BUS_TOP_VIA_SPACE) for length in inner)
        per_rail = math.prod(geometry.cuts_in_box(0.0, geometry.METAL4_CFT[0], metal5[1] - metal5[0], geometry.METAL4_CFT[1]))
        under_strip = [rail for rail in rails if rail + geometry.METAL4_CFT[1] <= top]
        if side == "right":
            # the right strip lies over the rows that reach it
            under_strip = [rail for index, rail in enumerate(under_strip) if (index + 1) * columns <= under]
        via4 = per_rail * len(under_strip)
        capacity = min(limits.cut_ma("TopVia1", top_vias), limits.cut_ma("Via4", via4))
        if side == "left" and capacity < current - 1e-9:
            raise SizeError(f"{name}: the left CFT strip's {top_vias} TopVia1 and {via4} Via4 carry {capacity:.1f} mA, under {current:.1f} mA")
        strips.append({
            "side": side,
            "top_metal_um": list(top_metal),
            "metal5_um": list(metal5),
            "y_um": [0.0, top],
            "rows": strip_rows,
            "top_via_cuts": top_vias,
            "via4_per_rail": per_rail,
            "via4_cuts": via4,
            "capacity_ma": round(capacity, 2),
        })

    # grid currents, the whole current taken by the MOS part
    per_device = current / devices
    grid = {
        "device_ma": round(per_device, 4),
        "row_ma": round(per_device * columns, 3),
        "row_capacity_ma": round(limits.wire_ma("Metal4", geometry.METAL4_CFT[1] - geometry.METAL4_CFT[0])
                                 + limits.wire_ma("Metal2", geometry.METAL2_CFT[1] - geometry.METAL2_CFT[0]), 3),
        "line_ma": round(per_device * (band_rows + rows), 3),
        "line_capacity_ma": round(limits.wire_ma("Metal3", geometry.LINE_WIDTH), 3),
        "device_cut_capacity_ma": round(min(limits.cut_ma("Via1", min(unit["via1_cuts"].values())),
                                            limits.cut_ma("Via2", min(unit["via2_cuts"].values())),
                                            limits.cut_ma("Via3", min(unit["via3_cuts"].values()))), 3),
    }
    for figure, capacity in (("row_ma", "row_capacity_ma"), ("line_ma", "line_capacity_ma"), ("device_ma", "device_cut_capacity_ma")):
        if grid[figure] > grid[capacity]:
            raise SizeError(f"{name}: {figure} {grid[figure]} mA is over its {grid[capacity]} mA")

    mos = {
        "device": geometry.MOS_DEVICE,
        "w_um": geometry.MOS_FINGERS * geometry.MOS_FINGER_UM,
        "l_um": geometry.MOS_LENGTH_UM,
        "fingers": geometry.MOS_FINGERS,
        "finger_w_um": geometry.MOS_FINGER_UM,
        "mos_um2": round(mos_um2, 1),
        "devices": devices,
        "gate_um2": round(devices * geometry.MOS_GATE_UM2, 1),
        "unit_cell_um": [width, height],
        "unit": unit,
        "footprint_um2": round(footprint, 1),
        "footprint_limit_um2": round(limit, 1),
        "band_width_um": round(band_width, 3),
        "under": {"origin_um": [0.0, 0.0], "columns": columns, "rows": under_rows, "devices": under},
        "band": {"origin_um": [0.0, band_y], "columns": band_columns if band else 0, "rows": band_rows, "devices": band},
        "mim_origin_um": [x0, y0],
        "box_um": [round(max(columns * width, band_columns * width if band else 0.0, mim_right + geometry.SIDE), 3),
                   round(band_y + band_rows * height if band else max(under_rows * height, mim_top), 3)],
        "current_ma": current,
        "strips": strips,
        "grid": grid,
    }
    pads = geometry.pad_sites({**plan, "mos": mos})
    mos["via4_pads"] = len(pads)
    mos["via4_pad_cuts"] = sum(pad[4] for pad in pads)
    if limits.cut_ma("Via4", mos["via4_pad_cuts"]) < current - 1e-9:
        raise SizeError(f"{name}: {mos['via4_pad_cuts']} Via4 from the CFB pads to the bottom plates carry under {current:.1f} mA")
    mos["wiring_ohm"] = geometry.wiring_estimate({**plan, "mos": mos})
    return mos


def plans(sizes):
    result = []
    for name, entry in sizes.items():
        if not isinstance(entry, dict):
            raise SizeError(f"{name}: expected a table of sizes")
        if "device" in entry:
            result.append(switch_plan(name, entry))
        elif "units" in entry:
            result.append(capacitor_plan(name, entry))
        else:
            raise SizeError(f"{name}: neither a switch nor a capacitor")
    if not result:
        raise SizeError("no cells in the sizes file")
    return result


def port_list(plan):
    return [plan["ports"][role] for role in PORT_ORDER if role in plan["ports"]]


def schematic(plan, source):
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("bhips", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template(f"{plan['kind']}.spice.j2")
    return template.render(plan=plan, ports=port_list(plan), source=source)


def write_views(sizes_path, build):
    build = Path(build)
    (build / "layout").mkdir(parents=True, exist_ok=True)
    (build / "spice").mkdir(parents=True, exist_ok=True)
    written = []
    for plan in plans(read_sizes(sizes_path)):
        plan_path = build / "layout" / f"{plan['cell']}.json"
        plan_path.write_text(json.dumps(plan, indent=2) + "\n")
        spice_path = build / "spice" / f"{plan['cell']}.spice"
        spice_path.write_text(schematic(plan, sizes_path))
        print(f"layout: {plan['cell']} -> {plan_path}, {spice_path}")
        written.append(plan)
    return written
