# Decoupling capacitor
import json
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bhips import decoupling, measure
from bhips import spec as specification
from bhips.decoupling import DecouplingError

from conftest import stage_record
from decks import render, require_kit

ROOT = Path(__file__).resolve().parents[1]
STAGE = ROOT / "build" / "stage.json"
PA_DRIVER = ROOT / "tests" / "cases" / "pa_driver.toml"
EXTRACTED = ROOT / "build" / "extracted" / "bhips_decap.spice"
SCHEMATIC = ROOT / "build" / "spice" / "bhips_decap.spice"
GDS = ROOT / "build" / "gds" / "bhips_decap.gds"

TARGETS = {"bond_wire_nh": 1.0, "gate_ff_um2": 4.37, "edge_ff_um": 0.64, "corner_spread": 0.05, "channel_ohm_sq": 5120.0,
           "driver_share": 0.5, "driver_draw_ps": 150.0, "resistance_share": 0.25}
DRIVE = {"bounce_mv": 100.0, "overhead_fraction": 2.6, "fixed_energy_pj": 0.0}
BOARD = {"bond_wire_ohm": 0.1}
OUTPUTS = [1.2, 2.4]


@pytest.fixture(scope="module")
def spec():
    return specification.load(PA_DRIVER, ROOT)


@pytest.fixture(scope="module")
def cell():
    stage_record()
    print(f"decoupling: plan from {STAGE} at the default width")
    return decoupling.plan(STAGE)


def hand_edges(falling_ma, rising_ma):
    return [
        {"edge": "A falling", "time_ps": 0.0, "current_ma": falling_ma, "incoming": "N1", "outgoing": "P1"},
        {"edge": "B rising", "time_ps": 190.0, "current_ma": -30.0, "incoming": "P2", "outgoing": "N2"},
        {"edge": "B falling", "time_ps": 1111.1, "current_ma": 60.0, "incoming": "N2", "outgoing": "P2"},
        {"edge": "A rising", "time_ps": 1300.0, "current_ma": rising_ma, "incoming": "P1", "outgoing": "N1"},
    ]


def hand_stage(falling_ma=None):
    """A stage record of equal points but for the P1 turn-off current of each corner."""
    falling_ma = falling_ma or {"tt": 70.0, "ss": 70.0, "ff": 70.0}
    return {
        "point": {"frequency_mhz": 450.0},
        "operating": {corner: {str(output): {"edges": hand_edges(current, -40.0), "losses_mw": {"gate": 17.0}} for output in OUTPUTS}
                      for corner, current in falling_ma.items()},
    }


# loop response
def test_lossless_step_rings_to_the_board_note():
    print("no resistance: a 100 mA step into 2 nH and 2 nF rings to I sqrt(L/C) = 100 mV, a quarter period after the edge")
    loop = (0.0, 2e-9, 2e-9, 0.0)
    edge = {"step_a": 0.1, "charge_c": 0.0}
    figure, moment = decoupling.edge_figure(edge, loop, 150e-12)
    assert figure == pytest.approx(0.100, rel=1e-4)
    assert moment == pytest.approx(math.pi / 2 * math.sqrt(2e-9 * 2e-9), rel=2e-3)


def test_step_response_starts_at_the_series_resistance_and_settles_at_the_loop():
    print("Z(s)/s: R_c just after the step, R long after it, for an underdamped and an overdamped loop")
    for capacitance in (1e-9, 1e-12):
        values = decoupling.step_response([1e-18, 5e-6], 0.2, 2e-9, capacitance, 0.05)
        print(f"C {capacitance:g} F: {values[0]:.6f} then {values[1]:.6f} Ohm")
        assert values[0] == pytest.approx(0.05, rel=1e-4)
        assert values[1] == pytest.approx(0.2, rel=1e-4)


def test_hand_against_ngspice(tmp_path):
    require_kit()
    edge = {"step_a": 0.0974, "charge_c": 23.2e-12}
    capacitance, series, window, draw = 1.03e-9, 0.047, 1376e-12, 150e-12
    loop = (0.2, 2e-9, capacitance, series)
    hand, _ = decoupling.edge_figure(edge, loop, draw, window)
    isolated, _ = decoupling.edge_figure(edge, loop, draw)
    print(f"ff 1.2 V P1 turn-off: 97.4 mA, 23.2 pC over 150 ps, 1.03 nF with 47 mOhm; hand {hand * 1e3:.2f} mV in the window, "
          f"{isolated * 1e3:.2f} mV isolated")
    deck = render("decoupling_step.sp", vdd=3.3, wire_ohm=0.1, wire_h=1e-9, series_ohm=series, capacitance=capacitance,
                  before=0.0974, after=0.0, start=1e-9, rise=1e-13, driver=edge["charge_c"] / draw, draw=draw,
                  window=window, isolated=40e-9, step=1e-12)
    output = measure.run_deck(deck, tmp_path / "run")
    simulated = measure.parse(output, "window_mv")
    simulated_isolated = measure.parse(output, "isolated_mv")
    print(f"ngspice {simulated:.2f} mV in the window, {simulated_isolated:.2f} mV isolated")
    assert simulated == pytest.approx(hand * 1e3, rel=0.02)
    assert simulated_isolated == pytest.approx(isolated * 1e3, rel=0.02)


# sizing
def test_one_row_less_misses_the_bounce(cell):
    predicted = cell["predicted"]
    print(f"{cell['rows']} rows give {predicted['worst']['figure_mv']} mV, one row less {predicted['one_row_less_mv']} mV, against 100 mV")
    assert predicted["worst"]["figure_mv"] <= 100.0 < predicted["one_row_less_mv"]


def test_limit_just_under_a_figure_takes_a_row_more(spec):
    print("least rows at a limit equal to the figure of n rows, and just under it")
    corners = spec.corners
    cases = decoupling.edge_cases(hand_stage(), corners, OUTPUTS, DRIVE, 0.5)
    fingers, finger, length = 40, 20.0, 4.0
    rows = decoupling.least_rows(cases, fingers, finger, length, TARGETS, 0.2, 2e-9, 0.1)
    row_f = decoupling.row_capacitance_f(fingers, finger, length, TARGETS)
    figure = decoupling.worst_figure_v(cases, rows * row_f, decoupling.series_ohm(fingers * rows, finger, length, TARGETS), TARGETS, 0.2, 2e-9)
    print(f"{rows} rows hold {figure * 1e3:.3f} mV")
    assert decoupling.least_rows(cases, fingers, finger, length, TARGETS, 0.2, 2e-9, figure) == rows
    assert decoupling.least_rows(cases, fingers, finger, length, TARGETS, 0.2, 2e-9, figure - 1e-9) == rows + 1


@pytest.mark.parametrize("louder", ["tt", "ss"])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_corner_in_both_orders(spec, louder, reverse):
    currents = {"tt": 70.0, "ss": 70.0, "ff": 60.0}
    currents[louder] = 90.0
    corners = list(reversed(spec.corners)) if reverse else spec.corners
    print(f"P1 turns off {currents} mA, corners in {'reversed' if reverse else 'given'} order: the worst is {louder}")
    plan = decoupling.make_plan(hand_stage(currents), corners, OUTPUTS, DRIVE, BOARD, TARGETS, 300.0)
    worst = plan["predicted"]["worst"]
    assert worst["corner"] == louder and worst["edge"] == "A falling"
    others = [point["figure_mv"] for corner, outputs in plan["predicted"]["cases"].items() if corner != louder for point in outputs.values()]
    assert worst["figure_mv"] > max(others)


def test_isolated_step_is_larger_than_the_window(cell):
    print("every case: the whole ringing is at least the windowed figure")
    for corner, outputs in cell["predicted"]["cases"].items():
        for output, point in outputs.items():
            print(f"{corner} {output} V: {point['figure_mv']} mV, isolated {point['isolated_mv']} mV")
            assert point["isolated_mv"] >= point["figure_mv"] - 1e-6


def test_series_resistance_within_its_share(cell):
    predicted = cell["predicted"]
    print(f"series {predicted['series_mohm']} mOhm against {predicted['series_allowed_mohm']} mOhm; L {cell['l_um']} um, finger {cell['finger_w_um']} um")
    assert predicted["series_mohm"] <= predicted["series_allowed_mohm"]
    assert cell["l_um"] <= 10.0


# bad inputs
def garble(change):
    stage = hand_stage()
    change(stage)
    return stage


BAD_STAGES = [
    ("no operating table", lambda stage: stage.pop("operating"), "no operating table"),
    ("no frequency", lambda stage: stage["point"].pop("frequency_mhz"), "no switching frequency"),
    ("a corner short", lambda stage: stage["operating"].pop("ss"), "are not the specification's"),
    ("an output short", lambda stage: stage["operating"]["tt"].pop("2.4"), "outputs at tt"),
    ("no gate loss", lambda stage: stage["operating"]["ff"]["1.2"].pop("losses_mw"), "no gate loss at ff, 1.2 V"),
    ("text for a current", lambda stage: stage["operating"]["tt"]["1.2"]["edges"][0].update(current_ma="70 mA"), "garbled edge at tt, 1.2 V"),
    ("no P1 turn-on", lambda stage: stage["operating"]["ss"]["2.4"]["edges"].pop(3), "not one edge turning P1 off and one turning it on"),
    ("edges at one time", lambda stage: stage["operating"]["tt"]["1.2"]["edges"][3].update(time_ps=0.0), "fall together"),
]


@pytest.mark.parametrize("case, change, message", BAD_STAGES, ids=[case[0] for case in BAD_STAGES])
def test_garbled_stage_record_fails(spec, case, change, message):
    print(f"bad stage record: {case}")
    with pytest.raises(DecouplingError, match=message):
        decoupling.make_plan(garble(change), spec.corners, OUTPUTS, DRIVE, BOARD, TARGETS, 300.0)


def test_missing_or_garbled_files_fail(tmp_path):
    print("missing and garbled stage files, a specification without [decoupling] or with a key short")
    with pytest.raises(DecouplingError, match="no such stage file"):
        decoupling.plan(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"operating\": ")
    with pytest.raises(DecouplingError, match="not valid JSON"):
        decoupling.plan(garbled)

    record = stage_record()
    text = PA_DRIVER.read_text()
    cut = tmp_path / "no_decoupling.toml"
    cut.write_text(text[:text.index("\n# On-chip hv NMOS decoupling")] + "\n")
    stage = tmp_path / "stage.json"
    stage.write_text(json.dumps({**record, "spec": str(cut)}))
    with pytest.raises(DecouplingError, match=r"no \[decoupling\] table"):
        decoupling.plan(stage, root=ROOT)
    short = tmp_path / "short.toml"
    short.write_text(text.replace("driver_draw_ps = 150.0\n", ""))
    stage.write_text(json.dumps({**record, "spec": str(short)}))
    with pytest.raises(specification.SpecError, match="missing key decoupling.driver_draw_ps"):
        decoupling.plan(stage, root=ROOT)


def test_width_too_small_or_garbled_fails(spec):
    print("a stage width of no number, and one too narrow for a finger")
    for width in ("960", -1.0, float("nan")):
        with pytest.raises(DecouplingError, match="width must be a positive number"):
            decoupling.make_plan(hand_stage(), spec.corners, OUTPUTS, DRIVE, BOARD, TARGETS, width)
    with pytest.raises(DecouplingError, match="no gate length"):
        decoupling.make_plan(hand_stage(), spec.corners, OUTPUTS, DRIVE, BOARD, TARGETS, 5.0)


# plan and views
def test_rails_alternate_across_the_width(cell):
    rails = cell["rails"]
    print(f"{len(rails)} rails: " + " ".join(f"{rail['net']} {rail['top'] - rail['bottom']:.2f}" for rail in rails))
    nets = [rail["net"] for rail in rails]
    assert nets == ["VDD", "VSS"] * cell["rows"] + ["VDD"]
    assert rails[0]["bottom"] == 0.0 and rails[-1]["top"] == pytest.approx(cell["height_um"])
    for rail in rails:
        # one TopVia2 of 0.9 um with 0.5 um of TopMetal1 about it
        assert rail["top"] - rail["bottom"] >= 1.9
    for lower, upper in zip(rails, rails[1:]):
        assert upper["bottom"] - lower["top"] >= 1.64 - 1e-9


def test_schematic_from_the_plan(cell):
    text = decoupling.schematic(cell, "build/stage.json")
    print(text)
    count = cell["rows"] * cell["fingers"]
    assert ".subckt bhips_decap VDD VSS" in text
    assert f"XC1 VSS VDD VSS VSS sg13_hv_nmos w={cell['finger_w_um']}u l={cell['l_um']}u ng=1 m={count}" in text


@pytest.fixture(scope="module")
def drawn():
    """The cell as make gds drew it."""
    if not GDS.is_file():
        pytest.fail(f"{GDS.relative_to(ROOT)} is missing; run make gds")
    return GDS


def test_drawn_cell_has_the_plan_size_and_labelled_rails(cell, drawn):
    layout = db.Layout()
    layout.read(str(drawn))
    top = layout.top_cell()
    box = top.dbbox()
    print(f"drawn {box.width():.3f} x {box.height():.3f} um against the plan's {cell['width_um']} x {cell['height_um']} um")
    assert box.left == 0 and box.bottom == 0
    assert box.width() == pytest.approx(cell["width_um"]) and box.height() == pytest.approx(cell["height_um"])
    labels = db.Texts(top.begin_shapes_rec(layout.layer(126, 25)))
    assert sorted(text.string for text in labels.each()) == sorted(rail["net"] for rail in cell["rails"])
    assert db.Region(top.begin_shapes_rec(layout.layer(134, 0))).is_empty(), "the cell draws on TopMetal2"
    metal = db.Region(top.begin_shapes_rec(layout.layer(126, 0))).merged()
    assert metal.count() == len(cell["rails"])


def test_drawn_cell_passes_the_guard_ring_check(drawn):
    print("make check-layout's guard ring check, NMOS body VSS")
    done = subprocess.run([sys.executable, "-m", "bhips.checks.guard_ring", "--nmos-body", "VSS", str(drawn)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout.strip(), done.stderr.strip())
    assert done.returncode == 0


# capacitance against ngspice
def capacitor_deck(corner, netlist, subcircuit, bias):
    models, _ = measure.kit_paths()
    corners = measure.corners(ROOT / "signoff" / "bhips.limits.toml")
    entry = corners[corner]
    return f"""* Decoupling capacitance
.lib {models}/cornerMOShv.lib mos_{entry['process']}
.temp {entry['temp']}
{netlist}
Vsupply vdd 0 dc {bias} ac 1
Xdecap vdd 0 {subcircuit}
.control
set numdgt=8
ac lin 1 1meg 1meg
let capacitance_pf = abs(imag(i(vsupply))) / (2 * pi * 1e6) * 1e12
print capacitance_pf
.endc
.end
"""


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_one_finger_against_the_specification(cell, corner, tmp_path):
    require_kit()
    finger, length = cell["finger_w_um"], cell["l_um"]
    vdd = {"tt": 3.3, "ss": 3.135, "ff": 3.465}[corner]
    netlist = f".subckt finger vdd vss\nX1 vss vdd vss vss sg13_hv_nmos w={finger}u l={length}u ng=1 m=1\n.ends"
    simulated = measure.parse(measure.run_deck(capacitor_deck(corner, netlist, "finger", vdd), tmp_path / "run"), "capacitance_pf")
    hand = finger * (TARGETS["gate_ff_um2"] * length + TARGETS["edge_ff_um"]) * 1e-3
    print(f"{corner}: one {finger} x {length} um finger at {vdd} V, ngspice {simulated:.4f} pF, the plan's tt figure {hand:.4f} pF")
    if corner == "tt":
        assert simulated == pytest.approx(hand, rel=0.01)
    else:
        assert simulated >= hand * (1 - TARGETS["corner_spread"])


def test_channel_sheet_at_ss(tmp_path):
    require_kit()
    models, _ = measure.kit_paths()
    deck = f"""* Channel sheet resistance
.lib {models}/cornerMOShv.lib mos_ss
.temp 125
Vgate gate 0 3.135
Vlong long 0 0.01
Vshort short 0 0.01
Xlong long gate 0 0 sg13_hv_nmos w=10u l=10u ng=1
Xshort short gate 0 0 sg13_hv_nmos w=10u l=5u ng=1
.control
set numdgt=8
op
let sheet_ohm = (0.01 / abs(i(vlong)) - 0.01 / abs(i(vshort))) * 10 / 5
print sheet_ohm
.endc
.end
"""
    print("ss: the difference of a 10 and a 5 um long channel at V_GS 3.135 V, 10 mV across")
    sheet = measure.parse(measure.run_deck(deck, tmp_path / "run"), "sheet_ohm")
    print(f"channel sheet {sheet:.0f} Ohm against the specification's {TARGETS['channel_ohm_sq']:.0f}")
    assert sheet == pytest.approx(TARGETS["channel_ohm_sq"], rel=0.03)


def test_specification_keys_as_tested(spec):
    print("the figures these tests take are the specification's")
    assert spec["decoupling"] == TARGETS
    assert spec["drive"]["bounce_mv"] == DRIVE["bounce_mv"] and spec["board"]["bond_wire_ohm"] == BOARD["bond_wire_ohm"]


@pytest.mark.parametrize("view, path", [("schematic", SCHEMATIC), ("extracted", EXTRACTED)])
def test_cell_capacitance_at_tt(cell, view, path, tmp_path):
    require_kit()
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run make views and make extract")
    netlist = path.read_text()
    simulated = measure.parse(measure.run_deck(capacitor_deck("tt", netlist, "bhips_decap", 3.3), tmp_path / "run"), "capacitance_pf")
    planned = cell["predicted"]["capacitance_nf"] * 1e3
    print(f"{view}: {simulated:.1f} pF at 3.3 V and 1 MHz against the plan's {planned:.1f} pF")
    assert simulated == pytest.approx(planned, rel=0.03)
