# Gate driver netlist
import json
import math
from dataclasses import dataclass
from pathlib import Path

from bhips.devices import DeviceData
from bhips.errors import BhipsError
from bhips.layout.rules import MAXIMUM_FINGERS
from bhips.records import read_json

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
LENGTH_UM = {NMOS: 0.45, PMOS: 0.40}
FINGER_LIMIT_UM = {"sg13_hv_nmos": 10.0, "sg13_hv_pmos": 20.0}
FINGER_GRID_UM = 0.01
PORTS = ("PWM_A", "PWM_B", "EN", "SW", "CFT", "CFB", "GP1", "GN1", "GP2", "GN2", "VDD", "VSS")
DOMAINS = {
    "rail": {"nmos_body": "VSS", "pmos_body": "VDD"},
    "flying": {"nmos_body": "CFB", "pmos_body": "CFT", "isolation": "CFT"},
}
SUPPLY = {"rail": ("VDD", "VSS"), "flying": ("CFT", "CFB")}

# logic sizes
LOGIC_N_UM = 1.0
LOGIC_P_UM = 2.0
# stage ratio of the tapered chains; the flying logic runs at V_CF, where a narrow pulse
# survives only short edges
TAPER = {"rail": 5.0, "flying": 3.0}
GATE_SWING = {"P1": "rail", "N1": "rail", "P2": "flying", "N2": "flying"}
SWITCH_KIND = {"P1": PMOS, "P2": PMOS, "N1": NMOS, "N2": NMOS}

# gate edges the last stage is sized for; turn-off is faster because the outgoing
# switch must stop before the inductor current can swing its node
TURN_OFF_PS = 150.0
TURN_ON_PS = {"P1": 100.0, "N1": 100.0, "P2": 250.0, "N2": 150.0}

# strength of the stages before the last in the direction that releases their device, and in
# the direction that turns it on
LET_GO = 2.0
TAKE_HOLD = 0.5

# V_DS sense device against the turn-on device it is stacked with; its gate loads the sensed node,
# which for the flying switches is SW itself
SENSE_SHARE = {"P1": 1.5, "N1": 1.5, "P2": 0.5, "N2": 1.0}

# The V_DS sense device keeps a switch off until the node has moved. An NMOS switch turns on at a
# falling edge, whose large current swings the node in about 100 ps, so its command carries no dead
# time. A PMOS switch turns on at a rising edge, where the node moves while the outgoing NMOS is
# still turning off, so its command waits a fixed dead time. The bypass waits after the partner's
# gate is seen off, in rail stages or in the flying gate's own delay.
DEAD_STAGES = 2
DEAD_L_UM = 0.45
TIMEOUT_STAGES = 2
TIMEOUT_L_UM = 0.45

# partner gate sense, skewed so that it calls a gate off only near its off rail
SENSE_STRONG_UM = 2.0
SENSE_WEAK_UM = 0.5
SENSE_WEAK_L_UM = 1.0

# level shifter
SHIFT_PULL_UM = 8.0
SHIFT_LATCH_UM = 4.0
SHIFT_LATCH_L_UM = 0.4

# flying supply good, a PMOS diode against a long NMOS, then an inverter that trips low
SUPPLY_GOOD_P_UM = 4.0
SUPPLY_GOOD_N_UM = 0.5
SUPPLY_GOOD_N_L_UM = 4.0
SUPPLY_GOOD_TRIP_N_UM = 4.0
SUPPLY_GOOD_TRIP_P_UM = 0.5
SUPPLY_GOOD_TRIP_P_L_UM = 2.0


class DriverError(BhipsError, ValueError):
    pass


@dataclass
class Device:
    name: str
    device: str
    domain: str
    w_um: float
    l_um: float
    fingers: int
    drain: str
    gate: str
    source: str

    def entry(self):
        return {
            "name": self.name,
            "device": self.device,
            "domain": self.domain,
            "w_um": self.w_um,
            "l_um": self.l_um,
            "fingers": self.fingers,
            "drain": self.drain,
            "gate": self.gate,
            "source": self.source,
        }

    def body(self):
        return DOMAINS[self.domain]["nmos_body" if self.device == NMOS else "pmos_body"]


def split(width, device):
    """Fingers of at most the type's finger limit on the 10 nm grid, and the width they give."""
    fingers = max(1, math.ceil(width / FINGER_LIMIT_UM[device] - 1e-9))
    finger = max(0.3, round(width / fingers / FINGER_GRID_UM) * FINGER_GRID_UM)
    return fingers, round(finger * fingers, 3)


class Builder:
    def __init__(self):
        self.devices = []
        self.names = set()

    def add(self, name, device, domain, width, drain, gate, source, length=None):
        if name in self.names:
            raise DriverError(f"device {name} is defined twice")
        self.names.add(name)
        fingers, total = split(width, device)
        length = LENGTH_UM[device] if length is None else length

        # a device over the layout's finger limit is drawn as equal parts in parallel
        parts = math.ceil(fingers / MAXIMUM_FINGERS)
        if parts > 1:
            fingers, total = split(width / parts, device)
        for index in range(parts):
            part = name if index == 0 else f"{name}_{index + 1}"
            if index:
                if part in self.names:
                    raise DriverError(f"device {part} is defined twice")
                self.names.add(part)
            self.devices.append(Device(part, device, domain, total, length, fingers, drain, gate, source))

    def load_um(self, net):
        """Gate width hung on a net."""
        return sum(part.w_um for part in self.devices if part.gate == net)

    def inverter(self, name, domain, source, drain, n_um, p_um, n_l=None, p_l=None):
        high, low = SUPPLY[domain]
        self.add(f"{name}_n", NMOS, domain, n_um, drain, source, low, n_l)
        self.add(f"{name}_p", PMOS, domain, p_um, drain, source, high, p_l)

    def nand(self, name, domain, inputs, output, n_um=LOGIC_N_UM * 2, p_um=LOGIC_P_UM):
        self.gate(name, domain, inputs, output, NMOS, n_um, p_um)

    def nor(self, name, domain, inputs, output, n_um=LOGIC_N_UM, p_um=LOGIC_P_UM * 2):
        self.gate(name, domain, inputs, output, PMOS, n_um, p_um)

    def gate(self, name, domain, inputs, output, stacked, n_um, p_um):
        """One CMOS gate, the stacked type in series from the output to its rail and the other in parallel."""
        high, low = SUPPLY[domain]
        other = PMOS if stacked == NMOS else NMOS
        letter = {NMOS: "n", PMOS: "p"}
        width = {NMOS: n_um, PMOS: p_um}
        top, bottom, rail = (output, low, high) if stacked == NMOS else (high, output, low)
        node = top
        for index, signal in enumerate(inputs):
            below = bottom if index == len(inputs) - 1 else f"{name}_stack{index}"
            drain, source = (node, below) if stacked == NMOS else (below, node)
            self.add(f"{name}_{letter[stacked]}{index}", stacked, domain, width[stacked], drain, signal, source)
            node = below
        for index, signal in enumerate(inputs):
            self.add(f"{name}_{letter[other]}{index}", other, domain, width[other], output, signal, rail)

    def chain(self, name, domain, source, drain, stages, n_last, p_last, length=None):
        """Tapered inverters, the last of the given size, each earlier one the domain's taper smaller."""
        node = source
        for stage in range(stages):
            scale = TAPER[domain] ** (stages - 1 - stage)
            n_um = max(LOGIC_N_UM, n_last / scale)
            p_um = max(LOGIC_P_UM, p_last / scale)
            output = drain if stage == stages - 1 else f"{name}_s{stage}"
            self.inverter(f"{name}{stage}", domain, node, output, n_um, p_um, length, length)
            node = output


def read_stage(path):
    stage = read_json(path, DriverError, "no such stage file; run make stage")
    switches = stage.get("switches") if isinstance(stage, dict) else None
    if not isinstance(switches, dict) or set(switches) != set(SWITCH_KIND):
        raise DriverError(f"{path}: no switches table with P1, P2, N1 and N2")
    for name, entry in switches.items():
        width = entry.get("w_um") if isinstance(entry, dict) else None
        if not isinstance(width, (int, float)) or isinstance(width, bool) or not width > 0:
            raise DriverError(f"{path}: switch {name} has no positive w_um")
    if not isinstance(stage.get("devices"), str):
        raise DriverError(f"{path}: no device data named")
    return stage


def device_path(name):
    """The stage's device data, from the working folder or else from the project's root."""
    path = Path(name)
    if path.is_absolute() or path.is_file():
        return path
    return Path(__file__).resolve().parent.parent / path


def drive_v(devices, domain):
    return devices.vdd("tt") if domain == "rail" else devices.vdd("tt") / 2


def kind_of(device):
    return "nmos" if device == NMOS else "pmos"


def width_for_edge(devices, device, domain, load_pf, edge_ps):
    """Width that swings a load in the given time with the current the device passes at 0.5 V."""
    swing = drive_v(devices, domain)
    current = devices.drive_ua_um("tt", kind_of(device), swing) * 1e-6
    return load_pf * 1e-12 * swing / (edge_ps * 1e-12 * current)


def gate_load_pf(devices, name, width):
    """Gate capacitance of one switch at its drive, from the gate charge at tt."""
    swing = drive_v(devices, GATE_SWING[name])
    return devices.gate_charge_fc_um("tt", kind_of(SWITCH_KIND[name]), swing) / swing * width * 1e-3


def split_widths(devices, domain, total_um):
    """N and P widths of an inverter of the given total width with equal pull-up and pull-down."""
    ratio = devices.ron_ohm_um("tt", "pmos", drive_v(devices, domain)) / devices.ron_ohm_um("tt", "nmos", drive_v(devices, domain))
    return total_um / (1 + ratio), total_um * ratio / (1 + ratio)


def buffer(builder, devices, name, domain, source, drain, load_um, inverting, length=None):
    """Tapered inverters from logic size up to a load of the given gate width, with the given sense."""
    n_last, p_last = split_widths(devices, domain, load_um / TAPER[domain])
    ratio = (n_last + p_last) / (LOGIC_N_UM + LOGIC_P_UM)
    stages = 1 + max(0, round(math.log(max(ratio, 1.0)) / math.log(TAPER[domain])))
    if (stages % 2 == 1) != inverting:
        stages += 1
    builder.chain(name, domain, source, drain, stages, n_last, p_last, length)
    return source if stages == 1 else f"{name}_s{stages - 2}"


def command(builder, name, request):
    """Rail-domain command of one switch, true and complement; a PMOS switch's turn-on waits the dead time."""
    label = name.lower()
    if SWITCH_KIND[name] == PMOS:
        node = request
        for stage in range(DEAD_STAGES):
            output = f"dead_{label}" if stage == DEAD_STAGES - 1 else f"dead_{label}_s{stage}"
            builder.inverter(f"dead_{label}{stage}", "rail", node, output, LOGIC_N_UM, LOGIC_P_UM, DEAD_L_UM, DEAD_L_UM)
            node = output
        builder.nand(f"command_{label}_nand", "rail", [request, f"dead_{label}"], f"command_{label}_b")
    else:
        builder.inverter(f"command_{label}_b", "rail", request, f"command_{label}_b", LOGIC_N_UM, LOGIC_P_UM)
    builder.inverter(f"command_{label}", "rail", f"command_{label}_b", f"command_{label}", SHIFT_PULL_UM / 2, SHIFT_PULL_UM)


def level_shift(builder, name):
    """Latch in the flying domain set and reset by rail pull-downs; its set node is low while the command is."""
    label = name.lower()
    set_b, reset_b = f"shift_{label}_set_b", f"shift_{label}_reset_b"
    builder.add(f"shift_{label}_pull_set", NMOS, "rail", SHIFT_PULL_UM, set_b, f"command_{label}", "VSS")
    builder.add(f"shift_{label}_pull_reset", NMOS, "rail", SHIFT_PULL_UM, reset_b, f"command_{label}_b", "VSS")
    builder.add(f"shift_{label}_latch_set", PMOS, "flying", SHIFT_LATCH_UM, set_b, reset_b, "CFT", SHIFT_LATCH_L_UM)
    builder.add(f"shift_{label}_latch_reset", PMOS, "flying", SHIFT_LATCH_UM, reset_b, set_b, "CFT", SHIFT_LATCH_L_UM)
    return set_b


def last_stage(builder, devices, name, width, sense_scale):
    """Last stage whose turn-on side conducts only through the V_DS sense device or the bypass."""
    domain = GATE_SWING[name]
    high, low = SUPPLY[domain]
    label = name.lower()
    load = gate_load_pf(devices, name, width)
    nmos_switch = SWITCH_KIND[name] == NMOS
    final_n = width_for_edge(devices, NMOS, domain, load, TURN_OFF_PS if nmos_switch else TURN_ON_PS[name])
    final_p = width_for_edge(devices, PMOS, domain, load, TURN_ON_PS[name] if nmos_switch else TURN_OFF_PS)
    drive, release, stack, gate = f"drive_{label}", f"release_{label}", f"sense_{label}", GATE_NET[name]
    if SWITCH_KIND[name] == NMOS:
        # The pull-up conducts once the sensed node has fallen a threshold below its rail. The stack
        # node shares its charge with the gate when the turn-on device closes, which lifts the gate
        # towards its threshold ahead of the sense.
        builder.add(f"last_{label}_p", PMOS, domain, 2 * final_p, gate, drive, stack)
        builder.add(f"sense_{label}_p", PMOS, domain, SENSE_SHARE[name] * 2 * final_p * sense_scale, stack, SENSED[name], high)
        builder.add(f"bypass_{label}_p", PMOS, domain, final_p, stack, f"bypass_{label}_b", high)
        builder.add(f"last_{label}_n", NMOS, domain, final_n, gate, release, low)
        return 2 * final_p, final_n, final_p
    builder.add(f"last_{label}_n", NMOS, domain, 2 * final_n, gate, drive, stack)
    builder.add(f"sense_{label}_n", NMOS, domain, SENSE_SHARE[name] * 2 * final_n * sense_scale, stack, SENSED[name], low)
    builder.add(f"bypass_{label}_n", NMOS, domain, final_n, stack, f"bypass_{label}", low)
    builder.add(f"last_{label}_p", PMOS, domain, final_p, gate, release, high)
    return 2 * final_n, final_p, final_n


def partner_off(builder, name, scale):
    """High once the partner's gate is near its off rail; the sense inverter is skewed towards that rail."""
    domain = GATE_SWING[name]
    partner = PARTNER[name]
    output = f"{partner.lower()}_off"
    strong, weak = SENSE_STRONG_UM * max(scale, 1.0), SENSE_WEAK_UM * max(scale, 1.0)
    if SWITCH_KIND[partner] == NMOS:
        builder.inverter(f"sense_{partner.lower()}_gate", domain, GATE_NET[partner], output, weak, strong, SENSE_WEAK_L_UM, None)
    else:
        builder.inverter(f"sense_{partner.lower()}_gate", domain, GATE_NET[partner], f"{output}_b", strong, weak, None, SENSE_WEAK_L_UM)
        builder.inverter(f"sense_{partner.lower()}_gate_inv", domain, f"{output}_b", output, LOGIC_N_UM * max(scale, 1.0), LOGIC_P_UM * max(scale, 1.0))
    return output


def switch_drive(builder, devices, name, width, sense_scale):
    """Buffer from the command to the last stage, and the bypass after the partner is off."""
    domain = GATE_SWING[name]
    label = name.lower()
    nmos_switch = SWITCH_KIND[name] == NMOS
    on_um, off_um, bypass_um = last_stage(builder, devices, name, width, sense_scale)

    # command in the switch's own domain, active high
    if domain == "rail":
        active = f"command_{label}"
        delay_stages = TIMEOUT_STAGES
    else:
        # the flying command is gated by the supply-good signal at its first stage
        active = f"flying_command_{label}"
        set_b = level_shift(builder, name)
        high, low = SUPPLY[domain]
        builder.add(f"flying_command_{label}_n0", NMOS, domain, LOGIC_N_UM, active, set_b, low)
        builder.add(f"flying_command_{label}_n1", NMOS, domain, LOGIC_N_UM, active, "supply_good_b", low)
        builder.add(f"flying_command_{label}_p0", PMOS, domain, 2 * LOGIC_P_UM, active, set_b, f"flying_command_{label}_stack")
        builder.add(f"flying_command_{label}_p1", PMOS, domain, 2 * LOGIC_P_UM, f"flying_command_{label}_stack", "supply_good_b", high)
        delay_stages = 0

    # The turn-on and turn-off devices of the last stage have gates of their own. Each stage before
    # them is strong in the direction that lets go and weak in the one that takes hold, so the two
    # never conduct together while the sense device is on.
    on_n, on_p = split_widths(devices, domain, on_um / TAPER[domain])
    off_n, off_p = split_widths(devices, domain, off_um / TAPER[domain])
    if nmos_switch:
        on_n, on_p, off_n, off_p = on_n * TAKE_HOLD, on_p * LET_GO, off_n * LET_GO, off_p * TAKE_HOLD
    else:
        on_n, on_p, off_n, off_p = on_n * LET_GO, on_p * TAKE_HOLD, off_n * TAKE_HOLD, off_p * LET_GO
    predrive = f"predrive_{label}"
    buffer(builder, devices, f"drive_{label}_buffer", domain, active, predrive, on_n + on_p + off_n + off_p, not nmos_switch)
    builder.inverter(f"drive_{label}", domain, predrive, f"drive_{label}", on_n, on_p)
    builder.inverter(f"release_{label}", domain, predrive, f"release_{label}", off_n, off_p)
    arrived = predrive if nmos_switch else f"drive_{label}"

    # bypass once the command has reached the last stage, the partner is off and the minimum dead time has passed
    if domain == "rail":
        # the bypass turns on a fixed time after its start but lets go at once
        start_b = f"bypass_{label}_start_b"
        builder.nand(f"bypass_{label}_nand", domain, [arrived, partner_off(builder, name, 1.0)], start_b)
        node = start_b
        for stage in range(TIMEOUT_STAGES):
            output = f"bypass_{label}_s{stage}"
            builder.inverter(f"bypass_{label}{stage}", domain, node, output, LOGIC_N_UM, LOGIC_P_UM, TIMEOUT_L_UM, TIMEOUT_L_UM)
            node = output
        builder.nor(f"bypass_{label}_nor", domain, [start_b, node], f"bypass_{label}_held")
        bypass = f"bypass_{label}_b" if nmos_switch else f"bypass_{label}"
        buffer(builder, devices, f"bypass_{label}_buffer", domain, f"bypass_{label}_held", bypass, bypass_um, nmos_switch)
        return

    # The flying logic runs at V_CF and is slow, so its bypass gate drives the bypass device directly.
    gate_n, gate_p = split_widths(devices, domain, bypass_um / TAPER[domain])
    if not nmos_switch:
        builder.inverter(f"bypass_{label}_inv", domain, f"bypass_{label}_start_b", f"bypass_{label}", gate_n, gate_p)
        gate_n, gate_p = gate_n / TAPER[domain], gate_p / TAPER[domain]
    scale = (2 * gate_n + gate_p) / TAPER[domain] / (SENSE_STRONG_UM + SENSE_WEAK_UM)
    output = f"bypass_{label}_b" if nmos_switch else f"bypass_{label}_start_b"
    builder.nand(f"bypass_{label}_nand", domain, [arrived, partner_off(builder, name, scale)], output, 2 * gate_n, gate_p)


# node whose swing lets each switch turn on, seen from the rail the sense device sits on
SENSED = {"P1": "CFB", "N1": "CFT", "P2": "SW", "N2": "SW"}
PARTNER = {"P1": "N1", "N1": "P1", "P2": "N2", "N2": "P2"}
GATE_NET = {"P1": "GP1", "N1": "GN1", "P2": "GP2", "N2": "GN2"}


def build(stage, devices, detector_scale=1.0):
    switches = stage["switches"]
    builder = Builder()

    # each switch, first, so that the request buffers see their loads
    for name in ("P1", "N1", "P2", "N2"):
        switch_drive(builder, devices, name, switches[name]["w_um"], detector_scale)

    # flying supply good, low-true at the flying commands
    builder.add("supply_good_p", PMOS, "flying", SUPPLY_GOOD_P_UM, "supply_good_sense", "supply_good_sense", "CFT")
    builder.add("supply_good_n", NMOS, "flying", SUPPLY_GOOD_N_UM, "supply_good_sense", "CFT", "CFB", SUPPLY_GOOD_N_L_UM)
    builder.inverter("supply_good_inv", "flying", "supply_good_sense", "supply_good_b", SUPPLY_GOOD_TRIP_N_UM, SUPPLY_GOOD_TRIP_P_UM, None, SUPPLY_GOOD_TRIP_P_L_UM)

    # rail commands
    for name, request in (("P1", "request_a"), ("N1", "request_a_b"), ("P2", "request_b"), ("N2", "request_b_b")):
        command(builder, name, request)

    # requests, PWM gated by EN
    for letter in ("a", "b"):
        builder.nand(f"request_{letter}_nand", "rail", [f"PWM_{letter.upper()}", "EN"], f"request_{letter}_raw_b")
        request = f"request_{letter}"
        buffer(builder, devices, f"{request}_buffer", "rail", f"{request}_raw_b", request, builder.load_um(request), True)
        buffer(builder, devices, f"{request}_b_buffer", "rail", f"{request}_raw_b", f"{request}_b", builder.load_um(f"{request}_b"), False)
    return builder.devices


def gate_current_ma(devices, name, width, frequency_hz):
    """RMS gate current of one switch, its gate charge passed in two pulses of the turn-off time a period."""
    swing = drive_v(devices, GATE_SWING[name])
    charge = gate_load_pf(devices, name, width) * 1e-12 * swing
    return charge * math.sqrt(2 * frequency_hz / (TURN_OFF_PS * 1e-12)) * 1e3


def net_currents(stage, devices):
    frequency = stage["point"]["frequency_mhz"] * 1e6
    gates = {GATE_NET[name]: gate_current_ma(devices, name, stage["switches"][name]["w_um"], frequency) for name in GATE_NET}
    rail = math.hypot(gates["GP1"], gates["GN1"])
    flying = math.hypot(gates["GP2"], gates["GN2"])
    currents = dict(gates, VDD=rail, VSS=rail, CFT=flying, CFB=flying)
    return {net: round(value, 1) for net, value in currents.items()}


def plan(stage, devices, detector_scale=1.0):
    parts = build(stage, devices, detector_scale)
    return {
        "cell": "bhips_driver",
        "kind": "devices",
        "ports": list(PORTS),
        "domains": DOMAINS,
        "devices": [part.entry() for part in parts],
        "net_current_ma": net_currents(stage, devices),
    }


def load(stage_path):
    stage = read_stage(stage_path)
    if not isinstance(stage.get("point"), dict) or not isinstance(stage["point"].get("frequency_mhz"), (int, float)):
        raise DriverError(f"{stage_path}: no switching frequency under point")
    return stage, DeviceData.load(device_path(stage["devices"]))


def write_schematic(stage_path, out_path, detector_scale=1.0):
    """Schematic of the driver for a bench, at the given detector scale."""
    from bhips.layout.netlist import schematic

    stage, devices = load(stage_path)
    cell = plan(stage, devices, detector_scale)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(schematic(cell, stage_path))
    return cell


def write_views(stage_path, build):
    """Plan and schematic of the driver in the build folder."""
    from bhips.layout.netlist import schematic

    stage, devices = load(stage_path)
    cell = plan(stage, devices)
    build = Path(build)
    plan_path = build / "layout" / "bhips_driver.json"
    spice_path = build / "spice" / "bhips_driver.spice"
    plan_path.parent.mkdir(parents=True, exist_ok=True)
    spice_path.parent.mkdir(parents=True, exist_ok=True)
    plan_path.write_text(json.dumps(cell, indent=2) + "\n")
    spice_path.write_text(schematic(cell, stage_path))
    print(f"layout: bhips_driver, {len(cell['devices'])} devices -> {plan_path}, {spice_path}")
    return cell
