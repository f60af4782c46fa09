import re
from pathlib import Path

import pytest

from liroot import measure
from liroot.bench import follower_loop, points
from liroot.bench.ngspice import SimulationError
from liroot.bench.points import Point, Solution

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"
GOOD_TABLE = (CASES / "points_table_good.txt").read_text()
OP_RAW = (CASES / "points_op_raw.txt").read_text()
SELF_FOUND = (CASES / "self_found_netlist.spice").read_text()
NODE_A = follower_loop.EXTRACTED.vector()
# the gain switch node follows the gain code's lowest bit, so only the gain extremes move it
NAMES = ["v(vin)", "v(iout)", "v(tos0)", NODE_A, "v(xdut.xfollower_tail)", "v(xdut.xgain_ntg0)",
         "v(xdut.x12#dbody)", "i(vdd)", "i(vout)", "i(vsense)"]
SETTINGS = [Point(0.5), Point(1.0, tos=3), Point(2.0, tgain=9)]
HELD = {"xdut.xfollower_a", "xdut.xfollower_tail"}


def working(vin, tos=follower_loop.TOS_CODE, tgain=follower_loop.TGAIN_CODE):
    return {"node_a": max(vin, 0.0), "iout": 8e-6 + 2e-6 * vin + 0.1e-6 * (tos - 16) + 0.5e-6 * (tgain - 8),
            "idd": 0.3e-3, "isense": 5e-6, "iterations": 12}


START_IOUT = working(2.0)["iout"]


# ngspice output

def raw_text(names, rows, plot="Operating Point"):
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    lines = ["Title: stand-in", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds[name[0]]}" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines += [f" {number}\t{row[0]:.15e}", *(f"\t{value:.15e}" for value in row[1:]), ""]
    return "\n".join(lines) + "\n"


def raw_row(answer, vin, tos, tgain):
    return [vin, follower_loop.V_IOUT, 1.8 * (tos & 1), answer["node_a"], 3.1, 5.0 * (tgain & 1), 5.0,
            -answer["idd"], -answer["iout"], answer["isense"]]


def table_lines(answer):
    return [f"{name} = {answer[name]:.12e}" for name in points.QUANTITIES]


def nodesets(deck):
    return set(re.findall(r"^\.nodeset v\((\S+)\)=", deck.read_text(), re.MULTILINE))


class Spice:
    """Runs the control block of a deck on working(), with faults planted by deck label and op number.

    The label is the deck's name less the run's. In a transient the number is that of the setting in
    force, so faults land on a schedule step rather than on a time."""

    def __init__(self, faults=None, edits=None):
        self.faults, self.edits, self.decks = faults or {}, edits or {}, []

    def answer(self, label, number, vin, tos, tgain):
        return working(vin, tos, tgain) | self.faults.get((label, number), {})

    def __call__(self, deck, table_name):
        text = deck.read_text()
        label = deck.stem.removeprefix("t_")
        self.decks.append(label)
        (deck.parent / table_name).unlink(missing_ok=True)

        files, setting, total, number = {}, {}, 0, -1
        for line in text.split(".control", 1)[1].splitlines():
            fields = line.split()
            if match := re.fullmatch(r"alter (\w+) dc = (\S+)", line):
                setting[match.group(1)] = float(match.group(2))
            elif line == "op":
                number += 1
                tos, tgain = int(setting["vtcode"]), int(setting["vgcode"])
                answer = self.answer(label, number, setting["vin"], tos, tgain)
                total += answer["iterations"]
                raw = raw_text(NAMES, [raw_row(answer, setting["vin"], tos, tgain)])
            elif fields[:1] == ["tran"]:
                raw = raw_text(["time"] + NAMES, self.transient(text, label, setting["vin"], *map(float, fields[2:4])),
                               "Transient Analysis")
            elif fields[:1] == ["write"]:
                files[fields[1]] = raw
            elif ">>" in fields:
                if fields[0] == "rusage":
                    lines = [f"Total iterations = {total}"]
                elif fields[0] == "echo":
                    lines = [line.split('"')[1]]
                else:
                    lines = table_lines(answer)
                files[fields[-1]] = files.get(fields[-1], "") + "\n".join(lines) + "\n"

        for name, content in files.items():
            if name in self.edits:
                content = self.edits[name](content)
            if content is not None:
                (deck.parent / name).write_text(content)
        return deck.parent / table_name

    def transient(self, text, label, vin, stop, start):
        """Rows every microsecond from start to stop, each at the codes that the bit steps hold at its time."""
        steps = {}
        for pin in follower_loop.TOS + follower_loop.TGAIN:
            values = re.search(rf"^Vstep{pin.lower()} STEP{pin} 0 dc \S+ pwl\(([^)]*)\)", text,
                               re.MULTILINE | re.IGNORECASE).group(1).split()
            steps[pin] = list(zip(map(float, values[0::2]), (int(float(value)) for value in values[1::2])))
        rows = []
        for step in range(round((stop - start) / 1e-6) + 1):
            time = round(start + step * 1e-6, 12)
            tos, tgain = (sum([level for corner, level in steps[pin] if corner <= time][-1] << bit
                              for bit, pin in enumerate(pins)) for pins in (follower_loop.TOS, follower_loop.TGAIN))
            number = sum(corner < time for corner, _ in steps["TOS0"][1::2])
            rows.append([time, *raw_row(self.answer(label, number, vin, tos, tgain), vin, tos, tgain)])
        return rows


@pytest.fixture
def bench(tmp_path, monkeypatch):
    def make(**options):
        spice = Spice(**options)
        monkeypatch.setattr(points, "simulate", spice)
        (tmp_path / "netlist.spice").write_text(SELF_FOUND)
        solver = points.Solver(tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice", "t",
                               top="sqrt_extractor", site=follower_loop.EXTRACTED)
        return spice, solver
    return make


# points table

def test_table_of_two_points():
    first, second = points.read_table(GOOD_TABLE, 2)
    assert (first.iterations, second.iterations) == (15, 9)
    assert first.node_a == pytest.approx(1.999912345679)
    assert first.iout == pytest.approx(14.12345678901e-6)
    assert first.idd == pytest.approx(312.3456789012e-6)
    assert second.isense == pytest.approx(-4.98765432109e-6)


def swapped_heads(text):
    return text.replace("point 0", "point X").replace("point 1", "point 0").replace("point X", "point 1")


@pytest.mark.parametrize("text", [
    GOOD_TABLE.replace("point 1\n", "point 1\nError: singular matrix\n"),
    GOOD_TABLE.replace("idd = 3.012345678901e-04", "idd = undefined"),
    GOOD_TABLE.replace("iout = 9.876543210987e-06", "iout = nan"),
    swapped_heads(GOOD_TABLE),
    "\n".join(GOOD_TABLE.splitlines()[:7]),
    GOOD_TABLE + "Total iterations = 30\n",
    "",
], ids=["garbled", "text", "nan", "order", "short", "trailing", "empty"])
def test_table_out_of_place_fails(text):
    with pytest.raises(measure.MeasureError):
        points.read_table(text, 2)


# flaws

@pytest.mark.parametrize("vin, node_a, flawed", [
    (1.0, 1.099, False), (1.0, 1.101, True), (1.0, 0.901, False), (1.0, 0.899, True),
    (0.0, 0.099, False), (0.0, 0.101, True), (0.0, -0.101, True),
    (-0.5, 0.099, False), (-0.5, -0.45, True),
])
def test_node_a_against_vin(vin, node_a, flawed):
    assert (points.flaw(Point(vin), Solution(node_a, 10e-6, 0.3e-3, 5e-6, 12)) is not None) == flawed


@pytest.mark.parametrize("iout, flawed", [(39.9e-6, False), (40.1e-6, True), (-39.9e-6, False), (-40.1e-6, True)])
def test_iout_bound(iout, flawed):
    assert (points.flaw(Point(1.0), Solution(1.0, iout, 0.3e-3, 5e-6, 12)) is not None) == flawed


@pytest.mark.parametrize("iterations, limit, flawed", [
    (points.DIRECT_LIMIT, points.DIRECT_LIMIT, False), (points.DIRECT_LIMIT + 1, points.DIRECT_LIMIT, True),
])
def test_iteration_limit(iterations, limit, flawed):
    solution = Solution(1.0, 10e-6, 0.3e-3, 5e-6, iterations)
    assert (points.flaw(Point(1.0), solution, limit=limit) is not None) == flawed


# raw files

def test_op_raw():
    row, = points.read_raw(CASES / "points_op_raw.txt")
    assert len(row) == 9
    assert row[NODE_A] == pytest.approx(1.999912345678901)
    assert row["i(vout)"] == pytest.approx(-14.12345678901234e-6)


def test_transient_raw_at_times(tmp_path):
    path = tmp_path / "wave.raw"
    times = [0.0, 1e-5, 2e-5, 3e-5]
    path.write_text(raw_text(["time", "v(vin)", NODE_A], [[time, 2.0, 1e5 * time] for time in times],
                             "Transient Analysis"))
    assert len(points.read_raw(path)) == 4
    rows = points.read_raw(path, [1.5e-5, 3e-5, 0.999e-5])
    assert [row["time"] for row in rows] == [1e-5, 3e-5, 0.0]
    assert rows[0][NODE_A] == pytest.approx(1.0)


@pytest.mark.parametrize("text", [
    OP_RAW.split("Values:")[0],
    OP_RAW.replace("No. Variables: 9", "No. Variables: 10"),
    OP_RAW.replace("\t0.000000000000000e+00\n", ""),
    OP_RAW.replace("-3.123456789012345e-04", "-3.12e-O4"),
], ids=["no values", "names", "fields", "text"])
def test_raw_out_of_place_fails(tmp_path, text):
    path = tmp_path / "start.raw"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        points.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        points.read_raw(tmp_path / "start.raw")


def test_times_of_an_op_or_before_the_first_point_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="not a transient"):
        points.read_raw(CASES / "points_op_raw.txt", [1e-6])
    path = tmp_path / "wave.raw"
    path.write_text(raw_text(["time", NODE_A], [[2.9e-5, 2.0], [3e-5, 2.0]], "Transient Analysis"))
    with pytest.raises(measure.MeasureError, match="before"):
        points.read_raw(path, [1e-5])


# nodesets

def test_node_voltages_leave_out_driven_inner_and_currents():
    values = {"v(vin)": 2.0, "v(iout)": 3.0, "v(vdd)": 5.0, "v(tcode)": 16.0, "v(tgain3)": 5.0, "v(steptos4)": 1.0,
              NODE_A: 2.0,
              "v(xdut.x12.msky130_fd_pr__pfet_g5v0d10v5#dbody)": 5.0, "i(vout)": -14e-6,
              "v(xdut.xfollower_tail)": 3.1}
    assert points.node_voltages(values) == {"xdut.xfollower_a": 2.0, "xdut.xfollower_tail": 3.1}


@pytest.mark.parametrize("order", [1, -1])
def test_code_set_in_both_orders(order):
    over, under = points.CODE_SET * 1.2, points.CODE_SET * 0.8
    reference = {"a": 1.0, "b": 2.0, "c": 0.5, "d": 4.0}
    others = [{"a": 1.0 + over, "b": 2.0, "c": 0.5 + under, "d": 4.0},
              {"a": 1.0, "b": 2.0 - over, "c": 0.5 - under, "d": 4.0}]
    assert points.code_set(reference, others[::order]) == {"a", "b"}


def test_no_extremes_without_a_code_change():
    assert points.extremes(Point(2.0), [Point(0.5), Point(2.0)]) == []


def test_offset_codes_alone_need_no_extremes():
    assert points.extremes(Point(2.0), [Point(1.0), Point(0.5, tos=3), Point(1.0, tos=31)]) == []


@pytest.mark.parametrize("changed", [[Point(0.5, tgain=2)], [Point(0.5, tos=3), Point(1.0, tgain=15)]],
                         ids=["gain", "both"])
def test_extremes_of_the_gain_code(changed):
    found = points.extremes(Point(2.0), [Point(1.0), *changed])
    assert found == [Point(2.0, tos=16, tgain=0), Point(2.0, tos=16, tgain=15)]


# solver

@pytest.mark.parametrize("order", [1, -1])
def test_every_point_from_the_shared_start(tmp_path, bench, order):
    settings = SETTINGS[::order]
    spice, solver = bench(faults={("round0_op", 1 + index): {"iterations": 30 + index} for index in range(3)})
    solved = solver.solve(settings)
    assert [solution.iterations for solution in solved] == [30, 31, 32]
    for point, solution in zip(settings, solved):
        assert solution.node_a == pytest.approx(point.vin)
        assert solution.iout == pytest.approx(working(point.vin, point.tos, point.tgain)["iout"])
    assert spice.decks == ["round0_op_start", "round0_op"] and solver.processes == 2

    # start at the greatest vin, then the gain code's extremes
    start = (tmp_path / "t_round0_op_start.sp").read_text()
    assert re.findall(r"alter vin dc = (\S+)", start) == ["2.0"] * 3
    assert re.findall(r"alter vgcode dc = (\S+)", start) == ["8", "0", "15"]
    assert nodesets(tmp_path / "t_round0_op.sp") == HELD


def test_offset_codes_keep_every_node(tmp_path, bench):
    spice, solver = bench()
    solver.solve([Point(0.5), Point(1.0, tos=3)])
    assert re.findall(r"alter vtcode dc = (\S+)", (tmp_path / "t_round0_op_start.sp").read_text()) == ["16"]
    assert nodesets(tmp_path / "t_round0_op.sp") == HELD | {"xdut.xgain_ntg0"}


def test_a_false_start_falls_back_on_the_power_up(tmp_path, bench):
    spice, solver = bench(faults={("round0_op_start", 0): {"node_a": 0.3},
                                  ("round0_transient", 1): {"iout": 11.1e-6}})
    solved = solver.solve(SETTINGS)
    assert spice.decks == ["round0_op_start", "round0_transient_start", "round0_transient"]
    deck = (tmp_path / "t_round0_transient_start.sp").read_text()
    assert "tran " in deck and "pwl(" in deck
    for pin in follower_loop.TOS + follower_loop.TGAIN:
        assert deck.count(f"B{pin.lower()} {pin} VSS") == 1, pin
    assert solved[0].iout == pytest.approx(11.1e-6)
    # the extremes are read at their own times, so the gain switch node stays out
    assert nodesets(tmp_path / "t_round0_transient.sp") == HELD


@pytest.mark.parametrize("fault, held", [
    ({"iout": START_IOUT + 1.5e-9}, False), ({"iout": START_IOUT - 1.5e-9}, False),
    ({"iout": START_IOUT + 0.5e-9}, True), ({"iterations": points.DIRECT_LIMIT + 1}, False), ({"iterations": points.DIRECT_LIMIT}, True),
])
def test_a_start_holds_where_its_re_solve_agrees(bench, fault, held):
    spice, solver = bench(faults={("round0_op", 0): fault})
    assert len(solver.solve(SETTINGS)) == 3
    assert spice.decks[-1] == ("round0_op" if held else "round0_transient")
    assert solver.processes == (2 if held else 4)


@pytest.mark.parametrize("iterations, again", [(points.DIRECT_LIMIT, False), (points.DIRECT_LIMIT + 1, True)])
def test_a_point_that_does_not_converge_is_solved_from_a_start_of_its_own(tmp_path, bench, iterations, again):
    spice, solver = bench(faults={("round0_op", 2): {"iterations": iterations}, ("round1_op", 1): {"iout": 9.9e-6}})
    solved = solver.solve(SETTINGS)
    assert [label for label in spice.decks if "round1" in label] == (["round1_op_start", "round1_op"] if again else [])
    assert solved[1].iout == pytest.approx(9.9e-6 if again else working(1.0, 3)["iout"])
    assert solved[1].iterations == (12 if again else points.DIRECT_LIMIT)
    if again:
        # the failed point is the next start, at its own codes
        start = (tmp_path / "t_round1_op_start.sp").read_text()
        assert re.findall(r"alter (?:vin|vtcode) dc = (\S+)", start) == ["1.0", "3"]


def test_failed_points_share_the_next_start(tmp_path, bench):
    settings = [Point(1.0, tos=code) for code in range(8, 16)] + [Point(1.0, tos=20)]
    spice, solver = bench(faults={("round0_op", 1 + index): {"iterations": points.DIRECT_LIMIT + 1}
                                  for index in range(8)})
    assert len(solver.solve(settings)) == 9
    assert spice.decks == ["round0_op_start", "round0_op", "round1_op_start", "round1_op"]
    # the middle one of codes 8 to 15
    start = (tmp_path / "t_round1_op_start.sp").read_text()
    assert re.findall(r"alter vtcode dc = (\S+)", start) == ["12"]
    assert (tmp_path / "t_round1_op.sp").read_text().count("\nop\n") == 9


@pytest.mark.parametrize("faults, message", [
    ({("round1_op", 1): {"node_a": 1.5}}, "points fail after"),
    ({("round1_op_start", 0): {"node_a": 0.0}, ("round1_transient_start", 0): {"node_a": 0.0}},
     "no start holds at vin = 1 V, IOUT = 3 V, offset code 3"),
], ids=["point", "start"])
def test_a_point_that_no_start_solves_stops_the_solve(bench, faults, message):
    # the point's own start fails every round where it is planted in all of them
    faults = {("round0_op", 2): {"iterations": points.DIRECT_LIMIT + 1}, **faults}
    for number in range(2, points.ROUNDS):
        faults[(f"round{number}_op", 1)] = faults.get(("round1_op", 1), {"iterations": 1})
    spice, solver = bench(faults=faults)
    with pytest.raises(SimulationError, match=message):
        solver.solve(SETTINGS)


def test_every_round_used_fails(bench):
    settings = [Point(0.2 * (index + 1)) for index in range(10)]
    faults = {(f"round{number}_op", 1 + index): {"iterations": points.DIRECT_LIMIT + 1}
              for number in range(points.ROUNDS) for index in range(10)}
    spice, solver = bench(faults=faults)
    with pytest.raises(SimulationError, match=f"fail after {points.ROUNDS} starts"):
        solver.solve(settings)
    assert solver.processes == 2 * points.ROUNDS


@pytest.mark.parametrize("name, edit", [
    ("t_round0_op_points.txt", lambda text: text.replace("point 1\n", "point 1\nError: singular matrix\n")),
    ("t_round0_op_points.txt", lambda text: None),
    ("t_round0_op_start0.raw", lambda text: None),
    ("t_round0_op_start0.raw", lambda text: text.split("Values:")[0]),
], ids=["garbled table", "no table", "no raw", "garbled raw"])
def test_missing_or_garbled_output_fails(bench, name, edit):
    spice, solver = bench(edits={name: edit})
    with pytest.raises(measure.MeasureError):
        solver.solve(SETTINGS)


# site of node A

EXTRACTED_NETLIST = """\
* sqrt_extractor, extracted by Magic
.subckt sqrt_extractor VIN IOUT IREF ISENSE TOS0 TOS1 TOS2 TOS3 TOS4 TGAIN0 TGAIN1 TGAIN2 TGAIN3 VDD VSS
X0 xoffset_u28_1 gd xoffset_u28_2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=19
X1 xfollower_d1 xfollower_a xfollower_tail VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=10
.ends sqrt_extractor
"""
DEVICE = "X1 xfollower_d1 xfollower_a xfollower_tail"


@pytest.mark.parametrize("text", [
    EXTRACTED_NETLIST, EXTRACTED_NETLIST.replace(DEVICE, "X1 xfollower_d1\n+ xfollower_a xfollower_tail"),
], ids=["line", "continued"])
def test_extracted_site(text):
    assert follower_loop.netlist_site(text) == follower_loop.EXTRACTED


def test_schematic_site():
    assert follower_loop.netlist_site((CELLS / "sqrt_extractor.spice").read_text()) == follower_loop.SCHEMATIC


@pytest.mark.parametrize("text", [
    "\n".join(line for line in EXTRACTED_NETLIST.splitlines() if not line.startswith("X1")),
    EXTRACTED_NETLIST.replace(DEVICE, "X1 xfollower_d1 xfollower_b xfollower_tail")
    + f".subckt other A B\n{DEVICE} B A\n.ends\n",
    EXTRACTED_NETLIST.replace(".subckt sqrt_extractor", ".subckt sqrt_core"),
], ids=["neither", "elsewhere", "no subckt"])
def test_netlist_without_the_site_fails(text):
    with pytest.raises(measure.MeasureError):
        follower_loop.netlist_site(text)


def test_a_start_given_replaces_the_greatest_input(tmp_path, bench):
    spice, solver = bench()
    solver.solve(SETTINGS, start=Point(1.0))
    start = (tmp_path / "t_round0_op_start.sp").read_text()
    assert re.findall(r"alter vin dc = (\S+)", start) == ["1.0"] * 3


# nodes left out of the nodesets

def test_inner_nodes_of_stacks_and_kit_devices_are_left_out():
    inner, devices = points.self_found_nodes(SELF_FOUND, "sqrt_extractor")
    assert inner == {"xdut.s1", "xdut.s2"}
    assert "xdut.x15." in devices and "xdut.x1." in devices and "xdut.x1" not in devices


def test_a_start_holds_no_nodeset_on_a_left_out_node(tmp_path, bench):
    spice, solver = bench()
    solver.self_found()
    solver._self_found = ({"xdut.xfollower_tail"}, ("xdut.x12.",))
    solver.solve([Point(0.5)])
    assert nodesets(tmp_path / "t_round0_op.sp") == {"xdut.xfollower_a", "xdut.xgain_ntg0"}


@pytest.mark.parametrize("edit", [lambda text: text.replace(".ends sqrt_extractor", ""),
                                  lambda text: text.replace(".subckt sqrt_extractor", ".subckt other"),
                                  lambda text: ""])
def test_a_netlist_without_the_whole_subckt_fails(edit):
    with pytest.raises(measure.MeasureError):
        points.self_found_nodes(edit(SELF_FOUND), "sqrt_extractor")


def test_a_missing_netlist_fails(tmp_path, bench):
    spice, solver = bench()
    (tmp_path / "netlist.spice").unlink()
    with pytest.raises(measure.MeasureError, match="netlist.spice"):
        solver.solve([Point(0.5)])
