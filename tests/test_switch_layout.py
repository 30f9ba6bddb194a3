# Switch cell layouts
import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from bhips import cells
from bhips.checks import guard_ring

ROOT = Path(__file__).resolve().parents[1]
DRAW = ROOT / "bhips" / "layout" / "draw.py"
DBU = 0.001
METAL4 = (50, 0)
METAL5 = (67, 0)
VIA3 = (49, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)
TOP_METAL1_TEXT = (126, 25)
TOP_VIA2 = (133, 0)
TOP_METAL2 = (134, 0)
TOP_METAL2_TEXT = (134, 25)
# TM1.a and TM1.b of the kit's layout rules
TOP_METAL1_WIDTH = 1.64
TOP_METAL1_SPACE = 1.64

SIZES = {
    "nmos": {"device": "sg13_hv_nmos", "w_um": 12.0, "l_um": 0.45, "finger_w_um": 2.0, "current_ma": 2.0, "gate_current_ma": 0.5},
    "pmos": {"device": "sg13_hv_pmos", "w_um": 14.0, "l_um": 0.40, "finger_w_um": 2.0, "current_ma": 2.0, "gate_current_ma": 0.5},
    "isolated": {"device": "sg13_hv_nmos", "w_um": 12.0, "l_um": 0.45, "finger_w_um": 2.0, "current_ma": 2.0, "gate_current_ma": 0.5,
                 "isolated": True},
    "single": {"device": "sg13_hv_nmos", "w_um": 10.0, "l_um": 0.45, "finger_w_um": 10.0, "current_ma": 1.0, "gate_current_ma": 0.3},
}
BODY_CHECK = {"nmos": ("--nmos-body", "VSS"), "pmos": ("--pmos-well", "B"), "isolated": ("--nmos-body", "B"), "single": ("--nmos-body", "VSS")}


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
    done = subprocess.run(
        ["klayout", "-zz", "-r", str(DRAW), "-rd", f"plan={plan_path}", "-rd", f"gds={gds}"],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )
    return done, gds


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return {}
    return {shape.text.string: db.Point(shape.text.x, shape.text.y) for shape in cell.shapes(index).each() if shape.is_text()}


def under(polygons, point):
    found = [polygon.bbox().to_dtype(DBU) for polygon in polygons.each() if polygon.inside(point)]
    assert len(found) == 1, f"no single TopMetal1 shape under {point}"
    return found[0]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switches")
    result = {}
    for kind, sizes in SIZES.items():
        plan = cells.switch_plan(f"switch_{kind}", sizes)
        done, gds = draw(plan, folder)
        assert done.returncode == 0, done.stderr
        layout = db.Layout()
        layout.read(str(gds))
        result[kind] = (plan, layout, layout.top_cell(), gds)
    return result


@pytest.mark.parametrize("kind", list(SIZES))
def test_nothing_on_top_metal2(drawn, kind):
    print(f"{kind}: no TopMetal2 or TopVia2, which the stage draws")
    _, layout, cell, _ = drawn[kind]
    for layer in (TOP_VIA2, TOP_METAL2, TOP_METAL2_TEXT):
        index = layout.find_layer(*layer)
        assert index is None or cell.bbox_per_layer(index).empty() and not list(cell.shapes(index).each())


@pytest.mark.parametrize("kind", list(SIZES))
def test_every_port_on_top_metal1(drawn, kind):
    print(f"{kind}: every port labelled on TopMetal1, pins at the left end clear of the buses")
    plan, layout, cell, _ = drawn[kind]
    metal = region(layout, cell, TOP_METAL1)
    labels = texts(layout, cell, TOP_METAL1_TEXT)
    assert set(labels) == set(plan["ports"].values())
    ports = plan["ports"]

    # buses as tall as the plan, at least 2 um for the stage's TopVia2
    drain = under(metal, labels[ports["drain"]])
    source = under(metal, labels[ports["source"]])
    for bus in (drain, source):
        assert bus.height() == pytest.approx(plan["bus_height_um"])
        assert bus.height() >= 2.0 and bus.width() >= 2.0
    assert drain.left == pytest.approx(source.left)

    # pins left of the buses, the gate pin as the plan has it
    gate = under(metal, labels[ports["gate"]])
    assert [gate.width(), gate.height()] == pytest.approx(plan["gate_pin_um"])
    pins = [gate] + [under(metal, labels[ports[role]]) for role in ("body", "isolation") if role in ports]
    for pin in pins:
        print(f"  pin {pin}, bus left edge {drain.left}")
        assert pin.right + TOP_METAL1_SPACE <= drain.left + 1e-6
        assert pin.width() >= TOP_METAL1_WIDTH and pin.height() >= TOP_METAL1_WIDTH

    # TM1.a and TM1.b
    assert metal.width_check(round(TOP_METAL1_WIDTH / DBU)).is_empty()
    assert metal.space_check(round(TOP_METAL1_SPACE / DBU)).is_empty()


@pytest.mark.parametrize("kind", list(SIZES))
def test_gate_bus_and_stacks_as_planned(drawn, kind):
    print(f"{kind}: the gate bus height and a stack in every gap, as the plan has them")
    plan, layout, cell, _ = drawn[kind]
    metal = region(layout, cell, TOP_METAL1)
    labels = texts(layout, cell, TOP_METAL1_TEXT)
    gate = under(metal, labels[plan["ports"]["gate"]])
    drain = under(metal, labels[plan["ports"]["drain"]])

    # gate bus on Metal4 and Metal5, from the pin to the last stack
    for layer in (METAL4, METAL5):
        bus = [polygon for polygon in region(layout, cell, layer).each() if polygon.bbox().to_dtype(DBU).overlaps(gate)]
        assert len(bus) == 1
        inside = (db.Region(bus[0]) & db.Region(db.DBox(drain.left, -100, drain.right, 100).to_itype(DBU))).bbox().to_dtype(DBU)
        assert inside.height() == pytest.approx(plan["gate_bus_height_um"])
        assert inside.right >= drain.right - 1e-6

    # Via3 over the gate bar only in the stacks, a column each
    band = db.Region(db.DBox(drain.left, inside.bottom, drain.right, inside.top).to_itype(DBU))
    cuts = (region(layout, cell, VIA3) & band).count()
    assert cuts == plan["gate_stacks"] * plan["gate_stack_cuts"]["Via3"]

    # straps no higher than Metal3 over the fingers
    fingers = db.Region(db.DBox(drain.left, 0.0, drain.right, plan["finger_w_um"]).to_itype(DBU))
    for layer in (METAL4, METAL5):
        assert (region(layout, cell, layer) & fingers).is_empty()


@pytest.mark.parametrize("kind", list(SIZES))
def test_guard_ring_still_closed(drawn, kind):
    print(f"{kind}: the guard-ring check passes with the pins over the ring")
    _, _, _, gds = drawn[kind]
    option, net = BODY_CHECK[kind]
    problems = guard_ring.check_file(str(gds), **{option[2:].replace("-", "_"): net}, log=lambda text: None)
    assert not problems, problems


@pytest.mark.parametrize(
    "change, words",
    [
        ({"gate_stacks": 2}, "3 gate stacks drawn, the plan has 2"),
        ({"gate_stack_cuts": {"Via1": 2, "Via2": 2, "Via3": 2}}, "gate stacks reach|Via1 drawn in a gate stack"),
        ({"gate_pin_cuts": {"Via4": 1, "TopVia1": 4}}, "drawn under the gate pin"),
        ({"ring_pin_cuts": {"Via1": 3, "Via2": 3, "Via3": 3, "Via4": 3, "TopVia1": 9}}, "TopVia1 drawn under the VSS pin"),
    ],
)
def test_drawing_against_the_plan(tmp_path, change, words):
    print(f"a plan changed by {change} is not drawn")
    plan = cells.switch_plan("switch_nmos", SIZES["nmos"])
    plan.update(change)
    done, gds = draw(plan, tmp_path)
    assert done.returncode != 0
    assert any(word in done.stderr for word in words.split("|")), done.stderr
