import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from liroot import sizing
from liroot.bench import core

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCHEMATIC = ROOT / "cells" / "quadratic_cell.spice"

TT_HEADER = """\
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/continuous/parameters_fet_tt.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_bjt.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/tt.spice
.include {kit}/corners/tt/specialized_cells.spice
.include {kit}/rescap/res_typical__cap_typical.spice
.include {kit}/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 27
.param vdd=5.0
.param iref=10e-6
"""


def run_bench(folder, netlist):
    """Run the bench the way signoff does at tt, and return (exit code, {name: value}, stderr)."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"

    header = folder / "header.spice"
    header.write_text(TT_HEADER.format(kit=Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined")))

    # ngspice start-up as in signoff: one thread, HSPICE compatibility for the kit
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    run = folder / "run"
    environment = os.environ | {
        "SPICE_USERINIT_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1",
        "SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "5.0", "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "", "SIGNOFF_IREF": "1e-05",
    }
    done = subprocess.run([sys.executable, "-m", "liroot.bench.core"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    figures = {}
    for line in filter(str.strip, done.stdout.splitlines()):
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return done.returncode, figures, done.stderr


def test_deck_holds_the_bench():
    deck = core.DECK.format(header="h", netlist="n", i4=core.I4, start=2e-6, stop=50e-6, step=1e-6, table="t")
    assert deck.splitlines()[0] and not deck.startswith((".", "*"))
    assert "Xdut IIN I4 IOUT VSS DNW quadratic_cell" in deck
    assert "Vout IOUT VSS 3.0" in deck
    assert "set num_threads=1" in deck
    assert ".dc Iin 2e-06 5e-05 1e-06" in deck


def test_schematic_at_tt_against_hand_value(tmp_path):
    code, figures, errors = run_bench(tmp_path, SCHEMATIC)
    assert code == 0, errors
    assert set(figures) == {"fit_error_pct", "out_20u_ua"}

    expected = sizing.ideal_core_output(20e-6, 20e-6) * 1e6
    assert expected == pytest.approx(10.0)
    assert figures["out_20u_ua"] == pytest.approx(expected, rel=0.1)
    assert 0 <= figures["fit_error_pct"] < 0.6


def test_failed_simulation_exits_non_zero(tmp_path):
    code, figures, errors = run_bench(tmp_path, CASES / "core_wrong_cell.spice")
    assert code != 0
    assert figures == {}
    assert "ngspice" in errors
