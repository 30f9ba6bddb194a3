# Pre-charge and keeper
import copy
import json
import os
import re
from pathlib import Path

import pytest

from bhips import measure, precharge
from bhips.layout import netlist
from bhips.layout.plan import check_plan

from conftest import stage_record
from decks import require_kit
from test_devices_layout import drawn_layout, port_labels

ROOT = Path(__file__).resolve().parents[1]
STAGE = ROOT / "build" / "stage.json"
PA_DRIVER = ROOT / "tests" / "cases" / "pa_driver.toml"

PRECHARGE = {"ramp_us": 100.0, "error_pct": 1.0, "time_constant_us": 0.5, "resistor_w_um": 2.0, "switch_share": 0.05}
KEEPER = {"bias_ua": 10.0, "bias_vgs_v": 1.04, "mirror_ratio": 100, "clamp_margin": 0.35, "sense_kohm": 60.0,
          "sense_switch_um": 20.0, "hold_mv": 100.0, "standing_ua": 600.0}


@pytest.fixture(scope="module")
def cell():
    stage_record()
    print(f"precharge: plan from {STAGE}")
    return precharge.plan(STAGE)


# clamp against the draw
def test_clamp_just_under_the_draw_refused():
    draws = {"tt": 18.0, "ss": 16.0, "ff": 20.0}
    print("a clamp of 26.99 mA against 20 mA with a 35 % margin (27 mA) is refused")
    with pytest.raises(precharge.PrechargeError, match="under the 20.00 mA"):
        precharge.check_clamp({"tt": 30.0, "ss": 26.99, "ff": 35.0}, draws, 0.35)
    print("27.01 mA passes, and the weakest and worst corners are named")
    assert precharge.check_clamp({"tt": 30.0, "ss": 27.01, "ff": 35.0}, draws, 0.35) == ("ss", "ff")


@pytest.mark.parametrize("clamps, draws, expected", [
    ({"tt": 40.0, "ss": 30.0}, {"tt": 21.0, "ss": 22.0}, ("ss", "ss")),
    ({"tt": 30.0, "ss": 40.0}, {"tt": 22.0, "ss": 21.0}, ("tt", "tt")),
])
def test_clamp_picks_weakest_and_worst_in_either_order(clamps, draws, expected):
    print(f"clamps {clamps}, draws {draws}: weakest clamp and worst draw {expected}")
    assert precharge.check_clamp(clamps, draws, 0.2) == expected


def test_clamp_corner_too_weak_for_other_corners_draw():
    print("the weakest clamp is held to the worst draw even at another corner")
    with pytest.raises(precharge.PrechargeError, match="at ss is under the 22.00 mA that the inner drivers draw at ff"):
        precharge.check_clamp({"ss": 25.0, "ff": 40.0}, {"ss": 15.0, "ff": 22.0}, 0.2)


# stage record
def record(**changes):
    stage = copy.deepcopy(stage_record())
    for corner, value in changes.items():
        for output in stage["operating"][corner].values():
            if value is None:
                output.pop("flying_draw_ma", None)
            else:
                output["flying_draw_ma"] = value
    return stage


@pytest.mark.parametrize("changes, words", [
    ({"ss": None}, "no flying_draw_ma at ss"),
    ({"tt": -1.0}, "no flying_draw_ma at tt"),
    ({"ff": True}, "no flying_draw_ma at ff"),
    ({"tt": "18"}, "no flying_draw_ma at tt"),
])
def test_bad_draw_refused(changes, words):
    print(f"stage record with {changes}")
    with pytest.raises(precharge.PrechargeError, match=words):
        precharge.flying_draws(record(**changes))


def test_missing_operating_table_refused():
    stage = stage_record()
    print("a stage record without an operating table")
    with pytest.raises(precharge.PrechargeError, match="no operating table"):
        precharge.flying_draws({key: value for key, value in stage.items() if key != "operating"})


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_worst_draw_in_either_order(order):
    stage = record(tt=18.0, ss=16.0, ff=20.0)
    stage["operating"] = {name: stage["operating"][name] for name in order}
    print(f"corners in the order {order}")
    assert precharge.flying_draws(stage) == {"tt": 18.0, "ss": 16.0, "ff": 20.0}


def test_stage_corners_must_match_the_specification(spec, devices):
    stage = record()
    del stage["operating"]["ss"]
    print("a stage record that lacks the ss corner")
    with pytest.raises(precharge.PrechargeError, match="are not the specification's"):
        precharge.make_plan(PRECHARGE, KEEPER, spec.corners, devices, stage)


def test_missing_stage_file_fails(tmp_path):
    print("no stage record")
    with pytest.raises(precharge.PrechargeError, match="no such stage file"):
        precharge.plan(tmp_path / "stage.json")


def test_garbled_stage_file_fails(tmp_path):
    path = tmp_path / "stage.json"
    path.write_text('{"spec": "tests/cases/pa_driver.toml", "devices": ')
    print("a stage record cut short")
    with pytest.raises(precharge.PrechargeError, match="not valid JSON"):
        precharge.plan(path)


@pytest.mark.parametrize("section", ["precharge", "keeper"])
def test_missing_table_fails(tmp_path, section):
    text = PA_DRIVER.read_text()
    start = text.index(f"[{section}]")
    end = text.find("\n[", start + 1)
    cut = text[:start] + (text[end + 1:] if end >= 0 else "")
    spec_path = tmp_path / "pa_driver.toml"
    spec_path.write_text(cut.replace('file = "signoff/bhips.limits.toml"', f'file = "{ROOT / "signoff" / "bhips.limits.toml"}"'))
    stage = dict(stage_record(), spec=str(spec_path), devices=str(ROOT / "data" / "sg13g2_devices.json"))
    stage_path = tmp_path / "stage.json"
    stage_path.write_text(json.dumps(stage))
    print(f"a specification without [{section}]")
    with pytest.raises(precharge.PrechargeError, match=rf"no \[{section}\] table"):
        precharge.plan(stage_path)


# pre-charge lag
def test_lag_just_past_the_error_refused():
    print("a lag of 1.001 % at ss against 1 % is refused, 0.999 % passes")
    with pytest.raises(precharge.PrechargeError, match="1.001 % at ss"):
        precharge.check_lag({"tt": 0.8, "ss": 1.001, "ff": 0.6}, 1.0)
    assert precharge.check_lag({"tt": 0.8, "ss": 0.999, "ff": 0.6}, 1.0) == "ss"


@pytest.mark.parametrize("lags, expected", [({"tt": 0.5, "ss": 0.7}, "ss"), ({"tt": 0.7, "ss": 0.5}, "tt")])
def test_lag_picks_worst_in_either_order(lags, expected):
    print(f"lags {lags}: worst {expected}")
    assert precharge.check_lag(lags, 1.0) == expected


def test_lag_by_hand(spec, devices):
    capacitances = precharge.flying_capacitances(stage_record())
    sizes = precharge.precharge_sizes(PRECHARGE, spec.corners, devices, capacitances)
    typical = next(corner for corner in spec.corners if corner.name == "tt")
    switches = (devices.ron_ohm_um("tt", "pmos", typical.vdd) / sizes["switch_p_um"] + devices.ron_ohm_um("tt", "nmos", typical.vdd) / sizes["switch_n_um"]) / 2
    tau = (sizes["resistor_ohm"]["tt"] + switches) / 2 * capacitances["tt"] * 1e-12
    print(f"tt: (R + R_switch) / 2 C_F = {tau * 1e6:.4f} us, lag {100 * tau / 100e-6:.4f} % of VDD/2 at the end of a 100 us ramp")
    assert sizes["lag_pct"]["tt"] == pytest.approx(100 * tau / 100e-6, rel=1e-9)
    assert sizes["lag_pct"]["tt"] < PRECHARGE["time_constant_us"] / PRECHARGE["ramp_us"] * 100 * 1.001


# views
def test_plan_is_a_valid_device_list(cell):
    print(f"{len(cell['devices'])} devices, ports {cell['ports']}")
    check_plan(cell)
    assert cell["ports"] == ["VDD", "VSS", "EN", "KEEP", "VREF", "CFT", "CFB"]


def test_schematic_ports_and_segments(cell):
    text = netlist.schematic(cell, "test")
    header = re.search(r"^\.subckt (\S+) (.*)$", text, re.M)
    print(f"schematic header: {header.group(0)}")
    assert header.group(1) == "bhips_precharge"
    assert header.group(2).split() == cell["ports"]
    instances = [line for line in text.splitlines() if line.startswith("X")]
    expected = sum(device.get("segments", 1) for device in cell["devices"])
    print(f"{len(instances)} instances for {expected} devices and resistor segments")
    assert len(instances) == expected


def test_drawn_cell_labels_every_port(cell, tmp_path):
    plan_path = tmp_path / "bhips_precharge.json"
    plan_path.write_text(json.dumps(cell))
    layout = drawn_layout(plan_path, tmp_path)
    print(f"labels {port_labels(layout)}")
    assert port_labels(layout) == sorted(cell["ports"])


# hand figures against ngspice
def deck_head(cell, tmp_path, title):
    """Title, tt models and the cell's schematic for an ngspice deck."""
    require_kit()
    schematic = tmp_path / "bhips_precharge.spice"
    schematic.write_text(netlist.schematic(cell, "test"))
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    return f"""* {title}
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.include {schematic}
.temp 27
"""


def test_clamp_and_precharge_resistor_against_ngspice(cell, tmp_path):
    print("tt operating points: the keeper with V_CF 300 mV low and EN high, and the pre-charge with EN low and CFT at VDD/2")
    deck = deck_head(cell, tmp_path, "keeper clamp and pre-charge branch") + """Vclamp_vdd clamp_vdd 0 3.3
Vclamp_cft clamp_cft 0 1.35
Xclamp clamp_vdd 0 clamp_vdd clamp_vdd clamp_vref clamp_cft 0 bhips_precharge
Vclamp_vref clamp_vref 0 1.65
Vpre_vdd pre_vdd 0 3.3
Vpre_cft pre_cft 0 1.65
Xpre pre_vdd 0 0 0 pre_vref pre_cft 0 bhips_precharge
Vpre_vref pre_vref 0 1.65
.control
set numdgt=8
op
let clamp_ma = abs(i(vclamp_cft)) * 1e3
let branch_ohm = 1.65 / abs(i(vpre_vdd))
print clamp_ma
print branch_ohm
.endc
.end
"""
    output = measure.run_deck(deck, tmp_path / "run")
    keeper = cell["predicted"]["keeper"]
    simulated = measure.parse(output, "clamp_ma")
    hand = keeper["clamp_ma"]["tt"]
    print(f"tt clamp: hand {hand:.2f} mA, ngspice {simulated:.2f} mA")
    assert simulated == pytest.approx(hand, rel=0.10)

    sizes = cell["predicted"]["precharge"]
    ron = precharge.DeviceData.load(ROOT / "data" / "sg13g2_devices.json").ron_ohm_um("tt", "pmos", 3.3) / sizes["switch_p_um"]
    hand_branch = sizes["resistor_ohm"]["tt"] + ron
    branch = measure.parse(output, "branch_ohm")
    print(f"tt pre-charge top branch: hand {hand_branch:.1f} ohm (rppd and switch), ngspice {branch:.1f} ohm")
    assert branch == pytest.approx(hand_branch, rel=0.03)


def test_mos_capacitor_density(tmp_path):
    require_kit()
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    print("tt: a 10 x 10 um sg13_hv_nmos with drain, source and body at 0 and the gate at 1.5 V, small-signal at 1 MHz")
    deck = f"""* hv NMOS capacitor
.lib {models}/cornerMOShv.lib mos_tt
.temp 27
Vgate gate 0 dc 1.5 ac 1
Xcap 0 gate 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1
.control
set numdgt=8
ac lin 1 1meg 1meg
let density_ff_um2 = abs(imag(i(vgate))) / (2 * pi * 1e6) * 1e15 / 100
print density_ff_um2
.endc
.end
"""
    density = measure.parse(measure.run_deck(deck, tmp_path / "run"), "density_ff_um2")
    print(f"{density:.3f} fF/um2, against the 4.3 fF/um2 that the area note and the compensation capacitor take")
    assert density == pytest.approx(4.3, rel=0.05)


def test_standing_draw_against_the_specification(cell, tmp_path, spec):
    print("tt operating point: the keeper on, EN high and 18 mA drawn from CFT into C_F's place, CFB at VSS")
    deck = deck_head(cell, tmp_path, "keeper standing draw") + """Vdd vdd 0 3.3
Vref vref 0 1.65
Ccf cft 0 262p
Idraw cft 0 18m
Xcell vdd 0 vdd vdd vref cft 0 bhips_precharge
.control
set numdgt=8
op
let standing_ua = (abs(i(vdd)) - 18m) * 1e6
let held_mv = (v(cft) - 1.65) * 1e3
print standing_ua
print held_mv
.endc
.end
"""
    output = measure.run_deck(deck, tmp_path / "run")
    standing = measure.parse(output, "standing_ua")
    held = measure.parse(output, "held_mv")
    configured = spec["keeper"]["standing_ua"]
    print(f"standing draw {standing:.1f} uA against keeper.standing_ua = {configured} uA; V_CF {held:.1f} mV from VREF at 18 mA")
    assert standing == pytest.approx(configured, rel=0.05)
    assert abs(held) < spec["keeper"]["hold_mv"]


def test_armed_draw_against_the_specification(cell, tmp_path, spec):
    print("ff operating point: the keeper armed with EN high, C_F alone on CFT and no draw, CFB at VSS")
    require_kit()
    schematic = tmp_path / "bhips_precharge.spice"
    schematic.write_text(netlist.schematic(cell, "test"))
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    deck = f"""* keeper armed draw
.lib {models}/cornerMOShv.lib mos_ff
.lib {models}/cornerRES.lib res_bcs
.include {schematic}
.temp -40
Vdd vdd 0 3.465
Vref vref 0 1.7325
Ccf cft 0 262p
Xcell vdd 0 vdd vdd vref cft 0 bhips_precharge
.control
set numdgt=8
op
let armed_ua = abs(i(vdd)) * 1e6
let above_mv = (v(cft) - 1.7325) * 1e3
print armed_ua
print above_mv
.endc
.end
"""
    output = measure.run_deck(deck, tmp_path / "run")
    armed = measure.parse(output, "armed_ua")
    above = measure.parse(output, "above_mv")
    configured = spec["keeper"]["armed_ua"]
    print(f"armed draw {armed:.1f} uA against keeper.armed_ua = {configured} uA; V_CF settles {above:.1f} mV above VREF")
    assert armed == pytest.approx(configured, rel=0.05)
