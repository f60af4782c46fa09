import math

import numpy as np
import pytest
from benchrun import ROOT, run_bench

from liroot import measure, sizing
from liroot.bench import sqcore

# 10 uA * sqrt(2.5), by hand and not from the benches, so that a wrong full scale in a bench fails
HAND_FULL_SCALE = 15.81e-6


def sweep(bump_at=None, bump_pct=0.0):
    """A perfect root a*sqrt(vin) + b with one point moved by bump_pct of full scale."""
    i_in = np.arange(sqcore.POINTS) * sqcore.STEP + sqcore.START
    iout = 9.8e-6 * np.sqrt(i_in * sqcore.R) + 0.2e-6
    if bump_at is not None:
        iout[bump_at] += bump_pct / 100 * HAND_FULL_SCALE
    idd = 160e-6 + i_in * 2.2
    return {"i-sweep": i_in, "iout": iout, "idd": idd}


def test_full_scale_against_hand_figure():
    assert sqcore.FULL_SCALE == pytest.approx(HAND_FULL_SCALE, rel=1e-3)
    assert sqcore.R == 50e3


def test_just_past_the_limit():
    assert sqcore.figures(sweep(20, 1.01))["transfer_error_pct"] == pytest.approx(1.01, rel=1e-3)
    assert sqcore.figures(sweep(20, 1.01))["transfer_error_pct"] > 1.0
    assert sqcore.figures(sweep(20, 0.99))["transfer_error_pct"] == pytest.approx(0.99, rel=1e-3)
    assert sqcore.figures(sweep(20, 0.99))["transfer_error_pct"] < 1.0
    assert sqcore.figures(sweep())["transfer_error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1, sqcore.POINTS - 2), (sqcore.POINTS - 2, 1)])
def test_worst_of_two_deviations_in_both_orders(first, second):
    columns = sweep(first, 0.7)
    columns["iout"][second] -= 0.4 / 100 * HAND_FULL_SCALE
    assert sqcore.figures(columns)["transfer_error_pct"] == pytest.approx(0.7, rel=1e-3)
    columns = sweep(first, 0.4)
    columns["iout"][second] -= 0.7 / 100 * HAND_FULL_SCALE
    assert sqcore.figures(columns)["transfer_error_pct"] == pytest.approx(0.7, rel=1e-3)


@pytest.mark.parametrize("first, second", [(5, 40), (40, 5)])
def test_supply_is_the_largest_in_both_orders(first, second):
    columns = sweep()
    columns["idd"][first] = 300e-6
    columns["idd"][second] = 280e-6
    assert sqcore.figures(columns)["idd_ua"] == pytest.approx(300)


@pytest.mark.parametrize("damage, message", [
    (lambda c: c.pop("idd"), "columns"),
    (lambda c: c.update({"iout": c["iout"][:-1]}), "equal 1-D sweeps"),
    (lambda c: c["iout"].__setitem__(3, math.nan), "not finite"),
    (lambda c: c.update({k: v[:-1] for k, v in c.items()}), "rows, not"),
])
def test_garbled_sweep_raises(damage, message):
    columns = sweep()
    damage(columns)
    with pytest.raises(measure.MeasureError, match=message):
        sqcore.figures(columns)


def test_sweep_must_span_the_range():
    columns = sweep()
    columns["i-sweep"] = columns["i-sweep"] + 1e-6
    with pytest.raises(measure.MeasureError, match="starts"):
        sqcore.figures(columns)


def test_sweep_without_the_20ua_point_fails():
    columns = sweep()
    index = int(np.argmin(np.abs(columns["i-sweep"] - 20e-6)))
    columns["i-sweep"][index] = 20.4e-6
    with pytest.raises(measure.MeasureError, match="no point at 2e-05 A"):
        sqcore.figures(columns)


def test_schematic_at_tt_against_hand_value(tmp_path):
    """Square law through the mirror ratios: the output at i_in = 20 uA."""
    quarter = sqcore.QUARTER
    sink, source = sizing.SINK_UNITS, sizing.SOURCE_UNITS
    i4_sink = quarter * sink["MNS"] / sink["MNQ"]
    into_source = quarter * sink["MNP"] / sink["MNQ"]
    i4_source = into_source * source["MPS"] / source["MPQ"]
    i5 = into_source * source["MP5"] / source["MPQ"]
    quarter_of_input = sizing.SIGNAL_UNITS["M13"] / sizing.SIGNAL_UNITS["M6"]
    assert (i4_sink, i4_source, i5, quarter_of_input) == pytest.approx((20e-6, 20e-6, 5e-6, 0.25))

    i_in = 20e-6
    i16 = sizing.ideal_i16(i_in, i4_source)
    hand = i16 - quarter_of_input * i_in - i5
    assert hand == pytest.approx(10e-6)

    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / name).read_text() for name in ("quadratic_cell.spice", "sqrt_core.spice")))
    code, figures, errors = run_bench(tmp_path, netlist, "liroot.bench.sqcore")
    assert code == 0, errors
    assert figures["out_20u_ua"] == pytest.approx(hand * 1e6, rel=0.05)
    assert 0 <= figures["transfer_error_pct"] < 1.0

    # the branches at 59 uA: 5 + 59 + 59 + 14.75 + 4.92 (the sense copy) + 5 + 20 + 5 uA
    supply = sizing.core_supply(quarter, sqcore.STOP)
    assert supply == pytest.approx(172.67e-6, abs=0.01e-6)
    assert figures["idd_ua"] == pytest.approx(supply * 1e6, rel=0.01)
