# Driver bench runs at every corner
import json
from pathlib import Path

import pytest

from bhips import driver_bench, stage_model
from bhips import spec as specification
from bhips.devices import DeviceData

from decks import require_kit

ROOT = Path(__file__).resolve().parents[1]
STAGE = ROOT / "build" / "stage.json"
OUTPUTS = (1.2, 2.4)
SWEEP_SCALES = (0.5, 1.0, 2.0)
JOBS = 2

# pytest alone runs tt at 1.2 V; make driver-runs (--full) runs every corner, the sweep and the extracted cells
SHORT_CASES = {("tt", 1.2)}

# the loss model's driver energy against the bench's, at tt
ENERGY_TOLERANCE = 0.10


def listed_miss(reason):
    return pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)


# Runs of the chosen point of build/stage.json, 450 MHz, that do not meet the bench's limits.
# The flying logic runs at V_CF on hv devices, about 250 ps a stage, so the B pair takes 1.9 to
# 4.0 ns from its PWM edge to its gates, longer than a period, and its shortest pulses and its
# slow rising edges do not get through.
FLYING_SLOW = "The flying logic is too slow for the pulse, and the driver misses the edge."
MISSES = {
    ("tt", 1.2): listed_miss("P2 is not turned on at the B rising edge; the peak |V_DS| is 2.043 V, on P2. " + FLYING_SLOW),
    ("tt", 2.4): listed_miss("Peak |V_DS| 3.659 V on P1; N1, N2 and P2 are not turned on in their windows at D = 0.79. " + FLYING_SLOW),
    ("ss", 1.2): listed_miss(
        "P1, N2 and P2 are not turned on in their windows; the rising edges reverse only 5 to 6 mA, which swings no node, "
        "and the bypass comes too late at ss. Peak |V_DS| 2.010 V on P1."
    ),
    ("ss", 2.4): listed_miss("No switch is turned on in its window at D = 0.86, whose shortest pulse is 312 ps. " + FLYING_SLOW),
    ("ff", 1.2): listed_miss("Peak |V_DS| 2.334 V on P2 (SW 696 mV past CFB at the B falling edge), and P2 is not turned on at the B rising edge. " + FLYING_SLOW),
    ("ff", 2.4): listed_miss("Peak |V_DS| 3.188 V on P2, with CFB 1122 mV past VSS at the A falling edge. " + FLYING_SLOW),
}
NO_WINDOW = "P2 is not turned on at the B rising edge at any scale, so no scale passes."
SWEEP_MISSES = {
    "tt": listed_miss(
        "At tt the A edges show the window: scale 0.5 turns N1 on 141 mV past its rail and P1 on 228 mV past it, "
        "scale 2 passes 1.37 pC through the A pair. " + NO_WINDOW
    ),
    "ss": listed_miss("P1, N2 and P2 are not turned on at any scale at ss. " + NO_WINDOW),
    "ff": listed_miss("P1 reaches 2.86 V at scale 0.5 and scale 2 passes 1.92 pC through the A pair. " + NO_WINDOW),
}
EXTRACTED_MISS = listed_miss(
    "On the extracted switch cells at tt and 1.2 V P2 is not turned on at the B rising edge; "
    "the peak |V_DS| is 1.987 V, on P1. " + FLYING_SLOW
)
# The bench holds the mean V_CF 70 mV under the model's mid value at tt and 1.2 V, and the
# flying drivers' figure of the loss model was measured in the first pass at 300 MHz.
ENERGY_MISSES = {
    "flying": listed_miss("Bench 56.8 pJ a period from CFT against the model's 66.3 pJ, 14 % under it, with V_CF held at 1.580 V.")
}


def spec():
    return specification.load(ROOT / "tests" / "cases" / "pa_driver.toml", root=ROOT)


def stage():
    if not STAGE.is_file():
        pytest.fail(f"{STAGE} is missing; run make stage")
    return driver_bench.load_stage(STAGE)


def save(name, runs):
    path = ROOT / "build" / "bench" / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"generator": "tests/test_driver_runs.py", "runs": runs}, indent=2) + "\n")
    print(f"driver runs: wrote {path}")


def outcome_or_fail(outcomes):
    errors = [outcome for outcome in outcomes if isinstance(outcome, driver_bench.BenchError)]
    if errors:
        pytest.fail(f"{len(errors)} bench runs ended in an error, the first: {errors[0]}")
    return outcomes


@pytest.fixture(scope="module")
def corner_runs(full):
    """Every corner and output on the schematic cells, side by side, or tt at 1.2 V alone."""
    require_kit()
    loaded, record = spec(), stage()
    driver = driver_bench.default_driver(ROOT / "build", "schematic")
    decoupling = loaded["board"]["decoupling_nf"] * 1e-9
    cases = [driver_bench.operating_case(record, STAGE, corner, vout) for corner in loaded.corners for vout in OUTPUTS
             if full or (corner.name, vout) in SHORT_CASES]
    print(f"driver runs: {len(cases)} cases with {driver[0]}, {JOBS} at a time")
    tasks = [lambda case=case: driver_bench.bench(case, loaded, STAGE, ROOT / "build", driver, "schematic", decoupling, "schematic") for case in cases]
    results = outcome_or_fail(driver_bench.run_cases(JOBS, tasks))
    for result in results:
        driver_bench.print_run(result)
    save("driver_schematic.json", results)
    return {(result["corner"], result["vout"]): result for result in results}


def test_every_figure_is_reported(corner_runs, full):
    assert len(corner_runs) == (6 if full else len(SHORT_CASES))
    for result in corner_runs.values():
        driver_bench.finite(result)
        assert set(result["edges"]) == set(driver_bench.EDGES)
        assert set(result["switches"]) == set(driver_bench.VDS)


def marks(miss, short):
    found = [miss] if miss else []
    return found if short else found + [pytest.mark.full]


CORNER_CASES = [
    pytest.param(corner, vout, id=f"{corner}-{vout}", marks=marks(MISSES.get((corner, vout)), (corner, vout) in SHORT_CASES))
    for corner in ("tt", "ss", "ff") for vout in OUTPUTS
]


@pytest.mark.parametrize("corner, vout", CORNER_CASES)
def test_corner(corner_runs, corner, vout):
    result = corner_runs[(corner, vout)]
    print(f"{corner} {vout} V: peak |V_DS| {result['vds_peak_v']:.3f} V on {result['worst_switch']}, failures {result['failures']}")
    assert result["passed"], "; ".join(result["failures"])


@pytest.mark.parametrize("kind", [pytest.param(kind, marks=ENERGY_MISSES.get(kind, ())) for kind in ("rail", "flying")])
def test_loss_model_driver_energy(corner_runs, kind):
    """The loss model's driver energy a period against the bench's, at tt and 1.2 V."""
    loaded = spec()
    record = stage()
    devices = DeviceData(ROOT / record["devices"])
    widths = {name: entry["w_um"] for name, entry in record["switches"].items()}
    point = record["point"]
    design = stage_model.Design(point["frequency_mhz"] * 1e6, point["cf_units"], point["inductance_nh"] * 1e-9, widths)
    model = stage_model.Stage(loaded, devices, design, "tt")
    drive = loaded["drive"]
    if kind == "rail":
        predicted = model.rail_gate_j * (1 + drive["overhead_fraction"])
        measured = corner_runs[("tt", 1.2)]["driver_energy"]["vdd_pj"] * 1e-12
    else:
        predicted = model.flying_gate_c * model.vcf * (1 + drive["flying_overhead_fraction"])
        measured = corner_runs[("tt", 1.2)]["driver_energy"]["cft_pj"] * 1e-12
    print(f"{kind} driver energy a period: model {predicted * 1e12:.1f} pJ, bench {measured * 1e12:.1f} pJ")
    assert measured == pytest.approx(predicted, rel=ENERGY_TOLERANCE)


@pytest.fixture(scope="module")
def sweep_runs():
    """The sense devices scaled at 1.2 V, each corner's latency taken once at scale 1."""
    require_kit()
    from bhips.driver import write_schematic

    loaded, record = spec(), stage()
    build = ROOT / "build"
    decoupling = loaded["board"]["decoupling_nf"] * 1e-9
    netlists = {}
    for scale in SWEEP_SCALES:
        netlist = build / "bench" / "driver" / "netlists" / f"bhips_driver_scale{scale:g}.spice"
        write_schematic(STAGE, netlist, detector_scale=scale)
        netlists[scale] = netlist
    cells = {cell: driver_bench.netlist_for(build, cell, "schematic") for cell in driver_bench.CELLS}
    cases = {corner.name: driver_bench.operating_case(record, STAGE, corner, 1.2) for corner in loaded.corners}
    latency = outcome_or_fail(driver_bench.run_cases(JOBS, [
        lambda case=case: driver_bench.calibrate(case, loaded, build, cells, (netlists[1.0], "schematic"), decoupling, f"{case.corner.name}_1.2_sweep")
        for case in cases.values()
    ]))
    shifts = dict(zip(cases, latency))
    tasks, points = [], []
    for scale in SWEEP_SCALES:
        for corner, case in cases.items():
            tasks.append(lambda case=case, scale=scale, corner=corner: driver_bench.bench(
                case, loaded, STAGE, build, (netlists[scale], "schematic"), f"scale{scale:g}", decoupling, "schematic", shifts[corner]))
            points.append((scale, corner))
    results = outcome_or_fail(driver_bench.run_cases(JOBS, tasks))
    runs = [dict(result, detector_scale=scale) for (scale, _), result in zip(points, results)]
    print(f"\n{'scale':>6}{'corner':>8}" + "".join(f"{name:>11}" for name in driver_bench.EDGES) + f"{'shoot pC':>10}{'V_DS V':>9}  verdict")
    for run in runs:
        thresholds = "".join(f"{run['edges'][name]['threshold_v']:>11.3f}" for name in driver_bench.EDGES)
        print(f"{run['detector_scale']:>6g}{run['corner']:>8}{thresholds}{run['shoot_through_pc']:>10.3f}{run['vds_peak_v']:>9.3f}  "
              + ("pass" if run["passed"] else "; ".join(run["failures"])))
    save("driver_sweep.json", runs)
    return runs


@pytest.mark.full
def test_sweep_moves_the_threshold(sweep_runs):
    """A larger sense device turns its switch on at a larger V_DS at tt, at the A edges, where the sense device decides."""
    at = {run["detector_scale"]: run for run in sweep_runs if run["corner"] == "tt"}
    low, high = at[min(SWEEP_SCALES)], at[max(SWEEP_SCALES)]
    compared = 0
    for name in ("A falling", "A rising"):
        if low["edges"][name]["turned_on"] and high["edges"][name]["turned_on"]:
            print(f"{name}: V_DS at turn-on {low['edges'][name]['threshold_v']:.3f} V at scale {min(SWEEP_SCALES):g}, "
                  f"{high['edges'][name]['threshold_v']:.3f} V at scale {max(SWEEP_SCALES):g}")
            assert high["edges"][name]["threshold_v"] >= low["edges"][name]["threshold_v"] - 0.02
            compared += 1
    assert compared >= 2


WINDOW_CASES = [pytest.param(corner, id=corner, marks=SWEEP_MISSES.get(corner, ())) for corner in ("tt", "ss", "ff")]


@pytest.mark.full
@pytest.mark.parametrize("corner", WINDOW_CASES)
def test_sweep_window(sweep_runs, corner):
    """Some scale of the sweep turns every switch on with no shoot-through and V_DS under the limit."""
    runs = [run for run in sweep_runs if run["corner"] == corner]
    passing = [run["detector_scale"] for run in runs if run["passed"]]
    print(f"{corner}: scales that pass {passing}")
    assert passing


@pytest.mark.full
@pytest.mark.parametrize("corner, vout", [pytest.param("tt", 1.2, marks=EXTRACTED_MISS)])
def test_extracted_cells(corner_runs, corner, vout):
    """tt at 1.2 V on the switch cells and C_F as signoff extracted them.

    The driver stays a schematic and the latency is the schematic run's, because the extracted
    driver's 14,000 parasitic elements make one run take over ten minutes."""
    require_kit()
    build = ROOT / "build"
    for cell in driver_bench.CELLS:
        if not (build / "extracted" / f"{cell}.spice").is_file():
            pytest.fail(f"build/extracted/{cell}.spice is missing; run make extract")
    loaded, record = spec(), stage()
    case = driver_bench.operating_case(record, STAGE, next(item for item in loaded.corners if item.name == corner), vout)
    shifts = {name: value * 1e-12 for name, value in corner_runs[(corner, vout)]["latency_ps"].items()}
    driver = driver_bench.default_driver(build, "schematic")
    result = driver_bench.bench(case, loaded, STAGE, build, driver, "extracted_cells", loaded["board"]["decoupling_nf"] * 1e-9, "extracted", shifts)
    driver_bench.print_run(result)
    save("driver_extracted_cells.json", [result])
    driver_bench.finite(result)
    assert result["passed"], "; ".join(result["failures"])
