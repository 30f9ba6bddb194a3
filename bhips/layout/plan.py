# Device list plans
import re

from bhips.errors import BhipsError
from bhips.records import read_json

from . import rules

PLAN_KEYS = {"cell", "kind", "ports", "domains", "devices", "net_current_ma", "predicted"}
DOMAIN_KEYS = {"nmos_body", "pmos_body", "isolation"}
DEVICE_KEYS = {"name", "device", "domain", "w_um", "l_um", "fingers", "drain", "gate", "source"}
RESISTOR_KEYS = {"name", "device", "domain", "w_um", "l_um", "segments", "plus", "minus"}
TERMINALS = ("drain", "gate", "source")
RESISTOR_TERMINALS = ("plus", "minus")
NAME = re.compile(r"[A-Za-z0-9_]+")
NET = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.<>\[\]/-]*")


class PlanError(BhipsError, ValueError):
    pass


def read_plan(path):
    """A checked device plan from a JSON file."""
    return check_plan(read_json(path, PlanError, "no such plan"))


def check_plan(plan):
    if not isinstance(plan, dict):
        raise PlanError("the plan is not a JSON object")
    cell = plan.get("cell")
    if not isinstance(cell, str) or not NAME.fullmatch(cell):
        raise PlanError("the plan has no cell name of letters, digits and underscores")
    unknown = set(plan) - PLAN_KEYS
    if unknown:
        raise PlanError(f"{cell}: unknown keys {sorted(unknown)}")
    if plan.get("kind") != "devices":
        raise PlanError(f"{cell}: kind must be 'devices', not {plan.get('kind')!r}")

    # domains
    domains = plan.get("domains")
    if not isinstance(domains, dict) or not domains:
        raise PlanError(f"{cell}: no domains table")
    for name, domain in domains.items():
        if not isinstance(domain, dict):
            raise PlanError(f"{cell}: domain {name} is not a table")
        unknown = set(domain) - DOMAIN_KEYS
        if unknown:
            raise PlanError(f"{cell}: domain {name} has unknown keys {sorted(unknown)}")
        for key in ("nmos_body", "pmos_body"):
            check_net(cell, f"domain {name}", key, domain.get(key))
        if "isolation" in domain:
            check_net(cell, f"domain {name}", "isolation", domain["isolation"])

    # devices
    devices = plan.get("devices")
    if not isinstance(devices, list) or not devices:
        raise PlanError(f"{cell}: no devices")
    names = set()
    for index, device in enumerate(devices):
        check_device(cell, index, device, domains)
        if device["name"] in names:
            raise PlanError(f"{cell}: two devices are named {device['name']}")
        names.add(device["name"])

    # one domain at most leaves its NMOS and resistors in the substrate
    open_domains = [name for name in domains if "isolation" not in domains[name] and any(
        device["domain"] == name and in_pwell(device) for device in devices)]
    if len(open_domains) > 1:
        raise PlanError(f"{cell}: domains {', '.join(open_domains)} both put NMOS or resistors in the substrate; give all but one an isolation net")

    # nets
    used = set(nets_of(plan["devices"], domains))
    folded = {}
    for net in used:
        if folded.setdefault(net.lower(), net) != net:
            raise PlanError(f"{cell}: nets {folded[net.lower()]} and {net} differ only in case")

    # resistor segments, whose instances and inner nets must not take a name the plan uses
    instances = {f"x{device['name']}".lower() for device in devices if device["device"] not in rules.RESISTOR_KINDS}
    for device in devices:
        if device["device"] not in rules.RESISTOR_KINDS:
            continue
        for segment in segments(device):
            if segment["instance"].lower() in instances:
                raise PlanError(f"{cell}: device {device['name']}: segment {segment['instance']} has the name of another instance")
            instances.add(segment["instance"].lower())
            if segment["minus"] != device["minus"] and segment["minus"].lower() in folded:
                raise PlanError(f"{cell}: device {device['name']}: inner net {segment['minus']} is a net of the plan")

    # ports
    ports = plan.get("ports")
    if not isinstance(ports, list) or not ports:
        raise PlanError(f"{cell}: no ports")
    for port in ports:
        check_net(cell, "ports", "port", port)
        if port not in used:
            raise PlanError(f"{cell}: port {port} is on no device, tap or isolation ring")
    if len(set(ports)) != len(ports):
        raise PlanError(f"{cell}: a port is listed twice")

    # currents of heavy nets
    currents = plan.get("net_current_ma", {})
    if not isinstance(currents, dict):
        raise PlanError(f"{cell}: net_current_ma is not a table")
    for net, current in currents.items():
        if net not in used:
            raise PlanError(f"{cell}: net_current_ma names {net}, which is on no device")
        if not isinstance(current, (int, float)) or isinstance(current, bool) or current <= 0:
            raise PlanError(f"{cell}: the current of {net} must be a positive number")
    return plan


def check_net(cell, where, key, net):
    if net is None:
        raise PlanError(f"{cell}: {where} has no {key} net")
    if not isinstance(net, str) or not NET.fullmatch(net):
        raise PlanError(f"{cell}: {where}: {key} net {net!r} is not a plain net name")


def check_device(cell, index, device, domains):
    if not isinstance(device, dict):
        raise PlanError(f"{cell}: device {index + 1} is not a table")
    name = device.get("name")
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise PlanError(f"{cell}: device {index + 1} has no name of letters, digits and underscores")
    where = f"device {name}"
    kind = device.get("device")
    resistor = isinstance(kind, str) and kind in rules.RESISTOR_KINDS
    if "device" in device and not resistor and not (isinstance(kind, str) and kind in rules.DEVICE_KINDS):
        raise PlanError(f"{cell}: {where}: device must be one of {sorted([*rules.DEVICE_KINDS, *rules.RESISTOR_KINDS])}, not {kind!r}")
    keys, terminals = (RESISTOR_KEYS, RESISTOR_TERMINALS) if resistor else (DEVICE_KEYS, TERMINALS)
    counted = "segments" if resistor else "fingers"
    missing = [key for key in ("device", "domain", "w_um", "l_um", counted, *terminals) if key not in device]
    if missing:
        raise PlanError(f"{cell}: {where} has no {', '.join(missing)}")
    unknown = set(device) - keys
    if unknown:
        raise PlanError(f"{cell}: {where} has unknown keys {sorted(unknown)}")
    if device["domain"] not in domains:
        raise PlanError(f"{cell}: {where}: unknown domain {device['domain']!r} (the plan has {', '.join(domains)})")
    for terminal in terminals:
        check_net(cell, where, terminal, device[terminal])

    # sizes
    for key in ("w_um", "l_um"):
        if not isinstance(device[key], (int, float)) or isinstance(device[key], bool) or device[key] <= 0:
            raise PlanError(f"{cell}: {where}: {key} must be a positive number")
    if resistor:
        check_resistor(cell, where, device)
        return
    fingers = device["fingers"]
    if not isinstance(fingers, int) or isinstance(fingers, bool) or not 1 <= fingers <= rules.MAXIMUM_FINGERS:
        raise PlanError(f"{cell}: {where}: fingers must be a whole number from 1 to {rules.MAXIMUM_FINGERS}")
    finger = device["w_um"] / fingers
    if off_grid(finger, 10):
        raise PlanError(f"{cell}: {where}: finger width {finger:g} um is not a multiple of 10 nm")
    low, high = rules.FINGER_RANGE
    if not low - 1e-9 <= finger <= high + 1e-9:
        raise PlanError(f"{cell}: {where}: finger width {finger:g} um is outside {low} to {high} um")
    length = device["l_um"]
    if off_grid(length, 5):
        raise PlanError(f"{cell}: {where}: length {length:g} um is not a multiple of 5 nm")
    if length < rules.DEVICE_MINIMUM_LENGTH[kind] - 1e-9 or length > rules.DEVICE_MAXIMUM_LENGTH:
        raise PlanError(f"{cell}: {where}: length {length:g} um is outside {rules.DEVICE_MINIMUM_LENGTH[kind]} to {rules.DEVICE_MAXIMUM_LENGTH} um")


def check_resistor(cell, where, device):
    count = device["segments"]
    if not isinstance(count, int) or isinstance(count, bool) or not 1 <= count <= rules.MAXIMUM_SEGMENTS:
        raise PlanError(f"{cell}: {where}: segments must be a whole number from 1 to {rules.MAXIMUM_SEGMENTS}")
    for key, what in (("w_um", "width"), ("l_um", "segment length")):
        if off_grid(device[key], 5):
            raise PlanError(f"{cell}: {where}: {what} {device[key]:g} um is not a multiple of 5 nm")
    if device["w_um"] < rules.RESISTOR_MINIMUM_WIDTH - 1e-9:
        raise PlanError(f"{cell}: {where}: width {device['w_um']:g} um is under the kit's {rules.RESISTOR_MINIMUM_WIDTH} um")
    length = device["l_um"]
    if not rules.RESISTOR_MINIMUM_LENGTH - 1e-9 <= length <= rules.RESISTOR_MAXIMUM_LENGTH + 1e-9:
        raise PlanError(f"{cell}: {where}: segment length {length:g} um is outside {rules.RESISTOR_MINIMUM_LENGTH} to "
                        f"{rules.RESISTOR_MAXIMUM_LENGTH} um; use more segments")


def off_grid(value, step_nm):
    nanometres = value * 1000
    return abs(nanometres - round(nanometres / step_nm) * step_nm) > 1e-6


def in_pwell(device):
    return device["device"] == "sg13_hv_nmos" or device["device"] in rules.RESISTOR_KINDS


def terminals_of(device):
    return RESISTOR_TERMINALS if device["device"] in rules.RESISTOR_KINDS else TERMINALS


def segments(device):
    """A resistor's segments in series from plus to minus, each with its instance name and end nets."""
    count = device["segments"]
    name = device["name"]
    if count == 1:
        return [{"instance": f"X{name}", "plus": device["plus"], "minus": device["minus"]}]
    nets = [device["plus"], *(f"{name}_{index}" for index in range(1, count)), device["minus"]]
    return [{"instance": f"X{name}_{index + 1}", "plus": nets[index], "minus": nets[index + 1]} for index in range(count)]


def body(device, domains):
    domain = domains[device["domain"]]
    return domain["nmos_body"] if in_pwell(device) else domain["pmos_body"]


def nets_of(devices, domains):
    """Every net of the cell: terminals, bodies and isolation rings, in order of first use."""
    nets = {}
    for device in devices:
        for terminal in terminals_of(device):
            nets.setdefault(device[terminal])
        nets.setdefault(body(device, domains))
        if in_pwell(device) and "isolation" in domains[device["domain"]]:
            nets.setdefault(domains[device["domain"]]["isolation"])
    return list(nets)


def device_current(plan, device):
    """RMS current through a device's channel or resistor body: no more than the lighter of its two ends' nets, nor than
    it can drive or the kit lets a resistor carry.

    A net that net_current_ma does not list counts as light, so a device with one light end gets minimum wires. A MOS
    capacitor, with drain and source on one net, carries no channel current.
    """
    currents = plan.get("net_current_ma", {})
    if device["device"] not in rules.RESISTOR_KINDS and device["drain"] == device["source"]:
        return 0.0
    if device["device"] in rules.RESISTOR_KINDS:
        ends, most = RESISTOR_TERMINALS, device["w_um"] * rules.RESISTOR_MA_PER_UM
    else:
        ends, most = ("drain", "source"), device["w_um"] * rules.DRIVE_MA_PER_UM[device["device"]]
    return min(*(currents.get(device[end], 0.0) for end in ends), most)
