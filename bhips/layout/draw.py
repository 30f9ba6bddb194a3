# Draw one cell from its plan
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import klayout.db as db  # noqa: E402

from bhips.layout.capacitor import draw_capacitor  # noqa: E402
from bhips.layout.decap import draw_decap  # noqa: E402
from bhips.layout.devices import draw_devices  # noqa: E402
from bhips.layout.resistor import draw_divider  # noqa: E402
from bhips.layout.stage import draw_stage  # noqa: E402
from bhips.layout.switch import draw_switch  # noqa: E402

DRAWERS = {"switch": draw_switch, "capacitor": draw_capacitor, "devices": draw_devices, "divider": draw_divider, "decap": draw_decap,
           "stage": draw_stage}


def read(plan_path):
    if not os.path.isfile(plan_path):
        raise ValueError(f"{plan_path}: no such plan")
    try:
        with open(plan_path) as handle:
            plan = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{plan_path}: not valid JSON ({error})") from None
    if not isinstance(plan, dict) or not isinstance(plan.get("cell"), str):
        raise ValueError(f"{plan_path}: no cell name")
    if plan.get("kind") not in DRAWERS:
        raise ValueError(f"{plan_path}: kind must be one of {sorted(DRAWERS)}, not {plan.get('kind')!r}")
    return plan


def main(plan_path, gds_path):
    plan = read(plan_path)
    print(f"draw: {plan['cell']} from {plan_path}")

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(plan["cell"])
    if plan["kind"] == "stage":
        # the stage places the drawn cells, which keep their names, and writes its routes into its plan
        routes = DRAWERS["stage"](layout, top, plan, os.path.dirname(gds_path) or ".")
        decap = routes.placed["xdec"].box
        plan["decap_box_um"] = [round(value, 4) for value in (decap.left, decap.bottom, decap.right, decap.top)]

        # flatten, because the kit's deck counts the MIM of a placed cell twice against MIM.gR;
        # the cells' own port labels go first, so only the stage's pins stay labelled
        for cell in layout.each_cell():
            if cell.cell_index() == top.cell_index():
                continue
            for index in layout.layer_indexes():
                texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
                for shape in texts:
                    cell.shapes(index).erase(shape)
        top.flatten(True)
        for cell in list(layout.each_cell()):
            if cell.cell_index() != top.cell_index():
                layout.delete_cell(cell.cell_index())
        plan["routes"] = []
        for net, entry in sorted(routes.board.routes.items()):
            currents = plan["nets"][net]
            plan["routes"].append({"net": net, "current_ma": currents["rms_ma"], "peak_ma": currents["peak_ma"], **entry})
        with open(plan_path, "w") as handle:
            json.dump(plan, handle, indent=2)
            handle.write("\n")
    elif plan.get("mos"):
        # the MOS arrays stay arrays of their unit cell, for quick checks and extraction; only the
        # kit's PCells are drawn into the cells that place them
        DRAWERS[plan["kind"]](layout, top, plan)
        for cell in list(layout.each_cell()):
            for instance in list(cell.each_inst()):
                if instance.cell.is_proxy():
                    instance.flatten()
        for cell in list(layout.each_cell()):
            if cell.is_proxy():
                layout.delete_cell(cell.cell_index())
    else:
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
