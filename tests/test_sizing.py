# Stage sizing relations and optimiser
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest
from scipy.optimize import minimize_scalar

from bhips import sizing, spec
from bhips.stage_model import SWITCHES, Design

ROOT = Path(__file__).resolve().parents[1]
PA_DRIVER = ROOT / "tests" / "cases" / "pa_driver.toml"
FEASIBLE = ROOT / "tests" / "cases" / "feasible.toml"
DEVICES = ROOT / "data" / "sg13g2_devices.json"


# relations

def test_thesis_example():
    value = sizing.thesis_example()
    print(f"thesis example: {value * 1e9:.3f} nF against 10.2 nF")
    assert value == pytest.approx(10.2e-9, rel=0.005)


def test_thesis_example_printed():
    done = subprocess.run([sys.executable, "-m", "bhips.cli", "size", "stage", "--thesis-example"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(done.stdout.strip())
    assert done.returncode == 0
    assert "= 10.2 nF" in done.stdout and "10.6" in done.stdout and "nH" in done.stdout


def test_minimum_flying_capacitance_by_hand():
    print("30 mA, 190 MHz, 300 mV gives 263 pF")
    assert sizing.minimum_flying_capacitance(0.030, 190e6, 0.300) == pytest.approx(0.030 / (2 * 190e6 * 0.300))
    assert sizing.minimum_flying_capacitance(0.030, 190e6, 0.300) == pytest.approx(263.2e-12, rel=0.001)


def test_ripple_ratios():
    two_level = sizing.worst_ripple(3.3, 10e-9, 100e6)
    three_level = sizing.worst_ripple(3.3, 10e-9, 100e6, phases=1, duties=2)
    two_phase = sizing.worst_ripple(3.3, 10e-9, 100e6, phases=2, duties=4)
    print(f"worst ripple: two-level {two_level * 1e3:.2f} mA, three-level {three_level * 1e3:.2f} mA, two-phase three-level {two_phase * 1e3:.2f} mA")
    assert two_level / three_level == pytest.approx(4.0, rel=1e-9)
    assert two_level / two_phase == pytest.approx(8.0, rel=1e-9)


def piecewise_ripple(supply, duty, inductance, frequency, levels, phases, samples=40000):
    """Peak-to-peak output current of ideal switching nodes, integrated step by step."""
    period = 1 / frequency
    time = numpy.arange(samples) * period / samples
    vout = duty * supply
    total = numpy.zeros(samples)
    for phase in range(phases):
        shifted = (time - phase * period / (2 * phases)) % period
        if levels == 2:
            node = supply * (shifted < duty * period)
        else:
            first = shifted < duty * period
            second = ((shifted - period / 2) % period) < duty * period
            node = supply / 2 * (first.astype(float) + second.astype(float))
        current = numpy.cumsum((node - vout) / inductance) * period / samples
        total += current - current.mean()
    return total.max() - total.min()


@pytest.mark.parametrize("levels, phases, duties, duty", [(2, 1, 1, 0.3), (3, 1, 2, 0.3), (3, 1, 2, 0.7), (3, 1, 2, 0.55), (3, 2, 4, 0.3), (3, 2, 4, 0.8)])
def test_ripple_formula_against_piecewise(levels, phases, duties, duty):
    formula = sizing.ripple_current(3.3 * duty, duty, 10e-9, 100e6, phases, duties)
    direct = piecewise_ripple(3.3, duty, 10e-9, 100e6, levels, phases)
    print(f"{levels}-level, {phases} phase, D {duty}: formula {formula * 1e3:.3f} mA, piecewise {direct * 1e3:.3f} mA")
    assert formula == pytest.approx(direct, rel=0.002)


def test_ripple_refuses_duty_outside():
    with pytest.raises(sizing.SizingError):
        sizing.ripple_current(1.0, 1.0, 10e-9, 100e6)


def test_width_optimum_against_numeric():
    rms, resistance, frequency, energy = 0.038, 1410.0 * 1.1, 190e6, 24.5e-15 * 1.35
    width, loss = sizing.width_optimum(rms, resistance, frequency, energy)
    found = minimize_scalar(lambda w: sizing.switch_loss(w, rms, resistance, frequency, energy), bounds=(10, 1e5), method="bounded", options={"xatol": 1e-6})
    print(f"width optimum: closed form {width:.2f} um, {loss * 1e3:.4f} mW; numeric {found.x:.2f} um, {found.fun * 1e3:.4f} mW")
    assert width == pytest.approx(found.x, rel=0.001)
    assert loss == pytest.approx(found.fun, rel=0.001)


# choices with unequal values in both orders

def test_worst_value_both_orders():
    print("worst of a lower and an upper bounded row, values in both orders")
    assert sizing.worst_value("min", [40.0, 35.0]) == 35.0
    assert sizing.worst_value("min", [35.0, 40.0]) == 35.0
    assert sizing.worst_value("max", [2.1, 2.0]) == 2.1
    assert sizing.worst_value("max", [2.0, 2.1]) == 2.1
    with pytest.raises(sizing.SizingError):
        sizing.worst_value("max", [])


def fake_point(area, efficiency, met):
    design = Design(200e6, 31, 5e-9, {name: 1000.0 for name in SWITCHES})
    point = sizing.Point(design, [SimpleNamespace(efficiency=efficiency)], area)
    point.met = dict(met)
    point.figures = {name: {"worst": 0.0} for name in met}
    return point


def pa_spec():
    return spec.load(PA_DRIVER, ROOT)


def test_least_area_both_orders():
    print("least area among feasible points, in both orders")
    loaded = pa_spec()
    every = {row.name: True for row in loaded.rows}
    small, large = fake_point(2.0e5, 0.40, every), fake_point(2.5e5, 0.45, every)
    assert sizing.choose(loaded, [small, large]) == (small, [])
    assert sizing.choose(loaded, [large, small]) == (small, [])


def test_best_efficiency_when_infeasible_both_orders():
    print("best efficiency among points that miss only efficiency, in both orders")
    loaded = pa_spec()
    others = {row.name: row.name != "efficiency" for row in loaded.rows}
    worse, better = fake_point(2.0e5, 0.38, others), fake_point(2.5e5, 0.41, others)
    assert sizing.choose(loaded, [worse, better]) == (better, ["efficiency"])
    assert sizing.choose(loaded, [better, worse]) == (better, ["efficiency"])


def test_no_point_meets_the_other_rows():
    print("every point misses the ripple row: the optimiser must fail")
    loaded = pa_spec()
    missing = {row.name: row.name not in ("efficiency", "cf_ripple") for row in loaded.rows}
    with pytest.raises(sizing.SizingError, match="no point meets"):
        sizing.choose(loaded, [fake_point(2.0e5, 0.4, missing)])


# optimiser on the feasible case and on pa_driver.toml
# pytest alone sweeps one frequency of each case, the frequency of its full sweep's choice; make
# sizing-check (--full) sweeps every frequency of the specification.
SHORT_MHZ = {FEASIBLE: 350.0, PA_DRIVER: 400.0}


def frequencies(loaded, full, path):
    return loaded.frequencies_hz() if full else [SHORT_MHZ[path] * 1e6]


def optimised(path, devices, full):
    loaded = spec.load(path, ROOT)
    swept = frequencies(loaded, full, path)
    print(f"{path.name}: optimiser over {len(swept)} frequencies from {swept[0] / 1e6:g} to {swept[-1] / 1e6:g} MHz")
    point, missed, points = sizing.optimise(loaded, devices, frequencies=swept)
    return loaded, point, missed, points


@pytest.fixture(scope="module")
def feasible(devices, full):
    return optimised(FEASIBLE, devices, full)


@pytest.fixture(scope="module")
def pa_driver(devices, full):
    return optimised(PA_DRIVER, devices, full)


def with_margin(tmp_path, source, row, margin):
    """The specification with one margin changed, loaded."""
    text = source.read_text()
    data = tomllib.loads(text)
    old = f"{row} = {data['margins'][row]!r}"
    assert old in text
    path = tmp_path / f"{row}.toml"
    path.write_text(text.replace(old, f"{row} = {margin!r}"))
    return spec.load(path, ROOT)


def test_feasible_case_meets_every_row(feasible):
    loaded, point, missed, _ = feasible
    sizing.print_table(loaded, point, missed)
    assert missed == []
    assert all(point.met.values())


@pytest.mark.parametrize("row", ["cf_ripple", "vds_peak", "stage_area"])
def test_constraint_just_past_flips_the_decision(feasible, tmp_path, row):
    loaded, point, _, points = feasible
    entry = next(item for item in loaded.rows if item.name == row)
    worst = point.figures[row]["worst"]
    step = 1e-6 * max(abs(worst), 1.0)

    # target just above the chosen figure: the same choice
    inside = with_margin(tmp_path, FEASIBLE, row, entry.limit - worst - step)
    same, _ = sizing.choose(inside, [sizing.judge(inside, candidate) for candidate in points])

    # target just below it: another choice
    past = with_margin(tmp_path, FEASIBLE, row, entry.limit - worst + step)
    try:
        other, _ = sizing.choose(past, [sizing.judge(past, candidate) for candidate in points])
    except sizing.SizingError as error:
        other = None
        print(f"{row}: just past the chosen {worst:.6g}, no point is left ({error})")
    print(f"{row}: chosen figure {worst:.6g}; inside picks {same.design.frequency_hz / 1e6:.0f} MHz, "
          f"past picks {'nothing' if other is None else f'{other.design.frequency_hz / 1e6:.0f} MHz, {other.design.units} units'}")
    assert same is point
    assert other is not point
    for candidate in points:
        sizing.judge(loaded, candidate)


def test_activ_budget_just_past_flips_the_decision(feasible, tmp_path):
    loaded, point, _, points = feasible
    fraction = point.activ_fraction
    text = FEASIBLE.read_text()
    old = "activ_budget = 0.55"
    assert old in text

    # a budget at the chosen point's Activ keeps it, one just under moves the choice
    outcomes = {}
    for name, budget in (("inside", fraction + 1e-6), ("past", fraction - 1e-6)):
        path = tmp_path / f"{name}.toml"
        path.write_text(text.replace(old, f"activ_budget = {budget!r}"))
        changed = spec.load(path, ROOT)
        try:
            outcomes[name], _ = sizing.choose(changed, [sizing.judge(changed, candidate) for candidate in points])
        except sizing.SizingError as error:
            outcomes[name] = None
            print(f"{name}: no point left ({error})")
    for candidate in points:
        sizing.judge(loaded, candidate)
    past = outcomes["past"]
    print(f"Activ: chosen {100 * fraction:.4f} %; a budget at it keeps {outcomes['inside'].design.frequency_hz / 1e6:.0f} MHz, "
          f"just under it picks {'nothing' if past is None else f'{past.design.frequency_hz / 1e6:.0f} MHz at {100 * past.activ_fraction:.4f} %'}")
    assert outcomes["inside"] is point
    assert past is not point
    assert past is None or past.activ_fraction < fraction


def test_mim_budget_just_past_flips_the_decision(feasible, devices, tmp_path):
    loaded, point, _, _ = feasible
    unit = loaded["flying_capacitor"]["unit_um"]
    chosen = point.design.units * unit * unit
    frequency = [point.design.frequency_hz]
    text = FEASIBLE.read_text()
    old = "mim_budget_um2 = 174800.0"
    assert old in text

    inside_path = tmp_path / "inside.toml"
    inside_path.write_text(text.replace(old, f"mim_budget_um2 = {chosen!r}"))
    inside, _, _ = sizing.optimise(spec.load(inside_path, ROOT), devices, frequencies=frequency, log=None)

    past_path = tmp_path / "past.toml"
    past_path.write_text(text.replace(old, f"mim_budget_um2 = {chosen - 1.0!r}"))
    try:
        past, past_missed, _ = sizing.optimise(spec.load(past_path, ROOT), devices, frequencies=frequency, log=None)
        outcome = f"{past.design.units} units, missed {past_missed}"
    except sizing.SizingError as error:
        past, outcome = None, f"no point ({error})"
    print(f"MIM budget: chosen {point.design.units} units; budget at it picks {inside.design.units} units; one um2 less gives {outcome}")
    assert inside.design.units == point.design.units
    assert past is None or past.design.units < point.design.units


SCALES = (0.7, 1.0, 1.4)


def brute_force(loaded, devices, centre, frequencies, scales=SCALES):
    """Every frequency and every C_F step of the sweep, the four widths at three scales about a
    centre, L by the specification's edge policy."""
    steps = sizing.capacitor_steps(loaded)
    largest = max(steps, key=lambda step: (step[1], step[0]))
    points = []
    for frequency in frequencies:
        for scale in scales:
            widths = sizing.whole_fingers(loaded, {name: centre[name] * scale for name in SWITCHES})
            sized = sizing.sized_point(loaded, devices, Design(frequency, largest[0], 5e-9, widths, largest[1]))
            points.extend(sizing.sweep_units(loaded, devices, sized, steps))
    return points


def test_feasible_optimum_against_brute_force(feasible, devices, full):
    loaded, point, _, _ = feasible
    points = brute_force(loaded, devices, point.design.widths_um, frequencies(loaded, full, FEASIBLE))
    best, missed = sizing.choose(loaded, points)
    print(f"feasible: optimiser {point.area_um2:.0f} um2 at {point.design.frequency_hz / 1e6:.0f} MHz, {point.design.units} units, "
          f"efficiency {point.worst_efficiency() * 100:.2f} %; brute force over {len(points)} points {best.area_um2:.0f} um2 at "
          f"{best.design.frequency_hz / 1e6:.0f} MHz, {best.design.units} units, efficiency {best.worst_efficiency() * 100:.2f} %")
    assert missed == []
    assert point.area_um2 <= best.area_um2 * 1.01


def test_pa_driver_misses_efficiency_and_names_it(pa_driver):
    loaded, point, missed, _ = pa_driver
    sizing.print_table(loaded, point, missed)
    assert missed == ["efficiency"]
    assert all(point.met[name] for name in point.met if name != "efficiency")


def test_pa_driver_optimum_against_brute_force(pa_driver, devices, full):
    loaded, point, _, _ = pa_driver
    points = brute_force(loaded, devices, point.design.widths_um, frequencies(loaded, full, PA_DRIVER))
    best, missed = sizing.choose(loaded, points)
    print(f"pa_driver: optimiser worst efficiency {point.worst_efficiency() * 100:.2f} % at {point.design.frequency_hz / 1e6:.0f} MHz; "
          f"brute force over {len(points)} points {best.worst_efficiency() * 100:.2f} % at {best.design.frequency_hz / 1e6:.0f} MHz, missed {missed}")
    assert best.worst_efficiency() <= point.worst_efficiency() + 0.002


def test_stage_record_feeds_the_cells(pa_driver, tmp_path):
    loaded, point, missed, _ = pa_driver
    record = sizing.stage_record(loaded, DEVICES, point, missed, "test")
    path = tmp_path / "stage.json"
    path.write_text(json.dumps(record))
    from bhips import cells
    plans = {plan["cell"]: plan for plan in cells.plans(cells.read_sizes(path))}
    print("cells from the record: " + ", ".join(f"{name} {plan.get('w_um', plan.get('units'))}" for name, plan in plans.items()))
    assert set(plans) == {"bhips_nsw", "bhips_psw", "bhips_psw_inner", "bhips_nsw_iso", "bhips_cf"}
    assert plans["bhips_nsw_iso"]["isolated"] is True
    assert plans["bhips_cf"]["units"] == point.design.units
    assert record["missed"][0]["name"] == "efficiency"
    assert math.isclose(plans["bhips_psw"]["w_um"], point.design.widths_um["P1"])


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: above D = 0.5 a wider PWM_A discharges C_F, because the current in the discharging state is largely negative under zero-voltage switching")
def test_wider_pwm_a_charges_flying_capacitor(pa_driver, devices):
    from bhips.stage_model import Stage, flying_charge, waveform
    loaded, point, _, _ = pa_driver
    changes = {}
    for operation in point.operations:
        stage = Stage(loaded, devices, point.design, operation.corner)
        stage.set_flying_drive(operation.vcf_low_v)
        _, base = waveform(stage, operation.duty_a, operation.duty_b, operation.vout)
        _, wider = waveform(stage, operation.duty_a + 0.002, operation.duty_b, operation.vout)
        changes[(operation.corner, operation.vout)] = flying_charge(wider) - flying_charge(base)
        print(f"{operation.corner} {operation.vout} V: PWM_A 0.2 % wider puts {changes[(operation.corner, operation.vout)] * 1e12:+.3f} pC more on C_F")
    assert all(change > 0 for change in changes.values())


def test_area_estimate_against_drawn_cells():
    import klayout.db as db
    from bhips import area
    build = ROOT / "build"
    kinds = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
    plans = sorted((build / "layout").glob("*.json"))
    if not plans:
        pytest.fail("no cell plans in build/layout; run make gds first")
    record = json.loads((build / "stage.json").read_text())
    for path in plans:
        plan = json.loads(path.read_text())
        gds = build / "gds" / f"{plan['cell']}.gds"
        if not gds.is_file():
            pytest.fail(f"{gds} is missing; run make gds first")
        layout = db.Layout()
        layout.read(str(gds))
        box = layout.top_cell().dbbox()
        drawn = box.width() * box.height()
        if plan["kind"] in ("devices", "divider"):
            # the driver's, divider's and pre-charge's boxes are the specification's [area] figures
            print(f"{plan['cell']}: drawn {box.width():.1f} x {box.height():.1f} um, held in [area] as a box")
            continue
        if plan["kind"] == "stage":
            # the whole floorplan, with the decoupling and the routing, within 10 %
            estimate = record["point"]["area_um2"]
            print(f"{plan['cell']}: estimate {estimate:.1f} um2, drawn {drawn:.1f} um2, {100 * (estimate / drawn - 1):+.2f} %")
            assert estimate == pytest.approx(drawn, rel=0.10)
            continue
        if plan["kind"] == "decap":
            decap = record["point"]["decoupling"]
            estimate = 1000.0 * decap["height_um"]
            print(f"{plan['cell']}: estimate {estimate:.1f} um2 ({decap['rows']} rows of the sizing's geometry), drawn {drawn:.1f} um2")
            assert estimate == pytest.approx(drawn, rel=0.10)
            continue
        if plan["kind"] == "switch":
            estimate = area.switch_area(kinds[plan["device"]], plan["w_um"], plan["finger_w_um"], plan["bus_height_um"], plan["isolated"],
                                        plan["gate_bus_height_um"])
        else:
            estimate = area.capacitor_area(plan["units"], plan["unit_um"], plan["columns"])
        print(f"{plan['cell']}: estimate {estimate:.1f} um2, drawn {drawn:.1f} um2")
        assert estimate == pytest.approx(drawn, rel=0.01)


def pa_with(tmp_path, old, new):
    text = PA_DRIVER.read_text()
    assert old in text
    path = tmp_path / "changed.toml"
    path.write_text(text.replace(old, new))
    return spec.load(path, ROOT)


def test_keeper_term_by_hand(devices):
    from bhips.stage_model import operate
    loaded = pa_spec()
    design = Design(300e6, 31, 4.0e-9, {"P1": 2000.0, "P2": 4300.0, "N1": 630.0, "N2": 1920.0})
    operation = operate(loaded, devices, design, "tt", 1.2)
    vcf = 3.3 / 2
    charge = sum(devices.gate_charge_fc_um("tt", kind, vcf) * 1e-15 * width for kind, width in (("pmos", 4300.0), ("nmos", 1920.0)))
    standing = loaded["keeper"]["standing_ua"] * 1e-6
    hand = charge * (1 + loaded["drive"]["flying_overhead_fraction"]) * 300e6 * (3.3 - vcf) + 3.3 * standing
    print(f"keeper: model {operation.losses_w['keeper'] * 1e3:.4f} mW, hand {hand * 1e3:.4f} mW with {standing * 1e6:g} uA of its own bias")
    assert operation.losses_w["keeper"] == pytest.approx(hand, rel=1e-6)


def test_stage_reads_the_pad_capacitance(devices, tmp_path):
    from bhips.stage_model import operate
    design = Design(300e6, 31, 12e-9, {"P1": 2000.0, "P2": 4300.0, "N1": 630.0, "N2": 1920.0})
    small = operate(pa_spec(), devices, design, "ss", 1.2)
    large = operate(pa_with(tmp_path, "pad_capacitance_pf = 2.0", "pad_capacitance_pf = 6.0"), devices, design, "ss", 1.2)
    print(f"pad term at 12 nH, ss 1.2 V: 2 pF {small.losses_w['pad'] * 1e3:.4f} mW, 6 pF {large.losses_w['pad'] * 1e3:.4f} mW")
    assert small.losses_w["pad"] > 0
    assert large.losses_w["pad"] > 2 * small.losses_w["pad"]
    assert large.efficiency < small.efficiency


def fake_edge(current, rising=True, capacitance=4e-12, step=1.65):
    from bhips.stage_model import Edge
    return Edge(0.0, "B", rising, "P2" if rising else "N2", "N2" if rising else "P2", current, {"pad": capacitance}, step)


def test_swing_time_by_hand():
    from bhips.stage_model import swing_time
    print("4 pF over 1.65 V at 30 mA takes 220 ps; a current of the wrong sign never swings the node")
    assert swing_time(fake_edge(-0.030)) == pytest.approx(4e-12 * 1.65 / 0.030)
    assert swing_time(fake_edge(0.030, rising=False)) == pytest.approx(220e-12)
    assert swing_time(fake_edge(0.010)) is None


def test_slowest_swing_both_orders():
    print("the slowest swing of two cases, in both orders, and a wrong-signed edge above both")
    fast = SimpleNamespace(corner="tt", vout=1.2, edges=[fake_edge(-0.060)])
    slow = SimpleNamespace(corner="ss", vout=1.2, edges=[fake_edge(-0.010)])
    wrong = SimpleNamespace(corner="ff", vout=2.4, edges=[fake_edge(0.005)])
    assert sizing.slowest_swing(SimpleNamespace(operations=[fast, slow]))[1] == "ss"
    assert sizing.slowest_swing(SimpleNamespace(operations=[slow, fast]))[1] == "ss"
    assert sizing.slowest_swing(SimpleNamespace(operations=[fast, wrong, slow]))[1] == "ff"
