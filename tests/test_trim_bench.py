import os
import subprocess

import numpy as np
import pytest
from benchrun import ROOT, TT_HEADER

from liroot import measure
from liroot.bench import follower_loop, points, trim
from liroot.bench.ngspice import SimulationError
from liroot.cells import gain_dac, lsb_ref, offset_dac, sqrt_extractor, tos_decoder

LSB = 0.098e-6


def ramp(lsb=LSB, start=8.4e-6):
    return start + lsb * np.arange(trim.TOS_CODES)


# offset figures

def test_offset_figures_of_an_even_ramp():
    result = trim.offset_figures(ramp(), 10e-6)
    assert result["offset_step_ua"] == pytest.approx(0.098)
    assert result["offset_least_step_ua"] == pytest.approx(0.098)
    # 31 steps of 0.098 uA, half of it
    assert result["offset_range_ua"] == pytest.approx(1.519)
    assert result["offset_lsb_ua"] == pytest.approx(0.098)
    # 0.098 against 10 uA / 102 = 0.098039
    assert result["chain_error_pct"] == pytest.approx(-0.04, abs=1e-3)


@pytest.mark.parametrize("step, passes", [(0.0999e-6, True), (0.1001e-6, False)])
def test_step_just_past_its_limit(step, passes):
    iout = ramp()
    iout[20:] += step - LSB
    assert (trim.offset_figures(iout, 10e-6)["offset_step_ua"] <= 0.1) == passes


@pytest.mark.parametrize("lsb, passes", [(0.09678e-6, True), (0.09676e-6, False)])
def test_range_just_past_its_limit(lsb, passes):
    assert (trim.offset_figures(ramp(lsb), 10e-6)["offset_range_ua"] >= 1.5) == passes


@pytest.mark.parametrize("first, second", [(3, 25), (25, 3)])
def test_largest_and_least_steps_in_both_orders(first, second):
    iout = ramp()
    iout[first + 1:] += 0.002e-6
    iout[second + 1:] -= 0.004e-6
    result = trim.offset_figures(iout, 10e-6)
    assert result["offset_step_ua"] == pytest.approx(0.100)
    assert result["offset_least_step_ua"] == pytest.approx(0.094)


def test_a_falling_step_counts_by_its_size():
    iout = ramp()
    iout[10:] -= 0.3e-6
    result = trim.offset_figures(iout, 10e-6)
    assert result["offset_step_ua"] == pytest.approx(0.202)
    assert result["offset_least_step_ua"] == pytest.approx(-0.202)


@pytest.mark.parametrize("iout, iref", [(ramp()[:-1], 10e-6), (np.full(32, np.nan), 10e-6), (ramp(), 0.0)])
def test_offset_figures_refuse_bad_input(iout, iref):
    with pytest.raises(measure.MeasureError):
        trim.offset_figures(iout, iref)


# gain figures

def test_quarter_current_from_the_square_root():
    # iout = sqrt(I4 * i_in) / 2 + c with I4 = 20 uA: 5.0 uA at 5 uA in and 10.0 uA at 20 uA in
    i4 = 20e-6
    low = (np.full(16, np.sqrt(i4 * 5e-6) / 2 + 1e-6), np.full(16, 5e-6 / 12))
    high = (np.full(16, np.sqrt(i4 * 20e-6) / 2 + 1e-6), np.full(16, 20e-6 / 12))
    assert trim.quarter_currents(low, high) == pytest.approx(np.full(16, i4))


def test_quarter_current_refuses_a_falling_input():
    low = (np.zeros(16), np.full(16, 2e-6))
    with pytest.raises(measure.MeasureError):
        trim.quarter_currents(low, low)


@pytest.mark.parametrize("first, second", [(2, 11), (11, 2)])
def test_gain_steps_in_both_orders(first, second):
    i4 = 14e-6 + 0.7e-6 * np.arange(16)
    i4[first + 1:] += 0.1e-6
    i4[second + 1:] -= 0.3e-6
    result = trim.gain_figures(i4)
    assert result["i4_step_ua"] == pytest.approx(0.8)
    assert result["i4_least_step_ua"] == pytest.approx(0.4)
    assert result["i4_code0_ua"] == pytest.approx(14.0)


# points and deck

def test_codes_outside_their_range_stop_the_bench():
    for tos, tgain in ((32, 8), (-1, 8), (16, 16), (16, 3.0)):
        with pytest.raises(SimulationError, match="outside"):
            points.setting(points.Point(1.0, tos=tos, tgain=tgain))
    with pytest.raises(SimulationError, match="outside"):
        trim.points(tos=32)
    with pytest.raises(SimulationError, match="outside"):
        follower_loop.code_pins(tos=31, tgain=16)


def test_every_trim_pin_is_driven(tmp_path):
    body = points.points_body(trim.points(), follower_loop.EXTRACTED, "trim_points.txt")
    deck = points.write_deck(tmp_path, tmp_path / "h", tmp_path / "n", "trim", "sqrt_extractor", body).read_text()
    for pin in follower_loop.TOS + follower_loop.TGAIN:
        assert deck.count(f"B{pin.lower()} {pin} VSS V = v(VDD, VSS)") == 1, pin
    assert "Vgcode GCODE 0 8" in deck and "Vtcode TCODE 0 16" in deck
    # 32 offset codes at 1 V, then 16 gain codes at each of two inputs, each its own op
    assert deck.count("\nop\n") == 64
    assert "alter vin dc = 1.0\nalter vout dc = 3.0\nalter vtcode dc = 31\nalter vgcode dc = 8\nop" in deck
    assert "alter vin dc = 2.0\nalter vout dc = 3.0\nalter vtcode dc = 16\nalter vgcode dc = 15\nop" in deck
    assert 'echo "point 63" >> trim_points.txt' in deck
    assert ".option klu" in deck and "itl1=100" in deck


def test_bit_sources_give_each_code():
    # the expression of bit k at code c, evaluated as ngspice will
    for code in range(32):
        for bit in range(5):
            value = np.floor(code / 2 ** bit + 1e-3) - 2 * np.floor(code / 2 ** (bit + 1) + 1e-3)
            assert value == (code >> bit & 1)
    lines = points.bit_sources(follower_loop.TOS, "TCODE").splitlines()
    assert lines[2] == "Btos2 TOS2 VSS V = v(VDD, VSS) * (floor(v(TCODE)/4 + 1e-3) - 2*floor(v(TCODE)/8 + 1e-3))"


def test_mismatch_samples_are_told_by_their_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n.option seed=7\n")
    assert trim.is_mismatch_sample(header)
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n")
    assert not trim.is_mismatch_sample(header)


def test_points_of_the_bench():
    found = trim.points()
    assert len(found) == 64 and found[0] == points.Point(1.0, 3.0, 0, 8) and found[31] == points.Point(1.0, 3.0, 31, 8)
    assert found[32] == points.Point(0.5, 3.0, 16, 0) and found[63] == points.Point(2.0, 3.0, 16, 15)
    assert len(trim.points(gain=False)) == 32


def test_resistor_overflow_alone_does_not_void_a_run():
    rejected = "Error: 4.7717e+286, 2 out of range for ^\n    in line b.xdut.xfollower.xr3.x0.brbody\n"
    assert measure.simulator_errors(rejected) == []
    assert measure.simulator_errors("Error: 4.7717e+286, 2 out of range for ^\n") != []
    assert measure.simulator_errors("Error: 4.7e+286, 2 out of range for ^\n    in line b.xdut.x1.bpower\n") != []
    assert measure.simulator_errors(rejected + "Error: unknown subckt: x1 a b foo\n") != []
    # inf - inf in the same body, seen in sample 35's first op
    assert measure.simulator_errors("Error: inf, -inf out of range for -\n    in line b.xdut.x811.x0.brbody\n") == []
    assert measure.simulator_errors("Error: inf, -inf out of range for *\n    in line b.xdut.x811.x0.brbody\n") != []


# the schematic at tt against the DAC's own operating point

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim")
    netlist = folder / "cells.spice"
    names = ("quadratic_cell", "sqrt_core", "follower", "bias", "logic_inv", "logic_nand2", "logic_nor2",
             "logic_aoi21", "lsb_ref", "tos_decoder", "offset_dac", "gain_dac")
    netlist.write_text("".join((ROOT / "cells" / f"{name}.spice").read_text() for name in names)
                       + sqrt_extractor.netlist())
    return folder, netlist


def unit_current(folder, netlist):
    """One offset unit's current at IREF = 10 uA: the DAC's diode feed over its 17 units."""
    deck = folder / "unit.sp"
    deck.write_text("* offset unit at its operating point\n"
                    + TT_HEADER.format(kit_root=os.environ["PDK_ROOT"])
                    + f'.include "{netlist}"\n'
                    + "Vdd VDD 0 5.0\nIref VDD IREF 10u\nVib IB 0 2.0\nVig IG VDD -1.5\nVout IOUT 0 3.0\n"
                    + "Xref IREF GDR IB IG VDD 0 lsb_ref\nVgd GDR GD 0\n"
                    + "Xdac " + " ".join(offset_dac.LINES) + " GD IREF IOUT 0 offset_dac\n"
                    + "".join(f"V{line.lower()} {line} 0 0\n" for line in offset_dac.LINES)
                    + ".control\nop\nprint i(vgd)\n.endc\n.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    value = next(line.split("=")[1] for line in done.stdout.splitlines() if line.startswith("i(vgd)"))
    return float(value) / offset_dac.DIODE_UNITS


def test_an_extractor_without_trim_pins_stops_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(follower_loop, "PORTS", ["VIN", "IOUT", "IREF", "ISENSE", "VDD", "VSS"])
    with pytest.raises(SimulationError, match="no trim pins TOS0"):
        points.write_deck(tmp_path, tmp_path / "h", tmp_path / "n", "trim", "sqrt_extractor", "op")


def tt_run(folder, monkeypatch):
    """A run folder with signoff's tt header and start-up file, for benches run in this process."""
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(TT_HEADER.format(kit_root=os.environ["PDK_ROOT"]))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    return folder, header


def test_step_and_range_against_the_unit_current(schematic, monkeypatch):
    # the bench's figures in this process, with signoff's tt header
    folder, netlist = schematic
    run, header = tt_run(folder / "run", monkeypatch)
    site = follower_loop.Site("follower", "A", "xdut.xfollower")
    figures = trim.figures(run, header, netlist, 10e-6, top="sqrt_extractor", site=site)
    unit = unit_current(folder, netlist)
    # IREF / 102 = 0.0980 uA from the unit ratios
    assert unit == pytest.approx(10e-6 / 102, rel=0.01)
    assert figures["offset_step_ua"] == pytest.approx(unit * 1e6, rel=0.02)
    assert figures["offset_least_step_ua"] == pytest.approx(unit * 1e6, rel=0.02)
    assert figures["offset_range_ua"] == pytest.approx(15.5 * unit * 1e6, rel=0.02)
    # I4 = 4 (20 + code) IG / 19 with IG = 10 uA / 3, within the slope's reading of the quadratic cell
    assert figures["i4_code0_ua"] == pytest.approx(4 * gain_dac.quarter(0) * 1e6, rel=0.05)
    assert figures["i4_code15_ua"] == pytest.approx(4 * gain_dac.quarter(15) * 1e6, rel=0.08)


def test_decoder_and_switches_turn_on_the_first_units():
    for code in range(32):
        level = tos_decoder.lines_at(code)
        on = [k for k in range(offset_dac.UNITS) if offset_dac.conducts(k, level)]
        assert on == list(range(code)), code


def test_netlist_holds_both_dacs():
    text = sqrt_extractor.netlist()
    assert "Xref IREF GD IB IG VDD VSS lsb_ref" in text
    assert "Xbias IB VBP VCM VCN VCP IOUT VDD VSS bias" in text
    assert sqrt_extractor.PORTS[4:13] == offset_dac.TOS + gain_dac.TGAIN
    assert "Xgain TGAIN0 TGAIN1 TGAIN2 TGAIN3 IG IQ VCP VDD VSS gain_dac" in text
    assert lsb_ref.feeds()["IB"] == pytest.approx(10e-6)


def test_the_upper_gain_points_have_a_start_of_their_own(monkeypatch):
    calls = []

    def solve(folder, header, netlist, name, wanted, top, site, start):
        calls.append((name, start, len(wanted)))
        # iout rises by sqrt(I4 * i_in) / 2 with I4 = 20 uA, one offset unit a code
        return [points.Solution(point.vin, np.sqrt(20e-6 * point.vin / 50e3) / 2 + 0.098e-6 * point.tos, 2e-4,
                                point.vin / 50e3 / 12, 12) for point in wanted]

    monkeypatch.setattr(trim, "solve", solve)
    result = trim.figures("folder", "header", "netlist", 10e-6, top="sqrt_extractor", site=follower_loop.SCHEMATIC)
    assert calls == [("trim", points.Point(1.0), 48), ("trim_upper", points.Point(2.0), 16)]
    assert result["offset_step_ua"] == pytest.approx(0.098)
    assert result["i4_code0_ua"] == pytest.approx(20.0)
    assert trim.figures("folder", "header", "netlist", 10e-6, gain=False, top="sqrt_extractor", site=follower_loop.SCHEMATIC)
    assert calls[-1] == ("trim", points.Point(1.0), 32)


@pytest.mark.xfail(strict=True, reason="known miss (open:miss:point_precision): from the start at gain code 8, "
                                       "gain code 6 at vin = 2.0 V stops 8.7 nA short of its own start's solution")
def test_a_point_agrees_with_its_own_start(schematic, monkeypatch):
    folder, netlist = schematic
    run, header = tt_run(folder / "precision", monkeypatch)
    point = points.Point(2.0, tgain=6)
    shared = points.solve(run, header, netlist, "shared", [point, points.Point(2.0, tgain=15)], start=points.Point(2.0))
    own = points.solve(run, header, netlist, "own", [point], start=point)
    assert shared[0].iout == pytest.approx(own[0].iout, abs=1e-9)
