import klayout.db as db
import pytest

from liroot.layout.magic import Cell, LayoutError, Rect, nm, write_gds

MET1 = (68, 20)


@pytest.mark.parametrize("kind, w, l, nf, message", [
    ("nfet_nokit", 3, 2, 1, "unknown device"),
    ("nfet_g5v0d10v5", 0.4, 2, 1, "under the kit's minimum"),
    ("pfet_g5v0d10v5", 3, 0.45, 1, "under the kit's minimum"),
    ("nfet_g5v0d10v5", 3.002, 2, 1, "off the 5 nm grid"),
    ("nfet_g5v0d10v5", -3, 2, 1, "under the kit's minimum"),
    ("nfet_g5v0d10v5", 3, 2, 0, "nf must be"),
    ("nfet_g5v0d10v5", "3", 2, 1, "not a number"),
])
def test_bad_device_parameters(kind, w, l, nf, message):
    with pytest.raises(LayoutError, match=message):
        Cell("bad").device("M1", kind, 0, 0, w, l, nf)


def test_bad_wiring():
    cell = Cell("bad")
    with pytest.raises(LayoutError, match="unknown layer"):
        cell.box("m9", Rect(0, 0, 100, 100))
    with pytest.raises(LayoutError, match="not Manhattan"):
        cell.path("m1", 200, [(0, 0), (100, 100)])
    with pytest.raises(LayoutError, match="needs at least"):
        cell.via_stack(Rect(0, 0, 200, 200), "m1", "m2")
    with pytest.raises(LayoutError, match="empty rectangle"):
        Rect(0, 0, 0, 100)
    with pytest.raises(LayoutError, match="must sit on a metal"):
        cell.label("A", "poly", Rect(0, 0, 100, 100))
    with pytest.raises(LayoutError, match="placed twice"):
        cell.device("M1", "nfet_g5v0d10v5", 0, 0, 3, 2)
        cell.device("M1", "nfet_g5v0d10v5", 10, 0, 3, 2)


def test_grid():
    assert nm(1.005) == 1005
    with pytest.raises(LayoutError):
        nm(1.0025)


@pytest.mark.parametrize("kind, w, l, nf", [
    ("nfet_g5v0d10v5", 3, 2, 1),
    ("nfet_g5v0d10v5", 6, 1, 2),
    ("pfet_g5v0d10v5", 3, 2, 1),
    ("nfet_g5v0d10v5_bottom", 0.5, 19, 3),
    ("nfet_g5v0d10v5_bottom", 3, 2, 1),
])
def test_generator_offsets(tmp_path, kind, w, l, nf):
    """Every strip and gate contact we predict is metal 1 in the GDS that Magic writes."""
    cell = Cell("offsets")
    device = cell.device("M1", kind, 1, 2, w, l, nf)
    gds = write_gds(cell, tmp_path / "offsets.gds")

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("offsets")
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(*MET1))).merged()
    predicted = [device.sd(i) for i in range(nf + 1)]
    sides = ("bottom", "top") if device.spec.top_gate else ("bottom",)
    predicted += [device.gate(k, side) for k in range(nf) for side in sides]
    for rect in predicted:
        box = db.Region(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
        assert (box - metal).is_empty(), f"{rect} is not all metal 1"
    assert len(metal) == len(predicted)
    outline = device.outline
    bbox = top.bbox().to_dtype(layout.dbu)
    # the drawing reaches at most 20 nm over the outline's top, which the row gaps allow for
    assert 0 <= round(bbox.top * 1000) - outline.y1 <= 20


def test_painted_reads_only_its_layer():
    cell = Cell("painted")
    cell.lines += ["box 0um 0um 1um 1um", "paint m3", "box 0um 0um 2um 2um", "paint m2"]
    assert [(rect.x1, rect.y1) for rect in cell.painted("m3")] == [(1000, 1000)]
    assert cell.painted("m3", since=2) == []


def test_painted_garbled_box_fails():
    cell = Cell("painted")
    cell.lines += ["box 0um zero 1um 1um", "paint m3"]
    with pytest.raises(ValueError):
        cell.painted("m3")


def test_devices_whose_parameters_magic_hashes_alike_keep_their_own_cells(tmp_path):
    # Magic's own 30-bit hash gave these two the same cell, drawn one over the other
    cell = Cell("t")
    cell.device("A", "nfet_g5v0d10v5", 0, 0, 4, 8)
    cell.device("B", "nfet_g5v0d10v5_bottom", 20, 0, 4, 4)
    cell.device("C", "nfet_g5v0d10v5", 40, 0, 4, 8)
    layout = db.Layout()
    layout.read(str(write_gds(cell, tmp_path / "hash.gds")))
    names = {instance.property(61): instance.cell.name for instance in layout.top_cell().each_inst()}
    assert names["A"] == names["C"] != names["B"]
    assert all(name.startswith("sky130_fd_pr__nfet_g5v0d10v5_") for name in names.values())
