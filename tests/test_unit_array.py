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


# interleave of the code units with a diode

def test_share_breaks_a_tie_towards_the_code_units():
    # three code pairs and one diode pair: the second pair is a tie, which the code units take
    assert unit_array.share(3, 1) == ["U", "U", "DIODE", "U"]
    assert unit_array.share(1, 3) == ["DIODE", "U", "DIODE", "DIODE"]


def test_interleave_of_six_units_and_a_diode_of_two_by_hand():
    # rows 3 and 4 are the innermost pair, rows 0 and 7 the outermost
    order, diodes, spares = unit_array.interleave(6, 2, 8, 1)
    assert order == [(3, 0), (4, 0), (5, 0), (2, 0), (0, 0), (7, 0)]
    assert diodes == [(1, 0), (6, 0)]
    assert spares == []
    assert unit_array.gradient_sums(order, 8, 1, (0.0, 1.0)) == [-0.5, 0.0, 1.5, 0.0, -3.5, 0.0]


def test_interleave_of_two_units_and_a_diode_of_six_by_hand():
    order, diodes, spares = unit_array.interleave(2, 6, 8, 1)
    assert order == [(2, 0), (5, 0)]
    assert diodes == [(3, 0), (4, 0), (6, 0), (1, 0), (0, 0), (7, 0)]
    assert spares == []


def test_two_odd_counts_split_the_innermost_pair():
    order, diodes, spares = unit_array.interleave(3, 1, 4, 1)
    assert order == [(0, 0), (3, 0), (1, 0)]
    assert diodes == [(2, 0)]
    assert spares == []


def test_one_odd_count_leaves_a_spare_at_the_outermost_pair():
    order, diodes, spares = unit_array.interleave(2, 3, 6, 1)
    assert order == [(2, 0), (3, 0)]
    assert diodes == [(1, 0), (4, 0), (0, 0)]
    assert spares == [(5, 0)]


def test_interleave_without_a_diode_is_the_switching_order():
    for count, rows, columns in ((31, 8, 4), (3, 1, 4), (8, 2, 4)):
        order, diodes, spares = unit_array.interleave(count, 0, rows, columns)
        assert (order, spares) == unit_array.switching_order(count, rows, columns)
        assert diodes == []


def test_offset_dac_order_keeps_even_sums_and_centres_the_diode():
    before, _ = unit_array.switching_order(31, 48, 1)
    order, diodes, spares = unit_array.interleave(31, 17, 48, 1)
    assert spares == [] and len(set(order + diodes)) == 48
    sums = unit_array.gradient_sums(order, 48, 1, (0.0, 1.0))
    assert all(total == 0.0 for total in sums[1::2])
    # the odd sums grow from 15.5 to 23.5 pitches, the price of the spread; the last unit is innermost
    assert max(abs(total) for total in unit_array.gradient_sums(before, 48, 1, (0.0, 1.0))) == 15.5
    assert max(abs(total) for total in sums) == 23.5
    assert sums[-1] == -0.5
    assert sum(row - 23.5 for row, _ in diodes) == 0.5
    # diode rows spread over the whole array, not only at its ends
    assert sorted(row for row, _ in diodes) == [1, 4, 7, 10, 12, 15, 18, 21, 24, 26, 29, 32, 35, 37, 40, 43, 46]


@pytest.mark.parametrize("diode", [-1, 1.5, True, "17", 18])
def test_bad_diode_count_is_refused(diode):
    with pytest.raises(LayoutError):
        unit_array.interleave(31, diode, 48, 1)


@pytest.mark.parametrize("gaps", [(15,), (15, 30), (15, 15, 31, 31), (47,), (-1, 47), "15", (15.0, 31.0),
                                  ("a", 15), 15])
def test_bad_gaps_are_refused(gaps):
    with pytest.raises(LayoutError):
        unit_array.draw(Cell("nokit"), 0, 0, 31, 0.5, 19, 5, 48, 1, diode=17, gaps=gaps)


def test_bad_rail_side_is_refused():
    with pytest.raises(LayoutError, match="rail"):
        unit_array.draw(Cell("nokit"), 0, 0, 31, 0.5, 19, 5, 48, 1, diode=17, rail="top")


def test_gaps_leave_room_for_symmetric_tap_bars():
    array = unit_array.draw(Cell("nokit"), 0, 0, 6, 0.5, 19, 5, 8, 1, ring=False, diode=2, gaps=(1, 5))
    pitch = array.rows[1] - array.rows[0]
    assert array.rows[2] - array.rows[1] == pitch + unit_array.BAR_GAP - unit_array.ROW_GAP
    # the rows stay point symmetric, so the pairs still cancel
    top = array.rows[-1]
    assert [top - y for y in array.rows] == [y - array.rows[0] for y in reversed(array.rows)]
    assert len(array.bars) == 2 and array.bars[0] - array.ring.y0 == array.ring.y1 - array.bars[1]
    assert array.expected["diode"] == 2 and array.expected["spread"] == unit_array.SPREAD


def test_left_rail_puts_vss_over_the_left_ring_side():
    array = unit_array.draw(Cell("nokit"), 0, 0, 6, 0.5, 19, 5, 8, 1, diode=2, rail="left")
    assert array.pins["VSS"][1].centre[0] == array.ring.x0
    assert array.pins["VSS"][1].x1 < array.pins["G"][1].x0


@pytest.mark.parametrize("key, value", [("diode", "17"), ("diode", -1), ("spread", 0), ("spread", "0.1")])
def test_garbled_diode_expectation_fails(built, key, value):
    expectation = dict(expected(built), diode=17, spread=0.1)
    expectation[key] = value
    problems = unit_array.check_layout(str(built / "gds" / f"{NAME}.gds"), NAME, expectation)
    assert says(problems, "unreadable expectation")


def test_diode_without_its_spread_fails(built):
    expectation = dict(expected(built), diode=17)
    problems = unit_array.check_layout(str(built / "gds" / f"{NAME}.gds"), NAME, expectation)
    assert says(problems, "unreadable expectation")


def test_missing_diode_units_fail(built):
    expectation = dict(expected(built), diode=2, spread=0.1)
    problems = unit_array.check_layout(str(built / "gds" / f"{NAME}.gds"), NAME, expectation)
    assert says(problems, "0 instances DIODE_*, expected 2")
