# Kit fill of a drawn cell
import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
SCRIPT = "libs.tech/klayout/tech/scripts/filler.py"
MACROS = ["libs.tech/klayout/tech/macros/sg13g2_filler_ActGatP.lym",
          "libs.tech/klayout/tech/macros/sg13g2_filler_Metal.lym",
          "libs.tech/klayout/tech/macros/sg13g2_filler_TopMetal.lym"]
DBU = 0.001
EDGE_SEAL = (39, 0)
ACTIV = [(1, 0), (1, 20), (1, 22)]
ACTIV_NOFILL = (1, 23)
FILL = {"Activ": (1, 22), "GatPoly": (5, 22), "Metal1": (8, 22), "Metal2": (10, 22), "Metal3": (30, 22),
        "Metal4": (50, 22), "Metal5": (67, 22), "TopMetal1": (126, 22), "TopMetal2": (134, 22)}

# Activ after fill, midway between the kit's AFil.g (35 %) and AFil.g1 (55 %)
ACTIV_TARGET = 0.45
ACTIV_MIN = 0.35
STRIPE_PERIOD_UM = 50.0


class Failure(Exception):
    pass


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set")
    kit = Path(root) / KIT
    script = kit / SCRIPT
    missing = [str(path) for path in [script] + [kit / macro for macro in MACROS] if not path.is_file()]
    if missing:
        raise Failure(f"the kit's filler is missing: {', '.join(missing)}")
    return kit, script


def read(path):
    if not os.path.isfile(path):
        raise Failure(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Failure(f"{path}: cannot read as GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Failure(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def shapes_of(layout, top, layers):
    result = db.Region()
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is not None:
            result += db.Region(top.begin_shapes_rec(index))
    return result.merged()


def drawn_summary(layout, top):
    """Shape count and area of every layer that the fill must leave alone."""
    summary = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 22 or (info.layer, info.datatype) in (EDGE_SEAL, ACTIV_NOFILL):
            continue
        shapes = db.Region(top.begin_shapes_rec(index))
        texts = db.Texts(top.begin_shapes_rec(index))
        summary[(info.layer, info.datatype)] = (shapes.count(), shapes.area(), texts.count())
    return summary


def add_seal(layout, top, extent):
    """The kit's filler fills only the holes of EdgeSeal, so a ring around the extent stands in for one."""
    ring = db.Polygon(extent.enlarged(1000, 1000))
    ring.insert_hole(extent)
    top.shapes(layout.layer(*EDGE_SEAL)).insert(ring)


def add_stripes(layout, top, extent, keep):
    """Activ:nofill stripes that leave a fraction keep of the extent open to the kit's Activ fill."""
    period = round(STRIPE_PERIOD_UM / DBU)
    blocked = round((1.0 - keep) * period / 5) * 5
    shapes = top.shapes(layout.layer(*ACTIV_NOFILL))
    count = 0
    for left in range(extent.left, extent.right, period):
        right = min(left + blocked, extent.right)
        if right > left:
            shapes.insert(db.Box(left, extent.bottom, right, extent.top))
            count += 1
    return count


def open_fraction(activ, room):
    """The fraction of the extent left open to the kit's Activ fill, from the drawn Activ and the room
    that a full fill finds; None when the drawn Activ needs no fill."""
    if activ >= ACTIV_MIN:
        return None
    if room <= 0:
        raise Failure("the kit's filler found no room for Activ fill")
    return min(1.0, (ACTIV_TARGET - activ) / room)


def run_kit(klayout, kit, script, source, target, work, flags, name):
    # The script finds its macros through $PDK, which may name another kit. The kit's PCell library
    # writes and deletes fixed file names in the temporary folder as KLayout starts, so two KLayouts
    # started together on one machine can fail; each run gets its own.
    environment = dict(os.environ, PDK=KIT, KLAYOUT_PATH=str(kit / "libs.tech" / "klayout"), TMPDIR=str(work))
    command = [klayout, "-n", "sg13g2", "-zz", "-r", str(script), "-rd", f"output_file={target}"]
    for flag in flags:
        command += ["-rd", flag]
    command.append(str(source))
    log = work / f"{name}.log"
    start = time.time()
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    seconds = time.time() - start
    if result.returncode != 0 or not target.is_file():
        tail = "".join(log.read_text().splitlines(keepends=True)[-10:])
        raise Failure(f"the kit's filler failed (exit {result.returncode}), see {log}:\n{tail}")
    print(f"fill: {name} of the kit's filler ({' '.join(flags) or 'every layer'}) took {seconds:.1f} s")
    return seconds


def fill(source, target, work, klayout="klayout"):
    kit, script = kit_files()
    source, target, work = Path(source), Path(target), Path(work)
    layout, top = read(source)
    name = top.name
    for layer, what in [(EDGE_SEAL, "EdgeSeal"), (ACTIV_NOFILL, "Activ:nofill")]:
        if layout.find_layer(*layer) is not None:
            raise Failure(f"{source}: already holds {what} shapes")
    if any(layout.find_layer(*layer) is not None for layer in FILL.values()):
        raise Failure(f"{source}: already holds fill")
    extent = top.bbox()
    chip = extent.area()
    drawn = drawn_summary(layout, top)
    activ = shapes_of(layout, top, ACTIV).area() / chip
    print(f"fill: {name}, {extent.width() * DBU:.2f} x {extent.height() * DBU:.2f} um, Activ {100 * activ:.2f} % drawn")

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    add_seal(layout, top, extent)
    sealed = work / f"{name}_sealed.gds"
    layout.write(str(sealed))

    # Activ fill only as far as the target, because the kit's script fills every free spot it finds
    seconds = 0.0
    flags = []
    if activ >= ACTIV_MIN:
        flags = ["no_activ"]
        print(f"fill: Activ at {100 * activ:.2f} % needs no fill")
    else:
        trial = work / f"{name}_activ.gds"
        seconds += run_kit(klayout, kit, script, sealed, trial, work, ["no_metal", "no_topmetal"], "activ trial")
        trial_layout, trial_top = read(trial)
        room = shapes_of(trial_layout, trial_top, [FILL["Activ"]]).area() / chip
        keep = open_fraction(activ, room)
        if keep < 1.0:
            stripes = add_stripes(layout, top, extent, keep)
            layout.write(str(sealed))
            print(f"fill: full Activ fill adds {100 * room:.2f} %, so {stripes} Activ:nofill stripes leave "
                  f"{100 * keep:.0f} % of the extent open for {100 * ACTIV_TARGET:.0f} %")
    filled = work / f"{name}_filled.gds"
    seconds += run_kit(klayout, kit, script, sealed, filled, work, flags, "fill")

    # The seal ring and the stripes out again. Magic reads Activ:nofill as an obstruction that it
    # paints over GatPoly, which cuts the stage's gates apart and fails LVS.
    layout, top = read(filled)
    if top.name != name:
        raise Failure(f"{filled}: top cell {top.name}, expected {name}")
    seal = top.shapes(layout.find_layer(*EDGE_SEAL))
    if seal.size() != 1:
        raise Failure(f"{filled}: {seal.size()} EdgeSeal shapes, expected the one ring")
    layout.delete_layer(layout.find_layer(*EDGE_SEAL))
    if layout.find_layer(*ACTIV_NOFILL) is not None:
        layout.delete_layer(layout.find_layer(*ACTIV_NOFILL))
    kept = drawn_summary(layout, top)
    changed = [layer for layer in set(drawn) | set(kept) if drawn.get(layer) != kept.get(layer)]
    if changed:
        raise Failure(f"{filled}: the filler changed drawn layers {sorted(set(changed))}")

    counts = {}
    for layer, pair in FILL.items():
        index = layout.find_layer(*pair)
        region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        counts[layer] = (region.count(), region.area() / chip)
        print(f"fill: {layer:10s} {counts[layer][0]:7d} shapes, {100 * counts[layer][1]:6.2f} % of the extent")
    if not any(count for count, _ in counts.values()):
        raise Failure(f"{filled}: the kit's filler drew no fill")
    after = shapes_of(layout, top, ACTIV).area() / chip
    print(f"fill: Activ {100 * activ:.2f} % drawn, {100 * after:.2f} % with fill")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    for path in work.glob("*.gds"):
        path.unlink()
    print(f"fill: wrote {target}, kit's filler {seconds:.1f} s")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bhips.layout.fill",
                                     description="Fill a drawn cell with the kit's filler script, Activ only up to its target.")
    parser.add_argument("gds", metavar="FILE.gds")
    parser.add_argument("--out", help="the filled layout (default: in place)")
    parser.add_argument("--work", default="build/fill", help="folder for the kit's runs and logs")
    parser.add_argument("--klayout", default=os.environ.get("KLAYOUT", "klayout"))
    arguments = parser.parse_args(argv)
    try:
        fill(arguments.gds, arguments.out or arguments.gds, arguments.work, arguments.klayout)
    except Failure as failure:
        print(f"fill: FAIL {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
