# Switch wiring resistance
import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

from bhips.errors import BhipsError
from bhips.records import read_json

SHARE_LIMIT = 0.10
STAGE_CELL = "bhips_stage"
MOS_MODELS = ("sg13_hv_pmos", "sg13_hv_nmos")
SIZE_TOLERANCE_UM = 1e-3
CELL_ENDS = ("D", "S")

# Drain, source and gate net of each switch in the stage
STAGE_NETS = {
    "P1": ("CFT", "VDD", "GP1"),
    "P2": ("SW", "CFT", "GP2"),
    "N2": ("SW", "CFB", "GN2"),
    "N1": ("CFB", "VSS", "GN1"),
}
RECORD_KEYS = ("cell", "device", "fingers", "finger_w_um", "l_um", "channel_ohm", "channel_tt_ohm", "wiring_budget_ohm")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?", re.IGNORECASE)


class WiringError(BhipsError):
    pass


def value(text, where):
    """A SPICE number with an optional scale factor; anything else fails."""
    match = VALUE.fullmatch(text)
    if not match:
        raise WiringError(f"{where}: '{text}' is not a number")
    number = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(number):
        raise WiringError(f"{where}: '{text}' is not a finite number")
    return number


def base(node):
    """The net of an extracted node, without Magic's __ suffix."""
    return node.split("__", 1)[0]


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict
    line: int


@dataclass
class Netlist:
    path: Path
    cell: str = ""
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    nodes: set = field(default_factory=set)
    spelling: dict = field(default_factory=dict)

    def add_nodes(self, names):
        for name in names:
            self.nodes.add(name.lower())
            self.spelling.setdefault(name.lower(), name)


# Netlist reader
def logical_lines(text):
    """Lines with their continuations joined, each with the number of its first line."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise WiringError(f"line {number}: a continuation with nothing before it")
            lines[-1][1] += " " + stripped[1:]
        else:
            lines.append([number, stripped])
    return lines


def device_line(tokens, where, number):
    first_parameter = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if first_parameter < 4:
        raise WiringError(f"{where}: a device needs at least two nodes and a model")
    model = tokens[first_parameter - 1]
    nodes = tokens[1:first_parameter - 1]
    params = {}
    for token in tokens[first_parameter:]:
        key, separator, text = token.partition("=")
        if not separator or not key or not text or "=" in text:
            raise WiringError(f"{where}: '{token}' is not a parameter")
        params[key.lower()] = value(text, where)
    if model.lower() in MOS_MODELS:
        if len(nodes) != 4:
            raise WiringError(f"{where}: {model} needs four nodes (drain, gate, source, body)")
        for size in ("w", "l"):
            if size not in params:
                raise WiringError(f"{where}: {model} has no {size}=")
    return Device(tokens[0], [node.lower() for node in nodes], model.lower(), params, number)


def read_netlist(path):
    """A flat extracted netlist of one cell; any line it can't read fails."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise WiringError(f"{path}: not a text netlist") from None

    netlist = Netlist(path)
    state = "before"
    for number, line in logical_lines(text):
        where = f"{path} line {number}"
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        keyword = tokens[0].lower()

        # subcircuit frame
        if keyword == ".subckt":
            if state != "before":
                raise WiringError(f"{where}: a second .subckt, where a flat netlist of one cell is expected")
            if len(tokens) < 2:
                raise WiringError(f"{where}: .subckt without a name")
            netlist.cell = tokens[1]
            netlist.ports = tokens[2:]
            state = "inside"
            continue
        if keyword == ".ends":
            if state != "inside" or (len(tokens) > 1 and tokens[1] != netlist.cell) or len(tokens) > 2:
                raise WiringError(f"{where}: '{line}' does not close .subckt {netlist.cell or '(none)'}")
            state = "after"
            continue
        if keyword == ".end" and len(tokens) == 1 and state == "after":
            state = "end"
            continue
        if state != "inside":
            raise WiringError(f"{where}: '{line}' outside the cell's .subckt")

        # elements
        letter = keyword[0]
        if letter in "rc":
            if len(tokens) != 4:
                raise WiringError(f"{where}: '{line}' is not 'name node node value'")
            amount = value(tokens[3], where)
            if letter == "r":
                netlist.resistors.append((tokens[1].lower(), tokens[2].lower(), amount))
            netlist.add_nodes(tokens[1:3])
        elif letter == "x":
            netlist.devices.append(device_line(tokens, where, number))
            netlist.add_nodes(tokens[1:1 + len(netlist.devices[-1].nodes)])
        else:
            raise WiringError(f"{where}: cannot read '{line}'")

    if state == "before":
        raise WiringError(f"{path}: no .subckt")
    if state == "inside":
        raise WiringError(f"{path}: .subckt {netlist.cell} is not closed by .ends")
    return netlist


# Resistor network
class Network:
    def __init__(self, netlist):
        self.resistors = netlist.resistors
        self.parent = {}
        for node in netlist.nodes:
            self.parent[node] = node
        for first, second, _ in self.resistors:
            self.join(first, second)

    def find(self, node):
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first

    def resistance(self, end, terminals):
        """Power-equivalent resistance from equal currents into the terminals, with the end grounded."""
        component = self.find(end)
        members = [node for node in self.parent if self.find(node) == component]

        # Merge zero-ohm resistors into one node, because their conductance is infinite
        merged = {node: node for node in members}

        def root(node):
            while merged[node] != node:
                merged[node] = merged[merged[node]]
                node = merged[node]
            return node

        inside = set(members)
        links = [(first, second, ohm) for first, second, ohm in self.resistors if first in inside]
        for first, second, ohm in links:
            if ohm == 0.0:
                merged[root(second)] = root(first)

        ground = root(end)
        index = {}
        for node in members:
            node_root = root(node)
            if node_root != ground and node_root not in index:
                index[node_root] = len(index)
        if not index:
            return 0.0

        # Conductance matrix without the grounded end
        rows, columns, entries = [], [], []
        for first, second, ohm in links:
            if ohm == 0.0:
                continue
            a, b = root(first), root(second)
            if a == b:
                continue
            conductance = 1.0 / ohm
            for node, other in ((a, b), (b, a)):
                if node in index:
                    rows.append(index[node])
                    columns.append(index[node])
                    entries.append(conductance)
                    if other in index:
                        rows.append(index[node])
                        columns.append(index[other])
                        entries.append(-conductance)
        size = len(index)
        matrix = coo_matrix((entries, (rows, columns)), shape=(size, size)).tocsc()

        # Inject one ampere in all, split equally over the terminals
        currents = np.zeros(size)
        share = 1.0 / len(terminals)
        for terminal in terminals:
            terminal_root = root(terminal)
            if terminal_root != ground:
                currents[index[terminal_root]] += share
        voltages = np.atleast_1d(spsolve(matrix, currents))
        if not np.all(np.isfinite(voltages)):
            raise WiringError(f"the network of {end} could not be solved")
        return float(voltages @ currents)


# Switches
@dataclass
class Switch:
    name: str
    fingers: list
    drain_end: str
    source_end: str
    ends_note: str


@dataclass
class Result:
    name: str
    netlist: str
    fingers: int
    drain_ohm: float
    source_ohm: float
    channel_ohm: float
    assumed_ohm: float
    channel_tt_ohm: float

    @property
    def path_ohm(self):
        return self.drain_ohm + self.source_ohm

    @property
    def budget_ohm(self):
        return SHARE_LIMIT * self.channel_ohm

    @property
    def share(self):
        return self.path_ohm / self.channel_ohm

    @property
    def share_tt(self):
        return self.path_ohm / self.channel_tt_ohm


def read_stage(path):
    stage = read_json(path, WiringError, "no such file", "; run make stage")
    switches = stage.get("switches") if isinstance(stage, dict) else None
    if not isinstance(switches, dict) or not switches:
        raise WiringError(f"{path}: no switches")
    for name, record in switches.items():
        missing = [key for key in RECORD_KEYS if key not in record]
        if missing:
            raise WiringError(f"{path}: switch {name} has no {', '.join(missing)}")
        if not isinstance(record["fingers"], int) or isinstance(record["fingers"], bool) or record["fingers"] < 1:
            raise WiringError(f"{path}: switch {name} has {record['fingers']} fingers")
        for key in ("finger_w_um", "l_um", "channel_ohm", "channel_tt_ohm", "wiring_budget_ohm"):
            number = record[key]
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) or number <= 0:
                raise WiringError(f"{path}: switch {name} has {key} {number}")
    return switches


def check_fingers(name, record, fingers, netlist):
    """Finger count, model and size against the sizing."""
    if len(fingers) != record["fingers"]:
        raise WiringError(f"{netlist.path}: {name} has {len(fingers)} fingers, stage.json has {record['fingers']}")
    for device in fingers:
        if device.model != record["device"]:
            raise WiringError(f"{netlist.path} line {device.line}: {name} finger {device.name} is {device.model}, stage.json has {record['device']}")
        for size, key in (("w", "finger_w_um"), ("l", "l_um")):
            drawn = device.params[size] * 1e6
            if abs(drawn - record[key]) > SIZE_TOLERANCE_UM:
                raise WiringError(f"{netlist.path} line {device.line}: {name} finger {device.name} has {size} {drawn:g} um, stage.json has {record[key]:g} um")


def cell_switch(netlist, name, record):
    """The cell's only multi-finger device set, between the labels D and S."""
    groups = defaultdict(list)
    for device in netlist.devices:
        if device.model in MOS_MODELS:
            groups[(device.model, base(device.nodes[1]))].append(device)
    sets = {key: devices for key, devices in groups.items() if len(devices) > 1}
    if not sets:
        raise WiringError(f"{netlist.path}: no multi-finger device set in {netlist.cell}, so no switch")
    if len(sets) > 1:
        listed = ", ".join(f"{len(devices)} x {model} on gate {gate}" for (model, gate), devices in sorted(sets.items()))
        raise WiringError(f"{netlist.path}: several multi-finger device sets in {netlist.cell} ({listed}), so the switch is not unique")
    fingers = next(iter(sets.values()))
    check_fingers(name, record, fingers, netlist)
    drain, source = (end.lower() for end in CELL_ENDS)
    return Switch(name, fingers, drain, source, f"ends {CELL_ENDS[0]} and {CELL_ENDS[1]} at the cell's label points")


def stage_switch(netlist, name, record):
    """The fingers on the switch's gate net, of its model and size."""
    drain, source, gate = STAGE_NETS[name]
    on_gate = [device for device in netlist.devices if device.model in MOS_MODELS and base(device.nodes[1]) == gate.lower()]
    if not on_gate:
        raise WiringError(f"{netlist.path}: no device on gate net {gate}, so {name} is not found")
    fingers = [
        device for device in on_gate
        if device.model == record["device"]
        and abs(device.params["w"] * 1e6 - record["finger_w_um"]) <= SIZE_TOLERANCE_UM
        and abs(device.params["l"] * 1e6 - record["l_um"]) <= SIZE_TOLERANCE_UM
    ]
    if len(fingers) != record["fingers"]:
        others = len(on_gate) - len(fingers)
        raise WiringError(
            f"{netlist.path}: {name} has {len(fingers)} fingers of {record['device']} {record['finger_w_um']:g}/{record['l_um']:g} um "
            f"on gate net {gate}, stage.json has {record['fingers']} ({others} other device{'' if others == 1 else 's'} on that gate)"
        )
    return Switch(name, fingers, drain.lower(), source.lower(), f"ends {drain} and {source}")


def sides(network, netlist, switch):
    """Each finger's drain and source terminal, told apart by the end that its wiring reaches."""
    for end in (switch.drain_end, switch.source_end):
        if end not in netlist.nodes:
            raise WiringError(f"{netlist.path}: end node {end.upper()} of {switch.name} is not in the netlist")
    drain_side, source_side = network.find(switch.drain_end), network.find(switch.source_end)
    if drain_side == source_side:
        raise WiringError(f"{netlist.path}: the wiring joins {switch.drain_end.upper()} and {switch.source_end.upper()}, so {switch.name} is shorted")

    drains, sources = [], []
    for device in switch.fingers:
        first, second = device.nodes[0], device.nodes[2]
        reached = (network.find(first), network.find(second))
        if reached == (drain_side, source_side):
            drains.append(first)
            sources.append(second)
        elif reached == (source_side, drain_side):
            drains.append(second)
            sources.append(first)
        else:
            raise WiringError(
                f"{netlist.path} line {device.line}: finger {device.name} of {switch.name} "
                f"({netlist.spelling[first]}, {netlist.spelling[second]}) "
                f"does not reach both {switch.drain_end.upper()} and {switch.source_end.upper()}"
            )
    return drains, sources


def measure(netlist_path, switches):
    """Results of every switch in one netlist."""
    netlist = read_netlist(netlist_path)
    print(f"wiring: {netlist.path}, cell {netlist.cell}, {len(netlist.resistors)} resistors, {len(netlist.devices)} devices")
    if netlist.cell == STAGE_CELL:
        missing = [name for name in STAGE_NETS if name not in switches]
        if missing:
            raise WiringError(f"stage.json has no switch {', '.join(missing)}")
        found = [stage_switch(netlist, name, switches[name]) for name in STAGE_NETS]
    else:
        names = [name for name, record in switches.items() if record["cell"] == netlist.cell]
        if len(names) != 1:
            raise WiringError(f"{netlist.path}: cell {netlist.cell} is not {STAGE_CELL} nor the cell of exactly one switch in stage.json")
        found = [cell_switch(netlist, names[0], switches[names[0]])]

    network = Network(netlist)
    results = []
    for switch in found:
        drains, sources = sides(network, netlist, switch)
        print(f"wiring: {switch.name}, {len(switch.fingers)} fingers of {switch.fingers[0].model}, {switch.ends_note}")
        record = switches[switch.name]
        results.append(Result(
            switch.name, netlist.cell, len(switch.fingers),
            network.resistance(switch.drain_end, drains),
            network.resistance(switch.source_end, sources),
            float(record["channel_ohm"]), float(record["wiring_budget_ohm"]), float(record["channel_tt_ohm"]),
        ))
    return results


def report(results):
    """Print the table and the worst share; true when every share is under the limit."""
    header = ("switch", "netlist", "fingers", "drain", "source", "path", "channel", "share", "budget", "assumed", "verdict", "channel tt", "share tt")
    rows = [header]
    for result in results:
        verdict = "pass" if result.share < SHARE_LIMIT else "FAIL"
        rows.append((
            result.name, result.netlist, str(result.fingers),
            f"{result.drain_ohm:.4f}", f"{result.source_ohm:.4f}", f"{result.path_ohm:.4f}", f"{result.channel_ohm:.4f}",
            f"{100 * result.share:.2f} %", f"{result.budget_ohm:.4f}", f"{result.assumed_ohm:.4f}", verdict,
            f"{result.channel_tt_ohm:.4f}", f"{100 * result.share_tt:.2f} %",
        ))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    for row in rows:
        print("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    print("Resistances in Ohm. The channel is the sizing's worst corner, and the budget 10 % of it; the assumed value is the sizing's.")

    # tt, printed beside the verdict, which the sizing's budget sets at the worst corner
    worst_tt = max(results, key=lambda result: result.share_tt)
    print(f"worst at tt: {worst_tt.name} ({worst_tt.netlist}) at {100 * worst_tt.share_tt:.2f} % of its channel at tt")
    over_tt = [result for result in results if result.share_tt >= SHARE_LIMIT]
    if over_tt:
        print("over 10 % of the channel at tt: " + ", ".join(f"{result.name} {100 * result.share_tt:.2f} %" for result in over_tt))

    worst = max(results, key=lambda result: result.share)
    print(f"worst: {worst.name} ({worst.netlist}) at {100 * worst.share:.2f} % of its channel")
    failed = [result for result in results if result.share >= SHARE_LIMIT]
    if failed:
        names = ", ".join(f"{result.name} {100 * result.share:.2f} %" for result in failed)
        print(f"FAIL: wiring at or over 10 % of the channel: {names}")
        return False
    print("PASS: every switch path under 10 % of its channel")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m bhips.wiring",
        description="Wiring resistance of each switch path in an extracted netlist, against 10 % of the switch's channel resistance.",
    )
    parser.add_argument("--stage", required=True, help="stage.json of the sizing")
    parser.add_argument("--netlist", required=True, nargs="+", help="extracted netlists, switch cells or bhips_stage")
    arguments = parser.parse_args(argv)

    try:
        switches = read_stage(arguments.stage)
        results = []
        for path in arguments.netlist:
            results.extend(measure(path, switches))
    except BhipsError as error:
        print(f"wiring: ERROR {error}", file=sys.stderr)
        return 2
    return 0 if report(results) else 1


if __name__ == "__main__":
    sys.exit(main())
