import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from gdsedit import edit

from liroot.build import write_cell
from liroot.layout import mirror
from liroot.layout.magic import Cell, LayoutError, Rect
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
    # nfet w = 3, l = 4: outline 4.58 by 3.88 um, units at a 4.88 um pitch with 0.3 um more after the
    # left dummy for the gate bar's via, the ring's outer edge 0.9 + 0.185 um left of and below the
    # first dummy, the instance box centred on the outline. Column c >= 1 is centred at
    # 1.085 + 0.3 + 2.29 + 4.88 c, so the centre column c = 3 sits at 18.315 um, and the arrangement is
    # point symmetric about it. The two rows are 4.18 um apart with box centres 1.085 + 1.94 and
    # 1.085 + 1.94 + 4.18 um up: 5.115 um.
    gds = str(built / "gds" / "mirror_n14.gds")
    centroids, problems = mirror.inspect_layout(gds, "mirror_n14", manifest(built, "mirror_n14")["checks"]["mirror"])
    assert problems == []
    assert centroids["REF"] == pytest.approx((18.315, 5.115), abs=1e-6)
    assert centroids["OUT"] == pytest.approx((18.315, 5.115), abs=1e-6)


def test_moved_unit_shifts_centroid_by_an_eighth(built, tmp_path):
    # one of eight OUT units 1 um right moves OUT's centroid by 0.125 um
    problems = problems_of(built, tmp_path, "mirror_n14", move("OUT_0", 1.0))
    assert says(problems, "centroid of OUT at (18.440, 5.115) um")
    assert says(problems, "by (+0.125, ")


@pytest.mark.parametrize("unit, shift, passes", [("OUT_1", 0.39, True), ("OUT_1", 0.41, False),
                                                 ("OUT_1", -0.39, True), ("OUT_1", -0.41, False),
                                                 ("REF_1", 0.098, True), ("REF_1", 0.102, False)])
def test_centroid_tolerance(built, tmp_path, unit, shift, passes):
    # an eighth of the shift for OUT, half of it for REF, against 0.05 um
    problems = problems_of(built, tmp_path, "mirror_n14", move(unit, shift))
    assert (problems == []) == passes, problems


@pytest.mark.parametrize("unit, device, count, other", [("OUT_1", "OUT", 8, "REF"), ("REF_1", "REF", 2, "OUT")])
@pytest.mark.parametrize("limit, passes", [(0.98, True), (1.02, False), (-0.98, True), (-1.02, False)])
def test_centroid_tolerance_in_y(built, tmp_path, unit, device, count, other, limit, passes):
    # pfet w = 3 units are 4.0 um high (w + 1.0) and the rows 4.3 um apart. The ring's outer edge is
    # 0.9 + 0.6 um below the first row, so the box centres sit at 1.5 + 2.0 and 1.5 + 2.0 + 4.3 um:
    # every device's centroid at 5.65 um. One of count units moved by d puts its device's centroid
    # d / count off, so a move of limit * count * 0.05 um lands just inside or just past 0.05 um.
    # A unit moved by more than 0.01 um also leaves its row, and the row check reports a third row.
    shift = round(limit * count * 0.05, 4)
    path = edit(built, tmp_path, "mirror_p14c", move(unit, 0, shift))
    expected = manifest(built, "mirror_p14c")["checks"]["mirror"]
    centroids, problems = mirror.inspect_layout(path, "mirror_p14c", expected)
    assert centroids[other][1] == pytest.approx(5.65, abs=1e-6)
    assert centroids[device][1] == pytest.approx(5.65 + shift / count, abs=1e-6)
    # OUT is the device compared with REF, so a moved REF shows as OUT off the other way
    offset = shift / count if device == "OUT" else -shift / count
    assert says(problems, "centroid of OUT") != passes, problems
    if not passes:
        assert says(problems, f".000, {offset:+.3f}), more than 0.05 um"), problems
    assert says(problems, "3 rows of units, expected 2"), problems


def test_cascodes_are_one_device_each(built):
    layout = db.Layout()
    layout.read(str(built / "gds" / "mirror_p14c.gds"))
    names = {str(instance.property(INSTANCE_NAME)) for instance in layout.cell("mirror_p14c").each_inst()}
    assert {"CREF", "COUT"} <= names
    assert not any(name.startswith(("CREF_", "COUT_")) for name in names)
    assert manifest(built, "mirror_p14c")["checks"]["mirror"]["groups"] == [["REF", "OUT"]]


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
    assert says(problems, "7 units of OUT, expected 8")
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
    assert "centroid OUT: (19.690, 5.650) um" in result.stdout


# one cascode a device

def test_cascode_fingers_carry_all_units():
    # 12 units of 8 um in 8 fingers are 12 um each; 3 units in 2 fingers 12 um each
    units = {"M6": 12, "M7": 12, "M13": 3}
    assert mirror.cascode_widths(units, ["M7", "M13"], (8, 4), {"M7": 8, "M13": 2}) == {"M7": (8, 12000),
                                                                                         "M13": (2, 12000)}
    assert mirror.cascode_widths(units, ["M7"], (8, 4), None) == {"M7": (12, 8000)}


@pytest.mark.parametrize("fingers, message", [
    ({"M13": 2}, "do not split into 2 fingers"),
    ({"M6": 2}, "which has no cascode"),
    ({"M13": 0}, "cascode fingers of M13"),
])
def test_bad_cascode_fingers_raise(fingers, message):
    with pytest.raises(LayoutError, match=message):
        mirror.cascode_widths({"M6": 12, "M13": 3}, ["M13"], (1.005, 4), fingers)


def test_schematic_has_one_cascode_a_finger():
    lines = mirror.netlist("pfet_g5v0d10v5", "4", "4", {"M6": 12, "M7": 12, "M13": 3}, "M6", ["M7", "M13"],
                           {"M7": "X", "M13": "IOUT", "VB": "VCM", "IN": "IIN"}, ("8", "4"), {"M7": 8, "M13": 2})
    cascodes = [line.split() for line in lines if line.startswith("XC")]
    assert len(cascodes) == 10
    assert {tuple(line[1:4]) for line in cascodes if line[0].startswith("XCM7_")} == {("X", "VCM", "M7_D")}
    assert {line[6] for line in cascodes} == {"w=12"}
    units = [line.split() for line in lines if line.startswith("XM7_")]
    assert len(units) == 12 and {line[1] for line in units} == {"M7_D"}


def test_crowded_verticals_raise():
    # a one-finger cascode puts its output over its own source vertical's neighbour
    with pytest.raises(LayoutError, match="closer than 1000 nm"):
        mirror.draw(Cell("crowded"), 0, 0, "nfet_g5v0d10v5", 3, 0.5, {"REF": 1, "OUT": 4}, cascode=["OUT"],
                    cascode_size=(0.5, 0.5), cascode_fingers={"OUT": 1})


# extra units outside the centroid

def test_extra_unit_replaces_a_dummy_and_is_wired(tmp_path):
    cell = Cell("extra")
    drawn = mirror.draw(cell, 0, 0, "nfet_g5v0d10v5", 3, 4, {"REF": 2, "OUT": 8}, rows=2, extras=["SENSE"])
    assert drawn.rows[1][-1] == "SENSE" and drawn.rows[0][-1] == "DUMMY"
    assert drawn.expected["units"]["SENSE"] == 1
    assert drawn.expected["groups"] == [["REF", "OUT"]]
    assert "SENSE" in drawn.pins
    lines = mirror.netlist("nfet_g5v0d10v5", 3, 4, {"REF": 2, "OUT": 8}, nets={"SENSE": "ISENSE"}, extras=["SENSE"])
    assert lines[-1].split()[:5] == ["XSENSE_0", "ISENSE", "IN", "VSS", "VSS"]


@pytest.mark.parametrize("extras, message", [(["OUT"], "bad extra unit name"), (["A", "B"], "need as many dummies")])
def test_bad_extras_raise(extras, message):
    with pytest.raises(LayoutError, match=message):
        mirror.draw(Cell("extra"), 0, 0, "nfet_g5v0d10v5", 3, 4, {"REF": 2, "OUT": 8}, rows=2, extras=extras)


# odd counts sharing a slot pair

def test_two_odd_counts_share_the_innermost_pair():
    # 2 by 4 has no centre slot; A (3) and B (1) take the pair nearest the centre, one unit each
    units = {"A": 3, "B": 1, "C": 4}
    grid = mirror.arrange(units, 2, 4)
    centre = (0.5, 1.5)
    slots = {name: [(r, c) for r in range(2) for c in range(4) if grid[r][c] == name] for name in units}
    assert {name: len(found) for name, found in slots.items()} == units
    (b_slot,) = slots["B"]
    assert (1 - b_slot[0], 3 - b_slot[1]) in slots["A"]
    assert abs(b_slot[1] - centre[1]) == 0.5

    def centroid_of(found):
        return (sum(r for r, _ in found) / len(found), sum(c for _, c in found) / len(found))
    assert centroid_of(slots["C"]) == pytest.approx(centre)
    b_off = [value - middle for value, middle in zip(centroid_of(slots["B"]), centre)]
    a_off = [value - middle for value, middle in zip(centroid_of(slots["A"]), centre)]
    assert a_off == pytest.approx([-offset / 3 for offset in b_off])


def test_pitch_orders_the_slots_along_a_column():
    # wide units: the slots nearest the centre are the middle column's, not the middle row's
    units = {"A": 4, "B": 4, "C": 4}
    wide = mirror.arrange(units, 4, 3, pitch=(10.0, 1.0))
    assert [wide[r][1] for r in range(4)] == ["B", "A", "A", "B"]
    square = mirror.arrange(units, 4, 3)
    assert [square[r][1] for r in range(4)] == ["A", "A", "A", "A"]


# narrow units

NARROW = dict(kind="pfet_g5v0d10v5", w=0.5, l=10, units={"REF": 4, "OUT": 4}, reference="REF", rows=4)


def test_narrow_array_plan():
    cell = Cell("narrow")
    array = mirror.draw_narrow(cell, 0, 0, **NARROW, dummy="DUMMYN", dummy_length=1, bars=[1],
                               risers={"OUT": [20000]})
    # two columns of 10.94 um units after a 1.94 um dummy and the 0.7 um gate gap, a 1.94 um dummy
    # at the right; rows 1.5 um high, 0.3 um apart, with 1.8 um at the tap bar in the middle
    assert array.array == Rect(0, 0, 1940 + 700 + 2 * 10940 + 1940, 4 * 1500 + 2 * 300 + 1800)
    assert array.taps == [2 * 1500 + 300 + 900]
    assert cell.devices["DUMMYN_0"].l == 1000 and cell.devices["REF_0"].l == 10000
    assert all(row[0] == row[-1] == "DUMMYN" for row in array.rows)
    assert array.pins["OUT"][0] == "m4" and array.pins["OUT"][1].y1 == array.array.y1
    assert array.expected["tolerances"] == {}
    assert array.expected["own_only"] is True


def test_narrow_array_with_two_odd_counts_plans_their_offsets():
    # REF 5 and OUT 1 share the pair in the middle column across the tap bar, whose rows are 3.3 um
    # apart: OUT sits 1.65 um from the centre and REF 0.33 um the other way, where C is compared
    cell = Cell("narrow")
    array = mirror.draw_narrow(cell, 0, 0, **{**NARROW, "units": {"REF": 5, "OUT": 1, "C": 6}}, bars=[1])
    assert [array.rows[r][2] for r in (1, 2)] == ["REF", "OUT"]
    assert array.expected["tolerances"] == {"OUT": round(1.65 + 0.33 + mirror.TOLERANCE, 3),
                                            "C": round(0.33 + mirror.TOLERANCE, 3)}


@pytest.mark.parametrize("change, message", [
    ({"bars": [0]}, "not symmetric"),
    ({"bars": [3]}, "not between"),
    ({"risers": {"B": [20000]}}, "not a device"),
    ({"risers": {"OUT": [20003]}}, "grid"),
    ({"risers": {"OUT": 20000}}, "x positions"),
    ({"dummy": "REF"}, "bad dummy name"),
    ({"dummy_length": 0.3}, "under the kit's minimum"),
    ({"units": {"REF": 1, "OUT": 3}, "rows": 1}, "need a join"),
    ({"units": {"REF": 2, "A": 2, "B": 2}, "rows": 6, "l": 2}, "no free lane"),
])
def test_bad_narrow_parameters_raise(change, message):
    with pytest.raises(LayoutError, match=message):
        mirror.draw_narrow(Cell("bad"), 0, 0, **{**NARROW, **change})


def test_device_tolerance_replaces_the_common_one(built, tmp_path):
    # OUT_1 moved 0.41 um puts OUT's centroid 0.051 um off: past 0.05 um, inside an own limit of 0.06 um
    path = edit(built, tmp_path, "mirror_n14", move("OUT_1", 0.41))
    expected = manifest(built, "mirror_n14")["checks"]["mirror"]
    assert says(mirror.check_layout(path, "mirror_n14", expected), "more than 0.05 um")
    assert mirror.check_layout(path, "mirror_n14", {**expected, "tolerances": {"OUT": 0.06}}) == []
    assert says(mirror.check_layout(path, "mirror_n14", {**expected, "tolerances": {"OUT": 0.05}}), "more than 0.05 um")


@pytest.mark.parametrize("tolerances", [{"OUT": -0.1}, {"OUT": "wide"}, ["OUT"], {"OUT": True}])
def test_garbled_device_tolerance_fails(built, tolerances):
    gds = str(built / "gds" / "mirror_n14.gds")
    expected = {**manifest(built, "mirror_n14")["checks"]["mirror"], "tolerances": tolerances}
    assert says(mirror.check_layout(gds, "mirror_n14", expected), "unreadable expectation")
