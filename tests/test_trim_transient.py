import importlib.util
import math
import shutil

import pytest
from benchrun import ROOT

from liroot import measure
from liroot.bench import follower_loop

spec = importlib.util.spec_from_file_location("trim_transient", ROOT / "characterisation" / "trim_transient.py")
trim_transient = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_transient)

CELLS = ("quadratic_cell", "sqrt_core", "follower", "bias", "logic_inv", "logic_nand2", "logic_nor2", "logic_aoi21",
         "lsb_ref", "tos_decoder", "offset_dac", "gain_dac", "sqrt_extractor")
SEED = 25
IOUT = {code: 9.0e-6 + 0.098e-6 * (code - 6) for code in trim_transient.CODES}


def shifted(changes):
    return {code: value + changes.get(code, 0.0) for code, value in IOUT.items()}


def measures_text(stop=70e-6):
    lines = []
    for code in trim_transient.CODES:
        lines += [f"iout_{code} = {-IOUT[code]:.11e}", f"a_{code} = 1.004261000000e+00"]
    return "\n".join(lines + [f"stop = {stop:.12e}"]) + "\n"


# comparison

@pytest.mark.parametrize("difference, agrees", [(1.99e-9, True), (2.01e-9, False), (-1.99e-9, True), (-2.01e-9, False)])
def test_difference_just_inside_and_just_past_the_tolerance(difference, agrees):
    comparison = trim_transient.compare(shifted({8: difference}), IOUT)
    assert comparison.agrees == agrees
    assert comparison.worst == pytest.approx(abs(difference), rel=1e-4)
    assert comparison.worst_code == 8


@pytest.mark.parametrize("small, large", [(6, 10), (10, 6)])
def test_worst_code_in_both_orders(small, large):
    comparison = trim_transient.compare(shifted({small: 1.5e-9, large: -1.8e-9}), IOUT)
    assert comparison.worst_code == large
    assert comparison.worst == pytest.approx(1.8e-9, rel=1e-4)
    assert comparison.differences[small] == pytest.approx(1.5e-9, rel=1e-4)
    assert comparison.agrees


def test_order_of_the_codes_does_not_matter():
    backwards = dict(reversed(list(shifted({7: 0.4e-9, 9: 0.9e-9}).items())))
    comparison = trim_transient.compare(backwards, IOUT)
    assert comparison.worst_code == 9
    assert list(comparison.differences) == list(trim_transient.CODES)


@pytest.mark.parametrize("side", ["transient", "ops"])
def test_a_missing_code_fails(side):
    short = {code: value for code, value in IOUT.items() if code != 8}
    transient, ops = (short, IOUT) if side == "transient" else (IOUT, short)
    with pytest.raises(measure.MeasureError, match=r"codes \[8\]"):
        trim_transient.compare(transient, ops)


def test_a_value_that_is_not_finite_fails():
    with pytest.raises(measure.MeasureError, match="code 9"):
        trim_transient.compare(shifted({9: math.nan}), IOUT)


# measures file

def test_measures_give_iout_and_node_a():
    readings = trim_transient.read_measures(measures_text())
    assert list(readings) == list(trim_transient.CODES)
    assert readings[7].iout == pytest.approx(IOUT[7], rel=1e-10)
    assert readings[10].node_a == pytest.approx(1.004261)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("iout_9 = -9.29400000000e-06\n", ""),
    lambda text: text.replace("a_7 = 1.004261000000e+00", "a_7 = 1.0042610WARNING"),
    lambda text: text.replace("a_8 = 1.004261000000e+00", "a_8 = nan"),
    lambda text: text.replace("iout_6", "iout_7", 1),
    lambda text: text + "stop = 7.0e-05\n",
    lambda text: "",
], ids=["missing", "garbled", "nan", "misplaced", "extra", "empty"])
def test_a_bad_measures_file_fails(edit):
    text = edit(measures_text())
    assert text != measures_text()
    with pytest.raises(measure.MeasureError):
        trim_transient.read_measures(text)


def test_a_transient_cut_short_fails():
    with pytest.raises(measure.MeasureError, match="ends at"):
        trim_transient.read_measures(measures_text(stop=51e-6))


def test_windows_end_at_each_step():
    windows = trim_transient.windows()
    assert list(windows) == list(trim_transient.CODES)
    for code, end in zip(trim_transient.CODES, (30e-6, 40e-6, 50e-6, 60e-6, 70e-6)):
        assert windows[code] == pytest.approx((end - 2e-6, end)), code


# the schematic in one mismatch sample

def test_transient_agrees_with_the_operating_points(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    monkeypatch.delenv("LIROOT_FOLLOWER_SITE", raising=False)
    # run_sample points ngspice at its own start-up file; monkeypatch puts the variable back afterwards
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{name}.spice").read_text() for name in CELLS))

    waves, ops, comparison, _, site = trim_transient.run_sample(tmp_path / "run", netlist, SEED)
    assert site == follower_loop.SCHEMATIC
    differences = ", ".join(f"{code}: {value * 1e9:.3f}" for code, value in comparison.differences.items())
    assert comparison.agrees, f"transient - op in nA at codes {differences}"
    for code in trim_transient.CODES:
        assert waves[code].node_a == pytest.approx(1.0, abs=0.01), code
        assert ops[code].node_a == pytest.approx(1.0, abs=0.01), code
