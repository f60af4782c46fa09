"""Layout checks on every built cell: python3 -m liroot.layout.check [BUILD_DIR] [--cell CELL].

Every cell's guard rings are checked, and each primitive named in the cell's manifest runs its
own check on the GDS. The figures each check reads (centroids, strip lengths) are printed too.
"""

import argparse
import importlib
import json
import sys
from pathlib import Path

from liroot.layout import guard


def figure_lines(figures):
    if isinstance(figures, dict):
        return [f"centroid {name}: ({x:.3f}, {y:.3f}) um" for name, (x, y) in figures.items()]
    return [str(figure) for figure in figures]


def check_cell(manifest_path):
    """Cell name, the lines of figures its checks read, and its problems."""
    manifest = json.loads(Path(manifest_path).read_text())
    gds = str(Path(manifest_path).with_suffix(".gds"))
    name = manifest["cell"]
    rings, problems = guard.inspect_rings(gds, name, manifest["rings"])
    lines = [f"ring {number}: {guard.box_text(box)}" for number, box in enumerate(rings, 1)]
    for module_name, expected in manifest["checks"].items():
        module = importlib.import_module(f"liroot.layout.{module_name}")
        # a block with several instances of one primitive lists an expectation for each
        for each in expected if isinstance(expected, list) else [expected]:
            figures, found = module.inspect(gds, name, each)
            lines += figure_lines(figures)
            problems += found
    return name, lines, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m liroot.layout.check")
    parser.add_argument("build", nargs="?", default="build")
    parser.add_argument("--cell", help="check this cell only, and print the figures its checks read")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.build) / "gds"
    manifests = sorted(folder.glob(f"{arguments.cell or '*'}.json"))
    if not manifests:
        print(f"no built cells under {folder}")
        return 1
    failed = 0
    for path in manifests:
        try:
            name, lines, problems = check_cell(path)
        except (OSError, ValueError, KeyError, TypeError, ImportError, AttributeError) as error:
            name, lines, problems = path.stem, [], [f"unreadable manifest: {error}"]
        if arguments.cell:
            for line in lines:
                print(f"{name}: {line}")
        for problem in problems:
            print(f"{name}: {problem}")
        print(f"{name}: {'FAIL' if problems else 'pass'}")
        failed += bool(problems)
    print(f"layout checks: {len(manifests) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
