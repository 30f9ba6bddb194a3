# Driver bench
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from bhips import spec as specification
from bhips.errors import BhipsError
from bhips.measure import NUMBER, kit_paths
from bhips.records import read_json

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "driver.sp"

CELLS = ("bhips_psw", "bhips_psw_inner", "bhips_nsw", "bhips_nsw_iso", "bhips_cf")
DRIVER_CELL = "bhips_driver"

# bench elements
# The inductor current is held at each edge's value for part of the time to the next edge, so
# every edge sees the reversal the sizing gives it for as long as the node may take to swing.
HOLD_SHARE = 0.6
HOLD_LIMIT_S = 1e-9
BOND_WIRE_H = 1e-9
PWM_EDGE_S = 50e-12
# The supply ramps up with EN low, so the operating point is the trivial one at zero; EN rises
# before the first PWM edge and the inductor current starts.
RAMP_S = 10e-9
ENABLE_S = 12e-9
START_S = 13e-9
# The decoupling and the bond wires ring near 80 MHz. The ramp is slower than that ring, and this
# series resistance brings its quality factor down to about 1.5.
DECOUPLING_OHM = 0.5
# The keeper's loop crosses over near gm / C_F, 30 MHz, well below the pole of its 3 ns
# averaging filter, so it settles without ringing in the long pulses of the latency run too.
KEEPER_GM = 0.05
KEEPER_CLAMP_A = 0.1
KEEPER_SENSE_OHM = 1e3
KEEPER_FILTER_S = 3e-9

# transient
STEP_S = 1e-12
MAX_STEP_S = 5e-12
SETTLE_PERIODS = 6
MEASURED_PERIODS = 2
# A settled run takes about 1.15 time points for each one that the maximum step alone needs, so
# ngspice is stopped at 3 before a stuck run eats the hour. Every point is saved, because
# ngspice's stop after counts saved points only.
STEP_LIMIT_FACTOR = 3

DIODE_V = 0.3
# an edge's window opens this share of a period before the record's edge time
WINDOW_LEAD = 0.1

# latency run, and the share of its swing from off at which a gate counts as let go
QUIET_PERIOD_S = 12e-9
QUIET_SETTLE_PERIODS = 1
QUIET_MAX_STEP_S = 10e-12
RELEASED_SHARE = 0.25
SWEEP_SCALES = (0.5, 0.75, 1.0, 1.5, 2.0)

# edges, the switch each turns on and the pair it hands over in
EDGES = {
    "A falling": {"signal": "pwm_a", "rising": False, "incoming": "N1", "outgoing": "P1", "pair": "A"},
    "A rising": {"signal": "pwm_a", "rising": True, "incoming": "P1", "outgoing": "N1", "pair": "A"},
    "B falling": {"signal": "pwm_b", "rising": False, "incoming": "N2", "outgoing": "P2", "pair": "B"},
    "B rising": {"signal": "pwm_b", "rising": True, "incoming": "P2", "outgoing": "N2", "pair": "B"},
}

# blocking voltage of each switch, positive node first; None is chip VSS
VDS = {"P1": ("vdd", "cft"), "P2": ("cft", "sw"), "N1": ("cfb", None), "N2": ("sw", "cfb")}

# gate of each switch and the rails of its drive
GATES = {"P1": ("gp1", "vdd", None), "N1": ("gn1", "vdd", None), "P2": ("gp2", "cft", "cfb"), "N2": ("gn2", "cft", "cfb")}

# currents of each pair that are common to both switches when they overlap
PAIRS = {"A": ("i_p1", "i_n1"), "B": ("i_p2", "i_n2")}

# wrdata columns and the names the measurements use
COLUMNS = {
    "v(pwm_a)": "pwm_a", "v(pwm_b)": "pwm_b", "v(gp1)": "gp1", "v(gn1)": "gn1", "v(gp2)": "gp2", "v(gn2)": "gn2",
    "v(vdd)": "vdd", "v(cft)": "cft", "v(cfb)": "cfb", "v(sw)": "sw",
    "i(vp1_source)": "i_p1", "i(vp2_source)": "i_p2", "i(vn1_source)": "i_n1", "i(vn2_source)": "i_n2",
    "i(vdriver_vdd)": "i_driver_vdd", "i(vdriver_cft)": "i_driver_cft",
}

print_lock = threading.Lock()


class BenchError(BhipsError):
    pass


class StageError(BenchError):
    pass


def say(message):
    with print_lock:
        print(message, flush=True)


# stage record
def load_stage(path):
    """build/stage.json with its operating edges; every fault is one StageError."""
    stage = read_json(path, StageError, "no such stage record", "; run make stage")
    if not isinstance(stage, dict):
        raise StageError(f"{path}: not a stage record; run make stage")
    try:
        frequency = float(stage["point"]["frequency_mhz"])
    except (KeyError, TypeError, ValueError):
        raise StageError(f"{path}: no point.frequency_mhz; run make stage") from None
    if not math.isfinite(frequency) or frequency <= 0:
        raise StageError(f"{path}: point.frequency_mhz is {frequency}; run make stage")
    if not isinstance(stage.get("operating"), dict) or not stage["operating"]:
        raise StageError(f"{path}: no operating edges; run make stage")
    return stage


@dataclass
class Case:
    corner: specification.Corner
    vout: float
    period_s: float
    duty_a: float
    duty_b: float
    phases_s: dict
    currents_a: dict
    vcf_mid_v: float
    shifts_s: dict = None

    def shift(self, name):
        return (self.shifts_s or {}).get(name, 0.0)


def operating_case(stage, path, corner, vout):
    """Duties, edge times and currents of one corner and output from the stage record."""
    key = f"{vout:g}"
    try:
        entry = stage["operating"][corner.name][key]
    except (KeyError, TypeError):
        raise StageError(f"{path}: no operating point at {corner.name}, {key} V; run make stage") from None
    period = 1e-6 / float(stage["point"]["frequency_mhz"])
    try:
        duty_a, duty_b = float(entry["duty_a"]), float(entry["duty_b"])
        vcf_mid = (float(entry["vcf_low_v"]) + float(entry["vcf_high_v"])) / 2
        edges = entry["edges"]
    except (KeyError, TypeError, ValueError):
        raise StageError(f"{path}: the operating point at {corner.name}, {key} V lacks duties, V_CF or edges; run make stage") from None
    if not isinstance(edges, list) or not edges:
        raise StageError(f"{path}: no operating edges at {corner.name}, {key} V; run make stage")
    if not (0 < duty_a < 1 and 0 < duty_b < 1):
        raise StageError(f"{path}: duties {duty_a} and {duty_b} at {corner.name}, {key} V are not between 0 and 1")

    # edge times from the duties, held against the record
    phases = {
        "A falling": 0.0,
        "A rising": (1 - duty_a) * period,
        "B falling": 0.5 * period,
        "B rising": (0.5 - duty_b) * period % period,
    }
    currents = {}
    for edge in edges:
        try:
            name, stored, current = edge["edge"], float(edge["time_ps"]) * 1e-12, float(edge["current_ma"]) * 1e-3
        except (KeyError, TypeError, ValueError):
            raise StageError(f"{path}: an edge at {corner.name}, {key} V lacks edge, time_ps or current_ma; run make stage") from None
        if name not in phases:
            raise StageError(f"{path}: unknown edge {name!r} at {corner.name}, {key} V")
        if abs(stored - phases[name]) > 1e-12:
            raise StageError(f"{path}: the {name} edge at {corner.name}, {key} V is at {stored * 1e12:.1f} ps, not at {phases[name] * 1e12:.1f} ps from the duties")
        currents[name] = current
    missing = set(phases) - set(currents)
    if missing:
        raise StageError(f"{path}: no {sorted(missing)[0]} edge at {corner.name}, {key} V; run make stage")
    return Case(corner, vout, period, duty_a, duty_b, phases, currents, vcf_mid)


# run folder
def netlist_for(build, cell, view="extracted"):
    """The extracted netlist of a cell where it exists and is asked for, else its schematic."""
    extracted = Path(build, "extracted", f"{cell}.spice")
    if view == "extracted" and extracted.is_file():
        return extracted, "extracted"
    schematic = Path(build, "spice", f"{cell}.spice")
    if schematic.is_file():
        return schematic, "schematic"
    raise BenchError(f"{schematic}: no such netlist; run make views")


def default_driver(build, view="extracted"):
    for folder in (("extracted", "spice") if view == "extracted" else ("spice",)):
        path = Path(build, folder, f"{DRIVER_CELL}.spice")
        if path.is_file():
            return path, "extracted" if folder == "extracted" else "schematic"
    raise BenchError(f"{Path(build, 'spice', DRIVER_CELL + '.spice')}: no driver netlist; write it with bhips.driver.write_schematic or give --driver")


def pwm_wave(case, signal, stop):
    """CMOS PWM at the corner's VDD, falling edges 180 degrees apart, low until the start."""
    period = case.period_s
    level = case.corner.vdd
    if signal == "pwm_a":
        fall, rise, duty = 0.0, case.phases_s["A rising"], case.duty_a
        fall_shift, rise_shift = case.shift("A falling"), case.shift("A rising")
    else:
        fall, rise, duty = 0.5 * period, case.phases_s["B rising"], case.duty_b
        fall_shift, rise_shift = case.shift("B falling"), case.shift("B rising")

    # both inputs are low at the operating point, so the bench starts with N1 and N2 on
    high = ((0.0 - rise) % period) < duty * period and signal == "pwm_b"
    events = [(START_S, True)] if high else []
    count = int(math.ceil((stop - START_S) / period)) + 1
    # each edge leaves early by the driver's latency, so the outgoing switch lets go at the record's time
    for index in range(count + 2):
        base = START_S + index * period
        for phase, rising, early in ((fall, False, fall_shift), (rise, True, rise_shift)):
            moment = base + phase - early
            if START_S < moment < stop - PWM_EDGE_S:
                events.append((moment, rising))
    events.sort()

    points = [(0.0, 0.0)]
    state = False
    for moment, rising in events:
        if rising == state:
            continue
        before, after = (0.0, level) if rising else (level, 0.0)
        points += [(moment - PWM_EDGE_S / 2, before), (moment + PWM_EDGE_S / 2, after)]
        state = rising
    return points


def load_wave(case, stop):
    """Inductor current of the record, held at each edge's value while the node swings, periodic."""
    ordered = sorted((phase, case.currents_a[name]) for name, phase in case.phases_s.items())
    following = [phase for phase, _ in ordered[1:]] + [ordered[0][0] + case.period_s]

    # start from zero, because the operating point does not converge with the whole edge current through N1 and N2
    points = [(0.0, 0.0)]
    count = int(math.ceil((stop - START_S) / case.period_s)) + 1
    for index in range(count):
        base = START_S + index * case.period_s
        for (phase, current), later in zip(ordered, following):
            hold = min(HOLD_SHARE * (later - phase), HOLD_LIMIT_S)
            points += [(base + phase, current), (base + phase + hold, current)]
    return [point for point in points if point[0] < stop] + [(stop, interpolate(points, stop))]


def interpolate(points, moment):
    for (left, low), (right, high) in zip(points, points[1:]):
        if left <= moment <= right:
            return low if right == left else low + (high - low) * (moment - left) / (right - left)
    return points[-1][1]


def pwl(points):
    return "PWL(" + " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points) + ")"


def timing(case, settle=SETTLE_PERIODS, max_step=MAX_STEP_S):
    """Start of the measured periods, end of the run and the step limit."""
    start = START_S + settle * case.period_s
    # one period more than the measured ones, so an edge near the end keeps its whole window
    stop = start + (MEASURED_PERIODS + 1) * case.period_s
    limit = int(STEP_LIMIT_FACTOR * stop / max_step)
    return start, stop, limit


def write_run(folder, case, spec, netlists, driver, decoupling_f=0.0, settle=SETTLE_PERIODS, max_step=MAX_STEP_S):
    models, spiceinit = kit_paths()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(DECK, folder / DECK.name)
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")

    # corner
    corner = case.corner
    (folder / "corner.inc").write_text(
        f"* corner {corner.name}\n"
        f".lib {models}/cornerMOShv.lib mos_{corner.process}\n"
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}\n"
        f".lib {models}/cornerRES.lib res_{corner.res}\n"
        f".lib {models}/cornerCAP.lib cap_{corner.cap}\n"
        f".temp {corner.temp:g}\n"
    )

    # cells and driver
    for cell, (path, _) in netlists.items():
        shutil.copy(path, folder / f"{cell}.spice")
    shutil.copy(driver, folder / f"{DRIVER_CELL}.spice")

    # sources
    start, stop, limit = timing(case, settle, max_step)
    board = spec["board"]
    parameters = {
        "vdd_v": corner.vdd,
        "bond_h": BOND_WIRE_H,
        "bond_ohm": board["bond_wire_ohm"],
        "pad_f": board["pad_capacitance_pf"] * 1e-12,
        "decoupling_f": max(decoupling_f, 1e-15),
        "decoupling_ohm": DECOUPLING_OHM,
        "vcf_mid": case.vcf_mid_v,
        "keeper_gm": KEEPER_GM,
        "keeper_clamp_a": KEEPER_CLAMP_A,
        "keeper_filter_f": KEEPER_FILTER_S / KEEPER_SENSE_OHM,
        "ramp_s": RAMP_S,
    }
    lines = [f"* sources, {corner.name} {case.vout:g} V", ".param " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items())]
    lines += [
        f"Vsupply vdd_board vss_board PWL(0 0 {RAMP_S:.6e} {corner.vdd:.6g})",
        f"Ven en 0 PWL(0 0 {ENABLE_S:.6e} 0 {ENABLE_S + PWM_EDGE_S:.6e} {corner.vdd:.6g})",
        f"Vpwm_a pwm_a 0 {pwl(pwm_wave(case, 'pwm_a', stop))}",
        f"Vpwm_b pwm_b 0 {pwl(pwm_wave(case, 'pwm_b', stop))}",
        f"Iload sw vss_board {pwl(load_wave(case, stop))}",
    ]
    (folder / "sources.inc").write_text("\n".join(lines) + "\n")
    (folder / "analysis.inc").write_text(
        f"* transient, {settle} periods to settle and {MEASURED_PERIODS} measured\n"
        f".tran {STEP_S:.3e} {stop:.6e} 0 {max_step:.3e}\n"
        f".csparam step_limit = {limit}\n"
    )
    return start, stop, limit


def run_ngspice(folder, stop, limit):
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, env=environment, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (Path(folder) / "run.log").write_text(output)
    if "operating point could not be simulated" in output:
        raise BenchError(f"ngspice found no operating point in {folder}; see run.log")
    stuck = re.search(r"Timestep too small; time = (\S+),.*trouble with node \"?([^\s\"]+)", output)
    if stuck:
        raise BenchError(f"ngspice found the time step too small at {float(stuck.group(1)) * 1e9:.3f} ns on node {stuck.group(2)} in {folder}")
    if done.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice failed in {folder}; see run.log")
    last = printed(output, "last_s", folder)
    points = printed(output, "points", folder)
    if last < stop - STEP_S:
        if points >= limit:
            raise BenchError(f"ngspice reached its limit of {limit} time points at {last * 1e9:.3f} ns of {stop * 1e9:.3f} ns in {folder}")
        raise BenchError(f"ngspice stopped at {last * 1e9:.3f} ns of {stop * 1e9:.3f} ns in {folder}; see run.log")
    return int(points)


def printed(output, name, folder):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"ngspice printed no {name} in {folder}; see run.log")
    return float(found[0])


def read_waves(path):
    """Waveforms written by wrdata, by the names the measurements use."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: ngspice wrote no waveforms")
    with open(path) as handle:
        header = handle.readline().split()
    if not header or header[0] != "time":
        raise BenchError(f"{path}: no header line with the vector names")
    names = ["time"]
    for column in header[1:]:
        key = column.lower()
        if key not in COLUMNS:
            raise BenchError(f"{path}: unknown column {column}")
        names.append(COLUMNS[key])
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable waveforms ({error})") from None
    if table.shape[1] != len(names) or table.shape[0] < 2:
        raise BenchError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows for {len(names)} vectors")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: waveforms hold non-finite values")
    waves = {name: table[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(waves["time"]) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return waves


# waveform helpers
def wave(waves, name):
    if name is None:
        return np.zeros_like(waves["time"])
    if name not in waves:
        raise BenchError(f"the waveforms lack {name}")
    return waves[name]


def crossings(times, values, rising):
    """Times at which values cross zero in one direction, by linear interpolation."""
    left, right = values[:-1], values[1:]
    hit = (left < 0) & (right >= 0) if rising else (left > 0) & (right <= 0)
    index = np.nonzero(hit)[0]
    fraction = -left[index] / (right[index] - left[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def window(times, values, start, stop):
    """Samples inside [start, stop] with both ends interpolated in."""
    inside = (times > start) & (times < stop)
    moments = np.concatenate(([start], times[inside], [stop]))
    return moments, np.concatenate(([np.interp(start, times, values)], values[inside], [np.interp(stop, times, values)]))


def integral(times, values, start, stop):
    moments, samples = window(times, values, start, stop)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(moments)))


def peak(times, values, start, stop):
    return float(np.max(window(times, values, start, stop)[1]))


def time_above(times, values, level, start, stop):
    """Time that values spend above level, each sample step split where it crosses."""
    moments, samples = window(times, values, start, stop)
    left, right = samples[:-1] - level, samples[1:] - level
    step = np.diff(moments)
    both = (left > 0) & (right > 0)
    total = float(np.sum(step[both]))
    partial = (left > 0) != (right > 0)
    above = np.where(left[partial] > 0, left[partial], right[partial])
    total += float(np.sum(step[partial] * above / np.abs(right[partial] - left[partial])))
    return total


def blocking(waves, switch):
    high, low = VDS[switch]
    return wave(waves, high) - wave(waves, low)


def gate_drive(waves, switch):
    """Gate against the middle of its own swing; positive turns an NMOS on."""
    gate, high, low = GATES[switch]
    return wave(waves, gate) - (wave(waves, high) + wave(waves, low)) / 2


# figures
def edge_figures(waves, case, start, periods=MEASURED_PERIODS):
    """Per edge: turn-on delay, excursion, diode time, shoot-through and the V_DS at turn-on, each over the measured periods."""
    times = waves["time"]
    period = case.period_s
    level = case.corner.vdd / 2
    figures = {}
    for name, edge in EDGES.items():
        signal = wave(waves, edge["signal"]) - level
        incoming = edge["incoming"]
        drive = gate_drive(waves, incoming)
        vds = blocking(waves, incoming)
        first, second = PAIRS[edge["pair"]]
        common = np.maximum(0.0, np.minimum(wave(waves, first), wave(waves, second)))
        opposite = next(other for other, entry in EDGES.items() if entry["signal"] == edge["signal"] and other != name)
        length = (case.phases_s[opposite] - case.phases_s[name]) % period
        found = crossings(times, signal, edge["rising"])
        turn_ons = crossings(times, drive, incoming.startswith("N"))

        rows = []
        for index in range(periods):
            # the outgoing switch lets go at the record's time, its PWM edge a latency before
            nominal = start + index * period + case.phases_s[name]
            sent = nominal - case.shift(name)
            near = found[np.abs(found - sent) < period / 4]
            if len(near) != 1:
                raise BenchError(f"{edge['signal']} has {len(near)} {name.split()[1]} crossings near {sent * 1e9:.3f} ns")
            moment = float(near[0])
            begin = max(moment, nominal - WINDOW_LEAD * period)
            end = min(nominal + length, times[-1])
            # a switch that stays off is reported as turned on at the window's end, and fails
            turn_on = turn_ons[(turn_ons > begin) & (turn_ons < end)]
            on = float(turn_on[0]) if len(turn_on) else end
            rows.append({
                "turned_on": bool(len(turn_on)),
                "delay_ps": (on - moment) * 1e12,
                "dead_ps": (on - nominal) * 1e12,
                "excursion_mv": peak(times, -vds, begin, end) * 1e3,
                "diode_ps": time_above(times, -vds, DIODE_V, begin, end) * 1e12,
                "shoot_through_pc": integral(times, common, begin, end) * 1e12,
                "threshold_v": float(np.interp(on, times, vds)),
            })
        figures[name] = {
            "incoming": incoming,
            "turned_on": all(row["turned_on"] for row in rows),
            "delay_ps": max(row["delay_ps"] for row in rows),
            "dead_ps": max(row["dead_ps"] for row in rows),
            "excursion_mv": max(row["excursion_mv"] for row in rows),
            "diode_ps": max(row["diode_ps"] for row in rows),
            "shoot_through_pc": max(row["shoot_through_pc"] for row in rows),
            "threshold_v": sum(row["threshold_v"] for row in rows) / len(rows),
        }
    return figures


def switch_peaks(waves, start, stop):
    return {switch: {"vds_peak_v": peak(waves["time"], np.abs(blocking(waves, switch)), start, stop)} for switch in VDS}


def driver_energy(waves, start, stop, periods):
    times = waves["time"]
    supply = wave(waves, "vdd") * wave(waves, "i_driver_vdd")
    flying = (wave(waves, "cft") - wave(waves, "cfb")) * wave(waves, "i_driver_cft")
    return {"vdd_pj": integral(times, supply, start, stop) / periods * 1e12, "cft_pj": integral(times, flying, start, stop) / periods * 1e12}


def worst(entries, figure):
    """Name and value of the entry with the largest figure."""
    name = max(entries, key=lambda key: entries[key][figure])
    return name, entries[name][figure]


def figures(waves, case, start, periods=MEASURED_PERIODS):
    stop = start + periods * case.period_s
    if waves["time"][0] > start + 1e-15 or waves["time"][-1] < stop - 1e-15:
        raise BenchError(f"the waveforms run from {waves['time'][0] * 1e9:.3f} to {waves['time'][-1] * 1e9:.3f} ns, short of the measured periods")
    edges = edge_figures(waves, case, start, periods)
    switches = switch_peaks(waves, start, stop)
    times = waves["time"]
    flying = wave(waves, "cft") - wave(waves, "cfb")
    supply = window(times, wave(waves, "vdd"), start, stop)[1]
    result = {
        "edges": edges,
        "switches": switches,
        "driver_energy": driver_energy(waves, start, stop, periods),
        "vcf": {
            "mid_v": case.vcf_mid_v,
            "mean_v": integral(times, flying, start, stop) / (stop - start),
            "ripple_mv": (peak(times, flying, start, stop) + peak(times, -flying, start, stop)) * 1e3,
        },
        "supply": {"vdd_low_v": float(np.min(supply)), "vdd_high_v": float(np.max(supply))},
    }
    result["worst_switch"], result["vds_peak_v"] = worst(switches, "vds_peak_v")
    result["worst_edge"], result["shoot_through_pc"] = worst(edges, "shoot_through_pc")
    return result


EDGE_FIGURES = ("delay_ps", "dead_ps", "excursion_mv", "diode_ps", "shoot_through_pc", "threshold_v")


def finite(result):
    """Every figure present and a finite number; anything else is an error, never a pass."""
    for name in EDGES:
        missing = [figure for figure in EDGE_FIGURES if figure not in result.get("edges", {}).get(name, {})]
        if missing:
            raise BenchError(f"no {missing[0]} at the {name} edge")
    for switch in VDS:
        if "vds_peak_v" not in result.get("switches", {}).get(switch, {}):
            raise BenchError(f"no peak V_DS of {switch}")
    if set(result.get("driver_energy", {})) != {"vdd_pj", "cft_pj"}:
        raise BenchError("no driver energy")

    def walk(value, trail):
        if isinstance(value, dict):
            for key, item in value.items():
                walk(item, f"{trail}.{key}" if trail else key)
        elif isinstance(value, str) or (isinstance(value, bool) and trail.endswith("turned_on")):
            return
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"figure {trail} is {value!r}, not a finite number")

    walk({key: result[key] for key in ("edges", "switches", "driver_energy")}, "")


def verdict(result, vds_limit, shoot_limit):
    """Reasons the run fails, none when it passes."""
    finite(result)
    failures = []
    switch, vds = worst(result["switches"], "vds_peak_v")
    if vds > vds_limit:
        failures.append(f"{switch} peak |V_DS| {vds:.3f} V over {vds_limit:g} V")
    for name, edge in result["edges"].items():
        if not edge["turned_on"]:
            failures.append(f"{edge['incoming']} is not turned on within the {name} window")
        if edge["shoot_through_pc"] > shoot_limit:
            failures.append(f"{name} shoot-through {edge['shoot_through_pc']:.3f} pC over {shoot_limit:g} pC")
    return failures


# limits
def limits(spec):
    locked = specification.read_limits(spec.limits_path)
    rows = [entry for entry in locked.get("spec", []) if entry.get("name") == "vds_peak"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise BenchError(f"{spec.limits_path}: no vds_peak row with a max")
    return float(rows[0]["max"]), float(spec["drive"]["shoot_through_pc"])


# latency
def on_share(waves, switch):
    """How far a switch's gate stands from off to on, 0 to 1."""
    gate, high, low = GATES[switch]
    top, bottom = wave(waves, high), wave(waves, low)
    span = np.maximum(top - bottom, 0.1)
    if switch.startswith("P"):
        return (top - wave(waves, gate)) / span
    return (wave(waves, gate) - bottom) / span


def latencies(waves, case, start):
    """Median time from each PWM edge to its outgoing switch's gate a quarter from off."""
    times = waves["time"]
    level = case.corner.vdd / 2
    result = {}
    for name, edge in EDGES.items():
        sent = crossings(times, wave(waves, edge["signal"]) - level, edge["rising"])
        sent = sent[sent > start]
        released = crossings(times, on_share(waves, edge["outgoing"]) - RELEASED_SHARE, False)
        spans = []
        for moment in sent:
            after = released[released > moment]
            if len(after) and after[0] - moment < case.period_s / 2:
                spans.append(after[0] - moment)
        if not spans:
            raise BenchError(f"{edge['outgoing']} never lets go after a {name} PWM edge in the latency run")
        result[name] = float(np.median(spans))
    return result


def quiet_case(case):
    """The same corner with no inductor current and long 50 % pulses, for the driver's latency."""
    period = QUIET_PERIOD_S
    phases = {"A falling": 0.0, "A rising": 0.5 * period, "B falling": 0.5 * period, "B rising": 0.0}
    return Case(case.corner, case.vout, period, 0.5, 0.5, phases, dict.fromkeys(phases, 0.0), case.vcf_mid_v)


def calibrate(case, spec, build, netlists, driver, decoupling_f, name):
    """Latency of each edge through the driver, from a run in which no node is swung."""
    quiet = quiet_case(case)
    folder = Path(build, "bench", "driver", f"{name}_latency")
    start, stop, limit = write_run(folder, quiet, spec, netlists, driver[0], decoupling_f, QUIET_SETTLE_PERIODS, QUIET_MAX_STEP_S)
    say(f"bench driver: {name} latency run started in {folder}")
    run_ngspice(folder, stop, limit)
    shifts = latencies(read_waves(folder / "waves.txt"), quiet, start)
    say(f"bench driver: {name} latency " + ", ".join(f"{edge} {value * 1e12:.0f} ps" for edge, value in shifts.items()))
    return shifts


# one run
def bench(case, spec, stage_path, build, driver, tag=None, decoupling_f=0.0, view="extracted", shifts=None):
    netlists = {cell: netlist_for(build, cell, view) for cell in CELLS}
    name = f"{case.corner.name}_{case.vout:g}" + (f"_{tag}" if tag else "")
    if shifts is None:
        shifts = calibrate(case, spec, build, netlists, driver, decoupling_f, name)
    case = replace(case, shifts_s=shifts)
    folder = Path(build, "bench", "driver", name)
    start, stop, limit = write_run(folder, case, spec, netlists, driver[0], decoupling_f)
    say(f"bench driver: {name} started in {folder}")
    began = time.monotonic()
    points = run_ngspice(folder, stop, limit)
    seconds = time.monotonic() - began
    say(f"bench driver: {name} done in {seconds:.1f} s, {points} time points")
    result = figures(read_waves(folder / "waves.txt"), case, start)
    vds_limit, shoot_limit = limits(spec)
    failures = verdict(result, vds_limit, shoot_limit)
    result.update({
        "corner": case.corner.name,
        "vout": case.vout,
        "tag": tag,
        "folder": str(folder),
        "stage": str(stage_path),
        "driver": {"netlist": str(driver[0]), "view": driver[1]},
        "cells": {cell: view for cell, (_, view) in netlists.items()},
        "decoupling_nf": decoupling_f * 1e9,
        "latency_ps": {edge: round(value * 1e12, 1) for edge, value in shifts.items()},
        "seconds": round(seconds, 1),
        "time_points": points,
        "limits": {"vds_peak_v": vds_limit, "shoot_through_pc": shoot_limit},
        "failures": failures,
        "passed": not failures,
    })
    return result


def print_run(result, out=sys.stdout):
    print(f"\n{result['corner']} {result['vout']:g} V" + (f" ({result['tag']})" if result.get("tag") else "")
          + f", driver {result['driver']['netlist']} ({result['driver']['view']}), {result['seconds']:.0f} s", file=out)
    print(f"{'edge':<11}{'incoming':>9}{'delay ps':>10}{'past rail mV':>14}{'>0.3 V ps':>11}{'shoot pC':>10}{'V_DS at on V':>14}", file=out)
    for name, edge in result["edges"].items():
        print(f"{name:<11}{edge['incoming']:>9}{edge['delay_ps']:>10.1f}{edge['excursion_mv']:>14.1f}{edge['diode_ps']:>11.1f}"
              f"{edge['shoot_through_pc']:>10.4f}{edge['threshold_v']:>14.3f}", file=out)
    print(f"{'switch':<11}{'peak |V_DS| V':>16}", file=out)
    for name, switch in result["switches"].items():
        print(f"{name:<11}{switch['vds_peak_v']:>16.3f}", file=out)
    energy = result["driver_energy"]
    vcf = result["vcf"]
    print(f"worst switch {result['worst_switch']} at {result['vds_peak_v']:.3f} V (limit {result['limits']['vds_peak_v']:g} V), "
          f"worst edge {result['worst_edge']} at {result['shoot_through_pc']:.4f} pC (limit {result['limits']['shoot_through_pc']:g} pC)", file=out)
    print(f"driver energy per period: {energy['vdd_pj']:.2f} pJ from VDD, {energy['cft_pj']:.2f} pJ from CFT; "
          f"V_CF mean {vcf['mean_v']:.3f} V (keeper held at {vcf['mid_v']:.3f} V), ripple {vcf['ripple_mv']:.0f} mV; "
          f"chip VDD {result['supply']['vdd_low_v']:.3f} to {result['supply']['vdd_high_v']:.3f} V", file=out)
    print("verdict: " + ("PASS" if result["passed"] else "FAIL, " + "; ".join(result["failures"])), file=out)


def run_cases(jobs, tasks):
    """Every task run side by side, with a BenchError kept in place of its result."""
    def guarded(task):
        try:
            return task()
        except BenchError as error:
            say(f"bench driver: error: {error}")
            return error

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(guarded, tasks))


def give_up(outcomes):
    errors = [outcome for outcome in outcomes if isinstance(outcome, BenchError)]
    if errors:
        raise BenchError(f"{len(errors)} of {len(outcomes)} runs ended in an error, the first: {errors[0]}")


# command
def decoupling_of(arguments, spec):
    value = spec["board"]["decoupling_nf"] if arguments.decoupling_nf is None else arguments.decoupling_nf
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
        raise BenchError(f"decoupling of {value!r} nF is not a finite number of at least 0")
    return value * 1e-9


def run(arguments):
    spec = specification.load(arguments.spec)
    limits(spec)
    stage = load_stage(arguments.stage)
    corners = {corner.name: corner for corner in spec.corners}
    if arguments.corner != "all" and arguments.corner not in corners:
        raise BenchError(f"unknown corner {arguments.corner}; the limits name {', '.join(corners)}")
    chosen = list(corners.values()) if arguments.corner == "all" else [corners[arguments.corner]]
    vouts = [arguments.vout] if arguments.vout is not None else spec.vouts
    cases = [(corner, vout) for corner in chosen for vout in vouts]
    decoupling = decoupling_of(arguments, spec)
    if arguments.sweep:
        return sweep(arguments, spec, stage, chosen, decoupling)

    plans = [operating_case(stage, arguments.stage, corner, vout) for corner, vout in cases]
    driver = (Path(arguments.driver), "given") if arguments.driver else default_driver(arguments.build, arguments.view)
    if not driver[0].is_file():
        raise BenchError(f"{driver[0]}: no such driver netlist")
    for cell in CELLS:
        path, view = netlist_for(arguments.build, cell, arguments.view)
        print(f"bench driver: {cell} from {path} ({view})")
    print(f"bench driver: {DRIVER_CELL} from {driver[0]} ({driver[1]}), decoupling {decoupling * 1e9:g} nF")
    tag = arguments.view if arguments.view != "extracted" else None
    outcomes = run_cases(arguments.jobs, [lambda case=case: bench(case, spec, arguments.stage, arguments.build, driver, tag, decoupling, arguments.view) for case in plans])
    results = [outcome for outcome in outcomes if not isinstance(outcome, BenchError)]
    for result in results:
        print_run(result)
    out = Path(arguments.build, "bench", f"driver{'_' + tag if tag else ''}.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    errors = [str(outcome) for outcome in outcomes if isinstance(outcome, BenchError)]
    out.write_text(json.dumps({"generator": "bhips bench driver", "runs": results, "errors": errors}, indent=2) + "\n")
    print(f"\nbench driver: wrote {out}")
    give_up(outcomes)
    return 0 if all(result["passed"] for result in results) else 1


def sweep(arguments, spec, stage, corners, decoupling):
    from bhips.driver import write_schematic

    vout = 1.2
    netlists = {}
    for scale in SWEEP_SCALES:
        netlist = Path(arguments.build, "bench", "driver", "netlists", f"{DRIVER_CELL}_scale{scale:g}.spice")
        netlist.parent.mkdir(parents=True, exist_ok=True)
        write_schematic(arguments.stage, netlist, detector_scale=scale)
        netlists[scale] = netlist

    # The sense devices act on turn-on only, so each corner's latency is taken once at scale 1.
    cells = {cell: netlist_for(arguments.build, cell, "schematic") for cell in CELLS}
    cases = {corner.name: operating_case(stage, arguments.stage, corner, vout) for corner in corners}

    def latency(case):
        return calibrate(case, spec, arguments.build, cells, (netlists[1.0], "schematic"), decoupling, f"{case.corner.name}_{vout:g}_sweep")

    shifts = dict(zip(cases, run_cases(arguments.jobs, [lambda case=case: latency(case) for case in cases.values()])))
    give_up(list(shifts.values()))

    tasks, points = [], []
    for scale in SWEEP_SCALES:
        for corner, case in cases.items():
            tag = f"scale{scale:g}"
            tasks.append(lambda case=case, netlist=netlists[scale], tag=tag, corner=corner: bench(
                case, spec, arguments.stage, arguments.build, (netlist, "schematic"), tag, decoupling, "schematic", shifts[corner]))
            points.append((scale, corner))
    outcomes = run_cases(arguments.jobs, tasks)

    print(f"\ndetector sweep at {vout:g} V: V_DS of the incoming switch at its turn-on per edge, worst shoot-through and worst peak |V_DS|")
    print(f"{'scale':>6}{'corner':>8}" + "".join(f"{name:>11}" for name in EDGES) + f"{'shoot pC':>11}{'edge':>11}{'V_DS V':>9}{'switch':>8}  verdict")
    runs = []
    for (scale, corner), outcome in zip(points, outcomes):
        if isinstance(outcome, BenchError):
            print(f"{scale:>6g}{corner:>8}  error: {outcome}")
            continue
        thresholds = "".join(f"{outcome['edges'][name]['threshold_v']:>11.3f}" for name in EDGES)
        print(f"{scale:>6g}{corner:>8}{thresholds}{outcome['shoot_through_pc']:>11.4f}{outcome['worst_edge']:>11}"
              f"{outcome['vds_peak_v']:>9.3f}{outcome['worst_switch']:>8}  {'pass' if outcome['passed'] else 'FAIL'}")
        runs.append(dict(outcome, detector_scale=scale))
    out = Path(arguments.build, "bench", "driver_sweep.json")
    errors = [str(outcome) for outcome in outcomes if isinstance(outcome, BenchError)]
    out.write_text(json.dumps({"generator": "bhips bench driver --sweep", "runs": runs, "errors": errors}, indent=2) + "\n")
    print(f"\nbench driver: wrote {out}")
    give_up(outcomes)
    return 0
