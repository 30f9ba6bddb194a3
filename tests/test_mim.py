# MIM budget check
import klayout.db as db
import pytest

from bhips.checks import mim


def layout_with(tmp_path, plates, name="probe.gds", layer=mim.MIM):
    """A one-cell layout with square MIM plates of the given sides in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    index = layout.layer(*layer)
    x = 0.0
    for side in plates:
        cell.shapes(index).insert(db.DBox(x, 0.0, x + side, side))
        x += side + 3.0
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def test_budget_at_and_just_past_the_total(tmp_path):
    print("mim: 31 units of 75 um pass, a 32nd unit's worth fails")
    units = layout_with(tmp_path, [75.0] * 31)
    lines, passed = mim.check(units)
    assert passed, lines
    assert "174375.0 um2" in lines[0]
    over = layout_with(tmp_path, [75.0] * 31, name="over.gds")
    lines, passed = mim.check(over, total_limit=174374.0)
    assert not passed


def test_total_just_over_the_kit_limit(tmp_path):
    # 31 units of 75 um and one of 20.8 um hold 174,807.6 um2
    path = layout_with(tmp_path, [75.0] * 31 + [20.8])
    lines, passed = mim.check(path)
    assert not passed, lines


@pytest.mark.parametrize("order", [(75.0, 75.005), (75.005, 75.0)])
def test_largest_device_in_either_order(tmp_path, order):
    path = layout_with(tmp_path, list(order))
    name, total, largest, count = mim.measure(path)
    assert count == 2
    assert largest == pytest.approx(75.005 ** 2, abs=1e-3)
    lines, passed = mim.check(path)
    assert not passed, lines


def test_missing_garbled_and_empty_fail(tmp_path):
    with pytest.raises(mim.Failure):
        mim.measure(str(tmp_path / "none.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout")
    with pytest.raises(mim.Failure):
        mim.measure(str(garbled))
    with pytest.raises(mim.Failure):
        mim.measure(layout_with(tmp_path, [10.0], name="metal.gds", layer=(8, 0)))
    assert mim.main([str(tmp_path / "none.gds")]) == 1
