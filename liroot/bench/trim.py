"""Command bench trim: iout at vin = 1 V over every offset code, and the quarter-scale current over every gain code."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from liroot import measure
from liroot.bench import follower_loop as loop
from liroot.bench.ngspice import run_bench
from liroot.bench.points import Point, solve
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


def points(tos=loop.TOS_CODE, tgain=loop.TGAIN_CODE, gain=True):
    """Every operating point: all offset codes at vin = 1 V and the gain code tgain, then, with gain, all
    gain codes at each input of VIN_GAIN and the offset code tos."""
    loop.code_bits(tos, loop.TOS_BITS, "offset")
    loop.code_bits(tgain, loop.TGAIN_BITS, "gain")
    found = [Point(VIN_OFFSET, tos=code, tgain=tgain) for code in range(TOS_CODES)]
    if gain:
        found += [Point(vin, tos=tos, tgain=code) for vin in VIN_GAIN for code in range(TGAIN_CODES)]
    return found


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
    """The bench's figures, from the converged operating point of every code.

    The points at the gain sweep's upper input have a start of their own, since a step up of 1 V from
    the offset codes' start does not converge. From a start at another input, the offset code equal to
    the start's stopped 1.1 nA short at tt where every other code came within 0.02 nA, so the offset
    codes start at their own input."""
    wanted = points(gain=gain)
    upper = [point for point in wanted if point.vin > VIN_OFFSET]
    rest = [point for point in wanted if point.vin <= VIN_OFFSET]
    found = dict(zip(rest, solve(folder, header, netlist, "trim", rest, top, site, start=Point(VIN_OFFSET))))
    if upper:
        found |= zip(upper, solve(folder, header, netlist, "trim_upper", upper, top, site, start=Point(VIN_GAIN[-1])))
    solutions = [found[point] for point in wanted]
    result = offset_figures([solution.iout for solution in solutions[:TOS_CODES]], iref)
    if gain:
        sweeps = []
        for number in range(len(VIN_GAIN)):
            first = TOS_CODES + number * TGAIN_CODES
            rows = solutions[first:first + TGAIN_CODES]
            sweeps.append(([row.iout for row in rows], [row.isense for row in rows]))
        result |= gain_figures(quarter_currents(*sweeps))
    return result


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
