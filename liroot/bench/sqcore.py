"""Command bench sqcore: the current path around the quadratic cell, driven by ideal currents."""

import sys
from pathlib import Path

import numpy as np

from liroot import measure, sizing
from liroot.bench.ngspice import run_bench, simulate

R = sizing.R
FULL_SCALE = sizing.FULL_SCALE
QUARTER = 5e-6
START = 2e-6
STOP = 59e-6
STEP = 1e-6
POINTS = 58
PROBE = 20e-6

# cascode biases until the bias block is built: VCM and VCP below VDD, VCN above VSS
VCM_DROP = 3.0
VCP_DROP = 2.1
VCN = 1.6
# the sense copy's output, where the modulator's sense input would hold it
VSENSE = 1.5

DECK = """\
Liroot sqrt_core bench
.include "{header}"
.include "{netlist}"

Xdut IIN IQ IOUT VCM VCN VCP VDD VSS ISENSE sqrt_core

* supplies, cascode biases and output
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Vcm VCM 0 {{vdd-{vcm_drop}}}
Vcp VCP 0 {{vdd-{vcp_drop}}}
Vcn VCN 0 {vcn}
Vout IOUT VSS 3.0
Vsense ISENSE VSS {vsense}

* quarter-scale current and the input current drawn from M6
Iq VDD IQ {quarter}
Iin IIN VSS {start}

.dc Iin {start} {stop} {step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
* the block sinks iout from Vout's plus terminal, and VDD delivers the supply current
let iout = -i(vout)
let idd = -i(vdd)
wrdata {table} iout idd
.endc
.end
"""


def write_deck(folder, header, netlist, name="sqcore", sweep=(START, STOP, STEP)):
    """The bench's deck in folder, with the input current swept over (start, stop, step)."""
    deck = folder / f"{name}.sp"
    start, stop, step = sweep
    deck.write_text(DECK.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                                vcm_drop=VCM_DROP, vcp_drop=VCP_DROP, vcn=VCN, vsense=VSENSE, quarter=QUARTER,
                                start=start, stop=stop, step=step, table=f"{name}_sweep.txt"))
    return deck


def figures(columns):
    """Transfer error, supply current and the output at 20 uA from the sweep's columns."""
    if list(columns) != ["i-sweep", "iout", "idd"]:
        raise measure.MeasureError(f"columns {' '.join(columns)}, not i-sweep iout idd")
    i_in, iout, idd = columns["i-sweep"], columns["iout"], columns["idd"]
    if len(i_in) != POINTS:
        raise measure.MeasureError(f"{len(i_in)} rows, not {POINTS}")
    error = measure.transfer_error_pct(i_in, iout, R, FULL_SCALE, START, STOP)
    index = int(np.argmin(np.abs(i_in - PROBE)))
    if abs(i_in[index] - PROBE) > measure.SWEEP_TOLERANCE * PROBE:
        raise measure.MeasureError(f"the sweep has no point at {PROBE:g} A")
    return {"transfer_error_pct": error, "idd_ua": float(np.max(idd)) * 1e6,
            "out_20u_ua": float(iout[index]) * 1e6}


def measure_sweep(folder, header, netlist):
    table = simulate(write_deck(folder, header, netlist), "sqcore_sweep.txt")
    return figures(measure.read_table(table, min_rows=POINTS))


def main():
    return run_bench("sqcore", measure_sweep)


if __name__ == "__main__":
    sys.exit(main())
