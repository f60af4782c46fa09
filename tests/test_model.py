import math

import pytest

from liroot import model


def test_gain_and_full_scale_by_hand():
    # sqrt(20 uA / (4 x 50 kOhm)) = 10 uA/V^0.5, and 10 uA x sqrt(2.5) = 15.81 uA
    assert model.gain() == pytest.approx(10e-6)
    assert model.full_scale() == pytest.approx(15.811e-6, rel=1e-4)
    assert model.ideal(0.1) == pytest.approx(3.162e-6, rel=1e-3)
    # a quarter of I4 halves K
    assert model.gain(5e-6) == pytest.approx(5e-6)


@pytest.mark.parametrize("first, second", [(0.1e-6, -0.2e-6), (-0.2e-6, 0.1e-6)])
def test_transfer_error_takes_the_worst_point_in_either_order(first, second):
    vins = [0.1, 2.5]
    iouts = [model.ideal(0.1) + first, model.ideal(2.5) + second]
    assert model.transfer_error_pct(vins, iouts) == pytest.approx(0.2e-6 / 15.811e-6 * 100, rel=1e-3)


@pytest.mark.parametrize("shift, under", [(0.3952e-6, True), (0.3954e-6, False)])
def test_transfer_error_just_inside_and_past_the_row(shift, under):
    # 2.5 % of 15.811 uA is 0.3953 uA
    vins = [0.1 + 0.1 * k for k in range(25)]
    iouts = [model.ideal(vin) + shift for vin in vins]
    assert (model.transfer_error_pct(vins, iouts) <= 2.5) == under


def test_offset_is_the_intercept_against_the_root():
    vins = [0.1 + 0.1 * k for k in range(25)]
    iouts = [9.9e-6 * math.sqrt(vin) + 0.15e-6 for vin in vins]
    assert model.offset(vins, iouts) == pytest.approx(0.15e-6, abs=1e-12)
    assert model.offset(vins, [model.ideal(vin) for vin in vins]) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("vins, iouts, message", [
    ([0.1, 2.5], [1e-6], "2 inputs against 1 outputs"),
    ([0.1], [1e-6], "at least 2 points"),
    ([1.0, 1.0], [1e-6, 2e-6], "no slope"),
    ([-0.1, 2.5], [1e-6, 2e-6], "at least 0 V"),
    ([0.1, 2.5], [1e-6, float("nan")], "not a number"),
    ([0.1, "2.5"], [1e-6, 2e-6], "at least 0 V"),
])
def test_garbled_points_fail(vins, iouts, message):
    with pytest.raises(model.ModelError, match=message):
        model.offset(vins, iouts)


def test_bad_gain_parameters_fail():
    for i4, r in ((0, 50e3), (20e-6, -1), (float("inf"), 50e3), (True, 50e3)):
        with pytest.raises(model.ModelError):
            model.gain(i4, r)
