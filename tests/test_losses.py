# Loss terms against ngspice
import math
import time

import pytest

from bhips import measure, stage_model
from decks import render, require_kit


CORNER = "tt"
TOLERANCE_W = 0.3e-3
VOUT_V = 2.4
FREQUENCY_HZ = 300e6
PERIOD_S = 1 / FREQUENCY_HZ
UNITS = 31
WIDTHS_UM = {"P1": 2000, "P2": 5280, "N1": 530, "N2": 1890}
SOFT_INDUCTANCE_H = 4.01e-9
HARD_INDUCTANCE_H = 12e-9

DEVICES = {
    "nmos": {"model": "sg13_hv_nmos", "length": 0.45, "finger": 10.0},
    "pmos": {"model": "sg13_hv_pmos", "length": 0.40, "finger": 20.0},
}
RAIL_SWITCHES = ("P1", "N1")
SAMPLES = 40
STEP_S = 1e-12
GATE_RESISTANCE_OHM = 20.0


def listed_miss(reason):
    return pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)


# kit, specification and the two points
@pytest.fixture(scope="module", autouse=True)
def toolchain():
    require_kit()


def design(inductance):
    return stage_model.Design(frequency_hz=FREQUENCY_HZ, units=UNITS, inductance_h=inductance, widths_um=dict(WIDTHS_UM))


def operate(spec, devices, inductance, name):
    operation = stage_model.operate(spec, devices, design(inductance), CORNER, VOUT_V)
    print(
        f"{name} point: {inductance * 1e9:g} nH at {VOUT_V} V, duties {operation.duty_a:.4f} and {operation.duty_b:.4f}, "
        f"lowest V_CF {operation.vcf_low_v:.3f} V, hard edges {operation.losses_w['hard_edge'] * 1e3:.4f} mW"
    )
    return operation


@pytest.fixture(scope="module")
def soft(spec, devices):
    return operate(spec, devices, SOFT_INDUCTANCE_H, "soft")


@pytest.fixture(scope="module")
def hard(spec, devices):
    return operate(spec, devices, HARD_INDUCTANCE_H, "hard")


# decks
def simulate(name, folder, **values):
    started = time.monotonic()
    output = measure.run_deck(render(name, **values), folder)
    print(f"{name}: ngspice done in {time.monotonic() - started:.2f} s in {folder}")
    return output


def compare(term, model_w, other_w, other="ngspice"):
    difference = other_w - model_w
    print(f"{term}: model {model_w * 1e3:.4f} mW, {other} {other_w * 1e3:.4f} mW, difference {difference * 1e3:+.4f} mW")
    assert abs(difference) < TOLERANCE_W


def switch(name):
    kind = stage_model.KIND[name]
    device = DEVICES[kind]
    return {
        "name": name.lower(),
        "kind": kind,
        "model": device["model"],
        "length": device["length"],
        "width": WIDTHS_UM[name],
        "fingers": max(1, math.ceil(WIDTHS_UM[name] / device["finger"] - 1e-9)),
    }


# inductor current
def segment_current(segment, inductance, elapsed):
    """Exponential of one state, rebuilt from its ends and its path resistance."""
    tau = inductance / segment.resistance
    decay = math.exp(-segment.duration / tau)
    final = (segment.end_current - segment.start_current * decay) / (1 - decay)
    return final + (segment.start_current - final) * math.exp(-elapsed / tau)


def switch_points(operation, inductance, name):
    """Current of one switch over one period, zero while it is off."""
    points = []
    start = 0.0
    for number, segment in enumerate(operation.segments):
        on = name in stage_model.ON[segment.state]

        # the current jumps within one step at each change of state
        first = 0.0 if number == 0 else STEP_S / 2
        last = segment.duration if number == len(operation.segments) - 1 else segment.duration - STEP_S / 2
        for index in range(SAMPLES + 1):
            elapsed = first + (last - first) * index / SAMPLES
            current = segment_current(segment, inductance, elapsed) if on else 0.0
            points.append((f"{start + elapsed:.6e}", f"{current:.9e}"))
        start += segment.duration
    return points


# conduction and wiring
@listed_miss(
    "Model 13.512 mW, ngspice 13.971 mW at 300 MHz. P2 reaches 0.27 V across it at the peak current, where its "
    "resistance is above the 50 mV figure of the data, and gives 5.522 mW against 5.122 mW."
)
def test_conduction(soft, tmp_path):
    switches = []
    for name in stage_model.SWITCHES:
        entry = switch(name)
        drive = soft.vdd if name in RAIL_SWITCHES else soft.vcf_low_v
        entry["gate"] = drive if entry["kind"] == "nmos" else -drive
        entry["points"] = switch_points(soft, SOFT_INDUCTANCE_H, name)
        switches.append(entry)
    output = simulate("loss_conduction.sp", tmp_path / "conduction", switches=switches, period=PERIOD_S)
    for name in stage_model.SWITCHES:
        share = soft.switch_rms_a[name] ** 2 * soft.channel_ohm[name]
        simulated = measure.parse(output, f"conduction_{name.lower()}_w")
        peak = measure.parse(output, f"peak_{name.lower()}_v")
        print(f"  {name}: model {share * 1e3:.4f} mW, ngspice {simulated * 1e3:.4f} mW, largest V_DS {peak:.3f} V")
    compare("conduction", soft.losses_w["conduction"], measure.parse(output, "conduction_w"))


def test_conduction_by_hand(soft):
    name = "P1"

    # mean square by Simpson's rule
    steps = 200
    square = 0.0
    for segment in soft.segments:
        if name not in stage_model.ON[segment.state]:
            continue
        width = segment.duration / steps
        for index in range(steps + 1):
            weight = 1 if index in (0, steps) else (4 if index % 2 else 2)
            square += weight * segment_current(segment, SOFT_INDUCTANCE_H, index * width) ** 2 * width / 3
    rms = math.sqrt(square / PERIOD_S)
    hand = rms * rms * soft.channel_ohm[name]
    print(f"{name} by hand: {rms * 1e3:.3f} mA rms through {soft.channel_ohm[name]:.4f} ohm, model {soft.switch_rms_a[name] * 1e3:.3f} mA rms")
    compare(f"conduction of {name}", soft.switch_rms_a[name] ** 2 * soft.channel_ohm[name], hand, other="hand")

    # the four shares make up the term
    shares = sum(soft.switch_rms_a[switch_name] ** 2 * soft.channel_ohm[switch_name] for switch_name in stage_model.SWITCHES)
    print(f"four shares {shares * 1e3:.4f} mW, conduction term {soft.losses_w['conduction'] * 1e3:.4f} mW")
    assert shares == pytest.approx(soft.losses_w["conduction"], rel=1e-6)


def test_wiring(spec, soft, tmp_path):
    fraction = spec["switches"]["wiring_fraction"]
    switches = []
    for name in stage_model.SWITCHES:
        switches.append({"name": name.lower(), "wiring": fraction * soft.channel_ohm[name], "points": switch_points(soft, SOFT_INDUCTANCE_H, name)})
    output = simulate("loss_wiring.sp", tmp_path / "wiring", switches=switches, period=PERIOD_S)
    compare("wiring", soft.losses_w["wiring"], measure.parse(output, "wiring_w"))


# gate charge
def gate_run(names, swing, folder):
    edge = 1e-12
    switches = []
    for name in names:
        entry = switch(name)
        entry["swing"] = swing if entry["kind"] == "nmos" else -swing
        switches.append(entry)
    output = simulate(
        "loss_gate.sp", folder, switches=switches, period=PERIOD_S, edge=edge, width=PERIOD_S / 2 - edge,
        resistance=GATE_RESISTANCE_OHM, start=PERIOD_S, stop=3 * PERIOD_S,
    )
    for entry in switches:
        figure = measure.parse(output, f"gate_{entry['name']}_w")
        print(f"  {entry['name'].upper()}: ngspice {figure * 1e3:.4f} mW")
    return measure.parse(output, "gate_w")


def test_gate(soft, tmp_path):
    compare("gate", soft.losses_w["gate"], gate_run(RAIL_SWITCHES, soft.vdd, tmp_path / "gate"))


def test_flying(soft, tmp_path):
    compare("flying", soft.losses_w["flying"], gate_run(("P2", "N2"), soft.vdd / 2, tmp_path / "flying"))


# third quadrant
def diode_edges(spec, operation):
    """Edges at which the model counts a diode, with the switch that carries it and for how long."""
    drive = spec["drive"]
    transition = drive["transition_ps"] * 1e-12
    delay = drive["detector_delay_ps"] * 1e-12
    entries = []
    for index, edge in enumerate(operation.edges):
        toward = -edge.current if edge.rising else edge.current
        if toward <= 0:
            name, duration = edge.outgoing, transition
        elif toward * transition >= edge.step_v * sum(edge.capacitance.values()):
            name, duration = edge.incoming, delay
        else:
            continue
        node = f"edge{index}"
        entry = switch(name)
        entry.update({
            "node": node,
            "label": f"{edge.signal} {'rising' if edge.rising else 'falling'} through {name}",
            "current": abs(edge.current),
            "duration": duration,
            "terminals": f"{node}_force 0" if entry["kind"] == "nmos" else f"0 {node}_force",
        })
        entries.append(entry)
    return entries


@listed_miss(
    "Model 12.148 mW, ngspice 14.898 mW. P2 at 9 uA/um drops 0.95 V at the end of the pulse against the 0.69 V "
    "of the static data, and the drop of N1 overshoots in the first tens of ps of the pulse."
)
def test_diode(spec, devices, soft, tmp_path):
    entries = diode_edges(spec, soft)
    start, ramp = 10e-12, 1e-12
    stop = start + max(entry["duration"] for entry in entries) + 20e-12
    output = simulate("loss_diode.sp", tmp_path / "diode", edges=entries, start=start, ramp=ramp, stop=stop)
    for entry in entries:
        density = entry["current"] / entry["width"] * 1e6
        drop = stage_model.diode_drop(devices, CORNER, entry["kind"], density)
        simulated = abs(measure.parse(output, f"drop_{entry['node']}"))
        energy = measure.parse(output, f"energy_{entry['node']}")
        print(
            f"  {entry['label']}: {entry['current'] * 1e3:.2f} mA for {entry['duration'] * 1e12:.0f} ps, {density:.1f} uA/um, "
            f"drop model {drop:.3f} V, ngspice {simulated:.3f} V at the end, {energy * 1e12:.2f} pJ against {drop * entry['current'] * entry['duration'] * 1e12:.2f} pJ"
        )
    compare("diode", soft.losses_w["diode"], measure.parse(output, "diode_j") * FREQUENCY_HZ)


# hard edges
LEVELS = {"P1": ("0", "vdd"), "N1": ("vdd", "0"), "P2": ("-drive", "0"), "N2": ("drive", "0")}
SOURCES = {"P1": "supply", "N1": "0", "P2": "cft", "N2": "cfb"}
DRAINS = {"P1": "cft", "N1": "cfb", "P2": "sw", "N2": "sw"}


def gate_wave(name, state_before, state_after, levels, turn_on, ramp):
    """Gate of one switch across one edge, with the outgoing switch already off and the incoming one turning on."""
    on_level, off_level = (levels[word] for word in LEVELS[name])
    held = on_level if name in stage_model.ON[state_before] and name in stage_model.ON[state_after] else off_level
    after = on_level if name in stage_model.ON[state_after] else off_level
    return f"0 {held:.6g} {turn_on:.6g} {held:.6g} {turn_on + ramp:.6g} {after:.6g}"


def node_voltage(edge_node, name):
    return "0" if name == "0" else ("v(supply)" if name == "supply" else f"v({edge_node}_{name})")


def edge_device(node, name, wave):
    """One switch of a copy of the stage, its gate driven against ground or, for an inner switch, against its source."""
    entry = switch(name)
    source = "0" if SOURCES[name] == "0" else ("supply" if SOURCES[name] == "supply" else f"{node}_{SOURCES[name]}")
    entry.update({
        "instance": f"{entry['name']}{node}",
        "sign": 1 if entry["kind"] == "nmos" else -1,
        "drain_node": f"{node}_{DRAINS[name]}",
        "gate_node": f"{node}_{entry['name']}_gate",
        "source_node": source,
        "gate_reference": "0" if name in RAIL_SWITCHES else source,
        "gate_wave": wave,
        "drain": node_voltage(node, DRAINS[name]),
        "source": node_voltage(node, SOURCES[name]),
    })
    return entry


def hard_edges(spec, operation, turn_on, ramp):
    """Edges that the model leaves partly swung, each as its own copy of the stage at its partly swung level."""
    transition = spec["drive"]["transition_ps"] * 1e-12
    vdd, vcf = operation.vdd, operation.vdd / 2
    levels = {"vdd": vdd, "0": 0.0, "drive": operation.vcf_low_v, "-drive": -operation.vcf_low_v}
    switching_node = {(1, 1): vdd, (1, 0): vdd - vcf, (0, 1): vcf, (0, 0): 0.0}
    starts = [sum(segment.duration for segment in operation.segments[:number]) for number in range(len(operation.segments))]
    entries = []
    for index, edge in enumerate(operation.edges):
        toward = -edge.current if edge.rising else edge.current
        capacitance = sum(edge.capacitance.values())
        unswung = edge.step_v if toward <= 0 else edge.step_v - min(edge.step_v, toward * transition / capacitance)
        if unswung <= 0:
            continue
        position = min(range(len(starts)), key=lambda number: abs(starts[number] - edge.time))
        after = operation.segments[position].state
        before = operation.segments[position - 1].state
        node = f"edge{index}"
        entries.append({
            "node": node,
            "label": f"{edge.signal} {'rising' if edge.rising else 'falling'} at {edge.time * 1e12:.0f} ps, {edge.incoming} in",
            "start": switching_node[after] - unswung if edge.rising else switching_node[after] + unswung,
            "devices": [edge_device(node, name, gate_wave(name, before, after, levels, turn_on, ramp)) for name in stage_model.SWITCHES],
            "watch": node_voltage(node, DRAINS[edge.incoming]),
            "reference": node_voltage(node, SOURCES[edge.incoming]),
            "unswung": unswung,
            "capacitance": edge.capacitance,
        })
    assert entries, "the hard point has no partly swung edge"
    return entries


def hard_run(spec, devices, hard, folder):
    stage = stage_model.Stage(spec, devices, design(HARD_INDUCTANCE_H), CORNER)

    # wells that move with CFT
    drain = devices.drain_charge_ff_um(CORNER, "pmos") * 1e-15 * WIDTHS_UM["P1"]
    well = stage.node["CFT"]["switch"] - drain

    turn_on, ramp = 20e-12, 5e-12
    edges = hard_edges(spec, hard, turn_on, ramp)
    output = simulate(
        "loss_edge.sp", folder, edges=edges,
        vdd=hard.vdd, vcf=stage.vcf, pad=stage.node["SW"]["pad"], bottom_plate=stage.node["CFB"]["bottom_plate"], well=well,
        turn_on=turn_on, settled=turn_on + 400e-12, stop=turn_on + 410e-12,
    )
    for edge in edges:
        node = edge["node"]
        parts = ", ".join(f"{part} {value * 1e12:.3f} pF" for part, value in edge["capacitance"].items())
        energy = sum(0.5 * value * edge["unswung"] ** 2 for value in edge["capacitance"].values())
        print(f"  {edge['label']}: unswung model {edge['unswung']:.3f} V, ngspice {abs(measure.parse(output, f'unswung_{node}')):.3f} V, {parts}")
        print(
            f"    model {energy * 1e12:.3f} pJ, ngspice {measure.parse(output, f'channel_{node}_j') * 1e12:.3f} pJ in the channels, "
            f"of which pad {measure.parse(output, f'pad_{node}_j') * 1e12:.3f} pJ, bottom plate {measure.parse(output, f'bottom_{node}_j') * 1e12:.3f} pJ, "
            f"wells {measure.parse(output, f'well_{node}_j') * 1e12:.3f} pJ"
        )
    return output


HARD_EDGE_MISS = listed_miss(
    "Model 1.641 mW, ngspice 4.020 mW at 12 nH. A hard rising edge costs more in the channels than half C V squared of "
    "the node: 11.88 against 7.37 pJ on the A edge and 9.43 against 6.04 pJ on the B edge."
)


@pytest.mark.parametrize("term, name", [pytest.param("hard_edge", "hard_edge_j", marks=HARD_EDGE_MISS), ("pad", "pad_j"), ("bottom_plate", "bottom_plate_j")])
def test_hard_edge(term, name, spec, devices, hard, tmp_path):
    output = hard_run(spec, devices, hard, tmp_path / term)
    compare(term, hard.losses_w[term], measure.parse(output, name) * FREQUENCY_HZ)


# board
def test_bond_wire(spec, soft, tmp_path):
    supply = sum(segment.charge for segment in soft.segments if "P1" in stage_model.ON[segment.state]) / PERIOD_S
    ground = sum(segment.charge for segment in soft.segments if "N1" in stage_model.ON[segment.state]) / PERIOD_S
    print(f"  supply {supply * 1e3:.3f} mA, return {ground * 1e3:.3f} mA on average")
    output = simulate(
        "loss_bond.sp", tmp_path / "bond_wire", supply=supply, ground=ground, bond=spec["board"]["bond_wire_ohm"], period=PERIOD_S,
        supply_points=switch_points(soft, SOFT_INDUCTANCE_H, "P1"), ground_points=switch_points(soft, SOFT_INDUCTANCE_H, "N1"),
    )
    print(f"  with the switch currents and no decoupling on chip the wires would take {measure.parse(output, 'pulsed_w') * 1e3:.4f} mW")
    compare("bond_wire", soft.losses_w["bond_wire"], measure.parse(output, "bond_wire_w"))


def test_divider(spec, devices, soft, tmp_path):
    current = spec["board"]["divider_ua"] * 1e-6
    width = 1.0
    length = round(soft.vdd / current / 2 / devices.rppd_ohm_sq(CORNER) * width, 2)
    output = simulate("loss_divider.sp", tmp_path / "divider", vdd=soft.vdd, width=width, length=length)
    print(f"  two rppd of {width:g} x {length:g} um carry {measure.parse(output, 'divider_ua'):.3f} uA")
    compare("divider", soft.losses_w["divider"], measure.parse(output, "divider_w"))
