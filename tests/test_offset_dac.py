import json

import klayout.db as db
import pytest
from gdsedit import edit

from liroot.build import write_cell
from liroot.cells import offset_dac
from liroot.layout import unit_array
from liroot.layout.check import check_cell
from liroot.layout.magic import Cell, LayoutError, Rect, Sample

NAME = offset_dac.NAME


@pytest.fixture(scope="module")
def drawn():
    return offset_dac.draw()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("offset_dac")
    cell, block = offset_dac.draw()
    write_cell(build, cell, Sample(offset_dac.netlist(), block.checks))
    return build


def expected(built):
    return json.loads((built / "gds" / f"{NAME}.json").read_text())["checks"]["unit_array"]


def says(problems, text):
    return any(text in problem for problem in problems)


# schematic

def test_committed_schematic_is_the_generated_one():
    from benchrun import ROOT
    assert (ROOT / "cells" / f"{NAME}.spice").read_text() == offset_dac.netlist()


def test_netlist_holds_73_switches_and_one_cascode():
    lines = offset_dac.netlist().splitlines()
    switches = [line for line in lines if line.startswith("XS")]
    assert len(switches) == 73
    assert all(line.endswith("w=0.42 l=0.5") for line in switches)
    assert [line for line in lines if line.startswith("XCD")] == [
        "XCD IOUT VCD S VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4"]


# drawing

def test_every_units_switches_are_drawn_as_the_netlist_gives_them(drawn):
    cell, block = drawn
    assert sorted(block.switches) == list(range(offset_dac.UNITS))
    for k in range(offset_dac.UNITS):
        wanted = sorted((name, gate, frozenset((drain, source))) for name, drain, gate, source in
                        offset_dac.switches(k))
        found = sorted((name, gate, frozenset((left, right))) for name, left, gate, right in block.switches[k])
        assert found == wanted, k
        assert cell.devices[f"SW_{k}"].nf == len(wanted)
    assert sum(len(fingers) for fingers in block.switches.values()) == 73


def test_switches_sit_in_their_units_rows(drawn):
    cell, _ = drawn
    for k in range(offset_dac.UNITS):
        assert cell.devices[f"SW_{k}"].y == cell.devices[f"OFFU_{k}"].y, k


def test_a_gap_between_switch_fingers_is_refused(monkeypatch):
    monkeypatch.setattr(offset_dac, "switches", lambda k: [("XSF0", "D0", "FULL0", "S"), ("XSR0", "M0", "TOS4", "S")])
    with pytest.raises(LayoutError, match="gap"):
        offset_dac.fingers(0)


def test_strips_on_two_nets_are_refused(monkeypatch):
    monkeypatch.setattr(offset_dac, "switches", lambda k: [("XSF0", "D0", "FULL0", "S"), ("XSC0", "M0", "COL0", "S")])
    with pytest.raises(LayoutError, match="strip 1"):
        offset_dac.fingers(0)


def test_block_fits_the_extractor(drawn):
    _, block = drawn
    assert block.outline.width <= 150_000 and block.outline.height <= 70_000
    assert block.area_um2 == pytest.approx(block.outline.width * block.outline.height / 1e6)


def test_lines_open_to_the_top_edge_and_the_rest_to_the_bottom(drawn):
    cell, block = drawn
    assert sorted(block.pins) == sorted(offset_dac.PORTS)
    assert sorted(cell.labels) == sorted(offset_dac.PORTS)
    for net, (layer, pin) in block.pins.items():
        assert layer == "m3", net
        if net in offset_dac.LINES:
            assert pin.y1 == block.outline.y1, net
            beyond = Rect(pin.x0, pin.y1, pin.x1, block.outline.y1 + 1000)
        else:
            assert pin.y0 == block.outline.y0, net
            beyond = Rect(pin.x0, block.outline.y0 - 1000, pin.x1, pin.y0)
        for rect in cell.painted(layer):
            inside = rect.x0 < beyond.x1 and beyond.x0 < rect.x1 and rect.y0 < beyond.y1 and beyond.y0 < rect.y1
            assert not inside, f"{net} is covered on {layer} by {rect}"


# checks on the built cell

def test_built_cell_passes_its_ring_and_array_checks(built):
    name, lines, problems = check_cell(built / "gds" / f"{NAME}.json")
    assert problems == []
    assert "diode: centroid off by (+0.000, +0.038) um" in lines
    assert any(line.startswith("first 30: centroid off by (+0.000, +0.000)") for line in lines)


@pytest.mark.parametrize("dy, fails", [(0.21, True), (0.18, False)])
def test_diode_unit_moved_just_past_the_tolerance(built, tmp_path, dy, fails):
    # the diode sits 0.5 / 17 of a row pitch (38 nm) above the centre, so 0.2 um on one unit reaches 50 nm
    def change(layout, instances):
        instances["OFFDIODE_0"].transform(db.Trans(0, round(dy / layout.dbu)))
    problems = unit_array.check_layout(edit(built, tmp_path, NAME, change), NAME, expected(built))
    assert says(problems, "the diode's 17 units have their centroid") is fails


@pytest.mark.parametrize("spread, fails", [(0.018, True), (0.019, False)])
def test_diode_spread_just_past_its_limit(built, spread, fails):
    # diode 19.079 um rms from the centre against 19.444 um for the code units, 1.9 % apart
    expectation = dict(expected(built), spread=spread)
    problems = unit_array.check_layout(str(built / "gds" / f"{NAME}.gds"), NAME, expectation)
    assert says(problems, "the diode's units lie") is fails


def test_missing_diode_unit_fails(built, tmp_path):
    change = lambda layout, instances: instances["OFFDIODE_5"].delete()
    problems = unit_array.check_layout(edit(built, tmp_path, NAME, change), NAME, expected(built))
    assert says(problems, "16 instances DIODE_*, expected 17")


def test_diode_pushed_to_the_array_ends_fails(built, tmp_path):
    # every diode unit moved to the rows of the outermost code units, as a diode drawn only at the ends would be
    def change(layout, instances):
        for index in range(offset_dac.DIODE_UNITS):
            unit = instances[f"OFFDIODE_{index}"]
            target = instances["OFFU_28"] if unit.bbox().center().y < instances["OFFU_30"].bbox().center().y else \
                instances["OFFU_29"]
            unit.transform(db.Trans(0, target.bbox().bottom - unit.bbox().bottom))
    problems = unit_array.check_layout(edit(built, tmp_path, NAME, change), NAME, expected(built))
    assert says(problems, "the diode's units lie")
