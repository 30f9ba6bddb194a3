# Stage sizing
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from bhips import area, cells, spec as specification
from bhips.layout import rules
from bhips.devices import DeviceData
from bhips.errors import BhipsError
from bhips.stage_model import KIND, LOSS_TERMS, SWITCHES, Design, ModelError, SaturationError, operate, swing_time

# the thesis's own example (Section 3.2.1)
THESIS_SUPPLY_V = 2.4
THESIS_LOAD_OHM = 4.7
THESIS_FREQUENCY_HZ = 100e6
THESIS_RIPPLE_V = 0.25
THESIS_STATED = "10.6 (printed with the unit nH)"

INDUCTANCE_RANGE_H = (0.05e-9, 2e-6)
INDUCTANCE_STEPS = 8
WIDTH_PASSES = 5
WIDEN_STEP = 1.25
WIDEN_PASSES = 12
REFINE_STEPS = 6
REFINE_FACTOR = 1.25
FIRST_WIDTHS_UM = {"P1": 2500.0, "P2": 6000.0, "N1": 1000.0, "N2": 3000.0}
CELLS = {"P1": "bhips_psw", "P2": "bhips_psw_inner", "N1": "bhips_nsw", "N2": "bhips_nsw_iso"}
LENGTH_UM = {"nmos": 0.45, "pmos": 0.40}
DEVICE = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# Body and well nets the model assumes. N2's isolation well sits on CFT, so its p-well
# junction stays across C_F and only the isolation well moves with CFT.
BODY = {"P1": {"B": "VDD"}, "P2": {"B": "CFT"}, "N1": {"VSS": "VSS"}, "N2": {"B": "CFB", "ISO": "CFT"}}


class SizingError(BhipsError):
    pass


# relations

def minimum_flying_capacitance(current_a, frequency_hz, ripple_v):
    """Thesis Section 3.2.1: C_F,min = I_CF,max / (2 f_sw dV_CF)."""
    return current_a / (2 * frequency_hz * ripple_v)


def thesis_example():
    current = THESIS_SUPPLY_V / THESIS_LOAD_OHM
    return minimum_flying_capacitance(current, THESIS_FREQUENCY_HZ, THESIS_RIPPLE_V)


def ripple_current(vout, duty, inductance_h, frequency_hz, phases=1, duties=1):
    """Letter Section II-A, equation 1: output current ripple of a multiphase, multilevel buck."""
    if not 0 < duty < 1:
        raise SizingError(f"duty {duty} is outside (0, 1)")
    m = math.floor(duties * duty)
    shape = phases * (duty - m / duties) * ((m + 1) / duties - duty) / (duty * (1 - duty))
    return vout * (1 - duty) / (inductance_h * frequency_hz) * shape


def worst_ripple(supply_v, inductance_h, frequency_hz, phases=1, duties=1):
    """Largest ripple over the duty, with V_OUT = D V_IN; the peak of each band is at its middle."""
    best = 0.0
    for m in range(duties):
        duty = (m + 0.5) / duties
        best = max(best, ripple_current(supply_v * duty, duty, inductance_h, frequency_hz, phases, duties))
    return best


def width_optimum(rms_a, resistance_ohm_um, frequency_hz, energy_j_um):
    """Width at the least conduction plus gate loss, and that loss (thesis Section 2.1.1)."""
    width = rms_a * math.sqrt(resistance_ohm_um / (frequency_hz * energy_j_um))
    loss = 2 * rms_a * math.sqrt(resistance_ohm_um * frequency_hz * energy_j_um)
    return width, loss


def switch_loss(width_um, rms_a, resistance_ohm_um, frequency_hz, energy_j_um):
    return rms_a * rms_a * resistance_ohm_um / width_um + frequency_hz * energy_j_um * width_um


# one design point

@dataclass
class Point:
    design: Design
    operations: list
    area_um2: float
    figures: dict = field(default_factory=dict)
    met: dict = field(default_factory=dict)
    error: str = ""

    def worst_efficiency(self):
        return min(operation.efficiency for operation in self.operations) if self.operations else -1.0


def finger_um(spec, name):
    return spec["switches"]["pmos_finger_um" if KIND[name] == "pmos" else "nmos_finger_um"]


def whole_fingers(spec, widths):
    """Widths rounded up to whole fingers."""
    result = {}
    for name, width in widths.items():
        finger = finger_um(spec, name)
        result[name] = max(1, math.ceil(width / finger - 1e-9)) * finger
    return result


def design_current_ma(rms_a):
    """Current a switch cell is drawn for, its RMS current rounded up to 0.1 mA."""
    return math.ceil(rms_a * 1e4 - 1e-9) / 10


def stage_area(spec, design, currents_ma=None):
    """Area of C_F, the four switch cells with buses for their current, and the other blocks."""
    capacitor = spec["flying_capacitor"]
    total = area.capacitor_area(design.units, capacitor["unit_um"], int(capacitor["columns"]))
    for name in SWITCHES:
        kind = KIND[name]
        bus = rules.MINIMUM_BUS_HEIGHT
        if currents_ma:
            fingers = round(design.widths_um[name] / finger_um(spec, name))
            bus = cells.strap_plan(CELLS[name], LENGTH_UM[kind], finger_um(spec, name), fingers, currents_ma[name])["bus_height_um"]
        total += area.switch_area(kind, design.widths_um[name], finger_um(spec, name), bus, isolated=name == "N2")
    return total + spec["area"]["other_um2"]


def evaluate(spec, devices, design):
    """Every case of the specification at one design, with the figure of each row."""
    operations = []
    point = Point(design, operations, stage_area(spec, design))
    try:
        for corner in spec.corners:
            for vout in spec.vouts:
                operations.append(operate(spec, devices, design, corner.name, vout))
    except ModelError as error:
        point.error = str(error)
        point.operations = []
        for row in spec.rows:
            point.met[row.name] = False
        return point

    # cells drawn for the current they carry
    currents = {name: design_current_ma(max(operation.switch_rms_a[name] for operation in operations)) for name in SWITCHES}
    try:
        point.area_um2 = stage_area(spec, design, currents)
    except cells.SizeError as error:
        point.error = str(error)
        point.operations = []
        for row in spec.rows:
            point.met[row.name] = False
        return point

    for row in spec.rows:
        per_case = {}
        for operation in operations:
            per_case.setdefault(operation.corner, {})[operation.vout] = row_figure(row.name, operation, point.area_um2)
        values = [value for by_vout in per_case.values() for value in by_vout.values()]
        point.figures[row.name] = {"cases": per_case, "worst": worst_value(row.sense, values)}
    return judge(spec, point)


def worst_value(sense, values):
    """Least value of a lower-bounded row, greatest of an upper-bounded one."""
    if not values:
        raise SizingError("no figures to take the worst of")
    return min(values) if sense == "min" else max(values)


def judge(spec, point):
    """Mark each binding row met or missed at its target."""
    for row in spec.rows:
        point.met[row.name] = bool(point.operations) and row.meets(point.figures[row.name]["worst"])
    return point


def row_figure(name, operation, area_um2):
    if name == "efficiency":
        return 100 * operation.efficiency
    if name == "cf_ripple":
        return 1000 * operation.ripple_v
    if name == "vds_peak":
        return operation.vds_peak_v
    if name == "stage_area":
        return area_um2
    raise SizingError(f"no prediction for row {name}")


def reversal_holds(spec, devices, design, saturated=None):
    """True when every case runs and reverses its current; records the first saturation met."""
    try:
        return all(operate(spec, devices, design, corner.name, vout).reversal_ok for corner in spec.corners for vout in spec.vouts)
    except SaturationError as error:
        if saturated is not None and not saturated:
            saturated[error.switch] = error.ratio
        return False
    except ModelError:
        return False


def largest_inductance(spec, devices, design, saturated=None):
    """Largest L at which the current reverses with margin before every rising edge.

    L is scanned down from the top of the range by halves, then the last step is bisected.
    Returns (L, True), or (least L tried, False) when no L of the range reverses. The first
    switch found saturated on the way down is put in saturated with its overload."""
    low, high = INDUCTANCE_RANGE_H
    inductance = high
    if reversal_holds(spec, devices, design.copy(inductance_h=high), saturated):
        return high, True
    while inductance / 2 >= low:
        inductance /= 2
        if reversal_holds(spec, devices, design.copy(inductance_h=inductance), saturated):
            good, bad = inductance, inductance * 2
            for _ in range(INDUCTANCE_STEPS):
                middle = math.sqrt(good * bad)
                if reversal_holds(spec, devices, design.copy(inductance_h=middle)):
                    good = middle
                else:
                    bad = middle
            return good, True
    return inductance, False


def optimum_widths(spec, devices, design, operation):
    """Width optimum of each switch at its drive and its share of the current in one case."""
    drive = spec["drive"]
    wiring = 1 + spec["switches"]["wiring_fraction"]
    corner = operation.corner
    vdd = operation.vdd
    widths = {}
    for name in SWITCHES:
        kind = KIND[name]
        gate_v = vdd if name in ("P1", "N1") else vdd / 2
        drive_v = vdd if name in ("P1", "N1") else operation.vcf_low_v
        resistance = devices.ron_ohm_um(corner, kind, drive_v) * wiring
        overhead = drive["overhead_fraction"] if name in ("P1", "N1") else drive["flying_overhead_fraction"]
        energy = devices.gate_charge_fc_um(corner, kind, gate_v) * 1e-15 * gate_v * (1 + overhead)
        widths[name], _ = width_optimum(operation.switch_rms_a[name], resistance, design.frequency_hz, energy)
    return widths


def with_inductance(spec, devices, design):
    """The design at its largest reversing L. When no L reverses, a saturated switch is widened by
    its overload, or else every switch by one step, until one does."""
    for _ in range(WIDEN_PASSES):
        saturated = {}
        inductance, reverses = largest_inductance(spec, devices, design, saturated)
        if reverses:
            return design.copy(inductance_h=inductance)
        widths = dict(design.widths_um)
        if saturated:
            for name, ratio in saturated.items():
                widths[name] *= min(max(ratio * 1.05, WIDEN_STEP), 2.0)
        else:
            widths = {name: width * WIDEN_STEP for name, width in widths.items()}
        design = design.copy(widths_um=whole_fingers(spec, widths))
    return design.copy(inductance_h=inductance)


def size_at(spec, devices, frequency_hz, units, widths=None):
    """Widths and inductance at one switching frequency and C_F.

    Each pass moves every switch halfway (geometrically) towards its width optimum in the case
    of least efficiency, then takes the largest L that reverses the current. The last design
    that runs in every case is kept."""
    design = Design(frequency_hz, units, 10e-9, whole_fingers(spec, widths or FIRST_WIDTHS_UM))
    kept = None
    for _ in range(WIDTH_PASSES):
        point = evaluate(spec, devices, with_inductance(spec, devices, design))
        if not point.operations:
            break
        kept = point
        worst = min(point.operations, key=lambda operation: operation.efficiency)
        optimum = optimum_widths(spec, devices, point.design, worst)
        new = whole_fingers(spec, {name: math.sqrt(point.design.widths_um[name] * optimum[name]) for name in SWITCHES})
        if new == point.design.widths_um:
            break
        design = point.design.copy(widths_um=new)
    return kept or point


def refine(spec, devices, point, steps=REFINE_STEPS):
    """Coordinate search on the four widths for the best worst-case efficiency, L following each."""
    best = point
    factor = REFINE_FACTOR
    for _ in range(steps):
        improved = False
        for name in SWITCHES:
            for ratio in (factor, 1 / factor):
                widths = dict(best.design.widths_um)
                widths[name] *= ratio
                trial = evaluate(spec, devices, with_inductance(spec, devices, best.design.copy(widths_um=whole_fingers(spec, widths))))
                if better(spec, trial, best):
                    best, improved = trial, True
        if not improved:
            factor = math.sqrt(factor)
            if factor < 1.02:
                break
    return best


def shortfall(spec, point):
    """Rows other than efficiency that the point misses, and by how much in all, relative to each target."""
    if not point.operations:
        return len(spec.rows), math.inf
    missed, total = 0, 0.0
    for row in spec.rows:
        if row.name == "efficiency":
            continue
        worst = point.figures[row.name]["worst"]
        gap = (row.target - worst if row.sense == "min" else worst - row.target) / max(abs(row.target), 1e-12)
        if gap > 0:
            missed += 1
            total += gap
    return missed, total


def better(spec, trial, best):
    """True when the trial misses fewer other rows, or by less, or misses as few and is more efficient."""
    if not trial.operations:
        return False
    trial_missed, trial_gap = shortfall(spec, trial)
    best_missed, best_gap = shortfall(spec, best)
    if trial_missed != best_missed:
        return trial_missed < best_missed
    if trial_missed and abs(trial_gap - best_gap) > 1e-9:
        return trial_gap < best_gap
    return trial.worst_efficiency() > best.worst_efficiency() + 1e-6


# optimiser

def unit_limit(spec):
    capacitor = spec["flying_capacitor"]
    return int(math.floor(capacitor["mim_budget_um2"] / capacitor["unit_um"] ** 2 + 1e-9))


def choose(spec, points):
    """Least-area point that meets every binding row, else the best worst-corner efficiency among points
    that meet every other row. Returns (point, missed row names) or raises SizingError."""
    names = [row.name for row in spec.rows]
    feasible = [point for point in points if point.operations and all(point.met[name] for name in names)]
    if feasible:
        best = min(feasible, key=lambda point: (round(point.area_um2, 3), -point.worst_efficiency()))
        return best, []
    others = [name for name in names if name != "efficiency"]
    if len(others) == len(names):
        raise SizingError("no point meets every binding row")
    candidates = [point for point in points if point.operations and all(point.met[name] for name in others)]
    if not candidates:
        closest = min(points, key=lambda point: shortfall(spec, point))
        raise SizingError(f"no point meets the rows {', '.join(others)}, even with the efficiency row missed; "
                          f"the closest is {closest.design.frequency_hz / 1e6:.0f} MHz, {describe(spec, closest)}")
    best = max(candidates, key=lambda point: (point.worst_efficiency(), -point.area_um2))
    return best, [name for name in names if not best.met[name]]


def meets_others(spec, point):
    return bool(point.operations) and all(point.met[row.name] for row in spec.rows if row.name != "efficiency")


def sweep_units(spec, devices, sized, unit_counts):
    """The sized design at every C_F of the sweep."""
    return [sized if units == sized.design.units else evaluate(spec, devices, sized.design.copy(units=units)) for units in unit_counts]


def optimise(spec, devices, frequencies=None, unit_counts=None, log=print):
    """Sweep f_sw against the C_F units under the MIM budget and pick the point.

    Every frequency gets its widths and L at the largest C_F. The best frequency then has its
    widths refined, and a bisection finds the lowest frequency whose refined widths meet every
    row but efficiency. The choice is made again over every point."""
    frequencies = frequencies or spec.frequencies_hz()
    limit = unit_limit(spec)
    unit_counts = unit_counts or list(range(1, limit + 1))
    if max(unit_counts) > limit:
        raise SizingError(f"{max(unit_counts)} C_F units are over the MIM budget of {limit} units")
    points = []
    sized_at = {}
    for frequency in frequencies:
        sized = size_at(spec, devices, frequency, max(unit_counts))
        sized_at[frequency] = sized
        points.extend(sweep_units(spec, devices, sized, unit_counts))
        if log:
            log(f"size: {frequency / 1e6:6.1f} MHz, {describe(spec, sized)}")

    # refine the best frequency, then bisect down to the lowest frequency whose refined widths meet the other rows
    order = ranking(spec, points)
    if not order:
        raise SizingError("the sweep is empty")
    top = frequencies.index(order[0].design.frequency_hz)
    refined_at = {}

    def refined_meets(index):
        if index not in refined_at:
            frequency = frequencies[index]
            better_point = refine(spec, devices, sized_at[frequency])
            refined_at[index] = sweep_units(spec, devices, better_point, unit_counts)
            points.extend(refined_at[index])
            if log:
                log(f"size: refined {frequency / 1e6:6.1f} MHz, {describe(spec, better_point)}")
        return any(meets_others(spec, point) for point in refined_at[index])

    if refined_meets(top):
        low, high = -1, top
        while high - low > 1:
            middle = (low + high) // 2
            if refined_meets(middle):
                high = middle
            else:
                low = middle
    chosen, missed = choose(spec, points)
    return chosen, missed, points


def describe(spec, point):
    if not point.operations:
        return f"no operating point ({point.error})"
    design = point.design
    widths = ", ".join(f"{name} {design.widths_um[name]:.0f}" for name in SWITCHES)
    rows = ", ".join(f"{row.name} {point.figures[row.name]['worst']:.4g}" for row in spec.rows)
    return f"L {design.inductance_h * 1e9:5.2f} nH, widths {widths} um; worst {rows}"


def ranking(spec, points):
    """Points in the order of the choice: feasible by area, then by efficiency among the rest."""
    names = [row.name for row in spec.rows]
    others = [name for name in names if name != "efficiency"]

    def key(point):
        if not point.operations:
            return (3, 0.0, 0.0)
        if all(point.met[name] for name in names):
            return (0, round(point.area_um2, 3), -point.worst_efficiency())
        if all(point.met[name] for name in others):
            return (1, -point.worst_efficiency(), point.area_um2)
        missed, gap = shortfall(spec, point)
        return (2, missed, gap)

    return sorted(points, key=key)


# output

def cell_sizes(spec, point):
    sizes = {}
    for name in SWITCHES:
        kind = KIND[name]
        rms = max(operation.switch_rms_a[name] for operation in point.operations)
        entry = {
            "device": DEVICE[kind],
            "w_um": round(point.design.widths_um[name], 3),
            "l_um": LENGTH_UM[kind],
            "finger_w_um": finger_um(spec, name),
            "current_ma": design_current_ma(rms),
        }
        if name == "N2":
            entry["isolated"] = True
        sizes[CELLS[name]] = entry
    capacitor = spec["flying_capacitor"]
    sizes["bhips_cf"] = {"units": point.design.units, "unit_um": capacitor["unit_um"], "columns": int(min(capacitor["columns"], point.design.units))}
    return sizes


def stage_record(spec, devices_path, point, missed, command):
    design = point.design
    operations = {}
    for operation in point.operations:
        operations.setdefault(operation.corner, {})[f"{operation.vout:g}"] = {
            "duty_a": round(operation.duty_a, 5),
            "duty_b": round(operation.duty_b, 5),
            "rms_ma": round(operation.rms_a * 1e3, 3),
            "peak_ma": round(operation.peak_a * 1e3, 3),
            "valley_ma": round(operation.valley_a * 1e3, 3),
            "switch_rms_ma": {name: round(value * 1e3, 3) for name, value in operation.switch_rms_a.items()},
            "cf_pf": round(operation.flying_capacitance_f * 1e12, 2),
            "ripple_mv": round(operation.ripple_v * 1e3, 2),
            "vcf_low_v": round(operation.vcf_low_v, 4),
            "vcf_high_v": round(operation.vcf_high_v, 4),
            "vds_peak_v": round(operation.vds_peak_v, 4),
            "reversal_ok": operation.reversal_ok,
            "flying_draw_ma": round(operation.flying_draw_a * 1e3, 3),
            "efficiency_pct": round(100 * operation.efficiency, 3),
            "edges": [edge_entry(edge) for edge in operation.edges],
            "losses_mw": {term: round(operation.losses_w[term] * 1e3, 4) for term in LOSS_TERMS},
        }
    rows = []
    for row in spec.rows:
        figures = point.figures[row.name]
        rows.append({
            "name": row.name,
            "figure": row.figure,
            "sense": row.sense,
            "limit": row.limit,
            "target": row.target,
            "unit": row.unit,
            "worst": round(figures["worst"], 4),
            "met": point.met[row.name],
            "cases": {corner: {f"{vout:g}": round(value, 4) for vout, value in by_vout.items()} for corner, by_vout in figures["cases"].items()},
        })
    wiring = spec["switches"]["wiring_fraction"]
    switches = {}
    for name in SWITCHES:
        kind = KIND[name]
        worst_channel = max(operation.channel_ohm[name] for operation in point.operations)
        switches[name] = {
            "cell": CELLS[name],
            "device": DEVICE[kind],
            "w_um": design.widths_um[name],
            "fingers": int(round(design.widths_um[name] / finger_um(spec, name))),
            "finger_w_um": finger_um(spec, name),
            "l_um": LENGTH_UM[kind],
            "drive": "rail" if name in ("P1", "N1") else "flying",
            "body": BODY[name],
            "rms_ma": round(max(operation.switch_rms_a[name] for operation in point.operations) * 1e3, 3),
            "peak_ma": round(max(operation.peak_a for operation in point.operations) * 1e3, 3),
            "channel_ohm": round(worst_channel, 4),
            "wiring_budget_ohm": round(worst_channel * wiring, 4),
        }
    return {
        "generator": "bhips/sizing.py",
        "command": command,
        "note": "Generated by bhips size stage. Do not edit; run the command to remake it.",
        "spec": str(spec.path),
        "limits": str(spec.limits_path),
        "devices": str(devices_path),
        "point": {
            "frequency_mhz": round(design.frequency_hz / 1e6, 4),
            "cf_units": design.units,
            "cf_unit_um": spec["flying_capacitor"]["unit_um"],
            "cf_mim_um2": design.units * spec["flying_capacitor"]["unit_um"] ** 2,
            "inductance_nh": round(design.inductance_h * 1e9, 4),
            "area_um2": round(point.area_um2, 1),
        },
        "missed": [{"name": name, "worst": round(point.figures[name]["worst"], 4), "limit": next(row.limit for row in spec.rows if row.name == name)} for name in missed],
        "rows": rows,
        "switches": switches,
        "operating": operations,
        "cells": cell_sizes(spec, point),
    }


def edge_entry(edge):
    swing = swing_time(edge)
    return {
        "edge": f"{edge.signal} {'rising' if edge.rising else 'falling'}",
        "time_ps": round(edge.time * 1e12, 1),
        "incoming": edge.incoming,
        "outgoing": edge.outgoing,
        "current_ma": round(edge.current * 1e3, 3),
        "node_pf": round(sum(edge.capacitance.values()) * 1e12, 3),
        "swing_ps": None if swing is None else round(swing * 1e12, 1),
    }


def slowest_swing(point):
    """Longest node swing of the point, with its case and edge; a wrong-signed edge counts as endless."""
    slowest = None
    for operation in point.operations:
        for edge in operation.edges:
            swing = swing_time(edge)
            length = math.inf if swing is None else swing
            if slowest is None or length > slowest[0]:
                slowest = (length, operation.corner, operation.vout, edge)
    return slowest


def print_table(spec, point, missed, out=sys.stdout):
    design = point.design
    print(f"\nchosen point: f_sw {design.frequency_hz / 1e6:.1f} MHz, C_F {design.units} units of "
          f"{spec['flying_capacitor']['unit_um']:g} um, L {design.inductance_h * 1e9:.2f} nH, area {point.area_um2:,.0f} um2", file=out)
    print("widths: " + ", ".join(f"{name} {design.widths_um[name]:.0f} um ({CELLS[name]})" for name in SWITCHES), file=out)
    header = f"{'row':<12}{'limit':>10}{'target':>10}"
    cases = [(corner.name, vout) for corner in spec.corners for vout in spec.vouts]
    for corner, vout in cases:
        header += f"{corner + ' ' + format(vout, 'g') + ' V':>12}"
    print(header + f"{'worst':>10}  verdict", file=out)
    for row in spec.rows:
        figures = point.figures[row.name]
        line = f"{row.name:<12}{row.limit:>10g}{row.target:>10g}"
        for corner, vout in cases:
            line += f"{figures['cases'][corner][vout]:>12.4g}"
        verdict = "meets" if point.met[row.name] else "MISSES"
        print(line + f"{figures['worst']:>10.4g}  {verdict}", file=out)
    print(f"\n{'loss (mW)':<14}" + "".join(f"{corner + ' ' + format(vout, 'g') + ' V':>12}" for corner, vout in cases), file=out)
    by_case = {(operation.corner, operation.vout): operation for operation in point.operations}
    for term in LOSS_TERMS:
        print(f"{term:<14}" + "".join(f"{by_case[case].losses_w[term] * 1e3:>12.3f}" for case in cases), file=out)
    print(f"{'total':<14}" + "".join(f"{by_case[case].loss_w * 1e3:>12.3f}" for case in cases), file=out)
    print(f"{'output':<14}" + "".join(f"{by_case[case].output_w * 1e3:>12.3f}" for case in cases), file=out)
    length, corner, vout, edge = slowest_swing(point)
    dead = spec["drive"]["transition_ps"]
    verdict = "within" if length * 1e12 <= dead else "over"
    print(f"\nslowest node swing: {length * 1e12:.0f} ps at the {edge.signal} {'rising' if edge.rising else 'falling'} edge, "
          f"{corner} {vout:g} V, {verdict} the {dead:g} ps dead time; the model takes every edge as instant", file=out)
    if missed:
        for name in missed:
            row = next(row for row in spec.rows if row.name == name)
            worst = point.figures[name]["worst"]
            print(f"miss: {name} is predicted at {worst:.4g} {row.unit} against the limit {row.limit:g} {row.unit}; "
                  f"no point of the sweep meets it", file=out)


def run(arguments):
    if arguments.thesis_example:
        value = thesis_example()
        print(f"thesis example: C_F,min = {THESIS_SUPPLY_V} V / {THESIS_LOAD_OHM} Ohm / (2 x {THESIS_FREQUENCY_HZ / 1e6:g} MHz x {THESIS_RIPPLE_V * 1e3:g} mV)"
              f" = {value * 1e9:.1f} nF; the thesis states {THESIS_STATED}")
        return 0
    spec = specification.load(arguments.spec)
    devices = DeviceData(arguments.devices)
    print(f"size: {spec.path}, limits from {spec.limits_path}, devices from {arguments.devices}")
    point, missed, _ = optimise(spec, devices)
    command = f"bhips size stage --spec {arguments.spec} --devices {arguments.devices} --out {arguments.out}"
    record = stage_record(spec, arguments.devices, point, missed, command)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=2) + "\n")
    print_table(spec, point, missed)
    print(f"size: wrote {out}")
    return 0
