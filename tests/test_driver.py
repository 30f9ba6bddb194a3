# Gate driver netlist
import json
import re
from pathlib import Path

import pytest

from bhips import driver, measure
from bhips.layout.plan import check_plan

from conftest import stage_record
from decks import render, require_kit

ROOT = Path(__file__).resolve().parents[1]
STAGE = ROOT / "build" / "stage.json"

# switch node levels of each state, CFT, CFB, SW
LEVELS = {(1, 1): (3.3, 1.65, 3.3), (1, 0): (3.3, 1.65, 1.65), (0, 1): (1.65, 0.0, 1.65), (0, 0): (1.65, 0.0, 0.0)}


def stage():
    return stage_record()


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("driver") / "bhips_driver.spice"
    print(f"driver: writing {path}")
    driver.write_schematic(STAGE, path)
    return path


@pytest.mark.parametrize("enable, pwm_a, pwm_b", [(1, 1, 1), (1, 1, 0), (1, 0, 1), (1, 0, 0), (0, 1, 1)])
def test_state_gates(schematic, tmp_path, enable, pwm_a, pwm_b):
    require_kit()
    state = (pwm_a, pwm_b) if enable else (0, 0)
    cft, cfb, sw = LEVELS[state]
    deck = render("driver_states.sp", driver=schematic, cells=ROOT / "build" / "spice", cft=cft, cfb=cfb, sw=sw,
                  pwm_a=3.3 * pwm_a, pwm_b=3.3 * pwm_b, en=3.3 * enable)
    output = measure.run_deck(deck, tmp_path / "run")
    values = {name: measure.parse(output, f"{name}") for name in ("v(gp1)", "v(gn1)", "v(gp2)", "v(gn2)", "i(vvdd)", "i(vcft)")}
    print(f"driver: EN {enable}, PWM_A {pwm_a}, PWM_B {pwm_b}: {values}")

    # each gate at the rail that turns its switch on or off
    on = {"P1": state[0] == 1, "N1": state[0] == 0, "P2": state[1] == 1, "N2": state[1] == 0}
    expected = {
        "v(gp1)": 0.0 if on["P1"] else 3.3,
        "v(gn1)": 3.3 if on["N1"] else 0.0,
        "v(gp2)": cfb if on["P2"] else cft,
        "v(gn2)": cft if on["N2"] else cfb,
    }
    for name, level in expected.items():
        assert abs(values[name] - level) < 0.05, f"{name} is {values[name]:.3f} V, expected {level} V"

    # no standing current from either supply
    assert abs(values["i(vvdd)"]) < 50e-6
    assert abs(values["i(vcft)"]) < 50e-6


def test_plan_is_drawable():
    cell = driver.plan(*driver.load(STAGE))
    check_plan(cell)
    used = {device[key] for device in cell["devices"] for key in ("drain", "gate", "source")}
    assert set(driver.PORTS) <= used | {"CFB", "CFT", "VDD", "VSS"}
    print(f"driver: {len(cell['devices'])} devices, {sum(device['w_um'] for device in cell['devices']):.0f} um of gate")


def test_last_stage_follows_switch_width():
    sizes, devices = driver.load(STAGE)
    wider = json.loads(json.dumps(sizes))
    wider["switches"]["P2"]["w_um"] *= 2
    narrow = {part.name: part.w_um for part in driver.build(sizes, devices)}
    wide = {part.name: part.w_um for part in driver.build(wider, devices)}
    for name in ("last_p2_n", "last_p2_p", "sense_p2_n", "bypass_p2_n"):
        assert wide[name] / narrow[name] == pytest.approx(2.0, rel=0.02), name
    assert wide["last_p1_n"] == narrow["last_p1_n"]


def test_detector_scale_moves_only_the_sense_devices():
    sizes, devices = driver.load(STAGE)
    base = widths_by_device(driver.build(sizes, devices))
    scaled = widths_by_device(driver.build(sizes, devices, detector_scale=2.0))
    changed = {name for name in base if abs(base[name] - scaled[name]) > 0.02}
    assert changed == {"sense_p1_n", "sense_n1_p", "sense_p2_n", "sense_n2_p"}


def widths_by_device(parts):
    """Gate width of each device, its parallel parts added together."""
    names = {part.name for part in parts}
    widths = {}
    for part in parts:
        stem, _, index = part.name.rpartition("_")
        name = stem if index.isdigit() and stem in names else part.name
        widths[name] = widths.get(name, 0.0) + part.w_um
    return widths


def test_missing_stage(tmp_path):
    with pytest.raises(driver.DriverError, match="no such stage file"):
        driver.load(tmp_path / "stage.json")


def test_garbled_stage(tmp_path):
    path = tmp_path / "stage.json"
    path.write_text('{"switches": {')
    with pytest.raises(driver.DriverError, match="not valid JSON"):
        driver.load(path)


def test_stage_without_a_switch(tmp_path):
    data = stage()
    del data["switches"]["N2"]
    path = tmp_path / "stage.json"
    path.write_text(json.dumps(data))
    with pytest.raises(driver.DriverError, match="P1, P2, N1 and N2"):
        driver.load(path)


def test_stage_with_a_zero_width(tmp_path):
    data = stage()
    data["switches"]["P1"]["w_um"] = 0
    path = tmp_path / "stage.json"
    path.write_text(json.dumps(data))
    with pytest.raises(driver.DriverError, match="P1 has no positive w_um"):
        driver.load(path)


def test_schematic_matches_plan(schematic):
    text = schematic.read_text()
    cell = driver.plan(*driver.load(STAGE))
    assert len(re.findall(r"^X", text, re.MULTILINE)) == len(cell["devices"])
    assert text.splitlines()[1].split()[2:] == list(driver.PORTS)


@pytest.mark.parametrize("vcf, on", [(0.9, False), (1.3, True)])
def test_flying_outputs_wait_for_the_supply(schematic, tmp_path, vcf, on):
    """With EN low N2 is held on, but only once C_F holds enough to drive it; P2 stays off."""
    require_kit()
    deck = render("driver_states.sp", driver=schematic, cells=ROOT / "build" / "spice", cft=vcf, cfb=0.0, sw=0.0, pwm_a=0.0, pwm_b=0.0, en=0.0)
    output = measure.run_deck(deck, tmp_path / "run")
    gn2, gp2 = measure.parse(output, "v(gn2)"), measure.parse(output, "v(gp2)")
    print(f"driver: V_CF {vcf} V, GN2 {gn2:.3f} V, GP2 {gp2:.3f} V")
    assert abs(gn2 - (vcf if on else 0.0)) < 0.05
    assert abs(gp2 - vcf) < 0.05


def test_wide_device_is_split_into_equal_parts():
    builder = driver.Builder()
    builder.add("wide", driver.PMOS, "flying", 20.0 * 450, "out", "in", "CFT")
    builder.add("edge", driver.NMOS, "rail", 10.0 * 200, "out", "in", "VSS")
    parts = [device for device in builder.devices if device.name.startswith("wide")]
    print(f"driver: {[(part.name, part.fingers, part.w_um) for part in builder.devices]}")
    assert [part.name for part in parts] == ["wide", "wide_2", "wide_3"]
    assert all(part.fingers == 150 and part.w_um == pytest.approx(3000.0) for part in parts)
    assert all((part.drain, part.gate, part.source) == ("out", "in", "CFT") for part in parts)
    edge = [device for device in builder.devices if device.name.startswith("edge")]
    assert len(edge) == 1 and edge[0].fingers == 200


def test_split_part_name_taken_fails():
    builder = driver.Builder()
    builder.add("wide_2", driver.PMOS, "flying", 20.0, "out", "in", "CFT")
    with pytest.raises(driver.DriverError, match="wide_2 is defined twice"):
        builder.add("wide", driver.PMOS, "flying", 20.0 * 300, "out", "in", "CFT")
