# Flying capacitor of MIM over MOS in the sizing
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from bhips import area, cli, decoupling, sizing, spec, stage_model
from bhips.devices import CapacitorData, DeviceData, DeviceError
from bhips.stage_model import Design, Stage, hard_excursion, operate
from conftest import stage_mos_path

ROOT = Path(__file__).resolve().parents[1]
PA_DRIVER_MOS = ROOT / "tests" / "cases" / "pa_driver_mos.toml"
FEASIBLE = ROOT / "tests" / "cases" / "feasible.toml"

WIDTHS = {"P1": 1400.0, "P2": 5000.0, "N1": 800.0, "N2": 3000.0}
MOS_UM2 = 200000.0


def mos_spec():
    return spec.load(PA_DRIVER_MOS, ROOT)


def variant(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text, f"{old!r} is not in {source.name}"
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new, 1))
    return spec.load(path, ROOT)


def hard_design(loaded, frequency=30e6):
    return Design(frequency, 23, sizing.hard_inductance(loaded, frequency), dict(WIDTHS), MOS_UM2)


# junction of the MOS capacitors

def test_junction_capacitance_by_hand(devices):
    loaded = mos_spec()
    block = area.mos_block(loaded, MOS_UM2)
    hand = (block["footprint_um2"] * devices.well_area_ff_um2("tt") + block["outline_um"] * devices.well_edge_ff_um("tt")) * 1e-15
    model = stage_model.junction_capacitance(loaded, devices, "tt", MOS_UM2)
    mos = loaded["mos_capacitor"]
    print(f"junction: {MOS_UM2:,.0f} um2 of gate in {block['footprint_um2']:,.0f} um2 of well, outline {block['outline_um']:.0f} um, hand {hand * 1e12:.3f} pF, model {model * 1e12:.3f} pF")
    assert block["footprint_um2"] == pytest.approx(MOS_UM2 / (mos["activ_fraction"] * mos["gate_per_activ"]))
    assert model == pytest.approx(hand, rel=1e-9)
    assert stage_model.junction_capacitance(loaded, devices, "tt", 0.0) == 0.0


def test_junction_sits_on_cft_only(devices):
    loaded = mos_spec()
    stage = Stage(loaded, devices, hard_design(loaded), "tt")
    print(f"CFT parts {sorted(stage.node['CFT'])}, CFB parts {sorted(stage.node['CFB'])}")
    assert stage.node["CFT"]["junction"] == pytest.approx(stage.junction_f)
    assert "junction" not in stage.node["CFB"] and "junction" not in stage.node["SW"]


def test_ripple_step_of_the_junction_by_hand(devices):
    loaded = mos_spec()
    stage = Stage(loaded, devices, hard_design(loaded), "tt")
    edge = stage_model.Edge(0.0, "A", True, "P1", "N1", 0.030, {}, stage.vdd - stage.vcf)
    # with PWM_B low after the edge the inductor drives CFB, so CFT's charge passes through C_F
    step = stage_model.flying_step(stage, edge, (1, 0))
    hand = sum(stage.node["CFT"].values()) * (stage.vdd - stage.vcf) / stage.flying_f
    print(f"A rising edge, inductor on CFB: step {step * 1e3:.3f} mV, hand C_CFT / C_F x VDD/2 = {hand * 1e3:.3f} mV, junction alone "
          f"{stage.junction_f * (stage.vdd - stage.vcf) / stage.flying_f * 1e3:.3f} mV")
    assert step == pytest.approx(-hand, rel=1e-9)


def test_hard_excursion_both_branches(devices):
    design = Design(30e6, 23, 1e-6, dict(WIDTHS))
    edge = stage_model.Edge(0.0, "B", True, "P2", "N2", 0.030, {}, 1.65)
    # 30 mA into 20 pF for 100 ps is 150 mV, under the reverse drop
    held, energy = hard_excursion(devices, "tt", design, edge, 20e-12, 100e-12)
    print(f"20 pF: held {held * 1e3:.1f} mV, {energy * 1e15:.3f} fJ")
    assert held == pytest.approx(0.030 * 100e-12 / 20e-12)
    assert energy == pytest.approx(0.5 * held * 0.030 * 100e-12)

    # into 0.5 pF the node reaches the reverse drop first and is clamped there
    density = 0.030 / WIDTHS["N2"] * 1e6
    drop = stage_model.diode_drop(devices, "tt", "nmos", density)
    held, energy = hard_excursion(devices, "tt", design, edge, 0.5e-12, 100e-12)
    clamp = drop * 0.5e-12 / 0.030
    print(f"0.5 pF: clamped at {held:.3f} V after {clamp * 1e12:.1f} ps, {energy * 1e15:.3f} fJ")
    assert held == pytest.approx(drop)
    assert energy == pytest.approx(0.5 * drop * 0.030 * clamp + drop * 0.030 * (100e-12 - clamp))


def test_junction_loss_by_hand(devices):
    loaded = mos_spec()
    design = hard_design(loaded)
    operation = operate(loaded, devices, design, "tt", 1.2)
    frequency = design.frequency_hz
    transition = loaded["drive"]["transition_ps"] * 1e-12
    takeover = loaded["drive"]["takeover_ps"] * 1e-12
    hand = 0.0
    for edge in operation.edges:
        if edge.signal != "A":
            continue
        capacitance = sum(edge.capacitance.values())
        toward = -edge.current if edge.rising else edge.current
        if toward <= 0:
            held = min(abs(edge.current) * takeover / capacitance,
                       stage_model.diode_drop(devices, "tt", stage_model.KIND[edge.outgoing], abs(edge.current) / design.widths_um[edge.outgoing] * 1e6))
            unswung = edge.step_v + held
        else:
            unswung = edge.step_v - min(edge.step_v, toward * transition / capacitance)
        hand += 0.5 * operation.junction_f * unswung ** 2 * frequency
    print(f"junction term at 30 MHz, tt 1.2 V: model {operation.losses_w['junction'] * 1e3:.4f} mW, hand {hand * 1e3:.4f} mW "
          f"({operation.junction_f * 1e12:.2f} pF, {operation.hard_edges} hard edges)")
    assert operation.hard_edges >= 2
    assert operation.losses_w["junction"] == pytest.approx(hand, rel=1e-9)
    # the hard rising A edge alone is at least half C V squared of VDD/2
    assert operation.losses_w["junction"] >= 0.5 * operation.junction_f * (3.3 / 2) ** 2 * frequency * 0.99


# inductor and the choice of edges

def test_hard_inductance_by_hand():
    loaded = mos_spec()
    fraction = loaded["inductor"]["hard_ripple_fraction"]
    # a three-level stage's worst ripple is VDD / (16 L f), at D = 0.25 and 0.75
    hand = 3.3 / (16 * 30e6 * fraction * 0.030)
    print(f"hard L at 30 MHz for {fraction * 30:.1f} mA peak to peak: {sizing.hard_inductance(loaded, 30e6) * 1e9:.1f} nH, hand {hand * 1e9:.1f} nH")
    assert sizing.hard_inductance(loaded, 30e6) == pytest.approx(hand, rel=1e-9)


def fake(efficiency, inductance):
    design = Design(30e6, 23, inductance, dict(WIDTHS))
    point = sizing.Point(design, [SimpleNamespace(efficiency=efficiency)], 5e5)
    point.met = {"efficiency": False, "cf_ripple": True, "vds_peak": True, "stage_area": True}
    point.figures = {name: {"worst": 0.0} for name in point.met}
    return point


@pytest.mark.parametrize("soft_efficiency, hard_efficiency", [(0.70, 0.65), (0.65, 0.70)])
def test_edge_choice_both_orders(monkeypatch, soft_efficiency, hard_efficiency):
    loaded = mos_spec()
    loaded.data["inductor"]["edges"] = "choose"
    soft_l = 20e-9
    monkeypatch.setattr(sizing, "with_inductance", lambda spec, devices, design: design.copy(inductance_h=soft_l))
    monkeypatch.setattr(sizing, "evaluate", lambda spec, devices, design: fake(soft_efficiency if design.inductance_h == soft_l else hard_efficiency, design.inductance_h))
    chosen = sizing.sized_point(loaded, None, Design(30e6, 23, 1e-9, dict(WIDTHS)))
    expected = "soft" if soft_efficiency > hard_efficiency else "hard"
    print(f"soft {soft_efficiency}, hard {hard_efficiency}: chose L {chosen.design.inductance_h * 1e9:.1f} nH, expected {expected}")
    assert (chosen.design.inductance_h == soft_l) == (expected == "soft")


@pytest.mark.parametrize("policy", ["soft", "hard"])
def test_edge_policy_alone(monkeypatch, policy):
    loaded = mos_spec()
    loaded.data["inductor"]["edges"] = policy
    monkeypatch.setattr(sizing, "with_inductance", lambda spec, devices, design: design.copy(inductance_h=20e-9))
    monkeypatch.setattr(sizing, "evaluate", lambda spec, devices, design: fake(0.7, design.inductance_h))
    chosen = sizing.sized_point(loaded, None, Design(30e6, 23, 1e-9, dict(WIDTHS)))
    print(f"{policy}: L {chosen.design.inductance_h * 1e9:.1f} nH")
    assert (chosen.design.inductance_h == 20e-9) == (policy == "soft")


# keeper, armed and taking over

def test_keeper_takes_over_past_the_trim_limit(devices, tmp_path):
    loaded = mos_spec()
    design = hard_design(loaded)
    armed = operate(loaded, devices, design, "tt", 1.2)
    trim = abs(armed.trim)
    vdd = 3.3
    print(f"tt 1.2 V: trim {trim:.5f} against {loaded['keeper']['trim_limit']}, keeper {'active' if armed.keeper_active else 'armed'}, "
          f"{armed.losses_w['keeper'] * 1e3:.4f} mW")
    assert not armed.keeper_active
    assert armed.losses_w["keeper"] == pytest.approx(vdd * loaded["keeper"]["armed_ua"] * 1e-6, rel=1e-9)

    # a limit just under the trim hands the flying domain to the keeper
    past = variant(tmp_path, PA_DRIVER_MOS, "trim_limit = 0.05", f"trim_limit = {trim * 0.999!r}")
    taken = operate(past, devices, design, "tt", 1.2)
    charge = taken.flying_draw_a / design.frequency_hz
    hand = charge * design.frequency_hz * (vdd - vdd / 2) + vdd * loaded["keeper"]["standing_ua"] * 1e-6
    print(f"limit {trim * 0.999:.5f}: keeper {'active' if taken.keeper_active else 'armed'}, {taken.losses_w['keeper'] * 1e3:.4f} mW, hand {hand * 1e3:.4f} mW")
    assert taken.keeper_active
    assert taken.losses_w["keeper"] == pytest.approx(hand, rel=1e-9)

    # and just over it leaves it armed
    inside = variant(tmp_path, PA_DRIVER_MOS, "trim_limit = 0.05", f"trim_limit = {trim * 1.001!r}")
    assert not operate(inside, devices, design, "tt", 1.2).keeper_active


# pre-charge, decoupling and Activ

def test_precharge_resistance_by_hand():
    loaded = mos_spec()
    point = SimpleNamespace(operations=[SimpleNamespace(flying_capacitance_f=1.8e-9), SimpleNamespace(flying_capacitance_f=2.0e-9)])
    record = sizing.precharge_resistance(loaded, point)
    hand = 2 * 10e-6 / 2.0e-9
    print(f"10 us on 2.0 nF: {record['resistor_kohm']} kOhm each, hand {hand / 1e3:.1f} kOhm, {record['en_low_ma']} mA with EN low")
    assert record["resistor_kohm"] == pytest.approx(hand / 1e3)
    assert record["en_low_ma"] == pytest.approx(3.3 / (2 * hand) * 1e3, rel=1e-3)


def edge(name, signal, rising, incoming, outgoing, current_ma, time_ps, node_pf=40.0, hard=False):
    return {"edge": name, "time_ps": time_ps, "incoming": incoming, "outgoing": outgoing, "current_ma": current_ma, "node_pf": node_pf, "hard": hard}


def small_record(hard):
    edges = [edge("A rising", "A", True, "P1", "N1", 30.0, 0.0, hard=hard), edge("A falling", "A", False, "N1", "P1", 31.0, 20000.0)]
    operating = {corner: {"1.2": {"losses_mw": {"gate": 1.0}, "edges": edges}} for corner in ("tt", "ss", "ff")}
    return {"point": {"frequency_mhz": 30.0}, "operating": operating}


def test_decoupling_counts_the_hard_plate_edge():
    loaded = mos_spec()
    soft = decoupling.edge_cases(small_record(False), loaded.corners, [1.2], loaded["drive"], 0.5)
    hard = decoupling.edge_cases(small_record(True), loaded.corners, [1.2], loaded["drive"], 0.5)
    for before, after in zip(soft, hard):
        corner = next(item for item in loaded.corners if item.name == before["corner"])
        added = (after["charge_c"] - before["charge_c"]) * 1e12
        expected = 40.0 * corner.vdd / 2 if before["p1"] == "on" else 0.0
        print(f"{before['corner']} P1 {before['p1']}: {added:.3f} pC more at a hard plate edge, hand {expected:.3f} pC")
        assert added == pytest.approx(expected, rel=1e-9, abs=1e-9)


def test_decoupling_refuses_a_hard_edge_without_its_node():
    loaded = mos_spec()
    record = small_record(True)
    del record["operating"]["ss"]["1.2"]["edges"][0]["node_pf"]
    with pytest.raises(decoupling.DecouplingError, match="hard edge without its node capacitance"):
        decoupling.edge_cases(record, loaded.corners, [1.2], loaded["drive"], 0.5)


def test_stage_box_by_hand():
    loaded = spec.load(FEASIBLE, ROOT)
    boxes = {"P1": (64.5, 40.0), "P2": (161.22, 41.0), "N2": (173.08, 31.4), "N1": (49.01, 26.0)}
    width, height = area.stage_box(loaded, 31, 0.0, boxes, (1000.0, 318.4))
    # driver row 35 + 954.8 + 35, and the rows up from the decoupling (bhips/layout/stage.py)
    hand_width = 35 + 954.8 + 35
    hand_height = 318.4 + 6 + 41.0 + 10 + 310.2 + 74 + 161.8 + 20
    print(f"stage box {width:.1f} x {height:.1f} um, hand {hand_width:.1f} x {hand_height:.1f} um")
    assert width == pytest.approx(hand_width)
    assert height == pytest.approx(hand_height)


def test_mos_fills_under_the_mim_then_the_band():
    loaded = mos_spec()
    width = 1046.7
    mim_width, mim_height = area.capacitor_box(31, 75.0, 12)
    blocks = loaded["area"]
    notch = (blocks["precharge_box_um"][0] + blocks["divider_box_um"][0] + 20, max(blocks["precharge_box_um"][1], blocks["divider_box_um"][1]) + 10)
    empty, none = area.cf_row(loaded, 31, 0.0, width)
    small, under = area.cf_row(loaded, 31, 40000.0, width)
    full, band = area.cf_row(loaded, 31, 400000.0, width)
    print(f"C_F row {empty:.1f} um without MOS, {small:.1f} um with 40,000 um2 of gate, {full:.1f} um with 400,000 um2")

    # band over the whole span but the blocks' notch
    span = width - 70
    hand_height = (band["footprint_um2"] - mim_width * mim_height + notch[0] * notch[1]) / span
    assert none is None
    assert band["band_width_um"] == pytest.approx(span)
    assert band["notch_um"] == pytest.approx(notch)
    assert hand_height > notch[1]
    assert full == pytest.approx(mim_height + hand_height)
    assert band["outline_um"] == pytest.approx(2 * (span + mim_height + hand_height))

    # a small array lies under the MIM units, and the notch sets the row
    assert under["band_height_um"] == pytest.approx(notch[1])
    assert small == pytest.approx(mim_height + notch[1])
    assert under["outline_um"] == pytest.approx(2 * (mim_width + under["footprint_um2"] / mim_width))


# the sized stage of pa_driver_mos.toml

@pytest.fixture(scope="module")
def mos_record():
    path = stage_mos_path()
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make stage-mos-case, or make stage-mos for build/stage_mos.json")
    print(f"record {path}")
    return json.loads(path.read_text())


def record_design(record):
    point = record["point"]
    widths = {name: entry["w_um"] for name, entry in record["switches"].items()}
    return Design(point["frequency_mhz"] * 1e6, point["cf_units"], point["inductance_nh"] * 1e-9, widths, point["cf_mos_um2"])


def test_pa_driver_mos_point_keeps_the_mim_limits(mos_record):
    point = mos_record["point"]
    unit = point["cf_unit_um"]
    print(f"mim_mos point: {point['frequency_mhz']} MHz, {point['cf_units']} units of {unit} um over {point['cf_mos_um2']:,.0f} um2 of MOS, "
          f"L {point['inductance_nh']} nH ({point['edges']}), area {point['area_um2']:,.0f} um2, Activ {100 * point['activ_fraction']:.1f} %")
    assert point["technology"] == "mim_mos"
    assert point["cf_mos_um2"] > 0
    assert unit * unit <= 5625.0
    assert point["cf_mim_um2"] <= 174800.0
    assert point["activ_fraction"] <= 0.55


def test_pa_driver_mos_optimum_against_brute_force(mos_record, devices, full):
    from test_sizing import brute_force
    loaded = mos_spec()
    point = sizing.evaluate(loaded, devices, record_design(mos_record))
    missed = [entry["name"] for entry in mos_record["missed"]]

    # pytest alone sweeps the record's frequency, make sizing-check (--full) every frequency
    swept = loaded.frequencies_hz() if full else [point.design.frequency_hz]
    points = brute_force(loaded, devices, point.design.widths_um, swept)
    best, best_missed = sizing.choose(loaded, points)
    print(f"pa_driver_mos: optimiser {point.worst_efficiency() * 100:.2f} % at {point.design.frequency_hz / 1e6:.0f} MHz, {point.area_um2:,.0f} um2, "
          f"missed {missed}; brute force over {len(points)} points {best.worst_efficiency() * 100:.2f} % at {best.design.frequency_hz / 1e6:.0f} MHz, "
          f"{best.area_um2:,.0f} um2, missed {best_missed}")
    if missed:
        assert best_missed
        assert best.worst_efficiency() <= point.worst_efficiency() + 0.002
    else:
        assert point.area_um2 <= best.area_um2 * 1.01


# a fixed design point

FIRST_POINT = ROOT / "tests" / "cases" / "first_point.toml"


def point_file(tmp_path, text):
    path = tmp_path / "point.toml"
    path.write_text(text)
    return path


GOOD_POINT = "frequency_mhz = 450.0\ncf_units = 31\ncf_mos_um2 = 0.0\ninductance_nh = 2.5\n\n[widths_um]\nP1 = 1440.0\nP2 = 3920.0\nN1 = 500.0\nN2 = 1960.0\n"


@pytest.mark.parametrize("old, new, message", [
    ("cf_units = 31", "cf_units = 32", "over the MIM budget of 31 units"),
    ("cf_units = 31", "cf_units = 31.0", "cf_units must be a whole number"),
    ("cf_mos_um2 = 0.0", "cf_mos_um2 = 1000.0", "contradicts the technology mim"),
    ("inductance_nh = 2.5", "inductance_nh = 0.0", "must be positive"),
    ("inductance_nh = 2.5", 'inductance_nh = "2.5 nH"', "inductance_nh must be a number"),
    ("N2 = 1960.0\n", "", "widths_um must give exactly"),
    ("frequency_mhz = 450.0", "frequency_mhz = 450.0\nf_sw = 1.0", "unknown key f_sw"),
    ("[widths_um]", "[widths_um", "not valid TOML"),
])
def test_bad_point_fails(devices, tmp_path, old, new, message):
    print(f"bad point file: {new!r} in place of {old!r}")
    assert old in GOOD_POINT
    with pytest.raises(sizing.SizingError, match=message):
        sizing.fixed_point(spec.load(ROOT / "tests" / "cases" / "pa_driver.toml", ROOT), devices, point_file(tmp_path, GOOD_POINT.replace(old, new)))


def test_missing_point_file_fails(devices, tmp_path):
    with pytest.raises(sizing.SizingError, match="no such point file"):
        sizing.fixed_point(spec.load(ROOT / "tests" / "cases" / "pa_driver.toml", ROOT), devices, tmp_path / "none.toml")


def test_point_with_its_inductance_is_evaluated_as_given(devices, tmp_path):
    loaded = spec.load(ROOT / "tests" / "cases" / "pa_driver.toml", ROOT)
    point, missed = sizing.fixed_point(loaded, devices, point_file(tmp_path, GOOD_POINT))
    direct = sizing.evaluate(loaded, devices, Design(450e6, 31, 2.5e-9, {"P1": 1440.0, "P2": 3920.0, "N1": 500.0, "N2": 1960.0}))
    print(f"point at 2.5 nH: efficiency {point.worst_efficiency() * 100:.3f} %, direct {direct.worst_efficiency() * 100:.3f} %, missed {missed}")
    assert point.design.inductance_h == pytest.approx(2.5e-9)
    assert point.worst_efficiency() == direct.worst_efficiency()
    assert missed == [row.name for row in loaded.rows if not direct.met[row.name]]


def test_first_point_takes_l_by_the_edge_policy(devices):
    loaded = spec.load(ROOT / "tests" / "cases" / "pa_driver.toml", ROOT)
    point, missed = sizing.fixed_point(loaded, devices, FIRST_POINT)
    soft = sizing.with_inductance(loaded, devices, Design(450e6, 31, 1e-9, dict(point.design.widths_um)))
    print(f"first point: L {point.design.inductance_h * 1e9:.4f} nH, the largest reversing L {soft.inductance_h * 1e9:.4f} nH, missed {missed}")
    assert point.design.inductance_h == soft.inductance_h
    assert missed == ["efficiency"]


# choices of the optimiser

def test_anchor_step_is_the_least_that_meets_the_relation_in_both_orders(devices):
    loaded = mos_spec()
    steps = sizing.capacitor_steps(loaded)
    ripple = next(row.target for row in loaded.rows if row.name == "cf_ripple")
    needed = sizing.minimum_flying_capacitance(loaded.load_a, 60e6, ripple * 1e-3)
    forward = sizing.anchor_step(loaded, devices, 60e6, steps)
    backward = sizing.anchor_step(loaded, devices, 60e6, list(reversed(steps)))
    capacitance = stage_model.flying_capacitance(loaded, devices, "tt", *forward)
    below = [step for step in steps if step[1] < forward[1]]
    print(f"60 MHz needs {needed * 1e12:.0f} pF at {ripple:g} mV; anchor {forward[1]:,.0f} um2 of MOS with {capacitance * 1e12:.0f} pF, the same in reverse order")
    assert forward == backward
    assert capacitance >= needed
    assert all(stage_model.flying_capacitance(loaded, devices, "tt", *step) < needed for step in below)
    # a frequency that no step serves takes the largest
    assert sizing.anchor_step(loaded, devices, 1e6, steps) == max(steps, key=lambda step: step[1])


@pytest.mark.parametrize("order", ["over budget first", "over budget last"])
def test_point_over_the_activ_budget_is_not_chosen(order):
    loaded = mos_spec()
    within = fake(0.60, 20e-9)
    over = fake(0.70, 30e-9)
    over.activ_ok = False
    points = [over, within] if order == "over budget first" else [within, over]
    chosen, missed = sizing.choose(loaded, points)
    print(f"{order}: chose the point at {chosen.worst_efficiency() * 100:.0f} %, missed {missed}")
    assert chosen is within


# junction measured on the drawn C_F

MEASURED = ROOT / "tests" / "cases" / "cf_measured.json"


def test_measured_junction_by_hand():
    loaded = mos_spec()
    devices = DeviceData(ROOT / "data" / "sg13g2_devices.json")
    modelled = stage_model.junction_capacitance(loaded, devices, "tt", MOS_UM2)
    devices.capacitor = CapacitorData(MEASURED)
    measured = {corner: stage_model.junction_capacitance(loaded, devices, corner, MOS_UM2) for corner in ("tt", "ss", "ff")}
    print(f"junction at {MOS_UM2:,.0f} um2 of gate: modelled {modelled * 1e12:.3f} pF, measured at tt {measured['tt'] * 1e12:.3f} pF")

    # 5, 3 and 4 pF on 100,000 um2 of gate, scaled to the gate of the design
    for corner, junction_pf in (("tt", 5.0), ("ss", 3.0), ("ff", 4.0)):
        assert measured[corner] == pytest.approx(junction_pf * 1e-12 * MOS_UM2 / 100000.0)
    assert stage_model.junction_capacitance(loaded, devices, "tt", 0.0) == 0.0


@pytest.mark.parametrize("change, message", [
    (None, "no such capacitor data"),
    ('"gate_um2": 100000.0', "cell.gate_um2 is missing"),
    ('"junction_pf": 3.0', "corners.ss.junction_pf is None"),
    ('"junction_pf": 4.0', "corners.ff.junction_pf is -4.0"),
    ("{", "not valid JSON"),
])
def test_bad_capacitor_data_fails(tmp_path, change, message):
    path = tmp_path / "cf.json"
    if change == "{":
        path.write_text(MEASURED.read_text()[:40])
    elif change == '"junction_pf": 4.0':
        path.write_text(MEASURED.read_text().replace(change, '"junction_pf": -4.0'))
    elif change is not None:
        path.write_text(MEASURED.read_text().replace(change, '"other": 1.0'))
    print(f"capacitor data with {change or 'no file'}: must fail with '{message}'")
    with pytest.raises(DeviceError, match=message):
        CapacitorData(path)


def test_measured_junction_named_in_the_command(tmp_path):
    out = tmp_path / "stage.json"
    point = ROOT / "tests" / "cases" / "mos_point.toml"
    code = cli.main(["size", "stage", "--spec", str(PA_DRIVER_MOS), "--point", str(point), "--capacitor", str(MEASURED), "--out", str(out)])
    record = json.loads(out.read_text())
    print(f"command: {record['command']}")
    assert code == 0
    assert f"--capacitor {MEASURED}" in record["command"]
