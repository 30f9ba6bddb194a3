# Stage top cell plan
import math
from pathlib import Path

import jinja2

from bhips.driver import TURN_OFF_PS
from bhips.errors import BhipsError
from bhips.records import read_json, write_cell_views

CELL = "bhips_stage"
PORTS = ("VDD", "VSS", "SW", "PWM_A", "PWM_B", "EN", "VREF", "CFT", "CFB", "KEEP")
GENERATOR = "bhips.stage"

# switches by role, with the nets on each port and whether the cell is mirrored so its
# C_F-side bus faces up
SWITCHES = {
    "P1": {"instance": "xp1", "pins": {"D": "CFT", "G": "GP1", "S": "VDD", "B": "VDD"}, "upper": "D", "lower": "S"},
    "P2": {"instance": "xp2", "pins": {"D": "SW", "G": "GP2", "S": "CFT", "B": "CFT"}, "upper": "S", "lower": "D"},
    "N2": {"instance": "xn2", "pins": {"D": "SW", "G": "GN2", "S": "CFB", "B": "CFB", "ISO": "CFT"}, "upper": "S", "lower": "D"},
    "N1": {"instance": "xn1", "pins": {"D": "CFB", "G": "GN1", "S": "VSS", "VSS": "VSS"}, "upper": "D", "lower": "S"},
}
SWITCH_ORDER = ("P1", "P2", "N2", "N1")

# other cells, their port order and the nets on them
BLOCKS = {
    "bhips_cf": {"instance": "xcf", "pins": {"CFT": "CFT", "CFB": "CFB"}},
    "bhips_driver": {
        "instance": "xdrv",
        "pins": {net: net for net in ("PWM_A", "PWM_B", "EN", "SW", "CFT", "CFB", "GP1", "GN1", "GP2", "GN2", "VDD", "VSS")},
    },
    "bhips_divider": {"instance": "xdiv", "pins": {"VDD": "VDD", "VSS": "VSS", "VREF": "VREF"}},
    "bhips_precharge": {"instance": "xpre", "pins": {net: net for net in ("VDD", "VSS", "EN", "KEEP", "VREF", "CFT", "CFB")}},
    "bhips_decap": {"instance": "xdec", "pins": {"VDD": "VDD", "VSS": "VSS"}},
}

# current of a signal net that no record gives, a gate input or a reference
SIGNAL_MA = 0.5


class StageError(BhipsError, ValueError):
    pass


def cell_ports(build, cell):
    """A cell's port order, from its schematic's subcircuit line and its continuations."""
    path = Path(build, "spice", f"{cell}.spice")
    if not path.is_file():
        raise StageError(f"{path}: no schematic of {cell}; run bhips layout for every cell first")
    ports = None
    for line in path.read_text().splitlines():
        words = line.split()
        if ports is not None:
            if words and words[0] == "+":
                ports += words[1:]
                continue
            return ports
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
    if ports is not None:
        return ports
    raise StageError(f"{path}: no subcircuit {cell}")


def number(entry, key, where):
    value = entry.get(key) if isinstance(entry, dict) else None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
        raise StageError(f"the stage record has no number {key} for {where}; run make stage")
    return value


def net_currents(stage, build):
    """RMS and peak current of every stage net, from the stage record and the cell plans."""
    switches = check_switches(stage)
    operating = stage.get("operating")
    if not isinstance(operating, dict) or not operating or not all(isinstance(outputs, dict) and outputs for outputs in operating.values()):
        raise StageError("the stage record has no operating table; run make stage")
    points = [(f"{corner} {output}", entry) for corner, outputs in operating.items() for output, entry in outputs.items()]
    inductor_rms = max(number(entry, "rms_ma", where) for where, entry in points)
    inductor_peak = max(number(entry, "peak_ma", where) for where, entry in points)

    def switch(name):
        entry = switches[name]
        return {"rms_ma": entry["rms_ma"], "peak_ma": entry["peak_ma"]}

    currents = {
        "VDD": switch("P1"),
        "VSS": switch("N1"),
        "SW": {"rms_ma": inductor_rms, "peak_ma": inductor_peak},
        "CFT": {"rms_ma": max(switches["P1"]["rms_ma"], switches["P2"]["rms_ma"]), "peak_ma": inductor_peak},
        "CFB": {"rms_ma": max(switches["N1"]["rms_ma"], switches["N2"]["rms_ma"]), "peak_ma": inductor_peak},
    }

    # gate nets from the driver's plan
    driver = read_json(Path(build, "layout", "bhips_driver.json"), StageError, "no driver plan; run bhips layout")
    frequency = number(stage.get("point"), "frequency_mhz", "the switching point") * 1e6
    for net in ("GP1", "GP2", "GN1", "GN2"):
        value = driver.get("net_current_ma", {}).get(net) if isinstance(driver.get("net_current_ma"), dict) else None
        if not isinstance(value, (int, float)):
            raise StageError(f"the driver plan has no current for {net}")
        # the driver's RMS is two pulses a period of its turn-off time, so the pulse is higher
        peak = value / math.sqrt(2 * frequency * TURN_OFF_PS * 1e-12)
        currents[net] = {"rms_ma": value, "peak_ma": peak}
    for net in ("PWM_A", "PWM_B", "EN", "KEEP", "VREF"):
        currents[net] = {"rms_ma": SIGNAL_MA, "peak_ma": SIGNAL_MA}
    return {net: {key: round(value, 3) for key, value in entry.items()} for net, entry in currents.items()}


def check_switches(stage):
    switches = stage.get("switches") if isinstance(stage, dict) else None
    if not isinstance(switches, dict) or set(switches) != set(SWITCHES):
        raise StageError("the stage record has no switches P1, P2, N1 and N2; run make stage")
    for role, entry in switches.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("cell"), str):
            raise StageError(f"the stage record has no cell for {role}; run make stage")
        for key in ("rms_ma", "peak_ma", "channel_ohm", "wiring_budget_ohm"):
            number(entry, key, role)
    return switches


def plan(stage_path, build):
    stage = read_json(stage_path, StageError, "no stage record", "; run make stage")
    check_switches(stage)
    instances = []
    for role in SWITCH_ORDER:
        entry = SWITCHES[role]
        cell = stage["switches"][role]["cell"]
        instances.append({
            "name": entry["instance"],
            "cell": cell,
            "role": role,
            "pins": entry["pins"],
            "order": cell_ports(build, cell),
            "upper": entry["upper"],
            "lower": entry["lower"],
        })
    for cell, entry in BLOCKS.items():
        instance = {"name": entry["instance"], "cell": cell, "pins": entry["pins"], "order": cell_ports(build, cell)}
        cell_plan = read_json(Path(build, "layout", f"{cell}.json"), StageError, "no plan; run bhips layout")
        if isinstance(cell_plan.get("net_current_ma"), dict):
            instance["net_current_ma"] = cell_plan["net_current_ma"]
        instances.append(instance)

    # every port of every instance named, and no net wired to a port the cell lacks
    for instance in instances:
        missing = [port for port in instance["order"] if port not in instance["pins"]]
        if missing:
            raise StageError(f"{instance['name']} ({instance['cell']}): no net for ports {', '.join(missing)}")
        extra = [port for port in instance["pins"] if port not in instance["order"]]
        if extra:
            raise StageError(f"{instance['name']} ({instance['cell']}): the cell has no ports {', '.join(extra)}")

    return {
        "cell": CELL,
        "kind": "stage",
        "generator": GENERATOR,
        "ports": list(PORTS),
        "instances": instances,
        "nets": net_currents(stage, build),
        "switches": {role: {key: stage["switches"][role][key] for key in ("cell", "channel_ohm", "wiring_budget_ohm", "rms_ma", "peak_ma")}
                     for role in SWITCH_ORDER},
    }


def schematic(cell, source):
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("bhips", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template("stage.spice.j2").render(plan=cell, source=source, generator=GENERATOR)


def write_views(stage_path, build):
    """Plan and schematic of the stage in the build folder."""
    cell = plan(stage_path, build)
    paths = write_cell_views(cell, build, schematic(cell, stage_path))
    print(f"layout: {CELL}, {len(cell['instances'])} instances -> {', '.join(map(str, paths))}")
    return cell
