import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from liroot.build import write_cell
from liroot.layout import pair
from liroot.layout.magic import Cell, LayoutError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Both sample cells through Magic: cell name -> (gds path, expectation)."""
    build = tmp_path_factory.mktemp("pair")
    cells = {}
    for name, sample_function in pair.SAMPLES.items():
        cell = Cell(name)
        sample = sample_function(cell)
        cells[name] = (str(write_cell(build, cell, sample)), sample.checks["pair"])
    return cells


def edit(source, target, cell_name, change):
    """Copy of a GDS with change(instances by unit name) applied to the top cell's instances."""
    layout = db.Layout()
    layout.read(source)
    top = layout.cell(cell_name)
    instances = {str(instance.property(61)): instance for instance in top.each_inst()}
    change(layout, instances)
    layout.write(str(target))
    return str(target)


def move(name, dx_um, dy_um=0.0):
    def change(layout, instances):
        instance = instances[name]
        instance.transform(db.Trans(round(dx_um / layout.dbu), round(dy_um / layout.dbu)))
    return change


def swap(first, second):
    def change(layout, instances):
        a, b = instances[first], instances[second]
        ta, tb = a.trans, b.trans
        a.trans, b.trans = tb, ta
    return change


def delete(name):
    def change(layout, instances):
        instances[name].delete()
    return change


def fails_with(problems, text):
    return any(text in problem for problem in problems)


# built samples

@pytest.mark.parametrize("name", ["pair_xq", "pair_abba"])
def test_sample_passes(built, name):
    gds, expected = built[name]
    centroids, problems = pair.inspect_pair(gds, name, expected)
    assert problems == []
    assert centroids["A"] == pytest.approx(centroids["B"], abs=1e-6)


def test_cross_quad_centroid_by_hand(built):
    gds, expected = built["pair_xq"]
    centroids, _ = pair.inspect_pair(gds, "pair_xq", expected)
    # pfet 4/2 units are 2.94 um wide (l + 0.94) and 5.0 um high (w + 1.0), 0.6 um apart.
    # The outline starts 0.6 um of n-well before the ring, and the ring is 0.9 um clear of the units
    # and of the bottom gate channel (3 tracks of 0.48 um at 0.8 um pitch, then 0.4 um to the row).
    # A sits in column 2 of the bottom row and column 1 of the top one.
    pitch = 2.94 + 0.6
    first_dummy_x = 0.6 + 0.9 + 2.94 / 2
    x = first_dummy_x + 1.5 * pitch                    # 8.28 um
    bottom_row = 0.6 + 0.9 + (0.48 + 2 * 0.8) + 0.4    # 3.98 um
    # drain channel over the bottom row: 0.4 um, 4 tracks (2.88 um), 0.32 um of m3 spacing,
    # then the top row's gate channel of 2.48 um
    top_row = bottom_row + 5.0 + 0.4 + 2.88 + 0.32 + 2.48
    y = (bottom_row + top_row) / 2 + 2.5               # 12.02 um
    assert centroids["A"] == pytest.approx((x, y), abs=0.006)
    assert (x, y) == pytest.approx((8.28, 12.02))


@pytest.mark.parametrize("name, change, texts", [
    ("pair_xq", delete("DUMMY_1"), ["row 0 has no dummy at the right end", "units of DUMMY: 3, expected 4"]),
    ("pair_abba", delete("DUMMY_0"), ["row 0 has no dummy at the left end"]),
    ("pair_xq", swap("A_0", "B_0"), ["row 0 is DUMMY A B DUMMY", "centroids of A"]),
    ("pair_abba", swap("A_1", "B_1"), ["row 0 is DUMMY A B A B DUMMY", "centroids of A"]),
    ("pair_abba", move("A_1", 1.0), ["centroids of A"]),
    ("pair_xq", move("B_1", -0.2), ["centroids of A"]),
    ("pair_xq", delete("B_1"), ["units of B: 1, expected 2", "row 1 is DUMMY A DUMMY"]),
], ids=["dummy gone", "left dummy gone", "swapped", "swapped abba", "moved", "moved left", "unit missing"])
def test_broken_layout_fails(built, tmp_path, name, change, texts):
    gds, expected = built[name]
    broken = edit(gds, tmp_path / f"{name}.gds", name, change)
    problems = pair.check_layout(broken, name, expected)
    for text in texts:
        assert fails_with(problems, text), problems


# A_0 (bottom row) or B_1 (top row) moved by d in y moves its device's centroid from 12.02 um
# (see the hand figure above) by d / 2: 0.049 um for 0.098 um and 0.051 um for 0.102 um.
# A unit moved by more than 0.01 um also leaves its row, and the row check reports a third row.
@pytest.mark.parametrize("name, moved, other", [("A_0", "A", "B"), ("B_1", "B", "A")])
@pytest.mark.parametrize("shift, passes", [(0.098, True), (-0.098, True), (0.102, False), (-0.102, False)])
def test_centroid_tolerance_in_y(built, tmp_path, name, moved, other, shift, passes):
    gds, expected = built["pair_xq"]
    broken = edit(gds, tmp_path / "pair_xq.gds", "pair_xq", move(name, 0, shift))
    centroids, problems = pair.inspect_pair(broken, "pair_xq", expected)
    assert centroids[moved][1] - centroids[other][1] == pytest.approx(shift / 2, abs=1e-6)
    assert fails_with(problems, "centroids of A") != passes, problems
    if not passes:
        assert fails_with(problems, f"{moved} (8.280, {12.02 + shift / 2:.3f})"), problems
    assert fails_with(problems, "3 rows of units, expected 2"), problems


def test_units_of_another_size_fail(built, tmp_path):
    gds, expected = built["pair_abba"]

    def shrink(layout, instances):
        small = layout.create_cell("small_dummy")
        small.shapes(layout.layer(66, 20)).insert(db.Box(0, 0, 1000, 1000))
        instances["DUMMY_1"].cell_index = small.cell_index()
    broken = edit(gds, tmp_path / "size.gds", "pair_abba", shrink)
    assert fails_with(pair.check_layout(broken, "pair_abba", expected), "units differ in size")


# centroid limit, on a drawn cross-quad of 1 x 2 um units at 1.5 um pitch

def cross_quad(path, shift_name, shift_um):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("xq")
    unit = layout.create_cell("unit")
    unit.shapes(layout.layer(66, 20)).insert(db.Box(0, 0, 1000, 2000))
    rows = [["DUMMY_0", "B_0", "A_0", "DUMMY_1"], ["DUMMY_2", "A_1", "B_1", "DUMMY_3"]]
    for r, row in enumerate(rows):
        for column, name in enumerate(row):
            x = column * 1.5 + (shift_um if name == shift_name else 0)
            instance = top.insert(db.CellInstArray(unit.cell_index(), db.Trans(round(x * 1000), r * 3000)))
            instance.set_property(61, name)
    layout.write(str(path))
    return str(path)


XQ = {"rows": [["DUMMY", "B", "A", "DUMMY"], ["DUMMY", "A", "B", "DUMMY"]],
      "units": {"A": 2, "B": 2, "DUMMY": 4}, "tolerance_um": 0.05}


def test_drawn_cross_quad_by_hand(tmp_path):
    centroids, problems = pair.inspect_pair(cross_quad(tmp_path / "xq.gds", None, 0), "xq", XQ)
    # A at columns 2 and 1 (centres 3.5 and 2.0 um), rows at 1 and 4 um: (2.75, 2.5) um
    assert problems == []
    assert centroids["A"] == pytest.approx((2.75, 2.5))
    assert centroids["B"] == pytest.approx((2.75, 2.5))


# one of two units moved by d moves its centroid by d/2
@pytest.mark.parametrize("name", ["A_0", "B_1"])
@pytest.mark.parametrize("shift, passes", [(0.098, True), (-0.098, True), (0.102, False), (-0.102, False)])
def test_centroid_tolerance(tmp_path, name, shift, passes):
    problems = pair.check_layout(cross_quad(tmp_path / "xq.gds", name, shift), "xq", XQ)
    assert (problems == []) == passes, problems


# bad inputs

def test_missing_gds_fails(tmp_path):
    assert fails_with(pair.check_layout(str(tmp_path / "absent.gds"), "pair_xq", XQ), "no such file")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage, not a stream file\n")
    assert fails_with(pair.check_layout(str(garbled), "pair_xq", XQ), "unreadable")


def test_wrong_cell_fails(tmp_path):
    gds = cross_quad(tmp_path / "xq.gds", None, 0)
    assert fails_with(pair.check_layout(gds, "nocell", XQ), "no cell nocell")


def test_cell_without_units_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("xq")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "empty.gds"))
    assert fails_with(pair.check_layout(str(tmp_path / "empty.gds"), "xq", XQ), "no units")


@pytest.mark.parametrize("expected", [
    {},
    {"rows": [], "units": {"A": 2, "B": 2, "DUMMY": 4}},
    {"rows": XQ["rows"], "units": {"A": 2, "DUMMY": 4}},
    {"rows": XQ["rows"], "units": XQ["units"], "tolerance_um": 0},
    None,
])
def test_bad_expectation_fails(tmp_path, expected):
    gds = cross_quad(tmp_path / "xq.gds", None, 0)
    assert pair.check_layout(gds, "xq", expected) != []


@pytest.mark.parametrize("arguments, message", [
    (("pfet_g5v0d10v5", 4, 2, 3, "ABBA"), "cannot centre 3"),
    (("nfet_g5v0d10v5", 4, 2, 1, "cross-quad"), "cannot centre 1"),
    (("nfet_g5v0d10v5", 4, 2, 0, "ABBA"), "at least 1"),
    (("nfet_g5v0d10v5", 4, 2, True, "ABBA"), "whole number"),
    (("nfet_g5v0d10v5", 4, 2, 2, "ABAB"), "unknown order"),
    (("nfet_nokit", 4, 2, 2, "ABBA"), "unknown pair device"),
    (("pfet_g5v0d10v5", 4, 0.3, 2, "ABBA"), "under the kit's minimum"),
    (("pfet_g5v0d10v5", 4.002, 2, 2, "ABBA"), "off the 5 nm grid"),
])
def test_bad_parameters(arguments, message):
    cell = Cell("bad")
    with pytest.raises(LayoutError, match=message):
        pair.draw(cell, *arguments)
    assert cell.lines == []


@pytest.mark.parametrize("options, message", [
    ({"shared_source": "yes"}, "shared_source"),
    ({"names": ("A", "A")}, "device names"),
    ({"names": ("A", "DUMMY")}, "device names"),
])
def test_bad_options(options, message):
    cell = Cell("bad")
    with pytest.raises(LayoutError, match=message):
        pair.draw(cell, "nfet_g5v0d10v5", 4, 2, 2, "ABBA", **options)
    assert cell.lines == []


def test_second_pair_in_one_cell():
    cell = Cell("two")
    pair.draw(cell, "nfet_g5v0d10v5", 4, 2, 2, "ABBA")
    lines = len(cell.lines)
    with pytest.raises(LayoutError, match="already holds A_0"):
        pair.draw(cell, "nfet_g5v0d10v5", 4, 2, 2, "ABBA", x=40)
    assert len(cell.lines) == lines
    second = pair.draw(cell, "nfet_g5v0d10v5", 4, 2, 2, "ABBA", x=40, names=("C", "D"), shared_source=False)
    assert sorted(name for name in cell.devices if name.startswith("DUMMY")) == [f"DUMMY_{i}" for i in range(4)]
    assert {"DC", "DD", "GC", "GD", "SC", "SD", "VSS"} == set(second.pins)
    assert second.outline.x0 == 40000


def test_command_line(built):
    gds, _ = built["pair_xq"]
    manifest = Path(gds).with_suffix(".json")
    assert json.loads(manifest.read_text())["checks"]["pair"]["units"]["DUMMY"] == 4
    result = subprocess.run([sys.executable, "-m", "liroot.layout.check", str(manifest.parents[1]), "--cell", "pair_xq"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "centroid A: (8.280, 12.020) um" in result.stdout
