# Draw one cell from its plan
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import klayout.db as db  # noqa: E402

from bhips.layout.capacitor import draw_capacitor  # noqa: E402
from bhips.layout.switch import draw_switch  # noqa: E402

DRAWERS = {"switch": draw_switch, "capacitor": draw_capacitor}


def main(plan_path, gds_path):
    with open(plan_path) as handle:
        plan = json.load(handle)
    print(f"draw: {plan['cell']} from {plan_path}")

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(plan["cell"])
    DRAWERS[plan["kind"]](layout, top, plan)

    # flatten so the GDS carries no PCell variants of the kit by name
    top.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())

    os.makedirs(os.path.dirname(gds_path) or ".", exist_ok=True)
    layout.write(gds_path)
    box = top.dbbox()
    print(f"draw: wrote {gds_path}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    try:
        main(plan, gds)  # noqa: F821  (set by klayout -rd)
    except Exception as error:
        print(f"draw: error: {error}", file=sys.stderr)
        sys.exit(1)
