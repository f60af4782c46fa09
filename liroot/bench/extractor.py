"""Operating points of the extractor at given inputs, shared by the benches supply, dc and compliance."""

import numpy as np

from liroot import measure, sizing
from liroot.bench import follower_loop, points

VIN_START = sizing.VIN_MIN
VIN_STOP = sizing.VIN_MAX
POINTS = 25
V_IOUT = follower_loop.V_IOUT


def input_range():
    return tuple(float(value) for value in np.round(np.linspace(VIN_START, VIN_STOP, POINTS), 6))


def operating_points(folder, header, netlist, name, inputs):
    """iout and idd at each (vin, vout), with the untrimmed codes; IREF is drawn from VDD in the fixture,
    so idd is the supply of the block and the reference together."""
    solutions = points.solve(folder, header, netlist, name, [points.Point(vin, vout) for vin, vout in inputs])
    return (np.array([solution.iout for solution in solutions]), np.array([solution.idd for solution in solutions]))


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
