import importlib.util
import math

import numpy as np
import pytest

from benchrun import ROOT
from liroot import sizing

spec = importlib.util.spec_from_file_location("follower_offset", ROOT / "characterisation" / "follower_offset.py")
follower_offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(follower_offset)


def table(offset=0.0, slope=0.0):
    vin = np.round(np.arange(follower_offset.POINTS) * 0.1 + 0.1, 2)
    node = vin + offset
    current = -node / sizing.R * (1 + 1e-3 + slope * vin)
    return np.array([vin, node, current])


def test_offset_and_error_against_hand_values():
    offset, error = follower_offset.sample_figures(*table(offset=-10e-3))
    assert offset == pytest.approx(-10.0, abs=1e-6)
    # K*sqrt(vin - 10 mV) against the chord through 0.1 V and 2.5 V, worst near 0.3 V, by hand
    x = np.sqrt(np.arange(0.1, 2.51, 0.001))
    hand = 10e-6 * np.sqrt(x**2 - 0.01)
    chord = hand[0] + (hand[-1] - hand[0]) * (x - x[0]) / (x[-1] - x[0])
    assert error == pytest.approx(np.max(np.abs(hand - chord)) / sizing.FULL_SCALE * 100, rel=0.05)
    assert 0.25 < error < 0.4


def test_smooth_curve_passes():
    assert follower_offset.smooth(table(slope=1e-3)).all()


@pytest.mark.parametrize("index, factor", [(4, 1 + 4e-4), (17, 1 - 4e-4)])
def test_point_just_off_the_curve_is_taken_again(index, factor):
    data = table(slope=1e-3)
    data[2, index] *= factor
    good = follower_offset.smooth(data)
    assert not good[index] and good.sum() == follower_offset.POINTS - 1


def test_point_just_inside_stays():
    data = table(slope=1e-3)
    data[2, 9] *= 1 + 2e-4
    assert follower_offset.smooth(data).all()


def test_false_point_far_from_vin_is_taken_again():
    data = table()
    data[1, 3] = data[0, 3] + 0.2
    assert not follower_offset.smooth(data)[3]


def test_garbled_point_is_taken_again():
    data = table()
    data[2, 5] = math.nan
    assert not follower_offset.smooth(data)[5]
