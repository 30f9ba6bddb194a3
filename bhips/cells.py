# Cell plans from sizes
import json
import math
import tomllib
from pathlib import Path

import jinja2

from bhips.current import Limits
from bhips.errors import BhipsError
from bhips.records import read_json
from bhips.layout import rules

MIM_DEVICE_AREA_UM2 = 5625.0
MIM_TOTAL_AREA_UM2 = 174800.0
MINIMUM_LENGTH_UM = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.40}
MINIMUM_FINGER_UM = 0.30
FINGER_GRID_NM = 10
SWITCH_KEYS = {"device", "w_um", "l_um", "finger_w_um", "current_ma", "isolated"}
CAPACITOR_KEYS = {"units", "unit_um", "columns"}

SWITCH_PORTS = {
    "sg13_hv_nmos": {"drain": "D", "gate": "G", "source": "S", "body": "VSS"},
    "sg13_hv_pmos": {"drain": "D", "gate": "G", "source": "S", "body": "B"},
}
ISOLATED_PORTS = {"drain": "D", "gate": "G", "source": "S", "body": "B", "isolation": "ISO"}
CAPACITOR_PORTS = {"top": "CFT", "bottom": "CFB"}
PORT_ORDER = ("drain", "gate", "source", "body", "isolation", "top", "bottom")


class SizeError(BhipsError, ValueError):
    pass


def read_sizes(path):
    """Cell sizes from a TOML file or from the "cells" table of build/stage.json."""
    path = Path(path)
    if path.suffix == ".json":
        data = read_json(path, SizeError, "no such sizes file")
        if not isinstance(data, dict) or not isinstance(data.get("cells"), dict):
            raise SizeError(f"{path}: no cells table")
        return data["cells"]
    if not path.is_file():
        raise SizeError(f"{path}: no such sizes file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not valid TOML ({error})") from None


def switch_plan(name, sizes):
    unknown = set(sizes) - SWITCH_KEYS
    if unknown:
        raise SizeError(f"{name}: unknown keys {sorted(unknown)}")
    device = sizes.get("device")
    if device not in MINIMUM_LENGTH_UM:
        raise SizeError(f"{name}: device must be one of {sorted(MINIMUM_LENGTH_UM)}, not {device!r}")
    for key in ("w_um", "l_um", "finger_w_um", "current_ma"):
        if not isinstance(sizes.get(key), (int, float)) or sizes[key] <= 0:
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
    return {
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
    }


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
    height = max(rules.MINIMUM_BUS_HEIGHT, ceil_grid(current_ma / per_um, 0.1))
    bus_length = fingers * pitch + width
    columns = rules.cuts_in_row(bus_length - 2 * rules.VIA_END, rules.VIA_SIZE, rules.VIA_SPACE)
    rows = rules.cuts_in_row(height - 2 * rules.VIA_END, rules.VIA_SIZE, rules.VIA_SPACE)
    top_columns = rules.cuts_in_row(bus_length - 2 * rules.TOP_VIA_INSET, rules.TOP_VIA_SIZE, rules.TOP_VIA_SPACE)
    top_rows = rules.cuts_in_row(height - 2 * rules.TOP_VIA_INSET, rules.TOP_VIA_SIZE, rules.TOP_VIA_SPACE)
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
