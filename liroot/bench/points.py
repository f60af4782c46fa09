"""Operating points of the whole extractor, each a converged DC solution reached from the block's own solution."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from liroot import measure
from liroot.bench import follower_loop as loop
from liroot.bench.ngspice import Interactive, SimulationError, count_points, simulate

# Every op in ngspice-45 starts from its initial guess, and so does every point of a DC sweep. From that
# guess plain Newton does not converge on this block (cascoded diodes fed by current sources), so each
# point ran gmin stepping. A start solved once and written as .nodeset lets every later op converge
# by plain Newton in tens of iterations. A point, and the re-solve of a start, must converge within
# ngspice's own limit for an op; from the initial guess it takes over 500.
DIRECT_LIMIT = 100
# a start holds where its re-solve lands this close to its own iout
RESOLVE_TOLERANCE = 1e-9
FALSE_POINT = loop.FALSE_POINT
# no working state carries this much output current: the root, I5 and the offset range stay near 20 uA
IOUT_BOUND = 40e-6
# Nodes that the gain code moves by more than this are the gain DAC's inverter outputs and switch nodes,
# and are left out of the nodesets: a stale level there, held against its inverter, keeps Newton from
# converging at another gain code. The offset decoder's stale levels do no harm, and leaving its nodes
# out keeps even the start from converging again, so offset codes use every node.
CODE_SET = 0.5
# the kit's devices in a netlist, and its transistors among them
KIT_DEVICE = "sky130_fd_pr__"
FET = re.compile(r"__[np]fet_")
# points that fail from a start are solved from one of their own, for at most this many starts in all
ROUNDS = 4
POWER_UP = 10e-6
SETTLE = 30e-6
HOLD = 10e-6
EDGE = 10e-9
# KLU takes a third of the sparse solver's time in an op of this block, and stalls in its transient.
# Gear integration keeps the transient's output current free of the trapezoidal rule's ringing.
OP_OPTIONS = ".option klu"
TRANSIENT_OPTIONS = ".option method=gear"

DECK = """\
Liroot sqrt_extractor {name}
{header}
{netlist}
.option itl1={limit}
{options}

{fixture}
Vtcode TCODE 0 {tcode}
Vgcode GCODE 0 {gcode}
{bits}
{nodesets}
.control
set num_threads=1
set filetype=ascii
set numdgt=12
{body}
.endc
.end
"""

SETTING = """\
alter vin dc = {vin}
alter vout dc = {vout}
alter vtcode dc = {tos}
alter vgcode dc = {tgain}"""

# print keeps numdgt digits where echo keeps six, which is 0.1 nA at 10 uA. Every op adds a plot of
# every vector of the circuit, and each op after it runs slower for every plot kept: the start and the
# first batch of a calibration, 87 points, took 28.8 s of CPU with their plots kept and 21.7 s without
POINT = """\
op
rusage totiter >> {table}
echo "point {index}" >> {table}
let node_a = {node}
let iout = -i(vout)
let idd = -i(vdd)
let isense = i(vsense)
print node_a iout idd isense >> {table}
destroy all"""

TOTAL = re.compile(r"^Total iterations = (\d+)$")
HEAD = re.compile(r"^point (\d+)$")
QUANTITIES = ("node_a", "iout", "idd", "isense")
VALUE = re.compile(r"^(\w+) = (\S+)$")

# nodes that the fixture drives, which every setting may move
DRIVEN = ({"vdd", "vss", "vin", "iout", "isense", "tcode", "gcode"} | {pin.lower() for pin in loop.TOS + loop.TGAIN}
          | {f"step{pin.lower()}" for pin in loop.TOS + loop.TGAIN})


@dataclass(frozen=True)
class Point:
    vin: float
    vout: float = loop.V_IOUT
    tos: int = loop.TOS_CODE
    tgain: int = loop.TGAIN_CODE


@dataclass(frozen=True)
class Solution:
    node_a: float
    iout: float
    idd: float
    isense: float
    iterations: int


def bit_sources(pins, node):
    """Behavioural sources that put bit k of the code on node onto pins[k], at VDD or VSS."""
    lines = []
    for bit, pin in enumerate(pins):
        level = f"floor(v({node})/{2 ** bit} + 1e-3) - 2*floor(v({node})/{2 ** (bit + 1)} + 1e-3)"
        lines.append(f"B{pin.lower()} {pin} VSS V = v(VDD, VSS) * ({level})")
    return "\n".join(lines)


def setting(point):
    loop.code_bits(point.tos, loop.TOS_BITS, "offset")
    loop.code_bits(point.tgain, loop.TGAIN_BITS, "gain")
    return SETTING.format(vin=point.vin, vout=point.vout, tos=point.tos, tgain=point.tgain)


def write_deck(folder, header, netlist, name, top, body, nodesets=(), schedule=None):
    """A deck around the extractor. With schedule, a list of (time, Point), VDD and IREF rise from 0 over
    POWER_UP and the codes step to each point's at its time, for a transient; without, the deck is for ops."""
    missing = [pin for pin in loop.TOS + loop.TGAIN if pin not in loop.trim_pins()]
    if missing:
        raise SimulationError(f"{top} has no trim pins {' '.join(missing)}: its DACs are not placed in it")
    ramp, options = None, OP_OPTIONS
    bits = bit_sources(loop.TOS, "TCODE") + "\n" + bit_sources(loop.TGAIN, "GCODE")
    if schedule:
        ramp, options = POWER_UP, TRANSIENT_OPTIONS
        bits = bit_steps(loop.TOS, [(time, point.tos) for time, point in schedule]) + "\n" + \
            bit_steps(loop.TGAIN, [(time, point.tgain) for time, point in schedule])
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(
        name=name, header=loop.include(header), netlist=loop.include(netlist), limit=DIRECT_LIMIT,
        options=options, fixture=loop.fixture(top, 1.0, codes="", ramp=ramp), tcode=loop.TOS_CODE,
        gcode=loop.TGAIN_CODE, bits=bits,
        nodesets="\n".join(f".nodeset v({node})={value:.12g}" for node, value in nodesets), body=body))
    return deck


def bit_steps(pins, steps):
    """Sources that put each bit of the (time, code) steps onto its pin, every bit with edges of EDGE.

    A ramp of one code source would pass through every code between two steps, so each bit has its own."""
    lines = []
    for bit, pin in enumerate(pins):
        levels = [(time, code >> bit & 1) for time, code in steps]
        pairs = [f"0 {levels[0][1]}"]
        for (time, level), (_, before) in zip(levels[1:], levels):
            pairs += [f"{time:g} {before}", f"{time + EDGE:g} {level}"]
        lines += [f"Vstep{pin.lower()} STEP{pin} 0 dc {levels[0][1]} pwl({' '.join(pairs)})",
                  f"B{pin.lower()} {pin} VSS V = v(VDD, VSS) * v(STEP{pin})"]
    return "\n".join(lines)


def points_body(points, site, table):
    lines = [f"rusage totiter >> {table}"]
    for index, point in enumerate(points):
        lines += [setting(point), POINT.format(node=site.vector(), index=index, table=table)]
    return "\n".join(lines)


def read_table(text, count):
    """[Solution] of the count points that a points deck wrote, or MeasureError for a line out of place.

    The table holds the iteration count before the first op, then for each op the count after it, the
    point's number and its values; a point's iterations are the difference of the counts."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not TOTAL.match(lines[0]):
        raise measure.MeasureError("the points table does not start with an iteration count")
    found, before = [], int(TOTAL.match(lines[0]).group(1))
    size = 2 + len(QUANTITIES)
    for number in range(count):
        block = lines[1 + number * size:1 + (number + 1) * size]
        if len(block) < size:
            raise measure.MeasureError(f"point {number} is missing: the table ends after {len(found)} points")
        total, head = TOTAL.match(block[0]), HEAD.match(block[1])
        values = [VALUE.match(line) for line in block[2:]]
        if not total or not head or not all(values) or [value.group(1) for value in values] != list(QUANTITIES):
            raise measure.MeasureError(f"point {number} is garbled: {' | '.join(block)}")
        if int(head.group(1)) != number:
            raise measure.MeasureError(f"point {head.group(1)} stands where point {number} belongs")
        try:
            node_a, iout, idd, isense = numbers = [float(value.group(2)) for value in values]
        except ValueError:
            raise measure.MeasureError(f"point {number} is not numeric: {' | '.join(block[2:])}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise measure.MeasureError(f"point {number} holds a value that is not finite: {' | '.join(block[2:])}")
        after = int(total.group(1))
        found.append(Solution(node_a, iout, idd, isense, after - before))
        before = after
    if len(lines) != 1 + count * size:
        raise measure.MeasureError(f"the table holds {len(lines) - 1 - count * size} lines after point {count - 1}")
    return found


def flaw(point, solution, limit=DIRECT_LIMIT):
    """Why a solution is not the block's working point at point, or None."""
    if solution.iterations > limit:
        return f"{solution.iterations} iterations, more than the {limit} of a plain Newton solve"
    wanted = max(point.vin, 0.0)
    if abs(solution.node_a - wanted) > FALSE_POINT:
        return f"node A at {solution.node_a:.4g} V, not within {FALSE_POINT} V of {wanted:g} V"
    if abs(solution.iout) > IOUT_BOUND:
        return f"iout of {solution.iout * 1e6:.3g} uA, beyond {IOUT_BOUND * 1e6:g} uA"
    return None


def read_raw(path, times=None):
    """[{name: value}] from an ngspice ASCII raw file: every point, or for a transient the last point at
    or before each of times."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise measure.MeasureError(f"{path}: the raw file is missing") from None
    head, marker, values = text.partition("Values:")
    counts = re.search(r"^No\. Variables:\s*(\d+)", head, re.MULTILINE)
    if not marker or not counts:
        raise measure.MeasureError(f"{path}: not an ASCII raw file")
    names = [name.lower() for name in
             re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", head.split("Variables:", 1)[-1], re.MULTILINE)]
    count = int(counts.group(1))
    fields = values.split()
    if len(names) != count or not fields or len(fields) % (count + 1):
        raise measure.MeasureError(f"{path}: {len(names)} names and {len(fields)} fields for {count} variables")
    try:
        rows = [dict(zip(names, (float(value) for value in fields[start + 1:start + 1 + count])))
                for start in range(0, len(fields), count + 1)]
    except ValueError:
        raise measure.MeasureError(f"{path}: a value is not numeric") from None
    if times is None:
        return rows
    if names[0] != "time":
        raise measure.MeasureError(f"{path}: not a transient, so it has no values at times")
    found = []
    for time in times:
        before = [row for row in rows if row["time"] <= time * (1 + 1e-9)]
        if not before:
            raise measure.MeasureError(f"{path}: no point at or before {time:g} s")
        found.append(before[-1])
    return found


def node_voltages(values):
    """{node: voltage} of the nodes a nodeset may hold: not the fixture's, not a device's inner node."""
    found = {}
    for name, value in values.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and "#" not in match.group(1) and match.group(1) not in DRIVEN:
            found[match.group(1)] = value
    return found


def self_found_nodes(text, top, scope="xdut"):
    """Vector names of the nodes of subckt top, placed as scope, that Newton finds without a nodeset: the
    inner node of a series stack (exactly two transistor channels of one gate and one model, with nothing
    else on the node but capacitors) and every node inside an instance of a kit device.

    A nodeset costs ngspice, at every iteration of an op that holds the nodesets, a search of the matrix
    for every node of the circuit (ZeroNoncurRow in its CKTload), so an op of the extracted extractor
    with all 363 of its nodesets spends more time there than in the devices."""
    body, ports = loop.subckt_body(text, top)
    channels, others, devices = {}, set(), set()
    for fields in body:
        if fields[0].startswith("c"):
            continue
        model = next((field for field in fields[1:] if field.startswith(KIT_DEVICE)), None)
        nodes = fields[1:fields.index(model)] if model else [field for field in fields[1:] if "=" not in field]
        if model:
            devices.add(fields[0])
        if model and FET.search(model) and len(nodes) == 4:
            drain, gate, source, bulk = nodes
            for node in (drain, source):
                channels.setdefault(node, []).append((gate, model))
            others.update((gate, bulk))
        else:
            others.update(nodes)
    inner = {node for node, ends in channels.items()
             if len(ends) == 2 and ends[0] == ends[1] and node not in others and node not in ports}
    return {f"{scope}.{node}" for node in inner}, tuple(f"{scope}.{device}." for device in devices)


def code_set(reference, others, tolerance=CODE_SET):
    """Nodes that move by more than tolerance between the reference solution and any of the others."""
    moved = set()
    for other in others:
        moved |= {node for node, value in reference.items() if abs(other.get(node, value) - value) > tolerance}
    return moved


def extremes(start, points):
    """The gain codes 0 and 15 at the start's other settings, where the points change the gain code."""
    if all(point.tgain == start.tgain for point in points):
        return []
    return [Point(start.vin, start.vout, start.tos, code) for code in (0, 2 ** loop.TGAIN_BITS - 1)]


class Solver:
    """Solves the points of one bench run, in its folder, on one netlist and one sample."""

    def __init__(self, folder, header, netlist, name, top=None, site=None):
        self.folder, self.header, self.netlist, self.name = Path(folder), header, netlist, name
        if top is None:
            top, site = loop.bench_site(netlist)
        self.top, self.site = top, site
        self.processes = 0
        self._self_found = None

    def run(self, label, body, nodesets=(), schedule=None):
        """Path of the points table of deck label, after ngspice ran it."""
        deck = write_deck(self.folder, self.header, self.netlist, f"{self.name}_{label}", self.top, body,
                          nodesets, schedule)
        self.processes += 1
        return simulate(deck, self.table(label))

    def table(self, label):
        # rusage lowercases the name of the file it appends to
        return f"{self.name}_{label}_points.txt".lower()

    def start(self, label, point, others=(), power_up=False):
        """Node voltages of the block's solution at point and its own solution there, from a fresh op or
        from a power-up transient that then steps to each of others; nodes that the others move are code
        or switch nodes and are left out. Returns (nodes, solution, None) or (None, solution, why)."""
        settings = [point, *others]
        if power_up:
            times = [SETTLE + number * HOLD for number in range(len(settings))]
            raw = f"{self.name}_{label}.raw"
            # linearize keeps the points at the times asked for, where the whole run is tens of megabytes
            body = "\n".join([setting(point), f"tran {HOLD:g} {times[-1]:g} {SETTLE - HOLD:g} uic", "linearize",
                              f"write {raw}"])
            schedule = [(0.0, point)] + [(time, each) for time, each in zip(times[:-1], others)]
            self.run(label, body, schedule=schedule)
            values = read_raw(self.folder / raw, times)
        else:
            raws = [f"{self.name}_{label}{number}.raw" for number in range(len(settings))]
            self.run(label, "\n".join(f"{setting(each)}\nop\nwrite {raw}" for each, raw in zip(settings, raws)))
            values = [read_raw(self.folder / raw)[-1] for raw in raws]
        solution = self.own_values(values[0])
        if (why := flaw(point, solution, limit=float("inf"))) is not None:
            return None, solution, why
        # a false solution at an extreme code would mark every node, so it marks none
        marks = [node_voltages(each) for extreme, each in zip(others, values[1:])
                 if flaw(extreme, self.own_values(each), limit=float("inf")) is None]
        inner, device_scopes = self.self_found()
        reference = {node: value for node, value in node_voltages(values[0]).items()
                     if node not in inner and not node.startswith(device_scopes)}
        moved = code_set(reference, marks)
        return {node: value for node, value in reference.items() if node not in moved}, solution, None

    def self_found(self):
        """The nodes that the starts leave out of their nodesets: see self_found_nodes."""
        if self._self_found is None:
            try:
                text = Path(self.netlist).read_text()
            except OSError as error:
                raise measure.MeasureError(f"{self.netlist}: {error.strerror}") from None
            self._self_found = self_found_nodes(text, self.top)
        return self._self_found

    def own_values(self, values):
        """The start's own point, from the values a raw file holds."""
        try:
            return Solution(values[self.site.vector().lower()], -values["i(vout)"], -values["i(vdd)"],
                            values["i(vsense)"], 0)
        except KeyError as missing:
            raise measure.MeasureError(f"the start wrote no {missing.args[0]}") from None

    def from_start(self, label, start, points):
        """Solutions of the points from a start at start: a fresh op first, a power-up transient where
        the op's solution does not hold. The first op of the points run re-solves the start itself."""
        def run(kind, held):
            body = points_body([start, *points], self.site, self.table(f"{label}_{kind}"))
            table = self.run(f"{label}_{kind}", body, nodesets=sorted(held.items()))
            resolved, *solutions = read_table(table.read_text() if table.is_file() else "", 1 + len(points))
            count_points(1 + len(points))
            return resolved, solutions, lambda: None
        return self.held_start(label, start, points, run)

    def session(self, label, start, probe=()):
        """A Session whose ngspice process holds the nodesets of a start at start, once the process has
        solved the start again as from_start does. probe lists points of the kind that the session will
        solve, so that the start leaves out the nodes of the gain codes where they change."""
        def open_process(kind, held):
            deck = write_deck(self.folder, self.header, self.netlist, f"{self.name}_{label}_{kind}", self.top, "",
                              nodesets=sorted(held.items()))
            self.processes += 1
            session = Session(self, Interactive(deck), f"{label}_{kind}")
            resolved, = session.batch([start])
            return resolved, session, session.close
        return self.held_start(label, start, probe, open_process)

    def held_start(self, label, start, points, attempt):
        """What attempt(kind, nodesets) gives with the start solved again, from the first start that holds:
        a fresh op, then a power-up transient. attempt returns (the start solved again, result, discard),
        and the start holds where that re-solve is flawless and lands within RESOLVE_TOLERANCE of it."""
        reasons = []
        for power_up in (False, True):
            kind = "transient" if power_up else "op"
            held, at_start, why = self.start(f"{label}_{kind}_start", start, extremes(start, points), power_up)
            if why is None:
                resolved, result, discard = attempt(kind, held)
                why = flaw(start, resolved)
                if why is None and abs(resolved.iout - at_start.iout) > RESOLVE_TOLERANCE:
                    why = (f"iout moved by {abs(resolved.iout - at_start.iout) * 1e9:.2f} nA "
                           f"in the re-solve, more than {RESOLVE_TOLERANCE * 1e9:g} nA")
                if why is None:
                    return result
                discard()
            reasons.append(f"{kind} start: {why}")
        raise SimulationError(f"no start holds at {describe(start)}: {'; '.join(reasons)}")

    def solve(self, points, start=None):
        """[Solution] of every point, or SimulationError naming the first that no start solves.

        The first start is the one given, or the greatest vin with the untrimmed codes: a step down in vin
        converges from a start where a step up by more than 0.3 V does not. Points that fail from it are
        solved again from a start at the middle one of them, and so on, since codes in one row of the
        offset DAC or with one column fail and converge together."""
        points = list(points)
        if not points:
            return []
        if start is None:
            top = max(points, key=lambda point: point.vin)
            start = Point(top.vin, loop.V_IOUT, loop.TOS_CODE, loop.TGAIN_CODE)
        solved, pending, failed = {}, list(range(len(points))), {}
        for number in range(ROUNDS):
            found = self.from_start(f"round{number}", start, [points[index] for index in pending])
            failed = {}
            for index, solution in zip(pending, found):
                if (why := flaw(points[index], solution)) is None:
                    solved[index] = solution
                else:
                    failed[index] = why
            pending = sorted(failed)
            if not pending:
                break
            start = points[pending[len(pending) // 2]]
        if pending:
            index = pending[0]
            raise SimulationError(f"{len(pending)} points fail after {ROUNDS} starts, the first at "
                                  f"{describe(points[index])}: {failed[index]}")
        return [solved[index] for index in range(len(points))]


class Session:
    """Batches of points in one open ngspice process, each point by plain Newton from the start's nodesets.
    A point that fails there is solved by the solver from starts of its own, in processes of their own."""

    def __init__(self, solver, process, label):
        self.solver, self.process, self.label, self.batches = solver, process, label, 0

    def batch(self, points):
        """[Solution] of each point as this process solved it, flaws and all."""
        table = self.solver.table(f"{self.label}_batch{self.batches}")
        self.batches += 1
        path = self.process.run(points_body(points, self.solver.site, table).splitlines(), table)
        found = read_table(path.read_text() if path.is_file() else "", len(points))
        count_points(len(points))
        return found

    def solve(self, points):
        """[Solution] of every point, or SimulationError from the solver for one that no start solves."""
        points = list(points)
        found = self.batch(points) if points else []
        failed = [index for index, (point, solution) in enumerate(zip(points, found)) if flaw(point, solution)]
        if failed:
            for index, solution in zip(failed, self.solver.solve([points[index] for index in failed])):
                found[index] = solution
        return found

    def close(self):
        return self.process.close()

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        self.process.__exit__(*failure)


def describe(point):
    return f"vin = {point.vin:g} V, IOUT = {point.vout:g} V, offset code {point.tos}, gain code {point.tgain}"


def solve(folder, header, netlist, name, points, top=None, site=None, start=None):
    return Solver(folder, header, netlist, name, top, site).solve(points, start)
