# Cell measurements in ngspice
import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import jinja2

from bhips.cells import PORT_ORDER
from bhips.errors import BhipsError

PROBE_V = 0.05
FREQUENCY_HZ = 1e6
TIMEOUT_S = 120
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(BhipsError, RuntimeError):
    pass


def corners(limits_path="signoff/bhips.limits.toml"):
    data = tomllib.loads(Path(limits_path).read_text())
    return {corner["name"]: corner for corner in data["corner"]}


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise MeasureError("PDK_ROOT does not hold ihp-sg13g2")
    ngspice = Path(root, "ihp-sg13g2", "libs.tech", "ngspice")
    return ngspice / "models", ngspice / ".spiceinit"


def parse(text, name):
    """The value printed as 'name = value'; anything else fails."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"expected one line '{name} = number' in the ngspice output, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    return value


def run_deck(deck, folder):
    """Run one deck in its own folder, one thread, and return its output."""
    models, spiceinit = kit_paths()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran over {TIMEOUT_S} s in {folder}") from None
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*Error", done.stdout + done.stderr, re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"ngspice failed in {folder}; see run.log")
    return done.stdout


def switch_nodes(plan):
    nodes = {"drain": "drain", "gate": "gate", "source": "source", "body": "0", "isolation": "isolation"}
    if plan["device"] == "sg13_hv_pmos":
        nodes["body"] = "source"
    return nodes


def deck(plan, view, netlist, corner):
    models, _ = kit_paths()
    environment = jinja2.Environment(loader=jinja2.PackageLoader("bhips", "templates"), undefined=jinja2.StrictUndefined)
    common = {"plan": plan, "view": view, "netlist": Path(netlist).resolve(), "corner": corner, "models": models}
    if plan["kind"] == "switch":
        roles = [role for role in PORT_ORDER if role in plan["ports"]]
        template = environment.get_template("switch_ron.sp.j2")
        return template.render(**common, roles=roles, nodes=switch_nodes(plan), probe=PROBE_V), "ron_ohm"
    template = environment.get_template("capacitor_ac.sp.j2")
    return template.render(**common, frequency=FREQUENCY_HZ), "c_pf"


def measure(plan, view, netlist, corner, folder):
    if not Path(netlist).is_file():
        raise MeasureError(f"{netlist}: no such netlist")
    text, name = deck(plan, view, netlist, corner)
    return name, parse(run_deck(text, folder), name)


def measure_cells(build="build", corner_name="tt"):
    corner = corners()[corner_name]
    rows = []
    for plan_path in sorted(Path(build, "layout").glob("*.json")):
        plan = json.loads(plan_path.read_text())
        cell = plan["cell"]
        if plan["kind"] not in ("switch", "capacitor"):
            print(f"measure: {cell} is measured by its own bench, not here")
            continue
        for view, netlist in (("schematic", Path(build, "spice", f"{cell}.spice")), ("extracted", Path(build, "extracted", f"{cell}.spice"))):
            folder = Path(build, "measure", f"{cell}-{view}-{corner_name}")
            print(f"measure: {cell} {view} at {corner_name}")
            name, value = measure(plan, view, netlist, corner, folder)
            rows.append({"cell": cell, "view": view, "corner": corner_name, "figure": name, "value": value})
    if not rows:
        raise MeasureError(f"no cell plans in {build}/layout")
    return rows
