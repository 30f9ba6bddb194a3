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
from bhips.layout import rules

MIM_DEVICE_AREA_UM2 = 5625.0
MIM_TOTAL_AREA_UM2 = 174800.0
MINIMUM_LENGTH_UM = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.40}
MINIMUM_FINGER_UM = 0.30
FINGER_GRID_NM = 10
SWITCH_KEYS = {"device", "w_um", "l_um", "finger_w_um", "current_ma", "gate_current_ma", "isolated"}
CAPACITOR_KEYS = {"units", "unit_um", "columns"}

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
    unknown = set(sizes) - CAPACITOR_KEYS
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
    return {
        "cell": name,
        "kind": "capacitor",
        "units": int(units),
        "unit_um": round(unit, 3),
        "columns": int(min(sizes["columns"], units)),
        "rows": int(math.ceil(units / min(sizes["columns"], units))),
        "ports": CAPACITOR_PORTS,
    }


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
