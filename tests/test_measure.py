from pathlib import Path

import numpy as np
import pytest

from liroot import measure
from liroot.measure import MeasureError

CASES = Path(__file__).parent / "cases"
FULL_SCALE = 10e-6 * 2.5 ** 0.5
I4 = 20e-6
SWEEP = np.arange(2, 51) * 1e-6


def cell_current(sweep=SWEEP, bumps=None):
    """I16 of a made-up cell whose output is a*sqrt(i_in) + b, plus bumps {index: % of full scale}."""
    output = 0.5 * np.sqrt(I4 * sweep) + 0.3e-6
    for index, percent in (bumps or {}).items():
        output[index] += percent / 100 * FULL_SCALE
    return output + sweep / 4 + I4 / 4


# table reading

def test_good_table_reads_by_name():
    columns = measure.read_table(CASES / "core_table_good.txt")
    assert list(columns) == ["i-sweep", "i16"]
    assert columns["i-sweep"] == pytest.approx([2e-6, 3e-6, 4e-6, 5e-6, 6e-6])
    assert columns["i16"][1] == pytest.approx(9.7382554289e-6)


@pytest.mark.parametrize("case, message", [
    ("core_table_missing.txt", "the table is missing"),
    ("core_table_empty.txt", "the table is empty"),
    ("core_table_garbled.txt", "line 3 has 5 fields, the header 2"),
    ("core_table_text.txt", "is not numeric"),
    ("core_table_truncated.txt", "line 4 has 1 fields, the header 2"),
    ("core_table_nan.txt", "not finite"),
    ("core_table_unsorted.txt", "does not rise"),
    ("core_table_no_header.txt", "is not a header of vector names"),
])
def test_bad_table_raises(case, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_table(CASES / case)


def test_short_table_raises():
    assert len(measure.read_table(CASES / "core_table_good.txt", min_rows=5)["i16"]) == 5
    with pytest.raises(MeasureError, match="5 rows"):
        measure.read_table(CASES / "core_table_good.txt", min_rows=6)


def test_simulator_errors():
    assert measure.simulator_errors((CASES / "core_log_clean.txt").read_text()) == []
    found = measure.simulator_errors((CASES / "core_log_failed.txt").read_text())
    assert any("Timestep too small" in line for line in found)
    assert "run simulation(s) aborted" in found
    assert measure.simulator_errors("Error: unknown subckt: xdut iin i4 iout vss dnw quadratic_cell")


# fit error

def test_ideal_translinear_law_fits_exactly():
    i16 = (np.sqrt(SWEEP) + np.sqrt(I4)) ** 2 / 4
    assert measure.fit_error_pct(SWEEP, i16, I4, FULL_SCALE) < 1e-9


def test_just_past_the_budget():
    assert measure.fit_error_pct(SWEEP, cell_current(bumps={24: 0.61}), I4, FULL_SCALE) == pytest.approx(0.61)
    assert measure.fit_error_pct(SWEEP, cell_current(bumps={24: 0.61}), I4, FULL_SCALE) > 0.6
    assert measure.fit_error_pct(SWEEP, cell_current(bumps={24: -0.59}), I4, FULL_SCALE) < 0.6


@pytest.mark.parametrize("bumps", [{1: 0.45, 47: -0.30}, {1: -0.30, 47: 0.45}])
def test_worst_is_picked_at_either_end(bumps):
    assert measure.fit_error_pct(SWEEP, cell_current(bumps=bumps), I4, FULL_SCALE) == pytest.approx(0.45)


def test_i4_may_be_a_sweep():
    assert measure.fit_error_pct(SWEEP, cell_current(), np.full_like(SWEEP, I4), FULL_SCALE) < 1e-9


def test_sweep_limits():
    assert measure.fit_error_pct(np.linspace(2e-6, 50e-6, 25), cell_current(np.linspace(2e-6, 50e-6, 25)),
                                 I4, FULL_SCALE) < 1e-9
    with pytest.raises(MeasureError, match="24 points"):
        sweep = np.linspace(2e-6, 50e-6, 24)
        measure.fit_error_pct(sweep, cell_current(sweep), I4, FULL_SCALE)

    sweep = SWEEP.copy()
    sweep[0] = 2.001e-6
    assert measure.fit_error_pct(sweep, cell_current(sweep), I4, FULL_SCALE) < 1e-9
    sweep[0] = 2.003e-6
    with pytest.raises(MeasureError, match="starts"):
        measure.fit_error_pct(sweep, cell_current(sweep), I4, FULL_SCALE)

    sweep = np.arange(2, 50) * 1e-6
    with pytest.raises(MeasureError, match="ends"):
        measure.fit_error_pct(sweep, cell_current(sweep), I4, FULL_SCALE)


def test_bad_data_raises():
    i16 = cell_current()
    broken = i16.copy()
    broken[8] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.fit_error_pct(SWEEP, broken, I4, FULL_SCALE)
    with pytest.raises(MeasureError, match="monotonic"):
        measure.fit_error_pct(SWEEP[[0, 2, 1, *range(3, 49)]], i16, I4, FULL_SCALE)
    with pytest.raises(MeasureError, match="shapes"):
        measure.fit_error_pct(SWEEP, i16[:-1], I4, FULL_SCALE)
    with pytest.raises(MeasureError, match="i4"):
        measure.fit_error_pct(SWEEP, i16, np.full(3, I4), FULL_SCALE)
    with pytest.raises(MeasureError, match="full scale"):
        measure.fit_error_pct(SWEEP, i16, I4, 0.0)


# output at one input

def test_output_at_20ua():
    expected = 0.5 * np.sqrt(I4 * 20e-6) + 0.3e-6
    assert measure.output_at(SWEEP, cell_current(), I4, 20e-6) == pytest.approx(expected)
    with pytest.raises(MeasureError, match="no point"):
        measure.output_at(SWEEP, cell_current(), I4, 20.5e-6)


# transfer error of the core

def root_sweep(stop=59e-6, points=58, bump=None):
    i_in = np.linspace(2e-6, stop, points)
    iout = 9.8e-6 * np.sqrt(i_in * 50e3) + 0.2e-6
    if bump:
        index, percent = bump
        iout[index] += percent / 100 * FULL_SCALE
    return i_in, iout


def test_transfer_error_of_a_bump():
    i_in, iout = root_sweep(bump=(20, 0.8))
    assert measure.transfer_error_pct(i_in, iout, 50e3, FULL_SCALE, 2e-6, 59e-6) == pytest.approx(0.8)


@pytest.mark.parametrize("stop, passes", [(59e-6 * (1 - 0.9e-3), True), (59e-6 * (1 - 1.1e-3), False)])
def test_transfer_error_sweep_must_reach_its_end(stop, passes):
    i_in, iout = root_sweep(stop)
    if passes:
        assert measure.transfer_error_pct(i_in, iout, 50e3, FULL_SCALE, 2e-6, 59e-6) < 1e-9
    else:
        with pytest.raises(MeasureError, match="the sweep ends at"):
            measure.transfer_error_pct(i_in, iout, 50e3, FULL_SCALE, 2e-6, 59e-6)
