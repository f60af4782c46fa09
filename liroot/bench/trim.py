"""Command bench trim: iout at vin = 1 V over every offset code, and the quarter-scale current over every gain code."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from liroot import measure
from liroot.bench import follower_loop as loop
from liroot.bench.ngspice import SimulationError, run_bench, simulate
from liroot.cells import offset_dac

VIN_OFFSET = 1.0
# the gain sweep reads the slope of iout against sqrt(i_in) between these inputs
VIN_GAIN = (0.5, 2.0)
TOS_CODES = 2 ** loop.TOS_BITS
TGAIN_CODES = 2 ** loop.TGAIN_BITS
# ISENSE is one M6 unit of twelve
SENSE_RATIO = 12

# Mismatch samples run the offset sweep alone: their rows read only its figures, and the gain sweeps would
# double the bench's time.
DECK = """\
Liroot sqrt_extractor trim
{header}
{netlist}
{options}

{fixture}
Vtcode TCODE 0 {tos}
Vgcode GCODE 0 {tgain}
{bits}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
dc vtcode 0 {tos_last} 1
let code = v(tcode)
let iout = -i(vout)
let node_a = {node}
wrdata {name}_offset.txt iout node_a
{gain_sweeps}
.endc
.end
"""

GAIN_SWEEP = """\
alter vin dc = {vin}
dc vgcode 0 {tgain_last} 1
let iout = -i(vout)
let isense = i(vsense)
let node_a = {node}
wrdata {name}_gain{index}.txt iout isense node_a"""


def bit_sources(pins, node):
    """Behavioural sources that put bit k of the code on node onto pins[k], at VDD or VSS."""
    lines = []
    for bit, pin in enumerate(pins):
        level = f"floor(v({node})/{2 ** bit} + 1e-3) - 2*floor(v({node})/{2 ** (bit + 1)} + 1e-3)"
        lines.append(f"B{pin.lower()} {pin} VSS V = v(VDD, VSS) * ({level})")
    return "\n".join(lines)


def write_deck(folder, header, netlist, top, site, name="trim", options="", tos=loop.TOS_CODE,
               tgain=loop.TGAIN_CODE, gain=True):
    loop.code_bits(tos, loop.TOS_BITS, "offset")
    loop.code_bits(tgain, loop.TGAIN_BITS, "gain")
    missing = [pin for pin in loop.TOS + loop.TGAIN if pin not in loop.trim_pins()]
    if missing:
        raise SimulationError(f"{top} has no trim pins {' '.join(missing)}: its DACs are not placed in it")
    sweeps = [f"alter vtcode dc = {tos}"] if gain else []
    sweeps += [GAIN_SWEEP.format(vin=vin, tgain_last=TGAIN_CODES - 1, node=site.vector(), name=name, index=index)
               for index, vin in enumerate(VIN_GAIN) if gain]
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(header=loop.include(header), netlist=loop.include(netlist), options=options,
                                fixture=loop.fixture(top, VIN_OFFSET, codes=""), tos=tos, tgain=tgain,
                                bits=bit_sources(loop.TOS, "TCODE") + "\n" + bit_sources(loop.TGAIN, "GCODE"),
                                tos_last=TOS_CODES - 1, node=site.vector(), name=name, gain_sweeps="\n".join(sweeps)))
    return deck


def read_sweep(path, codes, names, vin):
    """The columns of one code sweep, checked: every code once, in order, and node A on vin."""
    columns = measure.read_table(path, min_rows=codes)
    if list(columns) != ["v-sweep"] + names:
        raise measure.MeasureError(f"{path}: columns {' '.join(columns)}, not v-sweep {' '.join(names)}")
    if len(columns["v-sweep"]) != codes or np.any(np.abs(columns["v-sweep"] - np.arange(codes)) > 1e-6):
        raise measure.MeasureError(f"{path}: the codes are not 0 to {codes - 1}")
    wrong = np.flatnonzero(np.abs(columns["node_a"] - vin) > loop.FALSE_POINT)
    if wrong.size:
        raise SimulationError(f"{path}: node A is off vin = {vin:g} V at code {int(wrong[0])}")
    return columns


def offset_figures(iout, iref):
    """Step, range, mean LSB and the chain's deviation from its unit ratio, from iout at every offset code."""
    iout = np.asarray(iout, dtype=float)
    if iout.shape != (TOS_CODES,) or not np.all(np.isfinite(iout)):
        raise measure.MeasureError(f"iout at {TOS_CODES} offset codes is needed, not {iout.shape}")
    if not iref > 0:
        raise measure.MeasureError(f"IREF must be positive, not {iref!r}")
    steps = np.diff(iout)
    lsb = (iout[-1] - iout[0]) / (TOS_CODES - 1)
    return {"offset_step_ua": float(np.max(np.abs(steps))) * 1e6,
            "offset_least_step_ua": float(np.min(steps)) * 1e6,
            "offset_range_ua": float(abs(iout[-1] - iout[0]) / 2) * 1e6,
            "offset_lsb_ua": lsb * 1e6,
            "chain_error_pct": (lsb / (iref * offset_dac.LSB_PER_IREF) - 1) * 100}


def quarter_currents(low, high):
    """I4 at every gain code from iout and ISENSE at the two inputs: iout rises by sqrt(I4 * i_in) / 2."""
    (iout_low, sense_low), (iout_high, sense_high) = low, high
    i_low, i_high = SENSE_RATIO * np.asarray(sense_low), SENSE_RATIO * np.asarray(sense_high)
    if np.any(i_low <= 0) or np.any(i_high <= i_low):
        raise measure.MeasureError("the input current does not rise from the low to the high input")
    slope = (np.asarray(iout_high) - np.asarray(iout_low)) / (np.sqrt(i_high) - np.sqrt(i_low))
    return 4 * slope ** 2


def gain_figures(i4):
    i4 = np.asarray(i4, dtype=float)
    if i4.shape != (TGAIN_CODES,) or not np.all(np.isfinite(i4)):
        raise measure.MeasureError(f"I4 at {TGAIN_CODES} gain codes is needed, not {i4.shape}")
    steps = np.diff(i4)
    return {"i4_code0_ua": float(i4[0]) * 1e6, f"i4_code{TGAIN_CODES - 1}_ua": float(i4[-1]) * 1e6,
            "i4_step_ua": float(np.max(np.abs(steps))) * 1e6, "i4_least_step_ua": float(np.min(steps)) * 1e6}


def figures(folder, header, netlist, iref, gain=True, top=None, site=None):
    """The bench's figures, from one run where node A follows vin at every point."""
    if top is None:
        top, site = loop.bench_site()
    failures = []
    for number, options in enumerate(loop.OPTION_SETS):
        name = f"trim{number}"
        deck = write_deck(folder, header, netlist, top, site, name, options, gain=gain)
        try:
            simulate(deck, f"{name}_offset.txt")
            offset = read_sweep(folder / f"{name}_offset.txt", TOS_CODES, ["iout", "node_a"], VIN_OFFSET)
            gains = [read_sweep(folder / f"{name}_gain{index}.txt", TGAIN_CODES, ["iout", "isense", "node_a"], vin)
                     for index, vin in enumerate(VIN_GAIN) if gain]
        except SimulationError as error:
            failures.append(str(error))
            continue
        result = offset_figures(offset["iout"], iref)
        if gain:
            result |= gain_figures(quarter_currents(*[(sweep["iout"], sweep["isense"]) for sweep in gains]))
        return result
    raise SimulationError(f"no option set gave a run on the input: {failures[-1]}")


def measure_figures(folder, header, netlist):
    try:
        iref = float(os.environ["SIGNOFF_IREF"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_IREF is not set to a number") from None
    return figures(folder, header, netlist, iref, gain=not is_mismatch_sample(header))


def is_mismatch_sample(header):
    """True for a header that switches the kit's mismatch on."""
    return re.search(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*1\b", Path(header).read_text(), re.MULTILINE | re.IGNORECASE) is not None


def main():
    return run_bench("trim", measure_figures)


if __name__ == "__main__":
    sys.exit(main())
