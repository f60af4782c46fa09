"""Command bench startup: the bias block with VDD ramped from 0 V and IREF present, settled values and settle time."""

import os
import sys
from pathlib import Path

import numpy as np

from liroot import measure
from liroot.bench.ngspice import run_bench, simulate
from liroot.cells import bias

RAMP = 10e-6
STOP = 60e-6
STEP = 20e-9
# every value must stay in its band over at least this much of the end of the run
HOLD = 10e-6
CURRENT_BAND = 0.01
VOLTAGE_BAND = 0.01
V_I5 = 3.0
MIN_ROWS = 100

COLUMNS = ["time", "vdd", "i5", "idd", "iref", "vbp", "vcm", "vcp", "vcn"]
CURRENTS = ["i5", "own"]
VOLTAGES = ["vbp", "vcm", "vcp", "vcn"]

DECK = """\
Liroot bias start-up bench
.include "{header}"
.include "{netlist}"

Xbias IREF VBP VCM VCN VCP I5 VDD VSS bias

* supply ramp, reference current and the load of I5
Vdd VDD 0 pwl(0 0 {ramp} {{vdd}})
Vss VSS 0 0
Vref VDD REFSUPPLY 0
Iref REFSUPPLY IREF {{iref}}
Vi5 I5 VSS {v_i5}

.tran {step} {stop} 0 {step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdd)
let i5 = i(vi5)
let idd = -i(vdd)
let iref = i(vref)
let vbp = v(vbp)
let vcm = v(vcm)
let vcp = v(vcp)
let vcn = v(vcn)
wrdata {table} vdd i5 idd iref vbp vcm vcp vcn
.endc
.end
"""


def write_deck(folder, header, netlist, name="startup"):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(DECK.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(), ramp=RAMP,
                                v_i5=V_I5, step=STEP, stop=STOP, table=f"{name}_wave.txt"))
    return deck


def settle_time(time, values, band):
    """Last time at which values is outside final +- band; band is absolute."""
    outside = np.abs(values - values[-1]) > band
    if not outside.any():
        return float(time[0])
    last = int(np.nonzero(outside)[0][-1])
    return float(time[min(last + 1, len(time) - 1)])


def figures(columns, iref):
    """Settled currents (uA) and voltages (V) of a start-up run, its settle time (us) and the I5 ratio."""
    if list(columns) != COLUMNS:
        raise measure.MeasureError(f"columns {' '.join(columns)}, not {' '.join(COLUMNS)}")
    if not (np.isfinite(iref) and iref > 0):
        raise measure.MeasureError(f"IREF must be a positive current, not {iref!r}")
    time = columns["time"]
    if len(time) < MIN_ROWS:
        raise measure.MeasureError(f"{len(time)} rows, at least {MIN_ROWS} are needed")
    if abs(time[-1] - STOP) > 1e-3 * STOP:
        raise measure.MeasureError(f"the run ends at {time[-1]:g} s, not {STOP:g} s")

    waves = {key: columns[key] for key in ("i5", "vbp", "vcm", "vcp", "vcn")}
    waves["own"] = columns["idd"] - columns["iref"] - columns["i5"]
    times = {}
    for key in CURRENTS:
        times[key] = settle_time(time, waves[key], CURRENT_BAND * max(abs(waves[key][-1]), 1e-9))
    for key in VOLTAGES:
        times[key] = settle_time(time, waves[key], VOLTAGE_BAND)
    slowest = max(times, key=times.get)
    if times[slowest] > STOP - HOLD:
        raise measure.MeasureError(f"{slowest} has not settled: it leaves its band at {times[slowest] * 1e6:.2f} us, "
                                   f"within the last {HOLD * 1e6:g} us of the run")

    vdd = columns["vdd"][-1]
    branches = bias.currents()
    scale = iref / bias.IREF
    nominal = {"i5": branches["I5"] * scale, "own": bias.own_current() * scale}
    settled = {key: float(waves[key][-1]) for key in CURRENTS}
    return {
        "settle_us": times[slowest] * 1e6,
        "i5_ua": settled["i5"] * 1e6,
        "own_ua": settled["own"] * 1e6,
        "lowest_pct": min(settled[key] / nominal[key] for key in CURRENTS) * 100,
        "i5_ratio": settled["i5"] / iref,
        "vbp_drop": float(vdd - waves["vbp"][-1]),
        "vcm_drop": float(vdd - waves["vcm"][-1]),
        "vcp_drop": float(vdd - waves["vcp"][-1]),
        "vcn": float(waves["vcn"][-1]),
    }


def corner_iref():
    try:
        return float(os.environ["SIGNOFF_IREF"])
    except KeyError:
        raise measure.MeasureError("SIGNOFF_IREF is not set") from None
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_IREF is not a number: {os.environ['SIGNOFF_IREF']!r}") from None


def measure_startup(folder, header, netlist):
    iref = corner_iref()
    table = simulate(write_deck(folder, header, netlist), "startup_wave.txt")
    return figures(measure.read_table(table, min_rows=MIN_ROWS), iref)


def main():
    return run_bench("startup", measure_startup)


if __name__ == "__main__":
    sys.exit(main())
