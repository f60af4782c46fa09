import os
import re
import subprocess

import numpy as np
import pytest
from benchrun import ROOT, TT_HEADER

from liroot import measure
from liroot.bench import follower_loop, trim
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


# deck and tables

def test_codes_outside_their_range_stop_the_bench(tmp_path):
    site = follower_loop.EXTRACTED
    for tos, tgain in ((32, 8), (-1, 8), (16, 16), (16, 3.0)):
        with pytest.raises(SimulationError, match="outside"):
            trim.write_deck(tmp_path, tmp_path / "h", tmp_path / "n", "sqrt_extractor", site, tos=tos, tgain=tgain)
    with pytest.raises(SimulationError, match="outside"):
        follower_loop.code_pins(tos=31, tgain=16)


def test_every_trim_pin_is_driven(tmp_path):
    deck = trim.write_deck(tmp_path, tmp_path / "h", tmp_path / "n", "sqrt_extractor",
                           follower_loop.EXTRACTED).read_text()
    for pin in follower_loop.TOS + follower_loop.TGAIN:
        assert deck.count(f"B{pin.lower()} {pin} VSS V = v(VDD, VSS)") == 1, pin
    assert "Vgcode GCODE 0 8" in deck
    # 32 offset codes at 1 V, then 16 gain codes at each of two inputs, each its own op
    assert deck.count("\nop\n") == 64
    assert "alter vin dc = 1.0\nalter vtcode dc = 31\nalter vgcode dc = 8\nop" in deck
    assert "alter vin dc = 2.0\nalter vtcode dc = 16\nalter vgcode dc = 15\nop" in deck
    assert 'echo "point 63 $&node_a $&iout $&isense" >> trim_points.txt' in deck
    quiet = trim.write_deck(tmp_path, tmp_path / "h", tmp_path / "n", "sqrt_extractor", follower_loop.EXTRACTED,
                            name="quiet", gain=False).read_text()
    assert quiet.count("\nop\n") == 32 and "alter vgcode dc = 15" not in quiet
    again = trim.write_deck(tmp_path, tmp_path / "h", tmp_path / "n", "sqrt_extractor", follower_loop.EXTRACTED,
                            name="again", only=[3, 40]).read_text()
    assert again.count("\nop\n") == 2 and "point 3 " in again and "point 40 " in again


def test_bit_sources_give_each_code():
    # the expression of bit k at code c, evaluated as ngspice will
    for code in range(32):
        for bit in range(5):
            value = np.floor(code / 2 ** bit + 1e-3) - 2 * np.floor(code / 2 ** (bit + 1) + 1e-3)
            assert value == (code >> bit & 1)
    lines = trim.bit_sources(follower_loop.TOS, "TCODE").splitlines()
    assert lines[2] == "Btos2 TOS2 VSS V = v(VDD, VSS) * (floor(v(TCODE)/4 + 1e-3) - 2*floor(v(TCODE)/8 + 1e-3))"


def test_mismatch_samples_are_told_by_their_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n.option seed=7\n")
    assert trim.is_mismatch_sample(header)
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n")
    assert not trim.is_mismatch_sample(header)


def test_points_of_the_bench():
    found = trim.points()
    assert len(found) == 64 and found[0] == (1.0, 0, 8) and found[31] == (1.0, 31, 8)
    assert found[32] == (0.5, 16, 0) and found[63] == (2.0, 16, 15)
    assert len(trim.points(gain=False)) == 32


@pytest.mark.parametrize("vin, node_a, iout, working", [
    (1.0, 1.099, 10e-6, True), (1.0, 1.101, 10e-6, False), (1.0, 0.899, 10e-6, False),
    (1.0, 1.0, 39.9e-6, True), (1.0, 1.0, 40.1e-6, False), (1.0, 1.0, -40.1e-6, False),
])
def test_a_false_point_just_past_each_bound(vin, node_a, iout, working):
    assert trim.true_point(vin, node_a, iout) == working


def test_echoed_points_are_read_and_garbled_ones_fail():
    log = "point 0 1.0 9.9e-06 4.1e-06\nnoise\npoint 31 1.0 1.1e-05 4.1e-06\n"
    assert trim.parse_points(log, 32) == {0: (1.0, 9.9e-6, 4.1e-6), 31: (1.0, 1.1e-5, 4.1e-6)}
    with pytest.raises(measure.MeasureError, match="not numeric"):
        trim.parse_points("point 3 1.0 garbled 4.1e-06\n", 32)
    with pytest.raises(measure.MeasureError, match="outside 0 to 31"):
        trim.parse_points("point 32 1.0 1e-05 4.1e-06\n", 32)


SITE = follower_loop.Site("follower", "A", "xdut.xfollower")


def fake_runs(monkeypatch, point):
    """ngspice in place: each run writes point(run, index) -> (node A, iout), or None for no line, for every
    point its deck asks for."""
    def simulate(deck, table):
        lines = []
        for index in (int(value) for value in re.findall(r'echo "point (\d+) ', deck.read_text())):
            found = point(deck.stem, index)
            if found is not None:
                lines.append(f"point {index} {found[0]} {found[1]} 4e-06")
        if lines:
            (deck.parent / table).write_text("\n".join(lines) + "\n")
        return deck.parent / table
    monkeypatch.setattr(trim, "simulate", simulate)


def offset_figures_of_fake_runs(tmp_path):
    return trim.figures(tmp_path, tmp_path / "h", tmp_path / "n", 10e-6, gain=False, top="sqrt_extractor", site=SITE)


def test_a_point_without_a_working_solution_stops_the_bench(tmp_path, monkeypatch):
    # every option set gives node A off vin at offset code 5, so no figure may come out
    fake_runs(monkeypatch, lambda run, index: (0.5 if index == 5 else 1.0, 1e-05))
    with pytest.raises(SimulationError, match="offset code 5, gain code 8"):
        offset_figures_of_fake_runs(tmp_path)
    # the later option sets ran point 5 alone
    assert trim.parse_points((tmp_path / "trim3_points.txt").read_text(), 32).keys() == {5}


def test_a_run_that_wrote_no_points_leaves_every_point_to_the_next(tmp_path, monkeypatch):
    fake_runs(monkeypatch, lambda run, index: None if run == "trim0" else (1.0, 9e-6 + 0.098e-6 * index))
    assert offset_figures_of_fake_runs(tmp_path)["offset_range_ua"] == pytest.approx(1.519)
    assert (tmp_path / "trim1.sp").read_text().count("\nop\n") == 32


def test_points_missing_from_the_first_run_come_from_the_next(tmp_path, monkeypatch):
    fake_runs(monkeypatch, lambda run, index: (1.0, -53e-6 if run == "trim0" and index == 7 else 9e-6 + 0.098e-6 * index))
    assert offset_figures_of_fake_runs(tmp_path)["offset_step_ua"] == pytest.approx(0.098)
    assert not (tmp_path / "trim2.sp").exists()


def test_resistor_overflow_alone_does_not_void_a_run():
    rejected = "Error: 4.7717e+286, 2 out of range for ^\n    in line b.xdut.xfollower.xr3.x0.brbody\n"
    assert measure.simulator_errors(rejected) == []
    assert measure.simulator_errors("Error: 4.7717e+286, 2 out of range for ^\n") != []
    assert measure.simulator_errors("Error: 4.7e+286, 2 out of range for ^\n    in line b.xdut.x1.bpower\n") != []
    assert measure.simulator_errors(rejected + "Error: unknown subckt: x1 a b foo\n") != []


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
        trim.write_deck(tmp_path, tmp_path / "h", tmp_path / "n", "sqrt_extractor", follower_loop.EXTRACTED)


def test_step_and_range_against_the_unit_current(schematic, monkeypatch):
    # the bench's figures in this process, with signoff's tt header
    folder, netlist = schematic
    run = folder / "run"
    run.mkdir()
    header = run / "header.spice"
    header.write_text(TT_HEADER.format(kit_root=os.environ["PDK_ROOT"]))
    (run / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(run))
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
