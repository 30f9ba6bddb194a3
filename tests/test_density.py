# Layer density check
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from bhips.checks import density

ROOT = Path(__file__).resolve().parents[1]
GARBLED = ROOT / "tests" / "cases" / "garbled.gds"
METAL1 = (8, 0)
ACTIV = (1, 0)


def layout_with(path, chip, boxes):
    """A one-cell layout with a prBoundary of chip (width, height) and boxes (layer, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    cell.shapes(layout.layer(*density.PR_BOUNDARY)).insert(db.DBox(0, 0, *chip))
    for layer, *box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def row(rows, name):
    return next(entry for entry in rows if entry["rule"] == name)


def three_columns(path, layer, left, middle, right):
    """A 1200 x 800 um chip whose two windows, at x = 0 and 400 um, read (left + middle) / 2 and (middle + right) / 2."""
    boxes = [(layer, 0, 0, 400 * left, 800), (layer, 400, 0, 400 + 400 * middle, 800), (layer, 800, 0, 800 + 400 * right, 800)]
    return layout_with(path, (1200, 800), [box for box in boxes if box[3] > box[1]])


GLOBAL = [(name, layer, kind, limit) for name, layer, scope, kind, limit in density.RULES if scope == "global"]


@pytest.mark.parametrize("name, layer, kind, limit", GLOBAL)
def test_global_rule_just_past_and_just_inside(tmp_path, name, layer, kind, limit):
    print(f"density: {name} at 0.01 % either side of {100 * limit:.0f} %")
    drawn = density.LAYERS[layer][0][0]
    step = 0.0001 if kind == "min" else -0.0001
    for fraction, passes in [(limit - step, False), (limit + step, True)]:
        path = layout_with(tmp_path / f"{fraction}.gds", (100, 100), [(drawn, 0, 0, 100 * fraction, 100)])
        entry = row(density.judge(density.measure(path)), name)
        assert entry["value"] == pytest.approx(fraction, abs=1e-9)
        assert entry["passed"] is passes, entry


@pytest.mark.parametrize("name, layer, sparse, dense", [("M1Fil.h", METAL1, True, False), ("AFil.g2", ACTIV, True, False),
                                                        ("M1Fil.k", METAL1, False, True), ("AFil.g3", ACTIV, False, True)])
def test_window_rule_just_past_and_just_inside(tmp_path, name, layer, sparse, dense):
    limit = next(entry[4] for entry in density.RULES if entry[0] == name)
    print(f"density: {name} with one window 0.01 % either side of {100 * limit:.0f} %")
    for offset, passes in [(0.0001, False), (-0.0001, True)]:
        if sparse:
            window = limit - offset
            path = three_columns(tmp_path / f"{offset}.gds", layer, 2 * window - 0.3, 0.3, 0.9)
        else:
            window = limit + offset
            path = three_columns(tmp_path / f"{offset}.gds", layer, 0.1, 0.6, 2 * window - 0.6)
        entry = row(density.judge(density.measure(path)), name)
        assert entry["value"] == pytest.approx(window, abs=1e-9)
        assert entry["passed"] is passes, entry


@pytest.mark.parametrize("columns, least_x, greatest_x", [((0.1, 0.3, 0.6), 0.0, 400.0), ((0.6, 0.3, 0.1), 400.0, 0.0)])
def test_least_and_greatest_window_in_either_order(tmp_path, columns, least_x, greatest_x):
    print(f"density: windows of {columns} pick the least at x = {least_x} um")
    figures = density.measure(three_columns(tmp_path / "columns.gds", METAL1, *columns))["layers"]["Metal1"]
    assert figures["least"] == pytest.approx(0.2, abs=1e-9)
    assert figures["greatest"] == pytest.approx(0.45, abs=1e-9)
    assert figures["least_window"] == [least_x, 0.0]
    assert figures["greatest_window"] == [greatest_x, 0.0]
    assert figures["global"] == pytest.approx(1.0 / 3.0, abs=1e-9)


def test_window_origins_as_the_deck_steps_them():
    print("density: origins over the drawn stage's extent match the kit deck's windows")
    # the kit's deck put its windows of the drawn stage (extent 5.0 to 1019.8 um) at x = 5.0 and 219.8 um
    assert density.starts(5000, 1019800, 800000, 400000) == [5000, 219800]
    assert density.starts(0, 1200000, 800000, 400000) == [0, 400000]
    assert density.starts(0, 2000000, 800000, 400000) == [0, 400000, 800000, 1200000]
    assert density.starts(0, 500000, 800000, 400000) == [0]


def test_fill_and_slits_count_as_the_deck_counts_them(tmp_path):
    print("density: fill adds, slits take away, and the drawn column leaves fill out")
    path = layout_with(tmp_path / "slit.gds", (100, 100), [(METAL1, 0, 0, 40, 100), ((8, 22), 50, 0, 60, 100), ((8, 24), 0, 0, 10, 10)])
    drawn = density.measure(path, fill=False)["layers"]["Metal1"]["global"]
    filled = density.measure(path)["layers"]["Metal1"]["global"]
    # 4000 um2 drawn less a 100 um2 slit, and 1000 um2 of fill, over 10,000 um2
    assert drawn == pytest.approx(0.39, abs=1e-9)
    assert filled == pytest.approx(0.49, abs=1e-9)


def test_missing_garbled_and_empty_fail(tmp_path):
    with pytest.raises(density.Failure, match="no such file"):
        density.measure(str(tmp_path / "none.gds"))
    with pytest.raises(density.Failure, match="cannot read"):
        density.measure(str(GARBLED))
    empty = db.Layout()
    empty.create_cell("empty")
    empty.write(str(tmp_path / "empty.gds"))
    with pytest.raises(density.Failure, match="empty"):
        density.measure(str(tmp_path / "empty.gds"))
    assert density.main([str(tmp_path / "none.gds")]) == 1


def test_window_figure_against_the_kit_deck(tmp_path):
    print("density: the least Metal1 window against the kit's density deck on the same layout")
    root = os.environ.get("PDK_ROOT")
    deck = Path(root or "", "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "density.drc")
    if shutil.which("klayout") is None or not deck.is_file():
        pytest.fail("klayout or the kit's density deck is missing")
    path = three_columns(tmp_path / "columns.gds", METAL1, 0.1, 0.23, 0.9)
    report = tmp_path / "density.lyrdb"
    result = subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={path}", "-rd", f"report={report}",
                             "-rd", f"log={tmp_path / 'density.log'}", "-rd", "threads=1"],
                            capture_output=True, text=True, env=dict(os.environ, TMPDIR=str(tmp_path)))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    text = report.read_text()
    category = text.index("'M1Fil.h'")
    deck_ratio = float(re.search(r"ratio_percent\s*:\s*([0-9.]+)", text[category:]).group(1))
    ours = density.measure(path)["layers"]["Metal1"]["least"]
    assert deck_ratio == pytest.approx(100 * ours, abs=0.001)
    assert 100 * ours == pytest.approx(16.5, abs=1e-6)
