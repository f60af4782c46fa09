"""Command bench for the 5 V logic gates: python3 -m liroot.bench.logic GATE (inv, nand2, nor2, aoi21, tgate, dff)."""

import os
import re
import sys
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np

from liroot import measure
from liroot.bench.ngspice import SimulationError, run_bench, simulate
from liroot.layout import logic

LOAD = 10e-15         # on the output, about four inverter inputs
EDGE = 0.2e-9         # input rise and fall
PERIOD = 10e-9        # one input vector
SETTLE = 0.5e-9       # sample this long before the next vector
HIGH = 0.9            # of VDD, for a one
LOW = 0.1             # of VDD, for a zero
STEP = 20e-12         # largest time step
# flip-flop: data moves this long before or after a rising clock edge
CLOCK = 20e-9
DATA_MARGIN = 2e-9


@dataclass(frozen=True)
class Event:
    """An output edge the bench expects: the input's 50 % time, the direction, and when it must be done."""
    start: float
    rising: bool
    deadline: float


@dataclass(frozen=True)
class Schedule:
    """Input waveforms as (time, level 0 or 1) steps, the output's expected levels at sample times, and its edges.

    An expected level of None means the output must hold the level it had at the previous sample.
    """
    inputs: dict
    samples: list
    events: list
    stop: float


def _combinational(function, names, vectors=None):
    """Every input vector in counting order and back, so that every input both rises and falls."""
    if vectors is None:
        vectors = list(product((0, 1), repeat=len(names)))
        vectors = vectors + vectors[::-1]
    if function(*vectors[0]) is None:
        raise SimulationError("the first vector must set the output")
    inputs = {name: [(k * PERIOD, vector[i]) for k, vector in enumerate(vectors)] for i, name in enumerate(names)}
    samples, events = [], []
    previous = None
    for k, vector in enumerate(vectors):
        value = function(*vector)
        samples.append(((k + 1) * PERIOD - SETTLE, value))
        if previous is not None and value is not None and value != previous:
            events.append(Event(k * PERIOD + EDGE / 2, bool(value), (k + 1) * PERIOD - SETTLE))
        if value is not None:
            previous = value
    return Schedule(inputs, samples, events, len(vectors) * PERIOD)


# (A, EN): Y follows A both ways, then holds a one and a zero while A moves both ways
TGATE_VECTORS = [(0, 1), (1, 1), (1, 0), (0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (1, 0), (0, 0), (0, 1)]


def _tgate():
    """While EN is low Y must hold what it had."""
    schedule = _combinational(lambda a, en: a if en else None, ["A", "EN"], TGATE_VECTORS)
    inputs = dict(schedule.inputs)
    inputs["ENB"] = [(time, 1 - level) for time, level in inputs["EN"]]
    return Schedule(inputs, schedule.samples, schedule.events, schedule.stop)


# (change of D relative to the rising edge of cycle k, new value); the edge of cycle k is at
# (k + 0.5) CLOCK, and a change after it is captured only at the next edge
DATA = [(-DATA_MARGIN, 1), (DATA_MARGIN, 0), (None, None), (-DATA_MARGIN, 1), (-DATA_MARGIN, 0),
        (DATA_MARGIN, 1), (-DATA_MARGIN, 0), (DATA_MARGIN, 1), (None, None)]


def _dff():
    edges = [(k + 0.5) * CLOCK for k in range(len(DATA))]
    clock = [(0.0, 0)]
    for edge in edges:
        clock += [(edge, 1), (edge + CLOCK / 2, 0)]
    data = [(0.0, 0)]
    for edge, (offset, value) in zip(edges, DATA):
        if offset is not None:
            data.append((edge + offset, value))

    def level_at(time):
        return [value for start, value in data if start + EDGE / 2 <= time][-1]

    samples, events = [], []
    previous = None
    for k, edge in enumerate(edges):
        captured = level_at(edge + EDGE / 2)
        # Q just before the clock falls, and just before the next rising edge
        samples += [(edge + CLOCK / 2 - SETTLE, captured), (edge + CLOCK - SETTLE, captured)]
        if previous is not None and captured != previous:
            events.append(Event(edge + EDGE / 2, bool(captured), edge + CLOCK / 2 - SETTLE))
        previous = captured
    return Schedule({"D": data, "CLK": clock}, samples, events, edges[-1] + CLOCK)


def schedule(gate):
    if gate == "inv":
        return _combinational(lambda a: 1 - a, ["A"])
    if gate == "nand2":
        return _combinational(lambda a, b: 1 - (a & b), ["A", "B"])
    if gate == "nor2":
        return _combinational(lambda a, b: 1 - (a | b), ["A", "B"])
    if gate == "aoi21":
        return _combinational(lambda a1, a2, b: 1 - ((a1 & a2) | b), ["A1", "A2", "B"])
    if gate == "tgate":
        return _tgate()
    if gate == "dff":
        return _dff()
    raise SimulationError(f"unknown gate {gate!r}; known: {', '.join(logic.GATES)}")


OUTPUT = {"dff": "Q"}


def output_of(gate):
    return OUTPUT.get(gate, "Y")


# deck

DECK = """\
Liroot logic bench: {cell}
.include "{header}"
.include "{netlist}"

Xdut {ports} {cell}

Vdd VDD 0 {vdd}
Vss VSS 0 0
{sources}
Cload {output} VSS {load}

.tran {step} {stop} 0 {step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {table} {vectors}
.endc
.end
"""


def pwl(steps, vdd):
    """PWL points of a stepped input with EDGE-long ramps."""
    points = []
    level = steps[0][1]
    points.append((0.0, level))
    for time, new in steps[1:]:
        if new == level:
            continue
        points += [(time, level), (time + EDGE, new)]
        level = new
    return " ".join(f"{time:.6g} {value * vdd:.6g}" for time, value in points)


def write_deck(folder, header, netlist, gate, vdd):
    cell = f"logic_{gate}"
    plan = schedule(gate)
    sources = [f"V{name} {name} VSS PWL({pwl(steps, vdd)})" for name, steps in plan.inputs.items()]
    probes = [f"v({name.lower()})" for name in plan.inputs] + [f"v({output_of(gate).lower()})"]
    deck = folder / f"logic_{gate}.sp"
    deck.write_text(DECK.format(cell=cell, header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                                ports=" ".join(logic.GATES[gate].ports), vdd=vdd, sources="\n".join(sources),
                                output=output_of(gate), load=LOAD, step=STEP, stop=plan.stop,
                                table=f"logic_{gate}_tran.txt", vectors=" ".join(probes)))
    return deck


# measurement

def level_of(wave_at, vdd):
    if wave_at >= HIGH * vdd:
        return 1
    if wave_at <= LOW * vdd:
        return 0
    return None


def crossing(time, wave, level, start, stop, rising):
    """First time in [start, stop] that wave passes level in the given direction, or None."""
    inside = (time >= start) & (time <= stop)
    index = np.nonzero(inside)[0]
    if len(index) < 2:
        return None
    t, v = time[index], wave[index]
    if rising:
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    if not len(hits):
        return None
    i = hits[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def figures(columns, plan, output, vdd):
    """Wrong output samples and missed edges, and the worst rising, falling and overall delay (ns) of the edges."""
    if not (isinstance(vdd, float) and 0 < vdd < 10):
        raise measure.MeasureError(f"supply {vdd!r} V is not a plausible voltage")
    key = f"v({output.lower()})"
    if "time" not in columns or key not in columns:
        raise measure.MeasureError(f"columns {' '.join(columns)} lack time or {key}")
    time, wave = columns["time"], columns[key]
    if len(time) < 2 or time[-1] < plan.stop * (1 - 1e-6):
        raise measure.MeasureError(f"the run ends at {time[-1]:g} s, before {plan.stop:g} s")
    if not (np.all(np.isfinite(wave)) and np.all(np.isfinite(time))):
        raise measure.MeasureError("the output holds a value that is not finite")

    errors = 0
    held = None
    for at, expected in plan.samples:
        found = level_of(float(np.interp(at, time, wave)), vdd)
        wanted = held if expected is None else expected
        if wanted is None or found != wanted:
            errors += 1
        held = wanted

    # an expected edge that does not come in its window is a wrong output as well
    rise, fall = [], []
    for event in plan.events:
        when = crossing(time, wave, vdd / 2, event.start, event.deadline, event.rising)
        if when is None:
            errors += 1
        else:
            (rise if event.rising else fall).append(when - event.start)
    result = {"truth_errors": float(errors)}
    # with an edge of either kind missing the delays mean nothing, and their rows fail for want of them
    if rise and fall:
        result.update({"rise_ns": max(rise) * 1e9, "fall_ns": max(fall) * 1e9, "delay_ns": max(rise + fall) * 1e9})
    return result


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        raise SimulationError("SIGNOFF_VDD is not set") from None
    except ValueError:
        raise SimulationError(f"SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is not a number") from None


def bench(gate):
    def measure_run(folder, header, netlist):
        cell = f"logic_{gate}"
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE):
            raise SimulationError(f"{netlist} holds no subcircuit {cell}")
        vdd = supply()
        table = simulate(write_deck(folder, header, netlist, gate, vdd), f"logic_{gate}_tran.txt")
        return figures(measure.read_table(table, min_rows=100), schedule(gate), output_of(gate), vdd)
    return measure_run


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in logic.GATES:
        print(f"usage: python3 -m liroot.bench.logic GATE, with GATE one of {', '.join(logic.GATES)}",
              file=sys.stderr)
        return 2
    return run_bench(f"logic_{argv[0]}", bench(argv[0]))


if __name__ == "__main__":
    sys.exit(main())
