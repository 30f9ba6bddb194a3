# Device data against ngspice and by hand
import argparse
import copy
import json
from pathlib import Path

import pytest

from bhips import characterise, measure
from bhips.devices import DeviceData, DeviceError

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "data" / "sg13g2_devices.json"
LIMITS = ROOT / "signoff" / "bhips.limits.toml"
CMIM_FF_UM2 = 1.5

# hand data for the reader
HAND = {
    "corners": {
        "tt": {
            "process": "tt", "vdd_v": 3.0, "temp_c": 27, "res": "typ", "cap": "typ",
            "vgs_v": [1.0, 2.0, 3.0],
            "ron_ohm_um": {"nmos": [4000.0, 2000.0, 1000.0], "nmos_substrate": [8000.0, 4000.0, 2000.0], "pmos": [12000.0, 6000.0, 3000.0]},
            "drive_ua_um": {"nmos": [20.0, 120.0, 300.0], "pmos": [5.0, 40.0, 100.0]},
            "gate_charge_fc_um": {"nmos": [2.0, 4.0, 7.0], "pmos": [1.0, 3.0, 5.0]},
            "drain_charge_ff_um": {"nmos": 0.6, "pmos": 0.5},
            "current_ua_um": [1, 10, 100],
            "third_quadrant_v": {"nmos": [0.5, 0.7, 1.0], "pmos": [0.4, 0.6, 0.9]},
            "cmim_ff_um2": 1.5,
            "rppd_ohm_sq": 260.0,
        }
    }
}


def corner(name):
    return measure.corners(LIMITS)[name]


@pytest.fixture(scope="module")
def devices():
    if not DATA.is_file():
        pytest.fail(f"{DATA} is missing; run .venv/bin/python -m bhips.cli char --jobs 3")
    return DeviceData(DATA)


def write(tmp_path, data, name="devices.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data, indent=2))
    return path


# data against a fresh ngspice run
@pytest.mark.parametrize("name, device, vgs", [("tt", "nmos", "vdd"), ("ss", "nmos", 1.385), ("ff", "pmos", "vdd")])
def test_point_resimulated(name, device, vgs, devices, tmp_path):
    spec = corner(name)
    assert devices.vdd(name) == spec["vdd"]
    assert devices.temp(name) == spec["temp"]
    level = spec["vdd"] if vgs == "vdd" else vgs
    stored = devices.ron_ohm_um(name, device, level)
    simulated = characterise.point(spec, device, level, tmp_path / name)["ron_ohm_um"]
    print(f"{name} {device} at {level} V: data {stored:.1f} ohm um, ngspice {simulated:.1f} ohm um, {100 * (stored / simulated - 1):+.3f} %")
    assert stored == pytest.approx(simulated, rel=0.02)


def test_drive_resimulated(devices, tmp_path):
    spec = corner("tt")
    level = 1.5
    stored = devices.drive_ua_um("tt", "pmos", level)
    simulated = characterise.point(spec, "pmos", level, tmp_path / "tt")["drive_ua_um"]
    width = characterise.DEVICES["pmos"]["w_um"]
    print(f"tt pmos at V_SG {level} V and V_SD {characterise.DRIVE_V} V: data {stored:.3f} uA/um, ngspice {simulated:.3f} uA/um, {100 * (stored / simulated - 1):+.3f} %, {simulated * width / 1000:.2f} mA at {width} um")
    assert stored == pytest.approx(simulated, rel=0.02)


def test_data_geometry():
    header = json.loads(DATA.read_text())
    print(f"devices in the data: {header['devices']}")
    assert header["devices"] == characterise.DEVICES
    assert "drive_ua_um" in header["methods"]


# gate charge and cmim by hand
def test_gate_charge_against_capacitance(devices, tmp_path):
    spec = corner("tt")
    vdd = spec["vdd"]
    capacitance = characterise.point(spec, "nmos", vdd, tmp_path / "tt")["cgg_ff_um"]
    charge = devices.gate_charge_fc_um("tt", "nmos", vdd)
    below = devices.gate_charge_fc_um("tt", "nmos", vdd - characterise.GRID_STEP_V)
    slope = (charge - below) / characterise.GRID_STEP_V
    ratio = charge / (capacitance * vdd)
    print(f"tt nmos at {vdd} V: op point C_gg {capacitance:.4f} fF/um, dQ/dV of the data {slope:.4f} fF/um, Q {charge:.4f} fC/um, Q / (C_gg V) {ratio:.3f}")
    assert slope == pytest.approx(capacitance, rel=0.02)

    # C_gg climbs from about half its top value below threshold to its top at vdd, so Q / (C_gg vdd) lies between 0.75 and 1.
    assert 0.75 < ratio <= 1.0


def test_cmim_density(devices):
    for name in devices.corners():
        print(f"{name} cmim {devices.cmim_ff_um2(name):.4f} fF/um2 at cap {corner(name)['cap']}")
    print(f"tt cmim {devices.cmim_ff_um2('tt'):.4f} fF/um2 against {CMIM_FF_UM2} fF/um2")
    assert devices.cmim_ff_um2("tt") == pytest.approx(CMIM_FF_UM2, rel=0.03)


# reader interpolation
def test_reader_at_grid_point(devices, tmp_path):
    hand = DeviceData.load(write(tmp_path, HAND))
    print(f"hand data at 2.0 V: R_on {hand.ron_ohm_um('tt', 'nmos', 2.0)} against 2000, Q {hand.gate_charge_fc_um('tt', 'nmos', 2.0)} against 4")
    assert hand.ron_ohm_um("tt", "nmos", 2.0) == pytest.approx(2000.0, rel=1e-12)
    assert hand.gate_charge_fc_um("tt", "nmos", 2.0) == pytest.approx(4.0, rel=1e-12)
    assert hand.third_quadrant_v("tt", "pmos", 10) == pytest.approx(0.6, rel=1e-12)
    assert hand.drive_ua_um("tt", "pmos", 2.0) == pytest.approx(40.0, rel=1e-12)

    stored = json.loads(DATA.read_text())["corners"]["tt"]
    for index in (0, len(stored["vgs_v"]) // 2, len(stored["vgs_v"]) - 1):
        level = stored["vgs_v"][index]
        print(f"tt data at {level} V: reader {devices.ron_ohm_um('tt', 'pmos', level)} against stored {stored['ron_ohm_um']['pmos'][index]}")
        assert devices.ron_ohm_um("tt", "pmos", level) == pytest.approx(stored["ron_ohm_um"]["pmos"][index], rel=1e-12)


def test_reader_between_points(tmp_path):
    hand = DeviceData.load(write(tmp_path, HAND))

    # halfway in conductance, 1 / ((1/4000 + 1/2000) / 2)
    resistance = hand.ron_ohm_um("tt", "nmos", 1.5)
    charge = hand.gate_charge_fc_um("tt", "nmos", 2.5)
    drop = hand.third_quadrant_v("tt", "nmos", 10 ** 1.5)
    drive = hand.drive_ua_um("tt", "nmos", 1.25)
    print(f"R_on at 1.5 V {resistance:.3f} against 2666.667, Q at 2.5 V {charge:.4f} against 5.5, drop at 31.6 uA/um {drop:.4f} against 0.85, drive at 1.25 V {drive:.3f} against 45")
    assert resistance == pytest.approx(8000.0 / 3.0, rel=1e-9)
    assert charge == pytest.approx(5.5, rel=1e-9)
    assert drop == pytest.approx(0.85, rel=1e-9)
    assert drive == pytest.approx(45.0, rel=1e-9)


@pytest.mark.parametrize("call", [
    lambda data: data.ron_ohm_um("tt", "nmos", 0.999),
    lambda data: data.ron_ohm_um("tt", "nmos", 3.001),
    lambda data: data.gate_charge_fc_um("tt", "pmos", 0.999),
    lambda data: data.gate_charge_fc_um("tt", "pmos", 3.001),
    lambda data: data.third_quadrant_v("tt", "nmos", 0.999),
    lambda data: data.third_quadrant_v("tt", "nmos", 100.1),
    lambda data: data.drive_ua_um("tt", "pmos", 0.999),
    lambda data: data.drive_ua_um("tt", "pmos", 3.001),
], ids=["ron low", "ron high", "charge low", "charge high", "drop low", "drop high", "drive low", "drive high"])
def test_reader_refuses_outside_grid(call, tmp_path):
    hand = DeviceData.load(write(tmp_path, HAND))
    with pytest.raises(DeviceError, match="outside") as caught:
        call(hand)
    print(f"refused: {caught.value}")


# reader failures
def missing_key(data):
    del data["corners"]["tt"]["rppd_ohm_sq"]


def short_list(data):
    data["corners"]["tt"]["ron_ohm_um"]["nmos"].pop()


def missing_drive(data):
    del data["corners"]["ss"]["drive_ua_um"]


def short_drive(data):
    data["corners"]["ff"]["drive_ua_um"]["pmos"].pop()


def negative_value(data):
    data["corners"]["tt"]["gate_charge_fc_um"]["pmos"][1] = -1.0


def missing_corners(data):
    del data["corners"]


@pytest.mark.parametrize("spoil, key", [
    (missing_key, "rppd_ohm_sq"),
    (short_list, "ron_ohm_um.nmos"),
    (missing_drive, r"corners\.ss\.drive_ua_um is missing"),
    (short_drive, r"corners\.ff\.drive_ua_um\.pmos has \d+ values for a grid of \d+"),
    (negative_value, r"gate_charge_fc_um.pmos\[1\]"),
    (missing_corners, "corners"),
])
def test_reader_refuses_bad_data(spoil, key, tmp_path):
    data = json.loads(DATA.read_text())
    spoil(data)
    path = write(tmp_path, data)
    with pytest.raises(DeviceError, match=key) as caught:
        DeviceData(path)
    print(f"{spoil.__name__}: {caught.value}")
    assert str(path) in str(caught.value)
    assert "\n" not in str(caught.value)


def test_reader_refuses_missing_file(tmp_path):
    path = tmp_path / "none.json"
    with pytest.raises(DeviceError, match="no such device data") as caught:
        DeviceData.load(path)
    print(f"missing file: {caught.value}")


def test_reader_refuses_garbled_json(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(DATA.read_text()[:400])
    with pytest.raises(DeviceError, match="not valid JSON") as caught:
        DeviceData.load(path)
    print(f"garbled: {caught.value}")
    assert "\n" not in str(caught.value)


def test_reader_refuses_unknown_corner(tmp_path):
    hand = DeviceData.load(write(tmp_path, copy.deepcopy(HAND)))
    with pytest.raises(DeviceError, match="no corner") as caught:
        hand.ron_ohm_um("nocorner", "nmos", 2.0)
    print(f"unknown corner: {caught.value}")


# char refusals
def test_char_refuses_missing_specification(tmp_path):
    arguments = argparse.Namespace(limits=tmp_path / "none.toml", out=tmp_path / "devices.json", build=tmp_path / "build", jobs=1)
    with pytest.raises(characterise.CharacteriseError, match="no such specification") as caught:
        characterise.run(arguments)
    print(f"missing specification: {caught.value}")
    assert not (tmp_path / "devices.json").exists()


def test_char_refuses_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    arguments = argparse.Namespace(limits=LIMITS, out=tmp_path / "devices.json", build=tmp_path / "build", jobs=1)
    with pytest.raises(measure.MeasureError, match="PDK_ROOT") as caught:
        characterise.run(arguments)
    print(f"missing kit: {caught.value}")
    assert not (tmp_path / "devices.json").exists()
