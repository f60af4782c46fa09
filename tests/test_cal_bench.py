import os
import re
from concurrent.futures import ThreadPoolExecutor

import pytest
from benchrun import ROOT, TT_HEADER

from liroot import calibrate, kit, measure, model
from liroot.bench import follower_loop, ngspice, points
from liroot.cells import sqrt_extractor

CELLS = ("quadratic_cell", "sqrt_core", "follower", "bias", "logic_inv", "logic_nand2", "logic_nor2", "logic_aoi21",
         "lsb_ref", "tos_decoder", "offset_dac", "gain_dac")
SITE = follower_loop.Site("follower", "A", "xdut.xfollower")
START_UP = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
# a sample whose calibration moves both codes from the middle on the schematic
SEED = 4
# the power-up transient against the calibrated points at both calibration inputs
TRANSIENT_TOLERANCE = 2e-9


def sample_header(seed):
    return (kit.header("tt", "typical", os.environ["PDK_ROOT"]).replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
            + f".option seed={seed}\n.temp 27\n.param vdd=5.0\n.param iref=10e-6\n")


def run_folder(folder, monkeypatch, header_text):
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(header_text)
    (folder / ".spiceinit").write_text(START_UP)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    return folder, header


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("cal") / "cells.spice"
    path.write_text("".join((ROOT / "cells" / f"{name}.spice").read_text() for name in CELLS)
                    + sqrt_extractor.netlist())
    return path


@pytest.fixture(scope="module")
def calibrated(netlist, tmp_path_factory):
    """The calibration of one mismatch sample of the schematic, run twice in folders of their own. The two
    run side by side, each ngspice on one thread, to keep the unit tests inside their time on 2 cores."""
    with pytest.MonkeyPatch.context() as monkeypatch:
        folders = [run_folder(tmp_path_factory.mktemp(f"run{number}") / "run", monkeypatch, sample_header(SEED))
                   for number in range(2)]
        with ThreadPoolExecutor(len(folders)) as pool:
            results = list(pool.map(lambda paths: calibrate.calibrate(*paths, netlist, "sqrt_extractor", SITE),
                                    folders))
    return [(folder, header, result) for (folder, header), result in zip(folders, results)]


def test_a_calibration_is_two_processes_without_reset(calibrated):
    for folder, _, _ in calibrated:
        decks = sorted(folder.glob("*.sp"))
        assert len(decks) == 2
        for deck in decks:
            assert not re.search(r"^\s*(reset|alterparam)\b", deck.read_text(), re.MULTILINE | re.IGNORECASE)
        # the open process echoes every command it is given after its prompt
        commands = re.findall(r"-> (\w+)", folder.joinpath("cal_session_op.log").read_text())
        assert "alter" in commands and "reset" not in commands and "alterparam" not in commands


def test_the_same_sample_twice_gives_the_same_codes(calibrated):
    (_, _, first), (_, _, second) = calibrated
    assert first.figures == second.figures
    assert first.trimmed == second.trimmed


def test_the_sample_is_trimmed_inside_its_rows(calibrated):
    result = calibrated[0][2]
    assert result.figures["transfer_error_pct"] <= 2.5
    assert abs(result.figures["offset_ua"]) <= 0.2
    assert (result.figures["tgain_code"], result.figures["tos_code"]) != (follower_loop.TGAIN_CODE,
                                                                          follower_loop.TOS_CODE)


def test_figures_of_the_sample_against_the_model(calibrated):
    result = calibrated[0][2]
    assert result.figures["transfer_error_pct"] == pytest.approx(
        model.transfer_error_pct(list(calibrate.INPUTS), result.trimmed), rel=1e-9)
    assert result.figures["offset_ua"] == pytest.approx(model.offset(list(calibrate.INPUTS), result.trimmed) * 1e6,
                                                        rel=1e-9)


def test_ideal_trim_error_of_the_sample_against_a_hand_line(calibrated):
    """The line through the final sweep's two ends, drawn here point by point, against the bench's figure."""
    result = calibrated[0][2]
    ends = (calibrate.INPUTS[0] ** 0.5, result.trimmed[0]), (calibrate.INPUTS[-1] ** 0.5, result.trimmed[-1])
    slope = (ends[1][1] - ends[0][1]) / (ends[1][0] - ends[0][0])
    worst = max(abs(iout - ends[0][1] - slope * (vin ** 0.5 - ends[0][0]))
                for vin, iout in zip(calibrate.INPUTS, result.trimmed))
    assert result.figures["ideal_trim_error_pct"] == pytest.approx(worst / model.full_scale() * 100, rel=1e-9)


@pytest.mark.parametrize("vin", [calibrate.LOW, calibrate.HIGH])
def test_chosen_codes_against_a_power_up_transient(calibrated, netlist, vin):
    folder, header, result = calibrated[0]
    point = points.Point(vin, tos=result.figures["tos_code"], tgain=result.figures["tgain_code"])
    solver = points.Solver(folder, header, netlist, f"cal_transient_{calibrate.INPUTS.index(vin)}",
                           "sqrt_extractor", SITE)
    _, solution, why = solver.start("check", point, power_up=True)
    assert why is None
    assert solution.iout == pytest.approx(result.trimmed[calibrate.INPUTS.index(vin)], abs=TRANSIENT_TOLERANCE)


def test_two_codes_of_one_run_give_the_same_threshold(tmp_path, monkeypatch):
    """One process of a sample keeps its mismatch draw when a code source, apart from the device's own
    bias, is altered between ops."""
    def thresholds(switch):
        folder, header = run_folder(tmp_path / f"switch{switch}", monkeypatch,
                                    sample_header(7).replace("MC_MM_SWITCH=1", f"MC_MM_SWITCH={switch}"))
        deck = folder / "device.sp"
        deck.write_text(f"one device of a sample\n.include {header}\n"
                        "Xm1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n"
                        "Vd d 0 2.5\nVg g 0 1.5\nVcode code 0 0\nRcode code 0 1k\n"
                        ".control\nset numdgt=10\n.endc\n.end\n")
        found = []
        with ngspice.Interactive(deck) as process:
            for code in (0, 9):
                table = process.run([f"alter vcode dc = {code}", "op",
                                     f"print @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth] >> vth.txt"], "vth.txt")
                found.append(float(re.findall(r"= (\S+)", table.read_text())[-1]))
        return found

    on = thresholds(1)
    assert on[0] == on[1]
    # the draw is there: the same device without mismatch has another threshold
    assert abs(thresholds(0)[0] - on[0]) > 1e-5


def test_a_truncated_table_fails_the_calibration(netlist, tmp_path, monkeypatch):
    folder, header = run_folder(tmp_path / "run", monkeypatch, TT_HEADER.format(kit_root=os.environ["PDK_ROOT"]))
    run = ngspice.Interactive.run

    def cut(self, lines, table_name):
        table = run(self, lines, table_name)
        text = table.read_text().splitlines()
        table.write_text("\n".join(text[:-2]) + "\n")
        return table

    monkeypatch.setattr(ngspice.Interactive, "run", cut)
    with pytest.raises(measure.MeasureError, match="point 0"):
        calibrate.calibrate(folder, header, netlist, "sqrt_extractor", SITE)


def test_an_ngspice_that_ends_early_fails(tmp_path):
    deck = tmp_path / "short.sp"
    deck.write_text("divider\nv1 a 0 2\nr1 a 0 1k\n.end\n")
    with ngspice.Interactive(deck) as process:
        process.run(["op"], "none.txt")
        with pytest.raises(ngspice.SimulationError, match="ended"):
            process.run(["quit"], "none.txt")
