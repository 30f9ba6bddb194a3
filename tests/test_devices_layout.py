# Device list cells
import copy
import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from bhips.layout import netlist
from bhips.layout.plan import PlanError, check_plan

ROOT = Path(__file__).resolve().parents[1]
PLAN = ROOT / "tests" / "cases" / "devices_plan.json"
DRAW = ROOT / "bhips" / "layout" / "draw.py"
ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL3_TEXT = (30, 25)


def require_klayout():
    """Fail, never skip, when klayout or the kit's PCells are missing."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on the PATH")
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2", "libs.tech", "klayout").is_dir():
        pytest.fail("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root, "ihp-sg13g2", "libs.tech", "klayout")


def draw(plan_path, gds_path):
    environment = dict(os.environ, KLAYOUT_PATH=str(require_klayout()))
    return subprocess.run(
        ["klayout", "-zz", "-r", str(DRAW), "-rd", f"plan={plan_path}", "-rd", f"gds={gds_path}"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
    )


def plan():
    return json.loads(PLAN.read_text())


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    print(f"drawing {PLAN.name}")
    gds = tmp_path_factory.mktemp("devices") / "devices.gds"
    done = draw(PLAN, gds)
    print(done.stdout.strip())
    assert done.returncode == 0, done.stderr
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def region(layout, layer):
    index = layout.find_layer(*layer)
    return db.Region(layout.top_cell().begin_shapes_rec(index)) if index is not None else db.Region()


def test_every_finger_drawn(drawn):
    print("one channel for every finger, and the plan's total width")
    devices = plan()["devices"]
    channels = (region(drawn, GATPOLY) & region(drawn, ACTIV)).merged()
    assert channels.count() == sum(device["fingers"] for device in devices)
    width = sum(polygon.bbox().height() for polygon in channels.each()) * drawn.dbu
    assert width == pytest.approx(sum(device["w_um"] for device in devices), abs=0.01)


def test_every_port_labelled(drawn):
    print("one Metal3 label for every port")
    index = drawn.find_layer(*METAL3_TEXT)
    texts = [shape.text_string for shape in drawn.top_cell().shapes(index).each() if shape.is_text()]
    assert sorted(texts) == sorted(plan()["ports"])


def test_schematic_lists_every_device():
    print("schematic: the ports in order and a line for each device with its body")
    text = netlist.schematic(check_plan(plan()), "test")
    assert ".subckt bhips_devices_test PWM_A PWM_B EN SW CFT CFB GP1 GN1 GP2 GN2 VDD VSS" in text
    assert "Xdriver_p2_p GP2 p2_pre CFT CFT sg13_hv_pmos w=600.0u l=0.4u ng=60 m=1" in text
    assert "Xsense_n sense SW CFB CFB sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1" in text
    assert sum(line.startswith("X") for line in text.splitlines()) == len(plan()["devices"])


def broken(change):
    changed = copy.deepcopy(plan())
    change(changed)
    return changed


@pytest.mark.parametrize(
    "changed, words",
    [
        (broken(lambda p: p["devices"][0].update(domain="core")), "unknown domain 'core'"),
        (broken(lambda p: p["devices"][1].pop("source")), "device input_a_p has no source"),
        (broken(lambda p: p["devices"][2].update(w_um=2.005)), "multiple of 10 nm"),
        (broken(lambda p: p["devices"][3].update(l_um=0.4)), "outside 0.45"),
        (broken(lambda p: p["ports"].append("SPARE")), "port SPARE is on no device"),
        (broken(lambda p: p["domains"]["flying"].pop("isolation")), "both put NMOS in the substrate"),
        (broken(lambda p: p["net_current_ma"].update(GP2=-1.0)), "positive"),
    ],
)
def test_bad_plan_refused(changed, words):
    print(f"refused: {words}")
    with pytest.raises(PlanError, match=words):
        check_plan(changed)


@pytest.mark.parametrize(
    "text, words",
    [
        (None, "no such plan"),
        ('{"cell": "bhips_driver", "kind": ', "not valid JSON"),
        (json.dumps(broken(lambda p: p["devices"][0].update(domain="core"))), "unknown domain 'core'"),
        (json.dumps(broken(lambda p: p["devices"][5].pop("gate"))), "has no gate"),
    ],
)
def test_bad_plan_fails_to_draw(tmp_path, text, words):
    print(f"drawer refuses: {words}")
    plan_path = tmp_path / "plan.json"
    if text is not None:
        plan_path.write_text(text)
    gds = tmp_path / "out.gds"
    done = draw(plan_path, gds)
    assert done.returncode != 0
    assert words in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert not gds.exists()
