import pytest

from liroot.cells import offset_dac, tos_decoder
from liroot.layout import logic
from liroot.layout.logic import NFET, PFET
from liroot.layout.magic import Cell

OUTSIDE = {"TOS0", "TOS1", "TOS2", "TOS3", "TOS4", "FULL0", "FULL2", "COL0", "COL1", "COL2", "COL4", "COL5", "COL6",
           "VDD", "VSS"}


@pytest.fixture(scope="module")
def block():
    return tos_decoder.draw_into(Cell("t"), 0, 0)


@pytest.mark.parametrize("code", range(tos_decoder.CODES))
def test_lines_turn_on_the_units_under_the_code(code):
    # the DAC's own switch networks on the decoder's lines: a thermometer of the code
    level = tos_decoder.lines_at(code)
    assert [offset_dac.conducts(k, level) for k in range(offset_dac.UNITS)] == [k < code for k in range(31)]


def test_rows_hold_every_gate_once():
    assert sorted(name for row in tos_decoder.ROWS for name in row) == sorted(gate[1] for gate in tos_decoder.GATES)
    assert set(tos_decoder.PIN_ROWS) == set(tos_decoder.TOS + tos_decoder.OUTPUTS)


def test_rows_keep_each_gates_nets():
    nets = {name: members for row in tos_decoder.rows() for _, name, members in row}
    assert nets["XC5"] == {"A1": "TOS1", "A2": "TOS0", "B": "TOS2", "Y": "NCOL2"}
    assert nets["XR1"] == {"A": "ROWNONE", "Y": "FULL0"}


def test_block_within_its_area_and_width(block):
    assert block.area_um2 <= 800
    assert block.outline.width <= 30000
    assert (block.outline.x0, block.outline.y0) == (0, 0)


def test_every_port_has_a_pin_at_the_left_edge(block):
    assert set(block.pins) == OUTSIDE
    for net, shapes in block.pins.items():
        for layer, rect in shapes:
            assert layer == ("m1" if net == "VSS" else "m3")
            # VSS is the substrate ring's left side, under the outline's margin
            assert rect.x0 == block.outline.x0 or net == "VSS" and rect.x0 - block.outline.x0 < logic.MARGIN


def test_layout_check_expects_every_gate(block):
    expected = block.checks["logic"]
    assert expected["devices"] == {NFET: 27, PFET: 27}
    assert set(expected["gates"]) == {gate[1] for gate in tos_decoder.GATES}
    assert expected["gates"]["XC5"] == {NFET: 3, PFET: 3}


def test_sample_labels_every_pin():
    cell, block = tos_decoder.draw()
    assert cell.name == "tos_decoder" and set(cell.labels) == OUTSIDE
    assert len(cell.devices) == 54


def test_schematic_gates_are_the_layouts():
    lines = tos_decoder.netlist().splitlines()
    assert lines[1] == ".subckt tos_decoder " + " ".join(tos_decoder.PORTS)
    instances = [line.split()[0] for line in lines[2:-1]]
    assert sorted(instances) == sorted(name for row in tos_decoder.ROWS for name in row)
    assert all(line.split()[-1] in {f"logic_{kind}" for kind in logic.GATES} for line in lines[2:-1])


def test_order_keeps_the_channels_to_sixteen_levels():
    plan = logic.plan_rows(tos_decoder.rows(), sorted(tos_decoder.PIN_ROWS.items()), tos_decoder.SIDE)
    assert [max(levels.values()) + 1 for levels in plan.levels] == [9, 7]
    assert set(plan.risers) == {"TOS0", "TOS1", "NT2", "NLOW", "NLOW2", "NCOL2"}
