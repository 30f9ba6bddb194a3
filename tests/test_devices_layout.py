# Device list cells
import copy
import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from bhips import measure
from bhips.layout import netlist
from bhips.layout.plan import PlanError, check_plan, device_current, nets_of

from decks import require_kit

ROOT = Path(__file__).resolve().parents[1]
PLAN = ROOT / "tests" / "cases" / "devices_plan.json"
RESISTOR_PLAN = ROOT / "tests" / "cases" / "resistor_plan.json"
DRAW = ROOT / "bhips" / "layout" / "draw.py"
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
NBULAY = (32, 0)
POLYRES = (128, 0)

# The kit's rppd at the typical corner: 260 ohm a square, 35 ohm um at each head, and a width that the
# subcircuit (weff) and the r3_cmc card (xw) each widen by 6 nm.
RPPD_SHEET_OHM = 260.0
RPPD_HEAD_OHM_UM = 35.0
RPPD_WIDENING_UM = 0.012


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


def resistor_plan():
    return json.loads(RESISTOR_PLAN.read_text())


def resistors_of(cell):
    return [device for device in cell["devices"] if device["device"] == "rppd"]


def resistors():
    return resistors_of(resistor_plan())


def drawn_layout(plan_path, folder):
    print(f"drawing {plan_path.name}")
    gds = folder / f"{plan_path.stem}.gds"
    done = draw(plan_path, gds)
    print(done.stdout.strip())
    assert done.returncode == 0, done.stderr
    layout = db.Layout()
    layout.read(str(gds))
    return layout


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return drawn_layout(PLAN, tmp_path_factory.mktemp("devices"))


@pytest.fixture(scope="module")
def drawn_resistors(tmp_path_factory):
    return drawn_layout(RESISTOR_PLAN, tmp_path_factory.mktemp("resistors"))


# The other parity of each resistor: sense's minus beside its far end, pull's on its near end.
OTHER_COUNTS = {"sense": 3, "pull": 2}


def other_counts():
    changed = resistor_plan()
    for device in resistors_of(changed):
        device["segments"] = OTHER_COUNTS[device["name"]]
    return changed


@pytest.fixture(scope="module")
def drawn_other_counts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("other_counts")
    plan_path = folder / "other_counts.json"
    plan_path.write_text(json.dumps(other_counts()))
    return drawn_layout(plan_path, folder)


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


def port_labels(layout):
    index = layout.find_layer(*METAL3_TEXT)
    return sorted(shape.text_string for shape in layout.top_cell().shapes(index).each() if shape.is_text())


def test_every_port_labelled(drawn):
    print("one Metal3 label for every port")
    assert port_labels(drawn) == sorted(plan()["ports"])


def test_schematic_lists_every_device():
    print("schematic: the ports in order and a line for each device with its body")
    text = netlist.schematic(check_plan(plan()), "test")
    assert ".subckt bhips_devices_test PWM_A PWM_B EN SW CFT CFB GP1 GN1 GP2 GN2 VDD VSS" in text
    assert "Xdriver_p2_p GP2 p2_pre CFT CFT sg13_hv_pmos w=600.0u l=0.4u ng=60 m=1" in text
    assert "Xsense_n sense SW CFB CFB sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1" in text
    assert sum(line.startswith("X") for line in text.splitlines()) == len(plan()["devices"])


def broken(change, original=plan):
    changed = copy.deepcopy(original())
    change(changed)
    return changed


def broken_resistor(change):
    return broken(change, resistor_plan)


def sense(changed):
    return next(device for device in changed["devices"] if device["name"] == "sense")


@pytest.mark.parametrize(
    "changed, words",
    [
        (broken(lambda p: p["devices"][0].update(domain="core")), "unknown domain 'core'"),
        (broken(lambda p: p["devices"][1].pop("source")), "device input_a_p has no source"),
        (broken(lambda p: p["devices"][2].update(w_um=2.005)), "multiple of 10 nm"),
        (broken(lambda p: p["devices"][3].update(l_um=0.4)), "outside 0.45"),
        (broken(lambda p: p["ports"].append("SPARE")), "port SPARE is on no device"),
        (broken(lambda p: p["domains"]["flying"].pop("isolation")), "both put NMOS or resistors in the substrate"),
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
        (json.dumps(broken_resistor(lambda p: sense(p).update(segments=0))), "segments must be a whole number"),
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


# resistors
def test_resistor_segments_drawn(drawn_resistors):
    print("one straight rppd body for every segment, each of the plan's width and length")
    bodies = sorted((round(box.width() * 1e-3, 3), round(box.height() * 1e-3, 3)) for box in
                    (polygon.bbox() for polygon in region(drawn_resistors, POLYRES).merged().each()))
    wanted = sorted((device["w_um"], device["l_um"]) for device in resistors() for _ in range(device["segments"]))
    assert bodies == wanted


def bodies_of(layout, device):
    """A resistor's bodies left to right, found by their size."""
    found = [polygon.bbox().to_dtype(layout.dbu) for polygon in region(layout, POLYRES).merged().each()]
    mine = [box for box in found if abs(box.width() - device["w_um"]) < 1e-3 and abs(box.height() - device["l_um"]) < 1e-3]
    assert len(mine) == device["segments"]
    return sorted(mine, key=lambda box: box.left)


def connectivity(layout):
    """Nets of the resistor heads, contacts and metals up to Metal3, named by their labels."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    layers = {}
    for name, number in (("poly", GATPOLY), ("contact", CONT), ("metal1", METAL1), ("via1", VIA1), ("metal2", METAL2), ("via2", VIA2), ("metal3", METAL3)):
        layers[name] = extractor.make_polygon_layer(layout.layer(*number), name)
    labels = {name: extractor.make_text_layer(layout.layer(*number), f"{name}_text") for name, number in (("metal1", METAL1_TEXT), ("metal3", METAL3_TEXT))}
    order = ["poly", "contact", "metal1", "via1", "metal2", "via2", "metal3"]
    for name in order:
        extractor.connect(layers[name])
    for lower, upper in zip(order, order[1:]):
        extractor.connect(layers[lower], layers[upper])
    for name, text in labels.items():
        extractor.connect(layers[name], text)
    extractor.extract_netlist()
    return extractor, layers


def head_net(extractor, layers, x, y):
    net = extractor.probe_net(layers["poly"], db.DPoint(x, y))
    assert net is not None, f"no head at {x:.2f}, {y:.2f}"
    return net


@pytest.mark.parametrize("other", [False, True], ids=["as_planned", "other_counts"])
@pytest.mark.parametrize("name", [device["name"] for device in resistors()])
def test_resistor_chain_continuous(request, name, other):
    layout = request.getfixturevalue("drawn_other_counts" if other else "drawn_resistors")
    device = next(device for device in resistors_of(other_counts() if other else resistor_plan()) if device["name"] == name)
    count = device["segments"]
    print(f"{name}: {count} segments joined end to end from {device['plus']} to {device['minus']}, one metal path for each pair of ends")
    extractor, layers = connectivity(layout)
    bodies = bodies_of(layout, device)
    near = [head_net(extractor, layers, box.center().x, box.top + 0.3) for box in bodies]
    far = [head_net(extractor, layers, box.center().x, box.bottom - 0.3) for box in bodies]

    # inner nets join one pair of ends each, at alternate ends
    for index in range(count - 1):
        ends = far if index % 2 == 0 else near
        assert ends[index].cluster_id == ends[index + 1].cluster_id
        assert ends[index].name == f"{name}_{index + 1}"

    # the chain's ends reach the ports' tracks
    last = near[-1] if count % 2 == 0 else far[-1]
    assert near[0].name == device["plus"]
    assert last.name == device["minus"]

    # no head touches a net beyond its own pair
    distinct = {net.cluster_id for net in near + far}
    assert len(distinct) == count + 1


@pytest.mark.parametrize("name", [device["name"] for device in resistors()])
def test_resistor_tap_ring(drawn_resistors, name):
    device = next(device for device in resistors() if device["name"] == name)
    domain = resistor_plan()["domains"][device["domain"]]
    print(f"{name}: a p+ tap ring on {domain['nmos_body']} around its bodies" + (", inside an isolbox" if "isolation" in domain else ""))
    bodies = bodies_of(drawn_resistors, device)
    reach = db.DBox(bodies[0].left, bodies[0].bottom, bodies[-1].right, bodies[0].top)
    dbu = drawn_resistors.dbu
    rings = [polygon for polygon in region(drawn_resistors, ACTIV).merged().each()
             if polygon.holes() and polygon.to_dtype(dbu).bbox().contains(reach.center())]
    ring = min(rings, key=lambda polygon: polygon.area())
    hole = db.Polygon(list(ring.each_point_hole(0))).to_dtype(dbu).bbox()
    assert hole.contains(reach.p1) and hole.contains(reach.p2)
    assert (db.Region(ring) - region(drawn_resistors, PSD)).is_empty()
    extractor, layers = connectivity(drawn_resistors)
    box = ring.to_dtype(dbu).bbox()
    tap = extractor.probe_net(layers["metal1"], db.DPoint(box.left + 0.3, box.center().y))
    assert tap is not None and tap.name == domain["nmos_body"]
    isolated = not (region(drawn_resistors, NBULAY) & db.Region(ring)).is_empty()
    assert isolated == ("isolation" in domain)


def test_resistor_cell_ports_labelled(drawn_resistors):
    print("one Metal3 label for every port of the resistor cell")
    assert port_labels(drawn_resistors) == sorted(resistor_plan()["ports"])


def test_resistor_schematic():
    print("schematic: a rppd line for every segment, inner nets named after the resistor, the domain's nmos_body as body")
    text = netlist.schematic(check_plan(resistor_plan()), "test")
    lines = [line for line in text.splitlines() if " rppd " in line]
    assert len(lines) == sum(device["segments"] for device in resistors())
    assert lines[:4] == [
        "Xsense_1 BIAS sense_1 VSS rppd w=0.5u l=72.7u m=1 b=0",
        "Xsense_2 sense_1 sense_2 VSS rppd w=0.5u l=72.7u m=1 b=0",
        "Xsense_3 sense_2 sense_3 VSS rppd w=0.5u l=72.7u m=1 b=0",
        "Xsense_4 sense_3 VSS VSS rppd w=0.5u l=72.7u m=1 b=0",
    ]
    assert "Xpull TAP BIAS VB rppd w=2.0u l=30.6u m=1 b=0" in lines
    assert ".subckt bhips_resistor_test IN OUT BIAS TAP VB VDD VSS" in text


def test_resistance_against_hand(tmp_path):
    require_kit()
    print("resistance of each resistor in the cell's schematic at an ngspice operating point, against sheet and head resistance")
    cell = check_plan(resistor_plan())
    schematic = tmp_path / "cell.spice"
    schematic.write_text(netlist.schematic(cell, "test"))
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")

    # pull alone from TAP; sense alone from BIAS, with TAP, VDD and the switch's source at BIAS so nothing else conducts
    deck = f"""* rppd resistance
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.include {schematic}
.temp 27
Xpull 0 0 0 tap 0 0 0 bhips_resistor_test
Vtap tap 0 1
Xsense high out high high 0 high 0 bhips_resistor_test
Vhigh high 0 1
.control
set numdgt=8
op
let pull_ohm = -1 / i(vtap)
let sense_ohm = -1 / i(vhigh)
print pull_ohm
print sense_ohm
.endc
.end
"""
    output = measure.run_deck(deck, tmp_path / "run")
    for device in resistors():
        width, length = device["w_um"], device["l_um"]
        hand = device["segments"] * (RPPD_SHEET_OHM * length / (width + RPPD_WIDENING_UM) + 2 * RPPD_HEAD_OHM_UM / width)
        simulated = measure.parse(output, f"{device['name']}_ohm")
        print(f"  {device['name']}: {device['segments']} x {width} x {length} um, hand {hand:.1f} ohm, ngspice {simulated:.1f} ohm")
        assert simulated == pytest.approx(hand, rel=0.002)


@pytest.mark.parametrize(
    "changed, words",
    [
        (broken_resistor(lambda p: sense(p).update(fingers=1)), r"unknown keys \['fingers'\]"),
        (broken_resistor(lambda p: sense(p).pop("segments")), "device sense has no segments"),
        (broken_resistor(lambda p: sense(p).pop("minus")), "device sense has no minus"),
        (broken_resistor(lambda p: sense(p).update(device="rpoly")), "device must be one of"),
        (broken_resistor(lambda p: sense(p).update(w_um=0)), "w_um must be a positive number"),
        (broken_resistor(lambda p: sense(p).update(l_um=-72.7)), "l_um must be a positive number"),
        (broken_resistor(lambda p: sense(p).update(w_um=0.495)), "under the kit's 0.5 um"),
        (broken_resistor(lambda p: sense(p).update(w_um=0.5025)), "width 0.5025 um is not a multiple of 5 nm"),
        (broken_resistor(lambda p: sense(p).update(l_um=72.7025)), "segment length 72.7025 um is not a multiple of 5 nm"),
        (broken_resistor(lambda p: sense(p).update(l_um=0.495)), "outside 0.5 to 100.0 um"),
        (broken_resistor(lambda p: sense(p).update(l_um=100.005)), "outside 0.5 to 100.0 um"),
        (broken_resistor(lambda p: sense(p).update(segments=0)), "segments must be a whole number from 1 to 100"),
        (broken_resistor(lambda p: sense(p).update(segments=101)), "segments must be a whole number from 1 to 100"),
        (broken_resistor(lambda p: sense(p).update(segments=2.5)), "segments must be a whole number"),
        (broken_resistor(lambda p: sense(p).update(segments="4")), "segments must be a whole number"),
        (broken_resistor(lambda p: sense(p).update(segments=True)), "segments must be a whole number"),
        (broken_resistor(lambda p: sense(p).update(plus="BIAS VSS")), "plus net 'BIAS VSS' is not a plain net name"),
        (broken_resistor(lambda p: p["devices"][0].update(drain="sense_2")), "inner net sense_2 is a net of the plan"),
        (broken_resistor(lambda p: p["devices"][0].update(name="sense_1")), "segment Xsense_1 has the name of another instance"),
        (broken_resistor(lambda p: p["domains"]["bias"].pop("isolation")), "both put NMOS or resistors in the substrate"),
    ],
)
def test_bad_resistor_refused(changed, words):
    print(f"refused: {words}")
    with pytest.raises(PlanError, match=words):
        check_plan(changed)


@pytest.mark.parametrize("change", [{"w_um": 0.5}, {"l_um": 0.5}, {"l_um": 100.0}, {"segments": 1}, {"segments": 100, "l_um": 1.0}])
def test_resistor_limits_accepted(change):
    print(f"accepted: sense with {change}")
    check_plan(broken_resistor(lambda p: sense(p).update(change)))


def test_resistor_only_domain_has_its_nets():
    print("a domain with resistors and no NMOS still has its body and isolation nets, and its body can be a port")
    cell = check_plan(resistor_plan())
    nets = nets_of(cell["devices"], cell["domains"])
    assert "VB" in nets and "VDD" in nets
    with pytest.raises(PlanError, match="port VB is on no device"):
        check_plan(broken_resistor(lambda p: next(device for device in p["devices"] if device["name"] == "pull").update(domain="rail")))


@pytest.mark.parametrize(
    "currents, width, expected",
    [
        ({"TAP": 0.3, "BIAS": 0.5}, 2.0, 0.3),
        ({"TAP": 0.5, "BIAS": 0.3}, 2.0, 0.3),
        ({"TAP": 5.0, "BIAS": 4.0}, 2.0, 2.4),
        ({"TAP": 4.0, "BIAS": 5.0}, 0.5, 0.6),
        ({"TAP": 5.0}, 2.0, 0.0),
    ],
)
def test_resistor_current(currents, width, expected):
    print(f"resistor current with {currents} at w {width} um: {expected} mA")
    cell = resistor_plan()
    cell["net_current_ma"] = currents
    pull = next(device for device in cell["devices"] if device["name"] == "pull")
    pull["w_um"] = width
    assert device_current(cell, pull) == pytest.approx(expected)
