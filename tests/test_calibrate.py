import math

import numpy as np
import pytest

from liroot import calibrate, measure, model, sizing

LSB = 0.098e-6
SHIFTS = LSB * (np.arange(calibrate.TOS_CODES) - 16)
STEP = 0.15e-6
BASE = sizing.K - 8.5 * STEP


def slope_line(base=BASE, step=STEP):
    return base + step * np.arange(calibrate.TGAIN_CODES)


def sweep(error):
    """iout over the choice inputs with error(vin) added to K*sqrt(vin)."""
    vins = np.array(calibrate.CHOICE_INPUTS)
    return vins, sizing.K * np.sqrt(vins) + error(vins)


# slopes

def test_slopes_from_the_two_inputs():
    low = np.full(calibrate.TGAIN_CODES, 3e-6)
    high = low + 10e-6 * (math.sqrt(2.5) - math.sqrt(0.1))
    assert calibrate.slopes(low, high) == pytest.approx(np.full(calibrate.TGAIN_CODES, 10e-6))


@pytest.mark.parametrize("low", [np.full(15, 3e-6), np.append(np.full(15, 3e-6), np.nan)])
def test_slopes_of_a_short_or_garbled_run_fail(low):
    with pytest.raises(measure.MeasureError):
        calibrate.slopes(low, np.full(calibrate.TGAIN_CODES, 15e-6))


# the gain code

def test_gain_code_between_codes():
    code, note = calibrate.predict_gain(slope_line())
    assert code in (8, 9) and note is None
    assert calibrate.predict_gain(slope_line(base=sizing.K - 8.4 * STEP)) == (8, None)
    assert calibrate.predict_gain(slope_line(base=sizing.K - 8.6 * STEP)) == (9, None)


@pytest.mark.parametrize("offset, code, held", [(0.4, 0, False), (0.6, 0, True)])
def test_gain_code_at_and_just_past_code_0(offset, code, held):
    found, note = calibrate.predict_gain(slope_line(base=sizing.K + offset * STEP))
    assert found == code
    assert (note is not None) == held
    if held:
        assert "held at 0" in note and "-0.60" in note


@pytest.mark.parametrize("offset, code, held", [(0.4, 15, False), (0.6, 15, True)])
def test_gain_code_at_and_just_past_code_15(offset, code, held):
    found, note = calibrate.predict_gain(slope_line(base=sizing.K - (15 + offset) * STEP))
    assert found == code
    assert (note is not None) == held
    if held:
        assert "held at 15" in note and "15.60" in note


def test_a_slope_that_does_not_rise_fails():
    slope = slope_line()
    slope[5] = slope[4]
    with pytest.raises(measure.MeasureError, match="does not rise"):
        calibrate.predict_gain(slope)


def test_neighbours_stop_at_the_ends():
    assert calibrate.neighbours(0) == [0, 1]
    assert calibrate.neighbours(7) == [6, 7, 8]
    assert calibrate.neighbours(15) == [14, 15]


@pytest.mark.parametrize("worse, better", [(7, 8), (8, 7)])
def test_the_neighbour_of_least_worst_error_in_both_orders(worse, better):
    candidates = {worse: (14, 0.30e-6, 0.01e-6), better: (15, 0.20e-6, -0.05e-6), 9: (16, 0.25e-6, 0.0)}
    assert calibrate.choose_gain(candidates) == better


def test_equal_errors_keep_the_lower_code():
    assert calibrate.choose_gain({9: (14, 0.2e-6, 0.0), 8: (15, 0.2e-6, 0.0)}) == 8


def test_no_gain_code_fails():
    with pytest.raises(measure.MeasureError):
        calibrate.choose_gain({})


# the offset code

def test_offset_code_centres_a_constant_error():
    # +0.25 uA: code 13 leaves -0.044 uA, code 14 +0.054 uA
    code, worst, offset = calibrate.choose_offset(*sweep(lambda vins: np.full(len(vins), 0.25e-6)), SHIFTS)
    assert code == 13
    assert worst == pytest.approx(0.044e-6, abs=1e-12)
    assert offset == pytest.approx(-0.044e-6, abs=1e-12)


def test_offset_code_keeps_the_residual_offset_inside_its_row():
    # a gain error of +0.3 uA at 2.5 V: code 14 centres it best, but leaves an offset of -0.196 uA,
    # past the 0.18 uA that the choice keeps, so code 15 is chosen
    vins, iout = sweep(lambda vins: 0.3e-6 * np.sqrt(vins / 2.5))
    code, worst, offset = calibrate.choose_offset(vins, iout, SHIFTS)
    assert code == 15
    assert offset == pytest.approx(-0.098e-6, abs=1e-12)
    assert worst == pytest.approx(0.3e-6 - 0.098e-6, abs=1e-12)


@pytest.mark.parametrize("error, code, held", [(1.55e-6, 0, False), (1.60e-6, 0, True),
                                               (-1.45e-6, 31, False), (-1.55e-6, 31, True)])
def test_offset_code_at_and_just_past_each_end(error, code, held):
    vins, iout = sweep(lambda vins: np.full(len(vins), error))
    found = calibrate.choose_offset(vins, iout, SHIFTS)[0]
    assert found == code
    note = calibrate.offset_note(found, SHIFTS, -error)
    assert (note is not None) == held
    if held:
        assert f"held at {code}" in note


def test_offset_shifts_garbled_fail():
    vins, iout = sweep(lambda vins: np.zeros(len(vins)))
    with pytest.raises(measure.MeasureError):
        calibrate.choose_offset(vins, iout, SHIFTS[:31])
    with pytest.raises(measure.MeasureError):
        calibrate.choose_offset(vins, iout, np.where(np.arange(32) == 3, np.inf, SHIFTS))


# the figures, against the independent model

def curved(vins):
    return sizing.K * np.sqrt(vins) + 0.12e-6 - 0.25e-6 * (vins - 1.2) ** 2 / 1.44


def test_figures_against_the_model():
    vins = np.array(calibrate.INPUTS)
    iout = curved(vins)
    figures = calibrate.figures(vins, iout)
    assert figures["transfer_error_pct"] == pytest.approx(
        model.transfer_error_pct(list(vins), list(iout)), rel=1e-9)
    assert figures["offset_ua"] == pytest.approx(model.offset(list(vins), list(iout)) * 1e6, rel=1e-9)


def test_figures_by_hand():
    vins = np.array(calibrate.INPUTS)
    figures = calibrate.figures(vins, sizing.K * np.sqrt(vins) + 0.1e-6)
    # 0.1 uA of 15.81 uA
    assert figures["transfer_error_pct"] == pytest.approx(0.6325, abs=1e-4)
    assert figures["offset_ua"] == pytest.approx(0.1, abs=1e-9)


@pytest.mark.parametrize("count", [24, 0])
def test_a_short_final_sweep_fails(count):
    vins = np.array(calibrate.INPUTS)[:count]
    with pytest.raises(measure.MeasureError):
        calibrate.figures(vins, sizing.K * np.sqrt(vins))


def test_a_final_sweep_with_a_value_missing_fails():
    vins = np.array(calibrate.INPUTS)
    iout = sizing.K * np.sqrt(vins)
    iout[12] = np.nan
    with pytest.raises(measure.MeasureError):
        calibrate.figures(vins, iout)


def test_first_points_hold_every_code_once():
    first = calibrate.first_points()
    assert len(first) == len(set(first)) == 2 * 16 + 32
    assert {point.tgain for point in first} == set(range(16))
    assert {point.tos for point in first} == set(range(32))
