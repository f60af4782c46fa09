import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from liroot.build import write_cell
from liroot.layout import mimcap
from liroot.layout.magic import Cell, LayoutError
from liroot.layout.units import INSTANCE_NAME

ROOT = Path(__file__).resolve().parents[1]
CELL = "mim_2x2"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("mimcap")
    cell = Cell(CELL)
    sample = mimcap.SAMPLES[CELL](cell)
    gds = write_cell(build, cell, sample)
    return gds, sample.checks["mimcap"]


def edited(gds, folder, edit):
    """Copy of the GDS after edit(instances by name) has changed the top cell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    instances = {instance.property(INSTANCE_NAME): instance for instance in top.each_inst()}
    edit(instances)
    path = folder / "edited.gds"
    layout.write(str(path))
    return str(path)


def move(instances, name, dx, dy=0.0):
    instance = instances[name]
    instance.transform(db.DTrans(dx, dy))


def swap(instances, first, second):
    a, b = instances[first].bbox().center(), instances[second].bbox().center()
    instances[first].transform(db.Trans(b - a))
    instances[second].transform(db.Trans(a - b))


def fails_with(problems, text):
    return any(text in problem for problem in problems)


# built sample

def test_sample_passes(built):
    gds, expected = built
    assert mimcap.check_layout(str(gds), CELL, expected) == []


def test_centroid_by_hand(built):
    gds, expected = built
    centroids, problems = mimcap.inspect_array(str(gds), CELL, expected)
    # A unit's box is the 5 um plate with 0.2 um of metal 3 on the left, top and bottom and
    # 0.2 + 1.2 + 0.16 + 0.1 um on the right for the bottom contact: 6.86 by 5.4 um.
    # Gaps are 2.2 um (two 0.4 um buses at 0.8 um pitch, 0.5 um clear each side) and 3.8 um
    # (two tracks, 1.3 um clear each side), so the pitch is 9.06 by 9.2 um. The rail (0.8 um)
    # and its gap (1.4 um) put the grid 2.2 um in from the outline at (0, 0).
    # A sits at grid (1, 1) and (2, 2): x = 2.2 + 9.06 + 3.43 = 14.69 and 23.75 um,
    # y = 2.2 + 9.2 + 2.7 = 14.1 and 23.3 um, so its centroid is (19.22, 18.7) um.
    assert problems == []
    assert centroids["A"] == pytest.approx((19.22, 18.7), abs=1e-6)
    assert centroids["B"] == pytest.approx((19.22, 18.7), abs=1e-6)


def test_report(built):
    gds, _ = built
    result = subprocess.run([sys.executable, "-m", "liroot.layout.check", str(Path(gds).parents[1]), "--cell", CELL],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"{CELL}: centroid A: (19.220, 18.700) um" in result.stdout


# edited layouts

def test_dummy_removed_fails(built, tmp_path):
    gds, expected = built
    path = edited(gds, tmp_path, lambda instances: instances["DUMMY_5"].delete())
    assert fails_with(mimcap.check_layout(path, CELL, expected), "is empty")


def test_unit_missing_fails(built, tmp_path):
    gds, expected = built
    path = edited(gds, tmp_path, lambda instances: instances["A_1"].delete())
    assert fails_with(mimcap.check_layout(path, CELL, expected), "device A has 1 units, expected 2")


def test_units_out_of_order_fail(built, tmp_path):
    gds, expected = built
    path = edited(gds, tmp_path, lambda instances: swap(instances, "A_1", "B_1"))
    # A then fills the left core column and B the right one, one pitch (9.06 um) apart
    assert fails_with(mimcap.check_layout(path, CELL, expected), "A and B are 9.060 um apart")


def test_unit_in_ring_fails(built, tmp_path):
    gds, expected = built
    path = edited(gds, tmp_path, lambda instances: swap(instances, "A_0", "DUMMY_0"))
    assert fails_with(mimcap.check_layout(path, CELL, expected), "stands in the dummy ring")


@pytest.mark.parametrize("dx, passes", [(0.09, True), (0.11, False)])
def test_centroid_limit(built, tmp_path, dx, passes):
    # one of two units moved by dx moves its device's centroid by dx / 2 against 0.05 um
    gds, expected = built
    path = edited(gds, tmp_path, lambda instances: move(instances, "A_0", dx))
    problems = mimcap.check_layout(path, CELL, expected)
    if passes:
        assert problems == []
    else:
        assert problems == [f"{CELL}: centroids of A and B are 0.055 um apart, more than 0.05 um"]


@pytest.mark.parametrize("dy, passes", [(0.09, True), (0.11, False), (-0.09, True), (-0.11, False)])
def test_centroid_limit_in_y(built, tmp_path, dy, passes):
    # A_0 at y = 14.1 um moved by dy puts A's centroid at 18.7 + dy / 2 um while B's stays at 18.7 um,
    # so the distance is 0.045 or 0.055 um against 0.05 um. The rows stay within their 1 um snap.
    gds, expected = built
    path = edited(gds, tmp_path, lambda instances: move(instances, "A_0", 0, dy))
    centroids, problems = mimcap.inspect_array(path, CELL, expected)
    assert centroids["A"] == pytest.approx((19.22, 18.7 + dy / 2), abs=1e-6)
    assert centroids["B"] == pytest.approx((19.22, 18.7), abs=1e-6)
    if passes:
        assert problems == []
    else:
        assert problems == [f"{CELL}: centroids of A and B are 0.055 um apart, more than 0.05 um"]


# bad inputs

def test_missing_gds_fails(built, tmp_path):
    _, expected = built
    assert fails_with(mimcap.check_layout(str(tmp_path / "absent.gds"), CELL, expected), "no such file")


def test_garbled_gds_fails(built, tmp_path):
    _, expected = built
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    assert fails_with(mimcap.check_layout(str(path), CELL, expected), "unreadable")


def test_missing_cell_fails(built):
    gds, expected = built
    assert fails_with(mimcap.check_layout(str(gds), "nocell", expected), "no cell nocell")


def test_no_units_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell(CELL)
    top.shapes(layout.layer(70, 20)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    expected = {"units": {"A": 1}, "grid": [1, 1], "dummy_ring": False, "common_centroid": False}
    assert fails_with(mimcap.check_layout(str(path), CELL, expected), "no units")


@pytest.mark.parametrize("expected", [None, {}, {"units": {"A": 2}, "grid": [4], "dummy_ring": True,
                                                  "common_centroid": True}])
def test_bad_expectation_fails(built, expected):
    gds, _ = built
    assert fails_with(mimcap.check_layout(str(gds), CELL, expected), "bad expectation")


@pytest.mark.parametrize("units, w, l, options, message", [
    ({}, 5, 5, {}, "dictionary of device names"),
    ({"A": 0}, 5, 5, {}, "at least 1"),
    ({"A": 2, "DUMMY": 2}, 5, 5, {}, "bad device name"),
    ({"A": 2}, 1.99, 5, {}, "under the kit's minimum"),
    ({"A": 2}, 5, 30.01, {}, "over the generator's maximum"),
    ({"A": 2}, 5.005, 5, {}, "multiple of 10 nm"),
    ({"A": 1, "B": 3}, 5, 5, {}, "at most one device may have an odd count"),
    ({"A": 2, "B": 4}, 5, 5, {"columns": 4}, "do not divide"),
])
def test_bad_parameters(units, w, l, options, message):
    cell = Cell("bad")
    with pytest.raises(LayoutError, match=message):
        mimcap.draw(cell, 0, 0, w, l, units, **options)
    assert cell.lines == []


def test_odd_counts_without_centroid():
    grid = mimcap.assign({"A": 1, "B": 3}, 1, 4, common_centroid=False)
    assert grid == [["A", "B", "B", "B"]]


def test_one_odd_count_takes_the_centre():
    grid = mimcap.assign({"A": 1, "B": 4, "C": 4}, 3, 3, common_centroid=True)
    assert grid[1][1] == "A"
    for name in "BC":
        places = [(r, c) for r in range(3) for c in range(3) if grid[r][c] == name]
        assert len(places) == 4
        assert sum(r for r, _ in places) == 4 and sum(c for _, c in places) == 4


@pytest.mark.xfail(strict=True, reason="known miss: only point-symmetric placements are drawn, "
                                       "so a Latin square of three devices is refused")
def test_latin_square():
    mimcap.assign({"A": 3, "B": 3, "C": 3}, 3, 3, common_centroid=True)
