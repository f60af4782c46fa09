"""Command bench zero_input: sqrt_core's output with no input current and with 0.2 uA, for the modulator's code-0 rule."""

import sys

from liroot import measure
from liroot.bench import sqcore
from liroot.bench.ngspice import run_bench, simulate

POINTS = (0.0, 0.2e-6)


def figures(columns):
    """iout in uA at the two input currents, from the sweep's columns."""
    if list(columns) != ["i-sweep", "iout", "idd"]:
        raise measure.MeasureError(f"columns {' '.join(columns)}, not i-sweep iout idd")
    i_in, iout = columns["i-sweep"], columns["iout"]
    if len(i_in) != len(POINTS):
        raise measure.MeasureError(f"{len(i_in)} rows, not {len(POINTS)}")
    for found, wanted in zip(i_in, POINTS):
        if abs(found - wanted) > measure.SWEEP_TOLERANCE * POINTS[1]:
            raise measure.MeasureError(f"the sweep has {found:g} A where {wanted:g} A is wanted")
    return {"iout_0_ua": float(iout[0]) * 1e6, "iout_200n_ua": float(iout[1]) * 1e6}


def measure_points(folder, header, netlist):
    start, stop = POINTS
    deck = sqcore.write_deck(folder, header, netlist, "zero_input", (start, stop, stop - start))
    table = simulate(deck, "zero_input_sweep.txt")
    return figures(measure.read_table(table, min_rows=len(POINTS)))


def main():
    return run_bench("zero_input", measure_points)


if __name__ == "__main__":
    sys.exit(main())
