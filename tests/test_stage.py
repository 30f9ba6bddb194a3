# Stage plan and router tests
import json
import re
import shutil
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from bhips import stage
from bhips.current import LIMITS_PATH, Limits
from bhips.layout import stage as router
from bhips.layout.shapes import LAYERS
from bhips.stage import StageError

CASES = Path(__file__).resolve().parent / "cases"
RECORD = CASES / "stage_record.json"
SUBCIRCUIT = re.compile(r"^\.subckt (\S+)[^\n]*\n.*?^\.ends", re.MULTILINE | re.IGNORECASE | re.DOTALL)

# pytest.raises that saw nothing raises this
NOT_RAISED = pytest.fail.Exception

# nets of each instance in its cell's own port order (tests/cases/stage_cells.spice), by hand
EXPECTED_LINES = {
    "xp1": "GP1 CFT VDD VDD bhips_psw",
    "xp2": "SW GP2 CFT CFT bhips_psw_inner",
    "xn2": "CFT CFB CFB GN2 SW bhips_nsw_iso",
    "xn1": "CFB GN1 VSS VSS bhips_nsw",
    "xcf": "CFB CFT bhips_cf",
    "xdrv": "VSS VDD GN2 GP2 GN1 GP1 CFB CFT SW EN PWM_B PWM_A bhips_driver",
    "xdiv": "VREF VDD VSS bhips_divider",
    "xpre": "VDD VSS EN KEEP VREF CFT CFB bhips_precharge",
    "xdec": "VSS VDD bhips_decap",
}

# net currents of tests/cases/stage_record.json and the driver's plan, by hand. A gate's peak takes its
# RMS as two pulses a period, each as long as the 150 ps turn-off, at 450 MHz, so the peak is the RMS
# over sqrt(2 x 450 MHz x 150 ps) = 0.36742 (20.4 / 0.36742 = 55.522 mA for GP1).
EXPECTED_CURRENTS = {
    "VDD": (30.0, 88.0),
    "VSS": (28.0, 86.0),
    "SW": (60.0, 90.0),
    "CFT": (35.0, 90.0),
    "CFB": (28.0, 90.0),
    "GP1": (20.4, 55.522),
    "GP2": (24.1, 65.592),
    "GN1": (8.1, 22.045),
    "GN2": (13.4, 36.47),
}


def listed_miss(reason, raises=AssertionError):
    return pytest.mark.xfail(strict=True, raises=raises, reason=reason)


# small build folder
def write_build(folder, record=None, cells=None, plans=None):
    """A build folder with the stage record, the cell schematics and the cell plans of tests/cases."""
    spice = folder / "spice"
    layout = folder / "layout"
    spice.mkdir(parents=True)
    layout.mkdir(parents=True)

    text = (CASES / "stage_cells.spice").read_text()
    headers = {match.group(1): match.group(0) for match in SUBCIRCUIT.finditer(text)}
    headers.update(cells or {})
    for name, body in headers.items():
        (spice / f"{name}.spice").write_text(f"* {name}\n{body}\n")

    block_plans = json.loads((CASES / "stage_plans.json").read_text())
    block_plans.pop("note")
    block_plans.update(plans or {})
    for name, cell_plan in block_plans.items():
        if cell_plan is not None:
            (layout / f"{name}.json").write_text(json.dumps(cell_plan))

    path = folder / "stage.json"
    if record is None:
        shutil.copy(RECORD, path)
    else:
        path.write_text(record if isinstance(record, str) else json.dumps(record))
    return path


def record_data():
    return json.loads(RECORD.read_text())


# plan and schematic
def test_plan_port_order_and_schematic(tmp_path):
    print("stage plan from tests/cases: every instance's nets in its cell's own port order")
    path = write_build(tmp_path)
    plan = stage.write_views(path, tmp_path)

    names = [instance["name"] for instance in plan["instances"]]
    assert names == ["xp1", "xp2", "xn2", "xn1", "xcf", "xdrv", "xdiv", "xpre", "xdec"]
    for instance in plan["instances"]:
        nets = " ".join(instance["pins"][port] for port in instance["order"])
        print(f"  {instance['name']}: {' '.join(instance['order'])} -> {nets}")
        assert f"{nets} {instance['cell']}" == EXPECTED_LINES[instance["name"]]

    text = (tmp_path / "spice" / "bhips_stage.spice").read_text()
    print(text)
    lines = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0] == [".subckt", "bhips_stage", "VDD", "VSS", "SW", "PWM_A", "PWM_B", "EN", "VREF", "CFT", "CFB", "KEEP"]
    assert lines[-1] == [".ends"]
    body = lines[1:-1]
    assert len(body) == len(EXPECTED_LINES)
    for name, expected in EXPECTED_LINES.items():
        found = [words for words in body if words[0] == name]
        assert len(found) == 1, f"{name}: {len(found)} lines"
        assert " ".join(found[0][1:]) == expected

    written = json.loads((tmp_path / "layout" / "bhips_stage.json").read_text())
    assert written["cell"] == "bhips_stage" and written["kind"] == "stage"


def test_plan_net_currents(tmp_path):
    print("stage plan: switch RMS and peak, the largest inductor RMS and peak, the driver's gate RMS and peak")
    plan = stage.plan(write_build(tmp_path), tmp_path)
    for net, (rms, peak) in EXPECTED_CURRENTS.items():
        entry = plan["nets"][net]
        print(f"  {net}: {entry['rms_ma']} mA RMS, {entry['peak_ma']} mA peak, expected {rms} and {peak}")
        assert entry["rms_ma"] == pytest.approx(rms, abs=1e-9)
        assert entry["peak_ma"] == pytest.approx(peak, abs=1e-9)
    for net in ("PWM_A", "PWM_B", "EN", "KEEP", "VREF"):
        assert plan["nets"][net] == {"rms_ma": 0.5, "peak_ma": 0.5}
    assert plan["switches"]["N2"] == {"cell": "bhips_nsw_iso", "channel_ohm": 4.5, "wiring_budget_ohm": 0.45, "rms_ma": 25.0, "peak_ma": 89.0}
    driver = next(instance for instance in plan["instances"] if instance["name"] == "xdrv")
    assert driver["net_current_ma"]["CFT"] == 27.6


def test_plan_net_currents_swapped(tmp_path):
    print("stage plan with the RMS of P1 and P2, and of N1 and N2, swapped: CFT and CFB take the other side")
    record = record_data()
    switches = record["switches"]
    switches["P1"]["rms_ma"], switches["P2"]["rms_ma"] = switches["P2"]["rms_ma"], switches["P1"]["rms_ma"]
    switches["N1"]["rms_ma"], switches["N2"]["rms_ma"] = switches["N2"]["rms_ma"], switches["N1"]["rms_ma"]
    record["operating"] = {"ss": record["operating"]["ss"], "tt": record["operating"]["tt"]}
    nets = stage.plan(write_build(tmp_path, record=record), tmp_path)["nets"]
    found = {net: nets[net]["rms_ma"] for net in ("VDD", "VSS", "SW", "CFT", "CFB")}
    print(f"  {found}")
    assert found == {"VDD": 35.0, "VSS": 25.0, "SW": 60.0, "CFT": 35.0, "CFB": 28.0}
    assert nets["SW"]["peak_ma"] == 90.0


def test_cell_without_subcircuit(tmp_path):
    print("a capacitor schematic that holds another subcircuit")
    path = write_build(tmp_path, cells={"bhips_cf": ".subckt bhips_cf_unit CFT CFB\n.ends"})
    with pytest.raises(StageError, match="no subcircuit bhips_cf"):
        stage.plan(path, tmp_path)


def test_cell_without_schematic(tmp_path):
    print("no schematic of the divider")
    path = write_build(tmp_path)
    (tmp_path / "spice" / "bhips_divider.spice").unlink()
    with pytest.raises(StageError, match="no schematic of bhips_divider"):
        stage.plan(path, tmp_path)


def test_port_without_net(tmp_path):
    print("a driver schematic with a port that the stage does not wire")
    path = write_build(tmp_path, cells={"bhips_driver": ".subckt bhips_driver VSS VDD GN2 GP2 GN1 GP1 CFB CFT SW EN PWM_B PWM_A TEST\n.ends"})
    with pytest.raises(StageError, match="TEST"):
        stage.plan(path, tmp_path)


def test_cell_without_wired_port(tmp_path):
    print("a driver schematic without GP1, which the stage wires to P1's gate")
    path = write_build(tmp_path, cells={"bhips_driver": ".subckt bhips_driver VSS VDD GN2 GP2 GN1 CFB CFT SW EN PWM_B PWM_A\n.ends"})
    with pytest.raises(StageError, match="no ports GP1"):
        stage.plan(path, tmp_path)


def test_subcircuit_on_two_lines(tmp_path):
    print("a driver header continued on a + line")
    path = write_build(tmp_path, cells={"bhips_driver": ".subckt bhips_driver VSS VDD GN2 GP2 GN1 GP1\n+ CFB CFT SW EN PWM_B PWM_A\n.ends"})
    plan = stage.plan(path, tmp_path)
    driver = next(instance for instance in plan["instances"] if instance["name"] == "xdrv")
    print(f"  ports read: {' '.join(driver['order'])}")
    assert " ".join(driver["order"]) == "VSS VDD GN2 GP2 GN1 GP1 CFB CFT SW EN PWM_B PWM_A"


def test_missing_driver_plan(tmp_path):
    print("no plan of the driver")
    path = write_build(tmp_path, plans={"bhips_driver": None})
    with pytest.raises(StageError, match="bhips_driver.json"):
        stage.plan(path, tmp_path)


def test_driver_plan_without_gate_current(tmp_path):
    print("a driver plan without the current of GN2")
    plans = json.loads((CASES / "stage_plans.json").read_text())
    del plans["bhips_driver"]["net_current_ma"]["GN2"]
    path = write_build(tmp_path, plans={"bhips_driver": plans["bhips_driver"]})
    with pytest.raises(StageError, match="GN2"):
        stage.plan(path, tmp_path)


def test_missing_record(tmp_path):
    print("no stage record")
    path = write_build(tmp_path)
    path.unlink()
    with pytest.raises(StageError, match="no stage record"):
        stage.plan(path, tmp_path)


def test_garbled_record(tmp_path):
    print("a stage record cut off in the middle")
    path = write_build(tmp_path, record=(CASES / "stage_garbled.json").read_text())
    with pytest.raises(StageError, match="not valid JSON"):
        stage.plan(path, tmp_path)


def test_switch_missing_from_record(tmp_path):
    print("a stage record without N1")
    record = record_data()
    del record["switches"]["N1"]
    with pytest.raises(StageError, match="no switches"):
        stage.plan(write_build(tmp_path, record=record), tmp_path)


def garble(change):
    record = record_data()
    change(record)
    return record


# each change and the words the error must name
GARBLED = {
    "switches as a list": (lambda record: record.update(switches=list(record["switches"].values())), "no switches"),
    "RMS as text": (lambda record: record["switches"]["P2"].update(rms_ma="35 mA"), "rms_ma for P2"),
    "no inductor peak": (lambda record: record["operating"]["ss"]["1.2"].pop("peak_ma"), "peak_ma for ss 1.2"),
    "no channel resistance": (lambda record: record["switches"]["N2"].pop("channel_ohm"), "channel_ohm for N2"),
    "no switching point": (lambda record: record.pop("point"), "frequency_mhz"),
    "frequency as text": (lambda record: record["point"].update(frequency_mhz="450 MHz"), "frequency_mhz"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_fields(tmp_path, case):
    print(f"a stage record with {case}")
    change, words = GARBLED[case]
    with pytest.raises(StageError, match=words):
        stage.plan(write_build(tmp_path, record=garble(change)), tmp_path)


# small layouts
def new_board():
    layout = db.Layout()
    layout.dbu = router.DBU
    top = layout.create_cell("bhips_stage_test")
    return router.Board(layout, top, Limits())


def shapes_of(board, layer, net):
    return [shape for shape_net, shape in board.shapes[layer] if shape_net == net]


def region(board, layer):
    return db.Region(board.top.begin_shapes_rec(router.layer_index(board.layout, layer)))


def labelled_cell(layout, name, boxes, labels):
    """A cell of boxes by layer and labels by text layer, placed nowhere yet."""
    cell = layout.create_cell(name)
    for layer, shape in boxes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(*LAYERS[f"{layer}.text"])).insert(db.DText(text, db.DTrans(x, y)))
    return cell


def placed_cell(board, name, boxes, labels, x, y, nets):
    cell = labelled_cell(board.layout, name, boxes, labels)
    trans = router.place(board.layout, board.top, cell, x, y)
    placed = router.Placed(board.layout, cell, trans, nets)
    board.block_cell(placed)
    return placed


def plan_of(currents, instances=()):
    return {"instances": list(instances), "nets": {net: {"rms_ma": value, "peak_ma": value} for net, value in currents.items()}}


# space to other nets. TopMetal2 keeps 5 um beside any line wider than 2.5 um, and Metal2 to
# Metal5 keep 0.6 um beside a line 10 um wide or more (Mn.f), whichever wire is drawn first.
SPACE_CASES = [
    # layer, width of the first wire, width of the second, space
    ("TopMetal1", 2.0, 2.0, 1.64),
    ("TopMetal2", 2.0, 2.0, 2.0),
    ("TopMetal2", 2.5, 2.0, 2.0),
    ("TopMetal2", 2.505, 2.0, 5.0),
    ("TopMetal2", 2.0, 2.505, 5.0),
    ("TopMetal2", 6.0, 2.0, 5.0),
    ("TopMetal2", 2.0, 6.0, 5.0),
    ("Metal5", 9.995, 0.4, 0.24),
    ("Metal5", 12.0, 0.4, 0.6),
    ("Metal5", 0.4, 12.0, 0.6),
    ("Metal3", 12.0, 0.4, 0.6),
]


@pytest.mark.parametrize("layer, first_width, second_width, space", SPACE_CASES)
@pytest.mark.parametrize("gap_offset, accepted", [(-0.005, False), (0.0, True), (0.005, True)])
def test_board_space(layer, first_width, second_width, space, gap_offset, accepted):
    gap = space + gap_offset
    print(f"{layer}: a {second_width} um VSS wire {gap:.3f} um from a {first_width} um VDD wire, 100 um run")
    board = new_board()
    board.wire(layer, router.box(0, 0, 100, first_width), "VDD", 0.1, "x")
    second = router.box(0, first_width + gap, 100, first_width + gap + second_width)
    if accepted:
        board.wire(layer, second, "VSS", 0.1, "x")
        assert len(shapes_of(board, layer, "VSS")) == 1
    else:
        with pytest.raises(router.RouteError, match="too close"):
            board.wire(layer, second, "VSS", 0.1, "x")
        assert shapes_of(board, layer, "VSS") == []


@pytest.mark.parametrize("layer", ["TopMetal1", "TopMetal2"])
def test_board_same_net(layer):
    print(f"{layer}: a VDD wire 0.5 um from, and one across, another VDD wire")
    board = new_board()
    board.wire(layer, router.box(0, 0, 100, 6.0), "VDD", 1.0, "x")
    board.wire(layer, router.box(0, 6.5, 100, 8.5), "VDD", 1.0, "x")
    board.wire(layer, router.box(50, -10, 52, 20), "VDD", 1.0, "y")
    assert len(shapes_of(board, layer, "VDD")) == 3


def test_board_space_to_cell_metal():
    print("TopMetal1: a wire beside a placed cell's TopMetal1, just inside and at the space")
    board = new_board()
    placed_cell(board, "block", [("TopMetal1", db.DBox(0, 0, 10, 10))], [], 0, 0, {})
    with pytest.raises(router.RouteError):
        board.wire("TopMetal1", router.box(11.635, 0, 14, 10), "VDD", 1.0, "y")
    board.wire("TopMetal1", router.box(11.64, 0, 14, 10), "VDD", 1.0, "y")


def test_board_space_beside_wide_metal5():
    print("Metal5: a VSS wire 0.30 um from a 12 um VDD strap, 20 um run")
    board = new_board()
    board.wire("Metal5", router.box(0, 0, 20, 12), "VDD", 1.0, "x")
    with pytest.raises(router.RouteError, match="too close"):
        board.wire("Metal5", router.box(0, 12.3, 20, 12.7), "VSS", 0.1, "x")


@pytest.mark.parametrize("layer", ["Metal3", "Metal5"])
def test_board_space_beside_wide_cell_metal(layer):
    print(f"{layer}: a 0.4 um VDD wire 0.30 um from a placed cell's 12 um plate, 20 um run")
    board = new_board()
    placed_cell(board, "plate", [(layer, db.DBox(0, 0, 20, 12))], [], 0, 0, {})
    with pytest.raises(router.RouteError, match="too close"):
        board.wire(layer, router.box(0, 12.3, 20, 12.7), "VDD", 0.1, "x")


@pytest.mark.parametrize("gap, accepted", [(0.595, False), (0.6, True)])
def test_board_space_beside_wide_cell_metal_at_limit(gap, accepted):
    print(f"Metal5: a 12 um VDD wire {gap} um from a placed cell's 0.4 um line, 20 um run")
    board = new_board()
    placed_cell(board, "line", [("Metal5", db.DBox(0, 0, 20, 0.4))], [], 0, 0, {})
    shape = router.box(0, 0.4 + gap, 20, 12.4 + gap)
    if accepted:
        board.wire("Metal5", shape, "VDD", 0.1, "x")
    else:
        with pytest.raises(router.RouteError, match="too close"):
            board.wire("Metal5", shape, "VDD", 0.1, "x")


# current of a wire
def test_limits_by_hand():
    print("data/sg13g2_current_limits.toml holds the figures used below")
    data = tomllib.loads(LIMITS_PATH.read_text())
    assert data["wire"]["TopMetal2"]["ma_per_um"] == 16.0
    assert data["wire"]["TopMetal1"]["ma_per_um"] == 15.0
    assert data["wire"]["Metal3"] == {"narrow_um": 0.30, "narrow_ma": 0.6, "ma_per_um": 2.0}
    assert data["cut"]["TopVia2"] == 10.0
    assert data["cut"]["Via3"] == 0.4


# layer, axis, current, the width that carries it by hand
CURRENT_CASES = [
    ("TopMetal2", "y", 48.0, 3.0),   # 48 mA / 16 mA/um
    ("TopMetal1", "x", 30.0, 2.0),   # 30 mA / 15 mA/um
    ("Metal3", "y", 1.0, 0.5),       # 1 mA / 2 mA/um
]


@pytest.mark.parametrize("layer, axis, current, width", CURRENT_CASES)
@pytest.mark.parametrize("width_offset, accepted", [(-0.005, False), (0.0, True), (0.005, True)])
def test_wire_current(layer, axis, current, width, width_offset, accepted):
    drawn = width + width_offset
    print(f"{layer}: {current} mA along {axis} in {drawn:.3f} um, {width} um needed by hand")
    board = new_board()
    shape = router.box(0, 0, drawn, 50) if axis == "y" else router.box(0, 0, 50, drawn)
    if accepted:
        board.wire(layer, shape, "SW", current, axis)
        assert board.routes["SW"]["wires"][0]["current_ma"] == current
    else:
        with pytest.raises(router.RouteError, match="carries under"):
            board.wire(layer, shape, "SW", current, axis)


@pytest.mark.parametrize("current, accepted", [(0.6, True), (0.61, False)])
def test_narrow_wire_current(current, accepted):
    print(f"Metal3: {current} mA in 0.30 um, where the narrow-line figure of 0.6 mA holds")
    board = new_board()
    if accepted:
        board.wire("Metal3", router.box(0, 0, 0.3, 20), "SW", current, "y")
    else:
        with pytest.raises(router.RouteError):
            board.wire("Metal3", router.box(0, 0, 0.3, 20), "SW", current, "y")


def test_wire_under_least_width():
    print("TopMetal2: a 1.995 um wire with no current is under TM2.a")
    with pytest.raises(router.RouteError, match="least width"):
        new_board().wire("TopMetal2", router.box(0, 0, 1.995, 20), "SW", 0.0, "y")


# cut arrays
# TopVia2 over a 6 um square, inset 0.5 um: floor((5.0 - 0.9) / 1.96) + 1 = 3 a side, 9 cuts, 90 mA.
# Via3 over a 1.1 um square, inset 0.05 um: floor((1.0 - 0.19) / 0.48) + 1 = 2 a side, 4 cuts, 1.6 mA.
CUT_CASES = [("TopMetal1", 6.0, 9, 10.0), ("Metal3", 1.1, 4, 0.4)]


@pytest.mark.parametrize("lower, side, count, per_cut", CUT_CASES)
def test_cut_count(lower, side, count, per_cut):
    name = router.CUT_ABOVE[lower]
    print(f"{name} over a {side} um square: {count} cuts by hand, {count * per_cut:.1f} mA")
    board = new_board()
    assert board.via(lower, router.box(0, 0, side, side), "SW", count * per_cut) == count
    assert board.routes["SW"]["vias"][0]["cuts"] == count
    cuts = region(board, name)
    assert cuts.count() == count
    assert cuts.space_check(round(router.CUTS[name][1] / router.DBU)).is_empty()

    print(f"  one cut short: {count * per_cut + per_cut / 2:.2f} mA")
    with pytest.raises(router.RouteError, match="carry under"):
        new_board().via(lower, router.box(0, 0, side, side), "SW", count * per_cut + per_cut / 2)


def test_cuts_clear_of_earlier_array():
    print("TopVia2: a second array over an area that overlaps the first by 1 um")
    board = new_board()
    first = board.cuts("TopVia2", router.box(0, 0, 5, 5), "SW", 10.0)
    second = board.cuts("TopVia2", router.box(4, 0, 9, 5), "SW", 10.0)
    print(f"  {first} cuts, then {second}")
    # the second array's left column (x = 4.09) sits 0.08 um from the first's right column (x = 4.01)
    assert (first, second) == (9, 6)
    cuts = region(board, "TopVia2")
    assert cuts.count() == 15
    assert cuts.space_check(1060).is_empty()


def test_cuts_clear_of_placed_cell():
    print("TopVia2: an array over a placed cell's own TopVia2")
    board = new_board()
    # the cell's cut sits where the array's middle cut would go
    placed_cell(board, "vias", [("TopVia2", db.DBox(0, 0, 0.9, 0.9))], [], 2.05, 2.05, {})
    count = board.cuts("TopVia2", router.box(0, 0, 5, 5), "SW", 10.0)
    assert count == 8
    cuts = region(board, "TopVia2")
    assert cuts.count() == 9
    assert cuts.space_check(1060).is_empty()


# stripes
SPANS = [0.5, 10.0, 25.0, 25.005, 40.0, 55.0, 55.005, 100.01, 153.41, 163.26, 300.0] + [1.0 + 0.785 * k for k in range(400)]
LEFTS = [0.0, 117.005, 285.8]


def stripes_of(left, span):
    right = router.grid(left + span)
    return right, router.stripes_over(left, right)


@pytest.mark.parametrize("left", LEFTS)
def test_stripes(left):
    print(f"stripes from x = {left} over {len(SPANS)} spans")
    for span in SPANS:
        right, stripes = stripes_of(left, span)
        widths = [b - a for a, b in stripes]
        assert stripes[0][0] == pytest.approx(left, abs=1e-9) and stripes[-1][1] == pytest.approx(right, abs=1e-9)
        assert min(widths) > 0 and max(widths) <= router.STRIPE + 1e-9, f"{span} um: a stripe {max(widths):.3f} um wide"
        assert all(grid_point(edge) for stripe in stripes for edge in stripe), f"{span} um: {stripes} off the grid"
    print(f"  163.26 um: {router.stripes_over(left, left + 163.26)}")


def grid_point(value):
    return abs(value / router.GRID - round(value / router.GRID)) < 1e-6


# 84.995 um takes 3 stripes of 24.995, 25 and 25 um with two 5 um gaps, where stripes_over() gives 4
@listed_miss("stripes_over() adds a stripe when the last of its equal stripes rounds past 25 um, though one stripe fewer of unequal widths fits (84.995 um gives 4 stripes where 24.995, 25 and 25 um fit)")
@pytest.mark.parametrize("left", LEFTS)
def test_stripe_count(left):
    print(f"stripe count from x = {left} over {len(SPANS)} spans: one stripe fewer would be wider than 25 um")
    for span in SPANS:
        right, stripes = stripes_of(left, span)
        count = len(stripes)
        assert count == 1 or (right - left - (count - 2) * router.STRIPE_GAP) / (count - 1) > router.STRIPE, f"{span} um: {count} stripes"


@pytest.mark.parametrize("left", LEFTS)
def test_stripe_gaps(left):
    print(f"gaps of the stripes from x = {left} over {len(SPANS)} spans")
    for span in SPANS:
        _, stripes = stripes_of(left, span)
        gaps = [stripes[k + 1][0] - stripes[k][1] for k in range(len(stripes) - 1)]
        assert all(gap >= router.STRIPE_GAP - 1e-6 for gap in gaps), f"{span} um: gaps {gaps}"


# landing on a cell's pin
TRACK = db.DBox(0, 0, 40, 0.6)


def track_cell(board, blocker):
    """A Metal3 port track labelled VDD at its right end, with another net's Metal4 over part of
    it, placed so that the track starts at (100, 100)."""
    bottom = min(TRACK.bottom, blocker.bottom)
    return placed_cell(board, "track", [("Metal3", TRACK), ("Metal4", blocker)], [("Metal3", "VDD", 38, 0.3)], 100, 100 + bottom, {"VDD": "VDD"})


def test_land_beside_blocking_metal4():
    print("land 0.5 mA on a Metal3 track whose left half lies under another net's Metal4")
    board = new_board()
    placed = track_cell(board, db.DBox(0, -1, 20, 1.6))
    blocker = placed.trans * db.DBox(0, -1, 20, 1.6)
    track = placed.trans * TRACK
    assert track == db.DBox(100, 100, 140, 100.6)
    pad = router.land(board, placed, "VDD", "VDD", 0.5, db.DPoint(105, 100))
    print(f"  TopMetal1 pad {pad}")

    # the stack keeps clear of the blocker and lands as near it as the space allows
    metal4 = shapes_of(board, "Metal4", "VDD")
    assert len(metal4) == 1
    gap = metal4[0].left - blocker.right
    print(f"  Metal4 pad {metal4[0]}, {gap:.3f} um from the blocker")
    assert router.SPACE["Metal4"] <= gap < router.SPACE["Metal4"] + 0.5

    # the Via3 cuts lie on the track with their enclosure and carry the current
    cuts = region(board, "Via3")
    assert cuts.count() >= 2
    assert (cuts - db.Region(track.enlarged(-0.05, -0.05).to_itype(router.DBU))).is_empty()
    vias = {entry["layer"]: entry["cuts"] for entry in board.routes["VDD"]["vias"]}
    print(f"  cuts {vias}")
    assert set(vias) == {"Via3", "Via4", "TopVia1"}
    assert vias["Via3"] * 0.4 >= 0.5 and vias["Via4"] * 0.4 >= 0.5 and vias["TopVia1"] * 1.4 >= 0.5
    assert pad.width() >= router.LANE_MINIMUM and pad.height() >= router.LANE_MINIMUM


def test_land_on_covered_track():
    print("land on a Metal3 track wholly under another net's Metal4")
    board = new_board()
    placed = track_cell(board, db.DBox(-1, -1, 41, 1.6))
    with pytest.raises(router.RouteError, match="no room to land"):
        router.land(board, placed, "VDD", "VDD", 0.5, db.DPoint(105, 100))


@listed_miss("land() sizes the lowest pad for a square cut array, and a port track narrower than that square holds fewer cuts, so 1 mA finds no room on 40 um of free 0.6 um track", raises=router.RouteError)
def test_land_on_thin_track():
    print("land 1 mA on a free 0.6 um Metal3 track (3 Via3 cuts in a row)")
    board = new_board()
    placed = track_cell(board, db.DBox(0, 5, 1, 6))
    router.land(board, placed, "VDD", "VDD", 1.0, db.DPoint(120, 100))
    assert region(board, "Via3").count() >= 3


@listed_miss("land() insets the first cuts by the enclosure below only; on a Metal5 pin that leaves TopVia1 0.37 um inside the TopMetal1 pad, where TV1.d asks 0.42 um")
def test_land_on_metal5_enclosure():
    print("land 1 mA on a Metal5 plate: TopMetal1 enclosure of the TopVia1 cuts")
    board = new_board()
    placed = placed_cell(board, "plate", [("Metal5", db.DBox(0, 0, 20, 20))], [("Metal5", "CFB", 10, 10)], 0, 0, {"CFB": "CFB"})
    router.land(board, placed, "CFB", "CFB", 1.0, db.DPoint(10, 10))
    pad = shapes_of(board, "TopMetal1", "CFB")[0]
    inner = db.Region(pad.enlarged(-0.42, -0.42).to_itype(router.DBU))
    cuts = region(board, "TopVia1")
    print(f"  TopMetal1 pad {pad}, cuts {cuts.bbox()}")
    assert (cuts - inner).is_empty()


# lanes
def test_vertical_under_other_rail():
    print("CFT lane from y = 0 to 200 across a VDD rail at y = 100 to 112")
    board = new_board()
    lanes = router.Router(board, plan_of({"VDD": 59.365, "CFT": 27.6}))
    rail = router.box(0, 100, 300, 112)
    board.wire("TopMetal2", rail, "VDD", 59.365, "x")
    lanes.rails.append(("VDD", rail))
    x = lanes.vertical("CFT", 150, 0, 200, width=6.0)
    assert x == 150

    # TopMetal1 under the rail, with the space and a junction beyond each edge. The junction spans
    # the 6 um lane, whose 5 um inside the TopVia2 enclosure holds 3 cuts across, 30 mA in one row,
    # so it is 0.9 + 2 x 0.5 = 1.9 um long, raised to the least 2 um.
    jump = 2.0
    jumpers = shapes_of(board, "TopMetal1", "CFT")
    print(f"  TopMetal1 {jumpers}, junction {jump} um")
    assert len(jumpers) == 1
    assert jumpers[0].bottom == pytest.approx(100 - 5.0 - jump) and jumpers[0].top == pytest.approx(112 + 5.0 + jump)

    # every TopMetal2 piece keeps 5 um from the rail
    pieces = shapes_of(board, "TopMetal2", "CFT")
    for piece in pieces:
        assert not piece.enlarged(4.999, 4.999).overlaps(rail), f"{piece} within 5 um of the rail"
    assert min(piece.bottom for piece in pieces) == 0 and max(piece.top for piece in pieces) == 200
    vias = [entry for entry in board.routes["CFT"]["vias"] if entry["layer"] == "TopVia2"]
    assert len(vias) == 2 and all(entry["cuts"] == 3 for entry in vias)


# TopVia2 strip along a 6 um lane or a 2 um jog: current, cuts across, length by hand
VIA_LENGTH_CASES = [
    (30.0, 6.0, 1.9),     # 3 across, one row: 0.9 + 2 x 0.5
    (30.01, 6.0, 3.86),   # 4 cuts, two rows: 2 x 0.9 + 1.06 + 2 x 0.5
    (30.0, 2.0, 5.82),    # 1 across, three rows: 3 x 0.9 + 2 x 1.06 + 2 x 0.5
    (30.01, 2.0, 7.78),   # four rows: 4 x 0.9 + 3 x 1.06 + 2 x 0.5
]


@pytest.mark.parametrize("current, width, length", VIA_LENGTH_CASES)
def test_via_length(current, width, length):
    print(f"TopVia2: {current} mA across a {width} um strip needs {length} um by hand")
    assert router.via_length("TopVia2", current, width, Limits()) == pytest.approx(length, abs=1e-9)


@pytest.mark.parametrize("current, length, cuts", [(27.6, 5.82, 3), (30.01, 7.78, 4)])
def test_junction_strip(current, length, cuts):
    print(f"a TopVia2 junction strip 2 um thick for {current} mA: {length} um long, {cuts} cuts by hand")
    board = new_board()
    lanes = router.Router(board, plan_of({"CFT": current}))
    strip = lanes.junction("CFT", 50, 50, thickness=2.0)
    print(f"  {strip}")
    assert strip.height() == pytest.approx(2.0) and strip.width() == pytest.approx(length)
    assert board.routes["CFT"]["vias"][0]["cuts"] == cuts
    assert region(board, "TopVia2").count() == cuts
    assert len(shapes_of(board, "TopMetal1", "CFT")) == 1 and len(shapes_of(board, "TopMetal2", "CFT")) == 1


def test_vertical_over_own_rail():
    print("VDD lane from y = 0 to 200 across its own rail")
    board = new_board()
    lanes = router.Router(board, plan_of({"VDD": 59.365}))
    rail = router.box(0, 100, 300, 112)
    board.wire("TopMetal2", rail, "VDD", 59.365, "x")
    lanes.rails.append(("VDD", rail))
    lanes.vertical("VDD", 150, 0, 200)
    assert shapes_of(board, "TopMetal1", "VDD") == []
    pieces = shapes_of(board, "TopMetal2", "VDD")
    assert pieces[-1] == router.box(148, 0, 152, 200)
    assert board.routes["VDD"]["vias"] == []


def test_vertical_moves_off_blocked_place():
    print("CFT lane asked for at x = 150, where another net's TopMetal2 stands")
    board = new_board()
    lanes = router.Router(board, plan_of({"CFT": 27.6}))
    board.wire("TopMetal2", router.box(145, 50, 155, 60), "GP1", 1.0, None)
    x = lanes.vertical("CFT", 150, 0, 200, width=2.0)
    print(f"  lane at x = {x}")
    assert abs(x - 150) >= 5 + 1 + 5 - 1e-9
    for piece in shapes_of(board, "TopMetal2", "CFT"):
        assert not piece.enlarged(4.999, 4.999).overlaps(router.box(145, 50, 155, 60))


def test_vertical_under_two_close_rails():
    print("CFT lane across a VSS rail at y = 541.5 to 553.5 and a VDD rail at y = 559.5 to 571.5, 6 um apart")
    board = new_board()
    lanes = router.Router(board, plan_of({"VDD": 59.365, "VSS": 40.87, "CFT": 27.6}))
    rails = {"VSS": router.box(31, 541.5, 1000, 553.5), "VDD": router.box(5, 559.5, 990, 571.5)}
    for net, rail in rails.items():
        board.wire("TopMetal2", rail, net, 59.365, "x")
        lanes.rails.append((net, rail))
    lanes.vertical("CFT", 390, 483.5, 680, width=6.0)

    # one jumper under both rails, and no TopMetal2 between them
    jumpers = shapes_of(board, "TopMetal1", "CFT")
    print(f"  TopMetal1 {jumpers}")
    assert len(jumpers) == 1 and jumpers[0].bottom < 541.5 - 5.0 and jumpers[0].top > 571.5 + 5.0
    for piece in shapes_of(board, "TopMetal2", "CFT"):
        for net, rail in rails.items():
            assert not piece.enlarged(4.999, 4.999).overlaps(rail), f"CFT TopMetal2 {piece} within 5 um of the {net} rail"


def test_on_plate_away_from_plate():
    print("CFT junction asked for 100 um from the capacitor's plate")
    board = new_board()
    lanes = router.Router(board, plan_of({"CFT": 27.6}))
    cf = placed_cell(board, "plate", [("TopMetal1", db.DBox(0, 0, 50, 50))], [("TopMetal1", "CFT", 25, 25)], 0, 0, {"CFT": "CFT"})
    with pytest.raises(router.RouteError, match="no capacitor plate"):
        router.on_plate(lanes, cf, 150, 150)


# The junction is 3.86 um square for 27.6 mA and reaches at most 5 um further along x, so its
# TopMetal1 meets a plate ending at x = 50 while its centre lies under 50 + 1.93 + 5 = 56.93.
@pytest.mark.parametrize("x, accepted", [(55.93, True), (56.935, False)])
def test_on_plate_at_reach(x, accepted):
    print(f"CFT junction at x = {x}, right of a plate ending at x = 50")
    board = new_board()
    lanes = router.Router(board, plan_of({"CFT": 27.6}))
    cf = placed_cell(board, "plate", [("TopMetal1", db.DBox(0, 0, 50, 50))], [("TopMetal1", "CFT", 25, 25)], 0, 0, {"CFT": "CFT"})
    if accepted:
        core = router.on_plate(lanes, cf, x, 25)
        reach = shapes_of(board, "TopMetal1", "CFT")[0]
        print(f"  TopMetal1 {reach}, core {core}")
        assert reach.left == pytest.approx(49.0) and core.width() == pytest.approx(3.86)
    else:
        with pytest.raises(router.RouteError, match="no capacitor plate"):
            router.on_plate(lanes, cf, x, 25)


# recorded route entries against a hand calculation
def test_recorded_lane_and_junction():
    print("the driver's CFT lane, 6 um wide at 27.6 mA, across a VSS rail, and a junction on it")
    board = new_board()
    plan = plan_of({"CFT": 62.22, "VSS": 40.87, "SW": 68.2}, [{"name": "xdrv", "net_current_ma": {"CFT": 27.6}}])
    lanes = router.Router(board, plan)
    lanes.instance = "xdrv"
    rail = router.box(0, 100, 300, 112)
    board.wire("TopMetal2", rail, "VSS", 40.87, "x")
    lanes.rails.append(("VSS", rail))
    x = lanes.vertical("CFT", 150, 0, 200, width=router.DRIVER_FLYING_WIDTH)
    lanes.junction("CFT", x, 150)
    entry = json.loads(json.dumps(board.routes["CFT"]))
    print(json.dumps(entry, indent=1))

    # lane: 6 um of TopMetal2 at 16 mA/um carries 96 mA, above the driver's 27.6 mA
    wire = entry["wires"][0]
    assert wire["layer"] == "TopMetal2" and wire["axis"] == "y"
    assert wire["box"][2] - wire["box"][0] == pytest.approx(6.0)
    assert wire["current_ma"] == 27.6
    assert 6.0 * 16.0 >= wire["current_ma"]

    # jumper ends: 27.6 mA needs 3 cuts, and the 6 um lane, inset 0.5 um, holds floor(4.1 / 1.96) + 1 = 3
    # across, so each end is one row in a 6 x 2 um strip (1.9 um raised to the least 2 um)
    vias = entry["vias"]
    assert [via["cuts"] for via in vias] == [3, 3, 4]
    for via in vias[:2]:
        width, height = via["box"][2] - via["box"][0], via["box"][3] - via["box"][1]
        assert (width, height) == (pytest.approx(5.0), pytest.approx(1.0))
        assert via["current_ma"] == 27.6 and via["cuts"] * 10.0 >= 27.6
    # junction: a 2 x 2 array in 2 x 0.9 + 1.06 + 2 x 0.5 = 3.86 um, whose square, inset 0.5 um, holds 2 x 2
    assert vias[2]["box"][2] - vias[2]["box"][0] == pytest.approx(2.86)

    # widths by hand: 62.22 mA / 16 mA/um = 3.89 um, up to 4.0; the driver's branch needs the least 2.0
    lanes.instance = None
    assert lanes.width("CFT") == 4.0
    lanes.instance = "xdrv"
    assert lanes.width("CFT") == 2.0
    assert lanes.current("SW") == router.SIGNAL_MA
    assert router.current(plan, "SW") == 68.2
