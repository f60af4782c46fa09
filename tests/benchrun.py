"""Runs a command bench the way signoff does, at tt, on a given netlist."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from liroot import kit

ROOT = Path(__file__).resolve().parents[1]

TT_HEADER = kit.header(kit_root="{kit_root}") + """\
.option seed=1
.temp 27
.param vdd=5.0
.param iref=10e-6
"""


def run_bench(folder, netlist, module="liroot.bench.core"):
    """Run the bench the way signoff does at tt, and return (exit code, {name: value}, stderr)."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"

    header = folder / "header.spice"
    header.write_text(TT_HEADER.format(kit_root=os.environ["PDK_ROOT"]))

    # ngspice start-up as in signoff: one thread, HSPICE compatibility for the kit
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    run = folder / "run"
    environment = os.environ | {
        "SPICE_USERINIT_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1",
        "SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "5.0", "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "", "SIGNOFF_IREF": "1e-05",
    }
    done = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    figures = {}
    for line in filter(str.strip, done.stdout.splitlines()):
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return done.returncode, figures, done.stderr
