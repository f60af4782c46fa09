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


@pytest.mark.parametrize("x, counted", [(3.45, 1), (3.55, 0)])
def test_within_counts_the_devices_whose_centres_lie_in_the_box(tmp_path, x, counted):
    # a second nfet's centre at x + 0.5, against the box's right edge at 4 um
    gds = synthetic(tmp_path / "within.gds", [("MN1", NFET, 0, 0), ("MN2", NFET, x, 0)], [(1.5, -1, 2, 2)])
    expected = {"devices": {NFET: 1 + counted, PFET: 0}, "within": [-1, -1, 4, 2]}
    assert logic.check_layout(gds, "top", expected) == []
    assert logic.check_layout(gds, "top", dict(expected, devices={NFET: 2 - counted, PFET: 0})) != []


@pytest.mark.parametrize("box", [[0, 0, 1], [2, 0, 1, 1], [0, 0, 1, "1"], "0 0 1 1"])
def test_a_garbled_box_fails(tmp_path, box):
    gds = synthetic(tmp_path / "box.gds", [("MN1", NFET, 0, 0)], [(1.5, -1, 2, 2)])
    problems = logic.check_layout(gds, "top", {"devices": {NFET: 1, PFET: 0}, "within": box})
    assert says(problems, "within must be a box")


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


# gates in rows under one n-well

def nand2(name, a, b, y):
    return ("nand2", name, {"A": a, "B": b, "Y": y})


@pytest.mark.parametrize("name, gates", [("logic_and2", {"N1": 2, "I1": 1}),
                                         ("logic_xor2", {"N1": 2, "N2": 2, "N3": 2, "N4": 2})])
def test_row_sample_passes(built, name, gates):
    gds, expected = built[name]
    lines, problems = logic.inspect(gds, name, expected)
    assert problems == []
    total = sum(gates.values())
    assert expected["devices"] == {NFET: total, PFET: total}
    assert expected["gates"] == {gate: {NFET: count, PFET: count} for gate, count in gates.items()}
    assert f"gates: {len(gates)}" in lines


def test_row_gate_short_of_a_device_fails(built, tmp_path):
    gds, expected = built["logic_xor2"]

    def change(layout, top):
        for instance in top.each_inst():
            if instance.property(61) == "N3_MPA":
                instance.delete()
                break

    problems = logic.check_layout(edited(gds, tmp_path / "x.gds", "logic_xor2", change), "logic_xor2", expected)
    assert says(problems, f"gate N3 holds 1 {PFET} devices, expected 2")
    assert says(problems, f"7 {PFET} devices, expected 8")


def test_row_device_of_no_gate_fails(built, tmp_path):
    gds, expected = built["logic_xor2"]

    def change(layout, top):
        for instance in top.each_inst():
            if instance.property(61) == "N4_MNB":
                instance.set_property(61, "STRAY_MNB")

    problems = logic.check_layout(edited(gds, tmp_path / "x.gds", "logic_xor2", change), "logic_xor2", expected)
    assert says(problems, "devices STRAY_MNB belong to no gate")
    assert says(problems, f"gate N4 holds 1 {NFET} devices, expected 2")


@pytest.mark.parametrize("gates", [{}, {"N1": {NFET: 2, PFET: 2}},
                                   {"N 1": {NFET: 8, PFET: 8}}, {"N1": {NFET: 8}}, ["N1"]])
def test_garbled_gate_expectation_fails(built, gates):
    gds, _ = built["logic_xor2"]
    expected = {"devices": {NFET: 8, PFET: 8}, "gates": gates}
    assert says(logic.check_layout(gds, "logic_xor2", expected), "unreadable expectation")


def test_unknown_expectation_key_fails(built):
    gds, expected = built["logic_xor2"]
    assert says(logic.check_layout(gds, "logic_xor2", {**expected, "rows": 2}), "unknown keys rows")


def test_nand2_output_track_over_its_own_net():
    plan = logic.plan_rows([[nand2("U1", "A", "B", "Y")]], [("A", 0), ("B", 0), ("Y", 0)])
    levels = plan.levels[0]
    # the slot (X, Y) puts X under Y; A and B are wires across the channel and take any level
    assert levels["U1_X"] < levels["Y"]
    assert plan.risers == {}
    assert [fet.name for pair in plan.columns[0] for fet in pair] == ["U1_MNB", "U1_MPB", "U1_MNA", "U1_MPA"]


def test_spans_that_keep_the_spacing_share_a_level():
    # the second span starts exactly M3_SPACE after the first ends, the third 5 nm short of that
    spans = {"P": (0, 1000), "Q": (1300, 2300), "R": (2595, 3595)}
    assert logic._pack(spans, {}, 0) == {"P": 0, "Q": 0, "R": 1}


def test_net_below_goes_first_whatever_its_place():
    spans = {"P": (0, 1000), "Q": (5000, 6000)}
    assert logic._pack(spans, {"P": {"Q"}}, 0) == {"Q": 0, "P": 1}
    assert logic._pack(spans, {"Q": {"P"}}, 0) == {"P": 0, "Q": 1}


def test_tracks_that_need_each_other_lower_raise():
    with pytest.raises(LayoutError, match="each need another's lower"):
        logic._pack({"P": (0, 1000), "Q": (0, 1000)}, {"P": {"Q"}, "Q": {"P"}}, 0)


def test_a_pin_holds_its_level_to_the_right_edge():
    rows = [[nand2("U1", "A", "B", "M"), nand2("U2", "M", "C", "Y")]]
    plan = logic.plan_rows(rows, [("A", 0), ("B", 0), ("C", 0), ("Y", 0)])
    pinned = [plan.levels[0][net] for net in ("A", "B", "C", "Y")]
    assert len(set(pinned)) == 4


def test_two_rows_join_their_tracks_with_risers_a_column_apart():
    plan = logic.plan_rows(logic.XOR2_ROWS, logic.XOR2_PINS)
    assert set(plan.risers) == {"B", "M", "P"}
    xs = sorted(plan.risers.values())
    assert all(b - a >= logic.COLUMN_PITCH for a, b in zip(xs, xs[1:]))


def test_row_drawing_at_the_given_corner_with_pins_at_the_right_edge():
    cell = Cell("t")
    row = logic.draw_rows(cell, logic.XOR2_ROWS, 3.5, 2.0, logic.XOR2_PINS)
    assert (row.outline.x0, row.outline.y0) == (3500, 2000)
    assert len(row.pins["B"]) == 2 and set(row.pins) == {"A", "B", "Y", "VDD", "VSS"}
    for net, shapes in row.pins.items():
        for layer, rect in shapes:
            assert rect.x1 == row.outline.x1 or (net == "VSS" and layer == "m1")
    # one bar across the n-tap ring between the two pfet rows
    assert [ring.bars for ring in cell.rings] == [(cell.rings[0].bars[0],), ()]
    assert len(cell.painted("m4")) == 3 and len(cell.painted("via3")) == 6


def test_row_drawing_with_pins_at_the_left_edge():
    cell = Cell("t")
    row = logic.draw_rows(cell, logic.XOR2_ROWS, 3.5, 2.0, logic.XOR2_PINS, side="left")
    assert (row.outline.x0, row.outline.y0) == (3500, 2000)
    right = logic.draw_rows(Cell("r"), logic.XOR2_ROWS, 3.5, 2.0, logic.XOR2_PINS)
    assert row.outline == right.outline
    for net, shapes in row.pins.items():
        for layer, rect in shapes:
            if net == "VSS":
                assert layer == "m1" and rect.x0 - row.outline.x0 < logic.MARGIN
            else:
                assert rect.x0 == row.outline.x0 and rect.x1 < row.outline.x1 - 5000, net
    # each pin's track runs from the edge to its vias, so it leaves the right edge free
    for rect in cell.painted("m3"):
        assert rect.x1 < row.outline.x1 - logic.MARGIN


def test_pins_at_another_side_raise():
    with pytest.raises(LayoutError, match="left or the right edge"):
        logic.plan_rows(logic.XOR2_ROWS, logic.XOR2_PINS, side="top")


def test_row_names_taken_in_the_cell_raise():
    cell = Cell("t")
    logic.draw_rows(cell, logic.XOR2_ROWS, 0, 0, logic.XOR2_PINS)
    with pytest.raises(LayoutError, match="already holds N1_MNA"):
        logic.draw_rows(cell, logic.XOR2_ROWS, 0, 30, logic.XOR2_PINS)


@pytest.mark.parametrize("rows, pins, message", [
    ([], (), "one row or two"),
    ([[nand2("U1", "A", "B", "Y")]] * 3, (), "one row or two"),
    ([[]], (), "must list its gates"),
    ([[("dff", "U1", {"D": "D", "CLK": "C", "Q": "Q"})]], (), "two tracks for one net"),
    ([[nand2("U1", "A", "B", "Y"), nand2("U1", "A", "B", "Z")]], (), "used once"),
    ([[nand2("U_1", "A", "B", "Y")]], (), "letters and digits"),
    ([[("nand2", "U1", {"A": "A", "Y": "Y"})]], (), "must give a net for each"),
    ([[nand2("U1", "A", "VDD", "Y")]], (), "no signal net"),
    ([[nand2("U1", "A", "B", "U1_X")]], (), "clash with a gate's own nets"),
    ([[("inv", "U1", {"A": "A", "Y": "Y"})]], [("A", 0)], "Y reaches one terminal and is no pin"),
    ([[nand2("U1", "A", "B", "Y")]], [("A", 0), ("B", 0), ("Y", 1)], "must name a net of the row"),
    ([[nand2("U1", "A", "B", "Y")]], [("A", 0), ("B", 0), ("Y", 0), ("Y", 0)], "listed twice"),
])
def test_bad_rows_raise(rows, pins, message):
    with pytest.raises(LayoutError, match=message):
        logic.plan_rows(rows, pins)


def test_one_row_has_no_bar_and_no_riser():
    cell = Cell("t")
    row = logic.draw_rows(cell, logic.AND2_ROWS, 0, 0, logic.AND2_PINS)
    assert [ring.bars for ring in cell.rings] == [(), ()]
    assert cell.painted("m4") == [] and set(row.pins) == {"A", "B", "Y", "VDD", "VSS"}
    # VDD leaves from the n-tap ring's top side
    assert row.pins["VDD"][0][1].centre[1] == row.rings["VDD"].y1


def test_row_schematic_computes_xor():
    lines = logic.row_netlist(logic.XOR2_ROWS)
    assert lines[0] == "XN1 A B M VDD VSS logic_nand2" and len(lines) == 4
    for a in (0, 1):
        for b in (0, 1):
            nets = {"A": a, "B": b}
            for line in lines:
                _, x, y, out, *_ = line.split()
                nets[out] = 1 - (nets[x] & nets[y])
            assert nets["Y"] == a ^ b
