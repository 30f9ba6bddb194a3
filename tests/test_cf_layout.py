# Drawn flying capacitor with MOS capacitors
import hashlib
import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from bhips import cells
from bhips.layout import capacitor as geometry

ROOT = Path(__file__).resolve().parents[1]
DRAW = ROOT / "bhips" / "layout" / "draw.py"
SMALL = ROOT / "tests" / "cases" / "cf_mos_small.toml"
FIRST_CELLS = ROOT / "tests" / "cases" / "first_cells.toml"
MIM_ONLY = ROOT / "tests" / "cases" / "cf_mim_only.json"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "NWell": (31, 0),
          "nBuLay": (32, 0), "MIM": (36, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0),
          "TopVia2": (133, 0), "TopMetal2": (134, 0), "pSD": (14, 0)}
ABOVE_METAL4 = ("Via4", "Metal5", "MIM", "Vmim", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")


def require_klayout():
    """Fail, never skip, when klayout or the kit's PCells are missing."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on the PATH")
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2", "libs.tech", "klayout").is_dir():
        pytest.fail("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root, "ihp-sg13g2", "libs.tech", "klayout")


def draw(plan, folder):
    plan_path = folder / f"{plan['cell']}.json"
    plan_path.write_text(json.dumps(plan))
    gds = folder / f"{plan['cell']}.gds"
    environment = dict(os.environ, KLAYOUT_PATH=str(require_klayout()))
    done = subprocess.run(["klayout", "-zz", "-r", str(DRAW), "-rd", f"plan={plan_path}", "-rd", f"gds={gds}"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    layout = db.Layout()
    layout.read(str(gds))
    return layout


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    plan = cells.capacitor_plan("bhips_cf", cells.read_sizes(SMALL)["bhips_cf"])
    print(f"cf layout: drawing {plan['units']} units over {plan['mos']['devices']} MOS capacitors")
    layout = draw(plan, tmp_path_factory.mktemp("cf_small"))
    return plan, layout, layout.top_cells()[0]


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def test_band_holds_metal1_to_metal4_only(small):
    plan, layout, top = small
    x, y = plan["mos"]["band"]["origin_um"]
    band = db.Region(db.DBox(x, y, plan["mos"]["box_um"][0], plan["mos"]["box_um"][1]).to_itype(layout.dbu))
    below = db.Region(db.DBox(x, 0, plan["mos"]["box_um"][0], y).to_itype(layout.dbu))
    print(f"cf layout: band from y {y} um, {plan['mos']['band']['devices']} devices")
    assert not (region(layout, top, "Metal4") & band).is_empty()
    for name in ABOVE_METAL4:
        assert (region(layout, top, name) & band).is_empty(), f"{name} in the band"
    # the bottom plates' Via4 and the CFT strips stay under the MIM
    assert not (region(layout, top, "Via4") & below).is_empty()


def test_arrays_of_one_unit_cell(small):
    plan, layout, top = small
    mos = plan["mos"]
    unit = layout.cell(f"{plan['cell']}_mos")
    assert unit is not None
    placed = sum(instance.size() for instance in top.each_inst() if instance.cell_index == unit.cell_index())
    arrays = [instance for instance in top.each_inst() if instance.cell_index == unit.cell_index() and instance.size() > 1]
    print(f"cf layout: {placed} unit cells in {len(arrays)} arrays, cells {sorted(cell.name for cell in layout.each_cell())}")
    assert placed == mos["devices"]
    assert arrays
    assert not any(cell.is_proxy() or cell.name in ("pmosHV", "cmim") for cell in layout.each_cell())


def test_gate_area_and_one_well(small):
    plan, layout, top = small
    mos = plan["mos"]
    gate = region(layout, top, "GatPoly") & region(layout, top, "Activ")
    well = region(layout, top, "NWell")
    gate_um2 = gate.area() * layout.dbu ** 2
    well_um2 = well.area() * layout.dbu ** 2
    print(f"cf layout: {gate_um2:.1f} um2 of gate, one well of {well_um2:.1f} um2 over {mos['footprint_um2']} um2 of unit cells")
    assert gate_um2 == pytest.approx(mos["devices"] * 500.0, rel=1e-6)
    assert well.count() == 1
    assert well_um2 == pytest.approx(mos["footprint_um2"], rel=1e-6)
    assert (region(layout, top, "Activ") - well).is_empty()
    assert region(layout, top, "nBuLay").is_empty()


def test_activ_of_the_unit_cell(small):
    plan, layout, top = small
    unit = layout.cell(f"{plan['cell']}_mos")
    activ = db.Region(unit.begin_shapes_rec(layout.find_layer(*LAYERS["Activ"]))).merged().area() * layout.dbu ** 2
    width, height = geometry.UNIT_CELL_UM
    print(f"cf layout: the unit cell's Activ {activ:.2f} um2, {activ / (width * height):.4f} of it")
    assert activ == pytest.approx(plan["mos"]["unit"]["activ_um2"], abs=1e-3)
    assert activ / (width * height) < 0.64

    # the cuts the plan counts on, each net's apart by the metal over them
    metal2 = {net: db.Region(db.DBox(0, low, width, high).to_itype(layout.dbu))
              for net, (low, high) in (("CFT", geometry.METAL2_CFT), ("CFB", geometry.METAL2_CFB))}
    for name, layer in (("via1_cuts", (19, 0)), ("via2_cuts", (29, 0))):
        cuts = db.Region(unit.begin_shapes_rec(layout.find_layer(*layer)))
        drawn = {net: cuts.inside(box).count() for net, box in metal2.items()}
        print(f"cf layout: {name} drawn {drawn}, planned {plan['mos']['unit'][name]}")
        assert drawn == plan["mos"]["unit"][name]


def test_ports_labelled_on_their_metal(small):
    plan, layout, top = small
    for name, layer, metal in (("CFT", (126, 25), "TopMetal1"), ("CFB", (67, 25), "Metal5")):
        labels = [shape.text for shape in top.shapes(layout.layer(*layer)).each() if shape.is_text()]
        assert [label.string for label in labels] == [name]
        point = db.Region(db.Box(labels[0].x - 1, labels[0].y - 1, labels[0].x + 1, labels[0].y + 1))
        assert not (region(layout, top, metal) & point).is_empty(), f"{name} is off {metal}"


def test_mim_only_cell_unchanged(tmp_path):
    plan = cells.capacitor_plan("bhips_cf", cells.read_sizes(FIRST_CELLS)["bhips_cf"])
    layout = draw(plan, tmp_path)
    top = layout.top_cells()[0]
    reference = json.loads(MIM_ONLY.read_text())
    box = top.dbbox()
    assert [round(value, 3) for value in (box.left, box.bottom, box.right, box.top)] == reference["box_um"]
    assert len(list(layout.each_cell())) == 1
    drawn = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = sorted(str(shape) for shape in top.shapes(index).each())
        drawn[f"{info.layer}/{info.datatype}"] = {"shapes": len(shapes), "sha256": hashlib.sha256("\n".join(shapes).encode()).hexdigest()}
    print(f"cf layout: MIM only, {sum(entry['shapes'] for entry in drawn.values())} shapes on {len(drawn)} layers")
    assert drawn == reference["layers"]
