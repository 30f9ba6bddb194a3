# Cell plans and schematics
import subprocess
import sys
from pathlib import Path

import pytest

from bhips import cells
from bhips.current import Limits

ROOT = Path(__file__).resolve().parents[1]
FIRST_CELLS = ROOT / "tests" / "cases" / "first_cells.toml"


def nmos(**changes):
    sizes = {"device": "sg13_hv_nmos", "w_um": 500.0, "l_um": 0.45, "finger_w_um": 10.0, "current_ma": 40.0}
    sizes.update(changes)
    return sizes


def capacitor(**changes):
    sizes = {"units": 31, "unit_um": 75.0, "columns": 8}
    sizes.update(changes)
    return sizes


def test_first_cells_plans():
    print("plans of the first cells")
    plans = {plan["cell"]: plan for plan in cells.plans(cells.read_sizes(FIRST_CELLS))}
    assert plans["bhips_nsw"]["fingers"] == 50
    assert plans["bhips_psw"]["fingers"] == 60
    assert plans["bhips_nsw_iso"]["isolated"] is True
    assert cells.port_list(plans["bhips_nsw_iso"]) == ["D", "G", "S", "B", "ISO"]
    assert plans["bhips_cf"]["rows"] == 4


def test_mim_area_by_hand():
    print("31 units of 75 um hold 174375 um2 of MIM")
    plan = cells.capacitor_plan("bhips_cf", capacitor())
    assert plan["units"] * plan["unit_um"] ** 2 == pytest.approx(174375.0)
    assert plan["units"] * plan["unit_um"] ** 2 <= cells.MIM_TOTAL_AREA_UM2


def test_schematic_sizes():
    print("schematic carries the plan's sizes")
    text = cells.schematic(cells.switch_plan("bhips_nsw", nmos()), "test")
    assert ".subckt bhips_nsw D G S VSS" in text
    assert "XM1 D G S VSS sg13_hv_nmos w=500.0u l=0.45u ng=50 m=1" in text
    text = cells.schematic(cells.capacitor_plan("bhips_cf", capacitor()), "test")
    assert "XC1 CFT CFB cap_cmim w=75.0u l=75.0u m=31" in text


@pytest.mark.parametrize(
    "sizes",
    [
        nmos(finger_w_um=0.39, w_um=3.9, current_ma=2.0),
        nmos(l_um=0.45),
        nmos(device="sg13_hv_pmos", l_um=0.40),
        nmos(finger_w_um=12.34, w_um=12.34 * 10, current_ma=5.0),
    ],
)
def test_switch_at_limits(sizes):
    print(f"accepted at the limit: {sizes}")
    cells.switch_plan("cell", sizes)


@pytest.mark.parametrize(
    "sizes, words",
    [
        (nmos(finger_w_um=0.29, w_um=2.9), "under 0.3"),
        (nmos(finger_w_um=0.30, w_um=3.0, current_ma=1.0), "0 vias along"),
        (nmos(finger_w_um=10.005, w_um=100.05), "multiple of 10 nm"),
        (nmos(l_um=0.445), "under 0.45"),
        (nmos(device="sg13_hv_pmos", l_um=0.395), "under 0.4"),
        (nmos(w_um=505.0), "whole number"),
        (nmos(w_um=-500.0), "positive"),
        (nmos(current_ma=0.0), "positive"),
        (nmos(device="nokit_nmos"), "device must be"),
        (nmos(spare=1), "unknown keys"),
        (nmos(device="sg13_hv_pmos", l_um=0.4, isolated=True), "isolated"),
    ],
)
def test_switch_past_limits(sizes, words):
    print(f"refused: {sizes}")
    with pytest.raises(cells.SizeError, match=words):
        cells.switch_plan("cell", sizes)


@pytest.mark.parametrize(
    "sizes, words",
    [
        (capacitor(unit_um=75.005), "over the 5625"),
        (capacitor(units=32), "over the 174800"),
        (capacitor(columns=0), "positive"),
        (capacitor(extra=2), "unknown keys"),
    ],
)
def test_capacitor_past_limits(sizes, words):
    print(f"refused: {sizes}")
    with pytest.raises(cells.SizeError, match=words):
        cells.capacitor_plan("cell", sizes)


def test_capacitor_budget_at_limit():
    print("a budget just under 174800 um2 is accepted")
    cells.capacitor_plan("cell", capacitor(units=1, unit_um=75.0))
    cells.capacitor_plan("cell", capacitor(units=31, unit_um=75.0))


def run_layout(tmp_path, sizes_text):
    sizes = tmp_path / "sizes.toml"
    if sizes_text is not None:
        sizes.write_text(sizes_text)
    build = tmp_path / "build"
    done = subprocess.run(
        [sys.executable, "-m", "bhips.cli", "layout", "--sizes", str(sizes), "--build", str(build)],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    return done, build


@pytest.mark.parametrize(
    "text, words",
    [
        (None, "no such sizes file"),
        ("[bhips_nsw\ndevice = ", "not valid TOML"),
        ("", "no cells"),
        ("[bhips_nsw]\nw_um = 5.0\n", "neither a switch nor a capacitor"),
    ],
)
def test_bad_sizes_write_nothing(tmp_path, text, words):
    print(f"bad sizes file: {words}")
    done, build = run_layout(tmp_path, text)
    assert done.returncode == 2
    assert words in done.stderr
    assert not (build / "spice").exists() or not any((build / "spice").iterdir())


def test_layout_command_writes_views(tmp_path):
    print("bhips layout writes plans and schematics")
    done, build = run_layout(tmp_path, FIRST_CELLS.read_text())
    assert done.returncode == 0, done.stderr
    for name in ("bhips_nsw", "bhips_psw", "bhips_nsw_iso", "bhips_cf"):
        assert (build / "layout" / f"{name}.json").is_file()
        assert (build / "spice" / f"{name}.spice").is_file()


def test_straps_by_hand():
    print("straps of the first NMOS switch against a hand calculation")
    plan = cells.switch_plan("bhips_nsw", nmos())
    # 40 mA over 50 fingers, two fingers an inner strip
    assert plan["strip_current_ma"] == pytest.approx(1.6)
    # 0.83 um pitch less 0.25 um space, 2 mA/um of Metal2
    assert plan["strap_width_um"] == pytest.approx(0.58)
    assert plan["strap_metals"] == ["Metal2", "Metal3"]
    assert plan["strap_capacity_ma"] == pytest.approx(2.32)
    # 2 um buses, four thin metals at 2 mA/um and TopMetal1 at 15 mA/um
    assert plan["bus_height_um"] == pytest.approx(2.0)
    assert plan["bus_capacity_ma"] == pytest.approx(46.0)
    # one row of 49 TopVia1 at 1.4 mA along a 42.08 um bus
    assert plan["bus_cut_capacity_ma"] == pytest.approx(68.6)


def test_strap_metals_at_limit():
    print("one Metal2 strap up to 1.16 mA a strip, two just past it")
    assert cells.switch_plan("cell", nmos(current_ma=29.0))["strap_metals"] == ["Metal2"]
    assert cells.switch_plan("cell", nmos(current_ma=29.01))["strap_metals"] == ["Metal2", "Metal3"]


def test_strap_metals_run_out():
    print("more than four strap metals is refused")
    with pytest.raises(cells.SizeError, match="needs 5 metals"):
        cells.switch_plan("cell", nmos(current_ma=116.1))


def test_vias_along_finger_at_limit():
    print("one via along a 0.67 um finger carries 0.4 mA")
    cells.switch_plan("cell", nmos(w_um=6.7, finger_w_um=0.67, current_ma=2.0))
    with pytest.raises(cells.SizeError, match="vias along"):
        cells.switch_plan("cell", nmos(w_um=6.7, finger_w_um=0.67, current_ma=2.01))


def test_wire_limits():
    print("narrow and wide wires of the process limits")
    limits = Limits()
    assert limits.wire_ma("Metal2", 0.30) == pytest.approx(0.6)
    assert limits.wire_ma("Metal2", 0.305) == pytest.approx(0.61)
    assert limits.wire_ma("Metal1", 0.36) == pytest.approx(0.36)
    assert limits.wire_ma("TopMetal1", 2.0) == pytest.approx(30.0)
    assert limits.cut_ma("TopVia1", 10) == pytest.approx(14.0)


def test_limits_file_missing_or_garbled(tmp_path):
    print("a missing or garbled limits file fails")
    with pytest.raises(FileNotFoundError):
        Limits(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[wire.Metal1\nnarrow_um = ")
    with pytest.raises(ValueError):
        Limits(garbled)
