# Stage model at the MIM over MOS point against ngspice
import json
import math
import time
from pathlib import Path

import numpy
import pytest

from bhips import measure, stage_model
from bhips import spec as specification
from bhips.devices import DeviceData
from conftest import stage_mos_path
from decks import probe_values, render, require_kit, switch_entries

ROOT = Path(__file__).resolve().parents[1]

# record
# The committed copy of make stage-mos (tests/cases/stage_mos.json, written by make stage-mos-case);
# BHIPS_STAGE_MOS_RECORD names another, relative to the repository or absolute.
RECORD_COMMAND = "make stage-mos-case"

CORNER = "tt"
VOUT_V = 1.2
SWITCHES = stage_model.SWITCHES

# bench
RAMP_S = 20e-12
# V_CF and V_OUT settle in about 500 ns at any frequency.
SETTLE_S = 640e-9
MEASURED_PERIODS = 2
STEP_S = 5e-12
DRAW_FLAT_S = 160e-12
OUTPUT_CAPACITANCE_F = 20e-9

# switch resistance
ON_SETTLE_S = 150e-12
RESISTANCE_CURRENT_A = 10e-3
# inductor's work after a turn-on
EDGE_AFTER_S = 500e-12

# tolerances
EFFICIENCY_POINTS = 1.5
RIPPLE_TOLERANCE = 0.10
JUNCTION_TOLERANCE = 0.20
BALANCE_TOLERANCE = 0.01
DRIFT_V = 5e-3

# drain, source and body of each switch
TERMINALS = {"P1": ("cft", "vdd", "vdd"), "P2": ("sw", "cft", "cft"), "N2": ("sw", "cfb", "cfb"), "N1": ("cfb", "0", "0")}

# edges that turn each switch on and off
EDGES_ON_OFF = {"P1": (("A", True), ("A", False)), "N1": (("A", False), ("A", True)), "P2": (("B", True), ("B", False)), "N2": (("B", False), ("B", True))}

# table columns after time
COLUMNS = ["cft", "cfb", "sw", "out", "inductor", "supply", "p1_gate", "p1_gate_i", "n1_gate", "n1_gate_i", "p2_gate", "p2_gate_i", "n2_gate", "n2_gate_i",
           "draw"] + [f"{name}_{part}" for name in ("p1", "p2", "n1", "n2") for part in ("drain", "wiring")]

# model terms left out of the run
# The drivers' fixed energy and bias are added with their overhead.
UNSIMULATED = ("bond_wire", "divider", "keeper")


def edge_name(edge):
    return f"{edge.signal} {'rising' if edge.rising else 'falling'}"


# Listed misses by figure, each an xfail(strict=True) mark with its figures and cause. There is
# none at 60 MHz, 31 MIM units over 200,000 um2 of MOS and 22.70 nH. At the 80 MHz point of an
# earlier sizing the junction term read 0.633 mW in the model against 0.299 mW here.
MISSES = {}


# record, specification and design
@pytest.fixture(scope="module", autouse=True)
def toolchain():
    require_kit()


@pytest.fixture(scope="module")
def record():
    path = stage_mos_path()
    if not path.is_file():
        pytest.fail(f"{path} is missing; run {RECORD_COMMAND}")
    loaded = json.loads(path.read_text())
    print(f"record {path}: {loaded['point']['technology']}, written by {loaded['command']}")
    if loaded["point"]["technology"] != "mim_mos":
        pytest.fail(f"{path} is a {loaded['point']['technology']} point, not mim_mos")
    return loaded


def beside_root(name):
    path = Path(name)
    return path if path.is_absolute() else ROOT / path


@pytest.fixture(scope="module")
def mos_spec(record):
    return specification.load(beside_root(record["spec"]), root=ROOT)


@pytest.fixture(scope="module")
def mos_devices(record):
    return DeviceData(beside_root(record["devices"]))


@pytest.fixture(scope="module")
def design(record):
    point = record["point"]
    widths = {name: switch["w_um"] for name, switch in record["switches"].items()}
    return stage_model.Design(point["frequency_mhz"] * 1e6, point["cf_units"], point["inductance_nh"] * 1e-9, widths, point["cf_mos_um2"])


@pytest.fixture(scope="module")
def stored(record):
    return record["operating"][CORNER][f"{VOUT_V:g}"]


@pytest.fixture(scope="module")
def model(mos_spec, mos_devices, design, stored):
    operation = stage_model.operate(mos_spec, mos_devices, design, CORNER, VOUT_V)
    print(f"model at {CORNER}, {VOUT_V} V: duties {operation.duty_a:.5f} and {operation.duty_b:.5f} (record {stored['duty_a']:.5f} and "
          f"{stored['duty_b']:.5f}), efficiency {100 * operation.efficiency:.2f} % (record {stored['efficiency_pct']:.2f} %), "
          f"ripple {operation.ripple_v * 1e3:.1f} mV (record {stored['ripple_mv']:.1f} mV), junction {operation.junction_f * 1e12:.3f} pF "
          f"(record {stored['junction_pf']:.3f} pF)")
    assert abs(operation.duty_a - stored["duty_a"]) < 1e-4 and abs(operation.duty_b - stored["duty_b"]) < 1e-4, "the model no longer gives the record's duties"
    return operation


@pytest.fixture(scope="module")
def stage(mos_spec, mos_devices, design):
    return stage_model.Stage(mos_spec, mos_devices, design, CORNER)


# decks
def simulate(deck, folder, label):
    started = time.monotonic()
    print(f"ngspice {label} in {folder}")
    output = measure.run_deck(deck, folder)
    elapsed = time.monotonic() - started
    print(f"ngspice {label}: done in {elapsed:.1f} s")
    return output, elapsed


# The kit's hv devices carry gate resistance, so their channels follow an ideal gate source
# some tens of ps late, and by different amounts.
@pytest.fixture(scope="module")
def delays(mos_devices, record, tmp_path_factory):
    deck = render("stage_mos.sp", **probe_values(record, mos_devices.vdd(CORNER), RAMP_S))
    output, _ = simulate(deck, tmp_path_factory.mktemp("stage_mos_delays"), "gate delays")
    found = {}
    for name in SWITCHES:
        found[name] = {"off": measure.parse(output, f"off_{name.lower()}_s"), "on": measure.parse(output, f"on_{name.lower()}_s")}
        print(f"  {name}: channel half off {found[name]['off'] * 1e12:.1f} ps and half on {found[name]['on'] * 1e12:.1f} ps after its gate")
    return found


# stage
def periodic_wave(corners, period):
    """One period of a piecewise-linear wave from its corners, which may lie outside [0, period)."""
    points = sorted((moment % period, value) for moment, value in corners)
    first, last = points[0], points[-1]
    start = last[1] + (first[1] - last[1]) * (period - last[0]) / (first[0] + period - last[0])
    inner = [(moment, value) for moment, value in points if 1e-15 < moment < period - 1e-15]
    return [(0.0, start)] + inner + [(period, start)]


def wave_text(points):
    return " ".join(f"{moment:.9e} {value:.6g}" for moment, value in points)


def record_edges(stored, operation, period):
    """Edge times of the record's duties, the falling edges of PWM_A and PWM_B half a period apart as
    the model holds them, checked against the model's edges."""
    edge_times = {("A", False): 0.0, ("A", True): (1 - stored["duty_a"]) * period, ("B", False): period / 2,
                  ("B", True): (0.5 - stored["duty_b"]) * period % period}
    assert len(operation.edges) == 4, "the model gives other than four edges"
    for edge in operation.edges:
        assert abs(edge.time - edge_times[(edge.signal, edge.rising)]) < 1e-3 * period, f"the record's {edge_name(edge)} edge is not the model's"
    return edge_times


def schedule(edge_times, dead, delays, origin):
    """Ramp centres of each gate in the run's time: the outgoing channel half off dead/2 before the
    edge, the incoming one half on dead/2 after it."""
    times = {}
    for name, (turn_on, turn_off) in EDGES_ON_OFF.items():
        channel_on = edge_times[turn_on] + dead / 2
        channel_off = edge_times[turn_off] - dead / 2
        times[name] = {"on": channel_on - origin, "off": channel_off - origin, "gate_on": channel_on - delays[name]["on"] - origin,
                       "gate_off": channel_off - delays[name]["off"] - origin}
    return times


def origin_state(stage, operation, vout):
    """Start of the run in the middle of the model's longest state: its time, nodes and current."""
    starts = [sum(segment.duration for segment in operation.segments[:index]) for index in range(len(operation.segments))]
    index = max(range(len(operation.segments)), key=lambda number: operation.segments[number].duration)
    segment = operation.segments[index]
    voltage, resistance = stage.state_source(segment.state)
    current, _, _ = stage_model.segment_integrals(segment.start_current, segment.duration / 2, voltage - vout, resistance, stage.design.inductance_h)
    vdd, vcf = stage.vdd, stage.vdd / 2
    cft, cfb = (vdd, vdd - vcf) if segment.state[0] else (vcf, 0.0)
    return starts[index] + segment.duration / 2, {"cft": cft, "cfb": cfb, "sw": cft if segment.state[1] else cfb}, current


def wells_capacitance(stage, mos_devices, design):
    """The model's CFT switch part less P1's drain: the n-wells of P2 and N2 over the substrate,
    which the kit's device models leave out."""
    return stage.node["CFT"]["switch"] - mos_devices.drain_charge_ff_um(CORNER, "pmos") * 1e-15 * design.widths_um["P1"]


def settle_periods(frequency):
    return math.ceil(SETTLE_S * frequency)


def bench_values(mos_spec, mos_devices, record, stored, stage, operation, delays, junction, table):
    design = stage.design
    period = 1 / design.frequency_hz
    vdd, vcf = stage.vdd, stage.vdd / 2
    dead = mos_spec["drive"]["transition_ps"] * 1e-12
    origin, start, current = origin_state(stage, operation, VOUT_V)
    edge_times = record_edges(stored, operation, period)
    times = schedule(edge_times, dead, delays, origin)

    # switches
    switches = []
    for name, entry in switch_entries(record).items():
        drain, source, body = TERMINALS[name]
        switches.append(dict(entry, drain=drain, source=source, body=body, wiring=f"{record['switches'][name]['wiring_budget_ohm']:.6g}"))

    # gates
    levels = {"P1": (vdd, 0.0), "N1": (0.0, vdd), "P2": (0.0, vcf), "N2": (0.0, vcf)}
    gates = {}
    for name, (off_level, on_level) in levels.items():
        on, off = times[name]["gate_on"], times[name]["gate_off"]
        assert min((off - on) % period, (on - off) % period) > 2 * RAMP_S, f"the on and off ramps of {name} overlap"
        corners = [(on - RAMP_S / 2, off_level), (on + RAMP_S / 2, on_level), (off - RAMP_S / 2, on_level), (off + RAMP_S / 2, off_level)]
        gates[name.lower()] = wave_text(periodic_wave(corners, period))

    # flying-domain draw
    # Half of the record's flying-domain charge at each B edge, as the model takes it.
    charge = stored["flying_draw_ma"] * 1e-3 * period / 2
    height = charge / (DRAW_FLAT_S + RAMP_S)
    corners = []
    for signal, rising in (("B", True), ("B", False)):
        middle = edge_times[(signal, rising)] - origin
        corners += [(middle - DRAW_FLAT_S / 2 - RAMP_S, 0.0), (middle - DRAW_FLAT_S / 2, height), (middle + DRAW_FLAT_S / 2, height),
                    (middle + DRAW_FLAT_S / 2 + RAMP_S, 0.0)]

    settle = settle_periods(design.frequency_hz)
    stop = (settle + MEASURED_PERIODS) * period
    node = stage.node
    return {
        "probe": False, "vdd": vdd, "vout": VOUT_V, "vcf": vcf, "switches": switches, "gates": gates, "start": start,
        "draw": wave_text(periodic_wave(corners, period)), "flying": f"{stored['cf_pf'] * 1e-12:.6e}",
        "junction": f"{stored['junction_pf'] * 1e-12:.6e}" if junction else "", "wells": f"{wells_capacitance(stage, mos_devices, design):.6e}",
        "bottom_plate": f"{node['CFB']['bottom_plate']:.6e}", "pad": f"{mos_spec['board']['pad_capacitance_pf'] * 1e-12:.6e}",
        "inductance": f"{design.inductance_h:.6e}", "output_capacitance": f"{OUTPUT_CAPACITANCE_F:.6e}", "load": f"{mos_spec.load_a:.6e}", "current": f"{current:.6e}", "step": f"{STEP_S:.3e}",
        "store": f"{(settle - 1) * period:.9e}", "stop": f"{stop:.9e}", "table": table,
    }, times


# run's table
class Table:
    """The deck's table over whole periods at the end of the run."""

    def __init__(self, path, period, periods):
        data = numpy.loadtxt(path, skiprows=1)
        assert data.shape[1] == len(COLUMNS) + 1, f"{path} has {data.shape[1]} columns, not {len(COLUMNS) + 1}"
        self.period = period
        self.stop = data[-1, 0]
        self.start = self.stop - periods * period
        self.time = data[:, 0]
        self.column = {name: data[:, index + 1] for index, name in enumerate(COLUMNS)}

    def value(self, name):
        return self.column[name] if isinstance(name, str) else name

    def at(self, name, moment):
        return float(numpy.interp(moment, self.time, self.value(name)))

    def integral(self, values, start=None, stop=None):
        """Trapezoidal integral between two times, with the ends interpolated."""
        start = self.start if start is None else start
        stop = self.stop if stop is None else stop
        values = self.value(values)
        inside = (self.time > start) & (self.time < stop)
        moments = numpy.concatenate(([start], self.time[inside], [stop]))
        samples = numpy.concatenate(([numpy.interp(start, self.time, values)], values[inside], [numpy.interp(stop, self.time, values)]))
        return float(numpy.trapezoid(samples, moments))

    def mean(self, values, start=None, stop=None):
        start = self.start if start is None else start
        stop = self.stop if stop is None else stop
        return self.integral(values, start, stop) / (stop - start)

    def windows(self, begin, end):
        """The periodic interval from begin to end, in run time modulo the period, cut to the table's window."""
        period = self.period
        begin, end = begin % period, end % period
        if end <= begin:
            end += period
        found = []
        base = self.start - self.start % period - period
        while base < self.stop:
            start, stop = max(base + begin, self.start), min(base + end, self.stop)
            if stop > start:
                found.append((start, stop))
            base += period
        return found

    def inside(self, spans):
        found = numpy.zeros_like(self.time, dtype=bool)
        for start, stop in spans:
            found |= (self.time >= start) & (self.time <= stop)
        return found


# run's figures
def path_spans(table, times):
    """Where each switch carries the inductor current: while its channel and the channel of a switch
    in series with it are both on. In the dead times the current swings a node or runs in a diode."""
    on = {name: table.windows(times[name]["on"], times[name]["off"]) for name in SWITCHES}
    spans = {name: [] for name in SWITCHES}
    for first, second in stage_model.ON.values():
        for low_first, high_first in on[first]:
            for low_second, high_second in on[second]:
                low, high = max(low_first, low_second), min(high_first, high_second)
                if high > low:
                    spans[first].append((low, high))
                    spans[second].append((low, high))
    return spans


def edge_windows(operation, origin, period):
    """Each edge's share of the period, from halfway after the edge before to halfway to the next, in run time."""
    moments = [edge.time for edge in operation.edges]
    found = {}
    for index, edge in enumerate(operation.edges):
        before = moments[index - 1] - (period if index == 0 else 0.0)
        after = moments[(index + 1) % len(moments)] + (period if index == len(moments) - 1 else 0.0)
        found[edge_name(edge)] = ((before + edge.time) / 2 - origin, (edge.time + after) / 2 - origin)
    return found


def switch_figures(table, name, times, vdd, wiring, spans):
    """Heat of one switch and its wiring, its resistance while fully on and its conduction.

    Conduction is the inductor current squared times that resistance where the switch carries it,
    so all else that the channel spends stays with the edges."""
    column = table.column
    key = name.lower()
    source = {"P1": vdd, "P2": column["cft"], "N2": column["cfb"], "N1": 0.0}[name]
    current = column[f"{key}_wiring"]
    across = column[f"{key}_drain"] - source
    # The rail sources' current leaves the gate node, and the flying sense sources' enters it.
    gate_current = -column[f"{key}_gate_i"] if name in ("P1", "N1") else column[f"{key}_gate_i"]

    # The channel conducts one way at the peak and the other after each reversal, with other
    # resistances, so each sign of the inductor current has its own.
    fully = table.inside(table.windows(times["on"] + ON_SETTLE_S, times["gate_off"] - RAMP_S / 2))
    inductor = column["inductor"]
    carrying = fully & (numpy.abs(current) > RESISTANCE_CURRENT_A)
    resistance = float(numpy.median(across[carrying] / current[carrying]))
    signed = numpy.full_like(inductor, resistance)
    for sign in (1.0, -1.0):
        chosen = carrying & (sign * inductor > 0)
        if chosen.any():
            signed[sign * inductor > 0] = float(numpy.median(across[chosen] / current[chosen]))
    conduction = sum(table.integral(inductor * inductor * signed, start, stop) for start, stop in spans)
    window = table.stop - table.start
    return {
        "heat": across * current, "channel": table.mean(across * current), "gate": table.mean((column[f"{key}_gate"] - source) * gate_current),
        "resistance": resistance, "signed": signed, "conduction": conduction / window, "wiring": table.mean(current * current) * wiring,
    }


def edge_figures(table, windows, switches, spans):
    """Heat in the four channels at the A edges and at the B edges, less the conduction counted there, in W.

    Each edge takes its share of the period. The two edges of a signal are summed, because a switch's
    own capacitance takes energy at one of them and gives it back at the other."""
    heat = sum(entry["heat"] for entry in switches.values())
    squared = table.column["inductor"] ** 2
    found = {}
    for name, (begin, end) in windows.items():
        total = 0.0
        for start, stop in table.windows(begin, end):
            total += table.integral(heat, start, stop)
            for switch, entry in switches.items():
                for on, off in spans[switch]:
                    low, high = max(on, start), min(off, stop)
                    if high > low:
                        total -= table.integral(squared * entry["signed"], low, high)
        signal = name.split()[0]
        found[signal] = found.get(signal, 0.0) + total / (table.stop - table.start)
    return found


def dead_time_swings(table, operation, times, windows):
    """How far each edge's node moves from the outgoing channel's half off to the incoming one's half on,
    and the work of the inductor current on that node from the incoming gate's ramp until it settles,
    in the last whole edge of the window."""
    period = table.period
    column = table.column
    # node, its rail, pushing sign
    pulled = {
        ("A", True): ("cft", numpy.full_like(table.time, operation.vdd), -1.0), ("A", False): ("cfb", numpy.zeros_like(table.time), 1.0),
        ("B", True): ("sw", column["cft"], -1.0), ("B", False): ("sw", column["cfb"], 1.0),
    }
    swings, works = {}, {}
    for edge in operation.edges:
        name = edge_name(edge)
        node, rail, sign = pulled[(edge.signal, edge.rising)]
        begin, end = windows[name]
        start = table.stop - (end - begin) - (table.stop - (end - begin) - begin) % period

        def near(moment):
            return start + (moment - begin) % period

        off, on = near(times[edge.outgoing]["off"]), near(times[edge.incoming]["on"])
        ramp = max(start, near(times[edge.incoming]["gate_on"]) - RAMP_S / 2)
        remaining = numpy.clip(sign * (column[node] - rail), 0.0, None)
        swings[name] = abs(table.at(node, on) - table.at(node, off))
        works[name] = table.integral(remaining * sign * column["inductor"], ramp, min(on + EDGE_AFTER_S, start + end - begin)) / period
    return swings, works


def flying_states(table, operation, origin, vdd):
    """Mean V_CF in the two states that move C_F, and how far it lifts the mean open-circuit voltage of SW
    over the model's, which takes V_CF at VDD/2 in every state."""
    vcf = table.column["cft"] - table.column["cfb"]
    start = 0.0
    levels, lift = {}, 0.0
    for segment in operation.segments:
        sign = {(1, 0): -1.0, (0, 1): 1.0}.get(segment.state)
        if sign:
            spans = table.windows(start - origin, start + segment.duration - origin)
            integral = sum(table.integral(vcf, low, high) for low, high in spans)
            length = sum(high - low for low, high in spans)
            levels[segment.state] = integral / length
            lift += sign * (integral - vdd / 2 * length)
        start += segment.duration
    return levels, lift / (table.stop - table.start)


def run_figures(table, values, times, vdd, record, operation, origin):
    """Powers, stored energy, heat and ripple of one run over its last whole periods."""
    column = table.column
    flying = float(values["flying"])
    junction = float(values["junction"]) if values["junction"] else 0.0
    grounded = {"cft": junction + float(values["wells"]), "cfb": float(values["bottom_plate"]), "sw": float(values["pad"])}
    load = float(values["load"])
    figures = {
        "supply": table.mean(-vdd * column["supply"]),
        "output": table.mean(column["out"] * load),
        "draw": table.mean((column["cft"] - column["cfb"]) * column["draw"]),
        "rail_gates": table.mean(-column["p1_gate"] * column["p1_gate_i"]) + table.mean(-column["n1_gate"] * column["n1_gate_i"]),
        "flying_gates": table.mean((column["p2_gate"] - column["cft"]) * column["p2_gate_i"]) + table.mean((column["n2_gate"] - column["cfb"]) * column["n2_gate_i"]),
        "vout": table.mean("out"),
        "current": table.mean("inductor"),
        "rms": table.mean(column["inductor"] ** 2) ** 0.5,
        "peak": float(column["inductor"][table.time >= table.start].max()),
        "valley": float(column["inductor"][table.time >= table.start].min()),
    }

    # stored energy over the window
    def energy(moment):
        vcf = table.at("cft", moment) - table.at("cfb", moment)
        stored = 0.5 * flying * vcf * vcf + 0.5 * float(values["inductance"]) * table.at("inductor", moment) ** 2
        stored += 0.5 * float(values["output_capacitance"]) * table.at("out", moment) ** 2
        return stored + sum(0.5 * capacitance * table.at(node, moment) ** 2 for node, capacitance in grounded.items())

    window = table.stop - table.start
    figures["stored"] = (energy(table.stop) - energy(table.start)) / window

    # loss and heat
    spans = path_spans(table, times)
    windows = edge_windows(operation, origin, table.period)
    switches = {name: switch_figures(table, name, times[name], vdd, record["switches"][name]["wiring_budget_ohm"], spans[name]) for name in SWITCHES}
    figures["switches"] = switches
    figures["loss"] = figures["supply"] + figures["rail_gates"] + figures["flying_gates"] - figures["output"] - figures["draw"] - figures["stored"]
    figures["heat"] = sum(entry["channel"] + entry["gate"] + entry["wiring"] for entry in switches.values())
    figures["edges"] = edge_figures(table, windows, switches, spans)
    figures["swings"], figures["works"] = dead_time_swings(table, operation, times, windows)
    figures["states"], figures["lift"] = flying_states(table, operation, origin, vdd)

    # C_F ripple, drift removed
    period = table.period
    last = table.time >= table.stop - period
    vcf = column["cft"][last] - column["cfb"][last]
    drift = (table.at("cft", table.stop) - table.at("cfb", table.stop)) - (table.at("cft", table.stop - period) - table.at("cfb", table.stop - period))
    level = vcf - drift * (table.time[last] - (table.stop - period)) / period
    figures.update({
        "ripple": float(level.max() - level.min()), "ripple_raw": float(vcf.max() - vcf.min()), "drift_v": drift,
        "vcf": table.mean(column["cft"] - column["cfb"], table.stop - period, table.stop),
        "drift_a": table.at("inductor", table.stop) - table.at("inductor", table.stop - period),
        "drift_out": table.at("out", table.stop) - table.at("out", table.stop - period),
    })
    for entry in switches.values():
        del entry["heat"], entry["signed"]
    return figures


@pytest.fixture(scope="module")
def bench(mos_spec, mos_devices, record, stored, stage, model, delays, tmp_path_factory):
    """The stage run with and without the junction, each once."""
    period = 1 / stage.design.frequency_hz
    runs = {}

    def run(junction):
        if junction not in runs:
            label = "with the junction" if junction else "without the junction"
            values, times = bench_values(mos_spec, mos_devices, record, stored, stage, model, delays, junction, "table.txt")
            folder = tmp_path_factory.mktemp("stage_mos_junction" if junction else "stage_mos_bare")
            periods = settle_periods(stage.design.frequency_hz) + MEASURED_PERIODS
            _, elapsed = simulate(render("stage_mos.sp", **values), folder, f"{label}, {periods} periods")
            table = Table(folder / "table.txt", period, MEASURED_PERIODS)
            origin, _, _ = origin_state(stage, model, VOUT_V)
            runs[junction] = dict(run_figures(table, values, times, stage.vdd, record, model, origin), seconds=elapsed)
        return runs[junction]

    return run


# model's figures
def model_without_junction(mos_spec, mos_devices, design):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(stage_model, "junction_capacitance", lambda *arguments: 0.0)
        return stage_model.operate(mos_spec, mos_devices, design, CORNER, VOUT_V)


def model_edges(operation, mos_spec, mos_devices, design):
    """The model's loss at each edge of a soft point, as operate counts it: half C V squared of
    what the current leaves unswung in the transition time, or the diode for the detector delay."""
    drive = mos_spec["drive"]
    transition = drive["transition_ps"] * 1e-12
    found, swung = {}, {}
    for edge in operation.edges:
        toward = -edge.current if edge.rising else edge.current
        capacitance = sum(edge.capacitance.values())
        if toward <= 0:
            found[edge_name(edge)], swung[edge_name(edge)] = math.nan, 0.0
            continue
        swing = min(edge.step_v, toward * transition / capacitance)
        unswung = edge.step_v - swing
        energy = 0.5 * capacitance * unswung * unswung
        if unswung <= 0:
            density = toward / design.widths_um[edge.incoming] * 1e6
            energy = stage_model.diode_drop(mos_devices, CORNER, stage_model.KIND[edge.incoming], density) * toward * drive["detector_delay_ps"] * 1e-12
        found[edge_name(edge)], swung[edge_name(edge)] = energy * design.frequency_hz, swing
    return found, swung


def model_terms(operation):
    losses = operation.losses_w
    return {
        "conduction": losses["conduction"], "wiring": losses["wiring"], "gate": losses["gate"] + losses["flying"], "driver": losses["driver"],
        "edges": sum(losses[term] for term in EDGE_TERMS), **{term: losses[term] for term in UNSIMULATED},
    }


EDGE_TERMS = ("diode", "hard_edge", "pad", "bottom_plate", "junction")


# run's loss beside the model's
def compared_terms(run, operation, mos_spec, record):
    """Terms of the run's loss set beside the model's, in W, and the wiring taken off."""
    drive = mos_spec["drive"]
    fraction = mos_spec["switches"]["wiring_fraction"]
    frequency = record["point"]["frequency_mhz"] * 1e6
    switches = run["switches"]
    wiring = sum(entry["wiring"] for entry in switches.values())
    # The record's budget is a tenth of the worst corner's channel, the model's tt path a tenth of the tt channel.
    wiring_model = sum(entry["wiring"] * fraction * operation.channel_ohm[name] / record["switches"][name]["wiring_budget_ohm"] for name, entry in switches.items())
    gates = run["rail_gates"] + run["flying_gates"]
    conduction = sum(entry["conduction"] for entry in switches.values())
    terms = {
        "conduction": conduction,
        "wiring": wiring_model,
        "gate": gates,
        "driver": drive["overhead_fraction"] * run["rail_gates"] + drive["flying_overhead_fraction"] * run["flying_gates"]
        + drive["fixed_energy_pj"] * 1e-12 * frequency + drive["static_uw"] * 1e-6,
        "edges": run["loss"] - conduction - wiring - gates,
    }
    for term in UNSIMULATED:
        terms[term] = operation.losses_w[term]
    return terms, wiring - wiring_model


ROWS = {
    "conduction": "conduction (run: I_L^2 R_run while a path is on)",
    "wiring": "wiring (run: scaled to the model's tt path)",
    "gate": "gates at VDD and V_CF (run: the ideal sources)",
    "driver": "drivers' overhead (run: the sources x fraction)",
    "edges": "edges: diode, hard, pad, bottom plate, junction",
    "bond_wire": "bond wires (the model's in both)",
    "divider": "divider (the model's in both)",
    "keeper": "keeper, armed (the model's in both)",
}


def print_run(label, run, operation, model_edge, model_swing):
    print(f"run {label}: ngspice {run['seconds']:.1f} s; V_OUT {run['vout']:.4f} V at {run['current'] * 1e3:.3f} mA, mean V_CF {run['vcf']:.4f} V")
    print(f"  inductor current RMS {run['rms'] * 1e3:.2f} mA, peak {run['peak'] * 1e3:.2f} mA, valley {run['valley'] * 1e3:.2f} mA "
          f"(model {operation.rms_a * 1e3:.2f}, {operation.peak_a * 1e3:.2f} and {operation.valley_a * 1e3:.2f} mA)")
    print(f"  supply {run['supply'] * 1e3:.3f} mW, output {run['output'] * 1e3:.3f} mW, flying draw {run['draw'] * 1e3:.3f} mW, rail gate sources "
          f"{run['rail_gates'] * 1e3:.3f} mW, flying gate sources {run['flying_gates'] * 1e3:.3f} mW, stored energy {run['stored'] * 1e6:+.2f} uW")
    print(f"  loss from the sources {run['loss'] * 1e3:.4f} mW, heat in the switches and wiring {run['heat'] * 1e3:.4f} mW")
    print(f"  V_CF averages {run['states'][(1, 0)]:.4f} V in state (1, 0) and {run['states'][(0, 1)]:.4f} V in state (0, 1), where the model's "
          f"state voltages take {operation.vdd / 2:.4f} V; that lifts the mean open-circuit voltage of SW by {run['lift'] * 1e3:+.1f} mV")
    print("  R_on while fully on: " + ", ".join(f"{name} {entry['resistance']:.3f} Ohm (model {operation.channel_ohm[name]:.3f})"
                                              for name, entry in run["switches"].items()))
    for edge in operation.edges:
        name = edge_name(edge)
        print(f"  {name} at {edge.current * 1e3:+.1f} mA: node swung {run['swings'][name]:.3f} V in the dead time (model {model_swing[name]:.3f} V), "
              f"model's loss {model_edge[name] * 1e3:.3f} mW, work of the inductor current on the node while the incoming switch takes over "
              f"{run['works'][name] * 1e3:.3f} mW")
    for signal in ("A", "B"):
        model_heat = sum(value for name, value in model_edge.items() if name.startswith(signal))
        print(f"  {signal} edges: heat in the channels less conduction {run['edges'][signal] * 1e3:.3f} mW, the model's {model_heat * 1e3:.3f} mW")


@pytest.fixture(scope="module")
def comparison(mos_spec, mos_devices, design, record, stored, model, bench, full):
    """The model against the run with the junction, and against the run without it under --full."""
    junction = bench(True)
    terms, wiring_excess = compared_terms(junction, model, mos_spec, record)
    run_loss = sum(terms.values())
    run_efficiency = junction["output"] / (junction["output"] + run_loss)
    result = {
        "model_efficiency": model.efficiency, "run_efficiency": run_efficiency, "model_ripple": model.ripple_v, "run_ripple": junction["ripple"],
    }
    runs = [("with the junction", junction, model)]
    if full:
        bare = bench(False)
        without = model_without_junction(mos_spec, mos_devices, design)
        result.update({"model_junction": model.losses_w["junction"], "run_junction": junction["loss"] - bare["loss"]})
        runs.append(("without the junction", bare, without))

    print(f"\nmodel against run at {CORNER}, {VOUT_V} V: {record['point']['frequency_mhz']:g} MHz, L {record['point']['inductance_nh']:.3f} nH, "
          f"C_F {stored['cf_pf']:.1f} pF, junction {stored['junction_pf']:.3f} pF, dead time {mos_spec['drive']['transition_ps']:g} ps, "
          f"load {mos_spec.load_a * 1e3:g} mA from {OUTPUT_CAPACITANCE_F * 1e9:g} nF")
    for label, run, operation in runs:
        edges, swings = model_edges(operation, mos_spec, mos_devices, design)
        print_run(label, run, operation, edges, swings)
        counted = sum(operation.losses_w[term] for term in EDGE_TERMS)
        print(f"  edges in all: run {sum(run['edges'].values()) * 1e3:.3f} mW edge by edge, {run_terms_edges(run) * 1e3:.3f} mW from the "
              f"sources; model {sum(edges.values()) * 1e3:.3f} mW edge by edge, {counted * 1e3:.3f} mW in its terms")

    # loss terms
    model_by_term = model_terms(model)
    print(f"\n{'term (mW)':<52}{'model':>9}{'run':>9}")
    for term, label in ROWS.items():
        print(f"{label:<52}{model_by_term[term] * 1e3:>9.3f}{terms[term] * 1e3:>9.3f}")
    print(f"{'total':<52}{model.loss_w * 1e3:>9.3f}{run_loss * 1e3:>9.3f}")
    print(f"{'output':<52}{model.output_w * 1e3:>9.3f}{junction['output'] * 1e3:>9.3f}")
    print(f"{'efficiency (%)':<52}{100 * model.efficiency:>9.2f}{100 * run_efficiency:>9.2f}")
    print(f"compared: the model's efficiency from operate, every term, against the run's output over output plus the supply's power, "
          f"plus 1 + {mos_spec['drive']['overhead_fraction']:g} times the rail gate sources' energy and 1 + "
          f"{mos_spec['drive']['flying_overhead_fraction']:g} times the flying ones', less the output, the flying draw and the change of stored "
          f"energy, less {wiring_excess * 1e3:.3f} mW of wiring that the record's worst-corner budget puts over the model's tt path, plus the "
          f"model's bond wires, divider, armed keeper and the drivers' fixed energy and bias")
    print(f"the flying draw, {junction['draw'] * 1e3:.3f} mW, stands for the flying drivers, whose energy is counted from the gate sources; "
          f"the model's flying gate and overhead terms are {model.losses_w['flying'] * (1 + mos_spec['drive']['flying_overhead_fraction']) * 1e3:.3f} mW")
    print(f"C_F ripple: model {model.ripple_v * 1e3:.1f} mV, run {junction['ripple'] * 1e3:.1f} mV peak to peak of V(CFT) - V(CFB) in the last period "
          f"with its drift of {junction['drift_v'] * 1e3:+.4f} mV taken out ({junction['ripple_raw'] * 1e3:.1f} mV as it is)")
    if full:
        print(f"\njunction term: model {result['model_junction'] * 1e3:.3f} mW, half C V^2 of the plate's unswung part at each A edge; "
              f"run {result['run_junction'] * 1e3:.3f} mW, its loss from the sources with the junction less without; the model's whole loss with less "
              f"without {(model.loss_w - without.loss_w) * 1e3:.3f} mW")
        print(f"C_F ripple without the junction: model {without.ripple_v * 1e3:.1f} mV, run {bare['ripple'] * 1e3:.1f} mV")
    return result


def run_terms_edges(run):
    gates = run["rail_gates"] + run["flying_gates"]
    return run["loss"] - gates - sum(entry["conduction"] + entry["wiring"] for entry in run["switches"].values())


def compare(figure, model_value, run_value, tolerance, unit, scale):
    difference = run_value - model_value
    print(f"  {figure}: model {model_value * scale:.3f} {unit}, run {run_value * scale:.3f} {unit}, difference {difference * scale:+.3f} {unit}, "
          f"tolerance {tolerance * scale:.3f} {unit}")
    assert abs(difference) <= tolerance


# settling and energy balance
# pytest alone runs the stage with the junction; make stage-mos-check (--full) runs it without as well.
RUNS = [pytest.param(True, id="junction"), pytest.param(False, id="bare", marks=pytest.mark.full)]


@pytest.mark.parametrize("junction", RUNS)
def test_settled(junction, bench, mos_spec):
    run = bench(junction)
    print(f"  last period against the one before: V_CF {run['drift_v'] * 1e3:+.4f} mV, inductor current {run['drift_a'] * 1e3:+.4f} mA, "
          f"V_OUT {run['drift_out'] * 1e3:+.4f} mV; mean current {run['current'] * 1e3:.3f} mA against the load's {mos_spec.load_a * 1e3:g} mA")
    assert abs(run["drift_v"]) < DRIFT_V and abs(run["drift_out"]) < DRIFT_V
    assert abs(run["current"] - mos_spec.load_a) < 0.01 * mos_spec.load_a


@pytest.mark.parametrize("junction", RUNS)
def test_energy_balance(junction, bench):
    run = bench(junction)
    print(f"  sources less output, flying draw and stored energy {run['loss'] * 1e3:.4f} mW, heat in the switches and wiring {run['heat'] * 1e3:.4f} mW")
    assert abs(run["heat"] - run["loss"]) < BALANCE_TOLERANCE * run["loss"]


# model against run
@pytest.mark.parametrize("figure", [pytest.param("efficiency", marks=MISSES.get("efficiency", ()))])
def test_efficiency(figure, comparison):
    compare("efficiency", comparison["model_efficiency"], comparison["run_efficiency"], EFFICIENCY_POINTS / 100, "%", 100)


@pytest.mark.parametrize("figure", [pytest.param("ripple", marks=MISSES.get("ripple", ()))])
def test_ripple(figure, comparison):
    compare("C_F ripple", comparison["model_ripple"], comparison["run_ripple"], RIPPLE_TOLERANCE * comparison["model_ripple"], "mV", 1e3)


@pytest.mark.full
@pytest.mark.parametrize("figure", [pytest.param("junction", marks=MISSES.get("junction", ()))])
def test_junction_term(figure, comparison):
    compare("junction term", comparison["model_junction"], comparison["run_junction"], JUNCTION_TOLERANCE * comparison["model_junction"], "mW", 1e3)
