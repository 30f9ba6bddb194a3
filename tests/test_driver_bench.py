# Driver bench measurements
import json
import math
from pathlib import Path

import numpy as np
import pytest

from bhips import cli, driver_bench, measure
from bhips import spec as specification
from bhips.spec import Corner
from decks import render, require_kit

ROOT = Path(__file__).resolve().parents[1]

PERIOD_S = 1 / 300e6
BLOCK_V = 1.65
SWING_S = 100e-12
GATE_RAMP_S = 20e-12
OVERLAP_BASE_S = 40e-12
TT = Corner("tt", "tt", 3.3, 27.0, "typ", "typ")

# late turn-on deck
# P1 only holds the node before the swing, so it is small and its gate kicks the node by a few mV.
PMOS_UM = 20.0
NMOS_UM = 200.0
NODE_PF = 10.0
CURRENT_MA = 10.0
RAMP_PS = 10.0
SWING_START_PS = 400.0
P1_OFF_PS = 100.0
# drain charge over VDD/2 at tt from data/sg13g2_devices.json, per um
DRAIN_FF_UM = {"nmos": 0.399, "pmos": 0.319}
# The node starts a few mV high from P1's gate and N1's channel follows its gate by a few ps.
HAND_TOLERANCE_V = 0.015


def case(duty_a=0.4, duty_b=0.4):
    phases = {
        "A falling": 0.0,
        "A rising": (1 - duty_a) * PERIOD_S,
        "B falling": 0.5 * PERIOD_S,
        "B rising": (0.5 - duty_b) * PERIOD_S % PERIOD_S,
    }
    currents = {"A falling": 0.07, "A rising": -0.03, "B falling": 0.065, "B rising": -0.028}
    return driver_bench.Case(TT, 1.2, PERIOD_S, duty_a, duty_b, phases, currents, BLOCK_V)


# synthetic waveforms
def synthetic(bench_case, excursions=None, delays=None, overlaps=None):
    """Waveforms of a stage whose incoming switch overshoots its rail by a set amount and turns on a set time after its edge.

    Each pair's blocking voltages add up to BLOCK_V, so the outgoing switch peaks at BLOCK_V plus the
    excursion of the edge. An overlap is a triangle of OVERLAP_BASE_S on both currents of the pair
    just after the turn-on, holding the given charge.
    """
    excursions = dict.fromkeys(driver_bench.EDGES, 0.1) | (excursions or {})
    delays = dict.fromkeys(driver_bench.EDGES, 200e-12) | (delays or {})
    overlaps = dict.fromkeys(driver_bench.EDGES, 0.0) | (overlaps or {})
    start, stop, _ = driver_bench.timing(bench_case)
    times = np.arange(start - bench_case.period_s / 4, stop, 1e-12)
    period = bench_case.period_s
    count = int(math.ceil(stop / period)) + 1

    # blocking voltage of the first switch of each pair, and gate drives
    vds = {"P1": [(0.0, 0.0)], "P2": [(0.0, 0.0)]}
    drive_points = {switch: [(0.0, -1.65)] for switch in driver_bench.VDS}
    currents = {name: np.zeros_like(times) for name in ("i_p1", "i_n1", "i_p2", "i_n2")}
    edges = []
    for index in range(count):
        for name, phase in bench_case.phases_s.items():
            edges.append((driver_bench.START_S + index * period + phase, name))
    for moment, name in sorted(edges):
        edge = driver_bench.EDGES[name]
        first = "P1" if edge["pair"] == "A" else "P2"
        incoming, outgoing = edge["incoming"], edge["outgoing"]
        on = moment + delays[name]
        excursion = excursions[name]
        if incoming == first:
            levels = (BLOCK_V, -excursion, 0.0)
        else:
            levels = (0.0, BLOCK_V + excursion, BLOCK_V)
        settled = on + GATE_RAMP_S / 2
        vds[first] += [(moment, levels[0]), (moment + SWING_S, levels[1]), (settled, levels[1]), (settled + GATE_RAMP_S, levels[2])]

        # gates, the outgoing off at the edge and the incoming on after its delay
        drive_points[outgoing] += [(moment - GATE_RAMP_S / 2, 1.65), (moment + GATE_RAMP_S / 2, -1.65)]
        drive_points[incoming] += [(on - GATE_RAMP_S / 2, -1.65), (on + GATE_RAMP_S / 2, 1.65)]

        # overlap current on both switches of the pair
        if overlaps[name]:
            height = 2 * overlaps[name] / OVERLAP_BASE_S
            triangle = np.interp(times, [on, on + OVERLAP_BASE_S / 2, on + OVERLAP_BASE_S], [0.0, height, 0.0], left=0.0, right=0.0)
            for current in driver_bench.PAIRS[edge["pair"]]:
                currents[current] += triangle

    def along(points):
        points = sorted(points)
        return np.interp(times, [point[0] for point in points], [point[1] for point in points])

    p1, p2 = along(vds["P1"]), along(vds["P2"])
    n1, n2 = BLOCK_V - p1, BLOCK_V - p2
    vdd = np.full_like(times, 2 * BLOCK_V)
    cfb = n1
    cft = vdd - p1
    sw = cft - p2
    waves = {"time": times, "vdd": vdd, "cft": cft, "cfb": cfb, "sw": sw}
    for signal in ("pwm_a", "pwm_b"):
        points = driver_bench.pwm_wave(bench_case, signal, stop)
        waves[signal] = np.interp(times, [point[0] for point in points], [point[1] for point in points])
    for switch, (gate, high, low) in driver_bench.GATES.items():
        sign = -1.0 if switch.startswith("P") else 1.0
        middle = (waves[high] + (waves[low] if low else 0.0)) / 2
        waves[gate] = middle + sign * along(drive_points[switch])
    waves.update(currents)
    waves["i_driver_vdd"] = np.full_like(times, 0.010)
    waves["i_driver_cft"] = np.full_like(times, 0.005)
    return waves, start


def measured(bench_case, **changes):
    waves, start = synthetic(bench_case, **changes)
    return driver_bench.figures(waves, bench_case, start)


def test_synthetic_edges():
    bench_case = case()
    excursions = {"A falling": 0.45, "A rising": 0.12, "B falling": 0.2, "B rising": 0.35}
    delays = {"A falling": 180e-12, "A rising": 230e-12, "B falling": 150e-12, "B rising": 260e-12}
    overlaps = {"A rising": 0.4e-12, "B falling": 0.7e-12}
    result = measured(bench_case, excursions=excursions, delays=delays, overlaps=overlaps)
    for name, edge in result["edges"].items():
        print(f"synthetic {name}: delay {edge['delay_ps']:.1f} ps, past rail {edge['excursion_mv']:.1f} mV, "
              f"diode {edge['diode_ps']:.1f} ps, shoot-through {edge['shoot_through_pc']:.4f} pC, V_DS at turn-on {edge['threshold_v']:.3f} V")
        assert edge["delay_ps"] == pytest.approx(delays[name] * 1e12, abs=0.5)
        assert edge["excursion_mv"] == pytest.approx(excursions[name] * 1e3, abs=0.5)
        assert edge["threshold_v"] == pytest.approx(-excursions[name], abs=2e-3)
        assert edge["shoot_through_pc"] == pytest.approx(overlaps.get(name, 0.0) * 1e12, abs=2e-3)

        # time past 0.3 V, on the swing ramp and on the ramp back at turn-on
        excursion = excursions[name]
        if excursion > driver_bench.DIODE_V:
            enters = SWING_S * (BLOCK_V + driver_bench.DIODE_V) / (BLOCK_V + excursion)
            leaves = delays[name] + GATE_RAMP_S / 2 + GATE_RAMP_S * (excursion - driver_bench.DIODE_V) / excursion
            expected = (leaves - enters) * 1e12
        else:
            expected = 0.0
        assert edge["diode_ps"] == pytest.approx(expected, abs=1.0)

    # outgoing switch peaks at the block voltage plus the excursion of its edge
    expected = {"P1": 0.45, "N1": 0.12, "P2": 0.2, "N2": 0.35}
    for switch, excursion in expected.items():
        assert result["switches"][switch]["vds_peak_v"] == pytest.approx(BLOCK_V + excursion, abs=1e-3)
    energy = result["driver_energy"]
    print(f"synthetic driver energy: {energy['vdd_pj']:.2f} pJ from VDD, {energy['cft_pj']:.2f} pJ from CFT")
    assert energy["vdd_pj"] == pytest.approx(3.3 * 0.010 * PERIOD_S * 1e12, rel=1e-3)
    assert energy["cft_pj"] == pytest.approx(BLOCK_V * 0.005 * PERIOD_S * 1e12, rel=1e-3)


def test_one_sided_current_is_no_shoot_through():
    bench_case = case()
    waves, start = synthetic(bench_case)
    waves["i_p1"] = np.full_like(waves["time"], 0.08)
    waves["i_n1"] = np.where(waves["pwm_a"] > 1.65, -0.002, -0.05)
    result = driver_bench.figures(waves, bench_case, start)
    print(f"one-sided current: shoot-through {result['shoot_through_pc']:.4f} pC")
    assert result["shoot_through_pc"] == 0.0


def test_duty_above_half():
    bench_case = case(0.74, 0.81)
    delays = {"B rising": 240e-12}
    result = measured(bench_case, delays=delays, overlaps={"B rising": 0.3e-12})
    print(f"D above 0.5: B rising delay {result['edges']['B rising']['delay_ps']:.1f} ps, shoot-through {result['shoot_through_pc']:.4f} pC")
    assert result["edges"]["B rising"]["delay_ps"] == pytest.approx(240.0, abs=0.5)
    assert result["shoot_through_pc"] == pytest.approx(0.3, abs=2e-3)
    assert result["worst_edge"] == "B rising"


# verdict
LIMITS = (2.2, 1.0)


@pytest.mark.parametrize("charge_pc, passes", [(1.05, False), (0.95, True)])
def test_shoot_through_limit(charge_pc, passes):
    result = measured(case(), overlaps={"B falling": charge_pc * 1e-12})
    failures = driver_bench.verdict(result, *LIMITS)
    print(f"shoot-through {result['shoot_through_pc']:.4f} pC: {failures or 'pass'}")
    assert (not failures) is passes
    if not passes:
        assert "B falling shoot-through" in failures[0]


@pytest.mark.parametrize("excursion_v, passes", [(0.56, False), (0.54, True)])
def test_vds_limit(excursion_v, passes):
    result = measured(case(), excursions={"A falling": excursion_v})
    failures = driver_bench.verdict(result, *LIMITS)
    print(f"peak |V_DS| {result['vds_peak_v']:.3f} V on {result['worst_switch']}: {failures or 'pass'}")
    assert result["worst_switch"] == "P1"
    assert (not failures) is passes


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worst_switch_and_edge(order):
    values = [0.05, 0.2, 0.35, 0.5]
    if order == "falling":
        values.reverse()
    names = list(driver_bench.EDGES)
    excursions = dict(zip(names, values))
    overlaps = {name: value * 1e-12 for name, value in zip(names, values)}
    result = measured(case(), excursions=excursions, overlaps=overlaps)
    outgoing = {name: driver_bench.EDGES[name]["outgoing"] for name in names}
    largest = names[values.index(max(values))]
    print(f"{order}: worst switch {result['worst_switch']} at {result['vds_peak_v']:.3f} V, worst edge {result['worst_edge']} at {result['shoot_through_pc']:.3f} pC")
    assert result["worst_switch"] == outgoing[largest]
    assert result["vds_peak_v"] == pytest.approx(BLOCK_V + max(values), abs=1e-3)
    assert result["worst_edge"] == largest
    assert result["shoot_through_pc"] == pytest.approx(max(values), abs=2e-3)


@pytest.mark.parametrize("figure", ["nan", "missing"])
def test_bad_figure_is_an_error(figure):
    result = measured(case())
    if figure == "nan":
        result["edges"]["A rising"]["shoot_through_pc"] = float("nan")
    else:
        del result["switches"]["N2"]
    with pytest.raises(driver_bench.BenchError) as error:
        driver_bench.verdict(result, *LIMITS)
    print(f"{figure}: {error.value}")


def test_no_turn_on_fails():
    bench_case = case()
    waves, start = synthetic(bench_case)
    waves["gn2"] = waves["cfb"].copy()
    result = driver_bench.figures(waves, bench_case, start)
    failures = driver_bench.verdict(result, *LIMITS)
    print(f"N2 held off: {failures}")
    assert not result["edges"]["B falling"]["turned_on"]
    assert result["edges"]["A falling"]["turned_on"]
    assert failures == ["N2 is not turned on within the B falling window"]


def test_latency_of_synthetic_gates():
    bench_case = case()
    waves, start = synthetic(bench_case)
    found = driver_bench.latencies(waves, bench_case, start)
    print(f"latency: {found}")

    # The outgoing drive falls 3.3 V in GATE_RAMP_S centred on its PWM edge, so it is a quarter
    # from off when it is a quarter of its gate's span below the middle of that span.
    for name, value in found.items():
        span = 3.3 if driver_bench.EDGES[name]["pair"] == "A" else BLOCK_V
        expected = (1.65 + span / 4) * GATE_RAMP_S / 3.3 - GATE_RAMP_S / 2
        assert value == pytest.approx(expected, abs=0.5e-12), name


def pwm_offsets(bench_case, shifts):
    """Count and largest offset of each PWM edge from the record's time less its shift."""
    _, stop, _ = driver_bench.timing(bench_case)
    found = {}
    for signal, falling, rising in (("pwm_a", "A falling", "A rising"), ("pwm_b", "B falling", "B rising")):
        points = driver_bench.pwm_wave(bench_case, signal, stop)
        times = np.array([point[0] for point in points])
        levels = np.array([point[1] for point in points]) - 1.65
        for name, direction in ((falling, False), (rising, True)):
            edges = driver_bench.crossings(times, levels, direction)
            offset = (edges + shifts.get(name, 0.0) - driver_bench.START_S - bench_case.phases_s[name] + PERIOD_S / 2) % PERIOD_S - PERIOD_S / 2
            found[name] = (len(edges), float(np.max(np.abs(offset))))
            print(f"{signal} {name}: {len(edges)} edges {shifts.get(name, 0.0) * 1e12:.0f} ps early, at most {found[name][1] * 1e15:.3f} fs off")
    return found


def test_shifted_pwm_leaves_early():
    shifts = {"A falling": 1.2e-9, "A rising": 0.9e-9, "B falling": 2.4e-9, "B rising": 2.1e-9}
    for name, (count, offset) in pwm_offsets(driver_bench.replace(case(), shifts_s=shifts), shifts).items():
        assert offset < 1e-15, name


def test_load_is_held_at_each_edge():
    bench_case = case()
    _, stop, _ = driver_bench.timing(bench_case)
    load = driver_bench.load_wave(bench_case, stop)
    ordered = sorted(bench_case.phases_s.items(), key=lambda item: item[1])
    following = [phase for _, phase in ordered[1:]] + [ordered[0][1] + PERIOD_S]
    for (name, phase), later in zip(ordered, following):
        hold = min(driver_bench.HOLD_SHARE * (later - phase), driver_bench.HOLD_LIMIT_S)
        base = driver_bench.START_S + 3 * PERIOD_S + phase
        for moment in (base, base + hold / 2, base + hold):
            assert driver_bench.interpolate(load, moment) == pytest.approx(bench_case.currents_a[name])
        print(f"{name}: {bench_case.currents_a[name] * 1e3:.1f} mA held {hold * 1e12:.0f} ps")


# sources
def test_sources_follow_the_record():
    bench_case = case(0.41, 0.39)
    _, stop, _ = driver_bench.timing(bench_case)
    for name, (count, offset) in pwm_offsets(bench_case, {}).items():
        assert count >= driver_bench.SETTLE_PERIODS, name
        assert offset < 1e-15, name
    load = driver_bench.load_wave(bench_case, stop)
    assert all(later[0] > earlier[0] for earlier, later in zip(load, load[1:]))
    for name, phase in bench_case.phases_s.items():
        moment = driver_bench.START_S + 3 * PERIOD_S + phase
        assert driver_bench.interpolate(load, moment) == pytest.approx(bench_case.currents_a[name])


# stage record
def stage_record(tmp_path, text):
    path = tmp_path / "stage.json"
    path.write_text(text)
    return path


def good_record():
    return json.loads((ROOT / "build" / "stage.json").read_text()) if (ROOT / "build" / "stage.json").is_file() else None


@pytest.mark.parametrize("fault, says", [
    ("missing", "no such stage record"),
    ("garbled", "not valid JSON"),
    ("edgeless", "no operating edges"),
    ("no_operating", "no operating edges"),
    ("no_times", "lacks edge, time_ps or current_ma"),
])
def test_bad_stage_record(tmp_path, monkeypatch, capsys, fault, says):
    record = {
        "point": {"frequency_mhz": 300.0},
        "operating": {"tt": {"1.2": {"duty_a": 0.4, "duty_b": 0.4, "vcf_low_v": 1.5, "vcf_high_v": 1.8, "edges": []}}},
    }
    if fault == "missing":
        path = tmp_path / "stage.json"
    elif fault == "garbled":
        path = stage_record(tmp_path, '{"point": {"frequency_mhz": 300.0}, "operating": ')
    elif fault == "edgeless":
        path = stage_record(tmp_path, json.dumps(record))
    elif fault == "no_operating":
        del record["operating"]
        path = stage_record(tmp_path, json.dumps(record))
    else:
        record["operating"]["tt"]["1.2"]["edges"] = [{"edge": "A falling", "incoming": "N1", "current_ma": 70.0}]
        path = stage_record(tmp_path, json.dumps(record))
    monkeypatch.chdir(ROOT)
    status = cli.main(["bench", "driver", "--stage", str(path), "--corner", "tt", "--vout", "1.2", "--build", str(tmp_path / "build")])
    error = capsys.readouterr().err
    print(f"{fault}: exit {status}, {error.strip()}")
    assert status == 2
    assert says in error
    assert len(error.strip().splitlines()) == 1


# late turn-on in ngspice
def late_turn_on(tmp_path, block_v, delay_ps):
    """Run the deck and return the peak |V_DS| of each switch and the hand figure for P1."""
    require_kit()
    node_f = NODE_PF * 1e-12 + (DRAIN_FF_UM["nmos"] * NMOS_UM + DRAIN_FF_UM["pmos"] * PMOS_UM) * 1e-15
    current = CURRENT_MA * 1e-3
    arrival_ps = SWING_START_PS + RAMP_PS / 2 + node_f * block_v / current * 1e12
    gate_ps = arrival_ps + delay_ps - RAMP_PS / 2
    stop_ps = gate_ps + 400.0
    deck = render(
        "driver_late_turn_on.sp", vblock=block_v, pmos_um=PMOS_UM, nmos_um=NMOS_UM, node_pf=NODE_PF, current_ma=CURRENT_MA,
        swing_ps=SWING_START_PS, ramp_ps=RAMP_PS, off_ps=P1_OFF_PS, gate_ps=gate_ps, gate_v=3.3, stop_ps=stop_ps,
    )
    folder = tmp_path / f"late_{block_v:g}_{delay_ps:g}"
    print(f"ngspice: late turn-on, V_block {block_v} V, N1 {delay_ps} ps late, in {folder}")
    measure.run_deck(deck, folder)
    waves = driver_bench.read_waves(folder / "waves.txt")
    peaks = driver_bench.switch_peaks(waves, 0.0, stop_ps * 1e-12)
    hand = block_v + current * delay_ps * 1e-12 / node_f
    print(f"  P1 peak {peaks['P1']['vds_peak_v']:.4f} V, by hand {hand:.4f} V; N1 peak {peaks['N1']['vds_peak_v']:.4f} V")
    return peaks, hand


def test_late_turn_on_by_hand(tmp_path):
    peaks, hand = late_turn_on(tmp_path, BLOCK_V, 200.0)
    assert hand - BLOCK_V == pytest.approx(0.198, abs=0.001)
    assert peaks["P1"]["vds_peak_v"] == pytest.approx(hand, abs=HAND_TOLERANCE_V)
    worst, value = driver_bench.worst(peaks, "vds_peak_v")
    assert worst == "P1"
    assert value == peaks["P1"]["vds_peak_v"]


@pytest.mark.parametrize("delay_ps, passes", [(250.0, False), (150.0, True)])
def test_late_turn_on_against_limit(tmp_path, delay_ps, passes):
    peaks, hand = late_turn_on(tmp_path, 2.0, delay_ps)
    result = measured(case())
    result["switches"] = peaks
    failures = driver_bench.verdict(result, *LIMITS)
    print(f"  {delay_ps} ps late: {failures or 'pass'}")
    assert (not failures) is passes
