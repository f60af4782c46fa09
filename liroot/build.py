"""Build every layout and schematic: python3 -m liroot.build [BUILD_DIR]."""

import json
import sys
from pathlib import Path

from liroot import sizing
from liroot.cells import quadratic_cell
from liroot.layout import guard
from liroot.layout.magic import Cell, write_gds


def cells():
    """Name, drawn cell and schematic text of every cell we sign off."""
    for name, sample in guard.SAMPLES.items():
        cell = Cell(name)
        body, ports = sample(cell)
        yield name, cell, guard.sample_schematic(name, body, ports)
    w, l = sizing.quadratic_cell_size()
    yield quadratic_cell.NAME, quadratic_cell.draw(w, l), sizing.quadratic_cell_netlist()


def main(argv):
    build = Path(argv[0] if argv else "build")
    (build / "cells").mkdir(parents=True, exist_ok=True)
    for name, cell, schematic in cells():
        gds = write_gds(cell, build / "gds" / f"{name}.gds")
        (build / "cells" / f"{name}.spice").write_text(schematic)
        manifest = {"cell": name, "rings": len(cell.rings), "ports": sorted(cell.labels)}
        (build / "gds" / f"{name}.json").write_text(json.dumps(manifest, indent=1) + "\n")
        print(f"{name}: {gds}")


if __name__ == "__main__":
    main(sys.argv[1:])
