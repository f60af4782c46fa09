import json

import klayout.db as db
import pytest
from gdsedit import edit

from liroot.build import write_cell
from liroot.layout import unit_array
from liroot.layout.magic import Cell, LayoutError

NAME = "unit_array_31"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("unit_array")
    cell = Cell(NAME)
    write_cell(build, cell, unit_array.sample_31(cell))
    return build


def expected(built):
    return json.loads((built / "gds" / f"{NAME}.json").read_text())["checks"]["unit_array"]


def problems_of(built, tmp_path, change, expectation=None):
    path = edit(built, tmp_path, NAME, change)
    return unit_array.check_layout(path, NAME, expectation or expected(built))


def move(unit, dx_um, dy_um=0.0):
    def change(layout, instances):
        instances[unit].transform(db.Trans(round(dx_um / layout.dbu), round(dy_um / layout.dbu)))
    return change


def says(problems, text):
    return any(text in problem for problem in problems)


# switching order

def test_order_of_three_in_a_row_by_hand():
    # slots at -1.5, -0.5, +0.5, +1.5 pitches: the inner pair first, then the left outer slot, the
    # right one a spare
    order, spares = unit_array.switching_order(3, 1, 4)
    assert order == [(0, 1), (0, 2), (0, 0)]
    assert spares == [(0, 3)]
    assert unit_array.gradient_sums(order, 1, 4) == [-0.5, 0.0, -1.5]


def test_order_of_a_two_by_four_cancels_both_gradients():
    order, spares = unit_array.switching_order(8, 2, 4, pitch=(10.0, 1.0))
    assert spares == []
    assert order[:4] == [(0, 1), (1, 2), (0, 2), (1, 1)]
    for slope in ((1.0, 0.0), (0.0, 1.0)):
        sums = unit_array.gradient_sums(order, 2, 4, slope)
        assert sums[1::2] == [0.0] * 4
    assert unit_array.gradient_sums(order, 2, 4) == [-0.5, 0.0, 0.5, 0.0, -1.5, 0.0, 1.5, 0.0]


def test_sample_order_leaves_the_spare_at_a_row_end():
    order, spares = unit_array.switching_order(31, 8, 4, pitch=(97.04, 1.68))
    assert len(set(order)) == 31 and spares == [(0, 3)]
    sums = unit_array.gradient_sums(order, 8, 4)
    assert all(abs(total) < 1e-9 for total in sums[1::2])


def test_centre_slot_is_refused():
    with pytest.raises(LayoutError, match="centre slot"):
        unit_array.switching_order(8, 3, 3)


def test_spare_inside_a_row_is_refused():
    with pytest.raises(LayoutError, match="inside the row"):
        unit_array.switching_order(6, 2, 4)


@pytest.mark.parametrize("count, w, l, series, rows, columns", [
    (0, 0.5, 19, 5, 8, 4), (31, 0.3, 19, 5, 8, 4), (31, 0.5, 19, 0, 8, 4), (33, 0.5, 19, 5, 8, 4),
    (28, 0.5, 19, 5, 8, 4), (31, 0.5, 19.001, 5, 8, 4)])
def test_bad_parameters(count, w, l, series, rows, columns):
    with pytest.raises(LayoutError):
        unit_array.draw(Cell("nokit"), 0, 0, count, w, l, series, rows, columns)


def test_netlist_is_a_series_stack():
    lines = unit_array.netlist(2, 0.5, 19, 3)
    assert lines[:3] == ["XU0_0 D0 G U0_1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=19",
                         "XU0_1 U0_1 G U0_2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=19",
                         "XU0_2 U0_2 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=19"]
    assert len(lines) == 6


# the check on the built sample

def test_sample_passes(built):
    lines, problems = unit_array.inspect(str(built / "gds" / f"{NAME}.gds"), NAME, expected(built))
    assert problems == []
    assert any(line.startswith("first 30: centroid off by (+0.000, +0.000)") for line in lines)


def test_swapped_units_fail(built, tmp_path):
    def change(layout, instances):
        a, b = instances["U_4"], instances["U_9"]
        shift = b.bbox().left - a.bbox().left, b.bbox().bottom - a.bbox().bottom
        a.transform(db.Trans(*shift))
        b.transform(db.Trans(-shift[0], -shift[1]))
    problems = problems_of(built, tmp_path, change)
    assert says(problems, "the first 6 units")
    assert says(problems, "pin D4 is not over the drain end of U_4")


def test_missing_drain_pin_fails(built, tmp_path):
    def change(layout, instances):
        top = layout.cell(NAME)
        for index in layout.layer_indexes():
            for shape in list(top.shapes(index).each()):
                if shape.is_text() and shape.text_string == "D7":
                    shape.delete()
    assert says(problems_of(built, tmp_path, change), "no pin D7")


@pytest.mark.parametrize("dx, fails", [(0.11, True), (0.09, False), (-0.11, True)])
def test_moved_unit_just_past_the_tolerance(built, tmp_path, dx, fails):
    problems = problems_of(built, tmp_path, move("U_0", dx))
    assert says(problems, "the first 2 units") is fails


def test_missing_dummy_fails(built, tmp_path):
    problems = problems_of(built, tmp_path, lambda layout, instances: instances["DUMMY_5"].delete())
    assert says(problems, "instances DUMMY_*, expected 16")
    assert says(problems, "not a dummy")


def test_missing_unit_fails(built, tmp_path):
    problems = problems_of(built, tmp_path, lambda layout, instances: instances["U_30"].delete())
    assert says(problems, "30 instances U_*, expected 31")


@pytest.mark.parametrize("key, value", [("l", 19.005), ("w", 0.505), ("series", 4)])
def test_other_channel_fails(built, tmp_path, key, value):
    expectation = dict(expected(built), **{key: value})
    problems = problems_of(built, tmp_path, lambda layout, instances: None, expectation)
    assert says(problems, "has channels")


@pytest.mark.parametrize("expectation", [{}, {"units": "31"}, None, [], {"units": 31, "w": 0.5, "l": 19}])
def test_garbled_expectation_fails(built, expectation):
    problems = unit_array.check_layout(str(built / "gds" / f"{NAME}.gds"), NAME, expectation)
    assert says(problems, "unreadable expectation")


def test_missing_gds_fails(built, tmp_path):
    assert says(unit_array.check_layout(str(tmp_path / "none.gds"), NAME, expected(built)), "no such file")


def test_garbled_gds_fails(built, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 20)
    assert says(unit_array.check_layout(str(path), NAME, expected(built)), "unreadable")


def test_wrong_cell_fails(built):
    assert says(unit_array.check_layout(str(built / "gds" / f"{NAME}.gds"), "nokit", expected(built)), "no cell")
