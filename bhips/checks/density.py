# Layer density check
import argparse
import os
import sys

import klayout.db as db

DBU = 0.001
WINDOW_UM = 800.0
STEP_UM = 400.0
PR_BOUNDARY = (189, 0)
EDGE_SEAL_BOUNDARY = (39, 4)

# layers as the kit's density deck sums them: drawn, filler (22) and mask (20) shapes, less slits (24)
LAYERS = {
    "Activ": ([(1, 0), (1, 22), (1, 20)], []),
    "GatPoly": ([(5, 0), (5, 22)], []),
    "Metal1": ([(8, 0), (8, 22)], [(8, 24)]),
    "Metal2": ([(10, 0), (10, 22)], [(10, 24)]),
    "Metal3": ([(30, 0), (30, 22)], [(30, 24)]),
    "Metal4": ([(50, 0), (50, 22)], [(50, 24)]),
    "Metal5": ([(67, 0), (67, 22)], [(67, 24)]),
    "TopMetal1": ([(126, 0), (126, 22)], [(126, 24)]),
    "TopMetal2": ([(134, 0), (134, 22)], [(134, 24)]),
}
FILL_DATATYPE = 22

# the kit's density rules: name, layer, over the whole extent or in every 800 um window, min or max
RULES = [
    ("AFil.g", "Activ", "global", "min", 0.35),
    ("AFil.g1", "Activ", "global", "max", 0.55),
    ("AFil.g2", "Activ", "window", "min", 0.25),
    ("AFil.g3", "Activ", "window", "max", 0.65),
    ("GFil.g", "GatPoly", "global", "min", 0.15),
    ("M1.j", "Metal1", "global", "min", 0.35),
    ("M1.k", "Metal1", "global", "max", 0.60),
    *[(f"M{n}.{rule}", f"Metal{n}", "global", kind, limit)
      for n in range(2, 6) for rule, kind, limit in (("j", "min", 0.35), ("k", "max", 0.60))],
    *[(f"M{n}Fil.{rule}", f"Metal{n}", "window", kind, limit)
      for n in range(1, 6) for rule, kind, limit in (("h", "min", 0.25), ("k", "max", 0.75))],
    ("TM1.c", "TopMetal1", "global", "min", 0.25),
    ("TM1.d", "TopMetal1", "global", "max", 0.70),
    ("TM2.c", "TopMetal2", "global", "min", 0.25),
    ("TM2.d", "TopMetal2", "global", "max", 0.70),
]


class Failure(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise Failure(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Failure(f"{path}: cannot read as GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Failure(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layers):
    result = db.Region()
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            result += db.Region(top.begin_shapes_rec(index))
    return result.merged()


def chip_of(layout, top):
    """The area the deck divides by: prBoundary, else EdgeSeal.boundary, else the extent."""
    for marker in (PR_BOUNDARY, EDGE_SEAL_BOUNDARY):
        shapes = region(layout, top, [marker])
        if not shapes.is_empty():
            return shapes
    if top.bbox().empty():
        raise Failure(f"{top.name}: empty layout")
    return db.Region(top.bbox())


def starts(low, high, window, step):
    """Window origins along one axis, as the deck steps them, with the last flush with the far edge."""
    if high - low <= window:
        return [low]
    origins = [low + index * step for index in range(1 + (high - low - window) // step)]
    if origins[-1] + window < high:
        origins.append(high - window)
    return origins


def windows(chip):
    box = chip.bbox()
    size, step = round(WINDOW_UM / DBU), round(STEP_UM / DBU)
    for x in starts(box.left, box.right, size, step):
        for y in starts(box.bottom, box.top, size, step):
            yield db.Box(x, y, x + size, y + size)


def measure(path, fill=True):
    """Global density of each layer, and its least and greatest window, with fill shapes or without."""
    layout, top = read(path)
    chip = chip_of(layout, top)
    chip_area = chip.area()
    boxes = [box for box in windows(chip)]
    figures = {"cell": top.name, "chip_um2": chip_area * DBU * DBU, "layers": {}}
    for name, (added, taken) in LAYERS.items():
        if not fill:
            added = [layer for layer in added if layer[1] != FILL_DATATYPE]
        shapes = (region(layout, top, added) - region(layout, top, taken)) & chip
        densities = []
        for box in boxes:
            inside = chip & db.Region(box)
            densities.append(((shapes & inside).area() / inside.area(), box))
        least = min(densities, key=lambda item: item[0])
        greatest = max(densities, key=lambda item: item[0])
        figures["layers"][name] = {
            "global": shapes.area() / chip_area,
            "least": least[0], "least_window": [value * DBU for value in (least[1].left, least[1].bottom)],
            "greatest": greatest[0], "greatest_window": [value * DBU for value in (greatest[1].left, greatest[1].bottom)],
        }
    return figures


def judge(figures):
    """One row a rule: name, layer, value, limit, kind and whether it holds."""
    rows = []
    for name, layer, scope, kind, limit in RULES:
        entry = figures["layers"][layer]
        if scope == "global":
            value = entry["global"]
        else:
            value = entry["least"] if kind == "min" else entry["greatest"]
        passed = value >= limit if kind == "min" else value <= limit
        rows.append({"rule": name, "layer": layer, "scope": scope, "kind": kind, "value": value, "limit": limit,
                     "passed": passed})
    return rows


def report(path):
    drawn = measure(path, fill=False)
    filled = measure(path, fill=True)
    rows = judge(filled)
    drawn_rows = judge(drawn)
    lines = [f"density: {filled['cell']} over {filled['chip_um2']:,.0f} um2, windows of {WINDOW_UM:.0f} um stepped by {STEP_UM:.0f} um",
             f"density: {'rule':9s} {'layer':10s} {'figure':15s} {'drawn':>8s} {'filled':>8s} {'limit':>10s}"]
    for row, drawn_row in zip(rows, drawn_rows):
        figure = "global" if row["scope"] == "global" else f"{'least' if row['kind'] == 'min' else 'greatest'} window"
        limit = f"{row['kind']} {100 * row['limit']:.0f} %"
        verdict = "pass" if row["passed"] else "FAIL"
        lines.append(f"density: {row['rule']:9s} {row['layer']:10s} {figure:15s} {100 * drawn_row['value']:7.2f}% "
                     f"{100 * row['value']:7.2f}% {limit:>10s}  {verdict}")
    return lines, all(row["passed"] for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bhips.checks.density",
                                     description="Hold a layout to the kit's global and 800 um window density rules.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    arguments = parser.parse_args(argv)
    failed = 0
    for path in arguments.files:
        print(f"density: reading {path}")
        try:
            lines, passed = report(path)
        except Failure as failure:
            print(f"density: FAIL {failure}")
            failed += 1
            continue
        print("\n".join(lines))
        print(f"density: {'PASS' if passed else 'FAIL'} {path}")
        failed += 0 if passed else 1
    print(f"density: {len(arguments.files) - failed} of {len(arguments.files)} files pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
