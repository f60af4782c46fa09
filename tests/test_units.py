import klayout.db as db
import pytest

from liroot.layout.units import UnitError, centroid, read_units, rows


def draw(path, places):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    unit = layout.create_cell("unit")
    unit.shapes(layout.layer(66, 20)).insert(db.Box(0, 0, 1000, 2000))
    for name, x, y in places:
        instance = top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, y)))
        instance.set_property(61, name)
    layout.write(str(path))
    return path


def test_units_and_centroid(tmp_path):
    gds = draw(tmp_path / "a.gds", [("DUMMY_0", 0, 0), ("A_0", 2000, 0), ("B_0", 4000, 0),
                                    ("B_1", 6000, 0), ("A_1", 8000, 0), ("DUMMY_1", 10000, 0), ("x", 0, 5000)])
    units = read_units(gds, "top")
    assert [unit.name for unit in units] == ["A_0", "A_1", "B_0", "B_1", "DUMMY_0", "DUMMY_1"]
    # A at 2.5 and 8.5 um, B at 4.5 and 6.5 um: both centroids at x = 5.5 um, y = 1 um
    a = [unit for unit in units if unit.device == "A"]
    b = [unit for unit in units if unit.device == "B"]
    assert centroid(a) == pytest.approx((5.5, 1.0))
    assert centroid(b) == pytest.approx((5.5, 1.0))
    assert [[unit.name for unit in row] for row in rows(units)] == [
        ["DUMMY_0", "A_0", "B_0", "B_1", "A_1", "DUMMY_1"]]


def test_bad_inputs(tmp_path):
    with pytest.raises(UnitError, match="no such file"):
        read_units(tmp_path / "absent.gds", "top")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(UnitError, match="unreadable"):
        read_units(garbled, "top")
    gds = draw(tmp_path / "a.gds", [("A_0", 0, 0)])
    with pytest.raises(UnitError, match="no cell"):
        read_units(gds, "other")
    with pytest.raises(UnitError, match="no units"):
        centroid([])


@pytest.mark.parametrize("row_y", [0, 3825, 4300, 4305])
@pytest.mark.parametrize("offset, splits", [(9, False), (-9, False), (10, False), (11, True), (-11, True)])
def test_row_limit_does_not_depend_on_the_grid(tmp_path, row_y, offset, splits):
    gds = draw(tmp_path / "a.gds", [("A_0", 0, row_y), ("A_1", 2000, row_y + offset), ("A_2", 4000, row_y)])
    found = rows(read_units(gds, "top"))
    assert len(found) == (2 if splits else 1)
