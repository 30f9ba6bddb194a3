# Device data against ngspice and by hand
import argparse
import copy
import json
import math
import os
import re
from pathlib import Path

import numpy
import pytest

from bhips import characterise, measure
from bhips.devices import DeviceData, DeviceError
from decks import render, require_kit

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
            "mos_vcf_v": [1.2, 1.6, 2.0],
            "mos_capacitance_ff_um2": [4.0, 4.2, 4.3],
            "well_area_ff_um2": 0.05,
            "well_edge_ff_um": 0.4,
            "gate_charge_half_fc_um": {"nmos": 2.7, "pmos": 2.25},
        }
    }
}

# gate charge at 1.65 V of a run outside the project, Q/V in fF/um
OUTSIDE_RUN_FF_UM = {"nmos": 1.68, "pmos": 1.47}
CV_POINTS = 66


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


# new figures against a second method
def gate_cv(spec, devices, level, folder):
    """Q/V from 0 to level of each device, the AC gate capacitance integrated over V_GS, and that capacitance at level."""
    require_kit()
    levels = [round(level * index / CV_POINTS, 6) for index in range(CV_POINTS + 1)]
    deck = render("gate_cv.sp", process=spec["process"], temp=spec["temp"], vdd=spec["vdd"], devices=devices, levels=levels, frequency=characterise.FREQUENCY_HZ)
    output = measure.run_deck(deck, folder)
    charge, capacitance = {}, {}
    for device in devices:
        curve = [measure.parse(output, f"c_{device['name']}[{index}]") for index in range(len(levels))]
        charge[device["name"]] = float(numpy.trapezoid(curve, levels)) / level
        capacitance[device["name"]] = curve[-1]
    return charge, capacitance


def switch(kind, name=None, drain=0.0, fingers=None):
    drawn = dict(characterise.DEVICES[kind])
    if fingers is not None:
        drawn = characterise.drawn_device(drawn["model"], drawn["finger_um"], drawn["l_um"], fingers)
    return dict(drawn, name=name or kind, kind=kind, drain=drain)


def test_mos_capacitance_by_charge_ramp(devices, tmp_path):
    require_kit()
    spec = corner("tt")
    vcf, half_step = 1.6, 0.05
    capacitor = characterise.DEVICES["mos_capacitor"]
    deck = render("mos_capacitor_ramp.sp", process=spec["process"], temp=spec["temp"], device=capacitor, low=vcf - half_step, high=vcf + half_step, ramp_ns=1)
    simulated = measure.parse(measure.run_deck(deck, tmp_path / "ramp"), "capacitance_ff_um2")
    stored = devices.mos_capacitance_ff_um2("tt", vcf)
    print(f"tt mos capacitor at V_CF {vcf} V: data (AC) {stored:.4f} fF/um2, charge ramp {vcf - half_step:g} to {vcf + half_step:g} V {simulated:.4f} fF/um2, {100 * (stored / simulated - 1):+.3f} %")
    assert stored == pytest.approx(simulated, rel=0.02)


def model_parameters(text, model):
    """Parameters of one .model card of the kit, at xd = 0."""
    found = re.search(rf"^\.model {model} d (.*?)(?=^\S*\.model|^\.ends)", text, re.MULTILINE | re.DOTALL)
    parameters = {}

    # The kit writes the sidewall terms as expressions in xds, a size parameter of ddnwpsub that defaults to 0.
    for name, value in re.findall(r"^\+(\w+)=(\S+)", found.group(1), re.MULTILINE):
        parameters[name] = float(eval(value.strip("'"), {"__builtins__": {}}, {"xds": 0.0, "sqrt": math.sqrt, "ln": math.log}))
    return parameters


def depletion_charge(capacitance, potential, grading, reverse):
    """Charge of a SPICE junction from zero to a reverse bias, per unit of its capacitance's size."""
    return capacitance * potential / (1 - grading) * ((1 + reverse / potential) ** (1 - grading) - 1)


def test_well_junction_by_hand(devices):
    require_kit()
    spec = corner("tt")
    diodes = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models", "diodes.lib").read_text()
    model = model_parameters(diodes, "doutcaparea_mod")
    print(f"doutcaparea_mod of ddnwpsub at xd 0: {model}")

    # charge over the swing from vdd/2 to vdd, at 27 C, the model's tnom
    vdd = spec["vdd"]
    area = (depletion_charge(model["cj"], model["vj"], model["mj"], vdd) - depletion_charge(model["cj"], model["vj"], model["mj"], vdd / 2)) / (vdd / 2) * 1e15
    edge = (depletion_charge(model["cjsw"], model["php"], model["mjsw"], vdd) - depletion_charge(model["cjsw"], model["php"], model["mjsw"], vdd / 2)) / (vdd / 2) * 1e15
    print(f"tt well area: data {devices.well_area_ff_um2('tt'):.5f} fF/um2, hand {area:.5f} fF/um2, {100 * (devices.well_area_ff_um2('tt') / area - 1):+.3f} %")
    print(f"tt well edge: data {devices.well_edge_ff_um('tt'):.5f} fF/um, hand {edge:.5f} fF/um, {100 * (devices.well_edge_ff_um('tt') / edge - 1):+.3f} %")
    assert devices.well_area_ff_um2("tt") == pytest.approx(area, rel=0.02)
    assert devices.well_edge_ff_um("tt") == pytest.approx(edge, rel=0.02)


def test_well_terms_by_hand():
    sizes = characterise.WELL_SIZES_UM
    vdd = 3.0
    charges = [(0.05 * width * length + 0.4 * 2 * (width + length) + 7.0) * vdd / 2 for width, length in sizes]
    area, edge = characterise.well_terms(charges, vdd)
    print(f"hand charges of {sizes} with a 7 fF corner term: area {area:.6f} against 0.05, edge {edge:.6f} against 0.4")
    assert area == pytest.approx(0.05, rel=1e-9)
    assert edge == pytest.approx(0.4, rel=1e-9)


def test_gate_charge_half_by_capacitance(devices, tmp_path):
    spec = corner("ss")
    level = spec["vdd"] / 2
    simulated, _ = gate_cv(spec, [switch("nmos"), switch("pmos")], level, tmp_path / "ss")
    for kind in ("nmos", "pmos"):
        stored = devices.gate_charge_half_fc_um("ss", kind)
        integral = simulated[kind] * level
        print(f"ss {kind} at V_GS {level} V: data {stored:.4f} fC/um, AC capacitance integrated from 0 {integral:.4f} fC/um, {100 * (stored / integral - 1):+.3f} %")
        assert stored == pytest.approx(integral, rel=0.02)


def test_gate_charge_at_1v65(devices, tmp_path):
    """The data's Q/V at 1.65 V against the run outside the project."""
    spec = corner("tt")
    level = 1.65
    variants = [switch("nmos"), switch("pmos"),
                switch("nmos", "nmos_drain", drain=characterise.PROBE_V), switch("pmos", "pmos_drain", drain=characterise.PROBE_V),
                switch("nmos", "nmos_ten", fingers=10), switch("pmos", "pmos_ten", fingers=10)]
    simulated, capacitance = gate_cv(spec, variants, level, tmp_path / "tt")
    for kind in ("nmos", "pmos"):
        stored = devices.gate_charge_fc_um("tt", kind, level) / level
        integral = simulated[kind]
        outside = OUTSIDE_RUN_FF_UM[kind]
        print(f"tt {kind} Q/V at {level} V: data {stored:.4f}, AC capacitance integrated {integral:.4f}, outside run {outside:.2f} fF/um ({100 * (outside / integral - 1):+.2f} %)")
        print(f"  drain held {characterise.PROBE_V} V from the source {simulated[kind + '_drain']:.4f} ({100 * (simulated[kind + '_drain'] / integral - 1):+.2f} %), "
              f"10 fingers {simulated[kind + '_ten']:.4f} ({100 * (simulated[kind + '_ten'] / integral - 1):+.2f} %), C_gg at {level} V {capacitance[kind]:.4f} fF/um")

        # the data agree with a second method, the outside run does not
        assert stored == pytest.approx(integral, rel=0.005)
        assert abs(outside / integral - 1) > 0.005

    # None of the three gives the outside run's 1 % and 3.5 % below at once. A drain bias lowers both by the
    # same share, fewer fingers raise the NMOS only, and the capacitance at one bias is a quarter and more higher.
    shares = {kind: simulated[kind + "_drain"] / simulated[kind] for kind in ("nmos", "pmos")}
    assert shares["nmos"] == pytest.approx(shares["pmos"], abs=0.005)
    assert simulated["nmos_ten"] > simulated["nmos"]
    assert simulated["pmos_ten"] == pytest.approx(simulated["pmos"], rel=0.005)
    for kind in ("nmos", "pmos"):
        assert capacitance[kind] > 1.2 * simulated[kind]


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


def test_reader_new_figures(tmp_path):
    hand = DeviceData.load(write(tmp_path, HAND))
    capacitance = hand.mos_capacitance_ff_um2("tt", 1.4)
    print(f"mos capacitor at 1.4 V {capacitance:.4f} against 4.1, range {hand.mos_vcf_range('tt')}, well {hand.well_area_ff_um2('tt')} fF/um2 and {hand.well_edge_ff_um('tt')} fF/um, half charge {hand.gate_charge_half_fc_um('tt', 'pmos')}")
    assert capacitance == pytest.approx(4.1, rel=1e-9)
    assert hand.mos_capacitance_ff_um2("tt", 2.0) == pytest.approx(4.3, rel=1e-12)
    assert hand.mos_vcf_range("tt") == (1.2, 2.0)
    assert hand.well_area_ff_um2("tt") == 0.05
    assert hand.well_edge_ff_um("tt") == 0.4
    assert hand.gate_charge_half_fc_um("tt", "nmos") == 2.7
    with pytest.raises(DeviceError, match="no device") as caught:
        hand.gate_charge_half_fc_um("tt", "nmos_substrate")
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("call", [
    lambda data: data.ron_ohm_um("tt", "nmos", 0.999),
    lambda data: data.ron_ohm_um("tt", "nmos", 3.001),
    lambda data: data.gate_charge_fc_um("tt", "pmos", 0.999),
    lambda data: data.gate_charge_fc_um("tt", "pmos", 3.001),
    lambda data: data.third_quadrant_v("tt", "nmos", 0.999),
    lambda data: data.third_quadrant_v("tt", "nmos", 100.1),
    lambda data: data.drive_ua_um("tt", "pmos", 0.999),
    lambda data: data.drive_ua_um("tt", "pmos", 3.001),
    lambda data: data.mos_capacitance_ff_um2("tt", 1.199),
    lambda data: data.mos_capacitance_ff_um2("tt", 2.001),
], ids=["ron low", "ron high", "charge low", "charge high", "drop low", "drop high", "drive low", "drive high", "mos low", "mos high"])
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


def missing_mos(data):
    del data["corners"]["ss"]["mos_capacitance_ff_um2"]


def mos_not_list(data):
    data["corners"]["tt"]["mos_capacitance_ff_um2"] = 4.4


def short_mos(data):
    data["corners"]["ff"]["mos_capacitance_ff_um2"].pop()


def vcf_not_rising(data):
    grid = data["corners"]["tt"]["mos_vcf_v"]
    grid[1], grid[2] = grid[2], grid[1]


def zero_well(data):
    data["corners"]["tt"]["well_edge_ff_um"] = 0


def missing_well(data):
    del data["corners"]["ff"]["well_area_ff_um2"]


def missing_half(data):
    del data["corners"]["tt"]["gate_charge_half_fc_um"]["pmos"]


def negative_half(data):
    data["corners"]["ss"]["gate_charge_half_fc_um"]["nmos"] = -2.5


@pytest.mark.parametrize("spoil, key", [
    (missing_key, "rppd_ohm_sq"),
    (short_list, "ron_ohm_um.nmos"),
    (missing_drive, r"corners\.ss\.drive_ua_um is missing"),
    (short_drive, r"corners\.ff\.drive_ua_um\.pmos has \d+ values for a grid of \d+"),
    (negative_value, r"gate_charge_fc_um.pmos\[1\]"),
    (missing_corners, "corners"),
    (missing_mos, r"corners\.ss\.mos_capacitance_ff_um2 is missing"),
    (mos_not_list, r"corners\.tt\.mos_capacitance_ff_um2 is not a list"),
    (short_mos, r"corners\.ff\.mos_capacitance_ff_um2 has 8 values for a grid of 9"),
    (vcf_not_rising, r"corners\.tt\.mos_vcf_v does not rise strictly"),
    (zero_well, r"corners\.tt\.well_edge_ff_um is 0, not a finite positive number"),
    (missing_well, r"corners\.ff\.well_area_ff_um2 is missing"),
    (missing_half, r"corners\.tt\.gate_charge_half_fc_um\.pmos is missing"),
    (negative_half, r"corners\.ss\.gate_charge_half_fc_um\.nmos is -2\.5"),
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
