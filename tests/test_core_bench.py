from pathlib import Path

import pytest
from benchrun import ROOT, run_bench

from liroot import sizing
from liroot.bench import core

CASES = Path(__file__).parent / "cases"
SCHEMATIC = ROOT / "cells" / "quadratic_cell.spice"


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
