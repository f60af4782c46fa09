import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from liroot.layout.guard import MET1, TAP, check_rings, inspect_rings

ROOT = Path(__file__).resolve().parents[1]


def frame(left, bottom, right, top, cut=False, width=1.0):
    bars = [
        db.DBox(left, bottom, right, bottom + width),
        db.DBox(left, bottom, left + width, top),
        db.DBox(right - width, bottom, right, top),
    ]
    if cut:
        middle = (left + right) / 2
        bars += [db.DBox(left, top - width, middle - 0.5, top), db.DBox(middle + 0.5, top - width, right, top)]
    else:
        bars.append(db.DBox(left, top - width, right, top))
    return bars


def write_gds(folder, shapes, name="guard.gds"):
    # shapes sit in a child cell so that the check has to flatten
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring_top")
    part = layout.create_cell("ring_part")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            part.shapes(index).insert(box)
    top.insert(db.DCellInstArray(part.cell_index(), db.DTrans(5.0, 5.0)))
    path = folder / name
    layout.write(str(path))
    return str(path)


def ring(cut_tap=False, cut_metal=False):
    return {TAP: frame(0, 0, 20, 20, cut_tap), MET1: frame(0, 0, 20, 20, cut_metal)}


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
