import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from liroot.build import write_cell
from liroot.layout import mirror
from liroot.layout.magic import Cell, LayoutError
from liroot.layout.units import INSTANCE_NAME

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("mirror")
    for name, draw in mirror.SAMPLES.items():
        cell = Cell(name)
        write_cell(build, cell, draw(cell))
    return build


def manifest(built, name):
    return json.loads((built / "gds" / f"{name}.json").read_text())


def edit(built, tmp_path, name, change):
    """Copy of a built sample with change(layout, instances by name) applied."""
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    top = layout.cell(name)
    instances = {instance.property(INSTANCE_NAME): instance for instance in top.each_inst()}
    change(layout, instances)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


def problems_of(built, tmp_path, name, change):
    path = edit(built, tmp_path, name, change)
    return mirror.check_layout(path, name, manifest(built, name)["checks"]["mirror"])


def move(unit, dx_um, dy_um=0.0):
    def change(layout, instances):
        instances[unit].transform(db.Trans(round(dx_um / layout.dbu), round(dy_um / layout.dbu)))
    return change


def says(problems, text):
    return any(text in problem for problem in problems)


# built samples

@pytest.mark.parametrize("name", ["mirror_n14", "mirror_p14c"])
def test_samples_pass(built, name):
    gds = str(built / "gds" / f"{name}.gds")
    assert mirror.check_layout(gds, name, manifest(built, name)["checks"]["mirror"]) == []


def test_centroid_by_hand(built):
    # nfet w = 3, l = 4: outline 4.58 um wide, units at a 5.78 um pitch, the ring's outer edge
    # 0.9 + 0.185 um left of the first dummy, the instance box centred on the outline.
    # Column c (dummy at 0, then OUT OUT REF OUT OUT) is centred at 1.085 + 2.29 + 5.78 c.
    # REF at c = 3 gives 20.715 um, OUT at 1, 2, 4, 5 gives (9.155 + 14.935 + 26.495 + 32.275) / 4 = 20.715 um.
    # In y the bar region puts the row 1.885 um up and the box centre 1.94 um above that: 3.825 um.
    gds = str(built / "gds" / "mirror_n14.gds")
    centroids, problems = mirror.inspect_layout(gds, "mirror_n14", manifest(built, "mirror_n14")["checks"]["mirror"])
    assert problems == []
    assert centroids["REF"] == pytest.approx((20.715, 3.825), abs=1e-6)
    assert centroids["OUT"] == pytest.approx((20.715, 3.825), abs=1e-6)


def test_moved_unit_shifts_centroid_by_a_quarter(built, tmp_path):
    # one of four OUT units 1 um right moves OUT's centroid by 0.25 um
    problems = problems_of(built, tmp_path, "mirror_n14", move("OUT_0", 1.0))
    assert says(problems, "centroid of OUT at (20.965, 3.825) um")
    assert says(problems, "by (+0.250, +0.000)")


@pytest.mark.parametrize("shift, passes", [(0.19, True), (0.21, False), (-0.19, True), (-0.21, False)])
def test_centroid_tolerance(built, tmp_path, shift, passes):
    # a quarter of the shift against 0.05 um
    problems = problems_of(built, tmp_path, "mirror_n14", move("OUT_1", shift))
    assert (problems == []) == passes, problems


@pytest.mark.parametrize("unit, device, reference, row_y, other", [("OUT_1", "OUT", "REF", 4.3, "COUT"),
                                                                    ("COUT_2", "COUT", "CREF", 10.35, "OUT")])
@pytest.mark.parametrize("shift, passes", [(0.196, True), (0.204, False), (-0.196, True), (-0.204, False)])
def test_centroid_tolerance_in_y(built, tmp_path, unit, device, reference, row_y, other, shift, passes):
    # pfet w = 3 units are 4.0 um high (w + 1.0), so a box centre is 2.0 um above its row. The n-well
    # reaches 0.6 um below the ring's centre line and the first bar's lower edge is 0.9 um above it,
    # so the bar's centre is 0.6 + 0.9 + 0.15 = 1.65 um up the outline and the mirror row 0.65 um
    # higher: 2.3 um, centres at 4.3 um. The cascode row adds the unit, 0.7 um to the rail track,
    # 0.7 um to the VB bar and 0.65 um to the row: 8.35 um, centres at 10.35 um.
    # One of four units moved by d puts its device's centroid d / 4 off the reference's, so 0.196 um
    # gives 0.049 um and 0.204 um gives 0.051 um against 0.05 um.
    # A unit moved by more than 0.01 um also leaves its row, and the row check reports a third row.
    path = edit(built, tmp_path, "mirror_p14c", move(unit, 0, shift))
    expected = manifest(built, "mirror_p14c")["checks"]["mirror"]
    centroids, problems = mirror.inspect_layout(path, "mirror_p14c", expected)
    assert centroids[reference][1] == pytest.approx(row_y, abs=1e-6)
    assert centroids[device][1] == pytest.approx(row_y + shift / 4, abs=1e-6)
    assert says(problems, f"centroid of {device}") != passes, problems
    if not passes:
        assert says(problems, f"by (+0.000, {shift / 4:+.3f}), more than 0.05 um"), problems
    assert not says(problems, f"centroid of {other}"), problems
    assert says(problems, "3 rows of units, expected 2"), problems


def test_cascode_centroid_checked(built, tmp_path):
    problems = problems_of(built, tmp_path, "mirror_p14c", move("COUT_2", 2.0))
    assert says(problems, "centroid of COUT")


def test_swapped_units_fail(built, tmp_path):
    def change(layout, instances):
        reference, output = instances["REF_0"], instances["OUT_0"]
        a, b = reference.trans, output.trans
        reference.trans, output.trans = b, a
    problems = problems_of(built, tmp_path, "mirror_n14", change)
    assert says(problems, "centroid of OUT")
    assert says(problems, "row 0 reads")


@pytest.mark.parametrize("name, dummy, end", [("mirror_n14", "DUMMY_0", "left"), ("mirror_n14", "DUMMY_1", "right"),
                                              ("mirror_p14c", "DUMMY_3", "right")])
def test_missing_dummy_fails(built, tmp_path, name, dummy, end):
    problems = problems_of(built, tmp_path, name, lambda layout, instances: instances[dummy].delete())
    assert says(problems, f"ends on the {end}")
    assert says(problems, "units of DUMMY")


def test_missing_unit_fails(built, tmp_path):
    problems = problems_of(built, tmp_path, "mirror_n14", lambda layout, instances: instances["OUT_2"].delete())
    assert says(problems, "3 units of OUT, expected 4")
    assert says(problems, "centroid of OUT")


# bad inputs

def test_missing_and_garbled_gds_fail(built, tmp_path):
    expected = manifest(built, "mirror_n14")["checks"]["mirror"]
    assert says(mirror.check_layout(str(tmp_path / "absent.gds"), "mirror_n14", expected), "no such file")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage, not a stream file\n")
    assert says(mirror.check_layout(str(garbled), "mirror_n14", expected), "unreadable")
    gds = str(built / "gds" / "mirror_n14.gds")
    assert says(mirror.check_layout(gds, "nocell", expected), "no cell nocell")


def test_layout_without_units_fails(built, tmp_path):
    def change(layout, instances):
        for instance in instances.values():
            instance.delete()
    problems = problems_of(built, tmp_path, "mirror_n14", change)
    assert says(problems, "no unit instances")


@pytest.mark.parametrize("expected", [{}, {"units": {"REF": 1}}, {"units": {}, "groups": [["REF", "OUT"]]},
                                      {"units": {"REF": 1, "OUT": 4}, "groups": [["REF"]]},
                                      {"units": {"REF": 1, "OUT": 4}, "groups": "REF OUT"}])
def test_garbled_expectation_fails(built, expected):
    gds = str(built / "gds" / "mirror_n14.gds")
    assert says(mirror.check_layout(gds, "mirror_n14", expected), "unreadable expectation")


# parameters

GOOD = dict(kind="nfet_g5v0d10v5", w=3, l=4, units={"REF": 1, "OUT": 4})


@pytest.mark.parametrize("change, message", [
    ({"kind": "nfet_nokit"}, "unknown device"),
    ({"w": 0.3}, "under the kit's minimum"),
    ({"units": {"REF": 0, "OUT": 4}}, "unit count of REF"),
    ({"units": {"REF": 1, "OUT": 0}}, "unit count of OUT"),
    ({"units": {"REF": 2}}, "at least one output"),
    ({"units": {}}, "must be a dict"),
    ({"units": {"REF": 1, "OUT": 3}}, "REF and OUT have odd unit counts"),
    ({"units": {"REF": 4, "OUT": 3}, "rows": 2}, "7 units do not fill 2 rows"),
    ({"units": {"REF": 12, "A": 12, "B": 3}, "rows": 2}, "27 units do not fill 2 rows"),
    ({"units": {"REF": 1, "OUT": 4}, "rows": 2}, "do not fill 2 rows"),
    ({"units": {"REF": 1, "OUT_A": 4}}, "must be a letter"),
    ({"units": {"REF": 1, "DUMMY": 4}}, "reserved"),
    ({"units": {"REF": 1, "IN": 4}}, "reserved"),
    ({"units": {"A": 1, "OUT": 4}}, "reference 'REF'"),
    ({"dummies": 0}, "dummies at each end"),
    ({"rows": 0}, "rows must be"),
    ({"cascode": ["B"]}, "not a device"),
    ({"units": {"REF": 1, "OUT": 2, "COUT": 2}, "cascode": ["OUT"]}, "which is a device"),
])
def test_bad_parameters_raise_before_magic(change, message):
    cell = Cell("bad")
    with pytest.raises(LayoutError, match=message):
        mirror.draw(cell, 0, 0, **{**GOOD, **change})
    assert cell.lines == []


@pytest.mark.parametrize("units, rows", [({"REF": 1, "OUT": 4}, 1), ({"REF": 4, "OUT": 3}, 1),
                                         ({"REF": 4, "OUT": 4}, 2), ({"REF": 12, "A": 12, "B": 3}, 3),
                                         ({"REF": 12, "A": 12, "B": 3}, 1)])
def test_arrangement_centres_every_device(units, rows):
    columns = sum(units.values()) // rows
    grid = mirror.arrange(units, rows, columns)
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    for name, count in units.items():
        slots = [(r, c) for r in range(rows) for c in range(columns) if grid[r][c] == name]
        assert len(slots) == count
        assert (sum(r for r, _ in slots) / count, sum(c for _, c in slots) / count) == pytest.approx(centre)


def test_command_line(built):
    command = [sys.executable, "-m", "liroot.layout.check", str(built), "--cell", "mirror_p14c"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "centroid COUT: (22.390, 10.350) um" in result.stdout
