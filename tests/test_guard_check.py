import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import ringgds
from liroot.layout.guard import MET1, TAP, check_rings, inspect_rings, read_declarations, substrate_ring
from liroot.layout.magic import Cell, LayoutError, Rect
from ringgds import body_ring, body_tie, frame, rail_ring, rail_tie, ring

ROOT = Path(__file__).resolve().parents[1]


def write_gds(folder, shapes, name="guard.gds", labels=(), devices=()):
    # shapes sit in a child cell so that the check has to flatten
    return ringgds.write(folder / name, shapes, labels, devices)


# rings

def test_closed_ring_passes(tmp_path):
    rings, problems = inspect_rings(write_gds(tmp_path, ring()), "ring_top", 1)
    assert problems == []
    assert [(box.left, box.bottom, box.right, box.top) for box in rings] == [(5, 5, 25, 25)]


def fails_with(problems, text):
    return any(text in problem for problem in problems)


@pytest.mark.parametrize("shapes, text", [
    (ring(cut_tap=True, cut_metal=True), "open ring"),
    (ring(cut_metal=True), "open ring"),
    ({TAP: frame(0, 0, 20, 20)}, "0 closed rings"),
], ids=["cut", "metal cut", "no metal"])
def test_broken_ring_fails(tmp_path, shapes, text):
    assert fails_with(check_rings(write_gds(tmp_path, shapes), "ring_top", 1), text)


@pytest.mark.parametrize("expected, passes", [(1, False), (2, True), (3, False)])
def test_nested_rings(tmp_path, expected, passes):
    shapes = {layer: frame(0, 0, 30, 30) + frame(5, 5, 25, 25) for layer in (TAP, MET1)}
    assert (check_rings(write_gds(tmp_path, shapes), "ring_top", expected) == []) == passes


@pytest.mark.parametrize("length, passes", [(10.0, True), (10.01, False)])
@pytest.mark.parametrize("vertical", [False, True])
def test_open_strip_limit(tmp_path, length, passes, vertical):
    strip = db.DBox(30, 0, 31, length) if vertical else db.DBox(30, 0, 30 + length, 1)
    shapes = ring()
    for layer in shapes:
        shapes[layer].append(strip)
    assert (check_rings(write_gds(tmp_path, shapes), "ring_top", 1) == []) == passes


@pytest.mark.parametrize("expected, text", [(0, "must have a ring"), (1, "0 closed rings")])
def test_cell_without_ring_fails(tmp_path, expected, text):
    shapes = {TAP: [db.DBox(0, 0, 2, 2)], MET1: [db.DBox(0, 0, 2, 2)]}
    assert fails_with(check_rings(write_gds(tmp_path, shapes), "ring_top", expected), text)


# ties: each ring's metal must reach its rail's port label, or its body's device strip

def rail_gds(tmp_path):
    shapes, labels = rail_tie()
    return write_gds(tmp_path, shapes, labels=labels)


def ties(tmp_path, shapes, labels=(), declared=None, devices=()):
    """Problems of the check with the rings declared (a rail ring on VSS by default)."""
    path = write_gds(tmp_path, shapes, labels=labels, devices=devices)
    return check_rings(path, "ring_top", declared or [rail_ring("VSS")])


def test_tied_ring_passes(tmp_path):
    rings, problems = inspect_rings(rail_gds(tmp_path), "ring_top", [rail_ring("VSS")])
    assert problems == []
    assert len(rings) == 1


def test_ring_without_its_via_fails(tmp_path):
    problems = ties(tmp_path, *rail_tie(via=False))
    assert fails_with(problems, "untied ring at (5.000, 5.000) to (25.000, 25.000) um")
    assert fails_with(problems, "reaches no VSS port label")


def test_ring_tied_to_the_wrong_port_fails(tmp_path):
    problems = ties(tmp_path, *rail_tie(label="VDD"))
    assert fails_with(problems, "for VSS is tied to port VDD instead")


def test_ring_without_its_label_fails(tmp_path):
    problems = ties(tmp_path, *rail_tie(label=None))
    assert fails_with(problems, "the cell has no port label VSS")


def test_label_off_the_ring_net_is_no_tie(tmp_path):
    # VSS is labelled, but on metal 2 that the ring does not reach
    shapes, labels = rail_tie(via=False)
    shapes[ringgds.MET2].append(db.DBox(50, 0, 52, 2))
    problems = ties(tmp_path, shapes, labels + [("VSS", ringgds.MET2_LABEL, 51, 1)])
    assert fails_with(problems, "untied ring")


def test_ring_shorting_two_ports_fails(tmp_path):
    shapes, labels = rail_tie()
    problems = ties(tmp_path, shapes, labels + [("VDD", ringgds.MET2_LABEL, 30, 10)])
    assert fails_with(problems, "for VSS also reaches port VDD")


def test_label_on_the_ring_itself_ties_it(tmp_path):
    assert ties(tmp_path, ring(), [("VSS", ringgds.MET1_LABEL, 0.5, 10)]) == []


def test_tie_through_li_and_mcon(tmp_path):
    # the stub's metal 1 stops short of the ring; li under both with a contact at each end joins them
    shapes, labels = rail_tie()
    shapes[MET1][-1] = db.DBox(22, 9, 26, 11)
    shapes[ringgds.LI] = [db.DBox(19.5, 9.5, 23, 10.5)]
    shapes[ringgds.MCON] = [db.DBox(19.6, 9.6, 19.9, 9.9)]
    assert fails_with(ties(tmp_path, shapes, labels), "untied ring")
    shapes[ringgds.MCON].append(db.DBox(22.5, 9.6, 22.8, 9.9))
    assert ties(tmp_path, shapes, labels) == []


def test_body_tie_passes(tmp_path):
    # a body tie may sit on a net with no label at all
    assert ties(tmp_path, body_tie(), declared=[body_ring("TAIL")], devices=["M1"]) == []


def test_body_tie_without_its_bar_fails(tmp_path):
    problems = ties(tmp_path, body_tie(bar=False), declared=[body_ring("TAIL")], devices=["M1"])
    assert fails_with(problems, "untied ring at (5.000, 5.000) to (25.000, 25.000) um: "
                                "its metal does not reach strip 0 of M1")


def test_body_tie_to_a_missing_device_fails(tmp_path):
    problems = ties(tmp_path, body_tie(), declared=[body_ring("TAIL", device="M2")], devices=["M1"])
    assert fails_with(problems, "the body tie of M2, which the cell does not hold")


def test_body_tie_off_the_device_strip_fails(tmp_path):
    # the bar is there, but the point named is not on the device's own metal
    problems = ties(tmp_path, body_tie(), declared=[body_ring("TAIL", at=[8.0, 9.5])], devices=["M1"])
    assert fails_with(problems, "M1 has no metal 1 at (8.000, 9.500) um")


def test_body_tie_on_a_port_of_another_net_fails(tmp_path):
    shapes = body_tie()
    problems = ties(tmp_path, shapes, [("VSS", ringgds.MET1_LABEL, 0.5, 10)], [body_ring("TAIL")], ["M1"])
    assert fails_with(problems, "for TAIL reaches port VSS")


def test_declared_ring_must_be_closed(tmp_path):
    shapes = ring(cut_tap=True, cut_metal=True)
    problems = ties(tmp_path, shapes, [("VSS", ringgds.MET1_LABEL, 0.5, 10)])
    assert fails_with(problems, "the ring declared on VSS at (5.500, 5.500) to (24.500, 24.500) um is not a closed ring")


def test_declared_ring_elsewhere_fails(tmp_path):
    declared = [{"net": "VSS", "centre": [40.5, 5.5, 59.5, 24.5]}]
    problems = ties(tmp_path, *rail_tie(), declared=declared)
    assert fails_with(problems, "is not a closed ring")


def test_nested_rings_each_tied(tmp_path):
    shapes = {layer: frame(0, 0, 30, 30) + frame(5, 5, 25, 25) for layer in (TAP, MET1)}
    labels = [("VSS", ringgds.MET1_LABEL, 0.5, 15), ("VDD", ringgds.MET1_LABEL, 5.5, 15)]
    outer = {"net": "VSS", "centre": [5.5, 5.5, 34.5, 34.5]}
    inner = {"net": "VDD", "centre": [10.5, 10.5, 29.5, 29.5]}
    assert ties(tmp_path, shapes, labels, [outer, inner]) == []
    problems = ties(tmp_path, shapes, labels, [dict(outer, net="VDD"), dict(inner, net="VSS")])
    assert fails_with(problems, "for VDD is tied to port VSS instead")
    assert fails_with(problems, "for VSS is tied to port VDD instead")


@pytest.mark.parametrize("rings, text", [
    ([["VSS"]], "ring 1 is not an object"),
    ([{"centre": [5.5, 5.5, 24.5, 24.5]}], "ring 1 names no net"),
    ([{"net": "VSS", "centre": [5.5, 5.5, 5.5, 24.5]}], "has no centre line"),
    ([{"net": "VSS", "centre": [5.5, 5.5, 24.5, 24.5], "body": {"device": "M1"}}], "has a body tie that is not"),
    ([{"net": "VSS", "centre": [5.5, 5.5, 24.5, 24.5], "rail": "VSS"}], "unknown keys rail"),
], ids=["not an object", "no net", "empty centre", "bad body", "unknown key"])
def test_bad_ring_declarations_fail(tmp_path, rings, text):
    with pytest.raises(ValueError, match=text):
        read_declarations(rings)
    assert fails_with(check_rings(rail_gds(tmp_path), "ring_top", rings), text)


@pytest.mark.parametrize("expected", ["1", {"net": "VSS"}, True])
def test_expected_rings_of_another_kind_fail(tmp_path, expected):
    assert fails_with(check_rings(rail_gds(tmp_path), "ring_top", expected),
                      "must be a count or a list of rings")


def test_ring_count_alone_checks_no_tie(tmp_path):
    # the command line and the count-only form stay as they were: a closed ring is enough
    assert check_rings(write_gds(tmp_path, ring()), "ring_top", 1) == []


# bad inputs

def test_missing_gds_fails(tmp_path):
    assert fails_with(check_rings(str(tmp_path / "absent.gds"), "ring_top", 1), "no such file")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    assert fails_with(check_rings(str(path), "ring_top", 1), "unreadable")


def test_wrong_cell_fails(tmp_path):
    assert fails_with(check_rings(write_gds(tmp_path, ring()), "nocell", 1), "no cell nocell")


def test_empty_cell_fails(tmp_path):
    assert fails_with(check_rings(write_gds(tmp_path, {}), "ring_top", 1), "cell is empty")


# command line

@pytest.mark.parametrize("arguments, code", [
    (["closed.gds", "ring_top", "1"], 0),
    (["cut.gds", "ring_top", "1"], 1),
    (["closed.gds", "ring_top", "one"], 2),
])
def test_command_line(tmp_path, arguments, code):
    write_gds(tmp_path, ring(), "closed.gds")
    write_gds(tmp_path, ring(cut_tap=True, cut_metal=True), "cut.gds")
    command = [sys.executable, "-m", "liroot.layout.guard", "check", str(tmp_path / arguments[0])] + arguments[1:]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == code, result.stdout + result.stderr


# tap bars across a ring

def barred(cut_bar=False):
    """The tied ring with a tap bar across it at y = 10 um in the child cell, 15.5 um on the centre
    line's scale; cut_bar leaves a gap in the bar's metal."""
    shapes, labels = rail_tie()
    pieces = [db.DBox(0, 9.5, 9, 10.5), db.DBox(11, 9.5, 20, 10.5)] if cut_bar else [db.DBox(0, 9.5, 20, 10.5)]
    shapes[TAP] = shapes[TAP] + [db.DBox(0, 9.5, 20, 10.5)]
    shapes[MET1] = shapes[MET1] + pieces
    return shapes, labels


def test_ring_with_its_bar_passes(tmp_path):
    shapes, labels = barred()
    assert ties(tmp_path, shapes, labels, [rail_ring("VSS") | {"bars": [15.0]}]) == []


def test_cut_bar_fails(tmp_path):
    shapes, labels = barred(cut_bar=True)
    problems = ties(tmp_path, shapes, labels, [rail_ring("VSS") | {"bars": [15.0]}])
    assert fails_with(problems, "encloses 1 openings, expected 2: a side or a tap bar is cut")


def test_bar_the_ring_does_not_declare_fails(tmp_path):
    shapes, labels = barred()
    assert fails_with(ties(tmp_path, shapes, labels), "encloses 2 openings, expected 1")


@pytest.mark.parametrize("bars", [[5.5], [30.0], ["15"]])
def test_bar_outside_its_ring_is_refused(tmp_path, bars):
    shapes, labels = barred()
    problems = ties(tmp_path, shapes, labels, [rail_ring("VSS") | {"bars": bars}])
    assert fails_with(problems, "tap bars that are not heights inside it")


def test_drawn_bar_must_lie_inside_the_ring():
    cell = Cell("bars")
    with pytest.raises(LayoutError, match="must cross the ring"):
        substrate_ring(cell, Rect(0, 0, 20000, 20000), "VSS", bars=[20000])
    substrate_ring(cell, Rect(0, 0, 20000, 20000), "VSS", bars=[10000])
    assert cell.rings[-1].bars == (10000,)
    assert cell.rings[-1].manifest()["bars"] == [10.0]
