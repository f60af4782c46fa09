"""Command bench compliance: the change of iout as IOUT moves over the integrator's swing."""

import sys

import numpy as np

from liroot import measure, sizing
from liroot.bench import extractor
from liroot.bench.ngspice import run_bench

INPUTS = (1.0, 2.5)
SWING = (2.5, 3.5)


def change_pct(tables):
    """Largest change of iout over the swing, in % of full scale, from one two-row table an input."""
    worst = 0.0
    for vin, columns in tables.items():
        if list(columns) != ["v-sweep", "iout"]:
            raise measure.MeasureError(f"vin {vin:g} V: columns {' '.join(columns)}, not v-sweep iout")
        vout, iout = columns["v-sweep"], columns["iout"]
        if len(vout) != 2 or abs(vout[0] - SWING[0]) > 1e-6 or abs(vout[1] - SWING[1]) > 1e-6:
            raise measure.MeasureError(f"vin {vin:g} V: IOUT at {list(vout)} V, not {list(SWING)} V")
        worst = max(worst, abs(float(iout[1] - iout[0])) / sizing.FULL_SCALE * 100)
    return worst


def measure_swing(folder, header, netlist):
    points = [(vin, vout) for vin in INPUTS for vout in SWING]
    iout, _ = extractor.operating_points(folder, header, netlist, "compliance", points)
    tables = {vin: {"v-sweep": np.array(SWING), "iout": iout[k * len(SWING):(k + 1) * len(SWING)]}
              for k, vin in enumerate(INPUTS)}
    return {"iout_change_pct": change_pct(tables)}


def main():
    return run_bench("compliance", measure_swing)


if __name__ == "__main__":
    sys.exit(main())
