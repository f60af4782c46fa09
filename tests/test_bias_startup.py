import math

import numpy as np
import pytest

from liroot import measure
from liroot.bench import startup
from liroot.cells import bias

CASES = __import__("pathlib").Path(__file__).parent / "cases"
IREF = 10e-6
ROWS = 3001


def waves(settle=10e-6):
    """A start-up that reaches the unit-ratio currents at settle and holds them."""
    time = np.linspace(0, startup.STOP, ROWS)
    rise = np.clip(time / settle, 0, 1)
    i5, own = 1.5e-6, bias.own_current()
    columns = {
        "time": time,
        "vdd": 5.0 * np.clip(time / startup.RAMP, 0, 1),
        "i5": i5 * rise,
        "idd": (IREF + i5 + own) * rise,
        "iref": np.full(ROWS, IREF),
        "vbp": 3.19 * rise,
        "vcm": 2.51 * rise,
        "vcp": 2.67 * rise,
        "vcn": 1.82 * rise,
    }
    return columns


def step_after(columns, key, at, size):
    columns[key] = columns[key] + np.where(columns["time"] < at, size, 0.0)
    return columns


def test_settled_values_and_time():
    result = startup.figures(waves(), IREF)
    assert result["settle_us"] == pytest.approx(10.0, abs=0.05)
    assert "iq_ua" not in result
    assert result["i5_ua"] == pytest.approx(1.5)
    assert result["own_ua"] == pytest.approx(9.75)
    assert result["lowest_pct"] == pytest.approx(100)
    assert result["i5_ratio"] == pytest.approx(0.15)
    assert result["vcm_drop"] == pytest.approx(5.0 - 2.51)
    assert result["vcn"] == pytest.approx(1.82)


@pytest.mark.parametrize("key, inside, outside", [
    ("i5", 0.0099 * 1.5e-6, 0.0101 * 1.5e-6),
    ("vcn", 0.0099, 0.0101),
    ("vcm", 0.0099, 0.0101),
])
def test_band_just_inside_and_just_past(key, inside, outside):
    quiet = startup.figures(step_after(waves(), key, 30e-6, inside), IREF)
    assert quiet["settle_us"] == pytest.approx(10.0, abs=0.05)
    late = startup.figures(step_after(waves(), key, 30e-6, outside), IREF)
    assert late["settle_us"] == pytest.approx(30.0, abs=0.05)


def test_own_current_band_just_past():
    columns = step_after(waves(), "idd", 30e-6, 0.0101 * bias.own_current())
    assert startup.figures(columns, IREF)["settle_us"] == pytest.approx(30.0, abs=0.05)


def test_not_settled_in_the_hold_fails():
    columns = step_after(waves(), "vcp", startup.STOP - startup.HOLD + 1e-6, 0.02)
    with pytest.raises(measure.MeasureError, match="vcp has not settled"):
        startup.figures(columns, IREF)


def test_settling_just_before_the_hold_passes():
    columns = step_after(waves(), "vcp", startup.STOP - startup.HOLD - 1e-6, 0.02)
    assert startup.figures(columns, IREF)["settle_us"] == pytest.approx(49.0, abs=0.05)


@pytest.mark.parametrize("i5_scale, own_scale", [(0.949, 0.97), (0.97, 0.949)])
def test_lowest_current_in_both_orders(i5_scale, own_scale):
    columns = waves()
    own = columns["idd"] - columns["iref"] - columns["i5"]
    columns["i5"] = columns["i5"] * i5_scale
    columns["idd"] = columns["iref"] + columns["i5"] + own * own_scale
    assert startup.figures(columns, IREF)["lowest_pct"] == pytest.approx(94.9)


def test_zero_current_state_reads_near_zero():
    columns = waves()
    for key in ("i5", "idd"):
        columns[key] = np.zeros(ROWS)
    columns["idd"] = columns["iref"].copy()
    assert startup.figures(columns, IREF)["lowest_pct"] == pytest.approx(0, abs=1e-6)


def test_nominal_follows_iref():
    columns = waves()
    assert startup.figures(columns, 10.05e-6)["lowest_pct"] == pytest.approx(100 / 1.005)


@pytest.mark.parametrize("damage, message", [
    (lambda c: c.pop("vcn"), "columns"),
    (lambda c: c.update({"vcm": c.pop("vcm")}), "columns"),
    (lambda c: c.update({key: value[:50] for key, value in c.items()}), "rows, at least"),
    (lambda c: c.update({"time": c["time"] * 0.5}), "ends at"),
])
def test_garbled_waves_fail(damage, message):
    columns = waves()
    damage(columns)
    with pytest.raises(measure.MeasureError, match=message):
        startup.figures(columns, IREF)


@pytest.mark.parametrize("iref", [0.0, -1e-6, math.nan])
def test_bad_iref_fails(iref):
    with pytest.raises(measure.MeasureError, match="IREF"):
        startup.figures(waves(), iref)


def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError, match="not numeric"):
        measure.read_table(CASES / "startup_wave_garbled.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_table(tmp_path / "startup_wave.txt")


@pytest.mark.parametrize("value, message", [(None, "not set"), ("ten", "not a number")])
def test_corner_iref_missing_or_garbled(monkeypatch, value, message):
    if value is None:
        monkeypatch.delenv("SIGNOFF_IREF", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_IREF", value)
    with pytest.raises(measure.MeasureError, match=message):
        startup.corner_iref()
