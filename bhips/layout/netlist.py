# Schematic of a device list cell
import argparse
import sys
from pathlib import Path

import jinja2

from bhips.errors import BhipsError
from bhips.layout import rules
from bhips.layout.plan import body, read_plan, segments


def schematic(plan, source):
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("bhips", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    devices = []
    for device in plan["devices"]:
        entry = {**device, "body": body(device, plan["domains"]), "w_um": round(device["w_um"], 3), "l_um": round(device["l_um"], 3)}
        if device["device"] in rules.RESISTOR_KINDS:
            entry["chain"] = segments(device)
        devices.append(entry)
    return environment.get_template("devices.spice.j2").render(plan=plan, devices=devices, source=source)


def write_schematic(plan_path, spice_path):
    plan = read_plan(plan_path)
    spice_path = Path(spice_path)
    spice_path.parent.mkdir(parents=True, exist_ok=True)
    spice_path.write_text(schematic(plan, plan_path))
    print(f"netlist: {plan['cell']}, {len(plan['devices'])} devices -> {spice_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bhips.layout.netlist", description="Write the schematic of a device list plan.")
    parser.add_argument("plan", help="plan in JSON, kind devices")
    parser.add_argument("spice", help="schematic to write")
    arguments = parser.parse_args(argv)
    try:
        write_schematic(arguments.plan, arguments.spice)
    except BhipsError as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
