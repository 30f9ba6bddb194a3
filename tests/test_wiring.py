# Switch wiring resistance tests
import json
import re
from pathlib import Path

import pytest

from bhips import measure as ngspice, wiring
from decks import require_kit

CASES = Path(__file__).resolve().parent / "cases"
CELLS = CASES / "wiring_cells.json"
STAGE = CASES / "wiring_stage.json"


def results_of(netlist, stage=CELLS):
    return {result.name: result for result in wiring.measure(CASES / netlist, wiring.read_stage(stage))}


def run(capsys, stage, *netlists):
    code = wiring.main(["--stage", str(stage), "--netlist", *(str(CASES / netlist) for netlist in netlists)])
    output = capsys.readouterr()
    print(output.out + output.err)
    return code, output.out, output.err


def close(value, expected, tolerance=1e-9):
    print(f"  computed {value:.9f} Ohm, expected {expected:.9f} Ohm")
    assert value == pytest.approx(expected, rel=tolerance)


# hand-computed networks
def test_ladder():
    print("ladder: 1, 2 and 3 Ohm in a row on the drain, 1 Ohm steps on the source")
    result = results_of("wiring_ladder.spice")["P1"]
    close(result.drain_ohm, 20 / 9)
    close(result.source_ohm, 14 / 9)
    close(result.path_ohm, 34 / 9)
    assert result.share == pytest.approx(34 / 9 / 40)


def test_star():
    print("star: a 0.5 Ohm stem and legs of 3, 6 and 6 Ohm on the drain, legs of 1, 2 and 3 Ohm on the source")
    result = results_of("wiring_star.spice")["P2"]
    assert result.fingers == 3
    close(result.drain_ohm, 0.5 + 15 / 9)
    close(result.source_ohm, 6 / 9)


def test_stage_top_cell():
    print("stage: four switches found by gate net, a sense device on GP1 and a resistor device left out")
    results = results_of("wiring_stage.spice", STAGE)
    assert list(results) == ["P1", "P2", "N2", "N1"]
    expected = {"P1": (0.1, 0.2), "P2": (0.1, 0.1), "N2": (0.1, 0.2), "N1": (0.2, 0.1)}
    for name, (drain, source) in expected.items():
        print(f"{name}:")
        close(results[name].drain_ohm, drain)
        close(results[name].source_ohm, source)
        assert results[name].fingers == 2


def test_budget_and_assumed_columns(capsys):
    print("ladder: budget is 10 % of 40 Ohm, the sizing assumed 0.5 Ohm")
    result = results_of("wiring_ladder.spice")["P1"]
    assert result.budget_ohm == pytest.approx(4.0)
    assert result.assumed_ohm == pytest.approx(0.5)
    code, output, _ = run(capsys, CELLS, "wiring_ladder.spice")
    assert code == 0
    assert re.search(r"^P1\s+wiring_ladder\s+3\s+2\.2222\s+1\.5556\s+3\.7778\s+40\.0000\s+9\.44 %\s+4\.0000\s+0\.5000\s+pass\s+26\.6667\s+14\.17 %$", output, re.MULTILINE)


# tt beside the worst corner
def test_share_at_tt_by_hand(capsys):
    print("ladder: 34/9 Ohm against 80/3 Ohm of channel at tt is 14.17 %, printed but not judged")
    result = results_of("wiring_ladder.spice")["P1"]
    assert result.share_tt == pytest.approx(34 / 9 / (80 / 3), rel=1e-5)
    code, output, _ = run(capsys, CELLS, "wiring_ladder.spice")
    assert code == 0
    assert "worst at tt: P1 (wiring_ladder) at 14.17 % of its channel at tt" in output
    assert "over 10 % of the channel at tt: P1 14.17 %" in output


@pytest.mark.parametrize("netlists", [("wiring_ladder.spice", "wiring_star.spice"), ("wiring_star.spice", "wiring_ladder.spice")])
def test_worst_at_tt(capsys, netlists):
    print(f"worst at tt of {', '.join(netlists)}: the ladder at 14.17 % against the star at 10.62 %")
    code, output, _ = run(capsys, CELLS, *netlists)
    assert "worst at tt: P1 (wiring_ladder) at 14.17 %" in output
    assert "over 10 % of the channel at tt: P1 14.17 %, P2 10.62 %" in output or "over 10 % of the channel at tt: P2 10.62 %, P1 14.17 %" in output


@pytest.mark.parametrize("netlist, listed", [("wiring_over.spice", True), ("wiring_under.spice", False)])
def test_just_past_at_tt(capsys, netlist, listed):
    print(f"{netlist}: channel at tt equal to the worst corner's, so {'10.01' if listed else '9.99'} % at tt")
    _, output, _ = run(capsys, CELLS, netlist)
    assert ("over 10 % of the channel at tt" in output) == listed


# worst of several
@pytest.mark.parametrize("netlists", [("wiring_ladder.spice", "wiring_star.spice"), ("wiring_star.spice", "wiring_ladder.spice")])
def test_worst_passing(capsys, netlists):
    print(f"worst of {', '.join(netlists)}: the ladder at 9.44 % against the star at 7.08 %")
    code, output, _ = run(capsys, CELLS, *netlists)
    assert code == 0
    assert "worst: P1 (wiring_ladder) at 9.44 %" in output
    assert "PASS" in output


@pytest.mark.parametrize("netlists", [("wiring_over.spice", "wiring_under.spice"), ("wiring_under.spice", "wiring_over.spice")])
def test_worst_failing(capsys, netlists):
    print(f"worst of {', '.join(netlists)}: the over case at 10.01 % fails, the under case at 9.99 % does not")
    code, output, _ = run(capsys, CELLS, *netlists)
    assert code == 1
    assert "worst: N1 (wiring_over) at 10.01 %" in output
    assert "FAIL: wiring at or over 10 % of the channel: N1 10.01 %\n" in output


# limit
def test_just_over(capsys):
    print("over: 1.001 Ohm against 10 Ohm of channel")
    assert results_of("wiring_over.spice")["N1"].share == pytest.approx(0.1001)
    code, output, _ = run(capsys, CELLS, "wiring_over.spice")
    assert code == 1
    assert "PASS" not in output


def test_just_under(capsys):
    print("under: 0.999 Ohm against 10 Ohm of channel")
    assert results_of("wiring_under.spice")["N2"].share == pytest.approx(0.0999)
    code, output, _ = run(capsys, CELLS, "wiring_under.spice")
    assert code == 0
    assert "PASS" in output


# inputs that must fail
@pytest.mark.parametrize("stage, netlist, message", [
    (CELLS, "wiring_no_end.spice", "end node S of N3 is not in the netlist"),
    (CELLS, "wiring_no_switch.spice", "no multi-finger device set"),
    (CELLS, "wiring_count.spice", "N5 has 3 fingers, stage.json has 2"),
    (CELLS, "wiring_garbled.spice", "line 6: '0.9x9' is not a number"),
    (STAGE, "wiring_stage_no_end.spice", "end node VSS of N1 is not in the netlist"),
    (STAGE, "wiring_stage_no_n2.spice", "no device on gate net GN2, so N2 is not found"),
    (STAGE, "wiring_stage_count.spice", "P2 has 3 fingers of sg13_hv_pmos 20/0.4 um on gate net GP2, stage.json has 2"),
    (STAGE, "wiring_missing.spice", "no such netlist"),
    (CELLS, "wiring_stage.spice", "P1 has 2 fingers of sg13_hv_pmos 20/0.4 um on gate net GP1, stage.json has 3 (1 other device on"),
    (STAGE, "wiring_ladder.spice", "cell wiring_ladder is not bhips_stage nor the cell of exactly one switch"),
    (CASES / "wiring_absent.json", "wiring_ladder.spice", "no such file"),
])
def test_fails(capsys, stage, netlist, message):
    print(f"{netlist} with {Path(stage).name}: must fail with '{message}'")
    code, output, error = run(capsys, stage, netlist)
    assert code == 2
    assert message in error
    assert "PASS" not in output and "worst" not in output


GOOD_LINE = "R2 D D__n2 0.999"
GARBLED = {
    "short resistor": ("R2 D D__n2", GOOD_LINE),
    "extra token": ("R2 D D__n2 0.999 tc=1", GOOD_LINE),
    "negative resistor": ("R2 D D__n2 -0.999", GOOD_LINE),
    "unit glued on": ("R2 D D__n2 0.999ohmx", GOOD_LINE),
    "unknown element": ("Q2 D D__n2 0.999", GOOD_LINE),
    "missing l": ("X2 S__n2 G D__n2 VSS sg13_hv_nmos w=10u", "X2 S__n2 G D__n2 VSS sg13_hv_nmos w=10u l=0.45u"),
    "word for a width": ("X2 S__n2 G D__n2 VSS sg13_hv_nmos w=ten l=0.45u", "X2 S__n2 G D__n2 VSS sg13_hv_nmos w=10u l=0.45u"),
    "three-node MOS": ("X2 S__n2 G D__n2 sg13_hv_nmos w=10u l=0.45u", "X2 S__n2 G D__n2 VSS sg13_hv_nmos w=10u l=0.45u"),
    "no .ends": ("", ".ends wiring_under"),
    "second .subckt": (".ends wiring_under\n.subckt other A B\n.ends other", ".ends wiring_under"),
    "element after .ends": (".ends wiring_under\nR9 D S 1", ".ends wiring_under"),
    "unknown control line": (".include other.spice\nR2 D D__n2 0.999", GOOD_LINE),
}


@pytest.mark.parametrize("fault", GARBLED)
def test_garbled_lines(tmp_path, capsys, fault):
    garbled, good = GARBLED[fault]
    text = (CASES / "wiring_under.spice").read_text()
    assert good in text
    path = tmp_path / "wiring_under.spice"
    path.write_text(text.replace(good, garbled))
    print(f"{fault}: '{garbled}' in place of '{good}'")
    code = wiring.main(["--stage", str(CELLS), "--netlist", str(path)])
    output = capsys.readouterr()
    print(output.out + output.err)
    assert code == 2
    assert "wiring: ERROR" in output.err and "PASS" not in output.out


@pytest.mark.parametrize("fault", ["no N2", "no channel", "zero channel", "no channel at tt", "text for fingers", "not JSON"])
def test_stage_record_faults(tmp_path, capsys, fault):
    text = STAGE.read_text()
    if fault == "no N2":
        record = json.loads(text)
        del record["switches"]["N2"]
        text, message = json.dumps(record), "stage.json has no switch N2"
    elif fault == "no channel":
        text, message = text.replace('"channel_ohm": 4.0, ', "", 1), "switch P2 has no channel_ohm"
    elif fault == "no channel at tt":
        text, message = text.replace('"channel_tt_ohm": 2.6667, ', "", 1), "switch P2 has no channel_tt_ohm"
    elif fault == "zero channel":
        text, message = text.replace('"channel_ohm": 4.0', '"channel_ohm": 0', 1), "switch P2 has channel_ohm 0"
    elif fault == "text for fingers":
        text, message = text.replace('"fingers": 2', '"fingers": "2"', 1), "switch P1 has 2 fingers"
    else:
        text, message = text[:-10], "not valid JSON"
    path = tmp_path / "stage.json"
    path.write_text(text)
    print(f"{fault}: must fail with '{message}'")
    assert wiring.main(["--stage", str(path), "--netlist", str(CASES / "wiring_stage.spice")]) == 2
    output = capsys.readouterr()
    print(output.out + output.err)
    assert message in output.err and "PASS" not in output.out


def test_binary_netlist(tmp_path, capsys):
    print("binary: a netlist that is not text")
    path = tmp_path / "wiring_under.spice"
    path.write_bytes(b"\xff\xfe\x00\x81garbage")
    assert wiring.main(["--stage", str(CELLS), "--netlist", str(path)]) == 2
    assert "not a text netlist" in capsys.readouterr().err


# second simulation
COMB_DRAIN = {"D__d0": 2, "D__d1": 2}
COMB_SOURCE = {"S__s0": 1, "S__s1": 2, "S__s2": 1}
COMB_FINGERS = 4
PROBE_A = 1e-3


def comb_deck():
    """The comb's own resistor lines, both ends held at 0 V, each finger terminal fed PROBE_A / 4."""
    resistors = [line for line in (CASES / "wiring_comb.spice").read_text().splitlines() if line.startswith("R")]
    lines = ["* wiring_comb resistor network with equal finger currents", *resistors, "Vdrain D 0 0", "Vsource S 0 0"]
    sums = {}
    for side, terminals in (("drain", COMB_DRAIN), ("source", COMB_SOURCE)):
        terms = []
        for node, count in terminals.items():
            current = PROBE_A * count / COMB_FINGERS
            lines.append(f"I{node} 0 {node} {current:.9e}")
            terms.append(f"v({node}) * {current:.9e}")
        sums[side] = " + ".join(terms)
    lines += [
        ".control",
        "op",
        f"let drain_ohm = ({sums['drain']}) / {PROBE_A:g}^2",
        f"let source_ohm = ({sums['source']}) / {PROBE_A:g}^2",
        "print drain_ohm source_ohm",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_comb_against_ngspice(tmp_path):
    require_kit()
    print("comb: four fingers on shared diffusions, loops in both combs, against an ngspice operating point")
    result = results_of("wiring_comb.spice")["P3"]
    output = ngspice.run_deck(comb_deck(), tmp_path / "comb")
    for side, computed in (("drain", result.drain_ohm), ("source", result.source_ohm)):
        simulated = ngspice.parse(output, f"{side}_ohm")
        print(f"{side}: computed {computed:.6f} Ohm, ngspice {simulated:.6f} Ohm, {100 * (computed / simulated - 1):+.4f} %")
        assert computed == pytest.approx(simulated, rel=0.01)
    assert abs(result.drain_ohm / result.source_ohm - 1) > 0.1
