"""Measurements on the tables and logs that the benches' ngspice runs leave."""

import math
import re
from pathlib import Path

import numpy as np

SWEEP_START = 2e-6
SWEEP_END = 50e-6
SWEEP_TOLERANCE = 1e-3
MIN_POINTS = 25

_ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such vector|unknown subckt|unable to open|could not find include|undefined parameter|"
    r"is not a valid .* line",
    re.IGNORECASE,
)


class MeasureError(ValueError):
    pass


def read_table(path, min_rows=2):
    """Columns of an ngspice wrdata table (wr_singlescale, wr_vecnames) by name, sweep first."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: the table is missing") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: the table is not text") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the table is empty")

    _, names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: line 1 is not a header of vector names: {' '.join(names)}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: the header names a vector twice: {' '.join(names)}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite: {' '.join(fields)}")
        rows.append(values)

    if len(rows) < min_rows:
        raise MeasureError(f"{path}: the table has {len(rows)} rows, at least {min_rows} are needed")

    columns = np.array(rows).T
    sweep = columns[0]
    if not np.all(np.diff(sweep) > 0):
        at = int(np.argmin(np.diff(sweep))) + 1
        raise MeasureError(f"{path}: the sweep {names[0]} does not rise at row {at + 1} ({sweep[at - 1]:g} then {sweep[at]:g})")
    return {name.lower(): column for name, column in zip(names, columns)}


# The kit's res_xhigh_po squares a voltage in its body expression, which overflows (for ^, or as inf - inf
# for -) when a Newton step lands far outside the rails. ngspice rejects that iteration and goes on with
# gmin stepping, so the message alone does not void a run whose own checks then hold.
_REJECTED_STEP = re.compile(r"^\s*error: \S+, \S+ out of range for [-^]\s*$", re.IGNORECASE)
_RESISTOR_BODY = re.compile(r"^\s*in line b\.\S+\.brbody\s*$", re.IGNORECASE)


def simulator_errors(log):
    """The lines of an ngspice log that void its results."""
    lines = log.splitlines()
    found = []
    for index, line in enumerate(lines):
        if not _ERROR_LINE.search(line):
            continue
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if _REJECTED_STEP.match(line) and _RESISTOR_BODY.match(following):
            continue
        found.append(line.strip())
    return found


def core_output(i_in, i16, i4):
    """What the cell gives beyond its linear and constant parts: I16 - i_in/4 - I4/4."""
    i_in, i16, i4 = _checked_sweep(i_in, i16, i4)
    return i16 - i_in / 4 - i4 / 4


def output_at(i_in, i16, i4, point):
    """core_output at the sweep point that equals point."""
    i_in, i16, i4 = _checked_sweep(i_in, i16, i4)
    index = int(np.argmin(np.abs(i_in - point)))
    if abs(i_in[index] - point) > SWEEP_TOLERANCE * abs(point):
        raise MeasureError(f"the sweep has no point at {point:g} A (nearest {i_in[index]:g} A)")
    return float(core_output(i_in, i16, i4)[index])


def fit_error_pct(i_in, i16, i4, full_scale):
    """Worst deviation of core_output from a*sqrt(i_in) + b through the two ends of the sweep, in % of full_scale."""
    i_in, i16, i4 = _checked_sweep(i_in, i16, i4)
    if not (math.isfinite(full_scale) and full_scale > 0):
        raise MeasureError(f"full scale must be a positive current, not {full_scale!r}")
    if len(i_in) < MIN_POINTS:
        raise MeasureError(f"the sweep has {len(i_in)} points, at least {MIN_POINTS} are needed")
    for name, wanted, found in (("starts", SWEEP_START, i_in[0]), ("ends", SWEEP_END, i_in[-1])):
        if abs(found - wanted) > SWEEP_TOLERANCE * wanted:
            raise MeasureError(f"the sweep {name} at {found:g} A, not {wanted:g} A")

    return chord_error_pct(np.sqrt(i_in), core_output(i_in, i16, i4), full_scale)


def chord_error_pct(x, y, full_scale):
    """Worst distance of y from the straight line through its two end points, in % of full_scale."""
    slope = (y[-1] - y[0]) / (x[-1] - x[0])
    line = y[0] + slope * (x - x[0])
    return float(np.max(np.abs(y - line)) / full_scale * 100)


def transfer_error_pct(i_in, iout, resistance, full_scale, start, end):
    """Worst deviation of iout from a*sqrt(vin) + b through the sweep's ends, vin = i_in * resistance.

    This is what a two-point gain and offset trim leaves, in % of full_scale.
    """
    i_in = np.asarray(i_in, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if i_in.ndim != 1 or iout.shape != i_in.shape:
        raise MeasureError(f"i_in and iout must be equal 1-D sweeps, not shapes {i_in.shape} and {iout.shape}")
    if not (np.all(np.isfinite(i_in)) and np.all(np.isfinite(iout))):
        raise MeasureError("the sweep holds a value that is not finite")
    if not (math.isfinite(full_scale) and full_scale > 0 and resistance > 0):
        raise MeasureError(f"full scale and resistance must be positive, not {full_scale!r}, {resistance!r}")
    if len(i_in) < MIN_POINTS:
        raise MeasureError(f"the sweep has {len(i_in)} points, at least {MIN_POINTS} are needed")
    if not np.all(np.diff(i_in) > 0):
        raise MeasureError("the input sweep i_in does not rise monotonically")
    for name, wanted, found in (("starts", start, i_in[0]), ("ends", end, i_in[-1])):
        if abs(found - wanted) > SWEEP_TOLERANCE * wanted:
            raise MeasureError(f"the sweep {name} at {found:g} A, not {wanted:g} A")
    return chord_error_pct(np.sqrt(i_in * resistance), iout, full_scale)


def _checked_sweep(i_in, i16, i4):
    i_in = np.asarray(i_in, dtype=float)
    i16 = np.asarray(i16, dtype=float)
    if i_in.ndim != 1 or i16.shape != i_in.shape:
        raise MeasureError(f"i_in and i16 must be equal 1-D sweeps, not shapes {i_in.shape} and {i16.shape}")
    if len(i_in) < 2:
        raise MeasureError(f"the sweep has {len(i_in)} points")
    i4 = np.broadcast_to(np.asarray(i4, dtype=float), i_in.shape) if np.ndim(i4) == 0 else np.asarray(i4, dtype=float)
    if i4.shape != i_in.shape:
        raise MeasureError(f"i4 must be one current or a sweep as long as i_in, not shape {i4.shape}")
    for name, values in (("i_in", i_in), ("i16", i16), ("i4", i4)):
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} holds a value that is not finite")
    if not np.all(np.diff(i_in) > 0):
        raise MeasureError("the input sweep i_in does not rise monotonically")
    return i_in, i16, i4


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
