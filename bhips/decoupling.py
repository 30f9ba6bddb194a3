# Decoupling plan
import math
from pathlib import Path

import jinja2
import numpy as np

from bhips import spec as specification
from bhips.current import Limits
from bhips.driver import device_path
from bhips.errors import BhipsError
from bhips.layout import rules
from bhips.records import read_json, write_cell_views

CELL = "bhips_decap"
PORTS = ("VDD", "VSS")
GENERATOR = "bhips/decoupling.py"
DEVICE = "sg13_hv_nmos"
ROOT = Path(__file__).resolve().parent.parent

# width of bhips_stage, which the decoupling spans
STAGE_WIDTH_UM = 1000.0

# gate lengths and finger widths the plan chooses from
LENGTHS_UM = tuple(2.0 + 0.5 * index for index in range(17))
FINGER_WIDTHS_UM = (10.0, 15.0, 20.0, 25.0, 30.0)

# Gate resistance of the kit's hv NMOS model card (rgo and rshg), which ngspice applies once per
# instance whatever its ng, so the schematic gives every finger an instance of its own through m.
GATE_OHM = 35.0
GATE_SHEET_OHM = 20.0

# nmosHV PCell: Activ beyond the outer gates, and its ThickGateOx beyond Activ in x
END_SOURCE_DRAIN_UM = 0.34
PCELL_OXIDE_UM = 0.27

# rows: gate bar of poly at each end of the fingers, clearance to the tap bars between rows
GATE_BAR_UM = -rules.GATE_BAR_BOTTOM
ROW_OVERHEAD_UM = 2 * (GATE_BAR_UM + rules.RING_CLEARANCE) + rules.RING_WIDTH
EDGE_UM = rules.OXIDE_MARGIN + rules.RING_WIDTH + rules.RING_CLEARANCE

# TopMetal1 rails: a gap between them, and how far a VDD rail reaches past the gate bars
RAIL_SPACE_UM = 1.64
RAIL_OVERHANG_UM = 0.2
# Metal2 to Metal5 bars over each gate bar, and the band of the via stacks on every source and drain strip
BAR_BOTTOM_UM = -1.40
BAR_TOP_UM = -0.60
VIA_BAND_UM = 4.0
SAMPLES = 2001
SEARCH_SAMPLES = 401
ISOLATED_SAMPLES = 20001


class DecouplingError(BhipsError, ValueError):
    pass


# loop response
def step_response(times_s, loop_ohm, loop_h, capacitance_f, series_ohm):
    """Voltage across the capacitor per ampere of load current stepped off at t = 0: the inverse
    Laplace transform of Z(s)/s with Z the loop (R + sL) in parallel with the capacitor (R_c + 1/sC)."""
    times = np.asarray(times_s, dtype=float)
    a = loop_h * capacitance_f
    b = capacitance_f * (loop_ohm + series_ohm)
    discriminant = b * b - 4 * a
    # a critically damped loop has a double pole; move C by a part in a billion
    if abs(discriminant) < 1e-12 * b * b:
        return step_response(times, loop_ohm, loop_h, capacitance_f * (1 + 1e-9), series_ohm)
    root = np.sqrt(complex(discriminant))
    value = np.full(times.shape, loop_ohm, dtype=complex)
    for pole in ((-b + root) / (2 * a), (-b - root) / (2 * a)):
        numerator = (loop_ohm + pole * loop_h) * (1 + pole * capacitance_f * series_ohm)
        value += numerator / (pole * (2 * a * pole + b)) * np.exp(pole * times)
    return np.where(times >= 0, value.real, 0.0)


def deviation(times_s, step_a, charge_c, draw_s, loop):
    """V(VDD) - V(VSS) at the capacitor against its value before the edge, when the stage's current
    drops by step_a and its rail drivers take charge_c evenly over draw_s from the edge on."""
    times = np.asarray(times_s, dtype=float)
    response = step_response(times, *loop)
    driver = charge_c / draw_s * (response - step_response(times - draw_s, *loop))
    return step_a * response - driver


def edge_figure(edge, loop, draw_s, window_s=None):
    """Largest |deviation| in V over the window, or over the whole ringing when window_s is None; and its time."""
    capacitance = loop[2]
    if window_s is None:
        ringing = 2 * math.pi * math.sqrt(loop[1] * capacitance)
        # a lossless loop rings for ever, and its first period holds the largest swing
        decay = 2 * loop[1] / (loop[0] + loop[3]) if loop[0] + loop[3] > 0 else 0.0
        end = 2 * ringing + 5 * decay
        times = np.union1d(np.linspace(0.0, 4 * draw_s, SAMPLES), np.linspace(0.0, end, ISOLATED_SAMPLES))
    else:
        times = np.union1d(np.linspace(0.0, window_s, SAMPLES), [min(draw_s, window_s)])
    values = np.abs(deviation(times, edge["step_a"], edge["charge_c"], draw_s, loop))
    index = int(np.argmax(values))
    return float(values[index]), float(times[index])


# stage record
def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def edge_cases(stage, corners, outputs_v, drive, share):
    """The two edges of PWM_A at each corner and output: the current step, the window until the supply
    current is restored, and the rail drivers' charge taken at the edge."""
    operating = stage.get("operating")
    point = stage.get("point")
    if not isinstance(operating, dict) or not operating:
        raise DecouplingError("the stage record has no operating table; run make stage")
    if not isinstance(point, dict) or not number(point.get("frequency_mhz")) or point["frequency_mhz"] <= 0:
        raise DecouplingError("the stage record has no switching frequency; run make stage")
    period = 1e-6 / point["frequency_mhz"]
    names = sorted(corner.name for corner in corners)
    if sorted(operating) != names:
        raise DecouplingError(f"the stage record's corners {sorted(operating)} are not the specification's {names}")

    cases = []
    for corner in corners:
        outputs = operating[corner.name]
        if not isinstance(outputs, dict) or sorted(map(output_v, outputs)) != sorted(outputs_v):
            found = sorted(outputs) if isinstance(outputs, dict) else outputs
            raise DecouplingError(f"the stage record's outputs at {corner.name}, {found}, are not the specification's {sorted(outputs_v)} V")
        for output, entry in outputs.items():
            where = f"{corner.name}, {output} V"
            gate_mw = entry.get("losses_mw", {}).get("gate") if isinstance(entry, dict) and isinstance(entry.get("losses_mw"), dict) else None
            if not number(gate_mw) or gate_mw <= 0:
                raise DecouplingError(f"the stage record has no gate loss at {where}; run make stage")
            edges = entry.get("edges")
            if not isinstance(edges, list):
                raise DecouplingError(f"the stage record has no edges at {where}; run make stage")
            for edge in edges:
                if not isinstance(edge, dict) or not number(edge.get("current_ma")) or not number(edge.get("time_ps")) or not isinstance(edge.get("edge"), str):
                    raise DecouplingError(f"the stage record has a garbled edge at {where}: {edge!r}")
            turning_off = [edge for edge in edges if edge.get("outgoing") == "P1"]
            turning_on = [edge for edge in edges if edge.get("incoming") == "P1"]
            if len(turning_off) != 1 or len(turning_on) != 1:
                raise DecouplingError(f"the stage record has not one edge turning P1 off and one turning it on at {where}")

            # rail drivers' charge a period from VDD, gate charge and overhead
            energy = gate_mw * 1e-3 * period * (1 + drive["overhead_fraction"]) + drive["fixed_energy_pj"] * 1e-12
            charge = share * energy / corner.vdd
            # At a hard edge P1 pulls both plates up by VDD/2 and draws their charge to ground from VDD.
            plates = turning_on[0]
            hard = plates.get("hard", False) is True
            if hard and (not number(plates.get("node_pf")) or plates["node_pf"] < 0):
                raise DecouplingError(f"the stage record has a hard edge without its node capacitance at {where}")
            plate_charge = plates["node_pf"] * 1e-12 * corner.vdd / 2 if hard else 0.0
            for edge, restoring, sense in ((turning_off[0], turning_on[0], -1), (turning_on[0], turning_off[0], 1)):
                window = ((restoring["time_ps"] - edge["time_ps"]) * 1e-12) % period
                if window <= 0:
                    raise DecouplingError(f"the edges {edge['edge']} and {restoring['edge']} fall together at {where}")
                cases.append({
                    "corner": corner.name,
                    "output": output,
                    "edge": edge["edge"],
                    "p1": "off" if sense < 0 else "on",
                    "current_ma": edge["current_ma"],
                    # the current drawn from the capacitor's node drops by step_a
                    "step_a": -sense * edge["current_ma"] * 1e-3,
                    "window_s": window,
                    "charge_c": charge + (plate_charge if sense > 0 else 0.0),
                })
    return cases


# geometry the stage sizing counts for the decoupling, as drawn at the first point
SIZING_LENGTH_UM = 2.5
SIZING_FINGER_UM = 30.0


def estimate(stage, corners, outputs_v, drive, board, targets, width_um=STAGE_WIDTH_UM):
    """Least rows of the sizing's geometry that hold every edge, with the cell's height, capacitance and Activ."""
    limit = drive["bounce_mv"] * 1e-3
    loop_ohm = 2 * board["bond_wire_ohm"]
    loop_h = 2 * targets["bond_wire_nh"] * 1e-9
    cases = edge_cases(stage, corners, outputs_v, drive, targets["driver_share"])
    fingers = row_fingers(width_um, SIZING_LENGTH_UM)
    rows = least_rows(cases, fingers, SIZING_FINGER_UM, SIZING_LENGTH_UM, targets, loop_ohm, loop_h, limit)
    geometry = layout_geometry(width_um, SIZING_LENGTH_UM, SIZING_FINGER_UM, fingers, rows)
    return {
        "rows": rows,
        "fingers": fingers,
        "width_um": width_um,
        "height_um": geometry["height_um"],
        "capacitance_f": rows * row_capacitance_f(fingers, SIZING_FINGER_UM, SIZING_LENGTH_UM, targets),
        "activ_um2": rows * geometry["activ_um"] * SIZING_FINGER_UM,
        "charge_pc": max(case["charge_c"] for case in cases) * 1e12,
    }


def output_v(key):
    try:
        return float(key)
    except ValueError:
        return math.nan


# cell geometry
def row_fingers(width_um, length_um):
    """Fingers of one row in the cell's width, inside the tap ring."""
    pitch = length_um + rules.SOURCE_DRAIN_REGION
    room = width_um - 2 * (EDGE_UM + PCELL_OXIDE_UM + END_SOURCE_DRAIN_UM) + rules.SOURCE_DRAIN_REGION
    return int(math.floor(room / pitch + 1e-9))


def row_capacitance_f(fingers, finger_um, length_um, targets):
    return fingers * finger_um * (targets["gate_ff_um2"] * length_um + targets["edge_ff_um"]) * 1e-15


def series_ohm(fingers, finger_um, length_um, targets):
    """The channel, contacted on both sides, and the model's gate resistance, of all fingers in parallel."""
    channel = targets["channel_ohm_sq"] * length_um / (12 * finger_um)
    gate = GATE_OHM + GATE_SHEET_OHM * finger_um / (12 * length_um)
    return (channel + gate) / fingers


def evaluate(cases, capacitance_tt, series, targets, loop_ohm, loop_h, isolated=False):
    """Figure of every edge in V, the capacitance at each corner taken at its low end away from tt."""
    draw = targets["driver_draw_ps"] * 1e-12
    results = []
    for case in cases:
        capacitance = capacitance_tt if case["corner"] == "tt" else capacitance_tt * (1 - targets["corner_spread"])
        loop = (loop_ohm, loop_h, capacitance, series)
        figure, moment = edge_figure(case, loop, draw, case["window_s"])
        entry = {**case, "figure_v": figure, "at_s": moment}
        if isolated:
            entry["isolated_v"], entry["isolated_at_s"] = edge_figure(case, loop, draw)
        results.append(entry)
    return results


def worst_figure_v(cases, capacitance_tt, series, targets, loop_ohm, loop_h):
    """The largest windowed figure of all edges in V, every edge on one grid of SEARCH_SAMPLES for speed."""
    draw = targets["driver_draw_ps"] * 1e-12
    windows = np.array([case["window_s"] for case in cases])[:, None]
    times = windows * np.linspace(0.0, 1.0, SEARCH_SAMPLES)[None, :]
    times = np.concatenate([times, np.minimum(draw, windows)], axis=1)
    worst = 0.0
    for spread in (False, True):
        chosen = [index for index, case in enumerate(cases) if (case["corner"] != "tt") == spread]
        if not chosen:
            continue
        capacitance = capacitance_tt * (1 - targets["corner_spread"]) if spread else capacitance_tt
        loop = (loop_ohm, loop_h, capacitance, series)
        steps = np.array([cases[index]["step_a"] for index in chosen])[:, None]
        charges = np.array([cases[index]["charge_c"] for index in chosen])[:, None]
        values = deviation(times[chosen], steps, charges, draw, loop)
        worst = max(worst, float(np.abs(values).max()))
    return worst


def worst_case(results, key="figure_v"):
    """The result with the largest figure; the first of equals."""
    return max(results, key=lambda entry: entry[key])


def least_rows(cases, fingers, finger_um, length_um, targets, loop_ohm, loop_h, limit_v, most=400):
    """Fewest rows whose capacitance holds every edge within limit_v."""
    def holds(rows):
        capacitance = rows * row_capacitance_f(fingers, finger_um, length_um, targets)
        series = series_ohm(fingers * rows, finger_um, length_um, targets)
        return worst_figure_v(cases, capacitance, series, targets, loop_ohm, loop_h) <= limit_v

    high = 1
    while not holds(high):
        high *= 2
        if high > most:
            raise DecouplingError(f"no capacitor of up to {most} rows holds {limit_v * 1e3:g} mV")
    low = high // 2
    while high - low > 1:
        middle = (low + high) // 2
        if holds(middle):
            high = middle
        else:
            low = middle
    return high


def choose(cases, width_um, targets, loop_ohm, loop_h, limit_v):
    """Gate length and finger width of least cell height whose series resistance stays within its share of the loop."""
    allowed = targets["resistance_share"] * loop_ohm
    best = None
    for length in LENGTHS_UM:
        fingers = row_fingers(width_um, length)
        if fingers < 1:
            continue
        for finger in FINGER_WIDTHS_UM:
            rows = least_rows(cases, fingers, finger, length, targets, loop_ohm, loop_h, limit_v)
            series = series_ohm(fingers * rows, finger, length, targets)
            if series > allowed:
                continue
            height = rows * (finger + ROW_OVERHEAD_UM)
            # of equal heights, the lower series resistance
            if best is None or height < best["height"] - 1e-9 or (abs(height - best["height"]) <= 1e-9 and series < best["series"]):
                best = {"length": length, "finger": finger, "fingers": fingers, "rows": rows, "height": height, "series": series}
    if best is None:
        raise DecouplingError(f"no gate length of {LENGTHS_UM[0]} to {LENGTHS_UM[-1]} um keeps the series resistance within {allowed * 1e3:.1f} mOhm")
    return best


def layout_geometry(width_um, length_um, finger_um, fingers, rows):
    """Device origin, rows and rails of the cell, in um from its lower left corner."""
    pitch = length_um + rules.SOURCE_DRAIN_REGION
    activ = fingers * length_um + (fingers - 1) * rules.SOURCE_DRAIN_REGION + 2 * END_SOURCE_DRAIN_UM
    row_pitch = finger_um + ROW_OVERHEAD_UM
    first = EDGE_UM + GATE_BAR_UM
    height = first + (rows - 1) * row_pitch + finger_um + EDGE_UM + GATE_BAR_UM
    device_x = grid((width_um - activ) / 2)
    bottoms = [round(first + row * row_pitch, 3) for row in range(rows)]

    # VDD over the gate bars and the tap bars between rows, VSS over the middle of each row
    rails = [{"net": "VDD", "bottom": 0.0, "top": round(bottoms[0] - RAIL_OVERHANG_UM, 3)}]
    for index, bottom in enumerate(bottoms):
        rails.append({"net": "VSS", "bottom": round(bottom - RAIL_OVERHANG_UM + RAIL_SPACE_UM, 3),
                      "top": round(bottom + finger_um + RAIL_OVERHANG_UM - RAIL_SPACE_UM, 3)})
        top = bottoms[index + 1] - RAIL_OVERHANG_UM if index + 1 < rows else height
        rails.append({"net": "VDD", "bottom": round(bottom + finger_um + RAIL_OVERHANG_UM, 3), "top": round(top, 3)})
    return {"pitch_um": round(pitch, 3), "device_x_um": device_x, "activ_um": round(activ, 3), "row_pitch_um": round(row_pitch, 3),
            "row_bottoms_um": bottoms, "height_um": round(height, 3), "rails": rails}


def grid(value):
    return round(round(value / 0.005) * 0.005, 3)


def current_checks(peak_ma, rows, fingers, geometry, limits=None):
    """Capacity of each part of a row's paths against its share of the largest edge current, held as if
    it were a direct current; a part that cannot carry it is an error."""
    limits = limits or Limits()
    share = peak_ma / rows
    band_vias = rules.cuts_in_row(VIA_BAND_UM, rules.VIA_SIZE, rules.VIA_SPACE)
    band_top_vias = rules.cuts_in_row(VIA_BAND_UM, rules.TOP_VIA_SIZE, rules.TOP_VIA_SPACE)
    strips = fingers + 1
    span = geometry["activ_um"] - 2 * END_SOURCE_DRAIN_UM
    bar_vias = 2 * rules.cuts_in_row(span, rules.VIA_SIZE, rules.VIA_SPACE)
    bar_top_vias = 2 * rules.cuts_in_row(span, rules.TOP_VIA_SIZE, rules.TOP_VIA_SPACE)
    narrowest = {net: min(rail["top"] - rail["bottom"] for rail in geometry["rails"] if rail["net"] == net) for net in PORTS}
    parts = {
        # a strip of Metal1 collects half its finger on each side of the via band
        "source_drain_strip": (limits.wire_ma("Metal1", rules.SOURCE_DRAIN_METAL), share / strips / 2),
        "source_drain_vias": (min(limits.cut_ma(cut, band_vias) for cut in ("Via1", "Via2", "Via3", "Via4")) * strips, share),
        "source_drain_top_vias": (limits.cut_ma("TopVia1", band_top_vias) * strips, share),
        "gate_bar_vias": (min(limits.cut_ma(cut, bar_vias) for cut in ("Via1", "Via2", "Via3", "Via4")), share),
        "gate_bar_top_vias": (limits.cut_ma("TopVia1", bar_top_vias), share),
        "VDD_rail": (limits.wire_ma("TopMetal1", narrowest["VDD"]), share),
        "VSS_rail": (limits.wire_ma("TopMetal1", narrowest["VSS"]), share),
    }
    checks = {}
    for name, (capacity, needed) in parts.items():
        if capacity < needed:
            raise DecouplingError(f"the {name.replace('_', ' ')} of a row carries {capacity:.2f} mA, under the {needed:.2f} mA it must carry")
        checks[name] = {"capacity_ma": round(capacity, 3), "needed_ma": round(needed, 4)}
    return checks


# plan
def make_plan(stage, corners, outputs_v, drive, board, targets, width_um):
    """Sizes, figures and geometry of the decoupling capacitor."""
    if not number(width_um) or width_um <= 0:
        raise DecouplingError(f"the stage's width must be a positive number, not {width_um!r}")
    limit = drive["bounce_mv"] * 1e-3
    if limit <= 0:
        raise DecouplingError("drive.bounce_mv must be positive for the decoupling to be sized")
    loop_ohm = 2 * board["bond_wire_ohm"]
    loop_h = 2 * targets["bond_wire_nh"] * 1e-9
    cases = edge_cases(stage, corners, outputs_v, drive, targets["driver_share"])

    # geometry and least rows
    chosen = choose(cases, width_um, targets, loop_ohm, loop_h, limit)
    length, finger, fingers, rows = chosen["length"], chosen["finger"], chosen["fingers"], chosen["rows"]
    # the search grid is coarse; the fine one may ask for a row more
    while True:
        capacitance = rows * row_capacitance_f(fingers, finger, length, targets)
        series = series_ohm(fingers * rows, finger, length, targets)
        results = evaluate(cases, capacitance, series, targets, loop_ohm, loop_h, isolated=True)
        worst = worst_case(results)
        if worst["figure_v"] <= limit:
            break
        rows += 1
    short = evaluate(cases, (rows - 1) * row_capacitance_f(fingers, finger, length, targets),
                     series_ohm(fingers * max(rows - 1, 1), finger, length, targets), targets, loop_ohm, loop_h) if rows > 1 else None
    geometry = layout_geometry(width_um, length, finger, fingers, rows)
    gate_um2 = rows * fingers * finger * length
    peak = max(abs(case["current_ma"]) for case in cases)

    print(f"decoupling: {rows} rows of {fingers} hv NMOS fingers of {finger:g} x {length:g} um, {capacitance * 1e9:.3f} nF at tt, "
          f"series {series * 1e3:.1f} mOhm against a {loop_ohm * 1e3:.0f} mOhm, {loop_h * 1e9:g} nH loop")
    print(f"decoupling: cell {width_um:g} x {geometry['height_um']:.2f} um, {gate_um2:,.0f} um2 of gate")
    print(f"{'corner':<8}{'output':>7}  {'edge':<11}{'P1':<5}{'step mA':>9}{'window ps':>11}{'driver pC':>11}{'mV':>8}{'isolated mV':>13}")
    for entry in results:
        print(f"{entry['corner']:<8}{entry['output']:>7}  {entry['edge']:<11}{entry['p1']:<5}{entry['current_ma']:>9.1f}{entry['window_s'] * 1e12:>11.0f}"
              f"{entry['charge_c'] * 1e12:>11.2f}{entry['figure_v'] * 1e3:>8.1f}{entry['isolated_v'] * 1e3:>13.1f}")
    print(f"decoupling: worst {worst['figure_v'] * 1e3:.1f} mV at {worst['corner']} {worst['output']} V, {worst['edge']}, against {drive['bounce_mv']:g} mV"
          + (f"; with one row less {worst_case(short)['figure_v'] * 1e3:.1f} mV" if short else ""))

    cases_out = {}
    for entry in results:
        point = cases_out.setdefault(entry["corner"], {}).setdefault(entry["output"], {})
        point[entry["p1"]] = {
            "edge": entry["edge"],
            "current_ma": entry["current_ma"],
            "window_ps": round(entry["window_s"] * 1e12, 1),
            "driver_pc": round(entry["charge_c"] * 1e12, 3),
            "figure_mv": round(entry["figure_v"] * 1e3, 2),
            "at_ps": round(entry["at_s"] * 1e12, 1),
            "isolated_mv": round(entry["isolated_v"] * 1e3, 2),
            "isolated_at_ps": round(entry["isolated_at_s"] * 1e12, 1),
        }
    for outputs in cases_out.values():
        for point in outputs.values():
            point["figure_mv"] = max(point["off"]["figure_mv"], point["on"]["figure_mv"])
            point["isolated_mv"] = max(point["off"]["isolated_mv"], point["on"]["isolated_mv"])

    return {
        "cell": CELL,
        "kind": "decap",
        "generator": GENERATOR,
        "ports": list(PORTS),
        "device": DEVICE,
        "width_um": width_um,
        "l_um": length,
        "finger_w_um": finger,
        "fingers": fingers,
        "rows": rows,
        **geometry,
        "gate_bar": {"bar_bottom_um": BAR_BOTTOM_UM, "bar_top_um": BAR_TOP_UM},
        "via_band_um": VIA_BAND_UM,
        "predicted": {
            "capacitance_nf": round(capacitance * 1e9, 4),
            "gate_um2": round(gate_um2, 1),
            "area_um2": round(width_um * geometry["height_um"], 1),
            "series_mohm": round(series * 1e3, 2),
            "series_allowed_mohm": round(targets["resistance_share"] * loop_ohm * 1e3, 2),
            "loop": {"ohm": loop_ohm, "nh": loop_h * 1e9},
            "limit_mv": drive["bounce_mv"],
            "worst": {"corner": worst["corner"], "output": worst["output"], "edge": worst["edge"], "figure_mv": round(worst["figure_v"] * 1e3, 2)},
            "one_row_less_mv": round(worst_case(short)["figure_v"] * 1e3, 2) if short else None,
            "cases": cases_out,
            "current": {
                "assumed": "the largest edge current shared evenly by the rows, held as a direct current against the process limits",
                "peak_ma": round(peak, 3),
                "checks": current_checks(peak, rows, fingers, geometry),
            },
        },
    }


def plan(stage_path, width_um=STAGE_WIDTH_UM, root=None):
    """The decoupling plan from build/stage.json and the specification it names."""
    stage = read_json(stage_path, DecouplingError, "no such stage file; run make stage")
    if not isinstance(stage, dict) or not isinstance(stage.get("spec"), str):
        raise DecouplingError(f"{stage_path}: no specification named")
    loaded = specification.load(device_path(stage["spec"]), Path(root) if root else ROOT)
    if "decoupling" not in loaded.data:
        raise DecouplingError(f"{loaded.path}: no [decoupling] table")
    return make_plan(stage, loaded.corners, loaded.vouts, loaded["drive"], loaded["board"], loaded["decoupling"], width_um)


def schematic(cell, source):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("bhips", "templates"), undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("decap.spice.j2").render(plan=cell, source=source, generator=GENERATOR)


def write_views(stage_path, build, width_um=STAGE_WIDTH_UM):
    """Plan and schematic of the decoupling capacitor in the build folder."""
    cell = plan(stage_path, width_um)
    paths = write_cell_views(cell, build, schematic(cell, stage_path))
    print(f"layout: {CELL} -> {', '.join(map(str, paths))}")
    return cell
