"""Command bench core: the translinear quadratic cell with ideal sources, one DC sweep of the input current."""

import sys
from pathlib import Path

from liroot import measure, sizing
from liroot.bench.ngspice import run_bench, simulate

I4 = sizing.I4
FULL_SCALE = sizing.FULL_SCALE
STEP = 1e-6
POINTS = 49
PROBE = 20e-6

DECK = """\
Liroot quadratic cell, core bench
.include "{header}"
.include "{netlist}"

Xdut IIN I4 IOUT VSS DNW quadratic_cell

* supplies and output
Vss VSS 0 0
Vsupply VDD 0 {{vdd}}
Vdnw DNW 0 {{vdd}}
Vout IOUT VSS 3.0

* bias and input currents
Ifour VDD I4 {i4}
Isink IIN VSS {i4}
Iin VDD IIN {start}

.dc Iin {start} {stop} {step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
* Vout delivers I16 out of its plus terminal, which ngspice reports as a negative current.
let i16 = -i(vout)
wrdata {table} i16
.endc
.end
"""


def write_deck(folder, header, netlist):
    deck = folder / "core.sp"
    deck.write_text(DECK.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(), i4=I4,
                                start=measure.SWEEP_START, stop=measure.SWEEP_END, step=STEP, table="core_sweep.txt"))
    return deck


def figures(columns):
    """Fit error and the output at 20 uA from the sweep's columns."""
    rows = len(next(iter(columns.values()), []))
    if list(columns) != ["i-sweep", "i16"] or rows != POINTS:
        raise measure.MeasureError(f"{rows} rows of {' '.join(columns)}, not {POINTS} rows of i-sweep i16")
    i_in, i16 = columns["i-sweep"], columns["i16"]
    return {"fit_error_pct": measure.fit_error_pct(i_in, i16, I4, FULL_SCALE),
            "out_20u_ua": measure.output_at(i_in, i16, I4, PROBE) * 1e6}


def measure_sweep(folder, header, netlist):
    table = simulate(write_deck(folder, header, netlist), "core_sweep.txt")
    return figures(measure.read_table(table, min_rows=POINTS))


def main():
    return run_bench("core", measure_sweep)


if __name__ == "__main__":
    sys.exit(main())
