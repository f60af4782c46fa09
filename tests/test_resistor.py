import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from liroot import kit
from liroot.layout import resistor
from liroot.layout.magic import Cell, LayoutError, write_gds
from liroot.layout.units import INSTANCE_NAME

NAME = "res_50k"



@pytest.fixture(scope="module")
def built(tmp_path_factory):
    cell = Cell(NAME)
    sample = resistor.SAMPLES[NAME](cell)
    gds = write_gds(cell, tmp_path_factory.mktemp("resistor") / f"{NAME}.gds")
    return gds, sample


def edited(built, tmp_path, change):
    """The sample's GDS with change(layout, instances by name) applied, written to tmp_path."""
    layout = db.Layout()
    layout.read(str(built[0]))
    top = layout.cell(NAME)
    instances = {inst.property(INSTANCE_NAME): inst for inst in top.each_inst()}
    change(layout, instances)
    path = tmp_path / f"{NAME}.gds"
    layout.write(str(path))
    return str(path)


def expected(built):
    return built[1].checks["resistor"]


def has(problems, text):
    return any(text in problem for problem in problems)


# the sample as built

def test_sample_passes(built):
    strips, problems = resistor.inspect_array(str(built[0]), NAME, expected(built))
    assert problems == []
    assert [strip.name for strip in strips] == ["DUMMY_0", "R_0", "R_1", "R_2", "R_3", "DUMMY_1"]
    # drawn body against the parameter: l = 8.43 um between the contacts, w = 1.41 um
    assert [(strip.width, strip.length) for strip in strips] == [pytest.approx((1.41, 8.43))] * 6


def test_resistance_by_hand(built):
    """The kit's res_xhigh_po equations on the measured bodies give the 50 kOhm target.

    weff = 1.41 - 0.056 = 1.354 um, head = 188.2 / (1.354 + 1.41) = 68.09 ohm,
    body = 2000 * (8.43 - 0.0592) / 1.354 = 12364.5 ohm, so four units are
    4 * (2 * 68.09 + 12364.5) = 50002.9 ohm. Plain squares, 2000 * 4 * 8.43 / 1.41 = 47.83 kOhm,
    fall 4 % short because the kit narrows the body and adds the heads.
    """
    strips, _ = resistor.inspect_array(str(built[0]), NAME, expected(built))
    units = [strip for strip in strips if strip.name.startswith("R_")]
    total = 0.0
    for strip in units:
        weff = strip.width - 0.056
        total += 2 * 188.2 / (weff + 1.41) + 2000 * (strip.length - 0.0592) / weff
    assert total == pytest.approx(50002.9, abs=1)
    assert total == pytest.approx(50e3, rel=1e-3)
    assert 2000 * sum(strip.length / strip.width for strip in units) == pytest.approx(47830, abs=10)


def test_schematic_in_ngspice(built, tmp_path):
    """ngspice reads the sample's schematic at tt as the hand figure above."""
    (tmp_path / "cell.spice").write_text(built[1].netlist)
    deck = tmp_path / "r.sp"
    deck.write_text("* res_50k at 1 uA, tt\n" + kit.header(kit_root=os.environ["PDK_ROOT"]) + f"""
.include {tmp_path / 'cell.spice'}
X1 a 0 0 {NAME}
I1 0 a 1u
.control
set num_threads=1
op
print v(a)
.endc
.end
""")
    result = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", str(deck)],
                            capture_output=True, text=True, timeout=120)
    found = re.search(r"^v\(a\) = (\S+)", result.stdout, re.M)
    assert found, result.stdout + result.stderr
    assert float(found[1]) / 1e-6 == pytest.approx(50002.9, rel=1e-3)


# edited layouts

def delete(name):
    return lambda layout, instances: instances[name].delete()


def move(name, dx_um, dy_um):
    def change(layout, instances):
        instances[name].transform(db.Trans(round(dx_um / layout.dbu), round(dy_um / layout.dbu)))
    return change


def swap(first, second):
    def change(layout, instances):
        a, b = instances[first], instances[second]
        dx = b.bbox().left - a.bbox().left
        a.transform(db.Trans(dx, 0))
        b.transform(db.Trans(-dx, 0))
    return change


PITCH = 1.41 + 0.48


@pytest.mark.parametrize("change, text", [
    (delete("DUMMY_0"), "no dummy strip at the left end"),
    (delete("DUMMY_1"), "no dummy strip at the right end"),
    (delete("R_3"), "3 units of R, expected 4"),
    (move("R_1", 5 * PITCH, 0), "no dummy strip at the right end"),
    (move("R_2", 0, 20), "2 rows"),
    (swap("R_0", "R_1"), "row order DUMMY_0 R_1 R_0"),
], ids=["left dummy removed", "right dummy removed", "unit missing", "unit past the dummy",
        "unit off the row", "units swapped"])
def test_edited_layout_fails(built, tmp_path, change, text):
    problems = resistor.check_layout(edited(built, tmp_path, change), NAME, expected(built))
    assert has(problems, text), problems


def test_marker_removed_fails(built, tmp_path):
    def change(layout, instances):
        layout.clear_layer(layout.find_layer(*resistor.URPM))
    problems = resistor.check_layout(edited(built, tmp_path, change), NAME, expected(built))
    assert has(problems, "R_0: 0 resistor bodies"), problems


@pytest.mark.parametrize("other, spread", [(8.43, None), (8.44, "8.430 to 8.440"), (8.42, "8.420 to 8.430")])
def test_unequal_length(tmp_path, other, spread):
    """Five generator strips in a row, R_1 drawn with its own l; the generator's least step either way fails."""
    cell = Cell("lengths")
    names = ["DUMMY_0", "R_0", "R_1", "R_2", "DUMMY_1"]
    for index, name in enumerate(names):
        l = other if name == "R_1" else 8.43
        cell.gencell(name, resistor.generator(1410), {"w": "1.410", "l": l, "guard": 0},
                     index * PITCH, 0)
    gds = write_gds(cell, tmp_path / "lengths.gds")
    wanted = {"device": "R", "units": 3, "order": names, "w": 1.41, "l": 8.43}
    problems = resistor.check_layout(str(gds), "lengths", wanted)
    if spread is None:
        assert problems == []
    else:
        assert has(problems, f"unequal strip lengths, {spread} um"), problems
        assert has(problems, f"R_1 is {other:.3f} um long"), problems


def widen(name, delta_nm):
    """One strip on a copy of its cell, with the right edge of its poly and poly.res shapes moved by delta_nm."""
    def change(layout, instances):
        step = round(delta_nm / 1000 / layout.dbu)
        instance = instances[name]
        source = layout.cell(instance.cell_index)
        copy = layout.create_cell(f"{source.name}_{name}")
        copy.copy_shapes(source)
        for layer in (resistor.POLY, resistor.POLY_RES):
            shapes = copy.shapes(layout.find_layer(*layer))
            for shape in list(shapes.each()):
                box = shape.box
                shapes.replace(shape, db.Box(box.left, box.bottom, box.right + step, box.top))
        instance.cell_index = copy.cell_index()
    return change


@pytest.mark.parametrize("name, delta_nm", [("R_1", 0), ("R_1", 1), ("R_1", -1), ("DUMMY_0", 1), ("DUMMY_1", -1)])
def test_strip_width(built, tmp_path, name, delta_nm):
    # Every body must be drawn at w = 1.41 um to the nm, so one database unit either way fails.
    # The generator draws each kit width only, so the odd strip is an edited copy.
    strips, problems = resistor.inspect_array(edited(built, tmp_path, widen(name, delta_nm)), NAME, expected(built))
    width = (1410 + delta_nm) / 1000
    assert {strip.name: strip.width for strip in strips}[name] == pytest.approx(width, abs=1e-9)
    if delta_nm == 0:
        assert problems == []
    else:
        assert problems == [f"{NAME}: {name} is {width:.3f} um wide, expected 1.410 um"]


# bad inputs

def test_missing_and_garbled_gds(built, tmp_path):
    assert has(resistor.check_layout(str(tmp_path / "absent.gds"), NAME, expected(built)), "no such file")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    assert has(resistor.check_layout(str(garbled), NAME, expected(built)), "unreadable")
    assert has(resistor.check_layout(str(built[0]), "other", expected(built)), "no cell other")


@pytest.mark.parametrize("wanted, text", [
    ({}, "bad expectation"),
    ({"device": "R", "units": 5, "order": ["DUMMY_0", "R_0", "DUMMY_1"], "w": 1.41, "l": 8.43}, "lists 1 units"),
    ({"device": "R", "units": 1, "order": ["R_0", "DUMMY_1"], "w": 1.41, "l": 8.43}, "no dummy at an end"),
    ({"device": "Q", "units": 1, "order": ["DUMMY_0", "Q_0", "DUMMY_1"], "w": 1.41, "l": 8.43}, "no units Q_i"),
])
def test_bad_expectation_fails(built, wanted, text):
    assert has(resistor.check_layout(str(built[0]), NAME, wanted), text)


@pytest.mark.parametrize("args, message", [
    ((1.0, 10, 4), "not a kit width"),
    ((1.415, 10, 4), "not a kit width"),
    ((1.41, 0.50, 4), "under 0.51 um"),
    ((1.41, 8.435, 4), "multiple of 0.01 um"),
    ((1.41, 10.002, 4), "off the 5 nm grid"),
    ((1.41, 10, 0), "units must be"),
    ((1.41, 10, 2.0), "units must be"),
    ((1.41, 10, True), "units must be"),
    ((1.41, 10, 4, "mixed"), "series or parallel"),
    ((1.41, 10, 4, "series", 0), "dummies must be"),
    ((1.41, 10, 4, "series", 1, "DUMMY"), "bad device name"),
    ((1.41, 10, 4, "series", 1, "R 1"), "bad device name"),
])
def test_bad_parameters(args, message):
    cell = Cell("bad")
    with pytest.raises(LayoutError, match=message):
        resistor.draw(cell, 0, 0, *args)
    assert cell.lines == [] and cell.devices == {}


def test_shortest_strip_is_accepted():
    cell = Cell("short")
    array = resistor.draw(cell, 0, 0, 0.35, 0.51, 2, "parallel", dummies=2)
    assert array.order == ["DUMMY_0", "DUMMY_1", "R_0", "R_1", "DUMMY_2", "DUMMY_3"]
    assert resistor.netlist_lines(array) == [
        "XR0 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.51",
        "XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.51",
    ]


def test_second_array_numbers_its_dummies_on():
    cell = Cell("two")
    resistor.draw(cell, 0, 0, 1.41, 2, 1)
    second = resistor.draw(cell, 0, 20, 1.41, 2, 2, device="Q")
    assert second.order == ["DUMMY_2", "Q_0", "Q_1", "DUMMY_3"]
    with pytest.raises(LayoutError, match="already holds units of Q"):
        resistor.draw(cell, 0, 40, 1.41, 2, 1, device="Q")
