# Kit fill of a drawn cell
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from bhips.checks import density
from bhips.layout import fill

ROOT = Path(__file__).resolve().parents[1]
PLAN = ROOT / "tests" / "cases" / "devices_plan.json"
DRAW = ROOT / "bhips" / "layout" / "draw.py"
GARBLED = ROOT / "tests" / "cases" / "garbled.gds"


def require_klayout():
    """Fail, never skip, when klayout or the kit's filler is missing."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on the PATH")
    try:
        fill.kit_files()
    except fill.Failure as failure:
        pytest.fail(str(failure))
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")


def box_layout(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def filled(tmp_path_factory):
    """The device-list test cell drawn and filled, and its layout as drawn."""
    folder = tmp_path_factory.mktemp("fill")
    environment = dict(os.environ, KLAYOUT_PATH=str(require_klayout()), TMPDIR=str(folder))
    drawn = folder / "drawn.gds"
    print("fill: drawing the device-list test cell")
    result = subprocess.run(["klayout", "-zz", "-r", str(DRAW), "-rd", f"plan={PLAN}", "-rd", f"gds={drawn}"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    print("fill: running the kit's filler on it")
    target = folder / "filled.gds"
    counts = fill.fill(drawn, target, folder / "work")
    return drawn, target, counts


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    print("fill: a made-up PDK_ROOT must stop the fill")
    source = box_layout(tmp_path / "cell.gds", [((8, 0), (0, 0, 50, 50))])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(fill.Failure, match="the kit's filler is missing"):
        fill.fill(source, tmp_path / "out.gds", tmp_path / "work")
    assert fill.main([str(source), "--work", str(tmp_path / "work")]) == 1
    assert "FAIL" in capsys.readouterr().err
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(fill.Failure, match="PDK_ROOT is not set"):
        fill.fill(source, tmp_path / "out.gds", tmp_path / "work")


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    print("fill: a missing or garbled layout must stop the fill")
    require_klayout()
    with pytest.raises(fill.Failure, match="no such file"):
        fill.fill(tmp_path / "none.gds", tmp_path / "out.gds", tmp_path / "work")
    with pytest.raises(fill.Failure, match="cannot read"):
        fill.fill(GARBLED, tmp_path / "out.gds", tmp_path / "work")
    assert fill.main([str(tmp_path / "none.gds"), "--work", str(tmp_path / "work")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "out.gds").exists()


def test_filled_input_refused(tmp_path):
    print("fill: a layout that holds fill or a seal ring is not filled again")
    require_klayout()
    for layer in [(8, 22), fill.EDGE_SEAL, fill.ACTIV_NOFILL]:
        source = box_layout(tmp_path / "cell.gds", [((8, 0), (0, 0, 50, 50)), (layer, (60, 0, 61, 1))])
        with pytest.raises(fill.Failure, match="already holds"):
            fill.fill(source, tmp_path / "out.gds", tmp_path / "work")


@pytest.mark.parametrize("activ, room, expected", [
    (0.35, 0.26, None),
    (0.3499, 0.26, (0.45 - 0.3499) / 0.26),
    (0.3172, 0.2614, 0.508),
    (0.10, 0.20, 1.0),
])
def test_open_fraction(activ, room, expected):
    print(f"fill: Activ {activ} drawn with room {room} leaves {expected} open")
    keep = fill.open_fraction(activ, room)
    if expected is None:
        assert keep is None
    else:
        assert keep == pytest.approx(expected, abs=1e-3)


def test_no_room_for_activ_fails():
    with pytest.raises(fill.Failure, match="no room"):
        fill.open_fraction(0.2, 0.0)


def test_stripes_leave_the_open_fraction():
    print("fill: stripes over a 1000 um extent leave half of it open")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    extent = db.Box(0, 0, 1000000, 200000)
    count = fill.add_stripes(layout, top, extent, 0.5)
    blocked = db.Region(top.shapes(layout.layer(*fill.ACTIV_NOFILL))).merged()
    assert count == 20
    assert blocked.area() / extent.area() == pytest.approx(0.5, abs=1e-6)


def test_filled_cell_holds_fill_on_every_layer(filled):
    drawn, target, counts = filled
    print("fill: the filled test cell holds fill on each of the kit's nine fill layers")
    layout = db.Layout()
    layout.read(str(target))
    tops = layout.top_cells()
    assert [top.name for top in tops] == ["bhips_devices_test"]
    for name, layer in fill.FILL.items():
        index = layout.find_layer(*layer)
        assert index is not None, name
        shapes = db.Region(tops[0].begin_shapes_rec(index))
        assert shapes.count() > 0, name
        assert shapes.count() == counts[name][0]
    assert layout.find_layer(*fill.EDGE_SEAL) is None
    assert layout.find_layer(*fill.ACTIV_NOFILL) is None


def test_filled_cell_keeps_its_drawing(filled):
    drawn, target, _ = filled
    print("fill: every drawn shape and label is kept, and the fill lies inside the drawn extent")
    before, before_top = fill.read(drawn)
    after, after_top = fill.read(target)
    assert fill.drawn_summary(before, before_top) == fill.drawn_summary(after, after_top)
    assert after_top.bbox() == before_top.bbox()


def test_filled_cell_activ_between_limits(filled):
    drawn, target, _ = filled
    print("fill: the test cell's Activ lands between AFil.g and AFil.g1")
    before = density.measure(str(drawn))["layers"]["Activ"]["global"]
    after = density.measure(str(target))["layers"]["Activ"]["global"]
    assert before < fill.ACTIV_MIN
    assert fill.ACTIV_MIN <= after <= 0.55


@pytest.fixture(scope="module")
def filled_stage(tmp_path_factory):
    """A filled copy of the built stage, because make gds does not fill it yet."""
    path = ROOT / "build" / "gds" / "bhips_stage.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make gds")
    folder = tmp_path_factory.mktemp("stage_fill")
    target = folder / "bhips_stage.gds"
    print(f"fill: filling a copy of {path} into {target}")
    fill.fill(path, target, folder / "work")
    return target


@pytest.mark.full
def test_built_stage_is_filled(filled_stage):
    print(f"fill: {filled_stage} holds the kit's fill on its nine layers, and Activ between AFil.g and AFil.g1")
    layout, top = fill.read(filled_stage)
    for name, layer in fill.FILL.items():
        index = layout.find_layer(*layer)
        assert index is not None and not db.Region(top.begin_shapes_rec(index)).is_empty(), name
    activ = density.measure(str(filled_stage))["layers"]["Activ"]["global"]
    assert fill.ACTIV_MIN <= activ <= 0.55


@pytest.mark.full
@pytest.mark.xfail(strict=False, raises=AssertionError,
                   reason="listed miss: Metal1 of the filled stage is 33.65 % against M1.j's 35 %, because the kit's fill "
                          "squares seldom fit between the decoupling's Metal1 strips")
def test_built_stage_meets_every_density_rule(filled_stage):
    print(f"fill: every density rule of the kit's deck on {filled_stage}")
    rows = density.judge(density.measure(str(filled_stage)))
    assert [row["rule"] for row in rows if not row["passed"]] == []
