import json

import klayout.db as db
import pytest
from gdsedit import edit

from liroot.build import write_cell
from liroot.layout import unit_array
from liroot.layout.magic import Cell

NAME = "unit_array_31"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("unit_array_pins")
    cell = Cell(NAME)
    write_cell(build, cell, unit_array.sample_31(cell))
    return build


def expected(built, **changes):
    found = json.loads((built / "gds" / f"{NAME}.json").read_text())["checks"]["unit_array"]
    return dict(found, **changes)


def unlabelled(built, tmp_path):
    """The sample with every drain pin's text removed, as a block that wires its drains would be."""
    def change(layout, instances):
        top = layout.cell(NAME)
        for index in layout.layer_indexes():
            for shape in list(top.shapes(index).each()):
                if shape.is_text() and shape.text_string.startswith("D"):
                    shape.delete()
    return edit(built, tmp_path, NAME, change)


def test_wired_drains_need_no_pins(built, tmp_path):
    assert unit_array.check_layout(unlabelled(built, tmp_path), NAME, expected(built, pins=False)) == []


def test_pins_are_still_required_by_default(built, tmp_path):
    problems = unit_array.check_layout(unlabelled(built, tmp_path), NAME, expected(built))
    assert any("no pin D0" in problem for problem in problems)
    problems = unit_array.check_layout(unlabelled(built, tmp_path), NAME, expected(built, pins=True))
    assert any("no pin D30" in problem for problem in problems)


def test_order_is_still_checked_without_pins(built, tmp_path):
    def change(layout, instances):
        instances["U_0"].transform(db.Trans(round(0.11 / layout.dbu), 0))
    path = edit(built, tmp_path, NAME, change)
    problems = unit_array.check_layout(path, NAME, expected(built, pins=False))
    assert any("the first 2 units" in problem for problem in problems)


@pytest.mark.parametrize("value", ["false", 0, None, [False]])
def test_garbled_pins_value_fails(built, value):
    problems = unit_array.check_layout(str(built / "gds" / f"{NAME}.gds"), NAME, expected(built, pins=value))
    assert any("unreadable expectation" in problem for problem in problems)
