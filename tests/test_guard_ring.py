# Guard ring check tests

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bhips.checks import guard_ring

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
THICKGATEOX = (44, 0)

RING_WIDTH = 0.6
CONTACT = 0.16


def dbu(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, name="bhips_test"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))

    def frame(self, layer, x0, y0, x1, y1, width):
        # Four legs of a rectangular ring, outside the given hole
        self.box(layer, x0 - width, y0 - width, x1 + width, y0)
        self.box(layer, x0 - width, y1, x1 + width, y1 + width)
        self.box(layer, x0 - width, y0, x0, y1)
        self.box(layer, x1, y0, x1 + width, y1)

    def label(self, text, x, y):
        index = self.layout.layer(*METAL1_TEXT)
        self.cell.shapes(index).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))

    def save(self, path):
        self.layout.write(str(path))
        return path


def device(drawing, cx, cy, fingers=3, width=5.0, length=0.5, kind="nmos", thick=True):
    # Fingers with 0.6 um source and drain strips, the middle finger on cx
    strip = 0.6
    total = fingers * length + (fingers + 1) * strip
    x0 = cx - total / 2
    drawing.box(ACTIV, x0, cy - width / 2, x0 + total, cy + width / 2)
    for finger in range(fingers):
        gate = x0 + strip + finger * (length + strip)
        drawing.box(GATPOLY, gate, cy - width / 2 - 0.3, gate + length, cy + width / 2 + 0.3)
    if thick:
        drawing.box(THICKGATEOX, x0 - 0.5, cy - width / 2 - 0.5, x0 + total + 0.5, cy + width / 2 + 0.5)
    if kind == "pmos":
        drawing.box(PSD, x0 - 0.2, cy - width / 2 - 0.2, x0 + total + 0.2, cy + width / 2 + 0.2)


def ring(drawing, x0, y0, x1, y1, tap="p+", net="VSS", pitch=0.5, gap=False, exact=False):
    # Tap ring around the hole (x0, y0)-(x1, y1) with contacts on its centre line
    half = RING_WIDTH / 2
    if gap:
        middle = (y0 + y1) / 2
        drawing.box(ACTIV, x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y0)
        drawing.box(ACTIV, x0 - RING_WIDTH, y1, x1 + RING_WIDTH, y1 + RING_WIDTH)
        drawing.box(ACTIV, x0 - RING_WIDTH, y0, x0, y1)
        drawing.box(ACTIV, x1, y0, x1 + RING_WIDTH, middle - 0.5)
        drawing.box(ACTIV, x1, middle + 0.5, x1 + RING_WIDTH, y1)
    else:
        drawing.frame(ACTIV, x0, y0, x1, y1, RING_WIDTH)
    implant = PSD if tap == "p+" else NSD
    drawing.frame(implant, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, RING_WIDTH + 0.2)
    drawing.frame(METAL1, x0, y0, x1, y1, RING_WIDTH)

    # Contacts, exact pitch or the even spacing at most pitch on the 5 nm grid
    left, bottom, right, top = x0 - half, y0 - half, x1 + half, y1 + half
    centres = set()
    for start, end in (((left, bottom), (right, bottom)), ((right, bottom), (right, top)),
                       ((right, top), (left, top)), ((left, top), (left, bottom))):
        length = math.hypot(end[0] - start[0], end[1] - start[1])
        steps = round(length / pitch) if exact else math.ceil(length / pitch - 1e-9)
        for step in range(steps + 1):
            fraction = step / steps
            x = start[0] + (end[0] - start[0]) * fraction
            y = start[1] + (end[1] - start[1]) * fraction
            centres.add((round(x / 0.005) * 5, round(y / 0.005) * 5))
    index = drawing.layout.layer(*CONT)
    size = dbu(CONTACT / 2)
    for x, y in centres:
        drawing.cell.shapes(index).insert(db.Box(x - size, y - size, x + size, y + size))

    if net:
        drawing.label(net, (x0 + x1) / 2, y0 - half)


def run_check(path, *options):
    # Library call with the progress lines kept
    lines = []

    def log(line):
        print(line)
        lines.append(line)

    nmos_body = pmos_well = None
    for option, value in zip(options[::2], options[1::2]):
        if option == "--nmos-body":
            nmos_body = value
        elif option == "--pmos-well":
            pmos_well = value
    problems = guard_ring.check_file(str(path), nmos_body, pmos_well, log=log)
    return problems, lines


def run_cli(*arguments):
    print("running guard_ring", " ".join(str(argument) for argument in arguments))
    result = subprocess.run([sys.executable, "-m", "bhips.checks.guard_ring", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def largest(lines):
    found = [re.search(r"largest distance ([0-9.]+) um", line) for line in lines]
    return [float(match.group(1)) for match in found if match][-1]


def good_nmos(path, hole=(0.0, 0.0, 12.0, 16.0), **options):
    drawing = Drawing("bhips_nsw")
    x0, y0, x1, y1 = hole
    device(drawing, (x0 + x1) / 2, (y0 + y1) / 2)
    ring(drawing, x0, y0, x1, y1, **options)
    return drawing.save(path)


# Passing cases
def test_good_nmos_passes(tmp_path):
    problems, lines = run_check(good_nmos(tmp_path / "nmos.gds"), "--nmos-body", "VSS")
    assert problems == []
    assert largest(lines) == 6.0
    assert lines[-1].endswith("PASS")


def test_good_nmos_cli_passes(tmp_path):
    path = good_nmos(tmp_path / "nmos.gds")
    result = run_cli("--nmos-body", "VSS", path)
    assert result.returncode == 0
    assert "bhips_nsw 3 nmos channels, 0 pmos channels, largest distance 6.000 um, PASS" in result.stdout


def test_good_pmos_passes(tmp_path):
    drawing = Drawing("bhips_psw")
    drawing.box(NWELL, -2.0, -2.0, 14.0, 18.0)
    device(drawing, 6.0, 8.0, kind="pmos")
    ring(drawing, 0.0, 0.0, 12.0, 16.0, tap="n+", net="VDD")
    problems, lines = run_check(drawing.save(tmp_path / "pmos.gds"), "--pmos-well", "VDD")
    assert problems == []
    assert "3 pmos channels" in lines[-1]


def test_isolated_nmos_passes(tmp_path):
    # p+ ring in the hole of an n+ NWell ring over nBuLay
    drawing = Drawing("bhips_nsw")
    drawing.box(NBULAY, -8.0, -8.0, 20.0, 24.0)
    drawing.frame(NWELL, -3.0, -3.0, 15.0, 19.0, 3.0)
    ring(drawing, -4.8, -4.8, 16.8, 20.8, tap="n+", net="VDD")
    device(drawing, 6.0, 8.0)
    ring(drawing, 0.0, 0.0, 12.0, 16.0)
    problems, _ = run_check(drawing.save(tmp_path / "isolated.gds"), "--nmos-body", "VSS")
    assert problems == []


# Ring shape
def test_ring_with_gap_fails(tmp_path):
    problems, _ = run_check(good_nmos(tmp_path / "gap.gds", gap=True), "--nmos-body", "VSS")
    assert problems
    assert all("has no closed p+ guard ring" in problem for problem in problems)


@pytest.mark.parametrize("width, passes", [(40.0, True), (40.01, False)])
def test_distance_limit(tmp_path, width, passes):
    # Middle finger on the hole's centre line, so the largest distance is half the width
    drawing = Drawing("bhips_nsw")
    device(drawing, width / 2, 25.0, width=10.0)
    ring(drawing, 0.0, 0.0, width, 50.0)
    problems, lines = run_check(drawing.save(tmp_path / "far.gds"), "--nmos-body", "VSS")
    assert largest(lines) == pytest.approx(width / 2, abs=1e-9)
    if passes:
        assert problems == []
    else:
        assert problems
        assert "reaches 20.005 um from the p+ guard ring" in problems[0]


@pytest.mark.parametrize("pitch, passes", [(1.0, True), (1.005, False)])
def test_contact_pitch_limit(tmp_path, pitch, passes):
    # Centre line sides of 8 and 12 pitches, contacts exactly one pitch apart
    drawing = Drawing("bhips_nsw")
    half = RING_WIDTH / 2
    x1, y1 = 8 * pitch - half, 12 * pitch - half
    device(drawing, round((half + x1) / 2 / 0.005) * 0.005, round((half + y1) / 2 / 0.005) * 0.005)
    ring(drawing, half, half, x1, y1, pitch=pitch, exact=True)
    problems, _ = run_check(drawing.save(tmp_path / "pitch.gds"), "--nmos-body", "VSS")
    if passes:
        assert problems == []
    else:
        assert len(problems) == 1
        assert "has contacts more than 1.0 um apart" in problems[0]


# Ring type and net
@pytest.mark.parametrize("well", [False, True])
def test_wrong_implant_fails(tmp_path, well):
    # n+ ring around an NMOS, with or without NWell under it
    drawing = Drawing("bhips_nsw")
    device(drawing, 6.0, 8.0)
    ring(drawing, 0.0, 0.0, 12.0, 16.0, tap="n+")
    if well:
        drawing.frame(NWELL, 0.3, 0.3, 11.7, 15.7, 1.2)
    problems, _ = run_check(drawing.save(tmp_path / "implant.gds"), "--nmos-body", "VSS")
    assert len(problems) == 3
    assert all("has no closed p+ guard ring" in problem for problem in problems)


def test_pmos_ring_in_another_well_fails(tmp_path):
    # n+ ring on a separate NWell around the PMOS's own NWell island
    drawing = Drawing("bhips_psw")
    drawing.frame(NWELL, -0.5, -0.5, 12.5, 16.5, 1.5)
    drawing.box(NWELL, 2.0, 2.0, 10.0, 14.0)
    device(drawing, 6.0, 8.0, kind="pmos")
    ring(drawing, 0.0, 0.0, 12.0, 16.0, tap="n+", net="VDD")
    problems, _ = run_check(drawing.save(tmp_path / "wells.gds"), "--pmos-well", "VDD")
    assert len(problems) == 3
    assert all("pmos channel" in problem and "has no closed n+ guard ring" in problem
               for problem in problems)


def test_wrong_net_fails(tmp_path):
    problems, _ = run_check(good_nmos(tmp_path / "net.gds", net="VDD"), "--nmos-body", "VSS")
    assert problems == ["FAIL bhips_nsw: p+ guard ring at (-0.600, -0.600)-(12.600, 16.600) um "
                        "Metal1 is labelled VDD, expected VSS"]


def test_missing_label_fails(tmp_path):
    problems, _ = run_check(good_nmos(tmp_path / "label.gds", net=None))
    assert len(problems) == 1
    assert "has no net label" in problems[0]


# Devices
def test_thin_oxide_cannot_be_classified(tmp_path):
    drawing = Drawing("bhips_nsw")
    device(drawing, 6.0, 8.0, thick=False)
    ring(drawing, 0.0, 0.0, 12.0, 16.0)
    problems, _ = run_check(drawing.save(tmp_path / "thin.gds"), "--nmos-body", "VSS")
    assert len(problems) == 3
    assert all("cannot be classified: thin gate oxide" in problem for problem in problems)
    assert "channel at (6.000, 8.000) um" in "".join(problems)


@pytest.mark.parametrize("kind, well, reason", [
    ("nmos", True, "n-type channel inside NWell"),
    ("pmos", False, "p-type channel outside NWell"),
    ("nmos", "part", "partly inside NWell"),
])
def test_unclassifiable_device_fails(tmp_path, kind, well, reason):
    drawing = Drawing("bhips_nsw")
    if well:
        right = 6.0 if well == "part" else 10.0
        drawing.box(NWELL, 2.0, 2.0, right, 14.0)
    device(drawing, 6.0, 8.0, kind=kind)
    ring(drawing, 0.0, 0.0, 12.0, 16.0)
    problems, _ = run_check(drawing.save(tmp_path / "odd.gds"), "--nmos-body", "VSS")
    assert problems
    assert f"channel at (6.000, 8.000) um cannot be classified: {reason}" in "\n".join(problems)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_largest_of_two_devices(tmp_path, order):
    # Holes 20 and 30 um wide, 40 um tall: distances 10 and 15 um
    widths = [20.0, 30.0] if order == "near first" else [30.0, 20.0]
    drawing = Drawing("bhips_nsw")
    x0 = 0.0
    for width in widths:
        device(drawing, x0 + width / 2, 20.0, width=10.0)
        ring(drawing, x0, 0.0, x0 + width, 40.0)
        x0 += width + 5.0
    problems, lines = run_check(drawing.save(tmp_path / "two.gds"), "--nmos-body", "VSS")
    assert problems == []
    assert largest(lines) == 15.0


# Inputs
def test_missing_file_fails(tmp_path):
    result = run_cli(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "FAIL" in result.stdout and "no such file" in result.stdout


@pytest.mark.parametrize("source", ["committed", "random"])
def test_garbled_file_fails(tmp_path, source):
    if source == "committed":
        path = CASES / "garbled.gds"
    else:
        path = tmp_path / "random.gds"
        path.write_bytes(os.urandom(512))
    result = run_cli("--nmos-body", "VSS", path)
    assert result.returncode != 0
    assert "cannot read as GDS" in result.stdout


def test_no_channel_fails(tmp_path):
    drawing = Drawing("bhips_nsw")
    ring(drawing, 0.0, 0.0, 12.0, 16.0)
    path = drawing.save(tmp_path / "empty_ring.gds")
    problems, _ = run_check(path, "--nmos-body", "VSS")
    assert len(problems) == 1 and "no MOS channel" in problems[0]
    assert run_cli(path).returncode != 0


def test_empty_layout_fails(tmp_path):
    problems, _ = run_check(Drawing().save(tmp_path / "empty.gds"))
    assert len(problems) == 1 and "empty layout" in problems[0]


def test_one_bad_file_fails_the_run(tmp_path):
    good = good_nmos(tmp_path / "good.gds")
    result = run_cli("--nmos-body", "VSS", good, tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "1 of 2 files pass" in result.stdout
