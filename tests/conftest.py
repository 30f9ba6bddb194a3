# Shared test fixtures
import json
import math
import os
from pathlib import Path

import pytest

from bhips import spec as specification
from bhips.devices import DeviceData

ROOT = Path(__file__).resolve().parents[1]
PA_DRIVER = ROOT / "tests" / "cases" / "pa_driver.toml"
DEVICE_DATA = ROOT / "data" / "sg13g2_devices.json"

# Hand device data: R_on*W = k / (V_GS - V_T), gate charge c V_GS, a diode of 26 mV a decade e,
# a flat MOS capacitor and a fixed well junction, so every figure of the sizing can be worked by hand.
HAND_CORNERS = {
    "tt": {"process": "tt", "vdd_v": 3.3, "temp_c": 27, "res": "typ", "cap": "typ", "scale": 1.0, "threshold": 0.70, "cmim": 1.50},
    "ss": {"process": "ss", "vdd_v": 3.135, "temp_c": 125, "res": "wcs", "cap": "wcs", "scale": 1.45, "threshold": 0.78, "cmim": 1.65},
    "ff": {"process": "ff", "vdd_v": 3.465, "temp_c": -40, "res": "bcs", "cap": "bcs", "scale": 0.80, "threshold": 0.62, "cmim": 1.35},
}
HAND_RON = {"nmos": 3666.0, "nmos_substrate": 4400.0, "pmos": 12350.0}
HAND_GATE = {"nmos": 1.8, "pmos": 1.5}
CURRENTS = [1, 3, 10, 30, 100, 300]
HAND_VCF = [round(1.2 + 0.1 * index, 1) for index in range(9)]
HAND_MOS_FF_UM2 = 4.0
HAND_WELL_AREA_FF_UM2 = 0.05
HAND_WELL_EDGE_FF_UM = 0.4


def hand_devices():
    corners = {}
    for name, corner in HAND_CORNERS.items():
        vdd = corner["vdd_v"]
        grid = [round(1.0 + 0.05 * index, 4) for index in range(int((vdd - 1.0) / 0.05 + 1e-9) + 1)]
        if grid[-1] < vdd - 1e-9:
            grid.append(vdd)
        corners[name] = {
            "process": corner["process"], "vdd_v": vdd, "temp_c": corner["temp_c"], "res": corner["res"], "cap": corner["cap"],
            "vgs_v": grid,
            "ron_ohm_um": {device: [k * corner["scale"] / (v - corner["threshold"]) for v in grid] for device, k in HAND_RON.items()},
            "gate_charge_fc_um": {device: [c * v for v in grid] for device, c in HAND_GATE.items()},
            "drive_ua_um": {device: [0.5e6 / (k * corner["scale"] / (v - corner["threshold"])) for v in grid] for device, k in HAND_RON.items() if device != "nmos_substrate"},
            "drain_charge_ff_um": {"nmos": 1.0, "pmos": 1.2},
            "current_ua_um": CURRENTS,
            "third_quadrant_v": {"nmos": [0.55 + 0.06 * math.log10(i) for i in CURRENTS], "pmos": [0.60 + 0.06 * math.log10(i) for i in CURRENTS]},
            "cmim_ff_um2": corner["cmim"],
            "rppd_ohm_sq": 260.0,
            "mos_vcf_v": HAND_VCF,
            "mos_capacitance_ff_um2": [HAND_MOS_FF_UM2 for _ in HAND_VCF],
            "well_area_ff_um2": HAND_WELL_AREA_FF_UM2,
            "well_edge_ff_um": HAND_WELL_EDGE_FF_UM,
            "gate_charge_half_fc_um": {device: c * vdd / 2 for device, c in HAND_GATE.items()},
        }
    return {"generator": "tests/conftest.py", "corners": corners}


@pytest.fixture
def hand_devices_path(tmp_path):
    path = tmp_path / "hand_devices.json"
    path.write_text(json.dumps(hand_devices(), indent=1))
    return path


def stage_record():
    """build/stage.json as the sizing wrote it; a test that needs it fails without it."""
    path = ROOT / "build" / "stage.json"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run make stage")
    return json.loads(path.read_text())


# long comparisons
# A test marked full runs only under --full, as the make targets that record the full figures run it
# (make sizing-check, make driver-runs, make stage-mos-check). Without it a test that shortens its
# runs takes the short case.
def pytest_addoption(parser):
    parser.addoption("--full", action="store_true", default=False, help="also run the long comparisons marked full")


def pytest_collection_modifyitems(config, items):
    if config.getoption("--full"):
        return
    left = [item for item in items if item.get_closest_marker("full")]
    if left:
        config.hook.pytest_deselected(items=left)
        items[:] = [item for item in items if not item.get_closest_marker("full")]


@pytest.fixture(scope="session")
def full(request):
    return request.config.getoption("--full")


# record of the MIM over MOS point
# pytest reads the committed copy that make stage-mos-case writes; the make targets of the full
# comparisons set BHIPS_STAGE_MOS_RECORD to build/stage_mos.json.
STAGE_MOS_VARIABLE = "BHIPS_STAGE_MOS_RECORD"
STAGE_MOS_CASE = "tests/cases/stage_mos.json"


def stage_mos_path():
    path = Path(os.environ.get(STAGE_MOS_VARIABLE, STAGE_MOS_CASE))
    return path if path.is_absolute() else ROOT / path


@pytest.fixture(scope="session")
def spec():
    return specification.load(PA_DRIVER, root=ROOT)


@pytest.fixture(scope="session")
def devices():
    if not DEVICE_DATA.is_file():
        pytest.fail(f"{DEVICE_DATA} is missing; run make devices")
    return DeviceData(DEVICE_DATA)
