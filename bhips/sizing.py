# Stage sizing
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from bhips import area, cells, decoupling, spec as specification, stage_model
from bhips.devices import CapacitorData, DeviceData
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
    activ_um2: float = 0.0
    activ_fraction: float = 0.0
    activ_ok: bool = True
    box_um: tuple = (0.0, 0.0)
    decap: dict = field(default_factory=dict)
    activ_parts: dict = field(default_factory=dict)

    def worst_efficiency(self):
        return min(operation.efficiency for operation in self.operations) if self.operations else -1.0

    @property
    def fits(self):
        """Runs in every case and keeps Activ within its budget."""
        return bool(self.operations) and self.activ_ok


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


def switch_boxes(spec, design, currents_ma):
    """Width and height of each switch cell with buses for its current."""
    boxes = {}
    for name in SWITCHES:
        kind = KIND[name]
        fingers = max(1, math.ceil(design.widths_um[name] / finger_um(spec, name) - 1e-9))
        bus = cells.strap_plan(CELLS[name], LENGTH_UM[kind], finger_um(spec, name), fingers, currents_ma[name])["bus_height_um"]
        boxes[name] = area.switch_box(kind, fingers, finger_um(spec, name), bus, isolated=name == "N2")
    return boxes


def operation_record(spec, design, operations):
    """The parts of the stage record that the decoupling plan reads."""
    operating = {}
    for operation in operations:
        operating.setdefault(operation.corner, {})[f"{operation.vout:g}"] = {
            "losses_mw": {"gate": operation.losses_w["gate"] * 1e3},
            "edges": [edge_entry(edge) for edge in operation.edges],
        }
    return {"point": {"frequency_mhz": design.frequency_hz / 1e6}, "operating": operating}


def decoupling_estimate(spec, design, operations):
    if "decoupling" not in spec.data:
        raise SizingError(f"{spec.path}: the stage area needs a [decoupling] table")
    return decoupling.estimate(operation_record(spec, design, operations), spec.corners, spec.vouts, spec["drive"], spec["board"], spec["decoupling"])


def stage_area(spec, design, operations, point):
    """Area of bhips_stage from its floorplan, and the Activ of its devices against the budget."""
    currents = {name: design_current_ma(max(operation.switch_rms_a[name] for operation in operations)) for name in SWITCHES}
    boxes = switch_boxes(spec, design, currents)
    point.decap = decoupling_estimate(spec, design, operations)
    width, height = area.stage_box(spec, design.units, design.mos_um2, boxes, (point.decap["width_um"], point.decap["height_um"]))
    point.box_um = (width, height)
    point.area_um2 = width * height
    point.activ_parts = {
        "switches": sum(area.switch_activ_um2(KIND[name], design.widths_um[name], finger_um(spec, name)) for name in SWITCHES),
        "decoupling": point.decap["activ_um2"],
        "mos": area.mos_footprint_um2(spec, design.mos_um2) * (spec["mos_capacitor"]["activ_fraction"] if design.mos_um2 > 0 else 0.0),
        "blocks": spec["area"]["blocks_activ_um2"],
    }
    point.activ_um2 = sum(point.activ_parts.values())
    point.activ_fraction = point.activ_um2 / point.area_um2
    point.activ_ok = point.activ_fraction <= spec["area"]["activ_budget"]
    return point.area_um2


def evaluate(spec, devices, design):
    """Every case of the specification at one design, with the figure of each row."""
    operations = []
    point = Point(design, operations, 0.0)
    try:
        for corner in spec.corners:
            for vout in spec.vouts:
                operations.append(operate(spec, devices, design, corner.name, vout))
        # cells drawn for the current they carry
        stage_area(spec, design, operations, point)
    except (ModelError, cells.SizeError, decoupling.DecouplingError) as error:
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
    if point.operations:
        point.activ_ok = point.activ_fraction <= spec["area"]["activ_budget"]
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


def hard_inductance(spec, frequency_hz):
    """L whose worst peak-to-peak ripple is the specification's fraction of the load (letter Section II-A)."""
    ripple = spec["inductor"]["hard_ripple_fraction"] * spec.load_a
    return worst_ripple(spec["supply"]["vdd_v"], 1.0, frequency_hz, phases=1, duties=2) / ripple


def sized_point(spec, devices, design):
    """The design evaluated at the L of the specification's edge policy.

    soft takes the largest L that reverses the current before every rising edge, hard the L of
    the hard ripple fraction, and choose the better of the two by the loss model."""
    policy = spec["inductor"]["edges"]
    candidates = []
    if policy in ("soft", "choose"):
        candidates.append(evaluate(spec, devices, with_inductance(spec, devices, design)))
    if policy in ("hard", "choose"):
        candidates.append(evaluate(spec, devices, design.copy(inductance_h=hard_inductance(spec, design.frequency_hz))))
    best = candidates[0]
    for candidate in candidates[1:]:
        if better(spec, candidate, best):
            best = candidate
    return best


def size_at(spec, devices, frequency_hz, units, widths=None, mos_um2=0.0):
    """Widths and inductance at one switching frequency and C_F.

    Each pass moves every switch halfway (geometrically) towards its width optimum in the case
    of least efficiency, then takes L by the edge policy. The last design that runs in every
    case is kept."""
    design = Design(frequency_hz, units, 10e-9, whole_fingers(spec, widths or FIRST_WIDTHS_UM), mos_um2)
    kept = None
    for _ in range(WIDTH_PASSES):
        point = sized_point(spec, devices, design)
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
                trial = sized_point(spec, devices, best.design.copy(widths_um=whole_fingers(spec, widths)))
                if better(spec, trial, best):
                    best, improved = trial, True
        if not improved:
            factor = math.sqrt(factor)
            if factor < 1.02:
                break
    return best


def shortfall(spec, point):
    """Rows other than efficiency that the point misses, and by how much in all, relative to each target."""
    if not point.fits:
        return len(spec.rows) + 1, math.inf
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
    if not trial.fits:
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
    feasible = [point for point in points if point.fits and all(point.met[name] for name in names)]
    if feasible:
        best = min(feasible, key=lambda point: (round(point.area_um2, 3), -point.worst_efficiency()))
        return best, []
    others = [name for name in names if name != "efficiency"]
    if len(others) == len(names):
        raise SizingError("no point meets every binding row")
    candidates = [point for point in points if point.fits and all(point.met[name] for name in others)]
    if not candidates:
        closest = min(points, key=lambda point: shortfall(spec, point))
        raise SizingError(f"no point meets the rows {', '.join(others)}, even with the efficiency row missed; "
                          f"the closest is {closest.design.frequency_hz / 1e6:.0f} MHz, {describe(spec, closest)}")
    best = max(candidates, key=lambda point: (point.worst_efficiency(), -point.area_um2))
    return best, [name for name in names if not best.met[name]]


def meets_others(spec, point):
    return point.fits and all(point.met[row.name] for row in spec.rows if row.name != "efficiency")


def capacitor_steps(spec):
    """The C_F of the sweep as (MIM units, MOS gate um2): every unit count for mim, and for mim_mos
    the whole MIM budget over every step of MOS."""
    limit = unit_limit(spec)
    if spec["flying_capacitor"]["technology"] == "mim":
        return [(units, 0.0) for units in range(1, limit + 1)]
    mos = spec["mos_capacitor"]
    count = int(math.floor(mos["most_um2"] / mos["step_um2"] + 1e-9))
    return [(limit, step * mos["step_um2"]) for step in range(1, count + 1)]


def sweep_units(spec, devices, sized, steps):
    """The sized design at every C_F of the sweep, each a (units, MOS um2) pair or a unit count."""
    points = []
    for step in steps:
        units, mos = step if isinstance(step, tuple) else (step, sized.design.mos_um2)
        same = units == sized.design.units and abs(mos - sized.design.mos_um2) < 1e-6
        points.append(sized if same else evaluate(spec, devices, sized.design.copy(units=units, mos_um2=mos)))
    return points


WIDTH_SCALES = (1.0, 0.7, 1.4)
POLISH_ROUNDS = 4
POLISH_REACH = 2


def anchor_step(spec, devices, frequency_hz, steps):
    """The C_F step the widths are sized at: the least that meets the minimum-C_F relation (thesis
    Section 3.2.1) at the ripple row's target, else the largest."""
    ripple = next((row.target for row in spec.rows if row.name == "cf_ripple"), None)
    ordered = sorted(steps, key=lambda step: (step[1], step[0]))
    if ripple is None or ripple <= 0:
        return ordered[-1]
    needed = minimum_flying_capacitance(spec.load_a, frequency_hz, ripple * 1e-3)
    for units, mos in ordered:
        if stage_model.flying_capacitance(spec, devices, "tt", units, mos) >= needed:
            return units, mos
    return ordered[-1]
REFINED_FREQUENCIES = 3


def optimise(spec, devices, frequencies=None, unit_counts=None, log=print):
    """Sweep f_sw against the C_F under the MIM budget and the MOS steps, and pick the point.

    Every frequency gets its widths and L at the largest C_F, and every C_F of the sweep is
    evaluated at those widths and at the widths scaled together by WIDTH_SCALES. The best few
    frequencies then have their best point's widths refined, and a bisection finds the lowest
    frequency whose refined widths meet every row but efficiency. The choice is made again over
    every point."""
    frequencies = frequencies or spec.frequencies_hz()
    limit = unit_limit(spec)
    if unit_counts:
        if max(unit_counts) > limit:
            raise SizingError(f"{max(unit_counts)} C_F units are over the MIM budget of {limit} units")
        unit_counts = [(units, 0.0) for units in unit_counts]
    unit_counts = unit_counts or capacitor_steps(spec)
    points = []
    for frequency in frequencies:
        anchor = anchor_step(spec, devices, frequency, unit_counts)
        sized = size_at(spec, devices, frequency, anchor[0], mos_um2=anchor[1])
        for scale in WIDTH_SCALES:
            if scale == 1.0:
                start = sized
            else:
                widths = whole_fingers(spec, {name: width * scale for name, width in sized.design.widths_um.items()})
                start = sized_point(spec, devices, sized.design.copy(widths_um=widths))
            points.extend(sweep_units(spec, devices, start, unit_counts))
        if log:
            log(f"size: {frequency / 1e6:6.1f} MHz, {describe(spec, sized)}")

    # refine the best frequencies, then bisect down to the lowest frequency whose refined widths meet the other rows
    order = ranking(spec, points)
    if not order:
        raise SizingError("the sweep is empty")
    refined_at = {}

    def best_at(frequency):
        return next(point for point in ranking(spec, points) if point.design.frequency_hz == frequency)

    def refined_meets(index):
        if index not in refined_at:
            frequency = frequencies[index]
            better_point = refine(spec, devices, best_at(frequency))
            refined_at[index] = sweep_units(spec, devices, better_point, unit_counts)
            points.extend(refined_at[index])
            if log:
                log(f"size: refined {frequency / 1e6:6.1f} MHz, {describe(spec, better_point)}")
        return any(meets_others(spec, point) for point in refined_at[index])

    tops = []
    for point in order:
        if point.design.frequency_hz not in tops:
            tops.append(point.design.frequency_hz)
        if len(tops) == REFINED_FREQUENCIES:
            break
    met = [frequencies.index(frequency) for frequency in tops if refined_meets(frequencies.index(frequency))]
    if met:
        low, high = -1, min(met)
        while high - low > 1:
            middle = (low + high) // 2
            if refined_meets(middle):
                high = middle
            else:
                low = middle
    chosen, missed = choose(spec, points)

    # polish: the chosen widths at the frequencies about it, until the choice holds
    tried = set()
    for _ in range(POLISH_ROUNDS):
        index = frequencies.index(chosen.design.frequency_hz)
        centre = dict(chosen.design.widths_um)
        for frequency in frequencies[max(0, index - POLISH_REACH): index + POLISH_REACH + 1]:
            for scale in WIDTH_SCALES:
                widths = whole_fingers(spec, {name: width * scale for name, width in centre.items()})
                key = (frequency, tuple(sorted(widths.items())))
                if key in tried:
                    continue
                tried.add(key)
                start = sized_point(spec, devices, chosen.design.copy(frequency_hz=frequency, widths_um=widths))
                points.extend(sweep_units(spec, devices, start, unit_counts))
        polished, missed = choose(spec, points)
        if polished is chosen:
            break
        chosen = polished
        if log:
            log(f"size: polished {chosen.design.frequency_hz / 1e6:6.1f} MHz, {describe(spec, chosen)}")
    return chosen, missed, points


def edge_kind(point):
    """hard when any case of the point has a hard edge, else soft."""
    return "hard" if any(getattr(operation, "hard_edges", 0) for operation in point.operations) else "soft"


def describe(spec, point):
    if not point.operations:
        return f"no operating point ({point.error})"
    design = point.design
    widths = ", ".join(f"{name} {design.widths_um[name]:.0f}" for name in SWITCHES)
    rows = ", ".join(f"{row.name} {point.figures[row.name]['worst']:.4g}" for row in spec.rows)
    mos = f", MOS {design.mos_um2:,.0f} um2" if design.mos_um2 > 0 else ""
    edges = edge_kind(point)
    return (f"L {design.inductance_h * 1e9:5.2f} nH ({edges}){mos}, widths {widths} um; worst {rows}, "
            f"Activ {100 * point.activ_fraction:.1f} %{'' if point.activ_ok else ' over its budget'}")


def ranking(spec, points):
    """Points in the order of the choice: feasible by area, then by efficiency among the rest."""
    names = [row.name for row in spec.rows]
    others = [name for name in names if name != "efficiency"]

    def key(point):
        if not point.fits:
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
    if point.design.mos_um2 > 0:
        _, block = area.cf_row(spec, point.design.units, point.design.mos_um2, point.box_um[0])
        sizes["bhips_cf"]["mos_um2"] = round(point.design.mos_um2, 1)
        sizes["bhips_cf"]["band_width_um"] = math.floor(block["band_width_um"] * 10) / 10
        sizes["bhips_cf"]["notch_um"] = [math.ceil(side * 10) / 10 for side in block["notch_um"]]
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
            "junction_pf": round(operation.junction_f * 1e12, 3),
            "keeper_active": operation.keeper_active,
            "trim": round(operation.trim, 5),
            "hard_edges": operation.hard_edges,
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
    typical = next(corner.name for corner in spec.corners if corner.process == "tt")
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
            "channel_tt_ohm": round(max(operation.channel_ohm[name] for operation in point.operations if operation.corner == typical), 4),
            "wiring_budget_ohm": round(worst_channel * wiring, 4),
        }
    capacitor = spec["flying_capacitor"]
    record_point = {
        "technology": capacitor["technology"],
        "frequency_mhz": round(design.frequency_hz / 1e6, 4),
        "cf_units": design.units,
        "cf_unit_um": capacitor["unit_um"],
        "cf_mim_um2": design.units * capacitor["unit_um"] ** 2,
        "cf_mos_um2": round(design.mos_um2, 1),
        "edges": edge_kind(point),
        "inductance_nh": round(design.inductance_h * 1e9, 4),
        "area_um2": round(point.area_um2, 1),
        "box_um": [round(value, 1) for value in point.box_um],
        "activ_um2": round(point.activ_um2, 1),
        "activ_fraction": round(point.activ_fraction, 4),
        "activ_parts_um2": {name: round(value, 1) for name, value in point.activ_parts.items()},
        "decoupling": {"rows": point.decap["rows"], "fingers": point.decap["fingers"], "finger_w_um": decoupling.SIZING_FINGER_UM,
                       "l_um": decoupling.SIZING_LENGTH_UM, "height_um": point.decap["height_um"],
                       "capacitance_nf": round(point.decap["capacitance_f"] * 1e9, 4), "largest_edge_charge_pc": round(point.decap["charge_pc"], 2)},
    }
    if "precharge" in spec.data:
        record_point["precharge"] = precharge_resistance(spec, point)
    return {
        "generator": "bhips/sizing.py",
        "command": command,
        "note": "Generated by bhips size stage. Do not edit; run the command to remake it.",
        "spec": str(spec.path),
        "limits": spec["limits"]["file"],
        "devices": str(devices_path),
        "point": record_point,
        "missed": [{"name": name, "worst": round(point.figures[name]["worst"], 4), "limit": next(row.limit for row in spec.rows if row.name == name)} for name in missed],
        "rows": rows,
        "switches": switches,
        "operating": operations,
        "cells": cell_sizes(spec, point),
    }


def precharge_resistance(spec, point):
    """Each pre-charge resistor for its time constant on the largest C_F, and the draw while EN is low."""
    targets = spec["precharge"]
    capacitance = max(operation.flying_capacitance_f for operation in point.operations)
    resistance = 2 * targets["time_constant_us"] * 1e-6 / capacitance
    return {"time_constant_us": targets["time_constant_us"], "cf_pf": round(capacitance * 1e12, 2), "resistor_kohm": round(resistance / 1e3, 4),
            "en_low_ma": round(spec["supply"]["vdd_v"] / (2 * resistance) * 1e3, 4)}


def edge_entry(edge):
    swing = swing_time(edge)
    toward = -edge.current if edge.rising else edge.current
    return {
        "edge": f"{edge.signal} {'rising' if edge.rising else 'falling'}",
        "time_ps": round(edge.time * 1e12, 1),
        "incoming": edge.incoming,
        "outgoing": edge.outgoing,
        "current_ma": round(edge.current * 1e3, 3),
        "node_pf": round(sum(edge.capacitance.values()) * 1e12, 3),
        "swing_ps": None if swing is None else round(swing * 1e12, 1),
        "hard": toward <= 0,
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
    typical = next((operation for operation in point.operations if operation.corner == "tt"), point.operations[0])
    edges = edge_kind(point)
    print(f"\nchosen point: f_sw {design.frequency_hz / 1e6:.1f} MHz, C_F {design.units} units of "
          f"{spec['flying_capacitor']['unit_um']:g} um" + (f" over {design.mos_um2:,.0f} um2 of MOS gate" if design.mos_um2 > 0 else "")
          + f", {typical.flying_capacitance_f * 1e12:,.0f} pF at {typical.corner}, L {design.inductance_h * 1e9:.2f} nH with {edges} rising edges", file=out)
    print(f"area: {point.box_um[0]:.0f} x {point.box_um[1]:.0f} um, {point.area_um2:,.0f} um2; Activ {point.activ_um2:,.0f} um2, "
          f"{100 * point.activ_fraction:.1f} % against {100 * spec['area']['activ_budget']:g} % ("
          + ", ".join(f"{name} {value:,.0f}" for name, value in point.activ_parts.items()) + ")", file=out)
    print(f"decoupling: {point.decap['rows']} rows of {point.decap['fingers']} fingers, {point.decap['capacitance_f'] * 1e9:.3f} nF, "
          f"largest edge charge {point.decap['charge_pc']:.1f} pC; junction {typical.junction_f * 1e12:.2f} pF at {typical.corner}", file=out)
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
    changes = getattr(arguments, "changes", None) or []
    spec = specification.load(arguments.spec, changes=changes)
    devices = DeviceData(arguments.devices)
    capacitor = getattr(arguments, "capacitor", None)
    if capacitor:
        devices.capacitor = CapacitorData(capacitor)
    print(f"size: {spec.path}, limits from {spec.limits_path}, devices from {arguments.devices}"
          + (f", junction from {capacitor}" if capacitor else "") + "".join(f", {change}" for change in changes))
    command = f"bhips size stage --spec {arguments.spec} --devices {arguments.devices} --out {arguments.out}" + "".join(f" --set '{change}'" for change in changes)
    if capacitor:
        command += f" --capacitor {capacitor}"
    fixed = getattr(arguments, "point", None)
    if fixed:
        point, missed = fixed_point(spec, devices, fixed)
        command += f" --point {fixed}"
    else:
        point, missed, _ = optimise(spec, devices)
    record = stage_record(spec, arguments.devices, point, missed, command)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=2) + "\n")
    print_table(spec, point, missed)
    print(f"size: wrote {out}")
    return 0


def read_point(path):
    """A design point from a TOML file: f_sw, C_F, L and the four widths."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such point file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None

    def number(table, key, where):
        value = table.get(key) if isinstance(table, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SizingError(f"{path}: {where}{key} must be a number of zero or more, not {value!r}")
        return float(value)

    known = {"frequency_mhz", "cf_units", "cf_mos_um2", "inductance_nh", "widths_um"}
    extra = set(data) - known
    if extra:
        raise SizingError(f"{path}: unknown key {sorted(extra)[0]}")
    widths = data.get("widths_um")
    if not isinstance(widths, dict) or set(widths) != set(SWITCHES):
        raise SizingError(f"{path}: widths_um must give exactly {', '.join(SWITCHES)}")
    units = data.get("cf_units")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise SizingError(f"{path}: cf_units must be a whole number of one or more, not {units!r}")
    # without an inductance, L follows the specification's edge policy
    inductance = number(data, "inductance_nh", "") * 1e-9 if "inductance_nh" in data else None
    design = Design(number(data, "frequency_mhz", "") * 1e6, units, inductance or 0.0,
                    {name: number(widths, name, "widths_um.") for name in SWITCHES}, number(data, "cf_mos_um2", ""))
    if design.frequency_hz <= 0 or (inductance is not None and inductance <= 0) or min(design.widths_um.values()) <= 0:
        raise SizingError(f"{path}: the frequency, the inductance and every width must be positive")
    return design, inductance is None


def fixed_point(spec, devices, path):
    """One design point evaluated at every case, with the rows it misses."""
    design, free = read_point(path)
    limit = unit_limit(spec)
    if design.units > limit:
        raise SizingError(f"{path}: {design.units} C_F units are over the MIM budget of {limit} units")
    if (design.mos_um2 > 0) != (spec["flying_capacitor"]["technology"] == "mim_mos"):
        raise SizingError(f"{path}: a MOS part of {design.mos_um2:g} um2 contradicts the technology {spec['flying_capacitor']['technology']}")
    point = sized_point(spec, devices, design) if free else evaluate(spec, devices, design)
    if not point.operations:
        raise SizingError(f"{path}: the point does not run ({point.error})")
    return point, [row.name for row in spec.rows if not point.met[row.name]]
