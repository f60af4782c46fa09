"""Two-point calibration of the extractor: the gain and offset codes of one corner or mismatch sample."""

import math
from dataclasses import dataclass, field

import numpy as np

from liroot import measure, sizing
from liroot.bench import extractor
from liroot.bench import follower_loop as loop
from liroot.bench.points import Point, Solver

TGAIN_CODES = 2 ** loop.TGAIN_BITS
TOS_CODES = 2 ** loop.TOS_BITS
INPUTS = extractor.input_range()
# the two calibration inputs, and the input at which the offset codes are read
LOW, HIGH = INPUTS[0], INPUTS[-1]
OFFSET_INPUT = 1.0
# the gain code and its neighbours are compared on every third input of the range, 0.3 V apart, which
# holds both ends; the figures come from every input
CHOICE_INPUTS = INPUTS[::3]
# the offset row's limit, and what the chosen code keeps of it for the offset codes' own spread
OFFSET_ROW = 0.2e-6
OFFSET_MARGIN = 0.02e-6


@dataclass
class Result:
    figures: dict
    # iout of the final sweep at INPUTS, in A
    trimmed: list
    notes: list = field(default_factory=list)


def _finite(values, count, what):
    values = np.asarray(values, dtype=float)
    if values.shape != (count,) or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{what}: {count} finite values are needed, not {values.shape}")
    return values


def slopes(low, high):
    """iout's slope against sqrt(vin) at every gain code, from iout at LOW and HIGH, in A/V^0.5."""
    low = _finite(low, TGAIN_CODES, "iout at the low input")
    high = _finite(high, TGAIN_CODES, "iout at the high input")
    return (high - low) / (math.sqrt(HIGH) - math.sqrt(LOW))


def predict_gain(slope, target=sizing.K):
    """The gain code whose slope is nearest target, by interpolation between codes, and a note where the
    prediction lies past either end and the code is held there."""
    slope = _finite(slope, TGAIN_CODES, "slopes")
    steps = np.diff(slope)
    if not np.all(steps > 0):
        raise measure.MeasureError("the slope does not rise with the gain code")
    wanted = float(np.interp(target, slope, np.arange(TGAIN_CODES),
                             left=(target - slope[0]) / steps[0], right=TGAIN_CODES - 1 + (target - slope[-1]) / steps[-1]))
    code = int(min(max(round(wanted), 0), TGAIN_CODES - 1))
    note = None
    if wanted < -0.5 or wanted > TGAIN_CODES - 0.5:
        note = f"gain code held at {code}: the slopes predict {wanted:.2f}"
    return code, note


def neighbours(code):
    return [each for each in (code - 1, code, code + 1) if 0 <= each < TGAIN_CODES]


def errors(vins, iout):
    """iout - K*sqrt(vin) at each input, in A."""
    return np.asarray(iout, dtype=float) - sizing.K * np.sqrt(np.asarray(vins, dtype=float))


def intercept(vins, iout):
    """Intercept of the least-squares line of iout against sqrt(vin), in A."""
    roots = np.sqrt(np.asarray(vins, dtype=float))
    if len(roots) < 2 or np.ptp(roots) == 0:
        raise measure.MeasureError("the offset needs two or more different inputs")
    return float(np.polyfit(roots, np.asarray(iout, dtype=float), 1)[1])


def choose_offset(vins, iout, shifts):
    """(code, worst error, residual offset) of the offset code that leaves the least worst error with the
    residual offset inside its row, shifts being iout's change from the middle code at each code; where
    no code keeps the offset inside, the code of least residual offset."""
    shifts = _finite(shifts, TOS_CODES, "offset shifts")
    error = errors(vins, iout)
    rows = []
    for code, shift in enumerate(shifts):
        rows.append((code, float(np.max(np.abs(error + shift))), intercept(vins, np.asarray(iout) + shift)))
    inside = [row for row in rows if abs(row[2]) <= OFFSET_ROW - OFFSET_MARGIN]
    if inside:
        return min(inside, key=lambda row: (row[1], abs(row[2])))
    return min(rows, key=lambda row: abs(row[2]))


def choose_gain(candidates):
    """The code of least worst error from {code: (offset code, worst error, residual offset)}; of equal
    errors, the lower code."""
    if not candidates:
        raise measure.MeasureError("no gain code to choose from")
    return min(candidates, key=lambda code: (candidates[code][1], code))


def offset_note(code, shifts, wanted):
    """A note where the shift that centres the error lies past the end code chosen."""
    if code == 0 and (wanted - shifts[0]) * (shifts[-1] - shifts[0]) < 0 or \
            code == TOS_CODES - 1 and (wanted - shifts[-1]) * (shifts[-1] - shifts[0]) > 0:
        return f"offset code held at {code}: centring needs {wanted * 1e6:.3f} uA from the middle code"
    return None


def figures(vins, iout):
    """The rows' figures of the final sweep: worst error against K*sqrt(vin) in % of K*sqrt(2.5 V), and
    the residual offset in uA."""
    vins = np.asarray(vins, dtype=float)
    iout = _finite(iout, len(vins), "iout over the range")
    if len(vins) < extractor.POINTS or vins[0] > LOW or vins[-1] < HIGH:
        raise measure.MeasureError(f"the final sweep needs {extractor.POINTS} inputs from {LOW} V to {HIGH} V")
    return {"transfer_error_pct": float(np.max(np.abs(errors(vins, iout)))) / sizing.FULL_SCALE * 100,
            "offset_ua": intercept(vins, iout) * 1e6}


def first_points():
    """Every gain code at LOW and HIGH, and every offset code at OFFSET_INPUT, each at the middle code of
    the other DAC."""
    found = [Point(vin, tgain=code) for vin in (LOW, HIGH) for code in range(TGAIN_CODES)]
    found += [Point(OFFSET_INPUT, tos=code) for code in range(TOS_CODES)]
    return found


def calibrate(folder, header, netlist, top=None, site=None):
    """Result of the calibration of the sample that header sets: its figures after trim and the codes,
    from one start process and one process of points."""
    solver = Solver(folder, header, netlist, "cal", top, site)
    first = first_points()
    with solver.session("session", Point(HIGH), first) as session:
        found = dict(zip(first, session.solve(first)))
        iout = {point: solution.iout for point, solution in found.items()}

        def at(vin, tos=loop.TOS_CODE, tgain=loop.TGAIN_CODE):
            return iout[Point(vin, tos=tos, tgain=tgain)]

        slope = slopes([at(LOW, tgain=code) for code in range(TGAIN_CODES)],
                       [at(HIGH, tgain=code) for code in range(TGAIN_CODES)])
        predicted, note = predict_gain(slope)
        notes = [note] if note else []
        shifts = np.array([at(OFFSET_INPUT, tos=code) for code in range(TOS_CODES)]) - at(OFFSET_INPUT)

        # the predicted code and its neighbours over the range, at the middle offset code
        wanted = [Point(vin, tgain=code) for code in neighbours(predicted) for vin in CHOICE_INPUTS
                  if Point(vin, tgain=code) not in iout]
        iout |= {point: solution.iout for point, solution in zip(wanted, session.solve(wanted))}
        candidates = {code: choose_offset(CHOICE_INPUTS, [at(vin, tgain=code) for vin in CHOICE_INPUTS], shifts)
                      for code in neighbours(predicted)}
        tgain = choose_gain(candidates)
        tos = candidates[tgain][0]
        error = errors(CHOICE_INPUTS, [at(vin, tgain=tgain) for vin in CHOICE_INPUTS])
        if note := offset_note(tos, shifts, -(np.max(error) + np.min(error)) / 2):
            notes.append(note)

        final = [Point(vin, tos=tos, tgain=tgain) for vin in INPUTS]
        trimmed = [solution.iout for solution in session.solve(final)]

    result = figures(INPUTS, trimmed)
    result |= {"tgain_code": tgain, "tos_code": tos, "tgain_predicted": predicted,
               "ideal_trim_error_pct": measure.chord_error_pct(np.sqrt(INPUTS), np.array(trimmed), sizing.FULL_SCALE)}
    return Result(result, trimmed, notes)
