from pathlib import Path

import numpy as np
import pytest
from benchrun import ROOT, run_bench

from liroot import measure, sizing
from liroot.bench import core

CASES = Path(__file__).parent / "cases"
SCHEMATIC = ROOT / "cells" / "quadratic_cell.spice"

# 10 uA * sqrt(2.5), by hand and not from the bench
HAND_FULL_SCALE = 15.81e-6


def sweep(bump_at=None, bump_pct=0.0):
    """I16 of an ideal cell, 2 uA to 50 uA, with one point moved by bump_pct of full scale."""
    i_in = np.arange(2, 51) * 1e-6
    i16 = (np.sqrt(i_in) + np.sqrt(20e-6)) ** 2 / 4
    if bump_at is not None:
        i16[bump_at] += bump_pct / 100 * HAND_FULL_SCALE
    return {"i-sweep": i_in, "i16": i16}


def test_full_scale_against_hand_figure():
    assert core.FULL_SCALE == pytest.approx(HAND_FULL_SCALE, rel=1e-3)
    assert core.I4 == 20e-6


@pytest.mark.parametrize("bump, passes", [(0.59, True), (0.61, False)])
def test_fit_error_just_past_the_limit(bump, passes):
    figures = core.figures(sweep(24, bump))
    assert figures["fit_error_pct"] == pytest.approx(bump, rel=1e-3)
    assert (figures["fit_error_pct"] <= 0.6) == passes
    assert figures["out_20u_ua"] == pytest.approx(10.0)


@pytest.mark.parametrize("damage, reason", [
    (lambda c: c.pop("i16"), "not 49 rows of i-sweep i16"),
    (lambda c: c.update({k: v[:-1] for k, v in c.items()}), "48 rows"),
    (lambda c: c.clear(), "0 rows"),
])
def test_garbled_sweep_fails(damage, reason):
    columns = sweep()
    damage(columns)
    with pytest.raises(measure.MeasureError, match=reason):
        core.figures(columns)


def test_deck_holds_the_bench():
    deck = core.DECK.format(header="h", netlist="n", i4=core.I4, start=2e-6, stop=50e-6, step=1e-6, table="t")
    assert deck.splitlines()[0] and not deck.startswith((".", "*"))
    assert "Xdut IIN I4 IOUT VSS DNW quadratic_cell" in deck
    assert "Vout IOUT VSS 3.0" in deck
    assert "set num_threads=1" in deck
    assert ".dc Iin 2e-06 5e-05 1e-06" in deck


def test_schematic_at_tt_against_hand_value(tmp_path):
    code, figures, errors = run_bench(tmp_path, SCHEMATIC)
    assert code == 0, errors
    assert set(figures) == {"fit_error_pct", "out_20u_ua"}

    expected = sizing.ideal_core_output(20e-6, 20e-6) * 1e6
    assert expected == pytest.approx(10.0)
    assert figures["out_20u_ua"] == pytest.approx(expected, rel=0.1)
    assert 0 <= figures["fit_error_pct"] < 0.6


def test_failed_simulation_exits_non_zero(tmp_path):
    code, figures, errors = run_bench(tmp_path, CASES / "core_wrong_cell.spice")
    assert code != 0
    assert figures == {}
    assert "ngspice" in errors
