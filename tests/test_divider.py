# Reference divider
import json
import math
import re
import statistics
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from bhips import divider, measure
from bhips import spec as specification
from bhips.devices import DeviceData

from conftest import hand_devices, stage_record
from decks import render, require_kit
from test_devices_layout import draw

ROOT = Path(__file__).resolve().parents[1]
STAGE = ROOT / "build" / "stage.json"
BENCH = ROOT / "benches" / "divider.sp"
LIMITS = ROOT / "signoff" / "bhips.limits.toml"
PA_DRIVER = ROOT / "tests" / "cases" / "pa_driver.toml"
EXTRACTED = ROOT / "build" / "extracted" / "bhips_divider.spice"
SAMPLES = 20
SEED = 11

# the hand device data's 260 Ohm/sq at ff takes shorter units than the kit's 229 Ohm/sq, so a wider unit
TARGETS = {"units": 24, "unit_w_um": 1.5, "idd_ua": 8.5, "ratio_margin_pct": 0.1, "load_pf": 1.0}

LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Activ": (1, 0), "PolyRes": (128, 0)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25)}


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    stage_record()
    folder = tmp_path_factory.mktemp("divider")
    print(f"divider: plan and schematic from {STAGE} into {folder}")
    cell = divider.plan(STAGE)
    plan_path = folder / "bhips_divider.json"
    plan_path.write_text(json.dumps(cell, indent=2))
    netlist = folder / "bhips_divider.spice"
    netlist.write_text(divider.schematic(cell, STAGE))
    return cell, plan_path, netlist


def hand_data(tmp_path, sheets=None):
    data = hand_devices()
    for name, sheet in (sheets or {}).items():
        data["corners"][name]["rppd_ohm_sq"] = sheet
    path = tmp_path / "hand_devices.json"
    path.write_text(json.dumps(data))
    return DeviceData(path)


def targets(**changes):
    return dict(TARGETS, **changes)


# hand estimate
def test_unit_sigma_by_hand():
    print("one 1 x 100 um unit: 0.15 % from the sheet, 0.1 % from the width, 0.01 % from the length")
    expected = math.sqrt(0.0015**2 + 0.001**2 + 0.0001**2)
    assert divider.unit_sigma(1.0, 100.0) == pytest.approx(expected, rel=1e-9)
    print("two legs of 8 such units: 3 sigma of the ratio is 300 sigma / 4")
    assert divider.ratio_three_sigma_pct(1.0, 100.0, 8) == pytest.approx(300 * expected / 4, rel=1e-9)


def test_ratio_just_past_and_just_inside_the_limit(spec, tmp_path):
    devices = hand_data(tmp_path)
    widths = [round(0.5 + 0.005 * step, 3) for step in range(200)]
    predicted = {}
    for width in widths:
        length = divider.unit_length(spec.corners, devices, width, 24, 8.5)
        predicted[width] = divider.ratio_three_sigma_pct(width, length, 24)
    past = max(width for width in widths if predicted[width] > 0.2)
    inside = min(width for width in widths if predicted[width] <= 0.2)
    print(f"divider: {past} um predicts {predicted[past]:.4f} %, {inside} um predicts {predicted[inside]:.4f} %")
    assert inside == round(past + 0.005, 3)
    assert predicted[past] < 0.202 and predicted[inside] > 0.198
    with pytest.raises(divider.DividerError, match="past the locked 0.2 %"):
        divider.make_plan(targets(unit_w_um=past, ratio_margin_pct=0.0), spec.corners, devices, 0.2, 10.0)
    assert divider.make_plan(targets(unit_w_um=inside, ratio_margin_pct=0.0), spec.corners, devices, 0.2, 10.0)["units"] == 24


def test_ratio_margin_refuses_before_the_limit(spec, tmp_path):
    devices = hand_data(tmp_path)
    print("a 0.9 um unit predicts about 0.15 %: inside the limit, past a 0.1 % margin")
    with pytest.raises(divider.DividerError, match="that the margin leaves"):
        divider.make_plan(targets(unit_w_um=0.9), spec.corners, devices, 0.2, 10.0)
    assert divider.make_plan(targets(unit_w_um=0.9, ratio_margin_pct=0.0), spec.corners, devices, 0.2, 10.0)


def test_current_just_over_and_just_under_the_limit(spec, tmp_path):
    devices = hand_data(tmp_path)
    print("a target of 10.01 uA against a 10 uA limit is refused, 9.99 uA is taken")
    with pytest.raises(divider.DividerError, match="over the 10.0 uA limit"):
        divider.make_plan(targets(idd_ua=10.01, ratio_margin_pct=0.0), spec.corners, devices, 0.2, 10.0)
    cell = divider.make_plan(targets(idd_ua=9.99, ratio_margin_pct=0.0), spec.corners, devices, 0.2, 10.0)
    assert 9.98 < max(cell["predicted"]["idd_ua"].values()) <= 9.99


@pytest.mark.parametrize("sheets, worst", [({"tt": 200.0}, "tt"), ({"ff": 200.0}, "ff"), ({"ss": 150.0, "ff": 200.0}, "ss")])
def test_worst_corner_in_either_order(spec, tmp_path, sheets, worst):
    devices = hand_data(tmp_path, sheets)
    cell = divider.make_plan(targets(), spec.corners, devices, 0.2, 10.0)
    currents = cell["predicted"]["idd_ua"]
    print(f"divider: sheets {sheets} give {currents}, worst {cell['predicted']['idd_worst_corner']}")
    assert cell["predicted"]["idd_worst_corner"] == worst
    assert currents[worst] == pytest.approx(8.5, rel=1e-3) and currents[worst] <= 8.5


def test_current_by_hand(spec, tmp_path):
    devices = hand_data(tmp_path)
    print("a 1 x 100 um unit at 260 Ohm/sq is 26,000 Ohm and two 35 Ohm heads")
    currents = divider.corner_currents(spec.corners, devices, 1.0, 100.0, 10)
    assert currents["tt"] == pytest.approx(3.3 / (20 * 26070.0) * 1e6, rel=1e-9)


@pytest.mark.parametrize("changes, message", [
    ({"units": 23}, "even whole number"),
    ({"units": 0}, "even whole number"),
    ({"unit_w_um": 0.45}, "under the kit's 0.5 um"),
])
def test_bad_targets_fail(spec, tmp_path, changes, message):
    print(f"divider targets {changes}")
    with pytest.raises(divider.DividerError, match=message):
        divider.make_plan(targets(**changes), spec.corners, hand_data(tmp_path), 0.2, 10.0)


# inputs
def inputs(tmp_path, spec_text=None, limits_text=None, stage=None):
    """A stage file that names a copy of pa_driver.toml, whose limits are a copy of the locked file."""
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "bhips.limits.toml").write_text(LIMITS.read_text() if limits_text is None else limits_text)
    spec_path = tmp_path / "pa_driver.toml"
    spec_path.write_text(PA_DRIVER.read_text() if spec_text is None else spec_text)
    stage_path = tmp_path / "stage.json"
    record = {"spec": str(spec_path), "devices": str(ROOT / "data" / "sg13g2_devices.json")} if stage is None else stage
    stage_path.write_text(record if isinstance(record, str) else json.dumps(record))
    return stage_path


def test_inputs_read(tmp_path):
    print("the copies read as the originals do")
    assert divider.plan(inputs(tmp_path), tmp_path)["units"] == tomllib.loads(PA_DRIVER.read_text())["divider"]["units"]


def test_missing_stage_file_fails(tmp_path):
    print("divider plan with no stage file")
    with pytest.raises(divider.DividerError, match="no such stage file"):
        divider.plan(tmp_path / "stage.json", tmp_path)


def without_table(text):
    return re.sub(r"(?s)\n# VDD/2 reference.*?\[divider\].*?load_pf = [^\n]*\n", "\n", text)


def row_changed(old, new):
    text = LIMITS.read_text()
    block = text[text.index('name = "divider_ratio"'):]
    assert old in block
    return text[: text.index('name = "divider_ratio"')] + block.replace(old, new, 1)


BAD_INPUTS = [
    ("garbled stage file", {"stage": "{\"spec\": "}, "not valid JSON"),
    ("stage file naming no specification", {"stage": {"devices": "data/sg13g2_devices.json"}}, "no specification or device data named"),
    ("missing divider table", {"spec_text": without_table(PA_DRIVER.read_text())}, r"no \[divider\] table"),
    ("garbled divider table", {"spec_text": PA_DRIVER.read_text().replace("idd_ua = 8.5", "idd_ua = \"8.5\"")}, "divider.idd_ua must be a number"),
    ("missing limits row", {"limits_text": row_changed('name = "divider_ratio"', 'name = "divider_gain"')}, "no single"),
    ("garbled limits row", {"limits_text": row_changed("max = 0.2", 'max = "0.2"')}, "has no number for max"),
    ("lopsided limits row", {"limits_text": row_changed("max = 0.2", "max = 0.3")}, "not a symmetric limit"),
    ("limits row of another statistic", {"limits_text": row_changed('statistic = "3sigma"', 'statistic = "sigma"')}, "hand estimate is a 3sigma"),
]


@pytest.mark.parametrize("case, change, message", BAD_INPUTS, ids=[case[0] for case in BAD_INPUTS])
def test_bad_inputs_fail(tmp_path, case, change, message):
    print(f"divider plan on a bad input: {case}")
    stage_path = inputs(tmp_path, **change)
    with pytest.raises((divider.DividerError, specification.SpecError), match=message):
        divider.plan(stage_path, tmp_path)


def test_current_limit_agrees_with_signoff():
    print("board.divider_ua is the max of the divider_idd row in signoff/bhips.toml")
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "bhips.toml").read_text()).get("spec", [])}
    board = tomllib.loads(PA_DRIVER.read_text())["board"]["divider_ua"]
    assert rows["divider_idd"]["max"] == board


# second simulations
def test_mismatch_against_hand_estimate(views, tmp_path):
    require_kit()
    cell, _, netlist = views
    deck = render("divider_mismatch.sp", netlist=netlist, seed=SEED, samples=SAMPLES)
    output = measure.run_deck(deck, tmp_path / "mismatch")
    errors = [measure.parse(output, f"sample_{index}") for index in range(SAMPLES)]
    sampled = 3 * statistics.stdev(errors)
    predicted = cell["predicted"]["ratio_three_sigma_pct"]
    print(f"divider: {SAMPLES} samples at seed {SEED}, 3 sigma {sampled:.4f} % against {predicted:.4f} % by hand")
    assert len(set(errors)) == SAMPLES
    assert predicted / 1.5 < sampled < predicted * 1.5


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_current_against_hand_estimate(views, spec, tmp_path, corner):
    require_kit()
    cell, _, netlist = views
    point = next(entry for entry in spec.corners if entry.name == corner)
    deck = render("divider_corner.sp", netlist=netlist, res=point.res, temp=point.temp, vdd=point.vdd)
    output = measure.run_deck(deck, tmp_path / corner)
    simulated = measure.parse(output, "idd_ua")
    predicted = cell["predicted"]["idd_ua"][corner]
    print(f"divider: {corner} current {simulated:.4f} uA in ngspice, {predicted:.4f} uA by hand")
    assert simulated == pytest.approx(predicted, rel=0.05)
    assert abs(measure.parse(output, "ratio_error_pct")) < 0.01


def bench_body(load="1p"):
    lines = BENCH.read_text().split("\n")[1:]
    text = "\n".join(lines)
    assert re.search(r"(?m)^Cload vref 0 1p$", text), "the bench's load is not the 1 pF of the targets"
    return re.sub(r"(?m)^Cload vref 0 1p$", f"Cload vref 0 {load}", text)


def test_bench_load_is_the_targets():
    print("the bench's VREF load is divider.load_pf")
    load = tomllib.loads(PA_DRIVER.read_text())["divider"]["load_pf"]
    assert re.search(rf"(?m)^Cload vref 0 {load:g}p$", BENCH.read_text())


def test_settling_against_hand_estimate(views, tmp_path):
    require_kit()
    cell, _, netlist = views
    output = measure.run_deck(render("divider_bench.sp", netlist=netlist, body=bench_body()), tmp_path / "bench")
    settle = measure.parse(output, "settle_us")

    # a 1 us ramp leaves tau * slope behind it, less than the full step that ln(100) assumes
    bound = cell["predicted"]["settle_us"]
    tau = bound / math.log(100)
    ramp = 1.0
    lag = 200 * tau / ramp * (1 - math.exp(-ramp / tau))
    after_ramp = tau * math.log(lag)
    print(f"divider: settles in {settle:.4f} us; R C ln(100) = {bound:.4f} us, after a {ramp} us ramp {after_ramp:.4f} us")
    assert 0.5 * bound < settle < bound
    assert settle == pytest.approx(after_ramp, rel=0.10)
    assert abs(measure.parse(output, "ratio_error_pct")) < 0.01
    assert measure.parse(output, "idd_ua") == pytest.approx(cell["predicted"]["idd_ua"]["tt"], rel=0.05)


def test_bench_refuses_an_unsettled_reference(views, tmp_path):
    require_kit()
    _, _, netlist = views
    print("with 100 pF on VREF the 10 us window ends unsettled: ngspice reports the failed measure and prints no settle_us number")
    folder = tmp_path / "unsettled"
    with pytest.raises(measure.MeasureError):
        measure.parse(measure.run_deck(render("divider_bench.sp", netlist=netlist, body=bench_body("100p")), folder), "settle_us")
    log = (folder / "run.log").read_text()
    assert "settled" in log and "failed" in log
    assert not re.search(rf"(?m)^settle_us = {measure.NUMBER}\s*$", log)


def test_extracted_divider_against_schematic(views, tmp_path):
    require_kit()
    cell, _, _ = views
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED.relative_to(ROOT)} is missing; run make gds extract")
    output = measure.run_deck(render("divider_corner.sp", netlist=EXTRACTED, res="typ", temp=27, vdd=3.3), tmp_path / "extracted")
    current = measure.parse(output, "idd_ua")
    error = measure.parse(output, "ratio_error_pct")
    print(f"divider: extracted at tt {current:.4f} uA, ratio error {error:.4f} %")
    assert current == pytest.approx(cell["predicted"]["idd_ua"]["tt"], rel=0.05)
    assert abs(error) < 0.01


# layout
class Drawn:
    """The drawn divider's resistor bodies and the nets at their ends."""

    def __init__(self, gds):
        self.layout = db.Layout()
        self.layout.read(str(gds))
        top = self.layout.top_cell()
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        layers = {name: self.netlist.make_layer(self.layout.layer(*number), name) for name, number in LAYERS.items()}
        texts = {name: self.netlist.make_text_layer(self.layout.layer(*number), f"{name}.text") for name, number in TEXTS.items()}
        for name in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Activ"):
            self.netlist.connect(layers[name])
        for lower, upper in (("GatPoly", "Cont"), ("Activ", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2")):
            self.netlist.connect(layers[lower], layers[upper])
        for name, text in texts.items():
            self.netlist.connect(layers[name], text)
        self.netlist.extract_netlist()
        self.layers = layers
        self.texts = {name: [(shape.text_string, db.DPoint(shape.dtext.x, shape.dtext.y)) for shape in top.shapes(self.layout.layer(*number)).each() if shape.is_text()]
                      for name, number in TEXTS.items()}
        self.regions = {name: db.Region(top.begin_shapes_rec(self.layout.layer(*number))) for name, number in LAYERS.items()}
        self.bodies = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in self.regions["PolyRes"].merged().each()]

    def net(self, layer, x, y):
        found = self.netlist.probe_net(self.layers[layer], db.DPoint(x, y))
        return found.expanded_name() if found else None

    def ends(self, body):
        """Nets of the head poly just past each end of a body."""
        if body.height() > body.width():
            points = [(body.center().x, body.bottom - 0.1), (body.center().x, body.top + 0.1)]
        else:
            points = [(body.left - 0.1, body.center().y), (body.right + 0.1, body.center().y)]
        return [self.net("GatPoly", x, y) for x, y in points]


@pytest.fixture(scope="module")
def drawn(views, tmp_path_factory):
    _, plan_path, _ = views
    gds = tmp_path_factory.mktemp("divider_gds") / "bhips_divider.gds"
    print(f"drawing {plan_path.name}")
    done = draw(plan_path, gds)
    print(done.stdout.strip())
    assert done.returncode == 0, done.stderr
    return Drawn(gds)


def legs(drawn):
    """Bodies of each leg walked from its port, and the dummies with both ends on VSS."""
    edges = {index: drawn.ends(body) for index, body in enumerate(drawn.bodies)}
    dummies = [index for index, ends in edges.items() if ends == ["VSS", "VSS"]]
    walked = {}
    for leg, start, stop in (("A", "VDD", "VREF"), ("B", "VREF", "VSS")):
        path, net = [], start
        while net != stop:
            step = [index for index, ends in edges.items() if net in ends and index not in path and index not in dummies]
            step = [index for index in step if not any(index in other for other in walked.values())]
            assert len(step) == 1, f"leg {leg}: net {net} reaches {len(step)} more bodies"
            path.append(step[0])
            net = [end for end in edges[step[0]] if end != net][0]
        walked[leg] = path
    return walked, dummies


def test_legs_in_common_centroid_order(views, drawn):
    cell, _, _ = views
    walked, dummies = legs(drawn)
    units = [body for index, body in enumerate(drawn.bodies) if index not in dummies]
    columns = sorted({round(body.left, 3) for body in units})
    rows = sorted({round(body.bottom, 3) for body in units}, reverse=True)
    print(f"divider: {len(walked['A'])} and {len(walked['B'])} units a leg in {len(rows)} rows of {len(columns)} columns")
    assert len(walked["A"]) == len(walked["B"]) == cell["units"]
    assert len(rows) == 2

    # leg of each position against the plan's rows
    drawn_rows = [["?"] * len(columns) for _ in rows]
    for leg, path in walked.items():
        for index in path:
            body = drawn.bodies[index]
            drawn_rows[rows.index(round(body.bottom, 3))][columns.index(round(body.left, 3))] = leg
    print("divider: " + " over ".join("".join(row) for row in drawn_rows))
    assert drawn_rows == cell["rows"]
    assert "".join(drawn_rows[0][:4]) == "ABBA" and "".join(drawn_rows[1][:4]) == "BAAB"

    # one centre for both legs
    centres = {leg: (statistics.fmean(drawn.bodies[index].center().x for index in path), statistics.fmean(drawn.bodies[index].center().y for index in path))
               for leg, path in walked.items()}
    print(f"divider: centroids {centres}")
    assert centres["A"][0] == pytest.approx(centres["B"][0], abs=1e-6)
    assert centres["A"][1] == pytest.approx(centres["B"][1], abs=1e-6)


def test_dummies_on_every_edge_tied_to_vss(drawn):
    walked, dummies = legs(drawn)
    used = {index for path in walked.values() for index in path}
    assert len(dummies) + len(used) == len(drawn.bodies), "a body is neither in a leg nor a dummy on VSS"
    units = [drawn.bodies[index] for index in used]
    left = min(body.left for body in units)
    right = max(body.right for body in units)
    bottom = min(body.bottom for body in units)
    top = max(body.top for body in units)
    outside = {
        "left": [index for index in dummies if drawn.bodies[index].right < left],
        "right": [index for index in dummies if drawn.bodies[index].left > right],
        "top": [index for index in dummies if drawn.bodies[index].bottom > top],
        "bottom": [index for index in dummies if drawn.bodies[index].top < bottom],
    }
    print(f"divider: {len(dummies)} dummies on VSS; " + ", ".join(f"{edge} {len(found)}" for edge, found in outside.items()))
    for edge in ("left", "right"):
        assert len(outside[edge]) == 2, f"no dummy beside both rows on the {edge}"
    for edge in ("top", "bottom"):
        assert len(outside[edge]) == 1, f"no dummy along the {edge}"
        body = drawn.bodies[outside[edge][0]]
        assert body.left <= left - 1.0 and body.right >= right + 1.0, f"the {edge} dummy does not span the side columns"
    assert len(dummies) == 6


def test_tap_ring_on_vss_around_the_array(drawn):
    ring = drawn.regions["Activ"].merged()
    print(f"divider: {ring.count()} Activ shape, {sum(polygon.holes() for polygon in ring.each())} hole")
    assert ring.count() == 1 and next(ring.each()).holes() == 1
    box = ring.bbox().to_dtype(drawn.layout.dbu)
    assert all(box.contains(body.p1) and box.contains(body.p2) for body in drawn.bodies)
    point = next(ring.each()).bbox().to_dtype(drawn.layout.dbu)
    assert drawn.net("Activ", point.left + 0.3, point.center().y) == "VSS"


def test_every_port_labelled_on_metal(views, drawn):
    cell, _, _ = views
    found = {}
    for metal, labels in drawn.texts.items():
        for text, position in labels:
            assert drawn.net(metal, position.x, position.y) == text, f"{text} is not on {metal} of its net"
            found[text] = metal
    print(f"divider: labels {found}")
    assert sorted(found) == sorted(cell["ports"])
