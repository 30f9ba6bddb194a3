# Stage specification checks
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bhips import spec

ROOT = Path(__file__).resolve().parents[1]
PA_DRIVER = ROOT / "tests" / "cases" / "pa_driver.toml"


def variant(tmp_path, old, new, count=1):
    """A copy of pa_driver.toml with one line changed."""
    text = PA_DRIVER.read_text()
    assert text.count(old) >= 1, f"{old!r} is not in pa_driver.toml"
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new, count))
    return path


def test_pa_driver_reads():
    print("pa_driver.toml against the locked limits")
    loaded = spec.load(PA_DRIVER, ROOT)
    rows = {row.name: row for row in loaded.rows}
    assert rows["efficiency"].limit == 80 and rows["efficiency"].sense == "min"
    assert rows["cf_ripple"].target == pytest.approx(280.0)
    assert rows["vds_peak"].target == pytest.approx(2.15)
    assert loaded.vouts == [1.2, 2.4]
    assert loaded.load_a == pytest.approx(0.030)
    assert [corner.name for corner in loaded.corners] == ["tt", "ss", "ff"]
    assert loaded.frequencies_hz()[0] == pytest.approx(100e6) and loaded.frequencies_hz()[-1] == pytest.approx(1000e6)


def test_row_just_past_each_target():
    print("a row is met at its target and missed just past it, for both senses")
    upper = spec.Row("cf_ripple", "power.vcf_ripple_mv", "max", 300.0, 20.0, "mV")
    lower = spec.Row("efficiency", "power.efficiency_pct", "min", 80.0, 1.0, "%")
    assert upper.meets(280.0) and not upper.meets(280.001)
    assert lower.meets(81.0) and not lower.meets(80.999)
    assert upper.meets(290.0, with_margin=False) and not upper.meets(300.001, with_margin=False)


BAD = [
    ("unknown key", "vdd_v = 3.3", "vdd_v = 3.3\nvdd_typo = 3.3", "unknown key supply.vdd_typo"),
    ("unknown section", "[supply]", "[extra]\nx = 1\n\n[supply]", "unknown section"),
    ("missing key", "current_ma = 30.0\n", "\n", "missing key load.current_ma"),
    ("missing section", "[sweep]\nf_min_mhz = 100.0\nf_max_mhz = 1000.0\nf_step_mhz = 50.0\n", "", "missing section \\[sweep\\]"),
    ("zero current", "current_ma = 30.0", "current_ma = 0.0", "load.current_ma must be positive"),
    ("negative current", "current_ma = 30.0", "current_ma = -30.0", "load.current_ma must be positive"),
    ("zero frequency", "f_min_mhz = 100.0", "f_min_mhz = 0.0", "sweep.f_min_mhz must be positive"),
    ("negative frequency", "f_step_mhz = 50.0", "f_step_mhz = -50.0", "sweep.f_step_mhz must be positive"),
    ("text for a number", "vdd_v = 3.3", 'vdd_v = "3.3"', "supply.vdd_v must be a number"),
    ("supply against the locked corner", "vdd_v = 3.3", "vdd_v = 3.0", "contradicts the locked 3.3 V"),
    ("output against the locked points", "vout_v = [1.2, 2.4]", "vout_v = [1.2, 2.5]", "contradicts the locked operating points"),
    ("load against the locked rows", "current_ma = 30.0", "current_ma = 20.0", "contradicts the 30 mA load"),
    ("MIM budget over the kit's", "mim_budget_um2 = 174800.0", "mim_budget_um2 = 180000.0", "contradicts the kit's limit"),
    ("negative margin", "cf_ripple = 20.0", "cf_ripple = -20.0", "margins.cf_ripple must not be negative"),
    ("negative decoupling", "decoupling_nf = 2.0", "decoupling_nf = -2.0", "board.decoupling_nf must not be negative"),
    ("negative flying overhead", "flying_overhead_fraction = 1.62", "flying_overhead_fraction = -1.62", "drive.flying_overhead_fraction must not be negative"),
    ("zero shoot-through limit", "shoot_through_pc = 1.0", "shoot_through_pc = 0.0", "drive.shoot_through_pc must be positive"),
    ("margin of no binding row", "efficiency = 0.0", "efficiency = 0.0\npad_voltage = 0.5", "not a binding row"),
    ("row not in the limits", '"stage_area"]', '"stage_area", "noise"]', "is not in"),
    ("row the sizing cannot predict", '"stage_area"]', '"stage_area", "pad_voltage"]', "not one the stage sizing predicts"),
    ("missing limits file", 'file = "signoff/bhips.limits.toml"', 'file = "signoff/none.limits.toml"', "no such limits file"),
    ("zero divider units", "units = 24", "units = 0", "divider.units must be positive"),
    ("odd divider units", "units = 24", "units = 23", "divider.units must be an even whole number"),
    ("fractional divider units", "units = 24", "units = 24.0", "divider.units must be an even whole number"),
    ("zero divider unit width", "unit_w_um = 1.3", "unit_w_um = 0.0", "divider.unit_w_um must be positive"),
    ("zero divider current", "idd_ua = 8.5", "idd_ua = 0.0", "divider.idd_ua must be positive"),
    ("negative divider ratio margin", "ratio_margin_pct = 0.1", "ratio_margin_pct = -0.1", "divider.ratio_margin_pct must not be negative"),
    ("zero divider load", "load_pf = 1.0", "load_pf = 0.0", "divider.load_pf must be positive"),
    ("text for the divider load", "load_pf = 1.0", 'load_pf = "1 pF"', "divider.load_pf must be a number"),
    ("missing divider key", "load_pf = 1.0\n", "\n", "missing key divider.load_pf"),
    ("unknown divider key", "load_pf = 1.0", "load_pf = 1.0\nload_typo = 1.0", "unknown key divider.load_typo"),
    ("zero pre-charge ramp", "ramp_us = 100.0", "ramp_us = 0.0", "precharge.ramp_us must be positive"),
    ("zero pre-charge error", "error_pct = 1.0", "error_pct = 0.0", "precharge.error_pct must be positive"),
    ("zero pre-charge time constant", "time_constant_us = 0.5", "time_constant_us = 0.0", "precharge.time_constant_us must be positive"),
    ("zero pre-charge resistor width", "resistor_w_um = 2.0", "resistor_w_um = 0.0", "precharge.resistor_w_um must be positive"),
    ("negative switch share", "switch_share = 0.05", "switch_share = -0.05", "precharge.switch_share must lie in"),
    ("missing pre-charge key", "switch_share = 0.05\n", "\n", "missing key precharge.switch_share"),
    ("zero keeper bias", "bias_ua = 10.0", "bias_ua = 0.0", "keeper.bias_ua must be positive"),
    ("text for the keeper bias diode", "bias_vgs_v = 1.04", 'bias_vgs_v = "1.04 V"', "keeper.bias_vgs_v must be a number"),
    ("zero keeper mirror ratio", "mirror_ratio = 100", "mirror_ratio = 0", "keeper.mirror_ratio must be positive"),
    ("negative clamp margin", "clamp_margin = 0.35", "clamp_margin = -0.35", "keeper.clamp_margin must not be negative"),
    ("zero sense resistor", "sense_kohm = 60.0", "sense_kohm = 0.0", "keeper.sense_kohm must be positive"),
    ("zero sense switch", "sense_switch_um = 20.0", "sense_switch_um = 0.0", "keeper.sense_switch_um must be positive"),
    ("zero hold", "hold_mv = 100.0", "hold_mv = 0.0", "keeper.hold_mv must be positive"),
    ("negative standing draw", "standing_ua = 727.0", "standing_ua = -727.0", "keeper.standing_ua must not be negative"),
    ("unknown keeper key", "standing_ua = 727.0", "standing_ua = 727.0\nstanding_typo = 1.0", "unknown key keeper.standing_typo"),
    ("zero bond wire inductance", "bond_wire_nh = 1.0", "bond_wire_nh = 0.0", "decoupling.bond_wire_nh must be positive"),
    ("zero gate capacitance", "gate_ff_um2 = 4.37", "gate_ff_um2 = 0.0", "decoupling.gate_ff_um2 must be positive"),
    ("negative edge capacitance", "edge_ff_um = 0.64", "edge_ff_um = -0.64", "decoupling.edge_ff_um must not be negative"),
    ("corner spread of one", "corner_spread = 0.05", "corner_spread = 1.0", "decoupling.corner_spread must lie in"),
    ("text for the channel sheet", "channel_ohm_sq = 5120.0", 'channel_ohm_sq = "5.1 kOhm"', "decoupling.channel_ohm_sq must be a number"),
    ("zero channel sheet", "channel_ohm_sq = 5120.0", "channel_ohm_sq = 0.0", "decoupling.channel_ohm_sq must be positive"),
    ("driver share over one", "driver_share = 0.5", "driver_share = 1.5", "decoupling.driver_share must lie in"),
    ("zero driver draw time", "driver_draw_ps = 150.0", "driver_draw_ps = 0.0", "decoupling.driver_draw_ps must be positive"),
    ("negative resistance share", "resistance_share = 0.25", "resistance_share = -0.25", "decoupling.resistance_share must lie in"),
    ("missing decoupling key", "resistance_share = 0.25\n", "\n", "missing key decoupling.resistance_share"),
    ("garbled technology", 'technology = "mim"', 'technology = "mos"', "flying_capacitor.technology must be one of"),
    ("missing technology", 'technology = "mim"\n', "\n", "missing key flying_capacitor.technology"),
    ("mim_mos without its table", 'technology = "mim"', 'technology = "mim_mos"', "needs a \\[mos_capacitor\\] table"),
    ("MOS table with mim", "[inductor]", "[mos_capacitor]\nstep_um2 = 1.0\nmost_um2 = 2.0\nactiv_fraction = 0.5\ngate_per_activ = 0.8\n\n[inductor]", "contradicts flying_capacitor.technology"),
    ("garbled edge policy", 'edges = "choose"', 'edges = "fast"', "inductor.edges must be one of"),
    ("missing inductor table", '[inductor]\nedges = "choose"\nhard_ripple_fraction = 0.2\n', "", "missing section \\[inductor\\]"),
    ("zero hard ripple", "hard_ripple_fraction = 0.2", "hard_ripple_fraction = 0.0", "inductor.hard_ripple_fraction must be positive"),
    ("zero takeover", "takeover_ps = 100.0", "takeover_ps = 0.0", "drive.takeover_ps must be positive"),
    ("Activ budget just over the kit's", "activ_budget = 0.55", "activ_budget = 0.5501", "contradicts the kit's 0.55"),
    ("box of three numbers", "divider_box_um = [63.6, 107.3]", "divider_box_um = [63.6, 107.3, 1.0]", "area.divider_box_um must be a width and a height"),
    ("text in a box", "driver_box_um = [954.8, 161.8]", 'driver_box_um = [954.8, "161.8"]', "area.driver_box_um must be a number"),
    ("zero in a box", "precharge_box_um = [245.8, 231.9]", "precharge_box_um = [0.0, 231.9]", "area.precharge_box_um must be positive"),
    ("negative armed keeper", "armed_ua = 650.0", "armed_ua = -1.0", "keeper.armed_ua must not be negative"),
    ("trim limit of one", "trim_limit = 0.05", "trim_limit = 1.0", "keeper.trim_limit must lie in"),
    ("missing Activ of the blocks", "blocks_activ_um2 = 21200.0\n", "\n", "missing key area.blocks_activ_um2"),
    ("unknown decoupling key", "resistance_share = 0.25", "resistance_share = 0.25\nresistance_typo = 1.0", "unknown key decoupling.resistance_typo"),
]


@pytest.mark.parametrize("case, old, new, message", BAD, ids=[case[0] for case in BAD])
def test_bad_specification_fails(tmp_path, case, old, new, message):
    print(f"bad specification: {case}")
    with pytest.raises(spec.SpecError, match=message):
        spec.load(variant(tmp_path, old, new), ROOT)


MOS_BAD = [
    ("MOS step of zero", "step_um2 = ", "0.0", "mos_capacitor.step_um2 must be positive"),
    ("gate over Activ of one", "gate_per_activ = ", "1.0", "mos_capacitor.gate_per_activ must lie in"),
    ("Activ of the array as text", "activ_fraction = ", '"0.6"', "mos_capacitor.activ_fraction must be a number"),
]


@pytest.mark.parametrize("case, key, value, message", MOS_BAD, ids=[case[0] for case in MOS_BAD])
def test_bad_mos_capacitor_fails(tmp_path, case, key, value, message):
    print(f"bad MIM over MOS specification: {case}")
    source = ROOT / "tests" / "cases" / "pa_driver_mos.toml"
    text = source.read_text()
    line = next(line for line in text.splitlines() if line.startswith(key))
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(line, key + value, 1))
    with pytest.raises(spec.SpecError, match=message):
        spec.load(path, ROOT)


def test_pa_driver_mos_reads():
    print("pa_driver_mos.toml names the MIM over MOS capacitor and differs from pa_driver.toml only where that needs")
    loaded = spec.load(ROOT / "tests" / "cases" / "pa_driver_mos.toml", ROOT)
    assert loaded["flying_capacitor"]["technology"] == "mim_mos"
    assert loaded["mos_capacitor"]["activ_fraction"] <= 0.65


def test_garbled_and_missing_files_fail(tmp_path):
    print("garbled TOML and a missing file")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[supply\nvdd_v = 3.3\n")
    with pytest.raises(spec.SpecError, match="not valid TOML"):
        spec.load(garbled, ROOT)
    with pytest.raises(spec.SpecError, match="no such specification"):
        spec.load(tmp_path / "none.toml", ROOT)


@pytest.mark.parametrize("case, old, new", [("garbled", "[supply]", "[supply"), ("zero current", "current_ma = 30.0", "current_ma = 0.0"), ("contradicting supply", "vdd_v = 3.3", "vdd_v = 3.0")])
def test_command_fails_with_one_line_and_writes_nothing(tmp_path, case, old, new):
    print(f"bhips size stage on a bad specification: {case}")
    out = tmp_path / "stage.json"
    done = subprocess.run(
        [sys.executable, "-m", "bhips.cli", "size", "stage", "--spec", str(variant(tmp_path, old, new)), "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    print(done.stderr.strip())
    assert done.returncode != 0
    assert re.fullmatch(r"bhips: [^\n]+\n", done.stderr)
    assert not out.exists()


def test_change_sets_one_key():
    print("a study change sets inductor.edges and nothing else")
    loaded = spec.load(PA_DRIVER, ROOT, changes=['inductor.edges="hard"', "drive.overhead_fraction = 0.3"])
    assert loaded["inductor"]["edges"] == "hard"
    assert loaded["drive"]["overhead_fraction"] == 0.3
    assert spec.load(PA_DRIVER, ROOT)["inductor"]["edges"] == "choose"


@pytest.mark.parametrize("change, message", [
    ("inductor.edges", "must read SECTION.KEY=VALUE"),
    ("edges=\"hard\"", "must read SECTION.KEY=VALUE"),
    ("inductor.sharpness=1.0", "no key inductor.sharpness"),
    ("inductor.edges=hard", "is not TOML"),
    ('inductor.edges="fast"', "inductor.edges must be one of"),
])
def test_bad_change_fails(change, message):
    print(f"bad change {change!r}")
    with pytest.raises(spec.SpecError, match=message):
        spec.load(PA_DRIVER, ROOT, changes=[change])
