# Current check tests

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bhips.cells import read_sizes, switch_plan
from bhips.checks import current
from bhips.current import Limits

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STAGE_PLAN = CASES / "current_stage_plan.json"
SWITCH_SIZES = CASES / "current_switch.toml"
DRAW = ROOT / "bhips" / "layout" / "draw.py"

LAYERS = current.LAYERS
TEXT = 25
CELL = "bhips_test_switch"
STAGE = "bhips_test_stage"

VIA = 0.19
TOP_VIA = 0.42
CONTACT = 0.16
CUT_SIZE = {"Cont": CONTACT, "Via1": VIA, "Via2": VIA, "Via3": VIA, "Via4": VIA, "TopVia1": TOP_VIA, "TopVia2": 0.9}
BUS_METALS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
BUS_CUTS = ("Via2", "Via3", "Via4", "TopVia1")


def dbu(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))

    def label(self, layer, text, x, y):
        index = self.layout.layer(LAYERS[layer][0], TEXT)
        self.cell.shapes(index).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))

    def column(self, layer, x, y0, y1, count):
        # Cuts spread evenly along a vertical line
        size = CUT_SIZE[layer]
        if count <= 0:
            return
        step = (y1 - y0 - size) / max(count - 1, 1)
        assert step >= 2 * size or count == 1, f"{count} {layer} cuts do not fit"
        for index in range(count):
            y = y0 + index * step
            self.box(layer, x - size / 2, y, x + size / 2, y + size)

    def row(self, layer, y, x0, x1, count):
        # Cuts spread evenly along a horizontal line
        size = CUT_SIZE[layer]
        if count <= 0:
            return
        step = (x1 - x0 - size) / max(count - 1, 1)
        assert step >= 2 * size or count == 1, f"{count} {layer} cuts do not fit"
        for index in range(count):
            x = x0 + index * step
            self.box(layer, x, y - size / 2, x + size, y + size / 2)

    def array(self, layer, x0, y0, x1, y1, count):
        # Rows of cuts at twice their size, centred in the box
        size = CUT_SIZE[layer]
        columns = int((x1 - x0) / (2 * size))
        rows = math.ceil(count / columns)
        assert rows * 2 * size <= y1 - y0 + size + 1e-9, f"{count} {layer} cuts do not fit"
        bottom = (y0 + y1) / 2 - (rows * 2 * size - size) / 2
        for index in range(count):
            row, place = divmod(index, columns)
            x = x0 + size / 2 + place * 2 * size
            y = bottom + row * 2 * size
            self.box(layer, x, y, x + size, y + size)

    def save(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def switch(build, fingers=2, current_ma=2.0, straps=None, widths=None, cuts=None, strip_cuts=None,
           bus_height=1.0, bus_cuts=None, leave_out=(), labels=("D", "S"), plan_extra=None, source_height=None,
           gate_ma=1.0, gate_height=1.0, gate_cuts=None, stack_cuts=None, gate_label="G", gate_bar=0.6):
    """A switch of vertical fingers at a 2 um pitch, sources down to a bus below, drains up to one above,
    and a gate bus on Metal4 and Metal5 fed from a TopMetal1 pad at the left end."""
    straps = straps or {"Metal2": 1.5}
    cuts = {"Cont": 20, "Via1": 20, "Via2": 20, "Via3": 20, "Via4": 20, "TopVia1": 20, **(cuts or {})}
    bus_cuts = {"Via2": 20, "Via3": 20, "Via4": 20, "TopVia1": 4, **(bus_cuts or {})}
    gate_cuts = {"Cont": 6, "Via1": 3, "Via2": 3, "Via3": 3, "Via4": 8, "TopVia1": 2, **(gate_cuts or {})}
    drawing = Drawing(CELL)
    pitch, finger, gap = 2.0, 10.0, 2.0
    length = fingers * pitch

    # Device
    drawing.box("Activ", -0.6, 0.0, length + 0.6, finger)
    for index in range(fingers):
        drawing.box("GatPoly", index * pitch + 0.6, -0.5, (index + 1) * pitch - 0.6, finger + 0.5)

    # Strips and straps
    for index in range(fingers + 1):
        x = index * pitch
        drawing.box("Metal1", x - 0.15, 0.0, x + 0.15, finger)
        counts = {**cuts, **(strip_cuts or {}).get(index, {})}
        drawing.column("Cont", x, 0.2, finger - 0.2, counts["Cont"])
        bottom, top = (-gap, finger) if index % 2 == 0 else (0.0, finger + gap)
        below = "Metal1"
        for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
            if metal not in straps:
                below = None
                continue
            width = (widths or {}).get((metal, index), straps[metal])
            left = round(x - width / 2, 3)
            drawing.box(metal, left, bottom, left + width, top)
            cut = current.CUT_BELOW[metal]
            if below is not None:
                drawing.column(cut, x, 0.1, finger - 0.1, counts[cut])
            below = metal

    # Buses on every metal with cut arrays between them
    source_height = source_height or bus_height
    for y0, y1 in ((finger + gap, finger + gap + bus_height), (-gap - source_height, -gap)):
        for metal in BUS_METALS:
            drawing.box(metal, -1.0, y0, length + 1.0, y1)
        for cut in BUS_CUTS:
            drawing.array(cut, -1.0, y0, length + 1.0, y1, bus_cuts[cut])
    if labels:
        drawing.label("TopMetal1", labels[0], length / 2, finger + gap + bus_height / 2)
        drawing.label("TopMetal1", labels[1], length / 2, -gap - source_height / 2)

    # Gate bar, its Metal1 strap and a stack under every drain strip
    drawing.box("GatPoly", 0.6, -1.3, length - 0.6, -0.5)
    bar_bottom = round(-0.9 - gate_bar / 2, 3)
    drawing.box("Metal1", 0.6, bar_bottom, length - 0.6, bar_bottom + gate_bar)
    drawing.row("Cont", -0.9, 0.7, length - 0.7, gate_cuts["Cont"])
    for stack, index in enumerate(range(1, fingers + 1, 2)):
        x = index * pitch
        counts = {**gate_cuts, **(stack_cuts or {}).get(stack, {})}
        for metal in ("Metal2", "Metal3"):
            drawing.box(metal, x - 0.6, -1.2, x + 0.6, -0.6)
        for cut in ("Via1", "Via2", "Via3"):
            drawing.row(cut, -0.9, x - 0.55, x + 0.55, counts[cut])

    # Gate bus and its pad
    low, high = -0.9 - gate_height / 2, -0.9 + gate_height / 2
    for metal in ("Metal4", "Metal5"):
        drawing.box(metal, -5.0, low, length - 0.6, high)
    drawing.row("Via4", -0.9, -2.4, length - 0.7, gate_cuts["Via4"])
    drawing.box("TopMetal1", -5.0, -1.4, -2.5, -0.4)
    drawing.row("TopVia1", -0.9, -5.0, -2.5, gate_cuts["TopVia1"])
    if gate_label:
        drawing.label("TopMetal1", gate_label, -3.75, -0.9)

    # Layers left out whole
    for layer in leave_out:
        drawing.layout.delete_layer(drawing.layout.find_layer(*LAYERS[layer]))

    drawing.save(build / "gds" / f"{CELL}.gds")
    plan = {"cell": CELL, "kind": "switch", "current_ma": current_ma, "gate_current_ma": gate_ma, "fingers": fingers,
            "ports": {"drain": "D", "gate": "G", "source": "S", "body": "VSS"}, **(plan_extra or {})}
    write_plan(build, plan)
    return build


def write_plan(build, plan, cell=CELL):
    path = build / "layout" / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(plan, indent=2) + "\n")
    return path


def check(build, cell=CELL):
    lines = []

    def log(line):
        print(line)
        lines.append(line)

    problems = current.check_cell(cell, str(build), Limits(), log=log)
    return problems, lines


def run_cli(*arguments):
    print("running bhips.checks.current", " ".join(map(str, arguments)))
    result = subprocess.run([sys.executable, "-m", "bhips.checks.current", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def capacity(lines, name):
    pattern = re.compile(rf"{name}[^:]*: capacity ([0-9.]+) mA, current ([0-9.]+) mA")
    found = [pattern.search(line) for line in lines]
    return [(float(match.group(1)), float(match.group(2))) for match in found if match][-1]


# Passing switch
def test_switch_passes(tmp_path):
    problems, lines = check(switch(tmp_path))
    assert problems == []
    assert lines[-1] == f"current: {CELL} PASS"
    assert f"current: {CELL} 3 strips, worst strip 1 (drain) at x 2.000 um" in "\n".join(lines)


def test_cli_passes_and_fails(tmp_path):
    switch(tmp_path / "good")
    result = run_cli("--build", tmp_path / "good", CELL)
    assert result.returncode == 0
    assert "current: 1 of 1 cells pass" in result.stdout
    switch(tmp_path / "bad", straps={"Metal2": 0.5})
    result = run_cli("--build", tmp_path / "bad", CELL)
    assert result.returncode == 1
    assert "current: 0 of 1 cells pass" in result.stdout


# Cross-section
def test_narrowest_takes_the_notch_and_the_hole():
    # A 2 um wire along y with a 0.5 um notch and, higher up, a 0.8 um hole
    wire = db.Region(db.Box(0, 0, 2000, 10000))
    wire -= db.Region(db.Box(1500, 2000, 2000, 3000))
    assert current.narrowest(wire, db.Box(0, 0, 2000, 10000), "y") == 1500
    wire -= db.Region(db.Box(600, 6000, 1400, 7000))
    assert current.narrowest(wire, db.Box(0, 0, 2000, 10000), "y") == 1200
    assert current.narrowest(wire, db.Box(0, 0, 10000, 10000), "x") == 0


def test_stack_by_hand():
    # 1.2 mA of Metal2 plus what two Via2 cuts pass of a 2 mA Metal3
    assert current.stack([(6.0, 0.0), (2.4, 1.2), (0.8, 2.0)]) == pytest.approx(2.0)
    assert current.stack([(6.0, 0.0), (1.6, 1.2), (0.8, 2.0)]) == pytest.approx(1.6)


# Strip limits
@pytest.mark.parametrize("width, passes", [(1.0, True), (0.995, False)])
def test_strap_width_limit(tmp_path, width, passes):
    # Inner strip of two fingers carries the whole 2 mA on 2 mA/um of Metal2
    problems, _ = check(switch(tmp_path, straps={"Metal2": width}))
    assert (problems == []) == passes
    if not passes:
        assert problems == [f"FAIL {CELL}: strip 1 (drain) at x 2.000 um carries 2.000 mA, "
                            "over its capacity of 1.990 mA"]


@pytest.mark.parametrize("width, passes", [(0.4, True), (0.395, False)])
def test_upper_strap_width_limit(tmp_path, width, passes):
    # Metal2 of 0.6 um takes 1.2 mA, Metal3 the other 0.8 mA
    problems, _ = check(switch(tmp_path, straps={"Metal2": 0.6, "Metal3": width}))
    assert (problems == []) == passes


@pytest.mark.parametrize("cut, count, straps, passes", [
    ("Cont", 7, {"Metal2": 1.5}, True),
    ("Cont", 6, {"Metal2": 1.5}, False),
    ("Via1", 5, {"Metal2": 1.5}, True),
    ("Via1", 4, {"Metal2": 1.5}, False),
    ("Via2", 2, {"Metal2": 0.6, "Metal3": 0.6}, True),
    ("Via2", 1, {"Metal2": 0.6, "Metal3": 0.6}, False),
])
def test_strip_cut_limit(tmp_path, cut, count, straps, passes):
    # 0.3 mA a contact and 0.4 mA a via against the inner strip's 2 mA
    problems, _ = check(switch(tmp_path, straps=straps, strip_cuts={1: {cut: count}}))
    assert (problems == []) == passes
    if not passes:
        assert len(problems) == 1 and problems[0].startswith(f"FAIL {CELL}: strip 1 (drain)")


def test_strap_without_cuts_is_named(tmp_path):
    # The random fault's case, a Metal3 strap with no Via2 along it
    problems, _ = check(switch(tmp_path, straps={"Metal2": 0.6, "Metal3": 0.6}, strip_cuts={1: {"Via2": 0}}))
    assert problems == [f"FAIL {CELL}: strip 1 (drain) at x 2.000 um carries 2.000 mA, over its capacity "
                        "of 1.200 mA (the Metal3 strap has no Via2 cuts under it)"]


@pytest.mark.parametrize("narrow, other", [(0, 2), (2, 0)])
def test_worst_strip_both_orders(tmp_path, narrow, other):
    # Edge strips carry 1 mA each; 0.6 um takes 1.2 mA, 1.0 um takes 2.0 mA
    widths = {("Metal2", narrow): 0.6, ("Metal2", other): 1.0}
    problems, lines = check(switch(tmp_path, widths=widths))
    assert problems == []
    side = "source"
    assert f"worst strip {narrow} ({side}) at x {2.0 * narrow:.3f} um: capacity 1.200 mA, current 1.000 mA" in "\n".join(lines)


def test_strip_capacity_by_hand(tmp_path):
    # Metal2 0.6 um gives 1.2 mA and two Via2 cuts 0.8 mA of the 2.0 mA a 1.0 um Metal3 could take
    build = switch(tmp_path, straps={"Metal2": 0.6, "Metal3": 1.0}, current_ma=1.9,
                   strip_cuts={1: {"Via1": 6, "Via2": 2}})
    problems, lines = check(build)
    assert problems == []
    assert capacity(lines, "worst strip 1") == (2.0, 1.9)
    assert "Cont 20 cuts 6.000 mA, Via1 6 cuts 2.400 mA, Metal2 0.600 um 1.200 mA, Via2 2 cuts 0.800 mA, " \
           "Metal3 1.000 um 2.000 mA" in "\n".join(lines)


# Bus limits
def wide_switch(build, bus_height=0.5, source_height=None):
    # Ten fingers at 11.5 mA; inner strips carry 2.3 mA on two 1 um straps
    return switch(build, fingers=10, current_ma=11.5, straps={"Metal2": 1.0, "Metal3": 1.0},
                  bus_height=bus_height, source_height=source_height,
                  bus_cuts={"Via2": 40, "Via3": 40, "Via4": 40, "TopVia1": 12})


def test_bus_capacity_by_hand(tmp_path):
    # Four metals at 2 mA/um and TopMetal1 at 15 mA/um, all 0.5 um tall
    problems, lines = check(wide_switch(tmp_path))
    assert problems == []
    assert capacity(lines, "drain bus D") == (4 * 2.0 * 0.5 + 15.0 * 0.5, 11.5)
    assert "wires 11.500 mA, cuts up to TopMetal1 16.000 mA" in "\n".join(lines)


@pytest.mark.parametrize("height, passes", [(0.5, True), (0.495, False)])
def test_bus_height_limit(tmp_path, height, passes):
    problems, _ = check(wide_switch(tmp_path, height))
    assert (problems == []) == passes
    if not passes:
        assert [problem.split(":")[1].strip() for problem in problems] == ["drain bus D carries 11.500 mA, over its capacity of 11.385 mA",
                                                                          "source bus S carries 11.500 mA, over its capacity of 11.385 mA"]


@pytest.mark.parametrize("drain, source, short", [(0.495, 0.5, "drain bus D"), (0.5, 0.495, "source bus S")])
def test_one_bus_short_both_orders(tmp_path, drain, source, short):
    problems, _ = check(wide_switch(tmp_path, drain, source))
    assert problems == [f"FAIL {CELL}: {short} carries 11.500 mA, over its capacity of 11.385 mA"]


@pytest.mark.parametrize("cut, count, passes", [("Via3", 29, True), ("Via3", 28, False),
                                                ("TopVia1", 9, True), ("TopVia1", 8, False)])
def test_bus_cut_limit(tmp_path, cut, count, passes):
    bus_cuts = {"Via2": 40, "Via3": 40, "Via4": 40, "TopVia1": 12, cut: count}
    build = switch(tmp_path, fingers=10, current_ma=11.5, straps={"Metal2": 1.0, "Metal3": 1.0},
                   bus_height=0.5, bus_cuts=bus_cuts)
    problems, _ = check(build)
    assert (problems == []) == passes
    if not passes:
        assert len(problems) == 2 and all("bus" in problem for problem in problems)


def test_bus_missing_a_metal_fails(tmp_path):
    # Without Metal4 on the bus no current reaches the TopMetal1 port
    build = wide_switch(tmp_path)
    layout = db.Layout()
    layout.read(str(build / "gds" / f"{CELL}.gds"))
    top = layout.cell(CELL)
    metal4 = top.shapes(layout.find_layer(*LAYERS["Metal4"]))
    for shape in list(metal4.each()):
        if shape.bbox().bottom > dbu(10.0):
            metal4.erase(shape)
    layout.write(str(build / "gds" / f"{CELL}.gds"))
    problems, _ = check(build)
    assert len(problems) == 1
    assert "drain bus D carries 11.500 mA, over its capacity of 0.000 mA" in problems[0]
    assert "no Metal4 along the whole bus" in problems[0]


# Gate feed
def gate_switch(build, **options):
    # Ten fingers with five stacks, 2 mA of gate current on a 0.5 um gate bus
    settings = {"gate_ma": 2.0, "gate_height": 0.5, "gate_cuts": {"Cont": 30, "Via4": 20, "TopVia1": 2}, **options}
    return switch(build, fingers=10, current_ma=11.5, straps={"Metal2": 1.0, "Metal3": 1.0}, bus_height=0.5,
                  bus_cuts={"Via2": 40, "Via3": 40, "Via4": 40, "TopVia1": 12}, **settings)


def test_gate_capacity_by_hand(tmp_path):
    # Metal5 and Metal4 of 0.5 um at 2 mA/um each, against 15 Via3 cuts (6 mA) and 2 TopVia1 (2.8 mA)
    problems, lines = check(gate_switch(tmp_path))
    assert problems == []
    assert capacity(lines, "gate feed G from TopMetal1") == (2.0, 2.0)
    assert "wires 2.000 mA, cuts 2.800 mA, along 21.050 um, TopMetal1 0.000 um, TopVia1 2 cuts, Metal5 0.500 um, " \
           "Via4 20 cuts, Metal4 0.500 um, Via3 15 cuts, Metal3 0.000 um, Via2 15 cuts, Metal2 0.000 um, " \
           "Via1 15 cuts, Metal1 0.000 um, Cont 30 cuts" in "\n".join(lines)


@pytest.mark.parametrize("height, passes", [(0.5, True), (0.495, False)])
def test_gate_bus_height_limit(tmp_path, height, passes):
    problems, _ = check(gate_switch(tmp_path, gate_height=height))
    assert (problems == []) == passes
    if not passes:
        assert problems == [f"FAIL {CELL}: gate feed G from TopMetal1 carries 2.000 mA, over its capacity of 1.980 mA"]


@pytest.mark.parametrize("cut, stack", [("Via2", 2), ("Via1", 0), ("Via1", 4)])
def test_gate_stack_cut_total(tmp_path, cut, stack):
    # Five stacks of one cut pass 2.0 mA, and a stack without its cut leaves 1.6 mA
    stack_cuts = {index: {cut: 1} for index in range(5)}
    problems, _ = check(gate_switch(tmp_path, stack_cuts=stack_cuts, gate_cuts={"Cont": 30, "Via4": 20, "TopVia1": 2,
                                                                                 "Via1": 3, "Via2": 3, "Via3": 3}))
    assert problems == []
    stack_cuts[stack][cut] = 0
    problems, _ = check(gate_switch(tmp_path, stack_cuts=stack_cuts, gate_cuts={"Cont": 30, "Via4": 20, "TopVia1": 2,
                                                                                 "Via1": 3, "Via2": 3, "Via3": 3}))
    x = 4.0 * stack + 2.0
    assert problems == [f"FAIL {CELL}: gate feed G from TopMetal1 carries 2.000 mA, over its capacity of 1.600 mA",
                        f"FAIL {CELL}: gate stack {stack} at x {x:.3f} um carries 0.400 mA, over its capacity of 0.000 mA "
                        f"(no {cut} in the stack)"]


@pytest.mark.parametrize("stack, count, passes", [(2, 2, True), (2, 1, False), (0, 1, False), (4, 1, False)])
def test_gate_stack_limit(tmp_path, stack, count, passes):
    # 2.5 mA on ten fingers puts 0.5 mA on each stack, against 0.4 mA a Via2 cut
    problems, lines = check(gate_switch(tmp_path, gate_ma=2.5, gate_height=0.65, stack_cuts={stack: {"Via2": count}}))
    assert (problems == []) == passes
    x = 4.0 * stack + 2.0
    if passes:
        assert f"5 gate stacks, worst gate stack {stack} at x {x:.3f} um: capacity 0.800 mA, current 0.500 mA" in "\n".join(lines)
    else:
        assert problems == [f"FAIL {CELL}: gate stack {stack} at x {x:.3f} um carries 0.500 mA, over its capacity of 0.400 mA"]


@pytest.mark.parametrize("width, passes", [(0.4, True), (0.395, False)])
def test_gate_bar_limit(tmp_path, width, passes):
    # 4 mA on ten fingers sends 0.4 mA along the Metal1 bar from a stack to each gate
    problems, lines = check(gate_switch(tmp_path, gate_ma=4.0, gate_height=1.0, gate_bar=width,
                                        gate_cuts={"Cont": 30, "Via4": 20, "TopVia1": 3}))
    assert (problems == []) == passes
    if passes:
        assert "10 gate bar runs, worst gate bar left of stack 0 at x 2.000 um: capacity 0.400 mA, current 0.400 mA" \
            in "\n".join(lines)
    else:
        assert len(problems) == 10 and all("gate bar" in problem and "over its capacity of 0.395 mA" in problem
                                           for problem in problems)


@pytest.mark.parametrize("count, passes", [(2, True), (1, False)])
def test_gate_pad_cut_limit(tmp_path, count, passes):
    problems, _ = check(gate_switch(tmp_path, gate_cuts={"Cont": 30, "Via4": 20, "TopVia1": count}))
    assert (problems == []) == passes


def test_gate_without_stacks_fails(tmp_path):
    # No Via2 in any stack: the gate bus is cut off from the gate bar
    stack_cuts = {stack: {"Via2": 0} for stack in range(5)}
    problems, _ = check(gate_switch(tmp_path, stack_cuts=stack_cuts))
    assert problems == [f"FAIL {CELL}: the gate label G on TopMetal1 reaches no GatPoly"]


def test_gate_label_missing_fails(tmp_path):
    problems, _ = check(switch(tmp_path, gate_label=None))
    assert problems == [f"FAIL {CELL}: no gate label G on any metal"]


# Switch drawn by the project
def require_klayout():
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on the PATH")
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2", "libs.tech", "klayout").is_dir():
        pytest.fail("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root, "ihp-sg13g2", "libs.tech", "klayout")


@pytest.fixture(scope="module")
def drawn_switch(tmp_path_factory):
    build = tmp_path_factory.mktemp("drawn")
    plan = switch_plan("bhips_nsw", read_sizes(SWITCH_SIZES)["bhips_nsw"])
    assert plan["strap_metals"] == ["Metal2", "Metal3"]
    plan_path = write_plan(build, plan, "bhips_nsw")
    gds = build / "gds" / "bhips_nsw.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(require_klayout()))
    print("drawing bhips_nsw from", plan_path)
    result = subprocess.run(["klayout", "-zz", "-r", str(DRAW), "-rd", f"plan={plan_path}", "-rd", f"gds={gds}"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return build, plan


def test_drawn_switch_passes(drawn_switch):
    build, plan = drawn_switch
    problems, lines = check(build, "bhips_nsw")
    assert problems == []
    assert capacity(lines, "worst strip") == (plan["strap_capacity_ma"], plan["strip_current_ma"])
    # The gate bus carries its plan figure, the stacks' Via1 to Via3 hold the feed as a whole
    assert f"wires {plan['gate_bus_capacity_ma']:.3f} mA" in "\n".join(lines)
    assert capacity(lines, "gate feed G") == (plan["gate_stacks"] * plan["gate_stack_capacity_ma"], plan["gate_current_ma"])
    assert capacity(lines, "worst gate stack")[0] == plan["gate_stack_capacity_ma"]
    # The short bus of four fingers is held by its TopVia1 cuts
    assert capacity(lines, "drain bus D")[0] == plan["bus_cut_capacity_ma"] < plan["bus_capacity_ma"]


def test_drawn_switch_without_strap_vias_fails(drawn_switch, tmp_path):
    # Remove the Via2 columns over the fingers, the buses keep theirs
    build, plan = drawn_switch
    shutil.copytree(build, tmp_path / "build")
    gds = tmp_path / "build" / "gds" / "bhips_nsw.gds"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("bhips_nsw")
    via2 = top.shapes(layout.find_layer(*LAYERS["Via2"]))
    finger = dbu(plan["finger_w_um"])
    removed = [shape for shape in via2.each() if shape.bbox().bottom >= 0 and shape.bbox().top <= finger]
    for shape in removed:
        via2.erase(shape)
    layout.write(str(gds))
    print(f"removed {len(removed)} Via2 cuts along the fingers")

    problems, _ = check(tmp_path / "build", "bhips_nsw")
    assert len(problems) == plan["fingers"] - 1
    assert all("the Metal3 strap has no Via2 cuts under it" in problem for problem in problems)


# Missing or garbled input
def test_missing_gds_fails(tmp_path):
    build = switch(tmp_path)
    (build / "gds" / f"{CELL}.gds").unlink()
    problems, _ = check(build)
    assert problems == [f"FAIL {build}/gds/{CELL}.gds: no such file"]


def test_garbled_gds_fails(tmp_path):
    build = switch(tmp_path)
    shutil.copy(CASES / "garbled.gds", build / "gds" / f"{CELL}.gds")
    problems, _ = check(build)
    assert len(problems) == 1 and "cannot read as GDS" in problems[0]


def test_missing_plan_fails(tmp_path):
    build = switch(tmp_path)
    (build / "layout" / f"{CELL}.json").unlink()
    result = run_cli("--build", build, CELL)
    assert result.returncode == 1
    assert f"FAIL {build}/layout/{CELL}.json: no such plan" in result.stdout


@pytest.mark.parametrize("text, words", [
    ("{\"cell\": \"bhips_test_switch\", ", "not valid JSON"),
    ("[1, 2]", "no cell name"),
    ("{\"cell\": \"bhips_other\", \"kind\": \"switch\"}", "the plan is for bhips_other"),
    ("{\"cell\": \"bhips_test_switch\", \"kind\": \"capacitor\"}", "nothing to check"),
    ("{\"cell\": \"bhips_test_switch\", \"kind\": \"switch\", \"fingers\": 2, "
     "\"ports\": {\"drain\": \"D\", \"source\": \"S\"}}", "no positive current_ma"),
    ("{\"cell\": \"bhips_test_switch\", \"kind\": \"switch\", \"current_ma\": 2.0, \"fingers\": 3, "
     "\"ports\": {\"drain\": \"D\", \"source\": \"S\", \"gate\": \"G\"}}", "the plan has 3 fingers"),
    ("{\"cell\": \"bhips_test_switch\", \"kind\": \"switch\", \"current_ma\": 2.0, \"fingers\": 2, "
     "\"ports\": {\"drain\": \"D\", \"source\": \"S\"}}", "no drain, source and gate ports"),
    ("{\"cell\": \"bhips_test_switch\", \"kind\": \"switch\", \"current_ma\": 2.0, \"fingers\": 2, "
     "\"ports\": {\"drain\": \"D\", \"source\": \"S\", \"gate\": \"G\"}}", "no positive gate_current_ma"),
])
def test_garbled_plan_fails(tmp_path, text, words):
    build = switch(tmp_path)
    (build / "layout" / f"{CELL}.json").write_text(text)
    problems, _ = check(build)
    assert len(problems) == 1 and words in problems[0]


@pytest.mark.parametrize("layer", ["Via1", "Via3", "TopMetal1"])
def test_missing_layer_fails(tmp_path, layer):
    problems, _ = check(switch(tmp_path, leave_out=[layer]))
    assert len(problems) == 1 and f"no {layer} layer" in problems[0]


def test_missing_bus_label_fails(tmp_path):
    problems, _ = check(switch(tmp_path, labels=("D", "OUT")))
    assert problems == [f"FAIL {CELL}: no source bus, no TopMetal1 label S"]


def test_strip_reaching_no_bus_fails(tmp_path):
    # Drain straps end 1 um short of their bus
    build = switch(tmp_path)
    layout = db.Layout()
    layout.read(str(build / "gds" / f"{CELL}.gds"))
    top = layout.cell(CELL)
    metal2 = top.shapes(layout.find_layer(*LAYERS["Metal2"]))
    for shape in list(metal2.each()):
        box = shape.bbox()
        if box.width() < dbu(2.0) and box.bottom == 0:
            metal2.replace(shape, db.Box(box.left, box.bottom, box.right, box.top - dbu(1.0)))
    layout.write(str(build / "gds" / f"{CELL}.gds"))
    problems, _ = check(build)
    assert problems == [f"FAIL {CELL}: the strip at x 2.000 um reaches no bus on any metal"]


@pytest.mark.parametrize("text, words", [(None, "no such limits file"), ("[wire\n", "not valid TOML"),
                                         ("[cut]\nVia1 = 0.4\n", "no [wire] table")])
def test_missing_or_garbled_limits_fail(tmp_path, text, words):
    build = switch(tmp_path)
    limits = tmp_path / "limits.toml"
    if text is not None:
        limits.write_text(text)
    result = run_cli("--build", build, "--limits", limits, CELL)
    assert result.returncode == 1
    assert words in result.stdout


# Routes
def stage(build, shapes, routes):
    drawing = Drawing(STAGE)
    for layer, box in shapes:
        drawing.box(layer, *box)
    drawing.save(build / "gds" / f"{STAGE}.gds")
    write_plan(build, {"cell": STAGE, "kind": "stage", "routes": routes}, STAGE)
    return build


def route(wires=(), vias=(), net="VDD", current_ma=59.4):
    return {"net": net, "current_ma": current_ma, "peak_ma": 142.4, "wires": list(wires), "vias": list(vias)}


def wire(box, current_ma=59.4, layer="TopMetal2", axis="x"):
    return {"layer": layer, "box": list(box), "axis": axis, "current_ma": current_ma}


def via_array(box, count, current_ma=59.4):
    # TopVia2 cuts of 0.9 um at a 1.96 um pitch on TopMetal1 and TopMetal2 landings
    x0, y0, x1, y1 = box
    shapes = [("TopMetal1", box), ("TopMetal2", box)]
    for index in range(count):
        x = x0 + 0.5 + index * 1.96
        shapes.append(("TopVia2", (x, y0 + 0.5, x + 0.9, y0 + 1.4)))
    return shapes, {"layer": "TopVia2", "box": list(box), "current_ma": current_ma}


@pytest.mark.parametrize("width, passes", [(3.715, True), (3.71, False)])
def test_route_wire_width_limit(tmp_path, width, passes):
    # 59.4 mA at 16 mA/um needs 3.7125 um of TopMetal2, 3.715 um on the 5 nm grid
    box = (0.0, 0.0, 50.0, width)
    problems, lines = check(stage(tmp_path, [("TopMetal2", box)], [route([wire(box)])]), STAGE)
    assert (problems == []) == passes
    if passes:
        assert capacity(lines, "worst wire") == (59.44, 59.4)
    else:
        assert problems == [f"FAIL {STAGE}: route VDD wire 0 on TopMetal2 (0.000, 0.000)-(50.000, 3.710) "
                            "carries 59.400 mA, over its capacity of 59.360 mA"]


def test_route_wire_along_y(tmp_path):
    # The same wire turned, its width now along x
    box = (0.0, 0.0, 3.71, 50.0)
    problems, _ = check(stage(tmp_path, [("TopMetal2", box)], [route([wire(box, axis="y")])]), STAGE)
    assert len(problems) == 1 and "over its capacity of 59.360 mA" in problems[0]


def test_route_wire_not_covered_fails(tmp_path):
    # A 1 um gap in the drawn wire
    box = (0.0, 0.0, 50.0, 4.0)
    shapes = [("TopMetal2", (0.0, 0.0, 20.0, 4.0)), ("TopMetal2", (21.0, 0.0, 50.0, 4.0))]
    problems, _ = check(stage(tmp_path, shapes, [route([wire(box)])]), STAGE)
    assert len(problems) == 1
    assert "TopMetal2 is missing over (20.000, 0.000)-(21.000, 4.000)" in problems[0]


@pytest.mark.parametrize("count, passes", [(6, True), (5, False)])
def test_route_via_count_limit(tmp_path, count, passes):
    # 59.4 mA at 10 mA a TopVia2 cut needs 6 cuts
    shapes, entry = via_array((0.0, 0.0, 14.0, 2.0), count)
    problems, _ = check(stage(tmp_path, shapes, [route(vias=[entry])]), STAGE)
    assert (problems == []) == passes
    if not passes:
        assert problems == [f"FAIL {STAGE}: route VDD via array 0 on TopVia2 (0.000, 0.000)-(14.000, 2.000) "
                            "carries 59.400 mA, over its capacity of 50.000 mA"]


def test_route_via_without_landing_fails(tmp_path):
    # Six cuts, one of them off the TopMetal1 landing
    shapes, entry = via_array((0.0, 0.0, 14.0, 2.0), 6)
    shapes[0] = ("TopMetal1", (0.0, 0.0, 10.0, 2.0))
    problems, _ = check(stage(tmp_path, shapes, [route(vias=[entry])]), STAGE)
    assert len(problems) == 1
    assert "over its capacity of 50.000 mA (1 of 6 cuts lack TopMetal1 or TopMetal2)" in problems[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_wire_both_orders(tmp_path, order):
    # 4 um carries 64 mA against 59.4 mA, 6 um 96 mA against 40 mA
    narrow = ((0.0, 0.0, 50.0, 4.0), 59.4)
    wide = ((0.0, 10.0, 50.0, 16.0), 40.0)
    entries = [narrow, wide]
    entries = [entries[index] for index in order]
    shapes = [("TopMetal2", box) for box, _ in entries]
    wires = [wire(box, current) for box, current in entries]
    problems, lines = check(stage(tmp_path, shapes, [route(wires)]), STAGE)
    assert problems == []
    assert f"worst wire, route VDD wire {order.index(0)} on TopMetal2 (0.000, 0.000)-(50.000, 4.000): " \
           "capacity 64.000 mA, current 59.400 mA" in "\n".join(lines)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_via_array_both_orders(tmp_path, order):
    # Six cuts for 59.4 mA against three cuts for 20 mA
    arrays = [via_array((0.0, 0.0, 14.0, 2.0), 6), via_array((0.0, 10.0, 14.0, 12.0), 3, current_ma=20.0)]
    arrays = [arrays[index] for index in order]
    shapes = [shape for array_shapes, _ in arrays for shape in array_shapes]
    problems, lines = check(stage(tmp_path, shapes, [route(vias=[entry for _, entry in arrays])]), STAGE)
    assert problems == []
    assert f"worst via array, route VDD via array {order.index(0)} on TopVia2 (0.000, 0.000)-(14.000, 2.000): " \
           "capacity 60.000 mA, current 59.400 mA" in "\n".join(lines)


@pytest.mark.parametrize("entry, words", [
    ({"net": "VDD", "current_ma": 1.0, "peak_ma": 2.0, "wires": [{"layer": "TopMetal2", "box": [0, 0, 5, 1], "axis": "x"}], "vias": []},
     "route VDD wire 0 has no current_ma"),
    ({"net": "VDD", "current_ma": 1.0, "peak_ma": 2.0, "wires": [{"layer": "Poly", "box": [0, 0, 5, 1], "axis": "x", "current_ma": 1.0}], "vias": []},
     "layer 'Poly' is not a metal"),
    ({"net": "VDD", "current_ma": 1.0, "peak_ma": 2.0, "wires": [{"layer": "TopMetal2", "box": [5, 0, 0, 1], "axis": "x", "current_ma": 1.0}], "vias": []},
     "is empty or reversed"),
    ({"net": "VDD", "current_ma": 1.0, "peak_ma": 2.0, "wires": [{"layer": "TopMetal2", "box": [0, 0, 5, 1], "axis": "z", "current_ma": 1.0}], "vias": []},
     "axis must be 'x' or 'y'"),
    ({"net": "VDD", "current_ma": 1.0, "peak_ma": 2.0, "wires": [], "vias": [{"layer": "TopVia2", "box": [0, 0, 5], "current_ma": 1.0}]},
     "has no box of four numbers"),
    ({"net": "VDD", "current_ma": 1.0, "wires": [], "vias": []}, "route VDD has no peak_ma"),
    ({"net": "VDD", "current_ma": 1.0, "peak_ma": 2.0, "wires": [], "vias": []}, "has no wires and no vias"),
    ({"current_ma": 1.0}, "route 0 has no net name"),
])
def test_garbled_route_fails(tmp_path, entry, words):
    problems, _ = check(stage(tmp_path, [("TopMetal2", (0.0, 0.0, 5.0, 1.0))], [entry]), STAGE)
    assert len(problems) == 1 and words in problems[0]


def test_stage_without_routes_fails(tmp_path):
    build = stage(tmp_path, [("TopMetal2", (0.0, 0.0, 5.0, 1.0))], [])
    problems, _ = check(build, STAGE)
    assert problems == [f"FAIL {STAGE}: the plan has no list of routes"]


def test_route_layer_missing_from_gds_fails(tmp_path):
    box = (0.0, 0.0, 50.0, 4.0)
    problems, _ = check(stage(tmp_path, [("TopMetal1", box)], [route([wire(box)])]), STAGE)
    assert len(problems) == 1 and "no TopMetal2 layer (134/0)" in problems[0]


def draw_plan(build, plan, skip_cut=None):
    # Every wire box as drawn metal, every via box filled with landed TopVia2 cuts
    shapes = []
    for route in plan["routes"]:
        for entry in route["wires"]:
            shapes.append((entry["layer"], tuple(entry["box"])))
        for entry in route["vias"]:
            x0, y0, x1, y1 = entry["box"]
            shapes += [("TopMetal1", (x0, y0, x1, y1)), ("TopMetal2", (x0, y0, x1, y1))]
            x = x0 + 0.5
            placed = 0
            while x + 0.9 <= x1 - 0.5 + 1e-9:
                y = y0 + 0.5
                while y + 0.9 <= y1 - 0.5 + 1e-9:
                    if placed != skip_cut:
                        shapes.append(("TopVia2", (x, y, x + 0.9, y + 0.9)))
                    placed += 1
                    y += 1.96
                x += 1.96
    drawing = Drawing(plan["cell"])
    for layer, box in shapes:
        drawing.box(layer, *box)
    drawing.save(build / "gds" / f"{plan['cell']}.gds")
    write_plan(build, plan, plan["cell"])
    return build


def test_stage_plan_passes(tmp_path):
    plan = json.loads(STAGE_PLAN.read_text())
    problems, lines = check(draw_plan(tmp_path, plan), plan["cell"])
    assert problems == []
    text = "\n".join(lines)
    assert "bhips_test_stage 2 routes, 3 wires, 1 via arrays" in text
    assert "worst wire, route VDD wire 0 on TopMetal2 (0.000, 0.000)-(60.000, 4.000): capacity 64.000 mA" in text
    assert "worst via array, route VDD via array 0 on TopVia2 (56.000, 30.000)-(60.000, 40.000): " \
           "capacity 100.000 mA, current 59.400 mA" in text


def test_stage_plan_cut_short_fails(tmp_path):
    # A 6 um box holds six cuts for 60 mA, one cut fewer leaves 50 mA
    plan = json.loads(STAGE_PLAN.read_text())
    plan["routes"][0]["vias"][0]["box"] = [56.0, 30.0, 60.0, 36.0]
    problems, _ = check(draw_plan(tmp_path / "six", plan), plan["cell"])
    assert problems == []
    problems, _ = check(draw_plan(tmp_path / "five", plan, skip_cut=0), plan["cell"])
    assert len(problems) == 1 and "over its capacity of 50.000 mA" in problems[0]
