# Device characterisation
import json
import math
import os
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from bhips import measure
from bhips.errors import BhipsError

KIT = "ihp-sg13g2"
COMMAND = ".venv/bin/python -m bhips.cli char --jobs 3"
FINGERS = 100


def drawn_device(model, finger_um, l_um, fingers=FINGERS):
    return {"model": model, "w_um": finger_um * fingers, "l_um": l_um, "ng": fingers, "finger_um": finger_um}


# drawn finger geometry of the power switches
# The kit divides the gate fringe capacitance by ng and gives a whole instance the body resistance of one finger,
# so the gate charge, the drain charge and the third-quadrant drop per um move with the finger count.
# 100 fingers lies within the drawn switches' range of tens to hundreds.
DEVICES = {
    "nmos": drawn_device("sg13_hv_nmos", 10, 0.45),
    "pmos": drawn_device("sg13_hv_pmos", 20, 0.40),
    "mos_capacitor": drawn_device("sg13_hv_pmos", 10, 5, fingers=10),
}
RON_DEVICES = ("nmos", "nmos_substrate", "pmos")
DRIVE_DEVICES = ("nmos", "pmos")
PROBE_V = 0.05
DRIVE_V = 0.5
GRID_START_V = 1.0
GRID_STEP_V = 0.05
CURRENT_UA_UM = [1, 3, 10, 30, 100, 300]
RAMP_NS = 1
HOLD_NS = 1
STEP_PS = 10
CMIM_UM = 50
FREQUENCY_HZ = 1e6
RPPD_WIDTH_UM = 1
RPPD_LENGTHS_UM = (10, 20)
RPPD_PROBE_V = 0.1
MOS_VCF_START_V = 1.2
MOS_VCF_STOP_V = 2.0
MOS_VCF_STEP_V = 0.1

# well junction geometries, w by l
# Three sizes cancel the model's fixed corner term as well as splitting area from edge.
WELL_SIZES_UM = ((100, 100), (100, 400), (400, 400))
DIGITS = 5

METHODS = {
    "ron_ohm_um": f"op point at V_DS {PROBE_V * 1000:.0f} mV (PMOS V_SD), R_on = V_DS / I_D times the total drawn width w_um of all ng fingers, gate swept over vgs_v with .control alter",
    "drive_ua_um": f"op point at V_DS {DRIVE_V} V (PMOS V_SD) with body at source, I_D over the drawn width, in the R_on sweep over vgs_v",
    "gate_charge_fc_um": f"transient staircase on the gate with drain, source and body tied, {RAMP_NS} ns ramp to each vgs_v level then {HOLD_NS} ns hold, gate source current integrated from 0 to the end of each hold, per um of width",
    "drain_charge_ff_um": f"transient with gate and body at source, drain ramped vdd/2 away from the source in {RAMP_NS} ns and held {HOLD_NS} ns, integrated drain current over vdd/2, per um of width",
    "third_quadrant_v": "op point with gate and body at source and a reverse current of current_ua_um times the width forced into the drain, magnitude of the drain to source drop, from 30 uA/um up set partly by the kit's body resistance per instance and so by the total width",
    "cmim_ff_um2": f"cap_cmim {CMIM_UM} x {CMIM_UM} um, small-signal AC at {FREQUENCY_HZ / 1e6:g} MHz with vdd/2 bias, imaginary current over 2 pi f over the drawn area, so the model's perimeter term is included",
    "rppd_ohm_sq": f"op point at {RPPD_PROBE_V} V on rppd of w {RPPD_WIDTH_UM} um at l {RPPD_LENGTHS_UM[0]} and {RPPD_LENGTHS_UM[1]} um, slope of R against l times the drawn width, so the end resistances drop out and the model's width offset stays in",
    "mos_capacitance_ff_um2": f"sg13_hv_pmos as a capacitor (devices.mos_capacitor), n-well, source and drain on the top plate at mos_vcf_v and gate on the bottom plate at 0, so in inversion at V_GS = -V_CF, small-signal AC at {FREQUENCY_HZ / 1e6:g} MHz on the gate, imaginary current over 2 pi f over the drawn gate area w_um times l_um (finger width times length times ng), so overlap and fringe are included",
    "mos_vcf_v": f"top plate bias of the MOS capacitor, {MOS_VCF_START_V} to {MOS_VCF_STOP_V} V in {MOS_VCF_STEP_V} V steps",
    "well_area_ff_um2": f"the kit has no model of a plain n-well to substrate junction, so this uses its only well to substrate model, the isolbox's outer (deep n-well) diode, subckt ddnwpsub of diodes.lib (cornerDIO.lib section dio_<process>, whose ddnwpsub is the same at every process), charge-based over the swing the well sees, (Q(vdd) - Q(vdd/2)) / (vdd/2) of reverse bias from a transient ramp of the well from vdd/2 to vdd in {RAMP_NS} ns held {HOLD_NS} ns with the substrate at 0, area term from three sizes of w x l {', '.join(f'{w} x {l}' for w, l in WELL_SIZES_UM)} um, so the model's fixed corner term drops out",
    "well_edge_ff_um": "edge (perimeter) term of the same ddnwpsub charge-based fit as well_area_ff_um2, per um of well perimeter",
    "gate_charge_half_fc_um": f"as gate_charge_fc_um but one {RAMP_NS} ns ramp to V_GS vdd/2 of the corner held {HOLD_NS} ns, gate source current integrated from 0 to the end of the hold, per um of width",
}


class CharacteriseError(BhipsError, RuntimeError):
    pass


def vgs_grid(vdd):
    grid = []
    step = 0
    while True:
        level = round(GRID_START_V + step * GRID_STEP_V, 3)
        if level >= vdd - 1e-9:
            break
        grid.append(level)
        step += 1
    return grid + [vdd]


def mos_vcf_grid():
    count = round((MOS_VCF_STOP_V - MOS_VCF_START_V) / MOS_VCF_STEP_V)
    return [round(MOS_VCF_START_V + step * MOS_VCF_STEP_V, 3) for step in range(count + 1)]


def gate_steps(grid):
    steps = [(0, 0.0)]
    for index, level in enumerate(grid):
        start = index * (RAMP_NS + HOLD_NS)
        steps.append((start + RAMP_NS, level))
        steps.append((start + RAMP_NS + HOLD_NS, level))
    return steps


def report(line):
    # One write per line, so that lines from corners run side by side do not run into each other.
    print(line + "\n", end="", flush=True)


def templates():
    return jinja2.Environment(loader=jinja2.PackageLoader("bhips", "templates"), undefined=jinja2.StrictUndefined)


def significant(value):
    return float(f"{value:.{DIGITS - 1}e}")


def read_corners(limits):
    path = Path(limits)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such specification")
    try:
        found = measure.corners(path)
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CharacteriseError(f"{path}: no readable [[corner]] tables ({error})") from None
    if not found:
        raise CharacteriseError(f"{path}: no corners")
    for name, corner in found.items():
        for key in ("process", "vdd", "temp", "res", "cap"):
            if key not in corner:
                raise CharacteriseError(f"{path}: corner {name} has no {key}")
        if not isinstance(corner["vdd"], (int, float)) or corner["vdd"] <= GRID_START_V + GRID_STEP_V:
            raise CharacteriseError(f"{path}: corner {name} has vdd {corner['vdd']!r}, not a number above {GRID_START_V + GRID_STEP_V} V")
    return found


def corner_deck(name, corner, devices=DEVICES):
    models, _ = measure.kit_paths()
    vdd = corner["vdd"]
    grid = vgs_grid(vdd)
    return templates().get_template("char_corner.sp.j2").render(
        name=name,
        corner=corner,
        models=models,
        vdd=vdd,
        grid=grid,
        gate_steps=gate_steps(grid),
        nmos=devices["nmos"],
        pmos=devices["pmos"],
        capacitor=devices["mos_capacitor"],
        vcf_grid=mos_vcf_grid(),
        well_sizes=WELL_SIZES_UM,
        probe=PROBE_V,
        drive=DRIVE_V,
        densities=CURRENT_UA_UM,
        ramp_ns=RAMP_NS,
        hold_ns=HOLD_NS,
        step_ps=STEP_PS,
        stop_ns=len(grid) * (RAMP_NS + HOLD_NS),
        cmim_um=CMIM_UM,
        cmim_bias=vdd / 2,
        frequency=FREQUENCY_HZ,
        rppd_width_um=RPPD_WIDTH_UM,
        rppd_lengths_um=RPPD_LENGTHS_UM,
        rppd_probe=RPPD_PROBE_V,
    )


def well_terms(charges_fc, vdd, sizes=WELL_SIZES_UM):
    """Area (fF/um2) and edge (fF/um) terms of the well from the charge of each size over a swing of vdd/2."""
    capacitances = [charge / (vdd / 2) for charge in charges_fc]
    areas = [width * length for width, length in sizes]
    edges = [2 * (width + length) for width, length in sizes]

    # differences from the first size, so a term the same for every size drops out
    rows = [(areas[index] - areas[0], edges[index] - edges[0], capacitances[index] - capacitances[0]) for index in (1, 2)]
    (area_1, edge_1, value_1), (area_2, edge_2, value_2) = rows
    determinant = area_1 * edge_2 - area_2 * edge_1
    if determinant == 0:
        raise CharacteriseError("the well sizes do not separate area from edge")
    area = (value_1 * edge_2 - value_2 * edge_1) / determinant
    edge = (area_1 * value_2 - area_2 * value_1) / determinant
    return area, edge


def series(output, vector, count):
    return [significant(measure.parse(output, f"{vector}[{index}]")) for index in range(count)]


def measure_corner(name, corner, folder, devices=DEVICES):
    grid = vgs_grid(corner["vdd"])
    started = time.monotonic()
    report(f"char: {name} at {corner['vdd']} V and {corner['temp']} C in {folder}")
    try:
        output = measure.run_deck(corner_deck(name, corner, devices), folder)
        well_area, well_edge = well_terms([measure.parse(output, f"well_charge_{index}") for index in range(len(WELL_SIZES_UM))], corner["vdd"])
        result = {
            "process": corner["process"],
            "vdd_v": corner["vdd"],
            "temp_c": corner["temp"],
            "res": corner["res"],
            "cap": corner["cap"],
            "vgs_v": grid,
            "ron_ohm_um": {device: series(output, f"ron_{device}", len(grid)) for device in RON_DEVICES},
            "drive_ua_um": {device: series(output, f"drive_{device}", len(grid)) for device in DRIVE_DEVICES},
            "gate_charge_fc_um": {device: series(output, f"gate_charge_{device}", len(grid)) for device in DRIVE_DEVICES},
            "drain_charge_ff_um": {device: significant(measure.parse(output, f"drain_charge_{device}")) for device in DRIVE_DEVICES},
            "current_ua_um": CURRENT_UA_UM,
            "third_quadrant_v": {device: series(output, f"reverse_{device}", len(CURRENT_UA_UM)) for device in DRIVE_DEVICES},
            "cmim_ff_um2": significant(measure.parse(output, "cmim_ff_um2")),
            "rppd_ohm_sq": significant(measure.parse(output, "rppd_ohm_sq")),
            "mos_vcf_v": mos_vcf_grid(),
            "mos_capacitance_ff_um2": series(output, "mos_capacitance", len(mos_vcf_grid())),
            "well_area_ff_um2": significant(well_area),
            "well_edge_ff_um": significant(well_edge),
            "gate_charge_half_fc_um": {device: significant(measure.parse(output, f"gate_charge_half_{device}")) for device in DRIVE_DEVICES},
        }
    except measure.MeasureError as error:
        raise CharacteriseError(f"corner {name}: {error}") from None
    check_corner(name, result)
    report(f"char: {name} done in {time.monotonic() - started:.1f} s")
    return result


def check_corner(name, result):
    def values(item, key):
        if isinstance(item, dict):
            for inner, value in item.items():
                yield from values(value, f"{key}.{inner}")
        elif isinstance(item, list):
            for index, value in enumerate(item):
                yield from values(value, f"{key}[{index}]")
        elif isinstance(item, float):
            yield key, item

    for key in ("ron_ohm_um", "drive_ua_um", "gate_charge_fc_um", "drain_charge_ff_um", "third_quadrant_v", "cmim_ff_um2", "rppd_ohm_sq", "mos_capacitance_ff_um2", "well_area_ff_um2", "well_edge_ff_um", "gate_charge_half_fc_um"):
        for label, value in values(result[key], key):
            if not math.isfinite(value) or value <= 0:
                raise CharacteriseError(f"corner {name}: {label} is {value}, not a positive number")


def point_deck(corner, device, vgs):
    models, _ = measure.kit_paths()
    model = DEVICES["pmos" if device == "pmos" else "nmos"]
    return templates().get_template("char_point.sp.j2").render(
        corner=corner, models=models, device=device, model=model, vgs=vgs, vdd=corner["vdd"], probe=PROBE_V, drive=DRIVE_V,
    )


def point(corner, device, vgs, folder):
    """R_on * W, the drive current per um and the gate capacitance per um at one V_GS, from one op point."""
    if device not in RON_DEVICES:
        raise CharacteriseError(f"device must be one of {', '.join(RON_DEVICES)}, not {device!r}")
    output = measure.run_deck(point_deck(corner, device, vgs), folder)
    return {name: measure.parse(output, name) for name in ("ron_ohm_um", "drive_ua_um", "cgg_ff_um")}


def write(path, corners):
    data = {
        "generator": "bhips/characterise.py",
        "command": COMMAND,
        "note": "Generated by bhips char. Do not edit; run the command to remake it.",
        "kit": KIT,
        "methods": METHODS,
        "devices": DEVICES,
        "corners": corners,
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    staged = path.with_name(path.name + ".part")
    staged.write_text(json.dumps(data, indent=2) + "\n")
    os.replace(staged, path)


def run(arguments):
    if arguments.jobs < 1:
        raise CharacteriseError(f"--jobs must be at least 1, not {arguments.jobs}")
    corners = read_corners(arguments.limits)
    measure.kit_paths()

    # corners side by side, one ngspice thread each
    started = time.monotonic()
    print(f"char: {len(corners)} corners, {arguments.jobs} at a time, in {Path(arguments.build, 'char')}")

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {name: pool.submit(measure_corner, name, corner, Path(arguments.build, "char", name)) for name, corner in corners.items()}
        results = {name: future.result() for name, future in futures.items()}

    # device data
    write(arguments.out, results)
    print(f"char: wrote {arguments.out} in {time.monotonic() - started:.1f} s")
    return 0
