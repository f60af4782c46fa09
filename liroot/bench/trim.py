"""Command bench trim: iout at vin = 1 V over every offset code, and the quarter-scale current over every gain code."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from liroot import measure
from liroot.bench import extractor, follower_loop as loop
from liroot.bench.ngspice import SimulationError, run_bench, simulate
from liroot.cells import offset_dac

VIN_OFFSET = 1.0
# the gain sweep reads the slope of iout against sqrt(i_in) between these inputs
VIN_GAIN = (0.5, 2.0)
TOS_CODES = 2 ** loop.TOS_BITS
TGAIN_CODES = 2 ** loop.TGAIN_BITS
# ISENSE is one M6 unit of twelve
SENSE_RATIO = 12

# Mismatch samples run the offset codes alone: their rows read only their figures, and the gain codes would
# double the bench's time.
#
# Every code has an operating point of its own, solved afresh: a DC sweep over the code source carries
# each solution on to the next code, and on the extracted extractor with mismatch it stepped into false
# points (node A at 7 V, or iout at -53 uA with node A on vin) where several bits turn at once.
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
{points}
.endc
.end
"""

POINT = """\
alter vin dc = {vin}
alter vtcode dc = {tos}
alter vgcode dc = {tgain}
op
let node_a = {node}
let iout = -i(vout)
let isense = i(vsense)
echo "point {index} $&node_a $&iout $&isense" >> {table}"""

# No working state of the block carries this much output current at vin = 1 V or 2 V, where the root, I5
# and the whole offset range come to about 20 uA; a point beyond it is a false solution of the solver.
IOUT_BOUND = 40e-6


def bit_sources(pins, node):
    """Behavioural sources that put bit k of the code on node onto pins[k], at VDD or VSS."""
    lines = []
    for bit, pin in enumerate(pins):
        level = f"floor(v({node})/{2 ** bit} + 1e-3) - 2*floor(v({node})/{2 ** (bit + 1)} + 1e-3)"
        lines.append(f"B{pin.lower()} {pin} VSS V = v(VDD, VSS) * ({level})")
    return "\n".join(lines)


def points(tos=loop.TOS_CODE, tgain=loop.TGAIN_CODE, gain=True):
    """(vin, offset code, gain code) of every operating point: all offset codes at vin = 1 V and the gain
    code tgain, then, with gain, all gain codes at each input of VIN_GAIN and the offset code tos."""
    loop.code_bits(tos, loop.TOS_BITS, "offset")
    loop.code_bits(tgain, loop.TGAIN_BITS, "gain")
    found = [(VIN_OFFSET, code, tgain) for code in range(TOS_CODES)]
    if gain:
        found += [(vin, tos, code) for vin in VIN_GAIN for code in range(TGAIN_CODES)]
    return found


def write_deck(folder, header, netlist, top, site, name="trim", options="", tos=loop.TOS_CODE,
               tgain=loop.TGAIN_CODE, gain=True, only=None):
    """The deck of every point, or of the points whose indices are in only."""
    wanted = points(tos, tgain, gain)
    missing = [pin for pin in loop.TOS + loop.TGAIN if pin not in loop.trim_pins()]
    if missing:
        raise SimulationError(f"{top} has no trim pins {' '.join(missing)}: its DACs are not placed in it")
    lines = [POINT.format(vin=vin, tos=code, tgain=gain_code, node=site.vector(), index=index,
                          table=extractor.points_table(name))
             for index, (vin, code, gain_code) in enumerate(wanted) if only is None or index in only]
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(header=loop.include(header), netlist=loop.include(netlist), options=options,
                                fixture=loop.fixture(top, VIN_OFFSET, codes=""), tos=tos, tgain=tgain,
                                bits=bit_sources(loop.TOS, "TCODE") + "\n" + bit_sources(loop.TGAIN, "GCODE"),
                                points="\n".join(lines)))
    return deck


def true_point(vin, node_a, iout):
    """Whether an operating point is the block's working one: node A on vin and iout within IOUT_BOUND."""
    return abs(node_a - vin) <= loop.FALSE_POINT and abs(iout) <= IOUT_BOUND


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
    """The bench's figures, each point from the first option set that gives its working operating point."""
    if top is None:
        top, site = loop.bench_site()
    wanted = points(gain=gain)
    kept, failures = {}, []
    for number, options in enumerate(loop.OPTION_SETS):
        name = f"trim{number}"
        only = [index for index in range(len(wanted)) if index not in kept]
        deck = write_deck(folder, header, netlist, top, site, name, options, gain=gain, only=only)
        try:
            table = simulate(deck, extractor.points_table(name))
        except SimulationError as error:
            failures.append(str(error))
            continue
        for index, (node_a, iout, isense) in parse_points(extractor.read_points(table), len(wanted)).items():
            if index in only and true_point(wanted[index][0], node_a, iout):
                kept[index] = (iout, isense)
        if len(kept) == len(wanted):
            break
    missing = [index for index in range(len(wanted)) if index not in kept]
    if missing:
        vin, code, gain_code = wanted[missing[0]]
        why = f" ({failures[-1]})" if failures else ""
        raise SimulationError(f"no option set gave the working point at vin = {vin:g} V, offset code {code}, "
                              f"gain code {gain_code}, nor at {len(missing) - 1} more{why}")
    result = offset_figures([kept[index][0] for index in range(TOS_CODES)], iref)
    if gain:
        sweeps = []
        for number in range(len(VIN_GAIN)):
            first = TOS_CODES + number * TGAIN_CODES
            rows = [kept[index] for index in range(first, first + TGAIN_CODES)]
            sweeps.append(([iout for iout, _ in rows], [isense for _, isense in rows]))
        result |= gain_figures(quarter_currents(*sweeps))
    return result


def parse_points(log, count):
    """{index: (node A, iout, isense)} from the lines a deck wrote, or MeasureError for a garbled line."""
    return extractor.parse_points(log, count)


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
