"""Operating points of the extractor at given inputs, shared by the benches supply, dc and compliance."""

import re

import numpy as np

from liroot import measure, sizing
from liroot.bench import follower_loop
from liroot.bench.ngspice import SimulationError, simulate

VIN_START = sizing.VIN_MIN
VIN_STOP = sizing.VIN_MAX
POINTS = 25
V_IOUT = follower_loop.V_IOUT

# IREF is drawn from VDD in the fixture, so VDD's current is the supply of the block and the reference
DECK = """\
Liroot sqrt_extractor {name}
{header}
{netlist}
{options}

{fixture}
.control
set num_threads=1
{points}
.endc
.end
"""

POINT = """\
alter vin dc = {vin}
alter vout dc = {vout}
op
let node_a = {node}
let iout = -i(vout)
let idd = -i(vdd)
echo "point {index} $&node_a $&iout $&idd" >> {table}"""

LINE = re.compile(r"^point (\d+) (\S+) (\S+) (\S+)$", re.MULTILINE)


def input_range():
    return tuple(float(value) for value in np.round(np.linspace(VIN_START, VIN_STOP, POINTS), 6))


def points_table(name):
    """The file a deck's points are appended to. ngspice can write a warning into the middle of a line
    it prints, so the points go to a file of their own and not to the log."""
    return f"{name}_points.txt"


def write_deck(folder, header, netlist, name, points, options=""):
    """A deck that writes node A, iout and idd at each (vin, vout) of points, one op each."""
    top, site = follower_loop.bench_site()
    lines = "\n".join(POINT.format(vin=vin, vout=vout, node=site.vector(), index=index, table=points_table(name))
                      for index, (vin, vout) in enumerate(points))
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(name=name, header=follower_loop.include(header), netlist=follower_loop.include(netlist),
                                options=options, fixture=follower_loop.fixture(top, points[0][0]), points=lines))
    return deck


def parse_points(log, count):
    """{index: (node A, iout, idd)} from the lines a deck wrote, or MeasureError for a garbled line."""
    found = {}
    for index, *values in LINE.findall(log):
        try:
            found[int(index)] = tuple(float(value) for value in values)
        except ValueError:
            raise measure.MeasureError(f"point {index} is not numeric: {' '.join(values)}") from None
    if any(not 0 <= index < count for index in found):
        raise measure.MeasureError(f"a point outside 0 to {count - 1} was printed")
    return found


def read_points(table):
    """The lines of a points table, none where ngspice wrote none."""
    return table.read_text() if table.is_file() else ""


def operating_points(folder, header, netlist, name, points):
    """iout and idd at each (vin, vout), each from a run where node A follows vin.

    The kit's res_xhigh_po can lead ngspice to a false operating point, so each option set of the
    follower's benches is tried in turn, and a point counts only where node A is within 0.1 V of vin.
    """
    kept = {}
    for number, options in enumerate(follower_loop.OPTION_SETS):
        deck = write_deck(folder, header, netlist, f"{name}{number}", points, options)
        try:
            table = simulate(deck, points_table(f"{name}{number}"))
        except SimulationError:
            continue
        for index, (node, iout, idd) in parse_points(read_points(table), len(points)).items():
            if index not in kept and abs(node - points[index][0]) < follower_loop.FALSE_POINT:
                kept[index] = (iout, idd)
        if len(kept) == len(points):
            break
    missing = [f"{points[index][0]:g} V" for index in range(len(points)) if index not in kept]
    if missing:
        raise SimulationError(f"node A does not follow vin at {', '.join(missing)} with any option set")
    iout, idd = (np.array(values) for values in zip(*(kept[index] for index in range(len(points)))))
    return iout, idd


def input_sweep(folder, header, netlist, name):
    """{'v-sweep', 'iout', 'idd'} over the input range with IOUT at 3.0 V."""
    vins = input_range()
    iout, idd = operating_points(folder, header, netlist, name, [(vin, V_IOUT) for vin in vins])
    return {"v-sweep": np.array(vins), "iout": iout, "idd": idd}


def checked_sweep(columns):
    """vin, iout and idd of a sweep over the whole input range, or MeasureError."""
    if list(columns) != ["v-sweep", "iout", "idd"]:
        raise measure.MeasureError(f"columns {' '.join(columns)}, not v-sweep iout idd")
    vin = columns["v-sweep"]
    if len(vin) < POINTS:
        raise measure.MeasureError(f"{len(vin)} rows, at least {POINTS} are needed")
    for name, wanted, found in (("starts", VIN_START, vin[0]), ("ends", VIN_STOP, vin[-1])):
        if abs(found - wanted) > measure.SWEEP_TOLERANCE * wanted:
            raise measure.MeasureError(f"the sweep {name} at {found:g} V, not {wanted:g} V")
    if not np.all(np.diff(vin) > 0):
        raise measure.MeasureError("the input sweep does not rise")
    return np.asarray(vin), np.asarray(columns["iout"]), np.asarray(columns["idd"])
