import importlib.util
import math
import tomllib

import numpy as np
import pytest

from benchrun import ROOT

spec = importlib.util.spec_from_file_location("dac_unit", ROOT / "characterisation" / "dac_unit.py")
dac_unit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac_unit)

RESULT = tomllib.loads((ROOT / "characterisation" / "dac_unit.toml").read_text())
FOUR = (0.5, 19.0, 4)


def row(pct, corner="tt"):
    return {"corner": corner, "sigma_pct": pct}


# statistics

def test_spread_against_hand_values():
    values = [0.0978e-6 * (1 + d) for d in (-0.01, 0.0, 0.01)]
    mean, sigma, pct = dac_unit.spread(values)
    assert mean == pytest.approx(0.0978e-6)
    assert sigma == pytest.approx(0.0978e-8)
    assert pct == pytest.approx(1.0)


@pytest.mark.parametrize("pct, meets", [(0.5, True), (0.5005, False), (0.4995, True)])
def test_limit(pct, meets):
    assert dac_unit.meets([row(0.3), row(pct, "ff")]) is meets


@pytest.mark.parametrize("values", [[0.3, 0.6], [0.6, 0.3]])
def test_worst_in_both_orders(values):
    assert dac_unit.worst([row(value) for value in values])["sigma_pct"] == 0.6


def test_choice_in_both_orders():
    small, large = (0.5, 15.0, 4), (0.5, 19.0, 5)
    results = {small: [row(0.45)], large: [row(0.40)]}
    assert dac_unit.choose(results) == small
    assert dac_unit.choose(dict(reversed(results.items()))) == small
    results[small] = [row(0.45), row(0.51, "ff")]
    assert dac_unit.choose(results) == large
    assert dac_unit.choose(dict(reversed(results.items()))) == large


def test_no_candidate_meets():
    assert dac_unit.choose({FOUR: [row(0.52)]}) is None


@pytest.mark.parametrize("values", [[], [1e-7], [1e-7, math.nan], [1e-7, -1e-7], [1e-7, 0.0]])
def test_spread_refuses_bad_currents(values):
    with pytest.raises(ValueError):
        dac_unit.spread(values)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        dac_unit.worst([])


# reading the runs

def log(count, skip=None, garble=None):
    lines = ["Circuit: unit", "Doing analysis at TEMP = 27.000000"]
    for index in range(count):
        if index == skip:
            continue
        value = "abc" if index == garble else f"{1e-7 * (1 + index * 1e-4):.6e}"
        lines.append(f"-i(vd{index}) = {value}")
    return "\n".join(lines)


def test_currents_in_order():
    found = dac_unit.currents(log(5), 5)
    assert found[3] == pytest.approx(1.0003e-7)


def test_missing_current_fails():
    with pytest.raises(dac_unit.RunError, match="missing"):
        dac_unit.currents(log(5, skip=2), 5)


def test_garbled_current_fails():
    with pytest.raises(dac_unit.RunError, match="garbled"):
        dac_unit.currents(log(5, garble=4), 5)


def test_empty_log_fails():
    with pytest.raises(dac_unit.RunError):
        dac_unit.currents("", 5)


def sweep(gate, current):
    return "\n".join(f"{g:.6e} {i:.6e}" for g, i in zip(gate, current))


def test_operating_point_of_a_square_law():
    gate = np.arange(0.6, 3.0, 0.002)
    current = 1e-7 * ((gate - 0.5) / 0.6) ** 2
    vg, gm_id = dac_unit.operating_point(sweep(gate, current), 1e-7)
    # gm/ID of a square law is 2/(VG - VT): 2/0.6 V at 1.1 V
    assert vg == pytest.approx(1.1, abs=1e-4)
    assert gm_id == pytest.approx(2 / 0.6, rel=1e-3)


@pytest.mark.parametrize("text", ["", "1.0 2.0\n1.1", "1.0 1e-9\n1.1 nan\n1.2 1e-6", "gate current\n1 2\n3 4"])
def test_garbled_sweep_fails(text):
    with pytest.raises(dac_unit.RunError):
        dac_unit.operating_point(text)


def test_current_outside_the_sweep_fails():
    gate = np.arange(0.6, 1.0, 0.01)
    with pytest.raises(dac_unit.RunError, match="outside"):
        dac_unit.operating_point(sweep(gate, 1e-9 * np.exp(gate)))


def test_falling_current_fails():
    gate = np.arange(0.6, 3.0, 0.01)
    with pytest.raises(dac_unit.RunError, match="rise"):
        dac_unit.operating_point(sweep(gate, 1e-6 * np.exp(-gate)))


# hand check and the committed run

def test_prediction_against_hand_value():
    # 3 /V times 8.2 mV.um over the root of 38 um2
    assert dac_unit.predicted_pct(3.0, FOUR) == pytest.approx(3.0 * 8.2e-3 / math.sqrt(38) * 100)
    assert dac_unit.predicted_pct(3.0, FOUR) == pytest.approx(0.3991, abs=1e-4)


def candidates():
    for candidate in RESULT["candidate"]:
        for corner in dac_unit.CORNERS:
            yield candidate, corner


@pytest.mark.parametrize("candidate, corner", list(candidates()))
def test_run_against_threshold_mismatch(candidate, corner):
    # The kit varies only the threshold, so the run must sit within a quarter of the estimate.
    figures = candidate[corner]
    hand = dac_unit.predicted_pct(figures["gm_id"], (candidate["w"], candidate["l"], candidate["series"]))
    assert hand == pytest.approx(figures["predicted_pct"], abs=1e-3)
    assert 0.8 < figures["sigma_pct"] / hand < 1.25


def test_committed_choice():
    chosen = [c for c in RESULT["candidate"] if f"{c['series']} x {c['w']:g}/{c['l']:g}" == RESULT["chosen"]]
    assert len(chosen) == 1
    assert chosen[0]["worst_sigma_pct"] <= dac_unit.LIMIT_PCT
    assert chosen[0]["l"] <= 20.2
    assert dac_unit.UNITS >= 150
    for candidate in RESULT["candidate"]:
        worst = max(candidate[corner]["sigma_pct"] for corner in dac_unit.CORNERS)
        assert candidate["worst_sigma_pct"] == pytest.approx(worst)
        for corner in dac_unit.CORNERS:
            assert candidate[corner]["mean_ua"] == pytest.approx(0.0978, rel=0.005)


def test_tt_run_repeats_the_table():
    chosen = [c for c in RESULT["candidate"] if f"{c['series']} x {c['w']:g}/{c['l']:g}" == RESULT["chosen"]][0]
    figures = dac_unit.study(((chosen["w"], float(chosen["l"]), chosen["series"]), "tt"))
    assert figures["sigma_pct"] == pytest.approx(chosen["tt"]["sigma_pct"], abs=1e-4)
    assert figures["gm_id"] == pytest.approx(chosen["tt"]["gm_id"], abs=1e-3)


# With the benches' start-up (ngbehavior=hsa) the last bin ends below 20.2 um; without it 20.2 um runs.
@pytest.mark.parametrize("length, runs", [(20.1, True), (20.2, False), (21.0, False)])
def test_model_bins_end_at_twenty_um(length, runs):
    deck = "\n".join(["* one device at the end of the bins", dac_unit.header("tt", False).rstrip("\n"),
                      "Vg g 0 1.5", "Vd d 0 1.0", *dac_unit.stack("U", "d", "g", 0.5, length, 1),
                      ".control", "op", "print -i(Vd)", ".endc", ".end"]) + "\n"
    if runs:
        log, _ = dac_unit.run(deck)
        assert "-i(vd) = " in log
    else:
        with pytest.raises(dac_unit.RunError, match="valid modelname"):
            dac_unit.run(deck)
