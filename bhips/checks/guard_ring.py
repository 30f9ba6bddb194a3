# Guard ring check

import argparse
import math
import os
import re
import sys

import klayout.db as db

# Limits
DISTANCE_LIMIT_UM = 20.0
CONTACT_PITCH_UM = 1.0
CONTACT_SIZE_UM = 0.16

# Sides of the polygon that stands in for a circle when growing a ring edge by a distance
DISK_SIDES = 64

RULES = f"""\
distance: the straight-line distance from any point of a channel to the nearest
point of its ring's inner edge must be at most {DISTANCE_LIMIT_UM} um. The edge is grown
by a {DISK_SIDES}-sided polygon inscribed in a circle of that radius, which is exact along
straight edges and in the ring's inner corners and slightly short where a corner
of the ring pokes into the hole, so a channel too far away never passes. The
reported distance is rounded up to the database unit.

contact pitch: each ring contact is grown by ({CONTACT_PITCH_UM} - {CONTACT_SIZE_UM}) / 2 um
on every side, a {CONTACT_PITCH_UM} um square about a {CONTACT_SIZE_UM} um contact. The grown
squares must join edge to edge into a closed loop around the ring's hole; in a
straight row that allows contact centres at most {CONTACT_PITCH_UM} um apart. Squares that
touch only at a corner do not join.
"""

# GDS layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)


class Failure(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise Failure(f"FAIL {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = re.sub(r",? in file$", "", str(error).split(path)[0].rstrip(" :,"))
        raise Failure(f"FAIL {path}: cannot read as GDS ({reason})")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Failure(f"FAIL {path}: no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise Failure(f"FAIL {path}: empty layout, no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise Failure(f"FAIL {path}: several top cells ({names}), choose one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise Failure(f"FAIL {path}: empty layout, cell {cell.name} has no shapes")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def flat_texts(layout, cell, layers):
    texts = []
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is not None:
            texts.extend(db.Texts(cell.begin_shapes_rec(index)).each())
    return texts


def disk(radius):
    # Vertices rounded towards the centre so the polygon stays inside the circle
    points = []
    for step in range(DISK_SIDES):
        angle = 2 * math.pi * step / DISK_SIDES
        x = int(radius * math.cos(angle))
        y = int(radius * math.sin(angle))
        while x * x + y * y > radius * radius:
            x -= (x > 0) - (x < 0)
            y -= (y > 0) - (y < 0)
        points.append(db.Point(x, y))
    return db.Polygon(points)


def beyond(channels, frame, distance):
    # Parts of the channels farther than distance from the frame
    if distance <= 0:
        return channels
    return channels - frame.minkowski_sum(disk(distance))


def farthest(channels, frame, high):
    # Smallest whole database unit that reaches every channel point
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(channels, frame, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def assign(channels, taps):
    # Innermost ring hole around each channel
    holes = []
    for ring in taps.each():
        for index in range(ring.holes()):
            hole = db.Polygon(list(ring.each_point_hole(index)))
            holes.append((hole.area(), ring, hole))
    holes.sort(key=lambda item: item[0])

    groups = []
    remaining = channels
    for _, ring, hole in holes:
        if remaining.is_empty():
            break
        enclosed = remaining.inside(db.Region(hole))
        if not enclosed.is_empty():
            groups.append((ring, hole, enclosed))
            remaining = remaining.not_overlapping(enclosed)
    return groups, remaining


class Check:
    def __init__(self, layout, cell, nmos_body, pmos_well):
        self.dbu = layout.dbu
        self.name = cell.name
        self.nets = {"nmos": nmos_body, "pmos": pmos_well}
        self.problems = []
        self.largest = None

        # Flat layers
        self.activ = flat_region(layout, cell, ACTIV)
        self.gatpoly = flat_region(layout, cell, GATPOLY)
        self.cont = flat_region(layout, cell, CONT).merged()
        self.metal1 = flat_region(layout, cell, METAL1).merged()
        self.psd = flat_region(layout, cell, PSD)
        self.nwell = flat_region(layout, cell, NWELL).merged()
        self.thick = flat_region(layout, cell, THICKGATEOX)
        self.labels = flat_texts(layout, cell, [METAL1_TEXT, METAL1_PIN])

        # Channels and taps
        self.channels = (self.gatpoly & self.activ).merged()
        self.ptap = ((self.activ & self.psd) - self.gatpoly - self.nwell).merged()
        self.ntap = ((self.activ & self.nwell) - self.psd - self.gatpoly).merged()

    def point(self, box):
        x = (box.left + box.right) / 2 * self.dbu
        y = (box.bottom + box.top) / 2 * self.dbu
        return f"({x:.3f}, {y:.3f}) um"

    def span(self, box):
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f})-"
                f"({box.right * self.dbu:.3f}, {box.top * self.dbu:.3f}) um")

    def fail(self, text):
        self.problems.append(f"FAIL {self.name}: {text}")

    def classify(self):
        thick_channels = self.channels.inside(self.thick)
        nmos = thick_channels.outside(self.nwell).outside(self.psd)
        pmos = thick_channels.inside(self.nwell).inside(self.psd)
        for channel in self.channels.not_overlapping(nmos + pmos).each():
            single = db.Region(channel)
            if single.inside(self.thick).is_empty():
                reason = "thin gate oxide, not inside ThickGateOx"
            elif single.inside(self.nwell).is_empty() and single.outside(self.nwell).is_empty():
                reason = "partly inside NWell"
            elif single.inside(self.psd).is_empty() and single.outside(self.psd).is_empty():
                reason = "partly under pSD"
            elif single.outside(self.psd).is_empty():
                reason = "p-type channel outside NWell"
            else:
                reason = "n-type channel inside NWell"
            self.fail(f"channel at {self.point(channel.bbox())} cannot be classified: {reason}")
        return nmos, pmos

    def run(self):
        nmos, pmos = self.classify()

        # NMOS in p+ rings
        groups, missing = assign(nmos, self.ptap)
        self.report_missing("nmos", "p+", missing, "it needs pSD and no NWell")
        for ring, hole, enclosed in groups:
            self.check_ring("nmos", "p+", ring, hole, enclosed)

        # PMOS in n+ rings of the same NWell
        for well in self.nwell.each():
            well_region = db.Region(well)
            inside = pmos.inside(well_region)
            if inside.is_empty():
                continue
            groups, missing = assign(inside, self.ntap.inside(well_region))
            self.report_missing("pmos", "n+", missing, "it needs NWell of the same well and no pSD")
            for ring, hole, enclosed in groups:
                self.check_ring("pmos", "n+", ring, hole, enclosed)

        return nmos.count(), pmos.count()

    def report_missing(self, kind, tap, missing, need):
        if missing.is_empty():
            return
        other = (self.activ - self.gatpoly).merged()
        hinted, _ = assign(missing, other)
        enclosed_any = db.Region()
        for _, _, enclosed in hinted:
            enclosed_any += enclosed
        for channel in missing.each():
            text = f"{kind} channel at {self.point(channel.bbox())} has no closed {tap} guard ring"
            if not db.Region(channel).overlapping(enclosed_any).is_empty():
                text += f" (the Activ ring around it fails the {tap} tap rule: {need})"
            self.fail(text)

    def check_ring(self, kind, tap, ring, hole, enclosed):
        name = f"{tap} guard ring at {self.span(ring.bbox())}"

        # Distance to inner edge
        limit = round(DISTANCE_LIMIT_UM / self.dbu)
        frame = db.Region(hole.bbox().enlarged(1, 1)) - db.Region(hole)
        high = max(hole.bbox().width(), hole.bbox().height())
        for channel in enclosed.overlapping(beyond(enclosed, frame, limit)).each():
            distance = farthest(db.Region(channel), frame, high) * self.dbu
            self.fail(f"{kind} channel at {self.point(channel.bbox())} reaches {distance:.3f} um "
                      f"from the {name}, limit {DISTANCE_LIMIT_UM} um")
        distance = farthest(enclosed, frame, high) * self.dbu
        self.largest = distance if self.largest is None else max(self.largest, distance)

        # Contacts along the ring
        contacts = self.cont.inside(db.Region(ring))
        if contacts.is_empty():
            self.fail(f"{name} has no contacts")
            return
        grow = round((CONTACT_PITCH_UM - CONTACT_SIZE_UM) / 2 / self.dbu)
        grown = contacts.sized(grow)
        box = ring.bbox().enlarged(grow + 1, grow + 1)
        free = (db.Region(box) - grown).merged()
        outside = db.Region(box) - db.Region(ring.bbox())
        if not free.overlapping(db.Region(hole)).overlapping(outside).is_empty():
            where = self.gap(ring, hole, grown, box)
            self.fail(f"{name} has contacts more than {CONTACT_PITCH_UM} um apart{where}")

        # Metal1 over contacts
        bare = contacts.not_inside(self.metal1)
        if not bare.is_empty():
            first = next(bare.each()).bbox()
            self.fail(f"{name} has {bare.count()} of {contacts.count()} contacts without Metal1, "
                      f"first at {self.point(first)}")

        # Net label on that Metal1
        expected = self.nets[kind]
        for metal in self.metal1.overlapping(contacts).each():
            texts = sorted({label.string for label in self.labels
                            if metal.inside(db.Point(label.x, label.y))})
            if not texts:
                self.fail(f"{name} has no net label on its Metal1")
            elif expected and texts != [expected]:
                self.fail(f"{name} Metal1 is labelled {', '.join(texts)}, expected {expected}")

    def gap(self, ring, hole, grown, box):
        # Piece of uncontacted ring joining inner and outer edge
        hull = db.Polygon(list(ring.each_point_hull()))
        outer = db.Region(box) - db.Region(hull)
        inner = db.Region(hole)
        for piece in (db.Region(ring) - grown).merged().each():
            touch = db.Region(piece).sized(1)
            if touch.overlapping(inner).count() and touch.overlapping(outer).count():
                return f", gap near {self.point(piece.bbox())}"
        return ""


def check_file(path, nmos_body=None, pmos_well=None, cell_name=None, log=print):
    log(f"guard_ring: reading {path}")
    try:
        layout, cell = load(path, cell_name)
    except Failure as failure:
        log(str(failure))
        return [str(failure)]

    check = Check(layout, cell, nmos_body, pmos_well)
    if check.channels.is_empty():
        problem = f"FAIL {cell.name}: no MOS channel (GatPoly over Activ) in {path}"
        log(problem)
        return [problem]
    nmos_count, pmos_count = check.run()

    for problem in check.problems:
        log(problem)
    distance = "none" if check.largest is None else f"{check.largest:.3f} um"
    verdict = "FAIL" if check.problems else "PASS"
    log(f"guard_ring: {cell.name} {nmos_count} nmos channels, {pmos_count} pmos channels, "
        f"largest distance {distance}, {verdict}")
    return check.problems


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m bhips.checks.guard_ring",
        description="Prove that every high-voltage MOS channel lies inside a closed,\n"
                    "contacted tap ring tied to its body net.",
        epilog=RULES,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--nmos-body", metavar="NET", help="net label expected on p+ rings")
    parser.add_argument("--pmos-well", metavar="NET", help="net label expected on n+ rings")
    parser.add_argument("--cell", metavar="NAME", help="cell to check instead of the one top cell")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    arguments = parser.parse_args(argv)

    failed = 0
    for path in arguments.files:
        if check_file(path, arguments.nmos_body, arguments.pmos_well, arguments.cell):
            failed += 1
    print(f"guard_ring: {len(arguments.files) - failed} of {len(arguments.files)} files pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
