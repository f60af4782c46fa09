import math

import numpy as np
import pytest
from follower_fixture import run_on_harness

from liroot import measure, sizing
from liroot.bench import ac


def one_pole(gain, corner, points=361):
    frequency = np.logspace(0, 9, points)
    return frequency, gain / (1 + 1j * frequency / corner)


def test_one_pole_corner():
    assert ac.bandwidth(*one_pole(5e-6, 2e6)) == pytest.approx(2e6, rel=0.01)


@pytest.mark.parametrize("corner", [0.99e6, 1.01e6])
def test_just_past_the_limit(corner):
    found = ac.bandwidth(*one_pole(5e-6, corner))
    assert found == pytest.approx(corner, rel=0.005)
    assert (found >= 1e6) == (corner > 1e6)


def test_peaking_does_not_hide_the_corner():
    frequency = np.logspace(0, 9, 361)
    s = 1j * frequency / 3e6
    # two poles with Q = 1, which peak by 1.25 dB before they fall
    response = 1 / (1 + s + s**2)
    corner = ac.bandwidth(frequency, response)
    # |H| = 1/sqrt(2) where x^4 - x^2 - 1 = 0 with Q = 1, x = f/f0
    assert corner == pytest.approx(3e6 * math.sqrt((1 + math.sqrt(5)) / 2), rel=0.01)


def test_rejection_at_1k():
    frequency, signal = one_pole(5e-6, 2e6)
    _, supply = one_pole(5e-8, 2e6)
    assert ac.rejection_db(frequency, signal, supply) == pytest.approx(40, abs=1e-6)


@pytest.mark.parametrize("ratio", [10 ** (29.9 / 20), 10 ** (30.1 / 20)])
def test_rejection_just_either_side_of_30_db(ratio):
    frequency, signal = one_pole(5e-6, 2e6)
    found = ac.rejection_db(frequency, signal, signal / ratio)
    assert found == pytest.approx(20 * math.log10(ratio), abs=1e-6)


def test_figures_with_gain_and_tracking():
    input_response = one_pole(5e-6, 2e6)
    supply_response = one_pole(5e-8, 4e6)
    result = ac.figures(input_response, supply_response, 0.99998)
    assert result["bandwidth_hz"] == pytest.approx(2e6, rel=0.01)
    assert result["gain_ua_per_v"] == pytest.approx(5.0, rel=1e-3)
    assert result["tracking_error_mv"] == pytest.approx(0.02, rel=1e-3)


@pytest.mark.parametrize("damage, message", [
    (lambda f, h: (f, np.where(np.arange(len(h)) == 7, np.nan, h)), "not finite"),
    (lambda f, h: (f[:-1], h), "equal sweeps"),
    (lambda f, h: (f[::-1], h[::-1]), "rise"),
    (lambda f, h: (f[:150], h[:150]), "does not fall by 3 dB"),
    (lambda f, h: (f, h * 0), "zero"),
])
def test_garbled_response_fails(damage, message):
    with pytest.raises(measure.MeasureError, match=message):
        ac.bandwidth(*damage(*one_pole(5e-6, 2e6)))


def test_sweep_without_1k_fails():
    frequency = np.logspace(0.01, 9.01, 361)
    response = 5e-6 / (1 + 1j * frequency / 2e6)
    with pytest.raises(measure.MeasureError, match="no point at 1000 Hz"):
        ac.rejection_db(frequency, response, response / 100)


def test_sweeps_at_other_frequencies_fail():
    frequency, signal = one_pole(5e-6, 2e6)
    with pytest.raises(measure.MeasureError, match="same frequencies"):
        ac.figures((frequency, signal), (frequency * 1.01, signal / 100), 1.0)


def test_schematic_at_tt_against_hand_gain(tmp_path):
    """The low-frequency gain is the slope of the root, K/(2 sqrt(vin)) = 5 uA/V at 1 V."""
    hand = sizing.K / (2 * math.sqrt(ac.VIN)) * 1e6
    assert hand == pytest.approx(5.0)
    code, figures, errors = run_on_harness(tmp_path, "liroot.bench.ac")
    assert code == 0, errors
    assert figures["gain_ua_per_v"] == pytest.approx(hand, rel=0.1)
    assert figures["bandwidth_hz"] > 1e6
    assert figures["tracking_error_mv"] < 1
