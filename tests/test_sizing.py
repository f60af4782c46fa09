import importlib.util
import math
import re
from pathlib import Path

import pytest

from liroot import sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
KP = 8.45118e-05
VTH = 0.75937


def load_characterisation_script():
    path = ROOT / "characterisation" / "nfet_g5v0d10v5.py"
    spec = importlib.util.spec_from_file_location("nfet_g5v0d10v5", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# hand values
def test_transfer_constants():
    assert sizing.K == pytest.approx(10e-6)
    assert sizing.FULL_SCALE == pytest.approx(15.81e-6, abs=0.01e-6)
    assert sizing.I_IN_MIN == pytest.approx(2e-6)
    assert sizing.I_IN_MAX == pytest.approx(50e-6)
    assert sizing.ideal_core_output(20e-6, 20e-6) == pytest.approx(10e-6)
    assert sizing.ideal_i16(20e-6, 20e-6) == pytest.approx(20e-6)
    # I16 - i_in/4 - I4/4 is the core output
    i16 = sizing.ideal_i16(2e-6)
    assert i16 - 2e-6 / 4 - 20e-6 / 4 == pytest.approx(sizing.ideal_core_output(2e-6))


def test_size_against_hand_calculation():
    assert sizing.device_model() == pytest.approx((KP, VTH))

    # W limits at L = 2 um:
    #   M16 saturated: 2 * 2 * ((sqrt(50u) + sqrt(20u)) / (3.0 - 0.75937))**2 / KP = 1.2562 um
    #   overdrive at 2 uA of 0.175 V: 2 * 2 * 2u / (KP * 0.175**2) = 3.0910 um
    #   widest on a 0.1 um step: 3.0 um
    narrowest, widest, binding = sizing.width_limits(2.0, KP, VTH)
    assert (narrowest, widest, binding) == (pytest.approx(1.25619, abs=1e-4), pytest.approx(3.09098, abs=1e-4),
                                            "saturation")
    assert sizing.quadratic_cell_size() == (3.0, 2.0)

    # VGS = 0.75937 + sqrt(2 * 50u * 2 / (KP * 3)) = 0.75937 + 0.88816
    assert sizing.vgs(50e-6, 3.0, 2.0) == pytest.approx(1.64753, abs=1e-5)
    margins = sizing.margins(3.0, 2.0, KP, VTH)
    # sqrt(2 * 2u * 2 / (KP * 3)) = 0.17763
    assert margins["overdrive_2u"] == pytest.approx(0.17763, abs=1e-5)
    # I4 node 1.64753 + 0.75937 + sqrt(2 * 20u * 2 / (KP * 3)) = 1.64753 + 1.32111
    assert margins["stack_50u"] == pytest.approx(2.96864, abs=1e-5)
    assert margins["saturation"] == pytest.approx(3.0 - (2.96864 - 0.75937), abs=1e-5)
    assert margins["source"] == pytest.approx(4.0 - 2.96864, abs=1e-5)


# limits
def test_inversion_limit_just_past():
    _, widest, _ = sizing.width_limits(2.0, KP, VTH)
    inside = math.floor(widest / sizing.GRID) * sizing.GRID
    assert sizing.check_size(round(inside, 3), 2.0, KP, VTH)["inversion"] >= 0
    with pytest.raises(sizing.SizingError, match="inversion"):
        sizing.check_size(round(inside + sizing.GRID, 3), 2.0, KP, VTH)


def test_saturation_limit_just_past():
    narrowest, _, _ = sizing.width_limits(2.0, KP, VTH)
    inside = math.ceil(narrowest / sizing.GRID) * sizing.GRID
    assert sizing.check_size(round(inside, 3), 2.0, KP, VTH)["saturation"] >= 0
    with pytest.raises(sizing.SizingError, match="saturation"):
        sizing.check_size(round(inside - sizing.GRID, 3), 2.0, KP, VTH)


@pytest.mark.parametrize("vth, binding", [(0.75937, "saturation"), (1.2, "source")])
def test_tighter_headroom_limit_binds(vth, binding):
    # above Vth = 1.0 V the source compliance (2 Vth below 4.0 V) is tighter than M16's saturation
    root_sum = math.sqrt(50e-6) + math.sqrt(20e-6)
    saturation = 4 * (root_sum / (3.0 - vth)) ** 2 / KP
    source = 4 * (root_sum / (4.0 - 2 * vth)) ** 2 / KP
    narrowest, _, name = sizing.width_limits(2.0, KP, vth)
    assert name == binding
    assert narrowest == pytest.approx(max(saturation, source))


def test_kit_minimum_and_grid():
    with pytest.raises(sizing.SizingError, match="kit minimum"):
        sizing.quadratic_cell_size(KP, VTH, length=0.495)
    with pytest.raises(sizing.SizingError, match="kit minimum"):
        sizing.check_size(0.415, 2.0, KP, VTH)
    with pytest.raises(sizing.SizingError, match="grid"):
        sizing.check_size(3.452, 2.0, KP, VTH)


def test_no_width_fits():
    # both limits scale with L / KP, so only Vth can close the window: the source limit reaches
    # the 3.0 um step at 4.0 - 2 Vth = sqrt(2 * 2 / (KP * 3)) * (sqrt(50u) + sqrt(20u)), Vth = 1.275 V
    assert sizing.quadratic_cell_size(KP, 1.27, length=2.0) == (3.0, 2.0)
    with pytest.raises(sizing.SizingError, match="headroom limit"):
        sizing.quadratic_cell_size(KP, 1.28, length=2.0)
    with pytest.raises(sizing.SizingError, match="strong inversion"):
        sizing.quadratic_cell_size(KP, 1.60, length=2.0)
    with pytest.raises(sizing.SizingError, match="saturation"):
        sizing.width_limits(2.0, KP, 3.05)


# characterisation file
@pytest.mark.parametrize("case", ["nfet_g5v0d10v5_garbled.toml", "nfet_g5v0d10v5_nokit.toml",
                                  "nfet_g5v0d10v5_no_kp.toml", "absent.toml"])
def test_bad_characterisation_raises(case):
    with pytest.raises(sizing.CharacterisationError, match=case):
        sizing.device_model(CASES / case)


def test_geometry_not_characterised():
    with pytest.raises(sizing.CharacterisationError, match="no fit for W/L 3/1.5"):
        sizing.device_model(geometry=(3.0, 1.5))


# netlist
def test_netlist(tmp_path):
    output = tmp_path / "quadratic_cell.spice"
    assert sizing.main([str(output)]) == 0
    lines = output.read_text().splitlines()
    assert lines[0] == "* generated by python3 -m liroot.sizing; do not edit"
    assert lines[1] == ".subckt quadratic_cell IIN I4 IOUT VSS DNW"
    assert lines[-1] == ".ends"

    devices = [line.split() for line in lines[2:-1]]
    assert [device[:6] for device in devices] == [
        ["XM14", "IIN", "IIN", "VSS", "VSS", "sky130_fd_pr__nfet_g5v0d10v5"],
        ["XM15", "I4", "I4", "IIN", "IIN", "sky130_fd_pr__nfet_g5v0d10v5"],
        ["XM16", "IOUT", "I4", "TAIL", "TAIL", "sky130_fd_pr__nfet_g5v0d10v5"],
        ["XM17", "TAIL", "TAIL", "VSS", "VSS", "sky130_fd_pr__nfet_g5v0d10v5"],
    ]
    assert {tuple(device[6:]) for device in devices} == {("w=3", "l=2")}
    assert not any(re.search(r"\bm=", line) for line in lines)
    assert output.read_text() == sizing.quadratic_cell_netlist()


def test_committed_netlist_is_current():
    assert (ROOT / "cells" / "quadratic_cell.spice").read_text() == sizing.quadratic_cell_netlist()


# square-law fit
def test_fit_recovers_square_law():
    script = load_characterisation_script()
    currents = [value * 1e-6 for value in range(1, 61)]
    voltages = [0.8 + math.sqrt(2 * current * 2 / (90e-6 * 3)) for current in currents]
    kp, vth, residual = script.fit_square_law(currents, voltages, 3.0, 2.0)
    assert (kp, vth) == (pytest.approx(90e-6), pytest.approx(0.8))
    assert residual < 1e-9


def test_fit_refuses_bad_sweeps():
    script = load_characterisation_script()
    with pytest.raises(ValueError, match="fewer than three"):
        script.fit_square_law([1e-6, 2e-6, 60e-6], [0.9, 0.95, 1.7], 3.0, 2.0)
    with pytest.raises(ValueError, match="not finite"):
        script.fit_square_law([5e-6, 10e-6, 20e-6], [1.0, float("nan"), 1.3], 3.0, 2.0)


def test_characterisation_deck_reproduces_fixture():
    script = load_characterisation_script()
    assert script.DECK.read_text() == script.build_deck()
    committed = sizing.load_characterisation(script.RESULT)
    rows = script.characterise(script.DECK)
    assert len(rows) == len(committed) == 3
    for row in rows:
        kp, vth = committed[(row["w"], row["l"])]
        assert row["kp"] == pytest.approx(kp, rel=1e-4)
        assert row["vth"] == pytest.approx(vth, abs=1e-4)
    assert script.RESULT.read_text() == script.format_result(rows)
