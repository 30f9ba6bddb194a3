# MIM budget check
import argparse
import os
import sys

import klayout.db as db

# the kit's MIM.gR (total per chip) and MIM.g (one device)
TOTAL_LIMIT_UM2 = 174800.0
DEVICE_LIMIT_UM2 = 5625.0
MIM = (36, 0)
DBU = 0.001


class Failure(Exception):
    pass


def measure(path):
    """Total MIM area of a layout's top cell, and its largest device, in um2."""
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
    index = layout.find_layer(*MIM)
    if index is None:
        raise Failure(f"{path}: no MIM layer")
    region = db.Region(tops[0].begin_shapes_rec(index)).merged()
    if region.is_empty():
        raise Failure(f"{path}: no MIM shapes")
    areas = [polygon.area() * DBU * DBU for polygon in region.each()]
    return tops[0].name, sum(areas), max(areas), len(areas)


def check(path, total_limit=TOTAL_LIMIT_UM2, device_limit=DEVICE_LIMIT_UM2):
    """Lines of the report and whether the layout holds both limits."""
    name, total, largest, count = measure(path)
    passed = total <= total_limit + 1e-6 and largest <= device_limit + 1e-6
    lines = [
        f"mim: {name} {count} devices, {total:.1f} um2 of MIM against {total_limit:.0f} um2",
        f"mim: {name} largest device {largest:.1f} um2 against {device_limit:.0f} um2",
        f"mim: {name} {'PASS' if passed else 'FAIL'}",
    ]
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bhips.checks.mim",
                                     description="Hold a layout's MIM to the kit's total (MIM.gR) and device (MIM.g) limits.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    arguments = parser.parse_args(argv)
    failed = 0
    for path in arguments.files:
        print(f"mim: reading {path}")
        try:
            lines, passed = check(path)
        except Failure as failure:
            print(f"mim: FAIL {failure}")
            failed += 1
            continue
        print("\n".join(lines))
        failed += 0 if passed else 1
    print(f"mim: {len(arguments.files) - failed} of {len(arguments.files)} files pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
