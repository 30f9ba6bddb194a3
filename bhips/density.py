# Density of a drawn cell
import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

from bhips.errors import BhipsError

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0)}
WINDOW_UM = 800.0
STEP_UM = 400.0
ACTIV_WINDOW_LIMIT = 0.65
TIMEOUT_S = 900
REPORT_LINE = re.compile(r":\s*(\w+)\s+Density % =\s*([\d.]+)%")


class DensityError(BhipsError, RuntimeError):
    pass


def deck_paths():
    root = os.environ.get("PDK_ROOT")
    kit = Path(root or "", "ihp-sg13g2", "libs.tech", "klayout")
    deck = kit / "tech" / "drc" / "rule_decks" / "density.drc"
    if not root or not deck.is_file():
        raise DensityError("PDK_ROOT does not hold ihp-sg13g2's density deck")
    return deck, kit / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json", deck.parent / "sg13g2_tech_default.json"


def read_top(gds):
    if not Path(gds).is_file():
        raise DensityError(f"{gds}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DensityError(f"{gds}: cannot read as GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DensityError(f"{gds}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def starts(low, high):
    """Window origins along one side as the kit's deck lays them: stepped from the low edge, and one more
    ending on the high edge when the steps fall short of it."""
    if high - low <= WINDOW_UM:
        return [low]
    found = []
    x = low
    while x + WINDOW_UM <= high + 1e-6:
        found.append(x)
        x += STEP_UM
    if found[-1] + WINDOW_UM < high - 1e-6:
        found.append(high - WINDOW_UM)
    return found


def windows(gds):
    """Each layer's density over the drawn extent and its worst 800 um window, windows clipped to the extent."""
    layout, top = read_top(gds)
    extent = top.dbbox()
    result = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        scale = layout.dbu
        total = region.area() * scale * scale / (extent.width() * extent.height())
        worst, where = 0.0, None
        for x in starts(extent.left, extent.right):
            for y in starts(extent.bottom, extent.top):
                box = db.DBox(x, y, x + WINDOW_UM, y + WINDOW_UM) & extent
                area = box.width() * box.height()
                ratio = (region & db.Region(box.to_itype(scale))).area() * scale * scale / area
                if ratio > worst:
                    worst, where = ratio, [round(value, 3) for value in (box.left, box.bottom, box.right, box.top)]
        result[name] = {"global": round(total, 5), "worst_window": round(worst, 5), "window_um": where}
    return result


def run_deck(gds, folder):
    """The kit's density deck over the cell's drawn extent: its density table and its rule markers."""
    deck, tech, default = deck_paths()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    layout, top = read_top(gds)

    # the deck measures over prBoundary when a layout has one
    boundary = layout.layer(189, 0)
    if top.shapes(boundary).is_empty():
        top.shapes(boundary).insert(top.bbox())
    bounded = folder / "bounded.gds"
    layout.write(str(bounded))
    report = folder / "density.lyrdb"
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={bounded}", "-rd", f"report={report}", "-rd", f"log={folder / 'deck.log'}",
               "-rd", "threads=1", "-rd", f"drc_json={tech}", "-rd", f"drc_json_default={default}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise DensityError(f"the density deck ran over {TIMEOUT_S} s") from None
    (folder / "deck.out").write_text(done.stdout + done.stderr)
    table = {name: float(value) / 100 for name, value in REPORT_LINE.findall(done.stdout)}
    if done.returncode != 0 or "density table completed" not in done.stdout or not report.is_file() or "Activ" not in table:
        raise DensityError(f"the density deck did not finish; see {folder / 'deck.out'}")
    markers = {}
    for item in ElementTree.parse(report).getroot().find("items"):
        rule = item.find("category").text.strip("'")
        markers[rule] = markers.get(rule, 0) + 1
    return table, markers


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bhips.density",
                                     description="Run the kit's density deck on one cell and measure its Activ and GatPoly windows.")
    parser.add_argument("gds")
    parser.add_argument("--out", default="build/density", help="folder for the deck's files")
    arguments = parser.parse_args(argv)
    try:
        print(f"density: the kit's deck on {arguments.gds}")
        table, markers = run_deck(arguments.gds, arguments.out)
        measured = windows(arguments.gds)
    except BhipsError as error:
        print(f"density: FAIL {error}", file=sys.stderr)
        return 1
    for name, value in table.items():
        print(f"density: {name:<10} {100 * value:6.2f} % over the drawn extent (the deck's table)")
    for name, figures in measured.items():
        print(f"density: {name:<10} {100 * figures['global']:6.2f} % over the drawn extent, {100 * figures['worst_window']:6.2f} % "
              f"in the worst {WINDOW_UM:.0f} um window {figures['window_um']}")
    for rule, count in sorted(markers.items()):
        print(f"density: the deck marks {rule} {count} times")
    passed = "AFil.g3" not in markers and measured["Activ"]["worst_window"] < ACTIV_WINDOW_LIMIT
    print(f"density: Activ under {100 * ACTIV_WINDOW_LIMIT:.0f} % in every window (AFil.g3): {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
