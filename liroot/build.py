"""Build every layout and schematic: python3 -m liroot.build [BUILD_DIR] [--only MODULE ...]."""

import argparse
import importlib
import json
from pathlib import Path

from liroot import sizing
from liroot.cells import bias, follower, gain_dac, lsb_ref, offset_dac, quadratic_cell, sqrt_core, sqrt_extractor, tos_decoder
from liroot.layout.magic import Cell, Sample, write_gds

# each primitive module has SAMPLES (its test cells), check_layout and inspect
PRIMITIVES = ["guard", "mirror", "pair", "resistor", "mimcap", "logic", "unit_array"]


def primitive_cells(modules=PRIMITIVES):
    for module_name in modules:
        module = importlib.import_module(f"liroot.layout.{module_name}")
        for name, draw in module.SAMPLES.items():
            cell = Cell(name)
            yield cell, draw(cell)


def block_cells():
    w, l = sizing.quadratic_cell_size()
    yield quadratic_cell.draw(w, l), Sample(sizing.quadratic_cell_netlist())
    core, checks = sqrt_core.draw()
    yield core, Sample(sizing.sqrt_core_netlist(), checks)
    cell, block = follower.draw()
    yield cell, Sample(follower.netlist(), block.checks)
    cell, checks, _ = bias.draw()
    yield cell, Sample(bias.netlist(), checks)
    cell, block = gain_dac.draw()
    yield cell, Sample(gain_dac.netlist(), block.checks)
    cell, checks = sqrt_extractor.draw()
    yield cell, Sample(sqrt_extractor.netlist(), checks)
    cell, block = lsb_ref.draw()
    yield cell, Sample(lsb_ref.netlist(), block.checks)
    cell, block = offset_dac.draw()
    yield cell, Sample(offset_dac.netlist(), block.checks)
    cell, block = tos_decoder.draw()
    yield cell, Sample(tos_decoder.netlist(), block.checks)


def write_cell(build, cell, sample):
    gds = write_gds(cell, build / "gds" / f"{cell.name}.gds")
    (build / "cells").mkdir(parents=True, exist_ok=True)
    (build / "cells" / f"{cell.name}.spice").write_text(sample.netlist)
    # each ring with the net it is tied to, which the layout check follows through the metal
    manifest = {"cell": cell.name, "rings": [ring.manifest() for ring in cell.rings], "ports": sorted(cell.labels),
                "checks": sample.checks}
    (build / "gds" / f"{cell.name}.json").write_text(json.dumps(manifest, indent=1) + "\n")
    return gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m liroot.build")
    parser.add_argument("build", nargs="?", default="build")
    parser.add_argument("--only", nargs="+", metavar="MODULE", help="primitive modules whose test cells to build")
    arguments = parser.parse_args(argv)
    build = Path(arguments.build)

    cells = list(primitive_cells(arguments.only or PRIMITIVES))
    if not arguments.only:
        cells += list(block_cells())
    for cell, sample in cells:
        print(f"{cell.name}: {write_cell(build, cell, sample)}")


if __name__ == "__main__":
    main()
