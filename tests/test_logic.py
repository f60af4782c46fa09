import klayout.db as db
import pytest

from liroot.build import write_cell
from liroot.layout import logic
from liroot.layout.logic import NFET, PFET
from liroot.layout.magic import Cell, LayoutError

NWELL = (64, 20)
TAP = (65, 44)
BODY = (66, 20)   # any layer for a synthetic device's outline


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every sample cell through Magic: cell name -> (gds path, expectation)."""
    build = tmp_path_factory.mktemp("logic")
    cells = {}
    for name, sample_function in logic.SAMPLES.items():
        cell = Cell(name)
        sample = sample_function(cell)
        cells[name] = (str(write_cell(build, cell, sample)), sample.checks["logic"])
    return cells


def says(problems, text):
    return any(text in problem for problem in problems)


def edited(source, target, cell_name, change):
    layout = db.Layout()
    layout.read(source)
    change(layout, layout.cell(cell_name))
    layout.write(str(target))
    return str(target)


# built samples

COUNTS = {"logic_inv": 1, "logic_nand2": 2, "logic_nor2": 2, "logic_aoi21": 3, "logic_tgate": 1, "logic_dff": 10}


@pytest.mark.parametrize("name", sorted(COUNTS))
def test_sample_passes(built, name):
    gds, expected = built[name]
    lines, problems = logic.inspect(gds, name, expected)
    assert problems == []
    assert expected == {"devices": {NFET: COUNTS[name], PFET: COUNTS[name]}}
    assert f"{NFET} devices: {COUNTS[name]}" in lines
    assert any(line.startswith("farthest from its tap:") for line in lines)


def test_missing_device_fails(built, tmp_path):
    gds, expected = built["logic_nand2"]

    def change(layout, top):
        for instance in top.each_inst():
            if instance.property(61) == "MPA":
                instance.delete()
                break

    problems = logic.check_layout(edited(gds, tmp_path / "x.gds", "logic_nand2", change), "logic_nand2", expected)
    assert says(problems, f"1 {PFET} devices, expected 2")


def test_extra_device_fails(built):
    gds, _ = built["logic_nor2"]
    problems = logic.check_layout(gds, "logic_nor2", {"devices": {NFET: 3, PFET: 2}})
    assert says(problems, f"2 {NFET} devices, expected 3")


@pytest.mark.parametrize("well, wanted", [(True, "n-tap"), (False, "p-tap")])
def test_missing_tap_fails(built, tmp_path, well, wanted):
    gds, expected = built["logic_inv"]

    def change(layout, top):
        # the rings are the only taps, and they are drawn in the top cell
        taps = db.Region(top.shapes(layout.layer(*TAP)))
        wells = db.Region(top.begin_shapes_rec(layout.layer(*NWELL)))
        kept = taps - wells if well else taps & wells
        top.shapes(layout.layer(*TAP)).clear()
        top.shapes(layout.layer(*TAP)).insert(kept)

    problems = logic.check_layout(edited(gds, tmp_path / "x.gds", "logic_inv", change), "logic_inv", expected)
    assert says(problems, f"no {wanted} for")


def test_missing_and_garbled_gds_fail(built, tmp_path):
    _, expected = built["logic_inv"]
    assert says(logic.check_layout(str(tmp_path / "none.gds"), "logic_inv", expected), "no such file")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02 not a layout" * 10)
    assert says(logic.check_layout(str(garbled), "logic_inv", expected), "unreadable")
    gds, _ = built["logic_inv"]
    assert says(logic.check_layout(gds, "logic_nand2", expected), "no cell logic_nand2")


@pytest.mark.parametrize("expected", [{}, {"devices": {NFET: 1}}, {"devices": {NFET: 1, PFET: "1"}},
                                      {"devices": {NFET: 0, PFET: 0}}, {"devices": {NFET: True, PFET: 1}}, None])
def test_garbled_expectation_fails(built, expected):
    gds, _ = built["logic_inv"]
    assert says(logic.check_layout(gds, "logic_inv", expected), "unreadable expectation")


# synthetic devices and taps, for the reach

def synthetic(path, devices, taps, wells=()):
    """A top cell with one 1 um square device instance for each (name, kind, x, y) and tap boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, kind, x, y in devices:
        child = layout.create_cell(f"sky130_fd_pr__{kind}_{name}")
        child.shapes(layout.layer(*BODY)).insert(db.DBox(0, 0, 1, 1))
        instance = top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
        instance.set_property(61, name)
    for box in taps:
        top.shapes(layout.layer(*TAP)).insert(db.DBox(*box))
    for box in wells:
        top.shapes(layout.layer(*NWELL)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def reach_case(tmp_path, far):
    """An nfet at (0, 0) to (1, 1) um with a p-tap starting far - 1 um right of it, so its left edge is far away."""
    return synthetic(tmp_path / "reach.gds", [("MN1", NFET, 0, 0)], [(far, -1, far + 0.5, 2)])


@pytest.mark.parametrize("far, passes", [(14.95, True), (15.05, False)])
def test_reach_just_inside_and_just_past(tmp_path, far, passes):
    problems = logic.check_layout(reach_case(tmp_path, far), "top", {"devices": {NFET: 1, PFET: 0}})
    assert (problems == []) == passes
    if not passes:
        assert says(problems, "MN1 reaches 15.050 um from the nearest p-tap, more than 15.0 um")


@pytest.mark.parametrize("order", [("MN1", "MN2"), ("MN2", "MN1")])
def test_farthest_device_in_both_orders(tmp_path, order):
    # MN1 is 6 um from the first tap, MN2 9 um from the second
    places = {"MN1": (0, 0), "MN2": (0, 10)}
    taps = [(6, -1, 7, 1), (9, 9, 10, 12)]
    devices = [(name, NFET, *places[name]) for name in order]
    lines, problems = logic.inspect(synthetic(tmp_path / "two.gds", devices, taps), "top",
                                    {"devices": {NFET: 2, PFET: 0}})
    assert problems == []
    assert "farthest from its tap: MN2 at 9.000 um" in lines


@pytest.mark.parametrize("taps", [[(3, 0, 4, 1), (8, 0, 9, 1)], [(8, 0, 9, 1), (3, 0, 4, 1)]])
def test_nearest_tap_in_both_orders(taps):
    assert logic.farthest_point((0, 0, 1, 1), taps) == pytest.approx(3.0, abs=1e-9)


def test_farthest_point_by_hand():
    # a tap up and to the right: the far corner (0, 0) is 3 um across and 4 um down from its corner
    assert logic.farthest_point((0, 0, 1, 1), [(3, 4, 5, 6)]) == pytest.approx(5.0, abs=1e-9)
    # taps at both ends: the middle of the device is farthest, 2 um from either
    assert logic.farthest_point((0, 0, 4, 1), [(-1, 0, 0, 1), (4, 0, 5, 1)]) == pytest.approx(2.0, abs=1e-9)
    assert logic.farthest_point((0, 0, 1, 1), []) == float("inf")


def test_pfet_needs_an_n_tap_in_its_well(tmp_path):
    well = (-2, -2, 20, 3)
    inside = synthetic(tmp_path / "in.gds", [("MP1", PFET, 0, 0)], [(5, 0, 6, 1)], [well])
    assert logic.check_layout(inside, "top", {"devices": {NFET: 0, PFET: 1}}) == []
    # the same tap outside the well is a p-tap, which a pfet cannot use
    outside = synthetic(tmp_path / "out.gds", [("MP1", PFET, 0, 0)], [(5, 0, 6, 1)], [(-2, -2, 2, 3)])
    problems = logic.check_layout(outside, "top", {"devices": {NFET: 0, PFET: 1}})
    assert says(problems, "no n-tap for MP1")
    bare = synthetic(tmp_path / "bare.gds", [("MP1", PFET, 0, 0)], [(5, 0, 6, 1)])
    assert says(logic.check_layout(bare, "top", {"devices": {NFET: 0, PFET: 1}}), "is outside the n-well")


# drawing and schematics

def test_unknown_gate_raises():
    with pytest.raises(LayoutError, match="unknown gate"):
        logic.draw(Cell("t"), "xor2", 0, 0)
    with pytest.raises(LayoutError, match="unknown gate"):
        logic.netlist("nand3")


def test_gate_drawn_twice_in_one_cell_needs_a_prefix():
    cell = Cell("t")
    logic.draw(cell, "inv", 0, 0)
    with pytest.raises(LayoutError, match="already holds MN, MP"):
        logic.draw(cell, "inv", 20, 0)
    logic.draw(cell, "inv", 20, 0, prefix="U1")
    assert set(cell.devices) == {"MN", "MP", "U1MN", "U1MP"}
    with pytest.raises(LayoutError, match="prefix"):
        logic.draw(cell, "inv", 40, 0, prefix="U 2")


def test_outline_at_the_given_corner():
    gate = logic.draw(Cell("t"), "nand2", 3.5, 2.0)
    assert (gate.outline.x0, gate.outline.y0) == (3500, 2000)
    assert set(gate.pins) == {"A", "B", "Y", "VDD", "VSS"}


def test_track_order_that_crosses_raises():
    gate = logic.GATES["nand2"]
    with pytest.raises(LayoutError, match="needs X's track lower"):
        logic.plan_tracks(logic.Gate(gate.ports, gate.columns, ("Y", "X")))
    with pytest.raises(LayoutError, match="needs a track"):
        logic.plan_tracks(logic.Gate(gate.ports, gate.columns, ("Y",)))
    dff = logic.GATES["dff"]
    with pytest.raises(LayoutError, match="needs CLKB's track lower|needs CLKI's track lower"):
        logic.plan_tracks(logic.Gate(dff.ports, dff.columns, ("CLKB", "CLKI") + dff.tracks[3:]))


def test_schematic_lines():
    assert logic.netlist("inv") == [
        "XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5",
        "XMP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5",
    ]
    lines = logic.netlist("dff")
    assert len(lines) == 20 and not any(" m=" in line for line in lines)


def truth(kind, inputs):
    """Logic value of a gate's schematic by switch-level evaluation of its netlist."""
    lines = logic.netlist(kind)
    nets = {"VDD": 1, "VSS": 0, **inputs}
    for _ in range(len(lines) + 2):
        for line in lines:
            _, drain, gate, source, _, model, *_ = line.split()
            on = nets.get(gate) == (1 if "nfet" in model else 0)
            if on:
                for a, b in ((drain, source), (source, drain)):
                    if a in nets and b not in nets:
                        nets[b] = nets[a]
    return nets.get("Y")


@pytest.mark.parametrize("kind, function", [
    ("inv", lambda a: 1 - a),
    ("nand2", lambda a, b: 1 - (a & b)),
    ("nor2", lambda a, b: 1 - (a | b)),
    ("aoi21", lambda a1, a2, b: 1 - ((a1 & a2) | b)),
])
def test_schematics_compute_their_function(kind, function):
    names = [port for port in logic.GATES[kind].ports if port not in ("Y", "VDD", "VSS")]
    for code in range(2 ** len(names)):
        values = {name: (code >> k) & 1 for k, name in enumerate(names)}
        assert truth(kind, values) == function(*values.values()), values
