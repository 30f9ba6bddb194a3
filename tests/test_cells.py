# Cell plans and schematics
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from bhips import cells
from bhips.current import Limits

ROOT = Path(__file__).resolve().parents[1]
FIRST_CELLS = ROOT / "tests" / "cases" / "first_cells.toml"


def nmos(**changes):
    sizes = {"device": "sg13_hv_nmos", "w_um": 500.0, "l_um": 0.45, "finger_w_um": 10.0, "current_ma": 40.0, "gate_current_ma": 8.2}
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
        nmos(finger_w_um=0.39, w_um=3.9, current_ma=2.0, gate_current_ma=0.5),
        nmos(l_um=0.45),
        nmos(device="sg13_hv_pmos", l_um=0.40),
        nmos(finger_w_um=12.34, w_um=12.34 * 10, current_ma=5.0, gate_current_ma=2.0),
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
        (nmos(gate_current_ma=0.0), "gate_current_ma must be a positive"),
        (nmos(gate_current_ma=True), "gate_current_ma must be a positive"),
        (nmos(gate_current_ma="8.2"), "gate_current_ma must be a positive"),
        ({key: value for key, value in nmos().items() if key != "gate_current_ma"}, "gate_current_ma must be a positive"),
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
    # 4 um buses for their vias, four thin metals at 2 mA/um and TopMetal1 at 15 mA/um
    assert plan["bus_height_um"] == pytest.approx(4.0)
    assert plan["bus_capacity_ma"] == pytest.approx(92.0)
    # 47 columns of TopVia1 0.88 um apart along a 42.08 um bus, 4 rows, 1.4 mA each
    assert plan["bus_cut_capacity_ma"] == pytest.approx(47 * 4 * 1.4)


def test_strap_metals_at_limit():
    print("one Metal2 strap up to 1.16 mA a strip, two just past it")
    assert cells.switch_plan("cell", nmos(current_ma=29.0))["strap_metals"] == ["Metal2"]
    assert cells.switch_plan("cell", nmos(current_ma=29.01))["strap_metals"] == ["Metal2", "Metal3"]


def test_strap_metals_run_out():
    print("straps on Metal2 and Metal3 up to 2.32 mA a strip, more fingers asked for past it")
    assert cells.switch_plan("cell", nmos(current_ma=58.0))["strap_metals"] == ["Metal2", "Metal3"]
    with pytest.raises(cells.SizeError, match="needs 3 metals.*use more fingers"):
        cells.switch_plan("cell", nmos(current_ma=58.01))


def test_vias_along_finger_at_limit():
    print("one via along a 0.67 um finger carries 0.4 mA")
    cells.switch_plan("cell", nmos(w_um=6.7, finger_w_um=0.67, current_ma=2.0, gate_current_ma=0.5))
    with pytest.raises(cells.SizeError, match="vias along"):
        cells.switch_plan("cell", nmos(w_um=6.7, finger_w_um=0.67, current_ma=2.01, gate_current_ma=0.5))


def test_gate_by_hand():
    print("gate bus, stacks and pin of the first NMOS switch against a hand calculation")
    plan = cells.switch_plan("bhips_nsw", nmos())
    # 8.2 mA on Metal4 and Metal5 at 2 mA/um each, 2.05 um rounded up to 0.1 um
    assert plan["gate_bus_metals"] == ["Metal4", "Metal5"]
    assert plan["gate_bus_height_um"] == pytest.approx(2.1)
    assert plan["gate_bus_capacity_ma"] == pytest.approx(8.4)
    # 25 gaps between 26 source straps, each stack two fingers' share of 8.2 mA, one 0.4 mA cut a layer
    assert plan["gate_stacks"] == 25
    assert plan["gate_stack_current_ma"] == pytest.approx(0.328)
    assert plan["gate_stack_cuts"] == {"Via1": 1, "Via2": 1, "Via3": 1}
    assert plan["gate_stack_capacity_ma"] == pytest.approx(0.4)
    assert plan["gate_bar_current_ma"] == pytest.approx(0.164)
    # poly bar 49 x 0.83 + 0.45 um long, less 0.07 um at each end, contacts at a 0.4 um pitch
    assert plan["gate_contacts"] == 103
    assert plan["gate_contact_capacity_ma"] == pytest.approx(30.9)
    # 2.2 um pin, two rows of three TopVia1 for 8.2 mA, and 6 x 4 Via4
    assert plan["gate_pin_um"] == pytest.approx([3.0, 2.2])
    assert plan["gate_pin_cuts"] == {"Via4": 24, "TopVia1": 6}
    assert plan["gate_pin_capacity_ma"] == pytest.approx(8.4)
    assert plan["ring_pin_cuts"] == {"Via1": 3, "Via2": 3, "Via3": 3, "Via4": 3, "TopVia1": 4}


def test_gate_bus_at_limit():
    print("a 2.1 um gate bus up to 8.4 mA, 2.2 um just past it")
    assert cells.switch_plan("cell", nmos(gate_current_ma=8.4))["gate_bus_height_um"] == pytest.approx(2.1)
    assert cells.switch_plan("cell", nmos(gate_current_ma=8.41))["gate_bus_height_um"] == pytest.approx(2.2)


def test_gate_stack_cuts_at_limit():
    print("one cut a via layer up to 0.4 mA a stack, two just past it")
    assert cells.switch_plan("cell", nmos(gate_current_ma=10.0))["gate_stack_cuts"]["Via1"] == 1
    assert cells.switch_plan("cell", nmos(gate_current_ma=10.01))["gate_stack_cuts"] == {"Via1": 2, "Via2": 2, "Via3": 2}


def test_gate_bar_at_limit():
    print("the 0.3 um Metal1 gate bar carries 0.36 mA to a gate, more fingers asked for past it")
    cells.switch_plan("cell", nmos(gate_current_ma=18.0))
    with pytest.raises(cells.SizeError, match="Metal1 gate bar.*use more fingers"):
        cells.switch_plan("cell", nmos(gate_current_ma=18.01))


def test_gate_contacts_at_limit():
    print("a single finger's one gate contact carries 0.3 mA")
    cells.switch_plan("cell", nmos(w_um=10.0, current_ma=1.0, gate_current_ma=0.3))
    with pytest.raises(cells.SizeError, match="1 gate contacts"):
        cells.switch_plan("cell", nmos(w_um=10.0, current_ma=1.0, gate_current_ma=0.301))


def test_odd_fingers_have_a_stack_for_the_last():
    print("seven fingers, four gaps, the last one for a single finger")
    plan = cells.switch_plan("cell", nmos(w_um=70.0, current_ma=5.0, gate_current_ma=1.0))
    assert plan["gate_stacks"] == 4
    assert plan["gate_stack_current_ma"] == pytest.approx(2 / 7, abs=1e-4)


@pytest.mark.parametrize(
    "change, words",
    [
        ({"gate_bus_height_um": 2.0}, "gate bus on Metal4, Metal5 carries 8.00 mA, under 8.4"),
        ({"gate_bus_metals": ["Metal4"]}, "gate bus on Metal4 carries"),
        ({"gate_stacks": 24}, "24 gate stacks for 25 gaps"),
        ({"gate_stack_cuts": {"Via1": 1, "Via2": 1, "Via3": 0}}, "0 Via3 in a gate stack"),
        ({"gate_stack_cuts": {"Via1": 1, "Via2": 1}}, "0 Via3 in a gate stack"),
        ({"gate_contacts": 27}, "27 gate contacts"),
        ({"gate_pin_cuts": {"Via4": 24, "TopVia1": 6}, "gate_current_ma": 8.41, "gate_bus_height_um": 2.2}, "6 TopVia1 under the gate pin"),
        ({"gate_pin_cuts": {"Via4": 10, "TopVia1": 6}}, "10 Via4 under the gate pin carry under 4.20"),
    ],
)
def test_gate_check_just_short(change, words):
    print(f"a plan changed by {change} is refused")
    plan = cells.switch_plan("bhips_nsw", nmos(gate_current_ma=8.4))
    plan.update(change)
    with pytest.raises(cells.SizeError, match=words):
        cells.check_gate(plan)


def test_gate_check_at_limit():
    print("a plan with its gate figures exactly at their limits passes")
    plan = cells.switch_plan("bhips_nsw", nmos(gate_current_ma=8.4))
    plan.update({"gate_contacts": 28, "gate_pin_cuts": {"Via4": 11, "TopVia1": 6}})
    cells.check_gate(plan)


@pytest.mark.parametrize("weak", ["Via1", "Via3"])
def test_gate_stack_takes_the_weakest_cut(tmp_path, weak):
    print(f"{weak} at 0.2 mA a cut sets the stack's rows, whichever layer it is")
    text = (ROOT / "data" / "sg13g2_current_limits.toml").read_text()
    text = text.replace(f"{weak} = 0.4", f"{weak} = 0.2")
    path = tmp_path / "limits.toml"
    path.write_text(text)
    plan = cells.gate_plan("cell", 0.45, 50, 8.2, Limits(path))
    # 0.328 mA a stack over 0.2 mA cuts
    assert plan["gate_stack_cuts"] == {"Via1": 2, "Via2": 2, "Via3": 2}
    assert plan["gate_stack_capacity_ma"] == pytest.approx(0.4)
    full = {**cells.switch_plan("cell", nmos()), **plan, "gate_stack_cuts": {"Via1": 1, "Via2": 1, "Via3": 1}}
    with pytest.raises(cells.SizeError, match=f"1 {weak} in a gate stack"):
        cells.check_gate(full, Limits(path))


def test_plan_keys_documented():
    print("every key of a switch plan is documented, and nothing more")
    plans = [cells.switch_plan("cell", nmos()), cells.switch_plan("cell", nmos(isolated=True))]
    for plan in plans:
        assert set(plan) == set(cells.SWITCH_PLAN)


def test_gate_currents_from_the_driver_plan(tmp_path):
    print("stage sizes take each switch's gate current from the driver plan's gate net")
    from bhips import driver
    from conftest import stage_record
    record = stage_record()
    path = tmp_path / "stage.json"
    path.write_text(json.dumps(record))
    sizes = cells.read_sizes(path)
    stage, devices = driver.load(path)
    currents = driver.plan(stage, devices)["net_current_ma"]
    for name, net in (("P1", "GP1"), ("P2", "GP2"), ("N1", "GN1"), ("N2", "GN2")):
        cell = record["switches"][name]["cell"]
        print(f"{cell}: {sizes[cell]['gate_current_ma']} mA from {net}")
        assert sizes[cell]["gate_current_ma"] == currents[net]
    # N1's gate current by hand: its gate charge at 3.3 V in two pulses of 150 ps a period
    width = record["switches"]["N1"]["w_um"]
    charge = devices.gate_charge_fc_um("tt", "nmos", devices.vdd("tt")) * width * 1e-15
    hand = charge * math.sqrt(2 * record["point"]["frequency_mhz"] * 1e6 / 150e-12) * 1e3
    assert sizes[record["switches"]["N1"]["cell"]]["gate_current_ma"] == pytest.approx(hand, abs=0.05)


def test_stage_without_a_gate_net_fails(tmp_path):
    print("a switch cell that the driver does not drive is refused")
    from conftest import stage_record
    record = stage_record()
    record["cells"]["bhips_spare"] = dict(record["cells"]["bhips_nsw"])
    path = tmp_path / "stage.json"
    path.write_text(json.dumps(record))
    with pytest.raises(cells.SizeError, match="no gate net of bhips_spare"):
        cells.read_sizes(path)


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
