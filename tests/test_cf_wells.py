# Well check of the flying capacitor
import subprocess
import sys
from pathlib import Path

import pytest

from bhips.checks import cf_wells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PATCH = ROOT / "tests" / "faults" / "cf_well.patch"


@pytest.mark.parametrize("name, count", [("cf_wells_good.spice", 2), ("cf_wells_flat.spice", 2)])
def test_plates_in_place_pass(name, count):
    lines, passed = cf_wells.check(CASES / name)
    print("\n".join(lines))
    assert passed
    assert f"{count} sg13_hv_pmos" in lines[-1]
    assert cf_wells.main([str(CASES / name)]) == 0


@pytest.mark.parametrize("name, words", [
    ("cf_wells_body_cfb.spice", "X1 (line 4) has its body on CFB, not CFT"),
    ("cf_wells_gate_cft.spice", "X0 (line 3) has its gate on CFT, not CFB"),
])
def test_terminal_on_the_wrong_plate_fails(name, words):
    lines, passed = cf_wells.check(CASES / name)
    print("\n".join(lines))
    assert not passed
    assert words in lines[0]
    assert "FAIL, 1 terminal off" in lines[-1]
    assert cf_wells.main([str(CASES / name)]) == 1


@pytest.mark.parametrize("name, words", [
    ("none.spice", "no such netlist"),
    ("cf_wells_garbled.spice", "line 4: 'M1 CFT CFB CFT CFT pmos_nokit"),
    ("cf_wells_no_mos.spice", "no sg13_hv_pmos"),
    ("garbled.gds", "not a"),
])
def test_missing_garbled_or_empty_fail(name, words):
    with pytest.raises(cf_wells.Failure, match=words.replace("(", r"\(")):
        cf_wells.check(CASES / name)
    assert cf_wells.main([str(CASES / name)]) == 1


def test_ports_joined_by_wiring_fail(tmp_path):
    text = (CASES / "cf_wells_good.spice").read_text().replace("R5 CFB__label1xt1 CFB__label1xt2 0.4", "R5 CFB__label1xt1 CFT__label0xt2 0.4")
    netlist = tmp_path / "joined.spice"
    netlist.write_text(text)
    with pytest.raises(cf_wells.Failure, match="joined by wiring"):
        cf_wells.check(netlist)


def test_planted_bug_applies_to_a_clean_copy(tmp_path):
    # the patch against a copy of the unit cell's generator, as signoff plants it
    copy = tmp_path / "bhips" / "layout"
    copy.mkdir(parents=True)
    (copy / "capacitor.py").write_text((ROOT / "bhips" / "layout" / "capacitor.py").read_text())
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "FAILED" not in done.stdout and "fuzz" not in done.stdout


def test_missing_layout_fails(tmp_path):
    with pytest.raises(cf_wells.Failure, match="no such layout"):
        cf_wells.extract(tmp_path / "none.gds", tmp_path / "run")
    done = subprocess.run([sys.executable, "-m", "bhips.checks.cf_wells", "--gds", str(tmp_path / "none.gds"), "--folder", str(tmp_path / "run")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "no such layout" in done.stdout


def test_planted_bug_fails_the_check(tmp_path):
    # a copy of the package with the patch, the small cell drawn by it and extracted with Magic
    import json
    import os
    import shutil

    from bhips import cells

    if shutil.which("klayout") is None or shutil.which("magic") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("klayout, magic or PDK_ROOT is missing")
    shutil.copytree(ROOT / "bhips", tmp_path / "bhips", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    plan = cells.capacitor_plan("bhips_cf", cells.read_sizes(CASES / "cf_mos_small.toml")["bhips_cf"])
    (tmp_path / "bhips_cf.json").write_text(json.dumps(plan))
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")))
    done = subprocess.run(["klayout", "-zz", "-r", str(tmp_path / "bhips" / "layout" / "draw.py"), "-rd", f"plan={tmp_path / 'bhips_cf.json'}",
                           "-rd", f"gds={tmp_path / 'bhips_cf.gds'}"], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    lines, passed = cf_wells.check(cf_wells.extract(tmp_path / "bhips_cf.gds", tmp_path / "wells"))
    print("\n".join(lines[:2] + lines[-1:]))
    assert not passed
    assert "has its body on CFB" in lines[0]
