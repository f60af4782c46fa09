import importlib.util
import math
import re
import tomllib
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
@pytest.mark.parametrize("case, reason", [
    ("nfet_g5v0d10v5_garbled.toml", "not a readable TOML file"),
    ("nfet_g5v0d10v5_nokit.toml", "device is 'nokit_fd_pr__nfet_5v'"),
    ("nfet_g5v0d10v5_no_kp.toml", "lacks a number for w, l, kp or vth"),
    ("absent.toml", "characterisation missing"),
])
def test_bad_characterisation_raises(case, reason):
    with pytest.raises(sizing.CharacterisationError, match=reason):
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


# cascode rule
@pytest.mark.parametrize("length, passes", [(4.0, True), (3.9, False)])
def test_pfet_cascode_length_limit(length, passes):
    if passes:
        sizing.check_cascode("pfet_g5v0d10v5", length, 3.5)
    else:
        with pytest.raises(sizing.SizingError, match="at least 4 um long"):
            sizing.check_cascode("pfet_g5v0d10v5", length, 3.5)


@pytest.mark.parametrize("across, passes", [(3.0, True), (3.01, False)])
def test_pfet_cascode_voltage_limit(across, passes):
    if passes:
        sizing.check_cascode("pfet_g5v0d10v5", 2.0, across)
    else:
        with pytest.raises(sizing.SizingError, match="body current"):
            sizing.check_cascode("pfet_g5v0d10v5", 2.0, across)


def test_nfet_cascode_is_not_held_to_the_rule():
    sizing.check_cascode("nfet_g5v0d10v5", 2.0, 4.0)


def test_core_cascodes_keep_the_rule():
    # M7's cascode sees 5.5 V less X at 2 uA, VGS14 = 0.75937 + 0.17763 V: 4.563 V
    found = {(mirror, net): (across, length) for mirror, net, across, length in sizing.core_cascodes()}
    assert found[("signal", "X")] == (pytest.approx(4.563, abs=1e-3), 4)
    assert found[("signal", "IOUT")] == (pytest.approx(2.5), 4)
    assert set(found) == {("signal", "X"), ("signal", "IOUT"), ("source", "Y"), ("source", "IOUT")}


def test_short_core_cascode_fails():
    kind, unit, units, reference, cascode, _, nets = sizing.CORE_MIRRORS["signal"]
    mirrors = {"signal": (kind, unit, units, reference, cascode, (8, 3.9), nets)}
    with pytest.raises(sizing.SizingError, match="L 3.9 um has 4.56 V across it"):
        sizing.core_cascodes(mirrors)


def test_cascode_on_a_net_of_unknown_voltage_fails():
    kind, unit, units, reference, cascode, size, nets = sizing.CORE_MIRRORS["signal"]
    mirrors = {"signal": (kind, unit, units, reference, cascode, size, nets | {"M13": "ELSEWHERE"})}
    with pytest.raises(sizing.SizingError, match="no lowest voltage is known for net ELSEWHERE"):
        sizing.core_cascodes(mirrors)


# supply
def test_core_supply_hand_sum():
    # IQ 5, M6 and M7 59 each, M13 14.75, the sense copy 4.92, MPQ 5, MPS 20, MP5 5 uA
    assert sizing.core_supply(5e-6, 59e-6) == pytest.approx(172.67e-6, abs=0.01e-6)
    assert sizing.core_supply(5e-6, 0) == pytest.approx(35e-6)


def test_core_supply_row_is_the_hand_sum_plus_one_percent():
    config = tomllib.loads((ROOT / "signoff" / "sqrt_extractor.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "core_supply")
    assert row["figure"] == "sqcore.idd_ua"
    assert "stretch" not in row
    assert row["max"] == pytest.approx(round(sizing.core_supply(5e-6, 59e-6) * 1.01 * 1e6, 1))
