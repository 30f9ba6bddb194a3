# Plan of the flying capacitor with MOS capacitors
import math
import tomllib
from pathlib import Path

import pytest

from bhips import area, cells
from bhips.layout import capacitor as geometry

ROOT = Path(__file__).resolve().parents[1]
POINT = ROOT / "tests" / "cases" / "cf_mos_point.toml"
SMALL = ROOT / "tests" / "cases" / "cf_mos_small.toml"
MOS_SPEC = ROOT / "tests" / "cases" / "pa_driver_mos.toml"


def sizes(path=POINT, **changes):
    entry = dict(cells.read_sizes(path)["bhips_cf"])
    for key, value in changes.items():
        if value is None:
            entry.pop(key, None)
        else:
            entry[key] = value
    return entry


def test_point_devices_and_footprint():
    plan = cells.capacitor_plan("bhips_cf", sizes())
    mos = plan["mos"]
    spec = tomllib.loads(MOS_SPEC.read_text())
    footprint = area.mos_footprint_um2(spec, mos["mos_um2"])
    print(f"cf plan: {mos['devices']} devices, {mos['gate_um2']:.0f} um2 of gate, {mos['footprint_um2']:.0f} um2 drawn "
          f"against the sizing's {footprint:.0f} um2, unit {mos['unit_cell_um']} um")
    assert mos["devices"] == math.ceil(200000.0 / 500.0) == 400
    assert mos["gate_um2"] >= mos["mos_um2"]
    assert mos["devices"] * mos["unit"]["area_um2"] == pytest.approx(mos["footprint_um2"], abs=0.1)
    assert mos["footprint_um2"] <= footprint
    assert mos["under"]["devices"] + mos["band"]["devices"] == mos["devices"]
    assert (mos["under"]["columns"], mos["under"]["rows"], mos["band"]["columns"], mos["band"]["rows"]) == (17, 15, 11, 14)
    assert plan["columns"] == 12 and plan["rows"] == 3


def test_unit_cell_densities_by_hand():
    # pmosHV of 10 fingers of 10 x 5 um: Activ 10 x (5 + 0.38) + 0.30 um wide, three 1.0 x 0.6 um taps
    unit = geometry.unit_figures()
    width, height = geometry.UNIT_CELL_UM
    activ = (10 * 5.38 + 0.30) * 10.0 + 3 * 0.6
    print(f"cf plan: unit {width} x {height} um, Activ {activ / (width * height):.4f}, gate {500 / (width * height):.4f}")
    assert unit["activ_um2"] == pytest.approx(activ)
    assert width == pytest.approx(10 * 5.38 + 0.30 + 2 * 0.62)
    assert unit["activ_fraction"] < 0.64
    assert unit["gate_fraction"] >= cells.MOS_ACTIV_FRACTION * cells.MOS_GATE_PER_ACTIV


def test_footprint_just_past_the_limit():
    # 401 devices in 856.66 um2 each take 343,522 um2, over the 343,408 um2 that 200,001 um2 of gate may have
    cells.capacitor_plan("bhips_cf", sizes(mos_um2=200000.0))
    with pytest.raises(cells.SizeError, match="footprint"):
        cells.capacitor_plan("bhips_cf", sizes(mos_um2=200001.0))


def test_band_above_the_mim_from_the_left_edge():
    plan = cells.capacitor_plan("bhips_cf", sizes())
    mos = plan["mos"]
    pitch = plan["unit_um"] + geometry.UNIT_GAP
    mim_top = geometry.PLATE_OVERHANG + plan["rows"] * pitch - geometry.UNIT_GAP + geometry.PLATE_OVERHANG
    band_x, band_y = mos["band"]["origin_um"]
    print(f"cf plan: MIM to {mim_top:.2f} um, band from ({band_x}, {band_y}) um, {mos['band']['columns']} columns")
    assert band_x == 0.0
    assert mim_top <= band_y < mim_top + geometry.UNIT_CELL_UM[1]
    assert mos["band"]["columns"] * geometry.UNIT_CELL_UM[0] <= mos["band_width_um"]
    # nothing above Metal4 reaches the band
    assert all(strip["y_um"][1] <= band_y for strip in mos["strips"])
    assert all(top <= band_y for _, _, _, top, _, _ in geometry.pad_sites(plan))


def test_small_fits_under_the_mim_without_a_band():
    plan = cells.capacitor_plan("bhips_cf", sizes(SMALL, mos_um2=2000.0))
    assert plan["mos"]["devices"] == 4
    assert plan["mos"]["band"]["devices"] == 0 and plan["mos"]["band"]["rows"] == 0


def test_mim_only_plan_unchanged():
    plan = cells.capacitor_plan("bhips_cf", {"units": 31, "unit_um": 75.0, "columns": 12})
    assert plan == {"cell": "bhips_cf", "kind": "capacitor", "units": 31, "unit_um": 75.0, "columns": 12, "rows": 3,
                    "ports": {"top": "CFT", "bottom": "CFB"}}


def test_schematic_lists_both():
    text = cells.schematic(cells.capacitor_plan("bhips_cf", sizes()), "test")
    assert "XC1 CFT CFB cap_cmim w=75.0u l=75.0u m=31\n" in text
    # w is the whole width of the ten fingers, as the switch schematics write it; m multiplies
    assert "XM1 CFT CFB CFT CFT sg13_hv_pmos w=100.0u l=5.0u ng=10 m=400\n" in text
    assert "sg13_hv_pmos" not in cells.schematic(cells.capacitor_plan("bhips_cf", {"units": 31, "unit_um": 75.0, "columns": 12}), "test")


@pytest.mark.parametrize("changes, words", [
    ({"band_width_um": None}, "needs band_width_um"),
    ({"mos_um2": None}, "needs mos_um2"),
    ({"mos_um2": -1.0}, "mos_um2 must be a positive number"),
    ({"mos_um2": "lots"}, "mos_um2 must be a positive number"),
    ({"mos_um2": True}, "mos_um2 must be a positive number"),
    ({"band_width_um": 0.0}, "band_width_um must be a positive number"),
    ({"band_width_um": 50.0}, "holds no"),
    ({"current_ma": -60.0}, "current_ma must be a positive number"),
    ({"mos_area": 1.0}, "unknown keys"),
])
def test_bad_mos_keys_fail(changes, words):
    with pytest.raises(cells.SizeError, match=words):
        cells.capacitor_plan("bhips_cf", sizes(**changes))


def test_strip_current_just_past_its_cuts():
    # the left strip of the small cell: 190 TopVia1 carry 266 mA, 400 Via4 carry 160 mA; the grid's own
    # limits bind before the strip's at 160 mA in a cell this small
    strip = cells.capacitor_plan("bhips_cf", sizes(SMALL))["mos"]["strips"][0]
    assert (strip["top_via_cuts"], strip["via4_cuts"]) == (190, 400)
    assert strip["capacity_ma"] == pytest.approx(160.0)
    with pytest.raises(cells.SizeError, match="left CFT strip"):
        cells.capacitor_plan("bhips_cf", sizes(SMALL, current_ma=160.1))


def test_wiring_estimate_of_one_device_by_hand():
    # one device at the left strip: CFT through the strip's Via4 and TopVia1 and the device's Via1 and
    # Via2, CFB through one pad's Via4 and Via3 and the device's Via1 and Via2
    plan = cells.capacitor_plan("bhips_cf", {"units": 1, "unit_um": 75.0, "columns": 1, "mos_um2": 500.0, "band_width_um": 100.0, "current_ma": 1.0})
    mos = plan["mos"]
    unit = mos["unit"]
    strip = mos["strips"][0]
    cft = 9.0 / strip["via4_per_rail"] + 2.2 / strip["top_via_cuts"] + 9.0 / unit["via1_cuts"]["CFT"] + 9.0 / unit["via2_cuts"]["CFT"]
    cfb = 9.0 / mos["via4_pad_cuts"] + 9.0 / unit["via3_cuts"]["CFB"] + 9.0 / unit["via1_cuts"]["CFB"] + 9.0 / unit["via2_cuts"]["CFB"]
    print(f"cf plan: one device, CFT {cft * 1000:.2f} mOhm and CFB {cfb * 1000:.2f} mOhm by hand, plan {mos['wiring_ohm']}")
    assert mos["wiring_ohm"]["CFT"] == pytest.approx(cft, rel=1e-3)
    assert mos["wiring_ohm"]["CFB"] == pytest.approx(cfb, rel=1e-3)


def test_wiring_estimate_two_devices_in_a_row_by_hand():
    # two devices side by side fed from the left: the far one's current crosses one cell of rail
    plan = cells.capacitor_plan("bhips_cf", {"units": 1, "unit_um": 75.0, "columns": 1, "mos_um2": 1000.0, "band_width_um": 100.0, "current_ma": 1.0})
    one = cells.capacitor_plan("bhips_cf", {"units": 1, "unit_um": 75.0, "columns": 1, "mos_um2": 500.0, "band_width_um": 100.0, "current_ma": 1.0})
    mos = plan["mos"]
    assert (mos["under"]["columns"], mos["under"]["devices"]) == (2, 2)
    width, height = geometry.UNIT_CELL_UM
    coverage = sum((high - low) / height for low, high in (geometry.METAL2_CFT, geometry.METAL4_CFT))
    rail = 0.088 / coverage * width / height
    strip = mos["strips"][0]
    right = mos["strips"][1]
    feed = 9.0 / strip["via4_per_rail"] + 2.2 / strip["top_via_cuts"]
    far = 9.0 / right["via4_per_rail"] + 2.2 / right["top_via_cuts"]
    own = (9.0 / mos["unit"]["via1_cuts"]["CFT"] + 9.0 / mos["unit"]["via2_cuts"]["CFT"]) / 2
    # two feeds, one at each end, with half the current drawn at each end of the rail
    conductance = [[1 / feed + 1 / rail, -1 / rail], [-1 / rail, 1 / far + 1 / rail]]
    determinant = conductance[0][0] * conductance[1][1] - conductance[0][1] ** 2
    left = (0.5 * conductance[1][1] - conductance[0][1] * 0.5) / determinant
    other = (conductance[0][0] * 0.5 - conductance[0][1] * 0.5) / determinant
    hand = 0.5 * left + 0.5 * other + own
    print(f"cf plan: two devices, CFT {hand * 1000:.3f} mOhm by hand, {mos['wiring_ohm']['CFT'] * 1000:.3f} mOhm in the plan, one device {one['mos']['wiring_ohm']['CFT'] * 1000:.3f}")
    assert mos["wiring_ohm"]["CFT"] == pytest.approx(hand, rel=1e-3)


def test_grid_line_just_past_its_metal():
    # 16 devices, a column line under 6 rows and 2 band rows: 28 mA on a 14 um Metal3 line at 3.5 mA a device
    cells.capacitor_plan("bhips_cf", sizes(SMALL, current_ma=56.0))
    with pytest.raises(cells.SizeError, match="line_ma"):
        cells.capacitor_plan("bhips_cf", sizes(SMALL, current_ma=56.1))
