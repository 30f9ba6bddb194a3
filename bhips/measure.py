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
# C_F with MOS capacitors: the plates 1.65 V apart, then moved by VDD/2 for their charge into the substrate
VCF_V = 1.65
SWING_DELAY_NS = 0.1
SWING_RAMP_NS = 1.0
SWING_HOLD_NS = 1.0
SWING_STEP_PS = 10
NWELL = (31, 0)
# the switching frequency of the drawn MIM over MOS point, where the MOS part's series resistance is read
ESR_FREQUENCY_HZ = 60e6
CF_DATA_COMMAND = "make measure"
TIMEOUT_S = 120
# ngspice reads the kit's MOS subcircuit again for each of the 4,000 fingers of an extracted C_F
CF_TIMEOUT_S = 900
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


def run_deck(deck, folder, timeout=TIMEOUT_S):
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
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran over {timeout} s in {folder}") from None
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


def well_geometry(gds, cell):
    """Area in um2 and perimeter in um of the merged n-well of a layout's cell."""
    import klayout.db as db

    if not Path(gds).is_file():
        raise MeasureError(f"{gds}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise MeasureError(f"{gds}: cannot read as GDS ({str(error).splitlines()[0]})") from None
    top = layout.cell(cell)
    index = layout.find_layer(*NWELL)
    if top is None or index is None:
        raise MeasureError(f"{gds}: no cell {cell} with an n-well")
    region = db.Region(top.begin_shapes_rec(index)).merged()
    scale = layout.dbu
    return {"area_um2": round(region.area() * scale * scale, 3), "perimeter_um": round(region.perimeter() * scale, 3), "wells": region.count()}


def render(name, **values):
    models, _ = kit_paths()
    environment = jinja2.Environment(loader=jinja2.PackageLoader("bhips", "templates"), undefined=jinja2.StrictUndefined)
    return environment.get_template(name).render(models=models, **values)


def merged_netlist(netlist, target, drop):
    """The netlist without the instances of the models in drop, and with the pieces that its wire
    resistors join merged into one node each, named after its port or ground. Returns the number of
    instances taken out."""
    from bhips.checks.cf_wells import WIRE_LIMIT_OHM, Failure, Nets, value

    lines = Path(netlist).read_text().splitlines()
    nets, ports, kept, removed = Nets(), set(), [], 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports.update(words[2:])
        if set(words[1:]) & set(drop):
            removed += 1
            continue
        if words[0][:1].upper() == "R" and len(words) == 4:
            try:
                ohms = value(words[3], number)
            except Failure as failure:
                raise MeasureError(f"{netlist}: {failure}") from None
            if ohms < WIRE_LIMIT_OHM:
                nets.join(words[1], words[2])
                continue
        kept.append(words)

    names = {nets.find(node): node for node in list(nets.parent) if node in ports or node == "0"}

    def name(node):
        return names.get(nets.find(node), nets.find(node)) if node in nets.parent else node

    written = []
    for words in kept:
        first = words[0][:1].upper()
        if first in ("R", "C") and len(words) == 4:
            ends = [name(node) for node in words[1:3]]
            if ends[0] == ends[1]:
                continue
            words = [words[0], *ends, words[3]]
        elif first == "X":
            words = [words[0], *(name(word) if "=" not in word and index < len(words) - 1 else word for index, word in enumerate(words[1:], 1))]
        written.append(" ".join(words))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(written) + "\n")
    return removed


def measure_flying(plan, view, netlist, gds, corner, folder):
    """C_F small-signal at V_CF 1.65 V, and each plate's charge into the substrate over a move of VDD/2
    at that V_CF, over the move, with the drawn n-well's junction from the kit's ddnwpsub."""
    if not Path(netlist).is_file():
        raise MeasureError(f"{netlist}: no such netlist")
    well = well_geometry(gds, plan["cell"])
    folder = Path(folder)
    common = {"plan": plan, "view": view, "corner": corner, "vcf": VCF_V}
    output = run_deck(render("capacitor_mos.sp.j2", netlist=Path(netlist).resolve(), frequency=FREQUENCY_HZ, **common), folder / "cf",
                      timeout=CF_TIMEOUT_S)
    figures = {"c_f_pf": parse(output, "c_f_pf")}
    # With V_CF held the capacitors carry no charge to the substrate, and once the plates have settled
    # the wires' resistance moves none either, so this run holds neither: the kit's MOS subcircuit
    # takes ngspice about 30 ms an instance to read, and an rc extraction holds 360,000 resistors.
    bare = folder / "bare.spice"
    if not merged_netlist(netlist, bare, ("sg13_hv_pmos", "cap_cmim")):
        raise MeasureError(f"{netlist}: no sg13_hv_pmos or cap_cmim")
    output = run_deck(render("capacitor_substrate.sp.j2", netlist=bare.resolve(), well=well, swing=round(corner["vdd"] / 2, 6),
                             delay_ns=SWING_DELAY_NS, ramp_ns=SWING_RAMP_NS, hold_ns=SWING_HOLD_NS, step_ps=SWING_STEP_PS, **common),
                      folder / "substrate", timeout=CF_TIMEOUT_S)
    figures.update({name: parse(output, name) for name in ("junction_pf", "bottom_pf")})
    if figures["c_f_pf"] <= 0:
        raise MeasureError(f"{plan['cell']}: C_F of {figures['c_f_pf']} pF")
    figures["junction_fraction"] = figures["junction_pf"] / figures["c_f_pf"]
    figures["bottom_fraction"] = figures["bottom_pf"] / figures["c_f_pf"]
    return figures, well


def mos_series_resistance(plan, view, netlist, corner, folder, shorted=False):
    """Real part of the MOS part's impedance at the switching frequency, the MIM units taken out of the
    netlist, and the MOS part's capacitance there. With shorted, the pieces that the extracted netlist's
    wire resistors join are one node each, which leaves the devices' own series resistance."""
    if not Path(netlist).is_file():
        raise MeasureError(f"{netlist}: no such netlist")
    folder = Path(folder)
    mos_only = folder.parent / f"{folder.name}-mos.spice"
    if shorted:
        if not merged_netlist(netlist, mos_only, ("cap_cmim",)):
            raise MeasureError(f"{netlist}: no cap_cmim to take out")
    else:
        lines = Path(netlist).read_text().splitlines()
        kept = [line for line in lines if "cap_cmim" not in line.split()]
        if len(kept) == len(lines):
            raise MeasureError(f"{netlist}: no cap_cmim to take out")
        mos_only.parent.mkdir(parents=True, exist_ok=True)
        mos_only.write_text("\n".join(kept) + "\n")
    text = render("capacitor_esr.sp.j2", plan=plan, view=view, netlist=mos_only.resolve(), corner=corner, vcf=VCF_V, frequency=ESR_FREQUENCY_HZ)
    output = run_deck(text, folder, timeout=CF_TIMEOUT_S)
    return {name: parse(output, name) for name in ("esr_ohm", "mos_pf")}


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
            if plan.get("mos"):
                figures, _ = measure_flying(plan, view, netlist, Path(build, "gds", f"{cell}.gds"), corner, folder)
                rows += [{"cell": cell, "view": view, "corner": corner_name, "figure": name, "value": value} for name, value in figures.items()]
                continue
            name, value = measure(plan, view, netlist, corner, folder)
            rows.append({"cell": cell, "view": view, "corner": corner_name, "figure": name, "value": value})
    if not rows:
        raise MeasureError(f"no cell plans in {build}/layout")
    return rows


def write_flying_data(build, out, sizes, corner_names=("tt", "ss", "ff"), cell="bhips_cf"):
    """C_F and the junction fraction of the extracted MIM over MOS cell at every corner, for the sizing."""
    build = Path(build)
    plan_path = build / "layout" / f"{cell}.json"
    if not plan_path.is_file():
        raise MeasureError(f"{plan_path}: no plan; run make gds-cf")
    plan = json.loads(plan_path.read_text())
    if not plan.get("mos"):
        raise MeasureError(f"{plan_path}: {cell} has no MOS capacitors")
    netlist = build / "extracted" / f"{cell}.spice"
    gds = build / "gds" / f"{cell}.gds"
    every = corners()
    result = {}
    well = None
    for name in corner_names:
        print(f"measure: {cell} extracted at {name}, V_CF {VCF_V} V")
        figures, well = measure_flying(plan, "extracted", netlist, gds, every[name], build / "measure" / f"{cell}-flying-{name}")
        result[name] = {key: round(value, 6) for key, value in figures.items()}
        print(f"measure:   C_F {figures['c_f_pf']:.2f} pF, CFT to substrate {figures['junction_pf']:.3f} pF "
              f"({100 * figures['junction_fraction']:.3f} %), CFB to substrate {figures['bottom_pf']:.3f} pF")
    # the MOS part's wiring: the extracted series resistance less that of the same netlist with its wires shorted
    series = {}
    for name, shorted in (("extracted", False), ("shorted", True)):
        series[name] = mos_series_resistance(plan, "extracted", netlist, every["tt"], build / "measure" / f"{cell}-series-{name}", shorted)
    wiring = {"frequency_mhz": ESR_FREQUENCY_HZ / 1e6, "corner": "tt",
              "extracted_ohm": round(series["extracted"]["esr_ohm"], 6), "wires_shorted_ohm": round(series["shorted"]["esr_ohm"], 6),
              "wiring_ohm": round(series["extracted"]["esr_ohm"] - series["shorted"]["esr_ohm"], 6),
              "estimate_ohm": plan["mos"]["wiring_ohm"]["total"]}
    print(f"measure:   MOS part's series resistance at {wiring['frequency_mhz']:g} MHz, tt: {wiring['extracted_ohm']:.4f} Ohm extracted, "
          f"{wiring['wires_shorted_ohm']:.4f} Ohm with the wires shorted, wiring {wiring['wiring_ohm']:.4f} Ohm "
          f"against the plan's estimate {wiring['estimate_ohm']:.4f} Ohm")
    data = {
        "generator": "bhips/measure.py",
        "command": CF_DATA_COMMAND,
        "note": "Generated by make measure from the extracted bhips_cf of the sizes file below. Do not edit; run the command to remake it.",
        "kit": "ihp-sg13g2",
        "sizes": str(sizes),
        "cell": {"units": plan["units"], "unit_um": plan["unit_um"], "mos_um2": plan["mos"]["mos_um2"], "devices": plan["mos"]["devices"],
                 "gate_um2": plan["mos"]["gate_um2"], "well": well},
        "methods": {
            "c_f_pf": f"small-signal AC at {FREQUENCY_HZ / 1e6:g} MHz of the extracted cell with the top plate {VCF_V} V above the bottom plate, "
                      "the bottom plate's current over 2 pi f",
            "junction_pf": f"the plates {VCF_V} V apart and both moved by VDD/2 of the corner in {SWING_RAMP_NS:g} ns, held {SWING_HOLD_NS:g} ns, "
                           "the top plate's charge over the move; the drawn n-well's junction is the kit's ddnwpsub at its area and perimeter, "
                           "which Magic does not extract, and the rest is the extracted wiring's",
            "bottom_pf": "the bottom plate's charge over the same move",
            "junction_fraction": "junction_pf over c_f_pf",
            "bottom_fraction": "bottom_pf over c_f_pf",
            "mos_series": f"the real part of the impedance of the extracted cell without its cap_cmim units at {ESR_FREQUENCY_HZ / 1e6:g} MHz and tt, "
                          "top plate at V_CF, as extracted and with every wire resistor shorted; wiring_ohm is the difference, estimate_ohm "
                          "the plan's grid estimate from sheet and cut resistances",
        },
        "vcf_v": VCF_V,
        "corners": result,
        "mos_series": wiring,
    }
    Path(out).write_text(json.dumps(data, indent=2) + "\n")
    print(f"measure: wrote {out}")
    return data
