# C_F and its junction against hand calculations
import json
import os
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from bhips import cells, measure

ROOT = Path(__file__).resolve().parents[1]
DRAW = ROOT / "bhips" / "layout" / "draw.py"
SMALL = ROOT / "tests" / "cases" / "cf_mos_small.toml"
DEVICES = ROOT / "data" / "sg13g2_devices.json"
CF_DATA = ROOT / "data" / "sg13g2_cf.json"
LIMITS = ROOT / "signoff" / "bhips.limits.toml"


def device_corner(name):
    return json.loads(DEVICES.read_text())["corners"][name]


def hand_cf_pf(corner, units, unit_um, gate_um2, vcf=measure.VCF_V):
    mos = numpy.interp(vcf, corner["mos_vcf_v"], corner["mos_capacitance_ff_um2"])
    return (units * unit_um ** 2 * corner["cmim_ff_um2"] + gate_um2 * mos) / 1000.0


def hand_junction_pf(corner, well):
    return (well["area_um2"] * corner["well_area_ff_um2"] + well["perimeter_um"] * corner["well_edge_ff_um"]) / 1000.0


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    if shutil.which("klayout") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("klayout or PDK_ROOT is missing")
    folder = tmp_path_factory.mktemp("cf_measure")
    plan = cells.capacitor_plan("bhips_cf", cells.read_sizes(SMALL)["bhips_cf"])
    (folder / "bhips_cf.json").write_text(json.dumps(plan))
    (folder / "bhips_cf.spice").write_text(cells.schematic(plan, SMALL))
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")))
    done = subprocess.run(["klayout", "-zz", "-r", str(DRAW), "-rd", f"plan={folder / 'bhips_cf.json'}", "-rd", f"gds={folder / 'bhips_cf.gds'}"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return plan, folder


def test_small_cell_against_hand(small):
    plan, folder = small
    corner = measure.corners(LIMITS)["tt"]
    figures, well = measure.measure_flying(plan, "schematic", folder / "bhips_cf.spice", folder / "bhips_cf.gds", corner, folder / "run")
    data = device_corner("tt")
    cf = hand_cf_pf(data, plan["units"], plan["unit_um"], plan["mos"]["gate_um2"])
    junction = hand_junction_pf(data, well)
    print(f"cf measure: C_F {figures['c_f_pf']:.3f} pF against {cf:.3f} pF by hand, junction {figures['junction_pf']:.4f} pF "
          f"against {junction:.4f} pF by hand, well {well}")
    assert well["wells"] == 1
    assert well["area_um2"] == pytest.approx(plan["mos"]["footprint_um2"], rel=1e-6)
    assert figures["c_f_pf"] == pytest.approx(cf, rel=0.02)
    # the data's figures cancel the diode's fixed corner term, the run keeps it
    assert figures["junction_pf"] == pytest.approx(junction, rel=0.03)
    assert figures["junction_fraction"] == pytest.approx(junction / cf, rel=0.05)
    assert abs(figures["bottom_pf"]) < 1e-3


def test_measured_data_against_hand():
    if not CF_DATA.is_file():
        pytest.fail(f"{CF_DATA} is missing; run make gds-cf extract-cf measure-cf")
    data = json.loads(CF_DATA.read_text())
    assert data["command"] == "make measure"
    cell = data["cell"]
    for name in ("tt", "ss", "ff"):
        figures = data["corners"][name]
        corner = device_corner(name)
        cf = hand_cf_pf(corner, cell["units"], cell["unit_um"], cell["gate_um2"])
        junction = hand_junction_pf(corner, cell["well"])
        print(f"cf measure: {name} C_F {figures['c_f_pf']:.1f} pF extracted, {cf:.1f} pF by hand; junction {figures['junction_pf']:.2f} pF "
              f"extracted, {junction:.2f} pF by hand ({100 * figures['junction_fraction']:.3f} %)")
        # the extracted wiring adds its own coupling between the plates, a few percent
        assert cf <= figures["c_f_pf"] < 1.05 * cf
        assert figures["junction_pf"] == pytest.approx(junction, rel=0.05)
        assert figures["junction_fraction"] == pytest.approx(figures["junction_pf"] / figures["c_f_pf"], rel=1e-4)


def test_missing_inputs_fail(small, tmp_path):
    plan, folder = small
    corner = measure.corners(LIMITS)["tt"]
    with pytest.raises(measure.MeasureError, match="no such netlist"):
        measure.measure_flying(plan, "extracted", tmp_path / "none.spice", folder / "bhips_cf.gds", corner, tmp_path / "run")
    with pytest.raises(measure.MeasureError, match="no such layout"):
        measure.well_geometry(tmp_path / "none.gds", "bhips_cf")
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.well_geometry(ROOT / "tests" / "cases" / "garbled.gds", "bhips_cf")
    with pytest.raises(measure.MeasureError, match="no cell"):
        measure.well_geometry(folder / "bhips_cf.gds", "nokit_cell")
    with pytest.raises(measure.MeasureError, match="no plan"):
        measure.write_flying_data(tmp_path, tmp_path / "out.json", SMALL)


def test_merged_netlist_by_hand(tmp_path):
    # the wire resistors of the hand-written extraction join every piece to its port, and the substrate to ground
    target = tmp_path / "merged.spice"
    removed = measure.merged_netlist(ROOT / "tests" / "cases" / "cf_wells_good.spice", target, ("cap_cmim",))
    lines = [line.split() for line in target.read_text().splitlines() if line and not line.startswith("*")]
    print("\n".join(" ".join(words) for words in lines))
    assert removed == 1
    devices = [words for words in lines if words[0].startswith("X")]
    assert [words[1:5] for words in devices] == [["CFT", "CFB", "CFT", "CFT"]] * 2
    assert [words[:3] for words in lines if words[0].startswith("C")] == [["Cw0", "CFB", "CFT"], ["Cw1", "CFB", "0"]]
    assert not [words for words in lines if words[0].startswith("R")]
