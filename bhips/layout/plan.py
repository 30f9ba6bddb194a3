# Device list plans
import re

from bhips.errors import BhipsError
from bhips.records import read_json

from . import rules

PLAN_KEYS = {"cell", "kind", "ports", "domains", "devices", "net_current_ma"}
DOMAIN_KEYS = {"nmos_body", "pmos_body", "isolation"}
DEVICE_KEYS = {"name", "device", "domain", "w_um", "l_um", "fingers", "drain", "gate", "source"}
TERMINALS = ("drain", "gate", "source")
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

    # one domain at most leaves its NMOS in the substrate
    open_domains = [name for name in domains if "isolation" not in domains[name] and any(
        device["domain"] == name and device["device"] == "sg13_hv_nmos" for device in devices)]
    if len(open_domains) > 1:
        raise PlanError(f"{cell}: domains {', '.join(open_domains)} both put NMOS in the substrate; give all but one an isolation net")

    # nets and ports
    used = set(nets_of(plan["devices"], domains))
    folded = {}
    for net in used:
        if folded.setdefault(net.lower(), net) != net:
            raise PlanError(f"{cell}: nets {folded[net.lower()]} and {net} differ only in case")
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
    missing = [key for key in ("device", "domain", "w_um", "l_um", "fingers", *TERMINALS) if key not in device]
    if missing:
        raise PlanError(f"{cell}: {where} has no {', '.join(missing)}")
    unknown = set(device) - DEVICE_KEYS
    if unknown:
        raise PlanError(f"{cell}: {where} has unknown keys {sorted(unknown)}")
    kind = device["device"]
    if kind not in rules.DEVICE_KINDS:
        raise PlanError(f"{cell}: {where}: device must be one of {sorted(rules.DEVICE_KINDS)}, not {kind!r}")
    if device["domain"] not in domains:
        raise PlanError(f"{cell}: {where}: unknown domain {device['domain']!r} (the plan has {', '.join(domains)})")
    for terminal in TERMINALS:
        check_net(cell, where, terminal, device[terminal])

    # sizes
    for key in ("w_um", "l_um"):
        if not isinstance(device[key], (int, float)) or isinstance(device[key], bool) or device[key] <= 0:
            raise PlanError(f"{cell}: {where}: {key} must be a positive number")
    fingers = device["fingers"]
    if not isinstance(fingers, int) or isinstance(fingers, bool) or not 1 <= fingers <= rules.MAXIMUM_FINGERS:
        raise PlanError(f"{cell}: {where}: fingers must be a whole number from 1 to {rules.MAXIMUM_FINGERS}")
    finger = device["w_um"] / fingers
    finger_nm = finger * 1000
    if abs(finger_nm - round(finger_nm / 10) * 10) > 1e-6:
        raise PlanError(f"{cell}: {where}: finger width {finger:g} um is not a multiple of 10 nm")
    low, high = rules.FINGER_RANGE
    if not low - 1e-9 <= finger <= high + 1e-9:
        raise PlanError(f"{cell}: {where}: finger width {finger:g} um is outside {low} to {high} um")
    length = device["l_um"]
    if abs(length * 1000 - round(length * 200) * 5) > 1e-6:
        raise PlanError(f"{cell}: {where}: length {length:g} um is not a multiple of 5 nm")
    if length < rules.DEVICE_MINIMUM_LENGTH[kind] - 1e-9 or length > rules.DEVICE_MAXIMUM_LENGTH:
        raise PlanError(f"{cell}: {where}: length {length:g} um is outside {rules.DEVICE_MINIMUM_LENGTH[kind]} to {rules.DEVICE_MAXIMUM_LENGTH} um")


def body(device, domains):
    domain = domains[device["domain"]]
    return domain["nmos_body"] if device["device"] == "sg13_hv_nmos" else domain["pmos_body"]


def nets_of(devices, domains):
    """Every net of the cell: terminals, bodies and isolation rings, in order of first use."""
    nets = {}
    for device in devices:
        for terminal in TERMINALS:
            nets.setdefault(device[terminal])
        nets.setdefault(body(device, domains))
        if device["device"] == "sg13_hv_nmos" and "isolation" in domains[device["domain"]]:
            nets.setdefault(domains[device["domain"]]["isolation"])
    return list(nets)


def device_current(plan, device):
    """RMS current through a device's channel: no more than the lighter of its drain and source nets, nor than it can drive.

    A net that net_current_ma does not list counts as light, so a device with one light channel net gets minimum wires.
    """
    currents = plan.get("net_current_ma", {})
    drive = device["w_um"] * rules.DRIVE_MA_PER_UM[device["device"]]
    return min(currents.get(device["drain"], 0.0), currents.get(device["source"], 0.0), drive)
