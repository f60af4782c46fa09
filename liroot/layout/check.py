"""Layout checks on every built cell: python3 -m liroot.layout.check [BUILD_DIR] [--cell CELL]."""

import argparse
import fnmatch
import importlib
import json
import re
import sys
from pathlib import Path

from liroot.layout import guard

# what every manifest holds, and what each must be
MANIFEST_KEYS = {"cell": (str, "a cell name"), "rings": (list, "a list of rings"),
                 "checks": (dict, "an object of check module: expectation")}
MODULE_NAME = re.compile(r"^[a-z_][a-z0-9_]*$")
# what a check may raise on an expectation it cannot read; it is reported, not let through
CHECK_ERRORS = (ValueError, KeyError, TypeError, AttributeError, IndexError, OSError, RuntimeError)


class ManifestError(ValueError):
    """A cell's manifest is missing or cannot be used; the message says why."""


def figure_lines(figures):
    if isinstance(figures, dict):
        return [f"centroid {name}: ({x:.3f}, {y:.3f}) um" for name, (x, y) in figures.items()]
    return [str(figure) for figure in figures]


def read_manifest(path, name):
    """The manifest at path for cell name, checked for the keys the checks need, or ManifestError."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ManifestError(f"no manifest: the GDS of {name} has no {path.name} beside it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ManifestError(f"unreadable manifest: {error}") from None
    try:
        manifest = json.loads(text)
    except json.JSONDecodeError as error:
        raise ManifestError(f"garbled manifest: not JSON ({error})") from None
    if not isinstance(manifest, dict):
        raise ManifestError("garbled manifest: not a JSON object")
    missing = [key for key in MANIFEST_KEYS if key not in manifest]
    if missing:
        raise ManifestError(f"garbled manifest: it lacks {', '.join(missing)}")
    for key, (kind, what) in MANIFEST_KEYS.items():
        if not isinstance(manifest[key], kind):
            raise ManifestError(f"garbled manifest: {key} must be {what}, not {manifest[key]!r}")
    if manifest["cell"] != name:
        raise ManifestError(f"garbled manifest: it is for cell {manifest['cell']!r}, not {name}")
    try:
        guard.read_declarations(manifest["rings"])
    except ValueError as error:
        raise ManifestError(f"garbled manifest: {error}") from None
    return manifest


def check_module(module_name):
    """The liroot.layout module a manifest names for a check, or ManifestError."""
    if not isinstance(module_name, str) or not MODULE_NAME.match(module_name):
        raise ManifestError(f"garbled manifest: {module_name!r} is not a check module name")
    full_name = f"liroot.layout.{module_name}"
    try:
        module = importlib.import_module(full_name)
    except ModuleNotFoundError as error:
        if error.name != full_name:
            raise
        raise ManifestError(f"no check module {module_name}: the manifest names {full_name}, "
                            f"which does not exist") from None
    if not callable(getattr(module, "inspect", None)):
        raise ManifestError(f"no check module {module_name}: {full_name} has no inspect function")
    return module


def check_cell(manifest_path, name=None):
    """Cell name, the lines of figures its checks read, and its problems.

    name is the cell the GDS beside the manifest holds; it defaults to the manifest's file name.
    """
    manifest_path = Path(manifest_path)
    name = name or manifest_path.stem
    gds = manifest_path.with_suffix(".gds")
    try:
        manifest = read_manifest(manifest_path, name)
        modules = {module_name: check_module(module_name) for module_name in manifest["checks"]}
    except ManifestError as error:
        return name, [], [str(error)]
    if not gds.is_file():
        return name, [], [f"no GDS: the manifest of {name} has no {gds.name} beside it"]

    rings, problems = guard.inspect_rings(str(gds), name, manifest["rings"])
    lines = [f"ring {number}: {guard.box_text(box)}" for number, box in enumerate(rings, 1)]
    for module_name, expected in manifest["checks"].items():
        # a block with several instances of one primitive lists an expectation for each
        for each in expected if isinstance(expected, list) else [expected]:
            try:
                figures, found = modules[module_name].inspect(str(gds), name, each)
            except CHECK_ERRORS as error:
                problems.append(f"the {module_name} check could not run on the manifest's expectation "
                                f"({type(error).__name__}: {error})")
                continue
            lines += figure_lines(figures)
            problems += found
    return name, lines, problems


def built_cells(folder):
    """Names of the cells under folder: every GDS, and every manifest, each cell once."""
    return sorted({path.stem for pattern in ("*.gds", "*.json") for path in folder.glob(pattern)})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m liroot.layout.check")
    parser.add_argument("build", nargs="?", default="build")
    parser.add_argument("--cell", help="check this cell only (or the cells a pattern matches), "
                                       "and print the figures its checks read")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.build) / "gds"
    names = built_cells(folder) if folder.is_dir() else []
    if not names:
        print(f"no built cells: no GDS under {folder}; run make layouts")
        return 1
    if arguments.cell:
        names = [name for name in names if fnmatch.fnmatchcase(name, arguments.cell)]
        if not names:
            print(f"{arguments.cell}: was not built: no {arguments.cell}.gds under {folder}")
            return 1

    failed = []
    for name in names:
        _, lines, problems = check_cell(folder / f"{name}.json", name)
        if arguments.cell:
            for line in lines:
                print(f"{name}: {line}")
        for problem in problems:
            # the ring and primitive checks name the cell themselves
            print(problem if problem.startswith(f"{name}: ") else f"{name}: {problem}")
        print(f"{name}: {'FAIL' if problems else 'pass'}")
        if problems:
            failed.append(name)
    print(f"layout checks: {len(names) - len(failed)} passed, {len(failed)} failed"
          + (f": {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
