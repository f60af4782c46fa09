"""The follower with the core and ideal bias sources, as the stability and ac benches take it at schematic level."""

import os

from benchrun import ROOT, run_bench

SITE = "follower_harness,follower,A,xdut.xfollower"
CELLS = ["cells/follower.spice", "cells/quadratic_cell.spice", "cells/sqrt_core.spice",
         "tests/cases/follower_harness.spice"]


def harness(folder):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "harness.spice"
    netlist.write_text("".join((ROOT / name).read_text() for name in CELLS))
    return netlist


def run_on_harness(folder, module):
    os.environ["LIROOT_FOLLOWER_SITE"] = SITE
    try:
        return run_bench(folder, harness(folder), module)
    finally:
        del os.environ["LIROOT_FOLLOWER_SITE"]
