# Reference divider plan
import math
from pathlib import Path

import jinja2

from bhips import spec as specification
from bhips.devices import DeviceData
from bhips.driver import device_path
from bhips.errors import BhipsError
from bhips.records import read_json, write_cell_views

CELL = "bhips_divider"
PORTS = ("VDD", "VSS", "VREF")
RATIO_ROW = "divider_ratio"
GENERATOR = "bhips/divider.py"

# kit rppd, resistors_mod_mismatch.lib and sg13g2_tech.json. Each device draws its mismatch as
# gauss(1, 1) standard deviations, so equal units share a mean shift of one sigma that cancels in
# the ratio; only the spread is estimated here.
MINIMUM_WIDTH_UM = 0.50
MISMATCH_SHEET_PCT_UM = 1.5
MISMATCH_WIDTH_UM = 0.01
MISMATCH_LENGTH_UM = 0.01
HEAD_OHM_M = 35e-6

LENGTH_GRID_UM = 0.01
SETTLE_FRACTION = 0.01
COLUMN_GAP_UM = 1.0
ROOT = Path(__file__).resolve().parent.parent


class DividerError(BhipsError, ValueError):
    pass


def unit_sigma(width_um, length_um):
    """Relative standard deviation of one unit's resistance from the kit's Pelgrom terms."""
    sheet = MISMATCH_SHEET_PCT_UM / 100 / math.sqrt(width_um * length_um)
    width = MISMATCH_WIDTH_UM / (width_um * math.sqrt(length_um))
    length = MISMATCH_LENGTH_UM / (length_um * math.sqrt(width_um))
    return math.sqrt(sheet**2 + width**2 + length**2)


def ratio_three_sigma_pct(width_um, length_um, units):
    """3 sigma of 100 (VREF/VDD - 0.5) / 0.5 for two legs of equal units in series."""
    return 300 * unit_sigma(width_um, length_um) / math.sqrt(2 * units)


def unit_ohm(sheet_ohm, width_um, length_um):
    return sheet_ohm * length_um / width_um + 2 * HEAD_OHM_M / (width_um * 1e-6)


def corner_currents(corners, devices, width_um, length_um, units):
    """Supply current of the divider in uA at each corner."""
    return {corner.name: corner.vdd / (2 * units * unit_ohm(devices.rppd_ohm_sq(corner.name), width_um, length_um)) * 1e6 for corner in corners}


def unit_length(corners, devices, width_um, units, current_ua):
    """Shortest unit on the length grid that keeps the current at or under current_ua at every corner."""
    needed = 0.0
    for corner in corners:
        total = corner.vdd / (current_ua * 1e-6)
        body = total / (2 * units) - 2 * HEAD_OHM_M / (width_um * 1e-6)
        needed = max(needed, body * width_um / devices.rppd_ohm_sq(corner.name))
    if needed <= 0:
        raise DividerError(f"{current_ua} uA needs less resistance than the heads of {units} units a leg")
    return round(math.ceil(needed / LENGTH_GRID_UM - 1e-9) * LENGTH_GRID_UM, 3)


def settle_us(corner, devices, width_um, length_um, units, load_pf):
    """Time for VREF to come within 1 % of VDD/2 after a step, R_thevenin C ln(100)."""
    leg = units * unit_ohm(devices.rppd_ohm_sq(corner.name), width_um, length_um)
    return leg / 2 * load_pf * 1e-12 * math.log(1 / SETTLE_FRACTION) * 1e6


def ratio_limit(limits_path):
    """The symmetric limit in % of the locked divider_ratio row, which must be judged at 3 sigma."""
    limits = specification.read_limits(limits_path)
    rows = [entry for entry in limits.get("spec", []) if isinstance(entry, dict) and entry.get("name") == RATIO_ROW]
    if len(rows) != 1:
        raise DividerError(f"{limits_path}: no single [[spec]] row {RATIO_ROW}")
    row = rows[0]
    for key in ("min", "max"):
        value = row.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DividerError(f"{limits_path}: row {RATIO_ROW} has no number for {key}")
    if row["max"] <= 0 or abs(row["min"] + row["max"]) > 1e-12:
        raise DividerError(f"{limits_path}: row {RATIO_ROW} is not a symmetric limit about zero ({row['min']} to {row['max']})")
    if row.get("statistic") != "3sigma":
        raise DividerError(f"{limits_path}: row {RATIO_ROW} is judged at {row.get('statistic')!r}, and the hand estimate is a 3sigma")
    return float(row["max"])


def arrangement(units):
    """Leg of each unit in the top and bottom rows, ABBA over BAAB."""
    top = ["A" if column % 4 in (0, 3) else "B" for column in range(units)]
    bottom = ["B" if leg == "A" else "A" for leg in top]
    return [top, bottom]


def make_plan(targets, corners, devices, ratio_limit_pct, current_limit_ua):
    """Sizes, hand estimates and array of the divider; a target it cannot meet is an error."""
    units = targets["units"]
    width = targets["unit_w_um"]
    if isinstance(units, bool) or units != int(units) or units < 2 or int(units) % 2:
        raise DividerError(f"divider.units must be an even whole number, not {units}")
    units = int(units)
    if width < MINIMUM_WIDTH_UM - 1e-9:
        raise DividerError(f"a {width} um unit is under the kit's {MINIMUM_WIDTH_UM} um rppd")
    missing = [corner.name for corner in corners if corner.name not in devices.corners()]
    if missing:
        raise DividerError(f"{devices.path}: no rppd sheet resistance at corner {missing[0]}")

    # length from the current, then the mismatch it gives
    length = unit_length(corners, devices, width, units, targets["idd_ua"])
    currents = corner_currents(corners, devices, width, length, units)
    worst = max(currents, key=currents.get)
    three_sigma = ratio_three_sigma_pct(width, length, units)
    target = ratio_limit_pct - targets["ratio_margin_pct"]
    print(f"divider: {2 * units} rppd units of {width} x {length} um, {units} a leg")
    print(f"divider: sigma of a unit {100 * unit_sigma(width, length):.4f} %, predicted 3 sigma ratio error {three_sigma:.4f} % "
          f"against {ratio_limit_pct} % less a {targets['ratio_margin_pct']} % margin")
    print("divider: current " + ", ".join(f"{name} {value:.3f} uA" for name, value in currents.items()) + f", worst {worst} against {current_limit_ua} uA")
    if three_sigma > ratio_limit_pct:
        raise DividerError(f"the predicted 3 sigma ratio error of {three_sigma:.4f} % is past the locked {ratio_limit_pct} %")
    if three_sigma > target:
        raise DividerError(f"the predicted 3 sigma ratio error of {three_sigma:.4f} % is past the {target:.4f} % that the margin leaves")
    if currents[worst] > current_limit_ua:
        raise DividerError(f"the divider draws {currents[worst]:.3f} uA at {worst}, over the {current_limit_ua} uA limit")

    # settling at the typical corner
    typical = next(corner for corner in corners if corner.process == "tt")
    settle = settle_us(typical, devices, width, length, units, targets["load_pf"])
    print(f"divider: settling to 1 % with {targets['load_pf']} pF, R_thevenin C ln(100) = {settle:.3f} us at {typical.name}")
    return {
        "cell": CELL,
        "kind": "divider",
        "generator": GENERATOR,
        "ports": list(PORTS),
        "unit_w_um": width,
        "unit_l_um": length,
        "units": units,
        "column_gap_um": COLUMN_GAP_UM,
        "end_dummy_l_um": round((units + 2) * (width + COLUMN_GAP_UM) - COLUMN_GAP_UM, 3),
        "rows": arrangement(units),
        "predicted": {
            "unit_sigma_pct": round(100 * unit_sigma(width, length), 5),
            "ratio_three_sigma_pct": round(three_sigma, 5),
            "ratio_limit_pct": ratio_limit_pct,
            "ratio_margin_pct": targets["ratio_margin_pct"],
            "idd_ua": {name: round(value, 4) for name, value in currents.items()},
            "idd_worst_corner": worst,
            "idd_limit_ua": current_limit_ua,
            "load_pf": targets["load_pf"],
            "settle_us": round(settle, 4),
        },
    }


def plan(stage_path, root=None):
    """The divider's plan from the specification and device data that build/stage.json names."""
    stage = read_json(stage_path, DividerError, "no such stage file; run make stage")
    if not isinstance(stage, dict) or not isinstance(stage.get("spec"), str) or not isinstance(stage.get("devices"), str):
        raise DividerError(f"{stage_path}: no specification or device data named")
    root = Path(root) if root else ROOT
    loaded = specification.load(device_path(stage["spec"]), root)
    devices = DeviceData.load(device_path(stage["devices"]))
    if "divider" not in loaded.data:
        raise DividerError(f"{loaded.path}: no [divider] table")
    limit_pct = ratio_limit(loaded.limits_path)
    return make_plan(loaded["divider"], loaded.corners, devices, limit_pct, loaded["board"]["divider_ua"])


def schematic(cell, source):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("bhips", "templates"), undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = environment.get_template("divider.spice.j2")
    return template.render(plan=cell, source=source, generator=GENERATOR)


def write_views(stage_path, build):
    """Plan and schematic of the divider in the build folder."""
    cell = plan(stage_path)
    paths = write_cell_views(cell, build, schematic(cell, stage_path))
    print(f"layout: {CELL} -> {', '.join(map(str, paths))}")
    return cell
