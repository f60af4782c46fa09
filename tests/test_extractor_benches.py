import math

import numpy as np
import pytest

from benchrun import ROOT, run_bench

from liroot import measure, sizing
from liroot.bench import compliance, dc, extractor, follower_loop, points, supply

# 10 uA * sqrt(2.5), by hand
HAND_FULL_SCALE = 15.81e-6


def sweep(gain=1.0, offset=0.0, bump=None):
    """A made-up extractor: iout = gain * K * sqrt(vin) + offset, one point moved by bump (index, % of full scale)."""
    vin = np.round(np.arange(0.1, 2.55, 0.1), 6)
    iout = gain * 10e-6 * np.sqrt(vin) + offset
    if bump:
        iout[bump[0]] += bump[1] / 100 * HAND_FULL_SCALE
    idd = 120e-6 + vin / 50e3 * 2.3
    return {"v-sweep": vin, "iout": iout, "idd": idd}


# dc

def test_ideal_root_has_no_error():
    result = dc.figures(sweep())
    assert result["untrimmed_error_pct"] == pytest.approx(0, abs=1e-9)
    assert result["ideal_trim_error_pct"] == pytest.approx(0, abs=1e-9)
    assert result["iout_fs_ua"] == pytest.approx(15.81, abs=0.01)


def test_gain_and_offset_are_trimmed_away():
    result = dc.figures(sweep(gain=1.05, offset=0.5e-6))
    # 5 % of gain at full scale and 0.5 uA of offset, untrimmed: 0.05 * 15.81 + 0.5 = 1.29 uA, 8.16 %
    assert result["untrimmed_error_pct"] == pytest.approx((0.05 * 15.81 + 0.5) / 15.81 * 100, rel=1e-3)
    assert result["ideal_trim_error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bump, passes", [(1.49, True), (1.51, False)])
def test_ideal_trim_error_just_past_the_limit(bump, passes):
    result = dc.figures(sweep(bump=(12, bump)))
    assert result["ideal_trim_error_pct"] == pytest.approx(bump, rel=1e-3)
    assert (result["ideal_trim_error_pct"] <= 1.5) == passes


@pytest.mark.parametrize("first, second", [(3, 20), (20, 3)])
def test_worst_deviation_in_both_orders(first, second):
    columns = sweep(bump=(first, 0.9))
    columns["iout"][second] -= 0.6 / 100 * HAND_FULL_SCALE
    assert dc.figures(columns)["ideal_trim_error_pct"] == pytest.approx(0.9, rel=1e-3)


@pytest.mark.parametrize("damage, reason", [
    (lambda c: c.pop("idd"), "not v-sweep iout idd"),
    (lambda c: c["v-sweep"].__setitem__(-1, 2.45), "the sweep ends at 2.45 V"),
    (lambda c: c["v-sweep"].__setitem__(0, 0.05), "the sweep starts at 0.05 V"),
    (lambda c: c.update({k: v[::2] for k, v in c.items()}), "13 rows, at least 25"),
])
def test_garbled_sweep_fails(damage, reason):
    columns = sweep()
    damage(columns)
    with pytest.raises(measure.MeasureError, match=reason):
        dc.figures(columns)


# supply

@pytest.mark.parametrize("first, second", [(5, 18), (18, 5)])
def test_supply_is_the_largest_in_both_orders(first, second):
    columns = sweep()
    columns["idd"][first] = 240e-6
    columns["idd"][second] = 230e-6
    result = supply.figures(columns)
    assert result["idd_ua"] == pytest.approx(240)
    assert result["idd_vin_v"] == pytest.approx(columns["v-sweep"][first])


def test_supply_of_a_garbled_sweep_fails():
    columns = sweep()
    columns["v-sweep"][-1] = 2.45
    with pytest.raises(measure.MeasureError, match="ends at 2.45 V"):
        supply.figures(columns)


# compliance

def swing(changes):
    """Tables of iout at IOUT 2.5 V and 3.5 V for each input, iout changing by changes[vin] % of full scale."""
    tables = {}
    for vin, change in changes.items():
        low = 10e-6 * math.sqrt(vin)
        tables[vin] = {"v-sweep": np.array([2.5, 3.5]), "iout": np.array([low, low + change / 100 * HAND_FULL_SCALE])}
    return tables


@pytest.mark.parametrize("changes, worst", [({1.0: 1.6, 2.5: -3.4}, 3.4), ({1.0: -3.4, 2.5: 1.6}, 3.4)])
def test_compliance_is_the_largest_change_in_both_orders(changes, worst):
    assert compliance.change_pct(swing(changes)) == pytest.approx(worst, rel=1e-3)


@pytest.mark.parametrize("damage, reason", [
    (lambda t: t[1.0].update({"v-sweep": np.array([2.5, 3.0])}), "not \\[2.5, 3.5\\] V"),
    (lambda t: t[1.0].pop("iout"), "not v-sweep iout"),
    (lambda t: t[2.5].update({"v-sweep": np.array([2.5]), "iout": np.array([1e-6])}), "not \\[2.5, 3.5\\] V"),
])
def test_garbled_compliance_fails(damage, reason):
    tables = swing({1.0: 1.0, 2.5: 2.0})
    damage(tables)
    with pytest.raises(measure.MeasureError, match=reason):
        compliance.change_pct(tables)


# operating points

def test_deck_holds_the_bench(tmp_path):
    body = points.points_body([points.Point(0.1), points.Point(2.5, 3.5)], follower_loop.EXTRACTED, "dc_points.txt")
    deck = points.write_deck(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", "dc", "sqrt_extractor",
                             body).read_text()
    assert ("Xdut VIN IOUT IREF ISENSE TOS0 TOS1 TOS2 TOS3 TOS4 TGAIN0 TGAIN1 TGAIN2 TGAIN3 VDD VSS "
            "sqrt_extractor") in deck
    assert "alter vin dc = 2.5\nalter vout dc = 3.5\nalter vtcode dc = 16\nalter vgcode dc = 8\nop" in deck
    assert "let node_a = v(xdut.xfollower_a)" in deck
    assert "Iref VDD IREF {iref}" in deck and "Vdd VDD 0 dc {vdd} ac 0" in deck
    assert len(extractor.input_range()) == 25 and extractor.input_range()[-1] == 2.5


def test_the_power_up_deck_ramps_the_supply_and_steps_the_codes(tmp_path):
    schedule = [(0.0, points.Point(1.0, tos=16)), (30e-6, points.Point(1.0, tos=0))]
    deck = points.write_deck(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", "up", "sqrt_extractor",
                             "tran 20n 40u 29u uic", schedule=schedule).read_text()
    assert "Vdd VDD 0 dc 0 pwl(0 0 1e-05 {vdd}) ac 0" in deck and "Iref VDD IREF 0 pwl(0 0 1e-05 {iref})" in deck
    assert "Vsteptos4 STEPTOS4 0 dc 1 pwl(0 1 3e-05 1 3.001e-05 0)" in deck
    assert "Btos4 TOS4 VSS V = v(VDD, VSS) * v(STEPTOS4)" in deck
    assert ".option method=gear" in deck and ".option klu" not in deck


# the schematic at tt against hand figures

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extractor")
    netlist = folder / "cells.spice"
    names = ("quadratic_cell", "sqrt_core", "follower", "bias", "logic_inv", "logic_nand2", "logic_nor2",
             "logic_aoi21", "lsb_ref", "tos_decoder", "offset_dac", "gain_dac", "sqrt_extractor")
    netlist.write_text("".join((ROOT / "cells" / f"{name}.spice").read_text() for name in names))
    return folder, netlist


def run_on_schematic(schematic, module, monkeypatch):
    # the bench finds node A in the schematic's Xfollower by itself
    folder, netlist = schematic
    monkeypatch.delenv("LIROOT_FOLLOWER_SITE", raising=False)
    run = folder / module.rsplit(".", 1)[1]
    run.mkdir(exist_ok=True)
    code, figures, errors = run_bench(run, netlist, module)
    assert code == 0, errors
    return figures


def test_supply_against_the_branches(schematic, monkeypatch):
    # at 2.5 V and R = 50 kOhm, i_in = 50 uA: the core's branches with IQ = 28 IG / 19 = 4.91 uA at gain
    # code 8; then IREF 10; lsb_ref's IREF / 6 in its LSB feed's diode and output, and in its bias feed's
    # diode, 10 into the bias block and IG = 3.33 into the gain DAC's diode (18.33); the bias block's own
    # 2.5 + 2.5 + 2.5 + 1.25 + 1.0 = 9.75, the OTA's 6 units of 2.5 and I5's fixed 1.5 uA
    reference = 3 * 10 / 6 + 10 + 10 / 3
    hand = sizing.core_supply(28 / 19 * 10e-6 / 3, 50e-6) * 1e6 + 10 + reference + 9.75 + 15 + 1.5
    assert hand == pytest.approx(205.6, abs=0.1)
    figures = run_on_schematic(schematic, "liroot.bench.supply", monkeypatch)
    assert figures["idd_ua"] == pytest.approx(hand, rel=0.02)
    assert figures["idd_vin_v"] == pytest.approx(2.5)


def test_output_against_the_square_law(schematic, monkeypatch):
    # iout = sqrt(i_in * I4) / 2 - I5's fixed part + 16 offset units, with I4 = 4 IQ = 19.65 uA at gain
    # code 8, I5's 1.5 uA and 16 x 10 uA / 102 = 1.569 uA at offset code 16, a net +0.069 uA:
    # 15.67 + 0.07 = 15.74 uA at 2.5 V and 3.13 + 0.07 = 3.20 uA at 0.1 V
    figures = run_on_schematic(schematic, "liroot.bench.dc", monkeypatch)
    assert figures["iout_fs_ua"] == pytest.approx(15.74, rel=0.03)
    assert figures["iout_min_ua"] == pytest.approx(3.20, rel=0.1)
    assert 0 < figures["ideal_trim_error_pct"] < 1.5
