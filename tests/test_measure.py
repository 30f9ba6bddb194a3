# Cell measurements against hand calculations
import json
from pathlib import Path

import pytest

from bhips import measure

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"

# R_on * W at tt, V_GS 3.3 V, from the device data of the architecture
NMOS_RON_OHM_UM = 1410.0
PMOS_RON_OHM_UM = 4750.0
CMIM_FF_PER_UM2 = 1.5


def plan(cell):
    path = BUILD / "layout" / f"{cell}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make gds first")
    return json.loads(path.read_text())


def run(cell, view, tmp_path):
    folder = "spice" if view == "schematic" else "extracted"
    netlist = BUILD / folder / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract first")
    corner = measure.corners(ROOT / "signoff" / "bhips.limits.toml")["tt"]
    name, value = measure.measure(plan(cell), view, netlist, corner, tmp_path / f"{cell}-{view}")
    print(f"{cell} {view}: {name} = {value:.4g}")
    return value


@pytest.mark.parametrize("cell, ron_ohm_um", [
    ("bhips_nsw", NMOS_RON_OHM_UM),
    ("bhips_nsw_iso", NMOS_RON_OHM_UM),
    ("bhips_psw", PMOS_RON_OHM_UM),
    ("bhips_psw_inner", PMOS_RON_OHM_UM),
])
def test_switch_on_resistance(cell, ron_ohm_um, tmp_path):
    hand = ron_ohm_um / plan(cell)["w_um"]
    schematic = run(cell, "schematic", tmp_path)
    extracted = run(cell, "extracted", tmp_path)
    print(f"{cell}: hand {hand:.3f} ohm, schematic {schematic:.3f} ohm, extracted {extracted:.3f} ohm")
    assert schematic == pytest.approx(hand, rel=0.03)
    assert schematic < extracted < 1.3 * schematic


def test_capacitor_value(tmp_path):
    sizes = plan("bhips_cf")
    hand = sizes["units"] * sizes["unit_um"] ** 2 * CMIM_FF_PER_UM2 / 1000.0
    schematic = run("bhips_cf", "schematic", tmp_path)
    extracted = run("bhips_cf", "extracted", tmp_path)
    print(f"bhips_cf: hand {hand:.1f} pF, schematic {schematic:.1f} pF, extracted {extracted:.1f} pF")
    assert schematic == pytest.approx(hand, rel=0.01)
    assert extracted == pytest.approx(schematic, rel=0.02)


def test_parse_one_value():
    assert measure.parse("noise\nron_ohm = 2.810e+00\n", "ron_ohm") == pytest.approx(2.81)


@pytest.mark.parametrize("text", ["", "ron_ohm = \n", "ron_ohm = 1.0\nron_ohm = 2.0\n", "ron_ohm = nan\n", "ron_ohm = 1.0 ohm\n"])
def test_parse_refuses(text):
    with pytest.raises(measure.MeasureError):
        measure.parse(text, "ron_ohm")


def test_missing_netlist_fails(tmp_path):
    corner = measure.corners(ROOT / "signoff" / "bhips.limits.toml")["tt"]
    with pytest.raises(measure.MeasureError, match="no such netlist"):
        measure.measure(plan("bhips_nsw"), "extracted", tmp_path / "none.spice", corner, tmp_path / "run")


def test_broken_netlist_fails(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt bhips_nsw D G S VSS\nXM1 D G S VSS nokit_nmos w=1u l=1u\n.ends\n")
    corner = measure.corners(ROOT / "signoff" / "bhips.limits.toml")["tt"]
    with pytest.raises(measure.MeasureError):
        measure.measure(plan("bhips_nsw"), "schematic", netlist, corner, tmp_path / "run")
